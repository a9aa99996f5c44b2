# Alcren model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_search.tcl]
source [file join $root scripts fit.tcl]

namespace eval ::alcren::model {
    variable low -40
    variable high 125
    variable step 5
    variable middle 25
    variable codes {16 21}

    # MP3's drain is held at this VREF while MD and the mirror are simulated
    variable held_vref 1.0
    variable line_step 0.1

    # Unit counts of RS, the string's fixed part and the whole string, whose
    # five segments add 31
    variable rs_units 10
    variable fixed_units 30
    variable string_units [expr {$fixed_units + 31}]

    # Trim switch grid: source voltages and two gate levels below the supply
    variable switch_sources {0.45 0.6 0.75 0.9 1.05}
    variable switch_gate_drops {0.0 0.3}
    variable switch_probe 1e-3

    # Polynomial degree in temperature of each fitted quantity
    variable degrees {dvgs 3 vsgp 2 rs_unit 2 string_unit 2 lambda 1 vsg 3 slope 1 switch 2}
}

proc ::alcren::model::report {message} {
    puts stdout "model: $message"
    flush stdout
}

# Run one deck in ngspice batch mode in the run folder
proc ::alcren::model::run_deck {folder name lines} {
    set deck [file join $folder $name.spice]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    report "ngspice $deck"
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    ::alcren::trim::check_log $text
    return $text
}

# Deck head: models, extracted cells and options
proc ::alcren::model::deck_head {title header netlist} {
    ::alcren::trim::check_includes [list $header $netlist]
    return [list "* $title" ".include $header" ".include $netlist" ".option rshunt=1e12"]
}

# Deck control: one temperature sweep a table. With hinted nodes, each
# table starts from the end of a power-up transient at the middle
# temperature and sweeps out from there both ways, into PATH.cold and
# PATH.hot; a self-biased core started cold at -40 C fell back to a
# transient operating point.
proc ::alcren::model::deck_control {tables {hints {}}} {
    variable low
    variable high
    variable step
    variable middle
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option reltol=1e-4 gmin=1e-14"]
    foreach {setup path vectors} $tables {
        if {![llength $hints]} {
            lappend lines {*}$setup reset "dc temp $low $high $step" "wrdata $path $vectors"
            continue
        }

        # Power up from rest and hint the sweep's first point
        foreach node $hints {
            lappend lines "alterparam [hint_name $node]=0"
        }
        lappend lines {*}$setup reset "option temp=$middle" "save [join [lmap node $hints {string cat v( $node )}]]" \
            "tran 0.1u 100u 0 0.2u uic"
        foreach node $hints {
            lappend lines "let hint = v($node)\[length(v($node)) - 1\]" "alterparam [hint_name $node] = \$&hint"
        }
        lappend lines reset "save all" \
            "dc temp $middle $low -$step" "wrdata $path.cold $vectors" \
            "dc temp $middle $high $step" "wrdata $path.hot $vectors"
    }
    lappend lines .endc .end
    return $lines
}

# Parameter that hints a node
proc ::alcren::model::hint_name {node} {
    return hint_[string map {. _} $node]
}

# Hint parameters and node sets of a deck
proc ::alcren::model::hint_lines {hints} {
    set lines {}
    foreach node $hints {
        lappend lines ".param [hint_name $node]=0" ".nodeset v($node)={[hint_name $node]}"
    }
    return $lines
}

