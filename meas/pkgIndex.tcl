# kohmeas package index

package ifneeded kohmeas 1.0 [list apply {{dir} {
    foreach topic {raw tone iip3 worst detector} {
        source [file join $dir $topic.tcl]
    }
    package provide kohmeas 1.0
}} $dir]
