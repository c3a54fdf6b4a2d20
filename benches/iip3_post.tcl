# IIP3 bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require kohmeas

proc fail {message} {
    puts stderr "iip3_post: $message"
    exit 1
}

# Read the tone plan
#
# Lines are "KEY VALUE". An optional "vector NAME" line renames the load
# vector, v(load) by default.
proc read_plan {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open $path ($channel)"
    }
    set plan [dict create vector v(load)]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number: expected a key and a value, found '$line'"
        }
        lassign $fields key value
        if {$key ne "vector" && ![string is double -strict $value]} {
            fail "$path line $number: value '$value' of $key is not a number"
        }
        dict set plan $key $value
    }
    close $channel
    foreach key {f1 f2 t0 t1 hg_lo hg_hi m18_lo m18_hi} {
        if {![dict exists $plan $key]} {
            fail "$path has no '$key' line"
        }
    }
    return $plan
}

# Measure one input level
proc measure {folder plan step level} {
    set path [file join $folder iip3_${step}_$level.raw]
    puts "iip3: reading [file tail $path]"
    set plot [kohmeas::plot [kohmeas::read_raw $path] Transient*]
    set time [kohmeas::vector $plot time]
    set load [kohmeas::vector $plot [dict get $plan vector]]
    return [kohmeas::two_tone $time $load [dict get $plan t0] [dict get $plan t1] \
        [dict get $plan f1] [dict get $plan f2] [dict get $plan ${step}_$level]]
}

# Find the run folder
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "usage: tclsh benches/iip3_post.tcl ?run folder? (default \$SIGNOFF_DIR)"
}
set plan [read_plan [file join $folder iip3.tones]]

# Check slopes and print each step
set errors 0
foreach step {hg m18} {
    if {[catch {
        set low [measure $folder $plan $step lo]
        set high [measure $folder $plan $step hi]
        set slopes [kohmeas::iip3_slopes $low $high]
        puts [format "iip3: %s slopes %.2f %.2f %.2f %.2f dB/dB (f1 f2 2f1-f2 2f2-f1)" $step \
            {*}[dict values $slopes]]
        set iip3 [kohmeas::iip3 $low $high]
    } message]} {
        puts stderr "iip3_post: $step: $message"
        incr errors
        continue
    }
    puts [format "%s_iip3_dbm = %.3f" $step $iip3]
}
if {$errors > 0} {
    exit 1
}
