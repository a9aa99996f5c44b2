# Trim search tests

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim]
source [file join $root scripts trim_search.tcl]
puts "trim_search.test: library from [file join $root scripts trim_search.tcl]"

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Fake evaluators
proc linear {offset slope code} {
    lappend ::tried $code
    return [expr {$offset - $slope * $code}]
}

proc table {values code} {
    lappend ::tried $code
    return [dict get $values $code]
}

proc failing {bad code} {
    if {$code == $bad} {
        error "ngspice failed at code $code"
    }
    return [expr {1.0713 - 0.0081 * $code}]
}

proc answering {answer code} {
    return $answer
}

proc run_search {evaluator} {
    set ::tried {}
    return [::alcren::trim::search $evaluator]
}

# Search known answers
puts "trim_search.test: search"

test search-1.1 {linear VREF picks code 16} -body {
    set result [run_search {linear 1.16 0.01}]
    list [dict get $result code] [lindex $::tried 0] [expr {[llength $::tried] <= 7}]
} -result {16 16 1}

test search-1.2 {untrimmed value is VREF at code 16} -body {
    set result [run_search {linear 1.16 0.01}]
    format %.6f [dict get $result untrimmed]
} -result 1.000000

test search-1.3 {another slope and offset pick code 9} -body {
    set result [run_search {linear 1.0713 0.0081}]
    list [dict get $result code] [format %.4f [dict get $result vref]] \
        [format %.4f [dict get $result untrimmed]]
} -result {9 0.9984 0.9417}

test search-1.4 {no code is simulated twice and no scan is made} -body {
    run_search {linear 1.0713 0.0081}
    list [llength $::tried] [llength [lsort -unique $::tried]]
} -result {5 5}

test search-1.5 {twice the slope gives a different code} -body {
    dict get [run_search {linear 1.0713 0.0162}] code
} -result 4

# Final choice in both orders
puts "trim_search.test: final choice"

test choice-1.1 {upper neighbour nearer} -body {
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        dict set values $code [expr {1.004 - 0.007 * ($code - 9)}]
    }
    set result [run_search [list table $values]]
    list [dict get $result code] [format %.3f [dict get $result vref]]
} -result {10 0.997}

test choice-1.2 {lower neighbour nearer} -body {
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        dict set values $code [expr {1.003 - 0.007 * ($code - 9)}]
    }
    set result [run_search [list table $values]]
    list [dict get $result code] [format %.3f [dict get $result vref]]
} -result {9 1.003}

test choice-1.3 {exact tie goes to the lower code} -body {
    dict get [run_search {linear 1.3203125 0.015625}] code
} -result 20

test choice-1.4 {target above reach gives code 0} -body {
    set result [run_search {linear 0.98 0.005}]
    list [dict get $result code] [expr {0 in $::tried}]
} -result {0 1}

test choice-1.5 {target below reach gives code 31} -body {
    dict get [run_search {linear 1.2 0.001}] code
} -result 31

# Broken evaluators
puts "trim_search.test: broken evaluators"

test broken-1.1 {VREF rising with the code fails} -body {
    run_search {linear 0.9 -0.01}
} -returnCodes error -match glob -result {VREF does not fall with the code*}

test broken-1.2 {a single high code fails} -body {
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        dict set values $code [expr {1.0713 - 0.0081 * $code}]
    }
    dict set values 12 1.1
    run_search [list table $values]
} -returnCodes error -match glob -result {VREF does not fall with the code*}

test broken-1.3 {an evaluator error stops the search} -body {
    run_search {failing 8}
} -returnCodes error -result {ngspice failed at code 8}

test broken-1.4 {an empty answer fails} -body {
    run_search {answering {}}
} -returnCodes error -result {no VREF for code 16: ''}

test broken-1.5 {a word in place of VREF fails} -body {
    run_search {answering failed}
} -returnCodes error -result {no VREF for code 16: 'failed'}

test broken-1.6 {NaN in place of VREF fails} -body {
    run_search {answering NaN}
} -returnCodes error -result {no VREF for code 16: 'NaN'}

# ngspice answers
puts "trim_search.test: ngspice answers"

set vectors {v(vref) i(vdd) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4)}

