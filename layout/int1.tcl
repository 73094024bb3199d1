# int1 layout

# Stop Magic with a non-zero status on any error
proc fail {message} {
    puts stderr "int1 layout: $message"
    exit 1
}

# Run the rest of this file under catch, so that any error ends Magic with a status
if {![info exists int1_guarded]} {
    set int1_guarded 1
    if {[catch {source [info script]} message]} { fail $::errorInfo }
    exit 0
}

set gds_out [expr {[info exists ::env(INT1_GDS)] ? $::env(INT1_GDS) : "int1.gds"}]

# ----------------------------------------------------------------------
# Drawing helpers (all coordinates in um)

proc u {value} { return [expr {int(round($value * 200.0 + 1e-6))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Cuts are painted last, because metal painted over a contact in Magic replaces it
set cuts {}
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set h [expr {$size / 2.0}]
    if {$layer in {mcon via1 via2 via3 via4}} {
        lappend ::cuts [list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    } else {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc paint_cuts {} {
    foreach cut $::cuts { rect {*}$cut }
    set ::cuts {}
}

proc hwire {layer y x1 x2 {width 0}} {
    if {$width == 0} { set width [dict get $::wire_width $layer] }
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0}} {
    if {$width == 0} { set width [dict get $::wire_width $layer] }
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

set wire_width {locali 0.17 metal1 0.3 metal2 0.3 metal3 0.4 metal4 0.4 metal5 1.6}

# Layers by level, with the pad and cut drawn for a contact between level and level + 1
set level_layer {locali metal1 metal2 metal3 metal4 metal5}
set level_pad {0.29 0.36 0.4 0.4 0.5 1.6}
set level_cut {{mcon 0.17} {via1 0.26} {via2 0.28} {via3 0.32} {via4 1.18}}

proc level {name} {
    set index [lsearch -exact $::level_layer $name]
    if {$index < 0} { fail "unknown level $name" }
    return $index
}

# Drop a via stack between two levels at one point
proc stack {x y from to} {
    set low [level $from]
    set high [level $to]
    if {$low > $high} { lassign [list $high $low] low high }
    for {set i $low} {$i <= $high} {incr i} {
        set pad [lindex $::level_pad $i]
        if {$i == 4 && $high == 5} { set pad 1.6 }
        if {$i == 3 && $low < 3 && $high > 3} { set pad 0.5 }
        square [lindex $::level_layer $i] $x $y $pad
    }
    for {set i $low} {$i < $high} {incr i} {
        lassign [lindex $::level_cut $i] cut size
        square $cut $x $y $size
    }
}

# Place a cell with its origin at (x, y)
proc place {cell x y} {
    return [getcell $cell child 0 0 parent [u $x] [u $y]]
}

# Label a port on a pad drawn in the top cell
proc pin {name layer x y} {
    set size [expr {$layer eq "metal5" ? 1.6 : 0.6}]
    square $layer $x $y $size
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# Generate one kit device cell for each parameter set
proc device {name args} {
    set key [list $name {*}$args]
    if {![info exists ::device_cache($key)]} {
        set ::device_cache($key) [magic::gencell_makecell sky130::$name {*}$args]
    }
    return $::device_cache($key)
}

# Pitch of the diffusion strips; the generator stretches short multi-finger
# gates to 0.19 um
proc finger_pitch {l nf} { return [expr {($nf > 1 && $l < 0.19 ? 0.19 : $l) + 0.29}] }

# Outline of a generated cell, measured once from a scratch instance
proc cell_outline {cell} {
    if {![info exists ::outline($cell)]} {
        set inst [getcell $cell child 0 0 parent 0 0]
        select cell $inst
        set ::outline($cell) [box values]
        delete
        select clear
    }
    return [lmap value $::outline($cell) {expr {$value / 200.0}}]
}

# Place a MOS transistor from the kit generator, with its guard ring, and
# strap it: gate pads on metal1 (top for nfets, bottom for pfets), even
# diffusion strips on bar s and odd strips on bar d (metal2), ring tied on
# metal1 along the far side. The anchor sets which ring side lands on y.
proc mos {model w l nf x y anchor} {
    set cell [device $model w $w l $l nf $nf guard 1]
    lassign [cell_outline $cell] bx1 by1 bx2 by2
    if {$anchor eq "bottom"} {
        set cy [expr {$y - $by1 - 0.265}]
    } else {
        set cy [expr {$y - $by2 + 0.265}]
    }
    place $cell $x $cy
    set nmos [string match *nfet* $model]
    set pitch [finger_pitch $l $nf]
    set ring [list [expr {$x + $bx1 + 0.265}] [expr {$cy + $by1 + 0.265}] \
        [expr {$x + $bx2 - 0.265}] [expr {$cy + $by2 - 0.265}]]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set half [expr {$w / 2.0}]

    # gate bar
    set sign [expr {$nmos ? 1 : -1}]
    set gy [expr {$cy + $sign * ($half + 0.3)}]
    set gx1 [expr {[lindex $strips 0] - 0.55}]
    set gx2 [expr {[lindex $strips end] + 0.55}]
    hwire metal1 $gy [expr {$gx1 - 0.25}] $gx2 0.19

    # Short gates get their contacts on alternate ends, so join both ends
    set gy2 [expr {2 * $cy - $gy}]
    hwire metal1 $gy2 [expr {$gx1 - 0.25}] [expr {$gx2 - 0.2}] 0.19
    vwire metal1 [expr {$gx1 - 0.1}] [expr {min($gy, $gy2) - 0.095}] [expr {max($gy, $gy2) + 0.095}] 0.3

    # source and drain bars
    if {$nf == 1} {
        set sy $cy
        set dy $cy
    } else {
        set sy [expr {$cy - $sign * $w / 4.0}]
        set dy [expr {$cy + $sign * $w / 4.0}]
    }
    set bars {}
    foreach name {s d} first {0 1} bar_y [list $sy $dy] {
        set xs {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            set sx [lindex $strips $i]
            lappend xs $sx
            rect metal1 [expr {$sx - 0.13}] [expr {$bar_y - 0.19}] [expr {$sx + 0.13}] [expr {$bar_y + 0.19}]
            square via1 $sx $bar_y 0.26
        }
        if {$nf == 1} {
            set sx [lindex $xs 0]
            rect metal2 [expr {$sx - 0.13}] [expr {$bar_y - 0.16}] [expr {$sx + 0.13}] [expr {$bar_y + 0.16}]
            dict set bars $name [list $bar_y $sx $sx]
        } else {
            hwire metal2 $bar_y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.32
            dict set bars $name [list $bar_y [lindex $xs 0] [lindex $xs end]]
        }
    }

    # ring tie on the side away from the gate bar
    lassign $ring rx1 ry1 rx2 ry2
    set ty [expr {$nmos ? $ry1 : $ry2}]
    hwire metal1 $ty [expr {$rx1 - 0.085}] [expr {$rx2 + 0.085}] 0.29
    for {set tx [expr {$rx1 + 0.3}]} {$tx < $rx2 - 0.2} {set tx [expr {$tx + 0.5}]} {
        square mcon $tx $ty 0.17
    }
    return [dict create cell $cell ring $ring strips $strips gate [list $gy $gx1 $gx2] \
        s [dict get $bars s] d [dict get $bars d] tie $ty nmos $nmos]
}

# Extend a metal2 bar of a device sideways to x
proc bar_to {dev name x} {
    lassign [dict get $dev $name] y x1 x2
    if {$x < $x1} {
        hwire metal2 $y [expr {$x - 0.16}] $x1 0.32
    } elseif {$x > $x2} {
        hwire metal2 $y $x2 [expr {$x + 0.16}] 0.32
    }
}

# Half width of a generated transistor over its guard ring
proc mos_half {l nf} { return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.655}] }

# Extend a gate bar sideways to x and drop a stack to metal3 there
proc gate_to {dev x} {
    lassign [dict get $dev gate] y x1 x2
    hwire metal1 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] 0.19
    stack $x $y metal1 metal3
    return $y
}

load int1
snap internal

# ----------------------------------------------------------------------
# Capacitor bank
#
# Columns alternate between the two sides, mirrored about the middle, so
# both sides share one centroid. Each column keeps one bottom plate (its
# output) on a continuous metal3 strip, and its top plates in bands of one
# net. Every band leaves through a metal4 track in the gap left of its
# column, the lowest band on the farthest track.

set unit_size 6.45
set unit_cell [device sky130_fd_pr__cap_mim_m3_1 w $unit_size l $unit_size]
set row_pitch 8.0
set gap_pitch {9.6 9.6 9.6 9.6 9.6 9.6 11.6 11.6 11.6 11.6 11.6 9.6 9.6 9.6 9.6 9.6 9.6}

set column_x(-1) 0.0
for {set column 0} {$column <= 16} {incr column} {
    set column_x($column) [expr {$column_x([expr {$column - 1}]) + [lindex $gap_pitch $column]}]
}
proc row_y {row} { return [expr {$row * $::row_pitch}] }

# Side patterns, rows 0 to 7 from the bottom; dummy units are shorted to the output
set side_pattern {
    {vg vg vg vg vg vg vg vg}
    {pl4 pl4 pl4 pl4 pl4 pl4 pl4 pl4}
    {vg vg vg vg vg vg vg vg}
    {pl3 pl3 pl3 pl3 pl0 pl1 pl2 pl2}
    {pl2 pl2 pl1 dummy pl3 pl3 pl3 pl3}
    {dummy vg vg vg vg vg vg vg}
    {pl4 pl4 pl4 pl4 pl4 pl4 pl4 pl4}
    {vg vg vg vg vg vg vg vg}
}
set side_columns {p {0 2 4 6 9 11 13 15} n {1 3 5 7 8 10 12 14}}
set side_output {p outn n outp}

proc unit_at {x y} { place $::unit_cell [expr {$x + 0.73}] $y }

# Short a unit's top plate to its bottom plate
proc short_unit {x y} {
    rect metal4 [expr {$x + 2.9}] [expr {$y - 2.9}] [expr {$x + 4.5}] [expr {$y + 2.9}]
}

# Join two vertically adjacent bottom plates into one strip
proc join_bottoms {x y1 y2} {
    rect metal3 [expr {$x - 3.425}] [expr {$y1 + 3.0}] [expr {$x + 4.885}] [expr {$y2 - 3.0}]
}

# Net of every top plate, and the output of every column
foreach {side columns} $side_columns {
    for {set c 0} {$c < 8} {incr c} {
        set column [lindex $columns $c]
        set column_side($column) $side
        for {set row 0} {$row < 8} {incr row} {
            set kind [lindex $side_pattern $c $row]
            switch -glob $kind {
                dummy { set plate($column,$row) dummy }
                vg { set plate($column,$row) vg$side }
                pl* { set plate($column,$row) pl$side[string index $kind end] }
            }
        }
    }
}
foreach name {vgp vgn} { set bank_count($name) 0 }
for {set k 0} {$k < 5} {incr k} { set bank_count(plp$k) 0; set bank_count(pln$k) 0 }

# Draw the units with the ring of dummies
for {set column -1} {$column <= 16} {incr column} {
    set x $column_x($column)
    for {set row -1} {$row <= 8} {incr row} {
        set y [row_y $row]
        unit_at $x $y
        set ring [expr {$column < 0 || $column > 15 || $row < 0 || $row > 7}]
        if {$ring || $plate($column,$row) eq "dummy"} {
            short_unit $x $y
        } else {
            incr bank_count($plate($column,$row))
        }
        if {$row < 8} { join_bottoms $x $y [row_y [expr {$row + 1}]] }
    }
}
foreach {name count} [array get bank_count] {
    set expected [expr {$name in {vgp vgn} ? 31 : 1 << [string index $name end]}]
    if {$count != $expected} { fail "bank net $name has $count units, not $expected" }
}

# Bands of one net in a column, lowest first: {net first_row last_row}
proc column_bands {column} {
    set bands {}
    set current ""
    for {set row 0} {$row < 8} {incr row} {
        set net $::plate($column,$row)
        if {$net eq $current && $net ne "dummy"} {
            lset bands end 2 $row
        } elseif {$net ne "dummy"} {
            lappend bands [list $net $row $row]
        }
        set current $net
    }
    return $bands
}

# Track slots count from the plate edge into the gap
proc track_x {column slot} {
    return [expr {$::column_x($column) - 3.03 - 0.65 - 0.8 * $slot}]
}

set bank_top [expr {[row_y 8] + 3.425}]
set bank_bottom [expr {[row_y -1] - 3.425}]
set bank_left [expr {$column_x(-1) - 3.425}]
set bank_right [expr {$column_x(16) + 4.885}]

# Bridge each band and take it to its track; remember where each track ends
set bank_tracks {}
for {set column 0} {$column <= 15} {incr column} {
    set x $column_x($column)
    set bands [column_bands $column]
    set count [llength $bands]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $bands $i] net first last
        for {set row $first} {$row < $last} {incr row} {
            rect metal4 [expr {$x - 3.03}] [row_y $row] [expr {$x + 3.03}] [row_y [expr {$row + 1}]]
        }
        set slot [expr {$count - 1 - $i}]
        set tx [track_x $column $slot]
        set y [row_y $first]
        hwire metal4 $y [expr {$tx - 0.2}] [expr {$x - 2.5}] 1.0
        lappend bank_tracks [list $net $tx [expr {$y - 0.5}]]
    }
}

# ----------------------------------------------------------------------
# Buses above the bank (metal2), one a net

set bus_names {plp0 pln0 plp1 pln1 plp2 pln2 plp3 pln3 plp4 pln4 vgp vgn vcm outp outn}
set bus_pitch 1.0
set bus_width 0.5
set index 0
foreach name $bus_names {
    set bus_y($name) [expr {$bank_top + 2.0 + $bus_pitch * $index}]
    set bus_span($name) {}
    incr index
}
set bus_region_top [expr {$bus_y(outn) + 1.0}]

# Widen a span {x1 x2}, held in a global variable, so that it reaches x
proc widen {variable x} {
    upvar #0 $variable span
    if {$span eq {}} {
        set span [list $x $x]
    } else {
        set span [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    }
}
proc bus_reach {name x} { widen bus_span($name) $x }

# Take every bank track up to its bus
foreach track $bank_tracks {
    lassign $track net x y
    vwire metal4 $x $y [expr {$bus_y($net) + 0.25}]
    stack $x $bus_y($net) metal2 metal4
    bus_reach $net $x
}

# ----------------------------------------------------------------------
# Bank switches, plate clamps, reset switches and code inverters
#
# One slice a group and side: the transmission gate (nfet below, pfet
# above) between the virtual ground and the plate, then the clamp pair
# from the plate to vcm. Long verticals (metal3) carry vg, the plate and
# vcm down to the buses; the gates take their codes from trunks (metal2)
# between the nfet and pfet rows.

# Reset switch sizes
set reset_nmos {w 0.42 l 0.15 nf 1}
set reset_pmos {w 0.42 l 0.35 nf 1}

set switch_nmos_bottom [expr {$bus_region_top + 2.5}]
set leak_y [expr {$bus_region_top + 1.0}]
set gate_trunks {c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b lf_reset lf_resetb}
set index 0
foreach name $gate_trunks {
    set trunk_y($name) [expr {$switch_nmos_bottom + 5.0 + 0.6 * $index}]
    set trunk_span($name) {}
    incr index
}
set switch_pmos_top [expr {$trunk_y(lf_resetb) + 1.2 + 6.0}]

proc trunk_reach {name x} { widen trunk_span($name) $x }

# Take a metal3 vertical from y1 down to a bus
proc to_bus {x y1 net} {
    vwire metal3 $x $::bus_y($net) $y1
    stack $x $::bus_y($net) metal2 metal3
    bus_reach $net $x
}

# Join a gate stack to its trunk
proc gate_trunk {dev x trunk} {
    set y [gate_to $dev $x]
    vwire metal3 $x $y $::trunk_y($trunk)
    stack $x $::trunk_y($trunk) metal2 metal3
    trunk_reach $trunk $x
}

# Join a bar to a metal3 vertical at x
proc bar_stack {dev name x} {
    bar_to $dev $name $x
    stack $x [lindex [dict get $dev $name] 0] metal2 metal3
    return [lindex [dict get $dev $name] 0]
}

proc half_ring {dev} {
    lassign [dict get $dev ring] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0 + 0.085}]
}

