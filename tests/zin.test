# zin bench tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test zin]
file mkdir $work
set sp [::input_stage::load_spec]
set sizes [::spec::load_sizes [::input_stage::sizesfile]]
set p [dict get $sizes params]
set ibs [expr {[dict get $p IB] / [dict get $p n]}]
set vdac [dict get $sp vdac_nom_v]

# Read the zin deck that the build netlisted
proc bench_deck {} {
    global root
    set f [file join $root build benches zin.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set text [read $fh]
    close $fh
    return $text
}

# Run the zin deck DECK alone at tt, 27 C, 3.3 V and return its values
proc run_zin {name deck} {
    global work
    set text [::ngspice::standalone $deck $work tt 27 3.3]
    return [::ngspice::parse_values [::ngspice::run_deck [file join $work $name] $text]]
}

# Replace the block in the zin deck by the stand-in elements LINES on nets in and hg.
# With acOnly the pulse run is cut out, because a negative resistance at in has no stable
# transient.
proc standin_deck {lines {acOnly 0}} {
    set deck [bench_deck]
    set deck [regsub {(?wi)^\.subckt input_stage .*?^\.ends[^\n]*\n} $deck ""]
    if {[regexp -nocase {\.subckt input_stage} $deck]} { error "the zin deck's .subckt input_stage was not removed" }
    if {$acOnly} {
        if {![regsub {alter Csipm.*print settled\n} $deck "" deck]} { error "no pulse run in the zin deck" }
    }
    # Drop the nodesets, which name the block's nets
    set deck [regsub -all -line {^\.nodeset .*$} $deck ""]
    set deck [regsub -all -line {^[Xx]dut .*$} $deck $lines]
    if {[string first $lines $deck] < 0} { error "no Xdut line in the zin deck" }
    return $deck
}

proc show {v keys} {
    set out {}
    foreach k $keys { lappend out "$k = [expr {[dict exists $v $k] ? [dict get $v $k] : {absent}}]" }
    puts "  [join $out {, }]"
}

test zin-1.1 {the sized stage at tt, 3.3 V: 0 < zin_1mhz_ohm <= 50 and settled = 1} -body {
    set v [run_zin design [bench_deck]]
    show $v {zin_1mhz_ohm settled peak resid}
    list [expr {[dict get $v zin_1mhz_ohm] > 0 && [dict get $v zin_1mhz_ohm] <= 50}] [dict get $v settled]
} -result {1 1.000000e+00}

test zin-1.4 {the zin bench gives the same figures with KLU as with Sparse at tt on the schematic} -body {
    set deck [bench_deck]
    set sparse [string map [list [::input_stage::solver_options] [string map {"klu " ""} [::input_stage::solver_options]]] $deck]
    if {$sparse eq $deck} { error "no klu option in the zin deck" }
    set a [run_zin klu $deck]
    set b [run_zin sparse $sparse]
    puts [format "  zin %.4f ohm with KLU, %.4f ohm with Sparse; settled %s, %s" \
              [dict get $a zin_1mhz_ohm] [dict get $b zin_1mhz_ohm] [dict get $a settled] [dict get $b settled]]
    list [expr {abs([dict get $a zin_1mhz_ohm] - [dict get $b zin_1mhz_ohm]) <= 0.01}] \
        [expr {abs([dict get $a resid] - [dict get $b resid]) <= 0.01 * [dict get $b peak]}] [dict get $a settled]
} -result {1 1 1.000000e+00}

# Narrow M4 a finger at a time until the tool predicts Lf above LFMIN at tt, and write
# the schematic of that copy and its zin bench, whose nodesets come from the narrowed
# sizes. Returns the text of that deck.
proc narrowed {name lfmin} {
    global sizes sp ibs vdac work
    set s $sizes
    set nf [dict get $s devices M4 nf]
    while {$nf > 1} {
        set nf [expr {$nf - 1}]
        dict set s devices M4 nf $nf
        set lf [dict get [::input_stage::figures [::input_stage::solve_op $s tt 27 3.3 $ibs $vdac] 1e6] lf]
        if {$lf > $lfmin} break
    }
    puts [format "  M4 narrowed to %d fingers: the tool predicts Lf %.3f" $nf $lf]
    set dir [file join $work $name]
    file mkdir $dir
    ::input_stage::write_sizes $s [file join $dir sizes.tcl]
    ::input_stage::schematic [file join $dir sizes.tcl] $dir $dir ""
    lassign [::input_stage::zin_bench $sp $s $dir $dir] sch deck
    set fh [open $deck r]
    set text [read $fh]
    close $fh
    return $text
}

# A listed miss. At Lf about 1.06 the loop settles after the pulse with 100 pF, so only
# the negative zin figure marks it, and row zin (min 0) fails it. Zin = (1 - Lf(s))/gm1
# then has a zero, not a pole, on the positive real axis, and a current-driven input
# does not make the node run away.
test zin-1.2 {with M4 narrowed so that Lf > 1, zin_1mhz_ohm is negative and settled = 0} -body {
    set v [run_zin narrowed [narrowed narrowed 1.02]]
    show $v {zin_1mhz_ohm zr10k settled peak resid}
    list [expr {[dict get $v zin_1mhz_ohm] < 0}] [dict get $v settled]
} -result {1 0.000000e+00}

test zin-1.3 {with M4 narrowed further, Lf > 1.1, zin_1mhz_ohm is negative and the stage latches: settled = 0} -body {
    set v [run_zin narrowed_more [narrowed narrowed_more 1.1]]
    show $v {zin_1mhz_ohm zr10k settled peak resid}
    list [expr {[dict get $v zin_1mhz_ohm] < 0}] [dict get $v settled]
} -result {1 0.000000e+00}

# A resistor at in gives Zin in closed form. A behavioural sink on hg gives an HG current
# that decays with a chosen time constant after the pulse, so the residue 2 us later is
# exp(-2 us / tau) of the peak.
set hg_ok {Bhg hg 0 I = 50u}

test zin-2.1 {a 40 ohm resistor at in reads +40 ohm} -body {
    set v [run_zin r40 [standin_deck "Rin in 0 40\n$hg_ok"]]
    show $v {zin_1mhz_ohm}
    format %.3f [dict get $v zin_1mhz_ohm]
} -result 40.000

test zin-2.2 {a negative resistance at in (Re Zin < 0) reads negative: -40 ohm} -body {
    set v [run_zin rneg [standin_deck "Bneg in 0 I = -v(in)/40\nRbig in 0 1e9\n$hg_ok" 1]]
    show $v {zin_1mhz_ohm}
    format %.2f [dict get $v zin_1mhz_ohm]
} -result -40.00

# Read the pulse end as the deck writes it
set t1 [format %.4gu [dict get [::input_stage::zin_times] t1]]

proc decay {name share} {
    global t1
    # Solve exp(-2 us / tau) = share
    set tau [expr {2e-6 / log(1.0 / $share)}]
    set v [run_zin $name [standin_deck "Rin in 0 40\nBhg hg 0 I = 50u + 1e-7 * exp(-(time - $t1) / $tau) * u(time - $t1)"]]
    show $v {peak resid settled}
    return [dict get $v settled]
}

test zin-2.3 {an HG residue of 0.98 % of the peak 2 us after the pulse is settled} -body {
    decay under 0.0098
} -result 1.000000e+00

test zin-2.4 {an HG residue of 1.02 % of the peak is not settled} -body {
    decay over 0.0102
} -result 0.000000e+00

test zin-2.5 {an HG current that rings (a 1 MHz tone after the pulse) is not settled} -body {
    set v [run_zin ring [standin_deck "Rin in 0 40\nBhg hg 0 I = 50u + 1e-7 * sin(6.2832e6 * (time - $t1)) * u(time - $t1)"]]
    show $v {peak resid settled}
    dict get $v settled
} -result 0.000000e+00

test zin-2.6 {no HG excursion at all is not settled} -body {
    set v [run_zin flat [standin_deck "Rin in 0 40\n$hg_ok"]]
    show $v {peak resid settled}
    dict get $v settled
} -result 0.000000e+00

test zin-3.1 {the bench writer fails, naming the file, when sizes.tcl is missing} -body {
    set keep [::input_stage::sizesfile]
    proc ::input_stage::sizesfile {} { return [file join $::work absent sizes.tcl] }
    try { ::input_stage::benches } finally { proc ::input_stage::sizesfile {} [list return $keep] }
} -returnCodes error -match glob -result "sizes file *absent/sizes.tcl is missing*"

cleanupTests
