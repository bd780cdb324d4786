# etv_trim: the two 31-unit trim MIM arrays, interleaved by column pairs, in common centroid, with a dummy ring.

# Units of 5 nm. Columns, left to right: RL | channel | C0 C1 (SUMP) | channel | C2 C3 (SUMN) | channel | RR;
# rows -1..16, row pitch 3.69 um; RL, RR and rows -1, 16 are the dummy ring. C2 C3 mirror C1 C0 about the
# centre channel: SUMP and SUMN have equal length and surroundings.
# bit of each slot, rows 0..15 (D: shorted dummy on VSS; H: the half unit). Pairs (C0,r) and (C1,15-r) hold the
# same bit, so every bit's centroid is the array's centre; bit 0 has one unit and sits at (C0,15), the half unit
# (1.44 um, 5 fF, on its own bottom-plate net BPH or BNH: the test mode's quarter step [L2, P2]) at (C1,0) in the
# slot of a unit, under its column's strap; its bottom-plate line runs down beside the pad side of C1.
set etv_trim_col0 {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0}
set etv_trim_col1 {H 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}

proc etv_trim_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# one unit centred at (cx, cy); s = 1: bottom-plate pad on the right, s = -1: mirrored (pad on the left)
proc etv_trim_unit {g cx cy s} {
    if {$s > 0} {
        box values [expr {$cx - 395}] [expr {$cy - 249}] [expr {$cx - 395}] [expr {$cy - 249}]
        getcell $g
    } else {
        box values [expr {$cx - 103}] [expr {$cy - 249}] [expr {$cx - 103}] [expr {$cy - 249}]
        getcell $g h
    }
    if {[box values] != [list [expr {$cx - 395}] [expr {$cy - 249}] [expr {$cx + 395}] [expr {$cy + 249}]]} {
        error "etv_trim: unit at $cx $cy placed at [box values]"
    }
}

# the half unit (its own generated cell hw) with the same top-plate centre (cx - 146 for s = 1) as a unit, so that
# its column's strap covers it; its bottom-plate pad on the same side as the units' pads
proc etv_trim_half {hw cx cy s} {
    if {$s > 0} {
        box values [expr {$cx - 330}] [expr {$cy - 184}] [expr {$cx - 330}] [expr {$cy - 184}]
        getcell $hw
    } else {
        box values [expr {$cx - 38}] [expr {$cy - 184}] [expr {$cx - 38}] [expr {$cy - 184}]
        getcell $hw h
    }
    if {[box values] != [list [expr {$cx - 330}] [expr {$cy - 184}] [expr {$cx + 330}] [expr {$cy + 184}]]} {
        error "etv_trim: half unit at $cx $cy placed at [box values]"
    }
}

# a dummy: top plate (met4) joined to its bottom-plate pad, so both plates are one net
proc etv_trim_dummy {g cx cy s} {
    etv_trim_unit $g $cx $cy $s
    etv_trim_rect metal4 $cx [expr {$cy - 60}] [expr {$cx + $s * 320}] [expr {$cy + 60}]
}

