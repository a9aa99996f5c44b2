# Synthetic trim code change waveforms

# This script writes the .txt cases beside it. Run it again with tclsh
# after changing a case, and commit the cases with it.

set folder [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $folder]]] scripts settle.tcl]

set header {time v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)}
set supply 3.3
set changes {70 140 210}
set codes {16 31 0 16}
set levels {1.000 0.910 1.080 1.000}
set pin_edge 0.002

# Value at a time in us of a wave given as {us value} corners
proc at {wave microseconds} {
    set times [lmap point $wave {lindex $point 0}]
    set values [lmap point $wave {lindex $point 1}]
    return [settle::value_at $times $values $microseconds]
}

# One trim pin, following the supply ramp while its bit is set
#
# A lag {bit change delay} moves that pin's edge at that change (1 to 3)
# by the delay in us.
proc pin_wave {bit codes {lag {}} {high {}}} {
    global supply changes pin_edge
    if {$high eq ""} {
        set high $supply
    }
    set previous [expr {([lindex $codes 0] >> $bit) & 1}]
    set wave [list {0 0} [list 10 [expr {$previous * $supply}]]]
    set number 0
    foreach change $changes code [lrange $codes 1 end] {
        incr number
        set state [expr {($code >> $bit) & 1}]
        if {$state == $previous} {
            continue
        }
        if {[lrange $lag 0 1] eq [list $bit $number]} {
            set change [expr {$change + [lindex $lag 2]}]
        }
        lappend wave [list $change [expr {$previous ? $high : 0}]] \
            [list [expr {$change + $pin_edge}] [expr {$state ? $high : 0}]]
        set previous $state
    }
    return $wave
}

# VREF from the power-up through the three changes
#
# Each shape {kick peak excursion recovery} takes VREF from the level
# before to a kick against the change at the end of the pin edge, then to
# the excursion beyond the new level after peak us, and back to the new
# level over recovery us. Voltages are in mV.
proc vref_wave {shapes {levels {}}} {
    global changes pin_edge
    if {$levels eq ""} {
        set levels $::levels
    }
    set wave [list {0 0} [list 15 [lindex $levels 0]]]
    foreach change $changes shape $shapes before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lassign $shape kick peak excursion recovery
        set sense [expr {$after > $before ? 1 : -1}]
        lappend wave [list $change $before] \
            [list [expr {$change + $pin_edge}] [expr {$before - $sense * $kick * 1e-3}]] \
            [list [expr {$change + $peak}] [expr {$after + $sense * $excursion * 1e-3}]] \
            [list [expr {$change + $peak + $recovery}] $after]
    }
    return $wave
}

# Write one run in the layout of ngspice's wrdata
proc write_case {name args} {
    global folder header supply codes
    set options [dict merge [list \
        -end 280 \
        -codes $codes \
        -vref [vref_wave {{12 0.5 20 2.0} {100 1.0 30 3.0} {10 0.5 15 1.0}}] \
        -idd {{0 0} {10 12e-6}} \
        -pg {{0 0} {10 1.28}} \
        -offset {{0 0} {10 0.7e-3}} \
        -lag {} \
        -weak {} \
        -edit {}] $args]
    set end [dict get $options -end]
    set vdd [list {0 0} [list 10 $supply] [list $end $supply]]
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set high {}
        if {[lindex [dict get $options -weak] 0] == $bit} {
            set high [lindex [dict get $options -weak] 1]
        }
        lappend pins [pin_wave $bit [dict get $options -codes] [dict get $options -lag] $high]
    }
    set waves [list $vdd [dict get $options -vref] [dict get $options -idd] \
        [dict get $options -pg] [dict get $options -offset] {*}$pins]

    # sample every 5 us and at every corner
    set times {}
    for {set t 0} {$t <= $end} {incr t 5} {
        lappend times $t
    }
    foreach wave $waves {
        foreach point $wave {
            if {[lindex $point 0] <= $end} {
                lappend times [lindex $point 0]
            }
        }
    }
    set times [lsort -real -unique $times]

    # format the lines, then garble them if asked
    set lines [list [join [lmap column $header {format " %-16s" $column}] ""]]
    foreach t $times {
        set gate [at [dict get $options -pg] $t]
        set row [list [expr {$t * 1e-6}] [at $vdd $t] [at [dict get $options -vref] $t] \
            [expr {-[at [dict get $options -idd] $t]}] $gate \
            [expr {$gate + [at [dict get $options -offset] $t]}]]
        foreach pin $pins {
            lappend row [at $pin $t]
        }
        lappend lines [join [lmap value $row {format " %.9e" $value}] ""]
    }
    if {[dict get $options -edit] ne ""} {
        set lines [apply [list lines [dict get $options -edit]] $lines]
    }

    set channel [open [file join $folder $name.txt] w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    puts "wrote $name.txt"
}

