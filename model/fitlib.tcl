# kohstep model fit procedures

package require Tcl 8.6

namespace eval ::kohfit {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    variable grid_tolerance 1e-6
}

proc ::kohfit::fail {message} {
    return -code error -errorcode {KOHFIT} $message
}

# Complex numbers as {real imaginary}
proc ::kohfit::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::kohfit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::kohfit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::kohfit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::kohfit::cscale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc ::kohfit::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc ::kohfit::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::kohfit::cjw {frequency} {
    variable pi
    list 0.0 [expr {2.0 * $pi * $frequency}]
}

proc ::kohfit::db {a} {
    set magnitude [cabs $a]
    if {$magnitude <= 0.0} {
        fail "magnitude is zero, no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# Invert a square complex matrix, rows of {re im} entries
proc ::kohfit::cinverse {matrix} {
    set n [llength $matrix]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $n} {
            fail "matrix row $i has [llength $row] entries, expected $n"
        }
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend rows $row
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        set best [cabs [lindex $rows $column $column]]
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set size [cabs [lindex $rows $i $column]]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0.0} {
            fail "matrix is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set head [lindex $rows $column]
        set inverse [cdiv {1.0 0.0} [lindex $head $column]]
        set head [lmap entry $head {cmul $entry $inverse}]
        lset rows $column $head
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $rows $i $column]
            set row [lindex $rows $i]
            set row [lmap entry $row top $head {csub $entry [cmul $factor $top]}]
            lset rows $i $row
        }
    }
    return [lmap row $rows {lrange $row $n end}]
}

