# Tones and means of transient waveforms

namespace eval ::kohmeas {
    namespace export tones amplitudes mean
    variable points_per_period 64
    variable period_tolerance 1e-3
}

proc ::kohmeas::measure_error {message} {
    return -code error -errorcode {KOHMEAS MEASURE} $message
}

# Check a waveform and its window
proc ::kohmeas::check_window {time values t0 t1} {
    if {[llength $time] != [llength $values]} {
        measure_error "time has [llength $time] points but the waveform has [llength $values]"
    }
    if {[llength $time] < 2} {
        measure_error "waveform has fewer than two points"
    }
    foreach bound [list $t0 $t1] {
        if {![string is double -strict $bound]} {
            measure_error "window bound '$bound' is not a number"
        }
    }
    if {$t1 <= $t0} {
        measure_error "window \[$t0, $t1\] is empty"
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t0 < $first || $t1 > $last} {
        measure_error "window \[$t0, $t1\] lies outside the waveform (time $first to $last)"
    }
}

# Interpolate linearly inside sample interval index
proc ::kohmeas::interpolate {time values index t} {
    set ta [lindex $time $index]
    set tb [lindex $time [expr {$index + 1}]]
    set va [lindex $values $index]
    set vb [lindex $values [expr {$index + 1}]]
    if {$tb < $ta} {
        measure_error "time decreases after sample $index ($ta to $tb)"
    }
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Resample onto count uniform points from t0, excluding t1
proc ::kohmeas::resample {time values t0 t1 count} {
    set step [expr {double($t1 - $t0) / $count}]
    set last [expr {[llength $time] - 2}]
    set index [lsearch -sorted -real -bisect $time $t0]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t0 + $k * $step}]
        while {$index < $last && [lindex $time [expr {$index + 1}]] < $t} {
            incr index
        }
        lappend samples [interpolate $time $values $index $t]
    }
    return $samples
}

# Measure amplitude and phase at each frequency
#
# Returns one {amplitude phase} pair per frequency, amplitude in the unit of
# the waveform (peak) and phase in radians of a cosine at absolute time.
proc ::kohmeas::tones {time values t0 t1 frequencies} {
    variable points_per_period
    variable period_tolerance
    check_window $time $values $t0 $t1
    if {[llength $frequencies] == 0} {
        measure_error "no frequency given"
    }

    # Require whole periods in the window
    set span [expr {double($t1 - $t0)}]
    set highest 0.0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            measure_error "frequency '$frequency' is not a positive number"
        }
        set periods [expr {$frequency * $span}]
        if {round($periods) < 1 || abs($periods - round($periods)) > $period_tolerance} {
            measure_error [format "window \[%g, %g\] holds %.4f periods of %g Hz, not a whole number" \
                $t0 $t1 $periods $frequency]
        }
        set highest [expr {max($highest, $frequency)}]
    }

    set count [expr {int(ceil($points_per_period * $highest * $span))}]
    set samples [resample $time $values $t0 $t1 $count]
    set step [expr {$span / $count}]

    # Take one DFT bin per frequency
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set real 0.0
        set imaginary 0.0
        set k 0
        foreach sample $samples {
            set angle [expr {$omega * ($t0 + $k * $step)}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary - $sample * sin($angle)}]
            incr k
        }
        lappend result [list [expr {2.0 * hypot($real, $imaginary) / $count}] \
            [expr {atan2($imaginary, $real)}]]
    }
    return $result
}

proc ::kohmeas::amplitudes {time values t0 t1 frequencies} {
    return [lmap tone [tones $time $values $t0 $t1 $frequencies] {lindex $tone 0}]
}

# Average the linear interpolant over the window
proc ::kohmeas::mean {time values t0 t1} {
    check_window $time $values $t0 $t1
    set last [expr {[llength $time] - 2}]
    set index [lsearch -sorted -real -bisect $time $t0]
    if {$index > $last} {
        set index $last
    }
    set ta $t0
    set va [interpolate $time $values $index $t0]
    set area 0.0
    while {1} {
        set tb [lindex $time [expr {$index + 1}]]
        if {$tb >= $t1 || $index >= $last} {
            set area [expr {$area + ($t1 - $ta) * ($va + [interpolate $time $values $index $t1]) / 2.0}]
            break
        }
        set vb [interpolate $time $values $index $tb]
        set area [expr {$area + ($tb - $ta) * ($va + $vb) / 2.0}]
        set ta $tb
        set va $vb
        incr index
    }
    return [expr {$area / ($t1 - $t0)}]
}
