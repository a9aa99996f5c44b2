# Supply ripple measure

source [file join [file dirname [file normalize [info script]]] events.tcl]

namespace eval ripple {
    variable quiet ripple_quiet.txt
    variable runs {ripple_1meg.txt ripple_5meg.txt ripple_20meg.txt}
    variable match 1e-3
    variable periods 20
    variable span 4e-6
    variable settling 4e-6
    variable drift 0.1e-3
    variable drift_share 0.05
    variable jitter 0.01
    variable still 0.1e-3
}

# Let the supply benches' input lookup find the ripple bench's files
dict set events::modes ripple [lmap name [list $ripple::quiet {*}$ripple::runs] {list $name}]

# Settled VREF over the last window of the power-up without ripple
proc ripple::reference {wave} {
    set time [dict get $wave time]
    set length [expr {[lindex $time end] - [lindex $time 0]}]
    if {$length < $settle::window * (1 - 1e-9)} {
        error [format "the run lasts %.1f us, shorter than the %.0f us settled window" \
            [expr {$length * 1e6}] [expr {$settle::window * 1e6}]]
    }
    return [events::after $wave]
}

# Start, level and period of the ripple on VDD
#
# VDD holds its first value until the ripple starts. The ripple is found
# where VDD first leaves that level by more than 5 mV, and it starts at the
# last sample before that within 0.1 mV of the level. A crossing is a rise
# through the level after VDD has been more than 5 mV below it, so that
# numerical noise at the level cannot count as a period.
proc ripple::find {wave} {
    variable jitter
    variable still
    set step $events::step
    set time [dict get $wave time]
    set vdd [dict get $wave vdd]
    set level [lindex $vdd 0]

    # find the first departure from the held level
    set count [llength $vdd]
    set departure 0
    while {$departure < $count && abs([lindex $vdd $departure] - $level) <= $step} {
        incr departure
    }
    if {$departure == $count} {
        error [format "no ripple, VDD stays within %.0f mV of %.4f V" [expr {$step * 1e3}] $level]
    }
    set held [expr {$departure - 1}]
    while {$held > 0 && abs([lindex $vdd $held] - $level) > $still} {
        incr held -1
    }
    if {$held < 1} {
        error [format "VDD does not hold a level before the ripple, it starts at %.4f V" $level]
    }
    set start [lindex $time $held]

    # interpolate the rising crossings
    set crossings {}
    set armed 0
    for {set index $departure} {$index < $count} {incr index} {
        set v1 [lindex $vdd $index]
        if {$v1 < $level - $step} {
            set armed 1
        } elseif {$armed && $v1 >= $level} {
            set v0 [lindex $vdd $index-1]
            set t0 [lindex $time $index-1]
            set t1 [lindex $time $index]
            lappend crossings [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            set armed 0
        }
    }
    if {[llength $crossings] < 2} {
        error [format "VDD leaves %.4f V at %.2f us but rises through it %d times, too few for a period" \
            $level [expr {$start * 1e6}] [llength $crossings]]
    }

    # check the periods agree
    set period [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
    set lengths [lmap earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        expr {$later - $earlier}
    }]
    set shortest [tcl::mathfunc::min {*}$lengths]
    set longest [tcl::mathfunc::max {*}$lengths]
    if {$longest - $shortest > $jitter * $period} {
        error [format "the periods of the ripple run from %.2f to %.2f ns, more than %.0f%% apart" \
            [expr {$shortest * 1e9}] [expr {$longest * 1e9}] [expr {$jitter * 100}]]
    }

    # check the ripple lasts to the end of the run
    set end [lindex $time end]
    if {$end - [lindex $crossings end] > $period * (1 + $jitter)} {
        error [format "the ripple stops near %.2f us, before the run ends at %.2f us" \
            [expr {[lindex $crossings end] * 1e6}] [expr {$end * 1e6}]]
    }
    return [dict create level $level start $start period $period]
}

# Shift of the mean VREF under ripple from the settled value
#
# With no settled value, the shift is taken from VREF before the ripple,
# so that a failed power-up still lets every ripple run be checked.
proc ripple::measure {wave reference} {
    variable match
    variable periods
    variable span
    variable settling
    variable drift
    variable drift_share
    set result [find $wave]
    set time [dict get $wave time]
    set vref [dict get $wave vref]
    set start [dict get $result start]
    set period [dict get $result period]

    # compare VREF before the ripple with the settled value
    lassign [events::stats $time $vref [lindex $time 0] $start] before low high
    if {$reference eq ""} {
        set reference $before
    } elseif {max(abs($low - $reference), abs($high - $reference)) > $match} {
        error [format "VREF before the ripple runs %.5f to %.5f V, more than %.0f mV from the settled %.5f V" \
            $low $high [expr {$match * 1e3}] $reference]
    }

    # size the window in whole periods, an even count for the two halves
    set count [expr {int(ceil(max($periods, $span / $period) - 1e-3))}]
    incr count [expr {$count % 2}]
    set length [expr {$count * $period}]
    set end [lindex $time end]
    set needed [expr {$length + $settling}]
    if {$end - $start < $needed * (1 - 1e-9)} {
        error [format "the ripple runs %.2f us after its start, short of %.2f us (%d periods and %.0f us to settle)" \
            [expr {($end - $start) * 1e6}] [expr {$needed * 1e6}] $count [expr {$settling * 1e6}]]
    }
    set from [expr {$end - $length}]
    set middle [expr {$end - $length / 2}]

    # average the window and its halves
    lassign [events::stats $time $vref $from $end] mean
    lassign [events::stats $time $vref $from $middle] first
    lassign [events::stats $time $vref $middle $end] second
    lassign [events::stats $time [dict get $wave idd] $from $end] idd
    lassign [events::stats $time [dict get $wave offset] $from $end] offset
    lassign [events::stats $time [dict get $wave vdd] $from $end] - vdd_low vdd_high
    set shift [expr {$mean - $reference}]

    # collect every failure in the window
    set reasons {}
    set allowed [expr {max($drift, $drift_share * abs($shift))}]
    if {abs($second - $first) > $allowed} {
        lappend reasons [format "the shift has not settled, the halves differ by %.3f mV, more than %.3f mV" \
            [expr {($second - $first) * 1e3}] [expr {$allowed * 1e3}]]
    }
    lassign [guard::current_window] idd_low idd_high
    if {$idd < $idd_low || $idd > $idd_high} {
        lappend reasons [format "IDD averages %.3f uA, outside %.2f to %.2f uA" \
            [expr {$idd * 1e6}] [expr {$idd_low * 1e6}] [expr {$idd_high * 1e6}]]
    }
    if {abs($offset) > $guard::balance} {
        lappend reasons [format "D2 - PG averages %.1f mV, more than %.0f mV" \
            [expr {$offset * 1e3}] [expr {$guard::balance * 1e3}]]
    }
    if {[llength $reasons] > 0} {
        error [format "over %.2f to %.2f us: %s" [expr {$from * 1e6}] [expr {$end * 1e6}] \
            [join $reasons {; }]]
    }

    return [dict merge $result [dict create before $before reference $reference \
        count $count from $from to $end mean $mean first $first second $second \
        idd $idd offset $offset swing [expr {$vdd_high - $vdd_low}] shift $shift]]
}

# Progress lines for one ripple run
proc ripple::report {result} {
    puts [format "  ripple %.1f mVpp at %.3f MHz from %.2f us, VDD %.4f V" \
        [expr {[dict get $result swing] * 1e3}] [expr {1e-6 / [dict get $result period]}] \
        [expr {[dict get $result start] * 1e6}] [dict get $result level]]
    puts [format "  VREF before the ripple %.5f V" [dict get $result before]]
    puts [format "  mean VREF %.5f V over %.2f to %.2f us (%d periods), halves %.5f and %.5f V" \
        [dict get $result mean] [expr {[dict get $result from] * 1e6}] \
        [expr {[dict get $result to] * 1e6}] [dict get $result count] \
        [dict get $result first] [dict get $result second]]
    puts [format "  IDD %.3f uA, D2 - PG %.2f mV" \
        [expr {[dict get $result idd] * 1e6}] [expr {[dict get $result offset] * 1e3}]]
    puts [format "  shift %+.3f mV" [expr {[dict get $result shift] * 1e3}]]
    return
}

proc ripple::main {arguments} {
    if {[catch {events::inputs ripple $arguments} paths]} {
        puts stderr "ripple failed: $paths"
        return 1
    }
    set status 0

    # settle without ripple
    set quiet [lindex $paths 0]
    puts "reading $quiet"
    if {[catch {reference [events::load $quiet]} reference]} {
        puts stderr "ripple failed: $quiet: $reference"
        puts "  no settled VREF, each shift is taken from VREF before its ripple"
        set status 1
        set reference {}
    } else {
        puts [format "  settled VREF %.5f V" $reference]
    }

    # Measure every ripple run even after a failure, so that one run shows every fault
    set shifts {}
    foreach path [lrange $paths 1 end] {
        puts "reading $path"
        if {[catch {measure [events::load $path] $reference} result]} {
            puts stderr "ripple failed: $path: $result"
            set status 1
            continue
        }
        report $result
        lappend shifts [expr {abs([dict get $result shift])}]
    }

    if {$status == 0} {
        puts [format "shift_mv = %.4f" [expr {[tcl::mathfunc::max {*}$shifts] * 1e3}]]
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ripple::main $::argv]
}
