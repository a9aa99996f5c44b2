# Alcren test runner

set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
set passed 0
set failed 0
set broken {}

if {[llength $files] == 0} {
    puts "no test files in $folder"
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"

    # Run each file in its own tclsh so that one file cannot disturb another
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed skipped file_failed]} {
            set summary [list $total $file_passed $skipped $file_failed]
        }
    }
    set status [catch {close $channel} message]

    # Count a file that did not finish as one failure
    if {$summary eq {}} {
        puts "$name did not report its totals"
        lappend broken $name
        incr failed
        continue
    }
    lassign $summary total file_passed skipped file_failed
    if {$status} {
        puts "$name exited with an error: $message"
        lappend broken $name
        incr file_failed
    }

    # A skipped test could not run, so it counts as failed
    if {$skipped > 0} {
        puts "$name skipped $skipped tests"
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
}

if {$broken ne {}} {
    puts "files that failed to run: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
