# WIRING HELPERS
# Signal vias are one 0.2 um contact area (one cut)
proc iso_via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc iso_hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc iso_vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc iso_pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Guard ring Metal1 is only 0.16 um wide, so a patch carries the via up to Metal2
proc iso_ring_tap {x y {top m2}} {
    iso_pad m1 $x $y 0.15 0.2
    iso_via via1 $x $y
    iso_pad m2 $x $y 0.15 0.25
    if {$top eq "m3"} {
        iso_via via2 $x $y
    }
}

# Metal3 down to a MIM plate on Metal5. Its 0.5 um landing pads are the only Metal4 in the cell.
proc iso_m3_to_m5 {x y} {
    iso_via via3 $x $y
    iso_pad m4 $x $y 0.25 0.25
    iso_via via4 $x $y
}

# Metal3 up to TopMetal1 through a Metal5 island. Magic needs a 0.62 um contact area for one TopVia1.
proc iso_m3_to_tm1 {x y} {
    iso_pad m3 $x $y 0.25 0.25
    iso_m3_to_m5 $x $y
    iso_pad via5 $x $y 0.31 0.31
}

# Strip and finger centres of a generated MOSFET with nf fingers of length l around xc
proc iso_strip {xc nf l k} {
    expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc iso_finger {xc nf l j} {
    expr {$xc + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# Metal3 bus at y from x1 to x2 with a via2 on each listed x
proc iso_bus {x1 x2 y vias} {
    iso_hwire m3 $x1 $x2 $y
    foreach x $vias {
        iso_via via2 $x $y
    }
}

# Metal2 trunk at x from y1 to y2 with a via2 on each listed y
proc iso_trunk {x y1 y2 vias} {
    iso_vwire m2 $x $y1 $y2
    foreach y $vias {
        iso_via via2 $x $y
    }
}

# Via stack from a Metal2 pad up to Metal4
proc iso_m2_to_m4 {x y} {
    iso_via via2 $x $y
    iso_pad m3 $x $y 0.25 0.25
    iso_via via3 $x $y
    iso_pad m4 $x $y 0.25 0.25
}

# Supply vias are 2 x 2 arrays, or 1 x 2 on a 0.3 um trunk.
# Uses place, rect, pin and via_array of the calling script, and leaves blatap_iso as the edit cell
proc blatap_iso_draw {} {
    load blatap_iso
    box values 0 0 0 0

    # FLOORPLAN
    # NMOS mirror at the bottom, input pair and XM6 above it, PMOS sources on top, the rppd
    # resistors on the right. The MIM capacitors lie over the devices (CW) and the resistors (CC).
    # Everything right of the input pair moves by the two dummy fingers' pitch
    set shift 10.76
    set width [expr {107.1 + $shift}]
    set height 64.0
    set mirror_x 32.0
    set mirror_y {4.0 8.04}
    set mirror_w 1.25
    set mirror_l 12.5
    set pair_x [expr {31.0 + $shift / 2.0}]
    set pair_y 20.4
    set xm6_x [expr {66.83 + $shift}]
    set xm6_y 20.4
    set bank_y {32.82 38.04 43.26 48.48}
    set bank_x 38.19
    set xm7_nf 13
    set xmt_x 25.05
    set xmb_x 51.70
    set rw_x [expr {78.46 + $shift}]
    set rw_pitch 1.62
    set rz_x [expr {96.21 + $shift}]
    set rz_pitch 2.12
    set res_y 32.0
    set rw_length 57.7
    set rz_length 33.0

    # trunks on Metal2
    set ib_x 2.0
    set tail_x 3.0
    set xl_x 4.0
    set mirl_x 5.0
    set vdd_x 7.5
    set mirr_x [expr {55.5 + $shift}]
    set xr_x [expr {56.5 + $shift}]
    set out_x [expr {75.5 + $shift}]
    set vssr_x [expr {76.3 + $shift}]

    # DEVICES
    # Mirror as two rows, XM3 and XM4 crossed (AB over BA). Each row is D0 S1 D2 with gates on MIR.
    place sg13_hv_nmos XM34A $mirror_x [lindex $mirror_y 0] w $mirror_w l $mirror_l nf 2 guard 1
    place sg13_hv_nmos XM34B $mirror_x [lindex $mirror_y 1] w $mirror_w l $mirror_l nf 2 guard 1

    # Input pair ABBA in its own well, between two dummy fingers. Drain strips 1, 5, 9 are XM1 (MIR), strips
    # 3, 7 are XM2 (X), so fingers 1, 4, 5, 8 belong to XM1 and fingers 2, 3, 6, 7 to XM2. The edge fingers see
    # well proximity and stress that the kit's hv models do not carry, so fingers 0 and 9 are dummies, off with
    # gate and outer strip on the filtered well.
    place sg13_hv_pmos XM12 $pair_x $pair_y w 12.5 l 5 nf 10 guard 1

    place sg13_hv_nmos XM6 $xm6_x $xm6_y w 8 l 2 nf 6 guard 1

    # PMOS sources, all 2.5/4 fingers, XMT and XMB in the middle of the XM7 rows
    place sg13_hv_pmos XM7A $bank_x [lindex $bank_y 0] w 2.5 l 4 nf $xm7_nf guard 1
    place sg13_hv_pmos XMT $xmt_x [lindex $bank_y 1] w 2.5 l 4 nf 7 guard 1
    place sg13_hv_pmos XMB $xmb_x [lindex $bank_y 1] w 2.5 l 4 nf 4 guard 1
    place sg13_hv_pmos XM7B $bank_x [lindex $bank_y 2] w 2.5 l 4 nf $xm7_nf guard 1
    place sg13_hv_pmos XM7C $bank_x [lindex $bank_y 3] w 2.5 l 4 nf $xm7_nf guard 1

    # Well filter resistor in ten straight pieces and the nulling resistor in five. Neighbouring
    # pieces share their guard ring.
    for {set k 0} {$k < 10} {incr k} {
        place rppd XRW$k [expr {$rw_x + $k * $rw_pitch}] $res_y w 0.5 l $rw_length bar 0 guard 1
    }
    for {set k 0} {$k < 5} {incr k} {
        place rppd XRZ$k [expr {$rz_x + $k * $rz_pitch}] $res_y w 1 l $rz_length bar 0 guard 1
    }

    # Well filter capacitor as four units under one TopMetal1 plate, nulling capacitor over the resistors
    set cw_x 36.5
    set cw_y 32.0
    set unit 13.5
    set index 0
    foreach dx [list -$unit $unit] {
        foreach dy [list -$unit $unit] {
            place cap_cmim XCW$index [expr {$cw_x + $dx}] [expr {$cw_y + $dy}] w 25.5 l 25.5
            incr index
        }
    }
    set cc_x [expr {91.7 + $shift}]
    place cap_cmim XCC $cc_x $res_y w 27 l 27

    # RAILS
    rect m3 0 0 $width 1.0
    rect m3 0 [expr {$height - 1.0}] $width $height

    # MIRROR
    set row1 [lindex $mirror_y 0]
    set row2 [lindex $mirror_y 1]
    set left [iso_strip $mirror_x 2 $mirror_l 0]
    set right [iso_strip $mirror_x 2 $mirror_l 2]
    set gate_left [iso_finger $mirror_x 2 $mirror_l 0]
    set gate_right [iso_finger $mirror_x 2 $mirror_l 1]
    # half the finger width: the gate contacts lie 0.22 um beyond it, the guard ring 0.44 um
    set mirror_half [expr {$mirror_w / 2.0}]

    # row 1: MIR on the left strip, X on the right
    iso_bus [expr {$mirl_x - 0.15}] [expr {$gate_left + 0.15}] $row1 [list $mirl_x $left]
    iso_vwire m3 $gate_left $row1 [expr {$row1 + $mirror_half + 0.37}]
    iso_via via2 $gate_left [expr {$row1 + $mirror_half + 0.22}]
    iso_bus [expr {$right - 0.15}] [expr {$xr_x + 0.15}] $row1 [list $right $xr_x]

    # row 2: X on the left strip, MIR on the right
    iso_bus [expr {$xl_x - 0.15}] [expr {$left + 0.15}] $row2 [list $xl_x $left]
    iso_bus [expr {$gate_right - 0.15}] [expr {$mirr_x + 0.15}] $row2 [list $right $mirr_x]
    iso_vwire m3 $gate_right $row2 [expr {$row2 + $mirror_half + 0.37}]
    iso_via via2 $gate_right [expr {$row2 + $mirror_half + 0.22}]

    # Both gates of a row meet on Metal2 above the source strip. The bridge keeps 0.23 um
    # from the strip end, which the Metal2 spacing needs.
    foreach y $mirror_y {
        rect m2 [expr {$mirror_x - 0.5}] [expr {$y + $mirror_half + 0.2}] [expr {$mirror_x + 0.5}] [expr {$y + $mirror_half + 0.5}]
    }

    # sources and rings on VSS
    iso_vwire m3 $mirror_x 0 [expr {$row2 + 0.15}]
    iso_via via2 $mirror_x $row1
    iso_via via2 $mirror_x $row2
    set ring_x [expr {$mirror_x - $mirror_l - 0.89}]
    iso_ring_tap $ring_x [expr {$row1 - $mirror_half - 0.4}] m3
    iso_vwire m3 $ring_x 0 [expr {$row1 - $mirror_half - 0.25}]
    rect m1 [expr {$ring_x - 0.15}] [expr {$row1 + $mirror_half + 0.5}] [expr {$ring_x + 0.15}] [expr {$row2 - $mirror_half - 0.44}]

    # INPUT PAIR
    set strips {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend strips [iso_strip $pair_x 10 5 $k]
    }
    set fingers {}
    for {set j 0} {$j < 10} {incr j} {
        lappend fingers [iso_finger $pair_x 10 5 $j]
    }
    set mir_y [expr {$pair_y + 3.6}]
    set tail_y [expr {$pair_y - 3.6}]
    set fb_y [expr {$pair_y + 6.47}]
    set in_y [expr {$pair_y - 6.47}]
    iso_bus [expr {$mirl_x - 0.15}] [expr {$mirr_x + 0.15}] $mir_y \
        [list $mirl_x [lindex $strips 1] [lindex $strips 5] [lindex $strips 9] $mirr_x]
    iso_bus [expr {$xl_x - 0.15}] [expr {$xr_x + 0.15}] $pair_y \
        [list $xl_x [lindex $strips 3] [lindex $strips 7] $xr_x]
    iso_bus [expr {$tail_x - 0.15}] [expr {[lindex $strips 8] + 0.15}] $tail_y \
        [list $tail_x [lindex $strips 2] [lindex $strips 4] [lindex $strips 6] [lindex $strips 8]]
    iso_bus 0 [expr {[lindex $fingers 8] + 0.5}] $fb_y \
        [list [lindex $fingers 1] [lindex $fingers 4] [lindex $fingers 5] [lindex $fingers 8]]
    iso_bus 0 [expr {[lindex $fingers 7] + 0.5}] $in_y \
        [list [lindex $fingers 2] [lindex $fingers 3] [lindex $fingers 6] [lindex $fingers 7]]

    # dummies: outer strips and top gate contacts joined to the well ring on Metal1
    set outer_left [lindex $strips 0]
    set outer_right [lindex $strips 10]
    rect m1 [expr {$outer_left - 0.55}] [expr {$pair_y - 6.0}] $outer_left [expr {$pair_y + 6.0}]
    rect m1 $outer_right [expr {$pair_y - 6.0}] [expr {$outer_right + 0.55}] [expr {$pair_y + 6.0}]
    foreach j {0 9} {
        set x [lindex $fingers $j]
        rect m1 [expr {$x - 2.3}] [expr {$pair_y + 6.5}] [expr {$x + 2.3}] [expr {$pair_y + 6.85}]
    }

    # well ring to NWELL, then over to the well filter
    set well_x [expr {$pair_x + 27.41}]
    set well_y [expr {$pair_y + 6.1}]
    set nwell_y 28.6
    iso_ring_tap $well_x $well_y m3
    iso_vwire m3 $well_x [expr {$well_y - 0.15}] [expr {$nwell_y + 0.15}]
    iso_bus [expr {$well_x - 0.15}] [expr {$rw_x + 0.15}] $nwell_y [list $rw_x]

    # XM6
    set xm6_d {}
    set xm6_s {}
    for {set k 0} {$k <= 6} {incr k} {
        if {$k % 2 == 0} {
            lappend xm6_d [iso_strip $xm6_x 6 2 $k]
        } else {
            lappend xm6_s [iso_strip $xm6_x 6 2 $k]
        }
    }
    set xm6_g {}
    for {set j 0} {$j < 6} {incr j} {
        lappend xm6_g [iso_finger $xm6_x 6 2 $j]
    }
    set xm6_ring [expr {$xm6_x + 7.65}]
    set xm6_out_y [expr {$xm6_y + 2.0}]
    set xm6_vss_y [expr {$xm6_y - 2.0}]
    set x_gate_y [expr {$xm6_y - 4.22}]
    iso_bus [expr {[lindex $xm6_d 0] - 0.15}] [expr {$out_x + 0.15}] $xm6_out_y [concat $xm6_d $out_x]
    iso_bus [expr {[lindex $xm6_s 0] - 0.15}] [expr {$vssr_x + 0.15}] $xm6_vss_y [concat $xm6_s $vssr_x]
    iso_ring_tap $xm6_ring $xm6_vss_y m3

    # X runs on to the nulling resistor
    set rz_last [expr {$rz_x + 4 * $rz_pitch}]
    iso_bus [expr {$xr_x - 0.15}] [expr {$rz_last + 0.15}] $x_gate_y [concat $xr_x $xm6_g $rz_last]

    # PMOS SOURCES
    # Rows: gate bus on the upper pads, drain bus above the centre, source bus below it
    foreach yc $bank_y row {0 1 2 3} {
        set s_y [expr {$yc - 0.6}]
        set d_y [expr {$yc + 0.6}]
        set g_y [expr {$yc + 1.47}]
        if {$row == 1} {
            # XMT drains to TAIL on the left, XMB drains to IB on the right
            set s_list {}
            set t_list {}
            set g_list {}
            for {set k 0} {$k <= 7} {incr k} {
                set x [iso_strip $xmt_x 7 4 $k]
                if {$k % 2} {lappend s_list $x} else {lappend t_list $x}
            }
            for {set j 0} {$j < 7} {incr j} {lappend g_list [iso_finger $xmt_x 7 4 $j]}
            set b_list {}
            for {set k 0} {$k <= 4} {incr k} {
                set x [iso_strip $xmb_x 4 4 $k]
                if {$k % 2} {lappend s_list $x} else {lappend b_list $x}
            }
            for {set j 0} {$j < 4} {incr j} {lappend g_list [iso_finger $xmb_x 4 4 $j]}
            set s_end [lindex $s_list end]
            iso_bus [expr {$vdd_x - 0.15}] [expr {$s_end + 0.15}] $s_y [concat $vdd_x $s_list]
            iso_bus [expr {$tail_x - 0.15}] [expr {[lindex $t_list end] + 0.15}] $d_y [concat $tail_x $t_list]
            set b_end [lindex $b_list end]
            iso_bus [expr {[lindex $b_list 0] - 0.15}] [expr {$b_end + 0.15}] $d_y $b_list
            # XMB is the diode: its drains join the gate bus
            iso_vwire m3 $b_end $d_y $g_y
            iso_bus [expr {$ib_x - 0.15}] [expr {$b_end + 0.15}] $g_y [concat $ib_x $g_list]
        } else {
            set s_list {}
            set d_list {}
            set g_list {}
            for {set k 0} {$k <= $xm7_nf} {incr k} {
                set x [iso_strip $bank_x $xm7_nf 4 $k]
                if {$k % 2} {lappend s_list $x} else {lappend d_list $x}
            }
            for {set j 0} {$j < $xm7_nf} {incr j} {lappend g_list [iso_finger $bank_x $xm7_nf 4 $j]}
            iso_bus [expr {$vdd_x - 0.15}] [expr {[lindex $s_list end] + 0.15}] $s_y [concat $vdd_x $s_list]
            iso_bus [expr {[lindex $d_list 0] - 0.15}] [expr {$out_x + 0.15}] $d_y [concat $d_list $out_x]
            if {$row == 0} {
                set g_start 0
            } else {
                set g_start [expr {$ib_x - 0.15}]
            }
            iso_bus $g_start [expr {[lindex $g_list end] + 0.5}] $g_y [concat $ib_x $g_list]
        }
    }

    # rings on VDD: stacked rows joined on Metal1, XMB joined to XMT
    set bank_ring [expr {[iso_strip $bank_x $xm7_nf 4 0] - 0.51}]
    foreach lower [lrange $bank_y 0 2] upper [lrange $bank_y 1 3] {
        rect m1 [expr {$bank_ring - 0.15}] [expr {$lower + 1.84}] [expr {$bank_ring + 0.15}] [expr {$upper - 1.84}]
    }
    set xmt_ring [expr {[iso_strip $xmt_x 7 4 7] + 0.51}]
    set xmb_ring [expr {[iso_strip $xmb_x 4 4 0] - 0.51}]
    set mid [lindex $bank_y 1]
    rect m1 $xmt_ring [expr {$mid - 0.15}] $xmb_ring [expr {$mid + 0.15}]
    set first [lindex $bank_y 0]
    iso_ring_tap $bank_ring $first
    rect m2 [expr {$vdd_x - 0.15}] [expr {$first - 0.15}] $bank_ring [expr {$first + 0.15}]

    # TRUNKS
    set yb [lindex $bank_y 0]
    iso_trunk $ib_x [expr {$yb + 1.32}] [expr {[lindex $bank_y 3] + 1.62}] \
        [lmap y $bank_y {expr {$y + 1.47}}]
    iso_trunk $tail_x [expr {$tail_y - 0.15}] [expr {$mid + 0.75}] [list $tail_y [expr {$mid + 0.6}]]
    iso_trunk $xl_x [expr {$row2 - 0.15}] [expr {$pair_y + 0.15}] [list $row2 $pair_y]
    iso_trunk $mirl_x [expr {$row1 - 0.15}] [expr {$mir_y + 0.15}] [list $row1 $mir_y]
    iso_trunk $vdd_x [expr {$yb - 0.75}] $height \
        [concat [lmap y $bank_y {expr {$y - 0.6}}] [expr {$height - 0.5}]]
    iso_trunk $mirr_x [expr {$row2 - 0.15}] [expr {$mir_y + 0.15}] [list $row2 $mir_y]
    iso_trunk $xr_x [expr {$row1 - 0.15}] [expr {$pair_y + 0.15}] [list $row1 $x_gate_y $pair_y]
    set out_y 40.0
    iso_trunk $out_x [expr {$xm6_out_y - 0.15}] [expr {[lindex $bank_y 3] + 0.75}] \
        [concat $out_y [lmap y [list [lindex $bank_y 0] [lindex $bank_y 2] [lindex $bank_y 3]] {expr {$y + 0.6}}]]
    iso_trunk $vssr_x 0 [expr {$xm6_vss_y + 0.15}] [list 0.5]

    # supply arrays: trunks onto the rails, and the VDD trunk onto each bank row's source bus
    via_array via2 m2 m3 $vdd_x [expr {$height - 0.5}] 2 2
    via_array via2 m2 m3 $vssr_x 0.5 2 2
    foreach y $bank_y {
        via_array via2 m2 m3 $vdd_x [expr {$y - 0.6}] 1 2
    }

    # WELL FILTER RESISTOR
    # Pieces in series, joined alternately at the bottom and the top, so both ends are at the top
    set head [expr {$rw_length / 2.0 + 0.24}]
    for {set k 0} {$k < 9} {incr k} {
        set xa [expr {$rw_x + $k * $rw_pitch}]
        set xb [expr {$xa + $rw_pitch}]
        set y [expr {$k % 2 ? $res_y + $head : $res_y - $head}]
        rect m2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
    }
    set top_y [expr {$res_y + $head}]
    iso_vwire m2 $rw_x [expr {$nwell_y - 0.15}] [expr {$top_y + 0.185}]
    set rw_last [expr {$rw_x + 9 * $rw_pitch}]
    iso_pad m2 $rw_last $top_y 0.2 0.25
    iso_via via2 $rw_last $top_y
    iso_vwire m3 $rw_last [expr {$top_y - 0.15}] $height

    # ring to VSS between the first two bottom heads
    set tap_x [expr {$rw_x + $rw_pitch / 2.0}]
    set tap_y [expr {$res_y - $rw_length / 2.0 - 0.99}]
    iso_ring_tap $tap_x $tap_y m3
    iso_vwire m3 $tap_x 0 [expr {$tap_y + 0.15}]

    # NULLING RESISTOR
    # ZC at the top of the first piece, X at the bottom of the last
    set head [expr {$rz_length / 2.0 + 0.24}]
    for {set k 0} {$k < 4} {incr k} {
        set xa [expr {$rz_x + $k * $rz_pitch}]
        set xb [expr {$xa + $rz_pitch}]
        set y [expr {$k % 2 ? $res_y + $head : $res_y - $head}]
        rect m2 [expr {$xa - 0.43}] [expr {$y - 0.185}] [expr {$xb + 0.43}] [expr {$y + 0.185}]
    }
    iso_vwire m2 $rz_last [expr {$res_y - $head - 0.15}] [expr {$x_gate_y + 0.15}]
    set tap_x [expr {$rz_x + $rz_pitch / 2.0}]
    set tap_y [expr {$res_y - $rz_length / 2.0 - 0.99}]
    iso_ring_tap $tap_x $tap_y m3
    iso_vwire m3 $tap_x 0 [expr {$tap_y + 0.15}]

    # CAPACITOR PLATES
    # CW: bottom plates (VSS) merged on Metal5, top plates (NWELL) merged on TopMetal1
    rect m5 [expr {$cw_x - 26.85}] [expr {$cw_y - 26.85}] [expr {$cw_x + 26.85}] [expr {$cw_y + 26.85}]
    rect metal6 [expr {$cw_x - 26.05}] [expr {$cw_y - 26.05}] [expr {$cw_x + 26.05}] [expr {$cw_y + 26.05}]
    iso_m3_to_m5 $mirror_x 6.3

    # TopMetal1 from CW to the NWELL end of the well filter
    set tv_y 58.25
    rect metal6 60.0 57.0 [expr {79.5 + $shift}] 59.5
    iso_via via2 $rw_x $tv_y
    iso_m3_to_tm1 $rw_x $tv_y

    # CC: bottom plate on OUT, top plate up to the ZC end of the nulling resistor
    iso_bus [expr {$out_x - 0.15}] $width $out_y {}
    iso_m3_to_m5 [expr {100.0 + $shift}] $out_y
    set zc_y 50.5
    set zc_top [expr {$res_y + $head}]
    iso_vwire m2 $rz_x [expr {min($zc_y - 0.15, $zc_top - 0.185)}] [expr {max($zc_y + 0.15, $zc_top + 0.185)}]
    iso_via via2 $rz_x $zc_y
    iso_m3_to_tm1 $rz_x $zc_y
    rect metal6 [expr {$rz_x - 1.0}] 44.8 [expr {$rz_x + 1.0}] 51.5

    # PAIR WELL TIE
    # A VSS P+ ring 0.9 um outside the pair's well, strapped on Metal1 to the mirror's ring below it.
    # The well reaches VDD only through the filter, so its own N+ ring is no tie to a supply.
    set well_left [expr {$pair_x - 28.18}]
    set well_right [expr {$pair_x + 28.18}]
    set well_bottom [expr {$pair_y - 7.61}]
    set well_top [expr {$pair_y + 7.61}]
    box [expr {$well_left - 0.9}] [expr {$well_bottom - 0.9}] [expr {$well_right + 0.9}] [expr {$well_top + 0.9}]
    sg13g2::guard_ring_draw hvpsc hvpsd
    foreach x {20.0 44.0} {
        rect m1 [expr {$x - 0.15}] [expr {$row2 + $mirror_half + 0.6}] [expr {$x + 0.15}] [expr {$well_bottom - 0.8}]
    }

    # ENABLE PARKING
    # While disabled, XMXOFF feeds about a microamp into X and XMXS joins X to the mirror diode, so the
    # second stage sits at its working point and holds OUT low. XMXS lies below XM6, XMXOFF above the bank.
    set xs_x [expr {$xm6_x - 6.59}]
    set xs_y 10.5
    place sg13_hv_nmos XMXS $xs_x $xs_y w 1 l 0.45 nf 1 guard 1
    iso_via via2 [expr {$xs_x - 0.415}] $xs_y
    iso_hwire m3 [expr {$mirr_x - 0.15}] [expr {$xs_x - 0.265}] $xs_y
    iso_via via2 $mirr_x $xs_y
    iso_via via2 [expr {$xs_x + 0.415}] $xs_y
    iso_vwire m3 [expr {$xs_x + 0.415}] [expr {$xs_y - 0.15}] [expr {$x_gate_y + 0.15}]
    iso_ring_tap [expr {$xs_x + 0.7}] [expr {$xs_y - 1.09}] m3
    iso_vwire m3 [expr {$xs_x + 0.7}] 0 [expr {$xs_y - 0.94}]

    # Both gate pads are lengthened to the Metal2 minimum area, and the via sits 0.01 um off the pad's
    # centre so that it keeps 0.05 um of Metal2 above and below.
    foreach sign {1 -1} {
        rect m2 [expr {$xs_x - 0.115}] [expr {$xs_y + $sign * 0.575}] [expr {$xs_x + 0.115}] [expr {$xs_y + $sign * 1.25}]
    }
    set onb_y [expr {$xs_y - 0.73}]
    iso_m2_to_m4 $xs_x $onb_y
    iso_hwire m4 0.35 [expr {$xs_x + 0.25}] $onb_y 0.5

    set top_x 36.2
    set por_y 52.5
    set on_y 55.45
    set x_m4 66.6
    set por_m4 68.0
    # The right side of each ring is left bare, so that the drain's Metal1 can grow to its minimum area.
    # The source's Metal1 joins the ring, which is on VDD as well.
    place sg13_hv_pmos XMPR $top_x $por_y w 0.3 l 50 nf 1 guard 1 grc 0 full_metal 0
    place sg13_hv_pmos XMXOFF [expr {$top_x - 5.0}] $on_y w 0.3 l 40 nf 1 guard 1 grc 0 full_metal 0
    foreach y [list $por_y $on_y] half {25.19 20.19} xc [list $top_x [expr {$top_x - 5.0}]] {
        rect m2 [expr {$vdd_x - 0.15}] [expr {$y - 0.145}] [expr {$xc - $half + 0.1}] [expr {$y + 0.145}]
        iso_ring_tap [expr {$xc - $half - 0.51}] $y
        rect m1 [expr {$xc - $half - 0.51}] [expr {$y - 0.105}] [expr {$xc - $half}] [expr {$y + 0.105}]
        rect m1 [expr {$xc + $half - 0.15}] [expr {$y - 0.105}] [expr {$xc + $half + 0.45}] [expr {$y + 0.105}]
    }

    # XMXOFF: ON on its gate, X out on Metal4 down to the pair's X bus
    set on_gate_y [expr {$on_y + 0.37}]
    iso_via via2 [expr {$top_x - 20.0}] $on_gate_y
    iso_hwire m3 0 [expr {$top_x - 19.85}] $on_gate_y
    rect m2 [expr {$top_x - 5.0 + 20.09}] [expr {$on_y - 0.145}] [expr {$x_m4 + 0.15}] [expr {$on_y + 0.145}]
    iso_pad m2 $x_m4 $on_y 0.15 0.25
    iso_m2_to_m4 $x_m4 $on_y
    iso_vwire m4 $x_m4 [expr {$pair_y - 0.25}] [expr {$on_y + 0.25}]
    iso_pad m3 $x_m4 $pair_y 0.25 0.25
    iso_via via3 $x_m4 $pair_y
    iso_pad m4 $x_m4 $pair_y 0.25 0.25

    # XMPR: gate on the well capacitor's VSS plate, drain to POR
    iso_via via2 $top_x [expr {$por_y + 0.37}]
    iso_m3_to_m5 $top_x [expr {$por_y + 0.37}]
    iso_pad m3 $top_x [expr {$por_y + 0.37}] 0.25 0.25
    rect m2 [expr {$top_x + 25.09}] [expr {$por_y - 0.145}] [expr {$por_m4 + 0.15}] [expr {$por_y + 0.145}]
    iso_pad m2 $por_m4 $por_y 0.15 0.25
    iso_m2_to_m4 $por_m4 $por_y

    # WELL BYPASS
    # XMBY joins VDD to NWELL while POR is low. POR rises through XMPR onto the gates of XMPC and XMPC2.
    set by_x [expr {$xm6_x - 0.59}]
    set by_y 31.3
    place sg13_hv_pmos XMBY $by_x $by_y w 2 l 0.4 nf 1 guard 1
    iso_via via2 [expr {$by_x - 0.39}] $by_y
    iso_vwire m3 [expr {$by_x - 0.39}] [expr {$nwell_y - 0.15}] [expr {$by_y + 0.15}]
    set by_s [expr {$by_x + 0.39}]
    iso_via via2 $by_s $by_y
    iso_pad m3 $by_s $by_y 0.25 0.25
    iso_via via3 $by_s $by_y
    iso_ring_tap [expr {$by_x + 0.9}] $by_y m3
    rect m3 $by_s [expr {$by_y - 0.15}] [expr {$by_x + 1.05}] [expr {$by_y + 0.15}]
    set vdd_m4 [expr {$by_x + 8.0}]
    set vss_m4 [expr {$by_x + 8.7}]
    iso_hwire m4 [expr {$by_s - 0.25}] [expr {$vdd_m4 + 0.15}] $by_y 0.5
    iso_vwire m4 $vdd_m4 [expr {$by_y - 0.25}] $height
    via_array via3 m3 m4 $vdd_m4 [expr {$height - 0.5}] 2 2
    set por_gate_y [expr {$by_y + 1.23}]
    foreach sign {1 -1} {
        rect m2 [expr {$by_x - 0.13}] [expr {$by_y + $sign * 1.075}] [expr {$by_x + 0.13}] [expr {$by_y + $sign * 1.75}]
    }
    iso_m2_to_m4 $by_x $por_gate_y
    iso_vwire m4 $por_m4 [expr {$por_gate_y - 0.25}] [expr {$por_y + 0.25}]
    iso_hwire m4 [expr {$por_m4 - 0.15}] [expr {$by_x + 0.25}] $por_gate_y 0.5

    # Two NMOS capacitors stacked above XMBY, each with its VSS bus clear of the bank's drain buses
    set pc_x $by_x
    set pc_top 56.2
    foreach name {XMPC XMPC2} pc_y [list $pc_top 40.5] bus_y [list $pc_top 41.5] {
        place sg13_hv_nmos $name $pc_x $pc_y w 10 l 6 nf 2 guard 1
        set pc_gate_y [expr {$pc_y - 5.22}]
        foreach dx {-3.19 3.19} {
            iso_via via2 [expr {$pc_x + $dx}] $pc_gate_y
        }
        iso_hwire m3 [expr {$por_m4 - 0.25}] [expr {$pc_x + 3.34}] $pc_gate_y
        iso_via via3 $por_m4 $pc_gate_y
        iso_pad m4 $por_m4 $pc_gate_y 0.25 0.25
        foreach dx {-6.38 0 6.38} {
            iso_via via2 [expr {$pc_x + $dx}] $bus_y
        }
        iso_ring_tap [expr {$pc_x + 6.89}] $bus_y m3
        iso_hwire m3 [expr {$pc_x - 6.53}] [expr {$vss_m4 + 0.25}] $bus_y
        iso_via via3 $vss_m4 $bus_y
        iso_pad m4 $vss_m4 $bus_y 0.25 0.25
    }
    iso_vwire m4 $vss_m4 0.25 [expr {$pc_top + 0.25}]
    via_array via3 m3 m4 $vss_m4 0.5 2 2

    # PORTS
    rect m3 0 [expr {$in_y - 0.6}] 1.2 [expr {$in_y + 0.6}]
    rect m3 0 [expr {$fb_y - 0.6}] 1.2 [expr {$fb_y + 0.6}]
    set ib_y [expr {[lindex $bank_y 0] + 1.47}]
    rect m3 0 [expr {$ib_y - 0.6}] 1.2 [expr {$ib_y + 0.6}]
    rect m3 [expr {$width - 1.2}] [expr {$out_y - 0.6}] $width [expr {$out_y + 0.6}]
    pin IN m3 0.6 $in_y
    pin FB m3 0.6 $fb_y
    pin OUT m3 [expr {$width - 0.6}] $out_y
    pin IB m3 0.6 $ib_y
    rect m3 0 [expr {$on_gate_y - 0.6}] 1.2 [expr {$on_gate_y + 0.6}]
    rect m3 0 [expr {$onb_y - 0.6}] 1.2 [expr {$onb_y + 0.6}]
    iso_via via3 0.6 $onb_y
    pin ON m3 0.6 $on_gate_y
    pin ONB m3 0.6 $onb_y
    pin VDD m3 0.6 [expr {$height - 0.5}]
    pin VSS m3 0.6 0.5
}
