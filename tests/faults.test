# Planted fault tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set patches [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]]

test faults-1.0 {there is at least one planted fault} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach p $patches {
    set name [file rootname [file tail $p]]
    test faults-$name-1 "$name: its first line says it is a deliberate test bug" -body {
        set fh [open $p]; set first [gets $fh]; close $fh
        string match -nocase "*deliberate test bug*" $first
    } -result 1
    test faults-$name-2 "$name: applies to this tree without fuzz" -body {
        exec patch -p1 --dry-run --fuzz=0 -d $root -i $p
    } -match glob -result "checking file *"
}

cleanupTests
