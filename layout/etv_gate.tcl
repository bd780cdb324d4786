# etv_gate: bootstrapped switches A | B mirrored about x = 0, resistor row, commutator row (cells/etv_gate.spice).
#
# Floor plan, bottom to top (um; x = 0 is the centre line):
#   y 0      pins RECT REP GATE SGN VDD; channel 0: nfet gates
#   y 3      nfet row (gates down, S/D up); channel 1: S/D of both rows, drains joined straight up
#   y 11.7   pfet row, flipped (S/D down, gates up); channel 2: pfet gates; channel 3: XA XB, shield, SB, S
#   y 20.8   resistor row D A B B A A B B A D, segments chained A 1-4-5-8, B 2-3-6-7 (common centroid)
#   y 50     commutator MC1 MC4 | MC3 MC2, one orientation (Y left, SUM right); SUMP SUMN at the top edge
# Boost capacitors at the two outer sides; YB, YA risers beside the resistor row, S and SB on the right
# behind a VSS shield.

# contacts from level lo up to level hi at (x, y) (0 = li, 1 = metal1 ...); pads narrow in x on metal1
# so that they sit on a device's 0.23 um source/drain strip
proc etv_gate_via {x y lo hi} {
    set cut {0 {mcon 0.17 0.17 0.23 0.29} 1 {via1 0.26 0.26 0.32 0.32} 2 {via2 0.28 0.37 0.37 0.38} \
             3 {via3 0.32 0.50 0.50 0.50}}
    set lay {0 locali 1 metal1 2 metal2 3 metal3 4 metal4}
    for {set m $lo} {$m < $hi} {incr m} {
        lassign [dict get $cut $m] c s plx ply phi
        if {$m > 0} {
            core_rect [dict get $lay $m] [expr {$x - $plx/2}] [expr {$y - $ply/2}] [expr {$x + $plx/2}] [expr {$y + $ply/2}]
        }
        set u [dict get $lay [expr {$m + 1}]]
        if {$m == 0} {
            core_rect $u [expr {$x - $plx/2}] [expr {$y - $ply/2}] [expr {$x + $plx/2}] [expr {$y + $ply/2}]
        } else {
            core_rect $u [expr {$x - $phi/2}] [expr {$y - $phi/2}] [expr {$x + $phi/2}] [expr {$y + $phi/2}]
        }
        core_rect $c [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
    }
}
# ---- MOS geometry (kit generator, nf = 1, gate contact at one end only; yb = the cell's bottom edge) ----
# nfet: strips x c -/+ 0.22 (0.23 wide), y yb+1.05 .. yb+1.05+w; gate pad yb+0.66..0.89; ring li bottom
# yb+0.18..0.35, top yb+w+1.44..1.61. pfet flipped: strips yb+0.74 .. +w, gate pad yb+w+0.945..1.175,
# ring li bottom yb+0.18..0.35. Cell heights w+1.79 (n), w+1.84 (p); all cells 2.11 wide.
set etv_gate_nfet {}
set etv_gate_pfet {}
proc etv_gate_n {name c yb w} {
    global etv_gate_nfet
    if {![dict exists $etv_gate_nfet $w]} {
        dict set etv_gate_nfet $w [core_def sky130_fd_pr__nfet_01v8 w $w l 0.15 topc 0]
    }
    core_place [dict get $etv_gate_nfet $w] $name $c [expr {$yb + $w / 2.0 + 0.895}]
}
proc etv_gate_p {name c yb w} {
    global etv_gate_pfet
    if {![dict exists $etv_gate_pfet $w]} {
        dict set etv_gate_pfet $w [core_def sky130_fd_pr__pfet_01v8 w $w l 0.15 topc 0]
    }
    core_place [dict get $etv_gate_pfet $w] $name $c [expr {$yb + $w / 2.0 + 0.92}] v
}
# a strip (side -1 left, +1 right of device centre c) extended on metal1 from y1 to y2
proc etv_gate_strip {c side y1 y2} {
    set x [expr {$c + 0.22 * $side}]
    core_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
# a strip tied to its guard ring (VSS, VDD or TA/TB) where it crosses the ring's bar at yr
proc etv_gate_tie {c side yr ys} {
    etv_gate_strip $c $side [expr {min($yr, $ys) - 0.145}] [expr {max($yr, $ys) + 0.145}]
    etv_gate_via [expr {$c + 0.22 * $side}] $yr 0 1
}

# ---- one bootstrapped switch; s = 1 draws path A (left), s = -1 path B (mirror image) ----------------
# x positions are path A's; every x goes through etv_gate_X so that B is A mirrored about x = 0.
proc etv_gate_switch {s p} {
    global etv_gate_y
    dict with etv_gate_y {}
    proc etv_gate_X {x} "expr {$s * \$x}"
    set x1 -16.14; set x2 -14.03; set x3 -11.92; set x4 -9.81; set x5 -7.70; set x6 -4.22
    # strip side facing the centre / the outer edge, as seen in the mirror image
    set in $s; set out [expr {-$s}]
    # nfets (outer strip | inner strip): MS X | RECT, M8 RECT | B, M4 B | VSS, M6 VSS | N, M5 N | GS, MNP B | P
    etv_gate_n MS$p [etv_gate_X $x1] $yn 4
    etv_gate_n M8$p [etv_gate_X $x2] $yn 2
    etv_gate_n M4$p [etv_gate_X $x3] $yn 1
    etv_gate_n M6$p [etv_gate_X $x4] $yn 1
    etv_gate_n M5$p [etv_gate_X $x5] $yn 1
    etv_gate_n MNP$p [etv_gate_X $x6] $yn 1
    # pfets: MC VDD | T, M7 T | GS in the T well; MPP VDD | P in the VDD well
    etv_gate_p MC$p [etv_gate_X $x4] $yp 1
    etv_gate_p M7$p [etv_gate_X $x5] $yp 2
    etv_gate_p MPP$p [etv_gate_X $x6] $yp 1
    # Cb, 11 x 11 um, its bottom-plate via strip on the outer side
    global etv_gate_mim
    core_place $etv_gate_mim CB$p [etv_gate_X -25.03] 8.7 [expr {$s > 0 ? "h" : ""}]

    set sn [expr {$yn + 1.05}]
    # ---- channel 0: gates ----
    # GS: MS and M8 gates joined, up on metal3 at x3 - 1.055
    foreach x "$x1 $x2" { core_wire metal1 0.29 [etv_gate_X $x] [expr {$yn + 0.89}] [etv_gate_X $x] 2.35 }
    core_rect metal1 [etv_gate_X [expr {$x1 - 0.145}]] 2.35 [etv_gate_X -12.845] 2.65
    etv_gate_via [etv_gate_X -12.975] 2.5 1 3
    # GN: M4 and M6 gates joined, to the GN track
    core_wire metal1 0.29 [etv_gate_X $x3] [expr {$yn + 0.89}] [etv_gate_X $x3] 1.74
    core_wire metal1 0.29 [etv_gate_X $x4] [expr {$yn + 0.89}] [etv_gate_X $x4] 2.35
    core_rect metal1 [etv_gate_X [expr {$x3 - 0.145}]] 2.35 [etv_gate_X [expr {$x4 + 0.145}]] 2.65
    etv_gate_via [etv_gate_X $x3] $y_gn 1 2
    # M5 gate to VDD (metal3 at x = -5.96), MNP gate to the GATE track
    foreach x "$x5 $x6" {
        core_wire metal1 0.29 [etv_gate_X $x] [expr {$yn + 0.89}] [etv_gate_X $x] [expr {$y_gate - 0.16}]
        etv_gate_via [etv_gate_X $x] $y_gate 1 2
    }
    core_wire metal2 0.3 [etv_gate_X $x5] $y_gate [etv_gate_X -5.96] $y_gate
    etv_gate_via [etv_gate_X -5.96] $y_gate 2 3
    core_wire metal3 0.3 [etv_gate_X -5.96] 0 [etv_gate_X -5.96] 10.5
    etv_gate_via [etv_gate_X -5.96] 10.5 2 3

    # ---- nfet row: facing strips joined, VSS strips tied to the ring ----
    core_rect metal1 [etv_gate_X [expr {$x1 + 0.335}]] [expr {$sn + 0.25}] [etv_gate_X [expr {$x2 - 0.335}]] [expr {$sn + 0.65}]
    core_rect metal1 [etv_gate_X [expr {$x2 + 0.335}]] [expr {$sn + 0.3}] [etv_gate_X [expr {$x3 - 0.335}]] [expr {$sn + 0.7}]
    core_rect metal1 [etv_gate_X [expr {$x4 + 0.335}]] [expr {$sn + 0.3}] [etv_gate_X [expr {$x5 - 0.335}]] [expr {$sn + 0.7}]
    etv_gate_tie [etv_gate_X $x3] $in [expr {$sn + 1 + 0.475}] [expr {$sn + 1}]
    etv_gate_tie [etv_gate_X $x4] $out [expr {$sn + 1 + 0.475}] [expr {$sn + 1}]
    # RECT: down on metal3 to the pin
    etv_gate_via [etv_gate_X -15.085] [expr {$sn + 0.45}] 1 3
    core_wire metal3 0.3 [etv_gate_X -15.085] 0 [etv_gate_X -15.085] [expr {$sn + 0.45}]

    # ---- channel 1 ----
    # X: MS outer strip up, metal3 to channel 3, metal2 to resistor segment 1 (A) or 7 (B), metal3 up
    etv_gate_strip [etv_gate_X $x1] $out [expr {$sn + 4}] 10.06
    etv_gate_via [etv_gate_X [expr {$x1 - 0.22}]] 9.9 1 3
    core_wire metal3 0.3 [etv_gate_X -16.36] 9.9 [etv_gate_X -16.36] $y_x
    etv_gate_via [etv_gate_X -16.36] $y_x 2 3
    set xr [expr {$s > 0 ? -6.615 : -4.725}]
    core_wire metal2 0.3 [etv_gate_X -16.36] $y_x [etv_gate_X $xr] $y_x
    etv_gate_via [etv_gate_X $xr] $y_x 2 3
    core_wire metal3 0.3 [etv_gate_X $xr] $y_x [etv_gate_X $xr] [expr {$yr + 1.25}]
    etv_gate_via [etv_gate_X $xr] [expr {$yr + 1.25}] 1 3
    # B (bottom plate): M4's outer strip (joined to M8) and MNP's outer strip, to the track, to the plate
    etv_gate_strip [etv_gate_X $x3] $out [expr {$sn + 1}] 9.46
    etv_gate_via [etv_gate_X [expr {$x3 - 0.22}]] 9.3 1 2
    etv_gate_strip [etv_gate_X $x6] $out [expr {$sn + 1}] 9.46
    etv_gate_via [etv_gate_X [expr {$x6 - 0.22}]] 9.3 1 2
    core_wire metal2 0.3 [etv_gate_X [expr {$x6 - 0.22}]] 9.3 [etv_gate_X -18.3] 9.3
    etv_gate_via [etv_gate_X -18.3] 9.3 2 3
    core_rect metal3 [etv_gate_X -18.7] 9.1 [etv_gate_X -18.11] 9.5
    # GS: M5/M7 drains joined straight up, to the GS metal3 at x = -12.975
    etv_gate_strip [etv_gate_X $x5] $in [expr {$sn + 1}] [expr {$yp + 0.74}]
    etv_gate_via [etv_gate_X [expr {$x5 + 0.22}]] 9.9 1 2
    core_wire metal2 0.3 [etv_gate_X [expr {$x5 + 0.22}]] 9.9 [etv_gate_X -12.975] 9.9
    etv_gate_via [etv_gate_X -12.975] 9.9 2 3
    core_wire metal3 0.3 [etv_gate_X -12.975] 2.5 [etv_gate_X -12.975] 16.0
    # P: MNP/MPP drains joined straight up, metal3 up to channel 2
    etv_gate_strip [etv_gate_X $x6] $in [expr {$sn + 1}] [expr {$yp + 0.74}]
    etv_gate_via [etv_gate_X -4.0] 11.1 1 3
    core_wire metal3 0.3 [etv_gate_X -4.0] 11.1 [etv_gate_X -4.0] 16.0
    # VDD: MC's outer strip (in the T well) and MPP's outer strip to the VDD track; MPP tied to its ring
    etv_gate_strip [etv_gate_X $x4] $out 10.34 [expr {$yp + 0.74}]
    etv_gate_via [etv_gate_X [expr {$x4 - 0.22}]] 10.5 1 2
    etv_gate_strip [etv_gate_X $x6] $out 10.34 [expr {$yp + 0.74}]
    etv_gate_via [etv_gate_X [expr {$x6 - 0.22}]] 10.5 1 2
    etv_gate_tie [etv_gate_X $x6] $out [expr {$yp + 0.265}] [expr {$yp + 0.74}]

    # ---- pfet row: T (MC inner strip, M7 outer strip) joined and tied to the T well's ring ----
    core_rect metal1 [etv_gate_X [expr {$x4 + 0.335}]] [expr {$yp + 1.0}] [etv_gate_X [expr {$x5 - 0.335}]] [expr {$yp + 1.4}]
    etv_gate_tie [etv_gate_X $x4] $in [expr {$yp + 0.265}] [expr {$yp + 0.74}]
    core_rect locali [etv_gate_X [expr {$x4 - 0.875}]] [expr {$yp + 0.18}] [etv_gate_X [expr {$x5 + 0.875}]] [expr {$yp + 0.35}]
    # T to the top plate: metal2 to x = -17.2, up to metal4 (1.34 um from the capacitor), metal4 onto the plate
    etv_gate_via [etv_gate_X -8.755] 12.9 1 2
    core_wire metal2 0.3 [etv_gate_X -8.755] 12.9 [etv_gate_X -17.2] 12.9
    etv_gate_via [etv_gate_X -17.2] 12.9 2 4
    core_rect metal4 [etv_gate_X -19.4] 12.65 [etv_gate_X -16.95] 13.15

    # ---- channel 2: pfet gates ----
    core_wire metal1 0.29 [etv_gate_X $x4] [expr {$yp + 1.945}] [etv_gate_X $x4] 16.16
    etv_gate_via [etv_gate_X $x4] 16.0 1 2
    core_wire metal2 0.3 [etv_gate_X $x4] 16.0 [etv_gate_X -12.975] 16.0
    etv_gate_via [etv_gate_X -12.975] 16.0 2 3
    core_wire metal1 0.29 [etv_gate_X $x5] [expr {$yp + 2.945}] [etv_gate_X $x5] 16.16
    etv_gate_via [etv_gate_X $x5] 16.0 1 2
    core_wire metal2 0.3 [etv_gate_X $x5] 16.0 [etv_gate_X -4.0] 16.0
    etv_gate_via [etv_gate_X -4.0] 16.0 2 3
    core_wire metal1 0.29 [etv_gate_X $x6] [expr {$yp + 1.945}] [etv_gate_X $x6] 16.76
    etv_gate_via [etv_gate_X $x6] 16.6 1 2
}

proc draw_etv_gate {} {
    global etv_gate_y etv_gate_mim
    units microns
    # rows and tracks (um)
    set etv_gate_y {yn 3.0 yp 11.7 y_gate 1.3 y_gn 1.9 y_x 17.8 y_sh 18.4 y_sb 19.0 y_s 19.6 yr 20.8 yc 50.0}
    dict with etv_gate_y {}
    set etv_gate_mim [core_def sky130_fd_pr__cap_mim_m3_1 w 11 l 11]

    etv_gate_switch 1 A
    etv_gate_switch -1 B

    # ---- centre: SGN inverters and the GATE inverter (n below, p above, drains joined straight up) ----
    # MSBn [VSS | SB] at -2.11, MGBn [VSS | GN] at 0, MSn [VSS | S] at 2.11; pfets likewise on VDD
    etv_gate_n MSBn -2.11 $yn 1
    etv_gate_n MGBn 0 $yn 1
    etv_gate_n MSn 2.11 $yn 1
    etv_gate_p MSBp -2.11 $yp 2
    etv_gate_p MGBp 0 $yp 2
    etv_gate_p MSp 2.11 $yp 2
    set sn [expr {$yn + 1.05}]
    foreach c {-2.11 0 2.11} {
        etv_gate_tie $c -1 [expr {$sn + 1.475}] [expr {$sn + 1}]
        etv_gate_tie $c -1 [expr {$yp + 0.265}] [expr {$yp + 0.74}]
        etv_gate_strip $c 1 [expr {$sn + 1}] [expr {$yp + 0.74}]
    }
    # guard rings joined on li: nfet row (VSS), VDD well
    core_rect locali -17.02 [expr {$yn + 0.18}] 17.02 [expr {$yn + 0.35}]
    core_rect locali -5.10 [expr {$yp + 0.18}] 5.10 [expr {$yp + 0.35}]
    # VSS rail (metal2) on the nfet rings' bottom bar
    core_wire metal2 0.3 -17.2 [expr {$yn + 0.265}] 17.2 [expr {$yn + 0.265}]
    foreach x {-16.74 -1.51 1.51 16.74} { etv_gate_via $x [expr {$yn + 0.265}] 0 2 }
    # gate pins: GATE (x = 0) and SGN (x = -2.11) on metal1 from the bottom edge
    core_wire metal1 0.29 0 0 0 [expr {$yn + 0.89}]
    core_wire metal1 0.29 -2.11 0 -2.11 [expr {$yn + 0.89}]
    core_wire metal1 0.29 2.11 [expr {0.7 - 0.16}] 2.11 [expr {$yn + 0.89}]
    etv_gate_via 0 $y_gate 1 2
    core_wire metal2 0.3 -4.22 $y_gate 4.22 $y_gate
    etv_gate_via -1.0 $y_gate 2 3
    core_wire metal3 0.3 -1.0 $y_gate -1.0 16.6
    etv_gate_via -1.0 16.6 2 3
    # GN: from the inverter's drains (x = 0.22) down to the GN track
    core_wire metal2 0.3 -11.92 $y_gn 11.92 $y_gn
    etv_gate_via 0.22 9.9 1 3
    core_wire metal3 0.3 0.22 $y_gn 0.22 9.9
    etv_gate_via 0.22 $y_gn 2 3
    # SGN: metal3 at -2.11 from the nfet gate (y 0.7) to the pfet gate (y 17.2)
    etv_gate_via -2.11 0.7 1 3
    core_wire metal3 0.3 -2.11 0.7 -2.11 17.2
    core_wire metal1 0.29 -2.11 [expr {$yp + 2.945}] -2.11 17.36
    etv_gate_via -2.11 17.2 1 3
    # SB: drains at -1.89 to metal3 at 2.11 (MSn and MSp gates), then to the riser at x = 13.9
    etv_gate_via -1.89 9.3 1 2
    core_wire metal2 0.3 -1.89 9.3 2.11 9.3
    etv_gate_via 2.11 9.3 2 3
    etv_gate_via 2.11 0.7 1 3
    core_wire metal3 0.3 2.11 0.7 2.11 $y_sb
    core_wire metal1 0.29 2.11 [expr {$yp + 2.945}] 2.11 17.36
    etv_gate_via 2.11 17.2 1 3
    etv_gate_via 2.11 $y_sb 2 3
    core_wire metal2 0.3 2.11 $y_sb 13.9 $y_sb
    etv_gate_via 13.9 $y_sb 2 3
    # S: drains at 2.33 to metal3 at 3.0, then to the riser at x = 13.1
    etv_gate_via 2.33 9.9 1 2
    core_wire metal2 0.3 2.33 9.9 3.0 9.9
    etv_gate_via 3.0 9.9 2 3
    core_wire metal3 0.3 3.0 9.9 3.0 $y_s
    etv_gate_via 3.0 $y_s 2 3
    core_wire metal2 0.3 3.0 $y_s 13.1 $y_s
    etv_gate_via 13.1 $y_s 2 3
    # VSS shields, so that S and SB couple alike (their edges cancel) to XB, YA and the resistors: metal2 between
    # X and SB (drawn on both sides for equal X loads), metal3 between the YA riser and the S, SB risers
    foreach {x a b} {-9.775 -5.2 -15.9 9.775 5.2 15.9} {
        core_wire metal2 0.3 $a $y_sh $b $y_sh
        etv_gate_via $x $y_sh 2 3
    }
    core_wire metal3 0.3 12.2 $y_sh 12.2 [expr {$yc - 1.3}]
    etv_gate_via 12.2 $y_sh 2 3
    # GATE to the pfet gates (MPPA, MGBp, MPPB)
    core_wire metal1 0.29 0 [expr {$yp + 2.945}] 0 16.76
    etv_gate_via 0 16.6 1 2
    core_wire metal2 0.3 -4.22 16.6 4.22 16.6
    # VDD track
    core_wire metal2 0.3 -10.03 10.5 10.03 10.5

    # ---- resistor row: D A B B A A B B A D, segment i at x = -8.505 + 1.89 i ----
    set res [core_def sky130_fd_pr__res_high_po_1p41 w 1.41 l 21.42 nx 10 viagl 100 viagr 100]
    set cy [expr {$yr + 13.62}]
    core_place $res RAB 0 $cy
    # heights on the end contacts: bottom X 20.85 (yr + 1.25), B 3-6 and bridges yb3, YA/YB yb2; top yt1, yt2
    set yb2 [expr {$cy - 11.02}]; set yb3 [expr {$cy - 11.72}]
    set yt1 [expr {$cy + 11.3}]; set yt2 [expr {$cy + 12.3}]
    proc etv_gate_RX {i} {expr {-8.505 + 1.89 * $i}}
    # top: A 1-4 and A 5-8 on metal2; B 2-3 and B 6-7 metal1 bridges
    foreach {a b} {1 4 5 8} {
        etv_gate_via [etv_gate_RX $a] $yt2 1 2
        etv_gate_via [etv_gate_RX $b] $yt2 1 2
        core_wire metal2 0.3 [etv_gate_RX $a] $yt2 [etv_gate_RX $b] $yt2
    }
    foreach {a b} {2 3 6 7} { core_rect metal1 [etv_gate_RX $a] [expr {$yt1 - 0.3}] [etv_gate_RX $b] [expr {$yt1 + 0.3}] }
    # bottom: A 4-5 metal1 bridge, B 3-6 on metal2
    core_rect metal1 [etv_gate_RX 4] [expr {$yb3 - 0.3}] [etv_gate_RX 5] [expr {$yb3 + 0.3}]
    etv_gate_via [etv_gate_RX 3] $yb3 1 2
    etv_gate_via [etv_gate_RX 6] $yb3 1 2
    core_wire metal2 0.3 [etv_gate_RX 3] $yb3 [etv_gate_RX 6] $yb3
    # dummies: both ends on the guard ring's metal1 (VSS)
    foreach y "$yb3 $yt1" {
        core_rect metal1 -9.75 [expr {$y - 0.3}] [etv_gate_RX 0] [expr {$y + 0.3}]
        core_rect metal1 [etv_gate_RX 9] [expr {$y - 0.3}] 9.75 [expr {$y + 0.3}]
    }
    # YB (segment 2, bottom) to the riser at x = -11.3; YA (segment 8) to x = 11.3
    foreach {i xr y2} [list 2 -11.3 [expr {$yc + 1.9}] 8 11.3 [expr {$yc + 2.5}]] {
        etv_gate_via [etv_gate_RX $i] $yb2 1 2
        core_wire metal2 0.3 [etv_gate_RX $i] $yb2 $xr $yb2
        etv_gate_via $xr $yb2 2 3
        core_wire metal3 0.3 $xr $yb2 $xr $y2
        etv_gate_via $xr $y2 2 3
    }
    # VSS: the ring's sides down to the rail on metal3
    foreach x {-9.775 9.775} {
        etv_gate_via $x $cy 1 3
        core_wire metal3 0.3 $x [expr {$yn + 0.265}] $x $cy
        etv_gate_via $x [expr {$yn + 0.265}] 2 3
    }

    # ---- commutator: MC1 (YA S SUMP) MC4 (YB SB SUMP) | MC3 (YB S SUMN) MC2 (YA SB SUMN) ----
    set cm [core_def sky130_fd_pr__nfet_01v8 w 16 l 0.15 topc 0]
    set xc {MC1 -3.165 MC4 -1.055 MC3 1.055 MC2 3.165}
    foreach {n x} $xc { core_place $cm $n $x [expr {$yc + 8.895}] }
    core_rect locali -4.04 [expr {$yc + 0.18}] 4.04 [expr {$yc + 0.35}]
    foreach x {-3.89 3.89} { core_rect locali [expr {$x - 0.15}] [expr {$cy + 13.27}] [expr {$x + 0.15}] [expr {$yc + 0.35}] }
    # VSS shield (metal2 on the li straps) between the resistors' top links and the S, SB straps
    set ysh [expr {$yc - 1.75}]
    core_wire metal2 0.3 -7.0 $ysh 7.0 $ysh
    foreach x {-3.89 3.89} { etv_gate_via $x $ysh 0 2 }
    # gates: S strap (MC1, MC3) and SB strap (MC4, MC2) below the row, from the risers at 13.1 and 13.9
    set yss [expr {$yc - 1.1}]; set ysb [expr {$yc - 0.5}]
    foreach {x y} [list -3.165 $yss 1.055 $yss -1.055 $ysb 3.165 $ysb] {
        core_wire metal1 0.29 $x [expr {$y - 0.16}] $x [expr {$yc + 0.89}]
        etv_gate_via $x $y 1 2
    }
    core_wire metal3 0.3 13.1 $y_s 13.1 $yss
    etv_gate_via 13.1 $yss 2 3
    core_wire metal2 0.3 -3.165 $yss 13.1 $yss
    core_wire metal3 0.3 13.9 $y_sb 13.9 $ysb
    etv_gate_via 13.9 $ysb 2 3
    core_wire metal2 0.3 -1.055 $ysb 13.9 $ysb
    # Y: left strips; YB (MC4, MC3) at yc + 1.9, YA (MC1, MC2) at yc + 2.5
    set yyb [expr {$yc + 1.9}]; set yya [expr {$yc + 2.5}]
    foreach {x y} [list -1.275 $yyb 0.835 $yyb -3.385 $yya 2.945 $yya] { etv_gate_via $x $y 1 2 }
    core_wire metal2 0.3 -11.3 $yyb 0.835 $yyb
    core_wire metal2 0.3 -3.385 $yya 11.3 $yya
    # SUM: right strips up to the straps at the top edge
    set ys [expr {$yc + 18.3}]
    foreach x {-2.945 -0.835 1.275 3.385} {
        etv_gate_strip [expr {$x - 0.22}] 1 [expr {$yc + 17.05}] [expr {$ys + 0.16}]
        etv_gate_via $x $ys 1 2
    }
    core_wire metal2 0.3 -2.945 $ys -0.835 $ys
    core_wire metal2 0.3 1.275 $ys 3.385 $ys

    # ---- ports ----
    core_label SUMP metal2 -1.89 $ys
    core_label SUMN metal2 2.33 $ys
    core_label RECT metal3 -15.085 0.2
    core_label REP metal3 15.085 0.2
    core_label GATE metal1 0 0.2
    core_label SGN metal1 -2.11 0.2
    core_label VDD metal3 -5.96 0.2
    core_label VSS metal2 -17.0 [expr {$yn + 0.265}]
}