# Read a wrdata table
#
# Every line holds the same count of numbers. Returns the rows.
proc ::kohfit::read_table {path columns} {
    if {[catch {open $path r} channel]} {
        fail "$path cannot be opened ($channel)"
    }
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $channel
            fail "$path line $number has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $field] || ![string is double -strict $field]} {
                close $channel
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

# Read complex vectors written by wrdata
#
# Each vector takes three columns (scale, real, imaginary). Returns a dict
# with freq and vectors, a list of complex lists in file order.
proc ::kohfit::read_complex {path count} {
    set rows [read_table $path [expr {3 * $count}]]
    set freq {}
    set vectors [lrepeat $count {}]
    set number 0
    foreach row $rows {
        incr number
        set scale [lindex $row 0]
        for {set k 0} {$k < $count} {incr k} {
            set own [lindex $row [expr {3 * $k}]]
            if {$own != $scale} {
                fail "$path row $number: vector [expr {$k + 1}] is at $own, not $scale"
            }
            lset vectors $k [concat [lindex $vectors $k] \
                [list [lrange $row [expr {3 * $k + 1}] [expr {3 * $k + 2}]]]]
        }
        if {[llength $freq] > 0 && $scale <= [lindex $freq end]} {
            fail "$path row $number: frequency $scale does not increase"
        }
        lappend freq $scale
    }
    return [dict create freq $freq vectors $vectors]
}

# Read one real vector written by wrdata (scale and value)
proc ::kohfit::read_real {path} {
    set rows [read_table $path 2]
    return [dict create scale [lmap row $rows {lindex $row 0}] values [lmap row $rows {lindex $row 1}]]
}

# Index of a frequency on a grid
proc ::kohfit::grid_index {freq target} {
    variable grid_tolerance
    set index 0
    foreach frequency $freq {
        if {abs($frequency - $target) <= $grid_tolerance * abs($target)} {
            return $index
        }
        incr index
    }
    fail "frequency $target Hz is not on the grid ([lindex $freq 0] to [lindex $freq end] Hz)"
}

# Solve A x = b for real x, least squares, A and b complex
#
# columns holds one complex list per unknown. Real and imaginary parts are
# both fitted, and each column is scaled to unit norm first.
proc ::kohfit::lsq {columns rhs} {
    set unknowns [llength $columns]
    set points [llength $rhs]
    foreach column $columns {
        if {[llength $column] != $points} {
            fail "least squares: a column has [llength $column] points, the data $points"
        }
    }
    if {2 * $points < $unknowns} {
        fail "least squares: $points complex points for $unknowns unknowns"
    }
    set scales {}
    foreach column $columns {
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + [lindex $value 0] ** 2 + [lindex $value 1] ** 2}]
        }
        if {$sum == 0.0} {
            fail "least squares: a column is all zero"
        }
        lappend scales [expr {sqrt($sum)}]
    }

    # Normal equations
    set normal {}
    set right {}
    for {set i 0} {$i < $unknowns} {incr i} {
        set ci [lindex $columns $i]
        set si [lindex $scales $i]
        set row {}
        for {set j 0} {$j < $unknowns} {incr j} {
            set cj [lindex $columns $j]
            set sum 0.0
            foreach a $ci b $cj {
                set sum [expr {$sum + [lindex $a 0] * [lindex $b 0] + [lindex $a 1] * [lindex $b 1]}]
            }
            lappend row [expr {$sum / ($si * [lindex $scales $j])}]
        }
        lappend normal $row
        set sum 0.0
        foreach a $ci b $rhs {
            set sum [expr {$sum + [lindex $a 0] * [lindex $b 0] + [lindex $a 1] * [lindex $b 1]}]
        }
        lappend right [expr {$sum / $si}]
    }
    set solution [solve_real $normal $right]
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# Gaussian elimination with partial pivoting
proc ::kohfit::solve_real {matrix right} {
    set n [llength $matrix]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $right $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-14} {
            fail "least squares: the columns are linearly dependent"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column]
        set lead [lindex $head $column]
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / $lead}]
            lset matrix $i [lmap a [lindex $matrix $i] b $head {expr {$a - $factor * $b}}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Relative rms difference of two complex lists
proc ::kohfit::relative_rms {model data} {
    set sum 0.0
    foreach m $model d $data {
        set sum [expr {$sum + ([cabs [csub $m $d]] / [cabs $d]) ** 2}]
    }
    expr {sqrt($sum / [llength $data])}
}

proc ::kohfit::weighted {values data} {
    lmap value $values d $data {cscale $value [expr {1.0 / [cabs $d]}]}
}

# Lossy shunt: Y = G + j w C + j w C1 / (1 + j w R1 C1)
proc ::kohfit::lossy_value {parameters frequency} {
    set w [lindex [cjw $frequency] 1]
    dict with parameters {
        set wt [expr {$w * $r1 * $c1}]
        set norm [expr {1.0 + $wt * $wt}]
        list [expr {$g + $w * $c1 * $wt / $norm}] [expr {$w * ($c + $c1 / $norm)}]
    }
}

# Relative residuals of the lossy form, real parts then imaginary parts
proc ::kohfit::lossy_residuals {freq data g c r1 c1} {
    variable pi
    set real {}
    set imaginary {}
    foreach frequency $freq value $data {
        set w [expr {2.0 * $pi * $frequency}]
        set wt [expr {$w * $r1 * $c1}]
        set norm [expr {1.0 + $wt * $wt}]
        lassign $value dr di
        set size [expr {hypot($dr, $di)}]
        lappend real [expr {($g + $w * $c1 * $wt / $norm - $dr) / $size}]
        lappend imaginary [expr {($w * ($c + $c1 / $norm) - $di) / $size}]
    }
    concat $real $imaginary
}

# Levenberg-Marquardt on positive parameters, fitted in log space
#
# residuals is a command prefix that takes the parameters and returns the
# residual list. Stops after iterations steps, or when a step no longer
# lowers the sum of squares by one part in 1e12.
proc ::kohfit::levenberg {residuals start {iterations 80}} {
    foreach value $start {
        if {$value <= 0.0} {
            fail "Levenberg-Marquardt: start value $value is not positive"
        }
    }
    set q [lmap value $start {expr {log($value)}}]
    set n [llength $q]
    set r [{*}$residuals {*}[lmap v $q {expr {exp($v)}}]]
    set cost 0.0
    foreach e $r {
        set cost [expr {$cost + $e * $e}]
    }
    set lambda 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian {}
        for {set j 0} {$j < $n} {incr j} {
            set shifted [lreplace $q $j $j [expr {[lindex $q $j] + 1e-7}]]
            set moved [{*}$residuals {*}[lmap v $shifted {expr {exp($v)}}]]
            lappend jacobian [lmap a $moved b $r {expr {($a - $b) / 1e-7}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set sum 0.0
                foreach a [lindex $jacobian $i] b [lindex $jacobian $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $jacobian $i] e $r {
                set sum [expr {$sum - $a * $e}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $n} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal * (1.0 + $lambda) + 1e-30}]
            }
            if {[catch {solve_real $damped $gradient} step]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial [lmap v $q d $step {expr {$v + $d}}]
            set moved [{*}$residuals {*}[lmap v $trial {expr {exp($v)}}]]
            set trial_cost 0.0
            foreach e $moved {
                set trial_cost [expr {$trial_cost + $e * $e}]
            }
            if {$trial_cost == $trial_cost && $trial_cost < $cost} {
                set gain [expr {($cost - $trial_cost) / $cost}]
                set q $trial
                set r $moved
                set cost $trial_cost
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved || $gain < 1e-12} {
            break
        }
    }
    return [list [lmap v $q {expr {exp($v)}}] [expr {sqrt($cost / [llength $r] * 2.0)}]]
}

# Fit a lossy shunt or series element
#
# Y = G + j w C + j w C1 / (1 + j w R1 C1), every term positive. The start
# comes from a linear fit of G + G2 x + j w (C0 + C2 x), x = (f/f0)^2, whose
# square-law terms a branch R1 C1 gives as G2 = R1 C1^2 w0^2 and
# C2 = -C1 (R1 C1 w0)^2. Returns g c r1 c1 and rms.
proc ::kohfit::fit_lossy {freq admittance f0} {
    variable pi
    set columns {}
    foreach term {0 1 2 3} {
        lappend columns {}
    }
    foreach frequency $freq {
        set x [expr {($frequency / $f0) ** 2}]
        set jw [cjw $frequency]
        lset columns 0 [concat [lindex $columns 0] [list {1.0 0.0}]]
        lset columns 1 [concat [lindex $columns 1] [list [list $x 0.0]]]
        lset columns 2 [concat [lindex $columns 2] [list $jw]]
        lset columns 3 [concat [lindex $columns 3] [list [cscale $jw $x]]]
    }
    lassign [lsq [lmap column $columns {weighted $column $admittance}] [weighted $admittance $admittance]] \
        g0 g2 c0 c2
    set w0 [expr {2.0 * $pi * $f0}]
    set total [expr {abs($c0)}]
    set c1 0.0
    if {$g2 > 0.0 && $c2 < 0.0} {
        set tau [expr {-$c2 / $g2}]
        set c1 [expr {$g2 / ($tau * $w0 * $w0)}]
    }
    if {$c1 <= 0.0 || $c1 >= $total} {
        set c1 [expr {0.5 * $total}]
        set tau [expr {max(abs($g2), 1e-9 * $total * $w0) / ($c1 * $w0 * $w0)}]
    }
    set start [list [expr {max($g0, 1e-6 * $total * $w0)}] [expr {max($c0 - $c1, 1e-3 * $total)}] \
        [expr {$tau / $c1}] $c1]
    lassign [levenberg [list [namespace current]::lossy_residuals $freq $admittance] $start] values rms
    lassign $values g c r1 c1
    return [dict create g $g c $c r1 $r1 c1 $c1 rms $rms]
}

proc ::kohfit::feedback_value {parameters frequency} {
    set jw [cjw $frequency]
    dict with parameters {
        set series [cdiv {1.0 0.0} [cadd [list $rf 0.0] [cdiv {1.0 0.0} [cscale $jw $cfb]]]]
        cadd $series [cscale $jw $c]
    }
}

# Least-squares residual of the feedback form for one time constant
proc ::kohfit::feedback_trial {freq admittance tau} {
    set series {}
    set beside {}
    foreach frequency $freq {
        set jw [cjw $frequency]
        lappend series [cdiv $jw [cadd {1.0 0.0} [cscale $jw $tau]]]
        lappend beside $jw
    }
    lassign [lsq [lmap column [list $series $beside] {weighted $column $admittance}] \
        [weighted $admittance $admittance]] cfb c
    if {$cfb <= 0.0} {
        return [list inf {}]
    }
    set parameters [dict create rf [expr {$tau / $cfb}] cfb $cfb c $c]
    set model [lmap frequency $freq {feedback_value $parameters $frequency}]
    return [list [relative_rms $model $admittance] $parameters]
}

# Fit the feedback branch
#
# RF in series with Cfb, beside a capacitance C. For a given series time
# constant the rest is a linear least-squares fit, so the time constant is
# searched on a logarithmic grid and refined by golden section.
proc ::kohfit::fit_feedback {freq admittance {low 1e-10} {high 1e-7}} {
    set steps 48
    set best inf
    set best_index 0
    set taus {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend taus [expr {$low * ($high / $low) ** (double($i) / $steps)}]
    }
    set index 0
    foreach tau $taus {
        lassign [feedback_trial $freq $admittance $tau] rms -
        if {$rms < $best} {
            set best $rms
            set best_index $index
        }
        incr index
    }
    if {$best == inf} {
        fail "feedback fit found no positive series capacitance"
    }
    if {$best_index == 0 || $best_index == $steps} {
        fail [format "feedback fit: best time constant %.3g s lies at the edge of %.3g to %.3g s" \
            [lindex $taus $best_index] $low $high]
    }

    # Refine in log time constant
    set a [expr {log([lindex $taus [expr {$best_index - 1}]])}]
    set b [expr {log([lindex $taus [expr {$best_index + 1}]])}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [feedback_trial $freq $admittance [expr {exp($c)}]] 0]
    set fd [lindex [feedback_trial $freq $admittance [expr {exp($d)}]] 0]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [feedback_trial $freq $admittance [expr {exp($c)}]] 0]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [feedback_trial $freq $admittance [expr {exp($d)}]] 0]
        }
    }
    lassign [feedback_trial $freq $admittance [expr {exp(($a + $b) / 2.0)}]] rms parameters
    if {$rms == inf} {
        fail "feedback fit lost its positive series capacitance"
    }
    dict set parameters rms $rms
    return $parameters
}

