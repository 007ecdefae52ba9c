# Sizing equations against ngspice
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test sizing]
file mkdir $work

set sp [::input_stage::load_spec]
set sizes [::spec::load_sizes [::input_stage::sizesfile]]
set p [dict get $sizes params]
set ibs [expr {[dict get $p IB] / [dict get $p n]}]
set vdac [dict get $sp vdac_nom_v]
set vdd [dict get $sp vdd_nom_v]
set netlist [file join $root build netlist input_stage.spice]

# An ngspice op and ac of the stage at tt, 27 C in the bw bench, its control section
# replaced: each device's gm, gmb, gds (with its m) and Zin at 10 kHz and 1 MHz. Returns a
# dict of the printed values.
proc sim_point {} {
    global root work vdd
    set f [file join $root build benches bw.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set deck [read $fh]
    close $fh
    set t ".control\nset num_threads=1\nop\n"
    foreach {d model} {M1 sg13_hv_pmos M2 sg13_hv_nmos MC2 sg13_hv_nmos M3 sg13_hv_nmos M4 sg13_hv_nmos} {
        set i "@n.xdut.x[string tolower $d].n$model"
        foreach q {gm gmb gds ids} {
            append t "let ${q}_[string tolower $d] = $i\[$q\]\n"
        }
        append t "print gm_[string tolower $d] gmb_[string tolower $d] gds_[string tolower $d] ids_[string tolower $d]\n"
    }
    append t "let i_vdd = -i(vdd)\nlet i_copies = -i(vhg) - i(vlg) - i(vtrig)\nprint i_vdd i_copies\n"
    append t "let v_in = v(in)\nlet v_x = v(xdut.x)\nlet v_n2 = v(xdut.n2)\nprint v_in v_x v_n2\n"
    append t "let v_n2m = v(xdut.n2m)\nlet v_vcas = v(xdut.vcas)\nprint v_n2m v_vcas\n"
    append t "ac lin 1 10k 10k\nlet rin_sim = real(v(in))\nprint rin_sim\n"
    append t "ac lin 1 1meg 1meg\nlet zin1m_sim = mag(v(in))\nprint zin1m_sim\n"
    # the pole of n2: -3 dB of v(n2) per unit input current, against its value at 10 kHz
    append t "ac dec 50 10k 10g\nlet zn2 = mag(v(xdut.n2))\nlet zn2_3db = zn2\[0\] / sqrt(2)\n"
    append t "meas ac fp_n2_sim when zn2=zn2_3db fall=1\n"
    append t ".endc\n"
    if {![regexp -indices {(?w)^\.control.*?^\.endc\n} $deck span]} { error "no .control section in $f" }
    set deck [::ngspice::standalone [string replace $deck {*}$span $t] $work tt 27 $vdd]
    return [::ngspice::parse_values [::ngspice::run_deck [file join $work f1] $deck]]
}

set tool_op [::input_stage::solve_op $sizes tt 27 $vdd $ibs $vdac]
set tool_fig [::input_stage::figures $tool_op [dict get $sp f_zin_hz]]
set sim [sim_point]

# A device quantity from ngspice: the OSDI device reports the whole device, its m included
# (the kit's subcircuit passes m as mult).
proc simq {q d} {
    global sim
    return [dict get $sim ${q}_[string tolower $d]]
}

proc pct {a b} { expr {100.0 * ($a / $b - 1.0)} }

# Get M4's source conductance from ngspice
# gmb4 counts only when M4's bulk is not its source.
proc sim_gms4 {} {
    global sizes
    set m4 [dict get $sizes devices M4]
    set gmb [expr {[dict get $m4 b] eq [dict get $m4 s] ? 0.0 : [simq gmb M4]}]
    puts [format "  M4 bulk on %s: gmb4 %s" [dict get $m4 b] [expr {$gmb == 0.0 ? "drops out" : "counts"}]]
    return [expr {[simq gm M4] + $gmb + [simq gds M4]}]
}

# Get n2's conductance into M2 under MC2 from ngspice
#   i = gm2 v + gds2 v2m,  i = -(gmc + gmbc) v2m + gdsc (v - v2m)
proc sim_gn2 {} {
    set gm2 [simq gm M2]
    set gds2 [simq gds M2]
    return [expr {$gm2 + $gds2 * ([simq gds MC2] - $gm2) / ([simq gm MC2] + [simq gmb MC2] + [simq gds MC2] + $gds2)}]
}

test sizing-1.1 {ngspice's device currents within 3 % of the tool's operating point} -body {
    set bad {}
    foreach d {M1 M2 M3 M4} {
        set e [pct [dict get $tool_op dev $d id] [simq ids $d]]
        puts [format "  I(%s): tool %.2f uA, ngspice %.2f uA, %+.2f %%" $d [expr {[dict get $tool_op dev $d id] * 1e6}] [expr {[simq ids $d] * 1e6}] $e]
        if {abs($e) > 3} { lappend bad $d }
    }
    set bad
} -result {}

test sizing-1.2 {node voltages: the tool's Vin, Vx, Vn2 within 10 mV of ngspice} -body {
    set bad {}
    foreach {n k} {in vin x vx n2 vn2} {
        set s [dict get $sim v_$n]
        set e [expr {1000.0 * ([dict get $tool_op $k] - $s)}]
        puts [format "  V(%s): tool %.4f V, ngspice %.4f V, %+.1f mV" $n [dict get $tool_op $k] $s $e]
        if {abs($e) > 10} { lappend bad $n }
    }
    set bad
} -result {}

test sizing-1.3 {F1: the tool's Lf within 3 % of Lf from ngspice's device parameters} -body {
    set gms4 [sim_gms4]
    set lf_sim [expr {([simq gm M1] * [simq gm M3] / ($gms4 + [simq gds M3]) - [simq gds M1]) / [sim_gn2]}]
    set e [pct [dict get $tool_fig lf] $lf_sim]
    puts [format "  Lf: tool %.4f, ngspice op %.4f, %+.2f %%" [dict get $tool_fig lf] $lf_sim $e]
    expr {abs($e) <= 3}
} -result 1

test sizing-1.4 {F1: the tool's Rin within 3 % of Re Zin at 10 kHz from ngspice ac} -body {
    set e [pct [dict get $tool_fig rin] [dict get $sim rin_sim]]
    puts [format "  Rin: tool %.2f ohm, ngspice ac %.2f ohm, %+.2f %%" [dict get $tool_fig rin] [dict get $sim rin_sim] $e]
    expr {abs($e) <= 3}
} -result 1

test sizing-1.5 {the tool's |Zin(1 MHz)| within 3 % of ngspice ac on the schematic} -body {
    set e [pct [dict get $tool_fig zin_mag] [dict get $sim zin1m_sim]]
    puts [format "  |Zin(1 MHz)|: tool %.2f ohm, ngspice ac %.2f ohm, %+.2f %%" [dict get $tool_fig zin_mag] [dict get $sim zin1m_sim] $e]
    expr {abs($e) <= 3}
} -result 1

test sizing-1.6 {the same Rin from the full formula with ngspice's own device parameters (a check of the formula, not the tables)} -body {
    set gms4 [sim_gms4]
    set lf_sim [expr {([simq gm M1] * [simq gm M3] / ($gms4 + [simq gds M3]) - [simq gds M1]) / [sim_gn2]}]
    set rin_f [expr {(1.0 - $lf_sim) / ([simq gm M1] + [simq gds M1])}]
    set e [pct $rin_f [dict get $sim rin_sim]]
    puts [format "  Rin from the formula with ngspice's gm, gds: %.2f ohm, ngspice ac %.2f ohm, %+.2f %%" $rin_f [dict get $sim rin_sim] $e]
    expr {abs($e) <= 3}
} -result 1

test sizing-1.7 {the supply current in sizing.md (vdd plus what the copies sink) within 2 % of ngspice} -body {
    set sim_i [expr {[dict get $sim i_vdd] + [dict get $sim i_copies]}]
    set e [pct [dict get $tool_op itot] $sim_i]
    puts [format "  supply current: tool %.1f uA, ngspice %.1f uA (vdd %.1f, copies %.1f), %+.2f %%" \
              [expr {[dict get $tool_op itot] * 1e6}] [expr {$sim_i * 1e6}] [expr {[dict get $sim i_vdd] * 1e6}] [expr {[dict get $sim i_copies] * 1e6}] $e]
    expr {abs($e) <= 2}
} -result 1

test sizing-1.8 {the pole of n2 in sizing.md within 25 % of the -3 dB point of v(n2) in ngspice (catches a factor of 2 in C_n2)} -body {
    set e [pct [dict get $tool_fig fp_n2] [dict get $sim fp_n2_sim]]
    puts [format "  pole of n2: tool %.1f MHz, ngspice %.1f MHz, %+.1f %%" [expr {[dict get $tool_fig fp_n2] / 1e6}] [expr {[dict get $sim fp_n2_sim] / 1e6}] $e]
    expr {abs($e) <= 25}
} -result 1

# Simulate the pole of n2m alone
# M2 and MC2 as the schematic netlist draws them, with n2 and vcas held at their
# operating voltages by ideal sources: an AC current into n2m then sees n2m's own
# conductance and capacitance, junctions included, and |v(n2m)| falls 3 dB at its pole.
proc sim_n2m_pole {} {
    global netlist sim work vdd
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set t "* pole of n2m: M2 and MC2 of the schematic netlist (tests/sizing.test)\n"
    append t [::ngspice::header tt 27 $vdd]
    foreach d {M2 MC2} {
        if {![regexp -line -nocase "^X$d .*\$" $text line]} { error "no device X$d in $netlist" }
        append t "$line\n"
    }
    append t [format "Vn2 n2 0 %.6f\nVcas vcas 0 %.6f\nVss vss 0 0\nIac 0 n2m dc 0 ac 1\n" [dict get $sim v_n2] [dict get $sim v_vcas]]
    append t ".control\nset num_threads=1\nop\nlet v_n2m_alone = v(n2m)\nprint v_n2m_alone\n"
    append t "ac dec 50 1meg 100g\nlet z = mag(v(n2m))\nlet z_3db = z\[0\] / sqrt(2)\n"
    append t "meas ac fp_n2m_sim when z=z_3db fall=1\n.endc\n.end\n"
    return [::ngspice::parse_values [::ngspice::run_deck [file join $work n2m] $t]]
}

test sizing-1.9 {the pole of n2m in sizing.md within 25 % of the -3 dB point of n2m alone in ngspice (catches a factor of 2 in C_n2m)} -body {
    set alone [sim_n2m_pole]
    puts [format "  n2m alone at %.4f V, in the stage at %.4f V" [dict get $alone v_n2m_alone] [dict get $sim v_n2m]]
    set e [pct [dict get $tool_fig fp_n2m] [dict get $alone fp_n2m_sim]]
    puts [format "  pole of n2m: tool %.0f MHz, ngspice %.0f MHz, %+.1f %%" [expr {[dict get $tool_fig fp_n2m] / 1e6}] [expr {[dict get $alone fp_n2m_sim] / 1e6}] $e]
    expr {abs($e) <= 25}
} -result 1

test sizing-2.1 {the long plain diode of sizing.md: the least L with gds2/gm2 <= 0.2 % lies between the tables' 5 and 10 um, where it is 0.2 %} -body {
    set g [dict get $sizes params gmid_mir]
    set at5 [::input_stage::_f_gds_gm sg13_hv_nmos tt 27 $g 0.002 5]
    set at10 [::input_stage::_f_gds_gm sg13_hv_nmos tt 27 $g 0.002 10]
    set opts [::input_stage::master_options $sp $sizes $tool_op $tool_fig]
    set lb [dict get $opts long l]
    set there [::input_stage::_f_gds_gm sg13_hv_nmos tt 27 $g 0.002 $lb]
    puts [format "  gds2/gm2 - 0.2 %%: %+.4f %% at 5 um, %+.4f %% at 10 um, %+.6f %% at the chosen %.2f um" \
              [expr {100 * $at5}] [expr {100 * $at10}] [expr {100 * $there}] $lb]
    list [expr {$at5 > 0}] [expr {$at10 < 0}] [expr {$lb > 5 && $lb < 10}] [expr {abs($there) < 1e-6}] \
        [dict get $opts long reached] [format %.3f [dict get $opts long error]]
} -result {1 1 1 1 1 -0.200}

test sizing-3.1 {the copies' sigma against a hand calculation from the kit's mismatch numbers, HG within 1 %, and the same figures in sizing.md} -body {
    set opts [::input_stage::master_options $sp $sizes $tool_op $tool_fig]
    set mm [::input_stage::copy_mismatch $sp $sizes $tool_op [dict get $opts cascode errors]]
    # Hand: sigma VT 7 mV um / sqrt(m W L), sigma beta from 0.5 % um, 3 nm on W and on L
    set hand {}
    foreach name {MHG M2} {
        set d [dict get $sizes devices $name]
        set w [expr {[dict get $d wf] * [dict get $d nf]}]
        set area [expr {[dict get $d m] * $w * [dict get $d l]}]
        set svt [expr {0.007 / sqrt($area)}]
        set sb [expr {sqrt(0.005 * 0.005 / $area + (0.003 / $w) ** 2 + (0.003 / [dict get $d l]) ** 2)}]
        set g [dict get $tool_op dev $name gmid]
        lappend hand [expr {100.0 * sqrt(($g * $svt) ** 2 + $sb ** 2)}]
        puts [format "  %s: m W L %.1f um2, sigma VT %.4f mV, sigma beta %.4f %%, gm/ID %.2f /V" $name $area [expr {$svt * 1e3}] [expr {$sb * 100}] $g]
    }
    set want [expr {hypot([lindex $hand 0], [lindex $hand 1])}]
    set got [dict get $mm HG sigma]
    set e [pct $got $want]
    puts [format "  HG copy sigma: tool %.4f %%, hand %.4f %%, error %+.3f %%" $got $want $e]
    set fh [open [file join $root designs input_stage sizing.md]]
    set md [read $fh]
    close $fh
    set prefix [format "| HG | MHG | %.2f x %d |" [expr {[dict get $sizes devices MHG wf] * [dict get $sizes devices MHG nf]}] [dict get $sizes devices MHG m]]
    set suffix [format " %.3f | %+.3f | %.3f |" $got [dict get $mm HG sys] [dict get $mm HG worst]]
    set shown 0
    foreach line [split $md \n] {
        if {[string first $prefix $line] == 0 && [string range $line end-[expr {[string length $suffix] - 1}] end] eq $suffix} { set shown 1 }
    }
    list [expr {abs($e) < 1.0}] $shown
} -result {1 1}

# Roots for the solver tests
proc lin {a x} { expr {$x - $a} }
proc fall {a x} { expr {exp(-4.0 * $x) - exp(-4.0 * $a)} }

test sizing-4.1 {the root finder: a rising and a falling function, roots near either end, within 1e-9} -body {
    set bad {}
    foreach {f a rising} {lin 0.1003 1 lin 2.9991 1 fall 0.1003 0 fall 2.9991 0} {
        set x [::input_stage::bisect [list $f $a] 0.1 3.0 $rising $f]
        puts [format "  %s root %.10f, found %.10f" $f $a $x]
        if {abs($x - $a) > 1e-9} { lappend bad "$f $a: $x" }
    }
    set bad
} -result {}

test sizing-4.2 {the root finder fails where the function keeps its sign, and where it runs the other way} -body {
    list [catch {::input_stage::bisect {lin 3.5} 0.1 3.0 1 "vx"} m1] $m1 \
        [catch {::input_stage::bisect {fall 1.0} 0.1 3.0 1 "vin"} m2] $m2
} -result {1 {vx: no solution between 0.1 and 3} 1 {vin: the function falls between 0.1 and 3}}

cleanupTests
