set out build/layout
file mkdir $out

# one slot for each unit of a half, ringed by dummies so that every real unit has the same neighbours
# each bit's rows are centred on the middle of the array, and a gradient across the axis cancels
# between the mirrored halves
set unit_pitch_x 9.0
set unit_pitch_y 7.5
set slots {
    {d d d d d d}
    {d 3 3 3 3 d} {d 4 4 4 4 d} {d 4 4 4 4 d} {d 0 1 2 2 d}
    {d d 1 2 2 d} {d 4 4 4 4 d} {d 4 4 4 4 d} {d 3 3 3 3 d}
    {d d d d d d}
}
set columns [llength [lindex $slots 0]]
set top_row_y 7.5
set via_offset {1.5 0 -1.5 0 0}

# each switch finger is its own device across the axis, with dp tied at the left end and dn at the right
# fingers keep their own drains, so every bit has the same junction area per um of width, and they
# alternate so that facing stripes of two fingers carry the same drain
# shared stripes, or dp facing dn between fingers, took the bank's step error from 0.09 to about 0.19 LSB
set switch_fingers {1 1 2 4 7}
set finger_width {16 32 32 32 36.57}
set switch_y {1.6 -6.4 -15.655 -24.27 -34.45}
set clamp_width {0.42 0.5 1 2 5}
# on lines are 0.8 apart to clear the via3 pads where they meet the gate straps
set on_x {-1.6 -0.8 0 0.8 1.6}
set finger_pitch 1.0
set vss_x [expr {[tcl::mathfunc::max {*}$finger_width] / 2.0 + 2.6}]

set res_pitch 0.9
set res_x0 [expr {$vss_x + 0.8}]
set feed_length {40 40 20 10 5}
set divider_length {192 96 48 24 12}
set divider_segments {4 2 2 2 2}
set group_start {12 9 6 3 0}
set res_columns 17

# the arrays start just clear of the outer resistor column
set unit_x0 [expr {$res_x0 + ($res_columns - 1) * $res_pitch + 0.375 + 3.88}]

set inverter_pitch 3.2
set output_width {1 1 2 4 8}
set nfet_y -43.35
set pfet_top [expr {$nfet_y - 2.25}]
set jog_y [expr {$nfet_y - 1.25}]
set inverter_vss_y [expr {$nfet_y + 1.35}]
set inverter_vdd_y [expr {$nfet_y - 11.25}]
set track_y0 [expr {$nfet_y - 12.45}]
set res_bottom [expr {$nfet_y - 11.45}]
set track_pitch 0.7

proc row_y {row} { return [expr {$::top_row_y - $row * $::unit_pitch_y}] }

proc res_x {column} { return [expr {$::res_x0 + $column * $::res_pitch}] }

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# contact with landing pads on both metals
array set via_size {via1 {0.26 0.32} via2 {0.32 0.32} via3 {0.4 0.4} via4 {1.2 1.2}}
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set pad_grow {via1 {0 0.04} via2 {0.06 0.06} via3 {0.06 0.06} via4 {0.06 0.2}}

proc via {type x y} {
    lassign $::via_size($type) w h
    lassign $::via_metals($type) lower upper
    lassign $::pad_grow($type) grow_lower grow_upper
    foreach metal [list $lower $upper] grow [list $grow_lower $grow_upper] {
        set hw [expr {$w / 2.0 + $grow}]
        set hh [expr {$h / 2.0 + $grow}]
        rect $metal [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc stack {x y from to} {
    set order {via1 via2 via3 via4}
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        via [lindex $order $i] $x $y
    }
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# substrate and well ties
proc tap {type x1 x2 y} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.2}] [expr {$y - 0.16}] [expr {$x2 - 0.2}] [expr {$y + 0.16}]
}

