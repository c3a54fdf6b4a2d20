# ngspice raw files

namespace eval ::kohmeas {
    namespace export read_raw write_raw plot vector
}

proc ::kohmeas::raw_error {path message} {
    return -code error -errorcode {KOHMEAS RAW} "$path: $message"
}

# Show a garbled line safely
proc ::kohmeas::excerpt {text} {
    set text [regsub -all {[^[:print:]\t]} $text ?]
    if {[string length $text] > 40} {
        set text "[string range $text 0 39]..."
    }
    return '$text'
}

# Read every plot of a raw file
#
# Each plot is a dict with path, title, date, plotname, flags (real or
# complex), points, names and vectors (a dict from name to list). A complex
# value is a two-element list {re im}.
proc ::kohmeas::read_raw {path} {
    if {[catch {open $path r} channel]} {
        raw_error $path "cannot be opened ($channel)"
    }
    fconfigure $channel -translation binary
    set reader [dict create path $path channel $channel line 0]
    set status [catch {
        set plots {}
        while {[set line [next_line reader ""]] ne "" || ![eof $channel]} {
            if {[string trim $line] ne ""} {
                lappend plots [read_plot reader $line]
            }
        }
        if {[llength $plots] == 0} {
            raw_error $path "holds no plot"
        }
        set plots
    } result options]
    close $channel
    return -options $options $result
}

# Take the next line, or fail naming what was expected
proc ::kohmeas::next_line {readerName what} {
    upvar 1 $readerName reader
    set channel [dict get $reader channel]
    if {[gets $channel line] < 0} {
        if {$what eq ""} {
            return ""
        }
        raw_error [dict get $reader path] "ends before the $what"
    }
    dict incr reader line
    if {$what ne "" && [eof $channel]} {
        raw_error [dict get $reader path] "ends inside line [dict get $reader line], before the $what"
    }
    return [string trimright $line "\r"]
}

proc ::kohmeas::read_plot {readerName line} {
    upvar 1 $readerName reader
    set path [dict get $reader path]
    set header [dict create]

    # Collect header lines up to Variables
    while {1} {
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value]} {
            raw_error $path "line [dict get $reader line]: unexpected header line [excerpt $line]"
        }
        set key [string tolower $key]
        switch -- $key {
            title - date - plotname - flags - "no. variables" - "no. points" {
                dict set header $key $value
            }
            command - option - dimensions {
            }
            variables {
                break
            }
            default {
                raw_error $path "line [dict get $reader line]: unexpected header line [excerpt $line]"
            }
        }
        set line [next_line reader "Variables line"]
    }

    # Check the header
    foreach {key label} {title Title date Date plotname Plotname flags Flags
            "no. variables" "No. Variables" "no. points" "No. Points"} {
        if {![dict exists $header $key]} {
            raw_error $path "plot ending at line [dict get $reader line] has no '$label:' header line"
        }
    }
    set plotname [dict get $header plotname]
    set count [dict get $header "no. variables"]
    set points [dict get $header "no. points"]
    if {![string is integer -strict $count] || $count < 1} {
        raw_error $path "plot '$plotname': bad variable count [excerpt $count]"
    }
    if {![string is integer -strict $points] || $points < 1} {
        raw_error $path "plot '$plotname': bad point count [excerpt $points]"
    }
    set kind ""
    foreach flag [split [dict get $header flags]] {
        switch -- [string tolower $flag] {
            real - complex {
                set kind [string tolower $flag]
            }
            padded - "" {
            }
            default {
                raw_error $path "plot '$plotname': unsupported flag [excerpt $flag]"
            }
        }
    }
    if {$kind eq ""} {
        raw_error $path "plot '$plotname': flags name neither real nor complex"
    }

    # Read the variable lines
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set line [next_line reader "variable $index of plot '$plotname'"]
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> number name type]
                || $number != $index} {
            raw_error $path "line [dict get $reader line]: expected variable $index, found [excerpt $line]"
        }
        if {$name in $names} {
            raw_error $path "plot '$plotname': variable '$name' is listed twice"
        }
        lappend names $name
    }

    # Read the values
    set line [string trim [next_line reader "values of plot '$plotname'"]]
    switch -- $line {
        Binary: {
            set vectors [read_binary reader $plotname $kind $names $points]
        }
        Values: {
            set vectors [read_ascii reader $plotname $kind $names $points]
        }
        default {
            raw_error $path "line [dict get $reader line]: expected 'Binary:' or 'Values:' after $count variables, found [excerpt $line]"
        }
    }

    return [dict create path $path title [dict get $header title] \
        date [dict get $header date] plotname $plotname flags $kind \
        points $points names $names vectors $vectors]
}

proc ::kohmeas::read_binary {readerName plotname kind names points} {
    upvar 1 $readerName reader
    set path [dict get $reader path]
    set count [llength $names]
    set width [expr {$kind eq "complex" ? 2 * $count : $count}]
    set size [expr {8 * $width * $points}]

    # Refuse a short file
    set data [read [dict get $reader channel] $size]
    if {[string length $data] < $size} {
        set held [expr {[string length $data] / (8 * $width)}]
        raw_error $path "plot '$plotname' is truncated: it holds $held of the $points points that its header gives"
    }
    binary scan $data q* flat
    unset data

    # Split the rows into vectors
    set total [llength $flat]
    set vectors [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set vector {}
        if {$kind eq "complex"} {
            for {set k [expr {2 * $column}]} {$k < $total} {incr k $width} {
                lappend vector [lrange $flat $k [expr {$k + 1}]]
            }
        } else {
            for {set k $column} {$k < $total} {incr k $width} {
                lappend vector [lindex $flat $k]
            }
        }
        dict set vectors [lindex $names $column] $vector
    }
    return $vectors
}

