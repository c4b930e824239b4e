Angis function: the whole macro measures the Randles cell at 1 MHz, 40 dB, filter pre-charged
.include ../circuits/angis_core.spice
.include ../build/angis_ctrl.spice
.include lib/pins.sp
.param vdd=1.2 vcm=0.6 f0=1e6 amp=1m theta=0
.param period4={0.25/f0} release={period4/2} t_rise={3*period4}
.param start=40u stop=52u
.include lib/sensor.sp
.param ccable=100p

* the bench drivers have their own supply
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vdd iref 10u

* clk4 and reset through kit cells; the synchroniser in angis_ctrl lets I rise on the third clk4
* edge after release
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

* The operating point is found with angis_ctrl in reset and the filter inputs held at their node
* sets plus half the ideal Vx and Vy, so the filter starts near its mean, and released at t = 0.
* Start-up from a supply ramp is not what this bench measures.
.param pre_x={63.66m*amp/1m*cos(theta/57.29577951308232)} pre_y={63.66m*amp/1m*sin(theta/57.29577951308232)}
.include lib/core_nodesets.sp
.ic v(xdut.xchan.xp)={nodeset_xp+pre_x} v(xdut.xchan.xn)={nodeset_xn-pre_x}
.ic v(xdut.xchan.yp)={nodeset_yp+pre_y} v(xdut.xchan.yn)={nodeset_yn-pre_y}

* Gear integration, a 5 ns step limit, the KLU solver and a truncation-error bound of trtol 2
* against the default 7. With the default bound the transient stopped with a timestep too small
* at a clk4 edge at one corner or another (design notes, Function transient stopped at a clk4
* edge). The window is four exchange rotations of three I periods.
.option method=gear reltol=1e-4 trtol=2 klu
.tran 5n {stop} 0 5n

* the operating point's branch currents: unit 0 feeds back while the ring is in reset
.include lib/meters.sp
.save v(vxp) v(vxn) v(vyp) v(vyn) i(vdd) v(vdd) i(vmeter) v(xdut.xchan.xp) v(xdut.xchan.xn) v(xdut.xchan.yp)
+ v(xdut.xchan.yn) @n.xdut.xchan.xtc.xmu0p.nsg13_lv_nmos[ids] @n.xdut.xchan.xtc.xmu0n.nsg13_lv_nmos[ids]
.meas tran vx_mv avg par('(v(vxp)-v(vxn))*1e3') from={start} to={stop}
.meas tran vy_mv avg par('(v(vyp)-v(vyn))*1e3') from={start} to={stop}
.meas tran vx_before_mv avg par('(v(vxp)-v(vxn))*1e3') from={2*start-stop} to={start}
.meas tran supply_current avg i(vdd) from={start} to={stop}
.meas tran supply_voltage avg v(vdd) from={start} to={stop}
.meas tran current_feedback_p find @n.xdut.xchan.xtc.xmu0p.nsg13_lv_nmos[ids] at=0
.meas tran current_feedback_n find @n.xdut.xchan.xtc.xmu0n.nsg13_lv_nmos[ids] at=0
.meas tran load_node_xp find v(xdut.xchan.xp) at=0
.meas tran load_node_xn find v(xdut.xchan.xn) at=0
.meas tran load_node_yp find v(xdut.xchan.yp) at=0
.meas tran load_node_yn find v(xdut.xchan.yn) at=0
.meas tran load_meter find i(vmeter) at=0
.meas tran load_supply find v(vdd) at=0
.meas tran zmag param='zmag'
.meas tran zarg param='zarg'
.meas tran ipk param='ipk'
