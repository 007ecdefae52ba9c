# Spec file reader tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval ::abs {}
set ::abs::root $root
source [file join $root tool lib spec.tcl]
set cases [file join $root tests cases spec]

test spec-1.1 {the project's specs file reads whole} -body {
    source [file join $root tool blocks input_stage.tcl]
    dict get [::input_stage::load_spec] zin_max_ohm
} -result 50

test spec-1.2 {a missing specs file fails naming the file} -body {
    ::spec::load [file join $cases absent.tcl] {zin_max_ohm}
} -returnCodes error -match glob -result "specs file *absent.tcl is missing*"

test spec-1.3 {a garbled number fails naming the file and the key} -body {
    ::spec::load [file join $cases garbled.tcl] {kit zin_max_ohm}
} -returnCodes error -match glob -result "specs file *garbled.tcl: key 'zin_max_ohm' is not a number: 'fifty'"

test spec-1.4 {a specs file that is not Tcl fails naming the file} -body {
    ::spec::load [file join $cases unparsable.tcl] {kit}
} -returnCodes error -match glob -result "specs file *unparsable.tcl does not parse*"

test spec-1.5 {a missing key fails naming it} -body {
    ::spec::load [file join $cases missing_key.tcl] {kit zin_max_ohm lf_max}
} -returnCodes error -match glob -result "specs file *missing_key.tcl: key 'lf_max' is missing"

test spec-1.6 {the kit name nokit is refused} -body {
    ::spec::load [file join $cases nokit.tcl] {kit zin_max_ohm}
} -returnCodes error -match glob -result "*kit 'nokit' is not served*"

test spec-1.7 {the input stage's own keys are all required: one dropped fails} -body {
    set fh [open [file join $root specs input_stage.tcl]]; set text [read $fh]; close $fh
    regsub -line {^set spec\(lf_max\).*$} $text {} text
    file mkdir [file join $root build test spec]
    set f [file join $root build test spec no_lf_max.tcl]
    set fh [open $f w]; puts $fh $text; close $fh
    ::input_stage::load_spec $f
} -returnCodes error -match glob -result "*no_lf_max.tcl: key 'lf_max' is missing"

test spec-2.1 {a sizes file with a device missing a key fails naming device and key} -body {
    file mkdir [file join $root build test spec]
    set f [file join $root build test spec sizes_nol.tcl]
    set fh [open $f w]
    puts $fh {set block input_stage
set pins {in vss}
set params {}
set devices { M1 {model sg13_hv_pmos d n2 g x s in b in wf 10 nf 1 m 1} }
set groups {}}
    close $fh
    ::spec::load_sizes $f
} -returnCodes error -match glob -result "sizes file *sizes_nol.tcl: device M1 has no 'l'"

cleanupTests