set switch_x [expr {$bank_left + 1.0}]

# Code inverters
proc inverter {x input output} {
    set pfet [mos sky130_fd_pr__pfet_01v8 1 0.15 1 $x $::switch_pmos_top top]
    set nfet [mos sky130_fd_pr__nfet_01v8 0.5 0.15 1 $x $::switch_nmos_bottom bottom]
    set half [half_ring $pfet]
    gate_trunk $pfet [expr {[lindex [dict get $pfet strips] 0] - 0.55}] $input
    gate_trunk $nfet [expr {[lindex [dict get $nfet strips] end] + 0.55}] $input

    # output
    set xo [expr {$x + $half + 0.75}]
    set y1 [bar_stack $pfet d $xo]
    set y2 [bar_stack $nfet d $xo]
    vwire metal3 $xo $y2 $y1
    stack $xo $::trunk_y($output) metal2 metal3
    trunk_reach $output $xo

    # sources to the rails
    set xs [expr {[lindex [dict get $pfet strips] 0] - 1.25}]
    foreach dev [list $pfet $nfet] {
        bar_to $dev s $xs
        set y [lindex [dict get $dev s] 0]
        stack $xs $y metal1 metal2
        vwire metal1 $xs $y [dict get $dev tie] 0.3
    }
    return [expr {$xo + 1.0}]
}