proc draw_etv_trim {} {
    global etv_trim_col0 etv_trim_col1
    snap internal
    # unit: cap_mim_m3_1 w = l = 2.09 um (10 fF), the size the schematic gives every unit
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.09 l 2.09]
    # half unit: w = l = 1.44 um (the generator's own lower bound of 2 um is its default, not a rule: capm's
    # minimum width is 1 um)
    set hw [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.44 l 1.44 wmin 1.0 lmin 1.0]
    load etv_trim
    set py 738        ;# row pitch: 2.49 um plates, 1.2 um apart (capm spacing to a foreign met3 is 1.34 um)
    set ytop [expr {16 * $py}]
    set ybot [expr {-$py}]
    # column centres and pad sides (s = 1: pad on the right). Each pair's top plates face each other and its
    # bottom-plate pads face the channels, so a strap over its own column has its own plates and pads between
    # it and the other array's plates, pads and wires [K7]. Channels 3.3 um (five lines), 6.2 um (ten lines).
    set xs {0 1450 2480 4510 5540 6990}
    set ss {1 -1 1 -1 1 -1}
    set xr [lindex $xs 5]

    # dummy ring: rows -1 and 16 at every column, columns RL and RR at every row
    foreach cx $xs s $ss {
        etv_trim_dummy $g $cx $ybot $s
        etv_trim_dummy $g $cx $ytop $s
    }
    for {set r 0} {$r < 16} {incr r} {
        etv_trim_dummy $g 0 [expr {$r * $py}] 1
        etv_trim_dummy $g $xr [expr {$r * $py}] -1
    }
    # ring plates joined on met3 along the ring's centre lines
    etv_trim_rect metal3 0 [expr {$ybot - 40}] $xr [expr {$ybot + 40}]
    etv_trim_rect metal3 0 [expr {$ytop - 40}] $xr [expr {$ytop + 40}]
    etv_trim_rect metal3 -40 $ybot 40 $ytop
    etv_trim_rect metal3 [expr {$xr - 40}] $ybot [expr {$xr + 40}] $ytop

    # active columns: C0 C1 hold SUMP's units, C2 C3 (mirror) SUMN's
    set pos(P,a) [list [lindex $xs 1] -1]
    set pos(P,b) [list [lindex $xs 2] 1]
    set pos(N,b) [list [lindex $xs 3] -1]
    set pos(N,a) [list [lindex $xs 4] 1]
    # met2 line of each bit in each channel (x of its centre). Bit 4's (16 units) lies next to its column and
    # bit 0's farthest: a line next to the plates picks up about 0.13 fF from the strap through the row gaps.
    # SUMN's lines mirror SUMP's.
    for {set k 0} {$k < 5} {incr k} {
        set line(P,a,$k) [expr {515 + 120 * $k}]
        set line(P,b,$k) [expr {3415 - 120 * $k}]
        set line(N,b,$k) [expr {$xr - $line(P,b,$k)}]
        set line(N,a,$k) [expr {$xr - $line(P,a,$k)}]
        set ybus($k) [expr {-1255 - 160 * (4 - $k)}]
        foreach c {{P a} {P b} {N b} {N a}} {set ltop([join $c ,],$k) [expr {$ybus($k) + 50}]}
        # port stubs: BP4..BP0 under C0 C1, BN4..BN0 under C2 C3, left to right
        set stub(P,$k) [expr {1950 + 160 * (4 - $k)}]
        set stub(N,$k) [expr {$xr - 2590 + 160 * (4 - $k)}]
    }
    set yport [expr {$ybus(0) - 205}]
    foreach arr {P N} {
        foreach col {a b} {
            lassign $pos($arr,$col) cx s
            set bits [expr {$col eq "a" ? $etv_trim_col0 : $etv_trim_col1}]
            for {set r 0} {$r < 16} {incr r} {
                set cy [expr {$r * $py}]
                set k [lindex $bits $r]
                if {$k eq "D"} {
                    # shorted dummy, plate joined to the ring dummy below it
                    etv_trim_dummy $g $cx $cy $s
                    etv_trim_rect metal3 [expr {$cx + $s * 250}] $ybot [expr {$cx + $s * 350}] $cy
                    continue
                }
                if {$k eq "H"} {
                    # half unit: a met3 tab from its pad to its own met2 line 0.9 um beyond the slot's centre
                    # (0.18 um from bit 4's line), which runs down under the ring to the bottom edge: port BPH/BNH
                    etv_trim_half $hw $cx $cy $s
                    set hx [expr {$cx + $s * 360}]
                    etv_trim_rect metal3 [expr {$cx + $s * 330}] [expr {$cy - 40}] [expr {$hx + $s * 35}] \
                        [expr {$cy + 40}]
                    etv_trim_rect via2 [expr {$hx - 28}] [expr {$cy - 28}] [expr {$hx + 28}] [expr {$cy + 28}]
                    etv_trim_rect metal2 [expr {$hx - 30}] $yport [expr {$hx + 30}] [expr {$cy + 50}]
                    box values [expr {$hx - 30}] $yport [expr {$hx + 30}] [expr {$yport + 60}]
                    label [expr {$arr eq "P" ? "BPH" : "BNH"}] s metal2
                    continue
                }
                etv_trim_unit $g $cx $cy $s
                # tab from the plate's pad side across the channel to the bit's line, via2 on the line
                set lx $line($arr,$col,$k)
                etv_trim_rect metal3 [expr {$cx + $s * 395}] [expr {$cy - 40}] [expr {$lx + $s * 35}] [expr {$cy + 40}]
                etv_trim_rect via2 [expr {$lx - 28}] [expr {$cy - 28}] [expr {$lx + 28}] [expr {$cy + 28}]
                set ltop($arr,$col,$k) [expr {$cy + 50}]
            }
            # summing-node strap (met4) over this column's top plates only, one top plate wide and the same over
            # every unit and gap (equal parasitic per unit); it stops 0.3 um short of the dummy below the first
            # unit and of the top ring, where via4 takes it to met5 over the ring
            set x1 [expr {$cx + $s * -316}]
            set x2 [expr {$cx + $s * 24}]
            set xm [expr {($x1 + $x2) / 2}]
            set y0 [expr {([lindex $bits 0] eq "D" ? 0 : $ybot) + 230}]
            set y15 [expr {15 * $py}]
            etv_trim_rect metal4 $x1 $y0 $x2 [expr {$ytop - 230}]
            etv_trim_rect via4 [expr {$xm - 118}] [expr {$y15 + 230}] [expr {$xm + 118}] [expr {$y15 + 466}]
            etv_trim_rect metal5 [expr {$xm - 160}] [expr {$y15 + 206}] [expr {$xm + 160}] [expr {$ytop + 612}]
            set m5($arr,$col) $xm
        }
    }
    # each array's two straps joined on met5 above the ring; ports on the top edge
    foreach arr {P N} name {SUMP SUMN} {
        set xa [expr {min($m5($arr,a), $m5($arr,b)) - 160}]
        set xb [expr {max($m5($arr,a), $m5($arr,b)) + 160}]
        etv_trim_rect metal5 $xa [expr {$ytop + 292}] $xb [expr {$ytop + 612}]
        box values $xa [expr {$ytop + 452}] $xb [expr {$ytop + 612}]
        label $name n metal5
    }

    # bottom-plate lines (met2) down to their bus (met3) under the ring; a met2 stub from each bus to the
    # bottom edge is the port
    foreach arr {P N} name {BP BN} {
        for {set k 0} {$k < 5} {incr k} {
            set yb $ybus($k)
            set xs3 [list $line($arr,a,$k) $line($arr,b,$k) $stub($arr,$k)]
            foreach col {a b} {
                set x $line($arr,$col,$k)
                etv_trim_rect metal2 [expr {$x - 30}] [expr {$yb - 50}] [expr {$x + 30}] $ltop($arr,$col,$k)
            }
            set x $stub($arr,$k)
            etv_trim_rect metal2 [expr {$x - 30}] $yport [expr {$x + 30}] [expr {$yb + 50}]
            set xa [expr {[tcl::mathfunc::min {*}$xs3] - 35}]
            set xb [expr {[tcl::mathfunc::max {*}$xs3] + 35}]
            etv_trim_rect metal3 $xa [expr {$yb - 40}] $xb [expr {$yb + 40}]
            foreach x $xs3 {
                etv_trim_rect via2 [expr {$x - 28}] [expr {$yb - 28}] [expr {$x + 28}] [expr {$yb + 28}]
            }
            box values [expr {$stub($arr,$k) - 30}] $yport [expr {$stub($arr,$k) + 30}] [expr {$yport + 60}]
            label $name$k s metal2
        }
    }

    # substrate taps under the two bottom corner dummies, up to their plates (VSS)
    foreach m {1 -1} {
        set x0 [expr {$m > 0 ? 0 : $xr}]
        foreach {layer a b h} {psd 110 310 100  psc 150 270 60  li 130 290 70  mcon 170 250 40
                               metal1 150 270 60  via1 160 260 50  metal2 150 270 60  via2 160 260 50} {
            etv_trim_rect $layer [expr {$x0 + $m * $a}] [expr {$ybot - $h}] [expr {$x0 + $m * $b}] [expr {$ybot + $h}]
        }
    }
    box values -40 [expr {$ybot - 40}] 40 [expr {$ybot + 40}]
    label VSS c metal3
}
