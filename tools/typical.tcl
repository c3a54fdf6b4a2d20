#!/usr/bin/env tclsh
# kohstep results at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/kohstep.toml
set jobs 1

# Start the longest benches first
set benches {walk iip3 flow model startup ac loop noise stab rtl}
foreach {option value} $argv {
    switch -- $option {
        --config { set config $value }
        --jobs { set jobs $value }
        --benches { set benches [split $value ,] }
        default { puts stderr "typical: unknown option $option"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "typical: --jobs needs a positive count, not '$jobs'"
    exit 2
}
set name [file rootname [file tail $config]]

# Keep the mismatch samples of ac only, because its 20 runs take seconds. One walk
# run took 294 s at tt in this script with 2 at a time, so its 20 samples are left out.
set sampled {ac}

set start [clock milliseconds]
set queue $benches
set running 0
set failed {}
set outputs [dict create]
set seconds [dict create]

proc elapsed {since} {
    return [expr {([clock milliseconds] - $since) / 1000.0}]
}

# Start the next bench in the queue
proc launch {} {
    global queue running config sampled outputs seconds
    set bench [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set command [list signoff sim $config $bench --corner tt -j 1]
    if {$bench ni $sampled} {
        lappend command --samples 0
    }
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    dict set outputs $bench {}
    dict set seconds $bench [clock milliseconds]
    fileevent $pipe readable [list collect $pipe $bench]
    incr running
    puts "typical: started $bench ([join $command])"
    flush stdout
}

# Gather a bench's output and note when it ends
proc collect {pipe bench} {
    global running failed outputs seconds
    while {[gets $pipe line] >= 0} {
        dict lappend outputs $bench $line
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message]} {
        set status failed
        lappend failed $bench
    }
    dict set seconds $bench [elapsed [dict get $seconds $bench]]
    incr running -1
    puts [format "typical: %s %s after %.0f s" $bench $status [dict get $seconds $bench]]
    flush stdout
    set ::changed 1
}

# Run the benches side by side
puts "typical: at tt from $config, $jobs at a time: [join $benches {, }]"
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        launch
    }
    vwait ::changed
}

# Name the netlists that a bench simulated
proc netlists {folder fallback} {
    set extracted {}
    set schematic {}
    foreach file [lsort [glob -nocomplain -directory $folder/netlists *.spice]] {
        set cell [file rootname [file tail $file]]
        # Kit cells of the fixture are left out
        if {[string match sky130_* $cell]} {
            continue
        }
        if {[regexp {^(.*)\.schematic$} $cell -> cell]} {
            lappend schematic $cell
            continue
        }
        set channel [open $file]
        set title [gets $channel]
        close $channel
        if {[string match -nocase *extracted* $title]} {
            lappend extracted $cell
        } else {
            lappend schematic "$cell (?)"
        }
    }
    foreach cell $schematic {
        dict set ::schematics $cell 1
    }
    if {[llength $extracted] && [llength $schematic]} {
        return "[join $extracted {, }] extracted, others schematic"
    } elseif {[llength $extracted]} {
        return "[join $extracted {, }] extracted"
    } elseif {[llength $schematic]} {
        return schematic
    }
    return $fallback
}