set x $switch_x
foreach {input output} {c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b lf_reset lf_resetb} {
    set x [inverter [expr {$x + 1.2}] $input $output]
}

# True when a vertical down to a bus at x would cross a bank track stack
proc clashes {x net} {
    foreach track $::bank_tracks {
        lassign $track track_net tx
        if {abs($x - $tx) < 0.75 && $::bus_y($track_net) > $::bus_y($net) - 0.45} { return 1 }
    }
    return 0
}

# One switch slice; returns its right edge
proc switch_group {x0 side k} {
    set nf [expr {1 << $k}]
    set plate pl$side$k
    set vg vg$side
    set half [mos_half 0.35 $nf]

    # slide the slice right until its verticals miss the bank tracks
    while 1 {
        set xv [expr {$x0 + 0.2}]
        set xt [expr {$xv + 0.75 + $half}]
        set xp [expr {$xt + $half + 0.7}]
        set xm [expr {$xp + 0.75 + 0.975}]
        set xc [expr {$xm + 0.975 + 0.7}]
        if {![clashes $xv $vg] && ![clashes $xp $plate] && ![clashes $xc vcm]} { break }
        set x0 [expr {$x0 + 0.2}]
    }
    set tgp [mos sky130_fd_pr__pfet_01v8_lvt 4 0.35 $nf $xt $::switch_pmos_top top]
    set tgn [mos sky130_fd_pr__nfet_01v8_lvt 2 0.15 $nf $xt $::switch_nmos_bottom bottom]
    set mzp [mos sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 $xm $::switch_pmos_top top]
    set mzn [mos sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 $xm $::switch_nmos_bottom bottom]

    # gates
    gate_trunk $tgp [expr {[lindex [dict get $tgp strips] 0] - 0.55}] c${k}b
    gate_trunk $tgn [expr {[lindex [dict get $tgn strips] end] + 0.55}] c$k
    gate_trunk $mzp [expr {[lindex [dict get $mzp strips] 0] - 0.55}] c$k
    gate_trunk $mzn [expr {[lindex [dict get $mzn strips] end] + 0.55}] c${k}b

    # virtual ground
    set top [bar_stack $tgp s $xv]
    bar_stack $tgn s $xv
    to_bus $xv $top $vg

    # plate
    set top [bar_stack $mzp s $xp]
    bar_stack $tgp d $xp
    bar_stack $tgn d $xp
    bar_stack $mzn s $xp
    to_bus $xp $top $plate

    # clamp level
    set top [bar_stack $mzp d $xc]
    bar_stack $mzn d $xc
    to_bus $xc $top vcm
    return [expr {$xc + 0.4}]
}

