Angis follower loop gain at every gain code, differential and common mode, both common-mode ends
* The loop is opened at angis_chan's loop-break ports by double injection: a voltage source in
* series from the force node (sfp) to the feedback drains (fdp), and a current into the force node.
* Both sides keep their own loads, so the drains' capacitance stays on the force node as it does
* in the closed loop.
.include ../circuits/angis_core.spice
.include lib/pins.sp
.include lib/meters.sp
.param vdd=1.2 vcm=0.6 gain=4

vdd vdd 0 {vdd}
iref vdd iref 10u
* the sensor fixture at rest: the Randles cell, its cable and its 100 ohm leads
.param f0=1e6 amp=0 theta=0 t_rise=0
.include lib/sensor.sp

* Select lines and clocks as angis_ctrl drives them in reset, codes 5 to 7 selecting 0 dB. The
* decoder itself is checked by the logic bench. Its kit flops and gates were left out here,
* because their inner nodes kept the operating point at ss_cold from converging by Newton
* iteration from the node sets.
xg4 g4 vdd 0 bench_pin level={gain==4 ? vdd : 0}
xg3 g3 vdd 0 bench_pin level={gain==3 ? vdd : 0}
xg2 g2 vdd 0 bench_pin level={gain==2 ? vdd : 0}
xg1 g1 vdd 0 bench_pin level={gain==1 ? vdd : 0}
xg0 g0 vdd 0 bench_pin level={(gain==0 || gain>4) ? vdd : 0}
xci ck_i vdd 0 bench_pin level=0
xcib ck_ib vdd 0 bench_pin level={vdd}
xcq ck_q vdd 0 bench_pin level=0
xcqb ck_qb vdd 0 bench_pin level={vdd}
xzero zero vdd 0 bench_pin level=0
xex0 ex0 vdd 0 bench_pin level={vdd}

xdut vdd 0 vinp vinn iref ck_i ck_ib ck_q ck_qb g4 g3 g2 g1 g0 zero zero ex0
+ zero zero zero zero zero zero zero zero zero zero vxp vxn vyp vyn fdp fdn sfp sfn angis_chan
cxp vxp 0 2p
cxn vxn 0 2p
cyp vyp 0 2p
cyn vyn 0 2p
.include lib/nodesets.sp

* injection sources, given their ac magnitudes by alter; the n side is turned by 180 degrees in the
* differential mode
vzp sfp fdp dc 0 ac 0
vzn sfn fdn dc 0 ac 0
izp 0 sfp dc 0 ac 0
izn 0 sfn dc 0 ac 0

.control

* filter followers, driven through the channel by the test currents: each is a unity-gain loop,
* so its loop gain is H / (1 - H) with H = out / in
alterparam gain = 4
reset
op
let r_load = 0.3/i(vmeter)
let feedback_p = i(vzp)
let feedback_n = i(vzn)
let load_xp = (v(vdd)-v(xdut.xp))/r_load
let load_xn = (v(vdd)-v(xdut.xn))/r_load
let load_yp = (v(vdd)-v(xdut.yp))/r_load
let load_yn = (v(vdd)-v(xdut.yn))/r_load
echo "current 4 0.6 feedback_p $&feedback_p"
echo "current 4 0.6 feedback_n $&feedback_n"
echo "current 4 0.6 load_xp $&load_xp"
echo "current 4 0.6 load_xn $&load_xn"
echo "current 4 0.6 load_yp $&load_yp"
echo "current 4 0.6 load_yn $&load_yn"

