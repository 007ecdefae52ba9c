# input_stage zin and bw benches, and the lines that every bench shares
namespace eval ::input_stage {
    # Set zin pulse start and width in us
    variable zin_pulse {start 0.5 width 0.010}
    # Set bw sweep, points a decade and limits in Hz
    # The sweep starts where the HG gain is flat and ends well above the stage's -3 dB point.
    variable bw_sweep {points 50 start 1e3 stop 10e9}
}

# Get zin pulse times in us
# Every time in the zin deck and in the tests' stand-ins comes from here. The pulse end
# t1 includes both 1 ns edges, and the residue is read from t2 to t3.
proc ::input_stage::zin_times {} {
    variable zin_pulse
    set t0 [dict get $zin_pulse start]
    set t1 [expr {$t0 + [dict get $zin_pulse width] + 0.002}]
    set t2 [expr {$t1 + 2.0}]
    return [dict create t0 $t0 t1 $t1 t2 $t2 t3 [expr {$t2 + 0.5}]]
}

# Write bench schematics and decks
# Each deck names the kit's models and holds the block's .subckt, so it also runs alone.
# Signoff replaces both with its corner's models and the extracted netlist.
proc ::input_stage::benches {} {
    set sp [load_spec]
    set sizes [::spec::load_sizes [sizesfile]]
    foreach bench {zin_bench tuning_bench copy_bench bw_bench} {
        lassign [$bench $sp $sizes] sch deck
        puts "benches input_stage: wrote [::abs::relpath $sch] and [::abs::relpath $deck]"
    }
}

# List the bench nodesets from the tool's operating point
# Returns name, node and voltage of each net of the block and of the bench's vdd and vdac
# pins, at tt, TEMP, the nominal supply and the nominal VDAC.
proc ::input_stage::bench_seeds {sp sizes {temp 27}} {
    set p [dict get $sizes params]
    set vdd [dict get $sp vdd_nom_v]
    set op [solve_op $sizes tt $temp $vdd [expr {[dict get $p IB] / [dict get $p n]}] [dict get $sp vdac_nom_v]]
    set out [list vdd vdd $vdd vdac vdac [dict get $op vdac] in in [dict get $op vin] \
                 ib ib [expr {$vdd - [dict get $op vib]}]]
    foreach {name key} {x vx n2 vn2 n2m vn2m vcas vcas hgm vhgm lgm vlgm trigm vtrigm} {
        lappend out $name xdut.$name [dict get $op $key]
    }
    return $out
}

# Write the nodesets of the bench from the list of bench_seeds
# Each nodeset is a .param, so that the tuning bench can move it with alterparam. The
# bench feeds vdd and vdac through 1 mOhm, because a nodeset on a source's own node holds
# nothing. A nodeset of a node that the netlist lacks, or that no element loads, stops
# ngspice, so a test's stand-in for the block drops the nodesets.
proc ::input_stage::bench_nodeset {sp seeds} {
    set lines [list "* Start each op from the tool's operating point at tt, 27 C, [dict get $sp vdd_nom_v] V and the nominal VDAC"]
    foreach {name node v} $seeds {
        lappend lines [format ".param ns_%s=%.4f" $name $v] ".nodeset v($node)={ns_$name}"
    }
    return [join $lines \n]
}

# Write the nodeset moves for the bench's temperature
# The nodesets hold the tool's op at tt, 27 C. At ss, -40 C Newton did not reach the op
# from them, and from the tool's op at tt and -40 C it did at every cold corner, so each
# temperature of the tables gets its own values of the block's inner nets, and the
# control section moves the nodesets to those of the nearest temperature (alterparam,
# reset) before its first op. The supply and ib keep theirs.
proc ::input_stage::temperature_seeds {sp sizes} {
    set temps [lsort -real $::gmid::temps]
    set t "* Move the nodesets to the tool's op at the nearest temperature of its tables\n"
    foreach temp $temps {
        if {$temp == 27} continue
        set i [lsearch -exact $temps $temp]
        set sense [expr {$temp < 27 ? "lt" : "gt"}]
        set next [lindex $temps [expr {$temp < 27 ? $i + 1 : $i - 1}]]
        append t [format "if \$temp %s %g\n" $sense [expr {($temp + $next) / 2.0}]]
        foreach {name node v} [bench_seeds $sp $sizes $temp] {
            if {$name in {vdd vdac ib}} continue
            append t [format "  alterparam ns_%s = %.4f\n" $name $v]
        }
        append t "  reset\nend\n"
    }
    return $t
}