proc ::kohfit::pole_zero_value {parameters frequency} {
    set jw [cjw $frequency]
    dict with parameters {
        cscale [cdiv [cadd {1.0 0.0} [cscale $jw $tz]] [cadd {1.0 0.0} [cscale $jw $tp]]] $gain
    }
}

# Fit gain (1 + s tz) / (1 + s tp)
#
# Linear in gain, gain tz and tp once both sides are multiplied by 1 + s tp.
proc ::kohfit::fit_pole_zero {freq values} {
    set ones {}
    set slope {}
    set feedback {}
    foreach frequency $freq value $values {
        set jw [cjw $frequency]
        lappend ones {1.0 0.0}
        lappend slope $jw
        lappend feedback [cscale [cmul $jw $value] -1.0]
    }
    lassign [lsq [lmap column [list $ones $slope $feedback] {weighted $column $values}] \
        [weighted $values $values]] gain product tp
    if {$gain == 0.0} {
        fail "pole-zero fit gave a zero gain"
    }
    set parameters [dict create gain $gain tz [expr {$product / $gain}] tp $tp]
    set model [lmap frequency $freq {pole_zero_value $parameters $frequency}]
    dict set parameters rms [relative_rms $model $values]
    return $parameters
}

proc ::kohfit::follower_value {parameters frequency} {
    set jw [cjw $frequency]
    dict with parameters {
        set coupling [cdiv [cscale $jw $th] [cadd {1.0 0.0} [cscale $jw $th]]]
    }
    cmul $coupling [pole_zero_value $parameters $frequency]
}

