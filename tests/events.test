# Supply event measure tests

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_events_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts events.tcl]
set cases [file join $here cases events]
source $script
source [file join $here run_post.tcl]

puts "events: cases from $cases"

proc case_path {name} {
    global cases
    return [file join $cases $name.txt]
}

# Measure one case with one of the script's measures
proc measure {how name} {
    return [events::$how [events::load [case_path $name]]]
}

proc figure {how name} {
    return [dict get [measure $how $name] figure]
}

# Error message of a measure, or a note that it passed
proc measure_error {how name} {
    if {[catch {measure $how $name} message]} {
        return $message
    }
    return "measured without error"
}

# Run the script as signoff's post does
proc events_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

# Figure of a line "name = value" in the output, or nothing
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# Copy cases into a run folder under the fixed names
proc fill_folder {folder pairs} {
    foreach {name fixed} $pairs {
        file copy -force [case_path $name] [file join $folder $fixed]
    }
    return
}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# Supply falls
puts "events: supply falls"

test events-1.2 {settled values before and after the fall} -body {
    set result [measure fall fall_dip]
    format "%.5f %.5f" [dict get $result before] [dict get $result after]
} -result {1.00000 0.99900}

test events-1.3 {change found from 300 to 310 us} -body {
    set result [measure fall fall_dip]
    format "%.2f %.2f %.3f %.3f" [expr {[dict get $result start_time] * 1e6}] \
        [expr {[dict get $result end_time] * 1e6}] [dict get $result from] [dict get $result to]
} -result {300.00 310.00 3.600 2.400}

test events-1.4 {dip of 30 mV below 1.000 V reads 29 mV below the settled 0.999 V} -body {
    figure fall fall_dip
} -match within -result {29.0 0.01}

test events-1.5 {fast fall with a 50 mV dip} -body {
    figure fall fall_fast_dip
} -match within -result {50.0 0.01}

test events-1.6 {deeper of two dips, deepest first} -body {
    figure fall fall_deep_first
} -match within -result {40.0 0.01}

test events-1.7 {deeper of two dips, deepest last} -body {
    figure fall fall_deep_last
} -match within -result {40.0 0.01}

test events-1.8 {VREF that only rises during the fall reads no drop} -body {
    figure fall fall_no_drop
} -result 0.0

# The settled value before is (40 x 1.0 + 0.1 x 1.00075 + 9.9 x 1.0015) / 50
# = 1.0002985 V, while the mean of the samples is near 1.0012 V.
test events-1.9 {settled value is weighted by time} -body {
    figure fall fall_uneven
} -match within -result {30.2985 0.001}

test events-1.10 {columns are found by their names} -body {
    figure fall fall_reordered
} -match within -result {29.0 0.01}

# Supply rises
puts "events: supply rises"

test events-2.1 {overshoot above the higher settled value} -body {
    figure rise rise_overshoot
} -match within -result {24.5 0.01}

test events-2.2 {dip below the range first, smaller overshoot last} -body {
    figure rise rise_dip_first
} -match within -result {15.0 0.01}

test events-2.3 {overshoot above the range first, smaller dip last} -body {
    figure rise rise_overshoot_first
} -match within -result {15.0 0.01}

test events-2.4 {rise measure refuses a falling supply} -body {
    measure_error rise fall_dip
} -match glob -result {VDD does not rise, it goes from 3.600 to 2.400 V}

test events-2.5 {fall measure refuses a rising supply} -body {
    measure_error fall rise_overshoot
} -match glob -result {VDD does not fall, it goes from 2.400 to 3.600 V}

# Brown-out comparator
puts "events: brown-out comparator"

# VREF settles at 1.004 V and is 0.98 V during the fall, so the trip is at
# VDD = 2.3 x 0.98 / 1.004 = 2.24502 V, at 300 + (3.6 - 2.24502) / 0.16 us.
test events-3.1 {trip below 2.3 V on a sagging VREF} -body {
    figure trip trip_low
} -match within -result {54.9801 0.001}

