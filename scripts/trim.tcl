# Alcren trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_search.tcl]

if {[catch {::alcren::trim::run_bench $root ::alcren::trim::trim} result]} {
    puts stderr "trim failed: $result"
    exit 1
}

puts [format "vref_v = %.6f" [dict get $result vref]]
puts [format "untrimmed_v = %.6f" [dict get $result untrimmed]]
puts "code = [dict get $result code]"
puts "code_margin = [::alcren::trim::code_margin [dict get $result code]]"
