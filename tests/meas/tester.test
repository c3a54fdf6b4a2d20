# Production tester procedure

lappend auto_path [file join $root tester]
package require kohtester

set tester_curve [kohmeas::read_curve [file join $root data detector_curve.tsv]]
set tester_plan [kohtester::plan $tester_curve]

# Write a readings file from a dict of rows
proc write_readings {name rows {tail end}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# step level_dbm nosignal_mv tone_mv current_ma"
    foreach row $rows {
        puts $channel $row
    }
    if {$tail ne ""} {
        puts $channel $tail
    }
    close $channel
    return $path
}

# Build readings that give known gains through the committed curve
proc readings_at {gains currents {nosignal 0.5}} {
    set readings {}
    foreach step {hg m9 m18 byp} {
        set level [dict get $kohtester::levels $step]
        set amplitude [expr {1000.0 * [kohmeas::available_volts $level] * pow(10.0, [dict get $gains $step] / 20.0)}]
        set net [kohtester::curve_reading $::tester_curve $amplitude]
        dict set readings $step [dict create nosignal_mv $nosignal tone_mv [expr {$nosignal + $net}] \
            current_ma [dict get $currents $step]]
    }
    return $readings
}

proc verdicts {result} {
    set list {}
    foreach step {hg m9 m18 byp} {
        lappend list $step [dict get $result steps $step verdict]
    }
    return $list
}

set typical_currents {hg 15.3 m9 15.3 m18 15.3 byp 1.17}

test "limits through a straight curve" {
    # A curve of twice the amplitude makes every limit a closed form.
    set channel [open [file join $::scratch straight.tsv] w]
    puts $channel "0 0\n500 1000"
    close $channel
    set plan [kohtester::plan [kohmeas::read_curve [file join $::scratch straight.tsv]]]
    set nominal $kohtester::nominal_db
    foreach {step available low high middle} [list \
            hg 10.0 12.0 {} $nominal \
            m9 10.0 [expr {$nominal - 10}] [expr {$nominal - 8}] [expr {$nominal - 9}] \
            m18 79.43282 [expr {$nominal - 19}] [expr {$nominal - 17}] [expr {$nominal - 18}] \
            byp 79.43282 -6.0 0.0 -3.0] {
        set limits [dict get $plan steps $step]
        near "$step expected" [dict get $limits expected_mv] [expr {2 * $available * pow(10, $middle / 20.0)}] 0.001
        near "$step lower" [dict get $limits lower_mv] [expr {2 * $available * pow(10, ($low - 1.5) / 20.0)}] 0.001
        if {$high eq ""} {
            near "$step upper" [dict get $limits upper_mv] 1000.0 1e-9
        } else {
            near "$step upper" [dict get $limits upper_mv] [expr {2 * $available * pow(10, ($high + 1.5) / 20.0)}] 0.001
        }
    }
    near "hg lower at 15.9 dB nominal" [dict get $plan steps hg lower_mv] 66.993 0.001
    near "m18 upper at 15.9 dB nominal" [dict get $plan steps m18 upper_mv] 166.353 0.001
}

test "plan holds the pulses, tones and current windows" {
    foreach {step pulse level} {hg 2 -30 m9 3 -30 m18 4 -12 byp 5 -12} {
        near "$step pulse" [dict get $::tester_plan steps $step pulse] $pulse 0
        near "$step tone" [dict get $::tester_plan steps $step level_dbm] $level 0
    }
    set makes {}
    foreach entry [kohtester::sequence] {
        if {[dict get $entry makes] ne "none"} {
            lappend makes [dict get $entry pulse] [dict get $entry makes] [dict get $entry wait_ns]
        }
    }
    if {$makes ne {2 hg 1000 3 m9 400 4 m18 400 5 byp 400}} {
        error "pulses make {$makes}"
    }
    foreach step {hg m9 m18 byp} {
        set limits [dict get $::tester_plan steps $step]
        if {!([dict get $limits lower_mv] < [dict get $limits expected_mv]
                && [dict get $limits expected_mv] < [dict get $limits upper_mv])} {
            error "$step expects [dict get $limits expected_mv] mV outside its own limits"
        }
        if {[dict get $limits current_low_ma] >= [dict get $limits current_high_ma]} {
            error "$step has an empty current window"
        }
    }
}

