# Worst-case pick

namespace eval ::kohmeas {
    namespace export worst
}

# Pick the least or greatest value with its label
#
# Pairs are a flat list of label and value. A tie keeps the first label.
proc ::kohmeas::worst {sense pairs} {
    if {$sense ni {min max}} {
        measure_error "worst: sense must be min or max, not '$sense'"
    }
    if {[llength $pairs] == 0} {
        measure_error "worst: no value to pick from"
    }
    if {[llength $pairs] % 2} {
        measure_error "worst: label '[lindex $pairs end]' has no value"
    }

    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value] || [regexp -nocase {nan} $value]} {
            measure_error "worst: value '$value' of '$label' is not a number"
        }
        if {$best eq ""
                || ($sense eq "min" && $value < [lindex $best 1])
                || ($sense eq "max" && $value > [lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}
