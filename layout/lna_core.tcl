# kohstep core layout

# Set sizes and unit counts
# Every length is in um, and multi-finger devices use 5 um fingers. A long
# resistor is drawn as a chain of equal series units (NAME_1 .. NAME_N), which
# LVS merges back into the schematic's single resistor.
set finger 5.0
set input_unit_nf 8 ;# fingers in one interdigitated unit of M1, M2 and M3
set input_nf 120
set cap_big 30.0
set cap_divider 10.0
set cap_timer 22.4
set bank_l 5.4
set bank_w 1p41

# List the devices: name, generator, parameters, pins
# MOS pins are d g s, resistor pins a b, capacitor pins top bottom.
set nmos sky130::sky130_fd_pr__nfet_01v8
set pmos sky130::sky130_fd_pr__pfet_01v8
proc res {w} {return sky130::sky130_fd_pr__res_high_po_$w}
set mim sky130::sky130_fd_pr__cap_mim_m3_1

set devices [dict create]
proc dev {name gen params pins} {dict set ::devices $name [list $gen $params $pins]}
proc chain {name count w l pins} {
    lassign $pins a b
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        set from [expr {$k == 1 ? $a : "[string tolower $name]_$k"}]
        set to [expr {$k == $count ? $b : "[string tolower $name]_[expr {$k + 1}]"}]
        dev ${name}_$k [res $w] [list l $l] [list $from $to]
        lappend names ${name}_$k
    }
    dict set ::chains $name $names
    return $names
}

# Size the PMOS load, its diode and the small PMOS
dev Mpl $pmos [list w $finger l 0.45 nf 216] {core_out pgl spl}
dev Mpd $pmos {w 6.6 l 0.45 nf 1} {ibp ibp spd}
dev Mrp $pmos [list w $finger l 0.45 nf 9] {vrl pgl srd}
dev Prl $pmos {w 4 l 0.15 nf 2} {release brk_b vdd}
dev Pst $pmos {w 2 l 0.15 nf 1} {stretch brk_b vdd}
dev Sbyp $pmos {w 2 l 0.15 nf 1} {pgl byp_b vdd}
dev Tp1 $pmos {w 20 l 0.15 nf 1} {vb wc1 g1}
dev Tp2 $pmos {w 10 l 0.15 nf 1} {vb wc2 g2}
dev Tp3 $pmos {w 10 l 0.15 nf 1} {vb wc3 g3}
foreach {stem in out} {Ihg g_hg g_hg_b I9 g_m9 g_m9_b I18 g_m18 g_m18_b Ibrk brk brk_b} {
    dev ${stem}_p $pmos {w 1 l 0.15 nf 1} [list $out $in vdd]
    dev ${stem}_n $nmos {w 0.5 l 0.15 nf 1} [list $out $in vss]
}
dev Iw1_p $pmos {w 0.42 l 1 nf 1} {window_b stretch vdd}
dev Iw1_n $nmos {w 0.42 l 1 nf 1} {window_b stretch vss}
dev Iw2_p $pmos {w 2 l 0.15 nf 1} {window window_b vdd}
dev Iw2_n $nmos {w 1 l 0.15 nf 1} {window window_b vss}
foreach {stem in k} {Whg g_hg 1 W9 g_m9 2 W18 g_m18 3} {
    dev ${stem}_pa $pmos {w 1 l 0.15 nf 1} [list wc$k window vdd]
    dev ${stem}_pb $pmos {w 1 l 0.15 nf 1} [list wc$k $in vdd]
    dev ${stem}_na $nmos {w 1 l 0.15 nf 1} [list wc$k window wm$k]
    dev ${stem}_nb $nmos {w 1 l 0.15 nf 1} [list wm$k $in vss]
    dev ${stem}_ip $pmos {w 2 l 0.15 nf 1} [list wn$k wc$k vdd]
    dev ${stem}_in $nmos {w 1 l 0.15 nf 1} [list wn$k wc$k vss]
}

