#------------------------------------------------------------------------------
# cdac.tcl    Magic layout of the binary-weighted MIM CDAC
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Unit and array (um)
#------------------------------------------------------------------------------
set unit_w      2
set unit_l      2
set columns     16
set rows        16
# Metal3 must stay 1.34 um from an unrelated MIM (capm.11 in Magic's rules),
# which sets both pitches.
set pitch_x     5.0
set pitch_y     3.6

# Generated unit, from its origin
set plate_half_x  1.93
set plate_half_y  1.2
set capm_half_y   1.0
set top_x0       -1.535
set top_half_y    0.805

# vtop strap over each top plate, and the bottom-plate tracks beside it
set strap_x0     -1.3
set strap_x1     -0.5
set track_x0      0.53
set track_pitch   0.4
set track_w       0.2

# Bus below the array, pins and ring
set bus_gap       1.9
set bus_pitch     0.8
set bus_w         0.4
set pin_offset   -0.9
set ring_gap      1.6
set m5_w          1.6

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------
# Columns from left to right. A numbered column holds that bit alone, and a
# lettered one is listed bottom up. Every bit is mirrored about both axes,
# except bit 0, bit 1 and the dummy, which share the centre four units.
set column_types {O 6 7 A 7 D 7 L R 7 D 7 A 7 6 O}
array set mixed_rows {
    O {7 6 7 5 7 6 7 4 4 7 6 7 5 7 6 7}
    A {5 7 3 5 7 3 5 2 2 5 3 7 5 3 7 5}
    D {6 6 7 6 6 6 7 6 6 7 6 6 6 7 6 6}
    L {5 4 5 4 5 4 5 0 1 5 4 5 4 5 4 5}
    R {5 4 5 4 5 4 5 1 d 5 4 5 4 5 4 5}
}

# The bottom plate of a unit couples to the top plate of the unit on its
# right, about 0.14 fF in the extraction, which the right column loses to the
# dummy ring. That column holds bits 7, 6, 5 and 4 in their shares (8, 4, 2
# and 2 units) to keep each carry balanced.

set bus_order {0 1 2 3 4 5 6 7 d}

source layout/paint.tcl

#------------------------------------------------------------------------------
# Output folder
#------------------------------------------------------------------------------
file mkdir build/layout/cdac
cd build/layout/cdac

# Cells left by an earlier run would be read back instead of drawn.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

#------------------------------------------------------------------------------
# Helpers of this cell
#------------------------------------------------------------------------------
proc via4 {x y} {
    global m5_w
    square via4 $x $y 0.59
    square m5 $x $y [expr {$m5_w / 2.0}]
}

proc column_x {index} {
    global pitch_x columns
    expr {($index - ($columns - 1) / 2.0) * $pitch_x}
}

proc row_y {index} {
    global pitch_y rows
    expr {($index - ($rows - 1) / 2.0) * $pitch_y}
}

proc net_of {bit} {expr {$bit eq "d" ? "bpd" : "bp$bit"}}

#------------------------------------------------------------------------------
# Unit cell
#------------------------------------------------------------------------------
load cdac -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $unit_w l $unit_l
set unit [instance list celldef scratch]
select cell scratch
delete

#------------------------------------------------------------------------------
# Active units
#------------------------------------------------------------------------------
# Each unit drops to its net's m2 track through a via2 beside the MIM, where
# capm.8 allows one.
array set count {}
array set track_top {}
for {set column 0} {$column < $columns} {incr column} {
    set type [lindex $column_types $column]
    set x [column_x $column]
    set bits [expr {[info exists mixed_rows($type)] ? $mixed_rows($type) : [lrepeat $rows $type]}]
    # one track for each bit in the column
    set column_bits [lsort -decreasing -unique $bits]
    if {[llength $column_bits] > 4} {error "column $column needs more than four tracks"}
    for {set row 0} {$row < $rows} {incr row} {
        set bit [lindex $bits $row]
        set net [net_of $bit]
        if {![info exists count($net)]} {set count($net) 0}
        set y [row_y $row]
        place $unit xu_${net}_$count($net) $x $y
        incr count($net)
        set track [expr {$x + $track_x0 + $track_pitch * [lsearch $column_bits $bit]}]
        via2 $track $y
        set track_top($column,$bit) [list $track $y]
    }
}

#------------------------------------------------------------------------------
# Top plates
#------------------------------------------------------------------------------
# Straps run on past the outer rows as far as between two rows, so that every
# unit sees the same vtop metal over its plate's edges.
set strap_reach [expr {$pitch_y - $top_half_y - 0.4}]
set bottom_y [expr {[row_y 0] - $strap_reach}]
set top_y [expr {[row_y [expr {$rows - 1}]] + $strap_reach}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    rect m4 [expr {$x + $strap_x0}] $bottom_y [expr {$x + $strap_x1}] $top_y
}

#------------------------------------------------------------------------------
# Dummy ring
#------------------------------------------------------------------------------
# Both plates of every dummy are tied on m4 (top plate to the bottom plate's
# contact), and the ring's m4 joins them to vss at the tap ring.
set index 0
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        if {$column >= 0 && $column < $columns && $row >= 0 && $row < $rows} continue
        set x [column_x $column]
        set y [row_y $row]
        place $unit dummy_$index $x $y
        incr index
        rect m4 [expr {$x + $top_x0 + 0.2}] [expr {$y - 0.3}] [expr {$x + 1.5}] [expr {$y + 0.3}]
    }
}

