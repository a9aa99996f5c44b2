# Trim code change measure tests

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_codechange_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts codechange.tcl]
set cases [file join $here cases codechange]
source $script
source [file join $here run_post.tcl]

puts "codechange: cases from $cases"

proc case_path {name} {
    global cases
    return [file join $cases $name.txt]
}

# Changes measured in one case
proc changes {name} {
    return [codechange::measure [codechange::load [case_path $name]]]
}

# One key of every change, scaled
proc each {name key {scale 1}} {
    return [lmap change [changes $name] {expr {[dict get $change $key] * $scale}}]
}

# Error message of a case, or a note that it passed
proc measure_error {name} {
    if {[catch {changes $name} message]} {
        return $message
    }
    return "measured without error"
}

# Run the script as signoff's post does
proc codechange_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

# Figure of a line "name = value" in the output, or nothing
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# Every value of a list within a tolerance of its expected value
customMatch within {apply {{expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values measured $actual {
        if {![string is double -strict $measured] || abs($measured - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Known answers
puts "codechange: known answers"

# The pins cross half of VDD 1 ns after each change starts. VREF leaves
# the band last at 70.5 + 2 x 10.9 / 20, 141 + 3 x 19.2 / 30 and
# 210.5 + 5 / 15 us.
test codechange-1.1 {settling time of each change from the pin edge} -body {
    each known settle 1e6
} -match within -result {{1.589 2.919 0.832333} 0.0005}

test codechange-1.2 {excursion beyond each new value} -body {
    each known excursion 1e3
} -match within -result {{20.0 30.0 15.0} 0.001}

test codechange-1.3 {changes and codes found from the pins} -body {
    lmap change [changes known] {
        format "%.3f %d %d" [expr {[dict get $change time] * 1e6}] \
            [dict get $change from] [dict get $change to]
    }
} -result {{70.001 16 31} {140.001 31 0} {210.001 0 16}}

test codechange-1.4 {settled values before and after each change} -body {
    lmap change [changes known] {
        format "%.5f %.5f" [dict get $change before] [dict get $change after]
    }
} -result {{1.00000 0.91000} {0.91000 1.08000} {1.08000 1.00000}}

test codechange-1.5 {kick against each change is not an excursion} -body {
    each known kick 1e3
} -match within -result {{12.0 100.0 10.0} 0.001}

test codechange-1.5b {largest kick printed from the middle change} -body {
    lassign [codechange_run [list [case_path known]]] status output
    list $status [printed $output kick_mv]
} -result {0 100.000}

# VREF crosses the far band edge on a straight segment of 0.998 us that
# starts 2 ns after the change, at 0.08090 / 0.09, 0.1592 / 0.17 and
# 0.070 / 0.080 of its length.
test codechange-1.6 {VREF that reaches each level from one side} -body {
    concat [each one_sided settle 1e6] [each one_sided excursion]
} -match within -result {{0.898091 0.935598 0.87425 0 0 0} 0.0005}

test codechange-1.7 {change time from the first pin to switch} -body {
    concat [expr {[dict get [lindex [changes staggered] 1] time] * 1e6}] [each staggered settle 1e6]
} -match within -result {{140.001 1.589 2.919 0.832333} 0.0005}

# TRIM4 crosses half of VDD at 140.0015 us, between the same two samples
# as the other four pins.
test codechange-1.8 {change time from the first pin within one sample step} -body {
    concat [expr {[dict get [lindex [changes skewed] 1] time] * 1e6}] \
        [expr {[dict get [lindex [changes skewed] 1] settle] * 1e6}]
} -match within -result {{140.001 2.919} 0.0001}

test codechange-1.9 {each code is held to its own VREF window} -body {
    each wide_levels after
} -match within -result {{0.8 1.2 1.0} 1e-9}

# Worst of three
puts "codechange: worst of three"

test codechange-2.1 {longest settling and largest excursion first} -body {
    lassign [codechange_run [list [case_path longest_first]]] status output
    list $status [printed $output settle_us] [printed $output excursion_mv]
} -result {0 3.589 40.000}

test codechange-2.2 {longest settling and largest excursion last} -body {
    lassign [codechange_run [list [case_path longest_last]]] status output
    list $status [printed $output settle_us] [printed $output excursion_mv]
} -result {0 3.499 40.000}

# Runs that are not live or not settled
puts "codechange: guards"

test codechange-3.1 {dead part fails at the first code} -body {
    measure_error dead
} -match glob -result {guard failed at code 16 (20.0 to 70.0 us): IDD 0.050 uA*VREF 0.0020 V*}

test codechange-3.2 {VREF stuck at the rail with D2 far from PG fails} -body {
    measure_error stuck
} -match glob -result {guard failed at code 16*VREF 3.3000 V, outside*D2 is up to 2900.0 mV from PG*}

test codechange-3.3 {VREF that ignores the code fails} -body {
    measure_error frozen
} -match glob -result {VREF does not fall as the code goes from 16 to 31, it goes from 1.0000 to 1.0000 V}

test codechange-3.4 {VREF ringing to the end of a hold fails} -body {
    measure_error ringing
} -match glob -result {guard failed at code 0 (160.0 to 210.0 us): VREF moves 30.00 mV, more than 2 mV}

test codechange-3.5 {VREF below the window of code 0 fails} -body {
    measure_error low_at_zero
} -match glob -result {guard failed at code 0 *: VREF 0.9200 V, outside 0.93 to 1.23 V}

test codechange-3.6 {trim pin short of its high level fails} -body {
    measure_error weak_pin
} -match glob -result {trim pins off their rails at code 31 *: TRIM2 falls to 2.500 V while high}

test codechange-3.7 {VREF that never re-enters the band fails} -body {
    codechange::last_exit {0 1e-6 2e-6 3e-6} {1.0 0.95 0.93 0.92} 0.5e-6 3e-6 0.91
} -returnCodes error -match glob -result {VREF never re-enters the band of 0.9100 V +-1% by 3.00 us}

test codechange-3.8 {VREF that never leaves the band settles at the change} -body {
    codechange::last_exit {0 1e-6 2e-6 3e-6} {0.915 0.912 0.91 0.91} 0.5e-6 3e-6 0.91
} -match within -result {0.5e-6 1e-15}

# Codes and holds
puts "codechange: codes and holds"

test codechange-4.1 {code other than the expected one fails} -body {
    measure_error wrong_code
} -result {the trim code goes 16 to 31 to 1 to 16, expected 16 to 31 to 0 to 16}

test codechange-4.2 {run with no change of the code fails} -body {
    measure_error no_change
} -result {the trim code never changes, it stays at 16}

test codechange-4.3 {pin that lags by 5 us makes a code of its own and fails} -body {
    measure_error slow_register
} -result {the trim code goes 16 to 31 to 16 to 0 to 16, expected 16 to 31 to 0 to 16}

test codechange-4.4 {run ending 30 us after the last change fails} -body {
    measure_error short_run
} -result {code 16 is held 30.0 us from 210.0 us, short of 50 us}

# Missing and garbled files
puts "codechange: missing and garbled files"

test codechange-5.1 {missing file fails} -body {
    measure_error no_such_case
} -match glob -result {cannot read *no_such_case.txt}

test codechange-5.2 {empty file fails} -body {
    measure_error empty
} -match glob -result {*no column time in the header}

test codechange-5.3 {header alone fails} -body {
    measure_error header_only
} -match glob -result {*fewer than two samples}

test codechange-5.4 {data line with a field missing fails} -body {
    measure_error garbled_fields
} -match glob -result {*line 31: expected 11 fields, found 10}

test codechange-5.5 {simulator message among the data fails} -body {
    measure_error garbled_message
} -match glob -result {*line 31: expected 11 fields, found 4}

test codechange-5.6 {nan in a data line fails} -body {
    measure_error garbled_nan
} -match glob -result {*line 31: 'nan' is not a number}

test codechange-5.7 {file without the TRIM4 column fails} -body {
    measure_error no_trim4
} -match glob -result {*no column v(trim4) in the header}

# Command line
puts "codechange: command line"

test codechange-6.1 {figures from the run folder} -setup {
    set folder [makeDirectory codechange_run]
    file copy -force [case_path known] [file join $folder codechange.txt]
} -body {
    lassign [codechange_run {} $folder] status output
    list $status [printed $output settle_us] [printed $output excursion_mv] \
        [regexp -line {^  change at 140\.001 us, code 31 to 0, VREF 0\.91000 to 1\.08000 V$} $output]
} -cleanup {
    removeDirectory codechange_run
} -result {0 2.919 30.000 1}

test codechange-6.2 {dead part exits 1 and prints no figure} -body {
    lassign [codechange_run [list [case_path dead]]] status output
    list $status [printed $output settle_us] [printed $output excursion_mv] \
        [regexp -line {^codechange failed: guard failed at code 16} $output]
} -result {1 {} {} 1}

test codechange-6.3 {missing file in the run folder fails} -setup {
    set folder [makeDirectory codechange_empty]
} -body {
    lassign [codechange_run {} $folder] status output
    list $status [printed $output settle_us] [regexp {cannot read .*codechange.txt} $output]
} -cleanup {
    removeDirectory codechange_empty
} -result {1 {} 1}

test codechange-6.4 {no file and no SIGNOFF_DIR fails} -body {
    lassign [codechange_run {}] status output
    list $status [regexp {codechange failed: no file given and SIGNOFF_DIR is not set} $output]
} -result {1 1}

test codechange-6.5 {two files fail} -body {
    lassign [codechange_run [list [case_path known] [case_path known]]] status output
    list $status [regexp {codechange failed: give at most one file} $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
