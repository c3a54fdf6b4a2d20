# Bench post-processing scripts

# Run a post script, returning its exit status and output
proc run_post {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set result [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# Interpolate a table row pair list at x
proc table_value {rows x} {
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lassign $left xa ya
        lassign $right xb yb
        if {$x >= $xa && $x <= $xb} {
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    error "$x lies off the table"
}

# Build a walk run folder from per-segment figures
#
# Each segment lasts 60 ns and is judged from 20 to 58 ns. Gains and the
# detector's error are in dB, no-signal readings in mV and currents in mA.
proc build_walk {folder names gains errors nosignal currents} {
    set pi [expr {acos(-1.0)}]
    file mkdir $folder
    set plan [open [file join $folder walk.segments] w]
    foreach role {load detp detn supply} name $names {
        puts $plan "vector $role $name"
    }

    set segments {}
    set start 0.0
    foreach {step kind level} {hg off none hg tone -30 m9 off none m9 tone -30
            m18 off none m18 tone -30 m18 tone_hi -12 byp off none byp tone -30 byp tone_hi -12} {
        puts $plan [format "step %s %s %.9e %.9e %s" $step $kind [expr {$start + 20e-9}] [expr {$start + 58e-9}] $level]
        lappend segments [list $step $kind $level $start]
        set start [expr {$start + 60e-9}]
    }
    close $plan

    expr {srand(3)}
    set time {}
    set load {}
    set detp {}
    set detn {}
    set supply {}
    set t 0.0
    while {$t <= $start + 1e-9} {
        set index [expr {min(int($t / 60e-9), [llength $segments] - 1)}]
        lassign [lindex $segments $index] step kind level
        set amplitude 0.0
        set reading [dict get $nosignal $step]
        if {$kind ne "off"} {
            set available [kohmeas::available_volts $level]
            set amplitude [expr {$available * pow(10, [dict get $gains $step,$kind] / 20.0)}]
            set detected [expr {1000 * $available * pow(10, ([dict get $gains $step,$kind] + [dict get $errors $step]) / 20.0)}]
            set reading [expr {$reading + [table_value $::curve_rows $detected]}]
        }
        lappend time $t
        lappend load [expr {0.9 + $amplitude * cos(2 * $pi * 500e6 * $t)}]
        lappend detp [expr {0.7 + $reading / 2000.0}]
        lappend detn [expr {0.7 - $reading / 2000.0}]
        lappend supply [expr {-[dict get $currents $step] / 1000.0}]
        set t [expr {$t + 5e-12 + 10e-12 * rand()}]
    }
    set vectors [dict create time $time]
    foreach name $names wave [list $load $detp $detn $supply] {
        dict set vectors $name $wave
    }
    kohmeas::write_raw [file join $folder walk.raw] \
        [list [dict create plotname "Transient Analysis" names [list time {*}$names] vectors $vectors]]
}

set walk_gains {hg,tone 15.0 m9,tone 6.2 m18,tone -3.1 m18,tone_hi -3.4 byp,tone -2.5 byp,tone_hi -2.6}
set walk_errors {hg 0.2 m9 -0.4 m18 0.7 byp -0.3}
set walk_nosignal {hg 3.0 m9 2.5 m18 3.5 byp 1.0}
set walk_currents {hg 12.0 m9 11.5 m18 10.8 byp 0.9}

test "iip3 post on a cubic stage from ngspice" {
    set folder [file join $::scratch iip3]
    file mkdir $folder
    file copy [file join $::cases iip3_cubic.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b iip3_cubic.sp" >& [file join $folder ngspice.log]
    lassign [run_post iip3_post.tcl $folder] status output
    if {$status} {
        error "iip3_post failed: $output"
    }
    set result [figures $output]
    foreach {step level a1 a3} {hg -30 4.0 -533.3333333333 m18 -15 0.5 -2.108185106778920} {
        set amplitude [kohmeas::available_volts $level]
        set fund [expr {$a1 * $amplitude + 9.0 / 4 * $a3 * $amplitude ** 3}]
        set product [expr {3.0 / 4 * abs($a3) * $amplitude ** 3}]
        near "${step}_iip3_dbm" [dict get $result ${step}_iip3_dbm] [expr {$level + 10 * log10($fund / $product)}] 0.05
    }

    # Refuse a missing level and an uneven window
    file rename [file join $folder iip3_m18_hi.raw] [file join $folder moved.raw]
    lassign [run_post iip3_post.tcl $folder] status output
    if {!$status || ![string match "*m18*iip3_m18_hi.raw*cannot be opened*" $output]} {
        error "missing raw file gave status $status: $output"
    }
    file rename [file join $folder moved.raw] [file join $folder iip3_m18_hi.raw]
    set channel [open [file join $folder iip3.tones] a]
    puts $channel "t1 110.5e-9"
    close $channel
    lassign [run_post iip3_post.tcl $folder] status output
    if {!$status || ![string match "*not a whole number*" $output]} {
        error "uneven window gave status $status: $output"
    }
}

test "walk post on a synthetic walk" {
    set folder [file join $::scratch walk]
    build_walk $folder {v(load) v(detp) v(detn) i(vmeter)} $::walk_gains $::walk_errors $::walk_nosignal $::walk_currents
    set curve [file join $::scratch walk_curve.tsv]
    set channel [open $curve w]
    puts $channel "# out_mv reading_mv"
    foreach row $::curve_rows {
        puts $channel [join $row \t]
    }
    close $channel
    lassign [run_post walk_post.tcl -dir $folder -curve $curve] status output
    if {$status} {
        error "walk_post failed: $output"
    }
    set result [figures $output]
    foreach step {hg m9 m18 byp} {
        set kind [expr {$step in {m18 byp} ? "tone_hi" : "tone"}]
        set level [expr {$step in {m18 byp} ? -12 : -30}]
        set gain [dict get $::walk_gains $step,$kind]
        set detected [expr {1000 * [kohmeas::available_volts $level] * pow(10, ($gain + [dict get $::walk_errors $step]) / 20.0)}]
        near "${step}_gain_db" [dict get $result ${step}_gain_db] [dict get $::walk_gains $step,tone] 0.01
        near "${step}_det_gain_db" [dict get $result ${step}_det_gain_db] [expr {$gain + [dict get $::walk_errors $step]}] 0.01
        near "${step}_reading_mv" [dict get $result ${step}_reading_mv] [table_value $::curve_rows $detected] 0.005
        near "${step}_current_ma" [dict get $result ${step}_current_ma] [dict get $::walk_currents $step] 0.002
    }
    near "steps_met" [dict get $result steps_met] 4 0
    near "det_error_db" [dict get $result det_error_db] 0.7 0.01
}

test "walk post with renamed vectors and a step off nominal" {
    set folder [file join $::scratch walk_renamed]
    set gains [dict replace $::walk_gains m9,tone 7.5]
    build_walk $folder {v(xdut.out) v(xdut.dp) v(xdut.dn) i(vsupply)} $gains $::walk_errors $::walk_nosignal $::walk_currents
    set ::env(SIGNOFF_DIR) $folder
    set ::env(KOHSTEP_DETECTOR_CURVE) [file join $::scratch walk_curve.tsv]
    lassign [run_post walk_post.tcl] status output
    unset ::env(SIGNOFF_DIR) ::env(KOHSTEP_DETECTOR_CURVE)
    if {$status} {
        error "walk_post failed: $output"
    }
    set result [figures $output]
    near "m9_gain_db" [dict get $result m9_gain_db] 7.5 0.01
    near "steps_met" [dict get $result steps_met] 3 0
}

test "walk post refuses a missing segment or table" {
    set folder [file join $::scratch walk]
    set curve [file join $::scratch walk_curve.tsv]
    lassign [run_post walk_post.tcl -dir $folder -curve [file join $::scratch none.tsv]] status output
    if {!$status || ![string match "*none.tsv*cannot be opened*" $output]} {
        error "missing table gave status $status: $output"
    }

    # Drop one segment from the plan
    set channel [open [file join $folder walk.segments] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder walk.segments] w]
    puts -nonewline $channel [regsub -line {^step byp tone_hi .*$} $text ""]
    close $channel
    lassign [run_post walk_post.tcl -dir $folder -curve $curve] status output
    if {!$status || ![string match "*no 'tone_hi' segment for step byp*" $output]} {
        error "missing segment gave status $status: $output"
    }
}
