#------------------------------------------------------------------------------
# comparator.tcl    Magic layout of the trimmed StrongARM comparator
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Tail, bias and clock buffer sizes
#------------------------------------------------------------------------------
# Devices split in parts are drawn as parallel parts of equal size, which LVS
# merges (switch and bias capacitor in halves, tail in quarters).
set switch_w    1.0
set switch_l    0.15
set tail_w      2.5
set tail_l      0.5
set diode_w     0.5
set diode_l     0.5
set bias_cap_w  2.0
set bias_cap_l  4.0
set source_w    0.42
set source_l    20
set pull_down_w 0.42
set pull_down_l 0.15
set clock1_n_w  0.42
set clock1_p_w  0.84
set clock2_n_w  0.84
set clock2_p_w  1.68

#------------------------------------------------------------------------------
# Grid and routing pitches (um)
#------------------------------------------------------------------------------
set track_pitch 0.66
set device_gap  0.40
set unit_pitch_x 1.2
set unit_l       0.28
set pair_gap     1.2
set mixed_pitch_x 2.0

source layout/paint.tcl

#------------------------------------------------------------------------------
# Output folder
#------------------------------------------------------------------------------
file mkdir build/layout/comparator
cd build/layout/comparator

# Cells left by an earlier run would be read back instead of drawn.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

#------------------------------------------------------------------------------
# Channels, stubs and trunks
#------------------------------------------------------------------------------
# A channel is a band of horizontal m3 tracks, one line per net, listed
# bottom up. Pins reach their net's track by an m2 stub, and a net on several
# channels is joined by a vertical m4 trunk. Nets in braces share one line and
# must not overlap in x, and {} leaves a line empty.
proc channel {name y nets} {
    global track_y track_pitch channel_nets
    set channel_nets($name) {}
    set index 0
    foreach group $nets {
        foreach net $group {
            set track_y($name,$net) [expr {$y + $track_pitch * ($index + 0.5)}]
            lappend channel_nets($name) $net
        }
        incr index
    }
    return [expr {$y + $track_pitch * $index}]
}

proc extend {name net x} {
    global extent
    if {[info exists extent($name,$net)]} {
        lassign $extent($name,$net) x0 x1
        set extent($name,$net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set extent($name,$net) [list $x $x]
    }
}

proc stub {name net x y} {
    global track_y
    if {![info exists track_y($name,$net)]} {error "no track for $net in channel $name"}
    set ty $track_y($name,$net)
    set end $ty
    if {[info exists ::stub_reach($name,$net)]} {set end $::stub_reach($name,$net)}
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $end
    via2 $x $ty
    extend $name $net $x
    lappend ::pins($net) $x
}

# A trunk may run on past its last track to reach, without a via, the height
# given as reach.
set trunks {}
proc trunk {net x {channels {}} {reach {}}} {
    global trunks
    lappend trunks [list $net $x $channels $reach]
}

# The pair is given the mirror image of the union of both extents, so that the
# two tracks have the same length.
proc mirror_tracks {name left right} {
    global extent
    if {![info exists extent($name,$left)] || ![info exists extent($name,$right)]} return
    lassign $extent($name,$left) a0 a1
    lassign $extent($name,$right) b0 b1
    set x0 [expr {min($a0, -$b1)}]
    set x1 [expr {max($a1, -$b0)}]
    set extent($name,$left) [list $x0 $x1]
    set extent($name,$right) [list [expr {-$x1}] [expr {-$x0}]]
}

proc draw_trunks {} {
    global trunks extent track_y
    foreach entry $trunks {
        lassign $entry net x channels reach
        set ys {}
        foreach key [array names extent "*,$net"] {
            set name [lindex [split $key ,] 0]
            if {$channels ne {} && [lsearch $channels $name] < 0} continue
            extend $name $net $x
            lappend ys $track_y($name,$net)
        }
        if {[llength $ys] < 2} {error "trunk of $net joins fewer than two channels"}
        set y0 [tcl::mathfunc::min {*}$ys {*}$reach]
        set y1 [tcl::mathfunc::max {*}$ys {*}$reach]
        rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        foreach y $ys {via3 $x $y}
        if {$reach ne {} && [lsearch -real $ys $reach] < 0} {
            rect m4 [expr {$x - 0.165}] [expr {$reach - 0.165}] [expr {$x + 0.165}] [expr {$reach + 0.165}]
        }
    }
}

proc draw_tracks {} {
    global extent track_y
    foreach key [array names extent] {
        lassign [split $key ,] name net
        lassign $extent($key) x0 x1
        if {$x1 - $x0 < 0.4} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$middle - 0.2}]
            set x1 [expr {$middle + 0.2}]
        }
        set y $track_y($key)
        rect m3 [expr {$x0 - 0.21}] [expr {$y - 0.165}] [expr {$x1 + 0.21}] [expr {$y + 0.165}]
    }
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# One kit device cell for each size and gate side, drawn once and placed by
# its origin. With guard 0 the device is centred on its channel in x, and its
# channel sits off the origin in y towards the side without a gate contact
# (side 0 draws no gate contact and centres the channel).
proc device_cell {type w l side} {
    global device_cells
    set key $type,$w,$l,$side
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        set top [expr {$side > 0}]
        set bottom [expr {$side < 0}]
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch w $w l $l nf 1 \
            guard 0 topc $top botc $bottom
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $device_cells($key)
}

