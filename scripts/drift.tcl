# Alcren drift bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_search.tcl]

set low -40
set high 125
set reference_temperature 27

proc drift {vdd session} {
    global low high reference_temperature

    # Trim at 27 C and 3.3 V
    set code [dict get [::alcren::trim::trim $session] code]

    # Sweep outwards from 27 C in 1 C steps
    set down [::alcren::trim::temperature_sweep $session $code $vdd $reference_temperature $low -1]
    set up [::alcren::trim::temperature_sweep $session $code $vdd $reference_temperature $high 1]
    set outward [concat [lreverse $down] [lrange $up 1 end]]

    # Sweep upwards from the cold end as a second path
    set rising [::alcren::trim::temperature_sweep $session $code $vdd $low $high 1]

    # Check that both paths land on the same DC solution. The bound allows
    # for a sweep that needed the default options, and a point on another
    # solution misses it by far more.
    set difference [::alcren::trim::check_agreement $rising $outward 2e-4]
    ::alcren::trim::report [format "the two sweep paths agree within %.1f uV at %d temperatures" \
        [expr {$difference * 1e6}] [llength $rising]]

    # Check the rising sweep against an operating point at 27 C
    set point [::alcren::trim::code_point $session $code $vdd $reference_temperature]
    ::alcren::trim::guard [dict get $point idd] [dict get $point vref] $code
    set reference [dict get $point vref]
    set index [expr {$reference_temperature - $low}]
    ::alcren::trim::check_agreement [list [list $reference_temperature $reference]] \
        [lrange $rising $index $index] 2e-4

    set values {}
    foreach row $outward {
        lappend values [lindex $row 1]
    }
    set tc [::alcren::trim::box_ppm $values $reference [expr {$high - $low}]]
    return [dict create code $code tc $tc]
}

if {[catch {
    if {![info exists env(SIGNOFF_VDD)] || ![::alcren::trim::is_number $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not a number"
    }
    ::alcren::trim::run_bench $root [list drift $env(SIGNOFF_VDD)]
} result]} {
    puts stderr "drift failed: $result"
    exit 1
}

puts [format "tc_ppm = %.3f" [dict get $result tc]]
puts "code = [dict get $result code]"