# Size the input devices, cascode, hold and switches
set units [expr {$input_nf / $input_unit_nf}]
set input_row {}
for {set k 0} {$k < $units} {incr k} {
    set order [expr {$k % 2 ? {3 2 1} : {1 2 3}}]
    foreach m $order {
        dev M${m}_u$k $nmos [list w $finger l 0.15 nf $input_unit_nf] [list d1 g$m vss]
        lappend input_row M${m}_u$k
    }
}
dev M4 $nmos [list w $finger l 0.15 nf 120] {core_out vcas d1}
dev Mr4 $nmos [list w $finger l 0.15 nf 5] {vrl vcas rd1}
dev Mr1 $nmos [list w $finger l 0.15 nf 5] {rd1 rg vss}
dev Mhold $nmos [list w $finger l 0.15 nf 120] {d1 hold_gate hold_source}
dev Shold $nmos [list w $finger l 0.15 nf 20] {hold_source release vss}
dev Sd9 $nmos [list w $finger l 0.15 nf 8] {rfin g_m9 t9}
dev Sd18 $nmos [list w $finger l 0.15 nf 8] {rfin g_m18 t18}
dev Sf_hg $nmos [list w $finger l 0.15 nf 2] {mhg f_hg rfin}
dev Sf_9 $nmos [list w $finger l 0.15 nf 6] {m9 f_m9 rfin}
dev Sf_18 $nmos [list w $finger l 0.15 nf 12] {m18 f_m18 rfin}
dev Sbs $nmos [list w $finger l 0.15 nf 12] {mbs byp vss}
dev Sbt $nmos [list w $finger l 0.15 nf 12] {mbt byp out}
dev Soff1 $nmos {w 0.5 l 0.15 nf 1} {g1 g_hg_b vss}
dev Tn1 $nmos {w 10 l 0.15 nf 1} {vb wn1 g1}
dev Soff2 $nmos {w 1 l 0.15 nf 1} {g2 g_m9_b vss}
dev Tn2 $nmos {w 5 l 0.15 nf 1} {vb wn2 g2}
dev Soff3 $nmos {w 1 l 0.15 nf 1} {g3 g_m18_b vss}
dev Tn3 $nmos {w 5 l 0.15 nf 1} {vb wn3 g3}

# Order the feedback bank in common centroid
# The row is a palindrome, so every group's centroid falls on the middle unit,
# and the row ends are dummies.
set bank_half {18 9 18 hg 18 9 18 9 18 hg 18 9 18 9 18}
set bank_order [concat D $bank_half hg [lreverse $bank_half] D]
set bank_net {hg mhg 9 m9 18 m18}
set bank_row {}
set count {hg 0 9 0 18 0 D 0}
foreach group $bank_order {
    dict incr count $group
    set name Rf_${group}_[dict get $count $group]
    if {$group eq "D"} {
        dev $name [res $bank_w] [list l $bank_l] {vss vss}
    } else {
        dev $name [res $bank_w] [list l $bank_l] [list nfb [dict get $bank_net $group]]
    }
    lappend bank_row $name
}

# Size the short resistors
dev RL [res 5p73] {l 3.0} {core_out vrl}
foreach k {1 2 3 4} {dev Rdl$k [res 5p73] {l 0.8} {vdd spl}}
dev Rbs [res 5p73] {l 0.51} {rfin mbs}
dev Rdmp [res 5p73] {l 0.51} {rfin dmp}
dev Rbt [res 5p73] {l 0.9} {rfin mbt}
dev Rt [res 1p41] {l 3} {core_out vb}
dev Rtr [res 1p41] {l 3} {vrl rg}
foreach k {1 2 3 4 5 6} {
    set from [expr {$k == 1 ? "vdd" : "srd[expr {$k - 1}]"}]
    set to [expr {$k == 6 ? "srd" : "srd$k"}]
    dev Rrd_$k [res 5p73] {l 0.8} [list $from $to]
}
foreach k {1 2 3 4} {dev Rdd$k [res 5p73] {l 0.51} {vdd ddm}}
set short_row [concat $bank_row {RL Rdl1 Rdl2 Rdl3 Rdl4 Rrd_1 Rrd_2 Rrd_3 Rrd_4 Rrd_5 Rrd_6 Rbs Rdmp Rbt Rt Rtr Rdd1 Rdd2 Rdd3 Rdd4}]