# Read the wrdata tables of one temperature sweep, in one file or in
# halves; returns rows of the wanted columns, temperature first, on the
# sweep's grid
proc ::alcren::model::read_table {paths columns} {
    variable low
    variable high
    variable step
    set points [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "no table $path"
        }
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
        if {[lindex $header 0] ne "temp-sweep"} {
            error "$path is not a temperature sweep: '[lindex $lines 0]'"
        }
        set positions {}
        foreach column [string tolower $columns] {
            set position [lsearch -exact $header $column]
            if {$position < 0} {
                error "$path has no column $column"
            }
            lappend positions $position
        }
        if {[llength $lines] < 2} {
            error "$path has no rows"
        }
        foreach line [lrange $lines 1 end] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $header]} {
                error "$path has a row of [llength $fields] fields: '$line'"
            }
            set temperature [::alcren::fit::number [lindex $fields 0] "temperature in $path"]
            set row {}
            foreach position $positions {
                lappend row [::alcren::fit::number [lindex $fields $position] "[lindex $header $position] in $path"]
            }

            # A point met twice, where two halves meet, must agree
            set key [expr {round($temperature * 1e6)}]
            if {[dict exists $points $key]} {
                foreach old [dict get $points $key] new $row {
                    if {abs($old - $new) > 1e-6 * max(abs($old), abs($new)) + 1e-12} {
                        error "$path gives $new where another half gave $old at $temperature C"
                    }
                }
                continue
            }
            dict set points $key $row
        }
    }

    # Rows on the expected temperature grid
    set count [expr {int(round(($high - $low) / double($step))) + 1}]
    if {[dict size $points] != $count} {
        error "[join $paths { and }] hold [dict size $points] temperatures instead of $count"
    }
    set rows {}
    foreach key [lsort -integer [dict keys $points]] {
        set temperature [expr {$key / 1e6}]
        set expected [expr {$low + [llength $rows] * $step}]
        if {abs($temperature - $expected) > 1e-6} {
            error "[join $paths { and }] hold $temperature C where $expected C was expected"
        }
        lappend rows [list $temperature {*}[dict get $points $key]]
    }
    return $rows
}

# Fit one column against temperature relative to 27 C
proc ::alcren::model::fit_column {name rows column {scale 1.0}} {
    variable degrees
    set points {}
    foreach row $rows {
        lappend points [list [expr {[lindex $row 0] - 27.0}] [expr {[lindex $row $column] * $scale}]]
    }
    lassign [::alcren::fit::polynomial $points [dict get $degrees $name]] coefficients residual
    report [format "%s fitted to %d points, largest residual %.3g" $name [llength $points] $residual]
    return [list $coefficients $residual]
}

# Polynomial as an ngspice expression of temper, in Horner's form
proc ::alcren::model::expression {coefficients} {
    set text [format "%.12g" [lindex $coefficients end]]
    foreach coefficient [lreverse [lrange $coefficients 0 end-1]] {
        set text [format "(%.12g+(temper-27)*%s)" $coefficient $text]
    }
    return "($text)"
}

# Core with its OTA and start-up: gate-source difference of the pair
proc ::alcren::model::core {folder header netlist vdd} {
    variable line_step
    set other [expr {$vdd + ($vdd + $line_step <= 3.6 ? $line_step : -$line_step)}]
    set hints {ng pg d2 xcore.sr xota.cs xota.xa xstartup.kg}
    set lines [deck_head "Alcren model: core, OTA and start-up" $header $netlist]
    lappend lines ".option method=gear" ".param supply=$vdd" {*}[hint_lines $hints] \
        "vdd VDD 0 {supply}" \
        "xstartup VDD 0 PG NG alcren_startup" \
        "xcore VDD 0 NG PG D2 alcren_core" \
        "xota VDD 0 PG D2 PG NG alcren_ota"
    set vectors "v(xcore.sr) v(pg) v(d2) i(vdd)"
    lappend lines {*}[deck_control [list \
        {} [file join $folder core.txt] $vectors \
        [list "alterparam supply=$other"] [file join $folder core_line.txt] $vectors] $hints]
    run_deck $folder core $lines

    set columns {v(xcore.sr) v(pg) v(d2) i(vdd)}
    set rows [read_table [halves [file join $folder core.txt]] $columns]
    set line_rows [read_table [halves [file join $folder core_line.txt]] $columns]
    foreach table [list $rows $line_rows] supply [list $vdd $other] {
        foreach row $table {
            check_core $row $supply
        }
    }

    # Relative change of the pair's difference with the supply
    set largest 0.0
    set sum 0.0
    foreach row $rows line_row $line_rows {
        set change [expr {([lindex $line_row 1] / [lindex $row 1] - 1.0) / ($other - $vdd)}]
        set sum [expr {$sum + $change}]
    }
    set line [expr {$sum / [llength $rows]}]

    set vsgp_rows {}
    foreach row $rows {
        lappend vsgp_rows [list [lindex $row 0] [expr {$vdd - [lindex $row 2]}]]
    }
    return [dict create rows $rows dvgs [fit_column dvgs $rows 1] vsgp [fit_column vsgp $vsgp_rows 1] line $line]
}

# Both halves of a hinted sweep
proc ::alcren::model::halves {path} {
    return [list $path.cold $path.hot]
}