# Read each bench's rows
set rows {}
set problems {}
set schematics [dict create]
foreach bench $benches {
    set folder build/signoff/$name.sim.$bench
    set output [dict get $outputs $bench]
    if {[file isdirectory $folder]} {
        set channel [open $folder/typical.log w]
        puts $channel [join $output "\n"]
        close $channel
    }
    if {$bench in $failed} {
        puts "typical: signoff sim $bench failed, its last lines:"
        foreach line [lrange $output end-9 end] {
            puts "  $line"
        }
        lappend problems "$bench: signoff sim failed"
    }

    # Take the row lines that signoff printed
    set printed {}
    foreach line $output {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\S+), [^:]+: (\S+)} $line -> row worst]} {
            lappend problems "$bench: unread line '$line'"
            continue
        }
        lappend printed [list $row $worst]
    }

    # Take the table that signoff left, in the same order
    set entries {}
    set table $folder/spec/table.md
    if {![file exists $table]} {
        lappend problems "$bench: no $table"
        continue
    }
    set channel [open $table]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        lappend problems "$bench: unexpected header in $table"
        continue
    }
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string map {"\\|" "\x01"} $line] |] {string trim $cell}]
        if {[llength $cells] != 10} {
            lappend problems "$bench: unread line '$line' in $table"
            continue
        }
        lappend entries [lrange $cells 1 8]
    }
    if {[llength $entries] != [llength $printed]} {
        lappend problems "$bench: signoff printed [llength $printed] rows and $table holds [llength $entries]"
        continue
    }

    # Count the values of each row
    set counts [dict create]
    set labels [dict create]
    set values $folder/spec/values.csv
    if {![file exists $values]} {
        lappend problems "$bench: no $values"
        continue
    }
    set channel [open $values]
    set header [gets $channel]
    if {$header ne "row,where,value,unit,netlist"} {
        lappend problems "$bench: unexpected header '$header' in $values"
    }
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            lappend problems "$bench: unread line '$line' in $values"
            continue
        }
        lassign $fields row where value unit netlist
        dict incr counts $row
        dict set labels $row $netlist
    }
    close $channel

    # Join the printed rows with the table
    foreach pair $printed entry $entries {
        lassign $pair row printed_worst
        lassign $entry about limit worst unit where least greatest status
        if {![string is double -strict $worst] || ![string is double -strict $printed_worst]
                || abs($worst - $printed_worst) > 1e-3 * max(abs($worst), 1e-9) + 1e-12} {
            lappend problems "$bench: row $row printed $printed_worst but $table holds $worst"
            continue
        }
        if {![dict exists $counts $row]} {
            lappend problems "$bench: row $row is printed but not in $values"
            continue
        }
        set range $least
        if {$greatest ne $least} {
            set range "$least to $greatest"
        }
        if {[dict get $counts $row] > 1} {
            append range " ([dict get $counts $row])"
        }
        set verdict [lindex $status 0]
        if {[string match *stretch* $status]} {
            append verdict " (stretch)"
        }
        set netlist [netlists $folder [dict get $labels $row]]
        lappend rows [list $row $bench $worst $range $limit $unit $verdict $netlist]
    }
    foreach row [dict keys $counts] {
        if {$row ni [lmap pair $printed {lindex $pair 0}]} {
            lappend problems "$bench: row $row is in $values but signoff printed no verdict for it"
        }
    }
    if {![llength $printed] && $bench ni $failed} {
        lappend problems "$bench: no row printed"
    }
}

# Print the table
set format "%-18s %-7s %10s  %-22s %-24s %-5s %-16s %s"
puts ""
puts [format $format Row Bench Worst "Range (samples)" Limit Unit Status Netlist]
foreach row $rows {
    puts [format $format {*}$row]
}
puts ""
if {[dict size $schematics]} {
    puts "Schematic blocks: [join [lsort [dict keys $schematics]] {, }]"
}
set kept [lmap bench $sampled {expr {$bench in $benches ? $bench : [continue]}}]
if {[llength $kept]} {
    puts "[join $kept {, }] ran with its mismatch samples and every other bench with --samples 0,"
} else {
    puts "Every bench ran with --samples 0,"
}
puts "which leaves out their sampled rows."
if {"walk" in $benches} {
    puts "signoff sim $config walk --corner tt runs the walk's detector_mismatch row."
}
puts [format "typical: wall time %.1f min with %d at a time" [expr {[elapsed $start] / 60.0}] $jobs]

# Fail on anything not read or not met
set missed {}
foreach row $rows {
    set status [lindex $row 6]
    if {$status eq "missed"} {
        lappend missed [lindex $row 0]
    }
}
foreach problem $problems {
    puts "typical: $problem"
}
if {[llength $missed]} {
    puts "typical: missed [join $missed {, }]"
}
if {[llength $problems] || [llength $missed]} {
    puts "typical: FAILED"
    exit 1
}
