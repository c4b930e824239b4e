Angis bandwidth at 40 dB, rectifiers held in each phase, both channels, both ends of the input common mode
.param vdd=1.2 f0=1e6
.include lib/channel.sp
.include lib/meters.sp
.param vcm=0.55

* 100 ohm leads from the sensor
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rlp sp vinp 100
rln sn vinn 100

.control
foreach cm 0.55 0.65
  alterparam vcm = $cm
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
    echo "current $cm $ph feedback_p $&feedback_p"
    echo "current $cm $ph feedback_n $&feedback_n"
    echo "current $cm $ph load_xp $&load_xp"
    echo "current $cm $ph load_xn $&load_xn"
    echo "current $cm $ph load_yp $&load_yp"
    echo "current $cm $ph load_yn $&load_yn"

    * referred to the voltage across the pins, so that the source's impedance drops out. The
    * follower's input impedance has a negative real part near 30 MHz, and through bare leads from an
    * ideal source it lifted the pins above the source and the reading with them.
    ac dec 40 100e3 1e9
    let vin = v(vinp)-v(vinn)
    let hx = db(mag((v(xdut.xp)-v(xdut.xn))/vin))
    let hy = db(mag((v(xdut.yp)-v(xdut.yn))/vin))
    meas ac hx0 find hx at=100e3
    meas ac hy0 find hy at=100e3
    let dropx = hx - hx0
    let dropy = hy - hy0
    meas ac fx when dropx=-3.0103
    meas ac fy when dropy=-3.0103
    let fxm = fx/1e6
    let fym = fy/1e6
    echo "corner_frequency $cm $ph x $&fxm"
    echo "corner_frequency $cm $ph y $&fym"
  end
end
.endc
