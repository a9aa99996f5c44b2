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

cleanupTests
file delete -force $scratch