# Split the long resistors into equal series units
set long_row {}
dev Rdc [res 1p41] {l 40} {rfin vss}
dev Rb [res 1p41] {l 26.2} {vb vss}
dev Rd9 [res 1p41] {l 40} {t9 vss}
dev Rd18 [res 1p41] {l 40} {t18 vss}
dev Rth [res 1p41] {l 40} {core_out hold_gate}
dev Rdp [res 1p41] {l 20} {vdd spd}
dev Rbr [res 1p41] {l 26.2} {rg vss}
dev Rpf [res 1p41] {l 20} {ibp pgl}
lappend long_row Rdc Rb Rbr Rd9 Rd18 Rth Rdp Rpf
lappend long_row {*}[chain Rg1 12 0p35 40 {vb g1}]
lappend long_row {*}[chain Rg2 20 0p35 50 {vb g2}]
lappend long_row {*}[chain Rg3 20 0p35 50 {vb g3}]
lappend long_row {*}[chain Rnfb 2 1p41 40 {nfb vss}]
lappend long_row {*}[chain Rbh 10 1p41 53 {hold_gate vss}]
lappend long_row {*}[chain Rst 7 0p35 50 {stretch vss}]
lappend long_row {*}[chain Rrl 4 0p35 40 {release vss}]

# Size the capacitor arrays
proc caps {stem count side pins} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        dev ${stem}_$k $::mim [list w $side l $side] $pins
        lappend names ${stem}_$k
    }
    return $names
}
set big_caps [concat [caps Cfb 16 $cap_big {core_out nfb}] [caps Cg1 11 $cap_big {rfin g1}] \
    [caps Cpg 3 $cap_big {vdd pgl}] [caps Cvrl 22 $cap_big {vrl vss}] [caps Cdd 2 $cap_big {ddm vss}]]
dev Cst $mim [list w $cap_timer l $cap_timer] {stretch vss}
dev Crl $mim [list w $cap_timer l $cap_timer] {release vss}

# Order the divider arrays in common centroid
# Each core is point-symmetric about its middle (A is the series unit, B the
# shunt unit, D a dummy) and has a dummy column at each end.
set divider9 {
    {D A B A B A D A B A B A D}
    {D B A B D B A B D B A B D}
    {D A B A B A D A B A B A D}
}
set divider18 {
    {E B A B D B A B D}
    {D B B A B A B B D}
    {D B A B D B A B D}
}
proc divider {stem pattern top mid} {
    set rows {}
    set count {A 0 B 0 D 0 E 0}
    foreach line $pattern {
        set row {}
        foreach unit $line {
            dict incr count $unit
            set name C${stem}[string tolower $unit]_[dict get $count $unit]
            set pins [dict get [list A [list $top $mid] B [list $mid vss] D {vss vss} E {dmp vss}] $unit]
            dev $name $::mim [list w $::cap_divider l $::cap_divider] $pins
            lappend row $name
        }
        lappend rows $row
    }
    return $rows
}
set array9 [divider 9 $divider9 t9 g2]
set array18 [divider 18 $divider18 t18 g3]

# Set wire widths
# Only the load and cascode carry core_out's DC current, so its track between
# them is wide and the rest of the net stays narrow to keep its capacitance low.
set wide {vss 3.0 vdd 3.0 d1 2.0 core_out 1.0 spl 2.0 hold_source 1.5}
set stack {core_out 2.0}
set here {}
proc width {net} {
    if {[dict exists $::here $net]} {return [dict get $::here $net]}
    expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.5}
}
set ports {vdd vss rfin core_out out vcas ibp g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk}

# Paint in um
proc grid {v} {expr {int(round($v * 200.0))}}
proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layer xc yc w h} {
    set x1 [grid [expr {$xc - $w/2}]]
    set y1 [grid [expr {$yc - $h/2}]]
    box values $x1 $y1 [expr {$x1 + [grid $w]}] [expr {$y1 + [grid $h]}]
    paint $layer
}

