# angis_tc in magic, from the kit's device generators; run from the project root

file delete -force build/layout/angis_tc
file mkdir build/layout/angis_tc
cd build/layout/angis_tc
drc off
snap internal
load angis_tc -force
units microns

# cross mirror, its cascodes, the sinks and their bias: width per finger, length, fingers
set size(XMrd) {4 0.3 1}
set size(XMk) {3.66 0.3 1}
set size(XMkc) {8 1 1}
set size(XMgb) {2 1 1}
set size(XMgc) {8.52 1 1}
set size(XMgd) {1.25 0.3 1}
set size(XMns) {0.8 4 1}
set size(XMnc) {4 1 1}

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

proc net_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# a generated device with its left edge at x and centred on y; returns its right edge
proc place_from {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    units microns
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {$x - $x1}]]um [grid [expr {$y - ($y1 + $y2) / 2.0}]]um
    lassign [box values] x1 y1 x2 y2
    set ::centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    select clear
    if {[string match *mos $device] && [dict get $args nf] == 1} {
        gate_pads $name [dict get $args w]
    }
    return $x2
}

# a lone gate contact without its via is under the metal1 area rule, so each pad is widened;
# growing it outward would close on the tap ring
proc gate_pads {name width} {
    lassign $::centre($name) cx cy
    set edge [expr {$width / 2.0 + 0.14}]
    paint_box metal1 [expr {$cx - 0.3}] [expr {$cy + $edge}] [expr {$cx + 0.3}] [expr {$cy + $edge + 0.16}]
    paint_box metal1 [expr {$cx - 0.3}] [expr {$cy - $edge - 0.16}] [expr {$cx + 0.3}] [expr {$cy - $edge}]
}

# a row of generated devices, gap um apart; returns the right edge
proc place_row {x y gap specs} {
    foreach spec $specs {
        set args [lassign $spec name device]
        set x [expr {[place_from $name $device $x $y {*}$args] + $gap}]
    }
    return $x
}

# every finger of a generated device shares one gate net, so the generator straps the gates
# under 1.5 um a diffusion via leaves metal2 below its area rule, so narrow devices stay on metal1
proc nmos {width length fingers} {
    set vias [expr {$width < 1.5 ? 0 : 100}]
    return [list w $width l $length nf $fingers guard 1 viagate 0 conn_gates 1 viasrc $vias viadrn $vias]
}
proc pmos {width length fingers} {
    return [nmos $width $length $fingers]
}

set gap 2.5

# gain networks, units interleaved inside each: s series, p parallel, d dummy
set network_y 0.0
set network_order(XK0) {d s s s s s s s s s s d}
set network_order(XK1) {d s p p s p p s p p d}
set network_order(XK2) {d s d}
set network_order(XK3) {d p s s p s s p s s d}
set network_order(XK4) {d p p p p p p p p p p d}
set x 0.0
foreach network {XK0 XK1 XK2 XK3 XK4} {
    set network_x($network) $x
    set x [expr {[place_from ${network}R rppd $x $network_y w 1 l 7.5 \
        nx [llength $network_order($network)] bar 0 guard 1 vias 1] + $gap}]
}

# kelvin heads above their networks: sense and force switch for each end
set head_y 18.0
set heads {}
foreach network {XK0 XK1 XK2 XK3 XK4} {
    foreach end {P N} {
        lappend heads [list ${network}S$end sg13_lv_nmos {*}[nmos 10 0.13 4]]
        lappend heads [list ${network}F$end sg13_lv_nmos {*}[nmos 4 0.13 1]]
    }
}
place_row 0.0 $head_y $gap $heads