# single-finger device geometry
proc item_width {item} {
    switch [lindex $item 0] {
        nfet - pfet - dummy {return [expr {[lindex $item 3] + 0.58}]}
        ptap - ntap {return 0.6}
        gap {return [lindex $item 1]}
    }
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# A row is a list of items placed left to right, each
#   {nfet|pfet name w l left gate right}, {dummy name w l net},
#   {ptap|ntap net [gate]} or {gap width}. A tap goes to the pin channel
#   unless it is marked gate.
# A dummy nfet has its source, drain and gate joined in m1 over the gate.
# side +1 puts the gate contacts on top and the channels' lower edges on ref;
# side -1 mirrors that. Gate pins go to gate_channel on the gate side, source
# and drain pins and taps to pin_channel on the other.
proc row_span {items} {
    global device_gap
    set width 0
    foreach item $items {set width [expr {$width + [item_width $item] + $device_gap}]}
    return [expr {$width - $device_gap}]
}

proc row_reach {items} {
    set reach 0.6
    foreach item $items {
        if {[lindex $item 0] ni {nfet pfet dummy}} continue
        lassign $item type name w l
        # a dummy row keeps the larger gap of a pfet
        set gap [contact_gap [expr {$type eq "dummy" ? "pfet" : $type}]]
        set reach [expr {max($reach, $w + $gap + 0.115 + 0.18)}]
    }
    return $reach
}

proc row {items x0 ref side gate_channel pin_channel} {
    global device_gap row_boxes
    set x $x0
    foreach item $items {
        set width [item_width $item]
        set xc [expr {$x + $width / 2.0}]
        switch [lindex $item 0] {
            nfet - pfet {
                lassign $item type name w l left gate right
                set y0 [expr {$ref + $side * ($w / 2.0 + [channel_offset $type])}]
                place [device_cell $type $w $l $side] $name $xc $y0
                set ypin [expr {$ref + $side * 0.13}]
                set xpin [pin_offset $l]
                via1 [expr {$xc - $xpin}] $ypin
                via1 [expr {$xc + $xpin}] $ypin
                stub $pin_channel $left [expr {$xc - $xpin}] $ypin
                stub $pin_channel $right [expr {$xc + $xpin}] $ypin
                set ygate [expr {$ref + $side * ($w + [contact_gap $type] + 0.115)}]
                via1 $xc $ygate h v
                stub $gate_channel $gate $xc $ygate
                lappend row_boxes [list $type [expr {$xc - $width / 2.0}] \
                    [expr {min($ref, $ygate)}] [expr {$xc + $width / 2.0}] [expr {max($ref, $ygate)}]]
            }
            dummy {
                lassign $item kind name w l net
                set y0 [expr {$ref + $side * ($w / 2.0 + [channel_offset nfet])}]
                place [device_cell nfet $w $l $side] $name $xc $y0
                set xpin [expr {[pin_offset $l] + 0.115}]
                set ygate [expr {$ref + $side * ($w + [contact_gap nfet] + 0.115)}]
                rect m1 [expr {$xc - $xpin}] [expr {$ref + $side * ($w - 0.1)}] \
                    [expr {$xc + $xpin}] [expr {$ygate + $side * 0.115}]
                via1 $xc $ygate h v
                stub $gate_channel $net $xc $ygate
            }
            ptap - ntap {
                lassign $item kind net towards
                set yc [expr {$ref + $side * 0.3}]
                tap $kind $xc $yc
                via1 $xc $yc
                stub [expr {$towards eq "gate" ? $gate_channel : $pin_channel}] $net $xc $yc
                lappend row_boxes [list [lindex $item 0] [expr {$xc - 0.3}] [expr {$yc - 0.4}] \
                    [expr {$xc + 0.3}] [expr {$yc + 0.4}]]
            }
        }
        set x [expr {$x + $width + $device_gap}]
    }
}

# An n-well over every pfet and n-tap of a span of rows.
proc well {x0 y0 x1 y1} {
    global row_boxes
    set found 0
    foreach entry $row_boxes {
        lassign $entry type bx0 by0 bx1 by1
        if {$type ni {pfet ntap}} continue
        if {$bx0 < $x0 || $bx1 > $x1 || $by0 < $y0 || $by1 > $y1} continue
        set found 1
    }
    if {!$found} {error "no pfet under the well at $x0 $y0"}
    rect nwell $x0 $y0 $x1 $y1
}

#------------------------------------------------------------------------------
# Trim unit cells
#------------------------------------------------------------------------------
# A unit is a narrow nfet without a gate contact. Its gate runs up into a
# poly strip across the cell, so that a row of cells shares one gate line
# with a single contact, and its source and drain are strapped below the
# channel. The bank draws the via from the strap to the unit's bit.
set strip_y0  0.425
set strip_y1  0.575
set contact_y 0.5
set strap_y0 -0.47
set strap_y1 -0.21

# poly contact on the strip at x, up to m1
proc strip_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# strip: full, or cut short of the inner neighbour (left or right end kept).
# fill: the side where a dummy joins gate, source and drain to its rail.
proc unit_cell {name strip fill} {
    global strip_y0 strip_y1 contact_y strap_y0 strap_y1 unit_pitch_x unit_l
    load $name -force
    place [device_cell nfet 0.42 $unit_l 0] unit 0 0
    set half [expr {$unit_pitch_x / 2.0}]
    set gate [expr {$unit_l / 2.0}]
    set strap [expr {[pin_offset $unit_l] + 0.115}]
    switch $strip {
        full  {set sx0 -$half; set sx1 $half}
        left  {set sx0 -$half; set sx1 0.29}
        right {set sx0 -0.29; set sx1 $half}
    }
    rect poly -$gate 0.3 $gate $strip_y1
    rect poly $sx0 $strip_y0 $sx1 $strip_y1
    rect m1 -$strap $strap_y0 $strap $strap_y1
    # A dummy ties its gate, source and drain to its rail, so that LVS drops
    # it. The contact's poly reaches the gate, which leaves no notch.
    if {$fill ne "none"} {
        set top [expr {$contact_y + 0.13}]
        set sign [expr {$fill eq "left" ? -1 : 1}]
        rect poly [expr {$sign * $gate}] [expr {$contact_y - 0.165}] [expr {$sign * 0.495}] [expr {$contact_y + 0.165}]
        strip_contact [expr {$sign * 0.33}] $contact_y
        rect m1 [expr {$sign * $half}] $strap_y0 [expr {$sign * 0.105}] $top
        if {$strip eq "full"} {rect m1 -$half [expr {$contact_y - 0.13}] $half $top}
    }
    save $name
    return $name
}

#------------------------------------------------------------------------------
# Trim bank
#------------------------------------------------------------------------------
# Columns from the inner edge outwards. Bit 6 takes the outer and middle
# columns; the mixed column M holds bits 2, 1 and 0 and one dummy tied to the
# gate net, bit 2 at both ends and bit 1 in the middle.
set bank_columns {6 5 6 4 6 5 6 3 M 6 5 6 4 6 5 6}
set mixed_rows   {2 1 2 0 D 2 1 2}
set mixed_tracks {0 -0.5 1 0 2 0.5}

# Columns' centres from the inner edge, dummy columns included.
proc bank_columns_u {} {
    global bank_columns unit_pitch_x mixed_pitch_x
    set u 0
    set centres [list $u]
    set previous $unit_pitch_x
    foreach column $bank_columns {
        set width [expr {$column eq "M" ? $mixed_pitch_x : $unit_pitch_x}]
        set u [expr {$u + ($previous + $width) / 2.0}]
        lappend centres $u
        set previous $width
    }
    lappend centres [expr {$u + ($previous + $unit_pitch_x) / 2.0}]
    return $centres
}

# side -1 draws the dp bank left of the axis, +1 the dn bank right of it.
# inner is the bank's edge towards the axis (|x|), y0 the lower dummy row's
# origin, and bus the channel below that holds each bit's channel net.
proc bank {side inner y0 node bus} {
    global bank_columns mixed_rows mixed_tracks pair_gap strip_y0 strip_y1 contact_y strap_y0 strap_y1 unit_pitch_x
    set centres [bank_columns_u]
    set last [expr {[llength $centres] - 1}]
    set suffix [expr {$side < 0 ? "p" : "n"}]
    set outer_fill [expr {$side < 0 ? "left" : "right"}]
    set inner_fill [expr {$side < 0 ? "right" : "left"}]
    set rows [expr {[llength $mixed_rows] + 2}]
    set strap_mid [expr {($strap_y0 + $strap_y1) / 2.0}]

    # Real rows come in pairs, the upper one flipped, that share one gate
    # strip. Each dummy row keeps its own strip.
    set rows_y {0}
    set flips {1}
    set y 1.3
    for {set r 1} {$r < $rows - 1} {incr r 2} {
        lappend rows_y $y [expr {$y + 2 * $contact_y}]
        lappend flips 1 -1
        set y [expr {$y + 2 * $contact_y + $pair_gap}]
    }
    lappend rows_y [expr {[lindex $rows_y end] + 1.3}]
    lappend flips -1

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + [lindex $rows_y $r]}]
        set flip [lindex $flips $r]
        set orientation [expr {$flip < 0 ? "v" : ""}]
        set edge_row [expr {$r == 0 || $r == $rows - 1}]
        for {set c 0} {$c <= $last} {incr c} {
            set x [expr {$side * ($inner + [lindex $centres $c])}]
            set name u${suffix}_${r}_$c
            if {$c == 0 || $c == $last} {
                set fill [expr {$c == 0 ? $inner_fill : $outer_fill}]
                place [expr {$edge_row ? "trim_dummy_$fill" : "trim_edge_$fill"}] $name $x $y $orientation
                continue
            }
            if {$edge_row} {
                place trim_dummy_$outer_fill $name $x $y $orientation
                if {[lindex $bank_columns [expr {$c - 1}]] eq "M"} {
                    rect poly [expr {$x - 1.0}] [expr {$y + $flip * $strip_y0}] [expr {$x + 1.0}] [expr {$y + $flip * $strip_y1}]
                    rect m1 [expr {$x - 1.0}] [expr {$y + $flip * ($contact_y - 0.13)}] \
                        [expr {$x + 1.0}] [expr {$y + $flip * ($contact_y + 0.13)}]
                }
                continue
            }
            place trim_unit $name $x $y $orientation
            set column [lindex $bank_columns [expr {$c - 1}]]
            set bit $column
            set dx 0
            if {$column eq "M"} {
                set bit [lindex $mixed_rows [expr {$r - 1}]]
                rect poly [expr {$x - 1.0}] [expr {$y + $flip * $strip_y0}] [expr {$x + 1.0}] [expr {$y + $flip * $strip_y1}]
                rect m1 [expr {$x - 0.7}] [expr {$y + $flip * $strap_y0}] [expr {$x + 0.7}] [expr {$y + $flip * $strap_y1}]
                if {$bit eq "D"} {
                    strip_contact [expr {$x + $side * 0.75}] [expr {$y + $flip * $contact_y}]
                    rect m1 [expr {$x + $side * 0.6}] [expr {$y + $flip * $strap_y0}] \
                        [expr {$x + $side * 0.9}] [expr {$y + $flip * $contact_y}]
                    continue
                }
                set dx [expr {$side * [dict get $mixed_tracks $bit]}]
            }
            set xt [expr {$x + $dx}]
            set yt [expr {$y + $flip * $strap_mid}]
            via1 $xt $yt h v
            set key $c,$bit
            set track_x($key) $xt
            if {![info exists track_top($key)] || $track_top($key) < $yt} {set track_top($key) $yt}
        }
    }
    set y_top [expr {$y0 + [lindex $rows_y end] - $strap_y0}]

    # dummy columns' rails, which join every dummy's gate, source and drain
    foreach c [list 0 $last] sign [list [expr {-$side}] $side] {
        set x [expr {$side * ($inner + [lindex $centres $c])}]
        rect m1 [expr {$x + $sign * $unit_pitch_x / 2.0}] [expr {$y0 + $strap_y0}] [expr {$x + $sign * 0.105}] $y_top
    }

    # bit tracks down to the bus
    foreach key [array names track_x] {
        set bit [lindex [split $key ,] 1]
        set x $track_x($key)
        rect m2 [expr {$x - 0.07}] $track_top($key) [expr {$x + 0.07}] $y0
        stub $bus ch${bit}_$suffix $x $y0
    }

    # gate strips to the spine, one contact and via stack per row between the
    # two inner real columns
    set spine [expr {$side * ($inner - 1.0)}]
    set hop [expr {$side * ($inner + ([lindex $centres 1] + [lindex $centres 2]) / 2.0)}]
    set strips {}
    for {set r 1} {$r < $rows - 1} {incr r 2} {
        set y [expr {$y0 + [lindex $rows_y $r] + $contact_y}]
        lappend strips $y
        strip_contact $hop $y
        via1 $hop $y none v
        via2 $hop $y
        rect m3 $spine [expr {$y - 0.15}] $hop [expr {$y + 0.15}]
    }
    set ylow [lindex $strips 0]
    set yhigh [lindex $strips end]
    # The spine is as wide as a via pad, so that track ends and pads on it
    # leave no notches.
    rect m3 [expr {$spine - 0.21}] [expr {$ylow - 0.165}] [expr {$spine + 0.21}] [expr {$yhigh + 0.165}]

    # substrate taps along both sides, joined to the dummy ring
    set ty0 [expr {$y0 + $strap_y0}]
    set ty1 $y_top
    set half [expr {$unit_pitch_x / 2.0}]
    set far [expr {$half + 0.4}]
    foreach u [list -$far [expr {[lindex $centres $last] + $far}]] edge [list -$half [expr {[lindex $centres $last] + $half}]] {
        set x [expr {$side * ($inner + $u)}]
        rect psd [expr {$x - 0.205}] $ty0 [expr {$x + 0.205}] $ty1
        rect psc [expr {$x - 0.085}] [expr {$ty0 + 0.125}] [expr {$x + 0.085}] [expr {$ty1 - 0.125}]
        rect li [expr {$x - 0.085}] [expr {$ty0 + 0.045}] [expr {$x + 0.085}] [expr {$ty1 - 0.045}]
        rect mcon [expr {$x - 0.085}] [expr {$ty0 + 0.2}] [expr {$x + 0.085}] [expr {$ty1 - 0.2}]
        set xe [expr {$side * ($inner + $edge)}]
        rect m1 [expr {min($x - 0.115, $xe)}] [expr {$ty0 + 0.14}] [expr {max($x + 0.115, $xe)}] [expr {$ty1 - 0.14}]
    }

    # dummy ring to vss from the lower outer corner
    set xc [expr {$side * ($inner + [lindex $centres $last])}]
    via1 $xc [expr {$y0 + $contact_y}] h v
    rect m2 [expr {$xc - 0.07}] [expr {$y0 + $contact_y}] [expr {$xc + 0.07}] $y0
    stub $bus vss $xc $y0

    return [list $spine $ylow $yhigh]
}

