# kohstep model bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require kohmeas
source [file join $root model fitlib.tcl]

proc fail {message} {
    puts stderr "fit: $message"
    exit 1
}

proc progress {message} {
    puts "fit: $message"
    flush stdout
}

# Band, reference frequency and two-tone plan
set fmin 170e6
set fmax 850e6
set f0 500e6
set tone1 500e6
set tone2 510e6
set quintic_limit 0.5
set tone_step 40p
set tone_stop 150e-9
set tone_start 50e-9

# Two-tone levels of each step, about the same gate drive in each
set tone_levels {hg {-30 -25} m9 {-23 -18} m18 {-18 -13}}
set termination 50.0
set steps {hg m9 m18}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set temperature [expr {$env(SIGNOFF_TEMP) + 273.15}]
foreach path [list $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build model kohstep_lna.osdi]
set source [file join $root model kohstep_lna.va]
if {![file exists $osdi]} {
    fail "$osdi is missing, run make model"
}
if {[file mtime $osdi] < [file mtime $source]} {
    fail "$osdi is older than $source, run make model"
}
if {![file exists $kit_cells]} {
    fail "$kit_cells does not exist"
}
progress "corner $corner, $env(SIGNOFF_TEMP) C, runs in $folder"

# Take the out wire estimate from the top level
set channel [open [file join $root spice kohstep.spice] r]
set top [read $channel]
close $channel
if {![regexp -line {^Cw_out\s+out\s+vss\s+(\S+)} $top - cw_out]} {
    fail "spice/kohstep.spice has no Cw_out line"
}

# Write ngspice's own settings for every deck of the run
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