# unused gate contacts are grown to the metal1 minimum area
proc gate_pad {x edge direction} {
    set y1 [expr {$edge + $direction * 0.16}]
    set y2 [expr {$edge + $direction * 0.5}]
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# via1 on a source or drain stripe, with the stripe widened for the cut
proc stripe_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

cellname create brusk_capbank
load brusk_capbank

set unit [device sky130_fd_pr__cap_mim_m3_1 w 5.9 l 5.9]

# unit arrays, p on the left and n on the right
foreach side {-1 1} net {p n} {
    set orient [expr {$side < 0 ? "h" : ""}]
    set rows [llength $slots]
    set bar_y [expr {$top_row_y + 5.3}]
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$side * ($unit_x0 + $col * $unit_pitch_x)}]
        set top_x [expr {$x - $side * 0.73}]
        vline m5 $top_x [expr {[row_y [expr {$rows - 1}]] - 0.8}] [expr {$bar_y + 0.8}] 1.6
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row]
            place $unit $x $y $orient
            via via4 $top_x $y
            set bit [lindex $slots $row $col]
            if {$bit eq "d"} {
                # dummy: bottom plate joins the top through the unit's own via3 strip
                set strip_x [expr {$x + $side * 3.23}]
                rect m4 [expr {$x + $side * 2.6}] [expr {$y - 0.7}] [expr {$x + $side * 3.86}] [expr {$y + 0.7}]
                via via4 $strip_x $y
                hline m5 $top_x $strip_x $y 1.6
            }
        }
    }
    set bar_x1 [expr {$side * ($unit_x0 - 0.73 - 0.8)}]
    set bar_x2 [expr {$side * ($unit_x0 + ($columns - 1) * $unit_pitch_x - 0.73 + 0.8)}]
    hline m5 $bar_x1 $bar_x2 $bar_y 1.6
    label_port $net m5 [expr {($bar_x1 + $bar_x2) / 2.0}] $bar_y
}

# bottom plate vias, one for each unit
proc unit_via {side col row bit} {
    set x [expr {$side * ($::unit_x0 + $col * $::unit_pitch_x + 2.75)}]
    set y [expr {[row_y $row] + [lindex $::via_offset $bit]}]
    via via2 $x $y
}

foreach side {-1 1} {
    for {set row 0} {$row < [llength $slots]} {incr row} {
        set outer {}
        for {set col 0} {$col < $columns} {incr col} {
            set bit [lindex $slots $row $col]
            if {$bit eq "d"} continue
            unit_via $side $col $row $bit
            dict set outer $bit $col
        }
        dict for {bit col} $outer {
            set collector [res_x [lindex $group_start $bit]]
            set y [expr {[row_y $row] + [lindex $via_offset $bit]}]
            set x_far [expr {$side * ($unit_x0 + $col * $unit_pitch_x + 2.75)}]
            hline m2 $x_far [expr {$side * $collector}] $y 0.4
            via via2 [expr {$side * $collector}] $y
        }
    }
}

# switch blocks: drain exits above the fingers, clamp sources and ties below
proc finger_y {fingers i} { return [expr {($i - ($fingers - 1) / 2.0) * $::finger_pitch}] }

for {set bit 0} {$bit < 5} {incr bit} {
    set fingers [lindex $switch_fingers $bit]
    set reach [expr {[finger_y $fingers [expr {$fingers - 1}]] + 0.22}]
    set half [expr {max($reach + 0.2, [lindex $clamp_width $bit] / 2.0)}]
    set exit_y($bit) [expr {[lindex $switch_y $bit] + $half + 0.6}]
    set vss_y($bit) [expr {[lindex $switch_y $bit] - $half - 1.1}]
}

# collectors of the bottom plates, down to the top of the feed resistors
proc feed_top {bit} {
    return [expr {$::res_bottom + [lindex $::feed_length $bit] - 0.16 + 4.32 - 1.0}]
}

for {set bit 0} {$bit < 5} {incr bit} {
    set collector [res_x [lindex $group_start $bit]]
    set top $exit_y($bit)
    set bottom [feed_top $bit]
    for {set row 0} {$row < [llength $slots]} {incr row} {
        if {$bit in [lindex $slots $row]} {
            set y [expr {[row_y $row] + [lindex $via_offset $bit]}]
            set top [expr {max($top, $y)}]
            set bottom [expr {min($bottom, $y)}]
        }
    }
    foreach side {-1 1} {
        vline m3 [expr {$side * $collector}] [expr {$bottom - 0.2}] [expr {$top + 0.2}] 0.3
        stack [expr {$side * $collector}] [feed_top $bit] 1 3
    }
}

