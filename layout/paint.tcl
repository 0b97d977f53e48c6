#------------------------------------------------------------------------------
# paint.tcl    Paint, via, tap and placement helpers
#------------------------------------------------------------------------------
proc on_grid {value} {expr {round($value * 200.0) / 200.0}}
proc um {value} {format %.3fum [on_grid $value]}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal around a via grows along the given axis (v, h or none) to meet the
# 0.085 um end enclosure.
proc via1 {x y {m1 v} {m2 v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer axis} [list m1 $m1 m2 $m2] {
        switch $axis {
            v {rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]}
            h {rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]}
        }
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# A p-tap ring 0.41 um wide on the given outer box, with li and m1 over it.
# Contacts stop short of the corners, where li and m1 could not end past them.
proc tap_ring {x0 y0 x1 y1} {
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] \
            $x0 [expr {$y1 - 0.41}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + 0.41}] $y1 \
            [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        rect psd $ax0 $ay0 $ax1 $ay1
        rect li [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
        rect m1 [expr {$ax0 + 0.09}] [expr {$ay0 + 0.09}] [expr {$ax1 - 0.09}] [expr {$ay1 - 0.09}]
        if {$ax1 - $ax0 > $ay1 - $ay0} {
            set cx0 [expr {$ax0 + 0.5}]; set cx1 [expr {$ax1 - 0.5}]
            set cy0 [expr {$ay0 + 0.12}]; set cy1 [expr {$ay1 - 0.12}]
        } else {
            set cx0 [expr {$ax0 + 0.12}]; set cx1 [expr {$ax1 - 0.12}]
            set cy0 [expr {$ay0 + 0.5}]; set cy1 [expr {$ay1 - 0.5}]
        }
        rect psc $cx0 $cy0 $cx1 $cy1
        rect mcon $cx0 $cy0 $cx1 $cy1
    }
}

# A substrate or well tap up to m1.
proc tap {type x y} {
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set diffusion [expr {$type eq "ptap" ? "psd" : "nsd"}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.375}] [expr {$x + 0.205}] [expr {$y + 0.375}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.25}] [expr {$x + 0.085}] [expr {$y + 0.25}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.33}] [expr {$x + 0.085}] [expr {$y + 0.33}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc place {cell name x y {orientation {}}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# Single-finger geometry of the kit's MOS generator, by model or by nfet/pfet
proc channel_offset {model} {expr {[string match pfet* $model] ? 0.18 : 0.155}}
proc contact_gap {model} {expr {[string match pfet* $model] ? 0.205 : 0.16}}
proc pin_offset {l} {expr {$l / 2.0 + 0.145}}