# Fit gain s th / (1 + s th) (1 + s tz) / (1 + s tp)
#
# A coupling high-pass ahead of a pole and a zero. Multiplied out it is
# linear in gain th, gain th tz, th + tp and th tp, and th and tp are the
# roots of the quadratic, th the slower one.
proc ::kohfit::fit_follower {freq values} {
    set columns [lrepeat 4 {}]
    foreach frequency $freq value $values {
        set jw [cjw $frequency]
        set jw2 [cmul $jw $jw]
        lset columns 0 [concat [lindex $columns 0] [list $jw]]
        lset columns 1 [concat [lindex $columns 1] [list $jw2]]
        lset columns 2 [concat [lindex $columns 2] [list [cscale [cmul $jw $value] -1.0]]]
        lset columns 3 [concat [lindex $columns 3] [list [cscale [cmul $jw2 $value] -1.0]]]
    }
    lassign [lsq [lmap column $columns {weighted $column $values}] [weighted $values $values]] \
        first second sum product
    set discriminant [expr {$sum * $sum - 4.0 * $product}]
    if {$discriminant < 0.0 || $product <= 0.0 || $sum <= 0.0} {
        fail [format "follower fit: time constants with sum %.3g s and product %.3g s2 are not both real and positive" \
            $sum $product]
    }
    set th [expr {($sum + sqrt($discriminant)) / 2.0}]
    set tp [expr {$product / $th}]
    set gain [expr {$first / $th}]
    set parameters [dict create gain $gain th $th tz [expr {$second / $first}] tp $tp]
    set model [lmap frequency $freq {follower_value $parameters $frequency}]
    dict set parameters rms [relative_rms $model $values]
    return $parameters
}

