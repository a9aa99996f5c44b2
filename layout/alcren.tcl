# Alcren top level

set cell alcren
source layout/common.tcl
puts "layout: drawing $cell"
drc off
units microns
snap internal

# Read the leaves
# Read-only cells are written back byte for byte, so the EXTBlock that the
# leaf scripts added over their rppd bodies survives in the top.
set leaves {alcren_filter alcren_startup alcren_core alcren_ota alcren_output alcren_trim}
gds readonly true
foreach leaf $leaves {
    gds read build/gds/$leaf.gds
    puts "layout: read build/gds/$leaf.gds"
}
load $cell
units microns
snap internal

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 or via2 centred on x y, with pads of the minimum area on both metals
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    square $lower $x $y 0.2
    square $upper $x $y 0.2
    square via$level $x $y 0.13
}

# Via1 and via2 stacked, from Metal1 up to Metal3
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

proc tag {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
}

# Record each leaf's extent and port boxes, in its own coordinates
set ports {
    alcren_filter {VDD VSS VDDF}
    alcren_startup {VDD VSS PG NG}
    alcren_core {VDD VSS NG PG D2}
    alcren_ota {VDD VSS INP INN BIAS OUT}
    alcren_output {VDD VSS PG VREF S0 S1 S2 S3 S4 S5}
    alcren_trim {VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 S0 S1 S2 S3 S4 S5}
}
foreach {leaf names} $ports {
    load $leaf
    select top cell
    set extent($leaf) [box values]
    foreach name $names {
        findlabel $name
        set port($leaf,$name) [box values]
    }
    select clear
}
load $cell
units microns
snap internal

proc extent {leaf side} {
    lassign $::extent($leaf) left bottom right top
    return [set $side]
}

# Edge or centre of a leaf's port, in the top's coordinates once placed
proc edge {leaf name side} {
    lassign $::port($leaf,$name) left bottom right top
    set value [set $side]
    if {$side in {left right}} {
        return [expr {$::origin_x($leaf) + $value}]
    }
    return [expr {$::origin_y($leaf) + $value}]
}
proc middle {leaf name axis} {
    lassign $::port($leaf,$name) left bottom right top
    if {$axis eq "x"} {
        return [expr {$::origin_x($leaf) + ($left + $right) / 2.0}]
    }
    return [expr {$::origin_y($leaf) + ($bottom + $top) / 2.0}]
}

# Floor plan
set ring_width 1.0
set gap 3.0
set column_left 9.0
set jog_width 9.0

# Column on the left, bottom to top: output, OTA, core
set origin_x(alcren_output) [expr {$column_left - [extent alcren_output left]}]
set origin_y(alcren_output) [expr {$ring_width + $gap - [extent alcren_output bottom]}]
set origin_x(alcren_ota) [expr {$column_left - [extent alcren_ota left]}]
set origin_y(alcren_ota) [expr {$origin_y(alcren_output) + [extent alcren_output top] + $gap - [extent alcren_ota bottom]}]
set origin_x(alcren_core) [expr {$column_left - [extent alcren_core left]}]
set origin_y(alcren_core) [expr {$origin_y(alcren_ota) + [extent alcren_ota top] + $gap - [extent alcren_core bottom]}]

# Start-up right of the core's array and above its RG, with the VDD rails level
set origin_x(alcren_startup) [expr {[edge alcren_core D2 right] + $gap - [extent alcren_startup left]}]
set origin_y(alcren_startup) 0
set origin_y(alcren_startup) [expr {[middle alcren_core VDD y] - [middle alcren_startup VDD y]}]

# Filter right of the OTA's Miller capacitor, its tower beside the core's
# RG and under the start-up. The VDDF port spans the gap between the
# filter's two banks, and the OTA's VDD rail runs out to the trunk through
# that gap.
set origin_x(alcren_filter) [expr {$origin_x(alcren_startup) + [extent alcren_startup right] + 1.7 - [extent alcren_filter right]}]
set origin_y(alcren_filter) 0
set origin_y(alcren_filter) [expr {[middle alcren_ota VDD y] - [middle alcren_filter VDDF y]}]

