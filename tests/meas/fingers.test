# Fingers to devices for the extracted core

# Run layout/fingers.tcl on one case and return its output
proc joined {case} {
    set output [file join $::scratch [file rootname $case].joined.spice]
    exec tclsh [file join $::root layout fingers.tcl] [file join $::cases $case] $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

# The netlist without its comment lines
proc circuit {text} {
    return [lsearch -all -inline -not -regexp [split $text \n] {^\*}]
}

test "two extractions in different orders give one netlist" {
    set first [circuit [joined fingers_a.spice]]
    set second [circuit [joined fingers_b.spice]]
    if {$first ne $second} {
        error "the netlists differ:\n[join $first \n]\n[join $second \n]"
    }
}

test "fingers join and capacitors keep their nets and values" {
    set lines [split [joined fingers_a.spice] \n]
    set devices [lsearch -all -inline -regexp $lines {^XJ}]
    if {[llength $devices] != 1 || ![string match "* nf=2 *" [lindex $devices 0]]} {
        error "expected one device of two fingers, got {$devices}"
    }
    set capacitors [lsearch -all -inline -regexp $lines {^C}]
    set expected [list "C0 in out 0.5f" "C1 in vdd 0.1f" {C2 out vss 1.25f $ **FLOATING}]
    if {$capacitors ne $expected} {
        error "capacitors are {$capacitors}, expected {$expected}"
    }
}