# switches and drain clamps on the axis
for {set bit 0} {$bit < 5} {incr bit} {
    set fingers [lindex $switch_fingers $bit]
    set w [lindex $finger_width $bit]
    set yc [lindex $switch_y $bit]
    set wc [lindex $clamp_width $bit]
    set collector [res_x [lindex $group_start $bit]]
    set on [lindex $on_x $bit]
    set gate_x [expr {$w / 2.0 + 0.275}]
    set clamp_x [expr {$w / 2.0 + 1.1}]
    set clamp_gate_y [expr {$yc - $wc / 2.0 - 0.275}]

    set switch [device sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 0]
    for {set i 0} {$i < $fingers} {incr i} {
        place $switch 0 [expr {$yc + [finger_y $fingers $i]}] 90
    }
    set clamp [device sky130_fd_pr__nfet_01v8 w $wc l 0.15 nf 1 guard 0]
    place $clamp [expr {-$clamp_x}] $yc
    place $clamp $clamp_x $yc

    # drain bars, dp at the left end and dn at the right
    set bar_x [expr {$w / 2.0 - 0.3}]
    for {set i 0} {$i < $fingers} {incr i} {
        set flip [expr {$i % 2 == 0 ? 1 : -1}]
        foreach side {-1 1} {
            set x [expr {$side * $bar_x}]
            set y [expr {$yc + [finger_y $fingers $i] + $side * $flip * 0.22}]
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
    set low_finger [expr {$yc + [finger_y $fingers 0]}]
    set high_finger [expr {$yc + [finger_y $fingers [expr {$fingers - 1}]]}]
    foreach side {-1 1} {
        set y_low [expr {$low_finger + $side * 0.22 - 0.13}]
        vline m2 [expr {$side * $bar_x}] $y_low [expr {$exit_y($bit) + 0.2}] 0.32
        hline m2 [expr {$side * ($bar_x + 0.16)}] [expr {$side * ($collector + 0.2)}] $exit_y($bit) 0.4
        via via2 [expr {$side * $collector}] $exit_y($bit)
    }

    # gate bars at both ends, strapped on metal4 below the fingers and tapped by the on line
    set strap_y [expr {$low_finger - 0.82}]
    foreach side {-1 1} {
        rect m1 [expr {$side * ($w / 2.0 + 0.145)}] [expr {min($clamp_gate_y - 0.115, $strap_y - 0.16)}] \
            [expr {$side * ($w / 2.0 + 0.405)}] [expr {$high_finger + 0.145}]
        stack [expr {$side * $gate_x}] $strap_y 1 4
    }
    hline m4 [expr {-$gate_x}] $gate_x $strap_y 0.52
    via via3 $on $strap_y
    set on_top($bit) [expr {$strap_y + 0.26}]

    # clamp gates join the switch gate bars below the clamp drains
    foreach side {-1 1} {
        hline m1 [expr {$side * ($w / 2.0 + 0.16)}] [expr {$side * ($clamp_x + 0.145)}] $clamp_gate_y 0.23
        gate_pad [expr {$side * $clamp_x}] [expr {$yc + $wc / 2.0}] 1
    }

    # clamp drains up to the drain exits, sources and substrate ties to vss
    set y_vss $vss_y($bit)
    hline m2 [expr {-$vss_x - 0.2}] [expr {$vss_x + 0.2}] $y_vss 0.4
    foreach side {-1 1} {
        set drain [expr {$side * ($clamp_x - 0.22)}]
        set source [expr {$side * ($clamp_x + 0.22)}]
        set drain_y [expr {$yc + $wc / 2.0 - 0.16}]
        set source_y [expr {$yc - $wc / 2.0 + 0.16}]
        stripe_via $drain $drain_y
        vline m2 $drain $drain_y $exit_y($bit) 0.26
        stripe_via $source $source_y
        vline m2 $source $y_vss $source_y 0.26
        via via2 [expr {$side * $vss_x}] $y_vss
    }
    tap p [expr {-$clamp_x - 0.6}] [expr {$clamp_x + 0.6}] $y_vss
    foreach x [list [expr {-$clamp_x}] [expr {-$w / 4.0}] 0 [expr {$w / 4.0}] $clamp_x] {
        via via1 $x $y_vss
    }
}

set vss_top [expr {$vss_y(0) + 0.2}]
foreach side {-1 1} {
    vline m3 [expr {$side * $vss_x}] [expr {$track_y0 - 0.2}] $vss_top 0.3
}

# feed resistors are single segments tapped at the top, and divider chains have both ends at the bottom
proc segment {x length} {
    set cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $length guard 0]
    place $cell $x [expr {$::res_bottom + 2.16 + ($length - 0.16) / 2.0}]
    return [expr {$::res_bottom + $length - 0.16 + 4.32}]
}

proc chain {side first count length} {
    set tops {}
    for {set i 0} {$i < $count} {incr i} {
        lappend tops [segment [expr {$side * [res_x [expr {$first + $i}]]}] $length]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {$side * [res_x [expr {$first + $i}]]}]
        set x2 [expr {$side * [res_x [expr {$first + $i + 1}]]}]
        if {$i % 2 == 0} {
            set y [lindex $tops $i]
            rect m1 [expr {$x1 - $side * 0.125}] [expr {$y - 0.5}] [expr {$x2 + $side * 0.125}] [expr {$y - 0.03}]
        } else {
            rect m1 [expr {$x1 - $side * 0.125}] [expr {$::res_bottom + 0.03}] [expr {$x2 + $side * 0.125}] [expr {$::res_bottom + 0.5}]
        }
    }
}