#------------------------------------------------------------------------------
# Tail, bias and clock buffer
#------------------------------------------------------------------------------
# The tail stack is the middle of the second core row: the diode on the axis,
# the switch halves either side of it and the tail quarters outside them. The
# bias capacitor halves close that row at its ends, and the long bias source
# has a row of its own above the latch pfets, inside their well. The clock
# buffer is the middle of the logic row, so that clki comes down the axis.
#
# The bias pull-down and its p-tap stand right of the source row, outside the
# well, and not in the tail row. That row is the widest and sets the core's
# width, and pd would have to cross the dp and dn tracks to reach it. Here the
# gates of the source and the pull-down share one pd track.
proc tail_and_clock {slot} {
    global switch_w switch_l tail_w tail_l diode_w diode_l bias_cap_w bias_cap_l
    global source_w source_l pull_down_w pull_down_l
    global clock1_n_w clock1_p_w clock2_n_w clock2_p_w
    switch $slot {
        pin_nets {return {sink bias}}
        gate_nets {return {bias}}
        tail {
            return [list [list nfet xtail_a $tail_w $tail_l vss bias sink] \
                         [list nfet xtail_b $tail_w $tail_l sink bias vss] \
                         [list nfet xswitch_a $switch_w $switch_l sink clki tail] \
                         [list nfet xbdio $diode_w $diode_l vss bias bias] \
                         [list nfet xswitch_b $switch_w $switch_l tail clki sink] \
                         [list nfet xtail_c $tail_w $tail_l vss bias sink] \
                         [list nfet xtail_d $tail_w $tail_l sink bias vss]]
        }
        cap_left {return [list [list nfet xbcap_a $bias_cap_w $bias_cap_l vss bias vss]]}
        cap_right {return [list [list nfet xbcap_b $bias_cap_w $bias_cap_l vss bias vss]]}
        source {return [list [list pfet xbsrc $source_w $source_l vdd pd bias]]}
        pull_down {return [list {ptap vss} [list nfet xbpd $pull_down_w $pull_down_l vss pd bias]]}
        pfet {
            return [list [list pfet xck2p $clock2_p_w 0.15 vdd clkb clki] \
                         [list pfet xck1p $clock1_p_w 0.15 vdd clk clkb]]
        }
        nfet {
            return [list [list nfet xck1n $clock1_n_w 0.15 clkb clk vss] \
                         [list nfet xck2n $clock2_n_w 0.15 clki clkb vss]]
        }
    }
}

