Angis gain at 100 kHz, rectifiers held in each phase, every setting, both ends of the input common mode
.param vdd=1.2 f0=1e6
.include lib/channel.sp
.param vcm=0.55

* 100 ohm leads from the sensor
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rlp sp vinp 100
rln sn vinn 100

.control
foreach cm 0.55 0.65
  alterparam vcm = $cm
  alterparam code = 4
  alterparam phase = 0
  reset
  op
  let switch_vgs = v(g4)-v(xdut.xtc.xk4.hp)
  let force = v(sfp)
  let unit_vds = v(xdut.xtc.d0p)
  let unit_vgs = v(xdut.xtc.dp)
  echo "headroom at $cm V: 40 dB switch vgs $&switch_vgs, force node $&force, feedback unit vds $&unit_vds and vgs $&unit_vgs"
  foreach code 0 1 2 3 4
    foreach ph 0 1
      alterparam code = $code
      alterparam phase = $ph
      reset
      ac lin 1 100e3 100e3
      let hx = mag(v(xdut.xp)-v(xdut.xn))
      let hy = mag(v(xdut.yp)-v(xdut.yn))
      echo "transfer $code $cm $ph x $&hx"
      echo "transfer $code $cm $ph y $&hy"
    end
  end
end
.endc
