# Alcren trim search

source [file join [file dirname [file normalize [info script]]] guard.tcl]

namespace eval ::alcren::trim {
    variable target 1.0
    variable bits 5
    variable trim_vdd 3.3
    variable trim_temp 27
    variable marker 0

    # The operating point of this circuit often fails source stepping with
    # one set of options and converges with another, so a point is retried
    # with each set in turn. Every converged answer is the same DC solution,
    # but with the default reltol an answer can stop 0.3 mV short of it
    # (VREF 0.999171 V against 0.998899 V from two sweeps that agree within
    # 1 uV), so the tighter sets come first.
    variable aids {{reltol=1e-4 gmin=1e-14} {noopiter reltol=1e-4 gmin=1e-14}
        {} noopiter reltol=1e-4 {noopiter reltol=1e-4} reltol=2e-4 {noopiter reltol=2e-4}}

    # With the default options a DC sweep stops up to 0.1 mV short of the
    # operating point, because the self-biased core pins its current only
    # weakly. A tighter reltol with a smaller gmin brings every swept point
    # to within a microvolt, so those sets are tried first.
    variable sweep_aids {{reltol=1e-4 gmin=1e-14} {noopiter reltol=1e-4 gmin=1e-14}
        {reltol=1e-5 gmin=1e-14} {} noopiter {reltol=2e-4 gmin=1e-14}
        {noopiter reltol=2e-4 gmin=1e-14}}
    variable line_limit 200000

    # Some mismatch draws at ff give an operating point that no set of
    # options reaches from the node sets, while a DC sweep of the supply
    # from 0 V walks onto it. Steps of 10 mV keep every swept point on
    # plain Newton steps; steps of 100 mV needed a transient op on the way.
    variable ramp_step 0.01

    # Nodes hinted from the end of a power-up transient before every
    # operating point and sweep, so that no corner depends on fixed values
    variable hint_nodes {
        ng xdut.ng pg xdut.pg d2 xdut.d2 vref vref s0 xdut.s0
        s1 xdut.s1 s2 xdut.s2 s3 xdut.s3 s4 xdut.s4 s5 xdut.s5
        kg xdut.xstartup.kg cs xdut.xota.cs xa xdut.xota.xa sr xdut.xcore.sr
        tail xload.tail bias xload.bias
    }
    #
    # A mismatch sample can stop the power-up with "timestep too small" a
    # fraction of a microsecond after the uic start, so finer steps follow.
    variable hint_transients {
        "tran 0.1u 100u 0 0.2u uic"
        "tran 0.05u 100u 0 0.05u uic"
        "tran 0.02u 100u 0 0.02u uic"
    }

    # Whether the deck's top is an extracted, flat one (set by write_deck)
    variable flat 0

    # Any of these in an ngspice answer voids the point. Dynamic and true
    # gmin stepping may fail on the way to a good operating point, so
    # only the failure of source stepping counts.
    variable failures {
        {Transient op}          {the operating point fell back to a transient}
        {source stepping failed} {source stepping failed}
        {error}                 {ngspice reported an error}
        {aborted}               {the analysis was aborted}
        {not available}         {a vector is missing}
        {no such vector}        {a vector is missing}
        {timestep too small}    {the time step became too small}
        {singular}              {the matrix is singular}
        {iteration limit}       {the iteration limit was reached}
    }
}

# Number checks
proc ::alcren::trim::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < 1e30}]
}

proc ::alcren::trim::report {message} {
    puts stdout "trim: $message"
    flush stdout
}

# Reject a failed ngspice answer
proc ::alcren::trim::check_log {text} {
    variable failures
    foreach {pattern reason} $failures {
        if {[regexp -nocase -line "^.*[string map {{ } {\s+}} $pattern].*$" $text line]} {
            error "$reason: [string trim $line]"
        }
    }
    return
}

