# Beta-multiplier core

set cell alcren_core
source layout/common.tcl
puts "layout: drawing $cell"
drc off
load $cell
units microns
snap internal

# Floor plan, bottom to top: RS row with RG1 and RG2, SR track, NMOS array,
# NGF, NG, D2 and PG tracks, PMOS row
# D2 runs on Metal4 over the PG track rather than on its own Metal2 track,
# so it keeps clear of NG. Only the stub under its port is on Metal2.
set width 81.6
set middle [expr {$width / 2}]
set column_pitch 16.0
set row_pitch 7.2
set row0 20.62
set pmos_pitch 9.8
set pmos_y 60.3
set resistor_pitch 2.0
set resistor_y 7.87
set frame_top [expr {$resistor_y + 7.43}]
set track(SR) 16.45
set track(NGF) 53.25
set track(NG) 54.25
set track(D2) 55.25
set track(PG) 56.25

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with its own landing pads
proc via1 {x y} {
    pad metal1 $x $y 0.15
    pad metal2 $x $y 0.15
    pad via1 $x $y 0.1
}

# Via2 with its own landing pads
proc via2 {x y} {
    pad metal2 $x $y 0.15
    pad metal3 $x $y 0.15
    pad via2 $x $y 0.1
}

# Via3 with its own landing pads
proc via3 {x y} {
    pad metal3 $x $y 0.15
    pad metal4 $x $y 0.15
    pad via3 $x $y 0.1
}

# Via1 and via2 stacked, the Metal2 widened to its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# NMOS unit: 40/1.5 um as eight fingers of 5 um. Even strips (5, both ends
# included) are the source on Metal1, odd strips (4) the drain on Metal2.
set nmos_half_x 7.67
set nmos_half_y 2.775
set strip_pitch 1.88

proc nmos_unit {name x y role} {
    global nmos_half_x nmos_half_y strip_pitch row_pitch
    box [expr {$x - $nmos_half_x}] [expr {$y - $nmos_half_y}] \
        [expr {$x - $nmos_half_x}] [expr {$y - $nmos_half_y}]
    magic::gencell sg13g2::sg13_hv_nmos $name w 5 l 1.5 nf 8 guard 0 \
        conn_gates 1 topc 0 botc 1 viasrc 100 viadrn 0 viagate 0

    # source bar above the fingers
    rect metal1 [expr {$x - $nmos_half_x}] [expr {$y + 2.9}] [expr {$x + $nmos_half_x}] [expr {$y + 3.3}]
    foreach k {-4 -2 0 2 4} {
        set xs [expr {$x + $k * $strip_pitch}]
        set left [expr {$k == -4 ? $x - $nmos_half_x : $xs - 0.13}]
        set right [expr {$k == 4 ? $x + $nmos_half_x : $xs + 0.13}]
        rect metal1 $left [expr {$y + 2.4}] $right [expr {$y + 2.95}]
    }

    # drain bar below the gate contacts
    rect metal2 [expr {$x - $nmos_half_x}] [expr {$y - 3.6}] [expr {$x + $nmos_half_x}] [expr {$y - 3.2}]
    foreach k {-3 -1 1 3} {
        set xd [expr {$x + $k * $strip_pitch}]
        rect metal2 [expr {$xd - 0.1}] [expr {$y - 3.3}] [expr {$xd + 0.1}] [expr {$y - 2.3}]
    }

    switch $role {
        dummy {
            # gate, drain and source onto the taps below and above
            rect metal1 [expr {$x - 4 * $strip_pitch}] [expr {$y - 3.3}] [expr {$x + 4 * $strip_pitch}] [expr {$y - 2.545}]
            rect metal2 [expr {$x - $nmos_half_x}] [expr {$y - 3.6}] [expr {$x + $nmos_half_x}] [expr {$y - 3.0}]
            foreach k {-2 2} {
                pad via1 [expr {$x + $k * $strip_pitch}] [expr {$y - 3.25}] 0.1
            }
            rect metal1 [expr {$x - $nmos_half_x}] [expr {$y + 3.2}] [expr {$x + $nmos_half_x}] [expr {$y + $row_pitch - 3.25}]
        }
        default {
            # gate pad with a stacked via for the gate trunk
            # MN1 takes its gate half a strip to the right, off the NGF trunk
            # that passes it to the MN2 unit above.
            set xg [expr {$x - ($role eq "centre" ? 1.5 : 2) * $strip_pitch}]
            rect metal1 [expr {$xg - 0.2}] [expr {$y - 2.905}] [expr {$xg + 0.2}] [expr {$y - 2.545}]
            stack $xg [expr {$y - 2.755}]
            if {$role eq "centre"} {
                # MN1: source to the tap above, drain to the PG trunk
                rect metal1 [expr {$x - $nmos_half_x}] [expr {$y + 3.2}] [expr {$x + $nmos_half_x}] [expr {$y + $row_pitch - 3.25}]
                via2 [expr {$x + $strip_pitch}] [expr {$y - 3.4}]
            } else {
                # MN2 unit: source to the SR trunk, drain to the D2 trunk
                set xs [expr {$x + 2 * $strip_pitch}]
                stack $xs [expr {$y + 3.1}]
                via2 $x [expr {$y - 3.4}]
            }
        }
    }
}

