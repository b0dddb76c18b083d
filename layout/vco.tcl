# DEVICE SIZES
# Every transistor is drawn by the kit's generator with its gate contacts on top and a guard ring. The width is
# that of one finger, and LVS adds parallel fingers and devices up to the schematic's width, so the band 3 switch
# is drawn as two devices to keep the rows low. mp's fingers have even counts round inner drains, which keeps the
# ring node's junctions small. The starving pfet's 10 um fingers make the pfet row taller rather than the stage
# wider, since a wider stage lengthens every ring node's track.
array set size {
    mps  {pfet 10   0.5  34}
    mp   {pfet 2.5  0.15 12}
    mn   {nfet 5    0.3  3}
    mnc  {nfet 6.5  0.5  11}
    mna  {nfet 5    0.5  2}
    ms3  {nfet 2.6  0.15 1}
    ms2  {nfet 2.6  0.15 1}
    ms1  {nfet 1.3  0.15 1}
    ms0  {nfet 0.65 0.15 1}
    mh   {pfet 0.42 0.15 1}
    mbp  {pfet 10   0.5  2}
    mbc  {nfet 6.5  0.5  1}
    mba  {nfet 1.12 0.5  1}
}
# mp is drawn with top and bottom gate contacts, and for several 0.15 um fingers the generator then puts each
# finger's one pad at alternate ends (0, 2 and on at the bottom) with the strips 0.48 um apart. A 2.5 um finger
# contacted once has the gate resistance of a 5 um finger contacted at both ends. mn keeps its contacts on
# top, because its bottom contacts must reach the stage input through channel A and under the vss strap, which
# cost more speed in wiring than they won (doc/notes/layout.md).
set bottom_pads {mp}
set staggered {mp}
set unit {3.6 2.0}                  ;# band capacitor, w l
set bias_cap {10 10}

# WIRE WIDTHS
set track_width 0.3                 ;# metal2 tracks and bars, and the metal4 ring track
set riser_width 0.4                 ;# metal3
set rise_width 0.26                 ;# metal1 from a gate pad up to its track
set pad_bar_width 0.23              ;# metal1 joining a device's gate pads
set cap_bar_width 0.5               ;# metal4 over the top plates
# Cuts in a row at each via on a ring node's path. The drain vias carry the stage's whole current one way, about
# 0.5 mA at ff_n40C_1v89 against 0.29 mA a via1 cut at 90 C in the kit's LEF, so they get two cuts. The bank and
# gate vias carry charge both ways and keep one, since a second cut's metal cost more speed than it won.
array set ring_cuts {drain 2 bank 1 next 2 gate 1}
set cut_pitch 0.6

# FLOORPLAN
# Rows from the bottom: band capacitors, channel B (nfet sources and drains), nfet row with the band switches and
# their holds, channel A (nfet gates below, pfet sources and drains above), pfet row, channel T (pfet gates and
# the ring track). The ring track runs on metal4, 1.3 um above pbias, so that it couples little into the bias.
# Channels carry horizontal metal2 tracks. Every terminal drops to its track on metal1, and metal3 risers join
# tracks across rows.
set stage_pitch 38.4
set stage_x0 17.5
set bias_x0 4.5
set nrow_y 19.8
set prow_y 33.5
array set track {
    b_sw0 14.6  b_sw1 15.2  b_sw2 15.8  b_sw3 16.4  b_out 17.0  b_down 17.6  b_vss 18.2  b_vdd 18.8
    a_band0 26.2  a_band1 26.8  a_band2 27.4  a_band3 28.0  a_vddg 28.6  a_vctrl 29.2  a_in 29.8
    a_out 30.9  a_up 31.8  a_vdd 32.4
    t_in 45.7  t_pbias 46.3  t_ring 47.9
}

# CAPACITOR COLUMNS
# A MIM must keep 1.34 um from metal3 of another net, so the columns of different banks are 5.1 um apart, band 0
# sits 0.7 um further from band 1 than units of one bank sit from each other, and its riser keeps clear of band 1.
set cap_bottom 1.4
set cap_top 12.5
set top_cap_bar 14.0                ;# metal4 bar over the top plates, 1.34 um clear of them for its via
set right_end [expr {$stage_x0 + 3 * $stage_pitch}]

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via of count cuts in a row from (x, y), one cut pitch apart in the direction (dx, dy), with the metals below
# and above joined over the row. Each layer is given as its half width and half height round one cut.
proc cut_row {layers x y count dx dy} {
    set far_x [expr {$x + ($count - 1) * $dx * $::cut_pitch}]
    set far_y [expr {$y + ($count - 1) * $dy * $::cut_pitch}]
    foreach {layer half_x half_y} $layers {
        if {$layer in {via1 via2 via3}} {
            for {set cut 0} {$cut < $count} {incr cut} {
                set cx [expr {$x + $cut * $dx * $::cut_pitch}]
                set cy [expr {$y + $cut * $dy * $::cut_pitch}]
                rect $layer [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]
            }
        } else {
            rect $layer [expr {min($x, $far_x) - $half_x}] [expr {min($y, $far_y) - $half_y}] \
                [expr {max($x, $far_x) + $half_x}] [expr {max($y, $far_y) + $half_y}]
        }
    }
}

