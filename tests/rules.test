# Layout rule script tests

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

# Keep scratch files out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_rules_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rules]
set latchup_script [file join $root layout rule_latchup.tcl]
set wide_script [file join $root layout rule_wide_metal.tcl]
source $latchup_script
source $wide_script
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Match numbers within 0.0011 and words exactly
customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 0.0011} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}}}

# Sum the area of bands
proc area {bands} {
    set total 0
    foreach rect [rules::band_rects $bands] {
        lassign $rect x1 y1 x2 y2
        incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

# List gap, run and gap box centre of wide-metal violations
proc gaps {rects width space run} {
    return [lmap violation [wide_metal::check $rects $width $run $space] {
        lassign $violation gap length x1 y1 x2 y2
        list $gap $length [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }]
}

# Measure latch-up as distance, point and violation count
proc farthest {nplus ties {limit 20000}} {
    set result [latchup::measure $nplus $ties $limit]
    lassign [dict get $result worst] distance x y
    return [list $distance $x $y [llength [dict get $result violations]]]
}

# Run Magic on a script with environment settings, {} unsetting one
proc magic_run {script settings} {
    global env magicrc root
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            set saved($name) $env($name)
        }
        if {$value eq {}} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach {name value} $settings {
        if {[info exists saved($name)]} {
            set env($name) $saved($name)
        } else {
            unset -nocomplain env($name)
        }
    }
    return [list $status $output]
}

# Run a rule script, keeping its status and its own lines
proc rule_run {script gds cell} {
    lassign [magic_run $script [list RULES_GDS $gds RULES_CELL $cell]] status output
    set prefix [string map {rule_ {}} [file rootname [file tail $script]]]
    set lines [lsearch -all -inline -regexp [split $output "\n"] "^$prefix: "]
    return [list $status $lines]
}

# Locate a drawn layout
proc case_gds {name} {
    return [file join [temporaryDirectory] $name.gds]
}

# Check LU.b on a drawn layout
proc latchup_case {name} {
    lassign [rule_run $::latchup_script [case_gds $name] $name] status lines
    set summary [lsearch -inline -regexp $lines {N\+ areas?, }]
    set worst [lsearch -inline $lines "latchup: worst *"]
    if {![regexp {(\d+) violations?$} $summary -> count]} {
        return [list $status unparsed [join $lines \n]]
    }
    if {[regexp {at \(([-\d.]+), ([-\d.]+)\) um is ([\d.]+) um} $worst -> x y distance]} {
        return [list $status $count $distance $x $y]
    }
    if {[regexp {has no substrate tie} $worst]} {
        return [list $status $count none]
    }
    return [list $status $count unparsed]
}

# Check the wide-metal rules on a drawn layout
proc wide_case {name} {
    lassign [rule_run $::wide_script [case_gds $name] $name] status lines
    set total [lsearch -inline $lines "wide_metal: * in all"]
    if {![regexp {(\d+) violations? in all} $total -> count]} {
        return [list $status unparsed [join $lines \n]]
    }
    set worst [lsearch -inline $lines "wide_metal: worst *"]
    if {$worst eq {}} {
        return [list $status $count]
    }
    regexp {worst (\S+) space ([\d.]+) um over a run of [\d.]+ um at \(([-\d.]+), ([-\d.]+)\)} \
        $worst -> rule space x y
    return [list $status $count $rule $space $x $y]
}

# Run a rule script that should fail
proc rule_failure {script gds cell} {
    lassign [rule_run $script $gds $cell] status lines
    return [list $status [lindex $lines end]]
}

# Interval and region arithmetic
puts "rules: region arithmetic"

test rules-1.1 {intervals merge when they overlap or touch, and empty ones drop} -body {
    rules::union_intervals {{5 8} {0 2} {2 3} {7 10} {4 4}}
} -result {0 3 5 10}

test rules-1.2 {interval subtraction keeps what is left on both sides} -body {
    rules::subtract_intervals {0 10 20 30} {2 4 8 22 29 35}
} -result {0 2 4 8 22 29}

test rules-1.3 {union, difference and intersection of two squares} -body {
    set first {{0 0 10 10}}
    set second {{5 5 15 15}}
    list [area [rules::merge [concat $first $second]]] [area [rules::sweep $first $second not]] \
        [area [rules::sweep $first $second and]] [area [rules::sweep $second $first not]]
} -result {175 75 25 75}

test rules-1.4 {a hole stays a hole} -body {
    rules::sweep {{0 0 10 10}} {{2 2 4 4}} not
} -result {{0 2 {0 10}} {2 4 {0 2 4 10}} {4 10 {0 10}}}

# Wide part
test rules-2.1 {a line exactly as wide as the width is not wide, one unit more is} -body {
    list [rules::wide_part {{0 0 300 5000}} 300] [rules::wide_part {{0 0 301 5000}} 300] \
        [rules::wide_part {{0 0 5000 300}} 300] [rules::wide_part {{0 0 5000 301}} 300]
} -result {{} {{0 0 301 5000}} {} {{0 0 5000 301}}}

test rules-2.2 {a narrow stub on a wide bar is left out} -body {
    rules::wide_part {{0 0 5000 400} {2000 400 2200 3000}} 300
} -result {{0 0 5000 400}}

test rules-2.3 {a wide bar drawn as touching pieces is one wide line} -body {
    rules::wide_part {{0 0 100 400} {100 0 250 400} {250 0 5000 400}} 300
} -result {{0 0 5000 400}}

test rules-2.4 {an odd width is halved exactly} -body {
    list [rules::wide_part {{0 0 5 100}} 5] [rules::wide_part {{0 0 6 100}} 5]
} -result {{} {{0 0 6 100}}}

# Spacing beside wide lines, 0.3 um width, 0.22 um space and 1 um run in nm
test rules-3.1 {a narrow line above a wide one} -body {
    gaps {{0 0 5000 400} {1000 600 3000 800}} 300 220 1000
} -result {{200 2000 2000.0 500.0}}

test rules-3.2 {the same pair turned along y} -body {
    gaps {{0 0 400 5000} {600 1000 800 3000}} 300 220 1000
} -result {{200 2000 500.0 2000.0}}

test rules-3.3 {the same pair with the narrow line below and to the left} -body {
    list [gaps {{0 0 5000 400} {1000 -400 3000 -200}} 300 220 1000] \
        [gaps {{0 0 400 5000} {-400 1000 -200 3000}} 300 220 1000]
} -result {{{200 2000 2000.0 -100.0}} {{200 2000 -100.0 2000.0}}}

test rules-3.4 {a space equal to the rule and a run equal to the length pass} -body {
    list [gaps {{0 0 5000 400} {1000 620 3000 820}} 300 220 1000] \
        [gaps {{0 0 5000 400} {1000 600 2000 800}} 300 220 1000] \
        [gaps {{0 0 5000 400} {1000 600 2001 800}} 300 220 1000]
} -result {{} {} {{200 1001 1500.5 500.0}}}

test rules-3.5 {two narrow lines are not checked} -body {
    gaps {{0 0 5000 300} {1000 500 3000 700}} 300 220 1000
} -result {}

test rules-3.6 {two wide lines facing each other are one violation} -body {
    gaps {{0 0 5000 400} {1000 600 3000 1000}} 300 220 1000
} -result {{200 2000 2000.0 500.0}}

test rules-3.7 {a line in between shields the far one} -body {
    gaps {{0 0 5000 400} {0 500 5000 560} {0 600 5000 800}} 300 220 1000
} -result {{100 5000 2500.0 450.0}}

test rules-3.8 {only the unshielded part of a run counts} -body {
    gaps {{0 0 5000 400} {0 600 5000 800} {0 500 3500 560}} 300 220 1000
} -result {{100 3500 1750.0 450.0} {200 1500 4250.0 500.0}}

test rules-3.9 {a notch in one wide shape is checked} -body {
    gaps {{0 0 1200 500} {0 500 500 2500} {700 500 1200 2500}} 300 220 1000
} -result {{200 2000 600.0 1500.0}}

test rules-3.10 {lines meeting only at a corner have no run} -body {
    gaps {{0 0 5000 400} {5100 500 9000 700}} 300 220 1000
} -result {}

test rules-3.11 {the smaller of two gaps is worst in both orders} -body {
    set first {{0 0 5000 400} {1000 590 3000 790}}
    set second {{10000 0 15000 400} {11000 600 13000 800}}
    list [lindex [gaps [concat $first $second] 300 220 1000] 0] \
        [lindex [gaps [concat $second $first] 300 220 1000] 0] \
        [lindex [gaps [concat {{0 0 5000 400} {1000 600 3000 800}} {{10000 0 15000 400} {11000 590 13000 790}}] 300 220 1000] 0]
} -result {{190 2000 2000.0 495.0} {190 2000 2000.0 495.0} {190 2000 12000.0 495.0}}

# Latch-up distances in nm with a limit of 20 um
puts "rules: latch-up distances"

test latchup-1.1 {distance is Euclidean: a 12 by 16 um offset is 20 um} -body {
    farthest {{1000 1000 13000 17000}} {{0 0 1000 1000}}
} -result {20000.0 13000 17000 0}

test latchup-1.2 {one unit farther along the diagonal fails} -body {
    lindex [farthest {{1000 1000 13000 17001}} {{0 0 1000 1000}}] end
} -result 1

test latchup-1.3 {the far end counts, not the near end} -body {
    farthest {{2000 0 21100 1000}} {{0 0 1000 1000}}
} -result {20100.0 21100 0 1}

test latchup-1.4 {the middle of a strip between two ties is farthest} -body {
    farthest {{0 0 50000 1000}} {{-1000 0 0 1000} {50000 0 51000 1000}}
} -match close -result {25000.0 25000.0 500.0 1}

test latchup-1.5 {two areas at unequal distances report the farther in both orders} -body {
    set near {{10000 0 21600 1000}}
    set far {{-22200 0 -10000 1000}}
    set ties {{0 0 1000 1000}}
    list [farthest [concat $near $far] $ties] [farthest [concat $far $near] $ties]
} -result {{22200.0 -22200 0 2} {22200.0 -22200 0 2}}

test latchup-1.6 {touching rectangles are one area, corner to corner two} -body {
    set ties {{0 0 1000 1000}}
    list [dict get [latchup::measure {{2000 0 3000 1000} {3000 0 4000 1000}} $ties 20000] areas] \
        [dict get [latchup::measure {{2000 0 3000 1000} {3000 1000 4000 2000}} $ties 20000] areas]
} -result {1 2}

test latchup-1.7 {N+ with no tie violates} -body {
    set result [latchup::measure {{0 0 1000 1000}} {} 20000]
    list [llength [dict get $result violations]] [lindex [dict get $result worst] 0]
} -result {1 Inf}

test latchup-1.8 {no N+ gives no areas and no worst point} -body {
    latchup::measure {} {{0 0 1000 1000}} 20000
} -result {areas 0 violations {} worst {}}

# The farthest point lies midway between two ties, off the search's split
# points, so it is found to within the search's 2 nm.
test latchup-1.9 {the nearest of a row of ties sets the distance} -body {
    set ties {}
    for {set x 0} {$x <= 180000} {incr x 30000} {
        lappend ties [list $x 0 [expr {$x + 1000}] 1000]
    }
    set distance [lindex [farthest {{0 5000 181000 6000}} $ties] 0]
    expr {abs($distance - hypot(14500, 5000)) < 2.0}
} -result 1

# Reading GDS and Magic files
puts "rules: file reading"

test rules-4.1 {a text file is not a GDS stream} -body {
    set path [file join [temporaryDirectory] text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    catch {rules::gds_cells $path} message
    set message
} -match glob -result {*is not a*GDS stream*}

test rules-4.2 {a missing file fails} -body {
    catch {rules::gds_cells [file join [temporaryDirectory] no_such.gds]} message
    set message
} -match glob -result {no GDS file *}

test rules-4.3 {a .mag file is scaled by magscale and lambda} -body {
    rules::parse_mag "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 -20 200 40\n<< checkpaint >>\nrect 0 0 1 1\n<< end >>\n" 10.0
} -result {metal1 {{0 -100 1000 200}}}

test rules-4.4 {a .mag file with no magscale is in lambda} -body {
    rules::parse_mag "magic\n<< metal2 >>\nrect 1 2 3 4\n" 10.0
} -result {metal2 {{10 20 30 40}}}

test rules-4.5 {a garbled rect line fails} -body {
    catch {rules::parse_mag "<< metal1 >>\nrect 1 2 3\n" 10.0} message
    set message
} -result {unparsed line in the flattened cell: rect 1 2 3}

# Draw the test layouts in Magic
puts "rules: drawing the test layouts in [temporaryDirectory]"

test rules-5.1 {the latch-up layouts are drawn} -body {
    lassign [magic_run [file join $cases draw_latchup.tcl] [list RULES_CASES [temporaryDirectory]]] status output
    list $status [llength [regexp -all -inline {draw_latchup: wrote} $output]]
} -result {0 10}

test rules-5.2 {the wide-metal layouts are drawn} -body {
    lassign [magic_run [file join $cases draw_wide_metal.tcl] [list RULES_CASES [temporaryDirectory]]] status output
    list $status [llength [regexp -all -inline {draw_wide_metal: wrote} $output]]
} -result {0 39}

test rules-5.3 {a drawn layout reads back with its cell} -body {
    rules::gds_cells [case_gds lu_pass]
} -result lu_pass

test rules-5.4 {a truncated layout fails} -body {
    set path [file join [temporaryDirectory] truncated.gds]
    set channel [open [case_gds lu_fail] rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    catch {rules::gds_cells $path} message
    set message
} -match glob -result {*not a*GDS stream*}

# LU.b on drawn layouts
puts "rules: LU.b on drawn layouts"

test latchup-2.1 {far end 19.9 um from the tie passes} -body {
    latchup_case lu_pass
} -match close -result {0 0 19.900 20.900 0.000}

test latchup-2.2 {far end 20.1 um from the tie fails} -body {
    latchup_case lu_fail
} -match close -result {1 1 20.100 21.100 0.000}

test latchup-2.3 {near end 1 um and far end 20.1 um from the tie fails} -body {
    latchup_case lu_far_end
} -match close -result {1 1 20.100 21.100 0.000}

test latchup-2.4 {middle of a strip between two ties 21.1 um away fails} -body {
    latchup_case lu_middle
} -match close -result {1 1 21.100 22.100 0.500}

test latchup-2.5 {N+ inside an n-well is not counted} -body {
    latchup_case lu_nwell
} -match close -result {0 0 5.000 6.000 0.000}

test latchup-2.6 {the same N+ with no n-well fails} -body {
    latchup_case lu_bare
} -match close -result {1 1 30.000 31.000 0.000}

test latchup-2.7 {two areas report the farther, on the right} -body {
    latchup_case lu_two_right
} -match close -result {1 2 21.200 22.200 0.000}

test latchup-2.8 {two areas report the farther, on the left} -body {
    latchup_case lu_two_left
} -match close -result {1 2 21.200 -21.200 0.000}

test latchup-2.9 {N+ with no tie in the cell fails} -body {
    latchup_case lu_no_tie
} -result {1 1 none}

# Wide-metal rules on drawn layouts
# A gap box is centred 2 + run / 2 along the lines and midway across the
# space.
puts "rules: wide-metal spacing on drawn layouts"

set number 0
foreach {name expected} {
    m1_space_under  {1 1 M1.e 0.215 3.000 0.5075}
    m1_space_at     {0 0}
    m1_space_over   {0 0}
    m1_width_under  {0 0}
    m1_width_at     {0 0}
    m1_width_over   {1 1 M1.e 0.200 3.000 0.405}
    m1_run_under    {0 0}
    m1_run_at       {0 0}
    m1_run_over     {1 1 M1.e 0.200 2.5025 0.500}
    m3_space_under  {1 1 M3.e 0.235 3.000 0.6175}
    m3_space_at     {0 0}
    m3_space_over   {0 0}
    m3_width_under  {0 0}
    m3_width_at     {0 0}
    m3_width_over   {1 1 M3.e 0.200 3.000 0.495}
    m3_run_under    {0 0}
    m3_run_at       {0 0}
    m3_run_over     {1 1 M3.e 0.200 2.5025 0.600}
    tm2_space_under {1 1 TM2.bR 4.995 32.000 8.4975}
    tm2_space_at    {0 0}
    tm2_space_over  {0 0}
    tm2_width_under {0 0}
    tm2_width_at    {0 0}
    tm2_width_over  {1 1 TM2.bR 4.000 32.000 7.005}
    tm2_run_under   {0 0}
    tm2_run_at      {0 0}
    tm2_run_over    {1 1 TM2.bR 4.000 27.0025 8.000}
    m1f_space_under {1 1 M1.f 0.595 8.000 12.2975}
    m1f_space_at    {0 0}
    m1f_width_at    {0 0}
    m1f_width_over  {1 1 M1.f 0.500 8.000 10.255}
    m1f_run_at      {0 0}
    m1f_run_over    {1 1 M1.f 0.500 7.0025 12.250}
    m4f_space_under {1 1 M4.f 0.595 8.000 12.2975}
    m4f_space_at    {0 0}
    m1f_side_under  {1 1 M1.f 0.595 12.2975 8.000}
    m1f_side_at     {0 0}
    m1_two_first    {1 2 M1.e 0.190 3.000 0.495}
    m1_two_second   {1 2 M1.e 0.190 13.000 0.495}
} {
    test wide-1.[incr number] "$name gives [lrange $expected 1 3]" -body [list wide_case $name] \
        -match close -result $expected
}

# Inputs that cannot be measured, for both scripts
puts "rules: missing and unreadable inputs"

set number 0
foreach script [list $latchup_script $wide_script] {
    set name [file rootname [file tail $script]]
    test failure-1.[incr number] "$name fails on a missing GDS file" -body {
        rule_failure $script [case_gds no_such_case] no_such_case
    } -match glob -result {2 {*FAILED, no GDS file *}}

    test failure-1.[incr number] "$name fails on a truncated GDS file" -body {
        rule_failure $script [file join [temporaryDirectory] truncated.gds] lu_fail
    } -match glob -result {2 {*FAILED, *not a*GDS stream*}}

    test failure-1.[incr number] "$name fails on a file that is not GDS" -body {
        rule_failure $script [file join [temporaryDirectory] text.gds] lu_fail
    } -match glob -result {2 {*FAILED, *not a*GDS stream*}}

    test failure-1.[incr number] "$name fails with no cell name" -body {
        lassign [magic_run $script [list RULES_GDS [case_gds lu_fail] RULES_CELL {}]] status output
        list $status [regexp {FAILED, set RULES_CELL} $output]
    } -result {2 1}

    test failure-1.[incr number] "$name fails on a cell that is not in the file" -body {
        rule_failure $script [case_gds lu_fail] lu_pass
    } -match glob -result {2 {*FAILED, cell lu_pass is not in *}}

    test failure-1.[incr number] "$name fails on an empty cell" -body {
        rule_failure $script [case_gds lu_empty] lu_empty
    } -match glob -result {2 {*FAILED, cell lu_empty in * is empty}}
}

file delete -force $scratch
cleanupTests
