# Model bench and fit tests

package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join [file dirname $here] scripts model.tcl]

# Small temperature grid of the case files
set ::alcren::model::low 0
set ::alcren::model::high 10
set ::alcren::model::step 5

# Error message of a script, or a note that it ran
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "ran without error"
}

# Values within a relative tolerance
customMatch close {apply {{expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values got $actual {
        if {abs($got - $value) > $tolerance * max(abs($value), 1e-12)} {
            return 0
        }
    }
    return 1
}}}

puts "model.test: polynomial fits"

test fit-cubic "a cubic through exact points is recovered" -body {
    set points {}
    for {set t -67} {$t <= 98} {incr t 5} {
        lappend points [list $t [expr {0.056 + 1.9e-4 * $t - 1.2e-6 * $t * $t + 3e-10 * $t ** 3}]]
    }
    lindex [::alcren::fit::polynomial $points 3] 0
} -match close -result {{0.056 1.9e-4 -1.2e-6 3e-10} 1e-6}

test fit-residual "the largest residual of a line through a bent set is reported" -body {
    set result [::alcren::fit::polynomial {{0 0} {1 1} {2 0}} 0]
    list [lindex $result 0] [lindex $result 1]
} -match close -result {{0.333333333333 0.666666666667} 1e-9}

test fit-negative-slope "a falling line keeps its sign" -body {
    lindex [::alcren::fit::polynomial {{-40 0.77} {27 0.716} {125 0.63}} 1] 0
} -match close -result {{0.7166 -8.5e-4} 0.05}

test fit-three-regressors "a fit in three regressors recovers its coefficients" -body {
    set samples {}
    foreach gate {3.3 3.0} {
        foreach source {0.45 0.75 1.05} {
            lappend samples [list 1.0 $gate $source [expr {-5e-3 + 4e-3 * $gate - 6e-3 * $source}]]
        }
    }
    lindex [::alcren::fit::least_squares $samples] 0
} -match close -result {{-5e-3 4e-3 -6e-3} 1e-9}

test fit-evaluate "a polynomial is evaluated constant first" -body {
    ::alcren::fit::evaluate {1.0 2.0 3.0} 2.0
} -result 17.0

test fit-too-few "two points cannot fix a quadratic" -body {
    failure {::alcren::fit::polynomial {{0 1} {1 2}} 2}
} -result {2 points cannot fix a polynomial of degree 2}

test fit-singular "repeated points cannot fix a line" -body {
    failure {::alcren::fit::polynomial {{1 1} {1 2} {1 3}} 1}
} -match glob -result {the fit is singular*}

test fit-garbled "a point that is not a number fails" -body {
    failure {::alcren::fit::polynomial {{0 1} {1 x2} {2 3}} 1}
} -result {y is not a number: 'x2'}

test fit-empty "no samples fail" -body {
    failure {::alcren::fit::least_squares {}}
} -result {no samples to fit}

puts "model.test: block simulation tables"

test table-read "a table gives its columns in the asked order" -body {
    ::alcren::model::read_table [file join $cases core.txt] {i(vdd) v(xcore.sr)}
} -result {{0.0 -7.5e-6 0.05} {5.0 -7.6e-6 0.051} {10.0 -7.7e-6 0.052}}

test table-halves "two halves of an outward sweep give one table" -body {
    ::alcren::model::read_table [list [file join $cases core.txt.cold] [file join $cases core.txt.hot]] {v(xcore.sr)}
} -result {{0.0 0.05} {5.0 0.051} {10.0 0.052}}

test table-disagreeing "halves that disagree where they meet fail" -body {
    failure {::alcren::model::read_table [list [file join $cases core.txt.cold] [file join $cases disagreeing.txt.hot]] {v(xcore.sr)}}
} -match glob -result {*gives 0.052 where another half gave 0.051 at 5.0 C}

test table-missing "a missing table fails" -body {
    failure {::alcren::model::read_table [file join $cases absent.txt] {v(xcore.sr)}}
} -match glob -result {no table *absent.txt}

test table-empty "an empty table fails" -body {
    failure {::alcren::model::read_table [file join $cases empty.txt] {v(xcore.sr)}}
} -match glob -result {*is not a temperature sweep*}

test table-header-only "a table with no rows fails" -body {
    failure {::alcren::model::read_table [file join $cases header_only.txt] {v(xcore.sr)}}
} -match glob -result {*has no rows}

test table-garbled "a garbled value fails" -body {
    failure {::alcren::model::read_table [file join $cases garbled.txt] {v(xcore.sr)}}
} -match glob -result {v(xcore.sr) in * is not a number: '5.1000x000e-02'}

test table-nan "a value of nan fails" -body {
    failure {::alcren::model::read_table [file join $cases nan.txt] {v(xcore.sr)}}
} -match glob -result {v(xcore.sr) in * is not a*number: 'nan'}

test table-short-row "a short row fails" -body {
    failure {::alcren::model::read_table [file join $cases short_row.txt] {v(xcore.sr)}}
} -match glob -result {*has a row of 4 fields*}

test table-missing-row "a missing temperature fails" -body {
    failure {::alcren::model::read_table [file join $cases missing_row.txt] {v(xcore.sr)}}
} -match glob -result {*hold 2 temperatures instead of 3}

