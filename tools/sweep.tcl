#!/usr/bin/env tclsh
# Whole-range sweep

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root meas]
package require kohmeas
package require md5
source [file join $root tools walks.tcl]

set config tools/kohstep_sweep.toml
set work build/sweep
set table doc/sweep.txt
set samples 5

# Read the options
set jobs 8
set subset ""
set walks 8
foreach {option value} $argv {
    switch -- $option {
        --jobs { set jobs $value }
        --corners { set subset $value }
        --walks { set walks $value }
        default {
            puts stderr "usage: tclsh tools/sweep.tcl ?--jobs N? ?--corners A,B? ?--walks N?"
            exit 2
        }
    }
}
foreach {name value} [list --jobs $jobs --walks $walks] {
    if {![string is integer -strict $value] || $value < 0 || ($name eq "--jobs" && $value < 1)} {
        puts stderr "sweep: $name takes a count, not '$value'"
        exit 2
    }
}

# Columns of the table: row, bench, heading
set columns {
    hg_gain         ac      hg_gain
    hg_nf           noise   hg_nf
    s11             ac      s11
    step9           ac      step9
    step18          ac      step18
    bypass_min      ac      byp_min
    bypass_max      ac      byp_max
    stability_k     stab    K
    stability_delta stab    delta
    startup         startup start_mA
    power           startup power_mW
    loop_pm         loop    loop_pm
}
set walk_rows {function detector}

# These rows print at every combination but stay out of the table. The
# stretch row repeats the s11 figure, and function_tt repeats function.
set ignored {s11_stretch function_tt detector_mismatch}

# Architecture budgets of the block decks, which have no row
set budgets {
    buffer   {gain_500_db {min -1.5} }
    detector {amp1_error_db {abs 1.5} amp2_error_db {abs 1.5} pin_settle_amp2_ns {max 100}}
}

# Split a TOML file into the bodies of one kind of table array
proc tables {file kind} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set bodies {}
    foreach chunk [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        lappend bodies [lindex [split [string map {"\n\[" \x02} $chunk] \x02] 0]
    }
    return $bodies
}

