# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/blatap_core.tcl
# It writes build/layout/blatap_core.gds, which scripts/extblock.py then marks.

set out [file normalize build/layout]
file mkdir $out

# GENERATOR HELPERS
proc place {dev name x y args} {
    set g [magic::gencell_makecell sg13g2::$dev {*}$args]
    getcell $g child 0 0 parent $x $y
    identify $name
}
proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
proc pin {name layer x y} { box $x $y $x $y; label $name c $layer; port make }

# Via array of nx by ny cuts. Magic cuts a contact area into 0.19 um squares at a 0.41 um pitch, so the area
# is 0.41 n - 0.21 um wide for n cuts; the metal on both sides encloses it by 0.05 um.
proc via_array {cut lower upper x y nx ny} {
    set hx [expr {(0.41 * $nx - 0.21) / 2.0}]
    set hy [expr {(0.41 * $ny - 0.21) / 2.0}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
    }
    rect $cut [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

source layout/coarse.tcl
source layout/iso.tcl

# ROUTING HELPERS
# Wires between the cells run on Metal4 (signals, VDD) and Metal5 (VSS), which the cells leave free in the
# channel between them. Signals take one cut; supplies take a 2 x 2 array (via_array).
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# CELLS
# The coarse cell's pads are read from its labels before the buffer is drawn.
set coarse_ports {VREFL VREFH K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B}
set coarse_box [coarse_draw]
set coarse_pads {}
foreach name [concat $coarse_ports VDD VSS AE AO] {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    lappend coarse_pads $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
blatap_iso_draw

# FLOORPLAN
# The coarse cell stands on the left with AE on its top edge and AO on its bottom edge. Buffer O sits to the
# right at the bottom and buffer E above it, mirrored, so that both buffers' VDD pads face each other across
# the middle and each buffer input faces its tree output. The channel between the columns carries the supplies.
set iso_w 117.86
set iso_h 64.0
set coarse_y 22.7
set vdd_x [expr {ceil(2 * ([lindex $coarse_box 2] + 3.5)) / 2.0}]
set vss_x [expr {$vdd_x + 3.5}]
set iso_x [expr {$vss_x + 4.0}]
set isoe_y 74.0
set top [expr {$isoe_y + $iso_h}]
# pads of the buffer (its own coordinates)
set iso_pads {IN {0.6 13.93} FB {0.6 26.87} IB {0.6 34.29} VDD {0.6 63.5} VSS {0.6 0.5} OUT {117.26 40.0}
              ON {0.6 55.82} ONB {0.6 9.77}}

proc at_coarse {name} {
    global coarse_pads coarse_y
    lassign [dict get $coarse_pads $name] x y
    return [list $x [expr {$y + $coarse_y}]]
}
proc at_isoo {name} {
    global iso_pads iso_x
    lassign [dict get $iso_pads $name] x y
    return [list [expr {$x + $iso_x}] $y]
}
proc at_isoe {name} {
    global iso_pads iso_x top
    lassign [dict get $iso_pads $name] x y
    return [list [expr {$x + $iso_x}] [expr {$top - $y}]]
}

load blatap_core
box 0 0 0 0
getcell blatap_coarse child 0 0 parent 0 $coarse_y
identify XCOARSE
getcell blatap_iso child 0 0 parent $iso_x 0
identify XISOO
getcell blatap_iso v child 0 $iso_h parent $iso_x $isoe_y
identify XISOE

# TREE OUTPUTS TO BUFFER INPUTS
lassign [at_coarse AO] ax ay
lassign [at_isoo IN] bx by
via3 $ax $ay
vwire m4 $ax $ay $by 0.5
hwire m4 $ax $bx $by 0.5
via3 $bx $by

lassign [at_coarse AE] ax ay
lassign [at_isoe IN] bx by
via3 $ax $ay
vwire m4 $ax $ay $by 0.5
hwire m4 $ax $bx $by 0.5
via3 $bx $by

# VDD ON METAL4
lassign [at_coarse VDD] cx cy
lassign [at_isoo VDD] ox oy
lassign [at_isoe VDD] ex ey
vwire m4 $vdd_x $cy $ey 2.0
foreach {x y} [list $cx $cy $ox $oy $ex $ey] {
    hwire m4 $x $vdd_x $y 0.8
    via_array via3 m3 m4 $x $y 2 2
}

# VSS ON METAL5
lassign [at_coarse VSS] cx cy
lassign [at_isoo VSS] ox oy
lassign [at_isoe VSS] ex ey
vwire m5 $vss_x $oy $ey 2.0
foreach {x y} [list $cx $cy $ox $oy $ex $ey] {
    hwire m5 $x $vss_x $y 0.8
    via_array via3 m3 m4 $x $y 2 2
    via_array via4 m4 m5 $x $y 2 2
}

# PORTS
# Ports without a via under them are labelled on the cells' own pads; the supplies on their trunks.
foreach name $coarse_ports {
    lassign [at_coarse $name] x y
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin $name m3 $x $y
}
foreach {name pad} {FBO FB IBO IB VO OUT} {
    lassign [at_isoo $pad] x y
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin $name m3 $x $y
}
foreach {name pad} {FBE FB IBE IB VE OUT} {
    lassign [at_isoe $pad] x y
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin $name m3 $x $y
}
# ON and ONB run on Metal3 in the channel, ONB outside so that neither crosses the other
set mid [expr {$top / 2.0}]
foreach {name x} [list ON [expr {$iso_x - 1.0}] ONB [expr {$iso_x - 1.8}]] {
    lassign [at_isoo $name] ox oy
    lassign [at_isoe $name] ex ey
    vwire m3 $x $oy $ey 0.3
    hwire m3 $x $ox $oy 0.3
    hwire m3 $x $ex $ey 0.3
    pin $name m3 $x $mid
}
pin VDD m4 $vdd_x $mid
pin VSS m5 $vss_x $mid

# WRITE
select top cell
puts "blatap_core: [box values]"
gds write [file join $out blatap_core.gds]
quit -noprompt