# Trim right of the output. Its lowest tap sits just above the output's
# taps S1 to S5 and its highest below S0, so no jog between the two cells
# crosses another on Metal2.
set origin_x(alcren_trim) [expr {$origin_x(alcren_output) + [extent alcren_output right] + $jog_width - [extent alcren_trim left]}]
set origin_y(alcren_trim) 0
set highest_low_tap [tcl::mathfunc::max {*}[lmap net {S1 S2 S3 S4 S5} {middle alcren_output $net y}]]
set origin_y(alcren_trim) [expr {$highest_low_tap + 0.9 - [middle alcren_trim S0 y]}]

set width [expr {$origin_x(alcren_trim) + [extent alcren_trim right] + $gap + $ring_width}]
set height [expr {$origin_y(alcren_core) + [extent alcren_core top] + $gap + $ring_width}]
puts "layout: block is $width by $height um"

# Place the leaves
foreach {leaf instance} {alcren_output xoutput alcren_trim xtrim alcren_ota xota
                         alcren_core xcore alcren_startup xstartup alcren_filter xfilter} {
    box 0 0 0 0
    getcell $leaf child 0 0 parent $origin_x($leaf) $origin_y($leaf)
    identify $instance
    select cell $instance
    puts "layout: $instance at [box values]"
    select clear
}

# Substrate guard ring
puts "layout: guard ring"
foreach {x1 y1 x2 y2} [list 0.3 0.35 [expr {$width - 0.3}] 0.65 \
        0.3 [expr {$height - 0.65}] [expr {$width - 0.3}] [expr {$height - 0.35}] \
        0.35 0.3 0.65 [expr {$height - 0.3}] \
        [expr {$width - 0.65}] 0.3 [expr {$width - 0.35}] [expr {$height - 0.3}]] {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}
rect metal1 0 0 $width $ring_width
rect metal1 0 [expr {$height - $ring_width}] $width $height
rect metal1 0 0 $ring_width $height
rect metal1 [expr {$width - $ring_width}] 0 $width $height

# Trunks in the left channel, one Metal3 column a net
set trunk(PG) 3.5
set trunk(D2) 5.0
set trunk(NG) 6.5
proc trunk {net bottom top} {
    set x $::trunk($net)
    rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    set y [expr {($bottom + $top) / 2.0}]
    tag $net metal3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
}

# Bring a Metal1 bus at the OTA's left edge out to a trunk
proc ota_input {name net} {
    set x $::trunk($net)
    set y [middle alcren_ota $name y]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [edge alcren_ota $name right] [expr {$y + 0.2}]
    stack $x $y
}

# Bring a Metal2 track at the core's left edge out to a trunk
proc core_track {net} {
    set x $::trunk($net)
    set y [middle alcren_core $net y]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [edge alcren_core $net right] [expr {$y + 0.25}]
    via 2 $x $y
}

puts "layout: PG, D2 and NG"
trunk PG [middle alcren_output PG y] [middle alcren_core PG y]
trunk D2 [middle alcren_ota INN y] [middle alcren_core PG y]
trunk NG [middle alcren_ota OUT y] [middle alcren_core NG y]
foreach net {PG NG} {
    core_track $net
}

# D2 into the core on Metal4, over PG
set y [middle alcren_core PG y]
via 3 $trunk(D2) $y
rect metal4 [expr {$trunk(D2) - 0.2}] [expr {$y - 0.25}] [expr {$origin_x(alcren_core) + 1.0}] [expr {$y + 0.25}]

# PG to the gate of the output mirror
set y [middle alcren_output PG y]
rect metal2 [expr {$trunk(PG) - 0.2}] [expr {$y - 0.15}] [edge alcren_output PG right] [expr {$y + 0.15}]
via 2 $trunk(PG) $y

