# Alcren plots
#
# Generates the PNGs in doc/plots/ except layout_top.png. Runs the benches
# through `signoff sim` on the extracted top, keeps each run's data in
# build/plots/, and draws them with gnuplot. The PNGs are committed; this
# script is their generator, and each plot's title names the runs that
# made it. The codes bench is a plot-only bench of tables/alcren_plots.toml.
#
# usage: tclsh scripts/plots.tcl ?CONFIG? ?PLOT_CONFIG?

package require Tcl 8.6

namespace eval plots {
    variable corners {tt ss_cold ff_hot ss_hot_bcs}
    variable samples 30
    variable cores 2
    variable data_dir build/plots
    variable plot_dir doc/plots
}

# Run one bench at some corners and copy its data files out of the run
# folders. Each run has its own folder, build/signoff/plots.RUN, so that no
# other run of the bench empties it. A bench that sweeps temperature and
# supply inside the corner leaves one folder a point, and mismatch samples
# one a sample, each named after the corner. The dict returned maps each
# folder's name to the copies of its files, in order.
proc plots::run_bench {run config bench corners files {options {}}} {
    variable cores
    variable data_dir
    set out build/signoff/plots.$run
    set command [list signoff sim $config $bench --corner [join $corners ,] {*}$options -j $cores --out $out]
    puts "plots: $command"
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "signoff sim of the $bench bench failed: $message"
    }

    set folder [file join $out spec $bench]
    set copies [dict create]
    foreach corner $corners {
        set runs [lsort -dictionary [glob -nocomplain -type d -directory $folder $corner $corner\_*]]
        if {![llength $runs]} {
            error "the $bench bench at $corner left no run folder in $folder"
        }
        foreach path $runs {
            set point [file tail $path]
            foreach file $files {
                set source [file join $path $file]
                if {![file isfile $source] || [file size $source] == 0} {
                    error "the $bench bench left no $file in $path"
                }
                set target [file join $data_dir $run [file rootname $file]_$point.txt]
                file mkdir [file dirname $target]
                file copy -force $source $target
                dict lappend copies $point $target
            }
        }
    }
    return $copies
}

# Count the numeric rows of a data file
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

# Fail on a curve that is short or cut off
proc plots::expect_rows {path count} {
    set found [rows $path]
    if {$found != $count} {
        error "$path holds $found points, not the $count of its sweep"
    }
}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    exec gnuplot << $script >@ stdout 2>@ stderr
}

# Start a 640 by 400 PNG with a two-line title
proc plots::header {name title runs} {
    variable plot_dir
    return [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '[file join $plot_dir $name]'" \
        "set termoption noenhanced" \
        "set title \"$title\\n($runs)\" font 'sans,9'" \
        "set grid"]
}

# Return the copy of each corner's one folder, in the order of the corners
proc plots::per_corner {bench copies corners} {
    set paths {}
    foreach corner $corners {
        set points [lsearch -all -inline -regexp [dict keys $copies] "^$corner\(_|\$)"]
        if {[llength $points] != 1} {
            error "the $bench bench left [llength $points] folders at $corner, not one"
        }
        lappend paths [lindex [dict get $copies [lindex $points 0]] 0]
    }
    return $paths
}

# VREF against temperature at each corner's trimmed code (the last code at
# or above 1.000 V at 27 C and 3.3 V), with the tt mismatch samples behind
proc plots::temperature {config} {
    variable corners
    variable samples

    # run the four corners, then the samples at tt
    set series {}
    set copies [run_bench curves $config curves $corners curves.txt]
    set color 0
    foreach corner $corners path [per_corner curves $copies $corners] {
        expect_rows $path 167
        lappend series "'$path' using 1:(\$2*1000) smooth unique with lines lw 2 lt [incr color] title '$corner'"
    }
    set copies [run_bench curves_samples $config curves tt curves.txt [list --samples $samples]]
    set copies [dict filter $copies key tt_sample_*]
    if {[dict size $copies] != $samples} {
        error "the curves bench left [dict size $copies] sample folders at tt, not $samples"
    }

    # draw the samples first, so that the corners lie on top
    set spread {}
    set title "title 'tt, $samples samples'"
    dict for {point paths} $copies {
        set path [lindex $paths 0]
        expect_rows $path 167
        lappend spread "'$path' using 1:(\$2*1000) smooth unique with lines lw 1 lc rgb '#b8b8b8' $title"
        set title notitle
    }
    gnuplot [join [concat [header vref_temperature.png \
            "VREF against temperature at each corner's supply, trimmed at 27 C and 3.3 V" \
            "extracted top; signoff sim curves at the four corners and at tt with --samples $samples"] [list \
        "set xlabel 'Temperature (C)'" \
        "set ylabel 'VREF (mV)'" \
        "set xrange \[-40:125\]" \
        "set offsets 0, 0, 0, 8" \
        "set key bottom center horizontal" \
        "plot [join [concat $spread $series] {, }]"]] \n]
}

