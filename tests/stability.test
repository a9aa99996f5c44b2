# Stability command tests: the run deck written from the bench deck

package require tcltest 2
namespace import -force ::tcltest::*
configure -verbose {pass error}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alcren_stability_[pid]]
file mkdir $scratch

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts stability.tcl]
set cases [file join $here cases stability]
source $script

proc write_case {name} {
    global cases scratch
    set path [file join $scratch decks $name.sp]
    file mkdir [file dirname $path]
    stability::write_deck [file join $cases $name.sp] /run/header.spice /run/alcren_probed.spice \
        /project/benches/vref_load.spice $path
    return [probe_top::read_file $path]
}

# Known answer: the header and the probed top replace the probed include,
# and a flat top's inner nets become INSTANCE_NET
test stability-1.1 {known bench gives the known run deck} -body {
    string equal [write_case bench] [probe_top::read_file [file join $cases bench_expected.sp]]
} -result 1

test stability-1.2 {every inner net of a leaf is renamed, and only those} -body {
    set text [write_case bench]
    list [regexp -all {xdut\.x[a-z]+_[a-z]+} $text] [regexp {xdut\.x[a-z]+\.} $text] \
        [regexp -all {xload\.tail} $text]
} -result {3 0 1}

test stability-1.3 {top-level nets of the probed top are not renamed} -body {
    set text [write_case bench]
    list [regexp {v\(xdut\.pg\)=2\.2} $text] [regexp {v\(xload\.tail\)} $text]
} -result {1 1}

# Missing or garbled input fails
test stability-2.1 {a bench with no probed top fails} -body {
    write_case bench_no_probe
} -returnCodes error -match glob -result {*includes the probed top 0 times, expected once}

test stability-2.2 {a bench with the probed top twice fails} -body {
    write_case bench_two_probes
} -returnCodes error -match glob -result {*includes the probed top 2 times, expected once}

test stability-2.3 {a missing bench fails} -body {
    write_case no_such_bench
} -returnCodes error -match glob -result {no such file: *no_such_bench.sp}

test stability-2.4 {the command fails with no corner's environment} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set status [catch {exec tclsh $script 2>@1} output]
    array set env $saved
    list $status [string match {*SIGNOFF_HEADER is not set*} $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