# NMOS array: MN1 in the centre, the eight MN2 units around it, one ring
# of dummies outside
set unit 0
set dummy 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$middle + ($column - 2) * $column_pitch}]
        set y [expr {$row0 + $row * $row_pitch}]
        if {$row == 0 || $row == 4 || $column == 0 || $column == 4} {
            nmos_unit MDUM[incr dummy] $x $y dummy
        } elseif {$row == 2 && $column == 2} {
            nmos_unit MN1 $x $y centre
        } else {
            nmos_unit MN2_[incr unit] $x $y unit
        }
    }
}
puts "layout: NMOS array placed, $unit MN2 units and $dummy dummies"

# Substrate taps under every row, above the top row and down both sides
set tap_top [expr {$row0 + 5 * $row_pitch - 3.32}]
for {set row 0} {$row <= 5} {incr row} {
    set y [expr {$row0 + $row * $row_pitch - 3.32}]
    tap p 0.2 $y [expr {$width - 0.2}] $y
}
tap p 0.42 0.2 0.42 $tap_top

# The right side stops above the RS row's band, where RG leaves the cell
tap p [expr {$width - 0.42}] $frame_top [expr {$width - 0.42}] $tap_top

# Vertical Metal3 trunks of the three inner columns, the MN2 gates on NGF
foreach column {1 2 3} {
    set x [expr {$middle + ($column - 2) * $column_pitch}]
    set first [expr {$row0 + $row_pitch}]
    set last [expr {$row0 + 3 * $row_pitch}]
    set xg [expr {$x - 2 * $strip_pitch}]
    rect metal3 [expr {$xg - 0.2}] [expr {$first - 2.905}] [expr {$xg + 0.2}] [expr {$track(NGF) + 0.25}]
    via2 $xg $track(NGF)
    rect metal3 [expr {$x - 0.2}] [expr {$first - 3.55}] [expr {$x + 0.2}] [expr {$track(PG) + 0.25}]
    via3 $x $track(PG)
    set xs [expr {$x + 2 * $strip_pitch}]
    rect metal3 [expr {$xs - 0.2}] [expr {$track(SR) - 0.25}] [expr {$xs + 0.2}] [expr {$last + 3.25}]
    via2 $xs $track(SR)
    if {$column == 2} {
        # MN1's gate to NG and its drain to PG
        set xn [expr {$x - 1.5 * $strip_pitch}]
        rect metal3 [expr {$xn - 0.2}] [expr {$row0 + 2 * $row_pitch - 2.905}] [expr {$xn + 0.2}] [expr {$track(NG) + 0.25}]
        via2 $xn $track(NG)
        set xp [expr {$x + $strip_pitch}]
        rect metal3 [expr {$xp - 0.2}] [expr {$row0 + 2 * $row_pitch - 3.55}] [expr {$xp + 0.2}] [expr {$track(PG) + 0.25}]
        via2 $xp $track(PG)
    }
}

# Horizontal Metal2 tracks between the blocks
foreach net {SR NG PG} {
    rect metal2 0 [expr {$track($net) - 0.25}] $width [expr {$track($net) + 0.25}]
}

# D2 on Metal4 over PG, and down to its port stub at the right edge
rect metal4 0 [expr {$track(PG) - 0.25}] $width [expr {$track(PG) + 0.25}]
set d2_x [expr {$width - 0.5}]
rect metal2 [expr {$width - 1}] [expr {$track(D2) - 0.25}] $width [expr {$track(D2) + 0.25}]
via2 $d2_x $track(D2)
rect metal3 [expr {$d2_x - 0.2}] [expr {$track(D2) - 0.2}] [expr {$d2_x + 0.2}] [expr {$track(PG) + 0.2}]
via3 $d2_x $track(PG)

# NGF track from column 1 to its riser over the dummy column
set ngf_left [expr {$middle - $column_pitch - 2 * $strip_pitch - 0.25}]
set ngf_x [expr {$width - 4.0}]
rect metal2 $ngf_left [expr {$track(NGF) - 0.25}] [expr {$ngf_x + 0.25}] [expr {$track(NGF) + 0.25}]

