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
    variable probeNet NGO
    variable millerNet D2
    variable groundNet VSS
    variable pmos sg13_hv_pmos
    variable nmos sg13_hv_nmos
    variable capacitor cap_cmim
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

# Find the line span of the one definition of a subcircuit
proc probe_top::find_subckt {lines name} {
    set start -1
    set stop -1
    set count 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            incr count
            set start $index
            set stop -1
        } elseif {$keyword eq ".ends" && $start >= 0 && $stop < 0} {
            set stop $index
        }
    }
    if {$count != 1} {
        error "found $count definitions of subcircuit $name, expected exactly one"
    }
    if {$stop < 0} {
        error "subcircuit $name has no .ends"
    }
    return [list $start $stop]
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

# Ports and body lines of subcircuit top in a netlist's text; none of its
# ports may already be one of the new nets
proc probe_top::top_body {text top newNets} {
    set lines [logical_lines $text]
    lassign [find_subckt $lines $top] start stop
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    set ports [lrange $header 2 end]
    foreach net $newNets {
        if {[lsearch -exact -nocase $ports $net] >= 0} {
            error "$top already has a port named $net"
        }
    }
    return [list $ports [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]]
}

# First letter (lower case) and words of one line of the top's body, or
# nothing for a .param line; the new net must not be in use yet
proc probe_top::element {line top newNet} {
    set first [string tolower [string index $line 0]]
    set words [regexp -all -inline {\S+} $line]
    if {[lsearch -exact -nocase $words $newNet] >= 0} {
        error "net $newNet is already used in $top: $line"
    }
    if {$first eq "."} {
        if {![string equal -nocase [lindex $words 0] ".param"]} {
            error "unexpected control line inside $top: $line"
        }
        return {}
    }
    return [list $first $words]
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
    lassign [top_body $text $top [list $otaNet $loopNet]] ports body

    # Locate the OTA and check every net name
    set otaLines {}
    set loopUsers 0
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [lindex $body $index]
        set element [element $line $top $otaNet]
        if {![llength $element]} {
            continue
        }
        lassign $element first words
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

# Derive the probed subcircuit text from a flat, extracted top level
proc probe_top::derive_flat {text {summaryName ""}} {
    variable top
    variable probed
    variable loopNet
    variable probeNet
    variable millerNet
    variable groundNet
    variable pmos
    variable nmos
    variable capacitor

    if {$summaryName ne ""} {
        upvar 1 $summaryName summary
    }

    # Find the flat top
    lassign [top_body $text $top [list $probeNet $loopNet]] ports body

    # Sort the elements that touch NG
    set pmosMoves {}
    set nmosMoves {}
    set capacitorMoves {}
    set pmosChannels {}
    set loopLines {}
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [lindex $body $index]
        set element [element $line $top $probeNet]
        if {![llength $element]} {
            continue
        }
        lassign $element first words
        if {$first ni {x m}} {
            if {[lsearch -exact -nocase [lrange $words 1 end] $loopNet] >= 0} {
                lappend loopLines $index
            }
            continue
        }

        set instance [parse_instance $line]
        set name [dict get $instance name]
        set nodes [dict get $instance nodes]
        set cell [dict get $instance cell]
        if {[lsearch -exact -nocase $nodes $loopNet] >= 0} {
            lappend loopLines $index
        }
        if {[string match -nocase "alcren_*" $cell]} {
            error "$name is an instance of $cell, expected a flat $top"
        }

        if {[string equal -nocase $cell $pmos] || [string equal -nocase $cell $nmos]} {
            if {[llength $nodes] != 4} {
                error "$name has [llength $nodes] nodes, expected drain, gate, source and bulk: $line"
            }
            lassign $nodes drain gate source
            if {[string equal -nocase $cell $pmos]} {
                lappend pmosChannels [list $drain $source]
            }
            set drainOnLoop [string equal -nocase $drain $loopNet]
            if {$drainOnLoop == [string equal -nocase $source $loopNet]} {
                continue
            }
            set pin [expr {$drainOnLoop ? 0 : 2}]
            set other [expr {$drainOnLoop ? $source : $drain}]
            if {[string equal -nocase $cell $pmos]} {
                if {[string equal -nocase $gate $millerNet]} {
                    lappend pmosMoves [list $index $pin $name $other]
                }
            } elseif {[string equal -nocase $other $groundNet] &&
                    ![string equal -nocase $gate $loopNet]} {
                lappend nmosMoves [list $index $pin $name $gate]
            }
        } elseif {[string equal -nocase $cell $capacitor]} {
            if {[llength $nodes] != 2} {
                error "$name has [llength $nodes] nodes, expected two plates: $line"
            }
            set pin [lsearch -exact -nocase $nodes $loopNet]
            set plate [lindex $nodes [expr {1 - $pin}]]
            if {$pin >= 0 && [string equal -nocase $plate $millerNet]} {
                lappend capacitorMoves [list $index $pin $name]
            }
        }
    }

    # Demand exactly one set of output devices
    if {![llength $loopLines]} {
        error "net $loopNet is not in $top"
    }
    if {![llength $pmosMoves]} {
        error "found no $pmos with its gate on $millerNet between $loopNet and a tail net in $top"
    }
    if {![llength $nmosMoves]} {
        error "found no $nmos between $loopNet and $groundNet with its gate off $loopNet in $top"
    }
    if {![llength $capacitorMoves]} {
        error "found no $capacitor between $loopNet and $millerNet in $top"
    }
    set tails [lsort -unique -nocase [lmap move $pmosMoves {lindex $move 3}]]
    if {[llength $tails] != 1} {
        error "found output devices on [llength $tails] tail nets ([join $tails {, }]), expected one OTA"
    }
    set tail [lindex $tails 0]

    # Keep the nmos whose gate an input device joins to the tail. Another
    # nmos that pulls NG down, such as a start-up clamp, is not the OTA's.
    set joined {}
    foreach channel $pmosChannels {
        lassign $channel drain source
        if {[string equal -nocase $source $tail]} {
            lappend joined $drain
        } elseif {[string equal -nocase $drain $tail]} {
            lappend joined $source
        }
    }
    set candidates [lsort -unique -nocase [lmap move $nmosMoves {lindex $move 3}]]
    set nmosMoves [lmap move $nmosMoves {
        if {[lsearch -exact -nocase $joined [lindex $move 3]] < 0} continue
        set move
    }]
    set mirrors [lsort -unique -nocase [lmap move $nmosMoves {lindex $move 3}]]
    if {[llength $mirrors] == 0} {
        error "no $pmos joins tail net $tail to mirror net [join $candidates { or }], so the output devices are not of one OTA"
    }
    if {[llength $mirrors] != 1} {
        error "found output devices on [llength $mirrors] mirror nets ([join $mirrors {, }]), expected one OTA"
    }
    set mirror [lindex $mirrors 0]

    # Keep something besides the OTA on NG
    set moves [concat $pmosMoves $nmosMoves $capacitorMoves]
    set movedLines [lmap move $moves {lindex $move 0}]
    set loopUsers 0
    foreach index $loopLines {
        if {$index ni $movedLines} {
            incr loopUsers
        }
    }
    if {$loopUsers == 0} {
        error "net $loopNet reaches nothing in $top but the OTA output"
    }

    # Move the OTA output onto the probe net
    foreach move $moves {
        lassign $move index pin
        set instance [parse_instance [lindex $body $index]]
        set nodes [lreplace [dict get $instance nodes] $pin $pin $probeNet]
        lset body $index [join [concat [list [dict get $instance name]] $nodes \
            [list [dict get $instance cell]] [dict get $instance parameters]] " "]
    }
    set summary [dict create tail $tail mirror $mirror \
        pmos [lmap move $pmosMoves {lindex $move 2}] \
        nmos [lmap move $nmosMoves {lindex $move 2}] \
        capacitor [lmap move $capacitorMoves {lindex $move 2}]]

    # Expose both sides of the break
    set result "* Alcren flat top level with a loop-gain probe at $loopNet\n"
    append result "* Derived from the flat top level by scripts/probe_top.tcl. Do not edit.\n\n"
    append result ".subckt $probed [join $ports " "] $probeNet $loopNet\n"
    append result [join $body "\n"] "\n"
    append result ".ends $probed\n"
    return $result
}