test answer-1.1 {good operating point} -body {
    set values [::alcren::trim::check_point [read_case op_good.txt] 27 $vectors]
    list [dict get $values v(vref)] [dict get $values i(vdd)] [dict get $values v(t4)] \
        [dict get $values v(t3)]
} -result {0.99872391337 -5.733760261e-6 3.3 0.0}

test answer-1.2 {operating point at the wrong temperature fails} -body {
    ::alcren::trim::check_point [read_case op_hot.txt] 27 $vectors
} -returnCodes error -result {the operating point ran at 125.000000 C instead of 27 C}

test answer-1.3 {transient op fails even with values printed} -body {
    ::alcren::trim::check_point [read_case op_transient.txt] 27 $vectors
} -returnCodes error -match glob -result {the operating point fell back to a transient*}

test answer-1.4 {failed source stepping fails} -body {
    ::alcren::trim::check_point [read_case op_source_failed.txt] 27 $vectors
} -returnCodes error -match glob -result {source stepping failed*}

test answer-1.5 {ngspice error fails} -body {
    ::alcren::trim::check_point [read_case op_error.txt] 27 {v(vref) i(vdd)}
} -returnCodes error -match regexp -result {transient|error}

test answer-1.6 {missing vector fails} -body {
    ::alcren::trim::check_point [read_case op_unavailable.txt] 27 $vectors
} -returnCodes error -match glob -result {a vector is missing*}

test answer-1.7 {missing current fails} -body {
    ::alcren::trim::check_point [read_case op_missing.txt] 27 $vectors
} -returnCodes error -result {no value of i(vdd) in the ngspice answer}

test answer-1.8 {garbled VREF fails} -body {
    ::alcren::trim::check_point [read_case op_garbled.txt] 27 $vectors
} -returnCodes error -result {v(vref) is not a number: '9.98723#1337e-0'}

test answer-1.9 {a value printed twice fails} -body {
    ::alcren::trim::check_point [read_case op_twice.txt] 27 $vectors
} -returnCodes error -result {v(vref) is printed twice}

test answer-1.10 {NaN current fails} -body {
    ::alcren::trim::check_point [read_case op_nan.txt] 27 $vectors
} -returnCodes error -result {i(vdd) is not a number: 'nan'}

test answer-1.11 {empty answer fails} -body {
    ::alcren::trim::check_point {} 27 $vectors
} -returnCodes error -match glob -result {expected one analysis temperature*}

# Temperature sweep tables
puts "trim_search.test: sweep tables"