# mirror units and their cascodes, three units a side interdigitated (0 1 2 0 1 2), a
# one-finger dummy at each end
set unit_y 38.0
set unit_order {0 1 2 0 1 2}
set units {}
foreach side {P N} {
    lappend units [list XMUD${side}1 sg13_lv_nmos {*}[nmos 8 0.13 1]]
    lappend units [list XMU$side sg13_lv_nmos {*}[nmos 8 0.13 6]]
    lappend units [list XMUD${side}2 sg13_lv_nmos {*}[nmos 8 0.13 1]]
}
foreach side {P N} {
    lappend units [list XMCD${side}1 sg13_lv_nmos {*}[nmos 10 0.5 1]]
    lappend units [list XMC$side sg13_lv_nmos {*}[nmos 10 0.5 6]]
    lappend units [list XMCD${side}2 sg13_lv_nmos {*}[nmos 10 0.5 1]]
}
place_row 0.0 $unit_y $gap $units

# exchange switches side by side, p side then n side
set switch_y 56.0
set switches {}
foreach side {p n} {
    foreach unit {0 1 2} {
        foreach target {f i q} {
            lappend switches [list Xx$unit$target$side sg13_lv_nmos {*}[nmos 8 0.13 2]]
        }
    }
}
place_row 0.0 $switch_y $gap $switches

# copy cascodes, replica diodes and the capacitor switches
set copy_y 72.0
set copies {}
foreach name {XMeip XMeqp XMein XMeqn} {
    lappend copies [list $name sg13_lv_nmos {*}[nmos 2.75 0.5 16]]
}
foreach name {XMrp XMrn} {
    lappend copies [list $name sg13_lv_nmos {*}[nmos 2.75 0.5 1]]
}
set x [place_row 0.0 $copy_y $gap $copies]
set cswitches {}
foreach name {Xsa0 Xsan0 Xsa1 Xsan1 Xsa2 Xsan2 Xsa3 Xsan3 Xsb0 Xsbn0 Xsb1 Xsbn1 Xsb2 Xsbn2 Xsc0 Xscn0 Xsc1 Xscn1} {
    lappend cswitches [list $name sg13_lv_nmos {*}[nmos 0.5 0.13 1]]
}
place_row $x $copy_y $gap $cswitches

# cross mirror, sinks and their bias, sized at the top
set cross_y 88.0
set cross {}
foreach {name base} {XMrdp XMrd XMrdn XMrd XMkp XMk XMkn XMk XMkcp XMkc XMkcn XMkc \
        XMgc XMgc XMgd XMgd XMnsp XMns XMnsn XMns XMncp XMnc XMncn XMnc} {
    lappend cross [list $name sg13_lv_nmos {*}[nmos {*}$size($base)]]
}
foreach {name width length} {XMsbp 1 2 XMsbn 1 2 XMcb 0.5 2} {
    lappend cross [list $name sg13_lv_nmos {*}[nmos $width $length 1]]
}
place_row 0.0 $cross_y $gap $cross

# deep n-well about a box; the kit's routine leaves 0.36 um of its n-well ring over the deep
# n-well, and nmosi.d wants 0.62, so a ring 0.7 um wide is added inside
proc isolated_well {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sg13g2::deep_nwell_draw
    paint_box nwell $x1 $y1 [expr {$x1 + 0.7}] $y2
    paint_box nwell [expr {$x2 - 0.7}] $y1 $x2 $y2
    paint_box nwell $x1 $y1 $x2 [expr {$y1 + 0.7}]
    paint_box nwell $x1 [expr {$y2 - 0.7}] $x2 $y2
}

# followers in one isolated p-well a side, halves common-centroid (A B B A)
set follower_y 112.0
set x 0.0
foreach side {p n} {
    set left $x
    set x [expr {$x + 4.0}]
    foreach half {a b b a} index {1 2 3 4} {
        set x [expr {[place_from XM1$half${side}_$index sg13_lv_nmos $x $follower_y \
            w 10 l 1 nf 5 guard 0 viagate 0 conn_gates 1] + 0.6}]
    }
    set right [expr {$x + 3.4}]
    set ring_width [expr {$right - $left - 2.0}]
    ring [expr {($left + $right) / 2.0}] $follower_y $ring_width 16.0 ptap
    isolated_well [expr {$left - 1.5}] [expr {$follower_y - 11.5}] [expr {$right + 1.5}] [expr {$follower_y + 11.5}]
    set x [expr {$right + 10.0}]
}