# VREF against supply at codes 0, 16 and 31, tt
proc plots::supply {config} {
    set codes {0 16 31}
    set copies [run_bench line $config line tt [lmap code $codes {string cat line_code $code}]]
    if {[dict keys $copies] ne {tt}} {
        error "the line bench left the folders [dict keys $copies], not one at tt"
    }
    set script [header vref_supply.png \
        "VREF against supply at codes 0, 16 and 31, tt, 27 C" \
        "extracted top; signoff sim line at tt"]
    set series {}
    foreach code $codes path [dict get $copies tt] {
        expect_rows $path 61

        # shift each code by its VREF at 2.4 V, so that the three share a scale
        lappend script \
            "stats '$path' every ::0::0 using (\$2*1000) nooutput" \
            "start$code = STATS_min"
        lappend series "'$path' using 1:(\$2*1000 - start$code) with lines lw 2 title sprintf('code $code, %.1f mV at 2.4 V', start$code)"
    }
    gnuplot [join [concat $script [list \
        "set xlabel 'VDD (V)'" \
        "set ylabel 'VREF less VREF at 2.4 V (mV)'" \
        "set xrange \[2.4:3.6\]" \
        "set key bottom left" \
        "plot [join $series {, }]"]] \n]
}

# Supply rejection against frequency, four corners at code 16
proc plots::rejection {config} {
    variable corners
    set copies [run_bench psrr $config psrr $corners psrr.txt]
    set series {}
    foreach corner $corners path [per_corner psrr $copies $corners] {
        # 10 points a decade from 1 Hz to 10 MHz
        expect_rows $path 71
        lappend series "'$path' using 1:2 with lines lw 2 title '$corner'"
    }
    gnuplot [join [concat [header psrr.png \
            "PSRR against frequency, code 16, each corner at its supply and temperature" \
            "extracted top; signoff sim psrr at tt, ss_cold, ff_hot and ss_hot_bcs"] [list \
        "set xlabel 'Frequency (Hz)'" \
        "set ylabel 'PSRR (dB)'" \
        "set logscale x" \
        "set xtics ('1' 1, '10' 10, '100' 100, '1k' 1e3, '10k' 1e4, '100k' 1e5, '1M' 1e6, '10M' 1e7)" \
        "set xrange \[1:1e7\]" \
        "set key top right" \
        "plot [join $series {, }]"]] \n]
}

# Power-up from VDD = 0 at tt, at each temperature and supply of the bench
proc plots::powerup {config} {
    set series {}
    dict for {point paths} [run_bench powerup $config powerup tt powerup.txt] {
        set path [lindex $paths 0]
        if {[rows $path] < 100} {
            error "$path holds too few points for a power-up waveform"
        }
        set label [string map {tt_temp_ {} _vdd_ { C, }} $point]
        lappend series "'$path' using (\$1*1e6):2 with lines lw 2 title '$label V'"
    }
    gnuplot [join [concat [header powerup_tt.png \
            "VREF at power-up, VDD ramped from 0 in 10 us, code 16, tt" \
            "extracted top; signoff sim powerup at tt"] [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'VREF (V)'" \
        "set xrange \[0:60\]" \
        "set key right bottom" \
        "plot [join $series {, }]"]] \n]
}

# VREF against trim code at 27 C and 3.3 V, four corners
proc plots::codes {config} {
    variable corners
    set copies [run_bench codes $config codes $corners codes.txt {--at temp=27 --at vdd=3.3}]
    set series {}
    foreach corner $corners path [per_corner codes $copies $corners] {
        expect_rows $path 32
        lappend series "'$path' using 2:(\$3*1000) with linespoints lw 2 pt 7 ps 0.5 title '$corner'"
    }
    gnuplot [join [concat [header vref_codes.png \
            "VREF against trim code, each corner's process at 27 C and 3.3 V" \
            "extracted top; signoff sim codes at the four corners with --at temp=27 --at vdd=3.3"] [list \
        "set xlabel 'Trim code'" \
        "set ylabel 'VREF (mV)'" \
        "set xrange \[0:31\]" \
        "set xtics 4" \
        "set key top right" \
        "plot [join $series {, }], 1000 with lines dt 2 lc rgb 'black' title '1.000 V'"]] \n]
}

proc plots::main {arguments} {
    variable plot_dir
    if {[llength $arguments] > 2} {
        error "usage: tclsh scripts/plots.tcl ?CONFIG? ?PLOT_CONFIG?"
    }
    lassign [concat $arguments [lrange {signoff/alcren.toml tables/alcren_plots.toml} [llength $arguments] end]] \
        config plot_config
    file mkdir $plot_dir
    puts "plots: started at [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"

    # draw each plot from its runs
    supply $config
    rejection $config
    codes $plot_config
    powerup $config
    temperature $config
    puts "plots: wrote vref_supply.png, psrr.png, vref_codes.png, powerup_tt.png and vref_temperature.png in $plot_dir"
    puts "plots: finished at [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