test sweep-1.1 {good DC sweep} -body {
    set rows [::alcren::trim::parse_sweep [read_case dc_good.txt] {temp-sweep v(vref) i(vdd)}]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {12 {-40.0 0.99087150088 -9.768197976e-6} {125.0 0.99184750309 -1.451394675e-5}}

test sweep-1.2 {garbled row fails} -body {
    ::alcren::trim::parse_sweep [read_case dc_garbled.txt] {temp-sweep v(vref) i(vdd)}
} -returnCodes error -result {sweep value of v(vref) is not a number: '9.99150O4620e-01'}

test sweep-1.3 {missing row fails} -body {
    ::alcren::trim::parse_sweep [read_case dc_missing_row.txt] {temp-sweep v(vref) i(vdd)}
} -returnCodes error -result {sweep row 8 found where row 7 was expected}

test sweep-1.4 {missing column fails} -body {
    ::alcren::trim::parse_sweep [read_case dc_no_current.txt] {temp-sweep v(vref) i(vdd)}
} -returnCodes error -result {no column i(vdd) in the sweep table}

test sweep-1.5 {no table fails} -body {
    ::alcren::trim::parse_sweep [read_case op_good.txt] {temp-sweep v(vref)}
} -returnCodes error -result {no sweep table in the ngspice answer}

test sweep-1.6 {sweeps that agree give their largest difference} -body {
    set first [::alcren::trim::check_agreement {{-40 1.0 5e-6} {125 0.99 7e-6}} \
        {{-40.0 1.000002 5e-6} {125.0 0.990005 7e-6}} 1e-5]
    set second [::alcren::trim::check_agreement {{-40 1.0 5e-6} {125 0.99 7e-6}} \
        {{-40.0 1.000005 5e-6} {125.0 0.990002 7e-6}} 1e-5]
    list [format %.1f [expr {$first * 1e6}]] [format %.1f [expr {$second * 1e6}]]
} -result {5.0 5.0}

test sweep-1.7 {sweeps 20 uV apart fail} -body {
    ::alcren::trim::check_agreement {{-40 1.0} {125 0.99}} {{-40 1.0} {125 0.99002}} 1e-5
} -returnCodes error -match glob -result {the sweeps disagree at 125 C*}

test sweep-1.8 {sweeps on other temperatures fail} -body {
    ::alcren::trim::check_agreement {{-40 1.0} {125 0.99}} {{-40 1.0} {120 0.99}} 1e-5
} -returnCodes error -match glob -result {the sweeps differ in temperature*}

test sweep-1.9 {sweeps of unequal length fail} -body {
    ::alcren::trim::check_agreement {{-40 1.0} {125 0.99}} {{-40 1.0}} 1e-5
} -returnCodes error -result {the sweeps have 2 and 1 points}

test sweep-1.10 {rising grid passes} -body {
    ::alcren::trim::check_grid {{-40.0 1.0} {-39.0 1.0} {-38.0 1.0}} -40 -38 1
} -result {}

test sweep-1.11 {falling grid passes} -body {
    ::alcren::trim::check_grid {{27.0 1.0} {26.0 1.0} {25.0 1.0}} 27 25 -1
} -result {}

test sweep-1.12 {grid with a point missing fails} -body {
    ::alcren::trim::check_grid {{27.0 1.0} {26.0 1.0}} 27 25 -1
} -returnCodes error -result {the sweep from 27 to 25 C has 2 points instead of 3}

test sweep-1.13 {grid in the wrong direction fails} -body {
    ::alcren::trim::check_grid {{25.0 1.0} {26.0 1.0} {27.0 1.0}} 27 25 -1
} -returnCodes error -result {sweep point 0 is at 25.0 C instead of 27 C}

test sweep-1.14 {grid with no span fails} -body {
    ::alcren::trim::check_grid {{27.0 1.0}} 27 27 1
} -returnCodes error -result {a sweep from 27 to 27 C in steps of 1 C has no points}

# Box-method drift
puts "trim_search.test: box method"

test box-1.1 {known drift} -body {
    format %.4f [::alcren::trim::box_ppm {1.000 1.002 0.998 1.001} 1.0 165]
} -result 24.2424

test box-1.2 {maximum before minimum} -body {
    format %.4f [::alcren::trim::box_ppm {1.002 1.001 1.000 0.998} 1.0 165]
} -result 24.2424

test box-1.3 {minimum before maximum} -body {
    format %.4f [::alcren::trim::box_ppm {0.998 1.000 1.001 1.002} 1.0 165]
} -result 24.2424

test box-1.4 {reference scales the figure} -body {
    format %.4f [::alcren::trim::box_ppm {0.499 0.501} 0.5 165]
} -result 24.2424

test box-1.5 {one value fails} -body {
    ::alcren::trim::box_ppm {1.0} 1.0 165
} -returnCodes error -result {the box method needs at least two values, got 1}

test box-1.6 {garbled value fails} -body {
    ::alcren::trim::box_ppm {1.0 x1.0} 1.0 165
} -returnCodes error -result {the box method got a value that is not a number: 'x1.0'}

test box-1.7 {zero reference fails} -body {
    ::alcren::trim::box_ppm {1.0 1.01} 0 165
} -returnCodes error -result {the box method needs a positive reference and span}

# Code margin
puts "trim_search.test: code margin"

test margin-1.1 {low code counts from 0} -body {
    ::alcren::trim::code_margin 3
} -result 3

test margin-1.2 {high code counts from 31} -body {
    ::alcren::trim::code_margin 29
} -result 2

test margin-1.3 {ends give no margin} -body {
    list [::alcren::trim::code_margin 0] [::alcren::trim::code_margin 31]
} -result {0 0}

test margin-1.4 {code outside the range fails} -body {
    ::alcren::trim::code_margin 32
} -returnCodes error -result {no trim code '32'}

test margin-1.5 {garbled code fails} -body {
    ::alcren::trim::code_margin 1.5
} -returnCodes error -result {no trim code '1.5'}

# Operating-point guard
puts "trim_search.test: guard"

test guard-1.1 {typical point passes} -body {
    ::alcren::trim::guard 11.46e-6 0.9987
} -result {}

test guard-1.2 {current just inside both ends passes} -body {
    ::alcren::trim::guard [expr {0.51 * $::guard::idd_budget}] 1.0
    ::alcren::trim::guard [expr {1.99 * $::guard::idd_budget}] 1.0
} -result {}

test guard-1.3 {current below half the budget fails} -body {
    ::alcren::trim::guard [expr {0.49 * $::guard::idd_budget}] 1.0
} -returnCodes error -match glob -result {guard failed: IDD*}

test guard-1.4 {current above twice the budget fails} -body {
    ::alcren::trim::guard [expr {2.01 * $::guard::idd_budget}] 1.0
} -returnCodes error -match glob -result {guard failed: IDD*}

test guard-1.5 {current with the wrong sign fails} -body {
    ::alcren::trim::guard -11.46e-6 1.0
} -returnCodes error -match glob -result {guard failed: IDD*}

test guard-1.6 {VREF outside the window fails at both ends} -body {
    list [catch {::alcren::trim::guard 11.46e-6 0.84}] [catch {::alcren::trim::guard 11.46e-6 1.16}]
} -result {1 1}

test guard-1.7 {the VREF window follows the code} -body {
    list [catch {::alcren::trim::guard 11.46e-6 1.155 0}] [catch {::alcren::trim::guard 11.46e-6 1.155 16}] \
        [catch {::alcren::trim::guard 11.46e-6 0.852 31}] [catch {::alcren::trim::guard 11.46e-6 0.852 16}] \
        [catch {::alcren::trim::guard 11.46e-6 0.77 31}]
} -result {0 1 0 0 1}

# Session logic with canned answers
puts "trim_search.test: session with canned answers"

proc synthetic_answer {code vdd temperature vref idd} {
    set lines [list "ngspice 1 -> op" \
        [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temperature] \
        "Note: Source stepping completed" \
        [format "v(vref) = %.10e" $vref] \
        [format "i(vdd) = %.10e" [expr {-$idd}]] \
        [format "v(vdd) = %.10e" $vdd]]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [format "v(t%d) = %.10e" $bit [expr {(($code >> $bit) & 1) * $vdd}]]
    }
    return [join $lines \n]
}

