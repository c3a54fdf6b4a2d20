# kohtester package index

package ifneeded kohtester 1.0 [list source [file join $dir kohstep_tester.tcl]]
