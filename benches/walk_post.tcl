# Test-mode walk figures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
lappend auto_path [file join $root tester]
package require kohmeas
package require kohtester

set steps {hg m9 m18 byp}
set roles {load detp detn supply}

proc fail {message} {
    puts stderr "walk_post: $message"
    exit 1
}

# Read the segment plan
#
# Lines are "step NAME KIND T0 T1 LEVEL_DBM" (KIND off, tone or tone_hi, and
# LEVEL_DBM none for off), "vector ROLE NAME" and an optional
# "frequency HZ".
proc read_plan {path} {
    global steps roles
    if {[catch {open $path r} channel]} {
        fail "cannot open $path ($channel)"
    }
    set plan [dict create frequency 500e6 vectors {} segments {}]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $fields 0] {
            step {
                if {[llength $fields] != 6} {
                    fail "$where: expected 'step NAME KIND T0 T1 LEVEL_DBM', found '$line'"
                }
                lassign $fields - step kind t0 t1 level
                if {$step ni $steps} {
                    fail "$where: unknown step '$step' (expected one of $steps)"
                }
                if {$kind ni {off tone tone_hi}} {
                    fail "$where: unknown segment kind '$kind'"
                }
                foreach value [list $t0 $t1] {
                    if {![string is double -strict $value]} {
                        fail "$where: time '$value' is not a number"
                    }
                }
                if {$kind eq "off"} {
                    if {$level ne "none"} {
                        fail "$where: an off segment takes level 'none', not '$level'"
                    }
                } elseif {![string is double -strict $level]} {
                    fail "$where: level '$level' is not a number"
                }
                if {[dict exists $plan segments $step $kind]} {
                    fail "$where: a second '$kind' segment for step $step"
                }
                dict set plan segments $step $kind [list $t0 $t1 $level]
            }
            vector {
                if {[llength $fields] != 3 || [lindex $fields 1] ni $roles} {
                    fail "$where: expected 'vector ROLE NAME' with ROLE one of $roles, found '$line'"
                }
                dict set plan vectors [lindex $fields 1] [lindex $fields 2]
            }
            frequency {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    fail "$where: expected 'frequency HZ', found '$line'"
                }
                dict set plan frequency [lindex $fields 1]
            }
            default {
                fail "$where: unexpected line '$line'"
            }
        }
    }
    close $channel

    # Require every segment and vector
    foreach role $roles {
        if {![dict exists $plan vectors $role]} {
            fail "$path names no '$role' vector"
        }
    }
    foreach step $steps {
        set kinds {off tone}
        if {$step in {m18 byp}} {
            lappend kinds tone_hi
        }
        foreach kind $kinds {
            if {![dict exists $plan segments $step $kind]} {
                fail "$path has no '$kind' segment for step $step"
            }
        }
    }
    return $plan
}

# Find the run folder and the curve
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
set curve_path [file join $root data detector_curve.tsv]
if {[info exists env(KOHSTEP_DETECTOR_CURVE)]} {
    set curve_path $env(KOHSTEP_DETECTOR_CURVE)
}
foreach {option value} $argv {
    switch -- $option {
        -dir {set folder $value}
        -curve {set curve_path $value}
        default {fail "usage: tclsh benches/walk_post.tcl ?-dir RUN_FOLDER? ?-curve TABLE?"}
    }
}
if {[llength $argv] % 2 || $folder eq ""} {
    fail "usage: tclsh benches/walk_post.tcl ?-dir RUN_FOLDER? ?-curve TABLE? (default folder \$SIGNOFF_DIR)"
}