# Add the temperature's nodeset moves to a control section
proc ::input_stage::seeded {sp sizes control} {
    set head "set strict_errorhandling\n"
    set i [string first $head $control]
    if {$i < 0} { error "a bench control section without '$head'" }
    set i [expr {$i + [string length $head]}]
    return "[string range $control 0 [expr {$i - 1}]][temperature_seeds $sp $sizes][string range $control $i end]"
}

# Write the bench's solver options
# KLU solves the extracted netlist several times faster than Sparse. With gmin and source
# stepping off, an op that Newton does not solve from the nodesets fails the run.
proc ::input_stage::solver_options {} {
    return ".options klu gminsteps=0 srcsteps=0"
}

# Write the first lines of a control section
# optran with a step of 0 deselects the transient op, ngspice's last resort after the
# steppings, and strict_errorhandling ends the run at the failed op.
proc ::input_stage::control_head {} {
    return ".control\nset num_threads=1\noptran 1 0 0 0 1u 0\nset strict_errorhandling\n"
}

# Write the last lines of a control section
# rusage totiter prints ngspice's iteration total, a figure that no row judges.
proc ::input_stage::control_tail {} {
    return "\n* Print the iteration total\nrusage totiter\n.endc\n"
}

# Write a bench schematic and its deck
# The schematic NAME.sch sits beside the block's symbol and is committed. xschem netlists
# it with the block's .subckt to NAME.spice, the deck that signoff runs. IIN is the value
# of the source into `in`, PARAMS the bench's .lib and .param lines, CONTROL its control
# section and EXTRA its own elements, as bench_instances takes them. Returns the two paths.
proc ::input_stage::bench_files {name what iin params control schdir benchdir {extra {}}} {
    if {$schdir eq ""} { set schdir [file join $::abs::root designs input_stage] }
    if {$benchdir eq ""} { set benchdir [file join $::abs::root build benches] }
    set cmd "tool/abs benches input_stage"
    set sch [file join $schdir $name.sch]
    set spec [dict create \
        comment "Generated by `$cmd` from specs/input_stage.tcl and designs/input_stage/sizes.tcl; do not edit." \
        title "$name: $what, generated by `$cmd`, do not edit" \
        instances [bench_instances [file join $schdir input_stage.sym] $iin $extra] \
        code [dict create models $params control [string trimright $control \n]]]
    ::xschem::write_bench $sch $spec
    set deck [::xschem::netlist_bench $sch $benchdir $name.spice \
        "* $name: generated by `$cmd`, xschem's netlist of designs/input_stage/$name.sch; do not edit"]
    return [list $sch $deck]
}

# Write the bench's models, common parameters, nodesets and solver options
# bias_ref's sink on ib is IB/n of the drawn sizes, and VDAC sits at its nominal. SEEDS
# are the nodesets of bench_seeds.
proc ::input_stage::bench_params {sp sizes seeds} {
    set p [dict get $sizes params]
    return [format ".lib cornerMOShv.lib mos_tt\n.param ib_sink=%.6g\n.param vdac_nom=%.4g\n%s\n%s" \
                [expr {[dict get $p IB] / [dict get $p n]}] [dict get $sp vdac_nom_v] [bench_nodeset $sp $seeds] \
                [solver_options]]
}

# List bench elements around the block
# bias_ref's sink on ib is an ideal current source here, and each copy output is held
# at vdd/2, the level of the next stage's input. The supply and VDAC reach the block
# through 1 mOhm, so that their nodesets can hold them. IIN drives in. EXTRA lists the
# bench's own two-pin elements, each as name, symbol, net of pin p, net of pin m and
# value, and they are drawn after the common ones.
proc ::input_stage::bench_instances {symbol iin {extra {}}} {
    set pins {in in vdac vdac ib ib hg hg lg lg trig trig vdd vdd vss 0}
    set out [dict create Xdut [dict create symbol $symbol pins $pins]]
    set common {
        Vdd   vsource.sym vdd_src  0        {{vdd}}
        Rvdd  res.sym     vdd_src  vdd      1m
        Vdac  vsource.sym vdac_src 0        {{vdac_nom}}
        Rvdac res.sym     vdac_src vdac     1m
        Iib   isource.sym ib       0        {{ib_sink}}
        Vhg   vsource.sym hg       0        {{vdd/2}}
        Vlg   vsource.sym lg       0        {{vdd/2}}
        Vtrig vsource.sym trig     0        {{vdd/2}}
    }
    if {[llength $extra] % 5} {
        error "bench elements must come in fives of name, symbol, two nets and value, not '$extra'"
    }
    foreach {name sym p m value} [concat $common [list Iin isource.sym 0 in $iin] $extra] {
        if {[dict exists $out $name]} {
            error "bench element $name is named twice"
        }
        set pinnames [expr {$sym eq "res.sym" ? {P M} : {p m}}]
        dict set out $name [dict create symbol $sym pins [list [lindex $pinnames 0] $p [lindex $pinnames 1] $m] \
                                props [list value $value]]
    }
    return $out
}