# A live core: a pair difference of some tens of millivolts, the loop
# balanced and a supply current in the budget's range
proc ::alcren::model::check_core {row vdd} {
    lassign $row temperature dvgs pg d2 current
    set idd [expr {-$current}]
    if {$dvgs < 5e-3 || $dvgs > 0.3} {
        error [format "the core is not live at %g C and %g V: the pair differs by %.4g V" $temperature $vdd $dvgs]
    }
    if {abs($d2 - $pg) > 10e-3} {
        error [format "the core loop is not balanced at %g C and %g V: D2 %.4f V, PG %.4f V" $temperature $vdd $d2 $pg]
    }
    if {$idd < 1e-6 || $idd > 40e-6} {
        error [format "the core draws %.3g A at %g C and %g V" $idd $temperature $vdd]
    }
    return
}

# RS alone: MN2 held on and MP1 and MP2 off, with the pair's difference
# from the core fit on D2, so RS sees its own voltage
proc ::alcren::model::rs_unit {folder header netlist vdd dvgs} {
    set lines [deck_head "Alcren model: RS" $header $netlist]
    lappend lines "vdd VDD 0 $vdd" \
        "xcore VDD 0 VDD VDD D2 alcren_core" \
        "bdrain DRAIN 0 V = [expression $dvgs]" "vdrain DRAIN D2 0"
    lappend lines {*}[deck_control [list {} [file join $folder rs.txt] "v(xcore.sr) i(vdrain)"]]
    run_deck $folder rs $lines

    set rows [rs_rows [file join $folder rs.txt]]
    return [dict create rows $rows rs_unit [fit_column rs_unit $rows 1]]
}

# One RS unit a temperature from SR's voltage and the current into D2
proc ::alcren::model::rs_rows {path} {
    variable rs_units
    set rows {}
    foreach row [read_table $path {v(xcore.sr) i(vdrain)}] {
        lassign $row temperature voltage current
        if {$voltage <= 0 || $current <= 0} {
            error "RS carries no current at $temperature C: SR at $voltage V, D2 takes $current A"
        }
        lappend rows [list $temperature [expr {$voltage / $current / $rs_units}]]
    }
    return $rows
}

# String alone: one unit from the difference of two held voltages, which
# cancels the off MP3's leakage into the top
proc ::alcren::model::string_unit {folder header netlist vdd} {
    set lines [deck_head "Alcren model: string" $header $netlist]
    lappend lines "vdd VDD 0 $vdd" \
        "xhigh VDD 0 VDD HIGH BOTTOM1 H1 H2 H3 H4 H5 alcren_output" \
        "xlow VDD 0 VDD LOW BOTTOM2 L1 L2 L3 L4 L5 alcren_output" \
        "vhigh HIGH 0 1.0" "vlow LOW 0 0.85" "vbottom1 BOTTOM1 0 0.7" "vbottom2 BOTTOM2 0 0.7"
    lappend lines {*}[deck_control [list {} [file join $folder string.txt] "i(vhigh) i(vlow)"]]
    run_deck $folder string $lines

    set rows [string_rows [file join $folder string.txt]]
    return [dict create rows $rows string_unit [fit_column string_unit $rows 1]]
}

# One string unit a temperature from the two held tops' currents
proc ::alcren::model::string_rows {path} {
    variable string_units
    set rows {}
    foreach row [read_table $path {i(vhigh) i(vlow)}] {
        lassign $row temperature high low
        set difference [expr {$low - $high}]
        if {$difference <= 0} {
            error "the string draws no more current at 1.0 V than at 0.85 V at $temperature C"
        }
        lappend rows [list $temperature [expr {0.15 / $difference / $string_units}]]
    }
    return $rows
}