proc probe_top::main {arguments} {
    set input spice/alcren.spice
    set output build/probe/alcren_probed.spice
    set cell ""
    set check 0
    set flat 0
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
        } elseif {$word eq "-flat"} {
            set flat 1
        } elseif {[string match "-*" $word]} {
            error "unknown option $word"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] > 2} {
        error "usage: probe_top.tcl ?-check? ?-flat | -cell OTA_NETLIST? ?TOP? ?OUTPUT?"
    }
    if {$flat && $cell ne ""} {
        error "-cell applies to the hierarchical top only, not with -flat"
    }
    if {$flat} {
        set input build/extracted/alcren.spice
    }
    if {[llength $positional] >= 1} {
        set input [lindex $positional 0]
    }
    if {[llength $positional] == 2} {
        set output [lindex $positional 1]
    }

    # Derive the probed top in either mode
    if {$flat} {
        set text [derive_flat [read_file $input] moved]
        puts "probe_top: output devices on $probe_top::probeNet in $input:\
            pmos [join [dict get $moved pmos] { }] (tail [dict get $moved tail]),\
            nmos [join [dict get $moved nmos] { }] (mirror [dict get $moved mirror]),\
            capacitors [join [dict get $moved capacitor] { }]"
    } else {
        set otaPortList {}
        if {$cell ne ""} {
            set otaPortList [cell_ports $cell $probe_top::ota]
            puts "probe_top: $probe_top::ota ports from $cell: $otaPortList"
        }
        set text [derive [read_file $input] $otaPortList]
    }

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
