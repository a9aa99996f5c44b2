# Synthetic supply ripple waveforms

# This script writes the .txt cases beside it. Run it again with tclsh
# after changing a case, and commit the cases with it.

set folder [file dirname [file normalize [info script]]]
set header {time v(vdd) v(vref) i(vdd) v(xdut.pg) v(xdut.d2)}
set extra_columns {v(xdut.ng) v(xdut.xcore_sr) v(xdut.xcore_ngf)}

# Phases of the samples in each period. The rising quarter is sampled
# densely, so a plain mean of the samples reads the triangle on VREF as
# a quarter of its amplitude, while the time-weighted mean reads zero.
set phases {0 0.05 0.1 0.15 0.2 0.25 0.5 0.75}

# Triangle of unit amplitude, zero at phase 0 and rising
proc triangle {phase} {
    set phase [expr {$phase - floor($phase)}]
    if {$phase < 0.25} {
        return [expr {4 * $phase}]
    }
    if {$phase < 0.75} {
        return [expr {2 - 4 * $phase}]
    }
    return [expr {4 * $phase - 4}]
}

# Write rows of numbers under a header line, as ngspice's wrdata does
#
# The fields are not padded to wrdata's width, to keep the cases small.
proc write_rows {name names rows} {
    global folder
    set channel [open [file join $folder $name.txt] w]
    puts $channel " [join $names]"
    foreach row $rows {
        puts $channel " [join $row]"
    }
    close $channel
    puts "wrote $name.txt"
}

# Write a power-up without ripple, 0 to 3.3 V in 10 us
proc write_quiet {name args} {
    global header
    set options [dict merge {
        -vref 0.995 -idd 9.2e-6 -pg 2.1 -offset 0.7e-3 -end 100
    } $args]
    dict for {key value} $options {
        set [string range $key 1 end] $value
    }
    set rows {}
    for {set us 0} {$us <= $end} {incr us} {
        set ramp [expr {min($us / 10.0, 1.0)}]
        set gate [expr {$pg * $ramp}]
        lappend rows [list [format %.10g [expr {$us * 1e-6}]] \
            [format %.7g [expr {3.3 * $ramp}]] \
            [format %.7g [expr {$vref * min($us / 15.0, 1.0)}]] \
            [format %.5g [expr {-$idd * $ramp}]] \
            [format %.7g $gate] [format %.7g [expr {$gate + $offset * $ramp}]]]
    }
    write_rows $name $header $rows
}

