# Stability bench on the simulated top

package require Tcl 8.6

namespace eval stability {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $stability::here probe_top.tcl]

proc stability::require_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Build the run deck from the bench deck: the header and the probed top
# replace its own include of the probed top, and the inner nets of the
# flat, extracted top are named INSTANCE_NET.
proc stability::write_deck {bench header probed load path} {
    set lines [split [probe_top::read_file $bench] \n]
    set title [lindex $lines 0]
    set body {}
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+build/probe/alcren_probed\.spice\s*$} $line]} {
            lappend body ".include $header" ".include $probed"
            incr replaced
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+benches/vref_load\.spice\s*$} $line]} {
            lappend body ".include $load"
            continue
        }
        regsub -all {(xdut\.x[a-z0-9]+)\.} $line {\1_} line
        lappend body $line
    }
    if {$replaced != 1} {
        error "$bench includes the probed top $replaced times, expected once"
    }
    set channel [open $path w]
    puts -nonewline $channel [join [list $title {*}$body] \n]
    close $channel
    return $path
}

proc stability::main {} {
    variable here
    variable root
    set header [file normalize [require_env SIGNOFF_HEADER]]
    set netlist [file normalize [require_env SIGNOFF_NETLIST]]
    set folder [file normalize [require_env SIGNOFF_DIR]]
    file mkdir $folder

    # probe the simulated top at NG
    set probed [file join $folder alcren_probed.spice]
    puts "stability: probing $netlist"
    probe_top::main [list -flat $netlist $probed]

    # run the bench deck on it
    set deck [write_deck [file join $root benches stability.sp] $header $probed \
        [file join $root benches vref_load.spice] [file join $folder stability.sp]]
    puts "stability: running $deck"
    set log [file join $folder run.log]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    if {$status} {
        error "ngspice failed on $deck, see $log: $message"
    }

    # judge the operating point, then the loop gain
    foreach script {op_check.tcl loop_gain.tcl} file [list $log [file join $folder loop_gain.txt]] {
        exec [info nameofexecutable] [file join $here $script] $file >@ stdout 2>@ stderr
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main} message]} {
        puts stderr "stability: $message"
        exit 1
    }
}
