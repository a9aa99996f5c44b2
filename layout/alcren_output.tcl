# Output branch

set cell alcren_output
source layout/common.tcl
puts "layout: drawing $cell"
load $cell
units microns
snap internal

proc via1 {x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via1
}

# Move a placed device so that its lower-left corner is at x y
proc place {name x y} {
    select cell $name
    move to $x $y
    select cell $name
    lassign [box values] x1 y1 x2 y2
    puts "layout: $name at $x1 $y1 $x2 $y2"
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
}

# Row order of the string
# Slots 0 and 62 are the end dummies. Each segment's units sit at the
# centres of equal bins along the row, mirrored about its middle, and the
# 30 units of the fixed part fill the rest.
set units 61
set middle [expr {($units + 1) / 2.0}]
for {set slot 1} {$slot <= $units} {incr slot} { set owner($slot) F }
foreach {segment count} {B0 1 B1 2 B2 4 B3 8 B4 16} {
    for {set index 0} {$index < $count} {incr index} {
        set target [expr {0.5 + ($index + 0.5) * $units / double($count)}]
        if {$target > $middle} {
            set slot [expr {$units + 1 - round($units + 1 - $target)}]
        } else {
            set slot [expr {round($target)}]
        }
        set step 1
        while {$owner($slot) ne "F"} {
            set slot [expr {$slot + $step}]
            set step [expr {$step > 0 ? -$step - 1 : -$step + 1}]
        }
        set owner($slot) $segment
    }
}
set order {}
for {set slot 1} {$slot <= $units} {incr slot} { lappend order $owner($slot) }
puts "layout: row order $order"

# Place the string as one row of 63 units
# The row's top is held at 15.26 um and the gap left below it is kept,
# because MD, not the row, sets the height between the two channels.
set pitch 1.48
set row_top 15.26
box 0 0 0 0
magic::gencell sg13g2::rppd RSTRING w 1 l 12 nx [expr {$units + 2}] bar 0 guard 0
lassign [place RSTRING 0 0] - - - - - row_height
set row_bottom [expr {$row_top - $row_height}]
place RSTRING 0 $row_bottom
proc pad_x {slot} { return [expr {$slot * $::pitch + 0.5}] }

# Chain each group through its units in row order
# Each group enters its first unit on the side given and leaves its last
# unit towards the next tap. VREF and S0 land on the top side and S1 to S4
# on the bottom side. S5 lands on both, as the fixed part has an even count.
foreach {group first last side} {F VREF S5 top B4 S5 S4 bottom B3 S4 S3 bottom
                                 B2 S3 S2 bottom B1 S2 S1 bottom B0 S1 S0 bottom} {
    set members {}
    for {set slot 1} {$slot <= $units} {incr slot} {
        if {$owner($slot) eq $group} { lappend members $slot }
    }
    lappend terminals($side,$first) [lindex $members 0]
    set index 0
    foreach slot $members {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set next [lindex $members [incr index]]
        if {$next eq ""} {
            lappend terminals($side,$last) $slot
        } else {
            lappend terminals($side,${group}_$index) $slot $next
        }
    }
}

# Edges of the cell
# The right edge is fixed well past MD, because the top runs its VDD trunk
# and tap columns just right of this cell and they must clear the OTA and
# the start-up above it.
set cell_left -1.0
set cell_right 122.28

# Left edge of MD, past the end dummy, and the riser column between them
set md_x [expr {($units + 2) * $pitch + 1.6}]
set riser_x [expr {$md_x - 1.0}]

# Assign channel tracks
# Tap nets run to the edge of their port, so VREF reaches the left side
# and the taps S1 to S5 the right side. S0 stops on the guard ring of MD,
# and a tap in the top channel stops on the riser, because MD blocks the
# way to the right edge.
set edge_left [expr {$cell_left - $pitch}]
set edge_right [expr {$cell_right + $pitch}]
foreach side {top bottom} {
    set spans {}
    foreach key [array names terminals $side,*] {
        set net [lindex [split $key ,] 1]
        set xs {}
        foreach slot $terminals($key) { lappend xs [pad_x $slot] }
        switch -glob -- $net {
            VREF { lappend xs $edge_left }
            S0 { lappend xs $md_x }
            S[1-5] { lappend xs [expr {$side eq "top" ? $riser_x : $edge_right}] }
        }
        set xs [lsort -real $xs]
        lappend spans [list [lindex $xs 0] [lindex $xs end] $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 1.0} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        set track_of($side,$net) $track
    }
    set tracks($side) [llength $ends]
    puts "layout: $side channel uses $tracks($side) tracks"
}
proc track_y {side track} {
    if {$side eq "top"} {
        return [expr {$::row_top + 0.7 + 0.7 * $track}]
    }
    return [expr {-0.5 - 0.7 * $track}]
}

