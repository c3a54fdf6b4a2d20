# kohstep production tester

package require Tcl 8.6
package require kohmeas

namespace eval ::kohtester {
    namespace export sequence step_readings timing plan read_readings write_readings judge

    variable steps {hg m9 m18 byp}
    variable frequency_hz 500e6
    variable detector_db 1.5

    # Tone level of each step's reading (dBm at the source)
    variable levels {hg -30 m9 -30 m18 -12 byp -12}

    # Nominal high-gain gain at 500 MHz
    # Set from the walk at tt with the core extracted (hg_gain_db 15.884).
    # The 9 and 18 dB windows sit 9 and 18 dB below it, because a fixed
    # table cannot follow each part's own high gain.
    variable nominal_db 15.9

    # Supply current windows (mA), read with the tone off
    # An amplifying step draws the mirrored core current (about 9 mA), the
    # buffer's 4.5 mA, the bias and the detector, 9.96 mA at ss_cold to
    # 16.19 mA at ff_cold in the walk (core extracted). A dead input device
    # leaves only the gate divider to sink the load current, so its step
    # loses the core current (6.64 mA at tt and 7.03 mA at ff_cold in the
    # walk with the dead 18 dB device in the schematic). 8.5 mA splits the
    # two by 1.5 mA each side.
    # In bypass only the bias and the detector stay on (0.69 to 1.30 mA in
    # the walk), so a buffer or core left on fails.
    variable currents {
        hg  {8.5 20.0}
        m9  {8.5 20.0}
        m18 {8.5 20.0}
        byp {0.35 2.5}
    }
}

proc ::kohtester::tester_error {message} {
    return -code error -errorcode {KOHTESTER} $message
}

# List the tester's pins and pulses
#
# Each entry is a dict: pulse (0 for a pin change), action, makes (a
# step or none), wait_ns before the no-signal reading, and reads (the step
# read while clk is low after it, or none).
proc ::kohtester::sequence {} {
    return {
        {pulse 0 action "power up with test_en high, rst_n low and clk low" makes none wait_ns 0 reads none}
        {pulse 0 action "release rst_n with clk low" makes none wait_ns 0 reads none}
        {pulse 1 action "pulse clk" makes none wait_ns 0 reads none}
        {pulse 2 action "pulse clk" makes hg wait_ns 1000 reads hg}
        {pulse 3 action "pulse clk" makes m9 wait_ns 400 reads m9}
        {pulse 4 action "pulse clk" makes m18 wait_ns 400 reads m18}
        {pulse 5 action "pulse clk" makes byp wait_ns 400 reads byp}
        {pulse 0 action "drive test_en low with the step pins at 11" makes none wait_ns 0 reads none}
    }
}

# List what is done while clk is low after a pulse that makes a step
proc ::kohtester::step_readings {} {
    return {
        "read DETP minus DETN (no-signal reading) and the supply current with the tone off"
        "turn the tone on at the step's level"
        "wait tone_settle_ns, then read DETP minus DETN (tone reading)"
        "turn the tone off before the next pulse"
    }
}

# Timing of the pulses and readings as the walk bench applies them (ns)
proc ::kohtester::timing {} {
    return {clk_high_ns 30 release_to_pulse1_ns 200 pulse1_to_pulse2_ns 100 tone_settle_ns 60 reading_ns 100}
}

# Interpolate the curve's reading at an output amplitude (mV peak)
proc ::kohtester::curve_reading {curve amplitude_mv} {
    set amplitudes [dict get $curve amplitudes]
    set readings [dict get $curve readings]
    if {$amplitude_mv < [lindex $amplitudes 0] || $amplitude_mv > [lindex $amplitudes end]} {
        tester_error [format "amplitude %.3f mV peak lies off the curve [dict get $curve path]" $amplitude_mv]
    }
    return [kohmeas::table_lookup $amplitudes $readings $amplitude_mv]
}

# Each step's gain window at 500 MHz (dB, empty for no bound)
proc ::kohtester::windows {} {
    variable nominal_db
    return [dict create \
        hg  [list 12.0 {} $nominal_db] \
        m9  [list [expr {$nominal_db - 10.0}] [expr {$nominal_db - 8.0}] [expr {$nominal_db - 9.0}]] \
        m18 [list [expr {$nominal_db - 19.0}] [expr {$nominal_db - 17.0}] [expr {$nominal_db - 18.0}]] \
        byp {-6.0 0.0 -3.0}]
}

# Build the test plan from a transfer curve
#
# Each step gets its pulse, tone level, gain window, expected net reading
# (tone minus no-signal, mV) with its limits, and supply current window.
# The limits are the gain window widened by the detector's 1.5 dB and read
# through the curve. High gain has no upper gain bound, so its upper limit
# is the top of the curve, the largest reading that converts.
proc ::kohtester::plan {curve} {
    variable steps
    variable levels
    variable detector_db
    variable currents
    set top [lindex [dict get $curve readings] end]
    set pulses {}
    foreach entry [sequence] {
        if {[dict get $entry reads] ne "none"} {
            dict set pulses [dict get $entry reads] [dict get $entry pulse]
        }
    }

    set result {}
    dict for {step window} [windows] {
        lassign $window low high nominal
        set level [dict get $levels $step]
        set available [expr {1000.0 * [kohmeas::available_volts $level]}]
        set amplitude [expr {$available * pow(10.0, $nominal / 20.0)}]
        set expected [curve_reading $curve $amplitude]
        set lower [curve_reading $curve [expr {$available * pow(10.0, ($low - $detector_db) / 20.0)}]]
        set upper $top
        if {$high ne ""} {
            set upper [curve_reading $curve [expr {$available * pow(10.0, ($high + $detector_db) / 20.0)}]]
        }
        lassign [dict get $currents $step] current_low current_high
        dict set result $step [dict create pulse [dict get $pulses $step] level_dbm $level \
            gain_low_db $low gain_high_db $high nominal_db $nominal \
            expected_mv $expected lower_mv $lower upper_mv $upper \
            current_low_ma $current_low current_high_ma $current_high]
    }
    return [dict create curve $curve steps $result]
}