proc via1 {x y {count 1} {dx 1} {dy 0}} {
    cut_row {m1 0.13 0.2 m2 0.2 0.15 via1 0.13 0.13} $x $y $count $dx $dy
}

proc via2 {x y {count 1} {dx 1} {dy 0}} {
    cut_row {m2 0.24 0.15 m3 0.25 0.25 via2 0.14 0.14} $x $y $count $dx $dy
}

proc via3 {x y {count 1} {dx 1} {dy 0}} {
    cut_row {m3 0.25 0.25 m4 0.25 0.25 via3 0.16 0.16} $x $y $count $dx $dy
}

# Via stack from a metal2 track up to metal4 over x1 to x2, its cuts in a row along the track, for a stage or
# the bias branch
proc stack {net x1 x2 group} {
    set y $::track($net)
    set cuts [expr {int(($x2 - $x1) / 0.6 + 1e-6) + 1}]
    set left [expr {0.5 * ($x1 + $x2) - 0.3 * ($cuts - 1)}]
    set right [expr {0.5 * ($x1 + $x2) + 0.3 * ($cuts - 1)}]
    for {set cut 0} {$cut < $cuts} {incr cut} {
        via2 [expr {$left + 0.6 * $cut}] $y
        via3 [expr {$left + 0.6 * $cut}] $y
    }
    rect m3 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
    lappend ::stacks($net) [list $left $right $cuts $group]
}

proc track {name x1 x2} {
    set y $::track($name)
    set half [expr {0.5 * $::track_width}]
    rect m2 [expr {min($x1, $x2) - 0.3}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.3}] [expr {$y + $half}]
}

proc riser {x y1 y2} {
    set half [expr {0.5 * $::riser_width}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# DEVICES
# A device is placed with its abutment box at (x, y), and its strips and gate pads follow from that box as the
# kit's generator draws them with gate contacts on top: the first strip's centre lies 0.57 um inside the box, the
# strips are l + 0.29 um apart, and the gate pads' centre lies 0.515 um below the top. With contacts at the
# bottom too, the bottom pads' centre lies 0.51 um above the box and the strips' metal1 starts 0.78 um above it.
proc device {name kind x y} {
    lassign $::size($kind) type w l nf
    box position ${x}um ${y}um
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc 1
    dict set p botc [expr {$kind in $::bottom_pads}]
    dict set p viagl 100
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    set scale [cif scale out]
    lassign [instance list abutment] x1 y1 x2 y2
    select clear
    set pitch [expr {$kind in $::staggered ? 0.48 : $l + 0.29}]
    set ::dev($name) [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}] \
        $pitch $nf $kind]
}

proc strip_x {name index} {
    lassign $::dev($name) x1 y1 x2 y2 pitch
    return [expr {$x1 + 0.57 + $index * $pitch}]
}

# Every other strip of a device from first: its drains or its sources
proc strips {name first} {
    lassign $::dev($name) x1 y1 x2 y2 pitch nf
    set found {}
    for {set index $first} {$index <= $nf} {incr index 2} {
        lappend found $index
    }
    return $found
}

proc gate_x {name} {
    lassign $::dev($name) x1 y1 x2 y2 pitch
    return [expr {$x1 + 0.57 + 0.5 * $pitch}]
}

# Source or drain strip down to its track. Below a device with bottom gate pads, only the outer strips can
# drop, on narrow metal1 kept 0.15 um from the pads and the guard ring.
proc drop {name index net} {
    lassign $::dev($name) x1 y1 x2 y2 pitch nf kind
    set x [strip_x $name $index]
    set y $::track($net)
    if {$kind in $::bottom_pads} {
        if {$index == 0} {
            set x [expr {$x1 + 0.38}]
        } elseif {$index == $nf} {
            set x [expr {$x2 - 0.38}]
        } else {
            error "strip $index of $name is between bottom gate pads and cannot drop"
        }
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] [expr {$y1 + 1.0}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y1 + 0.6}]
    }
    via1 $x $y
    lappend ::drops($net) $x
    return $x
}

