# isolated well junction tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test junction]
file mkdir $work
set cases [file join $root tests cases junction]
set sp [::input_stage::load_spec]
set sizes [::spec::load_sizes [::input_stage::sizesfile]]
set p [dict get $sizes params]
set ibs [expr {[dict get $p IB] / [dict get $p n]}]
set vdac [dict get $sp vdac_nom_v]
set well [::input_stage::load_well]

# Bias the junction as at tt, 27 C, 3.3 V and the nominal VDAC
set vdd [dict get $sp vdd_nom_v]
set vx [dict get [::input_stage::solve_op $sizes tt 27 $vdd $ibs $vdac] vx]

# Read a .model's parameters from the kit's diodes.lib
proc diode_model {name} {
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    set fh [open $f r]
    set text [read $fh]
    close $fh
    if {![regexp -nocase "\\.model $name d (\[^\\n\]*)((?:\\n\\+\[^\\n\]*)*)" $text -> head body]} {
        error "no .model $name in $f"
    }
    set out [dict create]
    foreach {- k v} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} "$head $body"] {
        dict set out [string tolower $k] $v
    }
    return $out
}

test junction-1.1 {the tool's junction capacitance within 1 % of the closed form of the kit's capacitance diode} -body {
    set c [::input_stage::junction_cap $well 27 $vx $vdd [dict get $sp f_zin_hz] [file join $work tt]]
    # The isolbox's only capacitance is dincaparea, area = p-well area, pj = perimeter - 3 um.
    set m [diode_model dincaparea_mod]
    set vr [expr {$vdd - $vx}]
    set area [dict get $well pwell_area]
    set pj [expr {[dict get $well pwell_perimeter] - 3.0}]
    set hand [expr {[dict get $m cj] * $area * pow(1 + $vr / [dict get $m vj], -[dict get $m mj])
                    + [dict get $m cjsw] * $pj * pow(1 + $vr / [dict get $m php], -[dict get $m mjsw])}]
    puts [format "  p-well %.1f um2, %.1f um, reverse bias %.3f V: tool %.1f fF, hand %.1f fF" \
              $area [dict get $well pwell_perimeter] $vr [expr {$c * 1e15}] [expr {$hand * 1e15}]]
    expr {abs($c / $hand - 1) < 0.01}
} -result 1

test junction-1.2 {a missing well file fails, naming it} -body {
    ::input_stage::load_well [file join $work absent.tcl]
} -returnCodes error -match glob -result "well file *absent.tcl is missing*"

test junction-1.3 {a well file with a garbled area fails, naming the key} -body {
    ::input_stage::load_well [file join $cases garbled_area.tcl]
} -returnCodes error -match glob -result "well file *garbled_area.tcl: pwell_area is '61x.4', not a positive number"

test junction-1.4 {a well file without its ring net fails} -body {
    ::input_stage::load_well [file join $cases no_ring.tcl]
} -returnCodes error -match glob -result "well file *no_ring.tcl: 'ring_net' is missing"

# Run the zin deck on the schematic, optionally with the isolbox at x
proc run_zin {name corner temp vdd with} {
    global work well root
    set f [file join $root build benches zin.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set deck [read $fh]
    close $fh
    if {$with} {
        set line [::input_stage::isolbox_line $well vss]
        set deck [regsub -line {^\.ends} $deck "$line\n.ends"]
        if {[string first $line $deck] < 0} { error "no .ends of input_stage in $f" }
    }
    set dir [file join $work $name]
    file mkdir $dir
    set deck [::ngspice::standalone $deck $dir $corner $temp $vdd]
    # Add the diode models after the header, because standalone drops every .lib line
    if {$with} { set deck [string map {"\n.temp" "\n.lib cornerDIO.lib dio_tt\n.temp"} $deck] }
    return [::ngspice::parse_values [::ngspice::run_deck [file join $dir run] $deck]]
}

# Compare zin and settled without and with the junction at one corner
proc compare {corner temp vdd} {
    set a [run_zin ${corner}_without $corner $temp $vdd 0]
    set b [run_zin ${corner}_with $corner $temp $vdd 1]
    puts [format "  %s %s C %.1f V: zin %.2f ohm without, %.2f ohm with the junction (%+.2f); settled %s, %s; residue %.4f %%, %.4f %% of the peak" \
              $corner $temp $vdd [dict get $a zin_1mhz_ohm] [dict get $b zin_1mhz_ohm] \
              [expr {[dict get $b zin_1mhz_ohm] - [dict get $a zin_1mhz_ohm]}] \
              [expr {int([dict get $a settled])}] [expr {int([dict get $b settled])}] \
              [expr {100.0 * [dict get $a resid] / [dict get $a peak]}] [expr {100.0 * [dict get $b resid] / [dict get $b peak]}]]
    return [list [expr {[dict get $b zin_1mhz_ohm] > 0 && [dict get $b zin_1mhz_ohm] <= 50}] [expr {int([dict get $b settled])}]]
}

test junction-2.1 {at tt, 27 C, 3.3 V the stage still meets rows zin and stability with the junction at x} -body {
    compare tt 27 3.3
} -result {1 1}

# fs_hot had the highest zin on the extracted layout, 34.9 ohm, in the first signoff run
# of the isolated-well layout.
test junction-2.2 {at fs, 85 C, 3.0 V, the corner of least zin margin, it still meets both with the junction} -body {
    compare fs 85 3.0
} -result {1 1}

cleanupTests
