Angis gain at 100 kHz, rectifiers held in each phase, every setting, both ends of the input common mode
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
* rppd units in each code's network
compose unit_counts values 10 3.166667 1 0.3157895 0.1
foreach cm 0.55 0.65
  alterparam vcm = $cm
  foreach code 0 1 2 3 4
    foreach ph 0 1
      alterparam code = $code
      alterparam phase = $ph
      reset

      * operating point: the currents that show it is the intended one, and the 40 dB headroom
      op
      let r_load = 0.3/i(vmeter)
      set r_load = "$&r_load"
      let feedback_p = i(vfbp)
      let feedback_n = i(vfbn)
      let load_xp = (v(vdd)-v(xdut.xp))/r_load
      let load_xn = (v(vdd)-v(xdut.xn))/r_load
      let load_yp = (v(vdd)-v(xdut.yp))/r_load
      let load_yn = (v(vdd)-v(xdut.yn))/r_load
      echo "current $code $cm $ph feedback_p $&feedback_p"
      echo "current $code $cm $ph feedback_n $&feedback_n"
      echo "current $code $cm $ph load_xp $&load_xp"
      echo "current $code $cm $ph load_xn $&load_xn"
      echo "current $code $cm $ph load_yp $&load_yp"
      echo "current $code $cm $ph load_yn $&load_yn"
      if $code = 4
        let fold_room = v(vdd)-v(xdut.xtc.fap)
        let fold_source = v(vdd)-v(xdut.xtc.ufp)
        let follower_vds = v(xdut.xtc.fap)-v(xdut.xtc.ssp)
        let unit_vds = v(xdut.xtc.d0p)-v(xdut.xtc.e0p)
        let unit_cascode_vds = v(xdut.xtc.u0p)-v(xdut.xtc.d0p)
        let sense_vgs = v(xdut.xtc.xk4.gatep)-v(xdut.xtc.xk4.hp)
        let loop_input = v(xdut.xtc.lp)
        let sink_vds = v(xdut.xtc.kp)
        let output_room = v(vdd)-v(xdut.xtc.gp)
        echo "headroom $cm $ph fold_room $&fold_room fold_source $&fold_source follower_vds $&follower_vds unit_vds $&unit_vds unit_cascode_vds $&unit_cascode_vds sense_vgs $&sense_vgs loop_input $&loop_input sink_vds $&sink_vds output_room $&output_room"
      end

      ac lin 1 100e3 100e3
      let hx = mag(v(xdut.xp)-v(xdut.xn))
      let hy = mag(v(xdut.yp)-v(xdut.yn))
      echo "transfer $code $cm $ph x $&hx"
      echo "transfer $code $cm $ph y $&hy"

      * the error's causes: source tracking, sense switch, the feedback unit's share of the
      * network current, and the copies with the transimpedance stage, each a ratio near 1
      let units = unit_counts[$code]
      let r_network = $r_load*units/10
      let source_d = v(xdut.xtc.ssp)-v(xdut.xtc.ssn)
      let head_d = v(xdut.xtc.xk{$code}.hp)-v(xdut.xtc.xk{$code}.hn)
      let feedback_d = (i(vfbp)-i(vfbn))/2
      let tracking = mag(source_d/(v(vinp)-v(vinn)))
      let sense = mag(head_d/source_d)
      let share = mag(feedback_d*r_network/head_d)
      let after_x = hx/(2*mag(feedback_d)*$r_load)
      let after_y = hy/(2*mag(feedback_d)*$r_load)
      echo "cause $code $cm $ph tracking $&tracking sense $&sense share $&share after_x $&after_x after_y $&after_y"
    end
  end
end
.endc
