#!/usr/bin/env tclsh
# Shortest benches at the corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root meas]
package require kohmeas

set config tools/kohstep_crossings.toml
set limits_file signoff/kohstep.limits.toml
set table doc/crossings.txt
set work build/margins1/crossings
set ramps_us {1 10 100 1000}

# Figures judged in each bench. Rows of the lock give their own limits, the
# block decks have no row and are held to the budgets of the architecture.
set judged {
    ac      {hg_gain_min_db s11_max_db step9_db step18_db byp_gain_min_db byp_gain_max_db}
    startup {hg_current_min_ma}
    stab    {k_min delta_max}
}
set budgets {
    buffer   {gain_500_db {min -1.5 unit dB}}
    detector {amp1_error_db {abs 1.5 unit dB} amp2_error_db {abs 1.5 unit dB}
              pin_settle_amp2_ns {max 100 unit ns}}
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

# Read one key of a table body, or a default
proc key {body name {default ""}} {
    if {[regexp -line "^$name\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
        return $value
    }
    return $default
}

# Read the comment above each corner, which gives the reason for its choice
proc corner_notes {file} {
    set channel [open $file]
    set notes {}
    set comment ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^#\s*(.*)$} $line -> text]} {
            set comment $text
        } elseif {[string trim $line] eq "\[\[corner\]\]"} {
            lappend notes $comment
        } elseif {[string trim $line] eq ""} {
            set comment ""
        }
    }
    close $channel
    return $notes
}

# Read the crossings of the configuration
set crossings {}
foreach body [tables $config corner] note [corner_notes $config] {
    lappend crossings [dict create name [key $body name] process [key $body process] \
        vdd [key $body vdd] temp [key $body temp] res [key $body res nom] cap [key $body cap nom] \
        note $note]
}

# Read the limits of the lock, binding rows only
set limits [dict create]
foreach body [tables $limits_file spec] {
    if {[key $body stretch false] eq "true"} {
        continue
    }
    set figure [key $body figure]
    foreach bound {min max unit} {
        set value [key $body $bound]
        if {$value ne ""} {
            dict set limits $figure $bound $value
        }
    }
}

# Describe a limit
proc limit_text {limit} {
    set unit [expr {[dict exists $limit unit] ? " [dict get $limit unit]" : ""}]
    set parts {}
    if {[dict exists $limit abs]} {
        lappend parts "within +-[dict get $limit abs]$unit"
    }
    if {[dict exists $limit min] && [dict exists $limit max]} {
        lappend parts "[dict get $limit min] to [dict get $limit max]$unit"
    } elseif {[dict exists $limit min]} {
        lappend parts "at least [dict get $limit min]$unit"
    } elseif {[dict exists $limit max]} {
        lappend parts "at most [dict get $limit max]$unit"
    }
    return [join $parts ", "]
}

