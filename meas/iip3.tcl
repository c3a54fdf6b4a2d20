# Two-tone intercept

namespace eval ::kohmeas {
    namespace export two_tone iip3_dbm iip3_slopes iip3
    variable slope_tolerance 0.5
}

# Measure both tones and both third-order products
#
# Returns a dict with level_dbm and the peak amplitudes fund1 (f1), fund2
# (f2), im1 (2 f1 - f2) and im2 (2 f2 - f1).
proc ::kohmeas::two_tone {time values t0 t1 f1 f2 level_dbm} {
    if {![string is double -strict $level_dbm]} {
        measure_error "input level '$level_dbm' is not a number"
    }
    if {$f1 == $f2} {
        measure_error "the two tones are both at $f1 Hz"
    }
    set frequencies [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]]
    lassign [amplitudes $time $values $t0 $t1 $frequencies] fund1 fund2 im1 im2
    return [dict create level_dbm $level_dbm fund1 $fund1 fund2 $fund2 im1 $im1 im2 $im2]
}

proc ::kohmeas::amplitude_db {tones key} {
    set amplitude [dict get $tones $key]
    if {$amplitude <= 0} {
        measure_error "amplitude $key is zero"
    }
    return [expr {20.0 * log10($amplitude)}]
}

# Take the worse side at one input level
proc ::kohmeas::iip3_dbm {tones} {
    set level [dict get $tones level_dbm]
    set lower [expr {$level + ([amplitude_db $tones fund1] - [amplitude_db $tones im1]) / 2.0}]
    set upper [expr {$level + ([amplitude_db $tones fund2] - [amplitude_db $tones im2]) / 2.0}]
    return [expr {min($lower, $upper)}]
}

# Check growth between two input levels
#
# Fundamentals must grow 1 dB/dB and third-order products 3 dB/dB. A swapped
# tone, a product read at the wrong frequency or a compressed stage fails.
proc ::kohmeas::iip3_slopes {low high} {
    variable slope_tolerance
    set step [expr {[dict get $high level_dbm] - [dict get $low level_dbm]}]
    if {$step < 1.0} {
        measure_error "the high level must be at least 1 dB above the low level, not $step dB"
    }
    set slopes [dict create]
    set faults {}
    foreach {key expected} {fund1 1 fund2 1 im1 3 im2 3} {
        set slope [expr {([amplitude_db $high $key] - [amplitude_db $low $key]) / $step}]
        dict set slopes $key $slope
        if {abs($slope - $expected) > $slope_tolerance} {
            lappend faults [format "%s grows %.2f dB/dB, not %d" $key $slope $expected]
        }
    }
    if {[llength $faults] > 0} {
        measure_error "two-tone slopes out of range ([join $faults {; }]): tones or products swapped, or the stage is compressed"
    }
    return $slopes
}

# IIP3 at the low level, once the slopes hold
proc ::kohmeas::iip3 {low high} {
    iip3_slopes $low $high
    return [iip3_dbm $low]
}