# Reset switch at one virtual ground, its far side down to the leak channel;
# returns its right edge
proc reset_slice {x0 side} {
    set vg vg$side
    set half [expr {max([mos_half [dict get $::reset_pmos l] [dict get $::reset_pmos nf]], \
        [mos_half [dict get $::reset_nmos l] [dict get $::reset_nmos nf]])}]
    while 1 {
        set xv [expr {$x0 + 0.2}]
        set xr [expr {$xv + 0.75 + $half}]
        set xo [expr {$xr + $half + 0.7}]
        if {![clashes $xv $vg]} { break }
        set x0 [expr {$x0 + 0.2}]
    }
    dict with ::reset_pmos {
        set pfet [mos sky130_fd_pr__pfet_01v8_lvt $w $l $nf $xr $::switch_pmos_top top]
    }
    dict with ::reset_nmos {
        set nfet [mos sky130_fd_pr__nfet_01v8_lvt $w $l $nf $xr $::switch_nmos_bottom bottom]
    }

    gate_trunk $pfet [expr {[lindex [dict get $pfet strips] 0] - 0.55}] lf_resetb
    gate_trunk $nfet [expr {[lindex [dict get $nfet strips] end] + 0.55}] lf_reset

    set top [bar_stack $pfet s $xv]
    bar_stack $nfet s $xv
    to_bus $xv $top $vg

    set top [bar_stack $pfet d $xo]
    bar_stack $nfet d $xo
    vwire metal3 $xo $::leak_y $top
    stack $xo $::leak_y metal2 metal3
    set ::reset_x($side) $xo
    return [expr {$xo + 0.4}]
}

# Place the slices, each reset at the end nearer its leak string
set x [reset_slice [expr {$x + 1.6}] p]
for {set k 0} {$k < 5} {incr k} {
    set x [switch_group [expr {$x + 0.6}] p $k]
}
for {set k 4} {$k >= 0} {incr k -1} {
    set x [switch_group [expr {$x + 0.6}] n $k]
}
set x [reset_slice [expr {$x + 0.6}] n]
set switch_right [expr {$x + 1.0}]

