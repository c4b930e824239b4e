Angis bandwidth at 40 dB, rectifiers held in each phase, both channels
.param vdd=1.2 f0=1e6
.include lib/channel.sp
.include lib/meters.sp
.param vcm=0.6

* 100 ohm leads from the sensor
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rlp sp vinp 100
rln sn vinn 100

.control
foreach ph 0 1
  alterparam phase = $ph
  reset
  op
  let r_load = 0.3/i(vmeter)
  let feedback_p = i(vfbp)
  let feedback_n = i(vfbn)
  let load_xp = (v(vdd)-v(xdut.xp))/r_load
  let load_xn = (v(vdd)-v(xdut.xn))/r_load
  let load_yp = (v(vdd)-v(xdut.yp))/r_load
  let load_yn = (v(vdd)-v(xdut.yn))/r_load
  echo "current phase $ph feedback_p $&feedback_p"
  echo "current phase $ph feedback_n $&feedback_n"
  echo "current phase $ph load_xp $&load_xp"
  echo "current phase $ph load_xn $&load_xn"
  echo "current phase $ph load_yp $&load_yp"
  echo "current phase $ph load_yn $&load_yn"
  ac dec 40 100e3 1e9
  let hx = db(mag(v(xdut.xp)-v(xdut.xn)))
  let hy = db(mag(v(xdut.yp)-v(xdut.yn)))
  meas ac hx0 find hx at=100e3
  meas ac hy0 find hy at=100e3
  let dropx = hx - hx0
  let dropy = hy - hy0
  meas ac fx when dropx=-3.0103
  meas ac fy when dropy=-3.0103
  let fxm = fx/1e6
  let fym = fy/1e6
  echo "corner_frequency $ph x $&fxm"
  echo "corner_frequency $ph y $&fym"
end
.endc
