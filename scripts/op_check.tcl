# Operating-point check of an ngspice log

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] run_input.tcl]
source [file join [file dirname [file normalize [info script]]] guard.tcl]

namespace eval op_check {}

# Return the reason a log shows a failed operating point, or nothing
proc op_check::failure {text} {
    if {[regexp -line {^.*Transient op.*$} $text line]} {
        return "the operating point fell back to a transient one ([string trim $line])"
    }
    set gmin [string first "gmin stepping failed" $text]
    if {$gmin >= 0 && [string first "source stepping failed" $text $gmin] > $gmin} {
        return "gmin and source stepping both failed"
    }
    if {![regexp -line {^\s*No\. of Data Rows\s*:\s*[1-9]} $text]} {
        return "no analysis wrote any data"
    }
    return ""
}

proc op_check::main {arguments} {
    set path [run_input $arguments run.log]
    if {![file isfile $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set reason [failure $text]
    if {$reason ne ""} {
        error "$path: $reason"
    }
    puts "op_check: every operating point in $path is a DC solution"
    set count [guard::check_log $text]
    puts "op_check: $count guarded points in $path are live"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {op_check::main $argv} message]} {
        puts stderr "op_check: $message"
        exit 1
    }
}
