# Loop-gain measure tests

package require tcltest 2
namespace import -force ::tcltest::*

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_loop_gain_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set sweeps [file join $scratch sweeps]
file mkdir $sweeps
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts loop_gain.tcl]
set cases [file join $here cases loop_gain]
source $script

puts "loop_gain: cases from $cases"

set pi [expr {acos(-1.0)}]
set twoPi [expr {2.0 * $pi}]

# Complex arithmetic on {real imaginary} pairs
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

# Polynomials in s, highest power first
proc pmul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set k 0} {$k < [llength $b]} {incr k} {
            lset result [expr {$i + $k}] \
                [expr {[lindex $result [expr {$i + $k}]] + [lindex $a $i] * [lindex $b $k]}]
        }
    }
    return $result
}

proc pat {coefficients omega} {
    set value {0.0 0.0}
    foreach coefficient $coefficients {
        set value [cadd [cmul $value [list 0.0 $omega]] [list $coefficient 0.0]]
    }
    return $value
}

# Single pole 1 + s/w at w = 2 pi hz
proc pole {hz} {
    global twoPi
    list [expr {1.0 / ($twoPi * $hz)}] 1.0
}

# s^2 - 2 zeta w s + w^2 over w^2, roots in the right half plane
proc right_pair {hz zeta} {
    global twoPi
    set w [expr {$twoPi * $hz}]
    list [expr {1.0 / ($w * $w)}] [expr {-2.0 * $zeta / $w}] 1.0
}

# Sweep T = tn/td with a reference admittance yn/yd, as the bench writes it
proc write_sweep {name tn td yn yd} {
    global twoPi sweeps
    set path [file join $sweeps $name.txt]
    set channel [open $path w]
    puts $channel "frequency loop_re loop_im node_re node_im"
    for {set index 0} {$index <= 1000} {incr index} {
        set frequency [expr {10.0 ** (-1.0 + $index / 100.0)}]
        set omega [expr {$twoPi * $frequency}]
        set loop [cdiv [pat $tn $omega] [pat $td $omega]]
        set admittance [cdiv [pat $yn $omega] [pat $yd $omega]]
        set node [cdiv {1.0 0.0} [cmul $admittance [cadd {1.0 0.0} $loop]]]
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e" $frequency {*}$loop {*}$node]
    }
    close $channel
    return $path
}

# Hand table from frequency, gain in dB and phase in degrees, with a
# stable first-order impedance at the probe
proc write_table {name rows} {
    global pi sweeps
    set path [file join $sweeps $name.txt]
    set channel [open $path w]
    puts $channel "frequency loop_re loop_im node_re node_im"
    foreach row $rows {
        lassign $row frequency gain phase
        set magnitude [expr {10.0 ** ($gain / 20.0)}]
        set radians [expr {$phase * $pi / 180.0}]
        set node [cdiv {1.0 0.0} [list 1.0 [expr {$frequency / 10.0}]]]
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e" $frequency \
            [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}] {*}$node]
    }
    close $channel
    return $path
}

proc measure_file {path} {
    return [loop_gain::measure [loop_gain::read_table $path]]
}

# Error message of a measure, or a note that it passed
proc measure_error {path} {
    if {[catch {measure_file $path} message]} {
        return $message
    }
    return "measured without error"
}

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

# Run the script as signoff's post does
source [file join [file dirname [file normalize [info script]]] run_post.tcl]
proc loop_run {arguments {folder {}}} {
    return [run_post $::script $arguments $folder]
}

