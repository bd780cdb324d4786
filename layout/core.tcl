# Etavel drawn core: runs one block's drawing (layout/CELL.tcl, proc draw_CELL) and writes build/gds/CELL.gds.
# Usage (make layout does it for etv_gate, etv_cf and etv_trim):
#   CELL=etv_gate magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Devices come from the kit's generators (sky130::*_draw); the block files place them and draw the wires.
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
