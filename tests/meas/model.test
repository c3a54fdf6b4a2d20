# Model fit and the Verilog-A model

source [file join $root model fitlib.tcl]

# Frequencies of the fit, 170 to 850 MHz in 10 MHz steps
proc band {} {
    set freq {}
    for {set i 0} {$i < 69} {incr i} {
        lappend freq [expr {170e6 + 10e6 * $i}]
    }
    return $freq
}

proc near_complex {what actual expected tolerance} {
    near "$what real part" [lindex $actual 0] [lindex $expected 0] $tolerance
    near "$what imaginary part" [lindex $actual 1] [lindex $expected 1] $tolerance
}

test "wrdata table reads back" {
    set table [kohfit::read_complex [file join $::cases model_wrdata.txt] 2]
    if {[dict get $table freq] ne {170000000.0 500000000.0 850000000.0}} {
        error "frequencies are [dict get $table freq]"
    }
    lassign [dict get $table vectors] first second
    near_complex "first vector at 500 MHz" [lindex $first 1] {0.5 0.5} 1e-12
    near_complex "second vector at 850 MHz" [lindex $second 2] {3e-3 -2e-3} 1e-15
}

test "garbled, short or missing wrdata is refused" {
    refused "*model_wrdata_garbled.txt line 2*'2.5000x000e-03' is not a number*" {
        kohfit::read_complex [file join $::cases model_wrdata_garbled.txt] 2
    }
    refused "*line 1 has 6 fields, expected 9*" {
        kohfit::read_complex [file join $::cases model_wrdata.txt] 3
    }
    set channel [open [file join $::cases model_wrdata.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set target [file join $::scratch model_short.txt]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel [join [lrange [lindex $lines 1] 0 4] " "]
    close $channel
    refused "*model_short.txt line 2 has 5 fields, expected 6*" {kohfit::read_complex $target 2}
    set fields [lindex $lines 1]
    set channel [open $target w]
    puts $channel [join [lreplace $fields 3 3 5.00000001e+08] " "]
    close $channel
    refused "*row 1: vector 2 is at 500000001.0, not 500000000.0*" {kohfit::read_complex $target 2}
    set channel [open $target w]
    puts $channel [string map {1.00000000e+00 nan} [lindex $lines 0]]
    close $channel
    refused "*'nan' is not a number*" {kohfit::read_complex $target 2}
    refused "*missing.txt cannot be opened*" {kohfit::read_complex [file join $::scratch missing.txt] 2}
    set channel [open $target w]
    close $channel
    refused "*model_short.txt holds no data*" {kohfit::read_complex $target 2}
}

test "complex inverse and a singular matrix" {
    set matrix {{{2 0} {0 1} {0 0}} {{0 -1} {3 0} {1 0}} {{0 0} {1 0} {0 2}}}
    set inverse [kohfit::cinverse $matrix]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set sum {0.0 0.0}
            for {set k 0} {$k < 3} {incr k} {
                set sum [kohfit::cadd $sum [kohfit::cmul [lindex $matrix $i $k] [lindex $inverse $k $j]]]
            }
            near_complex "product $i $j" $sum [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}] 1e-12
        }
    }
    refused "*singular*" {kohfit::cinverse {{{1 0} {2 0}} {{2 0} {4 0}}}}
}

test "lossy shunt fit recovers its four terms" {
    set freq [band]
    foreach truth {{g 1.56e-4 c 0.2e-12 r1 17.7 c1 2.1e-12} {g 6.87e-3 c 1.65e-12 r1 261.0 c1 7.1e-13}} {
        set data [lmap f $freq {kohfit::lossy_value $truth $f}]
        set fit [kohfit::fit_lossy $freq $data 500e6]
        foreach {name value} $truth {
            near $name [dict get $fit $name] $value [expr {1e-3 * abs($value) + 1e-16}]
        }
        near "rms" [dict get $fit rms] 0.0 1e-5
    }
}

test "Levenberg-Marquardt refuses a start that is not positive" {
    refused "*start value -1 is not positive*" {kohfit::levenberg {kohfit::lossy_residuals {1e8} {{1 0}}} {1 -1 1 1}}
}

