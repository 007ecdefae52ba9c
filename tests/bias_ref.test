# bias_ref sizing tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block bias_ref
set work [file join $root build test bias_ref]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases bias_ref]
set sp [::bias_ref::load_spec]
set sizes [::spec::load_sizes [::bias_ref::sizesfile]]

# Write a copy of the specification with LINES appended
proc spec_with {name lines} {
    global root work
    set f [file join $work $name.tcl]
    set fh [open $f w]
    puts $fh [::abs::slurp [file join $root specs bias_ref.tcl]]
    puts $fh $lines
    close $fh
    return $f
}

proc fails_with {script} {
    set rc [catch {uplevel 1 $script} msg]
    puts "  [expr {$rc ? "failed: $msg" : "passed"}]"
    return [expr {$rc ? $msg : ""}]
}

proc drawn_core {} {
    global sizes
    return [::bias_ref::drawn_core $sizes]
}

# Run the test's own deck of the core with an ideal loop, return the branch current
# Two equal ideal sources feed the branches, and a high-gain amplifier sets them so that
# VA = VB. The kit's pnpMPA and rppd are drawn as sizes.tcl gives them.
proc ngspice_core {res} {
    global sizes work
    set d [dict get $sizes devices]
    set deck "* bias_ref core with an ideal loop, res $res\n"
    append deck ".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_$res\n.temp 27\n"
    foreach {name p n} {R1A va 0 R1B vb 0 R2 vb ve2} {
        append deck "X$name $p $n 0 rppd w=[dict get $d $name w]e-6 l=[dict get $d $name l]e-6 b=0\n"
    }
    foreach {name e} {Q1 va Q2 ve2} {
        set w [dict get $d $name w]
        set l [dict get $d $name l]
        append deck "X$name 0 0 $e pnpMPA a=[expr {$w * $l}]p p=[expr {2 * ($w + $l)}]u m=[dict get $d $name m]\n"
    }
    append deck "Eerr ctl 0 va vb 1e5\nGa 0 va ctl 0 1e-4\nGb 0 vb ctl 0 1e-4\n"
    append deck ".nodeset v(va)=0.78 v(vb)=0.78 v(ctl)=0.1\n"
    append deck ".control\nset num_threads=1\nop\nlet icore = 1e-4 * v(ctl)\nprint icore\n.endc\n.end\n"
    set v [::ngspice::parse_values [::ngspice::run_deck [file join $work core_$res] $deck]]
    if {![dict exists $v icore]} { error "the core deck at res $res printed no icore" }
    return [dict get $v icore]
}

test bias_ref-1.1 {a specification without r1b_ratio fails naming the key} -body {
    fails_with { ::bias_ref::load_spec [spec_with missing {unset spec(r1b_ratio)}] }
} -match glob -result {*key 'r1b_ratio' is missing*}

test bias_ref-1.2 {a garbled n_pnp fails naming the key} -body {
    fails_with { ::bias_ref::load_spec [spec_with garbled {set spec(n_pnp) eight}] }
} -match glob -result {*key 'n_pnp' is not a number*}

test bias_ref-1.3 {kit nokit fails} -body {
    fails_with { ::bias_ref::load_spec [spec_with nokit {set spec(kit) nokit}] }
} -match glob -result {*kit 'nokit' is not served*}

test bias_ref-1.4 {an output current that is not a whole number of mirror units fails} -body {
    fails_with { ::bias_ref::load_spec [spec_with units {set spec(i_out_a) 23e-6}] }
} -match glob -result {*'i_out_a' is not a whole number of mirror units*}