test events-3.2 {trip time is interpolated between samples} -body {
    expr {[dict get [measure trip trip_low] trip_time] * 1e6}
} -match within -result {308.4686 0.0005}

# With VREF at 1.02 V the trip is at 2.3 x 1.02 / 1.004 = 2.33665 V.
test events-3.3 {trip above 2.3 V on a rising VREF} -body {
    figure trip trip_high
} -match within -result {36.6534 0.001}

test events-3.4 {comparator that never trips fails} -body {
    measure_error trip never_trips
} -match glob -result {the comparator never trips*}

test events-3.5 {brown-out before the change fails} -body {
    measure_error trip tripped_before
} -match glob -result {the comparator reads a brown-out at * us, before the change}

test events-3.6 {dead part before the fall fails} -body {
    measure_error trip dead
} -match glob -result {guard failed before the change*}

# The margin VDD / 2.3 - VREF is 0.1 / 2.3 at 300 us, -0.24 / 2.3 at
# 301 us and 0.46 / 2.3 at 303 us, so VREF is above for
# 0.24 / 0.34 + 2 x 0.24 / 0.70 = 1.39160 us.
test events-3.7 {false brown-out on an overshoot} -body {
    figure false_trips rise_spike
} -match within -result {1.39160 0.0001}

test events-3.8 {clean rise reads no brown-out} -body {
    figure false_trips rise_clean
} -result 0.0

# From 2.2 V the comparator reads a brown-out over the whole settled
# window and for the 0.1 / 0.14 us that VDD takes to reach 2.3 V.
test events-3.9 {brown-out is counted from the start of the settled window} -body {
    figure false_trips rise_low_start
} -match within -result {50.7143 0.001}

test events-3.10 {rise guards the end of the run} -body {
    measure_error false_trips rise_sagging
} -match glob -result {guard failed at the end*: VREF moves 4.00 mV, more than 2 mV}

# Minimum supply
puts "events: minimum supply"

# VREF crosses 0.99 V at 800 + 400 x 0.99 / 0.995 us on a 1 V/ms ramp.
test events-4.1 {last exit from below on the way up} -body {
    figure vdd_min vddmin_rise
} -match within -result {1.19799 0.0001}

test events-4.2 {overshoot after the first entry is the last exit} -body {
    figure vdd_min vddmin_overshoot_last
} -match within -result {1.65 0.0001}

test events-4.3 {dip after an early overshoot is the last exit} -body {
    figure vdd_min vddmin_dip_last
} -match within -result {1.675 0.0001}

test events-4.4 {VREF inside the band from the first sample gives its VDD} -body {
    figure vdd_min vddmin_inside
} -match within -result {0.010 1e-6}

test events-4.5 {hold shorter than 100 us after the ramp fails} -body {
    measure_error vdd_min vddmin_short
} -match glob -result {the run ends 50.0 us after the change, short of 100 us}

test events-4.6 {dead part at the end of the ramp fails} -body {
    measure_error vdd_min vddmin_dead
} -match glob -result {guard failed at the end*IDD 0.000 uA*}

# Power-up ramps
puts "events: power-up ramps"

test events-5.1 {peak of a 1 us ramp and its time} -body {
    set result [measure peak peak_first_1u]
    format "%.4f %.2f" [dict get $result figure] [expr {[dict get $result peak_time] * 1e6}]
} -result {1.0800 2.00}

test events-5.2 {peak of a 1 ms ramp and its time} -body {
    set result [measure peak peak_last_1m]
    format "%.4f %.2f" [dict get $result figure] [expr {[dict get $result peak_time] * 1e6}]
} -result {1.0800 700.00}

test events-5.3 {ramp that rings at the end fails} -body {
    measure_error peak peak_ringing_10u
} -match glob -result {guard failed at the end*VREF moves 6.00 mV*}

# Runs that are not live or not settled
puts "events: guards"