test "feedback fit recovers RF and its DC block" {
    set freq [band]
    set truth {rf 391.1 cfb 24.1e-12 c 1.6e-13}
    set data [lmap f $freq {kohfit::feedback_value $truth $f}]
    set fit [kohfit::fit_feedback $freq $data]
    near "RF" [dict get $fit rf] 391.1 1e-3
    near "Cfb" [dict get $fit cfb] 24.1e-12 1e-16
    near "beside capacitance" [dict get $fit c] 1.6e-13 1e-18
    refused "*lies at the edge*" {kohfit::fit_feedback $freq $data 1e-12 1e-9}
}

test "pole-zero fit keeps the sign of the zero" {
    set freq [band]
    foreach tz {-1.8e-11 1.8e-11} {
        set truth [dict create gain 0.0973 tz $tz tp 4.1e-11]
        set data [lmap f $freq {kohfit::pole_zero_value $truth $f}]
        set fit [kohfit::fit_pole_zero $freq $data]
        near "gain" [dict get $fit gain] 0.0973 1e-9
        near "zero" [dict get $fit tz] $tz 1e-15
        near "pole" [dict get $fit tp] 4.1e-11 1e-15
    }
}

test "follower fit separates coupling, zero and pole" {
    set freq [band]
    set truth {gain 0.8596 th 21.3e-9 tz -8.2e-12 tp 7.5e-12}
    set data [lmap f $freq {kohfit::follower_value $truth $f}]
    set fit [kohfit::fit_follower $freq $data]
    near "gain" [dict get $fit gain] 0.8596 1e-7
    near "coupling" [dict get $fit th] 21.3e-9 1e-12
    near "zero" [dict get $fit tz] -8.2e-12 1e-15
    near "pole" [dict get $fit tp] 7.5e-12 1e-15
    set unstable [lmap f $freq {kohfit::follower_value {gain 0.86 th 21.3e-9 tz -8.2e-12 tp -7.5e-12} $f}]
    refused "*not both real and positive*" {kohfit::fit_follower $freq $unstable}
}

test "worst difference is the same in both orders" {
    set freq {170e6 500e6 850e6 900e6}
    set model {15.0 14.8 13.9 20.0}
    set transistors {15.1 14.5 14.0 10.0}
    foreach {a b} [list $model $transistors $transistors $model] {
        lassign [kohfit::worst_difference $freq $a $freq $b 170e6 850e6] worst where
        near "worst" $worst 0.3 1e-9
        near "where" $where 500e6 1.0
    }
    lassign [kohfit::worst_difference $freq {14.5 14.8 13.9 0} $freq {15.0 14.5 14.0 0} 170e6 850e6] worst where
    near "worst at the low edge" $worst 0.5 1e-9
    near "low edge" $where 170e6 1.0
}

test "worst difference refuses mismatched or missing curves" {
    set freq {170e6 500e6 850e6}
    refused "*different grids*" {kohfit::worst_difference $freq {1 2 3} {170e6 510e6 850e6} {1 2 3} 170e6 850e6}
    refused "*3 and 2 points*" {kohfit::worst_difference $freq {1 2 3} {170e6 500e6} {1 2} 170e6 850e6}
    refused "*'x' in a gain curve*" {kohfit::worst_difference $freq {1 x 3} $freq {1 2 3} 170e6 850e6}
    refused "*do not reach both band edges*" {kohfit::worst_difference {170e6 500e6} {1 2} {170e6 500e6} {1 2} 170e6 850e6}
    refused "*differ in length*" {kohfit::worst_difference $freq {1 2} $freq {1 2 3} 170e6 850e6}
}

test "drain noise factor over frequency splits into white and falling parts" {
    set freq [band]
    set gammas [lmap f $freq {expr {1.2 + 0.9 * (500e6 / $f) ** 0.62}}]
    set fit [kohfit::fit_excess $freq $gammas 500e6]
    near "white part" [dict get $fit white] 1.2 1e-3
    near "falling part at 500 MHz" [dict get $fit excess] 0.9 1e-3
    near "exponent" [dict get $fit alpha] 0.62 1e-3
    set flat [kohfit::fit_excess $freq [lrepeat [llength $freq] 2.1] 500e6]
    near "white part of a flat factor" [expr {[dict get $flat white] + [dict get $flat excess]}] 2.1 1e-6
    near "rms of a flat factor" [dict get $flat rms] 0.0 1e-6
}