# Fit a pure capacitance j w C
proc ::kohfit::fit_capacitance {freq admittance} {
    set column [lmap frequency $freq {cjw $frequency}]
    lassign [lsq [list $column] $admittance] capacitance
    return $capacitance
}

# Gains in dB from complex values
proc ::kohfit::gains_db {values} {
    lmap value $values {db $value}
}

# Worst absolute difference of two gain curves over a band
#
# Both curves must share the grid. Returns {difference frequency}.
proc ::kohfit::worst_difference {freq_a gain_a freq_b gain_b fmin fmax} {
    variable grid_tolerance
    if {[llength $freq_a] != [llength $gain_a] || [llength $freq_b] != [llength $gain_b]} {
        fail "a gain curve and its frequencies differ in length"
    }
    if {[llength $freq_a] != [llength $freq_b]} {
        fail "the curves have [llength $freq_a] and [llength $freq_b] points"
    }
    set worst -1.0
    set where {}
    set covered 0
    foreach fa $freq_a ga $gain_a fb $freq_b gb $gain_b {
        foreach value [list $fa $ga $fb $gb] {
            if {![string is double -strict $value]} {
                fail "'$value' in a gain curve is not a number"
            }
        }
        if {abs($fa - $fb) > $grid_tolerance * abs($fa)} {
            fail "the curves are on different grids ($fa and $fb Hz)"
        }
        if {$fa < $fmin * (1 - $grid_tolerance) || $fa > $fmax * (1 + $grid_tolerance)} {
            continue
        }
        if {abs($fa - $fmin) <= $grid_tolerance * $fmin || abs($fa - $fmax) <= $grid_tolerance * $fmax} {
            incr covered
        }
        set difference [expr {abs($ga - $gb)}]
        if {$difference > $worst} {
            set worst $difference
            set where $fa
        }
    }
    if {$covered < 2} {
        fail "the curves do not reach both band edges $fmin and $fmax Hz"
    }
    return [list $worst $where]
}

# Noise figure from input-referred noise, 50 ohm source at 290 K
proc ::kohfit::noise_figure_db {inoise} {
    variable boltzmann
    if {![string is double -strict $inoise] || $inoise != $inoise || $inoise <= 0.0 || $inoise == inf} {
        fail "input noise '$inoise' is not a positive number"
    }
    expr {10.0 * log10(1.0 + $inoise ** 2 / (4.0 * $boltzmann * 290.0 * 50.0))}
}

# Drain noise factor of the core
#
# The core's output noise with a 50 ohm source is split into the input
# conductance's and the feedback resistor's thermal noise and a drain noise
# current, through the core's terminated transfers at the same frequency.
# transfer_input is v(core_out) per ampere into rfin, transfer_output per
# ampere into core_out. Returns gamma, the drain noise over 4 k T gm.
proc ::kohfit::drain_gamma {output_psd transfer_input transfer_output frequency rf cfb gin gm temperature} {
    variable boltzmann
    foreach {name value} [list output_psd $output_psd rf $rf cfb $cfb gm $gm temperature $temperature] {
        if {![string is double -strict $value] || $value != $value || $value <= 0.0 || $value == inf} {
            fail "drain noise: $name '$value' is not a positive number"
        }
    }
    set kt4 [expr {4.0 * $boltzmann * $temperature}]
    set jw [cjw $frequency]
    set share [cdiv [list $rf 0.0] [cadd [list $rf 0.0] [cdiv {1.0 0.0} [cscale $jw $cfb]]]]
    set feedback [expr {[cabs [cmul [csub $transfer_input $transfer_output] $share]] ** 2 * $kt4 / $rf}]
    set input [expr {[cabs $transfer_input] ** 2 * $kt4 * $gin}]
    set drain [expr {($output_psd - $feedback - $input) / [cabs $transfer_output] ** 2}]
    if {$drain <= 0.0} {
        fail [format "drain noise: the output noise %.3g V2/Hz is no more than the resistors' %.3g V2/Hz" \
            $output_psd [expr {$feedback + $input}]]
    }
    return [expr {$drain / ($kt4 * $gm)}]
}

