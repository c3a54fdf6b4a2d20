# kohstep self-bias loop bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fitlib.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc progress {message} {
    puts "loop: $message"
    flush stdout
}

# Sweep and steps
set points 50
set fstart 1
set fstop 10e9
set steps {hg m9 m18}
set divider_node vb_loop

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit_cells] {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
}
progress "corner $env(SIGNOFF_CORNER), runs in $folder"

# Find the core in the netlist
set channel [open $env(SIGNOFF_NETLIST) r]
set lines [split [read $channel] \n]
close $channel
set first {}
set last {}
set index 0
foreach line $lines {
    if {[regexp -nocase {^\s*\.subckt\s+lna_core\s} $line]} {
        lappend first $index
    } elseif {[llength $first] == 1 && [llength $last] == 0 && [regexp -nocase {^\s*\.ends\M} $line]} {
        lappend last $index
    }
    incr index
}
if {[llength $first] != 1 || [llength $last] != 1} {
    fail "$env(SIGNOFF_NETLIST) holds [llength $first] lna_core subcircuits, expected exactly one"
}
set core [lrange $lines $first $last]
if {[regexp -nocase "\\m$divider_node\\M" [join $core \n]]} {
    fail "lna_core already has a net named $divider_node"
}

# Find the divider by its pins and model
# Devices are renumbered between runs and layouts, so the top and bottom
# resistors are told apart by their two terminals alone.
set found [dict create top {} bottom {}]
set index $first
foreach line $core {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $fields 0]] && [llength $fields] >= 5
            && [regexp -nocase {^sky130_fd_pr__res_high_po(_[0-9]+p[0-9]+)?$} [lindex $fields 4]]} {
        set pins [lsort [string tolower [lrange $fields 1 2]]]
        if {$pins eq {core_out vb}} {
            dict lappend found top $index
        } elseif {$pins eq {vb vss}} {
            dict lappend found bottom $index
        }
    }
    incr index
}
dict for {role indices} $found {
    if {[llength $indices] != 1} {
        fail "lna_core holds [llength $indices] $role resistors of the vb divider, expected exactly one"
    }
}

# Move the divider's vb pin onto its own net
dict for {role indices} $found {
    set index [lindex $indices 0]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    foreach pin {1 2} {
        if {[string tolower [lindex $fields $pin]] eq "vb"} {
            lset fields $pin $divider_node
        }
    }
    set line [join $fields " "]
    progress "$role resistor: $line"
    lset lines $index $line
}

# Put the injection sources across the break
# The series source carries no DC, so the operating point is that of the
# closed loop. The current source drives the gate side.
set injection [list \
    "Vloop vb $divider_node dc 0 ac {vloop_ac}" \
    "Iloop 0 vb dc 0 ac {iloop_ac}"]
set lines [concat [lrange $lines 0 [expr {$last - 1}]] $injection [lrange $lines $last end]]
set netlist [file join $folder loop_cells.spice]
set channel [open $netlist w]
puts $channel [join $lines \n]
close $channel

# Write ngspice's own settings
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

# Run both injections in every step
set start [clock milliseconds]
set substitutions [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $netlist @KIT_CELLS@ $kit_cells \
    @ROOT@ $root @POINTS@ $points @FSTART@ $fstart @FSTOP@ $fstop]