# Strips to a metal3 riser at x, on metal2 across the device's middle. mn's drains reach the output riser this
# way, beside the device, rather than through channel B. Extra cuts go up the strips and the riser.
proc tap {name strips x {cuts 1}} {
    lassign $::dev($name) x1 y1 x2 y2
    set y [expr {0.5 * ($y1 + $y2)}]
    set top [expr {$y + ($cuts - 1) * $::cut_pitch}]
    set half [expr {0.5 * $::track_width}]
    set ends [list $x]
    foreach index $strips {
        set strip [strip_x $name $index]
        via1 $strip $y $cuts 0 1
        lappend ends $strip
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.24}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.24}] [expr {$top + $half}]
    via2 $x $y $cuts 0 1
    return $y
}

# Farthest of a device's strips from x
proc reach {name strips x} {
    return [tcl::mathfunc::max {*}[lmap index $strips {expr {abs([strip_x $name $index] - $x)}}]]
}

# Bottom gate pads on metal2 to a metal3 riser at x: the one pad of a single finger, or the even fingers' pads of
# a staggered device. Each via's metal1 runs along its finger to keep clear of the drops and strips beside it.
proc sink {name x {cuts 1}} {
    lassign $::dev($name) x1 y1 x2 y2 pitch nf kind
    if {$kind in $::staggered} {
        set fingers {}
        for {set finger 0} {$finger < $nf} {incr finger 2} {
            lappend fingers $finger
        }
    } elseif {$nf == 1} {
        set fingers 0
    } else {
        error "$name has $nf fingers, and only a single finger's bottom pad can be reached between its drops"
    }
    set pad [expr {$y1 + 0.51}]
    set ends [list $x]
    foreach finger $fingers {
        set gate [expr {$x1 + 0.57 + ($finger + 0.5) * $pitch}]
        rect m1 [expr {$gate - 0.13}] [expr {$pad - 0.16}] [expr {$gate + 0.13}] [expr {$pad + 0.16}]
        rect via1 [expr {$gate - 0.13}] [expr {$pad - 0.13}] [expr {$gate + 0.13}] [expr {$pad + 0.13}]
        lappend ends $gate
    }
    set half [expr {0.5 * $::track_width}]
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.24}] [expr {$pad - $half}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.24}] [expr {$pad + $half}]
    via2 $x $pad $cuts
    return [list $pad [llength $fingers] [expr {[tcl::mathfunc::max {*}$ends] - $x}]]
}

# Strips joined on metal2 at a height above the box, and on to a metal3 riser at x if one is given. mp's inner
# strips sit between gate pads at both ends and cannot drop. Extra cuts go down the strips and the riser.
proc bar {name strips height {x ""} {cuts 1}} {
    lassign $::dev($name) x1 y1
    set y [expr {$y1 + $height}]
    set ends {}
    foreach index $strips {
        set strip [strip_x $name $index]
        via1 $strip $y $cuts 0 -1
        lappend ends $strip
    }
    if {$x ne ""} {
        via2 $x $y $cuts 0 -1
        lappend ends $x
    }
    set bottom [expr {$y - ($cuts - 1) * $::cut_pitch}]
    set half [expr {0.5 * $::track_width}]
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.24}] [expr {$bottom - $half}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.24}] [expr {$y + $half}]
    return $y
}

# Gate pads joined, then up to the track, whose extra cuts run back along it
proc rise {name net {cuts 1}} {
    lassign $::dev($name) x1 y1 x2 y2 pitch nf
    set pad [expr {$y2 - 0.515}]
    if {$nf > 1} {
        set half [expr {0.5 * $::pad_bar_width}]
        rect m1 [expr {$x1 + 0.57 + 0.5 * $pitch - 0.23}] [expr {$pad - $half}] \
            [expr {$x1 + 0.57 + ($nf - 0.5) * $pitch + 0.23}] [expr {$pad + $half}]
    }
    set x [gate_x $name]
    set y $::track($net)
    set half [expr {0.5 * $::rise_width}]
    rect m1 [expr {$x - $half}] [expr {$pad - 0.1}] [expr {$x + $half}] [expr {$y + 0.2}]
    via1 $x $y $cuts -1
    return $x
}