# Fit a drain noise factor over frequency
#
# gamma(f) = white + excess (f0 / f)^alpha, both parts non-negative. For a
# given alpha the parts are a linear least-squares fit, so alpha is searched
# on a grid from 0.1 to 4 and refined by golden section. Returns white,
# excess, alpha and rms (relative).
proc ::kohfit::fit_excess {freq gammas f0} {
    set best {}
    for {set i 0} {$i <= 39} {incr i} {
        set trial [excess_trial $freq $gammas $f0 [expr {0.1 + 0.1 * $i}]]
        if {$best eq "" || [dict get $trial rms] < [dict get $best rms]} {
            set best $trial
        }
    }
    set a [expr {max(0.1, [dict get $best alpha] - 0.1)}]
    set b [expr {min(4.0, [dict get $best alpha] + 0.1)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[dict get [excess_trial $freq $gammas $f0 $c] rms] < [dict get [excess_trial $freq $gammas $f0 $d] rms]} {
            set b $d
        } else {
            set a $c
        }
    }
    set trial [excess_trial $freq $gammas $f0 [expr {($a + $b) / 2.0}]]
    if {[dict get $trial rms] < [dict get $best rms]} {
        set best $trial
    }
    return $best
}

proc ::kohfit::excess_trial {freq gammas f0 alpha} {
    set ones [lmap f $freq {list 1.0 0.0}]
    set slope [lmap f $freq {list [expr {($f0 / $f) ** $alpha}] 0.0}]
    set data [lmap g $gammas {list $g 0.0}]
    lassign [lsq [list $ones $slope] $data] white excess
    if {$excess < 0.0} {
        set excess 0.0
        set white [expr {[tcl::mathop::+ {*}$gammas] / [llength $gammas]}]
    }
    if {$white < 0.0} {
        set white 0.0
        lassign [lsq [list $slope] $data] excess
    }
    set sum 0.0
    foreach f $freq g $gammas {
        set sum [expr {$sum + (($white + $excess * ($f0 / $f) ** $alpha - $g) / $g) ** 2}]
    }
    return [dict create white $white excess $excess alpha $alpha rms [expr {sqrt($sum / [llength $gammas])}]]
}

# Third-order transconductance from two tones at two levels
#
# low and high hold the input phasors at f1 and f2 (in1, in2, on rfin) and
# the product phasors at 2 f1 - f2 and 2 f2 - f1 (im1, im2, on core_out),
# step_db apart. drive(f) is the filtered gate voltage per volt on rfin,
# k (1 + s tz) / (1 + s tp), and the products leave core_out through
# transfer(f), v(core_out) per ampere injected there. Each product divided by
# its cubic drive is g3 plus a fifth-order part that grows with the power,
# which the two levels separate. The larger product sets g3, as the worse
# side sets an intercept. Returns a dict of g3 (A/V3, signed by its real
# part), product (im1 or im2), share (imaginary part over magnitude) and
# quintic (the fifth-order part at the low level over g3).
proc ::kohfit::third_order {low high step_db drive transfer_low transfer_high} {
    foreach tones [list $low $high] {
        foreach key {in1 in2 im1 im2} {
            if {![dict exists $tones $key]} {
                fail "two-tone phasors lack $key"
            }
        }
    }
    if {![string is double -strict $step_db] || $step_db < 1.0} {
        fail "the levels must be at least 1 dB apart, not $step_db dB"
    }
    foreach key {in1 in2} {
        set growth [expr {20.0 * log10([cabs [dict get $high $key]] / [cabs [dict get $low $key]])}]
        if {abs($growth - $step_db) > 0.5} {
            fail [format "input tone %s grows %.2f dB for a %.2f dB step" $key $growth $step_db]
        }
    }
    set ratio [expr {10.0 ** ($step_db / 10.0)}]
    set best {}
    foreach product {im1 im2} transfer [list $transfer_low $transfer_high] near {1 2} far {2 1} {
        set estimates {}
        foreach tones [list $low $high] {
            set vnear [cmul [dict get $drive $near] [dict get $tones in$near]]
            set vfar [cmul [dict get $drive $far] [dict get $tones in$far]]
            set cubic [cscale [cmul [cmul [cmul $vnear $vnear] [cconj $vfar]] $transfer] 0.75]
            if {[cabs $cubic] == 0.0} {
                fail "two-tone drive is zero"
            }
            lappend estimates [cscale [cdiv [dict get $tones $product] $cubic] -1.0]
        }
        lassign $estimates at_low at_high
        set g3 [cscale [csub [cscale $at_low $ratio] $at_high] [expr {1.0 / ($ratio - 1.0)}]]
        set size [cabs $g3]
        if {$size == 0.0} {
            fail "two-tone product $product has no third-order part"
        }
        if {$best eq "" || $size > [dict get $best size]} {
            lassign $g3 real imaginary
            set best [dict create g3 [expr {$real < 0 ? -$size : $size}] product $product \
                share [expr {abs($imaginary) / $size}] quintic [expr {[cabs [csub $at_low $g3]] / $size}] \
                size $size]
        }
    }
    return [dict remove $best size]
}

