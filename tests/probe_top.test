# Probed top level tests

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_probe_top_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts probe_top.tcl]
set cases [file join $here cases probe]
source $script

puts "probe_top: cases from $cases"

proc case_path {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    return [probe_top::read_file [case_path $name]]
}

# Error message of a derivation, or a note that it passed
proc derive_error {name {ports {}}} {
    if {[catch {probe_top::derive [case_text $name] $ports} message]} {
        return $message
    }
    return "derived without error"
}

# Run the script as a command, with its exit status
proc probe_run {arguments} {
    global script
    set status 0
    if {[catch {exec tclsh $script {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# Known answers
test probe-1.1 {known top gives the known probed top} -body {
    string equal [probe_top::derive [case_text top.spice]] [case_text top_probed.spice]
} -result 1

test probe-1.2 {only the OTA output moves to NG_OTA} -body {
    set lines [split [probe_top::derive [case_text top.spice]] "\n"]
    list [lsearch -inline -regexp $lines {^\.subckt}] [lsearch -inline -regexp $lines {^XOTA}] \
        [llength [lsearch -all -regexp $lines {NG_OTA}]]
} -result {{.subckt alcren_probed VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NG_OTA NG} {XOTA VDD VSS PG D2 PG NG_OTA alcren_ota} 2}

test probe-1.3 {port order is read from the OTA netlist} -body {
    set ports [probe_top::cell_ports [case_path ota_reordered.spice] alcren_ota]
    list $ports [string equal [probe_top::derive [case_text top_reordered.spice] $ports] \
        [case_text top_reordered_probed.spice]]
} -result {{OUT VDD VSS INP INN BIAS} 1}

test probe-1.4 {default port order rejects the reordered top} -body {
    derive_error top_reordered.spice
} -result {XOTA drives PG from OUT, expected NG}

test probe-1.5 {the project's own top level derives} -body {
    set text [probe_top::derive [probe_top::read_file [file join $root spice alcren.spice]]]
    list [regexp -line {^\.subckt alcren_probed .* NG_OTA NG$} $text] \
        [regexp -line {^\S+ \S+ \S+ \S+ \S+ \S+ NG_OTA alcren_ota$} $text]
} -result {1 1}

# Tops that must fail
test probe-2.1 {no OTA instance fails} -body {
    derive_error no_ota.spice
} -result {found 0 instances of alcren_ota in alcren, expected exactly one}

test probe-2.2 {two OTA instances fail} -body {
    derive_error two_ota.spice
} -result {found 2 instances of alcren_ota in alcren, expected exactly one}

test probe-2.3 {OTA output off NG fails} -body {
    derive_error output_elsewhere.spice
} -result {XOTA drives NX from OUT, expected NG}

test probe-2.4 {NG reaching only the OTA fails} -body {
    derive_error ng_alone.spice
} -result {net NG reaches nothing in alcren but the output of XOTA}

test probe-2.5 {NG on an OTA input fails} -body {
    derive_error ng_on_input.spice
} -result {XOTA has NG on a port other than OUT}

test probe-2.6 {two definitions of the top fail} -body {
    derive_error two_tops.spice
} -result {found 2 definitions of subcircuit alcren, expected exactly one}

test probe-2.7 {no top fails} -body {
    derive_error no_top.spice
} -result {found 0 definitions of subcircuit alcren, expected exactly one}

test probe-2.8 {a net already named NG_OTA fails} -body {
    derive_error net_taken.spice
} -result {net NG_OTA is already used in alcren: xwire_ng NG_OTA VSS cparasitic c=20f}

test probe-2.9 {an OTA short of a node fails} -body {
    derive_error short_ota.spice
} -result {XOTA has 5 nodes but alcren_ota has 6 ports}

test probe-2.10 {empty text fails} -body {
    if {[catch {probe_top::derive ""} message]} {
        set message
    }
} -result {found 0 definitions of subcircuit alcren, expected exactly one}

# Command line
test probe-3.1 {script writes the derived top} -setup {
    set output [file join [temporaryDirectory] probed_written.spice]
    file delete $output
} -body {
    lassign [probe_run [list [case_path top.spice] $output]] status
    list $status [string equal [probe_top::read_file $output] [case_text top_probed.spice]]
} -cleanup {
    file delete $output
} -result {0 1}

test probe-3.2 {missing top file fails and writes nothing} -setup {
    set output [file join [temporaryDirectory] probed_missing.spice]
    file delete $output
} -body {
    lassign [probe_run [list [case_path no_such_top.spice] $output]] status message
    list $status [string match "*no such file*" $message] [file exists $output]
} -result {1 1 0}

test probe-3.3 {top with two OTAs fails and writes nothing} -setup {
    set output [file join [temporaryDirectory] probed_two.spice]
    file delete $output
} -body {
    lassign [probe_run [list [case_path two_ota.spice] $output]] status
    list $status [file exists $output]
} -result {1 0}

test probe-3.4 {missing OTA netlist fails} -body {
    lindex [probe_run [list -cell [case_path no_such_ota.spice] [case_path top.spice] \
        [file join [temporaryDirectory] probed_cell.spice]]] 0
} -result 1

test probe-3.5 {check passes on a fresh derived top} -body {
    lindex [probe_run [list -check [case_path top.spice] [case_path top_probed.spice]]] 0
} -result 0

test probe-3.6 {check fails on a stale derived top} -body {
    lassign [probe_run [list -check [file join $root spice alcren.spice] \
        [case_path top_probed.spice]]] status message
    list $status [string match "*differs from what*" $message]
} -result {1 1}

test probe-3.7 {check fails when the derived top is missing} -body {
    lindex [probe_run [list -check [case_path top.spice] [case_path no_such_probed.spice]]] 0
} -result 1

test probe-3.8 {unknown option fails} -body {
    lindex [probe_run [list -quiet [case_path top.spice]]] 0
} -result 1

cleanupTests
file delete -force $scratch