# Place one device with its top left corner at x, top
proc place {name x top} {
    lassign [dict get $::devices $name] gen params
    box values 0 0 0 0
    magic::gencell $gen $name {*}[dict merge [${gen}_defaults] {guard 0} $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid $x] [expr {[grid $top] - ($y2 - $y1)}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    dict set ::bbox $name [list [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
    return [expr {$x2/200.0}]
}

# Read back the generated cells
proc read_mag {file} {
    set layers [dict create]
    set fd [open $file]
    set layer ""
    set scale 2
    while {[gets $fd line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {set scale 1}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        }
    }
    close $fd
    return $layers
}
proc read_geometry {} {
    writeall force
    set fd [open lna_core.mag]
    set text [read $fd]
    close $fd
    foreach {-> def inst a b c d e f} [regexp -all -inline \
            {use (\S+) +(\S+)\ntimestamp \d+\ntransform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        if {[dict exists $::shapes $inst]} continue
        set layers [read_mag $def.mag]
        set shapes [dict create]
        foreach layer [dict keys $layers] {
            foreach r [dict get $layers $layer] {
                lassign $r x1 y1 x2 y2
                dict lappend shapes $layer [list [expr {($x1 + $c)/200.0}] [expr {($y1 + $f)/200.0}] \
                    [expr {($x2 + $c)/200.0}] [expr {($y2 + $f)/200.0}]]
            }
        }
        dict set ::shapes $inst $shapes
    }
}
proc shapes {name layer} {
    set s [dict get $::shapes $name]
    expr {[dict exists $s $layer] ? [dict get $s $layer] : {}}
}

# Queue a vertical m2 stub from x, y down (or up) to the net's track
proc stub {net x y w {dir down}} {lappend ::stubs [list $net $x $y $w $dir]}

# Wire the gate of a MOS to a side strip and leave on m2
proc mos_gate {name net} {
    lassign [dict get $::bbox $name] -> b1 -> b2
    set centre [expr {($b1 + $b2) / 2}]
    set sd {}
    set pads {}
    foreach r [shapes $name viali] {
        lassign $r x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2 - $centre) < 0.1} {lappend sd $r} else {lappend pads $r}
    }
    set sd [lsort -real -index 0 $sd]
    set left [expr {[lindex $sd 0 0] - 0.03}]
    set middle [expr {([lindex $sd 0 1] + [lindex $sd 0 3]) / 2}]
    set side_x1 [expr {$left - 0.55}]
    set side_x2 [expr {$left - 0.23}]
    set ends {}
    foreach r $pads {
        lassign $r x1 y1 x2 y2
        paint_box metal1 $side_x1 [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        lappend ends [expr {($y1 + $y2) / 2}]
    }
    set low [expr {min([tcl::mathfunc::min {*}$ends], $middle) - 0.6}]
    set high [expr {max([tcl::mathfunc::max {*}$ends], $middle) + 0.6}]
    paint_box metal1 $side_x1 $low $side_x2 $high
    set xc [expr {($side_x1 + $side_x2) / 2}]
    via via1 $xc [expr {$low + 0.16}] 0.26 0.26
    stub $net $xc [expr {$low + 0.36}] 0.26
    return $sd
}

# Wire source and drain strips of one or more MOS, rails leaving to the right
proc mos_rails {strips source drain {up {}}} {
    lassign [lindex $strips 0] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    set half [expr {($y2 - $y1) / 2}]
    set right [expr {[lindex $strips end 2] + 0.03}]
    if {[llength $strips] == 2 && $half < 1.0} {
        foreach r $strips net [list $source $drain] shift {0 0.45} {
            set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
            via metal1 $xc $yc 0.26 0.32
            via via1 $xc $yc 0.26 0.26
            via metal2 [expr {$xc + $shift/2}] $yc [expr {$shift + 0.26}] 0.4
            stub $net [expr {$xc + $shift}] [expr {$yc + 0.2}] 0.26
        }
        return [expr {$right + 0.6}]
    }
    set rail_a [list [expr {$yc + 0.3}] [expr {$yc + $half - 0.1}]]
    set rail_b [list [expr {$yc - $half + 0.1}] [expr {$yc - 0.3}]]
    set x_b [expr {$right + 0.4}]
    set w_b [width $drain]
    set x_a [expr {$x_b + $w_b + 0.4}]
    set w_a [width $source]
    foreach r $strips {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        lassign [expr {[lindex $r 4] ? $rail_b : $rail_a}] r1 r2
        paint_box metal1 [expr {$xc - 0.13}] [expr {$r1 - 0.03}] [expr {$xc + 0.13}] [expr {$r2 + 0.03}]
        paint_box via1 [expr {$xc - 0.13}] $r1 [expr {$xc + 0.13}] $r2
    }
    lassign $rail_a a1 a2
    lassign $rail_b b1 b2
    set first [expr {[lindex $strips 0 0] - 0.1}]
    paint_box metal2 $first $a1 [expr {$x_a + $w_a}] $a2
    paint_box metal2 $first $b1 [expr {$x_b + $w_b}] $b2
    stub $drain [expr {$x_b + $w_b/2}] $b2 $w_b
    if {$source in $up} {
        stub $source [expr {$x_a + $w_a/2}] $a1 $w_a up
    } else {
        stub $source [expr {$x_a + $w_a/2}] $a2 $w_a
    }
    return [expr {$x_a + $w_a}]
}

# Wire a resistor unit's pads; the top pad leaves on the left
proc res_pads {name} {
    set pads [lsort -real -index 1 [shapes $name viali]]
    set result {}
    foreach r $pads {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 [expr {($x2 - $x1) / 2}] [expr {($y2 - $y1) / 2}]]
    }
    return $result
}
proc res_wire {name top_net bottom_net} {
    lassign [res_pads $name] bottom top
    lassign $bottom xb yb
    lassign $top xt yt left half tall
    via metal1 $xb $yb 0.32 0.4
    via metal1 $xt $yt 0.32 0.4

    # Use the whole pad on wide units, which carry the load current
    set cut [expr {$half > 1.0 ? 2 * $half - 0.2 : 0.26}]
    set cut_y [expr {$half > 1.0 ? 2 * $tall - 0.2 : 0.26}]
    if {$bottom_net ne ""} {
        set w [expr {min([width $bottom_net], max(0.3, $cut - 0.4))}]
        via via1 $xb $yb $cut $cut_y
        via metal2 $xb $yb [expr {$cut + 0.1}] [expr {$cut_y + 0.1}]
        stub $bottom_net $xb [expr {$yb + 0.2}] $w
    }
    if {$top_net ne ""} {
        set w [expr {$half > 1.0 ? max(0.3, [width $top_net]) : 0.3}]
        set xs [expr {$left - 0.45 - $w / 2}]
        via via1 $xt $yt $cut $cut_y
        via metal2 $xt $yt [expr {$cut + 0.1}] [expr {$cut_y + 0.1}]
        paint_box metal2 [expr {$xs - $w / 2}] [expr {$yt - $cut_y / 2 - 0.05}] $xt [expr {$yt + $cut_y / 2 + 0.05}]
        stub $top_net $xs [expr {$yt + 0.2}] $w
    }
}
proc res_link {first second end} {
    lassign [res_pads $first] b1 t1
    lassign [res_pads $second] b2 t2
    lassign [expr {$end eq "top" ? [list $t1 $t2] : [list $b1 $b2]}] p q
    paint_box metal1 [lindex $p 0] [expr {[lindex $p 1] - 0.15}] [lindex $q 0] [expr {[lindex $p 1] + 0.15}]
}

# Wire a MIM unit; row sets the stub offsets so stacked units never share one
proc cap_wire {name top_net bottom_net row} {
    lassign [lindex [shapes $name mimcapcontact] 0] c1 c2 c3 c4
    lassign [dict get $::bbox $name] x1 y1 x2 y2
    set xt [expr {$c1 + 0.8 + 2.4 * $row}]
    set xb [expr {$xt + 1.2}]
    set island [expr {$y1 - 1.6}]
    paint_box metal4 [expr {$xt - 0.35}] [expr {$c2 + 0.5}] [expr {$xt + 0.35}] [expr {$island - 0.35}]
    via metal3 $xt $island 0.7 0.7
    via via3 $xt $island 0.4 0.4
    via via2 $xt $island 0.4 0.4
    stub $top_net $xt [expr {$island + 0.3}] 0.4
    paint_box metal3 [expr {$xb - 0.35}] [expr {$y1 + 0.1}] [expr {$xb + 0.35}] [expr {$y1 - 1.95}]
    via via2 $xb [expr {$y1 - 1.6}] 0.4 0.4
    stub $bottom_net $xb [expr {$y1 - 1.3}] 0.4
}

# Draw a tap strip: diffusion, contacts, local interconnect and metal 1
proc tap {kind x1 y1 x2 y2} {
    set layers [expr {$kind eq "n" ? {nsubdiff nsubdiffcont} : {psubdiff psubdiffcont}}]
    paint_box [lindex $layers 0] $x1 $y1 $x2 $y2
    paint_box [lindex $layers 1] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint_box locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint_box metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
proc ring {kind x1 y1 x2 y2 net} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.8}]
    tap $kind $x1 [expr {$y2 - 0.8}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.8}] $y2
    tap $kind [expr {$x2 - 0.8}] $y1 $x2 $y2
    via via1 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] 0.26 0.26
    stub $net [expr {$x1 + 0.4}] [expr {$y1 + 0.56}] 0.3
}

