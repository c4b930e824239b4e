Angis function: the whole macro measures the Randles cell at 1 MHz, 40 dB, from a supply ramp
.include ../circuits/angis_core.spice
.include ../build/angis_ctrl.spice
.include lib/pins.sp
.param vdd=1.2 vcm=0.6 f0=1e6 amp=1m theta=0
.param period4={0.25/f0} release={20*period4-period4/2} t_rise={20*period4}
.param ramp=2u start=120u stop=130u
.include lib/sensor.sp
.param ccable=100p

* supplies ramp from zero; the bench drivers have their own
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 10u)

* clk4 and reset through kit cells; I rises on the first clk4 edge after release
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {period4/2-1n} {period4})
xclka clkb clksrc vbench 0 sg13g2_inv_2
xclkb clk4 clkb vbench 0 sg13g2_inv_2
vrst rstsrc 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xrsta rstb rstsrc vbench 0 sg13g2_inv_1
xrstb rst_n rstb vbench 0 sg13g2_inv_1

* 40 dB, trim codes zero
xga2 gain2 vbench 0 bench_pin level={vdd}
xga1 gain1 vbench 0 bench_pin level=0
xga0 gain0 vbench 0 bench_pin level=0
xzero zero vbench 0 bench_pin level=0

xdut vdd 0 vinp vinn iref clk4 rst_n gain2 gain1 gain0 zero zero zero zero zero zero zero zero zero zero
+ vxp vxn vyp vyn ck_i_ref angis_core
cxp vxp 0 2p
cxn vxn 0 2p
cyp vyp 0 2p
cyn vyn 0 2p
cref ck_i_ref 0 2p

* Gear integration: with the trapezoidal rule this transient stopped with a timestep too small
* between 13 and 57 us at every corner. uic starts every node at zero, the state of a circuit whose
* supplies start at zero, because the zero-supply operating point needed gmin stepping at ss_cold.
* From that start the transient stopped at 27.6 us at typical unless reltol is 1e-4.
.option method=gear reltol=1e-4
.tran 5n {stop} uic
.meas tran vx_mv avg par('(v(vxp)-v(vxn))*1e3') from={start} to={stop}
.meas tran vy_mv avg par('(v(vyp)-v(vyn))*1e3') from={start} to={stop}
.meas tran power_uw avg par('-v(vdd)*i(vdd)*1e6') from={start} to={stop}
.meas tran zmag param='zmag'
.meas tran zarg param='zarg'
.meas tran ipk param='ipk'