# Answer each command group from a model of the circuit. The power-up
# transient that sets the hints is answered with its temperature alone and
# kept apart from the analyses.
proc fake_send {session commands} {
    if {[lsearch -glob $commands "tran *"] >= 0} {
        lappend ::hinted $commands
        if {$::hint_failures > 0} {
            incr ::hint_failures -1
            return "doAnalyses: TRAN:  Timestep too small; time = 5.40926e-07, timestep = 2.5e-19: trouble with node \"xdut.xcore_sr\"\ntran simulation(s) aborted"
        }
        set temperature 27
        regexp {option temp=(\S+)} [join $commands \n] -> temperature
        return [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temperature]
    }
    lappend ::sent $commands
    if {[llength $::answers]} {
        set answer [lindex $::answers 0]
        set ::answers [lrange $::answers 1 end]
        return $answer
    }
    set text [join $commands \n]
    regexp {alterparam code=(\d+)} $text -> code
    regexp {alterparam vdd=(\S+)} $text -> vdd
    regexp {option temp=(\S+)} $text -> temperature
    set vref [expr {1.0713 - 0.0081 * $code}]
    return [synthetic_answer $code $vdd $temperature $vref $::current]
}

set ::hint_failures 0
proc with_fake_send {script} {
    set ::sent {}
    set ::hinted {}
    rename ::alcren::trim::send ::alcren::trim::real_send
    rename fake_send ::alcren::trim::send
    try {
        uplevel 1 $script
    } finally {
        rename ::alcren::trim::send fake_send
        rename ::alcren::trim::real_send ::alcren::trim::send
    }
}