# Draw the tracks on Metal1 and drop Metal2 stubs onto the pads
foreach key [array names terminals] {
    lassign [split $key ,] side net
    set y [track_y $side $track_of($side,$net)]
    set xs {}
    foreach slot $terminals($key) {
        set x [pad_x $slot]
        lappend xs $x
        if {$side eq "top"} {
            rect metal2 [expr {$x - 0.15}] [expr {$row_top - 0.36}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$row_bottom + 0.36}]
        }
        via1 $x $y
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    switch -glob -- $net {
        VREF { set x1 $cell_left }
        S0 { set x2 [expr {$md_x + 0.77}] }
        S[1-5] { set x2 [expr {$side eq "top" ? $riser_x + 0.15 : $cell_right}] }
    }
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set track_y($side,$net) $y
}

# Drop taps from the top channel to their bottom tracks on the riser
foreach key [array names track_y top,S\[1-5\]] {
    set net [lindex [split $key ,] 1]
    set top_y $track_y($key)
    set bottom_y $track_y(bottom,$net)
    rect metal2 [expr {$riser_x - 0.15}] [expr {$bottom_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$top_y + 0.15}]
    via1 $riser_x $top_y
    via1 $riser_x $bottom_y
}

# Place MD beside the row, in its own well
# MD is drawn as two 16.8 um fingers, which LVS merges into the 33.6 um
# device, to keep it below the supply rail. The top of its ring is level
# with the highest top track, so the S0 track always ends on the ring. The
# wiring of MD and MP3 uses offsets from the centre of the generator's
# drawing at these sizes, so it must be redrawn if a size changes.
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_pmos MD w 16.8 l 2.8 nf 2 guard 1
set md_y [expr {[track_y top [expr {$tracks(top) - 1}]] + 0.15 - 18.83}]
lassign [place MD $md_x $md_y] mx my

# Tap the substrate under the bottom channel
set vss_y [expr {[track_y bottom [expr {$tracks(bottom) - 1}]] - 1.0}]
box [expr {$cell_left + 0.2}] [expr {$vss_y - 0.15}] [expr {$cell_right - 0.2}] [expr {$vss_y + 0.15}]
sg13g2::subconn_draw
rect metal1 $cell_left [expr {$vss_y - 0.3}] $cell_right [expr {$vss_y + 0.3}]

# Tie both ends of each dummy to VSS
foreach slot [list 0 [expr {$units + 1}]] {
    set x [pad_x $slot]
    rect metal2 [expr {$x - 0.15}] [expr {$vss_y - 0.15}] [expr {$x + 0.15}] [expr {$row_top - 0.02}]
    via1 $x $vss_y
}

# Tie both sources of MD to its ring
# The fingers are source, drain, source.
foreach side {-1 1} {
    rect metal1 [expr {$mx + $side * 3.7}] [expr {$my - 0.5}] [expr {$mx + $side * 3.2}] [expr {$my + 0.5}]
}

# Join the drain and both gates of MD and run them down to VSS
rect metal2 [expr {$mx - 2.88}] [expr {$my - 8.765}] [expr {$mx + 2.88}] [expr {$my - 8.475}]
rect metal2 [expr {$mx - 0.3}] [expr {$my - 8.765}] [expr {$mx + 0.3}] [expr {$my - 8.3}]
rect metal2 [expr {$mx - 0.2}] [expr {$vss_y - 0.15}] [expr {$mx + 0.2}] [expr {$my - 8.6}]
via1 $mx $vss_y

# Bring S0 out to the right side
rect metal1 [expr {$mx + 3.69}] [expr {$my - 0.15}] $cell_right [expr {$my + 0.15}]

