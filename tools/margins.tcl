#!/usr/bin/env tclsh
# Saturation margins of the signal path

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config tools/kohstep_op.toml
set table doc/margins.txt
set steps {0 "high gain" 1 "9 dB" 2 "18 dB"}

# Signal path: label, instance under the bench, kit model, steps that use it.
# The input device is the one whose step is made, every other entry carries
# the signal in every amplifying step.
set path {
    {M1    x1.xcore.xm1      nfet_01v8 {0}}
    {M2    x1.xcore.xm2      nfet_01v8 {1}}
    {M3    x1.xcore.xm3      nfet_01v8 {2}}
    {M4    x1.xcore.xm4      nfet_01v8 {0 1 2}}
    {Mpl   x1.xcore.xmpl     pfet_01v8 {0 1 2}}
    {Mf    x1.xbuffer.xmf    nfet_01v8 {0 1 2}}
    {Msink x1.xbuffer.xmsink nfet_01v8 {0 1 2}}
}
set columns {input M4 Mpl Mf Msink}

# Read the corners of the lock
proc lock_corners {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            lappend corners $name
        }
    }
    if {![llength $corners]} {
        error "no corner in $file"
    }
    return $corners
}

# Parse the show listings of one run into step -> device -> parameter
proc parse_log {file} {
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    set result [dict create]
    set step ""
    set names {}
    foreach line $lines {
        if {[regexp {^op_step = (\d+)} $line -> step]} {
            set names {}
            continue
        }
        if {$step eq ""} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq "device"} {
            set names [lrange $words 1 end]
        } elseif {[lindex $words 0] in {vds vdsat gm id} && [llength $names]} {
            set parameter [lindex $words 0]
            foreach name $names value [lrange $words 1 end] {
                if {$name ne "" && [string is double -strict $value]} {
                    dict lappend result $step $name,$parameter $value
                }
            }
        }
    }
    return $result
}

# Look up one parameter, failing unless exactly one listed device matches
proc device_value {data step instance model parameter} {
    # show cuts device names to 21 characters
    set key [string range "m.$instance.msky130_fd_pr__$model" 0 20]
    if {![dict exists $data $step] || ![dict exists [dict get $data $step] $key,$parameter]} {
        error "$instance is not in the operating point listing"
    }
    set values [dict get [dict get $data $step] $key,$parameter]
    if {[llength $values] != 1} {
        error "[llength $values] devices match $instance in the listing"
    }
    return [expr {abs([lindex $values 0])}]
}

# Merge failures that every corner and step share
proc summarize {failures runs} {
    set places [dict create]
    foreach failure $failures {
        if {[regexp {^([^:]+): (.*)$} $failure -> place message]} {
            dict lappend places $message $place
        } else {
            dict lappend places $failure {}
        }
    }
    set result {}
    dict for {message where} $places {
        if {[llength $where] == $runs} {
            lappend result "$message, at every corner and step"
        } else {
            lappend result "$message ([join $where {; }])"
        }
    }
    return $result
}

set corners [lock_corners signoff/kohstep.limits.toml]
set rows {}
set failures {}

foreach corner $corners {
    # Run the bench at one corner
    puts "margins: $corner ..."
    flush stdout
    set command [list signoff sim $config op --corner $corner --samples 0 --schematic]
    set log build/signoff/kohstep_op.sim.op/spec/op/$corner/run.log
    file delete -force [file dirname $log]
    if {[catch {exec {*}$command 2>@1} output]} {
        lappend failures "$corner: signoff sim failed: [string trim $output]"
    }
    if {![file exists $log]} {
        lappend failures "$corner: no run log at $log"
        foreach {step name} $steps {
            lappend rows [list $corner $name none "no run" {} {} {}]
        }
        continue
    }
    set data [parse_log $log]

    # Take each step's least margin
    foreach {step name} $steps {
        set least {}
        set setter ""
        set margins [dict create]
        foreach device $path {
            lassign $device label instance model used
            if {$step ni $used} {
                continue
            }
            set column [expr {$label in {M1 M2 M3} ? "input" : $label}]
            if {[catch {
                set vds [device_value $data $step $instance $model vds]
                set vdsat [device_value $data $step $instance $model vdsat]
            } message]} {
                lappend failures "$corner, $name: $message"
                dict set margins $column missing
                continue
            }
            set margin [expr {1e3 * ($vds - $vdsat)}]
            dict set margins $column [format %.0f $margin]
            if {$least eq "" || $margin < $least} {
                set least $margin
                set setter $label
            }
        }
        set gm {}
        set id {}
        if {$step == 0} {
            lassign [lsearch -inline -index 0 $path M1] -> instance model
            if {[catch {
                set gm [format %.1f [expr {1e3 * [device_value $data 0 $instance $model gm]}]]
                set id [format %.2f [expr {1e3 * [device_value $data 0 $instance $model id]}]]
            } message]} {
                lappend failures "$corner, $name: $message"
                set gm missing
                set id missing
            }
        }
        set least [expr {$least eq "" ? "none" : [format %.0f $least]}]
        lappend rows [list $corner $name $least $setter $margins $gm $id]
        puts [format "margins: %-8s %-9s least %s mV (%s)" $corner $name $least $setter]
    }
}

# Format the table
set lines {}
lappend lines "Generated by make margins (tclsh tools/margins.tcl), do not edit."
lappend lines ""
lappend lines "Least Vds - Vdsat over the signal path, in mV, at the DC operating point with no signal."
lappend lines "Schematic, from signoff sim $config op --corner CORNER --samples 0 --schematic."
lappend lines "PMOS figures are magnitudes. A margin below 100 mV is marked *, a least margin that leaves out a device ?."
lappend lines "M1 gm and Id are in high gain. The input column is the device of the step (M1, M2, M3)."
lappend lines ""
set header [format "%-8s %-9s %6s %-6s | %6s %6s %6s %6s %6s | %8s %8s" \
    Corner Step Least "Set by" input M4 Mpl Mf Msink "gm (mS)" "Id (mA)"]
lappend lines $header
lappend lines [string repeat - [string length $header]]
foreach row $rows {
    lassign $row corner name least setter margins gm id
    set cells {}
    foreach column $columns {
        if {[dict exists $margins $column]} {
            set value [dict get $margins $column]
            if {[string is double -strict $value] && $value < 100} {
                append value *
            }
        } else {
            set value -
        }
        lappend cells $value
    }
    if {[string is double -strict $least] && $least < 100} {
        append least *
    }
    if {"missing" in [dict values $margins]} {
        append least ?
    }
    lappend lines [format "%-8s %-9s %6s %-6s | %6s %6s %6s %6s %6s | %8s %8s" \
        $corner $name $least $setter {*}$cells $gm $id]
}
if {[llength $failures]} {
    lappend lines ""
    lappend lines "Not read, so a least margin marked ? leaves these devices out:"
    foreach failure [summarize $failures [expr {[llength $corners] * [llength $steps] / 2}]] {
        lappend lines "  $failure"
    }
}

# Write and print it
set channel [open $table w]
puts $channel [join $lines "\n"]
close $channel
puts ""
puts [join $lines "\n"]
puts ""
puts "margins: wrote $table"
if {[llength $failures]} {
    puts "margins: FAILED, a device or run could not be read"
    exit 1
}
