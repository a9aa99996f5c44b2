# Synthetic supply event waveforms

# This script writes the .txt cases beside it. Run it again with tclsh
# after changing a case, and commit the cases with it.

set folder [file dirname [file normalize [info script]]]
set header {time v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)}

# Piecewise-linear value from a list of {us value} corners
proc corners {points microseconds} {
    lassign [lindex $points 0] t0 v0
    if {$microseconds <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$microseconds <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($microseconds - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Sample times in us: a regular grid, every corner and any finer stretches
proc sample_times {first end step extra waves} {
    set times {}
    for {set index 0} {$first + $index * $step <= $end} {incr index} {
        lappend times [expr {$first + $index * $step}]
    }
    foreach {from to fine} $extra {
        for {set index 0} {$from + $index * $fine <= $to} {incr index} {
            lappend times [expr {$from + $index * $fine}]
        }
    }
    foreach wave $waves {
        foreach point $wave {
            set t [lindex $point 0]
            if {$t >= $first && $t <= $end} {
                lappend times [expr {double($t)}]
            }
        }
    }
    return [lsort -real -unique $times]
}

# Write one run in the layout of ngspice's wrdata
#
# Every waveform is a list of {us value} corners. The current is the
# part's draw, written with the source's sign, and D2 is given as its
# offset from PG. The run ends at the last corner of VDD.
proc write_case {name args} {
    global folder header
    set options [dict merge {
        -vref {{0 0} {15 1.0}}
        -idd {{0 0} {10 9.2e-6}}
        -pg {{0 0} {10 1.28}}
        -offset {{0 0} {10 0.7e-3}}
        -first 0
        -step 5
        -extra {}
        -order {0 1 2 3 4 5}
    } $args]
    set vdd [dict get $options -vdd]
    set vref [dict get $options -vref]
    set idd [dict get $options -idd]
    set pg [dict get $options -pg]
    set offset [dict get $options -offset]
    set order [dict get $options -order]
    set end [lindex $vdd end 0]
    set times [sample_times [dict get $options -first] $end [dict get $options -step] \
        [dict get $options -extra] [list $vdd $vref $idd $pg $offset]]

    set channel [open [file join $folder $name.txt] w]
    puts $channel [join [lmap position $order {format " %-16s" [lindex $header $position]}] ""]
    foreach t $times {
        set gate [corners $pg $t]
        set values [list [expr {$t * 1e-6}] [corners $vdd $t] [corners $vref $t] \
            [expr {-[corners $idd $t]}] $gate [expr {$gate + [corners $offset $t]}]]
        puts $channel [join [lmap position $order {format " %.9e" [lindex $values $position]}] ""]
    }
    close $channel
    puts "wrote $name.txt"
}

# Supplies with a power-up to the first level, a change at 300 us and a hold
proc supply {from to edge {end 450}} {
    return [list {0 0} [list 10 $from] [list 300 $from] [list [expr {300 + $edge}] $to] [list $end $to]]
}

# Write the falls
write_case fall_dip -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {306 0.97} {330 0.999}}
write_case fall_deep_first -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {303 0.96} {306 1.0} {320 1.0} {325 0.98} {330 1.0}}
write_case fall_deep_last -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {303 0.98} {306 1.0} {320 1.0} {325 0.96} {330 1.0}}
write_case fall_fast_dip -vdd [supply 3.6 2.4 1] \
    -vref {{0 0} {15 1.0} {300 1.0} {302 0.95} {320 1.0}}
write_case fall_no_drop -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {305 1.01} {320 1.0}}
write_case fall_uneven -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {290 1.0} {290.1 1.0015} {300 1.0015} {306 0.97} {330 1.002}} \
    -extra {290 300 0.1}
write_case fall_reordered -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {306 0.97} {330 0.999}} -order {0 5 2 4 1 3}

# Write the rises
write_case rise_overshoot -vdd [supply 2.4 3.6 10] \
    -vref {{0 0} {15 0.999} {300 0.999} {306 1.025} {330 1.0005}}
write_case rise_dip_first -vdd [supply 2.4 3.6 10] \
    -vref {{0 0} {15 0.999} {300 0.999} {303 0.984} {306 1.0} {312 1.01} {320 1.0}}
write_case rise_overshoot_first -vdd [supply 2.4 3.6 10] \
    -vref {{0 0} {15 0.999} {300 0.999} {303 1.015} {306 1.0} {312 0.989} {320 1.0}}

# Write the runs that are not live or not settled
write_case dead -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 0.002}} -idd {{0 0} {10 0.05e-6}} -pg {{0 0}} -offset {{0 0}}
write_case stuck -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {10 3.6} {300 3.6} {310 2.4}} -pg {{0 0} {10 0.4}} -offset {{0 0} {10 3.2}}
write_case low_vref -vdd [supply 3.6 2.4 10] -vref {{0 0} {15 0.84}}
write_case heavy -vdd [supply 3.6 2.4 10] -idd {{0 0} {10 25e-6}}
write_case unbalanced_end -vdd [supply 3.6 2.4 10] \
    -offset {{0 0} {10 0.7e-3} {380 0.7e-3} {400 15e-3}}