# Place MP3 above the top channel, as two 2/8 um fingers like MP1 and MP2
# The fingers are drain, source, drain; the gates have contacts at both ends.
set band [expr {[track_y top [expr {$tracks(top) - 1}]] + 0.9}]
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_pmos MP3 w 2 l 8 nf 2 guard 1
lassign [place MP3 0.4 $band] px py x1 y1 x2 mp3_top
set vdd_y [expr {$mp3_top + 0.6}]

# Join the two drains on Metal3 and run the left one down to VREF
rect metal2 [expr {$px - 8.48}] [expr {$py - 0.8}] [expr {$px - 8.28}] [expr {$py - 0.4}]
rect metal2 [expr {$px + 8.28}] [expr {$py - 0.8}] [expr {$px + 8.48}] [expr {$py - 0.4}]
rect metal3 [expr {$px - 8.58}] [expr {$py - 0.8}] [expr {$px + 8.58}] [expr {$py - 0.4}]
box [expr {$px - 8.48}] [expr {$py - 0.7}] [expr {$px - 8.28}] [expr {$py - 0.5}]
paint via2
box [expr {$px + 8.28}] [expr {$py - 0.7}] [expr {$px + 8.48}] [expr {$py - 0.5}]
paint via2
rect metal2 0.0 [expr {$py - 0.15}] [expr {$px - 8.28}] [expr {$py + 0.15}]
rect metal2 -0.3 [expr {$track_y(top,VREF) - 0.15}] 0.0 [expr {$py + 0.15}]
via1 -0.15 $track_y(top,VREF)

# Tie the source to the supply rail over Metal3
rect metal3 [expr {$px - 0.2}] [expr {$py + 0.3}] [expr {$px + 0.2}] [expr {$vdd_y + 0.2}]
box [expr {$px - 0.1}] [expr {$py + 0.4}] [expr {$px + 0.1}] [expr {$py + 0.6}]
paint via2
rect metal2 [expr {$px - 0.25}] [expr {$vdd_y - 0.2}] [expr {$px + 0.25}] [expr {$vdd_y + 0.2}]
box [expr {$px - 0.1}] [expr {$vdd_y - 0.1}] [expr {$px + 0.1}] [expr {$vdd_y + 0.1}]
paint via2
via1 $px $vdd_y

# Join the gates above the ring and bring them out to the left side
set pg_y [expr {$py + 1.95}]
foreach dx {-4.19 4.19} {
    rect metal2 [expr {$px + $dx - 0.15}] [expr {$py + 1.075}] [expr {$px + $dx + 0.15}] [expr {$pg_y + 0.15}]
}
rect metal2 $cell_left [expr {$pg_y - 0.15}] [expr {$px + 4.34}] [expr {$pg_y + 0.15}]

# Supply rail on top, tied to the ring of MP3
rect metal1 $cell_left [expr {$vdd_y - 0.3}] $cell_right [expr {$vdd_y + 0.3}]
rect metal1 [expr {$px + 6.0}] [expr {$py + 1.6}] [expr {$px + 6.4}] $vdd_y

# Label the ports on the cell edge
pin VDD metal1 $cell_left [expr {$vdd_y - 0.3}] $cell_right [expr {$vdd_y + 0.3}]
pin VSS metal1 $cell_left [expr {$vss_y - 0.3}] $cell_right [expr {$vss_y + 0.3}]
pin PG metal2 $cell_left [expr {$pg_y - 0.15}] [expr {$cell_left + 0.3}] [expr {$pg_y + 0.15}]
pin VREF metal1 $cell_left [expr {$track_y(top,VREF) - 0.15}] [expr {$cell_left + 0.3}] [expr {$track_y(top,VREF) + 0.15}]
pin S0 metal1 [expr {$cell_right - 0.3}] [expr {$my - 0.15}] $cell_right [expr {$my + 0.15}]
foreach net {S1 S2 S3 S4 S5} {
    pin $net metal1 [expr {$cell_right - 0.3}] [expr {$track_y(bottom,$net) - 0.15}] $cell_right [expr {$track_y(bottom,$net) + 0.15}]
}

# Write the GDS
select top cell
puts "layout: $cell is [box values]"
write_gds $cell
quit -noprompt