test bias_ref-1.5 {input stage sizes whose IB/n differs from i_out_a fail the size step} -body {
    fails_with { ::bias_ref::check_ib_out $sp [file join $cases input_stage_other_ib.tcl] }
} -match glob -result {*i_out_a is 22.5e-6 A, but the input stage's IB/n is 2.5e-5 A*}

test bias_ref-1.6 {an own supply current 0.1 uA past own_max_a fails, 0.1 uA under it passes} -body {
    set max [dict get $sp own_max_a]
    list [::bias_ref::limit_fails $sp [expr {$max + 0.1e-6}] 0.5] [::bias_ref::limit_fails $sp [expr {$max - 0.1e-6}] 0.5]
} -result {{{own supply current 60.1 uA > 60.0 uA}} {}}

test bias_ref-1.7 {a sink that needs 10 mV more than the branches' compliance fails, 10 mV less passes} -body {
    set v [dict get $sp branch_min_v]
    list [::bias_ref::limit_fails $sp 40e-6 [expr {$v + 0.01}]] [::bias_ref::limit_fails $sp 40e-6 [expr {$v - 0.01}]]
} -result {{{lowest output voltage 1.010 V > 1.000 V, the branches' compliance}} {}}

test bias_ref-1.8 {a garbled own current fails} -body {
    fails_with { ::bias_ref::limit_fails $sp {} 0.5 }
} -match glob -result {*'' is not a number*}

test bias_ref-2.1 {the specification's nine corners are read with their res and hbt corners} -body {
    set c [::bias_ref::read_corners]
    set out {}
    foreach x $c { lappend out "[dict get $x name]:[dict get $x res]/[dict get $x hbt]" }
    puts "  $out"
    list [llength $c] [lindex $out 1] [lindex $out 4] [lindex $out 5]
} -result {9 ss_hot:wcs/wcs ff_cold:wcs/bcs sf_hot:wcs/typ}

test bias_ref-2.2 {81 points: nine corners, three temperatures, three supplies} -body {
    llength [::bias_ref::points $sp [::bias_ref::read_corners]]
} -result 81

test bias_ref-2.3 {a corner line that is not key = value fails} -body {
    fails_with { ::bias_ref::read_corners [file join $cases corners_garbled.toml] }
} -match glob -result {*line 6 not read: 'temp 27'*}

test bias_ref-2.4 {an unknown corner key fails} -body {
    fails_with { ::bias_ref::read_corners [file join $cases corners_unknown_key.toml] }
} -match glob -result {*unknown key 'mos'*}

test bias_ref-2.5 {a missing specification fails} -body {
    fails_with { ::bias_ref::read_corners [file join $cases nothing.toml] }
} -match glob -result {*is missing*}

test bias_ref-3.1 {the worst output of +12 and -13 % is -13 % in either order} -body {
    list [::bias_ref::worst {12 -13}] [::bias_ref::worst {-13 12}]
} -result {-13 -13}

test bias_ref-3.2 {the worst output of -12 and +13 % is +13 % in either order} -body {
    list [::bias_ref::worst {-12 13}] [::bias_ref::worst {13 -12}]
} -result {13 13}

test bias_ref-3.3 {15.1 % fails row 4 where 14.9 % passes, on both sides} -body {
    set lim [dict get $sp dev_max_pct]
    list [::bias_ref::within 15.1 $lim] [::bias_ref::within 14.9 $lim] [::bias_ref::within -15.1 $lim] [::bias_ref::within -14.9 $lim]
} -result {0 1 0 1}

test bias_ref-3.4 {a garbled deviation fails the pick and the limit} -body {
    list [fails_with { ::bias_ref::worst {12 nan -13} }] [fails_with { ::bias_ref::within {} 15 }] [fails_with { ::bias_ref::worst {} }]
} -match glob -result {*'nan' is not a number* *'' is not a number* *no values*}

test bias_ref-4.1 {VEB and IE of the pnpMPA table invert each other} -body {
    set v [::kitdev::veb typ 27 4e-6]
    set i [::kitdev::ie typ 27 $v]
    set v8 [::kitdev::veb typ 27 4e-6 8]
    puts [format "  VEB(4 uA) %.4f V, back to %.4f uA, VEB of 8 at 4 uA %.4f V" $v [expr {$i * 1e6}] $v8]
    list [expr {abs($i / 4e-6 - 1) < 1e-6}] [expr {$v8 < $v}]
} -result {1 1}

test bias_ref-4.2 {VT ln 8 between one pnpMPA and eight at equal current, within 3 %} -body {
    set dv [expr {[::kitdev::veb typ 27 4e-6] - [::kitdev::veb typ 27 4e-6 8]}]
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    puts [format "  dVEB %.2f mV, VT ln 8 %.2f mV" [expr {$dv * 1e3}] [expr {$vt * log(8) * 1e3}]]
    expr {abs($dv / ($vt * log(8)) - 1) < 0.03}
} -result 1

test bias_ref-4.3 {rppd: res bcs lower and wcs higher than typ by about 10 %} -body {
    set r [::kitdev::rppd typ 27 1.0 100]
    set rb [::kitdev::rppd bcs 27 1.0 100]
    set rw [::kitdev::rppd wcs 27 1.0 100]
    puts [format "  %.0f %.0f %.0f ohm" $rb $r $rw]
    list [expr {abs($rb / $r - 0.9) < 0.01}] [expr {abs($rw / $r - 1.1) < 0.01}]
} -result {1 1}

test bias_ref-4.4 {a temperature off the table's grid, a width it lacks and a current outside it fail} -body {
    list [fails_with { ::kitdev::veb typ 26 4e-6 }] [fails_with { ::kitdev::rppd typ 27 0.7 100 }] [fails_with { ::kitdev::veb typ 27 1.0 }]
} -match glob -result {*no temperature 26 C* *no width 0.7 um* *outside the table*}

test bias_ref-4.5 {a missing, a garbled and an old table fail} -body {
    set out {}
    foreach f {nothing.tcl kitdev_garbled.tcl kitdev_old_format.tcl} {
        set saved $::kitdev::dir
        unset -nocomplain ::kitdev::T(pnpMPA)
        set dir [file join $work kitdev_[file rootname $f]]
        file mkdir $dir
        if {[file exists [file join $cases $f]]} { file copy -force [file join $cases $f] [file join $dir pnpMPA.tcl] }
        set ::kitdev::dir $dir
        lappend out [fails_with { ::kitdev::veb typ 27 4e-6 }]
        set ::kitdev::dir $saved
        unset -nocomplain ::kitdev::T(pnpMPA)
    }
    set out
} -match glob -result {*is missing* *is garbled* *has format 0*}

test bias_ref-5.1 {the tool's core current at tt, 27 C within 1 % of an ngspice op of the core} -body {
    set a [drawn_core]
    set tool [dict get [::bias_ref::core_solve $a [::bias_ref::nominal_point $sp]] i]
    set sim [ngspice_core typ]
    puts [format "  tool %.4f uA, ngspice %.4f uA, %+.2f %%" [expr {$tool * 1e6}] [expr {$sim * 1e6}] [expr {100 * ($tool / $sim - 1)}]]
    expr {abs($tool / $sim - 1) <= 0.01}
} -result 1

test bias_ref-5.2 {res bcs raises the core current and res wcs lowers it, in the tool and in ngspice alike} -body {
    set a [drawn_core]
    set nom [::bias_ref::nominal_point $sp]
    set out {}
    foreach res {bcs wcs} {
        set tool [dict get [::bias_ref::core_solve $a [dict replace $nom res $res]] i]
        set sim [ngspice_core $res]
        puts [format "  res %s: tool %.4f uA, ngspice %.4f uA" $res [expr {$tool * 1e6}] [expr {$sim * 1e6}]]
        lappend out [expr {$tool > [dict get $sp i_core_a]}] [expr {$sim > [dict get $sp i_core_a]}] [expr {abs($tool / $sim - 1) <= 0.01}]
    }
    set out
} -result {1 1 1 0 0 1}

# Run the iref deck, or a copy changed by MAP (a list of regsub pattern and replacement
# pairs applied to every line of the block), at POINTS
proc iref_runs {name points {map {}}} {
    global root work
    set deck [file join $root build benches iref.spice]
    if {![file readable $deck]} { error "build/benches/iref.spice is missing; run make benches" }
    set text [::abs::slurp $deck]
    if {[llength $map]} {
        set lines {}
        foreach line [split $text \n] {
            foreach {re sub} $map { regsub -- $re $line $sub line }
            lappend lines $line
        }
        set text [join $lines \n]
        set deck [file join $work $name.spice]
        set fh [open $deck w]
        puts -nonewline $fh $text
        close $fh
    }
    puts "  ngspice: iref at [llength $points] points ($name)"
    return [::bias_ref::run_points $deck $points [file join $work $name] {dev_pct ripple_pct}]
}

# Scale the l of every rppd line by F
proc longer {line f} {
    if {![regexp {^X\S+\s.*\srppd\s} $line] || ![regexp {\sl=([0-9.eE+-]+)} $line -> l]} { return $line }
    return [regsub {\sl=[0-9.eE+-]+} $line " l=[format %.6g [expr {$l * $f}]]"]
}

test bias_ref-6.1 {every rppd drawn 1.136 times longer fails iref_nominal, where the drawn one meets it} -body {
    set nom [list [::bias_ref::nominal_point $sp]]
    set drawn [dict get [lindex [iref_runs nominal $nom] 0] dev_pct]
    set deck [file join $root build benches iref.spice]
    set text {}
    foreach line [split [::abs::slurp $deck] \n] { lappend text [longer $line 1.136] }
    set f [file join $work long.spice]
    set fh [open $f w]
    puts -nonewline $fh [join $text \n]
    close $fh
    set n [llength [lsearch -all -regexp $text {\srppd\s}]]
    puts "  $n rppd lines made 1.136 times longer"
    set long [dict get [lindex [::bias_ref::run_points $f $nom [file join $work long] {dev_pct}] 0] dev_pct]
    set lim [dict get $sp nominal_max_pct]
    puts [format "  iref dev_pct at tt, 27 C, 3.3 V: drawn %+.2f %%, rppd 1.136 times longer %+.2f %%" $drawn $long]
    list [expr {$n >= 9}] [::bias_ref::within $drawn $lim] [::bias_ref::within $long $lim] [expr {$long < -10}]
} -result {1 1 0 1}

test bias_ref-6.2 {the tool's worst deviation over the 81 points within 1.5 points of ngspice's on the schematic} -body {
    set points [::bias_ref::points $sp [::bias_ref::read_corners]]
    set runs [iref_runs all $points]
    set sim {}
    foreach r $runs { lappend sim [dict get $r dev_pct] }
    set sim_worst [::bias_ref::worst $sim]
    set i [lsearch -exact -real $sim $sim_worst]
    set a [::bias_ref::drawn_core $sizes]
    set mos [dict create devices [dict get $sizes devices]]
    set tool [::bias_ref::sweep $sp [list ::bias_ref::predict $sp $a $mos] $points]
    puts [format "  ngspice worst %+.2f %% at %s, least %+.2f %%, greatest %+.2f %%" $sim_worst \
              [::bias_ref::pt_name [lindex $points $i]] [tcl::mathfunc::min {*}$sim] [tcl::mathfunc::max {*}$sim]]
    puts [format "  tool worst %+.2f %% at %s, least %+.2f %%, greatest %+.2f %%" [dict get $tool worst] \
              [::bias_ref::pt_name [dict get $tool point]] [dict get $tool least] [dict get $tool greatest]]
    set ripple 0.0
    foreach r $runs { set ripple [expr {max($ripple, [dict get $r ripple_pct])}] }
    puts [format "  greatest ripple %.4f %%" $ripple]
    list [expr {abs([dict get $tool worst] - $sim_worst) <= 1.5}] \
        [expr {abs([dict get $tool least] - [tcl::mathfunc::min {*}$sim]) <= 1.5}] \
        [expr {abs([dict get $tool greatest] - [tcl::mathfunc::max {*}$sim]) <= 1.5}]
} -result {1 1 1}

test bias_ref-6.3 {the tool's core current at tt, 27 C, 3.3 V within 2 % of the loop bench's op on the schematic} -body {
    set nom [::bias_ref::nominal_point $sp]
    set deck [file join $root build benches loop.spice]
    if {![file readable $deck]} { error "build/benches/loop.spice is missing; run make benches" }
    puts "  ngspice: loop at tt, 27 C, 3.3 V"
    set sim [expr {[dict get [lindex [::bias_ref::run_points $deck [list $nom] [file join $work loop_tt] {icore_ua}] 0] icore_ua] * 1e-6}]
    set tool [dict get [::bias_ref::core_solve [::bias_ref::drawn_core $sizes] $nom] i]
    puts [format "  core current: tool %.4f uA, ngspice %.4f uA, %+.2f %%" [expr {$tool * 1e6}] [expr {$sim * 1e6}] [expr {100 * ($tool / $sim - 1)}]]
    expr {abs($tool / $sim - 1) <= 0.02}
} -result 1

# ---------------------------------------------------------------- mismatch budget and start-up

# Write a copy of the kit's resistor mismatch library changed by MAP into folder NAME
proc res_lib_with {name map} {
    global work
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set dir [file join $work $name]
    file mkdir $dir
    set text [string map $map [::abs::slurp [file join $kit resistors_mod_mismatch.lib]]]
    set fh [open [file join $dir resistors_mod_mismatch.lib] w]
    puts -nonewline $fh $text
    close $fh
    return $dir
}

test bias_ref-7.1 {rppd sigma of 1 x 100 um is the hand-calculated 0.1806 %} -body {
    # 1.5 % / sqrt(100 um2), 0.01 um / (1 um sqrt(100 um)) and 0.01 um / (100 um sqrt(1 um)) as squares
    set hand [expr {100 * sqrt(0.015 ** 2 / 100 + (0.01 / 10) ** 2 + (0.01 / 100) ** 2)}]
    set tool [expr {100 * [::mismatch::rppd_sigma 1 100]}]
    puts [format "  hand %.4f %%, tool %.4f %%" $hand $tool]
    list [format %.4f $hand] [expr {abs($tool - $hand) < 1e-6}]
} -result {0.1806 1}

test bias_ref-7.2 {an rppd mismatch library without smm_rsh, or with it garbled, fails} -body {
    set out {}
    foreach {name map} {
        nosmm {{+smm_rsh=1.5 ;} {+other=1.5 ;}}
        garbled {{+smm_rsh=1.5 ;} {+smm_rsh=x1.5 ;}}
    } {
        set ::mismatch::dir [res_lib_with $name $map]
        lappend out [fails_with { ::mismatch::rppd_sigma 1 100 }]
    }
    set ::mismatch::dir {}
    set out
} -match glob -result {{*subckt rppd sets no smm_rsh} {*gives smm_rsh the value 'x1.5'*}}

test bias_ref-7.3 {a predicted sigma of 0.701 % fails the size step and 0.699 % passes, on either output} -body {
    list [::bias_ref::sigma_fails $sp {out 0.699 hg 0.701}] [::bias_ref::sigma_fails $sp {out 0.701 hg 0.699}] \
        [::bias_ref::sigma_fails $sp {out 0.699 hg 0.699}]
} -result {{{predicted mismatch sigma of hg 0.701 % > 0.700 %}} {{predicted mismatch sigma of out 0.701 % > 0.700 %}} {}}

test bias_ref-7.4 {a garbled sigma fails} -body {
    fails_with { ::bias_ref::sigma_fails $sp {out 0.5 hg {}} }
} -match glob -result {*'' of hg is not a number*}

test bias_ref-7.5 {the drawn sizes' budget meets sigma_max_pct, and a bound 0.001 % under their worst fails} -body {
    set b [::bias_ref::mismatch_budget $sp $sizes]
    set worst [tcl::mathfunc::max {*}[dict values [dict get $b outputs]]]
    puts [format "  worst predicted sigma %.4f %%, core %.4f %%" $worst [dict get $b core_total]]
    set tight [dict replace $sp sigma_max_pct [expr {$worst - 0.001}]]
    list [llength [::bias_ref::sigma_fails $sp [dict get $b outputs]]] [expr {[llength [::bias_ref::sigma_fails $tight [dict get $b outputs]]] > 0}]
} -result {0 1}

test bias_ref-7.6 {MHG's copy sigma is the hand-calculated 0.353 %} -body {
    # 4 units of 2 x 10 um at gm/ID 4: VT 7 mV um / sqrt(80 um2), beta 0.5 % um / sqrt(80 um2)
    # with the edges 3 nm / 2 um and 3 nm / 10 um, as squares
    set vt [expr {7e-3 / sqrt(80)}]
    set beta [expr {sqrt(0.005 ** 2 / 80 + (0.003 / 2) ** 2 + (0.003 / 10) ** 2)}]
    set hand [expr {100 * hypot(4 * $vt, $beta)}]
    set tool [expr {100 * [::bias_ref::copy_sigma [dict get $sizes devices MHG] [dict get $sp gmid_mir]]}]
    puts [format "  hand %.4f %%, tool %.4f %%" $hand $tool]
    list [format %.3f $hand] [expr {abs($tool - $hand) < 1e-4}]
} -result {0.353 1}

# A start-up threshold row at RATIO
proc threshold_row {ratio} {
    return [list [dict create corner tt process tt res typ hbt typ temp 27 vdd 3.0] [dict create ratio $ratio]]
}

test bias_ref-7.7 {start-up thresholds just outside start_min_ratio and start_max_ratio fail, just inside pass, in either order} -body {
    set lo [dict get $sp start_min_ratio]
    set hi [dict get $sp start_max_ratio]
    set out {}
    foreach pair [list [list [expr {$lo - 0.001}] [expr {$lo + 0.001}]] [list [expr {$lo + 0.001}] [expr {$lo - 0.001}]] \
                      [list [expr {$hi + 0.001}] [expr {$hi - 0.001}]] [list [expr {$hi - 0.001}] [expr {$hi - 0.002}]]] {
        lappend out [llength [::bias_ref::start_fails $sp [lmap r $pair { threshold_row $r }]]]
    }
    set out
} -result {1 1 1 0}

test bias_ref-7.8 {a garbled start-up threshold fails} -body {
    fails_with { ::bias_ref::start_fails $sp [list [threshold_row x]] }
} -match glob -result {*'x' is not a number*}

test bias_ref-7.9 {start_min_ratio over start_max_ratio fails the specification} -body {
    fails_with { ::bias_ref::load_spec [spec_with ratios {set spec(start_min_ratio) 0.9}] }
} -match glob -result {*start_min_ratio and start_max_ratio must rise*}

test bias_ref-7.10 {study_gate_area_um2 is the MOS gate of the study's sizes before the mismatch repair} -body {
    set study [::spec::load_sizes [file join $cases study_sizes.tcl]]
    set gate [dict get [::bias_ref::areas $study] gate]
    puts [format "  study gate %.1f um2, key %s um2" $gate [dict get $sp study_gate_area_um2]]
    expr {abs($gate - [dict get $sp study_gate_area_um2]) < 1}
} -result 1

test bias_ref-7.11 {the area estimate puts the MIM over the rest, and counts only what the rest cannot hold} -body {
    list [format %.1f [::bias_ref::area_estimate {gate 100 rppd 50 pnp 10 mim 100}]] [format %.1f [::bias_ref::area_estimate {gate 100 rppd 50 pnp 10 mim 200}]]
} -result {160.0 200.0}

cleanupTests
