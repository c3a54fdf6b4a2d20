# kohstep results at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/kohstep.toml
set benches {ac noise iip3 stab startup walk rtl}
set rows {}
set failed {}

# Run each bench at tt without mismatch
foreach bench $benches {
    puts "typical: $bench"
    flush stdout
    # The step rows need their mismatch samples, which ac runs in seconds
    set arguments [list signoff sim $config $bench --corner tt --samples 0]
    if {$bench eq "ac"} {
        set arguments [list signoff sim $config $bench --corner tt]
    } elseif {$bench eq "rtl"} {
        set arguments [list signoff sim $config $bench]
    }
    if {[catch {exec {*}$arguments 2>@1} output]} {
        puts $output
        lappend failed $bench
        continue
    }
    set table [file join build signoff kohstep.sim.$bench spec values.csv]
    if {[catch {open $table r} channel]} {
        puts "typical: $bench left no $table"
        lappend failed $bench
        continue
    }
    gets $channel
    while {[gets $channel line] >= 0} {
        lappend rows [split $line ,]
    }
    close $channel
}

# Print the table
puts ""
puts [format "%-20s %-18s %12s  %-6s %s" row where value unit netlist]
foreach row $rows {
    lassign $row name where value unit netlist
    puts [format "%-20s %-18s %12s  %-6s %s" $name $where $value $unit $netlist]
}

if {[llength $failed] > 0} {
    puts "typical: no figures from [join $failed {, }]"
    exit 1
}