# Write zin bench schematic and deck
# The source into in carries 1 A ac and a 1 uA pulse. Vmark forces a time point 2 us
# after the pulse end, where the residue is read. Csipm is the sensor capacitance, 1 aF
# for ac and 100 pF for the pulse.
proc ::input_stage::zin_bench {sp sizes {schdir ""} {benchdir ""}} {
    variable zin_pulse
    set t [zin_times]
    # Add quiet window and stop time in us
    dict set t q0 0.1
    dict set t q1 [expr {[dict get $t t0] - 0.05}]
    dict set t stop [expr {[dict get $t t3] + 0.008}]
    set map [list @width@ [format %gn [expr {[dict get $zin_pulse width] * 1e3}]] \
                 @head@ [control_head] @tail@ [control_tail]]
    dict for {k v} $t { lappend map @$k@ [format %.4gu $v] }

    set iin [string map $map {dc 0 ac 1 pulse(0 1u @t0@ 1n 1n @width@ 1)}]
    set extra [string map $map {
        Vmark vsource.sym mark 0 {pulse(0 1 @t2@ 1n 1n 10n 1)}
        Rmark res.sym     mark 0 1k
        Csipm capa.sym    in   0 1e-18
    }]
    set params [bench_params $sp $sizes [bench_seeds $sp $sizes]]
    append params "\n* Tighten reltol to 1e-4 because the 1 % settling limit is only about 1 nA."
    append params "\n.options reltol=1e-4 abstol=1e-12 vntol=1e-6"
    return [bench_files zin "input impedance at 1 MHz and settling of input_stage" $iin $params \
                [seeded $sp $sizes [string map $map [zin_control]]] $schdir $benchdir $extra]
}

# Write zin control section
# vin_dc is v(in) of the op, in V. zin_1mhz_ohm is |Zin| at 1 MHz, negated when Re Zin at
# 10 kHz is not positive. settled is 1 when the HG current stays within 1 % of its peak
# excursion from t2 to t3, a 0.5 us window that shows any ring of 2 MHz or faster.
proc ::input_stage::zin_control {} {
    return {@head@op
let vin_dc = v(in)
print vin_dc
ac dec 20 1k 1g
meas ac zr10k find vr(in) at=10k
meas ac zm1m find vm(in) at=1meg
if zr10k > 0
  let zin_1mhz_ohm = zm1m
else
  let zin_1mhz_ohm = -zm1m
end
print zin_1mhz_ohm
alter Csipm = 100p
* Limit steps to 2 ns because longer steps let the integration error of a slow tail reach 1 %.
tran 0.2n @stop@ 0 2n
let ihg = -i(vhg)
meas tran i0 avg ihg from=@q0@ to=@q1@
let dev = abs(ihg - i0)
meas tran peak max dev from=@t0@ to=@t2@
meas tran resid max dev from=@t2@ to=@t3@
* Count an HG excursion under 10 nA as not settled
if peak > 10n
  if resid <= 0.01 * peak
    let settled = 1
  else
    let settled = 0
  end
else
  let settled = 0
end
print settled
@tail@}
}

# Write bw bench schematic and deck
# An ideal ac current drives in, with no sensor capacitance.
proc ::input_stage::bw_bench {sp sizes {schdir ""} {benchdir ""}} {
    return [bench_files bw "-3 dB frequency of the HG copy current of input_stage" "dc 0 ac 1" \
                [bench_params $sp $sizes [bench_seeds $sp $sizes]] [seeded $sp $sizes [bw_control]] $schdir $benchdir]
}

# Write bw control section
# bw_mhz is the first frequency where |i(Vhg)| falls to 1/sqrt(2) of its value at the
# sweep's start. A response that does not fall that far inside the sweep leaves f3db
# undefined, so the let line after the measure fails with an ngspice error and no figure
# is printed.
proc ::input_stage::bw_control {} {
    variable bw_sweep
    set map [list @head@ [control_head] @tail@ [control_tail]]
    foreach key {points start stop} {
        set v [dict get $bw_sweep $key]
        if {![::ngspice::is_number $v] || $v <= 0} {
            error "bw bench: $key of the sweep is '$v', not a positive number"
        }
        lappend map @$key@ $v
    }
    return [string map $map {@head@* Sweep the HG copy current over an ideal input current
ac dec @points@ @start@ @stop@
let ihg = mag(i(vhg))
let ihg_3db = ihg[0] / sqrt(2)
meas ac f3db when ihg=ihg_3db fall=1
let bw_mhz = f3db / 1e6
print bw_mhz
@tail@}]
}