# Fill a deck template and run it
proc run_deck {name substitutions} {
    global root folder
    set start [clock milliseconds]
    if {[catch {kohfit::run_deck [file join $root model decks $name.sp] $folder $substitutions} text]} {
        fail $text
    }
    progress [format "%s ran in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

proc read_file {name count} {
    global folder
    if {[catch {kohfit::read_complex [file join $folder $name] $count} result]} {
        fail $result
    }
    return $result
}

proc noise_at {name frequency} {
    global folder
    if {[catch {
        set table [kohfit::read_real [file join $folder $name]]
        set index [kohfit::grid_index [dict get $table scale] $frequency]
        set value [lindex [dict get $table values] $index]
    } message]} {
        fail $message
    }
    return $value
}

set header [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT_CELLS@ $kit_cells @ROOT@ $root]

# Simulate the macro's high gain on transistors
set log [run_deck macro_ac [concat $header [list @STEPS@ 0]]]
if {![regexp -line {^level: step 0 core_out (\S+) out (\S+)} $log - core_level macro_out_level]} {
    fail "macro_ac.log has no operating point"
}
set macro [read_file macro_ac_0.txt 2]
set freq [dict get $macro freq]
lassign [dict get $macro vectors] macro_load macro_p1
if {[catch {
    set macro_gain [kohfit::gains_db $macro_load]
    set macro_s11 [lmap value $macro_p1 {kohfit::db [kohfit::csub $value {1.0 0.0}]}]
    set index500 [kohfit::grid_index $freq $f0]
} message]} {
    fail "macro_ac_0.txt: $message"
}
progress [format "transistors: core_out at %.4f V, out at %.4f V" $core_level $macro_out_level]

run_deck macro_noise [concat $header [list @NOISE_SWEEP@ "lin 3 490e6 510e6"]]
if {[catch {kohfit::noise_figure_db [noise_at macro_noise.txt $f0]} macro_nf]} {
    fail "macro_noise.txt: $macro_nf"
}

# Simulate the buffer block
set log [run_deck buffer [concat $header [list @CORE_LEVEL@ $core_level @CW_OUT@ $cw_out]]]
if {![regexp -line {^level: buffer out (\S+)} $log - out_level]} {
    fail "buffer.log has no operating point"
}
set buffer [read_file buffer_ac.txt 3]
if {[dict get $buffer freq] ne $freq} {
    fail "buffer_ac.txt is not on the macro's grid"
}
lassign [dict get $buffer vectors] buffer_gain buffer_current buffer_off
set buffer_input [lmap current $buffer_current {kohfit::cscale $current -1.0}]
set buffer_off_admittance [lmap value $buffer_off {kohfit::cdiv {1.0 0.0} $value}]
set buffer_noise [expr {[noise_at buffer_noise.txt $f0] ** 2}]
if {!($buffer_noise > 0.0)} {
    fail "buffer_noise.txt: the follower's noise is not positive"
}

# Simulate the core block in every step
set log [run_deck core [concat $header [list @OUT_LEVEL@ $out_level]]]
foreach st {0 1 2 3} {
    foreach run {1 2 3} {
        set table [read_file core_${st}_$run.txt 6]
        if {[dict get $table freq] ne $freq} {
            fail "core_${st}_$run.txt is not on the macro's grid"
        }
        set runs($st,$run) [dict get $table vectors]
    }
}

# Two tones on the core block in every amplifying step
set lines {}
foreach st {0 1 2} name $steps {
    foreach level [dict get $tone_levels $name] tag {lo hi} {
        lappend lines "alterparam ghg=[expr {$st == 0}]" "alterparam g9=[expr {$st == 1}]" \
            "alterparam g18=[expr {$st == 2}]" "alterparam level=$level" reset \
            "tran $tone_step $tone_stop 0 $tone_step" "write core_iip3_${name}_$tag.raw v(rfin) v(core_out)"
    }
}
run_deck core_iip3 [concat $header [list @OUT_LEVEL@ $out_level @F1@ $tone1 @F2@ $tone2 @RUNS@ [join $lines \n]]]

# Z of the terminated core, one 3 by 3 matrix a frequency
proc core_z {st index} {
    global runs
    set matrix {}
    for {set node 0} {$node < 3} {incr node} {
        set row {}
        foreach run {1 2 3} {
            lappend row [lindex $runs($st,$run) $node $index]
        }
        lappend matrix $row
    }
    return $matrix
}

# Split each amplifying step's three-port into the model's elements
set parameters [dict create f0 $f0]
foreach st {0 1 2} name $steps {
    foreach list {yin yf gm_eff yout y13 y23} {
        set $list {}
    }
    set k500 {}
    for {set index 0} {$index < [llength $freq]} {incr index} {
        set zt [core_z $st $index]
        set yt [kohfit::cinverse $zt]
        set y [lreplace $yt 0 0 [lreplace [lindex $yt 0] 0 0 \
            [kohfit::csub [lindex $yt 0 0] [list [expr {1.0 / $termination}] 0.0]]]]
        lassign [lindex $y 0] y11 y12 y13e
        lassign [lindex $y 1] y21 y22 y23e
        lappend yin [kohfit::cadd [kohfit::cadd $y11 $y12] $y13e]
        lappend yf [kohfit::cscale $y12 -1.0]
        lappend gm_eff [kohfit::csub $y21 $y12]
        lappend yout [kohfit::cadd [kohfit::cadd [kohfit::cadd $y22 $y12] $y23e] [lindex $buffer_input $index]]
        lappend y13 [kohfit::cscale $y13e -1.0]
        lappend y23 [kohfit::cscale $y23e -1.0]
        if {$index == $index500} {
            # gate voltage with rfin at 1 V and the other ports shorted
            set gate {0.0 0.0}
            foreach run {1 2 3} {
                set column [lindex $yt [expr {$run - 1}] 0]
                set gate [kohfit::cadd $gate [kohfit::cmul [lindex $runs($st,$run) [expr {3 + $st}] $index] $column]]
            }
            set k500 $gate
            set z500 $zt
        }
    }
    if {[catch {
        set input [kohfit::fit_lossy $freq $yin $f0]
        set feedback [kohfit::fit_feedback $freq $yf]
        set drive [kohfit::fit_pole_zero $freq $gm_eff]
        set output [kohfit::fit_lossy $freq $yout $f0]
        set cbt [kohfit::fit_capacitance $freq $y13]
        set cco [kohfit::fit_capacitance $freq $y23]
    } message]} {
        fail "$name: $message"
    }
    set k [lindex $k500 0]
    if {$k <= 0.0} {
        fail "$name: gate voltage ratio $k500 at 500 MHz is not positive"
    }
    set gm [expr {[dict get $drive gain] / $k}]
    if {[catch {
        set table [kohfit::read_real [file join $folder core_${st}_noise.txt]]
        if {[dict get $table scale] ne $freq} {
            error "core_${st}_noise.txt is not on the macro's grid"
        }
        set gammas {}
        foreach frequency $freq value [dict get $table values] index [lsearch -all $freq *] {
            set zt [core_z $st $index]
            lappend gammas [kohfit::drain_gamma [expr {$value ** 2}] [lindex $zt 1 0] [lindex $zt 1 1] \
                $frequency [dict get $feedback rf] [dict get $feedback cfb] [dict get $input g] $gm $temperature]
        }
        set noise [kohfit::fit_excess $freq $gammas $f0]
    } message]} {
        fail "$name: $message"
    }
    foreach {node fit} [list in $input out $output] {
        dict set parameters g${node}_$name [dict get $fit g]
        dict set parameters c${node}_$name [dict get $fit c]
        dict set parameters r${node}1_$name [dict get $fit r1]
        dict set parameters c${node}1_$name [dict get $fit c1]
    }
    dict set parameters rf_$name [dict get $feedback rf]
    dict set parameters cfb_$name [dict get $feedback cfb]
    dict set parameters cfp_$name [dict get $feedback c]
    dict set parameters k_$name $k
    dict set parameters gm_$name $gm
    dict set parameters tz_$name [dict get $drive tz]
    dict set parameters tp_$name [dict get $drive tp]
    dict set parameters cbt_$name $cbt
    dict set parameters cco_$name $cco
    dict set parameters gamma_$name [dict get $noise white]
    dict set parameters gammax_$name [dict get $noise excess]
    dict set parameters alpha_$name [dict get $noise alpha]
    set fits($name) [list $input $feedback $drive $output]
    progress [format "%s: gm %.2f mS, k %.4f, RF %.1f ohm, Cfb %.2f pF, RL' %.1f ohm" \
        $name [expr {$gm * 1e3}] $k [dict get $feedback rf] [expr {[dict get $feedback cfb] * 1e12}] \
        [expr {1.0 / [dict get $output g]}]]
    progress [format "%s: drain noise factor %.2f + %.2f (500 MHz / f)^%.2f, fit residual %.2f %%" $name \
        [dict get $noise white] [dict get $noise excess] [dict get $noise alpha] [expr {100.0 * [dict get $noise rms]}]]
    progress [format "%s: fit residuals %.2f %.2f %.2f %.2f %% (input, feedback, drive, core_out)" $name \
        {*}[lmap fit $fits($name) {expr {100.0 * [dict get $fit rms]}}]]
    set drives($name) $drive
}

# Bypass: antenna node, series path and out with the buffer off
set yin {}
set yser {}
set yout {}
for {set index 0} {$index < [llength $freq]} {incr index} {
    set zt [core_z 3 $index]
    set pair [list [list [lindex $zt 0 0] [lindex $zt 0 2]] [list [lindex $zt 2 0] [lindex $zt 2 2]]]
    set yt [kohfit::cinverse $pair]
    set y11 [kohfit::csub [lindex $yt 0 0] [list [expr {1.0 / $termination}] 0.0]]
    set y12 [lindex $yt 0 1]
    set y22 [lindex $yt 1 1]
    lappend yin [kohfit::cadd $y11 $y12]
    lappend yser [kohfit::cscale $y12 -1.0]
    lappend yout [kohfit::cadd [kohfit::cadd $y22 $y12] [lindex $buffer_off_admittance $index]]
}
if {[catch {
    set input [kohfit::fit_lossy $freq $yin $f0]
    set series [kohfit::fit_lossy $freq $yser $f0]
    set output [kohfit::fit_lossy $freq $yout $f0]
} message]} {
    fail "bypass: $message"
}
foreach {node fit} [list in $input ser $series out $output] {
    dict set parameters g${node}_byp [dict get $fit g]
    dict set parameters c${node}_byp [dict get $fit c]
    dict set parameters r${node}1_byp [dict get $fit r1]
    dict set parameters c${node}1_byp [dict get $fit c1]
}
progress [format "bypass: series %.1f ohm, fit residuals %.2f %.2f %.2f %%" [expr {1.0 / [dict get $series g]}] \
    {*}[lmap fit [list $input $series $output] {expr {100.0 * [dict get $fit rms]}}]]

# Follower gain into the macro's out load
if {[catch {kohfit::fit_follower $freq $buffer_gain} follower]} {
    fail "buffer: $follower"
}
dict set parameters buf_gain [dict get $follower gain]
dict set parameters buf_th [dict get $follower th]
dict set parameters buf_tz [dict get $follower tz]
dict set parameters buf_tp [dict get $follower tp]
dict set parameters buf_noise $buffer_noise
progress [format "buffer: gain %.4f, coupling %.1f ns, pole %.1f ps, noise %.3g nV/rtHz, fit residual %.3f %%" \
    [dict get $follower gain] [expr {[dict get $follower th] * 1e9}] [expr {[dict get $follower tp] * 1e12}] \
    [expr {sqrt($buffer_noise) * 1e9}] [expr {100.0 * [dict get $follower rms]}]]

# Third-order term of each step from the core's two tones
set low_index [kohfit::grid_index $freq [expr {2 * $tone1 - $tone2}]]
set high_index [kohfit::grid_index $freq [expr {2 * $tone2 - $tone1}]]
foreach st {0 1 2} name $steps {
    lassign [dict get $tone_levels $name] low_dbm high_dbm
    foreach tag {lo hi} dbm [list $low_dbm $high_dbm] {
        if {[catch {
            set plot [kohmeas::plot [kohmeas::read_raw [file join $folder core_iip3_${name}_$tag.raw]] Transient*]
            set time [kohmeas::vector $plot time]
            set input [kohmeas::tones $time [kohmeas::vector $plot v(rfin)] $tone_start $tone_stop \
                [list $tone1 $tone2]]
            set output [kohmeas::tones $time [kohmeas::vector $plot v(core_out)] $tone_start $tone_stop \
                [list $tone1 $tone2 [expr {2 * $tone1 - $tone2}] [expr {2 * $tone2 - $tone1}]]]
        } message]} {
            fail "$name two tones: $message"
        }
        lassign $output fund1 fund2 im1 im2
        set amplitudes($tag) [dict create level_dbm $dbm fund1 [lindex $fund1 0] fund2 [lindex $fund2 0] \
            im1 [lindex $im1 0] im2 [lindex $im2 0]]
        set phasors($tag) [dict create in1 [kohfit::phasor {*}[lindex $input 0]] \
            in2 [kohfit::phasor {*}[lindex $input 1]] im1 [kohfit::phasor {*}$im1] im2 [kohfit::phasor {*}$im2]]
    }
    set gm [dict get $parameters gm_$name]
    set drive_ratio [dict create 1 [kohfit::cscale [kohfit::pole_zero_value $drives($name) $tone1] [expr {1.0 / $gm}]] \
        2 [kohfit::cscale [kohfit::pole_zero_value $drives($name) $tone2] [expr {1.0 / $gm}]]]
    if {[catch {
        set cubic [kohfit::third_order $phasors(lo) $phasors(hi) [expr {$high_dbm - $low_dbm}] $drive_ratio \
            [lindex [core_z $st $low_index] 1 1] [lindex [core_z $st $high_index] 1 1]]
        set core_iip3 [kohmeas::iip3_dbm $amplitudes(lo)]
    } message]} {
        fail "$name two tones: $message"
    }
    if {[dict get $cubic quintic] > $quintic_limit} {
        fail [format "%s two tones: the fifth-order part is %.2f of g3 at %d dBm, more than %.2f" \
            $name [dict get $cubic quintic] $low_dbm $quintic_limit]
    }
    dict set parameters g3_$name [dict get $cubic g3]
    progress [format "%s two tones: IIP3 %.1f dBm from 50 ohm at %d dBm, g3 %.4g A/V3 from %s (fifth order %.2f, imaginary share %.2f)" \
        $name $core_iip3 $low_dbm [dict get $cubic g3] [dict get $cubic product] [dict get $cubic quintic] \
        [dict get $cubic share]]
}

# Write the model card
set card [file join $folder kohstep_lna.mod]
if {[catch {kohfit::write_card $card kohstep_fit kohstep_lna $parameters} message]} {
    fail $message
}

set model_map [list @ROOT@ $root @CARD@ $card @TEMP@ $env(SIGNOFF_TEMP) @OSDI@ $osdi]

# Run the model in high gain
run_deck model_ac [concat $model_map [list @CIRCUITS@ [kohfit::model_circuits kohstep_fit 0] \
    @WRITES@ "wrdata model_ac_0.txt v(load_0) v(p1_0)"]]
set model [read_file model_ac_0.txt 2]
if {[dict get $model freq] ne $freq} {
    fail "model_ac_0.txt is not on the macro's grid"
}
lassign [dict get $model vectors] model_load model_p1
if {[catch {
    set model_gain [kohfit::gains_db $model_load]
    set model_s11 [lmap value $model_p1 {kohfit::db [kohfit::csub $value {1.0 0.0}]}]
} message]} {
    fail "model_ac_0.txt: $message"
}

run_deck model_noise [concat $model_map [list @CIRCUITS@ [kohfit::model_circuits kohstep_fit 0] @STEP@ 0 \
    @NOISE_SWEEP@ "lin 3 490e6 510e6"]]
if {[catch {kohfit::noise_figure_db [noise_at model_noise_0.txt $f0]} model_nf]} {
    fail "model_noise_0.txt: $model_nf"
}

# Compare and print
if {[catch {kohfit::worst_difference $freq $model_gain $freq $macro_gain $fmin $fmax} result]} {
    fail $result
}
lassign $result difference where
progress [format "worst difference at %.0f MHz" [expr {$where / 1e6}]]
puts [format "hg_gain_error_db = %.4f" $difference]
puts [format "model_gain_500_db = %.3f" [lindex $model_gain $index500]]
puts [format "transistor_gain_500_db = %.3f" [lindex $macro_gain $index500]]
puts [format "model_nf_db = %.3f" $model_nf]
puts [format "transistor_nf_db = %.3f" $macro_nf]
puts [format "model_s11_max_db = %.3f" [tcl::mathfunc::max {*}$model_s11]]
puts [format "transistor_s11_max_db = %.3f" [tcl::mathfunc::max {*}$macro_s11]]
