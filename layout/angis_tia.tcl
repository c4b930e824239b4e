# angis_tia in magic, from the kit's device generators; run from the project root

file delete -force build/layout
file mkdir build/layout
cd build/layout
drc off
snap internal
load angis_tia -force
units microns

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# a via or a stack of vias, with 0.05 um of metal around each cut; the
# inner metals of a stack are widened to meet their minimum area
proc via {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            paint_box $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        set metal [lindex $metals [expr {$level - 1}]]
        paint_box $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# a generated device centred on (cx, cy); the generators draw about their own origin
proc place {name device cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    units microns
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear
}

# tap ring, contact centres gw by gh about (cx, cy)
proc ring {cx cy gw gh kind} {
    if {$kind eq "ntap"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub}
    }
    box [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
    sg13g2::guard_ring $gw $gh [dict merge $sg13g2::ruleset $types {full_metal 1}]
}

# finger pitch of the generators: gate length plus 0.38 um
proc strip {cx nf l index} {
    return [expr {$cx + ($index - $nf / 2.0) * ($l + 0.38)}]
}
proc gate {cx nf l index} {
    return [expr {$cx + ($index + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# metal1 stub from a gate contact, long enough for the metal1 area rule
proc gate_stub {x ypad yend} {
    vwire metal1 $x $ypad $yend 0.2
}

# an end dummy's gate joined to its outer diffusion, so that it is shorted
proc tie_dummy {cx cy nf l w side} {
    if {$side < 0} {
        set x1 [expr {[strip $cx $nf $l 0] - 0.15}]
        set x2 [expr {[gate $cx $nf $l 0] + 0.13}]
    } else {
        set x1 [expr {[gate $cx $nf $l [expr {$nf - 1}]] - 0.13}]
        set x2 [expr {[strip $cx $nf $l $nf] + 0.15}]
    }
    paint_box metal1 $x1 [expr {$cy + $w / 2.0 - 0.3}] $x2 [expr {$cy + $w / 2.0 + 0.3}]
}

# load resistors: 22 rppd units in one row, dummies at both ends
set load_pitch 1.48
set load_head 4.03
set load_y 0.0
set load_x 0.0
place XR rppd $load_x $load_y w 1 l 7.5 nx 22 bar 0 guard 0 vias 1
proc column {index} {
    global load_x load_pitch
    return [expr {$load_x + ($index - 10.5) * $load_pitch}]
}

# steering pairs, one quad each: dummy, ck, ckb, ckb, ck, dummy
set nmos_y 15.5
set pair_p_x -2.5
set pair_n_x 2.5
foreach {name cx} [list XNP $pair_p_x XNN $pair_n_x] {
    place $name sg13_lv_nmos $cx $nmos_y w 8 l 0.13 nf 6 guard 0 viagate 0
}

# dc sources interdigitated with end dummies, cascodes either side
set pmos_y 31.8
set source_x 0.0
set cascode_p_x -6.3
set cascode_n_x 6.3
place XPS sg13_lv_pmos $source_x $pmos_y w 10 l 1 nf 6 guard 0 viagate 0
foreach {name cx} [list XPCP $cascode_p_x XPCN $cascode_n_x] {
    place $name sg13_lv_pmos $cx $pmos_y w 12 l 0.3 nf 2 guard 0 viagate 0
}

# taps
set nmos_ring_width 10.6
set nmos_ring_height 11.8
ring 0 $nmos_y $nmos_ring_width $nmos_ring_height ptap
set load_ring_width 34.68
set load_ring_height 13.4
ring $load_x $load_y $load_ring_width $load_ring_height ptap
set pmos_ring_width 16.6
set pmos_ring_height 16.8
ring 0 $pmos_y $pmos_ring_width $pmos_ring_height ntap
paint_box nwell [expr {-$pmos_ring_width / 2 - 0.6}] [expr {$pmos_y - $pmos_ring_height / 2 - 0.6}] \
    [expr {$pmos_ring_width / 2 + 0.6}] [expr {$pmos_y + $pmos_ring_height / 2 + 0.6}]

# vss: the nmos ring joined to the resistor ring
foreach side {-1 1} {
    vwire metal1 [expr {$side * $nmos_ring_width / 2}] [expr {$load_y + $load_ring_height / 2}] [expr {$nmos_y - $nmos_ring_height / 2}] 0.26
}

# load strings: odd columns carry the p load on metal2 near the heads, even columns
# the n load on metal1 stubs to a farther metal2 track
set top [expr {$load_y + $load_head}]
set bottom [expr {$load_y - $load_head}]
set near 0.9
set far 1.8
proc strap_p {from to y head} {
    vwire metal2 [column $from] $head $y
    vwire metal2 [column $to] $head $y
    hwire metal2 $y [column $from] [column $to]
}
proc strap_n {from to y head} {
    foreach index [list $from $to] {
        vwire metal1 [column $index] $head $y 0.3
        via [column $index] $y 1 2
    }
    hwire metal2 $y [column $from] [column $to]
}
foreach from {1 5 9 13 17} {
    strap_p $from [expr {$from + 2}] [expr {$bottom - $near}] $bottom
}
foreach from {3 7 11 15} {
    strap_p $from [expr {$from + 2}] [expr {$top + $near}] $top
}
foreach from {2 6 10 14 18} {
    strap_n $from [expr {$from + 2}] [expr {$bottom - $far}] $bottom
}
foreach from {4 8 12 16} {
    strap_n $from [expr {$from + 2}] [expr {$top + $far}] $top
}

# string ends: vdd at columns 1 and 2, outp at 19, outn at 20
set exit_y [expr {$load_y + $load_ring_height / 2 + 1.3}]
set vdd_x [expr {([column 1] + [column 2]) / 2}]
strap_p 1 2 [expr {$top + $near}] $top
vwire metal2 $vdd_x [expr {$top + $near}] $exit_y
via $vdd_x $exit_y 2 4
vwire metal2 [column 19] $top $exit_y
via [column 19] $exit_y 2 4
vwire metal1 [column 20] $top [expr {$top + $far}] 0.3
via [column 20] [expr {$top + $far}] 1 2
vwire metal2 [column 20] [expr {$top + $far}] $exit_y
via [column 20] $exit_y 2 4

# dummy units tied to the ring
foreach {index edge} [list 0 [expr {$load_x - $load_ring_width / 2}] 21 [expr {$load_x + $load_ring_width / 2}]] {
    foreach y [list $top $bottom] {
        hwire metal1 $y [column $index] $edge 0.29
    }
}

# steering pairs: diffusions and gates in order
set pair_nets(XNP) {outp outp ip outn ip outp outp}
set pair_nets(XNN) {outn outn in outp in outn outn}
set pair_gates {dummy ck ckb ckb ck dummy}
set bus_y(outp) [expr {$nmos_y + 2.0}]
set bus_y(outn) [expr {$nmos_y - 2.0}]
set bus_y(ip) $nmos_y
set bus_y(in) $nmos_y
set gate_pad 4.22
set ck_y [expr {$nmos_y + $gate_pad + 0.8}]
set ckb_y [expr {$nmos_y - $gate_pad - 0.8}]
foreach {name cx} [list XNP $pair_p_x XNN $pair_n_x] {
    set index 0
    foreach net $pair_nets($name) {
        via [strip $cx 6 0.13 $index] $bus_y($net) 2 3
        incr index
    }
    set index 0
    foreach net $pair_gates {
        set x [gate $cx 6 0.13 $index]
        set up [expr {$nmos_y + $gate_pad}]
        set down [expr {$nmos_y - $gate_pad}]
        switch $net {
            dummy {
                gate_stub $x $down [expr {$down - 0.5}]
            }
            ck {
                gate_stub $x $up $ck_y
                via $x $ck_y 1 2
                gate_stub $x $down [expr {$down - 0.5}]
            }
            ckb {
                gate_stub $x $down $ckb_y
                via $x $ckb_y 1 2
                gate_stub $x $up [expr {$up + 0.5}]
            }
        }
        incr index
    }
    tie_dummy $cx $nmos_y 6 0.13 8 -1
    tie_dummy $cx $nmos_y 6 0.13 8 1
}
set edge_x [expr {$load_x - $load_ring_width / 2 - 1.2}]
hwire metal2 $ck_y $edge_x [gate $pair_n_x 6 0.13 4]
hwire metal2 $ckb_y $edge_x [gate $pair_n_x 6 0.13 4]
hwire metal3 $bus_y(outp) [strip $pair_p_x 6 0.13 0] [column 19]
hwire metal3 $bus_y(outn) [strip $pair_p_x 6 0.13 0] [column 20]
hwire metal3 $nmos_y [strip $pair_p_x 6 0.13 2] [strip $pair_p_x 6 0.13 4]
hwire metal3 $nmos_y [strip $pair_n_x 6 0.13 2] [strip $pair_n_x 6 0.13 4]

# outputs down to the string ends
via [column 19] $bus_y(outp) 3 4
vwire metal4 [column 19] $bus_y(outp) $exit_y
via [column 20] $bus_y(outn) 3 4
vwire metal4 [column 20] $bus_y(outn) $exit_y

# pmos row: diffusions in order, dummies and cascodes
set source_nets {up up vdd un vdd up up}
set source_gates {dummy pb pb pb pb dummy}
set row_y(vdd) [expr {$pmos_y + 3.3}]
set row_y(up) [expr {$pmos_y + 1.5}]
set row_y(un) [expr {$pmos_y - 1.5}]
set row_y(ip) [expr {$pmos_y - 4.5}]
set row_y(in) [expr {$pmos_y - 4.5}]
set index 0
foreach net $source_nets {
    via [strip $source_x 6 1 $index] $row_y($net) 2 3
    incr index
}
set pb_y [expr {$pmos_y + 7.5}]
set pcf_y [expr {$pmos_y - 7.5}]
set source_pad 5.22
set index 0
foreach net $source_gates {
    set x [gate $source_x 6 1 $index]
    set up [expr {$pmos_y + $source_pad}]
    set down [expr {$pmos_y - $source_pad}]
    if {$net ne "dummy"} {
        gate_stub $x $up $pb_y
        via $x $pb_y 1 2
    }
    gate_stub $x $down [expr {$down - 0.5}]
    incr index
}
tie_dummy $source_x $pmos_y 6 1 10 -1
tie_dummy $source_x $pmos_y 6 1 10 1
hwire metal2 $pb_y $edge_x [gate $source_x 6 1 4]

set cascode_pad 6.22
# two fingers each, the source in the middle
foreach {cx feed} [list $cascode_p_x up $cascode_n_x un] {
    via [strip $cx 2 0.3 0] $row_y(ip) 2 3
    via [strip $cx 2 0.3 2] $row_y(ip) 2 3
    via [strip $cx 2 0.3 1] $row_y($feed) 2 3
    foreach index {0 1} {
        set x [gate $cx 2 0.3 $index]
        gate_stub $x [expr {$pmos_y - $cascode_pad}] $pcf_y
        via $x $pcf_y 1 2
        gate_stub $x [expr {$pmos_y + $cascode_pad}] [expr {$pmos_y + $cascode_pad + 0.5}]
    }
}
hwire metal2 $pcf_y $edge_x [gate $cascode_n_x 2 0.3 1]

hwire metal3 $row_y(up) [strip $cascode_p_x 2 0.3 1] [strip $source_x 6 1 6]
hwire metal3 $row_y(un) [strip $source_x 6 1 3] [strip $cascode_n_x 2 0.3 1]
hwire metal3 $row_y(vdd) $vdd_x [strip $source_x 6 1 4]

# mirror outputs down to the pair sources
hwire metal3 $row_y(ip) [strip $cascode_p_x 2 0.3 0] $pair_p_x
hwire metal3 $row_y(in) [strip $cascode_n_x 2 0.3 2] $pair_n_x
foreach x [list $pair_p_x $pair_n_x] {
    via $x $row_y(ip) 3 4
    vwire metal4 $x $row_y(ip) $nmos_y
    via $x $nmos_y 3 4
}

# vdd: well ring, dc sources and the string heads
via [expr {-$pmos_ring_width / 2}] $row_y(vdd) 1 3
via [expr {$pmos_ring_width / 2}] $row_y(vdd) 1 3
hwire metal3 $row_y(vdd) [strip $source_x 6 1 4] [expr {$pmos_ring_width / 2}]
via $vdd_x $row_y(vdd) 3 4
vwire metal4 $vdd_x $row_y(vdd) $exit_y

# ports
pin vdd metal4 $vdd_x [expr {$row_y(vdd) - 1.0}]
pin vss metal1 $load_x [expr {$load_y - $load_ring_height / 2}]
pin ip metal4 $pair_p_x [expr {$row_y(ip) - 1.0}]
pin in metal4 $pair_n_x [expr {$row_y(in) - 1.0}]
pin ck metal2 $edge_x $ck_y
pin ckb metal2 $edge_x $ckb_y
pin pb metal2 $edge_x $pb_y
pin pcf metal2 $edge_x $pcf_y
pin outp metal4 [column 19] [expr {$bus_y(outp) - 1.0}]
pin outn metal4 [column 20] [expr {$bus_y(outn) - 1.0}]

select top cell
save angis_tia
writeall force
gds write angis_tia.gds
quit -noprompt
