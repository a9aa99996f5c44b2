# Supply ripple measure tests

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_ripple_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts ripple.tcl]
set cases [file join $here cases ripple]
source $script
source [file join $here run_post.tcl]

puts "ripple: cases from $cases"

proc case_path {name} {
    global cases
    return [file join $cases $name.txt]
}

# Settled VREF of the quiet case
proc reference {} {
    return [ripple::reference [events::load [case_path quiet]]]
}

# Measure one ripple case against the quiet case
proc measure {name} {
    return [ripple::measure [events::load [case_path $name]] [reference]]
}

proc shift_mv {name} {
    return [expr {[dict get [measure $name] shift] * 1e3}]
}

# Error message of a measure, or a note that it passed
proc measure_error {name} {
    if {[catch {measure $name} message]} {
        return $message
    }
    return "measured without error"
}

proc reference_error {name} {
    if {[catch {ripple::reference [events::load [case_path $name]]} message]} {
        return $message
    }
    return "measured without error"
}

# Run the script as signoff's post does
proc ripple_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

# Run the script on the quiet case and three ripple cases
proc ripple_files {quiet names} {
    return [ripple_run [lmap name [list $quiet {*}$names] {case_path $name}]]
}

# Figure of the judged line, or nothing
proc printed {output} {
    if {[regexp -line {^shift_mv = (\S+)$} $output -> value]} {
        return $value
    }
    return {}
}

# Copy cases into a run folder under the bench's names
proc fill_folder {folder names} {
    foreach name $names fixed [list $ripple::quiet {*}$ripple::runs] {
        if {$name ne ""} {
            file copy -force [case_path $name] [file join $folder $fixed]
        }
    }
    return
}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# Known answers
puts "ripple: known answers"

test ripple-1.1 {settled VREF of the power-up without ripple} -body {
    format %.5f [reference]
} -result 0.99500

# The triangle on VREF is sampled densely on its rising quarter, so a
# plain mean of the samples would read about 2 mV high.
test ripple-1.2 {shift of -3.00 mV at 1 MHz} -body {
    shift_mv shift_minus3
} -match within -result {-3.000 0.005}

test ripple-1.3 {shift of +2.00 mV at 2 MHz} -body {
    shift_mv shift_plus2
} -match within -result {2.000 0.005}

test ripple-1.4 {shift of -1.00 mV at 6 MHz} -body {
    shift_mv shift_minus1
} -match within -result {-1.000 0.005}

test ripple-1.5 {ripple found from VDD} -body {
    set result [measure shift_minus3]
    format "%.3f %.4f %.4f %.1f" [expr {[dict get $result start] * 1e6}] \
        [expr {[dict get $result period] * 1e6}] [dict get $result level] \
        [expr {[dict get $result swing] * 1e3}]
} -result {2.000 1.0000 3.3000 100.0}

test ripple-1.6 {window of 20 periods ends at the last sample} -body {
    set result [measure shift_plus2]
    format "%d %.3f %.3f" [dict get $result count] [expr {[dict get $result from] * 1e6}] \
        [expr {[dict get $result to] * 1e6}]
} -result {20 10.350 20.350}

test ripple-1.7 {window lasts 4 us, 24 periods at 6 MHz} -body {
    set result [measure shift_minus1]
    format "%d %.3f %.3f" [dict get $result count] [expr {[dict get $result from] * 1e6}] \
        [expr {[dict get $result to] * 1e6}]
} -result {24 6.400 10.400}

test ripple-1.8 {halves of the window agree on a settled shift} -body {
    set result [measure shift_minus3]
    format "%.4f %.4f" [expr {([dict get $result first] - 0.995) * 1e3}] \
        [expr {([dict get $result second] - 0.995) * 1e3}]
} -result {-3.0000 -3.0000}

test ripple-1.9 {IDD and the balance over the window} -body {
    set result [measure shift_minus3]
    format "%.3f %.2f" [expr {[dict get $result idd] * 1e6}] [expr {[dict get $result offset] * 1e3}]
} -result {9.200 0.70}

# Runs that are not live, not settled or not a ripple
puts "ripple: failed runs"

test ripple-2.1 {shift still moving over the window fails} -body {
    measure_error unsettled
} -match glob -result {over 7.30 to 27.30 us: the shift has not settled, the halves differ by -0.706 mV, more than 0.112 mV}

test ripple-2.2 {dead part fails the power-up guard} -body {
    reference_error quiet_dead
} -match glob -result {guard failed at the end (50.0 to 100.0 us): IDD 0.050 uA, outside*; VREF 0.0020 V, outside*}

test ripple-2.3 {dead part fails before the ripple} -body {
    measure_error dead
} -match glob -result {VREF before the ripple runs 0.00200 to 0.00200 V, more than 1 mV from the settled 0.99500 V}

test ripple-2.4 {dead part without a settled value fails its window} -body {
    catch {ripple::measure [events::load [case_path dead]] {}} message
    set message
} -match glob -result {over 7.30 to 27.30 us: IDD averages 0.050 uA, outside 6.05 to 24.20 uA}

test ripple-2.5 {part that dies under the ripple fails} -body {
    measure_error dies
} -match glob -result {over 7.30 to 27.30 us: IDD averages 0.050 uA, outside 6.05 to 24.20 uA}

test ripple-2.6 {part that loses its balance under the ripple fails} -body {
    measure_error unbalanced
} -match glob -result {over 7.30 to 27.30 us: D2 - PG averages 15.0 mV, more than 10 mV}

