# Etavel drawn core: CELL=etv_gate magic -dnull ... layout/core.tcl draws layout/CELL.tcl into build/gds/CELL.gds
# drawing primitives shared by the block scripts (coordinates in um)
proc core_box {x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
}
proc core_rect {layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    paint $layer
}
# a horizontal (y1 = y2) or vertical wire of width w
proc core_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        core_rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        core_rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    }
}
# one generated device definition (its first instance is removed; core_place makes the real ones)
proc core_def {gen args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen core_tmp {*}$args
    set def [instance list celldef core_tmp]
    select cell core_tmp
    delete
    select clear
    return $def
}
# an instance of def with its origin at (x, y); orient "", h (mirrored) or v (upside down)
proc core_place {def name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
    select clear
}
# a port label on metal at (x, y)
proc core_label {name layer x y} {
    core_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

set cell $env(CELL)
set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here $cell.tcl]
    file mkdir build/gds
    load $cell
    draw_$cell
    select top cell
    drc check
    drc catchup
    set nerr [drc listall count total]
    puts "layout: $cell drawn, Magic DRC count $nerr"
    gds write build/gds/$cell.gds
} err]} {
    puts stderr "layout: $cell failed: $err"
    exit 1
}
quit -noprompt
