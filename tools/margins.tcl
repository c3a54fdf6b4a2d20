#!/usr/bin/env tclsh
# Saturation margins of the signal path

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config tools/kohstep_op.toml
set table doc/margins.txt
set out build/margins
set jobs 2
set only {}
foreach {option value} $argv {
    switch -- $option {
        --jobs { set jobs $value }
        --corners { set only [lsearch -all -inline -not -exact [split $value ", "] {}] }
        default { puts stderr "margins: unknown option $option"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "margins: --jobs needs a positive count, not '$jobs'"
    exit 2
}
set steps {0 hg 1 9 2 18}
set step_names {hg "high gain" 9 "9 dB" 18 "18 dB"}

# Signal path: label, instance, kit model, column, steps that use it
#
# The input devices share one column, each in its own step. Devices are found
# by name in the listing, so a device added to the core changes nothing here
# until it is listed below, and a listed device that the listing lacks fails
# the run.
set path {
    {M1    x1.xcore.xm1      nfet_01v8 input {0}}
    {M2    x1.xcore.xm2      nfet_01v8 input {1}}
    {M3    x1.xcore.xm3      nfet_01v8 input {2}}
    {M4    x1.xcore.xm4      nfet_01v8 M4    {0 1 2}}
    {Mpl   x1.xcore.xmpl     pfet_01v8 Mpl   {0 1 2}}
    {Mf    x1.xbuffer.xmf    nfet_01v8 Mf    {0 1 2}}
    {Msink x1.xbuffer.xmsink nfet_01v8 Msink {0 1 2}}
}
set watched {input M4}
set watched_mv 150

# High-gain figures: heading, instance, kit model, parameter, scale, format
#
# The supply table takes the core current from the first, and the gm times
# unit table takes its gm from the second.
set extras {
    {"M1 Id mA"  x1.xcore.xm1  nfet_01v8 id 1e3 %.2f}
    {"M1 gm mS"  x1.xcore.xm1  nfet_01v8 gm 1e3 %.1f}
    {"Mn1 Id uA" x1.xbias.xmn1 nfet_01v8 id 1e6 %.1f}
}
set spread_limit 5.0

# M1's gm times one feedback-bank unit, held to its tt value within this many percent
set product_corner tt
set product_limit 5.0

set columns {}
foreach device $path {
    set column [lindex $device 3]
    if {$column ni $columns} {
        lappend columns $column
    }
}

# Collect the corners along the include chain
proc read_corners {file} {
    if {![file exists $file]} {
        error "no configuration $file"
    }
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    set corners {}
    set corner {}
    set section ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?} $line -> name]} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner {}
            set section $name
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lappend corners {*}[read_corners $value]
        } elseif {$section eq "corner"} {
            dict set corner $key $value
        }
    }
    if {[dict size $corner]} {
        lappend corners $corner
    }
    return $corners
}

# Parse the show listings of one run into step -> device,parameter -> values
proc parse_log {file} {
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    set result [dict create]
    set step ""
    set names {}
    foreach line $lines {
        if {[regexp {^op_step = (\d+)} $line -> step]} {
            dict set result $step {}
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
            if {[llength $words] - 1 != [llength $names]} {
                error "$file: '$line' does not match its [llength $names] devices"
            }
            foreach name $names value [lrange $words 1 end] {
                set values {}
                if {[dict exists $result $step $name,$parameter]} {
                    set values [dict get $result $step $name,$parameter]
                }
                dict set result $step $name,$parameter [linsert $values end $value]
            }
        }
    }
    return $result
}

# Give a device's name as show prints it, cut to 21 characters
proc listing_key {instance model} {
    return [string range "m.$instance.msky130_fd_pr__$model" 0 20]
}

# Tell whether a device is in the listing of any step
proc listed {data instance model} {
    set key [listing_key $instance $model]
    dict for {step parameters} $data {
        if {[dict exists $parameters $key,vds]} {
            return 1
        }
    }
    return 0
}

# Look up one parameter, failing unless exactly one listed device matches
proc device_value {data step instance model parameter} {
    set key [listing_key $instance $model]
    if {![dict exists $data $step]} {
        error "step $step did not print"
    }
    if {![dict exists $data $step $key,vds]} {
        error "$instance is not in the listing of step $step"
    }
    if {![dict exists $data $step $key,$parameter]} {
        error "$instance has no $parameter in the listing of step $step"
    }
    set values [dict get $data $step $key,$parameter]
    if {[llength $values] != 1} {
        error "[llength $values] devices match $instance in the listing"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$instance's $parameter reads '$value'"
    }
    return [expr {abs($value)}]
}

