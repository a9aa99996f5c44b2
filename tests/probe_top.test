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

# Flat top level from the extracted layout
proc flat_error {text} {
    if {[catch {probe_top::derive_flat $text} message]} {
        return $message
    }
    return "derived without error"
}

proc flat_lines {text} {
    return [split $text "\n"]
}

# The known flat top with the lines that match a pattern left out
proc flat_without {pattern} {
    set kept {}
    foreach line [flat_lines [case_text flat.spice]] {
        if {![regexp $pattern $line]} {
            lappend kept $line
        }
    }
    return [join $kept "\n"]
}

# The known flat top with lines added before its first parasitic
proc flat_with {lines} {
    set text [case_text flat.spice]
    set at [string first "\nCw0 " $text]
    return "[string range $text 0 $at][join $lines "\n"][string range $text $at end]"
}

proc flat_line {text name} {
    return [lsearch -inline -regexp [flat_lines $text] "^$name "]
}

test probe-4.1 {known flat top gives the known probed top} -body {
    string equal [probe_top::derive_flat [case_text flat.spice]] [case_text flat_probed.spice]
} -result 1

test probe-4.2 {only the output devices of the OTA move to NGO} -body {
    set text [probe_top::derive_flat [case_text flat.spice] moved]
    list [lsearch -inline -regexp [flat_lines $text] {^\.subckt}] $moved \
        [llength [lsearch -all -regexp [flat_lines $text] {\mNGO\M}]]
} -result {{.subckt alcren_probed VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NGO NG} {tail xota_cs mirror xota_xa pmos {X13 X18} nmos {X14 X21} capacitor {X16 X17 X22}} 8}

test probe-4.3 {drain and source are found in either order} -body {
    set text [probe_top::derive_flat [case_text flat.spice]]
    lmap name {X13 X18 X14 X21} {
        lrange [flat_line $text $name] 0 4
    }
} -result {{X13 xota_cs D2 NGO xota_cs} {X18 NGO D2 xota_cs xota_cs} {X14 VSS xota_xa NGO VSS} {X21 NGO xota_xa VSS VSS}}

test probe-4.4 {capacitors find the NG plate on either pin} -body {
    set text [probe_top::derive_flat [case_text flat.spice]]
    lmap name {X16 X22} {
        lrange [flat_line $text $name] 0 3
    }
} -result {{X16 NGO D2 cap_cmim} {X22 D2 NGO cap_cmim}}

test probe-4.5 {parasitic capacitors and other users stay on NG} -body {
    set text [probe_top::derive_flat [case_text flat.spice]]
    lmap name {Cw0 Cw1 Cw3 Cw5 X1 X4 X6} {
        string equal [flat_line $text $name] [flat_line [case_text flat.spice] $name]
    }
} -result {1 1 1 1 1 1 1}

test probe-4.6 {devices with a gate on NG never move} -body {
    set text [probe_top::derive_flat [case_text flat_gate_ng.spice] moved]
    list [lmap name {X28 X29 X30} {
        string equal [flat_line $text $name] [flat_line [case_text flat_gate_ng.spice] $name]
    }] [dict get $moved nmos] [dict get $moved pmos]
} -result {{1 1 1} {X14 X21} {X13 X18}}

test probe-4.7 {both swapped orders give the same moved set} -body {
    set swapped [string map {
        "X13 xota_cs D2 NG xota_cs" "X13 NG D2 xota_cs xota_cs"
        "X18 NG D2 xota_cs xota_cs" "X18 xota_cs D2 NG xota_cs"
        "X14 VSS xota_xa NG VSS" "X14 NG xota_xa VSS VSS"
        "X21 NG xota_xa VSS VSS" "X21 VSS xota_xa NG VSS"
    } [case_text flat.spice]]
    set text [probe_top::derive_flat $swapped moved]
    list [dict get $moved pmos] [dict get $moved nmos] \
        [lrange [flat_line $text X13] 0 4] [lrange [flat_line $text X21] 0 4]
} -result {{X13 X18} {X14 X21} {X13 NGO D2 xota_cs xota_cs} {X21 VSS xota_xa NGO VSS}}

test probe-4.8 {a capacitor from NG to another net stays} -body {
    set text [probe_top::derive_flat [flat_with {{X28 NG VSS cap_cmim l=10u w=10u}}] moved]
    list [flat_line $text X28] [dict get $moved capacitor]
} -result {{X28 NG VSS cap_cmim l=10u w=10u} {X16 X17 X22}}

test probe-4.9 {an nmos that pulls NG down from outside the OTA stays} -body {
    set text [probe_top::derive_flat [flat_with {
        {X28 NG xstartup_floor VSS VSS sg13_hv_nmos w=8u l=2u}
        {X29 xstartup_floor PG VDD VDD sg13_hv_pmos w=0.5u l=4u}
    }] moved]
    list [flat_line $text X28] [dict get $moved nmos] [dict get $moved mirror]
} -result {{X28 NG xstartup_floor VSS VSS sg13_hv_nmos w=8u l=2u} {X14 X21} xota_xa}

# Flat tops that must fail
test probe-5.1 {flat top without the OTA fails} -body {
    flat_error [case_text flat_no_ota.spice]
} -result {found no sg13_hv_pmos with its gate on D2 between NG and a tail net in alcren}

test probe-5.2 {flat top with two OTAs fails} -body {
    flat_error [case_text flat_two_ota.spice]
} -result {found output devices on 2 tail nets (xota_cs, xotb_cs), expected one OTA}

