# Tones and window means

# Sample a waveform at uneven steps of 5 to 15 ps
proc uneven_samples {stop expression} {
    expr {srand(11)}
    set time {}
    set values {}
    set t 0.0
    while {$t < $stop} {
        lappend time $t
        lappend values [apply [list t [list expr $expression]] $t]
        set t [expr {$t + 5e-12 + 10e-12 * rand()}]
    }
    lappend time $stop
    lappend values [apply [list t [list expr $expression]] $stop]
    return [list $time $values]
}

set pi [expr {acos(-1.0)}]
lassign [uneven_samples 200e-9 "0.4 + 0.3162 * cos(2 * $pi * 500e6 * \$t + 0.7) + 0.05 * cos(2 * $pi * 510e6 * \$t)"] \
    tone_time tone_values

test "sine of known amplitude and phase" {
    lassign [kohmeas::tones $::tone_time $::tone_values 20e-9 120e-9 {500e6 510e6}] main side
    near "500 MHz amplitude (dB)" [expr {20 * log10([lindex $main 0])}] [expr {20 * log10(0.3162)}] 0.01
    near "500 MHz phase (rad)" [lindex $main 1] 0.7 0.01
    near "510 MHz amplitude (dB)" [expr {20 * log10([lindex $side 0])}] [expr {20 * log10(0.05)}] 0.01
    set empty [kohmeas::amplitudes $::tone_time $::tone_values 20e-9 120e-9 520e6]
    if {$empty > 1e-4} {
        error "520 MHz holds $empty V without a tone"
    }
}

test "window without whole periods is refused" {
    refused "*50.2500 periods of 5e+08 Hz*" {
        kohmeas::tones $::tone_time $::tone_values 20e-9 120.5e-9 500e6
    }
    refused "*outside the waveform*" {
        kohmeas::tones $::tone_time $::tone_values 150e-9 250e-9 500e6
    }
}

test "window mean of a ramp and a tone" {
    lassign [uneven_samples 100e-9 {2.0 + 1e9 * $t}] time values
    near "ramp mean" [kohmeas::mean $time $values 13.3e-9 71.7e-9] [expr {2.0 + 1e9 * (13.3e-9 + 71.7e-9) / 2}] 1e-9
    near "tone mean" [kohmeas::mean $::tone_time $::tone_values 20e-9 120e-9] 0.4 1e-4
    refused "*is empty*" {kohmeas::mean $time $values 50e-9 40e-9}
}