# MP3 against MP1: MP3's current at the held VREF over that at MP1's own
# drain voltage, with MP1's gate voltage from the core fit
proc ::alcren::model::mirror {folder header netlist vdd vsgp} {
    variable held_vref
    set gate [expression $vsgp]
    set lines [deck_head "Alcren model: output mirror" $header $netlist]
    lappend lines "vdd VDD 0 $vdd" \
        "bgate VDD PG V = $gate" \
        "xheld VDD 0 PG HELD BOTTOM1 H1 H2 H3 H4 H5 alcren_output" \
        "xmatched VDD 0 PG MATCHED BOTTOM2 M1 M2 M3 M4 M5 alcren_output" \
        "vheld HELD 0 $held_vref" "vbottom1 BOTTOM1 0 $held_vref" \
        "bmatched MATCHED_SOURCE 0 V = $vdd-$gate" "vmatched MATCHED MATCHED_SOURCE 0" \
        "bbottom2 BOTTOM2 0 V = $vdd-$gate"
    lappend lines {*}[deck_control [list {} [file join $folder mirror.txt] "i(vheld) i(vmatched)"]]
    run_deck $folder mirror $lines

    set rows {}
    foreach row [read_table [file join $folder mirror.txt] {i(vheld) i(vmatched)}] {
        lassign $row temperature held matched
        if {$held <= 0 || $matched <= 0} {
            error "MP3 gives no current at $temperature C"
        }
        set extra [expr {$vdd - $held_vref - [::alcren::fit::evaluate $vsgp [expr {$temperature - 27.0}]]}]
        lappend rows [list $temperature [expr {($held / $matched - 1.0) / $extra}]]
    }
    return [dict create rows $rows lambda [fit_column lambda $rows 1]]
}

# Nominal output current at the fit's supply and the held VREF
proc ::alcren::model::nominal_current {dvgs rs_unit lambda vsgp vdd} {
    variable rs_units
    variable held_vref
    return "([expression $dvgs]/($rs_units*[expression $rs_unit])*(1+[expression $lambda]*($vdd-$held_vref-[expression $vsgp])))"
}

# MD alone at the nominal current and 10% either side
proc ::alcren::model::diode {folder header netlist vdd current} {
    set lines [deck_head "Alcren model: MD" $header $netlist]
    lappend lines "vdd VDD 0 $vdd"
    set vectors {}
    foreach name {low middle high} scale {0.9 1.0 1.1} {
        lappend lines "x$name VDD 0 VDD TOP_$name S_$name ${name}1 ${name}2 ${name}3 ${name}4 ${name}5 alcren_output" \
            "b$name 0 S_$name I = $scale*$current"
        lappend vectors v(s_$name)
    }
    lappend lines {*}[deck_control [list {} [file join $folder diode.txt] $vectors]]
    run_deck $folder diode $lines

    set rows [read_table [file join $folder diode.txt] $vectors]
    set slope_rows {}
    foreach row $rows {
        lassign $row temperature low middle high
        if {!($low < $middle && $middle < $high)} {
            error "MD's voltage does not rise with its current at $temperature C"
        }
        lappend slope_rows [list $temperature [expr {($high - $low) / log(1.1 / 0.9)}]]
    }
    return [dict create rows $rows vsg [fit_column vsg $rows 2] slope [fit_column slope $slope_rows 1]]
}