write_case balance_spike -vdd [supply 3.6 2.4 10] \
    -offset {{0 0} {10 0.7e-3} {270 0.7e-3} {271 -12e-3} {272 0.7e-3}}
write_case sagging -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {400 1.0} {450 0.996}}
write_case ringing -vdd [supply 3.6 2.4 10] \
    -vref {{0 0} {15 1.0} {400 1.0} {405 1.0015} {415 0.9985} {425 1.0015} {435 0.9985} {445 1.0} {450 1.0}}
write_case short_hold -vdd {{0 0} {10 3.6} {40 3.6} {50 2.4} {200 2.4}}
write_case no_change -vdd {{0 0} {10 3.6} {450 3.6}}
write_case short_run -vdd [supply 3.6 2.4 10 380]

# Write the brown-out falls
#
# VREF settles at 1.004 V, so the comparator trips where
# VDD = 2.3 V * VREF / 1.004 V.
write_case trip_low -vdd [supply 3.6 2.0 10] \
    -vref {{0 0} {15 1.004} {300 1.004} {303 0.98}}
write_case trip_high -vdd [supply 3.6 2.0 10] \
    -vref {{0 0} {15 1.004} {300 1.004} {303 1.02}}
write_case never_trips -vdd [supply 3.6 2.0 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {304 0.8}}
write_case tripped_before -vdd [supply 2.2 2.0 10] \
    -vref {{0 0} {15 1.0}}

# Write the brown-out rises
write_case rise_spike -vdd [supply 2.4 3.6 10] \
    -vref {{0 0} {15 1.0} {300 1.0} {301 1.2} {303 1.0}}
write_case rise_clean -vdd [supply 2.4 3.6 10]
write_case rise_low_start -vdd [supply 2.2 3.6 10]
write_case rise_sagging -vdd [supply 2.4 3.6 10] \
    -vref {{0 0} {15 1.0} {400 1.0} {450 0.996}}

# Write the slow ramps from 0 V at 1 V/ms
set slow {{0 0} {2400 2.4} {2550 2.4}}
set slow_idd {{0 0} {800 0} {1200 9.2e-6}}
write_case vddmin_rise -vdd $slow -step 10 -idd $slow_idd \
    -vref {{0 0} {800 0} {1200 0.995} {1500 1.0}}
write_case vddmin_overshoot_last -vdd $slow -step 10 -idd $slow_idd \
    -vref {{0 0} {800 0} {1200 0.995} {1500 1.0} {1600 1.02} {1700 1.0}}
write_case vddmin_dip_last -vdd $slow -step 10 -idd $slow_idd \
    -vref {{0 0} {800 0} {1000 1.03} {1200 1.0} {1600 1.0} {1650 0.98} {1700 1.0}}
write_case vddmin_inside -vdd $slow -step 10 -first 10 -vref {{0 1.0}}
write_case vddmin_short -vdd {{0 0} {2400 2.4} {2450 2.4}} -step 10 -idd $slow_idd \
    -vref {{0 0} {800 0} {1200 0.995} {1500 1.0}}
write_case vddmin_dead -vdd $slow -step 10 -vref {{0 0}} -idd {{0 0}}

# Write the power-up ramps, the highest peak first and then last
set fast {{0 0} {1 3.6} {200 3.6}}
set medium {{0 0} {10 3.6} {200 3.6}}
set long {{0 0} {1000 3.6} {1150 3.6}}
write_case peak_first_1u -vdd $fast -vref {{0 0} {2 1.08} {10 1.0}}
write_case peak_first_10u -vdd $medium -vref {{0 0} {12 1.05} {30 1.0}}
write_case peak_first_1m -vdd $long -vref {{0 0} {700 1.02} {800 1.0}}
write_case peak_last_1u -vdd $fast -vref {{0 0} {2 1.02} {10 1.0}}
write_case peak_last_10u -vdd $medium -vref {{0 0} {12 1.05} {30 1.0}}
write_case peak_last_1m -vdd $long -vref {{0 0} {700 1.08} {800 1.0}}
write_case peak_ringing_10u -vdd $medium \
    -vref {{0 0} {12 1.05} {30 1.0} {160 1.0} {170 1.003} {180 0.997} {190 1.003} {200 1.0}}

# Write garbled copies of the clean fall
proc garble {name script} {
    global folder
    set channel [open [file join $folder fall_dip.txt] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open [file join $folder $name.txt] w]
    if {[llength $lines] > 0} {
        puts $channel [join $lines \n]
    }
    close $channel
    puts "wrote $name.txt"
}

garble garbled_nan {lset lines 40 [regsub {\S+$} [lindex $lines 40] nan]}
garble garbled_fields {lset lines 40 [regsub {\s+\S+$} [lindex $lines 40] {}]}
garble garbled_message {lset lines 40 " Reference value :  1.95000e-04"}
garble backwards {
    set swapped [lindex $lines 40]
    lset lines 40 [lindex $lines 41]
    lset lines 41 $swapped
}
garble no_d2 {lmap line $lines {regsub {\s+\S+$} [string trimright $line] {}}}
garble header_only {lrange $lines 0 0}
garble empty {list}