proc track {t} { return [expr {$::track_y0 - $t * $::track_pitch}] }

proc drop {x t} {
    vline m1 $x [track $t] [expr {$::res_bottom + 0.5}] 0.26
    via via1 $x [track $t]
}

for {set bit 0} {$bit < 5} {incr bit} {
    set first [lindex $group_start $bit]
    set segments [lindex $divider_segments $bit]
    set bias_x [res_x [expr {$first + 0.5}]]
    set end_x [res_x [expr {$first + $segments}]]
    foreach side {-1 1} {
        chain $side $first 1 [lindex $feed_length $bit]
        chain $side [expr {$first + 1}] $segments [expr {[lindex $divider_length $bit] / $segments}]
        set x1 [expr {$side * [res_x $first]}]
        set x2 [expr {$side * [res_x [expr {$first + 1}]]}]
        rect m1 [expr {$x1 - $side * 0.125}] [expr {$res_bottom + 0.03}] [expr {$x2 + $side * 0.125}] [expr {$res_bottom + 0.5}]
        drop [expr {$side * $bias_x}] [expr {1 + $bit}]
    }
    hline m2 [expr {-$bias_x}] $bias_x [track [expr {1 + $bit}]] 0.4
    drop [expr {-$end_x}] [expr {6 + $bit}]
    drop $end_x 0
}
hline m2 [expr {-$vss_x - 0.2}] [expr {[res_x [expr {$res_columns - 1}]] + 0.2}] [track 0] 0.4
foreach side {-1 1} {
    via via2 [expr {$side * $vss_x}] [track 0]
}

# inverters: b to off, off to on
set nfet [device sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0]
set inverter_left [expr {-2 * $inverter_pitch - 1.5}]
set inverter_right [expr {2 * $inverter_pitch + 1.5}]
hline m2 [expr {-$vss_x - 0.2}] [expr {$vss_x + 0.2}] $inverter_vss_y 0.4
hline m2 $inverter_left $inverter_right $inverter_vdd_y 0.4
foreach side {-1 1} {
    via via2 [expr {$side * $vss_x}] $inverter_vss_y
}
tap p $inverter_left $inverter_right $inverter_vss_y
tap n $inverter_left $inverter_right $inverter_vdd_y
rect nwell [expr {$inverter_left - 0.4}] [expr {$inverter_vdd_y - 0.6}] [expr {$inverter_right + 0.4}] [expr {$pfet_top + 0.8}]
for {set x [expr {$inverter_left + 0.5}]} {$x < $inverter_right} {set x [expr {$x + 1.6}]} {
    via via1 $x $inverter_vss_y
    via via1 $x $inverter_vdd_y
}
label_port vdd m2 0 $inverter_vdd_y