# PMOS row: dummy, MP1, MP2, MP2, MP1, dummy, each 2/8 um with the drain
# on the left strip (Metal2) and the source on the right strip (Metal1)
set pmos_half_x 4.96
set pmos_low 1.525
set ntap_bottom [expr {$pmos_y - 2.5}]
set ntap_top [expr {$pmos_y + 2.4}]
set names {MPDUM1 MP1_1 MP2_1 MP2_2 MP1_2 MPDUM2}
foreach name $names index {0 1 2 3 4 5} {
    set x [expr {$middle + ($index - 2.5) * $pmos_pitch}]
    box [expr {$x - $pmos_half_x}] [expr {$pmos_y - $pmos_low}] [expr {$x - $pmos_half_x}] [expr {$pmos_y - $pmos_low}]
    magic::gencell sg13g2::sg13_hv_pmos $name w 2 l 8 nf 1 guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 100 viagate 0
    set xd [expr {$x - 4.19}]
    set xs [expr {$x + 4.19}]

    # source up to the VDD tap
    rect metal1 [expr {$xs - 0.13}] [expr {$pmos_y + 0.9}] [expr {$xs + 0.13}] $ntap_top

    switch -glob $name {
        MPDUM* {
            # drain up to VDD, gate onto the source strip
            rect metal1 [expr {$xd - 0.13}] [expr {$pmos_y + 0.9}] [expr {$xd + 0.13}] $ntap_top
            rect metal1 [expr {$x + 3.9}] [expr {$pmos_y - 1.205}] [expr {$xs + 0.13}] [expr {$pmos_y - 0.8}]
        }
        MP1* {
            # diode: drain and gate down to the PG track
            rect metal2 [expr {$xd - 0.1}] [expr {$track(PG) - 0.2}] [expr {$xd + 0.1}] [expr {$pmos_y - 0.8}]
            rect metal1 [expr {$x - 0.2}] [expr {$pmos_y - 1.455}] [expr {$x + 0.2}] [expr {$pmos_y - 1.045}]
            via1 $x [expr {$pmos_y - 1.3}]
            rect metal2 [expr {$x - 0.15}] [expr {$track(PG) - 0.2}] [expr {$x + 0.15}] [expr {$pmos_y - 1.3}]
        }
        MP2* {
            # gate down to the PG track, drain through Metal3 to D2 on Metal4
            rect metal1 [expr {$x - 0.2}] [expr {$pmos_y - 1.455}] [expr {$x + 0.2}] [expr {$pmos_y - 1.045}]
            via1 $x [expr {$pmos_y - 1.3}]
            rect metal2 [expr {$x - 0.15}] [expr {$track(PG) - 0.2}] [expr {$x + 0.15}] [expr {$pmos_y - 1.3}]
            set drop [expr {$track(PG) + 0.75}]
            rect metal2 [expr {$xd - 0.15}] [expr {$drop - 0.15}] [expr {$xd + 0.15}] [expr {$pmos_y - 0.8}]
            via2 $xd $drop
            rect metal3 [expr {$xd - 0.2}] [expr {$track(PG) - 0.2}] [expr {$xd + 0.2}] $drop
            via3 $xd $track(PG)
        }
    }
}

# N-well with its VDD tap ring
tap n 0.84 $ntap_bottom [expr {$width - 0.84}] $ntap_bottom
tap n 0.84 $ntap_top [expr {$width - 0.84}] $ntap_top
tap n 0.84 $ntap_bottom 0.84 $ntap_top
tap n [expr {$width - 0.84}] $ntap_bottom [expr {$width - 0.84}] $ntap_top
rect nwell 0 [expr {$ntap_bottom - 0.85}] $width [expr {$ntap_top + 0.85}]
rect metal1 0.69 [expr {$ntap_top - 0.3}] [expr {$width - 0.69}] [expr {$ntap_top + 0.3}]
puts "layout: PMOS row placed"

# RS row: dummy, RS1 to RS10, dummy, joined end to end
set names {RDUM1}
for {set index 1} {$index <= 10} {incr index} { lappend names RRS$index }
lappend names RDUM2
set resistor_top [expr {$resistor_y + 6.24}]
set resistor_bottom [expr {$resistor_y - 6.24}]
foreach name $names index [lsearch -all $names *] {
    set resistor_x($index) [expr {$middle + ($index - 5.5) * $resistor_pitch}]
    box [expr {$resistor_x($index) - 0.5}] [expr {$resistor_y - 6.43}] [expr {$resistor_x($index) - 0.5}] [expr {$resistor_y - 6.43}]
    magic::gencell sg13g2::rppd $name w 1 l 12 bar 0 guard 0
}
tap p 0.2 0.2 [expr {$width - 0.2}] 0.2
tap p 0.2 $frame_top [expr {$width - 0.2}] $frame_top

