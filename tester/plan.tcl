#!/usr/bin/env tclsh
# kohstep tester plan

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas] [file join $root tester]
package require kohmeas
package require kohtester

set curve_path [file join $root data detector_curve.tsv]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-curve"} {
    set curve_path [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh tester/plan.tcl ?-curve TABLE?"
    exit 1
}

if {[catch {
    set plan [kohtester::plan [kohmeas::read_curve $curve_path]]

    # Print the sequence
    puts "kohstep tester plan, tone at [format %g [expr {$kohtester::frequency_hz / 1e6}]] MHz, curve $curve_path"
    puts ""
    puts [format "%-5s  %-50s  %-5s  %s" Pulse Action Makes "Wait before reading"]
    foreach entry [kohtester::sequence] {
        set pulse [expr {[dict get $entry pulse] ? [dict get $entry pulse] : "-"}]
        set wait [expr {[dict get $entry reads] eq "none" ? "-" : "[dict get $entry wait_ns] ns"}]
        puts [format "%-5s  %-50s  %-5s  %s" $pulse [dict get $entry action] [dict get $entry makes] $wait]
    }
    puts ""
    puts "While clk is low after each pulse that makes a step:"
    foreach action [kohtester::step_readings] {
        puts "  $action"
    }
    puts ""
    puts "Timing as the walk bench applies it:"
    dict for {name value} [kohtester::timing] {
        puts "  $name = $value"
    }

    # Print the limits
    puts ""
    puts [format "%-5s  %-4s  %-9s  %-15s  %-13s  %-13s  %-13s  %-10s" \
        Pulse Step "Tone dBm" "Gain window dB" "Expected mV" "Lower mV" "Upper mV" "Current mA"]
    dict for {step limits} [dict get $plan steps] {
        dict with limits {
            set window [expr {$gain_high_db eq "" ? [format "%.1f or more" $gain_low_db] \
                : [format "%.1f to %.1f" $gain_low_db $gain_high_db]}]
            puts [format "%-5s  %-4s  %-9s  %-15s  %-13.1f  %-13.1f  %-13.1f  %.2f to %.2f" \
                $pulse $step $level_dbm $window $expected_mv $lower_mv $upper_mv $current_low_ma $current_high_ma]
        }
    }
} message]} {
    puts stderr "tester-plan: $message"
    exit 1
}
