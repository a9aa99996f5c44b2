# Alcren plots
#
# Generates doc/plots/vref_temperature.png and doc/plots/powerup_tt.png.
# Runs the curves bench at the four corners and the powerup bench at
# tt through `signoff sim`, keeps each run's data in build/plots/, and
# draws them with gnuplot. The PNGs are committed; this script is their
# generator, and each plot's title names the runs that made it.
#
# usage: tclsh scripts/plots.tcl ?CONFIG?

package require Tcl 8.6

namespace eval plots {
    variable corners {tt ss_cold ff_hot ss_hot_bcs}
    variable data_dir build/plots
    variable plot_dir doc/plots
}

# Run one bench at one corner and copy its data files out of the run
# folders, which the next run empties. A bench that sweeps temperature and
# supply inside the corner leaves one folder a point, named after the
# corner; the list returned pairs each folder's name with its copy.
proc plots::run_bench {config bench corner file} {
    variable data_dir
    set name [file rootname [file tail $config]]
    puts "plots: signoff sim $config $bench --corner $corner"
    exec signoff sim $config $bench --corner $corner >@ stdout 2>@ stderr
    set folder [file join build signoff $name.sim.$bench spec $bench]
    set copies {}
    foreach run [lsort [glob -nocomplain -type d -directory $folder $corner $corner\_*]] {
        set source [file join $run $file]
        if {![file isfile $source] || [file size $source] == 0} {
            error "the $bench bench left no $file in $run"
        }
        file mkdir $data_dir
        set point [file tail $run]
        set target [file join $data_dir ${bench}_$point.txt]
        file copy -force $source $target
        lappend copies $point $target
    }
    if {![llength $copies]} {
        error "the $bench bench at $corner left no run folder in $folder"
    }
    return $copies
}

# Count the numeric rows of a data file, so an empty curve fails here
proc plots::rows {path} {
    set channel [open $path r]
    set count 0
    foreach line [split [read $channel] \n] {
        set first [lindex $line 0]
        if {[string is double -strict $first]} {
            incr count
        }
    }
    close $channel
    return $count
}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    exec gnuplot << $script >@ stdout 2>@ stderr
}

proc plots::main {arguments} {
    variable corners
    variable plot_dir
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/plots.tcl ?CONFIG?"
    }
    set config [expr {[llength $arguments] ? [lindex $arguments 0] : "signoff/alcren.toml"}]
    file mkdir $plot_dir

    # VREF against temperature at the code nearest 1.000 V, four corners
    set series {}
    foreach corner $corners {
        set copies [run_bench $config curves $corner curves.txt]
        if {[llength $copies] != 2} {
            error "the curves bench at $corner left [expr {[llength $copies] / 2}] run folders, not one"
        }
        set path [lindex $copies 1]
        if {[rows $path] < 100} {
            error "$path holds [rows $path] points, fewer than the 166 of a sweep"
        }
        lappend series "'$path' using 1:(\$2*1000) smooth unique with lines lw 2 title '$corner'"
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '$plot_dir/vref_temperature.png'" \
        "set termoption noenhanced" \
        "set title \"VREF against temperature, code nearest 1.000 V at 27 C and 3.3 V\\n(extracted top; signoff sim curves at tt, ss_cold, ff_hot and ss_hot_bcs, each at its corner's supply)\"" \
        "set xlabel 'Temperature (C)'" \
        "set ylabel 'VREF (mV)'" \
        "set xrange \[-40:125\]" \
        "set grid" \
        "set key bottom center horizontal" \
        "plot [join $series {, }]"] \n]

    # Power-up from VDD = 0 at tt, at each temperature and supply of the bench
    set series {}
    foreach {point path} [run_bench $config powerup tt powerup.txt] {
        if {[rows $path] < 100} {
            error "$path holds too few points for a power-up waveform"
        }
        set label [string map {tt_temp_ {} _vdd_ { C, }} $point]
        lappend series "'$path' using (\$1*1e6):2 with lines lw 2 title '$label V'"
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '$plot_dir/powerup_tt.png'" \
        "set termoption noenhanced" \
        "set title \"VREF at power-up, VDD ramped from 0 in 10 us, code 16, tt\\n(extracted top; signoff sim powerup at tt)\"" \
        "set xlabel 'Time (us)'" \
        "set ylabel 'VREF (V)'" \
        "set xrange \[0:60\]" \
        "set grid" \
        "set key right center" \
        "plot [join $series {, }]"] \n]
    puts "plots: wrote $plot_dir/vref_temperature.png and $plot_dir/powerup_tt.png"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