test events-6.1 {dead part fails before the change} -body {
    measure_error fall dead
} -match glob -result {guard failed before the change (250.0 to 300.0 us): IDD 0.050 uA*VREF 0.0020 V*}

test events-6.2 {VREF stuck at the rail with D2 far from PG fails} -body {
    measure_error fall stuck
} -match glob -result {guard failed before the change*VREF 3.6000 V, outside*D2 is up to 3200.0 mV from PG*}

test events-6.3 {live current with VREF at 0.84 V fails} -body {
    measure_error fall low_vref
} -match glob -result {guard failed before the change*: VREF 0.8400 V, outside 0.85 to 1.15 V}

test events-6.4 {current above twice the budget fails} -body {
    measure_error fall heavy
} -match glob -result {guard failed before the change*: IDD 25.000 uA, outside 6.05 to 24.20 uA}

test events-6.5 {D2 off PG at the end fails} -body {
    measure_error fall unbalanced_end
} -match glob -result {guard failed at the end (400.0 to 450.0 us): D2 is up to 15.0 mV from PG*}

test events-6.6 {a brief D2 excursion fails even though its mean is small} -body {
    measure_error fall balance_spike
} -match glob -result {guard failed before the change*: D2 is up to 12.0 mV from PG*}

test events-6.7 {VREF still sagging at the end fails} -body {
    measure_error fall sagging
} -match glob -result {guard failed at the end*: VREF moves 4.00 mV, more than 2 mV}

test events-6.8 {VREF ringing at the end fails} -body {
    measure_error fall ringing
} -match glob -result {guard failed at the end*: VREF moves 3.00 mV, more than 2 mV}

test events-6.9 {level held 30 us before the change fails} -body {
    measure_error fall short_hold
} -match glob -result {VDD does not hold a level for 50 us before the change that ends at 50.0 us}

test events-6.10 {run with no change after the power-up fails} -body {
    measure_error fall no_change
} -match glob -result {VDD does not hold a level for 50 us before the change that ends at 10.0 us}

test events-6.11 {run ending 70 us after the change fails} -body {
    measure_error fall short_run
} -match glob -result {the run ends 70.0 us after the change, short of 100 us}

# Missing and garbled files
puts "events: missing and garbled files"

test events-7.1 {missing file fails} -body {
    measure_error fall no_such_case
} -match glob -result {cannot read *no_such_case.txt}

test events-7.2 {empty file fails} -body {
    measure_error fall empty
} -match glob -result {*no column time in the header}

test events-7.3 {header alone fails} -body {
    measure_error fall header_only
} -match glob -result {*fewer than two samples}

test events-7.4 {data line with a field missing fails} -body {
    measure_error fall garbled_fields
} -match glob -result {*line 41: expected 6 fields, found 5}

test events-7.5 {simulator message among the data fails} -body {
    measure_error fall garbled_message
} -match glob -result {*line 41: expected 6 fields, found 4}

test events-7.6 {nan in a data line fails} -body {
    measure_error fall garbled_nan
} -match glob -result {*line 41: 'nan' is not a number}

test events-7.7 {time running backwards fails} -body {
    measure_error fall backwards
} -match glob -result {*line 42: time runs backwards}

test events-7.8 {file without the D2 column fails} -body {
    measure_error fall no_d2
} -match glob -result {*no column v(xdut.d2) in the header}

test events-7.9 {reader returns only the columns asked for} -body {
    dict keys [settle::read_columns [case_path fall_dip] {time v(vref)}]
} -result {time v(vref)}

# Command line
puts "events: command line"

test events-8.1 {supply figures from the run folder} -setup {
    set folder [makeDirectory supply_run]
    fill_folder $folder {fall_dip fall.txt rise_overshoot rise.txt fall_fast_dip fall_fast.txt}
} -body {
    lassign [events_run supply $folder] status output
    list $status [printed $output fall_mv] [printed $output rise_mv] [printed $output fall_fast_mv]
} -cleanup {
    removeDirectory supply_run
} -result {0 29.0000 24.5000 50.0000}