# Order nets with the RF ones first and the supplies between them and the logic
set radio {rfin g1 core_out nfb g2 g3 t9 t18 d1}
proc order {nets} {
    set rest [lsort [lmap net $nets {expr {$net in [concat $::radio vss vdd] ? [continue] : $net}}]]
    concat [lmap net [concat $::radio vss vdd] {expr {$net in $nets ? $net : [continue]}}] $rest
}

# Lay one m3 track per net under a row, then run the stubs down to it
# Stubs going up from the next row join the same tracks through attach.
proc channel {top {extra {}}} {
    set nets $extra
    foreach s $::stubs {
        if {[lindex $s 4] eq "down" && [lindex $s 0] ni $nets} {lappend nets [lindex $s 0]}
    }
    set y [expr {$top - 1.2}]
    set ::track {}
    foreach net [order $nets] {
        set y2 [expr {$y - [width $net]}]
        dict set ::track $net [list $y2 $y]
        set y [expr {$y2 - 0.6}]
    }
    attach down
    return [expr {$y - 1.4}]
}
proc attach {dir} {
    set keep {}
    foreach s $::stubs {
        lassign $s net x ys w sdir
        if {$sdir ne $dir} {lappend keep $s; continue}
        lassign [dict get $::track $net] t1 t2
        set end [expr {$dir eq "down" ? $t1 - 0.1 : $t2 + 0.1}]
        paint_box metal2 [expr {$x - $w/2}] $ys [expr {$x + $w/2}] $end
        set pad [expr {max($w, 0.38)}]
        paint_box metal2 [expr {$x - $pad/2}] [expr {$t1 - 0.1}] [expr {$x + $pad/2}] [expr {$t2 + 0.1}]
        paint_box via2 [expr {$x - $pad/2 + 0.05}] [expr {$t1 + 0.06}] [expr {$x + $pad/2 - 0.05}] [expr {$t2 - 0.06}]
        dict lappend ::track_x [list $net $t1 $t2] [expr {$x - $pad/2 - 0.1}] [expr {$x + $pad/2 + 0.1}]
    }
    set ::stubs $keep
}

