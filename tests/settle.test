# Power-up settling measure tests

package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts settle.tcl]
set cases [file join $here cases settle]
source $script

# Measure one case file
proc settle_case {name} {
    global cases
    return [settle::measure [settle::read_waveform [file join $cases $name.txt]]]
}

# Settling time of one case in us
proc settle_us {name} {
    return [expr {[dict get [settle_case $name] settle] * 1e6}]
}

# Error message of one case, or a note that it passed
proc settle_error {name} {
    if {[catch {settle_case $name} message]} {
        return $message
    }
    return "measured without error"
}

# Run the script as signoff's post does
source [file join [file dirname [file normalize [info script]]] run_post.tcl]
proc settle_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

# Value within a tolerance
customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Settling time within 0.01 us and the side of the last exit
customMatch exit {apply {{expected actual} {
    lassign $expected value side
    lassign $actual measured measured_side
    expr {abs($measured - $value) <= 0.01 && $measured_side eq $side}
}}}

# Known answers
puts "settle: known answers"

test settle-1.1 {clean exponential settles at 5 + 8 ln 100 us} -body {
    settle_us exponential
} -match within -result {41.8414 0.05}

test settle-1.2 {band is 1% of the final value, not 10 mV} -body {
    settle_us exponential_low
} -match within -result {55.2620 0.05}

# The slow case still moves 0.14 mV inside the final window, so its band
# is set by a final mean of 0.99986 V and its exit is 142.75 us.
test settle-1.3 {slow start is reported, not clipped} -body {
    settle_us slow
} -match within -result {142.747 0.15}

test settle-1.4 {final value and current of the exponential} -body {
    set result [settle_case exponential]
    list [format %.6f [dict get $result final]] [format %.3f [expr {[dict get $result idd] * 1e6}]]
} -result {1.000000 7.000}

test settle-1.5 {final mean is weighted by time} -body {
    dict get [settle_case uneven] final
} -match within -result {1.0001791 2e-6}

# Overshoot and ringing
puts "settle: overshoot and ringing"

test settle-2.1 {overshoot counts its last exit from above} -body {
    set result [settle_case overshoot]
    list [expr {[dict get $result settle] * 1e6}] [dict get $result side]
} -match exit -result {35.794 above}

test settle-2.2 {ringing counts the last of several exits} -body {
    set result [settle_case ringing]
    list [expr {[dict get $result settle] * 1e6}] [dict get $result side]
} -match exit -result {57.500 above}

test settle-2.3 {large dip, then a small rise that exits above} -body {
    set result [settle_case late_above]
    list [expr {[dict get $result settle] * 1e6}] [dict get $result side]
} -match exit -result {53.750 above}

test settle-2.4 {large rise, then a small dip that exits below} -body {
    set result [settle_case late_below]
    list [expr {[dict get $result settle] * 1e6}] [dict get $result side]
} -match exit -result {68.750 below}

test settle-2.5 {peak of an overshoot} -body {
    set result [settle_case overshoot]
    format "%.4f %.2f" [dict get $result peak] [expr {[dict get $result peak_time] * 1e6}]
} -result {1.0800 15.00}

test settle-2.6 {peak after a larger dip is the late rise} -body {
    set result [settle_case late_above]
    format "%.4f %.2f" [dict get $result peak] [expr {[dict get $result peak_time] * 1e6}]
} -result {1.0160 50.00}

test settle-2.7 {peak before a later dip is the early rise} -body {
    set result [settle_case late_below]
    format "%.4f %.2f" [dict get $result peak] [expr {[dict get $result peak_time] * 1e6}]
} -result {1.0600 15.00}

# Final states that are not live
puts "settle: dead final states"

test settle-3.1 {never started at 0.1 V fails} -body {
    settle_error never_started
} -match glob -result {guard failed: IDD*}

test settle-3.2 {VREF at 0.1 V with a live current fails} -body {
    settle_error low_vref
} -match glob -result {guard failed: final VREF 0.1000 V*}

test settle-3.3 {VREF at 1.2 V fails} -body {
    settle_error high_vref
} -match glob -result {guard failed: final VREF 1.2000 V*}