# Read the analysis temperature
proc ::alcren::trim::parse_temperature {text} {
    set found [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $found] != 2} {
        error "expected one analysis temperature in the ngspice answer, found [expr {[llength $found] / 2}]"
    }
    set temperature [lindex $found 1]
    if {![is_number $temperature]} {
        error "analysis temperature is not a number: '$temperature'"
    }
    return $temperature
}

# Read printed values
proc ::alcren::trim::parse_print {text names} {
    set wanted [string tolower $names]
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(.*?)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![is_number $value]} {
            error "$name is not a number: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "no value of $name in the ngspice answer"
        }
    }
    return $values
}

# Read a printed sweep table
proc ::alcren::trim::parse_sweep {text columns} {
    set wanted [string tolower $columns]
    set header {}
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "Index"} {
            set names [string tolower [lrange $fields 1 end]]
            if {$header ne {} && $names ne $header} {
                error "sweep header changed from '$header' to '$names'"
            }
            set header $names
            continue
        }
        if {![string is digit -strict [lindex $fields 0]]} {
            continue
        }
        if {$header eq {}} {
            error "sweep row before its header: [string trim $line]"
        }
        if {[lindex $fields 0] != [llength $rows]} {
            error "sweep row [lindex $fields 0] found where row [llength $rows] was expected"
        }
        if {[llength $fields] != [llength $header] + 1} {
            error "sweep row has [llength $fields] fields: [string trim $line]"
        }
        set row {}
        foreach name $wanted {
            set position [lsearch -exact $header $name]
            set value [lindex $fields $position+1]
            if {![is_number $value]} {
                error "sweep value of $name is not a number: '$value'"
            }
            lappend row [expr {double($value)}]
        }
        lappend rows $row
    }
    if {$header eq {}} {
        error "no sweep table in the ngspice answer"
    }
    foreach name $wanted {
        if {$name ni $header} {
            error "no column $name in the sweep table"
        }
    }
    if {[llength $rows] == 0} {
        error "the sweep table has no rows"
    }
    return $rows
}

# Check one operating point answer
proc ::alcren::trim::check_point {text temperature names} {
    check_log $text
    check_temperature $text $temperature "the operating point"
    return [parse_print $text $names]
}

# Operating-point guard: the supply current and the code's VREF window
# of the benches' guard. The search prints no PG or D2, so the balance is
# left to the benches.
proc ::alcren::trim::check_current {idd} {
    lassign [::guard::current_window] low high
    if {![is_number $idd] || $idd < $low || $idd > $high} {
        error [format "guard failed: IDD %s A is outside %.3g to %.3g A" $idd $low $high]
    }
    return
}

proc ::alcren::trim::guard {idd vref {code 16}} {
    check_current $idd
    lassign [::guard::window $code] low high
    if {![is_number $vref] || $vref < $low || $vref > $high} {
        error [format "guard failed: VREF %s V is outside %.3f to %.3f V at code %d" $vref $low $high $code]
    }
    return
}

# Evaluate one code
proc ::alcren::trim::evaluate {evaluator code} {
    set vref [{*}$evaluator $code]
    if {![is_number $vref]} {
        error "no VREF for code $code: '$vref'"
    }
    return [expr {double($vref)}]
}

# Check that VREF falls with the code
proc ::alcren::trim::check_monotonic {points} {
    set codes [lsort -integer [dict keys $points]]
    foreach lower [lrange $codes 0 end-1] upper [lrange $codes 1 end] {
        set low_vref [dict get $points $lower]
        set high_vref [dict get $points $upper]
        if {$high_vref >= $low_vref} {
            error "VREF does not fall with the code: code $lower gives $low_vref V and code $upper gives $high_vref V"
        }
    }
    return
}

