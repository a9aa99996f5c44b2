# Trim switch row

set cell alcren_trim
source layout/common.tcl
puts "layout: drawing $cell"
load $cell
units microns
snap internal

# Row geometry
# Strip offsets are those of the generator's drawing of a 2 x 10 um switch
set pitch 2.46
set strips {0.15 0.98 1.81}
set cell_left -1.2
set cell_right [expr {4 * $pitch + 1.96 + 1.2}]

proc via1 {x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via1
}

# Place the five switches
for {set bit 0} {$bit < 5} {incr bit} {
    box [expr {$bit * $pitch}] 0 [expr {$bit * $pitch}] 0
    magic::gencell sg13g2::sg13_hv_nmos MSW$bit w 10 l 0.45 nf 2 guard 0 \
        conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell MSW$bit
    puts "layout: MSW$bit at [box values]"
}
select clear

# Tap the substrate along the bottom
box [expr {$cell_left + 0.5}] -1.5 [expr {$cell_right - 0.5}] -1.2
sg13g2::hvsubconn_draw
rect metal1 $cell_left -1.85 $cell_right -1.15

# Tap tracks on Metal2 over the fingers, S0 lowest
for {set tap 0} {$tap <= 5} {incr tap} {
    set y($tap) [expr {1.0 + 1.6 * $tap}]
    rect metal2 $cell_left [expr {$y($tap) - 0.15}] [expr {($tap < 5 ? $tap : 4) * $pitch + 2.2}] [expr {$y($tap) + 0.15}]
}

# Drop each strip onto its tap
for {set bit 0} {$bit < 5} {incr bit} {
    set x0 [expr {$bit * $pitch}]
    lassign $strips drain source drain_right
    via1 [expr {$x0 + $source}] $y($bit)
    via1 [expr {$x0 + $drain}] $y([expr {$bit + 1}])
    via1 [expr {$x0 + $drain_right}] $y([expr {$bit + 1}])
}

# Gate tracks on Metal2 above the row, TRIM0 lowest
for {set bit 0} {$bit < 5} {incr bit} {
    set x0 [expr {$bit * $pitch}]
    set gate_y [expr {11.2 + 0.8 * $bit}]
    rect metal1 [expr {$x0 + 0.85}] 10.32 [expr {$x0 + 1.11}] [expr {$gate_y + 0.15}]
    rect metal2 [expr {$x0 + 0.8}] [expr {$gate_y - 0.15}] $cell_right [expr {$gate_y + 0.15}]
    via1 [expr {$x0 + 0.98}] $gate_y
    set trim_y($bit) $gate_y
}

# Label the ports on the cell edge
pin VSS metal1 $cell_left -1.85 $cell_right -1.15
for {set bit 0} {$bit < 5} {incr bit} {
    pin TRIM$bit metal2 [expr {$cell_right - 0.3}] [expr {$trim_y($bit) - 0.15}] $cell_right [expr {$trim_y($bit) + 0.15}]
}
for {set tap 0} {$tap <= 5} {incr tap} {
    pin S$tap metal2 $cell_left [expr {$y($tap) - 0.15}] [expr {$cell_left + 0.3}] [expr {$y($tap) + 0.15}]
}

# Write the GDS
select top cell
puts "layout: $cell is [box values]"
write_gds $cell
quit -noprompt
