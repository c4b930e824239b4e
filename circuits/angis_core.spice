* angis_core: the macro, and angis_chan, its analog channel
* the follower loop-break ports of angis_tc pass through angis_chan and are joined in angis_core
.subckt angis_chan vdd vss vinp vinn iref ck_i ck_ib ck_q ck_qb g4 g3 g2 g1 g0 ex2 ex1 ex0
+ tx4 tx3 tx2 tx1 tx0 ty4 ty3 ty2 ty1 ty0 vxp vxn vyp vyn fdp fdn sfp sfn
Xbias vdd vss iref nc pb pcf ilpfi ilpfq idacx idacy angis_bias
Xtc vdd vss vinp vinn iref nc pb pcf g4 g3 g2 g1 g0 ex2 ex1 ex0 iip iin iqp iqn fdp fdn sfp sfn angis_tc
Xtiai vdd vss iip iin ck_i ck_ib pb pcf xp xn angis_tia
Xtiaq vdd vss iqp iqn ck_q ck_qb pb pcf yp yn angis_tia
Xdacx vdd vss xp xn idacx tx4 tx3 tx2 tx1 tx0 angis_dac
Xdacy vdd vss yp yn idacy ty4 ty3 ty2 ty1 ty0 angis_dac
Xlpfi vdd vss xp xn vxp vxn ilpfi angis_lpf
Xlpfq vdd vss yp yn vyp vyn ilpfq angis_lpf

* clock and exchange lines from angis_ctrl, estimate
Xwck1 ck_i vss cparasitic c=20f
Xwck2 ck_ib vss cparasitic c=20f
Xwck3 ck_q vss cparasitic c=20f
Xwck4 ck_qb vss cparasitic c=20f
Xwex2 ex2 vss cparasitic c=20f
Xwex1 ex1 vss cparasitic c=20f
Xwex0 ex0 vss cparasitic c=20f
.ends angis_chan

.subckt angis_core vdd vss vinp vinn iref clk4 rst_n gain2 gain1 gain0
+ trim_x4 trim_x3 trim_x2 trim_x1 trim_x0 trim_y4 trim_y3 trim_y2 trim_y1 trim_y0
+ vxp vxn vyp vyn ck_i_ref
Xctrl vdd vss clk4 rst_n gain2 gain1 gain0 ck_i ck_ib ck_q ck_qb ck_i_ref g4 g3 g2 g1 g0 ex2 ex1 ex0 angis_ctrl
Xchan vdd vss vinp vinn iref ck_i ck_ib ck_q ck_qb g4 g3 g2 g1 g0 ex2 ex1 ex0
+ trim_x4 trim_x3 trim_x2 trim_x1 trim_x0 trim_y4 trim_y3 trim_y2 trim_y1 trim_y0 vxp vxn vyp vyn sfp sfn sfp sfn angis_chan
.ends angis_core
