# Probed top level

package require Tcl 8.6

namespace eval probe_top {
    variable top alcren
    variable probed alcren_probed
    variable ota alcren_ota
    variable otaPorts {VDD VSS INP INN BIAS OUT}
    variable outPort OUT
    variable loopNet NG
    variable otaNet NG_OTA
}

# Join continuation lines and drop comments
proc probe_top::logical_lines {text} {
    set lines {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        set trimmed [string trim $raw]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        regsub {(;|\s\$).*$} $trimmed "" trimmed
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation line with nothing to continue: $raw"
            }
            lset lines end "[lindex $lines end] [string trim [string range $trimmed 1 end]]"
            continue
        }
        lappend lines $trimmed
    }
    return $lines
}

# Split an instance line into name, nodes, cell and parameters
proc probe_top::parse_instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set parameters {}
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string match -nocase "params:" $word]} {
            continue
        }
        if {[string first "=" $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            error "node after a parameter in: $line"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "instance has no nodes: $line"
    }
    return [dict create name [lindex $words 0] nodes [lrange $positional 0 end-1] \
        cell [lindex $positional end] parameters $parameters]
}

# Read the port list of a cell netlist
proc probe_top::cell_ports {path cell} {
    set found {}
    foreach line [logical_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] ".subckt"] &&
                [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lmap word [lrange $words 2 end] {
                if {[string first "=" $word] >= 0} break
                set word
            }]
        }
    }
    if {[llength $found] != 1} {
        error "$path defines $cell [llength $found] times, expected once"
    }
    return [lindex $found 0]
}

proc probe_top::read_file {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Derive the probed subcircuit text from the top-level text
proc probe_top::derive {text {otaPortList {}}} {
    variable top
    variable probed
    variable ota
    variable otaPorts
    variable outPort
    variable loopNet
    variable otaNet

    if {![llength $otaPortList]} {
        set otaPortList $otaPorts
    }
    set outIndex [lsearch -exact -nocase $otaPortList $outPort]
    if {$outIndex < 0} {
        error "$ota has no port $outPort (ports: $otaPortList)"
    }

    # Find the top subcircuit
    set lines [logical_lines $text]
    set start -1
    set stop -1
    set count 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $top]} {
            incr count
            set start $index
            set stop -1
        } elseif {$keyword eq ".ends" && $start >= 0 && $stop < 0} {
            set stop $index
        }
    }
    if {$count != 1} {
        error "found $count definitions of subcircuit $top, expected exactly one"
    }
    if {$stop < 0} {
        error "subcircuit $top has no .ends"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    set ports [lrange $header 2 end]
    foreach net [list $otaNet $loopNet] {
        if {[lsearch -exact -nocase $ports $net] >= 0} {
            error "$top already has a port named $net"
        }
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]

    # Locate the OTA and check every net name
    set otaLines {}
    set loopUsers 0
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [lindex $body $index]
        set first [string tolower [string index $line 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact -nocase $words $otaNet] >= 0} {
            error "net $otaNet is already used in $top: $line"
        }
        if {$first eq "."} {
            if {![string equal -nocase [lindex $words 0] ".param"]} {
                error "unexpected control line inside $top: $line"
            }
            continue
        }
        if {$first ne "x"} {
            if {[lsearch -exact -nocase [lrange $words 1 end] $loopNet] >= 0} {
                incr loopUsers
            }
            continue
        }
        set instance [parse_instance $line]
        if {[string equal -nocase [dict get $instance cell] $ota]} {
            lappend otaLines $index
        } elseif {[lsearch -exact -nocase [dict get $instance nodes] $loopNet] >= 0} {
            incr loopUsers
        }
    }
    if {[llength $otaLines] != 1} {
        error "found [llength $otaLines] instances of $ota in $top, expected exactly one"
    }
    set otaIndex [lindex $otaLines 0]
    set instance [parse_instance [lindex $body $otaIndex]]
    set nodes [dict get $instance nodes]
    if {[llength $nodes] != [llength $otaPortList]} {
        error "[dict get $instance name] has [llength $nodes] nodes but $ota has [llength $otaPortList] ports"
    }
    set outNet [lindex $nodes $outIndex]
    if {![string equal -nocase $outNet $loopNet]} {
        error "[dict get $instance name] drives $outNet from $outPort, expected $loopNet"
    }
    if {[lsearch -exact -nocase [lreplace $nodes $outIndex $outIndex] $loopNet] >= 0} {
        error "[dict get $instance name] has $loopNet on a port other than $outPort"
    }
    if {$loopUsers == 0} {
        error "net $loopNet reaches nothing in $top but the output of [dict get $instance name]"
    }

    # Move the OTA output onto its own net
    lset nodes $outIndex $otaNet
    set otaLine [join [concat [list [dict get $instance name]] $nodes \
        [list [dict get $instance cell]] [dict get $instance parameters]] " "]
    lset body $otaIndex $otaLine

    # Expose both sides of the break
    set result "* Alcren top level with a loop-gain probe at $loopNet\n"
    append result "* Derived from the top level by scripts/probe_top.tcl. Do not edit.\n\n"
    append result ".subckt $probed [join $ports " "] $otaNet $loopNet\n"
    append result [join $body "\n"] "\n"
    append result ".ends $probed\n"
    return $result
}

proc probe_top::main {arguments} {
    set input spice/alcren.spice
    set output build/probe/alcren_probed.spice
    set cell ""
    set check 0
    set positional {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "-cell"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "-cell needs a netlist"
            }
            set cell [lindex $arguments $index]
        } elseif {$word eq "-check"} {
            set check 1
        } elseif {[string match "-*" $word]} {
            error "unknown option $word"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] > 2} {
        error "usage: probe_top.tcl ?-check? ?-cell OTA_NETLIST? ?TOP? ?OUTPUT?"
    }
    if {[llength $positional] >= 1} {
        set input [lindex $positional 0]
    }
    if {[llength $positional] == 2} {
        set output [lindex $positional 1]
    }

    set otaPortList {}
    if {$cell ne ""} {
        set otaPortList [cell_ports $cell $probe_top::ota]
        puts "probe_top: $probe_top::ota ports from $cell: $otaPortList"
    }
    set text [derive [read_file $input] $otaPortList]

    # Compare with the file a bench will include
    if {$check} {
        if {![file isfile $output] || [read_file $output] ne $text} {
            error "$output is missing or differs from what $input gives, derive it again"
        }
        puts "probe_top: $output matches $input"
        return
    }

    # Write through a temporary file so a failed run leaves no half file
    file mkdir [file dirname $output]
    set temporary $output.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
    puts "probe_top: wrote $output from $input"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe_top::main $argv} message]} {
        puts stderr "probe_top: $message"
        exit 1
    }
}
