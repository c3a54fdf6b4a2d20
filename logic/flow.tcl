#!/usr/bin/env tclsh
# kohstep controller flow

set root   [file normalize [file join [file dirname [info script]] ..]]
set work   [file join $root build flow]
set config [file join $root logic flow config.mk]
set sdc    [file join $root logic flow lna_ctrl.sdc]
set sta    [file join $root logic flow_sta.tcl]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Check the kit and the tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys openroad getconf} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set ::env(TMPDIR) /tmp
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

# Ask the flow for its folders and corner libraries
set settings [dict create]
if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
                 print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow's settings could not be read: $printed"
}
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.+)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $settings $name]} {
        fail "the flow did not print $name"
    }
}
set results [dict get $settings RESULTS_DIR]
set reports [dict get $settings REPORTS_DIR]
set logs    [dict get $settings LOG_DIR]

# Start from an empty work folder
puts "flow: cleaning $work"
file delete -force $work
file mkdir $work

# Run the stock flow
# Children's CPU time is read from /proc once make has been waited for.
proc child_cpu {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}
set ticks [exec getconf CLK_TCK]
set cpu_before [child_cpu]
set started [clock milliseconds]
set log [open [file join $work flow.log] w]
puts "flow: running $::env(FLOW_HOME) on [file tail $config]"
set pipe [open |[list {*}$make 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts "flow: stage $stage"
        flush stdout
    }
}
close $log
if {[catch {close $pipe} message]} {
    fail "the flow stopped, see [file join $work flow.log]: [lindex [split $message \n] end]"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set cpu [expr {double([child_cpu] - $cpu_before) / $ticks}]
puts [format "flow: finished in %.0f s of wall time and %.0f s of CPU time" $wall $cpu]

# Find every report that the figures come from
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt \
                  $logs/5_2_route.log] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}

# Count routing violations
# The report is empty for a clean design, so the router's last count must
# agree with it.
set handle [open $reports/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open $logs/5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $handle]]
close $handle
if {$counts eq ""} {
    fail "no violation count in 5_2_route.log"
}
if {[lindex $counts end] != $drc} {
    fail "the router counted [lindex $counts end] violations and its report $drc"
}
puts "flow: $drc routing violations"

# Time each corner on its own
set figures [dict create]
foreach corner {slow fast} {
    set ::env(FLOW_CORNER)  $corner
    set ::env(FLOW_LIBERTY) [dict get $settings [string toupper $corner]_LIB_FILES]
    set ::env(FLOW_ODB)     $results/6_final.odb
    set ::env(FLOW_SPEF)    $results/6_final.spef
    set ::env(FLOW_SDC)     $sdc
    set ::env(FLOW_REPORT)  [file join $work timing_$corner.rpt]
    if {[catch {exec openroad -no_init -exit -threads 1 $sta 2>@1} output]} {
        fail "timing at the $corner corner stopped: $output"
    }
    set handle [open [file join $work sta_$corner.log] w]
    puts $handle $output
    close $handle
    foreach name {setup_slack hold_slack antenna_violations unrouted_nets} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]
            || abs($value) > 1000} {
            fail "no $name at the $corner corner"
        }
        dict set figures $corner $name $value
    }
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner \
              [dict get $figures $corner setup_slack] [dict get $figures $corner hold_slack]]
}

# Print the figures
set antennas [dict get $figures slow antenna_violations]
set unrouted [dict get $figures slow unrouted_nets]
puts "flow: $antennas antenna violations, $unrouted unrouted nets"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
foreach corner {slow fast} {
    set worst [expr {min([dict get $figures $corner setup_slack], [dict get $figures $corner hold_slack])}]
    puts [format "slack_%s_ns = %.3f" $corner $worst]
}