# Judge one value against a limit
proc meets {value limit} {
    if {[dict exists $limit abs] && abs($value) > [dict get $limit abs]} {
        return 0
    }
    if {[dict exists $limit min] && $value < [dict get $limit min]} {
        return 0
    }
    if {[dict exists $limit max] && $value > [dict get $limit max]} {
        return 0
    }
    return 1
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

# Run one bench of the configuration through signoff and return its log
proc signoff_run {config bench corner args} {
    set name [file rootname [file tail $config]]
    set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$args]
    file delete -force build/signoff/$name.sim.$bench/spec/$bench
    # A missed row makes signoff exit non-zero, so judge the figures instead
    catch {exec {*}$command 2>@1} output
    set logs [glob -nocomplain build/signoff/$name.sim.$bench/spec/$bench/*/run.log]
    if {[llength $logs] != 1} {
        error "no run log ([lindex [split [string trim $output] \n] 0])"
    }
    set channel [open [lindex $logs 0]]
    set text [read $channel]
    close $channel
    if {[regexp -line {ngspice: Error.*$} $output problem]} {
        error [string trim $problem]
    }
    return $text
}

# Copy a block deck with the crossing's sections, supply and temperature
proc block_deck {root deck crossing folder} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.lib\s+(\S+)/sky130\.lib\.spice\s+tt\s*$} $text line combined]} {
        error "$deck: no .lib line with the tt section"
    }
    set rescap {nom typical low low high high}
    set res [dict get $crossing res]
    set cap [dict get $crossing cap]
    set process [dict get $crossing process]
    set header [list \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $combined/continuous/parameters_fet_$process.spice" \
        ".include $combined/continuous/parameters_res_$res.spice" \
        ".include $combined/continuous/parameters_cap_$cap.spice"]
    foreach model {global fet bjt diodes resistors capacitors} {
        lappend header ".include $combined/continuous/models_$model.spice"
    }
    set pair "res_[dict get $rescap $res]__cap_[dict get $rescap $cap]"
    lappend header ".include $combined/corners/$process.spice" \
        ".include $combined/corners/$process/specialized_cells.spice" \
        ".include $combined/rescap/$pair.spice" \
        ".include $combined/rescap/${pair}__lin.spice"
    set text [string map [list $line [join $header \n]] $text]

    # Replace the pinned temperature, supply and relative paths
    foreach {pattern replacement} [list \
            {(?n)^\.temp\s+\S+$} ".temp [dict get $crossing temp]" \
            {(?n)^(\.param\s.*\m)vdd=1\.8\M} "\\1vdd=[dict get $crossing vdd]" \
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

# Run a block deck under plain ngspice and return its log
proc block_run {copy} {
    set here [pwd]
    cd [file dirname $copy]
    set status [catch {exec ngspice -b [file tail $copy] 2>@1} text]
    cd $here
    set channel [open [file rootname $copy].log w]
    puts $channel $text
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text problem]} {
        error "ngspice failed: [string trim $problem]"
    }
    if {$status} {
        error "ngspice failed: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}

# Turn a detector log into amplitude errors through the typical curve
proc detector_figures {text curve} {
    set values [figures $text]
    foreach level {1 2} {
        set reading reading_amp${level}_mv
        set actual amp${level}_out_mv
        if {[dict exists $values $reading] && [dict exists $values $actual]} {
            set derived [::kohmeas::curve_amplitude $curve [dict get $values $reading] 0]
            dict set values amp${level}_error_db \
                [expr {20 * log10($derived / [dict get $values $actual])}]
        }
    }
    return $values
}

set curve [::kohmeas::read_curve data/detector_curve.tsv]
set rows {}
set started [clock milliseconds]

foreach crossing $crossings {
    set corner [dict get $crossing name]

    # List the runs of this crossing
    set runs [list [list ac ac {}]]
    foreach ramp $ramps_us {
        lappend runs [list startup "startup $ramp us" [list --at ramp_us=$ramp]]
    }
    lappend runs [list buffer buffer {}] [list detector detector {}] [list stab stab {}]

    foreach run $runs {
        lassign $run bench label extra
        puts -nonewline "crossings: $corner $label ... "
        flush stdout
        set begin [clock milliseconds]

        # Take the wanted figures and their limits
        if {[dict exists $budgets $bench]} {
            set wanted [dict get $budgets $bench]
        } else {
            set wanted [dict create]
            foreach name [dict get $judged $bench] {
                if {![dict exists $limits $bench.$name]} {
                    error "no row of $limits_file judges $bench.$name"
                }
                dict set wanted $name [dict get $limits $bench.$name]
            }
        }

        # Simulate
        set problem ""
        set values [dict create]
        if {[catch {
            if {$bench in {buffer detector}} {
                set copy [block_deck $root benches/blocks/$bench.sp $crossing $work/$corner]
                set text [block_run $copy]
                set values [expr {$bench eq "detector" ? [detector_figures $text $curve] : [figures $text]}]
            } else {
                set values [figures [signoff_run $config $bench $corner {*}$extra]]
            }
        } message]} {
            set problem $message
        }
        set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

        # Judge every wanted figure, a missing one fails the row
        set cells {}
        set absent {}
        set missed 0
        dict for {name limit} $wanted {
            if {![dict exists $values $name]} {
                lappend cells [list $name none [limit_text $limit] failed]
                lappend absent $name
            } elseif {[meets [dict get $values $name] $limit]} {
                lappend cells [list $name [format %.4g [dict get $values $name]] [limit_text $limit] met]
            } else {
                lappend cells [list $name [format %.4g [dict get $values $name]] [limit_text $limit] missed]
                incr missed
            }
        }
        if {$problem ne ""} {
            set verdict "failed"
        } elseif {[llength $absent]} {
            set verdict "failed"
            set problem "no [join $absent {, }]"
        } elseif {$missed} {
            set verdict "missed"
        } else {
            set verdict "met"
        }
        lappend rows [list $corner $label $cells $verdict $problem $seconds]
        puts [format "%s (%.0f s)%s" $verdict $seconds [expr {$problem ne "" ? ", $problem" : ""}]]
    }
}
set total [expr {([clock milliseconds] - $started) / 60000.0}]

# Format the table, one line a figure
set lines {}
lappend lines "Generated by make crossings (tclsh tools/crossings.tcl), do not edit."
lappend lines ""
lappend lines "Each block's shortest bench at the crossings of $config, schematic, one simulation at a time."
lappend lines "ac, startup and stab run as signoff sim $config BENCH --corner CROSSING --samples 0 (startup with --at ramp_us=N)."
lappend lines "buffer and detector are copies of benches/blocks/BENCH.sp with the crossing's sections, supply and temperature, under plain ngspice."
lappend lines "Limits of ac, startup and stab are the rows of $limits_file. The buffer and detector have no row of their own:"
lappend lines "the buffer is held to its -1.5 dB of the gain budget, the detector to the 1.5 dB of the detector row"
lappend lines "(amplitude read back through data/detector_curve.tsv against the amplitude at out) and to its 100 ns settling budget."
lappend lines "The detector deck biases the detector from lna_bias, as the macro does."
lappend lines ""
foreach crossing $crossings {
    set passives [expr {[dict get $crossing res] eq "nom" ? "typical passives" : "res [dict get $crossing res], cap [dict get $crossing cap]"}]
    lappend lines [format "%-11s %s, %s V, %s C, %s (%s)" [dict get $crossing name] [dict get $crossing process] \
        [dict get $crossing vdd] [dict get $crossing temp] $passives [string tolower [dict get $crossing note] 0 0]]
}
lappend lines ""
set format "%-11s %-16s %-20s %10s  %-22s %s"
set header [format $format Crossing Bench Figure Value Limit Verdict]
lappend lines $header [string repeat - [string length $header]]
set problems {}
foreach row $rows {
    lassign $row corner label cells verdict problem seconds
    set first 1
    foreach cell $cells {
        lassign $cell name value limit mark
        if {$verdict eq "failed"} {
            set mark failed
        }
        lappend lines [format $format [expr {$first ? $corner : ""}] [expr {$first ? $label : ""}] \
            $name $value $limit $mark]
        set first 0
    }
    if {$problem ne ""} {
        lappend problems "$corner $label: $problem"
    }
}
if {[llength $problems]} {
    lappend lines "" "Failed runs:"
    foreach problem $problems {
        lappend lines "  $problem"
    }
}
lappend lines ""
lappend lines [format "%d runs, %.1f minutes of wall time on one thread." [llength $rows] $total]

# Write and print it
file mkdir [file dirname $table]
set channel [open $table w]
puts $channel [join $lines \n]
close $channel
puts ""
puts [join $lines \n]
puts ""
puts "crossings: wrote $table"
set failed [llength [lsearch -all -index 3 $rows failed]]
if {$failed} {
    puts "crossings: $failed runs failed"
    exit 1
}