test events-8.2 {supply files given as arguments, in order} -body {
    lassign [events_run [list supply [case_path fall_deep_last] [case_path rise_dip_first] \
        [case_path fall_no_drop]]] status output
    list $status [printed $output fall_mv] [printed $output rise_mv] [printed $output fall_fast_mv]
} -result {0 40.0000 15.0000 0.0000}

test events-8.3 {dead fall exits 1 and prints no fall_mv} -setup {
    set folder [makeDirectory supply_dead]
    fill_folder $folder {dead fall.txt rise_overshoot rise.txt fall_fast_dip fall_fast.txt}
} -body {
    lassign [events_run supply $folder] status output
    list $status [printed $output fall_mv] [regexp -line {^events failed: .*fall.txt: guard failed} $output]
} -cleanup {
    removeDirectory supply_dead
} -result {1 {} 1}

test events-8.4 {missing file in the run folder fails} -setup {
    set folder [makeDirectory supply_missing]
    fill_folder $folder {fall_dip fall.txt rise_overshoot rise.txt}
} -body {
    lassign [events_run supply $folder] status output
    list $status [printed $output fall_fast_mv] [regexp {cannot read .*fall_fast.txt} $output]
} -cleanup {
    removeDirectory supply_missing
} -result {1 {} 1}

test events-8.5 {brown-out figures from the run folder} -setup {
    set folder [makeDirectory brownout_run]
    fill_folder $folder {trip_low brownout_fall.txt rise_spike brownout_rise.txt}
} -body {
    lassign [events_run brownout $folder] status output
    list $status [printed $output trip_error_mv] [printed $output false_us]
} -cleanup {
    removeDirectory brownout_run
} -result {0 54.9801 1.3916}

test events-8.6 {minimum supply from the run folder} -setup {
    set folder [makeDirectory vddmin_run]
    fill_folder $folder {vddmin_overshoot_last vddmin.txt}
} -body {
    lassign [events_run vddmin $folder] status output
    list $status [printed $output vdd_min_v]
} -cleanup {
    removeDirectory vddmin_run
} -result {0 1.6500}

test events-8.7 {highest peak in the first ramp file} -setup {
    set folder [makeDirectory ramps_first]
    fill_folder $folder {peak_first_1u ramp_1u.txt peak_first_10u ramp_10u.txt peak_first_1m ramp_1m.txt}
} -body {
    lassign [events_run ramps $folder] status output
    list $status [printed $output peak_v] [regexp -line {^  peak VREF 1\.0800 V at 2\.00 us$} $output]
} -cleanup {
    removeDirectory ramps_first
} -result {0 1.0800 1}

test events-8.8 {highest peak in the last ramp file} -body {
    lassign [events_run [list ramps [case_path peak_last_1u] [case_path peak_last_10u] \
        [case_path peak_last_1m]]] status output
    list $status [printed $output peak_v] [regexp -line {^  peak VREF 1\.0800 V at 700\.00 us$} $output]
} -result {0 1.0800 1}

test events-8.9 {ramp that fails its guard fails the run} -body {
    lassign [events_run [list ramps [case_path peak_first_1u] [case_path peak_ringing_10u] \
        [case_path peak_first_1m]]] status output
    list $status [printed $output peak_v]
} -result {1 {}}

test events-8.10 {no file and no SIGNOFF_DIR fails} -body {
    lassign [events_run supply] status output
    list $status [regexp {events failed: no file given and SIGNOFF_DIR is not set} $output] \
        [regexp {_mv =} $output]
} -result {1 1 0}

test events-8.11 {wrong number of files fails} -body {
    lassign [events_run [list supply [case_path fall_dip]]] status output
    list $status [regexp {events failed: supply takes 3 files} $output]
} -result {1 1}

test events-8.12 {unknown or missing mode fails} -body {
    list [lindex [events_run [list load [case_path fall_dip]]] 0] [lindex [events_run {}] 0]
} -result {1 1}

cleanupTests
file delete -force $scratch
