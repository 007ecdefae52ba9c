# Sizing predictions against the extracted layout
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set sp [::input_stage::load_spec]
set sizes [::spec::load_sizes [::input_stage::sizesfile]]
set p [dict get $sizes params]
set vdd [dict get $sp vdd_nom_v]
set op [::input_stage::solve_op $sizes tt 27 $vdd [expr {[dict get $p IB] / [dict get $p n]}] [dict get $sp vdac_nom_v]]
set fig [::input_stage::figures $op [dict get $sp f_zin_hz]]

# Run one bench at tt on the extracted layout with signoff, return its printed figures
# signoff sim extracts the layout of build/gds and runs the bench's deck on it.
proc extracted {bench args} {
    global root
    puts "  signoff sim $bench --corner tt $args"
    set rc [catch {exec env -C $root signoff sim signoff/sipm_afe.toml $bench --corner tt {*}$args 2>@1} out]
    if {$rc} { error "signoff sim $bench failed:\n$out" }
    if {![regexp -line "^$bench tt: (.*)$" $out -> line]} { error "signoff sim $bench printed no figures:\n$out" }
    set v {}
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> k x] || ![::ngspice::is_number $x]} {
            error "signoff sim $bench: unreadable figure '$pair'"
        }
        dict set v $k $x
    }
    return $v
}

set zin [extracted zin]

test predict-1.1 {the tool's |Zin(1 MHz)| at tt within 15 % of the extracted zin bench} -body {
    set sim [dict get $zin zin_1mhz_ohm]
    set tool [dict get $fig zin_mag]
    puts [format "  |Zin(1 MHz)|: tool %.2f ohm, extracted %.2f ohm, %+.1f %%" $tool $sim [expr {100 * ($tool / $sim - 1)}]]
    expr {$sim > 0 && abs($tool / $sim - 1) <= 0.15}
} -result 1

test predict-1.2 {the tool's Vin,DC at tt within 50 mV of the extracted zin bench} -body {
    set sim [dict get $zin vin_dc]
    set tool [dict get $op vin]
    puts [format "  Vin,DC: tool %.4f V, extracted %.4f V, %+.1f mV" $tool $sim [expr {1e3 * ($tool - $sim)}]]
    expr {abs($tool - $sim) <= 0.050}
} -result 1

test predict-1.3 {the tool's worst copy error at tt within 0.5 % of the extracted copy bench without mismatch} -body {
    set v [extracted copy --samples 0]
    set sim [dict get $v err_worst_pct]
    set cs [dict create HG [dict get $sp c_hg] LG [dict get $sp c_lg] TRIG [dict get $sp c_trig]]
    set tool 0.0
    dict for {b e} [::input_stage::copy_errors $op $fig $cs] {
        if {abs($e) > abs($tool)} { set tool $e }
    }
    puts [format "  worst copy error: tool %+.3f %%, extracted %+.3f %%, difference %+.3f %%" $tool $sim [expr {$tool - $sim}]]
    expr {abs($tool - $sim) <= 0.5}
} -result 1

cleanupTests