test ripple-2.7 {VREF before the ripple 3 mV off the settled value fails} -body {
    measure_error before_off
} -match glob -result {VREF before the ripple runs 0.99800 to 0.99800 V, more than 1 mV from the settled 0.99500 V}

test ripple-2.8 {run with no ripple fails} -body {
    measure_error no_ripple
} -match glob -result {no ripple, VDD stays within 5 mV of 3.3000 V}

test ripple-2.9 {ripple shorter than its window and 4 us fails} -body {
    measure_error short_run
} -match glob -result {the ripple runs 7.60 us after its start, short of 8.00 us (24 periods and 4 us to settle)}

test ripple-2.10 {ripple whose period changes fails} -body {
    measure_error chirp
} -match glob -result {the periods of the ripple run from 1000.00 to 1100.00 ns, more than 1% apart}

test ripple-2.11 {ripple that stops before the end fails} -body {
    measure_error stops
} -match glob -result {the ripple stops near 22.00 us, before the run ends at 27.30 us}

test ripple-2.12 {power-up shorter than the settled window fails} -body {
    reference_error quiet_short
} -match glob -result {the run lasts 40.0 us, shorter than the 50 us settled window}

# Missing and garbled files
puts "ripple: missing and garbled files"

test ripple-3.1 {missing file fails} -body {
    measure_error no_such_case
} -match glob -result {cannot read *no_such_case.txt}

test ripple-3.2 {non-number in a data line fails} -body {
    measure_error garbled_value
} -match glob -result {*garbled_value.txt line 22: 'nan' is not a number}

test ripple-3.3 {short data line fails} -body {
    measure_error garbled_short
} -match glob -result {*garbled_short.txt line 22: expected 6 fields, found 5}

# Command line
puts "ripple: command line"

test ripple-4.1 {largest shift first, from the run folder} -setup {
    set folder [makeDirectory ripple_run]
    fill_folder $folder {quiet shift_minus3 shift_plus2 shift_minus1}
} -body {
    lassign [ripple_run {} $folder] status output
    list $status [printed $output] [regexp -line {^  settled VREF 0\.99500 V$} $output] \
        [regexp -line {^  ripple 100\.0 mVpp at 1\.000 MHz from 2\.00 us, VDD 3\.3000 V$} $output] \
        [regexp -all -line {^  shift (-3\.000|\+2\.000|-1\.000) mV$} $output]
} -cleanup {
    removeDirectory ripple_run
} -result {0 3.0000 1 1 3}

test ripple-4.2 {largest shift last, given as arguments} -body {
    lassign [ripple_files quiet {shift_minus1 shift_plus2 shift_minus3}] status output
    list $status [printed $output]
} -result {0 3.0000}

test ripple-4.3 {positive shift largest among negative ones} -body {
    lassign [ripple_files quiet {shift_minus1 shift_minus1 shift_plus2}] status output
    list $status [printed $output]
} -result {0 2.0000}

test ripple-4.4 {failed first run fails, the others are still measured} -body {
    lassign [ripple_files quiet {unsettled shift_plus2 shift_minus1}] status output
    list $status [printed $output] \
        [regexp -line {^ripple failed: .*unsettled.txt: over .*the shift has not settled} $output] \
        [regexp -all -line {^  shift (\+2\.000|-1\.000) mV$} $output]
} -result {1 {} 1 2}

test ripple-4.5 {dead part fails every file from the run folder} -setup {
    set folder [makeDirectory ripple_dead]
    fill_folder $folder {quiet_dead dead dead dead}
} -body {
    lassign [ripple_run {} $folder] status output
    list $status [printed $output] [regexp -all -line {^ripple failed: } $output] \
        [regexp -line {^ripple failed: .*ripple_quiet.txt: guard failed} $output] \
        [regexp -line {^ripple failed: .*ripple_20meg.txt: .*IDD averages 0\.050 uA} $output]
} -cleanup {
    removeDirectory ripple_dead
} -result {1 {} 4 1 1}

test ripple-4.6 {missing file in the run folder fails} -setup {
    set folder [makeDirectory ripple_missing]
    fill_folder $folder {quiet shift_minus3 shift_plus2 {}}
} -body {
    lassign [ripple_run {} $folder] status output
    list $status [printed $output] [regexp {cannot read .*ripple_20meg.txt} $output] \
        [regexp -all -line {^  shift (-3\.000|\+2\.000) mV$} $output]
} -cleanup {
    removeDirectory ripple_missing
} -result {1 {} 1 2}

test ripple-4.7 {garbled file given as an argument fails} -body {
    lassign [ripple_files quiet {shift_minus3 garbled_value shift_minus1}] status output
    list $status [printed $output] [regexp {garbled_value.txt line 22: 'nan' is not a number} $output]
} -result {1 {} 1}

test ripple-4.8 {wrong number of files fails} -body {
    lassign [ripple_files quiet {shift_minus3}] status output
    list $status [regexp {ripple failed: ripple takes 4 files \(ripple_quiet.txt, ripple_1meg.txt, ripple_5meg.txt, ripple_20meg.txt\), got 2} $output] \
        [printed $output]
} -result {1 1 {}}

test ripple-4.9 {no file and no SIGNOFF_DIR fails} -body {
    lassign [ripple_run {}] status output
    list $status [regexp {ripple failed: no file given and SIGNOFF_DIR is not set} $output] \
        [printed $output]
} -result {1 1 {}}

cleanupTests
file delete -force $scratch