# OTA input INP to PG
ota_input INP PG

# OTA input INN to D2
ota_input INN D2

# OTA tail bias to PG and OTA output to NG
ota_input BIAS PG
ota_input OUT NG

# Start-up PG, from the right end of the core's PG track up to the sense gate
set core_right [edge alcren_core D2 right]
set pg_x [expr {$core_right + 1.3}]
set core_pg_y [middle alcren_core PG y]
set startup_pg_x [middle alcren_startup PG x]
set startup_pg_y [middle alcren_startup PG y]
rect metal2 [expr {$core_right - 0.5}] [expr {$core_pg_y - 0.25}] [expr {$pg_x + 0.2}] [expr {$core_pg_y + 0.25}]
rect metal2 [expr {$pg_x - 0.2}] [expr {$core_pg_y - 0.25}] [expr {$pg_x + 0.2}] [expr {$startup_pg_y + 0.2}]
rect metal2 [expr {$pg_x - 0.2}] [expr {$startup_pg_y - 0.2}] $startup_pg_x [expr {$startup_pg_y + 0.2}]
via 1 $startup_pg_x $startup_pg_y

# Start-up NG, back over the start-up on Metal3 to the right end of the
# core's NG track
set ng_x [expr {$core_right + 2.3}]
set core_ng_y [middle alcren_core NG y]
set startup_ng_y [middle alcren_startup NG y]
set ng_stack [expr {[edge alcren_startup NG right] + 1.4}]
rect metal1 [edge alcren_startup NG left] [expr {$startup_ng_y - 0.15}] $ng_stack [expr {$startup_ng_y + 0.15}]
stack $ng_stack $startup_ng_y
rect metal3 [expr {$ng_x - 0.2}] [expr {$startup_ng_y - 0.2}] $ng_stack [expr {$startup_ng_y + 0.2}]
rect metal3 [expr {$ng_x - 0.2}] [expr {$startup_ng_y - 0.2}] [expr {$ng_x + 0.2}] [expr {$core_ng_y + 0.2}]
rect metal2 [expr {$core_right - 0.5}] [expr {$core_ng_y - 0.25}] [expr {$ng_x + 0.2}] [expr {$core_ng_y + 0.25}]
via 2 $ng_x $core_ng_y
set x [expr {($ng_x + $ng_stack) / 2.0}]
tag NG metal3 [expr {$x - 0.5}] [expr {$startup_ng_y - 0.2}] [expr {$x + 0.5}] [expr {$startup_ng_y + 0.2}]