set jog_levels {}
foreach step {1.85 1.15 0.45 1.15 1.85} {
    lappend jog_levels [expr {$nfet_y + $step}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {($bit - 2) * $inverter_pitch}]
    set pfet_in [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0]
    set wo [lindex $output_width $bit]
    set pfet_out [device sky130_fd_pr__pfet_01v8 w $wo l 0.15 nf 1 guard 0]
    set x_in [expr {$x - 0.8}]
    set x_out [expr {$x + 0.8}]
    place $nfet $x_in $nfet_y
    place $nfet $x_out $nfet_y
    place $pfet_in $x_in [expr {$pfet_top - 0.5}]
    place $pfet_out $x_out [expr {$pfet_top - $wo / 2.0}]
    set y_pd [expr {$pfet_top - 0.3}]

    gate_pad $x_in [expr {$nfet_y + 0.25}] 1
    gate_pad $x_out [expr {$nfet_y + 0.25}] 1
    gate_pad $x_in [expr {$pfet_top - 1}] -1
    gate_pad $x_out [expr {$pfet_top - $wo}] -1
    foreach dx [list $x_in $x_out] {
        vline m1 $dx [expr {$pfet_top + 0.16}] [expr {$nfet_y - 0.41}] 0.29
        stripe_via [expr {$dx - 0.22}] $nfet_y
        vline m2 [expr {$dx - 0.22}] $nfet_y $inverter_vss_y 0.26
        stripe_via [expr {$dx - 0.22}] $y_pd
        vline m2 [expr {$dx - 0.22}] $inverter_vdd_y $y_pd 0.26
        stripe_via [expr {$dx + 0.22}] $nfet_y
        stripe_via [expr {$dx + 0.22}] $y_pd
    }
    label_port b$bit m1 $x_in $jog_y

    # off: input drains to the output gate and down to its divider
    vline m2 [expr {$x_in + 0.22}] $y_pd $nfet_y 0.26
    rect m2 [expr {$x_in + 0.09}] [expr {$jog_y - 0.16}] [expr {$x_out + 0.13}] [expr {$jog_y + 0.16}]
    rect via1 [expr {$x_out - 0.13}] [expr {$jog_y - 0.16}] [expr {$x_out + 0.13}] [expr {$jog_y + 0.16}]
    set off_x [expr {$x_in + 0.22}]
    rect m2 [expr {$off_x - 0.16}] [expr {$y_pd - 0.2}] [expr {$off_x + 0.16}] [expr {$y_pd + 0.2}]
    rect via2 [expr {$off_x - 0.14}] [expr {$y_pd - 0.14}] [expr {$off_x + 0.14}] [expr {$y_pd + 0.14}]
    vline m3 $off_x [expr {[track [expr {6 + $bit}]] - 0.2}] [expr {$y_pd + 0.2}] 0.34
    via via2 $off_x [track [expr {6 + $bit}]]
    set end_x [res_x [expr {[lindex $group_start $bit] + [lindex $divider_segments $bit]}]]
    hline m2 [expr {-$end_x}] $off_x [track [expr {6 + $bit}]] 0.4

    # on: output drains up to the switch gates
    set on_x_out [expr {$x_out + 0.22}]
    foreach y [list $nfet_y $y_pd] {
        rect m2 [expr {$on_x_out - 0.16}] [expr {$y - 0.2}] [expr {$on_x_out + 0.16}] [expr {$y + 0.2}]
        rect via2 [expr {$on_x_out - 0.14}] [expr {$y - 0.14}] [expr {$on_x_out + 0.14}] [expr {$y + 0.14}]
    }
    set on [lindex $on_x $bit]
    set jog [lindex $jog_levels $bit]
    set toward [expr {$on_x_out > $on ? 1 : -1}]
    vline m3 $on [expr {$jog - 0.15}] $on_top($bit) 0.3
    hline m3 [expr {$on - $toward * 0.15}] [expr {$on_x_out + $toward * 0.17}] $jog 0.3
    vline m3 $on_x_out [expr {$y_pd - 0.2}] [expr {$jog + 0.15}] 0.34
}
label_port vss m2 0 [track 0]

select top cell
gds write $out/brusk_capbank.gds
quit -noprompt