# Merge failures that every corner shares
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
        if {$where eq {{}}} {
            lappend result $message
        } elseif {[llength $where] == $runs} {
            lappend result "$message, at every corner"
        } else {
            lappend result "$message ([join $where {, }])"
        }
    }
    return $result
}

set corners [read_corners $config]
if {[llength $only]} {
    set known [lmap corner $corners {dict get $corner name}]
    foreach name $only {
        if {$name ni $known} {
            puts "margins: FAILED, $name is not a corner of $config"
            exit 2
        }
    }
    # Run tt as well, because every gm times unit deviation is taken from it
    if {$product_corner ni $only} {
        lappend only $product_corner
        puts "margins: adds $product_corner, the reference of the gm times unit deviation"
    }
    set corners [lmap corner $corners {
        expr {[dict get $corner name] in $only ? $corner : [continue]}
    }]
}
set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}
if {![llength $names]} {
    puts "margins: FAILED, no corner in $config"
    exit 1
}
puts "margins: [llength $names] corners from $config, $jobs at a time"
flush stdout

# Run the benches at every corner at once
#
# Clear the last run first, because a log that this run failed to write would
# otherwise be read as its own.
file delete -force $out
set start [clock milliseconds]
set failures {}
set schematic 0
set command [list signoff sim $config op unit --corner [join $names ,] --samples 0 --schematic \
    -j $jobs --out $out]
puts "margins: [join $command]"
set pipe [open "|$command 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts "  $line"
    flush stdout
    if {[regexp {Schematic of [^;]*\mlna_core\M} $line]} {
        set schematic 1
    }
    if {[regexp {^SIGNOFF ERROR: (.*)$} [string trim $line] -> message]} {
        lappend failures "signoff sim: $message"
    }
}
if {[catch {close $pipe} message]} {
    lappend failures "signoff sim: [lindex [split [string trim $message] \n] end]"
}
if {!$schematic} {
    lappend failures "signoff sim: no line says that lna_core ran from its schematic"
}
puts [format "margins: signoff sim took %.0f s" [expr {([clock milliseconds] - $start) / 1e3}]]

# Read one unit's resistance from its run
proc unit_ohm {log} {
    if {![file exists $log]} {
        error "no unit run log at $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^unit_ohm = (\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] unit_ohm lines in $log, expected one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "unit_ohm reads '$value' in $log"
    }
    return $value
}

# Read every corner's unit, margins and figures
set rows {}
set currents [dict create]
set products [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    set log $out/spec/op/$name/run.log
    set margins [dict create]
    set figures [dict create]
    if {[catch {unit_ohm $out/spec/unit/$name/run.log} unit]} {
        lappend failures "$name: $unit"
        set unit ""
    } else {
        dict set figures "unit ohm" [format %.1f $unit]
    }
    if {![file exists $log]} {
        lappend failures "$name: no run log at $log"
        lappend rows [list $name $margins $figures]
        continue
    }
    if {[catch {parse_log $log} data]} {
        lappend failures "$name: $data"
        lappend rows [list $name $margins $figures]
        continue
    }
    set missing {}
    foreach device $path {
        lassign $device device_label instance model column
        if {![listed $data $instance $model]} {
            lappend failures "$name: $device_label ($instance) is not in the listing"
            lappend missing $device_label
            dict set margins $column missing
        }
    }
    foreach {step label} $steps {
        if {![dict exists $data $step]} {
            lappend failures "$name: step [dict get $step_names $label] did not print"
            continue
        }
        foreach device $path {
            lassign $device device_label instance model column used
            if {$step ni $used || $device_label in $missing} {
                continue
            }
            if {[catch {
                set vds [device_value $data $step $instance $model vds]
                set vdsat [device_value $data $step $instance $model vdsat]
            } message]} {
                lappend failures "$name: $message"
                dict set margins $column missing
                continue
            }
            set margin [expr {1e3 * ($vds - $vdsat)}]
            if {![dict exists $margins $column] \
                    || ([dict get $margins $column] ne "missing" \
                    && $margin < [lindex [dict get $margins $column] 0])} {
                dict set margins $column [list $margin $label]
            }
        }
    }
    foreach extra $extras {
        lassign $extra heading instance model parameter scale format
        if {[catch {device_value $data 0 $instance $model $parameter} value]} {
            lappend failures "$name: $value"
            continue
        }
        dict set figures $heading [format $format [expr {$scale * $value}]]
        if {$heading eq [lindex $extras 0 0]} {
            dict set currents $name [expr {$scale * $value}]
        } elseif {$heading eq [lindex $extras 1 0] && $unit ne ""} {
            dict set products $name [expr {$value * $unit}]
        }
    }
    lappend rows [list $name $margins $figures]
}
puts "margins: read [llength $rows] corners"

