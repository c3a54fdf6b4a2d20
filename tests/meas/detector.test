# Detector curve conversion

# Write a curve table
proc write_curve {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# out_mv\treading_mv"
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
    return $path
}

set curve_rows {{4 0.3} {10 2.0} {20 7.5} {40 21.0} {80 52.0} {160 118.0} {320 250.0}}

test "known table round-trips" {
    set curve [kohmeas::read_curve [write_curve curve.tsv $::curve_rows]]
    foreach row $::curve_rows {
        lassign $row amplitude reading
        near "amplitude at $reading mV" [kohmeas::curve_amplitude $curve [expr {$reading + 31.5}] 31.5] $amplitude 1e-9
    }
    near "amplitude between rows" [kohmeas::curve_amplitude $curve 36.5 0.0] 60.0 1e-9
    near "available voltage at -30 dBm" [kohmeas::available_volts -30] 0.01 1e-12
    set reading [expr {31.5 + 21.0}]
    near "gain from 40 mV at -30 dBm" [kohmeas::gain_db [expr {[kohmeas::curve_amplitude $curve $reading 31.5] / 1000.0}] -30] \
        [expr {20 * log10(4.0)}] 1e-9
}

test "reading off the table is refused" {
    set curve [kohmeas::read_curve [write_curve curve.tsv $::curve_rows]]
    refused "*curve.tsv*260.000 mV*off the table*" {kohmeas::curve_amplitude $curve 270.0 10.0}
    refused "*curve.tsv*-1.000 mV*off the table*" {kohmeas::curve_amplitude $curve 9.0 10.0}
}

test "bad table is refused" {
    refused "*not monotonic*" {kohmeas::read_curve [write_curve flat.tsv {{10 2.0} {20 7.5} {40 7.5} {80 52.0}}]}
    refused "*not monotonic*" {kohmeas::read_curve [write_curve falling.tsv {{10 2.0} {20 7.5} {40 5.0} {80 52.0}}]}
    refused "*line 3: unparsed value '7,5'*" {kohmeas::read_curve [write_curve comma.tsv {{10 2.0} {20 7,5}}]}
    refused "*line 2: expected two columns*" {kohmeas::read_curve [write_curve wide.tsv {{10 2.0 1} {20 7.5 1}}]}
    refused "*cannot be opened*" {kohmeas::read_curve [file join $::scratch none.tsv]}
}