test "recorded walk at tt passes every step" {
    set result [kohtester::judge $::tester_plan [kohtester::read_readings [file join $::cases walk_tt.readings]]]
    if {[verdicts $result] ne {hg pass m9 pass m18 pass byp pass}} {
        error "verdicts [verdicts $result]: [dict get $result steps]"
    }
    near "steps passed" [dict get $result passed] 4 0

    # Compare with the walk's own det_gain figures
    foreach {step gain} {hg 15.925 m9 6.653 m18 -1.825 byp -3.329} {
        near "$step derived gain" [dict get $result steps $step gain_db] $gain 0.002
    }
}

test "known gains read back" {
    set gains {hg 14.2 m9 5.1 m18 -2.3 byp -4.4}
    set result [kohtester::judge $::tester_plan [readings_at $gains $::typical_currents]]
    foreach step {hg m9 m18 byp} {
        near "$step gain" [dict get $result steps $step gain_db] [dict get $gains $step] 0.01
    }
    near "steps passed" [dict get $result passed] 4 0
}

test "part at the edges of every window passes" {
    set nominal $kohtester::nominal_db
    foreach edge {inside outside} margin {0.05 -0.05} {
        set gains [dict create hg [expr {10.5 + $margin}] m9 [expr {$nominal - 11.5 + $margin}] \
            m18 [expr {$nominal - 15.5 - $margin}] byp [expr {1.5 - $margin}]]
        set currents {}
        foreach step {hg m9 m18 byp} side {0 1 0 1} {
            set window [dict get $kohtester::currents $step]
            set offset [expr {($edge eq "inside") == ($side == 0) ? 0.01 : -0.01}]
            dict set currents $step [expr {[lindex $window $side] + $offset}]
        }
        set result [kohtester::judge $::tester_plan [readings_at $gains $currents]]
        if {$edge eq "inside"} {
            if {[verdicts $result] ne {hg pass m9 pass m18 pass byp pass}} {
                error "inside: verdicts [verdicts $result]: [dict get $result steps]"
            }
            continue
        }
        foreach {step pattern} {
            hg  "*reading * below its lower limit * current * below its window *"
            m9  "*reading * below its lower limit * current * above its window *"
            m18 "*reading * above its upper limit * current * below its window *"
            byp "*reading * above its upper limit * current * above its window *"
        } {
            set reasons [join [dict get $result steps $step reasons] "; "]
            if {[dict get $result steps $step verdict] ne "fail" || ![string match $pattern $reasons]} {
                error "outside: $step gave [dict get $result steps $step verdict] with '$reasons'"
            }
        }
    }
}

test "recorded dead 18 dB device fails its step alone" {
    set result [kohtester::judge $::tester_plan [kohtester::read_readings [file join $::cases tester_dead_m18_tt.readings]]]
    if {[verdicts $result] ne {hg pass m9 pass m18 fail byp pass}} {
        error "verdicts [verdicts $result]"
    }
    set reasons [dict get $result steps m18 reasons]
    if {![string match "*reading*below its lower limit*current*below its window*" $reasons]} {
        error "m18 failed with '$reasons'"
    }
}

test "dead 18 dB device reading only 2.5 dB low is caught by its current" {
    set nominal $kohtester::nominal_db
    set gains [dict create hg $nominal m9 [expr {$nominal - 9}] m18 [expr {$nominal - 18 - 2.5}] byp -3.0]
    set result [kohtester::judge $::tester_plan [readings_at $gains [dict replace $::typical_currents m18 6.6]]]
    if {[verdicts $result] ne {hg pass m9 pass m18 fail byp pass}} {
        error "verdicts [verdicts $result]"
    }
    set reasons [dict get $result steps m18 reasons]
    if {[llength $reasons] != 1 || ![string match "current 6.600 mA below its window*" [lindex $reasons 0]]} {
        error "m18 failed with '$reasons'"
    }
}

test "swapped detector pins or a doubled reading fail" {
    set readings [kohtester::read_readings [file join $::cases walk_tt.readings]]
    set swapped {}
    set doubled {}
    dict for {step row} $readings {
        dict set swapped $step [dict merge $row [dict create nosignal_mv [expr {-[dict get $row nosignal_mv]}] \
            tone_mv [expr {-[dict get $row tone_mv]}]]]
        dict set doubled $step [dict merge $row [dict create tone_mv [expr {2 * [dict get $row tone_mv] - [dict get $row nosignal_mv]}]]]
    }
    set result [kohtester::judge $::tester_plan $swapped]
    if {[verdicts $result] ne {hg fail m9 fail m18 fail byp fail}} {
        error "swapped: verdicts [verdicts $result]"
    }
    if {![string match "*off the curve*" [dict get $result steps m9 reasons]]} {
        error "swapped m9 failed with '[dict get $result steps m9 reasons]'"
    }
    set result [kohtester::judge $::tester_plan $doubled]
    if {[verdicts $result] ne {hg pass m9 fail m18 fail byp fail}} {
        error "doubled: verdicts [verdicts $result]"
    }
}