# Rails, trunks and the pfet well
hwire metal1 $switch_pmos_top $switch_x $switch_right 0.29
hwire metal1 $switch_nmos_bottom $switch_x $switch_right 0.29
foreach name $gate_trunks {
    lassign $trunk_span($name) x1 x2
    hwire metal2 $trunk_y($name) [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
}
rect nwell $switch_x [expr {$switch_pmos_top - 6.2}] $switch_right [expr {$switch_pmos_top + 0.6}]

# ----------------------------------------------------------------------
# Opamp
#
# One nfet row and one pfet row, each in common-centroid groups (ABBA for
# every matched pair), with a channel of metal2 trunks between them. Gates
# face the channel. Sources on the supplies leave on the far side of each
# row, to a wide metal2 rail that also carries the guard ring ties.

set ota_nmos_bottom [expr {$switch_pmos_top + 4.5}]
set ota_trunks {ib tail dp dn s7 vcm cms vgp vgn cmr cmc vcas vbl xp xn outp outn}
set ota_channel_bottom [expr {$ota_nmos_bottom + 13.5}]
set index 0
foreach name $ota_trunks {
    set trunk_y($name) [expr {$ota_channel_bottom + 0.6 * $index}]
    set trunk_span($name) {}
    incr index
}
set ota_pmos_bottom [expr {$trunk_y(outn) + 1.5}]
set ota_pmos_top [expr {$ota_pmos_bottom + 7.0}]
set ota_vss_y $ota_nmos_bottom
set ota_vdd_y $ota_pmos_top

# Every metal3 vertical of the opamp, checked for clashes once drawn
set ota_verticals {}
proc vertical {x y1 y2 net} {
    vwire metal3 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
    lappend ::ota_verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# Take a metal3 vertical from y to a channel trunk
proc to_trunk {x y net} {
    vertical $x $y $::trunk_y($net) $net
    stack $x $::trunk_y($net) metal2 metal3
    trunk_reach $net $x
}
proc bar_down {dev name x net} { to_trunk $x [bar_stack $dev $name $x] $net }
proc gate_down {dev x net} { to_trunk $x [gate_to $dev $x] $net }

# Take a source bar to its supply rail
proc to_rail {dev name x rail} {
    set y [bar_stack $dev $name $x]
    set rail_y [expr {$rail eq "vss" ? $::ota_vss_y : $::ota_vdd_y}]
    vertical $x $y $rail_y $rail
    stack $x $rail_y metal2 metal3
}

# Place a row of devices from x; each item is {name model w l nf}
proc ota_row {x items y anchor} {
    set devices {}
    foreach item $items {
        lassign $item name model w l nf
        set half [mos_half $l $nf]
        set x [expr {$x + $half}]
        dict set devices $name [mos $model $w $l $nf $x $y $anchor]
        set x [expr {$x + $half + 1.0}]
    }
    return [list $devices $x]
}

# Strip x positions of a device, by parity
proc strip_xs {dev parity} {
    set xs {}
    set strips [dict get $dev strips]
    for {set i [expr {$parity eq "s" ? 0 : 1}]} {$i < [llength $strips]} {incr i 2} {
        lappend xs [lindex $strips $i]
    }
    return $xs
}

# Connect a mirror transistor: gate and drains to the channel, sources to
# a supply rail, with a drop on about every third strip
proc mirror {dev gate drain rail} {
    set strips [dict get $dev strips]
    gate_down $dev [expr {[lindex $strips 0] - 0.55}] $gate
    set xs [strip_xs $dev d]
    set count [expr {max(1, [llength $xs] / 3)}]
    set step [expr {max(1, [llength $xs] / $count)}]
    for {set i [expr {$step / 2}]} {$i < [llength $xs]} {incr i $step} {
        bar_down $dev d [lindex $xs $i] $drain
    }
    set xs [strip_xs $dev s]
    for {set i [expr {$step / 2}]} {$i < [llength $xs]} {incr i $step} {
        to_rail $dev s [lindex $xs $i] $rail
    }
}

# Connect a cascode-style nfet whose source also leaves through the channel
proc pass_nfet {dev gate source drain} {
    set strips [dict get $dev strips]
    gate_down $dev [expr {[lindex $strips 0] - 0.55}] $gate
    bar_down $dev s [expr {[lindex $strips end] + 0.55}] $source
    bar_down $dev d [lindex [strip_xs $dev d] 0] $drain
}

# Halves of a matched pair in the order A B B A
proc abba {a b model w l nf} {
    return [list [list ${a}1 $model $w $l $nf] [list ${b}1 $model $w $l $nf] \
        [list ${b}2 $model $w $l $nf] [list ${a}2 $model $w $l $nf]]
}

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# nfet row
set ota_x [expr {$switch_x + 0.5}]
# The pfet row is offset so that its metal3 verticals clear those of the nfet
# row. The clash check skips pairs of one net, so run DRC after changing it
# (3.0 um left two vbl verticals 0.17 um apart).
set pmos_offset 3.2
lassign [ota_row $ota_x [list \
    [list M8 $nfet 5 0.5 4] \
    [list M7A $nlvt 4 0.3 2] \
    [list M7B $nlvt 4 0.3 2] \
    [list MCS $nfet 5 0.5 4] \
    [list MLS $nfet 5 0.5 4] \
    [list MT1 $nfet 5 0.5 16] \
    [list MB $nfet 5 0.5 4] \
    [list MT2 $nfet 5 0.5 16] \
    {*}[abba M1P M1N $nlvt 10 0.3 6] \
    {*}[abba M2P M2N $nlvt 10 0.3 3] \
    {*}[abba M6P M6N $nfet 5 0.5 24] \
    ] $ota_nmos_bottom bottom] nmos ota_nmos_right

# pfet row, offset so that its drops miss those of the nfet row
lassign [ota_row [expr {$ota_x + $pmos_offset}] [list \
    [list MCD $plvt 5 0.5 8] \
    [list M9A $plvt 5 1 2] \
    [list M9B $plvt 5 1 2] \
    [list MLD $plvt 5 1 2] \
    [list M3P1 $plvt 5 1 1] \
    [list M4P1 $plvt 5 1 3] \
    [list M3N1 $plvt 5 1 1] \
    [list M4N1 $plvt 5 1 3] \
    [list M4N2 $plvt 5 1 3] \
    [list M3N2 $plvt 5 1 1] \
    [list M4P2 $plvt 5 1 3] \
    [list M3P2 $plvt 5 1 1] \
    {*}[abba M5P M5N $plvt 5 0.5 9] \
    ] $ota_pmos_top top] pmos ota_pmos_right

# Wire the opamp
foreach {name gate drain} {M8 ib s7 MCS ib vcas MLS ib vbl MT1 ib tail MB ib ib MT2 ib tail
        M6P1 ib outp M6N1 ib outn M6N2 ib outn M6P2 ib outp} {
    mirror [dict get $nmos $name] $gate $drain vss
}
foreach {name gate source drain} {M7A cms s7 cmc M7B vcm s7 cmr
        M1P1 vgp tail dp M1N1 vgn tail dn M1N2 vgn tail dn M1P2 vgp tail dp
        M2P1 vcas dp xp M2N1 vcas dn xn M2N2 vcas dn xn M2P2 vcas dp xp} {
    pass_nfet [dict get $nmos $name] $gate $source $drain
}
foreach {name gate drain} {MCD vcas vcas M9A cmc cmc M9B cmr cmr MLD vbl vbl
        M3P1 cmc xp M4P1 vbl xp M3N1 cmc xn M4N1 vbl xn M4N2 vbl xn M3N2 cmc xn M4P2 vbl xp M3P2 cmc xp
        M5P1 xp outp M5N1 xn outn M5N2 xn outn M5P2 xp outp} {
    mirror [dict get $pmos $name] $gate $drain vdd
}

# Supply rails on the guard ring ties, and the pfet well
foreach rail_y [list $ota_vss_y $ota_vdd_y] right [list $ota_nmos_right $ota_pmos_right] {
    hwire metal1 $rail_y $ota_x $right 0.29
    hwire metal2 $rail_y $ota_x $right 1.0
    for {set x [expr {$ota_x + 0.5}]} {$x < $right - 0.3} {set x [expr {$x + 2.0}]} {
        square via1 $x $rail_y 0.26
    }
}
rect nwell $ota_x [expr {$ota_pmos_bottom - 0.6}] $ota_pmos_right [expr {$ota_pmos_top + 0.6}]

# ----------------------------------------------------------------------
# Resistors and capacitors of the opamp, and the input resistors

set res_unit_pitch 1.89
set passive_y [expr {$ota_vdd_y + 27.5}]

# Every metal4 drop, checked for clashes once drawn
set drops {}

# True when a metal4 drop at x from y1 to y2, landing with a stack at y1,
# would meet a metal3 vertical or another drop of a different net
proc drop_blocked {x y1 y2 net} {
    foreach vertical $::ota_verticals {
        lassign $vertical vx vy1 vy2 vnet
        if {$vnet ne $net && abs($vx - $x) < 0.85 && $vy1 < $y1 + 0.65 && $y1 - 0.05 < $vy2 + 0.6} { return 1 }
    }
    foreach drop $::drops {
        lassign $drop dx dy1 dy2 dnet
        if {$dnet ne $net && abs($dx - $x) < 0.8 && $dy1 < $y2 + 0.6 && $y1 < $dy2 + 0.6} { return 1 }
    }
    foreach jog $::jogs {
        lassign $jog jy jx1 jx2 jnet
        if {$jnet ne $net && $x > $jx1 - 0.8 && $x < $jx2 + 0.8 && $jy > $y1 - 0.6 && $jy < $y2 + 0.6} { return 1 }
    }
    return 0
}

# True when a metal4 jog at y from x1 to x2 would meet a drop or jog of a different net
proc jog_blocked {y x1 x2 net} {
    foreach drop $::drops {
        lassign $drop dx dy1 dy2 dnet
        if {$dnet ne $net && $dx > $x1 - 0.8 && $dx < $x2 + 0.8 && $y > $dy1 - 0.6 && $y < $dy2 + 0.6} { return 1 }
    }
    foreach jog $::jogs {
        lassign $jog jy jx1 jx2 jnet
        if {$jnet ne $net && abs($jy - $y) < 0.8 && $jx1 < $x2 + 0.6 && $x1 < $jx2 + 0.6} { return 1 }
    }
    return 0
}

# Nearest free x for a drop from (x, y2) down to y1, trying both sides of x
# in 0.2 um steps; a metal4 jog from x must be free as well
proc free_x {x y1 y2 net jog} {
    for {set step 0} {$step < 80} {incr step} {
        set dx [expr {($step + 1) / 2 * 0.2 * ($step % 2 ? 1 : -1)}]
        set free [expr {$x + $dx}]
        if {[drop_blocked $free $y1 $y2 $net]} { continue }
        if {$jog eq "metal4" && [jog_blocked $y2 [expr {min($x, $free)}] [expr {max($x, $free)}] $net]} { continue }
        return $free
    }
    fail "no free place for a drop of $net near $x"
}

# Drop a metal4 vertical from (x, y) to a channel trunk of the opamp. Where
# the straight drop is blocked, the start moves along a jog at y: metal4
# from a plate, or metal2 along a track, which then carries the via stack.
set jogs {}
proc drop_to_trunk {x y net {jog metal4}} {
    set ty $::trunk_y($net)
    set free [free_x $x $ty $y $net $jog]
    if {$free != $x} {
        hwire $jog $y [expr {min($x, $free) - 0.2}] [expr {max($x, $free) + 0.2}] [expr {$jog eq "metal4" ? 0.5 : 0.3}]
        if {$jog eq "metal4"} { lappend ::jogs [list $y [expr {min($x, $free)}] [expr {max($x, $free)}] $net] }
    }
    if {$jog eq "metal2"} { stack $free $y metal2 metal4 }
    vwire metal4 $free $ty $y
    stack $free $ty metal2 metal4
    trunk_reach $net $free
    lappend ::ota_verticals [list $free [expr {$ty - 0.05}] [expr {$ty + 0.05}] $net]
    lappend ::drops [list $free $ty $y $net]
}

# A row of unit resistors with its guard ring; returns the unit x positions
# and the centre of each row of end pads. The ring is tied to metal1 on its
# left and right sides.
proc res_row {x y count} {
    set cell [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 42.2 nx $count guard 1]
    place $cell $x $y
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [expr {$x + ($k - ($count - 1) / 2.0) * $::res_unit_pitch}]
    }
    set ring [expr {($count - 1) / 2.0 * $::res_unit_pitch + 1.27}]
    foreach side {-1 1} {
        set rx [expr {$x + $side * $ring}]
        vwire metal1 $rx [expr {$y - 23.83}] [expr {$y + 23.83}] 0.29
        for {set ty [expr {$y - 23.4}]} {$ty < $y + 23.4} {set ty [expr {$ty + 0.5}]} {
            square mcon $rx $ty 0.17
        }
    }
    return [list $units [expr {$y + 22.1}] [expr {$y - 22.1}] [expr {$x - $ring}] [expr {$x + $ring}]]
}

# Bridge the end pads of two neighbouring units
proc res_bridge {units i j pad_y} {
    rect metal1 [lindex $units $i] [expr {$pad_y - 1.0}] [lindex $units $j] [expr {$pad_y + 1.0}]
}

# Take the end pad of a unit to a metal2 track above or below the row
proc res_stub {units i pad_y track_y} {
    set x [lindex $units $i]
    vwire metal1 $x $pad_y $track_y 0.5
    stack $x $track_y metal1 metal2
    return $x
}

# Tie both ends of a dummy unit to the ring side beside it
proc res_dummy {units i top bottom ring_x} {
    set x [lindex $units $i]
    foreach pad_y [list $top $bottom] {
        rect metal1 [expr {min($x, $ring_x)}] [expr {$pad_y - 0.5}] [expr {max($x, $ring_x)}] [expr {$pad_y + 0.5}]
    }
}

proc track {y x1 x2} { hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] }