proc ::kohmeas::read_ascii {readerName plotname kind names points} {
    upvar 1 $readerName reader
    set path [dict get $reader path]
    set count [llength $names]
    for {set column 0} {$column < $count} {incr column} {
        set vector($column) {}
    }

    # Walk the tokens point by point
    set point 0
    set column -1
    while {$point < $points} {
        if {[gets [dict get $reader channel] line] < 0} {
            raw_error $path "plot '$plotname' is truncated: it holds $point of the $points points that its header gives"
        }
        dict incr reader line
        foreach token [regexp -all -inline {\S+} $line] {
            set where "line [dict get $reader line]"
            if {$point >= $points} {
                raw_error $path "$where: unexpected value [excerpt $token] after the last point"
            }
            if {$column < 0} {
                if {$token ne $point} {
                    raw_error $path "$where: expected index of point $point, found [excerpt $token]"
                }
                set column 0
                continue
            }
            lappend vector($column) [parse_value $path $where $kind $token]
            incr column
            if {$column == $count} {
                set column -1
                incr point
            }
        }
    }

    set vectors [dict create]
    for {set column 0} {$column < $count} {incr column} {
        dict set vectors [lindex $names $column] $vector($column)
    }
    return $vectors
}

proc ::kohmeas::parse_value {path where kind token} {
    set parts [split $token ,]
    if {$kind eq "complex" && [llength $parts] != 2} {
        raw_error $path "$where: unparsed complex value [excerpt $token]"
    }
    if {$kind eq "real" && [llength $parts] != 1} {
        raw_error $path "$where: unparsed real value [excerpt $token]"
    }
    foreach part $parts {
        if {![string is double -strict $part] || [regexp -nocase {nan|inf} $part]} {
            raw_error $path "$where: unparsed value [excerpt $token]"
        }
    }
    return $parts
}

# Write plots in ngspice's layout
proc ::kohmeas::write_raw {path plots {format binary}} {
    if {$format ni {binary ascii}} {
        return -code error "write_raw: format must be binary or ascii, not '$format'"
    }
    set channel [open $path w]
    fconfigure $channel -translation binary
    foreach plot $plots {
        set names [dict get $plot names]
        set vectors [dict get $plot vectors]
        set kind [expr {[dict exists $plot flags] ? [dict get $plot flags] : "real"}]
        set points [llength [dict get $vectors [lindex $names 0]]]
        foreach name $names {
            if {[llength [dict get $vectors $name]] != $points} {
                close $channel
                return -code error "write_raw: vector '$name' has [llength [dict get $vectors $name]] points, not $points"
            }
        }

        # Write the header
        set title [expr {[dict exists $plot title] ? [dict get $plot title] : "kohmeas"}]
        set date [expr {[dict exists $plot date] ? [dict get $plot date] : [clock format [clock seconds]]}]
        puts $channel "Title: $title"
        puts $channel "Date: $date"
        puts $channel "Plotname: [dict get $plot plotname]"
        puts $channel "Flags: $kind"
        puts $channel "No. Variables: [llength $names]"
        puts $channel "No. Points: $points"
        puts $channel "Variables:"
        set index 0
        foreach name $names {
            set type [expr {$index == 0 ? [string tolower [lindex [split $name (] 0]] : "voltage"}]
            if {[string match -nocase i(*) $name]} {
                set type current
            }
            puts $channel "\t$index\t$name\t$type"
            incr index
        }

        # Write the values
        if {$format eq "binary"} {
            puts $channel "Binary:"
            for {set k 0} {$k < $points} {incr k} {
                set row {}
                foreach name $names {
                    lappend row {*}[lindex [dict get $vectors $name] $k]
                }
                puts -nonewline $channel [binary format q* $row]
            }
        } else {
            puts $channel "Values:"
            for {set k 0} {$k < $points} {incr k} {
                set separator " $k"
                foreach name $names {
                    set value [lindex [dict get $vectors $name] $k]
                    set text [join [lmap part $value {format %.15e $part}] ,]
                    puts $channel "$separator\t$text"
                    set separator ""
                }
                puts $channel ""
            }
        }
    }
    close $channel
}

# Pick a plot by name
proc ::kohmeas::plot {plots pattern} {
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            return $plot
        }
    }
    set path [dict get [lindex $plots 0] path]
    set found [lmap plot $plots {dict get $plot plotname}]
    raw_error $path "no plot matches '$pattern' (found: [join $found {, }])"
}

# Pick a vector by name, ignoring case
proc ::kohmeas::vector {plot name} {
    foreach candidate [dict get $plot names] {
        if {[string equal -nocase $candidate $name]} {
            return [dict get $plot vectors $candidate]
        }
    }
    raw_error [dict get $plot path] "plot '[dict get $plot plotname]' has no vector '$name' (found: [join [dict get $plot names] {, }])"
}