set west [expr {[column_x -1] - $plate_half_x - $ring_gap}]
set east [expr {[column_x $columns] + $plate_half_x + $ring_gap}]
set south_row [row_y -1]
set north_row [row_y $rows]
foreach y [list $south_row $north_row] {
    rect m4 $west [expr {$y - 0.3}] $east [expr {$y + 0.3}]
}
foreach column [list -1 $columns] {
    set x [column_x $column]
    rect m4 [expr {$x - 1.2}] $south_row [expr {$x - 0.4}] $north_row
}

#------------------------------------------------------------------------------
# Bottom-plate bus
#------------------------------------------------------------------------------
# One m3 line a net below the dummy row, clear of its MIMs. Tracks come down
# on m2, and each net's pin drops from its line to the lower edge in bit order.
set bus_top [expr {$south_row - $capm_half_y - $bus_gap}]
array set line_y {}
set index 0
foreach bit $bus_order {
    set line_y($bit) [expr {$bus_top - $bus_pitch * $index}]
    incr index
}
array set line_span {}
proc span {bit x} {
    global line_span
    if {[info exists line_span($bit)]} {
        lassign $line_span($bit) x0 x1
        set line_span($bit) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set line_span($bit) [list $x $x]
    }
}

foreach key [array names track_top] {
    lassign [split $key ,] column bit
    lassign $track_top($key) x y
    set half [expr {$track_w / 2.0}]
    rect m2 [expr {$x - $half}] $line_y($bit) [expr {$x + $half}] $y
    via2 $x $line_y($bit)
    span $bit $x
}

set bus_bottom [expr {$line_y([lindex $bus_order end]) - $bus_w / 2.0}]
set ring_south [expr {$bus_bottom - $ring_gap}]
set ring_north [expr {$north_row + $plate_half_y + $ring_gap}]
set index 0
array set pin_x {}
foreach bit $bus_order {
    set x [expr {[column_x [expr {$columns / 2 - 5 + $index}]] + $pin_offset}]
    set pin_x($bit) $x
    via2 $x $line_y($bit)
    rect m2 [expr {$x - 0.14}] [expr {$ring_south - 0.205}] [expr {$x + 0.14}] $line_y($bit)
    span $bit $x
    incr index
}

foreach bit $bus_order {
    lassign $line_span($bit) x0 x1
    set half [expr {$bus_w / 2.0}]
    rect m3 [expr {$x0 - 0.19}] [expr {$line_y($bit) - $half}] [expr {$x1 + 0.19}] [expr {$line_y($bit) + $half}]
}

#------------------------------------------------------------------------------
# Substrate ring
#------------------------------------------------------------------------------
# A p-tap ring joined to the dummy ring's m4 at its four corners, so the
# substrate is vss.
set x0 [expr {$west - 0.205}]
set x1 [expr {$east + 0.205}]
set y0 [expr {$ring_south - 0.205}]
set y1 [expr {$ring_north + 0.205}]
tap_ring $x0 $y0 $x1 $y1
foreach x [list $west $east] {
    foreach y [list $south_row $north_row] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
        square m3 $x $y 0.25
    }
}

#------------------------------------------------------------------------------
# vtop exit
#------------------------------------------------------------------------------
# vtop crosses the upper dummy row on m5, from a via4 on each strap's end to
# a bar past the tap ring. The via4 sits past the top unit because it may not
# overlap the MIM contact in the unit cell.
set via4_y [expr {[row_y [expr {$rows - 1}]] + $top_half_y + 0.31 + 0.59}]
set strap_centre [expr {($strap_x0 + $strap_x1) / 2.0}]
set bar_y0 [expr {$y1 + 0.4}]
set bar_y1 [expr {$bar_y0 + $m5_w}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {[column_x $column] + $strap_centre}]
    square m4 $x $via4_y 0.59
    via4 $x $via4_y
    rect m5 [expr {$x - $m5_w / 2.0}] [expr {$via4_y - $m5_w / 2.0}] [expr {$x + $m5_w / 2.0}] $bar_y1
}
set bar_x0 [expr {[column_x 0] + $strap_centre - $m5_w / 2.0}]
set bar_x1 [expr {[column_x [expr {$columns - 1}]] + $strap_centre + $m5_w / 2.0}]
rect m5 $bar_x0 $bar_y0 $bar_x1 $bar_y1

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
proc port_label {net layer x y number} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $number
}

port_label vtop m5 [expr {($bar_x0 + $bar_x1) / 2.0}] [expr {($bar_y0 + $bar_y1) / 2.0}] 1
set number 2
foreach bit $bus_order {
    port_label [net_of $bit] m2 $pin_x($bit) [expr {$y0 + 0.2}] $number
    incr number
}
port_label vss m1 [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.205}] $number

select top cell
units microns
puts "cdac bounding box (um): [box values]"
units internal
save cdac
writeall force
gds write cdac
quit -noprompt