#------------------------------------------------------------------------------
# Rows of devices
#------------------------------------------------------------------------------
set quad_items [list {ptap vss gate} \
    {dummy xdummy_left 1.4 1 vss} \
    {nfet xinp_a 1.4 1 dp inp tail} \
    {nfet xinn_a 1.4 1 tail inn dn} \
    {nfet xinn_b 1.4 1 dn inn tail} \
    {nfet xinp_b 1.4 1 tail inp dp} \
    {dummy xdummy_right 1.4 1 vss} \
    {ptap vss gate}]

set latch_n_items [concat [list {ptap vss}] \
    [tail_and_clock cap_left] \
    [list {nfet xonn 0.42 0.15 vss outn decp} \
    {nfet xlnn 1 0.5 dp outp outn}] \
    [tail_and_clock tail] \
    [list {nfet xlnp 1 0.5 outp outn dn} \
    {nfet xopn 0.42 0.15 decn outp vss}] \
    [tail_and_clock cap_right] \
    [list {ptap vss}]]

set latch_p_items [list {ntap vdd} \
    {pfet xrdp 0.42 0.15 dp clki vdd} \
    {pfet xonp 0.84 0.15 vdd outn decp} \
    {pfet xron 0.42 0.15 vdd clki outn} \
    {pfet xlpn 0.84 0.3 outn outp vdd} \
    {pfet xlpp 0.84 0.3 vdd outn outp} \
    {pfet xrop 0.42 0.15 outp clki vdd} \
    {pfet xopp 0.84 0.15 decn outp vdd} \
    {pfet xrdn 0.42 0.15 vdd clki dn} \
    {ntap vdd}]