if {[catch {
    set plan [read_plan [file join $folder walk.segments]]
    set curve [kohmeas::read_curve $curve_path]

    # Load the waveforms
    puts "walk: reading walk.raw"
    set plot [kohmeas::plot [kohmeas::read_raw [file join $folder walk.raw]] Transient*]
    set time [kohmeas::vector $plot time]
    foreach role $roles {
        set wave($role) [kohmeas::vector $plot [dict get $plan vectors $role]]
    }
    set frequency [dict get $plan frequency]

    # Measure every segment
    foreach step $steps {
        dict for {kind segment} [dict get $plan segments $step] {
            lassign $segment t0 t1 level
            set detector [expr {[kohmeas::mean $time $wave(detp) $t0 $t1]
                - [kohmeas::mean $time $wave(detn) $t0 $t1]}]
            set reading($step,$kind) [expr {1000.0 * $detector}]
            set current($step,$kind) [expr {1000.0 * abs([kohmeas::mean $time $wave(supply) $t0 $t1])}]
            if {$kind ne "off"} {
                set amplitude [lindex [kohmeas::amplitudes $time $wave(load) $t0 $t1 [list $frequency]] 0]
                set gain($step,$kind) [kohmeas::gain_db $amplitude $level]
            }
            puts [format "walk: %s %s reading %.3f mV" $step $kind $reading($step,$kind)]
        }
    }

    # Print gain, net reading and idle current
    foreach step $steps {
        set detector_kind [expr {$step in {m18 byp} ? "tone_hi" : "tone"}]
        set net [expr {$reading($step,$detector_kind) - $reading($step,off)}]
        puts [format "%s_gain_db = %.3f" $step $gain($step,tone)]
        puts [format "%s_reading_mv = %.3f" $step $net]
        puts [format "%s_current_ma = %.3f" $step $current($step,off)]
    }

    # Count the steps inside their windows
    set high $gain(hg,tone)
    set met 0
    if {$high >= 12.0} {
        incr met
    }
    foreach {step nominal} {m9 9.0 m18 18.0} {
        if {abs($high - $gain($step,tone) - $nominal) <= 1.0} {
            incr met
        }
    }
    if {$gain(byp,tone) >= -6.0 && $gain(byp,tone) <= 0.0} {
        incr met
    }
    puts "steps_met = $met"

    # Compare detector-derived and simulated gain
    set errors {}
    foreach step $steps {
        set kind [expr {$step in {m18 byp} ? "tone_hi" : "tone"}]
        set level [lindex [dict get $plan segments $step $kind] 2]
        set amplitude [kohmeas::curve_amplitude $curve $reading($step,$kind) $reading($step,off)]
        set derived [kohmeas::gain_db [expr {$amplitude / 1000.0}] $level]
        puts [format "%s_det_gain_db = %.3f" $step $derived]
        set det_gain($step) $derived
        lappend errors $step [expr {abs($derived - $gain($step,$kind))}]
    }
    lassign [kohmeas::worst max $errors] worst_step worst_error
    puts "walk: largest detector error in step $worst_step"
    puts [format "det_error_db = %.3f" $worst_error]

    # Write the tester's readings
    set readings {}
    foreach step $steps {
        set kind [expr {$step in {m18 byp} ? "tone_hi" : "tone"}]
        dict set readings $step [dict create nosignal_mv $reading($step,off) \
            tone_mv $reading($step,$kind) current_ma $current($step,off)]
    }
    set readings_path [file join $folder walk.readings]
    set where [file normalize $folder]
    if {[string first $root/ $where] == 0} {
        set where [string range $where [string length $root/] end]
    }
    set title "Generated by benches/walk_post.tcl from the walk in $where"
    if {[info exists env(SIGNOFF_CORNER)]} {
        append title ", corner $env(SIGNOFF_CORNER)"
    }
    kohtester::write_readings $readings_path $readings $title
    puts "walk: wrote $readings_path"

    # Judge them as the tester does
    set verdicts [kohtester::judge [kohtester::plan $curve] [kohtester::read_readings $readings_path]]
    set differences {}
    foreach step $steps {
        set verdict [dict get $verdicts steps $step]
        set reasons [join [dict get $verdict reasons] ", "]
        puts [format "tester: %s %s, reading %.3f mV, %.3f mA%s" $step [dict get $verdict verdict] \
            [dict get $verdict net_mv] [dict get $verdict current_ma] [expr {$reasons eq "" ? "" : " ($reasons)"}]]
        if {[dict get $verdict gain_db] eq ""} {
            fail "the tester reads no gain in step $step"
        }
        lappend differences $step [expr {abs([dict get $verdict gain_db] - $det_gain($step))}]
    }
    puts "tester_steps_passed = [dict get $verdicts passed]"
    puts [format "tester_gain_diff_db = %.4f" [lindex [kohmeas::worst max $differences] 1]]
} message]} {
    fail $message
}
