# Live operating-point guard

# A live part holds the loop balanced (D2 at PG within the OTA's offset),
# draws its budgeted supply current, and gives a VREF that the trim code
# explains. The dead state fails the current, and the relaxation cycle of a
# starved OTA fails the balance and the current.
namespace eval guard {
    variable idd_budget 12.1e-6
    variable balance 10e-3
    variable vref_low 0.85
    variable vref_high 1.15
    variable centre_code 16
    variable code_step 5e-3
    variable keys {code vdd idd vref pg d2}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc guard::is_number {value} {
    variable number
    return [regexp $number [string trim $value]]
}

# VREF window at a code; each count below 16 adds one step of about 5 mV
proc guard::window {code} {
    variable vref_low
    variable vref_high
    variable centre_code
    variable code_step
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "no trim code '$code'"
    }
    set shift [expr {($centre_code - $code) * $code_step}]
    return [list [expr {$vref_low + $shift}] [expr {$vref_high + $shift}]]
}

# Supply current window
proc guard::current_window {} {
    variable idd_budget
    return [list [expr {0.5 * $idd_budget}] [expr {2.0 * $idd_budget}]]
}

# Return the reasons one point is not live, or nothing
proc guard::failures {point} {
    variable balance
    variable keys
    foreach key $keys {
        if {![dict exists $point $key]} {
            return [list "no $key"]
        }
        if {![is_number [dict get $point $key]]} {
            return [list "$key is not a number: '[dict get $point $key]'"]
        }
    }
    set code [dict get $point code]
    if {abs($code - round($code)) > 1e-9} {
        return [list "code $code is not a whole number"]
    }
    set code [expr {int(round($code))}]

    set reasons {}
    lassign [current_window] idd_low idd_high
    set idd [dict get $point idd]
    if {$idd < $idd_low || $idd > $idd_high} {
        lappend reasons [format "IDD %.3f uA is outside %.2f to %.2f uA" \
            [expr {$idd * 1e6}] [expr {$idd_low * 1e6}] [expr {$idd_high * 1e6}]]
    }
    set offset [expr {[dict get $point d2] - [dict get $point pg]}]
    if {abs($offset) > $balance} {
        lappend reasons [format "D2 is %.1f mV from PG, more than %.0f mV" \
            [expr {$offset * 1e3}] [expr {$balance * 1e3}]]
    }
    lassign [window $code] vref_low vref_high
    set vref [dict get $point vref]
    if {$vref < $vref_low || $vref > $vref_high} {
        lappend reasons [format "VREF %.4f V is outside %.3f to %.3f V at code %d" \
            $vref $vref_low $vref_high $code]
    }
    return $reasons
}

# Check one point and raise an error naming it unless it is live
proc guard::check {point} {
    set reasons [failures $point]
    if {[llength $reasons] > 0} {
        set where ""
        if {[dict exists $point code] && [dict exists $point vdd]} {
            set where " at code [dict get $point code] and [dict get $point vdd] V"
        }
        error "guard failed$where: [join $reasons {; }]"
    }
    return
}

# Read one "guard key=value ..." line of a bench log
proc guard::parse_line {line} {
    variable keys
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] ne "guard"} {
        error "not a guard line: '$line'"
    }
    set point [dict create]
    foreach field [lrange $fields 1 end] {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} $field -> key value]} {
            error "cannot read '$field' in the guard line '$line'"
        }
        if {$key ni $keys} {
            error "unknown key '$key' in the guard line '$line'"
        }
        if {[dict exists $point $key]} {
            error "the key '$key' appears twice in the guard line '$line'"
        }
        dict set point $key $value
    }
    return $point
}

# Check every guard line of a log; a log with none fails
proc guard::check_log {text} {
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^\s*guard(\s|$)} $line]} {
            continue
        }
        check [parse_line [string trim $line]]
        incr count
    }
    if {$count == 0} {
        error "the log holds no guard line"
    }
    return $count
}