# Place a row of devices with their tops at the cursor
proc row {names gap {x 0.0} {packed 0}} {
    foreach name $names {
        lassign [dict get $::devices $name] gen params
        if {[string match *res_high_po_5p73 $gen]} {
            set x [expr {$x + [width [lindex [dict get $::devices $name] 2 0]]}]
        }
        set right [place $name $x $::cursor]
        set extra 0.0
        if {[string match *fet* $gen] && !$packed} {
            set extra 1.0
            if {[dict get $params nf] > 1 || [dict get $params w] > 2.1} {
                lassign [lindex [dict get $::devices $name] 2] d g s
                set extra [expr {2.2 + [width $d] + [width $s]}]
            }
        }
        set x [expr {$right + $gap + $extra}]
    }
    puts [format "lna_core: placed %d devices from %s at y = %.1f um" [llength $names] [lindex $names 0] $::cursor]
}
proc row_bottom {names} {
    tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $::bbox $name] 1}]
}
proc row_right {names} {
    tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $::bbox $name] 2}]
}

# Wire a MOS by itself
proc mos_wire {name {up {}}} {
    lassign [lindex [dict get $::devices $name] 2] d g s
    if {$d in $up} {lassign [list $s $d] d s}
    set k 0
    set strips [lmap r [mos_gate $name $g] {concat $r [expr {[incr k] % 2 == 0}]}]
    mos_rails $strips $s $d $up
}