test probe-5.3 {a second mirror net fails} -body {
    flat_error [flat_with {
        {X28 NG xotb_xa VSS VSS sg13_hv_nmos w=2u l=4u}
        {X29 xotb_xa PG xota_cs xota_cs sg13_hv_pmos w=2u l=1u}
    }]
} -result {found output devices on 2 mirror nets (xota_xa, xotb_xa), expected one OTA}

test probe-5.4 {flat top whose NG was renamed fails} -body {
    flat_error [case_text flat_ng_renamed.spice]
} -result {net NG is not in alcren}

test probe-5.5 {flat top without the output nmos fails} -body {
    flat_error [flat_without {^X(14|21) }]
} -result {found no sg13_hv_nmos between NG and VSS with its gate off NG in alcren}

test probe-5.6 {flat top without the Miller capacitor fails} -body {
    flat_error [flat_without {^X(16|17|22) }]
} -result {found no cap_cmim between NG and D2 in alcren}

test probe-5.7 {output devices of no one OTA fail} -body {
    flat_error [flat_without {^X(15|23) }]
} -result {no sg13_hv_pmos joins tail net xota_cs to mirror net xota_xa, so the output devices are not of one OTA}

test probe-5.8 {NG reaching only the OTA output fails} -body {
    flat_error [flat_without {^(X1|X[4-7]|Cw[0-5]) }]
} -result {net NG reaches nothing in alcren but the OTA output}

test probe-5.9 {the hierarchical top is not flat} -body {
    flat_error [case_text top.spice]
} -result {xstartup is an instance of alcren_startup, expected a flat alcren}

test probe-5.10 {a transistor short of a pin fails} -body {
    flat_error [string map {"X13 xota_cs D2 NG xota_cs" "X13 xota_cs D2 NG"} [case_text flat.spice]]
} -result {X13 has 3 nodes, expected drain, gate, source and bulk: X13 xota_cs D2 NG sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0}

test probe-5.11 {a capacitor with a third pin fails} -body {
    flat_error [string map {"X16 NG D2 cap_cmim" "X16 NG D2 VSS cap_cmim"} [case_text flat.spice]]
} -result {X16 has 3 nodes, expected two plates: X16 NG D2 VSS cap_cmim l=18.25u w=18.25u}

test probe-5.12 {a net already named NGO fails} -body {
    flat_error [flat_with {{Cw10 NGO VSS 1e-15}}]
} -result {net NGO is already used in alcren: Cw10 NGO VSS 1e-15}

test probe-5.13 {NG as a port of the flat top fails} -body {
    flat_error [string map {"TRIM4\n" "TRIM4 NG\n"} [case_text flat.spice]]
} -result {alcren already has a port named NG}

test probe-5.14 {a flat top cut short fails} -body {
    flat_error [flat_without {^\.ends}]
} -result {subcircuit alcren has no .ends}

test probe-5.15 {garbled text fails} -body {
    flat_error "\x00\x7f garbage\n\x01\x02"
} -result {found 0 definitions of subcircuit alcren, expected exactly one}

# Flat command line
test probe-6.1 {flat mode writes the known probed top} -setup {
    set output [file join [temporaryDirectory] flat_written.spice]
    file delete $output
} -body {
    lassign [probe_run [list -flat [case_path flat.spice] $output]] status message
    list $status [string match "*output devices on NGO*pmos X13 X18 (tail xota_cs)*" $message] \
        [string equal [probe_top::read_file $output] [case_text flat_probed.spice]]
} -cleanup {
    file delete $output
} -result {0 1 1}

test probe-6.2 {missing flat top fails and writes nothing} -setup {
    set output [file join [temporaryDirectory] flat_missing.spice]
    file delete $output
} -body {
    lassign [probe_run [list -flat [case_path no_such_flat.spice] $output]] status message
    list $status [string match "*no such file*" $message] [file exists $output]
} -result {1 1 0}

test probe-6.3 {a folder given as the flat top fails} -setup {
    set output [file join [temporaryDirectory] flat_folder.spice]
    file delete $output
} -body {
    lassign [probe_run [list -flat $cases $output]] status
    list $status [file exists $output]
} -result {1 0}

test probe-6.4 {flat top with two OTAs fails and leaves the old output alone} -setup {
    set output [file join [temporaryDirectory] flat_two.spice]
    file delete $output
    set channel [open $output w]
    puts -nonewline $channel "old"
    close $channel
} -body {
    lassign [probe_run [list -flat [case_path flat_two_ota.spice] $output]] status message
    list $status [string match "*2 tail nets*" $message] [probe_top::read_file $output] \
        [file exists $output.tmp]
} -cleanup {
    file delete $output
} -result {1 1 old 0}

test probe-6.5 {flat check passes on a fresh probed top} -body {
    lindex [probe_run [list -check -flat [case_path flat.spice] [case_path flat_probed.spice]]] 0
} -result 0

test probe-6.6 {flat check fails on a stale probed top} -body {
    lindex [probe_run [list -check -flat [case_path flat_gate_ng.spice] [case_path flat_probed.spice]]] 0
} -result 1

test probe-6.7 {flat mode refuses an OTA netlist} -body {
    lassign [probe_run [list -flat -cell [case_path ota_reordered.spice] [case_path flat.spice] \
        [file join [temporaryDirectory] flat_cell.spice]]] status message
    list $status [string match "*-cell*-flat*" $message]
} -result {1 1}

cleanupTests
file delete -force $scratch
