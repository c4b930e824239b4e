Angis input noise at 40 dB with the switches held, from .noise (an estimate for a chopped circuit)
.param vdd=1.2 f0=1e6
.include lib/channel.sp
.param vcm=0.6

* the sensor drives vinp through its 100 ohm lead; vinn sits at the common mode through its own lead
vsp sp 0 dc {vcm} ac 1
vsn sn 0 dc {vcm}
rlp sp vinp 100
rln sn vinn 100

.control
noise v(xdut.xp, xdut.xn) vsp lin 1 1e6 1e6
setplot noise1
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
