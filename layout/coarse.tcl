# STRING PLACEMENT
# The 32 units stand in two rows, A above B, with a dummy at positions 0 and 17 of each row. Segment k
# (1 to 16) is unit A(k) in series with unit B(17 - k):
#
#   segment  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16
#   row A    1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16
#   row B   16 15 14 13 12 11 10  9  8  7  6  5  4  3  2  1
#
# A gradient along the rows adds g k to A(k) and g (17 - k) to B(17 - k), so 17 g to every segment, and a
# gradient across the rows adds the same to every segment because each has one unit in each row. Both only
# scale the string, which the endpoint fit removes. The link of segment k runs in the channel between the
# rows from the lower head of A(k) to the upper head of B(17 - k). The taps sit on the outer heads: even taps
# on row A (T2 i between A(2 i) and A(2 i + 1), T0 on A(1), T16 on A(16)), odd taps on row B (T(2 i + 1)
# between B(15 - 2 i) and B(16 - 2 i)), so the even tree is drawn above the string and the odd tree below.
#
# LINK RESISTANCE
# Every link has the same length of Metal1 (the channel height) and the same two Via1 cuts. Only its Metal2 run
# differs, 0.4 um wide and |17 - 2 k| p + 0.76 um long for k up to 8 and |17 - 2 k| p - 0.76 um above,
# with p = 2 um: 30.8 um for segment 1, 2.8 um for segment 8, 1.2 um for segment 9, 29.2 um for segment 16.
# Metal2 is taken at 103 mOhm/sq, the high corner in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# (variants (hrhc),(hrlc), "resist (allm2)/metal2 103" in mOhm/sq, 88 typical), so the runs add 7.9 Ohm to
# segment 1, 0.7 Ohm to segment 8 and 0.3 Ohm to segment 9, a V about mid-scale. Tap n then leaves the line
# through T0 and T16 by I (sum of r(k) to n - n/16 sum of all r(k)), which with the string's 9.8 uA is at
# most 0.019 LSB (near T4 and T12, 1 LSB = 4.6875 mV), or 0.021 LSB with the rppd at its low corner (234 Ohm/sq,
# more current). Magic's resistance extraction of this cell (typical metal) gives 0.019 LSB at tt and
# 0.021 LSB at ff_cold. The tap jumpers carry the string current between neighbouring heads over 0.84 um of
# Metal1 (about 0.3 Ohm, the same at every tap), and the wires from the taps to the trees carry no DC current.
#
# SWITCH ROWS
# Each tree is a stack of rows of transmission gates on the 2 um grid of the string: in the even tree an e0
# row, a row that holds the e1 and e2 gates and an e3 row, in the odd tree a k1 row and a k2 and k3 row. The
# nodes of a row sit between its switches, the NMOS and PMOS of a gate share a column, and mirrored rows share
# a well or a substrate strip. In the row of two select bits a Metal3 jumper takes each output of the first bit
# over an input node to its gate of the second bit in the middle, and in the e3 row a Metal3 jumper brings T16
# over from the right. The select lines run on Metal3 in the channels between rows and meet a Metal2 bus on
# the left, the gate stubs and the risers between rows run on Metal2, and the node bars on Metal1. Metal4 is
# used only in the via stacks of the capacitor banks, below the odd tree and above the even tree, whose
# bottom plates are the select lines and whose top plates are joined on TopMetal1 to AO and AE.

namespace eval coarse {
    variable unit_l 17.5        ;# rppd body of one unit
    variable unit_w 1.2
    variable pitch 2.0
    variable track_pitch 0.65
    variable row_gap 2.95       ;# NMOS to PMOS centre in one gate column
    variable bus_names {K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B}
    variable bus_pitch 0.55