# Write the known answer
#
# The changes settle in 1.589, 2.919 and 0.832333 us from the middle of
# the pin edges, with excursions of 20, 30 and 15 mV.
write_case known

# Write the worst settling and excursion first, then last
write_case longest_first -vref [vref_wave {{12 0.5 40 4.0} {20 0.5 20 1.0} {10 0.5 15 1.0}}]
write_case longest_last -vref [vref_wave {{12 0.5 15 1.0} {20 0.5 20 1.0} {10 0.5 40 4.0}}]

# Write a VREF that reaches each level from one side
write_case one_sided -vref [vref_wave {{0 1.0 0 0.5} {0 1.0 0 0.5} {0 1.0 0 0.5}}]

# Write register outputs that do not switch together
write_case staggered -lag {4 2 0.3}
write_case skewed -lag {4 2 0.0005}

# Write levels that only the window of their own code admits
write_case wide_levels -vref [vref_wave {{12 0.5 20 2.0} {100 1.0 30 3.0} {10 0.5 15 1.0}} \
    {1.000 0.800 1.200 1.000}]

# Write the runs that are not live or not settled
write_case dead -vref {{0 0} {15 0.002}} -idd {{0 0} {10 0.05e-6}} -pg {{0 0}} -offset {{0 0}}
write_case stuck -vref {{0 0} {10 3.3}} -pg {{0 0} {10 0.4}} -offset {{0 0} {10 2.9}}
write_case frozen -vref {{0 0} {15 1.0}}
write_case low_at_zero -vref [vref_wave {{12 0.5 20 2.0} {100 1.0 30 3.0} {10 0.5 15 1.0}} \
    {1.000 0.850 0.920 1.000}]
write_case ringing -vref [lsort -real -index 0 [concat \
    [vref_wave {{12 0.5 20 2.0} {100 1.0 30 3.0} {10 0.5 15 1.0}}] \
    {{150 1.080} {160 1.095} {170 1.065} {180 1.095} {190 1.065} {200 1.095} {209 1.080}}]]

# Write the runs whose codes or holds are wrong
write_case wrong_code -codes {16 31 1 16}
write_case no_change -codes {16 16 16 16} -vref {{0 0} {15 1.0}}
write_case slow_register -lag {4 2 5.0}
write_case short_run -end 240
write_case weak_pin -weak {2 2.5}

# Write garbled copies of the known answer
write_case garbled_nan -edit {lset lines 30 [regsub {\S+$} [lindex $lines 30] nan]}
write_case garbled_fields -edit {lset lines 30 [regsub {\s+\S+$} [lindex $lines 30] {}]}
write_case garbled_message -edit {lset lines 30 " Reference value :  1.95000e-04"}
write_case no_trim4 -edit {lmap line $lines {regsub {\s+\S+$} [string trimright $line] {}}}
write_case header_only -edit {lrange $lines 0 0}
write_case empty -edit {list}
