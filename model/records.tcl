# kohstep model records

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require kohmeas
source [file join $root model fitlib.tcl]

proc progress {message} {
    puts "records: $message"
    flush stdout
}

# Run one record, keeping its failure
set failures {}
proc attempt {what body} {
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} message]} {
        lappend ::failures [list $what [lindex [split [string trim $message] \n] 0]]
        progress "FAILED $what: $message"
        return 0
    }
    progress [format "%s done in %.0f s" $what [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 1
}

# Sweep plan
set fmin 170e6
set fmax 850e6
set f0 500e6
set noise_sweep "lin 18 170e6 850e6"
set tone_f1 {170e6 250e6 340e6 420e6 500e6 590e6 670e6 760e6 840e6}
set tone_spacing 10e6
set tone_levels {0 {-35 -30} 1 {-27 -22} 2 {-20 -15}}
set tone_step 20p
set tone_stop 300e-9
set tone_start 200e-9
set step_names {0 "High gain" 1 "9 dB step" 2 "18 dB step" 3 "Bypass"}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "records: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build model kohstep_lna.osdi]
set card [file join $folder kohstep_lna.mod]
set header [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT_CELLS@ $kit_cells @ROOT@ $root]
set model_map [list @ROOT@ $root @CARD@ $card @TEMP@ $env(SIGNOFF_TEMP) @OSDI@ $osdi]
set started [clock seconds]

proc deck {name substitutions} {
    global root folder
    kohfit::run_deck [file join $root model decks $name.sp] $folder $substitutions
}

proc gain_table {name} {
    global folder
    set table [kohfit::read_complex [file join $folder $name] 2]
    lassign [dict get $table vectors] load p1
    return [dict create freq [dict get $table freq] gain [kohfit::gains_db $load] \
        s11 [lmap value $p1 {kohfit::db [kohfit::csub $value {1.0 0.0}]}]]
}

proc noise_table {name} {
    global folder
    set table [kohfit::read_real [file join $folder $name]]
    return [dict create freq [dict get $table scale] \
        nf [lmap value [dict get $table values] {kohfit::noise_figure_db $value}]]
}

# Take the parameters at this corner
set fit_figures {}
set fitted [attempt "model fit (model/fit.tcl)" {
    set output [exec [info nameofexecutable] [file join $root model fit.tcl] 2>@1]
    foreach line [split $output \n] {
        puts "  $line"
        if {[regexp {^(\w+) = (\S+)$} $line - key value]} {
            dict set fit_figures $key $value
        }
    }
    if {![file exists $card]} {
        error "the fit wrote no model card"
    }
}]

if {$fitted} {
    # Transistors: gain and S11 of every step, NF in high gain
    attempt "transistor gain and S11 of every step" {
        deck macro_ac [concat $header [list @STEPS@ {0 1 2 3}]]
        foreach st {0 1 2 3} {
            set transistor_ac($st) [gain_table macro_ac_$st.txt]
        }
    }
    attempt "transistor NF in high gain over the band" {
        deck macro_noise [concat $header [list @NOISE_SWEEP@ $noise_sweep]]
        set transistor_nf [noise_table macro_noise.txt]
    }

    # Model: gain and S11 of every step
    attempt "model gain and S11 of every step" {
        set writes [join [lmap st {0 1 2 3} {format "wrdata model_ac_%s.txt v(load_%s) v(p1_%s)" $st $st $st}] \n]
        deck model_ac [concat $model_map [list @CIRCUITS@ [kohfit::model_circuits kohstep_fit {0 1 2 3}] \
            @WRITES@ $writes]]
        foreach st {0 1 2 3} {
            set model_ac($st) [gain_table model_ac_$st.txt]
        }
    }

    # Model: NF of every step over the band
    foreach st {0 1 2 3} {
        attempt "model NF, step $st" {
            deck model_noise [concat $model_map [list @CIRCUITS@ [kohfit::model_circuits kohstep_fit $st] \
                @STEP@ $st @NOISE_SWEEP@ $noise_sweep]]
            set model_nf($st) [noise_table model_noise_$st.txt]
        }
    }

    # Model: IIP3 of the amplifying steps over the band
    attempt "model IIP3 over the band" {
        foreach tag {lo hi} index {0 1} {
            set circuits {}
            set vectors {}
            foreach st {0 1 2} {
                set level [lindex [dict get $tone_levels $st] $index]
                set i 0
                foreach f1 $tone_f1 {
                    lappend circuits [kohfit::model_circuits kohstep_fit $st \
                        [list $f1 [expr {$f1 + $tone_spacing}] $level] _$i]
                    lappend vectors v(load_${st}_$i)
                    incr i
                }
            }
            deck model_iip3 [concat $model_map [list @CIRCUITS@ [join $circuits \n] @TSTEP@ $tone_step \
                @TSTOP@ $tone_stop @RAW@ model_iip3_$tag.raw @VECTORS@ [join $vectors]]]
            set plots($tag) [kohmeas::plot [kohmeas::read_raw [file join $folder model_iip3_$tag.raw]] Transient*]
        }
        foreach st {0 1 2} {
            set i 0
            foreach f1 $tone_f1 {
                foreach tag {lo hi} index {0 1} {
                    set time [kohmeas::vector $plots($tag) time]
                    set tones($tag) [kohmeas::two_tone $time [kohmeas::vector $plots($tag) v(load_${st}_$i)] \
                        $tone_start $tone_stop $f1 [expr {$f1 + $tone_spacing}] \
                        [lindex [dict get $tone_levels $st] $index]]
                }
                set model_iip3($st,$f1) [kohmeas::iip3 $tones(lo) $tones(hi)]
                incr i
            }
        }
    }
}

# Transistors: the iip3 bench's own deck and post script at 500 MHz
attempt "transistor IIP3 at 500 MHz (benches/iip3.sp)" {
    set bench [file join $folder iip3]
    file mkdir $bench
    file copy -force [file join $folder .spiceinit] $bench
    set channel [open [file join $root benches iip3.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [concat [lrange $lines 0 0] \
        [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $kit_cells"] \
        [lrange $lines 1 end]] \n]
    set text [string map [list ".include spice/" ".include $root/spice/" ".include benches/" ".include $root/benches/"] $text]
    set channel [open [file join $bench iip3.sp] w]
    puts -nonewline $channel $text
    close $channel
    kohfit::run_deck [file join $bench iip3.sp] $bench {} ""
    set output [exec [info nameofexecutable] [file join $root benches iip3_post.tcl] $bench 2>@1]
    foreach key {hg_iip3_dbm m18_iip3_dbm} {
        if {![regexp -line "^$key = (\\S+)\$" $output - value]} {
            error "iip3_post printed no $key"
        }
        set transistor_iip3($key) $value
    }
}

# Format a value or mark it missing
proc value {format name args} {
    upvar 1 $name variable
    if {[llength $args] > 0} {
        set key [join $args ,]
        if {![info exists variable($key)]} {
            return "not run"
        }
        return [format $format $variable($key)]
    }
    if {![info exists variable]} {
        return "not run"
    }
    return [format $format $variable]
}

proc at_frequency {table key frequency} {
    set index [kohfit::grid_index [dict get $table freq] $frequency]
    return [lindex [dict get $table $key] $index]
}

# Write the records
set lines {}
lappend lines "# Model records" "" \
    "Generated by \`make model-records\` (model/records.tcl). Do not edit by hand." "" \
    "This page holds the sweeps that are too long for CI, run through the Verilog-A model\
of the macro (model/kohstep_lna.va). Each run takes the model's parameters afresh from the\
block simulations of model/fit.tcl, the model row's bench, at the same corner. Where a\
transistor figure is given, it comes from the same run, with lna_core extracted from its\
layout and the bias, buffer and detector on their schematics." "" \
    "The run below was made at corner $env(SIGNOFF_CORNER) ($env(SIGNOFF_PROCESS) process,\
$env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C) on [clock format $started -format {%Y-%m-%d} -gmt 1],\
and took [expr {([clock seconds] - $started + 30) / 60}] minutes." ""

lappend lines "## Fit" "" \
    "The fit prints these figures, the model row's among them (\`hg_gain_error_db\`, the worst\
difference of the high-gain gain over 170 to 850 MHz)." "" "| Figure | Value |" "|---|---|"
if {[dict size $fit_figures] == 0} {
    lappend lines "| (none, the fit failed) | |"
}
dict for {key figure} $fit_figures {
    lappend lines "| $key | $figure |"
}
lappend lines ""

lappend lines "## Gain and S11 of every step" "" \
    "Gain is the voltage across the mixer-input load over the available source voltage,\
through the bench package. The difference is the worst over 170 to 850 MHz." "" \
    "| Step | Model gain at 500 MHz | Transistor gain at 500 MHz | Worst difference | Model S11, worst | Transistor S11, worst |" \
    "|---|---|---|---|---|---|"
foreach st {0 1 2 3} {
    set row [list [dict get $step_names $st]]
    if {[info exists model_ac($st)] && [info exists transistor_ac($st)]} {
        lassign [kohfit::worst_difference [dict get $model_ac($st) freq] [dict get $model_ac($st) gain] \
            [dict get $transistor_ac($st) freq] [dict get $transistor_ac($st) gain] $fmin $fmax] worst where
        lappend row [format "%.2f dB" [at_frequency $model_ac($st) gain $f0]] \
            [format "%.2f dB" [at_frequency $transistor_ac($st) gain $f0]] \
            [format "%.2f dB at %.0f MHz" $worst [expr {$where / 1e6}]] \
            [format "%.1f dB" [tcl::mathfunc::max {*}[dict get $model_ac($st) s11]]] \
            [format "%.1f dB" [tcl::mathfunc::max {*}[dict get $transistor_ac($st) s11]]]
    } else {
        lappend row "not run" "not run" "not run" "not run" "not run"
    }
    lappend lines "| [join $row { | }] |"
}
if {[info exists model_ac(0)] && [info exists transistor_ac(0)]} {
    lappend lines "" "The steps below high gain at 500 MHz:" "" "| Step | Model | Transistors |" "|---|---|---|"
    foreach st {1 2} {
        lappend lines [format "| %s | %.2f dB | %.2f dB |" [dict get $step_names $st] \
            [expr {[at_frequency $model_ac(0) gain $f0] - [at_frequency $model_ac($st) gain $f0]}] \
            [expr {[at_frequency $transistor_ac(0) gain $f0] - [at_frequency $transistor_ac($st) gain $f0]}]]
    }
}
lappend lines ""

lappend lines "## Noise figure over the band" "" \
    "NF is referred to a 50 ohm source at 290 K. The model carries the thermal noise of the\
antenna node's DC conductance and of RF, a drain noise current whose factor is fitted over\
the band to the core block's own noise, and the follower's noise at 500 MHz as white noise.\
The transistor column is high gain only." "" \
    "| Frequency | High gain, model | High gain, transistors | 9 dB step, model | 18 dB step, model | Bypass, model |" \
    "|---|---|---|---|---|---|"
if {[info exists model_nf(0)]} {
    foreach frequency [dict get $model_nf(0) freq] {
        set row [list [format "%.0f MHz" [expr {$frequency / 1e6}]] \
            [format "%.2f dB" [at_frequency $model_nf(0) nf $frequency]]]
        if {[info exists transistor_nf]} {
            lappend row [format "%.2f dB" [at_frequency $transistor_nf nf $frequency]]
        } else {
            lappend row "not run"
        }
        foreach st {1 2 3} {
            if {[info exists model_nf($st)]} {
                lappend row [format "%.2f dB" [at_frequency $model_nf($st) nf $frequency]]
            } else {
                lappend row "not run"
            }
        }
        lappend lines "| [join $row { | }] |"
    }
} else {
    lappend lines "| not run | | | | | |"
}
lappend lines ""

lappend lines "## IIP3 over the band" "" \
    "Two tones 10 MHz apart, f1 as listed, each of the available power given, read over\
200 to 300 ns. The model's third-order term of each step comes from the core block's two\
tones at 500 and 510 MHz in that step. The model's bypass path is linear, so it has no\
intercept and is not listed." "" \
    [format "| f1 | High gain (%s dBm) | 9 dB step (%s dBm) | 18 dB step (%s dBm) |" \
        [join [dict get $tone_levels 0] " and "] [join [dict get $tone_levels 1] " and "] \
        [join [dict get $tone_levels 2] " and "]] \
    "|---|---|---|---|"
foreach f1 $tone_f1 {
    set row [list [format "%.0f MHz" [expr {$f1 / 1e6}]]]
    foreach st {0 1 2} {
        lappend row [value "%+.1f dBm" model_iip3 $st $f1]
    }
    lappend lines "| [join $row { | }] |"
}
lappend lines "" \
    "The transistors at 500 MHz, from the iip3 bench's own deck (benches/iip3.sp) and post\
script in the same run: high gain [value {%+.1f} transistor_iip3 hg_iip3_dbm] dBm, 18 dB step\
[value {%+.1f} transistor_iip3 m18_iip3_dbm] dBm. That deck lets the self-bias settle for\
1.8 us, while the core block's two tones of the fit last 150 ns, so the two need not agree." ""

lappend lines "## Failures" ""
if {[llength $failures] == 0} {
    lappend lines "Every record of this run completed."
} else {
    lappend lines "These records failed in this run, and their entries above read \"not run\":" ""
    foreach failure $failures {
        lassign $failure what message
        lappend lines "- $what: [string map {| /} $message]"
    }
}

set channel [open [file join $root doc model_records.md] w]
puts $channel [join $lines \n]
close $channel
progress "wrote doc/model_records.md"
puts "records_failures = [llength $failures]"
exit [expr {[llength $failures] > 0}]
