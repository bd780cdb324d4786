# etv_cf: Cf array (2 x 8 MIM units in a 4 x 4 checkerboard, dummy ring) and reset switches.

# contacts between metal levels lo..hi at (x, y), each with its metal pads
proc etv_cf_via {x y lo hi} {
    # contact name, contact size, pad size of the lower and upper metal
    set cut {1 {via1 0.26 0.38 0.38} 2 {via2 0.28 0.40 0.50} 3 {via3 0.32 0.50 0.50} 4 {via4 1.18 1.40 1.60}}
    for {set m $lo} {$m < $hi} {incr m} {
        lassign [dict get $cut $m] c s plo phi
        core_rect metal$m [expr {$x - $plo/2}] [expr {$y - $plo/2}] [expr {$x + $plo/2}] [expr {$y + $plo/2}]
        core_rect metal[expr {$m + 1}] [expr {$x - $phi/2}] [expr {$y - $phi/2}] [expr {$x + $phi/2}] [expr {$y + $phi/2}]
        core_rect $c [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
    }
}
# A nf = 1 MOS at (xd, yd): source and drain leave sideways on metal1 to via1 pads at xd -/+ 1.8,
# then run as metal2 verticals to yl/yr, landing on metal ll/lr; the gate leaves upward and the
# guard ring's bottom bar downward, each by metal1, via1 and metal2 to its metal3 line.
proc etv_cf_mos {def name xd yd w yl ll yr lr ygate yguard} {
    core_place $def $name $xd $yd
    set ym [expr {$yd - 0.2}]
    foreach {s ye le} [list -1 $yl $ll 1 $yr $lr] {
        set xp [expr {$xd + 1.8 * $s}]
        core_wire metal1 0.4 [expr {$xd + 0.22 * $s}] $ym $xp $ym
        etv_cf_via $xp $ym 1 2
        core_wire metal2 0.4 $xp $ym $xp $ye
        etv_cf_via $xp $ye 2 $le
    }
    # gate: the generator's top pad sits w/2 + 0.12 above the centre
    set yp [expr {$yd + $w / 2.0 + 0.12}]
    set yv [expr {$yd + $w / 2.0 + 1.1}]
    core_wire metal1 0.29 $xd $yp $xd $yv
    etv_cf_via $xd $yv 1 2
    core_wire metal2 0.4 $xd $yv $xd $ygate
    etv_cf_via $xd $ygate 2 3
    # guard ring's metal1 bar, w/2 + 0.63 below the centre
    set yb [expr {$yd - $w / 2.0 - 0.63}]
    set yv [expr {$yd - $w / 2.0 - 1.35}]
    core_wire metal1 0.4 $xd $yb $xd $yv
    etv_cf_via $xd $yv 1 2
    core_wire metal2 0.4 $xd $yv $xd $yguard
    etv_cf_via $xd $yguard 2 3
}

# Mirror about x = 0 swaps the SUMP/OUTN units with the SUMN/OUTP units; um throughout, grid 0.005.
proc draw_etv_cf {} {
    # ---- the MIM array -------------------------------------------------------------------------
    # unit: 15.6 x 15.6 um capm; its metal3 plate spans -/+8.73 x -/+8.0 about the origin
    set mim [core_def sky130_fd_pr__cap_mim_m3_1 w 15.6 l 15.6]
    # 17.46 plate + 5.3 channel: 1.2 gap (capm.11), two 1.0 buses 0.4 apart, 1.7 gap; the channel
    # also carries two metal5 straps (1.6 wide, 1.6 apart) and their metal4 tabs, 0.62 from the next strip
    set px 22.76
    set py 17.2  ;# 16.0 plate + 1.2 gap (capm to the next plate 1.4, capm.11 needs 1.34)
    for {set c -1} {$c <= 4} {incr c} { set xc($c) [expr {($c - 1.5) * $px}] }
    for {set r -1} {$r <= 4} {incr r} { set yr($r) [expr {$r * $py}] }
    for {set c -1} {$c <= 4} {incr c} {
        for {set r -1} {$r <= 4} {incr r} {
            # the right half is mirrored: capm toward the outside, bottom-plate strips toward x = 0
            set orient [expr {$c >= 2 ? "h" : ""}]
            if {$c < 0 || $c > 3 || $r < 0 || $r > 3} {
                set kind d
            } elseif {($c + $r) % 2 == 0} {
                set kind a
            } else {
                set kind b
            }
            set k($c,$r) $kind
            core_place $mim x${kind}_${c}_$r $xc($c) $yr($r) $orient
        }
    }

    # dummies: top plate shorted to the bottom plate's metal4 strip; joined to VSS by metal3
    # (edge columns) and by metal4 across the channels (top and bottom rows)
    for {set c -1} {$c <= 4} {incr c} {
        for {set r -1} {$r <= 4} {incr r} {
            if {$k($c,$r) ne "d"} continue
            set s [expr {$c >= 2 ? -1 : 1}]
            core_rect metal4 [expr {$xc($c) + 6.5 * $s}] [expr {$yr($r) - 7.6}] \
                [expr {$xc($c) + 8.71 * $s}] [expr {$yr($r) + 7.6}]
            if {($c == -1 || $c == 4) && $r < 4} {
                core_rect metal3 [expr {$xc($c) - 6}] [expr {$yr($r) + 7.9}] \
                    [expr {$xc($c) + 6}] [expr {$yr($r) + $py - 7.9}]
            }
            if {($r == -1 || $r == 4) && $c < 4} {
                core_rect metal4 [expr {$xc($c) + 6}] [expr {$yr($r) - 3}] \
                    [expr {$xc([expr {$c + 1}]) - 6}] [expr {$yr($r) + 3}]
            }
        }
    }

    # ---- bottom plates: metal3 buses in the channels ---------------------------------------------
    # Channel (c, c+1) holds an OUTN bus beside column c and an OUTP bus beside column c+1; a unit
    # of SUMP/OUTN (a) joins the bus on its right, a unit of SUMN/OUTP (b) the bus on its left.
    set ytop3 [expr {$yr(3) + 8.0}]
    set y3 -27.0 ;# inner output track (metal2): OUTN on the left half, OUTP on the right
    set y4 -29.0 ;# outer output track: OUTP on the left half, OUTN on the right
    set ybot -31.0
    for {set c -1} {$c <= 3} {incr c} {
        set xn [expr {$xc($c) + 10.43}]
        set xp [expr {$xc([expr {$c + 1}]) - 10.43}]
        if {$c >= 0} { set bus(n,$c) $xn }
        if {$c <= 2} { set bus(p,$c) $xp }
    }
    foreach key [array names bus] {
        lassign [split $key ,] net c
        set x $bus($key)
        set left [expr {$x < 0}]
        # inner track for OUTN on the left and OUTP on the right, outer track for the others
        if {($net eq "n") == $left} { set yend $y3 } else { set yend $y4 }
        core_wire metal3 1.0 $x $ytop3 $x $yend
        etv_cf_via $x $yend 2 3
    }
    for {set c 0} {$c <= 3} {incr c} {
        for {set r 0} {$r <= 3} {incr r} {
            if {$k($c,$r) eq "a"} {
                core_rect metal3 [expr {$xc($c) + 8.7}] [expr {$yr($r) - 6}] \
                    [expr {$xc($c) + 10.0}] [expr {$yr($r) + 6}]
            } else {
                core_rect metal3 [expr {$xc($c) - 10.0}] [expr {$yr($r) - 6}] \
                    [expr {$xc($c) - 8.7}] [expr {$yr($r) + 6}]
            }
        }
    }
    # output tracks; the crossover at x = 0: OUTP steps down on metal2, OUTN's bus runs on to the
    # outer track and crosses on metal3
    set xo $bus(n,3)
    core_wire metal2 0.8 [expr {$bus(n,0) - 0.5}] $y3 -0.3 $y3
    core_wire metal2 0.8 0.3 $y3 [expr {-$bus(n,0) + 0.5}] $y3
    core_wire metal2 0.8 [expr {-$xo - 0.5}] $y4 1.1 $y4
    core_wire metal2 0.8 2.0 $y4 [expr {$xo + 0.5}] $y4
    core_rect metal2 0.3 [expr {$y4 - 0.4}] 1.1 [expr {$y3 + 0.4}]
    core_wire metal3 1.0 $bus(n,1) $y3 $bus(n,1) $y4
    core_wire metal3 0.8 [expr {$bus(n,1) - 0.5}] $y4 3.0 $y4
    etv_cf_via 2.6 $y4 2 3
    # output ports: the outer buses run down to the bottom edge
    core_wire metal3 1.0 [expr {-$xo}] $y4 [expr {-$xo}] $ybot
    core_wire metal3 1.0 $xo $y4 $xo $ybot
    core_label OUTP metal3 [expr {-$xo}] [expr {$ybot + 0.5}]
    core_label OUTN metal3 $xo [expr {$ybot + 0.5}]

    # ---- top plates: metal5 straps in the channels, metal4 tracks above the array -------------
    # A unit's top plate reaches its strap by a metal4 tab on the side away from its strip (left on
    # the left half, right on the right half): the near strap carries SUMP on the left half, the far
    # one SUMN, mirrored on the right. So no strap crosses a plate of the other side. Left half: SUMP
    # on the outer track, SUMN on the inner; right half swapped, with a crossover at x = 0 (SUMP
    # steps on metal4, SUMN jumps on metal5).
    set y1 79.1
    set y2 82.3
    set ytopedge 115.0
    for {set c 0} {$c <= 3} {incr c} {
        set s [expr {$c >= 2 ? 1 : -1}]
        set left [expr {$c <= 1}]
        foreach {net d} {a 9.53 b 12.73} {
            # near (9.53) is SUMP (a) on the left half and SUMN (b) on the right
            set unet [expr {$left ? $net : ($net eq "a" ? "b" : "a")}]
            set x [expr {$xc($c) + $s * $d}]
            if {($unet eq "a") == $left} { set yend $y2 } else { set yend $y1 }
            set yhi [expr {$yend + 0.8}]
            if {($c == 0 || $c == 3) && $d < 10} { set yhi $ytopedge; set xport($unet) $x }
            set xstrap($unet,$c) $x
            core_wire metal5 1.6 $x [expr {$yr(0) - 1.0}] $x $yhi
            # via4 can't sit on the MIM contact: the via lands in the channel at the tab's end
            for {set r 0} {$r <= 3} {incr r} {
                if {$k($c,$r) ne $unet} continue
                core_wire metal4 1.6 [expr {$xc($c) + $s * 8.2}] $yr($r) [expr {$x + $s * 0.7}] $yr($r)
                etv_cf_via $x $yr($r) 4 5
            }
            etv_cf_via $x $yend 4 5
        }
    }
    set xa [expr {$xstrap(a,0) - 0.9}] ;# outer end of SUMP's left track
    set xb [expr {$xstrap(b,0) - 0.9}] ;# outer end of SUMN's left track
    core_wire metal4 1.6 $xa $y2 0.8 $y2
    core_rect metal4 -0.8 [expr {$y1 - 0.8}] 0.8 [expr {$y2 + 0.8}]
    core_wire metal4 1.6 -0.8 $y1 [expr {-$xb}] $y1
    core_wire metal4 1.6 $xb $y1 -2.0 $y1
    core_wire metal4 1.6 2.0 $y2 [expr {-$xa}] $y2
    etv_cf_via -2.8 $y1 4 5
    etv_cf_via 2.8 $y2 4 5
    core_rect metal5 -3.6 [expr {$y1 - 0.8}] -2.0 [expr {$y2 + 0.8}]
    core_wire metal5 1.6 -3.6 $y2 3.6 $y2
    core_label SUMP metal5 $xport(a) [expr {$ytopedge - 0.8}]
    core_label SUMN metal5 $xport(b) [expr {$ytopedge - 0.8}]

    # ---- reset switches, one row above the tracks ------------------------------------------------
    set ybp 85.2   ;# OUTP bridge (metal3)
    set ybn 86.8   ;# OUTN bridge
    set yss 88.4   ;# VSS line
    set ydd 90.0   ;# VDD line
    set yd 100.5   ;# device centres
    set yrb 110.0  ;# rstb line
    set yrs 111.6  ;# RST line
    set yrep 113.2 ;# REP line
    set nsw [core_def sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 viagb 100 botc 0]
    set psh [core_def sky130_fd_pr__pfet_01v8 w 15 l 0.15 nf 1 viagb 100 botc 0]
    set ninv [core_def sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 viagb 100 botc 0]
    set pinv [core_def sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 viagb 100 botc 0]
    # summing-node switches to REP: outer side to the outer track (metal4), inner side to REP
    etv_cf_mos $nsw mrp -30 $yd 2 $y2 4 $yrep 3 $yrs $yss
    etv_cf_mos $nsw mrn 30 $yd 2 $yrep 3 $y2 4 $yrs $yss
    # OUTP-OUTN short: pfet and nfet each as two mirrored halves (OUTP left, OUTN right in both)
    etv_cf_mos $psh msp1 -5 $yd 15 $ybp 3 $ybn 3 $yrb $ydd
    etv_cf_mos $psh msp2 5 $yd 15 $ybp 3 $ybn 3 $yrb $ydd
    etv_cf_mos $nsw msn1 -10 $yd 2 $ybp 3 $ybn 3 $yrs $yss
    etv_cf_mos $nsw msn2 10 $yd 2 $ybp 3 $ybn 3 $yrs $yss
    # RST inverter: nfet VSS | rstb, pfet rstb | VDD
    etv_cf_mos $ninv mi1n -16 $yd 1 $yss 3 $yrb 3 $yrs $yss
    etv_cf_mos $pinv mi1p 16 $yd 2 $yrb 3 $ydd 3 $yrs $ydd
    # metal3 lines of the row, the output risers and the dummy ring's ties to VSS
    set xr $bus(n,2)
    core_wire metal3 1.0 [expr {-$xr}] $ytop3 [expr {-$xr}] [expr {$ybp + 0.4}]
    core_wire metal3 1.0 $xr $ytop3 $xr [expr {$ybn + 0.4}]
    core_wire metal3 0.8 [expr {-$xr - 0.5}] $ybp 8.4 $ybp
    core_wire metal3 0.8 -8.4 $ybn [expr {$xr + 0.5}] $ybn
    set xe $xc(4)
    core_wire metal3 0.8 [expr {-$xe - 0.5}] $yss [expr {$xe + 0.5}] $yss
    foreach x [list [expr {-$xe}] $xe] {
        core_wire metal3 1.0 $x [expr {$yr(4) + 6}] $x [expr {$yss + 0.4}]
    }
    core_wire metal3 0.8 [expr {-$xe - 0.5}] $ydd [expr {$xe + 0.5}] $ydd
    core_wire metal3 0.8 -14.4 $yrb 14.4 $yrb
    core_wire metal3 0.8 -30.2 $yrs 30.2 $yrs
    core_wire metal3 0.8 -28.4 $yrep 28.4 $yrep
    core_label VSS metal3 [expr {-$xe}] $yss
    core_label VDD metal3 $xe $ydd
    core_label RST metal3 -20 $yrs
    core_label REP metal3 -20 $yrep
}
