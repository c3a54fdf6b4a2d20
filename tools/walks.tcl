# Walk choice of the sweep

package require kohmeas

namespace eval ::walks {}

# Sort label and value pairs by label, so that ties go the same way in any order
proc ::walks::by_label {pairs} {
    if {[llength $pairs] % 2} {
        error "walk choice: label '[lindex $pairs end]' has no value"
    }
    set sorted {}
    foreach pair [lsort -index 0 [lmap {label value} $pairs {list $label $value}]] {
        lappend sorted {*}$pair
    }
    return $sorted
}

# Choose the combinations to walk
#
# margins pairs each combination with its least step margin, and the count
# least are walked. Each extreme (a reason, min or max, and pairs) adds the
# combination at that end. A combination chosen twice is walked once and keeps
# both reasons, each as a reason and its value.
proc ::walks::choose {count margins extremes} {
    if {![string is integer -strict $count] || $count < 0} {
        error "walk choice: count must be 0 or more, not '$count'"
    }
    set chosen [dict create]

    # Take the least step margins, ties by label
    set ranked {}
    foreach {label value} [by_label $margins] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "walk choice: step margin '$value' of '$label' is not a number"
        }
        lappend ranked [list $label $value]
    }
    foreach pair [lrange [lsort -real -index 1 $ranked] 0 [expr {$count - 1}]] {
        dict lappend chosen [lindex $pair 0] [list steps [lindex $pair 1]]
    }

    # Add the combination at each extreme
    foreach {reason sense pairs} $extremes {
        if {[catch {::kohmeas::worst $sense [by_label $pairs]} pick]} {
            error "walk choice for $reason: $pick"
        }
        dict lappend chosen [lindex $pick 0] [list $reason [lindex $pick 1]]
    }
    return $chosen
}