set source_items [concat [list {ntap vdd}] [tail_and_clock source] [list {ntap vdd}]]
set pull_down_items [tail_and_clock pull_down]

set logic_p_items [concat [list {ntap vdd} \
    {pfet xobp 0.84 0.15 vdd qs qspare} \
    {pfet xoqp 0.84 0.15 vdd qr cmp} \
    {pfet xrp2 0.84 0.15 vdd qs qr} \
    {pfet xrp1 0.84 0.15 vdd resetb qr} \
    {pfet xsp2 0.84 0.15 vdd qr qs} \
    {pfet xsp1 0.84 0.15 vdd setb qs} \
    {pfet xirp 0.84 0.15 vdd decn resetb} \
    {pfet xisp 0.84 0.15 vdd decp setb}] \
    [tail_and_clock pfet]]

set logic_n_items [concat [tail_and_clock nfet] [list \
    {nfet xisn 0.42 0.15 setb decp vss} \
    {nfet xirn 0.42 0.15 resetb decn vss} \
    {nfet xsn1 0.84 0.15 qs setb sn} \
    {nfet xsn2 0.84 0.15 sn qr vss} \
    {nfet xrn1 0.84 0.15 qr resetb rn} \
    {nfet xrn2 0.84 0.15 rn qs vss} \
    {nfet xoqn 0.42 0.15 cmp qr vss} \
    {nfet xobn 0.42 0.15 qspare qs vss} \
    {ptap vss}]]