* small-signal values of the hand analysis, p side
let gm = @n.xdut.xtc.xm1p.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xm1p.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xm1p.nsg13_lv_nmos[ids]
echo "device xm1p gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmpfp.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmpfp.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmpfp.nsg13_lv_pmos[ids]
echo "device xmpfp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmpgp.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmpgp.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmpgp.nsg13_lv_pmos[ids]
echo "device xmpgp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmpap.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmpap.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmpap.nsg13_lv_pmos[ids]
echo "device xmpap gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmap.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmap.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmap.nsg13_lv_pmos[ids]
echo "device xmap gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmkp.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmkp.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmkp.nsg13_lv_nmos[ids]
echo "device xmkp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmcp.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmcp.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmcp.nsg13_lv_nmos[ids]
echo "device xmcp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmtp.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmtp.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmtp.nsg13_lv_pmos[ids]
echo "device xmtp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmtcp.nsg13_lv_pmos[gm]
let gds = @n.xdut.xtc.xmtcp.nsg13_lv_pmos[gds]
let ids = @n.xdut.xtc.xmtcp.nsg13_lv_pmos[ids]
echo "device xmtcp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmkcp.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmkcp.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmkcp.nsg13_lv_nmos[ids]
echo "device xmkcp gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmu0p.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmu0p.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmu0p.nsg13_lv_nmos[ids]
echo "device xmu0p gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmc0p.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmc0p.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmc0p.nsg13_lv_nmos[ids]
echo "device xmc0p gm $&gm gds $&gds ids $&ids"
let gm = @n.xdut.xtc.xmsfp.nsg13_lv_nmos[gm]
let gds = @n.xdut.xtc.xmsfp.nsg13_lv_nmos[gds]
let ids = @n.xdut.xtc.xmsfp.nsg13_lv_nmos[ids]
echo "device xmsfp gm $&gm gds $&gds ids $&ids"
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 100 100e6
let hxp = v(vxp)/v(xdut.xp)
let hxn = v(vxn)/v(xdut.xn)
let hyp = v(vyp)/v(xdut.yp)
let hyn = v(vyn)/v(xdut.yn)
wrdata lpf hxp hxn hyp hyn

* follower loops at both ends of the input common mode; codes 5 to 7 select the 0 dB network as
* code 0 does, so they are not run again. x is the force node's side of the break and y the drains'.
* Tv = -v(y)/v(x) with the voltage source, and Ti = i(y)/i(x) with the current source, where i(y)
* and i(x) flow from the break into each side.
foreach end 55 65
  alterparam vcm = 0.$end
  foreach code 0 1 2 3 4
    alterparam gain = $code
    reset

    * the operating point: feedback units through the series sources, loads by the meter
    op
    let r_load = 0.3/i(vmeter)
    let feedback_p = i(vzp)
    let feedback_n = i(vzn)
    let load_xp = (v(vdd)-v(xdut.xp))/r_load
    let load_xn = (v(vdd)-v(xdut.xn))/r_load
    let load_yp = (v(vdd)-v(xdut.yp))/r_load
    let load_yn = (v(vdd)-v(xdut.yn))/r_load
    echo "current $code 0.$end feedback_p $&feedback_p"
    echo "current $code 0.$end feedback_n $&feedback_n"
    echo "current $code 0.$end load_xp $&load_xp"
    echo "current $code 0.$end load_xn $&load_xn"
    echo "current $code 0.$end load_yp $&load_yp"
    echo "current $code 0.$end load_yn $&load_yn"

    * the injections are set by alter, because a reset takes longer than an ac analysis here
    foreach mode -1 1
      if $mode = 1
        set turn = 0
      else
        set turn = 180
      end
      alter @vzp[acmag] = 1
      alter @vzn[acmag] = 1
      alter @vzn[acphase] = $turn
      alter @izp[acmag] = 0
      alter @izn[acmag] = 0
      ac dec 20 1e3 3e9
      let tv = -(v(fdp)+$mode*v(fdn))/(v(sfp)+$mode*v(sfn))
      wrdata fvf{$end}{$mode}{$code}v tv

      alter @vzp[acmag] = 0
      alter @vzn[acmag] = 0
      alter @izp[acmag] = 1
      alter @izn[acmag] = 1
      alter @izn[acphase] = $turn
      ac dec 20 1e3 3e9
      * the two sources inject 1 + mode * mode = 2 in all, of which returned flows to the drains
      let returned = i(vzp)+$mode*i(vzn)
      let ti = returned/(2-returned)
      wrdata fvf{$end}{$mode}{$code}i ti
    end
  end
end
.endc