# Start the drawing
load lna_core
snap internal
set stubs {}
set bbox [dict create]
set shapes [dict create]
set track_x [dict create]
set cursor -2.0
set left 2.0

# Draw the PMOS row in one n-well with its guard ring
set pmos_row {Mpl Mpd Mrp Prl Pst Sbyp Tp1 Tp2 Tp3 Ihg_p I9_p I18_p Ibrk_p Iw1_p Iw2_p Whg_pa Whg_pb Whg_ip W9_pa W9_pb W9_ip W18_pa W18_pb W18_ip}
row $pmos_row 1.0 $left
read_geometry
set here $stack
foreach name $pmos_row {mos_wire $name}
set bottom [expr {[row_bottom $pmos_row] - 1.2}]
set right [expr {[row_right $pmos_row] + 7.0}]
ring n [expr {$left - 2.0}] [expr {$bottom - 0.8}] $right [expr {$cursor + 1.6}] vdd
paint_box nwell [expr {$left - 2.4}] [expr {$bottom - 1.2}] [expr {$right + 0.4}] [expr {$cursor + 2.0}]
set cursor [channel [expr {$bottom - 1.2}] core_out]

# Draw the NMOS rows over a substrate tap strip
# The cascode's drain rises to the load's track and the input row's drain to
# the cascode's, so the load current never leaves the stack.
proc nmos_row {names up extra} {
    row $names 1.0 $::left
    read_geometry
    foreach name $names {mos_wire $name $up}
    attach up
    set bottom [expr {[row_bottom $names] - 1.2}]
    tap p [expr {$::left - 2.0}] [expr {$bottom - 0.8}] [expr {[row_right $names] + 6.0}] $bottom
    via via1 [expr {$::left - 1.6}] [expr {$bottom - 0.4}] 0.26 0.26
    stub vss [expr {$::left - 1.6}] [expr {$bottom - 0.24}] 0.3
    set ::cursor [channel [expr {$bottom - 0.8}] $extra]
}
nmos_row {M4 Mhold Shold Mr4 Mr1} core_out d1
set here {}

# Draw the interdigitated input row inside its guard ring
row $input_row 0.8 $left 1
read_geometry
set strips {}
foreach name $input_row {
    lassign [lindex [dict get $devices $name] 2] d g s
    set k 0
    lappend strips {*}[lmap r [mos_gate $name $g] {concat $r [expr {[incr k] % 2 == 0}]}]
}
set right [mos_rails $strips d1 vss d1]
attach up
set bottom [expr {[row_bottom $input_row] - 1.2}]
ring p [expr {$left - 2.0}] [expr {$bottom - 0.8}] [expr {$right - 3.0}] [expr {$cursor + 1.4}] vss
set cursor [channel [expr {$bottom - 1.2}]]

nmos_row {Sd9 Sd18 Sf_hg Sf_9 Sf_18 Sbs Sbt Soff1 Tn1 Soff2 Tn2 Soff3 Tn3 Ihg_n I9_n I18_n Ibrk_n Iw1_n Iw2_n Whg_na Whg_nb Whg_in W9_na W9_nb W9_in W18_na W18_nb W18_in} {} {}