# Phasor {re im} from amplitude and cosine phase
proc ::kohfit::phasor {amplitude phase} {
    list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]
}

# Check that every value of a parameter dict is a finite number
proc ::kohfit::check_finite {parameters what} {
    dict for {name value} $parameters {
        if {![string is double -strict $value] || $value != $value || abs($value) == inf} {
            fail "$what: $name is '$value', not a finite number"
        }
    }
}

# Fill a deck template, run it in a folder and return its log
#
# Tokens are @NAME@. A token left unfilled, an ngspice error, an aborted
# analysis or a log without the deck's closing line ("NAME: done" unless
# marker names another, none if it is empty) fails.
proc ::kohfit::run_deck {template folder substitutions {marker default}} {
    set name [file rootname [file tail $template]]
    if {[catch {open $template r} channel]} {
        fail "$template cannot be opened ($channel)"
    }
    set text [string map $substitutions [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $text token]} {
        fail "$name.sp: $token is not filled in"
    }
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp >& $log} message]} {
        fail "ngspice $name.sp failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*error\M.*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*singular matrix.*$}} {
        if {[regexp -nocase $pattern $text line]} {
            fail "ngspice $name.sp: [string trim $line]"
        }
    }
    if {$marker eq "default"} {
        set marker "$name: done"
    }
    if {$marker ne "" && ![regexp -line "^[string map {. \\.} $marker]" $text]} {
        fail "ngspice $name.sp stopped before its end, see $log"
    }
    return $text
}

# Circuits of the model in the benches' package and load, one a step
#
# Each step's nodes end in _STEP. tones, if given, is {f1 f2 level_dbm}: the
# source then drives two tones of that available power each.
proc ::kohfit::model_circuits {card steps {tones {}} {suffix {}}} {
    set lines {}
    foreach st $steps {
        set tag $st$suffix
        lappend lines "* step $st"
        if {$tones eq ""} {
            lappend lines "Vs_$tag src_$tag 0 dc 0 ac 2"
        } else {
            lassign $tones f1 f2 level
            set emf [expr {2.0 * sqrt(0.1 * 10.0 ** ($level / 10.0))}]
            lappend lines [format "Vs_%s tone_%s 0 dc 0 sin(0 %.6g %.6g)" $tag $tag $emf $f1] \
                [format "Vt_%s src_%s tone_%s dc 0 sin(0 %.6g %.6g)" $tag $tag $tag $emf $f2]
        }
        lappend lines "Rs_$tag src_$tag p1_$tag 50 noisy=0" \
            "Xpackage_$tag p1_$tag rfin_$tag 0 bench_package" \
            "N_$tag rfin_$tag out_$tag $card step=$st" \
            "Xload_$tag out_$tag load_$tag detp_$tag detn_$tag bench_load" ""
    }
    return [join $lines \n]
}

# Write the model card
proc ::kohfit::write_card {path name module parameters} {
    check_finite $parameters "model card $name"
    set channel [open $path w]
    puts $channel "* $name, written by model/fit.tcl"
    puts $channel ".model $name $module ("
    dict for {key value} $parameters {
        puts $channel [format "+ %s=%.10g" $key $value]
    }
    puts $channel "+ )"
    close $channel
}