# dummies tied to VSS at both ends
foreach index {0 11} {
    rect metal1 [expr {$resistor_x($index) - 0.2}] 0.2 [expr {$resistor_x($index) + 0.2}] $resistor_bottom
    rect metal1 [expr {$resistor_x($index) - 0.2}] $resistor_top [expr {$resistor_x($index) + 0.2}] $frame_top
}

# series links, bottom ends first
for {set index 1} {$index < 10} {incr index} {
    set y [expr {$index % 2 ? $resistor_bottom : $resistor_top}]
    rect metal1 [expr {$resistor_x($index) - 0.48}] [expr {$y - 0.145}] [expr {$resistor_x([expr {$index + 1}]) + 0.48}] [expr {$y + 0.145}]
}

# RS1 to SR, RS10 to VSS
rect metal2 [expr {$resistor_x(1) - 0.3}] [expr {$resistor_top - 0.15}] [expr {$resistor_x(1) + 0.3}] [expr {$track(SR) + 0.25}]
rect metal1 [expr {$resistor_x(10) - 0.2}] $resistor_top [expr {$resistor_x(10) + 0.2}] $frame_top
puts "layout: RS row placed"

# RG1 and RG2, two 52 um rppd right of the RS row, folded
# RG1 runs out from NG on the lower line and RG2 back to NGF on the upper
# one, joined at the far end (NGM). Both run into the band under the
# start-up, where the top has room, so the cell's box reaches under the
# start-up. The generator adds a 0.43 um contact head at each end.
set rg_left [expr {$resistor_x(11) + 1.7}]
set rg_length 52.86
set rg_y(RG1) [expr {$resistor_y - 0.75}]
set rg_y(RG2) [expr {$resistor_y + 0.75}]
foreach name {RG1 RG2} {
    box $rg_left $rg_y($name) $rg_left $rg_y($name)
    magic::gencell sg13g2::rppd $name w 0.5 l 52 bar 0 guard 0
    select cell $name
    rotate 90
    move to $rg_left [expr {$rg_y($name) - 0.25}]
    puts "layout: $name at [box values]"
    select clear
}
set rg_near [expr {$rg_left + 0.15}]
set rg_far [expr {$rg_left + $rg_length - 0.15}]

# Join the far ends on Metal2, which also gives each head's pad its area
rect metal2 [expr {$rg_far - 0.25}] [expr {$rg_y(RG1) - 0.18}] [expr {$rg_far + 0.18}] [expr {$rg_y(RG2) + 0.18}]

# NG end up to the NG track over the dummy column
set ng_x [expr {$width - 9.6}]
rect metal2 [expr {$rg_near - 0.18}] [expr {$rg_y(RG1) - 0.15}] [expr {$ng_x + 0.15}] [expr {$rg_y(RG1) + 0.15}]
via2 $ng_x $rg_y(RG1)
rect metal3 [expr {$ng_x - 0.2}] [expr {$rg_y(RG1) - 0.2}] [expr {$ng_x + 0.2}] [expr {$track(NG) + 0.25}]
via2 $ng_x $track(NG)

# NGF end up to the NGF track
rect metal2 [expr {$rg_near - 0.18}] [expr {$rg_y(RG2) - 0.15}] [expr {$ngf_x + 0.15}] [expr {$rg_y(RG2) + 0.15}]
via2 $ngf_x $rg_y(RG2)
rect metal3 [expr {$ngf_x - 0.2}] [expr {$rg_y(RG2) - 0.2}] [expr {$ngf_x + 0.2}] [expr {$track(NGF) + 0.25}]
via2 $ngf_x $track(NGF)
puts "layout: RG placed"

# Port labels on the cell edges
pin VDD metal1 [expr {$middle - 1}] [expr {$ntap_top - 0.3}] [expr {$middle + 1}] [expr {$ntap_top + 0.3}]
pin VSS metal1 [expr {$middle - 1}] 0.07 [expr {$middle + 1}] 0.33
pin NG metal2 0 [expr {$track(NG) - 0.25}] 1 [expr {$track(NG) + 0.25}]
pin PG metal2 0 [expr {$track(PG) - 0.25}] 1 [expr {$track(PG) + 0.25}]
pin D2 metal2 [expr {$width - 1}] [expr {$track(D2) - 0.25}] $width [expr {$track(D2) + 0.25}]

# Write the cell
select top cell
puts "layout: $cell spans [box values]"
write_gds $cell
quit -noprompt