set inverter_p_items {}
set inverter_n_items {}
for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend inverter_p_items [list pfet xtp$bit 0.84 0.15 vdd trim$bit trimb$bit]
}
for {set bit 0} {$bit < 7} {incr bit} {
    lappend inverter_n_items [list nfet xtn$bit 0.42 0.15 trimb$bit trim$bit vss]
}
set inverter_items [concat [list {ntap vdd}] $inverter_p_items [list {gap 1.2}] $inverter_n_items [list {ptap vss}]]

# Bit drivers of one bank, outer end first. The dn bank takes the trim pins
# for bits 0 to 5 and their inverse for bit 6, the dp bank the other way.
# Bit 6 is drawn in two parallel parts to keep the row low.
set driver_sizes {
    0 {0.42 0.6  1}
    1 {0.42 0.3  1}
    2 {0.42 0.15 1}
    3 {0.84 0.15 1}
    4 {1.68 0.15 1}
    5 {3.36 0.15 1}
    6 {3.36 0.15 2}
}

proc driver_items {suffix} {
    global driver_sizes
    set pfets {}
    set nfets {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set on [expr {($suffix eq "p") == ($bit < 6) ? "trimb$bit" : "trim$bit"}]
        lassign [dict get $driver_sizes $bit] w l parts
        for {set part 0} {$part < $parts} {incr part} {
            set tag [expr {$parts > 1 ? "_[string index abcd $part]" : ""}]
            set pfets [linsert $pfets 0 [list pfet xdp${bit}_$suffix$tag $w $l vdd $on ch${bit}_$suffix]]
            lappend nfets [list nfet xdn${bit}_$suffix$tag $w $l ch${bit}_$suffix $on vss]
        }
    }
    return [concat [list {ntap vdd}] $pfets [list {gap 1.2}] $nfets [list {ptap vss}]]
}

# span of the pfets and n-tap at the outer end of a driver row
proc driver_well_span {items} {
    set end [expr {[lsearch -index 0 $items gap] - 1}]
    return [expr {[row_span [lrange $items 0 $end]] + 0.4}]
}