    # Offsets along a unit are measured from the end of its body (l/2 from the centre), across it from its
    # edge (w/2). The head's contact row lies 0.29 um past the body and its outer edge 0.43 um past it.
    variable half [expr {$unit_l / 2.0}]
    variable head [expr {$half + 0.43}]             ;# half length of a unit with its heads
    variable contact [expr {$half + 0.29}]          ;# centre of a head's contact row
    variable side [expr {$unit_w / 2.0}]
    variable ring_gap [expr {$side + 0.78}]         ;# unit centre to the guard ring's centre line
    variable channel [expr {16 * $track_pitch + 0.34}]   ;# links between rows A and B, one track a segment

    variable bus_x {}
    for {set i 0} {$i < [llength $bus_names]} {incr i} {
        lappend bus_x [expr {1.4 + $i * $bus_pitch}]
    }
    variable unit_x [expr {[lindex $bus_x end] + 1.75}]   ;# x of the dummy A(0)
}

# PRIMITIVES
proc coarse::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc coarse::via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical Metal2
proc coarse::run {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal3 between two Metal1 points of one row, over the nodes between them
proc coarse::jumper {x1 x2 y} {
    foreach x [list $x1 $x2] {
        via1 $x $y
        via2 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# vertical Metal2 between two Metal1 points
proc coarse::riser {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    run $x $y1 $y2
}

# substrate or well tie strip, centred on y
proc coarse::tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

proc coarse::node_x {n} {
    variable unit_x
    variable pitch
    return [expr {$unit_x + ($n + 0.5) * $pitch}]
}

proc coarse::unit_xpos {k} {
    variable unit_x
    variable pitch
    return [expr {$unit_x + $k * $pitch}]
}

# TRANSMISSION GATE
# NMOS at (x, yn), PMOS at (x, yp), each with its gate contact on the side away from the other. The left
# and right terminals are bussed on Metal1 to the nodes at xl and xr, which join NMOS and PMOS there.
# Gate stubs go on Metal2 to the select lines at ny and py.
proc coarse::gate {name x yn yp xl xr ny py} {
    if {$yn > $yp} {
        set sn 1
        set sp -1
        place sg13_hv_nmos XMN$name $x $yn w 1.0 l 0.45 nf 1 guard 0 topc 1 botc 0
        place sg13_hv_pmos XMP$name $x $yp w 2.0 l 0.4 nf 1 guard 0 topc 0 botc 1
    } else {
        set sn -1
        set sp 1
        place sg13_hv_nmos XMN$name $x $yn w 1.0 l 0.45 nf 1 guard 0 topc 0 botc 1
        place sg13_hv_pmos XMP$name $x $yp w 2.0 l 0.4 nf 1 guard 0 topc 1 botc 0
    }

    # node bars, 0.4 um tall across the contact strips
    set bn [expr {$yn - $sn * 0.095}]
    set bp [expr {$yp - $sp * 0.095}]
    foreach y [list $bn $bp] inner {0.265 0.26} {
        rect m1 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$x - $inner}] [expr {$y + 0.2}]
        rect m1 [expr {$x + $inner}] [expr {$y - 0.2}] [expr {$xr + 0.2}] [expr {$y + 0.2}]
    }
    foreach xn [list $xl $xr] {
        rect m1 [expr {$xn - 0.2}] [expr {min($bn, $bp) - 0.2}] [expr {$xn + 0.2}] [expr {max($bn, $bp) + 0.2}]
    }

    # gate stubs
    set from [expr {$yn + $sn * 0.6}]
    rect m2 [expr {$x - 0.115}] [expr {min($from, $ny)}] [expr {$x + 0.115}] [expr {max($from, $ny)}]
    via2 $x $ny
    set from [expr {$yp + $sp * 1.1}]
    rect m2 [expr {$x - 0.13}] [expr {min($from, $py)}] [expr {$x + 0.13}] [expr {max($from, $py)}]
    via2 $x $py
}

# node bar centre of a row's NMOS or PMOS, as coarse::gate draws it
proc coarse::bar_y {yn yp kind} {
    if {$yn > $yp} {
        set sn 1
    } else {
        set sn -1
    }
    if {$kind eq "n"} {
        return [expr {$yn - $sn * 0.095}]
    }
    return [expr {$yp + $sn * 0.095}]
}

# STRING
# Rows centred on yb (B) and ya (A). The taps leave on Metal2 from the node grid at ya + 9.04 (even) and
# yb - 9.04 (odd).
proc coarse::resistors {yb ya} {
    variable head
    variable half
    variable contact
    variable side
    variable ring_gap
    variable track_pitch
    variable unit_l
    variable unit_w

    # units
    for {set k 0} {$k <= 17} {incr k} {
        set x [unit_xpos $k]
        if {$k == 0 || $k == 17} {
            set a XRD[expr {$k == 0 ? 1 : 2}]
            set b XRD[expr {$k == 0 ? 3 : 4}]
        } else {
            set a XR${k}A
            set b XR[expr {17 - $k}]B
        }
        place rppd $a $x $ya w $unit_w l $unit_l bar 0 guard 0
        place rppd $b $x $yb w $unit_w l $unit_l bar 0 guard 0
    }

    # links, segment k on track k - 1 of the channel
    set first [expr {$yb + $head + 0.495}]
    for {set k 1} {$k <= 16} {incr k} {
        set y [expr {$first + ($k - 1) * $track_pitch}]
        set xa [expr {[unit_xpos $k] - ($side - 0.22)}]
        set xb [expr {[unit_xpos [expr {17 - $k}]] + ($side - 0.22)}]
        rect m1 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xa + 0.2}] [expr {$ya - ($half + 0.15)}]
        rect m1 [expr {$xb - 0.2}] [expr {$yb + $half + 0.15}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        rect m2 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$xa - 0.1}] [expr {$y - 0.1}] [expr {$xa + 0.1}] [expr {$y + 0.1}]
        rect via1 [expr {$xb - 0.1}] [expr {$y - 0.1}] [expr {$xb + 0.1}] [expr {$y + 0.1}]
    }

    # tap jumpers
    for {set i 1} {$i <= 7} {incr i} {
        set x1 [unit_xpos [expr {2 * $i}]]
        rect m1 $x1 [expr {$ya + $contact - 0.195}] [expr {$x1 + 2.0}] [expr {$ya + $contact + 0.195}]
        via1 [node_x [expr {2 * $i}]] [expr {$ya + $contact}]
    }
    for {set i 0} {$i <= 7} {incr i} {
        set x1 [unit_xpos [expr {15 - 2 * $i}]]
        rect m1 $x1 [expr {$yb - $contact - 0.195}] [expr {$x1 + 2.0}] [expr {$yb - $contact + 0.195}]
        via1 [node_x [expr {15 - 2 * $i}]] [expr {$yb - $contact}]
    }

    # T0 and T16 step half a pitch out to the node grid
    set low [expr {$ya + $contact - 0.2}]
    set high [expr {$ya + $contact + 0.1}]
    rect m2 [expr {[node_x 0] - 0.15}] $low [expr {[unit_xpos 1]}] $high
    rect m2 [expr {[unit_xpos 16]}] $low [expr {[node_x 16] + 0.15}] $high

    # guard ring
    set left [expr {[unit_xpos 0] - $ring_gap}]
    set right [expr {[unit_xpos 17] + $ring_gap}]
    set bottom [expr {$yb - $head - 0.78}]
    set top [expr {$ya + $head + 0.78}]
    tie p [expr {$left - 0.18}] [expr {$right + 0.18}] $bottom
    tie p [expr {$left - 0.18}] [expr {$right + 0.18}] $top
    rect hvpsd [expr {$left - 0.18}] $bottom [expr {$left + 0.18}] $top
    rect hvpsd [expr {$right - 0.18}] $bottom [expr {$right + 0.18}] $top
    rect m1 [expr {$left - 0.15}] $bottom [expr {$left + 0.15}] $top
    rect m1 [expr {$right - 0.15}] $bottom [expr {$right + 0.15}] $top
    rect hvpsc [expr {$left - 0.08}] [expr {$bottom + 0.28}] [expr {$left + 0.08}] [expr {$top - 0.28}]
    rect hvpsc [expr {$right - 0.08}] [expr {$bottom + 0.28}] [expr {$right + 0.08}] [expr {$top - 0.28}]

    # dummies to the ring
    foreach y [list $ya $yb] {
        foreach s {1 -1} {
            set y1 [expr {$y + $s * ($contact - 0.195)}]
            set y2 [expr {$y + $s * ($contact + 0.095)}]
            rect m1 [expr {$left - 0.15}] [expr {min($y1, $y2)}] [unit_xpos 0] [expr {max($y1, $y2)}]
            rect m1 [unit_xpos 17] [expr {min($y1, $y2)}] [expr {$right + 0.15}] [expr {max($y1, $y2)}]
        }
    }
}

