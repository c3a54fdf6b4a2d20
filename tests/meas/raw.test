# Raw-file reading

# Make the divider waveforms once, in both formats
proc divider_raw {format} {
    if {![info exists ::divider_folder]} {
        set folder [run_deck divider.sp]
        foreach name {divider_ascii.raw divider_binary.raw} {
            if {![file exists [file join $folder $name]]} {
                error "ngspice wrote no $name"
            }
        }
        set ::divider_folder $folder
    }
    return [file join $::divider_folder divider_$format.raw]
}

test "binary file with a real and a complex plot" {
    set plots [kohmeas::read_raw [divider_raw binary]]
    if {[llength $plots] != 2} {
        error "found [llength $plots] plots"
    }
    set transient [kohmeas::plot $plots Transient*]
    if {[dict get $transient names] ne {time v(a) v(b) i(vmeter)}} {
        error "names are [dict get $transient names]"
    }
    if {[dict get $transient flags] ne "real" || [llength [kohmeas::vector $transient v(b)]] != [dict get $transient points]} {
        error "transient plot is not read whole"
    }
    foreach a [kohmeas::vector $transient v(a)] b [kohmeas::vector $transient v(b)] {
        near "v(b)" $b [expr {$a / 4.0}] 1e-9
    }
    set ac [kohmeas::plot $plots AC*]
    lassign [lindex [kohmeas::vector $ac v(b)] end] real imaginary
    near "ac v(b) real part" $real 0.25 1e-9
    near "ac v(b) imaginary part" $imaginary 0.0 1e-9
    near "ac top frequency" [lindex [kohmeas::vector $ac frequency] end 0] 1e8 1e-3
}

test "ASCII file matches the binary file" {
    set binary [kohmeas::read_raw [divider_raw binary]]
    set ascii [kohmeas::read_raw [divider_raw ascii]]
    foreach left $binary right $ascii {
        if {[dict get $left names] ne [dict get $right names] || [dict get $left flags] ne [dict get $right flags]} {
            error "plot '[dict get $left plotname]' differs in names or flags"
        }
        foreach name [dict get $left names] {
            foreach x [concat {*}[kohmeas::vector $left $name]] y [concat {*}[kohmeas::vector $right $name]] {
                near "$name" $y $x [expr {1e-12 * max(1e-12, abs($x))}]
            }
        }
    }
}

test "divider gain from the ngspice run" {
    set plot [kohmeas::plot [kohmeas::read_raw [divider_raw binary]] Transient*]
    set time [kohmeas::vector $plot time]
    set a [lindex [kohmeas::amplitudes $time [kohmeas::vector $plot v(a)] 0 20e-9 100e6] 0]
    set b [lindex [kohmeas::amplitudes $time [kohmeas::vector $plot v(b)] 0 20e-9 100e6] 0]
    near "divider ratio (dB)" [expr {20 * log10($b / $a)}] [expr {20 * log10(0.25)}] 0.01
    near "v(b) amplitude (dB)" [expr {20 * log10($b)}] [expr {20 * log10(0.25)}] 0.01
    near "v(b) mean" [kohmeas::mean $time [kohmeas::vector $plot v(b)] 0 20e-9] 0.05 1e-4
    near "meter current mean" [kohmeas::mean $time [kohmeas::vector $plot i(vmeter)] 0 20e-9] 0.05e-3 1e-7
}

test "truncated binary file is refused" {
    set source [divider_raw binary]
    set target [file join $::scratch cut_binary.raw]
    set size [file size $source]
    foreach bytes [list 2000 [expr {$size - 100}]] {
        truncated_copy $source $target $bytes
        refused "*cut_binary.raw*truncated*of the * points*" {kohmeas::read_raw $target}
    }
    truncated_copy $source $target 200
    refused "*cut_binary.raw: ends inside*" {kohmeas::read_raw $target}
}

test "truncated ASCII file is refused" {
    set source [divider_raw ascii]
    set target [file join $::scratch cut_ascii.raw]
    set channel [open $source r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    foreach keep [list 400 [expr {[llength $lines] - 3}]] {
        set channel [open $target w]
        puts $channel [join [lrange $lines 0 [expr {$keep - 1}]] \n]
        close $channel
        refused "*cut_ascii.raw*truncated*" {kohmeas::read_raw $target}
    }
}

test "garbled header or value is refused" {
    set source [divider_raw ascii]
    set target [file join $::scratch garbled.raw]
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {![regexp {No\. Points: \d+\n} $text points]} {
        error "the ASCII file has no point count"
    }
    set cases [list $points "" "*garbled.raw*no 'No. Points:' header line*"]
    lappend cases {*}{
        "Flags: real\n" "Flags: rea1\n" "*garbled.raw*unsupported flag*"
        "\t2\tv(b)\tvoltage\n" "\tv(b)\tvoltage\n" "*garbled.raw*expected variable 2*"
        "Values:\n" "" "*garbled.raw*expected 'Binary:' or 'Values:'*"
        "\t2.500000000000000e-01" "\t2.5000000x0000000e-01" "*garbled.raw*line*unparsed value*"
    }
    foreach {from to pattern} $cases {
        set start [string first $from $text]
        if {$start < 0} {
            error "case text '$from' is not in the file"
        }
        set channel [open $target w]
        puts -nonewline $channel [string replace $text $start [expr {$start + [string length $from] - 1}] $to]
        close $channel
        refused $pattern {kohmeas::read_raw $target}
    }
    refused "*missing.raw*cannot be opened*" {kohmeas::read_raw [file join $::scratch missing.raw]}
}

test "writer output reads back in both formats" {
    set time {0.0 1e-9 2.5e-9 4e-9}
    set plot [dict create plotname "Transient Analysis" names {time v(load) i(vmeter)} \
        vectors [dict create time $time v(load) {0.1 -0.2 0.3 0.4} i(vmeter) {-1e-3 -2e-3 -3e-3 -4e-3}]]
    foreach format {binary ascii} {
        set path [file join $::scratch written_$format.raw]
        kohmeas::write_raw $path [list $plot $plot] $format
        set plots [kohmeas::read_raw $path]
        if {[llength $plots] != 2} {
            error "$format: found [llength $plots] plots"
        }
        foreach name {time v(load) i(vmeter)} {
            foreach x [dict get $plot vectors $name] y [kohmeas::vector [lindex $plots 1] $name] {
                near "$format $name" $y $x 1e-15
            }
        }
    }
}