proc top_track {index} { return [expr {$::res_top_track + 0.6 * ($index - 1)}] }

# Series strings in a row of units, each {from to chain} with its units in
# chain order. A chain has an even count, so it starts and ends on top pads;
# the ends go to the top tracks named in tracks, and links between units
# that are not neighbours go to the track "mid" above or the track below.
# Returns the stub positions of each end net; draws the end tracks so that
# each reaches 0.95 um past its first stub, where a drop can land.
proc res_strings {units top bottom strings tracks} {
    set ends {}
    foreach {from to chain} $strings {
        foreach {unit net} [list [lindex $chain 0] $from [lindex $chain end] $to] {
            dict lappend ends $net [res_stub $units $unit $top [top_track [dict get $tracks $net]]]
        }
        for {set i 0} {$i < [llength $chain] - 1} {incr i} {
            set a [lindex $chain $i]
            set b [lindex $chain [expr {$i + 1}]]
            set pad [expr {$i % 2 ? $top : $bottom}]
            if {abs($b - $a) == 1} {
                res_bridge $units $a $b $pad
            } elseif {$pad == $top} {
                set ty [top_track [dict get $tracks mid]]
                track $ty [res_stub $units $a $top $ty] [res_stub $units $b $top $ty]
            } else {
                track $::res_bottom_track [res_stub $units $a $bottom $::res_bottom_track] \
                    [res_stub $units $b $bottom $::res_bottom_track]
            }
        }
    }
    dict for {net xs} $ends {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max [lindex $xs 0] {*}$xs]
        track [top_track [dict get $tracks $net]] $x1 [expr {max($x2, [lindex $xs 0] + 0.95)}]
    }
    return $ends
}

set res_width [expr {17 * $res_unit_pitch + 2.71}]
set res_top_track [expr {$passive_y + 24.6}]
set res_bottom_track [expr {$passive_y - 24.6}]

# Sense bypass capacitors beside the common-mode amplifier, cbn above cbp in
# one column, to keep cms short. Positions are those of the top plate's centre,
# and the bottom plate comes up on a metal4 strip at the right edge.
set bypass_size 14
set bypass_cell [device sky130_fd_pr__cap_mim_m3_1 w $bypass_size l $bypass_size]
set bypass_half [expr {$bypass_size / 2.0}]
set outn_drop_x [expr {$ota_x + 0.3}]
set bypass_x [expr {$outn_drop_x + $bypass_half + 1.0}]
set cbp_y [expr {$passive_y - ($bypass_size + 1.55) / 2.0}]
set cbn_y [expr {$passive_y + ($bypass_size + 1.55) / 2.0}]
set bypass_strip [expr {$bypass_x + $bypass_half + 1.4}]
place $bypass_cell [expr {$bypass_x + 0.73}] $cbp_y
place $bypass_cell [expr {$bypass_x + 0.73}] $cbn_y