test "noise figure of a matched noiseless stage is 3 dB" {
    set kt [expr {1.380649e-23 * 290.0}]
    near "NF" [kohfit::noise_figure_db [expr {sqrt(4.0 * $kt * 50.0)}]] [expr {10 * log10(2.0)}] 1e-9
    near "NF at twice the noise power" [kohfit::noise_figure_db [expr {sqrt(8.0 * $kt * 50.0)}]] \
        [expr {10 * log10(3.0)}] 1e-9
    refused "*not a positive number*" {kohfit::noise_figure_db 0}
    refused "*not a positive number*" {kohfit::noise_figure_db nan}
}

test "drain noise factor from a known split" {
    set k4t [expr {4.0 * 1.380649e-23 * 300.0}]
    set input {-200.0 30.0}
    set output {120.0 -15.0}
    set rf 400.0
    set cfb 30e-12
    set gin 2e-4
    set gm 0.1
    set gamma 2.2
    set jw [kohfit::cjw 500e6]
    set share [kohfit::cdiv [list $rf 0.0] [kohfit::cadd [list $rf 0.0] [kohfit::cdiv {1.0 0.0} [kohfit::cscale $jw $cfb]]]]
    set psd [expr {[kohfit::cabs [kohfit::cmul [kohfit::csub $input $output] $share]] ** 2 * $k4t / $rf
        + [kohfit::cabs $input] ** 2 * $k4t * $gin + [kohfit::cabs $output] ** 2 * $k4t * $gamma * $gm}]
    near "gamma" [kohfit::drain_gamma $psd $input $output 500e6 $rf $cfb $gin $gm 300.0] $gamma 1e-9
    refused "*no more than the resistors*" {kohfit::drain_gamma [expr {$psd / 100}] $input $output 500e6 $rf $cfb $gin $gm 300.0}
    refused "*gm '0' is not a positive number*" {kohfit::drain_gamma $psd $input $output 500e6 $rf $cfb $gin 0 300.0}
}

# Product phasors of a cubic g3 and a fifth-order g5 on drive phasors
proc two_tone_phasors {g3 g5 in1 in2 drive transfer} {
    set tones [dict create in1 $in1 in2 $in2]
    set vx1 [kohfit::cmul [dict get $drive 1] $in1]
    set vx2 [kohfit::cmul [dict get $drive 2] $in2]
    set power [expr {[kohfit::cabs $vx1] ** 2}]
    foreach product {im1 im2} near [list $vx1 $vx2] far [list $vx2 $vx1] {
        set cubic [kohfit::cscale [kohfit::cmul [kohfit::cmul [kohfit::cmul $near $near] [kohfit::cconj $far]] $transfer] 0.75]
        dict set tones $product [kohfit::cscale $cubic [expr {-($g3 + $g5 * $power)}]]
    }
    return $tones
}

test "third-order term from two levels, sign and fifth order" {
    set drive [dict create 1 {0.93 -0.05} 2 {0.929 -0.051}]
    set transfer {60.0 -25.0}
    foreach g3 {-5.6 3.0} {
        set low [two_tone_phasors $g3 2e4 {0.01 0.002} {0.0099 -0.003} $drive $transfer]
        set high [two_tone_phasors $g3 2e4 {0.01778 0.003557} {0.017604 -0.005335} $drive $transfer]
        set result [kohfit::third_order $low $high 5.0 $drive $transfer $transfer]
        near "g3" [dict get $result g3] $g3 [expr {2e-3 * abs($g3)}]
        near "imaginary share" [dict get $result share] 0.0 1e-3
        if {[dict get $result quintic] < 0.1} {
            error "fifth-order part [dict get $result quintic] was not seen"
        }
    }

    # the larger product sets g3, whichever side it is on
    set low [two_tone_phasors -5.6 0.0 {0.01 0.0} {0.01 0.0} $drive $transfer]
    set high [two_tone_phasors -5.6 0.0 {0.017783 0.0} {0.017783 0.0} $drive $transfer]
    foreach product {im1 im2} other {im2 im1} {
        set weak_low [dict replace $low $other [kohfit::cscale [dict get $low $other] 0.3]]
        set weak_high [dict replace $high $other [kohfit::cscale [dict get $high $other] 0.3]]
        set result [kohfit::third_order $weak_low $weak_high 5.0 $drive $transfer $transfer]
        if {[dict get $result product] ne $product} {
            error "picked [dict get $result product], expected $product"
        }
        near "g3 from $product" [dict get $result g3] -5.6 1e-6
    }
    refused "*in1 grows*for a 5.00 dB step*" {kohfit::third_order $low $low 5.0 $drive $transfer $transfer}
    refused "*lack im2*" {kohfit::third_order [dict remove $low im2] $high 5.0 $drive $transfer $transfer}
}