test session-1.1 {a point sets code, supply and temperature after reset} -body {
    set ::answers {}
    set ::current 11.4e-6
    with_fake_send {
        set point [::alcren::trim::code_point session 16 3.3 27]
    }
    set commands [lindex $::sent 0]
    list [format %.4f [dict get $point vref]] [dict get $point idd] \
        [lrange $commands 0 4] [expr {[lsearch $commands op] > [lsearch $commands "destroy all"]}]
} -result {0.9417 1.14e-5 {{alterparam code=16} {alterparam vdd=3.3} reset {option temp=27} {option reltol=1e-4 gmin=1e-14}} 1}

test session-1.2 {a transient op is retried and never read} -body {
    set ::answers [list [read_case op_transient.txt]]
    set ::current 11.4e-6
    with_fake_send {
        set point [::alcren::trim::code_point session 16 3.3 27]
    }
    list [format %.4f [dict get $point vref]] [llength $::sent] [lindex $::sent 1 4]
} -result {0.9417 2 {option noopiter reltol=1e-4 gmin=1e-14}}

test session-1.3 {a point fails when every attempt fails} -body {
    set ::answers [lrepeat [llength $::alcren::trim::aids] [read_case op_transient.txt]]
    with_fake_send {
        ::alcren::trim::code_point session 16 3.3 27
    }
} -returnCodes error -match glob -result {no attempt converged (option reltol=1e-4 gmin=1e-14: the operating point fell back*}

test session-1.31 {an aborted power-up is retried with finer steps} -body {
    set ::answers {}
    set ::current 11.4e-6
    set ::hint_failures 1
    with_fake_send {
        set point [::alcren::trim::code_point session 16 3.3 27]
    }
    set ::hint_failures 0
    list [format %.4f [dict get $point vref]] [llength $::hinted] \
        [lsearch -inline -glob [lindex $::hinted 1] "tran *"] [lsearch -exact [lindex $::hinted 1] "destroy all"]
} -match glob -result {0.9417 2 {tran 0.05u 100u 0 0.05u uic} *}

test session-1.32 {a point fails when every power-up aborts} -body {
    set ::answers {}
    set ::hint_failures [llength $::alcren::trim::hint_transients]
    try {
        with_fake_send {
            ::alcren::trim::code_point session 16 3.3 27
        }
    } finally {
        set ::hint_failures 0
    }
} -returnCodes error -match glob -result {no power-up transient ran through (tran 0.1u 100u 0 0.2u uic: the analysis was aborted*}

test session-1.4 {a wrong trim level fails} -body {
    set ::answers [list [synthetic_answer 16 3.3 27 0.95 11.4e-6]]
    with_fake_send {
        ::alcren::trim::code_point session 8 3.3 27
    }
} -returnCodes error -result {TRIM3 is at 0.0 V for code 8}

test session-1.5 {a wrong supply fails} -body {
    set ::answers [list [synthetic_answer 16 2.4 27 0.95 11.4e-6]]
    with_fake_send {
        ::alcren::trim::code_point session 16 3.3 27
    }
} -returnCodes error -result {the supply is 2.4 V instead of 3.3 V}

test session-1.6 {whole trim picks code 9 and re-simulates it} -body {
    set ::answers {}
    set ::current 11.4e-6
    with_fake_send {
        set result [::alcren::trim::trim session]
    }
    list [dict get $result code] [format %.4f [dict get $result vref]] \
        [format %.4f [dict get $result untrimmed]] [llength $::sent]
} -result {9 0.9984 0.9417 6}

test session-1.7 {a dead core stops the search} -body {
    set ::answers {}
    set ::current 0.1e-6
    with_fake_send {
        ::alcren::trim::trim session
    }
} -returnCodes error -match glob -result {guard failed: IDD*}

test session-1.8 {a DC temperature sweep is read and guarded} -body {
    set ::answers [list [read_case dc_good.txt]]
    with_fake_send {
        set rows [::alcren::trim::temperature_sweep session 16 3.6 -40 125 15]
    }
    list [llength $rows] [lindex $rows 0] [lrange [lindex $::sent 0] 0 5]
} -result {12 {-40.0 0.99087150088 9.768197976e-6} {{alterparam code=16} {alterparam vdd=3.6} reset {option reltol=1e-4 gmin=1e-14} {destroy all} {dc temp -40 125 15}}}

test session-1.9 {a DC sweep on another grid fails} -body {
    set ::answers [list [read_case dc_good.txt]]
    with_fake_send {
        ::alcren::trim::temperature_sweep session 16 3.6 -40 125 5
    }
} -returnCodes error -result {the sweep from -40 to 125 C has 12 points instead of 34}

test hint-1.1 {every point and sweep is hinted by a power-up at its own parameters} -body {
    set ::answers [list [read_case dc_good.txt]]
    set ::current 11.4e-6
    with_fake_send {
        ::alcren::trim::temperature_sweep session 16 3.6 -40 125 15
        ::alcren::trim::code_point session 21 2.4 125
    }
    set sweep [lindex $::hinted 0]
    set point [lindex $::hinted 1]
    set sweep_reload [lsearch $sweep "alterparam code=16"]
    set point_reload [lsearch $point "alterparam code=21"]
    list [llength $::hinted] [lrange $sweep $sweep_reload [expr {$sweep_reload + 3}]] \
        [lrange $point $point_reload [expr {$point_reload + 3}]] \
        [expr {"tran 0.1u 100u 0 0.2u uic" in $point}] [lindex $point end] \
        [expr {"alterparam hint_pg = \$&hint" in $point}]
} -result {2 {{alterparam code=16} {alterparam vdd=3.6} reset {option temp=-40}} {{alterparam code=21} {alterparam vdd=2.4} reset {option temp=125}} 1 {save all} 1}

test hint-1.3 {every hint is zeroed before the reset of its power-up transient} -body {
    set ::answers [list [read_case dc_good.txt]]
    set ::current 11.4e-6
    with_fake_send {
        ::alcren::trim::code_point session 21 2.4 125
    }
    set point [lindex $::hinted 0]
    set reset [lsearch $point reset]
    set zeroed [lsearch -all -regexp [lrange $point 0 $reset] {^alterparam hint_[a-z0-9]+=0$}]
    list [llength $zeroed] [expr {[lsearch $point "alterparam hint_sr=0"] < $reset}] \
        [expr {$reset < [lsearch $point "tran 0.1u 100u 0 0.2u uic"]}]
} -result {16 1 1}

test hint-1.2 {a power-up transient that reports an error fails the point} -body {
    ::alcren::trim::check_log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nError: no such vector v(xdut.pg)"
} -returnCodes error -match glob -result {ngspice reported an error*}

# Supply ramp when no operating point converges
proc synthetic_ramp {code vdd temperature vref idd count {start 0.0}} {
    set lines [list "ngspice 1 -> dc vdd 0 $vdd [expr {$vdd / $count}]" \
        [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temperature] \
        "No. of Data Rows : [expr {$count + 1}]" \
        "Index   v-sweep   v(vref)   i(vdd)   v(vdd)   v(t0)   v(t1)   v(t2)   v(t3)   v(t4)"]
    for {set index 0} {$index <= $count} {incr index} {
        set supply [expr {$start + ($vdd - $start) * $index / double($count)}]
        set fraction [expr {$index / double($count)}]
        set row [list $index [format %.10e $supply] [format %.10e [expr {$vref * $fraction}]] \
            [format %.10e [expr {-$idd * $fraction}]] [format %.10e $supply]]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend row [format %.10e [expr {(($code >> $bit) & 1) * $vdd}]]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]
}

proc failed_ops {} {
    return [lrepeat [llength $::alcren::trim::aids] [read_case op_transient.txt]]
}

test ramp-1.1 {a point no option set reaches is read from a supply ramp} -body {
    set ::answers [list {*}[failed_ops] [synthetic_ramp 16 3.3 27 0.9522 6.77e-6 330]]
    with_fake_send {
        set point [::alcren::trim::code_point session 16 3.3 27]
    }
    set ramp [lindex $::sent end]
    list [format %.4f [dict get $point vref]] [format %.3g [dict get $point idd]] \
        [llength $::sent] [lindex $ramp 3] [lindex $ramp end-1]
} -result {0.9522 6.77e-06 9 {option temp=27} {dc vdd 0 3.3 0.01}}

test ramp-1.2 {a ramp at 2.4 V takes 240 steps and reads its last point} -body {
    set ::answers [list {*}[failed_ops] [synthetic_ramp 2 2.4 -40 1.05 4.1e-6 240]]
    with_fake_send {
        set point [::alcren::trim::code_point session 2 2.4 -40]
    }
    list [format %.4f [dict get $point vref]] [lindex $::sent end end-1]
} -result {1.0500 {dc vdd 0 2.4 0.01}}

test ramp-1.3 {a ramp that ends below the supply fails} -body {
    ::alcren::trim::check_ramp 27 3.3 {v(vref) i(vdd) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4)} \
        [synthetic_ramp 16 3.2 27 0.95 6e-6 320]
} -returnCodes error -result {the supply ramp ends at 3.2 V instead of 3.3 V}

test ramp-1.4 {a ramp that does not start at 0 V fails} -body {
    ::alcren::trim::check_ramp 27 3.3 {v(vref) i(vdd)} [synthetic_ramp 16 3.3 27 0.95 6e-6 10 1.0]
} -returnCodes error -result {the supply ramp starts at 1.0 V instead of 0 V}

test ramp-1.5 {a garbled ramp value fails} -body {
    set text [string map {9.5000000000e-01 9.5O00000000e-01} [synthetic_ramp 16 3.3 27 0.95 6e-6 10]]
    ::alcren::trim::check_ramp 27 3.3 {v(vref) i(vdd)} $text
} -returnCodes error -result {sweep value of v(vref) is not a number: '9.5O00000000e-01'}

test ramp-1.6 {a ramp without its table fails} -body {
    ::alcren::trim::check_ramp 27 3.3 {v(vref) i(vdd)} [read_case op_good.txt]
} -returnCodes error -result {no sweep table in the ngspice answer}

test ramp-1.7 {a ramp at another temperature fails} -body {
    ::alcren::trim::check_ramp 27 3.3 {v(vref) i(vdd)} [synthetic_ramp 16 3.3 125 0.95 6e-6 10]
} -returnCodes error -result {the supply ramp ran at 125.000000 C instead of 27 C}

test ramp-1.8 {a point fails when the operating points and the ramps all fail} -body {
    set ::answers [list {*}[failed_ops] \
        {*}[lrepeat [llength $::alcren::trim::sweep_aids] [read_case op_transient.txt]]]
    with_fake_send {
        ::alcren::trim::code_point session 16 3.3 27
    }
} -returnCodes error -match glob -result {no attempt converged (*; the supply ramp failed too: no attempt converged (*}

# Deck writing
puts "trim_search.test: deck"

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_trim_test_[pid]]
file mkdir $scratch

test deck-1.1 {deck holds the options, sources and instances} -body {
    set header [file join $scratch header.spice]
    set netlist [file join $scratch cells.spice]
    close [open $header w]
    close [open $netlist w]
    set deck [::alcren::trim::write_deck [file join $scratch search.spice] $header $netlist $root]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [expr {".option rshunt=1e12 method=gear" in $lines}] \
        [expr {"vt4 T4 0 {vdd*(floor(code/16)%2)}" in $lines}] \
        [expr {"vt0 T0 0 {vdd*(floor(code/1)%2)}" in $lines}] \
        [expr {"xdut VDD 0 VREF T0 T1 T2 T3 T4 alcren" in $lines}] \
        [expr {"xload VREF 0 VBUF alcren_vref_load" in $lines}] \
        [llength [lsearch -all -glob $lines ".nodeset *"]] \
        [llength [lsearch -all -regexp $lines {^\.nodeset v\([a-z0-9_.]+\)=\{hint_[a-z0-9]+\}$}]]
} -result {{* Alcren trim search} 1 1 1 1 1 16 16}

test deck-1.3 {an extracted top in the netlist replaces the schematic top and renames inner hints} -body {
    set header [file join $scratch header.spice]
    set netlist [file join $scratch extracted.spice]
    close [open $header w]
    set channel [open $netlist w]
    puts $channel ".subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\n.ends alcren"
    close $channel
    set deck [::alcren::trim::write_deck [file join $scratch search.spice] $header $netlist $root]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [llength [lsearch -all -glob $lines "*spice/alcren.spice"]] \
        [expr {".nodeset v(xdut.xstartup_kg)={hint_kg}" in $lines}] \
        [expr {".nodeset v(xdut.pg)={hint_pg}" in $lines}] \
        [expr {".nodeset v(xload.tail)={hint_tail}" in $lines}] \
        [expr {"let hint = v(xdut.xstartup_kg)\[length(v(xdut.xstartup_kg)) - 1\]" in [::alcren::trim::hint_commands {tran 0.1u 100u 0 0.2u uic}]}] \
        [expr {"let hint = v(xdut.pg)\[length(v(xdut.pg)) - 1\]" in [::alcren::trim::hint_commands {tran 0.1u 100u 0 0.2u uic}]}]
} -result {0 1 1 1 1 1}

test deck-1.4 {a schematic netlist keeps the top level and the hierarchical names} -body {
    set netlist [file join $scratch leaves.spice]
    set channel [open $netlist w]
    puts $channel ".subckt alcren_core VDD VSS NG PG D2\n.ends\n* .subckt alcren is not here"
    close $channel
    set deck [::alcren::trim::write_deck [file join $scratch search.spice] \
        [file join $scratch header.spice] $netlist $root]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [llength [lsearch -all -glob $lines "*spice/alcren.spice"]] \
        [expr {".nodeset v(xdut.xstartup.kg)={hint_kg}" in $lines}] \
        [expr {"let hint = v(xdut.xstartup.kg)\[length(v(xdut.xstartup.kg)) - 1\]" in [::alcren::trim::hint_commands {tran 0.1u 100u 0 0.2u uic}]}]
} -result {1 1 1}

test deck-1.5 {a schematic top with its leaves keeps the hierarchical names} -body {
    set netlist [file join $scratch top.spice]
    set channel [open $netlist w]
    puts $channel ".subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\nxcore VDD VSS NG PG D2 alcren_core\n.ends alcren"
    puts $channel ".subckt alcren_core VDD VSS NG PG D2\n.ends"
    close $channel
    set deck [::alcren::trim::write_deck [file join $scratch search.spice] \
        [file join $scratch header.spice] $netlist $root]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [llength [lsearch -all -glob $lines "*spice/alcren.spice"]] \
        [expr {".nodeset v(xdut.xstartup.kg)={hint_kg}" in $lines}]
} -result {0 1}

test deck-1.6 {a flat top beside leaves extracted on their own keeps flat names} -body {
    set netlist [file join $scratch flat_and_leaves.spice]
    set channel [open $netlist w]
    puts $channel ".subckt alcren_core VDD VSS NG PG D2\nX1 PG NG VSS VSS sg13_hv_nmos w=40u l=1u\n.ends"
    puts $channel ".subckt alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\nX1 xcore_pg ng VSS VSS sg13_hv_nmos w=40u l=1u\n.ends alcren"
    close $channel
    set deck [::alcren::trim::write_deck [file join $scratch search.spice] \
        [file join $scratch header.spice] $netlist $root]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [llength [lsearch -all -glob $lines "*spice/alcren.spice"]] \
        [expr {".nodeset v(xdut.xstartup_kg)={hint_kg}" in $lines}]
} -result {0 1}

test deck-1.2 {missing header fails} -body {
    ::alcren::trim::write_deck [file join $scratch search.spice] [file join $scratch none.spice] \
        [file join $scratch cells.spice] $root
} -returnCodes error -match glob -result {cannot read *none.spice}

# ngspice itself
puts "trim_search.test: ngspice session"

test ngspice-1.1 {temperature and parameters take effect after reset} -body {
    set session [::alcren::trim::open_session [file join $cases resistor.spice] \
        [file join $scratch resistor.log]]
    set currents {}
    foreach {resistance temperature} {1k 27 2k 27 1k 127 1k 27} {
        set values [::alcren::trim::operating_point $session [list rval $resistance] \
            $temperature {i(v1)}]
        lappend currents [format %.4f [expr {-1e3 * [dict get $values i(v1)]}]]
    }
    ::alcren::trim::close_session $session
    set currents
} -result {1.0000 0.5000 0.5000 1.0000}

test ngspice-1.2 {a deck that does not load fails} -body {
    ::alcren::trim::open_session [file join $cases broken.spice] [file join $scratch broken.log]
} -returnCodes error -match glob -result {ngspice did not load *}

file delete -force $scratch
cleanupTests