# Successive approximation
proc ::alcren::trim::search {evaluator {target {}}} {
    variable bits
    if {$target eq {}} {
        set target $::alcren::trim::target
    }
    set top [expr {(1 << $bits) - 1}]
    set points [dict create]
    set code 0

    # Keep each bit while VREF stays at or above the target
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set vref [evaluate $evaluator $trial]
        dict set points $trial $vref
        if {$vref >= $target} {
            set code $trial
        }
    }
    set untrimmed [dict get $points [expr {1 << ($bits - 1)}]]

    # Pick the nearer of the two neighbours
    if {![dict exists $points $code]} {
        dict set points $code [evaluate $evaluator $code]
    }
    set chosen $code
    set upper [expr {$code + 1}]
    if {$upper <= $top} {
        if {![dict exists $points $upper]} {
            dict set points $upper [evaluate $evaluator $upper]
        }
        set lower_error [expr {abs([dict get $points $code] - $target)}]
        set upper_error [expr {abs([dict get $points $upper] - $target)}]
        if {$upper_error < $lower_error} {
            set chosen $upper
        }
    }

    check_monotonic $points
    return [dict create code $chosen vref [dict get $points $chosen] \
        untrimmed $untrimmed points $points]
}

# Codes left between the chosen code and the nearer end of the range
proc ::alcren::trim::code_margin {code} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "no trim code '$code'"
    }
    return [expr {min($code, $top - $code)}]
}

# Box-method drift
proc ::alcren::trim::box_ppm {values reference {span 165.0}} {
    if {[llength $values] < 2} {
        error "the box method needs at least two values, got [llength $values]"
    }
    foreach value [list {*}$values $reference $span] {
        if {![is_number $value]} {
            error "the box method got a value that is not a number: '$value'"
        }
    }
    if {$reference <= 0 || $span <= 0} {
        error "the box method needs a positive reference and span"
    }
    set sorted [lsort -real $values]
    set box [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    return [expr {$box / ($reference * $span) * 1e6}]
}

# Search deck
proc ::alcren::trim::write_deck {path header netlist root} {
    check_includes [list $header $netlist $root/spice/alcren.spice $root/benches/vref_load.spice]

    # An extracted top comes in the netlist, flat, with a leaf's inner net
    # named INSTANCE_NET. A schematic top comes either in the netlist with
    # its leaves or from spice/alcren.spice, and keeps hierarchical names.
    variable flat
    set top [defines_cell $netlist alcren]
    set flat [expr {$top && ![places_cell $netlist alcren alcren_core]}]
    set lines [list "* Alcren trim search" \
        ".include $header" \
        ".include $netlist"]
    if {!$top} {
        lappend lines ".include $root/spice/alcren.spice"
    }
    lappend lines ".include $root/benches/vref_load.spice" \
        ".option rshunt=1e12 method=gear" \
        ".param code=16"
    foreach {name node} $::alcren::trim::hint_nodes {
        lappend lines ".param hint_$name=0" ".nodeset v([node_name $node])={hint_$name}"
    }
    lappend lines "vdd VDD 0 {vdd}" "vbuf VBUF 0 {vdd}"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vt$bit T$bit 0 {vdd*(floor(code/[expr {1 << $bit}])%2)}"
    }
    lappend lines "xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren" \
        "xload VREF 0 VBUF alcren_vref_load" \
        ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Check files that a deck includes
proc ::alcren::trim::check_includes {files} {
    foreach file $files {
        if {![file readable $file]} {
            error "cannot read $file"
        }
        if {[regexp {\s} $file]} {
            error "ngspice cannot include a path with spaces: $file"
        }
    }
    return
}

# A hinted node's name in the deck: a flat top names a leaf's inner net
# INSTANCE_NET
proc ::alcren::trim::node_name {node} {
    variable flat
    if {$flat} {
        regsub {^(xdut\.[^.]+)\.} $node {\1_} node
    }
    return $node
}

# Whether a netlist file defines a subcircuit
proc ::alcren::trim::defines_cell {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern [format {^\s*\.subckt\s+%s(\s|$)} $cell]
    return [regexp -nocase -line $pattern $text]
}

# Whether a subcircuit of a netlist file places an instance of another
proc ::alcren::trim::places_cell {path cell leaf} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern [format {^\s*\.subckt\s+%s\s.*?^\s*\.ends} $cell]
    if {![regexp -nocase -- "(?w)$pattern" $text body]} {
        return 0
    }
    return [regexp -nocase -line [format {^\s*x\S*\s.*\s%s\s*$} $leaf] $body]
}

