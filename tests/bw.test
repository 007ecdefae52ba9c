# bw bench tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test bw]
file mkdir $work

# Read the bw deck that the build netlisted
proc bench_deck {} {
    global root
    set f [file join $root build benches bw.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set text [read $fh]
    close $fh
    return $text
}

# Run a deck alone at tt, 27 C, 3.3 V and return its log
proc run_log {name text} {
    global work
    set text [::ngspice::standalone $text $work tt 27 3.3]
    return [::ngspice::run_deck [file join $work $name] $text]
}

# Replace the block in the bw deck by the stand-in elements LINES
# A stand-in holds ib to vdd through 10 kohm, so that the sink on ib has a DC path.
proc standin {lines} {
    set deck [bench_deck]
    set deck [regsub {(?wi)^\.subckt input_stage .*?^\.ends[^\n]*\n} $deck ""]
    if {[regexp -nocase {\.subckt input_stage} $deck]} { error "the bw deck's .subckt input_stage was not removed" }
    set lines "$lines\nRib ib vdd 10k"
    set deck [regsub -all -line {^[Xx]dut .*$} $deck $lines]
    if {[string first $lines $deck] < 0} { error "no Xdut line in the bw deck" }
    # Drop the nodesets, which name the block's nets
    return [regsub -all -line {^\.nodeset .*$} $deck ""]
}

proc show {v} {
    puts "  bw_mhz = [expr {[dict exists $v bw_mhz] ? [dict get $v bw_mhz] : {absent}}]"
}

test bw-1.1 {the sized stage at tt, 3.3 V on the schematic prints a positive bw_mhz} -body {
    set v [::ngspice::parse_values [run_log design [bench_deck]]]
    show $v
    expr {[dict get $v bw_mhz] > 0}
} -result 1

# A resistor and a capacitor at in set v(in), and a transconductance copies it into
# Vhg, so the HG current falls 3 dB at 1 / (2 pi R C).
set r 40
set c 20e-12

test bw-2.1 {an RC stand-in reads within 1 % of 1 / (2 pi R C)} -body {
    set v [::ngspice::parse_values [run_log rc [standin "Rin in 0 $r\nCin in 0 $c\nGhg hg 0 in 0 1m"]]]
    show $v
    set hand [expr {1e-6 / (2 * acos(-1) * $r * $c)}]
    puts [format "  bench %.4f MHz, hand %.4f MHz, %+.3f %%" [dict get $v bw_mhz] $hand \
              [expr {100 * ([dict get $v bw_mhz] / $hand - 1)}]]
    expr {abs([dict get $v bw_mhz] / $hand - 1) <= 0.01}
} -result 1

test bw-2.2 {a stand-in with no -3 dB fall inside the sweep prints no figure and the run fails} -body {
    set failed [catch {run_log flat [standin "Rin in 0 $r\nGhg hg 0 in 0 1m"]} msg]
    set fh [open [file join $work flat ngspice.log]]
    set log [read $fh]
    close $fh
    puts "  [join [lmap line [lrange [split $msg \n] 0 1] {string trim $line}] { }]"
    list $failed [string match "*ngspice in *flat*" $msg] [regexp -line {^bw_mhz\s*=} $log]
} -result {1 1 0}

test bw-3.1 {the bench writer fails, naming the file, when sizes.tcl is missing} -body {
    set keep [::input_stage::sizesfile]
    proc ::input_stage::sizesfile {} { return [file join $::work absent sizes.tcl] }
    try { ::input_stage::benches } finally { proc ::input_stage::sizesfile {} [list return $keep] }
} -returnCodes error -match glob -result "sizes file *absent/sizes.tcl is missing*"

cleanupTests