test "model card refuses a value that is not finite" {
    set path [file join $::scratch model_card.mod]
    kohfit::write_card $path card kohstep_lna {gm_hg 0.1 rf_hg 388}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![string match "*.model card kohstep_lna (*+ gm_hg=0.1*+ rf_hg=388*" $text]} {
        error "card reads '$text'"
    }
    refused "*rf_hg is 'nan'*" {kohfit::write_card $path card kohstep_lna {gm_hg 0.1 rf_hg nan}}
}

# Compile the model and run the known-answer deck
proc known_run {} {
    if {![info exists ::model_known_folder]} {
        set folder [file join $::scratch model_known]
        file mkdir $folder
        set osdi [file join $folder kohstep_lna.osdi]
        if {[catch {exec openvaf [file join $::root model kohstep_lna.va] -o $osdi 2>@1} message]} {
            error "openvaf failed: $message"
        }
        set channel [open [file join $::cases model_known.sp] r]
        set text [string map [list @OSDI@ $osdi] [read $channel]]
        close $channel
        set channel [open [file join $folder model_known.sp] w]
        puts -nonewline $channel $text
        close $channel
        set log [file join $folder ngspice.log]
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b model_known.sp} sh $folder >& $log} message]} {
            error "ngspice -b model_known.sp failed ($message)"
        }
        set ::model_known_folder $folder
    }
    return $::model_known_folder
}

test "model gain, input admittance and bypass have their known values" {
    set table [kohfit::read_complex [file join [known_run] known_ac.txt] 3]
    lassign [dict get $table vectors] out yin bypass
    near_complex "gain at 500 MHz" [lindex $out 0] {-4.0 0.0} 1e-5
    near_complex "bypass gain" [lindex $bypass 0] {0.5 0.0} 1e-9
    foreach index {0 2} frequency {500e6 1000e6} {
        set expected [kohfit::lossy_value {g 1e-3 c 1e-12 r1 100.0 c1 1e-12} $frequency]
        near_complex "input admittance at $frequency Hz" [lindex $yin $index] $expected 1e-8
    }
}

test "model noise shows in .noise with its known density" {
    set folder [known_run]
    set kt4 [expr {4.0 * 1.380649e-23 * 300.15}]
    set quiet [kohfit::read_real [file join $folder known_quiet.txt]]
    set expected [expr {0.8 * 500.0 * sqrt($kt4 / 1000.0)}]
    foreach value [dict get $quiet values] {
        near "feedback resistor noise on out" $value $expected [expr {1e-4 * $expected}]
    }
    set follower [kohfit::read_real [file join $folder known_follower.txt]]
    foreach value [dict get $follower values] {
        near "follower noise on out" $value 1e-9 1e-13
    }
    set drain [kohfit::read_real [file join $folder known_drain.txt]]
    foreach value [dict get $drain values] frequency [dict get $drain scale] {
        set expected [expr {0.8 * 1000.0 * sqrt($kt4 * 0.01 * (0.5 + 500e6 / $frequency))}]
        near "drain noise on out at $frequency Hz" $value $expected [expr {1e-4 * $expected}]
    }
}

test "model third-order products have their size and sign" {
    set plot [kohmeas::plot [kohmeas::read_raw [file join [known_run] known_tones.raw]] Transient*]
    set time [kohmeas::vector $plot time]
    set out [kohmeas::tones $time [kohmeas::vector $plot v(tout)] 100e-9 200e-9 {500e6 510e6 490e6 520e6}]
    lassign $out fund1 fund2 im1 im2
    # The cubic takes 9/4 g3 vx^3 off each fundamental (vx of 5 mV on the gate).
    near "fundamental" [lindex $fund1 0] [expr {0.04 * (1 - 2.25 * 1.0 * 25e-6 / 0.1)}] 2e-5
    near "lower product" [lindex $im1 0] 7.5e-6 5e-8
    near "upper product" [lindex $im2 0] 7.5e-6 5e-8

    # A compressive g3 puts the product in antiphase with the cubed fundamentals.
    set pi [expr {acos(-1)}]
    set offset [expr {[lindex $im1 1] - (2 * [lindex $fund1 1] - [lindex $fund2 1])}]
    set offset [expr {atan2(sin($offset), cos($offset))}]
    near "product phase against the fundamentals" [expr {abs($offset)}] $pi 0.05
}