test "garbled or cut readings are refused" {
    set good {"hg -30 0.23 156.46 15.27" "m9 -30 0.004 34.62 15.30" "m18 -12 0.006 161.68 15.30" "byp -12 -0.010 130.78 1.168"}
    kohtester::read_readings [write_readings good.readings $good]
    refused "*no end line*" {kohtester::read_readings [write_readings cut.readings $good ""]}
    refused "*no row for step byp*" {kohtester::read_readings [write_readings short.readings [lrange $good 0 2]]}
    refused "*line 3: unparsed value '34,62'*" {
        kohtester::read_readings [write_readings comma.readings [lreplace $good 1 1 "m9 -30 0.004 34,62 15.30"]]
    }
    refused "*line 5: expected 'STEP LEVEL_DBM*" {
        kohtester::read_readings [write_readings wide.readings [lreplace $good 3 3 "byp -12 -0.010 130.78"]]
    }
    refused "*step m18 read at -30 dBm*-12 dBm*" {
        kohtester::read_readings [write_readings level.readings [lreplace $good 2 2 "m18 -30 0.006 161.68 15.30"]]
    }
    refused "*a second row for step m9*" {
        kohtester::read_readings [write_readings twice.readings [linsert $good 2 "m9 -30 0.004 34.62 15.30"]]
    }
    refused "*unknown step 'm27'*" {
        kohtester::read_readings [write_readings step.readings [lreplace $good 2 2 "m27 -12 0.006 161.68 15.30"]]
    }
    refused "*current -15.27 mA is negative*" {
        kohtester::read_readings [write_readings sign.readings [lreplace $good 0 0 "hg -30 0.23 156.46 -15.27"]]
    }
    refused "*unparsed value 'nan'*" {
        kohtester::read_readings [write_readings nan.readings [lreplace $good 0 0 "hg -30 0.23 nan 15.27"]]
    }
    refused "*'hg -30 0.23 156.46 15.27' follows the end line*" {
        kohtester::read_readings [write_readings after.readings [lrange $good 1 end] "end\n[lindex $good 0]"]
    }
    refused "*cannot be opened*" {kohtester::read_readings [file join $::scratch none.readings]}

    # Cut the recorded file inside its last row
    set channel [open [file join $::cases walk_tt.readings] r]
    set text [read $channel]
    close $channel
    set path [file join $::scratch walk_cut.readings]
    truncated_copy [file join $::cases walk_tt.readings] $path [expr {[string length $text] - 6}]
    refused "*no end line*" {kohtester::read_readings $path}
    truncated_copy [file join $::cases walk_tt.readings] $path [expr {[string first "\nbyp " $text] + 11}]
    refused "*line 6: expected 'STEP LEVEL_DBM*" {kohtester::read_readings $path}
}

test "walk post writes and judges the tester's readings" {
    if {[info procs build_walk] eq ""} {
        error "build_walk from post.test is not loaded"
    }
    set folder [file join $::scratch walk_tester]
    set curve [file join $::scratch tester_curve.tsv]
    set channel [open $curve w]
    foreach row $::curve_rows {
        puts $channel [join $row \t]
    }
    close $channel
    set currents {hg 15.2 m9 15.1 m18 6.5 byp 1.1}
    build_walk $folder {v(load) v(detp) v(detn) i(vdd)} $::walk_gains $::walk_errors $::walk_nosignal $currents
    lassign [run_post walk_post.tcl -dir $folder -curve $curve] status output
    if {$status} {
        error "walk_post failed: $output"
    }
    set result [figures $output]
    near "tester_steps_passed" [dict get $result tester_steps_passed] 3 0
    near "tester_gain_diff_db" [dict get $result tester_gain_diff_db] 0 0.0002
    if {![regexp -line {^tester: m18 fail, .*current 6\.500 mA below its window} $output]} {
        error "no m18 failure in: $output"
    }

    # Check the file against the synthetic walk
    set readings [kohtester::read_readings [file join $folder walk.readings]]
    foreach step {hg m9 m18 byp} {
        near "$step no-signal" [dict get $readings $step nosignal_mv] [dict get $::walk_nosignal $step] 0.005
        near "$step current" [dict get $readings $step current_ma] [dict get $currents $step] 0.002
    }
}