customMatch within {apply {{expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected measured $actual {
        if {abs($measured - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Loops with a known answer
set plainNumerator {1e4}
set plainDenominator [pmul [pole 100] [pole 2e6]]
set plainReference [list [expr {1e-6 / ($twoPi * 1e3)}] 1e-6]

test loop-1.1 {two-pole loop gives its exact margin and crossing} -body {
    set result [measure_file [write_sweep two_pole $plainNumerator $plainDenominator $plainReference {1.0}]]
    list [dict get $result pm_deg] [expr {[dict get $result ugf_hz] / 1e3}] \
        [dict get $result low_db] [dict get $result unstable]
} -match within -result {65.5365 0.05 910.180 2.0 80.0 0.01 0 0}

test loop-1.2 {two-pole loop with the sign swapped reads as positive feedback} -body {
    set result [measure_file [write_sweep swapped {-1e4} $plainDenominator $plainReference {1.0}]]
    list [dict get $result negative] [lindex [loop_gain::report $result] end]
} -result {1 {pm_deg = 0}}

test loop-1.3 {three-pole loop is unstable with a negative margin} -body {
    set denominator [pmul [pmul [pole 100] [pole 2e5]] [pole 3e5]]
    set result [measure_file [write_sweep three_pole {1e4} $denominator $plainReference {1.0}]]
    list [dict get $result pm_deg] [expr {[dict get $result ugf_hz] / 1e3}] [dict get $result unstable]
} -match within -result {-17.781 0.05 338.019 1.0 2 0}

test loop-1.4 {open-loop poles in the right half plane add a turn, not margin} -body {
    # Like the reference, the return ratio has a right-half-plane pair
    # and the closed loop is stable.
    set numerator [pmul {1e3} [pole 3e4]]
    set denominator [pmul [right_pair 1e3 0.5] [pole 2e7]]
    set reference [lmap coefficient [right_pair 1e3 0.5] {expr {1e-6 * $coefficient}}]
    set result [measure_file [write_sweep right_pair $numerator $denominator $reference {1.0}]]
    list [dict get $result pm_deg] [expr {[dict get $result ugf_hz] / 1e3}] [dict get $result unstable]
} -match within -result {52.454 0.05 41.234 0.1 0 0}

test loop-1.5 {a wrapped margin is not a pass when the closed loop is unstable} -body {
    set denominator [pmul [pole 100] [right_pair 1e7 0.5]]
    set reference [lmap coefficient [right_pair 1e7 0.5] {expr {1e-6 * $coefficient}}]
    set result [measure_file [write_sweep hidden {1e3} $denominator $reference {1.0}]]
    set lines [loop_gain::report $result]
    list [expr {[dict get $result pm_deg] > 80}] [dict get $result unstable] [lindex $lines end]
} -result {1 2 {pm_deg = 0}}

# Picking the worst crossing, in both orders
test loop-2.1 {worst margin at the second crossing} -body {
    set result [measure_file [write_table late {
        {1 40 0} {10 20 -60} {100 -10 -150} {1000 10 -150} {10000 -20 -180} {100000 -40 -200}
    }]]
    list [dict get $result pm_deg] [dict get $result ugf_hz] [dict get $result crossings]
} -match within -result {20.0 0.001 2154.43 0.01 2 0}

test loop-2.2 {worst margin at the first crossing} -body {
    set result [measure_file [write_table early {
        {1 40 0} {10 20 -100} {100 -10 -190} {1000 10 -120} {10000 -20 -130} {100000 -40 -150}
    }]]
    list [dict get $result pm_deg] [dict get $result ugf_hz] [dict get $result crossings]
} -match within -result {20.0 0.001 46.4159 0.001 2 0}

test loop-2.3 {phase past -180 gives a negative margin, not 175 or 355} -body {
    set result [measure_file [write_table past {
        {1 40 0} {10 20 -90} {100 5 -175} {1000 -10 -205} {10000 -30 -250} {100000 -50 -260}
    }]]
    list [dict get $result pm_deg] [dict get $result ugf_hz]
} -match within -result {-5.0 0.001 215.443 0.001}

test loop-2.4 {phase lead past +180 wraps to a small margin, not 363} -body {
    set result [measure_file [write_table lead {
        {1 40 0} {10 30 60} {100 15 150} {1000 5 190} {10000 -10 170} {100000 -30 160}
    }]]
    list [dict get $result pm_deg] [dict get $result ugf_hz]
} -match within -result {3.3333 0.001 2154.43 0.01}

# Sweeps that cannot be judged
test loop-3.1 {gain that never falls through 0 dB fails} -body {
    measure_error [write_table never {
        {1 40 0} {10 30 -90} {100 20 -90} {1000 10 -100} {10000 5 -120} {100000 2 -130}
    }]
} -result {loop gain never falls through 0 dB between 1.0 and 100000.0 Hz}

test loop-3.2 {gain back above 0 dB at the top fails} -body {
    measure_error [write_table rising {
        {1 40 0} {10 20 -90} {100 -10 -100} {1000 -5 -100} {10000 -2 -100} {100000 3 -100}
    }]
} -result {loop gain is still above 0 dB at 100000.0 Hz}

test loop-3.3 {gain below 0 dB from the start fails} -body {
    measure_error [write_table weak {
        {1 -3 0} {10 -5 -45} {100 -20 -90} {1000 -40 -90} {10000 -60 -90} {100000 -80 -90}
    }]
} -result {loop gain never falls through 0 dB between 1.0 and 100000.0 Hz}

test loop-3.4 {probe impedance short of its asymptote fails} -body {
    set path [file join $sweeps unsettled.txt]
    set channel [open $path w]
    puts $channel "frequency loop_re loop_im node_re node_im"
    foreach {frequency real} {1 100 10 10 100 0.5 1000 0.05 10000 0.005 100000 0.0005} {
        set node [expr {1.0 / sqrt($frequency)}]
        puts $channel "$frequency $real [expr {-$real}] $node 0"
    }
    close $channel
    measure_error $path
} -result {probe impedance slope is -0.50 decades per decade at 100000 Hz, not a whole order yet}

test loop-3.5 {sweep too short for the impedance slope fails} -body {
    measure_error [write_table short {{1000 20 -90} {1200 5 -100} {1500 -3 -110}}]
} -result {the sweep is too short to read the slope of the probe impedance}

test loop-3.6 {missing table fails} -body {
    measure_error [case_file no_such_table.txt]
} -match glob -result {no loop-gain table at *no_such_table.txt}

foreach {name pattern} {
    empty.txt             {*holds 0 points*}
    header_only.txt       {*holds 0 points*}
    single_row.txt        {*holds 1 points*}
    three_columns.txt     {*line 3: expected 5 columns*}
    not_a_number.txt      {*line 3: not a finite number: abc}
    nan.txt               {*line 3: not a finite number: nan}
    falling_frequency.txt {frequencies must be positive and rising, found 10.0 after 100.0}
    zero_gain.txt         {zero response at 10.0 Hz}
} {
    test loop-3.$name "garbled table $name fails" -body {
        measure_error [case_file $name]
    } -match glob -result $pattern
}

# Command line as signoff's post
test loop-4.1 {script prints the figures from SIGNOFF_DIR} -setup {
    set folder [makeDirectory loop_folder]
    file copy -force [write_sweep folder_sweep $plainNumerator $plainDenominator $plainReference {1.0}] \
        [file join $folder loop_gain.txt]
} -body {
    lassign [loop_run {} $folder] status output
    list $status [regexp -line {^pm_deg = 65\.5\d*$} $output] [regexp -line {^ugf_hz = 910\d+$} $output] \
        [regexp -line {^rhp_poles = 0$} $output]
} -cleanup {
    removeDirectory loop_folder
} -result {0 1 1 1}

test loop-4.2 {script fails and prints no margin on a garbled table} -body {
    lassign [loop_run [list [case_file nan.txt]]] status output
    list $status [regexp {pm_deg} $output]
} -result {1 0}

test loop-4.3 {script fails with an empty SIGNOFF_DIR} -setup {
    set folder [makeDirectory loop_empty]
} -body {
    lassign [loop_run {} $folder] status output
    list $status [regexp {pm_deg} $output]
} -cleanup {
    removeDirectory loop_empty
} -result {1 0}

test loop-4.4 {script fails with no table and no SIGNOFF_DIR} -body {
    lindex [loop_run {}] 0
} -result 1

cleanupTests
file delete -force $scratch