# ngspice session
proc ::alcren::trim::open_session {deck log} {
    set logchannel [open $log w]
    if {[catch {open |[list ngspice -p $deck 2>@1] r+} channel]} {
        close $logchannel
        error "cannot start ngspice: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [list $channel $logchannel]
    if {[catch {
        set text [send $session {"set num_threads=1" "set numdgt=10" "set nobreak" "set width=400"}]
        check_log $text
    } message]} {
        close_session $session
        error "ngspice did not load $deck: $message"
    }
    return $session
}

proc ::alcren::trim::send {session commands} {
    variable marker
    variable line_limit
    lassign $session channel logchannel
    set tag "alcren_trim_marker_[incr marker]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $tag"
    flush $channel

    # Read up to the marker
    set lines {}
    for {set count 0} {$count < $line_limit} {incr count} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before it answered: [join [lrange $lines end-4 end] { / }]"
        }
        puts $logchannel $line
        if {$line eq $tag} {
            flush $logchannel
            return [join $lines \n]
        }
        lappend lines $line
    }
    error "ngspice gave $line_limit lines without answering"
}

proc ::alcren::trim::close_session {session} {
    variable line_limit
    lassign $session channel logchannel
    set problem {}
    if {[catch {
        puts $channel quit
        flush $channel
        for {set count 0} {$count < $line_limit && [gets $channel line] >= 0} {incr count} {
            puts $logchannel $line
        }
    } message]} {
        set problem $message
    }
    if {[catch {close $channel} message]} {
        set problem "ngspice exited with an error: $message"
    }
    close $logchannel
    if {$problem ne {}} {
        error $problem
    }
    return
}

# Run an analysis until it converges
proc ::alcren::trim::attempt {session setup analysis checker {aids {}}} {
    if {$aids eq {}} {
        set aids $::alcren::trim::aids
    }
    set reasons {}
    foreach aid $aids {
        set commands $setup
        if {$aid ne {}} {
            lappend commands "option $aid"
        }

        # Drop old vectors so that a failed analysis cannot be read
        lappend commands "destroy all" {*}$analysis
        set text [send $session $commands]
        if {![catch {{*}$checker $text} result]} {
            return $result
        }

        set label [expr {$aid eq {} ? "the deck's options" : "option $aid"}]
        report "attempt with $label failed: $result"
        lappend reasons "$label: $result"
    }
    error "no attempt converged ([join $reasons {; }])"
}

# Commands that set parameters and reload the deck, then set the
# temperature after reset, because reset restores the deck's own
proc ::alcren::trim::reload_commands {parameters {temperature {}}} {
    set commands {}
    dict for {name value} $parameters {
        lappend commands "alterparam $name=$value"
    }
    lappend commands reset
    if {$temperature ne {}} {
        lappend commands "option temp=$temperature"
    }
    return $commands
}

# Commands that power the part up from 0 V and set the node hints to the
# transient's end
proc ::alcren::trim::hint_commands {transient} {
    variable hint_nodes
    set saved {}
    foreach {name node} $hint_nodes {
        lappend saved "v([node_name $node])"
    }
    set commands [list "save [join $saved]" $transient]
    foreach {name node} $hint_nodes {
        set node [node_name $node]
        lappend commands "let hint = v($node)\[length(v($node)) - 1\]" "alterparam hint_$name = \$&hint"
    }

    # The transient saved only the hinted nodes; later analyses save all
    lappend commands "save all"
    return $commands
}