# CHARGE COMPENSATION
# A cap_cmim of side a between the tree output (top plate) and a select line (bottom plate), centred on (x, yc).
# A Metal5 tab takes the bottom plate to a via stack at ys, below or above the plate, where the select line
# arrives on Metal3. The plate's Metal5 extends 0.6 um past the MIM.
proc coarse::kick_cap {name a x yc ys} {
    place cap_cmim $name $x $yc w $a l $a
    set edge [expr {$a / 2.0 + 0.6}]
    if {$ys < $yc} {
        rect m5 [expr {$x - 0.355}] [expr {$ys - 0.355}] [expr {$x + 0.355}] [expr {$yc - $edge + 0.1}]
    } else {
        rect m5 [expr {$x - 0.355}] [expr {$yc + $edge - 0.1}] [expr {$x + 0.355}] [expr {$ys + 0.355}]
    }
    via_array via3 m3 m4 $x $ys 2 2
    via_array via4 m4 m5 $x $ys 2 2
}

# The top plates joined on TopMetal1 from x1 to x2 along yc, and taken down to the output's Metal2 run at x
proc coarse::kick_output {x yc x1 x2} {
    rect metal6 [expr {$x1 - 1.0}] [expr {$yc - 1.0}] [expr {$x2 + 1.0}] [expr {$yc + 1.0}]
    rect m5 [expr {$x - 0.6}] [expr {$yc - 0.6}] [expr {$x + 0.6}] [expr {$yc + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$yc - 0.31}] [expr {$x + 0.31}] [expr {$yc + 0.31}]
    via_array via4 m4 m5 $x $yc 2 2
    via_array via3 m3 m4 $x $yc 2 2
    via2 $x $yc
}

