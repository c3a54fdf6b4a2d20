# Detector transfer curve

namespace eval ::kohmeas {
    namespace export read_curve curve_amplitude available_volts gain_db
}

proc ::kohmeas::curve_error {path message} {
    return -code error -errorcode {KOHMEAS CURVE} "$path: $message"
}

# Give the numbered lines of a text table, blank and comment lines left out
proc ::kohmeas::table_lines {path} {
    if {[catch {open $path r} channel]} {
        error "cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

# Read the curve table
#
# Each row holds the output amplitude (mV peak) and the reading above the
# no-signal reading (mV). Rows may come in either order but both columns
# must rise together.
proc ::kohmeas::read_curve {path} {
    if {[catch {table_lines $path} lines]} {
        curve_error $path $lines
    }

    set rows {}
    foreach {number line} $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            curve_error $path "line $number: expected two columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                curve_error $path "line $number: unparsed value '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        curve_error $path "holds [llength $rows] rows, at least two are needed"
    }

    # Sort by amplitude and require a rising reading
    set rows [lsort -real -index 0 $rows]
    set amplitudes {}
    set readings {}
    foreach row $rows {
        lassign $row amplitude reading
        if {[llength $amplitudes] > 0
                && ($amplitude <= [lindex $amplitudes end] || $reading <= [lindex $readings end])} {
            curve_error $path "is not monotonic at amplitude $amplitude mV, reading $reading mV"
        }
        lappend amplitudes $amplitude
        lappend readings $reading
    }
    return [dict create path $path amplitudes $amplitudes readings $readings]
}

# Convert a reading into output amplitude (mV peak)
proc ::kohmeas::curve_amplitude {curve reading_mv nosignal_mv} {
    set path [dict get $curve path]
    set amplitudes [dict get $curve amplitudes]
    set readings [dict get $curve readings]
    foreach value [list $reading_mv $nosignal_mv] {
        if {![string is double -strict $value]} {
            curve_error $path "reading '$value' is not a number"
        }
    }

    set net [expr {$reading_mv - $nosignal_mv}]
    set lowest [lindex $readings 0]
    set highest [lindex $readings end]
    if {$net < $lowest || $net > $highest} {
        curve_error $path [format "reading %.3f mV above no signal lies off the table (%g to %g mV)" \
            $net $lowest $highest]
    }
    return [table_lookup $readings $amplitudes $net]
}

# Interpolate ys at x on a rising table xs, x inside it
proc ::kohmeas::table_lookup {xs ys x} {
    set index [lsearch -sorted -real -bisect $xs $x]
    if {$index == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set xa [lindex $xs $index]
    set xb [lindex $xs [expr {$index + 1}]]
    set ya [lindex $ys $index]
    set yb [lindex $ys [expr {$index + 1}]]
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# Available voltage (V peak) of a 50 ohm source, half its EMF
proc ::kohmeas::available_volts {level_dbm} {
    return [expr {sqrt(2.0 * 50.0 * pow(10.0, $level_dbm / 10.0) / 1000.0)}]
}

# Gain of an output amplitude (V peak) over the available source voltage
proc ::kohmeas::gain_db {amplitude_volts level_dbm} {
    if {$amplitude_volts <= 0} {
        measure_error "output amplitude $amplitude_volts V gives no gain"
    }
    return [expr {20.0 * log10($amplitude_volts / [available_volts $level_dbm])}]
}
