Angis bandwidth at 40 dB, rectifiers held in each phase, both channels
.param vdd=1.2 f0=1e6
.include lib/channel.sp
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
