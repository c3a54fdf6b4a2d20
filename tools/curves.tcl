# kohstep datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config tools/kohstep_curves.toml
set run [file join build signoff kohstep_curves.sim.curves spec curves tt]
set plots [file join build curves]
file mkdir $plots

# Run the curve deck at tt, core extracted
puts "curves: signoff sim $config curves --corner tt"
flush stdout
if {[catch {exec signoff sim $config curves --corner tt --samples 0 2>@1} output]} {
    puts $output
    puts "curves: the curve deck failed"
    exit 1
}
puts $output

# Check each data set
set sets {curve_nf.txt curve_step_0.txt curve_step_1.txt curve_step_2.txt curve_step_3.txt}
foreach name $sets {
    set path [file join $run $name]
    if {![file exists $path]} {
        puts "curves: $path is missing"
        exit 1
    }
    set channel [open $path r]
    gets $channel
    set count 0
    while {[gets $channel line] >= 0} {
        if {[llength $line] == 0} continue
        foreach value $line {
            if {![string is double -strict $value]} {
                puts "curves: $name has an unreadable line: $line"
                exit 1
            }
        }
        incr count
    }
    close $channel
    if {$count < 20} {
        puts "curves: $name has only $count points"
        exit 1
    }
    file copy -force $path [file join $plots $name]
    puts "curves: $name, $count points"
}

# Plot with gnuplot
set common {
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set grid
set key outside right
set logscale x
set xrange [50e6:3e9]
set xtics ("50M" 5e7, "100M" 1e8, "200M" 2e8, "500M" 5e8, "1G" 1e9, "2G" 2e9, "3G" 3e9)
set xlabel "Frequency (Hz)"
set style rect fc rgb "#eeeeee" fs solid noborder
steps = "'high gain' '9 dB step' '18 dB step' bypass"
set object 1 rect from 170e6, graph 0 to 850e6, graph 1 behind
}
set script [file join $plots curves.gp]
set channel [open $script w]
puts $channel "cd '[file normalize $plots]'"
puts $channel $common
puts $channel {
set output 'gain.png'
set ylabel "Gain (dB)"
set title "Gain into 200 ohm || 0.5 pF, tt, core extracted"
plot for [step=0:3] sprintf('curve_step_%d.txt', step) every ::1 using 1:2 \
     with lines lw 2 title word(steps, step + 1)

set output 's11.png'
set ylabel "S11 (dB)"
set title "Input match, tt, core extracted"
plot for [step=0:3] sprintf('curve_step_%d.txt', step) every ::1 using 1:3 \
     with lines lw 2 title word(steps, step + 1), \
     -7 with lines dt 2 lc rgb "black" title "limit"

set output 'nf.png'
set ylabel "NF (dB)"
set title "High-gain noise figure, tt, core extracted"
plot 'curve_nf.txt' every ::1 using 1:2 with lines lw 2 title "high gain", \
     4 with lines dt 2 lc rgb "black" title "limit at 500 MHz"
}
puts $channel "unset object 1"
puts $channel "unset logscale x"
puts $channel "set autoscale x"
puts $channel "set xtics autofreq"
puts $channel "set output 'detector.png'"
puts $channel "set xlabel 'Peak amplitude on OUT (mV)'"
puts $channel "set ylabel 'DETP - DETN (mV)'"
puts $channel "set title 'Typical detector transfer curve, tt, schematic'"
puts $channel "plot '[file normalize data/detector_curve.tsv]' using 1:2 with linespoints lw 2 title 'reading'"
close $channel
if {[catch {exec gnuplot $script 2>@1} output]} {
    puts $output
    puts "curves: gnuplot failed"
    exit 1
}

# Copy the plots into the documents
foreach name {gain.png s11.png nf.png detector.png} {
    file copy -force [file join $plots $name] [file join doc $name]
    puts "curves: doc/$name"
}