# the same row seen in a mirror: order reversed, source and drain swapped
proc mirror_items {items} {
    set mirrored {}
    foreach item [lreverse $items] {
        if {[lindex $item 0] in {nfet pfet}} {
            lassign $item type name w l left gate right
            set item [list $type $name $w $l $right $gate $left]
        }
        lappend mirrored $item
    }
    return $mirrored
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------
unit_cell trim_unit         full  none
unit_cell trim_dummy_left   full  left
unit_cell trim_dummy_right  full  right
unit_cell trim_edge_left    left  left
unit_cell trim_edge_right   right right

load comparator -force
set row_boxes {}

#------------------------------------------------------------------------------
# Floorplan from the bottom up
#------------------------------------------------------------------------------
set trim_nets {}
for {set bit 0} {$bit < 7} {incr bit} {lappend trim_nets trim$bit}
for {set bit 0} {$bit < 7} {incr bit} {lappend trim_nets trimb$bit}
set inverse_nets [lrange $trim_nets 7 end]

# trim inverters and the trim bus
set y [channel inverter_pins 0 [concat vss vdd $inverse_nets]]
set ref [expr {$y + 0.15}]
set inverter_well [expr {$y - 0.2}]
set trim_bottom [expr {$ref + [row_reach $inverter_items] + 0.1}]
set base [channel trim $trim_bottom $trim_nets]
row $inverter_items [expr {-[row_span $inverter_items] / 2.0}] $ref 1 trim inverter_pins

# core rows
set core_half [expr {max([row_span $quad_items], [row_span $latch_n_items], [row_span $latch_p_items], [row_span $source_items]) / 2.0 + 0.5}]
set spine_x [expr {$core_half + 1.0}]
set inner [expr {$core_half + 2.0}]

# The tail stubs and trunk run on past the tail track as deep as the dn
# track, so that they cross dn as often as dp. Empty lines keep dn off the
# trim bus. dn takes the lower line because it balances the rest of the
# drawing, which gives dp about 0.3 fF more than dn.
set y [channel quad_pins $base {{} {} dn tail dp}]
set stub_reach(quad_pins,tail) $track_y(quad_pins,dn)
set ref [expr {$y + 0.15}]
set y [channel quad_gates [expr {$ref + [row_reach $quad_items] + 0.1}] {inp inn vss}]
row $quad_items [expr {-[row_span $quad_items] / 2.0}] $ref 1 quad_gates quad_pins

set y [channel latch_n_pins $y [concat {{decp decn} vss {} {dp dn} {outn outp} tail} [tail_and_clock pin_nets]]]
set ref [expr {$y + 0.15}]
set y [channel latch_n_gates [expr {$ref + [row_reach $latch_n_items] + 0.1}] \
    [concat [tail_and_clock gate_nets] {{} outp clki outn}]]
row $latch_n_items [expr {-[row_span $latch_n_items] / 2.0}] $ref 1 latch_n_gates latch_n_pins

set y [channel latch_p_pins $y {{decp decn} {} {dp dn} {outn outp} vdd}]
set ref [expr {$y + 0.15}]
set well_bottom [expr {$ref - 0.6}]
set y [channel latch_p_gates [expr {$ref + [row_reach $latch_p_items] + 0.1}] {{} outn clki outp vss bias vdd}]
row $latch_p_items [expr {-[row_span $latch_p_items] / 2.0}] $ref 1 latch_p_gates latch_p_pins

set logic_nets {vss vdd clkb clki setb resetb qs qr sn rn cmp qspare}
set ref [expr {$y + 0.15}]
set well_top [expr {$ref + [row_reach $source_items] + 0.1}]
set y [channel source_gates $well_top [concat [list pd] $logic_nets]]
set source_half [expr {[row_span $source_items] / 2.0}]
row $source_items -$source_half $ref 1 source_gates latch_p_gates
row $pull_down_items [expr {$source_half + $device_gap}] $ref 1 source_gates latch_p_gates
well [expr {-$source_half - 0.2}] $well_bottom [expr {$source_half + 0.2}] $well_top

# logic row: pfets left of the axis, nfets right, the clock buffer between
set logic_items [concat $logic_p_items [list {gap 1.2}] $logic_n_items]
set logic_x [expr {-[row_span $logic_p_items] - 0.6}]
set ref [expr {$y + 0.15}]
set logic_top [expr {$ref + [row_reach $logic_items] + 0.1}]
set top [channel logic_gates $logic_top {clk clkb decp decn setb resetb qs qr}]
row $logic_items $logic_x $ref 1 logic_gates source_gates
rect nwell [expr {$logic_x - 0.4}] [expr {$ref - 0.6}] -0.2 $logic_top

# banks: drivers under the array with their own channel, the array's bit bus
# above that, each bit joined across by a trunk
set centres [bank_columns_u]
foreach side {-1 1} suffix {p n} node {dp dn} {
    set items [driver_items $suffix]
    set span [row_span $items]
    set middle [expr {$side * ($inner + [lindex $centres end] / 2.0)}]
    set x0 [expr {$middle - $span / 2.0}]
    if {$side > 0} {set items [mirror_items $items]}
    set ref [expr {$base + [row_reach $items] + 0.1}]
    set nets [list vss vdd]
    for {set bit 0} {$bit < 7} {incr bit} {lappend nets ch${bit}_$suffix}
    set y [channel drivers_$suffix [expr {$ref + 0.2}] $nets]
    row $items $x0 $ref -1 trim drivers_$suffix
    set pfets [driver_well_span [driver_items $suffix]]
    if {$side < 0} {
        rect nwell [expr {$x0 - 0.4}] [expr {$base + 0.1}] [expr {$x0 + $pfets}] [expr {$ref + 0.6}]
        set ptap_x [expr {$x0 + $span - 0.3}]
        set ntap_x [expr {$x0 + 0.3}]
    } else {
        rect nwell [expr {$x0 + $span + 0.4}] [expr {$base + 0.1}] [expr {$x0 + $span - $pfets}] [expr {$ref + 0.6}]
        set ptap_x [expr {$x0 + 0.3}]
        set ntap_x [expr {$x0 + $span - 0.3}]
    }
    set y [channel bus_$suffix $y [concat vss [lrange $nets 2 end]]]
    lassign [bank $side $inner [expr {$y + 0.8}] $node bus_$suffix] spine spine_low spine_high
    set spine_span($node) [list $spine $spine_low $spine_high]
    trunk vss $ptap_x [list inverter_pins drivers_$suffix bus_$suffix]
    trunk vdd $ntap_x [list inverter_pins drivers_$suffix]
    lappend bank_trunks $ptap_x $ntap_x
}

# well taps of the trim inverters
set span [row_span $inverter_items]
set pfets [expr {[row_span [lrange $inverter_items 0 7]] + 0.4}]
rect nwell [expr {-$span / 2.0 - 0.4}] $inverter_well \
    [expr {-$span / 2.0 + $pfets}] [expr {$trim_bottom - 0.1}]

#------------------------------------------------------------------------------
# Trunks
#------------------------------------------------------------------------------
trunk dp   [expr {-$spine_x}]
trunk dn   $spine_x
trunk tail 0 {} $track_y(quad_pins,dn)
trunk clki 0
# Bias rises on a mirrored pair of trunks over the inner tail quarters, so
# that dp and dn see the same bias wiring, clear of the clock on the axis.
set bias_x [expr {($diode_l + 0.58) / 2.0 + $device_gap + $switch_l + 0.58 + $device_gap + ($tail_l + 0.58) / 2.0}]
trunk bias -$bias_x
trunk bias $bias_x
# Both latch outputs run up to the same height, so that each crosses the
# same tracks.
set outputs_top [expr {max($track_y(latch_p_gates,outp), $track_y(latch_p_gates,outn))}]
trunk outn -1.0 {} $outputs_top
trunk outp 1.0 {} $outputs_top
# Supply trunks stand on both sides, so that dp and dn see the same ones.
# Only the right-hand vss trunk joins the source row's pin channel, where the
# pull-down's vss lies. A trunk on each side would stretch that track across
# the whole channel.
foreach side {-1 1} {
    set channels {inverter_pins quad_gates latch_n_pins source_gates}
    if {$side > 0} {lappend channels latch_p_gates}
    trunk vss [expr {$side * ($core_half + 0.2)}] $channels
    trunk vdd [expr {$side * ($core_half - 0.5)}] {inverter_pins latch_p_pins latch_p_gates source_gates}
}
trunk decp [expr {-$core_half + 1.2}]
trunk decn [expr {$core_half - 1.2}]

# The remaining trunks stand on one of their own pins, at least one m4 pitch
# from every trunk placed before.
set taken {0 -1.0 1.0}
foreach side {-1 1} {
    lappend taken [expr {$side * ($core_half + 0.2)}] [expr {$side * ($core_half - 0.5)}] \
        [expr {$side * ($core_half - 1.2)}]
}
set taken [concat $taken $bank_trunks]
set bank_nets {}
foreach suffix {p n} {
    for {set bit 0} {$bit < 7} {incr bit} {lappend bank_nets ch${bit}_$suffix}
}
set tail_nets [lsearch -all -inline -not [lsort -unique [concat [tail_and_clock pin_nets] [tail_and_clock gate_nets]]] bias]
foreach net [concat $inverse_nets {clkb setb resetb qs qr} $bank_nets $tail_nets] {
    if {[llength [array names extent "*,$net"]] < 2} continue
    set placed 0
    # the dn bank searches from its outer edge too, so its trunks mirror the dp bank's
    set order [expr {[string match *_n $net] ? "-decreasing" : "-increasing"}]
    foreach x [lsort -real -unique $order $pins($net)] {
        set clear 1
        foreach other $taken {
            if {abs($x - $other) < 0.7} {set clear 0; break}
        }
        if {$clear} {
            trunk $net $x
            lappend taken $x
            set placed 1
            break
        }
    }
    if {!$placed} {error "no room for the trunk of $net"}
}

# The outn gate stubs cross the clki track of the lower gate channel and the
# outp stubs that of the upper one, so both tracks get the same length.
lassign $extent(latch_p_gates,clki) x0 x1
extend latch_n_gates clki $x0
extend latch_n_gates clki $x1
lassign $extent(quad_gates,inp) x0 x1
extend quad_gates inn $x0
extend quad_gates inn $x1

draw_trunks
foreach name [array names channel_nets] {mirror_tracks $name dp dn}
draw_tracks

# The core's dp and dn tracks end on the spines. A spine is lengthened over
# every track that ends just past it, which would otherwise leave a notch, and
# to the nearest track when none lands within its rows.
foreach node {dp dn} {
    lassign $spine_span($node) x y0 y1
    set low $y0
    set high $y1
    set nearest {}
    foreach key [array names track_y "*,$node"] {
        set y $track_y($key)
        if {$y > $y0 - 0.8 && $y < $y0} {set low [expr {min($low, $y)}]}
        if {$y < $y1 + 0.8 && $y > $y1} {set high [expr {max($high, $y)}]}
        if {$nearest eq {} || abs($y - ($y0 + $y1) / 2.0) < abs($nearest - ($y0 + $y1) / 2.0)} {set nearest $y}
    }
    set low [expr {min($low, $nearest)}]
    set high [expr {max($high, $nearest)}]
    rect m3 [expr {$x - 0.21}] [expr {$low - 0.165}] [expr {$x + 0.21}] [expr {$high + 0.165}]
}

#------------------------------------------------------------------------------
# Substrate ring
#------------------------------------------------------------------------------
# A p-tap ring 1 um outside everything drawn, joined to the vss track of the
# bottom channel at both sides.
select top cell
units microns
lassign [box values] x0 y0 x1 y1
units internal
set x0 [expr {$x0 - 1.0}]
set y0 [expr {$y0 - 1.0}]
set x1 [expr {$x1 + 1.0}]
set y1 [expr {$y1 + 1.0}]
tap_ring $x0 $y0 $x1 $y1
set y $track_y(inverter_pins,vss)
lassign $extent(inverter_pins,vss) tx0 tx1
foreach x [list [expr {$x0 + 0.205}] [expr {$x1 - 0.205}]] end [list [expr {$tx0 - 0.21}] [expr {$tx1 + 0.21}]] {
    rect m3 $x [expr {$y - 0.165}] $end [expr {$y + 0.165}]
    via1 $x $y v v
    via2 $x $y
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
set ports {inp quad_gates inn quad_gates clk logic_gates pd source_gates
    trim0 trim trim1 trim trim2 trim trim3 trim trim4 trim trim5 trim trim6 trim
    cmp source_gates vdd inverter_pins vss inverter_pins}
set index 0
foreach {net name} $ports {
    lassign $extent($name,$net) x0 x1
    set xm [expr {($x0 + $x1) / 2.0}]
    set ym $track_y($name,$net)
    box [um [expr {$xm - 0.1}]] [um [expr {$ym - 0.1}]] [um [expr {$xm + 0.1}]] [um [expr {$ym + 0.1}]]
    label $net c m3
    port make [incr index]
}

select top cell
units microns
puts "comparator bounding box (um): [box values]"
units internal
save comparator
writeall force
gds write comparator
quit -noprompt