# Compare gm times the unit with its tt value
set deviations [dict create]
if {![dict exists $products $product_corner]} {
    lappend failures "no gm times unit at $product_corner, so no deviation anywhere"
} else {
    set reference [dict get $products $product_corner]
    dict for {name product} $products {
        dict set deviations $name [expr {100.0 * ($product - $reference) / $reference}]
    }
}

# Pair the corners that differ only in supply
proc supply_key {corner} {
    foreach key {process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            return {}
        }
    }
    list [dict get $corner process] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
}
set pairs {}
set seen {}
foreach corner $corners {
    set key [supply_key $corner]
    if {$key eq "" || $key in $seen} {
        continue
    }
    set low {}
    set high {}
    foreach other $corners {
        if {[supply_key $other] ne $key} {
            continue
        }
        if {[dict get $other vdd] == 1.62 && $low eq ""} {
            set low [dict get $other name]
        } elseif {[dict get $other vdd] == 1.98 && $high eq ""} {
            set high [dict get $other name]
        }
    }
    if {$low ne "" && $high ne ""} {
        lappend seen $key
        lappend pairs [list $key $low $high]
    }
}

# Sort the pairs by process, temperature and passives
set order {tt ss ff sf fs}
set pairs [lsort -command [list apply {{order a b} {
    lassign [lindex $a 0] process_a temp_a res_a
    lassign [lindex $b 0] process_b temp_b res_b
    set compare [expr {[lsearch $order $process_a] - [lsearch $order $process_b]}]
    if {$compare == 0} {
        set compare [expr {$temp_a < $temp_b ? -1 : $temp_a > $temp_b}]
    }
    if {$compare == 0} {
        set compare [string compare $res_b $res_a]
    }
    return $compare
}} $order] $pairs]

# Name the tree that the run saw
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set tree "a tree outside git"
} else {
    set tree "commit $commit"
    if {![catch {exec git status --porcelain -- spice benches/op.sp tools/feedback_unit.sp tools/kohstep_op.toml} changes] && $changes ne ""} {
        append tree " with local changes to [join [lmap line [split $changes \n] {lindex $line end}] {, }]"
    }
}

# Format the margin table
set lines {}
lappend lines "Generated by make margins (tclsh tools/margins.tcl), do not edit."
lappend lines ""
lappend lines "Least Vds - Vdsat over the high-gain, 9 dB and 18 dB steps, in mV, and the step that set it,"
lappend lines "at the DC operating point with no signal. Every block on its schematic, from"
lappend lines "signoff sim $config op unit --corner CORNERS --samples 0 --schematic --out $out on $tree."
lappend lines "PMOS figures are magnitudes. The input column is the device of the step (M1, M2, M3)."
lappend lines "Input and M4 margins under $watched_mv mV are marked *, and a device that could not be read ?."
lappend lines "M1 Id and gm and the bias reference unit's current (Mn1 Id) are in high gain."
lappend lines ""
set header [format "%-16s" Corner]
foreach column $columns {
    append header [format " %9s" $column]
}
append header " |"
foreach extra $extras {
    append header [format " %9s" [lindex $extra 0]]
}
lappend lines $header
lappend lines [string repeat - [string length $header]]
foreach row $rows {
    lassign $row name margins figures
    set line [format "%-16s" $name]
    foreach column $columns {
        if {![dict exists $margins $column]} {
            set cell "?"
        } elseif {[dict get $margins $column] eq "missing"} {
            set cell "?"
        } else {
            lassign [dict get $margins $column] margin label
            set mark [expr {$column in $watched && $margin < $watched_mv ? "*" : " "}]
            set cell [format "%4.0f %-2s%s" $margin $label $mark]
        }
        append line [format " %9s" $cell]
    }
    append line " |"
    foreach extra $extras {
        set heading [lindex $extra 0]
        set cell ?
        if {[dict exists $figures $heading]} {
            set cell [dict get $figures $heading]
        }
        append line [format " %9s" $cell]
    }
    lappend lines $line
}