# Hint the operating point at these parameters and temperature
# The hints are zeroed before the reset, so that the transient starts from
# rest: with the last point's hints as node sets, ngspice seeds the first
# time point from them, and at ss_cold, -40 C and 3.6 V such a start ended
# in a relaxation cycle rather than the live state.
proc ::alcren::trim::apply_hints {session parameters temperature} {
    variable hint_nodes
    variable hint_transients
    set rest {}
    foreach {name node} $hint_nodes {
        lappend rest "alterparam hint_$name=0"
    }

    # Retry a failed power-up with finer steps, from rest each time
    set reasons {}
    foreach transient $hint_transients {
        set text [send $session [concat $rest [reload_commands $parameters $temperature] \
            [list "destroy all"] [hint_commands $transient]]]
        if {[catch {check_log $text} reason]} {
            report "power-up with '$transient' did not finish, trying finer steps"
            lappend reasons "$transient: $reason"
            continue
        }
        check_temperature $text $temperature "the power-up transient"
        return
    }
    error "no power-up transient ran through ([join $reasons {; }])"
}

# Check that an answer ran at the wanted temperature
proc ::alcren::trim::check_temperature {text temperature what} {
    set analysis [parse_temperature $text]
    if {abs($analysis - $temperature) > 1e-6} {
        error "$what ran at $analysis C instead of $temperature C"
    }
    return
}

# One operating point
proc ::alcren::trim::operating_point {session parameters temperature names} {
    return [attempt $session [reload_commands $parameters $temperature] [list op "print [join $names]"] \
        [list ::alcren::trim::check_point_at $temperature $names]]
}

proc ::alcren::trim::check_point_at {temperature names text} {
    return [check_point $text $temperature $names]
}

# One operating point as the last point of a supply ramp from 0 V
proc ::alcren::trim::ramp_point {session parameters temperature names} {
    variable ramp_step
    if {![dict exists $parameters vdd]} {
        error "a supply ramp needs the parameter vdd"
    }
    set vdd [dict get $parameters vdd]
    if {![is_number $vdd] || $vdd <= 0} {
        error "a supply ramp needs a positive supply, got '$vdd'"
    }
    set count [expr {max(1, int(round($vdd / $ramp_step)))}]
    set step [expr {$vdd / double($count)}]
    set analysis [list "dc vdd 0 $vdd $step" "print [join $names]"]
    return [attempt $session [reload_commands $parameters $temperature] $analysis \
        [list ::alcren::trim::check_ramp $temperature $vdd $names] \
        $::alcren::trim::sweep_aids]
}

# Read the last point of a supply ramp
proc ::alcren::trim::check_ramp {temperature vdd names text} {
    check_log $text
    check_temperature $text $temperature "the supply ramp"
    set rows [parse_sweep $text [list v-sweep {*}$names]]
    if {[llength $rows] < 2} {
        error "the supply ramp has [llength $rows] point"
    }
    if {abs([lindex $rows 0 0]) > 1e-9} {
        error "the supply ramp starts at [lindex $rows 0 0] V instead of 0 V"
    }
    set last [lindex $rows end]
    if {abs([lindex $last 0] - $vdd) > 1e-6} {
        error "the supply ramp ends at [lindex $last 0] V instead of $vdd V"
    }
    set values [dict create]
    foreach name [string tolower $names] value [lrange $last 1 end] {
        dict set values $name $value
    }
    return $values
}

proc ::alcren::trim::code_point {session code vdd temperature} {
    set names {v(vref) i(vdd) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4)}
    set parameters [list code $code vdd $vdd]
    apply_hints $session $parameters $temperature
    if {[catch {operating_point $session $parameters $temperature $names} values]} {
        report "no operating point converged, ramping the supply from 0 V"
        set reason $values
        if {[catch {ramp_point $session $parameters $temperature $names} values]} {
            error "$reason; the supply ramp failed too: $values"
        }
    }

    # Check the applied supply and code
    if {abs([dict get $values v(vdd)] - $vdd) > 1e-6} {
        error "the supply is [dict get $values v(vdd)] V instead of $vdd V"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) * $vdd}]
        if {abs([dict get $values v(t$bit)] - $level) > 1e-6} {
            error "TRIM$bit is at [dict get $values v(t$bit)] V for code $code"
        }
    }

    set vref [dict get $values v(vref)]
    set idd [expr {-[dict get $values i(vdd)]}]
    report [format "code %d at %g C and %g V, VREF %.6f V, IDD %.3f uA" \
        $code $temperature $vdd $vref [expr {$idd * 1e6}]]
    return [dict create vref $vref idd $idd]
}