# Guard ring down to its supply track. Where the first strip drops on narrow metal1, the tie moves 0.03 um left to
# keep the metal1 spacing.
proc tie {name net} {
    lassign $::dev($name) x1 y1 x2 y2 pitch nf kind
    if {$kind in $::bottom_pads} {
        set x1 [expr {$x1 - 0.03}]
    }
    set y $::track($net)
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x1 + 0.115}] [expr {$y1 + 0.6}]
    via1 $x1 $y
    return $x1
}

# Poly neck from a finger's diffusion to the middle of its gate pad's edge, by the generator's own rules: the
# contact's reach from the gate, which a device may set apart from the kit's, less half the pad.
proc neck {type} {
    set reach [dict get $::sky130::ruleset gate_to_polycont]
    regexp {gate_to_polycont\s+([0-9.]+)} [info body sky130::sky130_fd_pr__${type}_01v8_draw] -> reach
    set pad [expr {0.5 * [dict get $::sky130::ruleset contact_size] + [dict get $::sky130::ruleset poly_surround]}]
    if {$reach - $pad < [dict get $::sky130::ruleset diff_poly_space]} {
        error "the generator moves the gate pads of $type out for their spacing, which the wiring table does not follow"
    }
    return [expr {$reach - $pad}]
}

# Rows of the wiring table for the ring node that stage drives: a piece of metal on one of its branches, a via
# of several cuts, and the gate fingers where a branch ends
proc ring_wire {stage branch layer width length} {
    lappend ::ring_rows [format "wire %s %s %s %.3f %.3f" $stage $branch $layer $width $length]
}

proc ring_cut {stage branch contact count} {
    lappend ::ring_rows [format "cut %s %s %s %d" $stage $branch $contact $count]
}

proc ring_load {stage branch type count} {
    lappend ::ring_rows [format "load %s %s %s %d" $stage $branch $type $count]
}