# Format the gm times unit table
lappend lines ""
lappend lines "M1's gm in high gain times the resistance of one feedback-bank unit (res_high_po, w = 1.41 um, l = 5.4 um)."
lappend lines "The unit is read by tools/feedback_unit.sp in the same signoff sim call, so the corner's res section acts"
lappend lines "on it. The deviation is 100 (P - P($product_corner)) / P($product_corner) of that product P, marked * beyond $product_limit %."
lappend lines ""
set header [format "%-16s %9s %9s %9s %9s" Corner "M1 gm mS" "unit ohm" "gm x R" "dev %"]
lappend lines $header
lappend lines [string repeat - [string length $header]]
set flagged {}
foreach row $rows {
    lassign $row name margins figures
    set gm ?
    if {[dict exists $figures [lindex $extras 1 0]]} {
        set gm [dict get $figures [lindex $extras 1 0]]
    }
    set unit ?
    if {[dict exists $figures "unit ohm"]} {
        set unit [dict get $figures "unit ohm"]
    }
    set product ?
    set deviation "? "
    if {[dict exists $products $name]} {
        set product [format %.1f [dict get $products $name]]
    }
    if {[dict exists $deviations $name]} {
        set value [dict get $deviations $name]
        set mark " "
        if {abs($value) > $product_limit} {
            set mark *
            lappend flagged $name
        }
        set deviation [format %+.1f%s $value $mark]
    }
    lappend lines [format "%-16s %9s %9s %9s %9s" $name $gm $unit $product $deviation]
}
if {[dict size $deviations]} {
    set ranked [lsort -real -stride 2 -index 1 [lsort -stride 2 -index 0 $deviations]]
    lassign [lrange $ranked 0 1] least_name least
    lassign [lrange $ranked end-1 end] most_name most
    lappend lines ""
    lappend lines [format "Least %.1f at %s (%+.1f %%), most %.1f at %s (%+.1f %%), %d of %d corners beyond %.0f %%." \
        [dict get $products $least_name] $least_name $least \
        [dict get $products $most_name] $most_name $most [llength $flagged] [dict size $deviations] $product_limit]
}

# Format the supply table
lappend lines ""
lappend lines "Core current (M1 Id, high gain) at 1.62 and 1.98 V, in mA. The spread is 100 (I(1.98) - I(1.62)) / I(1.62),"
lappend lines "marked * beyond $spread_limit %."
lappend lines ""
set header [format "%-7s %5s %8s | %8s %8s %8s" Process Temp Passives 1.62 1.98 Spread]
lappend lines $header
lappend lines [string repeat - [string length $header]]
set spread_flagged 0
foreach pair $pairs {
    lassign $pair key low high
    lassign $key process temp res
    if {[dict exists $currents $low] && [dict exists $currents $high]} {
        set low_ma [dict get $currents $low]
        set high_ma [dict get $currents $high]
        set spread [expr {100.0 * ($high_ma - $low_ma) / $low_ma}]
        set mark [expr {abs($spread) > $spread_limit ? "*" : ""}]
        if {$mark ne ""} {
            incr spread_flagged
        }
        lappend lines [format "%-7s %5s %8s | %8.2f %8.2f %7.1f%s" $process $temp $res $low_ma $high_ma $spread $mark]
    } else {
        lappend lines [format "%-7s %5s %8s | %8s %8s %8s" $process $temp $res ? ? ?]
    }
}
if {[llength $pairs]} {
    lappend lines "" "$spread_flagged of [llength $pairs] pairs beyond $spread_limit %."
} else {
    lappend lines "  none, because no two corners differ only in supply"
}

# List what could not be read
if {[llength $failures]} {
    lappend lines ""
    lappend lines "Not read, so a figure marked ? is missing:"
    foreach failure [summarize $failures [llength $names]] {
        lappend lines "  $failure"
    }
}

# Write and print it
set lines [lmap line $lines {string trimright $line}]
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