# Write a ripple run from a settled state
#
# Times are in us. The ripple starts at phase 0 and may change its period
# by a factor after some periods (-chirp) or stop after some (-stop).
# VREF, IDD and the D2 to PG offset move from their values before the
# ripple to their values during it with the time constant -tau.
proc write_ripple {name args} {
    global header extra_columns phases
    set options [dict merge {
        -frequency 1.0 -start 2.0 -end 27.3 -level 3.3 -amplitude 0.05
        -vref 0.995 -shift 0 -tau 0.5 -coupling 8e-3
        -idd 9.2e-6 -idd_during {} -pg 2.1 -offset 0.7e-3 -offset_during {}
        -chirp {} -stop {} -diagnosis 0 -garble {}
    } $args]
    dict for {key value} $options {
        set [string range $key 1 end] $value
    }
    set period [expr {1.0 / $frequency}]
    if {$idd_during eq ""} {
        set idd_during $idd
    }
    if {$offset_during eq ""} {
        set offset_during $offset
    }

    # sample the hold, every period of the ripple and the hold after it
    set times {}
    for {set index 0} {$index * 0.25 <= $start} {incr index} {
        lappend times [expr {$index * 0.25}]
    }
    for {set cycle 0} {$stop eq "" || $cycle < $stop} {incr cycle} {
        foreach phase $phases {
            set t [ripple_time [expr {$cycle + $phase}] $start $period $chirp]
            if {$t < $end} {
                lappend times $t
            }
        }
        if {$t >= $end} {
            break
        }
    }
    if {$stop ne ""} {
        set quiet_from [ripple_time $stop $start $period $chirp]
        for {set t $quiet_from} {$t < $end} {set t [expr {$t + 0.25}]} {
            lappend times $t
        }
    }
    lappend times $end
    set times [lsort -real -unique $times]

    # compute each row
    set rows {}
    foreach t $times {
        set phase [ripple_phase $t $start $period $chirp]
        if {$stop ne "" && $phase > $stop} {
            set phase 0
        }
        set change [expr {$t > $start ? 1 - exp(-($t - $start) / $tau) : 0}]
        set vdd_now [expr {$level + $amplitude * sin(2 * acos(-1) * $phase)}]
        set vref_now [expr {$vref + $shift * $change}]
        if {$phase > 0} {
            set vref_now [expr {$vref_now + $coupling * [triangle $phase]}]
        }
        set idd_now [expr {$idd + ($idd_during - $idd) * $change}]
        set offset_now [expr {$offset + ($offset_during - $offset) * $change}]
        set row [list [format %.10g [expr {$t * 1e-6}]] [format %.7g $vdd_now] \
            [format %.7g $vref_now] [format %.5g [expr {-$idd_now}]] \
            [format %.7g $pg] [format %.7g [expr {$pg + $offset_now}]]]
        if {$diagnosis} {
            lappend row 0.5638709 0.05886818 0.5638687
        }
        lappend rows $row
    }

    # garble one row: {row} drops its last field, {row text} replaces its second
    if {$garble ne ""} {
        lassign $garble index text
        set row [lindex $rows $index]
        if {$text eq ""} {
            set row [lrange $row 0 end-1]
        } else {
            lset row 1 $text
        }
        lset rows $index $row
    }

    set names $header
    if {$diagnosis} {
        lappend names {*}$extra_columns
    }
    write_rows $name $names $rows
}

# Time of a ripple phase, counted in periods from the start
proc ripple_time {phase start period chirp} {
    if {$chirp eq "" || $phase <= [lindex $chirp 0]} {
        return [expr {$start + $phase * $period}]
    }
    lassign $chirp cycles factor
    return [expr {$start + ($cycles + ($phase - $cycles) * $factor) * $period}]
}

# Phase of the ripple at a time, zero before the start
proc ripple_phase {t start period chirp} {
    if {$t <= $start} {
        return 0.0
    }
    set phase [expr {($t - $start) / $period}]
    if {$chirp eq "" || $phase <= [lindex $chirp 0]} {
        return $phase
    }
    lassign $chirp cycles factor
    return [expr {$cycles + ($phase - $cycles) / $factor}]
}

# Write the power-ups
write_quiet quiet
write_quiet quiet_dead -vref 0.002 -idd 0.05e-6 -pg 0 -offset 0
write_quiet quiet_short -end 40

# Write the known shifts
write_ripple shift_minus3 -shift -3e-3 -diagnosis 1
write_ripple shift_plus2 -frequency 2.0 -end 20.35 -shift 2e-3
write_ripple shift_minus1 -frequency 6.0 -end 10.4 -shift -1e-3

# Write the runs that are not live, not settled or not a ripple
write_ripple unsettled -shift -3e-3 -tau 10
write_ripple dead -vref 0.002 -idd 0.05e-6 -pg 0 -offset 0 -coupling 0
write_ripple dies -shift -0.993 -idd_during 0.05e-6
write_ripple unbalanced -shift -3e-3 -offset_during 15e-3
write_ripple before_off -vref 0.998
write_ripple no_ripple -amplitude 0
write_ripple short_run -frequency 6.0 -end 9.6 -shift -1e-3
write_ripple chirp -shift -3e-3 -chirp {10 1.1}
write_ripple stops -shift -3e-3 -stop 20

# Write the garbled runs
write_ripple garbled_value -end 4.0 -garble {20 nan}
write_ripple garbled_short -end 4.0 -garble {20}