proc capacitor {name dimensions x y} {
    lassign $dimensions w l
    box position ${x}um ${y}um
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

load vco -force
box values 0 0 0 0

# STAGE
# The three stages are drawn alike and side by side, so every ring node sees the same devices, tracks and
# capacitor bank. The inverter pair sits at the stage's left end beside the input riser. The band switches and
# their holds share the nfet row, the holds in one well of their own, so every switch node is a short riser from
# its bank to a track in channel B that reaches its switch and hold. The stage's output leaves on metal2 in
# channel A to the next stage's input riser.
proc stage {index} {
    set xs [expr {$::stage_x0 + $index * $::stage_pitch}]
    set s "s$index"

    # pfet row
    device ${s}_mp mp [expr {$xs + 1.0}] $::prow_y
    device ${s}_mps mps [expr {$xs + 9.6}] $::prow_y

    # nfet row
    device ${s}_mn mn [expr {$xs + 1.0}] $::nrow_y
    foreach bit {0 1 2 3} {
        device ${s}_mh$bit mh [expr {$xs + 5.28 + 1.58 * $bit}] $::nrow_y
    }
    rect nwell [expr {$xs + 4.78}] [expr {$::nrow_y - 0.6}] [expr {$xs + 12.1}] [expr {$::nrow_y + 2.33}]
    device ${s}_ms0 ms0 [expr {$xs + 12.5}] $::nrow_y
    device ${s}_ms1 ms1 [expr {$xs + 14.88}] $::nrow_y
    device ${s}_ms2 ms2 [expr {$xs + 17.26}] $::nrow_y
    device ${s}_ms3a ms3 [expr {$xs + 19.64}] $::nrow_y
    device ${s}_ms3b ms3 [expr {$xs + 22.02}] $::nrow_y
    device ${s}_mnc mnc [expr {$xs + 24.4}] $::nrow_y
    device ${s}_mna mna [expr {$xs + 35.1}] $::nrow_y

    # band capacitors
    # A unit wider than 2 um moves each column right by the growth of the columns left of it.
    set grow [expr {[lindex $::unit 0] - 2.0}]
    set columns [list \
        [list 9.0 {1 1} {10.1 7.2}] \
        [list 9.0 {0} {3.6}] \
        [list [expr {14.1 + $grow}] {2 2 2 2} {10.1 7.2 4.3 1.4}] \
        [list [expr {19.2 + 2 * $grow}] {3 3 3 3} {10.1 7.2 4.3 1.4}] \
        [list [expr {23.4 + 3 * $grow}] {3 3 3 3} {10.1 7.2 4.3 1.4}]]
    foreach column $columns {
        lassign $column left banks rows
        foreach bank $banks y $rows {
            capacitor ${s}_c${bank}_[expr {round($left)}]_[expr {round($y)}] $::unit [expr {$xs + $left}] $y
        }
    }

    # bottom plates
    rect m3 [expr {$xs + 9.0}] 7.2 [expr {$xs + 12.86 + $grow}] $::cap_top
    rect m3 [expr {$xs + 14.1 + $grow}] $::cap_bottom [expr {$xs + 17.96 + 2 * $grow}] $::cap_top
    rect m3 [expr {$xs + 19.2 + 2 * $grow}] $::cap_bottom [expr {$xs + 27.26 + 4 * $grow}] $::cap_top
    rect m3 [expr {$xs + 7.4}] 3.8 [expr {$xs + 9.2}] 5.8

    # top plates
    foreach x {10.2 15.3 20.4 24.6} shift {0.5 1.5 2.5 3.5} {
        set x [expr {$xs + $x + $shift * $grow}]
        rect m4 [expr {$x - 0.25}] [expr {$::cap_bottom + 1.0}] [expr {$x + 0.25}] [expr {$::top_cap_bar + 0.25}]
    }
    rect m4 [expr {$xs + 9.95 + 0.5 * $grow}] [expr {$::top_cap_bar - 0.25}] [expr {$xs + 24.85 + 3.5 * $grow}] \
        [expr {$::top_cap_bar + 0.25}]

    # switch nodes
    foreach bit {0 1 2 3} riser_x {7.6 12.3 17.4 23.25} bottom {4.8 11.5 11.5 11.5} shift {0 1 2 3} {
        set x [expr {$xs + $riser_x + $shift * $grow}]
        riser $x $bottom $::track(b_sw$bit)
        via2 $x $::track(b_sw$bit)
        set ends [list $x [drop ${s}_mh$bit 1 b_sw$bit]]
        if {$bit == 3} {
            lappend ends [drop ${s}_ms3a 0 b_sw3] [drop ${s}_ms3b 0 b_sw3]
        } else {
            lappend ends [drop ${s}_ms$bit 0 b_sw$bit]
        }
        track b_sw$bit [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }

    # output node
    set cuts $::ring_cuts(bank)
    set out_x [expr {$xs + 4.3}]
    set ::out_x($s) $out_x
    set hub $::track(a_out)
    set bar_x [expr {$xs + 10.2 + 0.5 * $grow}]
    set last_plate [expr {$xs + 24.6 + 3.5 * $grow}]
    via3 $bar_x $::top_cap_bar $cuts
    riser $bar_x $::top_cap_bar $::track(b_out)
    via2 $bar_x $::track(b_out) $cuts -1
    set ends [list $bar_x $out_x]
    foreach bit {0 1 2 3} {
        lappend ends [drop ${s}_mh$bit 0 b_out]
    }
    track b_out [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    ring_wire $s bank metal3 $::riser_width [expr {$hub - $::track(b_out)}]
    ring_cut $s bank via2 $cuts
    ring_wire $s bank metal2 $::track_width [expr {$bar_x - $out_x}]
    ring_cut $s bank via2 $cuts
    ring_wire $s bank metal3 $::riser_width [expr {$::track(b_out) - $::top_cap_bar}]
    ring_cut $s bank via3 $cuts
    ring_wire $s bank metal4 $::cap_bar_width [expr {$last_plate - $bar_x}]

    set cuts $::ring_cuts(drain)
    set strips [strips ${s}_mp 1]
    set drains [bar ${s}_mp $strips 2.9 $out_x $cuts]
    set top [expr {$index == 2 ? $::track(t_ring) : $drains}]
    riser $out_x $::track(b_out) $top
    via2 $out_x $::track(b_out) $::ring_cuts(bank)
    via2 $out_x $::track(a_out) $::ring_cuts(next)
    ring_cut $s pdrain via1 [expr {[llength $strips] * $cuts}]
    ring_wire $s pdrain metal2 $::track_width [reach ${s}_mp $strips $out_x]
    ring_cut $s pdrain via2 $cuts
    ring_wire $s pdrain metal3 $::riser_width [expr {$drains - $hub}]

    set strips [strips ${s}_mn 1]
    set tap_y [tap ${s}_mn $strips $out_x $cuts]
    ring_cut $s ndrain via1 [expr {[llength $strips] * $cuts}]
    ring_wire $s ndrain metal2 $::track_width [reach ${s}_mn $strips $out_x]
    ring_cut $s ndrain via2 $cuts
    ring_wire $s ndrain metal3 $::riser_width [expr {$hub - $tap_y}]

    set cuts $::ring_cuts(next)
    set far_x [expr {$xs + $::stage_pitch + 0.3}]
    track a_out $out_x $far_x
    set branch [expr {$index == 2 ? "port" : "next"}]
    ring_cut $s $branch via2 $cuts
    if {$index == 2} {
        set far_x [expr {$::right_end + 0.25}]
        via3 $out_x $::track(t_ring) $cuts -1
        ring_wire $s next metal3 $::riser_width [expr {$::track(t_ring) - $hub}]
        ring_cut $s next via3 $cuts
    }
    ring_wire $s $branch metal2 $::track_width [expr {$far_x - $out_x}]

    # input node
    # The input riser takes the previous stage's output track, which runs on into this stage; the first stage
    # takes the third stage's output on the ring track across the top.
    set in_x [expr {$xs + 0.3}]
    set ::in_x($s) $in_x
    set top [expr {$index == 0 ? $::track(t_ring) : $::track(t_in)}]
    riser $in_x $::track(a_in) $top
    if {$index == 0} {
        via3 $in_x $::track(t_ring) $cuts
        set entry $::track(t_ring)
        set driver s2
        ring_cut $driver next via3 $cuts
    } else {
        via2 $in_x $::track(a_out) $cuts -1
        set entry $::track(a_out)
        set driver s[expr {$index - 1}]
        ring_cut $driver next via2 $cuts
    }
    set cuts $::ring_cuts(gate)
    lassign [sink ${s}_mp $in_x $cuts] pad bottom_fingers sink_run
    via2 $in_x $::track(a_in) $cuts
    via2 $in_x $::track(t_in) $cuts
    set gate_n [rise ${s}_mn a_in $cuts]
    set gate_p [rise ${s}_mp t_in $cuts]
    track a_in $in_x $gate_n
    track t_in $in_x $gate_p

    ring_wire $driver psink metal3 $::riser_width [expr {abs($entry - $pad)}]
    ring_cut $driver psink via2 $cuts
    ring_wire $driver psink metal2 $::track_width $sink_run
    ring_cut $driver psink via1 $bottom_fingers
    ring_load $driver psink pfet $bottom_fingers
    foreach {branch name net} [list ngate ${s}_mn a_in pgate ${s}_mp t_in] {
        lassign $::dev($name) x1 y1 x2 y2 pitch nf kind
        set fingers [expr {$kind in $::staggered ? $nf / 2 : $nf}]
        ring_wire $driver $branch metal3 $::riser_width [expr {abs($entry - $::track($net))}]
        ring_cut $driver $branch via2 $cuts
        ring_wire $driver $branch metal2 $::track_width [expr {[gate_x $name] - $in_x}]
        ring_cut $driver $branch via1 $cuts
        ring_wire $driver $branch metal1 $::rise_width [expr {$::track($net) - ($y2 - 0.515)}]
        ring_wire $driver $branch metal1 $::pad_bar_width [expr {($nf - 1) * $pitch}]
        ring_load $driver $branch [lindex $::size($kind) 0] $fingers
    }

    # starved inverter
    set up [list [drop ${s}_mp 0 a_up]]
    drop ${s}_mp [lindex $::size(mp) 3] a_up
    bar ${s}_mp [strips ${s}_mp 0] 1.5
    foreach strip [strips ${s}_mps 1] {
        lappend up [drop ${s}_mps $strip a_up]
    }
    foreach strip [strips ${s}_mps 0] {
        drop ${s}_mps $strip a_vdd
    }
    track a_up [lindex $up 0] [lindex $up end]
    rise ${s}_mps t_pbias
    set down {}
    foreach name {mn mnc mna} first {0 1 1} {
        foreach strip [strips ${s}_$name $first] {
            lappend down [drop ${s}_$name $strip b_down]
        }
    }
    track b_down [tcl::mathfunc::min {*}$down] [tcl::mathfunc::max {*}$down]
    foreach name {mnc mna} {
        foreach strip [strips ${s}_$name 0] {
            drop ${s}_$name $strip b_vss
        }
    }
    rise ${s}_mna a_vddg
    rise ${s}_mnc a_vctrl

    # band switches and holds
    foreach name {ms0 ms1 ms2 ms3a ms3b} bit {0 1 2 3 3} {
        drop ${s}_$name 1 b_vss
        rise ${s}_$name a_band$bit
    }
    foreach bit {0 1 2 3} {
        rise ${s}_mh$bit a_band$bit
    }

    # guard rings
    # Every ring is tied on metal1 from its left side, the pfet rings and the hold well to vdd and the nfet rings
    # to vss, which is the block's only substrate tap.
    foreach name {mp mps} {
        tie ${s}_$name a_vdd
    }
    foreach name {mh0 mh1 mh2 mh3} {
        tie ${s}_$name b_vdd
    }
    foreach name {mn ms0 ms1 ms2 ms3a ms3b mnc mna} {
        tie ${s}_$name b_vss
    }
}

foreach index {0 1 2} {
    stage $index
}

# BIAS
# The bias branch sits left of the first stage, in the same rows, and its capacitor fills the capacitor row
# there. pbias runs on one riser from the capacitor's bottom plate to the pfet gate track, where all three
# stages take it.
device bias_mbp mbp [expr {$bias_x0 + 3.5}] $prow_y
device bias_mbc mbc [expr {$bias_x0 + 3.5}] $nrow_y
device bias_mba mba [expr {$bias_x0 + 8.5}] $nrow_y
capacitor bias_c $bias_cap [expr {$bias_x0 + 0.2}] $cap_bottom

set pbias_x [expr {$bias_x0 + 8.0}]
riser $pbias_x [expr {$cap_bottom + 9.0}] $track(t_pbias)
via2 $pbias_x $track(b_down)
via2 $pbias_x $track(a_up)
via2 $pbias_x $track(t_pbias)
set ends [list $pbias_x]
foreach strip [strips bias_mbp 1] {
    lappend ends [drop bias_mbp $strip a_up]
}
track a_up [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
foreach strip [strips bias_mbp 0] {
    drop bias_mbp $strip a_vdd
}
set ends [list $pbias_x]
foreach name {mbc mba} {
    foreach strip [strips bias_$name 1] {
        lappend ends [drop bias_$name $strip b_down]
    }
    foreach strip [strips bias_$name 0] {
        drop bias_$name $strip b_vss
    }
}
track b_down [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
rise bias_mbp t_pbias
rise bias_mbc a_vctrl
rise bias_mba a_vddg
tie bias_mbp a_vdd
tie bias_mbc b_vss
tie bias_mba b_vss

# The capacitor's top plate reaches the vdd track of channel B on metal4, below the vss strap.
set vdd_x [expr {$bias_x0 + 4.1}]
rect m4 [expr {$vdd_x - 0.25}] [expr {$cap_bottom + 3.0}] [expr {$vdd_x + 0.25}] [expr {$track(b_vdd) + 0.25}]
via3 $vdd_x $track(b_vdd)
via2 $vdd_x $track(b_vdd)

# NWELL
# One well over the whole pfet row, so the guard rings share it and no gap between wells is narrower than the
# well spacing.
rect nwell [expr {[lindex $dev(bias_mbp) 0] - 0.7}] [expr {$prow_y - 0.6}] [expr {[lindex $dev(s2_mps) 2] + 0.6}] \
    [expr {$prow_y + 12.3}]

# SHARED TRACKS
# Supplies, vctrl, pbias and the band bits run across the block. The strap at the left edge joins the three vdd
# tracks.
set last [expr {$right_end - 0.5}]
foreach name {a_vdd a_vddg a_vctrl a_band3 a_band2 a_band1 a_band0 b_vss b_vdd} {
    track $name 0.3 $last
}
track t_pbias [gate_x bias_mbp] [gate_x s2_mps]
rect m4 [expr {$stage_x0 + 0.05}] [expr {$track(t_ring) - 0.5 * $track_width}] \
    [expr {$out_x(s2) + 0.25}] [expr {$track(t_ring) + 0.5 * $track_width}]
ring_wire s2 next metal4 $track_width [expr {$out_x(s2) - $in_x(s0)}]

set strap_x 1.3
riser $strap_x $track(b_vdd) $track(a_vdd)
via2 $strap_x $track(b_vdd)
via2 $strap_x $track(a_vddg)
via2 $strap_x $track(a_vdd)

# SUPPLY STRAPS
# vdd and vss run on metal4 over the pfet and nfet rows and drop to their metal2 tracks through via stacks that
# run along each stage's starving devices and band switches, and through two-cut stacks at the bias branch, so no
# supply current runs far on metal2. The kit's technology LEF (sky130_fd_sc_hd, DCCURRENTDENSITY AVERAGE at Tj
# 90 C) allows metal4 6.8 mA/um, metal2 2.8 mA/um and a via2 or via3 cut 0.48 mA. A 3 um strap carries 20 mA
# against the ring's 2 mA at most, which leaves room for the lower limit at 125 C, and no cut or metal2 stretch
# between stacks carries more than 0.3 mA.
# The vss strap keeps clear of the bias capacitor's vdd riser, so it reaches its stacks in channel B on stubs.
set strap_width 3.0
array set strap {vdd 32.15 vss 19.6}
foreach index {0 1 2} {
    set s "s$index"
    set xs [expr {$stage_x0 + $index * $stage_pitch}]
    stack a_vdd [strip_x ${s}_mps 1] [strip_x ${s}_mps [expr {[lindex $size(mps) 3] - 1}]] $s
    stack b_vss [expr {$xs + 13.1}] [strip_x ${s}_mna 1] $s
}
foreach x [list [strip_x bias_mbp 1] [expr {[strip_x bias_mbp 2] + 0.7}]] {
    stack a_vdd [expr {$x - 0.3}] [expr {$x + 0.3}] bias
}
stack b_vss 10.9 11.5 bias
foreach span $stacks(b_vss) {
    lassign $span left right
    rect m4 [expr {$left - 0.25}] [expr {$track(b_vss) - 0.25}] [expr {$right + 0.25}] [expr {$strap(vss) + 0.5}]
}
foreach net {vdd vss} {
    rect m4 0 $strap($net) $right_end [expr {$strap($net) + $strap_width}]
}

# PORTS
# In the schematic's order: the supplies on their straps at the left edge, the controls on their metal2 tracks
# at the left edge, and out on the third stage's output track at the right edge.
set number 0
foreach net {vdd vss} {
    box values 0um $strap($net)um 0.5um [expr {$strap($net) + $strap_width}]um
    label $net c metal4
    port make [incr number]
}
set ports [list \
    vctrl a_vctrl 0.0 band3 a_band3 0.0 band2 a_band2 0.0 band1 a_band1 0.0 band0 a_band0 0.0 \
    out a_out [expr {$right_end + 0.1}]]
foreach {name net x} $ports {
    set y $track($net)
    box values ${x}um [expr {$y - 0.15}]um [expr {$x + 0.3}]um [expr {$y + 0.15}]um
    label $name c metal2
    port make [incr number]
}

# WIRING TABLE
# The ring bench adds the resistance that the capacitance-only extraction leaves out, from this table: each
# supply's strap with its port, and each via stack with the stage it feeds, its cuts, its stub and the metal2 run
# to the farthest drop that it serves. The switching pair's gate fingers follow, with their contacted ends and
# the poly neck to each pad, and then the ring nodes' own branches.
proc served {drops stacks index} {
    set worst 0
    foreach drop $drops {
        set distances [lmap span $stacks {
            lassign $span left right
            expr {max(0.0, $left - $drop, $drop - $right)}
        }]
        set near [tcl::mathfunc::min {*}$distances]
        if {[lsearch -real $distances $near] == $index} {
            set worst [expr {max($worst, $near)}]
        }
    }
    return $worst
}

set table [open vco_wiring.txt w]
puts $table "# strap NET LAYER WIDTH PORT_X, track NET LAYER WIDTH,"
puts $table "# stack NET GROUP X CUTS TRACK_LENGTH STUB_WIDTH STUB_LENGTH, gate DEVICE TYPE WIDTH LENGTH ENDS NECK,"
puts $table "# wire STAGE BRANCH LAYER WIDTH LENGTH, cut STAGE BRANCH CONTACT CUTS, load STAGE BRANCH TYPE FINGERS (um)"
foreach {net track_name} {vdd a_vdd vss b_vss} {
    puts $table [format "strap %s metal4 %.3f 0.000" $net $strap_width]
    puts $table "track $net metal2 0.300"
    set index 0
    foreach span $stacks($track_name) {
        lassign $span left right cuts group
        set stub [expr {max(0.0, $strap($net) - $track($track_name) - 0.25)}]
        puts $table [format "stack %s %s %.3f %d %.3f %.3f %.3f" $net $group [expr {0.5 * ($left + $right)}] $cuts \
            [served $drops($track_name) $stacks($track_name) $index] [expr {$right - $left + 0.5}] $stub]
        incr index
    }
}
foreach name {mp mn} {
    lassign $size($name) type w l nf
    set ends [expr {$name in $bottom_pads && $name ni $staggered ? 2 : 1}]
    puts $table [format "gate %s %s %.3f %.3f %d %.3f" $name $type $w $l $ends [neck $type]]
}
foreach row $ring_rows {
    puts $table $row
}
close $table

# OUTPUT
gds write vco.gds
quit -noprompt