# Read one part's readings
#
# Rows are "STEP LEVEL_DBM NOSIGNAL_MV TONE_MV CURRENT_MA", one a step, and
# the file ends with a line "end", so a cut file is refused.
proc ::kohtester::read_readings {path} {
    variable steps
    variable levels
    if {[catch {kohmeas::table_lines $path} lines]} {
        tester_error "$path $lines"
    }

    set readings {}
    set ended 0
    foreach {number line} $lines {
        set where "$path line $number"
        if {$ended} {
            tester_error "$where: '$line' follows the end line"
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            tester_error "$where: expected 'STEP LEVEL_DBM NOSIGNAL_MV TONE_MV CURRENT_MA', found '$line'"
        }
        lassign $fields step level nosignal tone current
        if {$step ni $steps} {
            tester_error "$where: unknown step '$step' (expected one of $steps)"
        }
        if {[dict exists $readings $step]} {
            tester_error "$where: a second row for step $step"
        }
        foreach value [list $level $nosignal $tone $current] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                tester_error "$where: unparsed value '$value'"
            }
        }
        if {$level != [dict get $levels $step]} {
            tester_error "$where: step $step read at $level dBm, the plan's tone is [dict get $levels $step] dBm"
        }
        if {$current < 0} {
            tester_error "$where: supply current $current mA is negative"
        }
        dict set readings $step [dict create nosignal_mv $nosignal tone_mv $tone current_ma $current]
    }
    if {!$ended} {
        tester_error "$path has no end line (cut short?)"
    }
    foreach step $steps {
        if {![dict exists $readings $step]} {
            tester_error "$path has no row for step $step"
        }
    }
    return $readings
}

# Write one part's readings
proc ::kohtester::write_readings {path readings title} {
    variable steps
    variable levels
    set channel [open $path w]
    puts $channel "# $title"
    puts $channel "# step level_dbm nosignal_mv tone_mv current_ma"
    foreach step $steps {
        set row [dict get $readings $step]
        puts $channel [format "%s %g %.6f %.6f %.6f" $step [dict get $levels $step] \
            [dict get $row nosignal_mv] [dict get $row tone_mv] [dict get $row current_ma]]
    }
    puts $channel end
    close $channel
}

# Judge one part against the plan
#
# Returns a dict with passed (the number of steps passed) and steps, where
# each step holds verdict (pass or fail), reasons, net_mv, gain_db (the
# detector-derived gain, empty off the curve) and current_ma.
proc ::kohtester::judge {plan readings} {
    variable steps
    set curve [dict get $plan curve]
    set passed 0
    set result {}
    foreach step $steps {
        set limits [dict get $plan steps $step]
        set row [dict get $readings $step]
        set net [expr {[dict get $row tone_mv] - [dict get $row nosignal_mv]}]
        set current [dict get $row current_ma]
        set reasons {}

        # Read the gain through the curve
        set gain ""
        if {[catch {kohmeas::curve_amplitude $curve [dict get $row tone_mv] [dict get $row nosignal_mv]} amplitude]} {
            lappend reasons [format "reading %.3f mV lies off the curve" $net]
        } elseif {$amplitude > 0} {
            set gain [kohmeas::gain_db [expr {$amplitude / 1000.0}] [dict get $limits level_dbm]]
        }

        # Hold the reading and the current to their limits
        if {$net < [dict get $limits lower_mv]} {
            lappend reasons [format "reading %.3f mV below its lower limit %.3f mV" $net [dict get $limits lower_mv]]
        } elseif {$net > [dict get $limits upper_mv]} {
            lappend reasons [format "reading %.3f mV above its upper limit %.3f mV" $net [dict get $limits upper_mv]]
        }
        if {$current < [dict get $limits current_low_ma]} {
            lappend reasons [format "current %.3f mA below its window %.2f to %.2f mA" \
                $current [dict get $limits current_low_ma] [dict get $limits current_high_ma]]
        } elseif {$current > [dict get $limits current_high_ma]} {
            lappend reasons [format "current %.3f mA above its window %.2f to %.2f mA" \
                $current [dict get $limits current_low_ma] [dict get $limits current_high_ma]]
        }

        set verdict [expr {[llength $reasons] ? "fail" : "pass"}]
        if {$verdict eq "pass"} {
            incr passed
        }
        dict set result $step [dict create verdict $verdict reasons $reasons net_mv $net gain_db $gain current_ma $current]
    }
    return [dict create passed $passed steps $result]
}

package provide kohtester 1.0