test table-not-temperature "a supply sweep is not a temperature sweep" -body {
    failure {::alcren::model::read_table [file join $cases not_temperature.txt] {v(xcore.sr)}}
} -match glob -result {*is not a temperature sweep*}

test table-missing-column "a missing column fails" -body {
    failure {::alcren::model::read_table [file join $cases core.txt] {v(xcore.cs)}}
} -match glob -result {*has no column v(xcore.cs)}

puts "model.test: core guard"

test core-live "a live core passes" -body {
    ::alcren::model::check_core {27.0 0.056 2.18 2.1806 -9.3e-6} 3.3
} -result {}

test core-dead "a core with no pair difference fails" -body {
    failure {::alcren::model::check_core {27.0 1e-4 3.29 3.29 -1e-9} 3.3}
} -match glob -result {the core is not live at 27 C and 3.3 V*}

test core-unbalanced "a core whose OTA lost the balance fails" -body {
    failure {::alcren::model::check_core {27.0 0.056 2.18 2.25 -9.3e-6} 3.3}
} -match glob -result {the core loop is not balanced*}

test core-current "a core drawing far over its budget fails" -body {
    failure {::alcren::model::check_core {27.0 0.056 2.18 2.1806 -80e-6} 3.3}
} -match glob -result {the core draws 8e-05 A*}

puts "model.test: unit resistances"

test rs-unit "SR's voltage over the current into D2 gives one of the ten RS units" -body {
    join [::alcren::model::rs_rows [file join $cases rs.txt]]
} -match close -result {{0.0 4000.0 5.0 4000.0 10.0 4166.667} 1e-6}

test rs-dead "an RS that carries no current fails" -body {
    failure {::alcren::model::rs_rows [file join $cases rs_dead.txt]}
} -result {RS carries no current at 5.0 C: SR at 2e-6 V, D2 takes 0.0 A}

test rs-missing "a missing RS table fails" -body {
    failure {::alcren::model::rs_rows [file join $cases absent.txt]}
} -match glob -result {no table *absent.txt}

test string-unit "0.15 V over the current difference gives one of the 61 string units" -body {
    join [::alcren::model::string_rows [file join $cases string.txt]]
} -match close -result {{0.0 3934.42623 5.0 4098.36066 10.0 4918.03279} 1e-6}

test string-flat "a string that draws the same current at both tops fails" -body {
    failure {::alcren::model::string_rows [file join $cases string_flat.txt]}
} -result {the string draws no more current at 1.0 V than at 0.85 V at 5.0 C}

test string-garbled "a garbled string current fails" -body {
    failure {::alcren::model::string_rows [file join $cases string_garbled.txt]}
} -match glob -result {i(vlow) in * is not a number: '-1.80000o0000e-06'}

puts "model.test: model output and comparison"

test model-read "the model's sweep is read point by point" -body {
    set channel [open [file join $cases sweep_good.txt] r]
    set points [::alcren::model::read_model [read $channel] {16 21} {0 5 10}]
    close $channel
    list [dict size $points] [dict get $points {21 5.0}]
} -result {6 0.9752}

foreach {name message} {
    sweep_nan     {the model gave no valid VREF at code 16 and 5 C: 'nan'}
    sweep_missing {the model gave no VREF at code 21 and 5 C}
    sweep_twice   {the model gave code 16 at 5 C twice}
    sweep_garbled {unreadable model line: 'point 16 five 1.000200000'}
} {
    test model-$name "a bad model sweep fails ($name)" -body {
        set channel [open [file join $cases $name.txt] r]
        set text [read $channel]
        close $channel
        failure {::alcren::model::read_model $text {16 21} {0 5 10}}
    } -result $message
}

test compare-worst-first "the largest difference is found when it comes first" -body {
    ::alcren::model::compare {{16 0.0} 1.004 {16 5.0} 1.001 {21 0.0} 0.975} \
        {{16 0.0} 1.000 {16 5.0} 1.000 {21 0.0} 0.975}
} -match close -result {{4e-3 16 0.0} 1e-9}

test compare-worst-last "the largest difference is found when it comes last, with its sign" -body {
    ::alcren::model::compare {{16 0.0} 1.001 {16 5.0} 1.000 {21 0.0} 0.9704} \
        {{16 0.0} 1.000 {16 5.0} 1.000 {21 0.0} 0.975}
} -match close -result {{-4.6e-3 21 0.0} 1e-9}

test compare-missing "a top point that the model lacks fails" -body {
    failure {::alcren::model::compare {{16 0.0} 1.0} {{16 0.0} 1.0 {21 0.0} 0.975}}
} -result {the model has no point at code 21 and 0.0 C}

test compare-empty "no points fail" -body {
    failure {::alcren::model::compare {} {}}
} -result {no points to compare}

test expression "a fitted polynomial becomes an ngspice expression of temper" -body {
    ::alcren::model::expression {0.5 0.01 2e-4}
} -result {((0.5+(temper-27)*(0.01+(temper-27)*0.0002)))}

test run-without-environment "the bench fails without signoff's environment" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set message [failure {::alcren::model::main [file dirname $here]}]
    array set ::env $saved
    set message
} -result {SIGNOFF_HEADER is not set}

cleanupTests