# input level shifters, each in its own isolated p-well with its body on its source
foreach side {p n} {
    set left $x
    place_from XMsf$side sg13_lv_nmos [expr {$x + 4.0}] $follower_y w 1 l 1 nf 1 guard 0 viagate 0 conn_gates 1
    ring [expr {$left + 5.0}] $follower_y 7.0 7.0 ptap
    isolated_well [expr {$left - 1.0}] [expr {$follower_y - 6.0}] [expr {$left + 11.0}] [expr {$follower_y + 6.0}]
    set x [expr {$left + 18.0}]
}

# pmos: fold sources, fold cascodes, folds and the quarter-unit sources
set pmos_y 146.0
set pmos_row {}
foreach name {XMpfap XMpfbp XMpfbn XMpfan} {
    lappend pmos_row [list $name sg13_lv_pmos {*}[pmos 12.5 1 2]]
}
foreach name {XMpgap XMpgbp XMpgbn XMpgan} {
    lappend pmos_row [list $name sg13_lv_pmos {*}[pmos 24 0.3 1]]
}
foreach name {XMpap XMpxp XMpxn XMpan} {
    lappend pmos_row [list $name sg13_lv_pmos {*}[pmos 12 0.3 1]]
}
lappend pmos_row [list XMgb sg13_lv_pmos {*}[pmos {*}$size(XMgb)]]
foreach name {XMtbp XMtbn XMtb} {
    lappend pmos_row [list $name sg13_lv_pmos {*}[pmos 2 1 1]]
}
place_row 0.0 $pmos_y $gap $pmos_row

# capacitors
set cap_y 182.0
place_row 0.0 $cap_y $gap [list \
    [list Xcncu cap_cmim w 10 l 10] \
    [list Xcap cap_cmim w 10.5 l 10.5] [list Xcan cap_cmim w 10.5 l 10.5] \
    [list Xcbp cap_cmim w 18 l 18] [list Xcbn cap_cmim w 18 l 18] \
    [list Xccp cap_cmim w 22 l 22] [list Xccn cap_cmim w 22 l 22]]


# 40 dB network: every unit has its own via at each head onto a metal3 bar, and the bar itself is
# the head node. A via stack from the bar to the head switches would be shared by all ten units,
# and one 9 ohm cut there is 0.4 dB, so the switches' sources must land on the bar itself.
set unit_pitch 1.48
set unit_head 4.03
set bar_width 3.0
proc unit_column {network index} {
    global centre network_order unit_pitch
    set count [llength $network_order($network)]
    return [expr {[lindex $centre(${network}R) 0] + ($index - ($count - 1) / 2.0) * $unit_pitch}]
}
set top [expr {$network_y + $unit_head}]
set bottom [expr {$network_y - $unit_head}]
set units40 {}
set index 0
foreach kind $network_order(XK4) {
    set x [unit_column XK4 $index]
    if {$kind eq "d"} {
        vwire metal2 $x $bottom $top 0.3
    } else {
        lappend units40 $index
    }
    incr index
}
foreach index $units40 {
    via [unit_column XK4 $index] $top 2 3
    via [unit_column XK4 $index] $bottom 2 3
}
set first [unit_column XK4 [lindex $units40 0]]
set last [unit_column XK4 [lindex $units40 end]]
hwire metal3 $top $first $last $bar_width
hwire metal3 $bottom $first $last $bar_width
net_label xk4_hp metal3 $first $top
net_label xk4_hn metal3 $first $bottom

# port pads along the left edge, one metal4 pad a port, where the routes will enter
set port_x -6.0
set port_y 0.0
foreach name {vdd vss vinp vinn nb nc pb pcf g4 g3 g2 g1 g0 ex2 ex1 ex0 iip iin iqp iqn fdp fdn sfp sfn} {
    paint_box metal4 [expr {$port_x - 0.4}] [expr {$port_y - 0.4}] [expr {$port_x + 0.4}] [expr {$port_y + 0.4}]
    pin $name metal4 $port_x $port_y
    set port_y [expr {$port_y + 4.0}]
}

select top cell
save angis_tc
writeall force
gds write ../angis_tc.gds
quit -noprompt