# Read one key of a table body
proc key {body name} {
    if {![regexp -line "^$name\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
        error "a corner has no $name"
    }
    return $value
}

# Read the combinations
set combinations {}
foreach body [tables $config corner] {
    set name [key $body name]
    dict set combinations $name [dict create process [key $body process] vdd [key $body vdd] \
        temp [key $body temp] res [key $body res] cap [key $body cap]]
}
if {[dict size $combinations] == 0} {
    puts stderr "sweep: $config holds no corner"
    exit 1
}
if {$subset ne ""} {
    set chosen [dict create]
    foreach name [split $subset ", "] {
        if {$name eq ""} {
            continue
        }
        if {![dict exists $combinations $name]} {
            puts stderr "sweep: $name is not a corner of $config"
            exit 2
        }
        dict set chosen $name [dict get $combinations $name]
    }
    set combinations $chosen
}
set names [dict keys $combinations]

# Check the inputs that no target here builds
foreach file {/usr/bin/time build/layout/lna_core.sim.spice build/layout/lna_core.gds
        build/logic/lna_ctrl.vvp data/detector_curve.tsv} {
    if {![file exists $file]} {
        puts stderr "sweep: $file is missing (make cosim layout, make detector-curve)"
        exit 1
    }
}

# Fingerprint the circuits, to catch a change during the run
proc fingerprint {} {
    set result {}
    foreach file [lsort [concat [glob spice/*.spice] [list build/layout/lna_core.sim.spice]]] {
        lappend result $file [md5::md5 -hex -file $file]
    }
    return $result
}
set before [fingerprint]
set commit [exec git rev-parse --short HEAD]
set modified [exec git status --porcelain -- spice layout benches tools/kohstep_sweep.toml signoff/kohstep.toml]

# Copy a block deck with the combination's sections, supply and temperature
proc block_deck {deck combination folder} {
    global root
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.lib\s+(\S+)/sky130\.lib\.spice\s+tt\s*$} $text line combined]} {
        error "$deck: no .lib line with the tt section"
    }
    set process [dict get $combination process]
    set res [dict get $combination res]
    set cap [dict get $combination cap]
    set header [list \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $combined/continuous/parameters_fet_$process.spice" \
        ".include $combined/continuous/parameters_res_$res.spice" \
        ".include $combined/continuous/parameters_cap_$cap.spice"]
    foreach model {global fet bjt diodes resistors capacitors} {
        lappend header ".include $combined/continuous/models_$model.spice"
    }
    lappend header ".include $combined/corners/$process.spice" \
        ".include $combined/corners/$process/specialized_cells.spice" \
        ".include $combined/rescap/res_${res}__cap_$cap.spice" \
        ".include $combined/rescap/res_${res}__cap_${cap}__lin.spice"
    set text [string map [list $line [join $header \n]] $text]

    # Replace the pinned temperature, supply and relative paths
    foreach {pattern replacement} [list \
            {(?n)^\.temp\s+\S+$} ".temp [dict get $combination temp]" \
            {(?n)^(\.param\s.*\m)vdd=1\.8\M} "\\1vdd=[dict get $combination vdd]" \
            {(?n)^(\.include\s+)\.\./\.\./} "\\1$root/"] {
        if {![regsub -all $pattern $text $replacement text]} {
            error "$deck: nothing matches $pattern"
        }
    }
    file mkdir $folder
    set copy [file join $folder [file tail $deck]]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# Read a whole file
proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Collect the "name = number" figures of a log, the last of each name
proc figures {text} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^([A-Za-z_]\w*) = (\S+)\s*$} $text] {
        if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Read signoff's verdict lines, one a row
#
# A line reads "row NAME, STATUS on the NETLIST: VALUE UNIT (LIMIT) at WHERE",
# and a row with samples adds "; N values from A to B".
proc verdicts {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^row (\S+), ([^:]*): (.*)$} $line -> row status rest]} {
            continue
        }
        set value ""
        set limit ""
        set where ""
        regexp {^(\S+)} $rest -> value
        regexp {\(([^)]*)\)} $rest -> limit
        regexp {\) at ([^;]+)} $rest -> where
        dict set result $row [dict create status [lindex $status 0] netlist [lrange $status 3 end] \
            value $value limit $limit where [string trim $where] line $line]
    }
    return $result
}

# Read signoff's figure lines of one bench at one combination
proc bench_figures {text bench name} {
    set result [dict create]
    if {[regexp -line "^$bench $name: (.*)\$" $text -> list]} {
        foreach pair [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                dict set result $figure $value
            }
        }
    }
    return $result
}

# Give the distance of a value inside the limit that signoff printed, for
# ranking only, negative outside
proc margin {value limit} {
    set distances {}
    if {[regexp {at least (\S+?),?(?:\s|$)} $limit -> low]} {
        lappend distances [expr {$value - $low}]
    }
    if {[regexp {at most (\S+?),?(?:\s|$)} $limit -> high]} {
        lappend distances [expr {$high - $value}]
    }
    if {![llength $distances] || ![string is double -strict $value]} {
        error "no margin from '$value' against '$limit'"
    }
    return [tcl::mathfunc::min {*}$distances]
}

# Run jobs, at most $jobs at once
#
# Each job is a dict with a label, a command and a log. The command's CPU
# time is taken by /usr/bin/time, which counts the simulators under signoff.
set queue {}
set running 0
set finished {}
set cpu_seconds 0.0

proc enqueue {label command log} {
    global queue
    lappend queue [dict create label $label command $command log $log]
}

proc launch {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set log [dict get $job log]
        file mkdir [file dirname $log]
        file delete -force $log.time
        set command [list /usr/bin/time -f "%U %S" -o $log.time {*}[dict get $job command]]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set job output [open $log w]
        dict set job started [clock milliseconds]
        fileevent $channel readable [list job_event $channel $job]
        incr running
        puts "sweep: start [dict get $job label]"
    }
}

proc job_event {channel job} {
    global running finished cpu_seconds
    puts -nonewline [dict get $job output] [read $channel]
    if {![eof $channel]} {
        return
    }
    close [dict get $job output]
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    incr running -1
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    set cpu 0.0
    set timing [dict get $job log].time
    set last ""
    if {[file exists $timing]} {
        set last [lindex [split [string trim [slurp $timing]] \n] end]
    }
    if {[regexp {^(\S+) (\S+)$} $last -> user system]} {
        set cpu [expr {$user + $system}]
    } else {
        lappend ::failures "[dict get $job label]: no CPU time in $timing"
    }
    set cpu_seconds [expr {$cpu_seconds + $cpu}]
    dict set job status $status
    dict set job seconds $seconds
    dict set job cpu $cpu
    lappend finished $job
    puts [format "sweep: done %s (%.0f s, %.0f s CPU%s)" [dict get $job label] $seconds $cpu \
        [expr {$status ? ", exit status non-zero" : ""}]]
    launch
}

proc run_queue {} {
    global running queue
    launch
    while {$running || [llength $queue]} {
        vwait running
    }
}

# Queue the short benches and the block decks at every combination
#
# One signoff call a combination keeps its verdict lines to that combination,
# because a call over several corners prints only the worst of each row. ac
# gets a call of its own, since --samples gives every bench of a call samples.
set failures {}
set started [clock milliseconds]
set short_commands [list \
    "signoff sim $config ac --corner COMBINATION --samples $samples -j 1 --out $work/ac/COMBINATION" \
    "signoff sim $config noise stab startup loop --corner COMBINATION -j 1 --out $work/short/COMBINATION"]
foreach name $names {
    enqueue "ac $name" [list signoff sim $config ac --corner $name --samples $samples -j 1 \
        --out $work/ac/$name] $work/ac/$name.log
    enqueue "short $name" [list signoff sim $config noise stab startup loop --corner $name -j 1 \
        --out $work/short/$name] $work/short/$name.log
}
foreach name $names {
    foreach block {buffer detector} {
        if {[catch {block_deck benches/blocks/$block.sp [dict get $combinations $name] $work/blocks/$name} copy]} {
            lappend failures "$block $name: $copy"
            continue
        }
        # Run in the copy's folder, where ngspice leaves its model check files
        enqueue "$block $name" [list env -C [file dirname $copy] ngspice -b [file tail $copy]] \
            [file rootname $copy].log
    }
}
run_queue

# Check that each bench of a signoff call ran at the combination
#
# signoff sim exits non-zero for a missed row as well as for a failed run, so
# read its summary line of each bench, which holds either the figures or the
# fault of the run that failed.
proc run_problems {text benches name} {
    set problems {}
    foreach bench $benches {
        set lines [regexp -all -inline -line "^$bench $name\\M\[^:\]*: .*\$" $text]
        if {![llength $lines]} {
            lappend problems "$bench printed no summary line"
        }
        foreach line $lines {
            regexp {^[^:]*: (.*)$} $line -> body
            if {![regexp {^\w+=} $body] || [regexp {runs failed|=none\M} $body]} {
                lappend problems "run failed: $line"
            }
        }
    }
    return $problems
}

# Read the verdicts of the short benches
set known [concat $walk_rows $ignored]
foreach {row bench heading} $columns {
    lappend known $row
}
set results [dict create]
foreach name $names {
    set found [dict create]
    foreach {group benches} {ac {ac} short {noise stab startup loop}} {
        set log $work/$group/$name.log
        if {![file exists $log]} {
            lappend failures "$group $name: no log at $log"
            continue
        }
        set text [slurp $log]
        foreach problem [run_problems $text $benches $name] {
            lappend failures "$group $name: $problem (see $log)"
        }
        set found [dict merge $found [verdicts $text]]
    }
    foreach row [dict keys $found] {
        if {$row ni $known} {
            lappend failures "short $name: row $row has no column in the sweep"
        }
    }
    foreach {row bench heading} $columns {
        if {![dict exists $found $row]} {
            lappend failures "$bench $name: signoff printed no verdict for $row (see $work/[expr {$bench eq "ac" ? "ac" : "short"}]/$name.log)"
            continue
        }
        set verdict [dict get $found $row]
        if {![string is double -strict [dict get $verdict value]]} {
            lappend failures "$bench $name: $row reads '[dict get $verdict value]', not a number"
            continue
        }
        dict set results $name $row $verdict
    }
}

# Read the block decks
set curve [::kohmeas::read_curve data/detector_curve.tsv]
set block_results [dict create]
foreach job $finished {
    lassign [dict get $job label] block name
    if {$block ni {buffer detector}} {
        continue
    }
    set log [dict get $job log]
    set text [slurp $log]
    if {[dict get $job status] || [regexp -line {^.*(Error|error:).*$} $text problem]} {
        lappend failures "$block $name: ngspice failed (see $log)"
        continue
    }
    set values [figures $text]
    if {$block eq "detector"} {
        foreach level {1 2} {
            set reading reading_amp${level}_mv
            set actual amp${level}_out_mv
            if {[dict exists $values $reading] && [dict exists $values $actual]} {
                if {[catch {::kohmeas::curve_amplitude $curve [dict get $values $reading] 0} derived]} {
                    lappend failures "$block $name: $derived"
                    continue
                }
                dict set values amp${level}_error_db [expr {20 * log10($derived / [dict get $values $actual])}]
            }
        }
    }
    dict for {figure budget} [dict get $budgets $block] {
        if {![dict exists $values $figure]} {
            lappend failures "$block $name: no $figure (see $log)"
            continue
        }
        dict set block_results $name $figure [dict get $values $figure]
    }
}

# Rank by the least step margin
#
# The walk judges every step's gain window, so take the least distance of
# hg_gain, step9 and step18 inside the limits that signoff printed.
set step_margins {}
set step_rows [dict create]
foreach name $names {
    set least ""
    foreach row {hg_gain step9 step18} {
        if {![dict exists $results $name $row]} {
            set least ""
            break
        }
        set verdict [dict get $results $name $row]
        if {[catch {margin [dict get $verdict value] [dict get $verdict limit]} distance]} {
            lappend failures "short $name: $row $distance"
            set least ""
            break
        }
        if {$least eq "" || $distance < [lindex $least 1]} {
            set least [list $row $distance]
        }
    }
    if {$least eq ""} {
        lappend failures "walk choice: no step margin at $name"
        continue
    }
    lappend step_margins $name [lindex $least 1]
    dict set step_rows $name $least
}

# Gather the extremes that add a walk
#
# Each must be read at every combination, because the worst of a part would
# not be the sweep's worst. The detector error is the larger of its two levels.
set extremes {}
foreach {reason sense source figure} {
        loop     min verdict loop_pm
        noise    max verdict hg_nf
        detector max block   detector_error} {
    set pairs {}
    foreach name $names {
        if {$source eq "verdict" && [dict exists $results $name $figure]} {
            lappend pairs $name [dict get $results $name $figure value]
        } elseif {$source eq "block" && [dict exists $block_results $name amp1_error_db]
                && [dict exists $block_results $name amp2_error_db]} {
            lappend pairs $name [expr {max(abs([dict get $block_results $name amp1_error_db]),
                abs([dict get $block_results $name amp2_error_db]))}]
        } else {
            lappend failures "walk choice: no $figure figure at $name, so no $reason walk"
            set pairs {}
            break
        }
    }
    if {[llength $pairs]} {
        lappend extremes $reason $sense $pairs
    }
}

# Choose the walks
if {[catch {::walks::choose $walks $step_margins $extremes} chosen]} {
    lappend failures $chosen
    set chosen [dict create]
}
set walked [dict keys $chosen]
set reason_words {
    steps    "least step margin"
    loop     "least loop phase margin"
    noise    "worst high-gain NF"
    detector "largest detector block error"
}
set detector_levels {amp1_error_db "20 mV" amp2_error_db "75 mV"}

# Give the reasons of one walk with the figures behind them
proc reasons {name} {
    global chosen reason_words step_rows block_results detector_levels
    set words {}
    foreach pair [dict get $chosen $name] {
        lassign $pair reason value
        switch -- $reason {
            steps { set figure [format "%s, %.3f dB" [lindex [dict get $step_rows $name] 0] $value] }
            loop { set figure [format "loop_pm %.2f deg" $value] }
            noise { set figure [format "hg_nf %.3f dB" $value] }
            detector {
                set figure [format "%.3f dB" $value]
                dict for {level amplitude} $detector_levels {
                    set error [dict get $block_results $name $level]
                    if {abs($error) == $value} {
                        set figure [format "%+.3f dB at %s" $error $amplitude]
                        break
                    }
                }
            }
        }
        lappend words "[dict get $reason_words $reason] ($figure)"
    }
    return [join $words ", "]
}
puts "sweep: walks at [llength $walked] combinations"
foreach name $walked {
    puts "  $name: [reasons $name]"
}

# Run the walk at the chosen combinations
foreach name $walked {
    enqueue "walk $name" [list signoff sim $config walk --corner $name --samples 0 -j 1 \
        --out $work/walk/$name] $work/walk/$name.log
}
run_queue
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

# Read the walk verdicts and figures
set walk_figures {hg_gain_db m9_gain_db m18_gain_db byp_gain_db}
set walk_results [dict create]
foreach name $walked {
    set log $work/walk/$name.log
    if {![file exists $log]} {
        lappend failures "walk $name: no log at $log"
        continue
    }
    set text [slurp $log]
    foreach problem [run_problems $text walk $name] {
        lappend failures "walk $name: $problem (see $log)"
    }
    set found [verdicts $text]
    foreach row $walk_rows {
        if {![dict exists $found $row]} {
            lappend failures "walk $name: signoff printed no verdict for $row (see $log)"
            continue
        }
        dict set walk_results $name $row [dict get $found $row]
    }
    set values [bench_figures $text walk $name]
    foreach figure $walk_figures {
        if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
            lappend failures "walk $name: no $figure in signoff's summary line (see $log)"
        }
    }
    dict set walk_results $name figures $values
}

# Judge a block figure against its budget
proc within {value budget} {
    dict for {bound limit} $budget {
        switch -- $bound {
            min { if {$value < $limit} { return 0 } }
            max { if {$value > $limit} { return 0 } }
            abs { if {abs($value) > $limit} { return 0 } }
        }
    }
    return 1
}

# Format a verdict as a table cell, marked where signoff judged it failed
proc cell {verdict width} {
    set value [dict get $verdict value]
    if {[string is integer -strict $value]} {
    } elseif {[string is double -strict $value]} {
        set value [format %.[expr {abs($value) >= 100 ? 1 : 3}]f $value]
    }
    set mark [expr {[dict get $verdict status] eq "met" ? " " : "*"}]
    return [format "%${width}s" "$value$mark"]
}

# Write the header
set lines {}
lappend lines "Generated by make sweep (tclsh tools/sweep.tcl), do not edit."
lappend lines "Command: tclsh tools/sweep.tcl --jobs $jobs[expr {$subset eq "" ? "" : " --corners $subset"}] --walks $walks"
lappend lines "Commit $commit[expr {$modified eq "" ? "" : " with uncommitted changes to [join [lsort -unique [lmap line [split $modified \n] {lindex $line end}]] {, }]"}]."
lappend lines "Ran: [lindex $short_commands 0]"
lappend lines "     [lindex $short_commands 1]"
lappend lines "     signoff sim $config walk --corner COMBINATION --samples 0 -j 1 --out $work/walk/COMBINATION"
lappend lines "     ngspice -b on copies of benches/blocks/buffer.sp and detector.sp with each combination's sections"
lappend lines [format "%d combinations%s, %d at a time, %.1f minutes of wall time, %.0f CPU minutes." \
    [llength $names] [expr {$subset eq "" ? "" : " ($subset)"}] $jobs $minutes [expr {$cpu_seconds / 60.0}]]
if {[fingerprint] ne $before} {
    lappend lines "The circuits changed during the run (spice/ or build/layout/lna_core.sim.spice), so the figures mix two versions."
}
lappend lines ""
lappend lines "A combination is named process_supply_temperature_passives (lv 1.62 V, hv 1.98 V, cold -40 C, hot 85 C,"
lappend lines "res and cap both low or both high). lna_core is extracted from build/layout, the other blocks are schematics,"
lappend lines "which is why signoff labels its verdicts \"on the schematic\". Each figure is signoff's worst at the combination,"
lappend lines "over $samples mismatch samples for step9 and step18 and over both ramps (1 and 1000 us) for startup, and * marks"
lappend lines "a row that signoff judged missed. The power row holds at typical only and is judged here against the same"
lappend lines "30 mW. The iip3 and model benches were not run."

# Name the walked combinations and the figure that chose each
lappend lines ""
lappend lines "The walk ran at [llength $walked] combinations, chosen from this sweep's figures: the $walks with the least"
lappend lines "margin of hg_gain, step9 or step18, the least loop_pm, the worst hg_nf and the largest detector block error"
lappend lines "(either level), each walked once."
foreach name $walked {
    lappend lines [format "  %-17s %s" $name [reasons $name]]
}
if {![llength $walked]} {
    lappend lines "  none"
}

# Write the table of the short benches
lappend lines ""
set header [format %-17s Combination]
foreach {row bench heading} $columns {
    append header [format %9s $heading]
}
lappend lines $header [string repeat - [string length $header]]
foreach name $names {
    set line [format %-17s $name]
    foreach {row bench heading} $columns {
        if {[dict exists $results $name $row]} {
            append line [cell [dict get $results $name $row] 9]
        } else {
            append line [format %9s "failed!"]
        }
    }
    lappend lines $line
}

# Write the walk lines
lappend lines ""
lappend lines "Walk at the combinations named above (signoff sim --samples 0)."
set header [format "%-17s %-17s%9s%9s%9s%9s%9s%9s" Combination "Step margin" steps det_dB hg_dB m9_dB m18_dB byp_dB]
lappend lines $header [string repeat - [string length $header]]
foreach name $walked {
    set least ?
    if {[dict exists $step_rows $name]} {
        lassign [dict get $step_rows $name] row distance
        set least [format "%s %.3f dB" $row $distance]
    }
    set line [format "%-17s %-17s" $name $least]
    foreach {verdict_row width} {function 9 detector 9} {
        if {[dict exists $walk_results $name $verdict_row]} {
            append line [cell [dict get $walk_results $name $verdict_row] $width]
        } else {
            append line [format %${width}s "failed!"]
        }
    }
    foreach figure $walk_figures {
        set value "failed!"
        if {[dict exists $walk_results $name figures $figure]} {
            set value [dict get $walk_results $name figures $figure]
            if {[string is double -strict $value]} {
                set value [format %.2f $value]
            }
        }
        append line [format %9s $value]
    }
    lappend lines $line
}

# Write the block decks beside their budgets
lappend lines ""
lappend lines "Block decks under plain ngspice, held to the architecture's budgets (no row), * beyond the budget."
lappend lines "The detector figures are the amplitude read back through data/detector_curve.tsv against the one on out."
set header [format "%-17s %12s %14s %14s %14s" Combination "buffer_dB" "det_20mV_dB" "det_75mV_dB" "pin_settle_ns"]
lappend lines $header
lappend lines [format "%-17s %12s %14s %14s %14s" Budget "-1.5 or more" "within 1.5" "within 1.5" "100 or less"]
lappend lines [string repeat - [string length $header]]
set block_columns {buffer gain_500_db 12 detector amp1_error_db 14 detector amp2_error_db 14 detector pin_settle_amp2_ns 14}
set block_misses {}
foreach name $names {
    set line [format %-17s $name]
    foreach {block figure width} $block_columns {
        if {![dict exists $block_results $name $figure]} {
            append line [format " %${width}s" "failed!"]
            continue
        }
        set value [dict get $block_results $name $figure]
        set mark " "
        if {![within $value [dict get $budgets $block $figure]]} {
            set mark "*"
            lappend block_misses [format "%s %s %.3f at %s (budget)" $block $figure $value $name]
        }
        append line [format " %${width}s" [format %.3f $value]$mark]
    }
    lappend lines $line
}

# List every miss
set misses {}
foreach name $names {
    foreach {row bench heading} $columns {
        if {[dict exists $results $name $row] && [dict get $results $name $row status] ne "met"} {
            set verdict [dict get $results $name $row]
            set note [expr {$row eq "power" ? " (the row holds at typical only)" : ""}]
            lappend misses "$row [dict get $verdict value] at [dict get $verdict where]$note"
        }
    }
}
foreach name $walked {
    foreach row $walk_rows {
        if {[dict exists $walk_results $name $row] && [dict get $walk_results $name $row status] ne "met"} {
            set verdict [dict get $walk_results $name $row]
            lappend misses "$row [dict get $verdict value] at [dict get $verdict where]"
        }
    }
}
lappend lines ""
lappend lines "Misses ([llength $misses] judged by signoff, [llength $block_misses] beyond a block budget):"
foreach miss [concat $misses $block_misses] {
    lappend lines "  $miss"
}
if {![llength $misses] && ![llength $block_misses]} {
    lappend lines "  none"
}
if {[llength $failures]} {
    lappend lines "" "Failed runs:"
    foreach failure $failures {
        lappend lines "  $failure"
    }
}

# Write and print it
set channel [open $table w]
set lines [lmap line $lines {string trimright $line}]
puts $channel [join $lines \n]
close $channel
puts ""
puts [join $lines \n]
puts ""
puts "sweep: wrote $table"
if {[llength $failures]} {
    puts "sweep: [llength $failures] runs failed"
    exit 1
}