# Common-mode sense strings: eight units a side in series, outp's on the left
# half and outn's mirrored on the right, meeting at cms in the middle. They
# are not interleaved, because the tracks that interleaving needs cost the
# common-mode loop about half a degree at ff_hot.
set x_sense [expr {$bypass_strip + 0.26 + 2.5 + $res_width / 2.0}]
lassign [res_row $x_sense $passive_y 18] units top bottom left right
res_dummy $units 0 $top $bottom $left
res_dummy $units 17 $top $bottom $right
set sense_tracks {outp 1 outn 2 cms 3 mid 4}
set sense_xs [res_strings $units $top $bottom {
    outp cms {1 2 3 4 5 6 7 8} outn cms {16 15 14 13 12 11 10 9}
} $sense_tracks]
lassign [list $left $right] sense_left sense_right

# Nulling resistors: eight units a side in parallel, interleaved ABBA
set x_null [expr {$sense_right + 2.5 + $res_width / 2.0}]
lassign [res_row $x_null $passive_y 18] units top bottom left right
res_dummy $units 0 $top $bottom $left
res_dummy $units 17 $top $bottom $right
set null_xs {zp {} zn {} xp {} xn {}}
for {set k 1} {$k <= 16} {incr k} {
    set side [expr {(($k - 1) % 4) in {0 3} ? "p" : "n"}]
    set t [expr {$side eq "p" ? 0 : 1}]
    dict lappend null_xs z$side [res_stub $units $k $top [expr {$res_top_track + 0.6 * $t}]]
    dict lappend null_xs x$side [res_stub $units $k $bottom [expr {$res_bottom_track - 0.6 * $t}]]
}
lassign [list $left $right] null_left null_right

# Miller capacitors, top plate on the output
set miller_cell [device sky130_fd_pr__cap_mim_m3_1 w 26 l 26]
set ccp_x [expr {$null_right + 2.5 + 13.93 - 0.73}]
set ccn_x [expr {$ccp_x + 27.86 + 3.0}]
place $miller_cell [expr {$ccp_x + 0.73}] $passive_y
place $miller_cell [expr {$ccn_x + 0.73}] $passive_y

# Input resistors: two strings of four a side, interleaved ABBA by unit
set x_input [expr {$ccn_x + 0.73 + 13.93 + 2.5 + $res_width / 2.0}]
lassign [res_row $x_input $passive_y 18] units top bottom left right
res_dummy $units 0 $top $bottom $left
res_dummy $units 17 $top $bottom $right
lassign [list $left $right] input_left input_right

set input_tracks {inp 1 inn 2 vgp 3 vgn 4 mid 5}
set input_xs [res_strings $units $top $bottom {
    inp vgp {1 4 5 8} inp vgp {9 12 13 16} inn vgn {2 3 6 7} inn vgn {10 11 14 15}
} $input_tracks]

# Nulling resistor tracks, and the zero nodes on to the Miller capacitors
set strip_offset [expr {13.0 + 1.4}]
foreach {net ty cap_x} [list zp $res_top_track $ccp_x zn [expr {$res_top_track + 0.6}] $ccn_x] {
    set xs [dict get $null_xs $net]
    set strip_x [expr {$cap_x + $strip_offset}]
    track $ty [tcl::mathfunc::min {*}$xs] $strip_x
    stack $strip_x $ty metal2 metal4
    vwire metal4 $strip_x [expr {$passive_y + 12.0}] $ty 0.48
}
foreach {net ty} [list xp $res_bottom_track xn [expr {$res_bottom_track - 0.6}]] {
    set xs [dict get $null_xs $net]
    track $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    drop_to_trunk [expr {[lindex $xs 1] + 0.95}] $ty $net metal2
}

# Outputs and virtual grounds down to the opamp channel
foreach net {outp outn} {
    set x [expr {[lindex [dict get $sense_xs $net] 0] + 0.95}]
    drop_to_trunk $x [top_track [dict get $sense_tracks $net]] $net metal2
}
drop_to_trunk $ccp_x [expr {$passive_y - 12.0}] outp
drop_to_trunk $ccn_x [expr {$passive_y - 12.0}] outn
drop_to_trunk $bypass_x [expr {$cbp_y - 3.0}] outp

# cbn sits above cbp, so its output leaves on a metal4 jog to the left of the column
hwire metal4 $cbn_y [expr {$outn_drop_x - 0.2}] $bypass_x 1.0
lappend jogs [list $cbn_y $outn_drop_x $bypass_x outn]
drop_to_trunk $outn_drop_x $cbn_y outn

# Sense node: the strings' track runs left to the strip of cbn, and one metal4
# line down the strips of both bypass capacitors reaches the common-mode
# amplifier. A separate drop for each of the three cost the common-mode loop
# 0.8 degrees at ff_hot.
set cms_y [top_track [dict get $sense_tracks cms]]
track $cms_y $bypass_strip [lindex [dict get $sense_xs cms] 0]
stack $bypass_strip $cms_y metal2 metal4
vwire metal4 $bypass_strip $cbp_y $cms_y
lappend drops [list $bypass_strip $cbp_y $cms_y cms]
drop_to_trunk $bypass_strip $cbp_y cms
foreach net {vgp vgn} {
    set x [expr {[lindex [dict get $input_xs $net] 0] + 0.95}]
    drop_to_trunk $x [top_track [dict get $input_tracks $net]] $net metal2
}

# ----------------------------------------------------------------------
# Connections between the regions

# Opamp channel down to the buses, right of the switches
set x [expr {$switch_right + 1.5}]
foreach net {vgp vgn vcm outp outn} {
    while {[clashes $x $net] || [drop_blocked $x $trunk_y($net) $trunk_y($net) $net]} { set x [expr {$x + 0.2}] }
    stack $x $trunk_y($net) metal2 metal4
    trunk_reach $net $x
    set ty $trunk_y($net)
    lappend ota_verticals [list $x [expr {$ty - 0.05}] [expr {$ty + 0.05}] $net]
    vwire metal4 $x $bus_y($net) $ty
    stack $x $bus_y($net) metal2 metal4
    bus_reach $net $x
    lappend drops [list $x $bus_y($net) $ty $net]
    set x [expr {$x + 1.2}]
}

# Outputs below the bank, and the ring columns on vss
set out_bus_y(outn) [expr {$bank_bottom - 1.5}]
set out_bus_y(outp) [expr {$bank_bottom - 3.5}]
set out_bus_y(vss) [expr {$bank_bottom - 5.5}]
for {set column -1} {$column <= 16} {incr column} {
    set x $column_x($column)
    if {$column < 0 || $column > 15} {
        set net vss
    } else {
        set net [dict get $side_output $column_side($column)]
    }
    set y $out_bus_y($net)
    rect metal3 [expr {$x - 3.425}] [expr {$y - 0.4}] [expr {$x + 4.885}] $bank_bottom
    for {set vx [expr {$x - 2.9}]} {$vx < $x + 4.5} {set vx [expr {$vx + 0.8}]} {
        square via3 $vx $y 0.32
    }
}
set side_left [expr {$bank_left - 3.0}]
set side_right [expr {$bank_right + 3.0}]
foreach net {outn outp vss} {
    hwire metal4 $out_bus_y($net) [expr {$side_left - 11.0}] [expr {$side_right + 1.0}] 1.0
}

