# Walk choice of the sweep

source [file join $root tools walks.tcl]

# Reverse label and value pairs
proc reversed_pairs {pairs} {
    set result {}
    foreach {label value} $pairs {
        set result [linsert $result 0 $label $value]
    }
    return $result
}

test "walk choice is the same in both orders" {
    set margins {a -0.67 b 0.12 c -0.38 d 0.40}
    set loop {a 47.3 b 36.9 c 44.2 d 61.0}
    set noise {a 3.10 b 2.80 c 4.10 d 3.60}
    set detector {a 0.40 b 2.20 c 1.10 d 0.90}
    set expected [dict create a {{steps -0.67}} c {{steps -0.38} {noise 4.10}} \
        b {{loop 36.9} {detector 2.20}}]
    foreach order {forward reverse} {
        set extremes {}
        foreach {reason sense pairs} [list loop min $loop noise max $noise detector max $detector] {
            if {$order eq "reverse"} {
                set pairs [reversed_pairs $pairs]
            }
            lappend extremes $reason $sense $pairs
        }
        set given [expr {$order eq "reverse" ? [reversed_pairs $margins] : $margins}]
        set chosen [::walks::choose 2 $given $extremes]
        if {$chosen ne $expected} {
            error "$order order gave {$chosen}, expected {$expected}"
        }
    }
}

test "ties go to the first label in either order" {
    foreach margins {{b 0.5 a 0.5 c 1} {c 1 a 0.5 b 0.5}} {
        set chosen [::walks::choose 1 $margins {loop min {y 40 x 40}}]
        if {[dict keys $chosen] ne {a x}} {
            error "{$margins} gave {$chosen}"
        }
    }
}

test "no step walk leaves the extremes only" {
    set chosen [::walks::choose 0 {a 1 b 2} {noise max {a 3.1 b 3.9}}]
    if {$chosen ne {b {{noise 3.9}}}} {
        error "gave {$chosen}"
    }
}

test "missing or non-numeric figures are refused" {
    refused "*margin 'x' of 'b'*" {::walks::choose 1 {a 1 b x} {}}
    refused "*for loop*no value*" {::walks::choose 1 {a 1} {loop min {}}}
    refused "*for noise*'nan' of 'a'*" {::walks::choose 1 {a 1} {noise max {a nan}}}
    refused "*'b' has no value*" {::walks::choose 1 {a 1 b} {}}
    refused "*count*" {::walks::choose -1 {a 1} {}}
}

test "a count beyond the combinations walks each once" {
    set chosen [::walks::choose 5 {a 0.2 b -0.1} {loop min {a 50 b 40}}]
    if {$chosen ne {b {{steps -0.1} {loop 40}} a {{steps 0.2}}}} {
        error "gave {$chosen}"
    }
}