# Search evaluator
proc ::alcren::trim::vref_at {session vdd temperature code} {
    set point [code_point $session $code $vdd $temperature]
    check_current [dict get $point idd]
    return [dict get $point vref]
}

# Trim one sample
proc ::alcren::trim::trim {session} {
    variable trim_vdd
    variable trim_temp
    set result [search [list ::alcren::trim::vref_at $session $trim_vdd $trim_temp]]
    set code [dict get $result code]

    # Re-simulate the choice under the guard
    set point [code_point $session $code $trim_vdd $trim_temp]
    guard [dict get $point idd] [dict get $point vref] $code
    set searched [dict get $result vref]
    if {abs([dict get $point vref] - $searched) > 1e-5} {
        error "code $code gave $searched V in the search and [dict get $point vref] V again"
    }
    report "guard passed at code $code"
    return [dict replace $result vref [dict get $point vref] idd [dict get $point idd]]
}

# Temperature sweep as one DC analysis
proc ::alcren::trim::temperature_sweep {session code vdd start stop step} {
    apply_hints $session [list code $code vdd $vdd] $start
    set analysis [list "dc temp $start $stop $step" "print v(vref) i(vdd)"]
    set table [attempt $session [reload_commands [list code $code vdd $vdd]] $analysis ::alcren::trim::check_sweep \
        $::alcren::trim::sweep_aids]
    check_grid $table $start $stop $step

    set rows {}
    foreach row $table {
        lassign $row temperature vref current
        guard [expr {-$current}] $vref $code
        lappend rows [list $temperature $vref [expr {-$current}]]
    }
    report [format "swept %g to %g C at %g V, code %d, VREF %.6f to %.6f V" $start $stop $vdd \
        $code [lindex $rows 0 1] [lindex $rows end 1]]
    return $rows
}

# Check the sweep's temperatures
proc ::alcren::trim::check_grid {rows start stop step} {
    set count [expr {int(round(($stop - $start) / double($step))) + 1}]
    if {$count < 2} {
        error "a sweep from $start to $stop C in steps of $step C has no points"
    }
    if {[llength $rows] != $count} {
        error "the sweep from $start to $stop C has [llength $rows] points instead of $count"
    }
    set index 0
    foreach row $rows {
        set expected [expr {$start + $index * $step}]
        if {abs([lindex $row 0] - $expected) > 1e-6} {
            error "sweep point $index is at [lindex $row 0] C instead of $expected C"
        }
        incr index
    }
    return
}

proc ::alcren::trim::check_sweep {text} {
    check_log $text
    return [parse_sweep $text {temp-sweep v(vref) i(vdd)}]
}

# Compare two sweeps point by point
proc ::alcren::trim::check_agreement {points rows tolerance} {
    if {[llength $points] != [llength $rows]} {
        error "the sweeps have [llength $points] and [llength $rows] points"
    }
    set largest 0.0
    foreach point $points row $rows {
        lassign $point temperature vref
        lassign $row sweep_temperature sweep_vref
        if {abs($temperature - $sweep_temperature) > 1e-6} {
            error "the sweeps differ in temperature: $temperature C against $sweep_temperature C"
        }
        set difference [expr {abs($vref - $sweep_vref)}]
        if {$difference > $tolerance} {
            error "the sweeps disagree at $temperature C: $vref V against $sweep_vref V"
        }
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

# Run a bench in its own session
proc ::alcren::trim::run_bench {root command} {
    set session [start_bench $root]
    if {[catch {{*}$command $session} result options]} {
        catch {close_session $session}
        return -options $options $result
    }
    close_session $session
    return $result
}

# Bench set-up from the signoff environment
proc ::alcren::trim::start_bench {root} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set deck [write_deck [file join $folder search.spice] \
        [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] $root]
    report "deck $deck, ngspice log [file join $folder ngspice.log]"
    return [open_session $deck [file join $folder ngspice.log]]
}