# Reset leak strings beside the bank, under the side verticals: two rows of
# five units, from the reset at the top right unit to the bottom right unit,
# whose bottom pad lands on the output bus. They match nothing, so they have
# no dummies.
set leak_pitch 48.5
proc leak_string {x side out} {
    set lower_y [expr {$::out_bus_y($out) + 22.1}]
    set upper_y [expr {$lower_y + $::leak_pitch}]
    lassign [res_row $x $upper_y 5] units upper_top upper_bottom left
    lassign [res_row $x $lower_y 5] units lower_top lower_bottom

    # snake through both rows
    for {set i 0} {$i < 4} {incr i} {
        res_bridge $units [expr {4 - $i}] [expr {3 - $i}] [expr {$i % 2 ? $upper_top : $upper_bottom}]
        res_bridge $units $i [expr {$i + 1}] [expr {$i % 2 ? $lower_top : $lower_bottom}]
    }
    vwire metal1 [lindex $units 0] $lower_top $upper_bottom 0.5

    # output end and rings
    set end_x [lindex $units 4]
    stack $end_x $lower_bottom metal1 metal4
    vwire metal1 $left $::out_bus_y(vss) [expr {$upper_y + 23.83}] 0.29
    stack $left $::out_bus_y(vss) metal1 metal4

    # reset end up to the leak channel and along it to the switch
    stack $end_x $upper_top metal1 metal3
    vwire metal3 $end_x $upper_top $::leak_y
    stack $end_x $::leak_y metal2 metal3
    set reset_x $::reset_x($side)
    hwire metal2 $::leak_y [expr {min($end_x, $reset_x) - 0.2}] [expr {max($end_x, $reset_x) + 0.2}]
    return $end_x
}
leak_string [expr {$bank_left - 8.5}] p outn
set leak_end [leak_string [expr {$bank_right + 6.3}] n outp]
hwire metal4 $out_bus_y(outp) $side_right [expr {$leak_end + 0.5}] 1.0

# Side verticals on metal5: outn and the supplies on the left, outp on the right
set side_x(outn) $side_left
set side_x(vss) [expr {$side_left - 4.0}]
set side_x(vdd) [expr {$side_left - 8.0}]
set side_x(outp) $side_right
set top_y [expr {$passive_y + 30.0}]
foreach net {outn outp} {
    vwire metal5 $side_x($net) [expr {$out_bus_y($net) - 0.8}] [expr {$bus_y($net) + 0.8}]
    stack $side_x($net) $out_bus_y($net) metal4 metal5
    stack $side_x($net) $bus_y($net) metal2 metal5
    bus_reach $net $side_x($net)
}
vwire metal5 $side_x(vss) [expr {$out_bus_y(vss) - 0.8}] $top_y
stack $side_x(vss) $out_bus_y(vss) metal4 metal5
vwire metal5 $side_x(vdd) $switch_pmos_top $top_y

# Supply rails out to the side verticals
proc rail_to_side {y net layer x_end {rail_width 0.6}} {
    hwire $layer $y $::side_x($net) [expr {$x_end - 0.8}] 0.6
    hwire $layer $y [expr {$x_end - 1.0}] $x_end $rail_width
    stack $::side_x($net) $y $layer metal5
}
rail_to_side $switch_nmos_bottom vss metal1 [expr {$switch_x + 0.2}] 0.29
rail_to_side $switch_pmos_top vdd metal1 [expr {$switch_x + 0.2}] 0.29
rail_to_side $ota_vss_y vss metal2 [expr {$ota_x + 0.5}]
rail_to_side $ota_vdd_y vdd metal2 [expr {$ota_x + 0.5}]

# Resistor guard rings up to a vss line above the tracks
set res_vss_y [expr {$res_top_track + 4.0}]
foreach ring_x [list $sense_left $sense_right $null_left $null_right $input_left $input_right] {
    vwire metal1 $ring_x [expr {$passive_y + 23.8}] $res_vss_y 0.29
    stack $ring_x $res_vss_y metal1 metal2
}
hwire metal2 $res_vss_y $side_x(vss) $input_right 0.6
stack $side_x(vss) $res_vss_y metal2 metal5

# Buses and trunks
foreach name $bus_names {
    lassign $bus_span($name) x1 x2
    hwire metal2 $bus_y($name) [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $bus_width
}
foreach name $ota_trunks {
    lassign $trunk_span($name) x1 x2
    hwire metal2 $trunk_y($name) [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
}

# ----------------------------------------------------------------------
# Checks

# Fail on runs {x y1 y2 net} of different nets that come closer than spacing
proc check_runs {runs spacing what} {
    set clashes {}
    set count [llength $runs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $runs $i] xa ya1 ya2 neta
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $runs $j] xb yb1 yb2 netb
            if {$neta ne $netb && abs($xa - $xb) < $spacing && $ya1 < $yb2 + 0.6 && $yb1 < $ya2 + 0.6} {
                lappend clashes "$neta at $xa ($ya1..$ya2) and $netb at $xb ($yb1..$yb2)"
            }
        }
    }
    if {$clashes ne {}} { fail "$what clash: [join $clashes {; }]" }
}
check_runs $ota_verticals 0.85 "metal3 verticals"
check_runs $drops 0.8 "metal4 drops"

# ----------------------------------------------------------------------
# Ports

pin vdd metal5 $side_x(vdd) $top_y
pin vss metal5 $side_x(vss) $top_y
foreach net {inp inn} {
    pin $net metal2 [lindex [dict get $input_xs $net] 0] [top_track [dict get $input_tracks $net]]
}
foreach net {vgp vgn vcm outp outn} {
    pin $net metal2 [lindex $bus_span($net) 0] $bus_y($net)
}
pin ib metal2 [lindex $trunk_span(ib) 0] $trunk_y(ib)

# Name the opamp's sense node in the top cell too, for probes
pin x1_cms metal2 [lindex $trunk_span(cms) 0] $trunk_y(cms)
foreach net {c0 c1 c2 c3 c4 lf_reset} {
    pin $net metal2 [lindex $trunk_span($net) 0] $trunk_y($net)
}

paint_cuts
select top cell
gds write $gds_out
puts "int1 layout: wrote $gds_out"