test settle-3.4 {dead final current fails} -body {
    settle_error dead_supply
} -match glob -result {guard failed: IDD 0.200 uA*}

test settle-3.5 {current above twice the budget fails} -body {
    settle_error heavy_supply
} -match glob -result {guard failed: IDD 25.000 uA*}

# A tail of 3/8 um cycles at tt, -40 C and 2.4 V: D2 falls from the rail
# while the starved OTA cannot lift NG, and the core restarts every 17 us.
# cycling.txt is that power-up run of the schematic (powerup bench's
# powerup.txt, with a 3/8 um tail), kept one sample in a few; it is no
# output of make_cases.tcl.
test settle-3.9 {the relaxation cycle of a starved OTA fails} -body {
    settle_error cycling
} -match glob -result {guard failed: IDD 2.855 uA over the last 50 us*}

test settle-3.6 {supply current of the wrong sign fails} -body {
    settle_error reversed_supply
} -match glob -result {guard failed: IDD -7.000 uA*}

test settle-3.7 {final window that drifts 5 mV fails} -body {
    settle_error drifting
} -match glob -result {final VREF moves 5.00 mV*}

test settle-3.8 {run shorter than 300 us fails} -body {
    settle_error short
} -match glob -result {the run ends at 200.0 us*}

# Missing and garbled files
puts "settle: missing and garbled files"

test settle-4.1 {missing file fails} -body {
    settle_error no_such_case
} -match glob -result {cannot read *}

test settle-4.2 {nan in a data line fails} -body {
    settle_error garbled_nan
} -match glob -result {*line 151: 'nan' is not a number}

test settle-4.3 {data line with a field missing fails} -body {
    settle_error garbled_columns
} -match glob -result {*line 151: expected 3 fields, found 2}

test settle-4.4 {simulator message among the data fails} -body {
    settle_error garbled_message
} -match glob -result {*line 151: expected 3 fields, found 4}

test settle-4.5 {file without a header fails} -body {
    settle_error no_header
} -match glob -result {*no column time in the header}

test settle-4.6 {time running backwards fails} -body {
    settle_error backwards
} -match glob -result {*time runs backwards}

test settle-4.7 {header alone fails} -body {
    settle_error header_only
} -match glob -result {*fewer than two samples}

test settle-4.8 {empty file fails} -body {
    settle_error empty
} -match glob -result {*no column time in the header}

# Command line
puts "settle: command line"

test settle-5.1 {script prints the figure in us} -body {
    lassign [settle_run [list [file join $cases exponential.txt]]] status output
    regexp -line {^settle_us = (\S+)$} $output -> figure
    list $status [expr {abs($figure - 41.8414) <= 0.01}] [regexp -line {^peak VREF 1\.0000 V at 195\.00 us$} $output]
} -result {0 1 1}

test settle-5.2 {script reads powerup.txt from SIGNOFF_DIR} -setup {
    set folder [makeDirectory settle_run]
    file copy -force [file join $cases overshoot.txt] [file join $folder powerup.txt]
} -body {
    lassign [settle_run {} $folder] status output
    regexp -line {^settle_us = (\S+)$} $output -> figure
    list $status [expr {abs($figure - 35.7944) <= 0.01}]
} -cleanup {
    removeDirectory settle_run
} -result {0 1}

test settle-5.3 {script exits non-zero and prints no figure on a dead run} -body {
    lassign [settle_run [list [file join $cases never_started.txt]]] status output
    list $status [regexp {settle_us} $output]
} -result {1 0}

test settle-5.4 {script fails when SIGNOFF_DIR holds no waveform} -setup {
    set folder [makeDirectory settle_empty]
} -body {
    lassign [settle_run {} $folder] status output
    list $status [regexp {settle_us} $output]
} -cleanup {
    removeDirectory settle_empty
} -result {1 0}

test settle-5.5 {script fails with no waveform and no SIGNOFF_DIR} -body {
    lassign [settle_run {}] status output
    list $status [regexp {settle_us} $output]
} -result {1 0}

cleanupTests
