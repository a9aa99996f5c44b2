# Operating-point log check tests

package require tcltest 2
namespace import -force ::tcltest::*

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_op_check_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts op_check.tcl]
set cases [file join $here cases op_check]
source $script

puts "op_check: cases from $cases"

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the script as signoff's post does
source [file join [file dirname [file normalize [info script]]] run_post.tcl]
proc check_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

test op-1.1 {source stepping that completes is a DC solution} -body {
    lindex [check_run [list [case_file solved.txt]]] 0
} -result 0

test op-1.2 {a transient operating point fails} -body {
    lassign [check_run [list [case_file transient.txt]]] status output
    list $status [string match "*fell back to a transient one*" $output]
} -result {1 1}

test op-1.3 {gmin and source stepping both failing fails without the transient line} -body {
    op_check::failure [case_text stepping_failed.txt]
} -result {gmin and source stepping both failed}

test op-1.4 {a log with no data fails} -body {
    lindex [check_run [list [case_file no_data.txt]]] 0
} -result 1

test op-1.5 {a log with zero rows fails} -body {
    lindex [check_run [list [case_file zero_rows.txt]]] 0
} -result 1

test op-1.6 {an empty log fails} -body {
    lindex [check_run [list [case_file empty.txt]]] 0
} -result 1

test op-1.7 {a missing log fails} -body {
    lassign [check_run [list [case_file no_such.txt]]] status output
    list $status [string match "*no ngspice log*" $output]
} -result {1 1}

test op-1.8 {run.log is read from SIGNOFF_DIR} -setup {
    set folder [makeDirectory op_folder]
    file copy -force [case_file transient.txt] [file join $folder run.log]
} -body {
    lindex [check_run {} $folder] 0
} -cleanup {
    removeDirectory op_folder
} -result 1

test op-1.9 {no log and no SIGNOFF_DIR fails} -body {
    lindex [check_run {}] 0
} -result 1

test op-1.10 {two logs fail and print no verdict} -body {
    lassign [check_run [list [case_file transient.txt] [case_file transient.txt]]] status output
    list $status [string match "*give at most one file*" $output] [regexp {DC solution} $output]
} -result {1 1 0}

# Live operating-point guard
puts "op_check: guard"

proc guard_run {name} {
    lassign [check_run [list [case_file $name]]] status output
    return [list $status $output]
}

test guard-1.1 {a live point at tt passes and is counted} -body {
    lassign [guard_run solved.txt] status output
    list $status [string match "*1 guarded points*live*" $output]
} -result {0 1}

test guard-1.2 {the dead state fails on its current} -body {
    lassign [guard_run guard_dead.txt] status output
    list $status [string match "*IDD 0.000 uA is outside 6.05 to 24.20 uA*" $output]
} -result {1 1}

test guard-1.3 {the stuck balance of a starved OTA fails on current and balance} -body {
    lassign [guard_run guard_stuck.txt] status output
    list $status [string match "*IDD 2.100 uA*" $output] [string match "*D2 is -495.0 mV from PG*" $output]
} -result {1 1 1}

test guard-1.4 {live code 0 at 1.155 V and code 31 at 0.852 V pass} -body {
    lindex [guard_run guard_codes.txt] 0
} -result 0

test guard-1.5 {D2 20 mV above PG fails} -body {
    lassign [guard_run guard_unbalanced.txt] status output
    list $status [string match "*D2 is 20.0 mV from PG*" $output]
} -result {1 1}

test guard-1.6 {just over twice the current budget fails} -body {
    lindex [guard_run guard_double.txt] 0
} -result 1

test guard-1.7 {a dead point fails after a live one and before it} -body {
    list [lindex [guard_run guard_fail_last.txt] 0] [lindex [guard_run guard_fail_first.txt] 0]
} -result {1 1}

test guard-1.8 {a log without guard lines fails} -body {
    lassign [guard_run stepping_failed.txt] status output
    lassign [check_run [list [case_file guard_old_format.txt]]] old_status old_output
    list $old_status [string match "*cannot read 'passed:'*" $old_output]
} -result {1 1}

test guard-1.9 {a missing or garbled value fails} -body {
    lassign [guard_run guard_no_d2.txt] status output
    lassign [guard_run guard_garbled.txt] garbled_status garbled_output
    list $status [string match "*no d2*" $output] $garbled_status [string match "*idd is not a number*" $garbled_output]
} -result {1 1 1 1}

test guard-1.10 {the VREF window moves one step of 5 mV a count} -body {
    list [lindex [guard_run guard_code16_high.txt] 0] [lindex [guard_run guard_code15_high.txt] 0] \
        [guard::window 0] [guard::window 16] [guard::window 31]
} -result {1 0 {0.9299999999999999 1.23} {0.85 1.15} {0.775 1.075}}

test guard-1.11 {a log with no guard line at all fails} -body {
    set text [string map {"guard code=16 vdd=3.3 idd=9.36916E-06 vref=0.998738 pg=2.17532 d2=2.176" ""} [case_text solved.txt]]
    catch {guard::check_log $text} message
    set message
} -result {the log holds no guard line}

test guard-1.12 {an unknown key or a repeated key fails} -body {
    list [catch {guard::parse_line "guard code=16 vdd=3.3 core=1e-6"}] \
        [catch {guard::parse_line "guard code=16 code=17"}] [catch {guard::window 32}]
} -result {1 1 1}

cleanupTests
file delete -force $scratch
