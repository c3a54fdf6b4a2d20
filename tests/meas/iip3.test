# Two-tone intercept

# Pass two equal tones through a cubic stage
#
# The input tone amplitude is the available voltage of the level, so the
# intercept is 10 log10(10 A^2) with A^2 = 4/3 |a1/a3|. The product at
# 2 f2 - f1 is scaled by upper to make the two sides differ.
proc cubic_two_tone {level a1 a3 {upper 1.0} {f1 500e6} {f2 510e6}} {
    set pi [expr {acos(-1.0)}]
    set amplitude [kohmeas::available_volts $level]
    expr {srand(5)}
    set time {}
    set values {}
    set t 0.0
    while {$t < 120e-9} {
        set x [expr {$amplitude * (cos(2 * $pi * 500e6 * $t) + cos(2 * $pi * 510e6 * $t))}]
        lappend time $t
        set extra [expr {($upper - 1.0) * 0.75 * $a3 * $amplitude ** 3 * cos(2 * $pi * 520e6 * $t)}]
        lappend values [expr {$a1 * $x + $a3 * $x * $x * $x + $extra}]
        set t [expr {$t + 4e-12 + 8e-12 * rand()}]
    }
    return [kohmeas::two_tone $time $values 10e-9 110e-9 $f1 $f2 $level]
}

set hg_low [cubic_two_tone -40 4.0 -533.3333333]
set hg_high [cubic_two_tone -35 4.0 -533.3333333]

test "cubic stage gives its intercept" {
    set amplitude [kohmeas::available_volts -40]
    set fund [expr {4.0 * $amplitude - 9.0 / 4 * 533.3333333 * $amplitude ** 3}]
    set product [expr {3.0 / 4 * 533.3333333 * $amplitude ** 3}]
    set exact [expr {-40 + 10 * log10($fund / $product)}]
    set iip3 [kohmeas::iip3 $::hg_low $::hg_high]
    near "IIP3 against the two-tone series (dBm)" $iip3 $exact 0.1
    near "IIP3 against the textbook intercept (dBm)" $iip3 -10.0 0.1
    set slopes [kohmeas::iip3_slopes $::hg_low $::hg_high]
    near "fundamental slope" [dict get $slopes fund1] 1.0 0.05
    near "product slope" [dict get $slopes im2] 3.0 0.05
}

test "worse side sets the intercept" {
    set low [cubic_two_tone -40 4.0 -533.3333333 2.0]
    set high [cubic_two_tone -35 4.0 -533.3333333 2.0]
    near "IIP3 with the upper product doubled (dBm)" [kohmeas::iip3 $low $high] [expr {-10.0 - 10 * log10(2.0)}] 0.1
}

test "swapped tone and product are refused" {
    set low $::hg_low
    set high $::hg_high
    foreach tones {low high} {
        set fund [dict get [set $tones] fund1]
        dict set $tones fund1 [dict get [set $tones] im1]
        dict set $tones im1 $fund
    }
    refused "*fund1 grows 3.0? dB/dB, not 1; im1 grows 0.99 dB/dB, not 3*swapped*" {kohmeas::iip3 $low $high}
}

test "product at a wrong frequency is refused" {
    set low $::hg_low
    set high $::hg_high
    foreach tones {low high} {
        set wrong [cubic_two_tone [dict get [set $tones] level_dbm] 4.0 -533.3333333 1.0 500e6 490e6]
        dict set $tones im1 [dict get $wrong im1]
    }
    refused "*im1 grows*not 3*" {kohmeas::iip3 $low $high}
}

test "compressed stage is refused" {
    set low [cubic_two_tone -22 4.0 -533.3333333]
    set high [cubic_two_tone -17 4.0 -533.3333333]
    refused "*not 1*compressed*" {kohmeas::iip3 $low $high}
}