# SELECT LINE
# Metal3 from the bus line of its signal to x2
proc coarse::line {signal y x2} {
    variable bus_x
    variable bus_names
    set xb [lindex $bus_x [lsearch -exact $bus_names $signal]]
    rect m3 [expr {$xb - 0.15}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via2 $xb $y
    return $y
}

# TOP
proc coarse_draw {} {
    set gap $coarse::row_gap
    load blatap_coarse
    box -1000 -1000 1000 1000
    select area
    delete
    box 0 0 0 0

    # VERTICAL PLAN, BOTTOM UP
    # f and e are the outer edges of the gate pads that face a channel. A bank of compensation capacitors
    # lies below the odd tree and another above the even tree.
    set bank 10.5
    set f2 [expr {3.55 + $bank}]
    set yn2o [expr {$f2 + 0.77}]
    set yp2o [expr {$yn2o + $gap}]
    set f1 [expr {$yp2o + 1.27 + 3.7}]
    set yp1o [expr {$f1 + 1.27}]
    set yn1o [expr {$yp1o + $gap}]
    set ring [expr {$coarse::head + 0.78}]
    set yb [expr {$yn1o + 1.6 + $ring}]
    set ya [expr {$yb + 2 * $coarse::head + $coarse::channel}]
    set yn0 [expr {$ya + $ring + 1.6}]
    set yp0 [expr {$yn0 + $gap}]
    set e1 [expr {$yp0 + 1.27}]
    set yp1 [expr {$e1 + 3.7 + 1.27}]
    set yn1 [expr {$yp1 + $gap}]
    set e2 [expr {$yn1 + 0.77}]
    set yn2 [expr {$e2 + 3.7 + 0.77}]
    set yp2 [expr {$yn2 + $gap}]
    set e3 [expr {$yp2 + 1.27}]
    set base [expr {$e3 + 2.35}]
    set top [expr {$base + $bank}]

    coarse::resistors $yb $ya

    # SELECT LINES
    # the lines nearest a row serve it
    set xend [expr {[coarse::node_x 16] + 0.5}]
    foreach {row kind signal y} [list \
        e0 n E0B [expr {$yn0 - 1.12}] e0 n E0 [expr {$yn0 - 1.72}] \
        e0 p E0 [expr {$e1 + 0.35}] e0 p E0B [expr {$e1 + 0.95}] \
        e1 p E1B [expr {$e1 + 3.35}] e1 p E1 [expr {$e1 + 2.75}] \
        e1 p E2B [expr {$e1 + 2.15}] e1 p E2 [expr {$e1 + 1.55}] \
        e1 n E1 [expr {$e2 + 0.35}] e1 n E1B [expr {$e2 + 0.95}] \
        e1 n E2 [expr {$e2 + 1.55}] e1 n E2B [expr {$e2 + 2.15}] \
        e2 n E3B [expr {$e2 + 3.35}] e2 n E3 [expr {$e2 + 2.75}] \
        e2 p E3 [expr {$e3 + 0.35}] e2 p E3B [expr {$e3 + 0.95}] \
        o1 n K1B [expr {$yn1o + 1.12}] o1 n K1 [expr {$yn1o + 1.72}] \
        o1 p K1 [expr {$f1 - 0.35}] o1 p K1B [expr {$f1 - 0.95}] \
        o2 p K2B [expr {$f1 - 3.35}] o2 p K2 [expr {$f1 - 2.75}] \
        o2 p K3B [expr {$f1 - 2.15}] o2 p K3 [expr {$f1 - 1.55}] \
        o2 n K2 [expr {$f2 - 0.35}] o2 n K2B [expr {$f2 - 0.95}] \
        o2 n K3 [expr {$f2 - 1.55}] o2 n K3B [expr {$f2 - 2.15}]] {
        set lines($row,$kind,$signal) [coarse::line $signal $y $xend]
    }

    # CAPACITOR BANKS
    # One 21 fF unit for each step of the tap index that a line makes: K1, K2, K3 to AO, and E0, E1, E2, E3
    # to AE. Each line reaches its capacitor's via stack on Metal3 at a height of its own.
    set yc 5.5
    foreach {signal a x ys} {K3 7.43 13.5 0.55 K2 5.24 22.0 1.3 K1 3.69 31.0 2.1} {
        coarse::kick_cap XC$signal $a $x $yc $ys
        set lines(kick,n,$signal) [coarse::line $signal $ys $x]
    }
    coarse::kick_output [coarse::node_x 8] $yc 13.5 31.0
    set yc [expr {$base + 5.5}]
    foreach {signal a x dy ys} {E2 7.43 13.5 0 0.55 E1 5.24 26.0 0 1.3 E0 3.69 32.5 0 2.1 E3 3.69 38.0 0.3 2.9} {
        coarse::kick_cap XC$signal $a $x [expr {$yc + $dy}] [expr {$base + $ys}]
        set lines(kick,p,$signal) [coarse::line $signal [expr {$base + $ys}] $x]
    }
    coarse::kick_output [coarse::node_x 5] $yc 13.5 38.0

    # EVEN TREE
    # R0: T(4j) at node 4j and T(4j + 2) at 4j + 2 to N0_j at 4j + 1 by e0
    foreach c {0 1 4 5 8 9 12 13} {
        set on [expr {$c % 2 ? "E0" : "E0B"}]
        set off [expr {$c % 2 ? "E0B" : "E0"}]
        coarse::gate E0_$c [coarse::unit_xpos [expr {$c + 1}]] $yn0 $yp0 \
            [coarse::node_x $c] [coarse::node_x [expr {$c + 1}]] $lines(e0,n,$on) $lines(e0,p,$off)
    }
    # R1: N0 at nodes 1, 5, 9, 13 to N1_0 at 3 and N1_1 at 11 by e1, then N1_0 at 6 and N1_1 at 8 to N2_0 at 7
    # by e2
    foreach {n on off} {2 E1B E1 4 E1 E1B 10 E1B E1 12 E1 E1B} {
        coarse::gate E1_$n [coarse::node_x $n] $yn1 $yp1 \
            [coarse::node_x [expr {$n - 1}]] [coarse::node_x [expr {$n + 1}]] $lines(e1,n,$on) $lines(e1,p,$off)
    }
    foreach {c on off} {6 E2B E2 7 E2 E2B} {
        coarse::gate E2_$c [coarse::unit_xpos [expr {$c + 1}]] $yn1 $yp1 \
            [coarse::node_x $c] [coarse::node_x [expr {$c + 1}]] $lines(e1,n,$on) $lines(e1,p,$off)
    }
    set middle [expr {([coarse::bar_y $yn1 $yp1 n] + [coarse::bar_y $yn1 $yp1 p]) / 2.0}]
    coarse::jumper [coarse::node_x 3] [coarse::node_x 6] $middle
    coarse::jumper [coarse::node_x 8] [coarse::node_x 11] $middle

    # R2: T16 at node 4 and N2_0 at node 6 to AE at 5 by e3. The gates stand left of R1's e2 pair, so that the
    # two rows' gate stubs in the channel between them never share a column. N2_0 comes up at node 7 and T16
    # at node 16, which a Metal3 jumper brings to node 4.
    foreach {c on off} {4 E3 E3B 5 E3B E3} {
        coarse::gate E3_$c [coarse::unit_xpos [expr {$c + 1}]] $yn2 $yp2 \
            [coarse::node_x $c] [coarse::node_x [expr {$c + 1}]] $lines(e2,n,$on) $lines(e2,p,$off)
    }
    set bar [coarse::bar_y $yn2 $yp2 n]
    rect m1 [coarse::node_x 6] [expr {$bar - 0.2}] [expr {[coarse::node_x 7] + 0.2}] [expr {$bar + 0.2}]
    set middle [expr {([coarse::bar_y $yn2 $yp2 n] + [coarse::bar_y $yn2 $yp2 p]) / 2.0}]
    set x [coarse::node_x 4]
    coarse::via1 $x $middle
    coarse::via2 $x $middle
    rect m2 [expr {$x - 0.15}] [expr {$middle - 0.26}] [expr {$x + 0.15}] [expr {$middle + 0.26}]
    rect m3 [expr {[coarse::node_x 4] - 0.15}] [expr {$middle - 0.15}] [expr {[coarse::node_x 16] + 0.15}] \
        [expr {$middle + 0.15}]
    coarse::via2 [coarse::node_x 16] $middle

    # taps up to R0, and risers between rows
    set tap_even [expr {$ya + $coarse::contact}]
    for {set n 2} {$n <= 14} {incr n 2} {
        coarse::riser [coarse::node_x $n] $tap_even [coarse::bar_y $yn0 $yp0 n]
    }
    coarse::run [coarse::node_x 0] $tap_even [coarse::bar_y $yn0 $yp0 n]
    coarse::via1 [coarse::node_x 0] [coarse::bar_y $yn0 $yp0 n]
    coarse::run [coarse::node_x 16] $tap_even $middle
    foreach n {1 5 9 13} {
        coarse::riser [coarse::node_x $n] [coarse::bar_y $yn0 $yp0 p] [coarse::bar_y $yn1 $yp1 p]
    }
    coarse::riser [coarse::node_x 7] [coarse::bar_y $yn1 $yp1 n] [coarse::bar_y $yn2 $yp2 n]

    # ODD TREE
    # R1: T(4j + 1) at node 15 - 4j and T(4j + 3) at 13 - 4j to N0_j at 14 - 4j
    foreach c {14 13 10 9 6 5 2 1} {
        set on [expr {$c % 4 == 2 ? "K1B" : "K1"}]
        set off [expr {$c % 4 == 2 ? "K1" : "K1B"}]
        coarse::gate O1_$c [coarse::unit_xpos [expr {$c + 1}]] $yn1o $yp1o \
            [coarse::node_x $c] [coarse::node_x [expr {$c + 1}]] $lines(o1,n,$on) $lines(o1,p,$off)
    }
    # R2: N0 at nodes 14, 10, 6, 2 to N1_0 at 12 and N1_1 at 4, then N1_1 at 7 and N1_0 at 9 to AO at 8
    foreach {n on off} {13 K2B K2 11 K2 K2B 5 K2B K2 3 K2 K2B} {
        coarse::gate O2_$n [coarse::node_x $n] $yn2o $yp2o \
            [coarse::node_x [expr {$n - 1}]] [coarse::node_x [expr {$n + 1}]] $lines(o2,n,$on) $lines(o2,p,$off)
    }
    foreach {c on off} {7 K3 K3B 8 K3B K3} {
        coarse::gate O3_$c [coarse::unit_xpos [expr {$c + 1}]] $yn2o $yp2o \
            [coarse::node_x $c] [coarse::node_x [expr {$c + 1}]] $lines(o2,n,$on) $lines(o2,p,$off)
    }
    set middle [expr {([coarse::bar_y $yn2o $yp2o n] + [coarse::bar_y $yn2o $yp2o p]) / 2.0}]
    coarse::jumper [coarse::node_x 4] [coarse::node_x 7] $middle
    coarse::jumper [coarse::node_x 9] [coarse::node_x 12] $middle

    set tap_odd [expr {$yb - $coarse::contact}]
    for {set n 1} {$n <= 15} {incr n 2} {
        coarse::riser [coarse::node_x $n] $tap_odd [coarse::bar_y $yn1o $yp1o n]
    }
    foreach n {2 6 10 14} {
        coarse::riser [coarse::node_x $n] [coarse::bar_y $yn1o $yp1o p] [coarse::bar_y $yn2o $yp2o p]
    }

    # WELLS AND TIES
    # The substrate strap lies on the right side of the string's ring.
    set wl [expr {[coarse::unit_xpos 0] + 0.5}]
    set wr [expr {[coarse::unit_xpos 17] - 0.5}]
    set strap_vss [expr {[coarse::unit_xpos 17] + $coarse::ring_gap}]
    set strap_vdd [expr {$strap_vss + 1.2}]
    foreach {y1 y2 tie} [list \
        [expr {$yp0 - 1.715}] [expr {$yp1 + 1.715}] [expr {$e1 + 1.25}] \
        [expr {$yp2 - 1.715}] [expr {$e3 + 2.05}] [expr {$e3 + 1.25}] \
        [expr {$yp2o - 1.715}] [expr {$yp1o + 1.715}] [expr {$f1 - 1.25}]] {
        rect nwell $wl $y1 $wr $y2
        coarse::tie n [expr {$wl + 0.62}] [expr {$wr - 0.62}] $tie
        rect m1 [expr {$wr - 0.62}] [expr {$tie - 0.15}] [expr {$strap_vdd + 0.4}] [expr {$tie + 0.15}]
        via_array via1 m1 m2 $strap_vdd $tie 2 2
    }
    foreach tie [list [expr {$e2 + 1.25}] [expr {$f2 - 1.25}]] {
        coarse::tie p $wl $wr $tie
        rect m1 $wr [expr {$tie - 0.15}] [expr {$strap_vss + 0.4}] [expr {$tie + 0.15}]
        via_array via1 m1 m2 $strap_vss $tie 2 2
    }
    for {set y [expr {$yb - $coarse::half}]} {$y < $ya + $coarse::head} {set y [expr {$y + 6.0}]} {
        via_array via1 m1 m2 $strap_vss $y 1 2
    }
    rect m2 [expr {$strap_vss - 0.4}] 0 [expr {$strap_vss + 0.4}] $top
    rect m2 [expr {$strap_vdd - 0.4}] 0 [expr {$strap_vdd + 0.4}] $top

    # PORTS
    set right [expr {$strap_vdd + 1.4}]
    set mid [coarse::node_x 8]

    # reference ends, through the heads of A(1) and A(16)
    set yref [expr {$ya + $coarse::contact - 0.05}]
    coarse::via2 [coarse::unit_xpos 1] $yref
    coarse::via2 [coarse::unit_xpos 16] $yref
    rect m3 0 [expr {$yref - 0.2}] [coarse::unit_xpos 1] [expr {$yref + 0.2}]
    rect m3 [coarse::unit_xpos 16] [expr {$yref - 0.2}] $right [expr {$yref + 0.2}]
    rect m3 0 [expr {$yref - 0.5}] 1.0 [expr {$yref + 0.5}]
    pin VREFL metal3 0.5 $yref
    rect m3 [expr {$right - 1.0}] [expr {$yref - 0.5}] $right [expr {$yref + 0.5}]
    pin VREFH metal3 [expr {$right - 0.5}] $yref

    # selects on the left edge beside the string
    set y [expr {$yb - 6.0}]
    foreach name $coarse::bus_names xb $coarse::bus_x {
        set ys {}
        foreach key [array names lines "*,$name"] {
            lappend ys $lines($key)
        }
        lappend ys $y
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        rect m2 [expr {$xb - 0.15}] $low [expr {$xb + 0.15}] $high
        rect m3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        rect m3 1.0 [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        coarse::via2 $xb $y
        pin $name metal3 0.5 $y
        set y [expr {$y + 1.6}]
    }

    # buffer inputs at the top and bottom edges
    set out [coarse::node_x 5]
    coarse::via1 $out [coarse::bar_y $yn2 $yp2 p]
    coarse::run $out [coarse::bar_y $yn2 $yp2 p] [expr {$top - 0.8}]
    coarse::via2 $out [expr {$top - 0.8}]
    rect m3 [expr {$out - 0.5}] [expr {$top - 1.0}] [expr {$out + 0.5}] $top
    pin AE metal3 $out [expr {$top - 0.5}]
    coarse::via1 $mid [coarse::bar_y $yn2o $yp2o n]
    coarse::run $mid [coarse::bar_y $yn2o $yp2o n] 0.8
    coarse::via2 $mid 0.8
    rect m3 [expr {$mid - 0.5}] 0 [expr {$mid + 0.5}] 1.0
    pin AO metal3 $mid 0.5

    # supplies on the right edge
    set yvdd [expr {$yb - 4.0}]
    set yvss [expr {$yb - 2.0}]
    rect m3 [expr {$strap_vdd - 0.4}] [expr {$yvdd - 0.5}] $right [expr {$yvdd + 0.5}]
    via_array via2 m2 m3 $strap_vdd $yvdd 2 2
    pin VDD metal3 [expr {$right - 0.5}] $yvdd
    rect m3 [expr {$strap_vss - 0.4}] [expr {$yvss - 0.5}] $right [expr {$yvss + 0.5}]
    via_array via2 m2 m3 $strap_vss $yvss 2 2
    pin VSS metal3 [expr {$right - 0.5}] $yvss

    select top cell
    return [box values]
}