# Trim switches: conductance of each on switch against its gate and
# source voltages, all five pooled
proc ::alcren::model::switches {folder header netlist vdd} {
    variable switch_sources
    variable switch_gate_drops
    variable switch_probe
    variable degrees
    set lines [deck_head "Alcren model: trim switches" $header $netlist]
    set cases {}
    set vectors {}
    set index 0
    foreach drop $switch_gate_drops {
        set gate [expr {$vdd - $drop}]
        lappend lines "vgate$index GATE$index 0 $gate"
        foreach source $switch_sources {
            for {set bit 0} {$bit < 5} {incr bit} {
                set name "s${index}_[llength $cases]"
                set pins {}
                for {set trim 0} {$trim < 5} {incr trim} {
                    lappend pins [expr {$trim == $bit ? "GATE$index" : 0}]
                }
                for {set tap 0} {$tap <= 5} {incr tap} {
                    lappend pins [expr {$tap <= $bit ? "LOW_$name" : "HIGH_$name"}]
                }
                lappend lines "x$name 0 [join $pins { }] alcren_trim" \
                    "vlow_$name LOW_$name 0 $source" \
                    "vhigh_$name HIGH_$name 0 [expr {$source + $switch_probe}]"
                lappend cases [list $gate $source]
                lappend vectors i(vhigh_$name)
            }
        }
        incr index
    }
    lappend lines {*}[deck_control [list {} [file join $folder switches.txt] $vectors]]
    run_deck $folder switches $lines

    # Fit g = GA(t) + GB(t) * gate + GC(t) * source in one least-squares
    set degree [dict get $degrees switch]
    set samples {}
    set rows [read_table [file join $folder switches.txt] $vectors]
    foreach row $rows {
        set t [expr {[lindex $row 0] - 27.0}]
        foreach case $cases current [lrange $row 1 end] {
            lassign $case gate source
            set conductance [expr {-$current / $switch_probe}]
            if {$conductance <= 0} {
                error "a switch conducts no current at [lindex $row 0] C, gate $gate V, source $source V"
            }
            set sample {}
            foreach factor [list 1.0 $gate $source] {
                for {set power 0} {$power <= $degree} {incr power} {
                    lappend sample [expr {$factor * $t ** $power}]
                }
            }
            lappend sample $conductance
            lappend samples $sample
        }
    }
    lassign [::alcren::fit::least_squares $samples] coefficients residual
    set size [expr {$degree + 1}]
    set result [dict create \
        ga [lrange $coefficients 0 [expr {$size - 1}]] \
        gb [lrange $coefficients $size [expr {2 * $size - 1}]] \
        gc [lrange $coefficients [expr {2 * $size}] end]]

    # Largest relative error of the fitted on-resistance
    set largest 0.0
    foreach sample $samples {
        set estimate 0.0
        foreach basis [lrange $sample 0 end-1] coefficient $coefficients {
            set estimate [expr {$estimate + $basis * $coefficient}]
        }
        set largest [expr {max($largest, abs($estimate / [lindex $sample end] - 1.0))}]
    }
    report [format "switch conductance fitted to %d points, largest error %.2f%%" [llength $samples] [expr {100 * $largest}]]
    dict set result error $largest
    return $result
}

# Model parameters in the Verilog module's names
proc ::alcren::model::parameters {vdd core rs string mirror diode switches} {
    variable held_vref
    set values [list VDD_FIT $vdd VREF_HELD $held_vref LINE [dict get $core line]]
    foreach {prefix source key count} [list \
            DVGS $core dvgs 4 VSGP $core vsgp 3 RS_UNIT $rs rs_unit 3 STRING_UNIT $string string_unit 3 \
            LAMBDA $mirror lambda 2 \
            VSG $diode vsg 4 SLOPE $diode slope 2] {
        set coefficients [lindex [dict get $source $key] 0]
        if {[llength $coefficients] != $count} {
            error "the fit of $key has [llength $coefficients] coefficients, the model takes $count"
        }
        set index 0
        foreach coefficient $coefficients {
            lappend values $prefix$index $coefficient
            incr index
        }
    }
    foreach prefix {GA GB GC} key {ga gb gc} {
        set index 0
        foreach coefficient [dict get $switches $key] {
            lappend values $prefix$index $coefficient
            incr index
        }
        if {$index != 3} {
            error "the switch fit has $index coefficients of $key, the model takes 3"
        }
    }
    return $values
}

# Run the model in Icarus over the temperatures of the comparison
proc ::alcren::model::run_model {folder root values vdd codes temperatures} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed (Debian package iverilog)"
        }
    }
    set overrides {}
    foreach {name value} $values {
        lappend overrides [format ".%s(%.12g)" $name $value]
    }
    set lines [list "// Alcren model sweep, written by scripts/model.tcl" "module alcren_sweep;" \
        "    real vdd, temperature, vref;" "    logic \[4:0\] trim;" \
        "    alcren #([join $overrides {, }]) model (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(vref));" \
        "    initial begin" "        vdd = $vdd;"]
    foreach code $codes {
        lappend lines "        trim = $code;"
        foreach temperature $temperatures {
            lappend lines "        temperature = $temperature;" "        #1 \$display(\"point %0d %0g %.9f\", trim, temperature, vref);"
        }
    }
    lappend lines "    end" "endmodule"
    set source [file join $folder sweep.sv]
    set channel [open $source w]
    puts $channel [join $lines \n]
    close $channel

    set binary [file join $folder sweep.vvp]
    report "iverilog $source"
    exec iverilog -g2012 -o $binary [file join $root model alcren.sv] $source 2>@1
    set text [exec vvp -n $binary 2>@1]
    set channel [open [file join $folder sweep.log] w]
    puts $channel $text
    close $channel
    return [read_model $text $codes $temperatures]
}