if {[catch {kohfit::run_deck [file join $root benches loop.sp] $folder $substitutions} log]} {
    fail $log
}
progress [format "loop.sp ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Check the operating points
foreach st {0 1 2} name $steps {
    foreach run {0 1} {
        if {![regexp -line "^level: step $st run $run core_out (\\S+) vb (\\S+) divider (\\S+)" $log - core_level vb_level divider_level]} {
            fail "loop.log has no operating point for step $name, run $run"
        }
        foreach value [list $core_level $vb_level $divider_level] {
            if {![string is double -strict $value]} {
                fail "loop.log: operating point '$value' of step $name is not a number"
            }
        }
        if {abs($vb_level - $divider_level) > 1e-6} {
            fail "step $name: vb at $vb_level V and the divider at $divider_level V differ across the break"
        }
    }
    progress [format "%s: core_out at %.4f V, vb at %.4f V" $name $core_level $vb_level]
}

# Combine both injections into the loop gain
# Voltage and current return ratios are joined as (Tv Ti - 1) / (Tv + Ti + 2),
# which holds whatever the impedances on either side of the break.
proc loop_gain {st} {
    global folder
    if {[catch {
        set voltage [kohfit::read_complex [file join $folder loop_${st}_0.txt] 3]
        set current [kohfit::read_complex [file join $folder loop_${st}_1.txt] 3]
    } message]} {
        fail $message
    }
    set freq [dict get $voltage freq]
    if {[dict get $current freq] ne $freq} {
        fail "loop_${st}_1.txt is not on the grid of loop_${st}_0.txt"
    }
    lassign [dict get $voltage vectors] gate_side divider_side
    set branch [lindex [dict get $current vectors] 2]
    set gain {}
    if {[catch {
        foreach vg $gate_side vd $divider_side ib $branch {
            set tv [kohfit::cscale [kohfit::cdiv $vd $vg] -1.0]
            set ti [kohfit::cdiv $ib [kohfit::csub {1.0 0.0} $ib]]
            set numerator [kohfit::csub [kohfit::cmul $tv $ti] {1.0 0.0}]
            set denominator [kohfit::cadd [kohfit::cadd $tv $ti] {2.0 0.0}]
            lappend gain [kohfit::cdiv $numerator $denominator]
        }
    } message]} {
        fail "step $st: $message"
    }
    return [list $freq $gain]
}

# Unwrap the phase in degrees
proc phase_deg {values} {
    set pi [expr {acos(-1.0)}]
    set phase {}
    set previous {}
    foreach value $values {
        set angle [expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$angle - $previous > 180.0} {
                set angle [expr {$angle - 360.0}]
            }
            while {$angle - $previous < -180.0} {
                set angle [expr {$angle + 360.0}]
            }
        }
        lappend phase $angle
        set previous $angle
    }
    return $phase
}

# Find every unity crossing and its margin
set margins {}
foreach st {0 1 2} name $steps {
    lassign [loop_gain $st] freq gain
    set magnitude [lmap value $gain {expr {20.0 * log10([kohfit::cabs $value])}}]
    set phase [phase_deg $gain]
    set dc_gain [lindex $magnitude 0]
    set dc_phase [lindex $phase 0]
    progress [format "%s: loop gain %.2f dB at %g Hz, phase %.1f deg" $name $dc_gain [lindex $freq 0] $dc_phase]
    if {abs($dc_phase) > 90.0} {
        fail "step $name: the loop gain's phase is $dc_phase deg at [lindex $freq 0] Hz, not that of negative feedback"
    }
    if {$dc_gain <= 0.0} {
        fail "step $name: the loop gain is $dc_gain dB at [lindex $freq 0] Hz, below unity"
    }
    set crossings {}
    for {set k 0} {$k < [llength $freq] - 1} {incr k} {
        set low [lindex $magnitude $k]
        set high [lindex $magnitude [expr {$k + 1}]]
        if {($low > 0.0) != ($high > 0.0)} {
            set fraction [expr {$low / ($low - $high)}]
            set f1 [lindex $freq $k]
            set f2 [lindex $freq [expr {$k + 1}]]
            set crossover [expr {$f1 * pow($f2 / $f1, $fraction)}]
            set angle [expr {[lindex $phase $k] + $fraction * ([lindex $phase [expr {$k + 1}]] - [lindex $phase $k])}]
            lappend crossings [list $crossover [expr {180.0 + $angle}]]
            progress [format "%s: unity loop gain at %.4g Hz, phase margin %.1f deg" $name $crossover [expr {180.0 + $angle}]]
        }
    }
    if {[llength $crossings] == 0} {
        fail "step $name: no crossover between [lindex $freq 0] and [lindex $freq end] Hz"
    }

    # Judge the worst crossing of the step
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    lassign [lindex $crossings 0] crossover -
    lappend margins [lindex $worst 1]
    puts [format "pm_%s_deg = %.2f" $name [lindex $worst 1]]
    puts [format "fc_%s_mhz = %.4f" $name [expr {$crossover / 1e6}]]
    puts [format "dc_gain_%s_db = %.2f" $name $dc_gain]
    puts [format "crossings_%s = %d" $name [llength $crossings]]
}
puts [format "pm_min_deg = %.2f" [tcl::mathfunc::min {*}$margins]]