# String taps from the output to the trim switches
# Each tap leaves the output on Metal1, climbs on Metal3 in its own column
# and enters the trim cell on Metal2.
puts "layout: string taps"
set output_right [edge alcren_output S0 right]
for {set tap 0} {$tap <= 5} {incr tap} {
    set net S$tap
    set x [expr {$output_right + 1.2 + $tap}]
    set from [middle alcren_output $net y]
    set to [middle alcren_trim $net y]
    rect metal1 [edge alcren_output $net left] [expr {$from - 0.15}] $x [expr {$from + 0.15}]
    stack $x $from
    rect metal3 [expr {$x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($from, $to) + 0.2}]
    via 2 $x $to
    rect metal2 $x [expr {$to - 0.15}] [edge alcren_trim $net right] [expr {$to + 0.15}]
    set y [expr {($from + $to) / 2.0}]
    tag $net metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# Trim pins out to the right edge
for {set bit 0} {$bit <= 4} {incr bit} {
    set y [middle alcren_trim TRIM$bit y]
    rect metal2 [edge alcren_trim TRIM$bit left] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# VREF out to the left edge on Metal2, across the ring
set vref_x 7.8
set y [middle alcren_output VREF y]
rect metal1 [expr {$vref_x - 0.2}] [expr {$y - 0.15}] [edge alcren_output VREF right] [expr {$y + 0.15}]
via 1 $vref_x $y
rect metal2 0 [expr {$y - 0.2}] $vref_x [expr {$y + 0.2}]

# VDD from the pin down to the filter alone, right of the start-up's NG stack
puts "layout: supplies"
set vdd_x [expr {$ng_stack + 1.5}]
set filter_vdd_y [middle alcren_filter VDD y]
rect metal2 [edge alcren_filter VDD left] [expr {$filter_vdd_y - 0.2}] [expr {$vdd_x + 0.5}] [expr {$filter_vdd_y + 0.2}]
rect metal2 [expr {$vdd_x - 0.5}] [expr {$filter_vdd_y - 0.2}] [expr {$vdd_x + 0.5}] $height

# VDDF trunk right of the VDD line, joined to the filter and to the rails
# of the output, the OTA and the start-up
set vddf_x [expr {$vdd_x + 2.5}]
set output_vdd_y [middle alcren_output VDD y]
set startup_vdd_y [middle alcren_startup VDD y]
rect metal2 [expr {$vddf_x - 0.5}] [expr {$output_vdd_y - 0.3}] [expr {$vddf_x + 0.5}] [expr {$startup_vdd_y + 0.3}]
foreach leaf {alcren_output alcren_ota alcren_startup} {
    set from [expr {$origin_x($leaf) + [extent $leaf right] - 0.5}]
    rect metal1 $from [edge $leaf VDD bottom] [expr {$vddf_x + 0.5}] [edge $leaf VDD top]
    via 1 $vddf_x [middle $leaf VDD y]
}
set y [middle alcren_filter VDDF y]
rect metal2 [edge alcren_filter VDDF left] [expr {$y - 0.2}] $vddf_x [expr {$y + 0.2}]
tag VDDF metal2 [expr {$vddf_x - 0.5}] [expr {$y + 1.0}] [expr {$vddf_x + 0.5}] [expr {$y + 2.0}]

# Core VDD rail across to the start-up rail
rect metal1 [expr {$core_right - 1.0}] [edge alcren_core VDD bottom] [expr {$origin_x(alcren_startup) + 0.5}] [edge alcren_core VDD top]

# VSS rails down to the guard ring
set output_vss_top [edge alcren_output VSS top]
foreach x {20 70 120} {
    rect metal1 $x 0.5 [expr {$x + 2.0}] $output_vss_top
}
rect metal1 [expr {$origin_x(alcren_trim) + 2.0}] 0.5 [expr {$origin_x(alcren_trim) + 10.0}] [edge alcren_trim VSS top]
rect metal1 0.5 [edge alcren_ota VSS bottom] [expr {$origin_x(alcren_ota) + 0.5}] [edge alcren_ota VSS top]
rect metal1 0.5 [edge alcren_core VSS bottom] [expr {$origin_x(alcren_core) + 0.5}] [edge alcren_core VSS top]
set startup_right [expr {$origin_x(alcren_startup) + [extent alcren_startup right]}]
rect metal1 [expr {$startup_right - 0.5}] [edge alcren_startup VSS bottom] [expr {$width - 0.5}] [edge alcren_startup VSS top]

# Join the filter's VSS rail to the OTA's, just below it
set ota_right [expr {$origin_x(alcren_ota) + [extent alcren_ota right]}]
rect metal1 $origin_x(alcren_filter) [edge alcren_ota VSS bottom] $ota_right [edge alcren_filter VSS top]

# Label the ports on the block edge
puts "layout: ports"
pin VDD metal2 [expr {$vdd_x - 0.5}] [expr {$height - $ring_width}] [expr {$vdd_x + 0.5}] $height
pin VSS metal1 [expr {$width / 2.0 - 1.0}] 0 [expr {$width / 2.0 + 1.0}] $ring_width
set y [middle alcren_output VREF y]
pin VREF metal2 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
for {set bit 0} {$bit <= 4} {incr bit} {
    set y [middle alcren_trim TRIM$bit y]
    pin TRIM$bit metal2 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

finish $cell
