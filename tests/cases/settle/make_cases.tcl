# Synthetic power-up waveforms

set folder [file dirname [file normalize [info script]]]

# Sample times, fine over the first 100 us and coarse after
proc sample_times {end} {
    set times {}
    for {set step 0} {$step <= 200} {incr step} {
        lappend times [expr {$step * 0.5e-6}]
    }
    for {set step 21} {$step * 5e-6 <= $end + 1e-12} {incr step} {
        lappend times [expr {$step * 5e-6}]
    }
    return $times
}

# Piecewise-linear value from a list of {time volts} corners in us
proc corners {points t} {
    set microseconds [expr {$t * 1e6}]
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

# Rising exponential after a start delay, both in us
proc exponential {final delay tau t} {
    set microseconds [expr {$t * 1e6}]
    if {$microseconds <= $delay} {
        return 0.0
    }
    return [expr {$final * (1 - exp(-($microseconds - $delay) / $tau))}]
}

# Supply current that rises to its final value over 20 us
proc supply {final t} {
    return [expr {-$final * min(1.0, $t / 20e-6)}]
}

# Write one case in the layout of ngspice's wrdata
proc write_case {name vref_script idd_script {times {}}} {
    global folder
    if {$times eq ""} {
        set times [sample_times 300e-6]
    }
    set channel [open [file join $folder $name.txt] w]
    puts $channel [format " %-16s %-16s %-16s" time v(vref) i(vdd)]
    foreach t $times {
        set vref [apply [list t $vref_script] $t]
        set idd [apply [list t $idd_script] $t]
        puts $channel [format " %.9e %.9e %.9e " $t $vref $idd]
    }
    close $channel
    puts "wrote $name.txt"
}

# Write the settling cases
write_case exponential {exponential 1.0 5 8 $t} {supply 7e-6 $t}
write_case exponential_low {exponential 0.95 0 12 $t} {supply 7e-6 $t}
write_case slow {exponential 1.0 5 30 $t} {supply 7e-6 $t}
write_case overshoot {
    expr {$t <= 15e-6 ? [corners {{0 0} {5 0} {15 1.08}} $t]
        : 1 + 0.08 * exp(-($t - 15e-6) / 10e-6)}
} {supply 7e-6 $t}
write_case ringing {
    corners {{0 0} {5 0} {15 1.05} {25 0.96} {35 1.03} {45 0.98} {55 1.015} {65 0.995} {75 1.0}} $t
} {supply 7e-6 $t}
write_case late_above {
    corners {{0 0} {5 0} {15 0.94} {25 0.94} {35 1.0} {45 1.0} {50 1.016} {60 1.0}} $t
} {supply 7e-6 $t}
write_case late_below {
    corners {{0 0} {5 0} {15 1.06} {25 1.06} {35 1.0} {60 1.0} {65 0.984} {75 1.0}} $t
} {supply 7e-6 $t}

# Write the cases whose final state is not live
write_case never_started {corners {{0 0} {5 0} {10 0.1}} $t} {supply 0.05e-6 $t}
write_case low_vref {corners {{0 0} {5 0} {10 0.1}} $t} {supply 7e-6 $t}
write_case high_vref {exponential 1.2 5 8 $t} {supply 7e-6 $t}
write_case dead_supply {exponential 1.0 5 8 $t} {supply 0.2e-6 $t}
write_case heavy_supply {exponential 1.0 5 8 $t} {supply 25e-6 $t}
write_case reversed_supply {exponential 1.0 5 8 $t} {supply -7e-6 $t}
write_case drifting {corners {{0 0} {5 0} {15 1.0} {250 1.0} {300 1.005}} $t} {supply 7e-6 $t}
write_case short {exponential 1.0 5 8 $t} {supply 7e-6 $t} [sample_times 200e-6]

# Write a final window with uneven sampling
set uneven [sample_times 295e-6]
for {set step 1} {$step <= 100} {incr step} {
    lappend uneven [expr {295e-6 + $step * 0.05e-6}]
}
write_case uneven {
    expr {$t <= 295e-6 ? [exponential 1.0 5 8 $t] : 1.0018}
} {supply 7e-6 $t} $uneven

# Write garbled copies of the exponential case
proc garble {name script} {
    global folder
    set channel [open [file join $folder exponential.txt] r]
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

garble garbled_nan {lset lines 150 [regsub {\S+ $} [lindex $lines 150] {nan }]}
garble garbled_columns {lset lines 150 [regsub {\S+ $} [lindex $lines 150] {}]}
garble garbled_message {lset lines 150 " Reference value :  7.50000e-05"}
garble no_header {lrange $lines 1 end}
garble backwards {
    set swapped [lindex $lines 150]
    lset lines 150 [lindex $lines 151]
    lset lines 151 $swapped
}
garble header_only {lrange $lines 0 0}
garble empty {list}
