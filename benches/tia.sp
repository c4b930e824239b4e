Angis transimpedance stage held in each phase, transimpedance against ten schematic units at 100 kHz
.param vdd=1.2 phase=0 source=0 load=17u

xdut vdd 0 ip in ck ckb pb pcf outp outn angis_tia
vdd vdd 0 {vdd}

* bias lines as angis_bias makes them: the 8u/1u pmos unit at 10 uA, the narrow fold diode at 5 uA
xpb pb pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
ipb pb 0 10u
xpcf pcf pcf vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ipcf pcf 0 5u

* the transconductor's mirror outputs, 40 uA each; ac enters at one of five places
iip ip 0 dc 40u ac {source == 0 ? 1 : 0}
iin in 0 dc 40u ac {source == 1 ? 1 : 0}
iop outp 0 dc 0 ac {source == 2 ? 1 : 0}
ion outn 0 dc 0 ac {source == 3 ? 1 : 0}

* clocks held through the drivers' 1 kohm
vck ckd 0 {phase == 0 ? vdd : 0}
rck ckd ck 1k
vckb ckbd 0 {phase == 0 ? 0 : vdd}
rckb ckbd ckb 1k

* the filter's input gates
cop outp 0 50f
con outn 0 50f

* reference: ten schematic units in series, at the load's dc current
xr1 vdd r1 0 rppd w=1u l=7.5u
xr2 r1 r2 0 rppd w=1u l=7.5u
xr3 r2 r3 0 rppd w=1u l=7.5u
xr4 r3 r4 0 rppd w=1u l=7.5u
xr5 r4 r5 0 rppd w=1u l=7.5u
xr6 r5 r6 0 rppd w=1u l=7.5u
xr7 r6 r7 0 rppd w=1u l=7.5u
xr8 r7 r8 0 rppd w=1u l=7.5u
xr9 r8 r9 0 rppd w=1u l=7.5u
xr10 r9 ref 0 rppd w=1u l=7.5u
iref ref 0 dc {load} ac {source == 4 ? 1 : 0}

* operating point from these by newton iteration alone
.nodeset v(pb)={vdd-0.58}
.nodeset v(pcf)={vdd-0.70}
.nodeset v(xdut.up)={vdd-0.11}
.nodeset v(xdut.un)={vdd-0.11}
.nodeset v(ip)={vdd-0.56}
.nodeset v(in)={vdd-0.56}
.nodeset v(outp)={vdd-0.35}
.nodeset v(outn)={vdd-0.35}
.nodeset v(ref)={vdd-0.35}

.control
set num_threads=1

* the reference carries the load's current
op
let current = (v(vdd) - v(outp)) / ((v(vdd) - v(ref)) / 17u)
set current = "$&current"
alterparam load = $current
alterparam source = 4
reset
ac lin 1 100e3 100e3
let zref = mag(v(ref))
set reference = "$&zref"
set worst = 0
foreach ph 0 1
  alterparam phase = $ph
  foreach src 0 1
    alterparam source = $src
    reset
    ac lin 1 100e3 100e3
    if ($ph + $src) % 2 = 0
      let z = mag(v(outp))
    else
      let z = mag(v(outn))
    end
    let error = 100 * abs(z / $reference - 1)
    if error > $worst
      set worst = "$&error"
    end
    echo "transimpedance, phase $ph, input $src: $&z ohm against $reference ohm at $current A"
  end
  foreach src 2 3
    alterparam source = $src
    reset
    ac lin 1 100e3 100e3
    let z = mag(v(outp)) + mag(v(outn))
    echo "load, phase $ph, output $src: $&z ohm"
  end
end
echo "rt_err_pct = $worst"
.endc
.end
