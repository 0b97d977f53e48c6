#------------------------------------------------------------------------------
# top_switch.tcl    Magic layout of the CDAC top-plate switch
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Device sizes (um)
#------------------------------------------------------------------------------
set switch_n_w    2.5
set switch_n_l    0.15
set switch_p_w    2.5
set switch_p_l    0.35
set inverter_n_w  0.42
set inverter_n_l  0.15
set inverter_p_w  0.84
set inverter_p_l  0.15

#------------------------------------------------------------------------------
# Floorplan (um)
#------------------------------------------------------------------------------
# vtop leaves upwards on the axis x = 0, and both switch halves place their
# vtop contact at the same distance from it.
set vtop_contact_x  0.73
set switch_top      1.25
set vtop_bar_y      1.0
set vcm_bar_y      -0.9
set trk_y          -2.3
set tap_gap         1.05
set cell_top        2.0

source layout/paint.tcl

#------------------------------------------------------------------------------
# Output folder
#------------------------------------------------------------------------------
file mkdir build/layout/top_switch
cd build/layout/top_switch

# Cells left by an earlier run would be read back instead of drawn.
foreach stale [glob -nocomplain *.mag] {file delete $stale}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# One kit device cell per size, drawn once and placed by its origin. With
# guard 0 the device is centred on its channel in x, and its channel sits off
# the origin in y, away from the gate contact.
proc device_cell {model w l side} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 \
        guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}]
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# A device whose channel edge on the side away from the gate lies at ref.
# side +1 puts the gate contact above the channel, -1 below it. Returns the
# x of the left and right contacts and the y of the gate contact.
proc device {model name w l x ref side} {
    set y0 [expr {$ref + $side * ($w / 2.0 + [channel_offset $model])}]
    place [device_cell $model $w $l $side] $name $x $y0
    set offset [pin_offset $l]
    set gate [expr {$ref + $side * ($w + [contact_gap $model] + 0.115)}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}] $gate]
}

load top_switch -force

#------------------------------------------------------------------------------
# Switch pair
#------------------------------------------------------------------------------
set switch_n_x [expr {-$vtop_contact_x - [pin_offset $switch_n_l]}]
set switch_p_x [expr {$vtop_contact_x + [pin_offset $switch_p_l]}]

lassign [device nfet_01v8_lvt xswn $switch_n_w $switch_n_l $switch_n_x $switch_top -1] \
    vcm_n_x vtop_n_x gate_n_y
lassign [device pfet_01v8_lvt xswp $switch_p_w $switch_p_l $switch_p_x $switch_top -1] \
    vtop_p_x vcm_p_x gate_p_y

# vtop joined on m2 and carried up the axis to m4
via1 $vtop_n_x $vtop_bar_y
via1 $vtop_p_x $vtop_bar_y
rect m2 [expr {$vtop_n_x - 0.13}] [expr {$vtop_bar_y - 0.13}] \
    [expr {$vtop_p_x + 0.13}] [expr {$vtop_bar_y + 0.13}]
via2 0 $vtop_bar_y
via3 0 $vtop_bar_y
rect m3 -0.3 [expr {$vtop_bar_y - 0.25}] 0.3 [expr {$vtop_bar_y + 0.25}]
rect m4 -0.2 [expr {$vtop_bar_y - 0.165}] 0.2 $cell_top

# vcm joined on m2 below the vtop contact
via1 $vcm_n_x $vcm_bar_y
via1 $vcm_p_x $vcm_bar_y
rect m2 [expr {$vcm_n_x - 0.13}] [expr {$vcm_bar_y - 0.13}] \
    [expr {$vcm_p_x + 0.13}] [expr {$vcm_bar_y + 0.13}]

#------------------------------------------------------------------------------
# Inverter
#------------------------------------------------------------------------------
# Each inverter half sits under the switch half of its own type, with its
# gate contact at trk_y, facing the switch gates.
set inverter_n_ref [expr {$trk_y - $inverter_n_w - [contact_gap nfet] - 0.115}]
set inverter_p_ref [expr {$trk_y - $inverter_p_w - [contact_gap pfet] - 0.115}]
lassign [device nfet_01v8 xinvn $inverter_n_w $inverter_n_l $switch_n_x $inverter_n_ref 1] \
    vss_x trkb_n_x
lassign [device pfet_01v8 xinvp $inverter_p_w $inverter_p_l $switch_p_x $inverter_p_ref 1] \
    trkb_p_x vdd_x
set drain_y [expr {$inverter_n_ref + $inverter_n_w / 2.0}]
set source_p_y [expr {$inverter_p_ref + $inverter_p_w / 2.0}]

# trk along the inverter gates and up to the nfet switch gate
rect m1 $switch_n_x [expr {$trk_y - 0.115}] $switch_p_x [expr {$trk_y + 0.115}]
rect m1 [expr {$switch_n_x - 0.145}] $trk_y [expr {$switch_n_x + 0.145}] $gate_n_y
via1 $switch_n_x $trk_y h h

# trkb from both drains up to the pfet switch gate on m2
via1 $trkb_n_x $drain_y
via1 $trkb_p_x $drain_y
rect m2 [expr {$trkb_n_x - 0.13}] [expr {$drain_y - 0.13}] \
    [expr {$trkb_p_x + 0.13}] [expr {$drain_y + 0.13}]
rect m2 [expr {$trkb_p_x - 0.13}] $drain_y [expr {$trkb_p_x + 0.13}] [expr {$gate_p_y + 0.13}]
rect m2 $trkb_p_x [expr {$gate_p_y - 0.13}] $switch_p_x [expr {$gate_p_y + 0.13}]
via1 $switch_p_x $gate_p_y h v

#------------------------------------------------------------------------------
# Taps and supplies
#------------------------------------------------------------------------------
# Substrate taps left of the nfets and well taps right of the pfets, one
# beside each switch and one beside each inverter source.
set ptap_x [expr {$switch_n_x - $tap_gap}]
set ntap_x [expr {$switch_p_x + $tap_gap}]
foreach y [list 0 $drain_y] {tap ptap $ptap_x $y}
foreach y [list 0 $source_p_y] {tap ntap $ntap_x $y}
rect m1 [expr {$ptap_x - 0.13}] [expr {$drain_y - 0.18}] [expr {$ptap_x + 0.13}] 0.18
rect m1 [expr {$ntap_x - 0.13}] [expr {$source_p_y - 0.18}] [expr {$ntap_x + 0.13}] 0.18
rect m1 $ptap_x [expr {$drain_y - 0.13}] $vss_x [expr {$drain_y + 0.13}]
rect m1 $vdd_x [expr {$source_p_y - 0.13}] $ntap_x [expr {$source_p_y + 0.13}]

# one n-well for both pfets and their taps
rect nwell [expr {$vtop_p_x - 0.325}] [expr {$inverter_p_ref - 0.24}] \
    [expr {$ntap_x + 0.385}] [expr {$switch_top + 0.35}]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
proc port_label {net layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

port_label vtop m4 0 [expr {$cell_top - 0.2}] 1
port_label vcm  m2 0 $vcm_bar_y 2
port_label trk  m2 $switch_n_x $trk_y 3
port_label vdd  m1 $ntap_x [expr {$source_p_y / 2.0}] 4
port_label vss  m1 $ptap_x [expr {$drain_y / 2.0}] 5

select top cell
units microns
puts "top_switch bounding box (um): [box values]"
units internal
save top_switch
writeall force
gds write top_switch
quit -noprompt
