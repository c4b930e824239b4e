Angis input noise at 40 dB with the switches held, from .noise (an estimate for a chopped circuit)
.param vdd=1.2 f0=1e6
.include lib/channel.sp
.include lib/meters.sp
.param vcm=0.6

* the sensor drives vinp through its 100 ohm lead; vinn sits at the common mode through its own lead
vsp sp 0 dc {vcm} ac 1
vsn sn 0 dc {vcm}
rlp sp vinp 100
rln sn vinn 100

.control
op
let r_load = 0.3/i(vmeter)
let feedback_p = i(vfbp)
let feedback_n = i(vfbn)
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
noise v(xdut.xp, xdut.xn) vsp lin 1 1e6 1e6
setplot noise1
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
