# kohmeas tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
lappend auto_path [file join $root meas]
package require kohmeas

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary kohmeas-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set misses {}

# Run one test in its own scope
proc test {name body} {
    global passed failed misses
    puts -nonewline "  $name ... "
    flush stdout
    if {[catch {apply [list {} $body]} message]} {
        puts "FAILED\n    $message"
        incr failed
        lappend misses $name
    } else {
        puts ok
        incr passed
    }
}

# Compare within a tolerance
proc near {what actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# Require an error whose message matches a pattern
proc refused {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted, expected an error matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "refused with '$message', expected '$pattern'"
    }
    return $message
}

# Copy a file, keeping its first bytes only
proc truncated_copy {source target bytes} {
    set channel [open $source r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set channel [open $target w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 [expr {$bytes - 1}]]
    close $channel
    return [string length $data]
}

# Run a deck from the cases in its own scratch folder
# A missing ngspice is an error like any other, so the test that needs the
# deck fails rather than being skipped.
proc run_deck {deck} {
    set folder [file join $::scratch [file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $deck] $folder
    set log [file join $folder ngspice.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck >& $log} message]} {
        set tail ""
        if {[file exists $log]} {
            set channel [open $log r]
            set tail [lrange [split [string trim [read $channel]] \n] end-4 end]
            close $channel
        }
        error "ngspice -b $deck failed ($message): [join $tail { / }]"
    }
    return $folder
}

foreach file [lsort [glob -directory $here *.test]] {
    puts "[file tail $file]"
    source $file
}

file delete -force $scratch
if {[llength $misses] > 0} {
    puts "failed: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