# Draw the resistor rows, chains linked at alternate ends
foreach names [list $short_row $long_row] {
    row $names 1.8 $left
    read_geometry
    foreach name $names {
        lassign [lindex [dict get $devices $name] 2] a b
        if {[regexp {^(R[a-z0-9]+)_(\d+)$} $name -> stem k] && [dict exists $chains $stem]} {
            set count [llength [dict get $chains $stem]]
            set top [expr {$k == 1 ? $a : ""}]
            set low [expr {$k == $count && $count % 2 == 1 ? $b : ""}]
            if {$k == $count && $count % 2 == 0} {set top $b}
            res_wire $name $top $low
            if {$k < $count} {res_link $name ${stem}_[expr {$k + 1}] [expr {$k % 2 ? "bottom" : "top"}]}
        } else {
            res_wire $name $a $b
        }
    }
    set cursor [channel [expr {[row_bottom $names] - 0.4}]]
}

# Draw the large capacitors eight to a row
set timers {Cst Crl}
foreach start {0 8 16 24 32 40 48} {
    set names [lrange [concat $big_caps $timers] $start [expr {$start + 7}]]
    row $names 2.0 $left
    read_geometry
    foreach name $names {cap_wire $name {*}[lindex [dict get $devices $name] 2] 0}
    set cursor [channel [expr {[row_bottom $names] - 2.2}]]
}

# Draw the divider arrays side by side
set x $left
set top $cursor
foreach array [list $array9 $array18] {
    set cursor $top
    foreach line $array {
        row $line 2.0 $x
        set cursor [expr {[row_bottom $line] - 3.6}]
    }
    set x [expr {[row_right [lindex $array 0]] + 6.0}]
}
read_geometry
foreach array [list $array9 $array18] {
    set r 0
    foreach line $array {
        foreach name $line {cap_wire $name {*}[lindex [dict get $devices $name] 2] $r}
        incr r
    }
}
set low [tcl::mathfunc::min {*}[lmap array [list $array9 $array18] {row_bottom [lindex $array end]}]]
set cursor [channel [expr {$low - 2.2}]]

# Run a spine per net that spans channels or is a port
# Internal nets get a label on their first track, so the extraction keeps
# their names.
set extent 0.0
foreach name [dict keys $bbox] {set extent [expr {max($extent, [lindex [dict get $bbox $name] 2])}]}
set spine_x [expr {$extent + 10.0}]
set spans [dict create]
dict for {track xs} $track_x {
    lassign $track net t1 t2
    dict lappend spans $net $track
}
set die_top 4.0
foreach net [order [dict keys $spans]] {
    set tracks [dict get $spans $net]
    set spined [expr {[llength $tracks] > 1 || $net in $ports}]
    set w [width $net]
    if {$spined} {
        set y1 [tcl::mathfunc::min {*}[lmap t $tracks {lindex $t 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap t $tracks {lindex $t 2}]]
        if {$net in $ports} {set y2 $die_top}
        paint_box metal2 $spine_x [expr {$y1 - 0.1}] [expr {$spine_x + $w}] $y2
        if {$net in $ports} {
            paint_box metal2 $spine_x [expr {$die_top - 1.0}] [expr {$spine_x + $w}] $die_top
            label $net c metal2
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    foreach track $tracks {
        lassign $track net t1 t2
        set xs [dict get $track_x $track]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$spined} {
            set x2 [expr {$spine_x + $w + 0.1}]
            paint_box via2 [expr {$spine_x + 0.05}] [expr {$t1 + 0.06}] [expr {$spine_x + $w - 0.05}] [expr {$t2 - 0.06}]
        }
        paint_box metal3 $x1 $t1 $x2 $t2
        if {$net ni $ports && ![info exists named($net)]} {
            label $net c metal3
            set named($net) 1
        }
    }
    if {$spined} {set spine_x [expr {$spine_x + $w + 0.8}]}
}

# Save the layout and its GDS
select clear
save lna_core
writeall force
gds write lna_core
puts "lna_core: [llength [dict keys $bbox]] devices, [format %.1f [expr {$spine_x + 2.0}]] by [format %.1f [expr {$die_top - $cursor}]] um"
quit -noprompt