# Read the sweep's points; every one must be there, once and a number
proc ::alcren::model::read_model {text codes temperatures} {
    set points [dict create]
    foreach line [split $text \n] {
        if {![regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> code temperature vref]} {
            continue
        }
        if {![string is integer -strict $code] || ![string is double -strict $temperature]} {
            error "unreadable model line: '$line'"
        }
        if {[string is double -strict $vref] && $vref == $vref && abs($vref) < 1e30} {
            set key [list $code [expr {double($temperature)}]]
            if {[dict exists $points $key]} {
                error "the model gave code $code at $temperature C twice"
            }
            dict set points $key [expr {double($vref)}]
        } else {
            error "the model gave no valid VREF at code $code and $temperature C: '$vref'"
        }
    }
    foreach code $codes {
        foreach temperature $temperatures {
            if {![dict exists $points [list $code [expr {double($temperature)}]]]} {
                error "the model gave no VREF at code $code and $temperature C"
            }
        }
    }
    return $points
}

# Largest difference between the model and the top; returns it with its
# code and temperature
proc ::alcren::model::compare {model top} {
    set worst {}
    dict for {key vref} $top {
        if {![dict exists $model $key]} {
            error "the model has no point at code [lindex $key 0] and [lindex $key 1] C"
        }
        set difference [expr {[dict get $model $key] - $vref}]
        if {$worst eq {} || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference {*}$key]
        }
    }
    if {$worst eq {}} {
        error "no points to compare"
    }
    return $worst
}

# Extracted top's temperature sweeps at the compared codes, out from 27 C
proc ::alcren::model::top_sweeps {vdd codes session} {
    variable low
    variable high
    set points [dict create]
    foreach code $codes {
        set down [::alcren::trim::temperature_sweep $session $code $vdd 27 $low -1]
        set up [::alcren::trim::temperature_sweep $session $code $vdd 27 $high 1]
        foreach row [concat $down [lrange $up 1 end]] {
            dict set points [list $code [expr {double([lindex $row 0])}]] [lindex $row 1]
        }
    }
    return $points
}

proc ::alcren::model::main {root} {
    variable codes
    variable low
    variable high
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![::alcren::trim::is_number $vdd]} {
        error "SIGNOFF_VDD is not a number: '$vdd'"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    file mkdir $folder

    # Block simulations and their fits
    set core [core $folder $header $netlist $vdd]
    set dvgs [lindex [dict get $core dvgs] 0]
    set rs [rs_unit $folder $header $netlist $vdd $dvgs]
    set string [string_unit $folder $header $netlist $vdd]
    set vsgp [lindex [dict get $core vsgp] 0]
    set mirror [mirror $folder $header $netlist $vdd $vsgp]
    set current [nominal_current $dvgs [lindex [dict get $rs rs_unit] 0] \
        [lindex [dict get $mirror lambda] 0] $vsgp $vdd]
    set diode [diode $folder $header $netlist $vdd $current]
    set switches [switches $folder $header $netlist $vdd]
    set values [parameters $vdd $core $rs $string $mirror $diode $switches]
    set channel [open [file join $folder parameters.txt] w]
    foreach {name value} $values {
        puts $channel [format "%-13s %.12g" $name $value]
    }
    close $channel
    report "parameters in [file join $folder parameters.txt]"

    # Model and top over the same temperatures
    set temperatures {}
    for {set temperature $low} {$temperature <= $high} {incr temperature} {
        lappend temperatures $temperature
    }
    set model [run_model $folder $root $values $vdd $codes $temperatures]
    set top [::alcren::trim::run_bench $root [list ::alcren::model::top_sweeps $vdd $codes]]
    if {[dict size $top] != [llength $codes] * [llength $temperatures]} {
        error "the top's sweeps hold [dict size $top] points instead of [expr {[llength $codes] * [llength $temperatures]}]"
    }
    lassign [compare $model $top] difference code temperature
    report [format "largest difference %.3f mV (model minus top) at code %d and %g C" \
        [expr {$difference * 1e3}] $code $temperature]
    foreach code $codes {
        set key [list $code 27.0]
        report [format "code %d at 27 C: model %.6f V, top %.6f V" $code \
            [dict get $model $key] [dict get $top $key]]
    }
    return [expr {abs($difference) * 1e3}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {::alcren::model::main $root} result]} {
        puts stderr "model failed: $result"
        exit 1
    }
    puts [format "error_mv = %.4f" $result]
}
