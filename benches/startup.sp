Angis start-up: the whole macro from a supply ramp, 1 MHz, 40 dB, reset released after the ramp
.include ../circuits/angis_core.spice
.include ../build/angis_ctrl.spice
.include lib/pins.sp
.include lib/meters.sp
.param vdd=1.2 vcm=0.6 f0=1e6 amp=1m theta=0
.param period4={0.25/f0} t_rise={3*period4} ramp=10u release={30u+period4/2} start=48u stop=60u
.include lib/sensor.sp
.param ccable=100p

* supply and bias current rise together from zero; the bench drivers and clk4 run from the start,
* and I rises on the third clk4 edge after release, 30.75 us
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 10u)
vbench vbench 0 {vdd}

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

* integration as in the function bench
.option method=gear reltol=1e-4 trtol=2 klu
.tran 5n {stop} 0 5n
.save v(vxp) v(vxn) v(vyp) v(vyn) i(vdd) v(vdd) i(vmeter) v(xdut.xchan.xp) v(xdut.xchan.xn) v(xdut.xchan.yp)
+ v(xdut.xchan.yn) @n.xdut.xchan.xtc.xmu0p.nsg13_lv_nmos[ids] @n.xdut.xchan.xtc.xmu0n.nsg13_lv_nmos[ids]

* branch currents a microsecond before reset is released; unit 0 feeds back while the ring is in reset
.meas tran current_feedback_p find @n.xdut.xchan.xtc.xmu0p.nsg13_lv_nmos[ids] at={release-1u}
.meas tran current_feedback_n find @n.xdut.xchan.xtc.xmu0n.nsg13_lv_nmos[ids] at={release-1u}
.meas tran load_node_xp find v(xdut.xchan.xp) at={release-1u}
.meas tran load_node_xn find v(xdut.xchan.xn) at={release-1u}
.meas tran load_node_yp find v(xdut.xchan.yp) at={release-1u}
.meas tran load_node_yn find v(xdut.xchan.yn) at={release-1u}
.meas tran load_meter find i(vmeter) at={release-1u}
.meas tran load_supply find v(vdd) at={release-1u}
.meas tran vx_mv avg par('(v(vxp)-v(vxn))*1e3') from={start} to={stop}
.meas tran vy_mv avg par('(v(vyp)-v(vyn))*1e3') from={start} to={stop}
