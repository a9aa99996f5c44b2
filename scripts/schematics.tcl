#!/usr/bin/env tclsh
# Output branch schematic and symbol

# Only the output branch is typed out. The other leaf schematics are drawn
# by hand in xschem and are never written here.

# Each device row: instance, kind, sizes, pins in symbol order, reason.
# Kinds: pmos (pins D G S B) and rppd (pins P M, body VSS).

set cells {}

proc cell {name ports devices} {
    lappend ::cells $name
    set ::ports($name) $ports
    set ::devices($name) $devices
}

# The string unit equals an RS unit. RS of ten units sets the core current,
# so one unit carries a tenth of the pair's gate-source difference, a trim
# step near 5.9 mV (58.9 mV over ten units at 27 C).
set unit_sizes {w=1u l=12u}

# Chain of equal rppd units from net first to net last
proc string_units {prefix count first last reason} {
    set rows {}
    set upper $first
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $last : "${prefix}_$index"}]
        lappend rows [list R${prefix}$index rppd $::unit_sizes [list $upper $lower] \
            [expr {$index == 1 ? $reason : ""}]]
        set upper $lower
    }
    return $rows
}

# Output branch
set output_rows [list \
    {MP3 pmos {w=4u l=8u ng=2} {VREF PG VDD VDD} {mirror of MP1, 1:1, two 2 um fingers as MP1}} \
    {MD pmos {w=33.6u l=2.8u} {VSS VSS S0 S0} {diode, own well at S0, sets the flat point, centred between ss and ff}} \
]
foreach row [string_units F 30 VREF S5 {fixed part, 30 units, centres the reach on the corners}] { lappend output_rows $row }
foreach {segment count} {4 16 3 8 2 4 1 2 0 1} {
    set upper S[expr {$segment + 1}]
    set reason "segment $segment, $count units"
    foreach row [string_units B$segment $count $upper S$segment $reason] { lappend output_rows $row }
}
lappend output_rows [list RDUM1 rppd $unit_sizes {VSS VSS} {end dummy of the row, tied off}]
lappend output_rows [list RDUM2 rppd $unit_sizes {VSS VSS} {}]
cell alcren_output {VDD VSS PG VREF S0 S1 S2 S3 S4 S5} $output_rows

# Symbol and pin offsets of each kind
array set symbol {
    pmos sg13g2_pr/sg13_hv_pmos.sym
    rppd sg13g2_pr/rppd.sym
}
array set offsets {
    pmos {{20 30} {-20 0} {20 -30} {20 0}}
    rppd {{0 -30} {0 30}}
}

proc attributes {name kind sizes} {
    switch $kind {
        pmos {
            array set value {ng 1 m 1}
            foreach pair $sizes { lassign [split $pair =] key number; set value($key) $number }
            return "name=$name w=$value(w) l=$value(l) ng=$value(ng) m=$value(m) model=sg13_hv_$kind spiceprefix=X"
        }
        rppd {
            array set value {}
            foreach pair $sizes { lassign [split $pair =] key number; set value($key) $number }
            return "name=$name w=$value(w) l=$value(l) model=rppd body=VSS spiceprefix=X b=0 m=1"
        }
        default {
            error "schematics: no symbol for kind $kind of $name"
        }
    }
}

# Write one schematic
proc write_schematic {cell folder} {
    set out [open [file join $folder $cell.sch] w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
    puts $out "T {$cell, typed out by scripts/schematics.tcl} 0 -260 0 0 0.5 0.5 {}"

    # place ports
    set y -200
    set label 0
    foreach port $::ports($cell) {
        puts $out "C {devices/iopin.sym} 0 $y 0 0 {name=p[incr label] lab=$port}"
        incr y 20
    }

    # place devices in rows of four
    set column 0
    set row 0
    foreach device $::devices($cell) {
        lassign $device name kind sizes pins reason
        set x [expr {200 + $column * 450}]
        set y [expr {$row * 160}]
        puts $out "C {$::symbol($kind)} $x $y 0 0 {[attributes $name $kind $sizes]}"
        foreach pin $pins offset $::offsets($kind) {
            lassign $offset dx dy
            puts $out "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l[incr label] sig_type=std_logic lab=$pin}"
        }
        if {$reason ne ""} {
            puts $out "T {$reason} [expr {$x + 60}] [expr {$y - 10}] 0 0 0.2 0.2 {}"
        }
        if {[incr column] == 4} { set column 0; incr row }
    }
    close $out
}

# Write one symbol, ports down the left and right sides
proc write_symbol {cell folder} {
    set ports $::ports($cell)
    set half [expr {([llength $ports] + 1) / 2}]
    set height [expr {$half * 20 + 20}]
    set out [open [file join $folder $cell.sym] w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    puts $out "V {}\nS {}\nE {}"
    puts $out "P 4 5 -60 -20 60 -20 60 $height -60 $height -60 -20 {}"
    puts $out "T {@symname} -50 [expr {$height + 5}] 0 0 0.2 0.2 {}"
    puts $out "T {@name} -50 -35 0 0 0.2 0.2 {}"
    set index 0
    foreach port $ports {
        if {$index < $half} {
            set x -80; set y [expr {$index * 20}]; set align 0; set tx -55
        } else {
            set x 80; set y [expr {($index - $half) * 20}]; set align 1; set tx 55
        }
        puts $out "L 4 [expr {$x < 0 ? -80 : 60}] $y [expr {$x < 0 ? -60 : 80}] $y {}"
        puts $out "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}"
        puts $out "T {$port} $tx [expr {$y - 6}] 0 $align 0.15 0.15 {}"
        incr index
    }
    close $out
}

# Write every typed-out cell
set folder [expr {$argc > 0 ? [lindex $argv 0] : "xschem"}]
file mkdir $folder
foreach cell $cells {
    puts "schematics: $cell"
    write_schematic $cell $folder
    write_symbol $cell $folder
}
