# Power-up settling measure

source [file join [file dirname [file normalize [info script]]] run_input.tcl]
source [file join [file dirname [file normalize [info script]]] guard.tcl]

namespace eval settle {
    variable band 0.01
    variable window 50e-6
    variable flatness 2e-3
    variable vref_min [lindex [guard::window 16] 0]
    variable vref_max [lindex [guard::window 16] 1]
    variable idd_budget $guard::idd_budget
    variable duration 300e-6
    variable columns {time v(vref) i(vdd)}
}

# Read the named columns of a wrdata file with a header line
#
# The first name is the time axis. The result maps each name to its list.
proc settle::read_columns {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # locate the columns by name
    set row 0
    set header {}
    foreach line $lines {
        incr row
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} [string tolower $line]]
            break
        }
    }
    set positions {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "$path: no column $name in the header"
        }
        lappend positions $position
    }
    set width [llength $header]

    # parse every data line
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set previous {}
    foreach line [lrange $lines $row end] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row: expected $width fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![guard::is_number $field]} {
                error "$path line $row: '$field' is not a number"
            }
        }
        set t [expr {double([lindex $fields [lindex $positions 0]])}]
        if {$previous ne "" && $t < $previous} {
            error "$path line $row: time runs backwards"
        }
        set previous $t
        foreach name $names position $positions {
            dict lappend columns $name [expr {double([lindex $fields $position])}]
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path: fewer than two samples"
    }
    return $columns
}

# Read a wrdata file with a header line into time, VREF and IDD lists
proc settle::read_waveform {path} {
    variable columns
    set data [read_columns $path $columns]
    return [dict create time [dict get $data time] vref [dict get $data v(vref)] \
        idd [lmap value [dict get $data i(vdd)] {expr {-$value}}]]
}

# Value of a sampled waveform at time t, by linear interpolation
proc settle::value_at {time values t} {
    if {$t <= [lindex $time 0]} {
        return [lindex $values 0]
    }
    set index 1
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $t} {
            set t0 [lindex $time $index-1]
            set v0 [lindex $values $index-1]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        incr index
    }
    return [lindex $values end]
}

# Time-weighted mean, minimum and maximum from start to the last sample
proc settle::window_stats {time values start} {
    set t0 $start
    set v0 [value_at $time $values $start]
    set area 0.0
    set low $v0
    set high $v0
    foreach t1 $time v1 $values {
        if {$t1 <= $start} {
            continue
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set low [expr {min($low, $v1)}]
        set high [expr {max($high, $v1)}]
        set t0 $t1
        set v0 $v1
    }
    set span [expr {[lindex $time end] - $start}]
    return [list [expr {$area / $span}] $low $high]
}

# Final value, end-of-run guard and last exit from the band
#
# Time zero of the waveform must be the start of the supply ramp, because
# the settling time is read off the time axis as it stands.
proc settle::measure {waveform} {
    variable band
    variable window
    variable flatness
    variable vref_min
    variable vref_max
    variable idd_budget
    variable duration

    set time [dict get $waveform time]
    set vref [dict get $waveform vref]
    set idd [dict get $waveform idd]

    # check the run is long enough
    set end [lindex $time end]
    if {$end < $duration * (1 - 1e-9)} {
        error [format "the run ends at %.1f us, short of %.0f us" \
            [expr {$end * 1e6}] [expr {$duration * 1e6}]]
    }

    # average the final window
    set window_start [expr {$end - $window}]
    lassign [window_stats $time $vref $window_start] final low high
    lassign [window_stats $time $idd $window_start] current
    set ripple [expr {$high - $low}]

    # refuse a final state that is not live
    if {$current < 0.5 * $idd_budget || $current > 2 * $idd_budget} {
        error [format "guard failed: IDD %.3f uA over the last %.0f us, outside %.2f to %.2f uA" \
            [expr {$current * 1e6}] [expr {$window * 1e6}] \
            [expr {0.5 * $idd_budget * 1e6}] [expr {2 * $idd_budget * 1e6}]]
    }
    if {$final < $vref_min || $final > $vref_max} {
        error [format "guard failed: final VREF %.4f V, outside %.2f to %.2f V" \
            $final $vref_min $vref_max]
    }
    if {$ripple > $flatness} {
        error [format "final VREF moves %.2f mV over the last %.0f us, more than %.1f mV" \
            [expr {$ripple * 1e3}] [expr {$window * 1e6}] [expr {$flatness * 1e3}]]
    }

    # find the last sample outside the band
    set upper [expr {$final * (1 + $band)}]
    set lower [expr {$final * (1 - $band)}]
    set last -1
    for {set index [expr {[llength $vref] - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $vref $index]
        if {$value > $upper || $value < $lower} {
            set last $index
            break
        }
    }

    # interpolate the crossing of the band edge
    if {$last < 0} {
        set settle [lindex $time 0]
        set side none
    } elseif {$last == [llength $vref] - 1} {
        error "VREF ends outside the band"
    } else {
        set t0 [lindex $time $last]
        set v0 [lindex $vref $last]
        set t1 [lindex $time [expr {$last + 1}]]
        set v1 [lindex $vref [expr {$last + 1}]]
        if {$v0 > $upper} {
            set edge $upper
            set side above
        } else {
            set edge $lower
            set side below
        }
        set settle [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    }

    # find the highest VREF, the overshoot a load sees at power-up
    set peak [lindex $vref 0]
    set peak_time [lindex $time 0]
    foreach t $time value $vref {
        if {$value > $peak} {
            set peak $value
            set peak_time $t
        }
    }

    return [dict create settle $settle final $final \
        idd $current ripple $ripple side $side peak $peak peak_time $peak_time]
}

proc settle::main {arguments} {
    if {[catch {run_input $arguments powerup.txt} path]} {
        puts stderr "settle failed: $path"
        return 1
    }

    puts "reading $path"
    if {[catch {measure [read_waveform $path]} result]} {
        puts stderr "settle failed: $result"
        return 1
    }

    puts [format "final VREF %.5f V, IDD %.3f uA, ripple %.3f mV" \
        [dict get $result final] [expr {[dict get $result idd] * 1e6}] \
        [expr {[dict get $result ripple] * 1e3}]]
    puts "last exit from the band: [dict get $result side]"
    puts [format "peak VREF %.4f V at %.2f us" [dict get $result peak] \
        [expr {[dict get $result peak_time] * 1e6}]]
    puts [format "settle_us = %.3f" [expr {[dict get $result settle] * 1e6}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [settle::main $::argv]
}
