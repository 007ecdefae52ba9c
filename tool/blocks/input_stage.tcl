# input_stage: the regulated common-gate input stage (architecture, section 1.1).
# Its equations, its first-cut sizing from the gm/ID tables and the benches that
# signoff runs. The schematic and layout writers are in input_stage_schematic.tcl
# and input_stage_layout.tcl.
#
#   MIBD ib ib vdd vdd  pmos diode; bias_ref sinks IB/n from ib
#   MIB  in ib vdd vdd  IB into the input
#   M1   n2 x in in     common gate, bulk tied to its source
#   M2   n2 n2 vss vss  diode, mirror master
#   M3   x n2 vss vss   mirror copy into the feedback branch (k*IB)
#   M4   vdd vdac x vss follower; sets the gate of M1
#   MHG/MLG/MTRIG       copies c*IB of M2, each under a cascode MC* biased from vcas
#   MPC, MCD2, MCD1     cascode bias: vcas = VGS(mirror unit) + VGS(cascode)
namespace eval ::input_stage {
    variable block input_stage
    # Keys the sizing reads from specs/input_stage.tcl; each must be present.
    variable spec_keys {
        kit zin_max_ohm zin_target_ohm f_zin_hz span_min_v vdac_nom_v vdac_step_v lf_max
        ib_tol vdd_min_v vdd_nom_v vdd_max_v c_hg c_lg c_trig copy_err_max_pct
        idd_budget_ma ib_max_a ib_a n_ibd k_fb gmid_m1 l_m1_um gmid_m4_min gmid_m4_max l_m4_um
        gmid_mir l_mir_um gmid_casc l_casc_um gmid_pb l_pb_um wf_max_um
    }
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
    # Largest finger count of one drawn instance: keeps each instance near square.
    variable nf_max 20
    # Length and width grid of the drawn devices, in um (the kit's grid is 5 nm).
    variable wgrid 0.05
    # zin bench pulse: start and width in us (1 ns edges); the residue is read from 2 us
    # after its end for 0.5 us, the quiescent HG current over the 0.35 us before it.
    variable zin_pulse {start 0.5 width 0.010}
}

# Times of the zin bench's pulse run, in us: t0 pulse start, t1 pulse end (edges of 1 ns
# each), t2 = t1 + 2 us where the residue is first read, t3 = t2 + 0.5 us the end of the
# reading. Every time in the deck, and the tests' stand-ins, come from here.
proc ::input_stage::zin_times {} {
    variable zin_pulse
    set t0 [dict get $zin_pulse start]
    set t1 [expr {$t0 + [dict get $zin_pulse width] + 0.002}]
    set t2 [expr {$t1 + 2.0}]
    return [dict create t0 $t0 t1 $t1 t2 $t2 t3 [expr {$t2 + 0.5}]]
}

proc ::input_stage::specfile {} {
    return [file join $::abs::root specs input_stage.tcl]
}
proc ::input_stage::sizesfile {} {
    return [file join $::abs::root designs input_stage sizes.tcl]
}

proc ::input_stage::load_spec {{file ""}} {
    variable spec_keys
    if {$file eq ""} { set file [specfile] }
    return [::spec::load $file $spec_keys]
}

# ---------------------------------------------------------------- device helpers

# Total gate width of a device in um: fingers of wf on nf fingers, m instances.
proc ::input_stage::wtot {dev} {
    return [expr {[dict get $dev wf] * [dict get $dev nf] * [dict get $dev m]}]
}

# Split a total width W (um) into {wf nf m}: fingers no wider than wf_max, at most
# nf_max fingers an instance, m equal instances. wf is rounded to the width grid.
proc ::input_stage::split_width {w wf_max} {
    variable nf_max
    variable wgrid
    set fingers [expr {max(1, int(ceil($w / $wf_max - 1e-9)))}]
    set m [expr {int(ceil(double($fingers) / $nf_max))}]
    set nf [expr {int(ceil(double($fingers) / $m))}]
    set wf [expr {$wgrid * round($w / ($nf * $m) / $wgrid)}]
    set wf [expr {max($wf, 0.3)}]   ;# hv model's least finger width, 0.3 um
    return [list $wf $nf $m]
}

# Quantities of one device (dict from sizes.tcl) at its terminal voltages, scaled to
# its whole width. Voltages are magnitudes as the tables take them (pmos: vsg, vsd, vbs).
proc ::input_stage::dev_op {corner temp dev vgs vds vsb} {
    set q [::gmid::lookup [dict get $dev model] $corner $temp [dict get $dev l] $vgs $vds $vsb]
    set w [wtot $dev]
    set out [dict create vgs $vgs vds $vds vsb $vsb]
    foreach k {id gm gmb gds cgg cgs cgd} {
        dict set out $k [expr {[dict get $q $k] * $w}]
    }
    dict set out vth [dict get $q vth]
    dict set out vdsat [dict get $q vdsat]
    dict set out gmid [dict get $q gmid]
    return $out
}

# Current of a device (A) at the given magnitudes.
proc ::input_stage::dev_id {corner temp dev vgs vds vsb} {
    set q [::gmid::lookup [dict get $dev model] $corner $temp [dict get $dev l] $vgs $vds $vsb]
    return [expr {[dict get $q id] * [wtot $dev]}]
}

# Bisection on a monotonic function: the x in [lo, hi] where SCRIPT (a command prefix
# called with x) returns 0. rising: 1 when the function rises with x. Errors when the
# root is not bracketed. 40 halvings take 1 V to 1 pV.
proc ::input_stage::bisect {cmd lo hi rising {what root}} {
    set flo [{*}$cmd $lo]
    set fhi [{*}$cmd $hi]
    if {($flo > 0) == ($fhi > 0)} {
        error "$what: no solution between [format %.3f $lo] V and [format %.3f $hi] V"
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set f [{*}$cmd $mid]
        if {($f > 0) == $rising} { set hi $mid } else { set lo $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# ---------------------------------------------------------------- operating point

# Solve the node voltages of the stage at one corner, temperature, supply, bias sink
# current ibs (A, what bias_ref sinks from ib) and VDAC. Returns a dict: node voltages,
# each device's operating point and the branch currents. Errors when a node has no
# solution inside the tables' grid (a device out of saturation's reach or off the grid).
proc ::input_stage::solve_op {sizes corner temp vdd ibs vdac} {
    set devs [dict get $sizes devices]
    foreach name {MIBD MIB MPC M1 M2 M3 M4 MCD1 MCD2} { set $name [dict get $devs $name] }
    # MIBD diode: VSG where it carries ibs.
    set vsgb [bisect [list ::input_stage::_f_diode $corner $temp $MIBD $ibs] 0.1 [expr {$vdd - 0.01}] 1 "vsg(MIBD)"]
    set vin [expr {$vdd - 1.0}]
    set vx [expr {$vdac - 1.0}]
    set vn2 0.8
    for {set it 0} {$it < 30} {incr it} {
        # MIB output current depends on Vin through its VSD.
        set vsd_ib [expr {$vdd - $vin}]
        set iib [dev_id $corner $temp $MIB $vsgb $vsd_ib 0]
        # M2 diode carries what M1 passes, which is IB.
        set vn2 [bisect [list ::input_stage::_f_diode $corner $temp $M2 $iib] 0.1 [expr {$vdd - 0.01}] 1 "vgs(M2)"]
        # M3 pulls through M4: Vx where M4's current equals M3's.
        set vx_new [bisect [list ::input_stage::_f_follower $corner $temp $M3 $M4 $vn2 $vdd $vdac] \
                        0.1 [expr {min($vdac, $vdd) - 0.01}] 0 "vx"]
        # M1 carries IB: Vin where its VSG (vin - vx) and VSD (vin - vn2) pass iib.
        set vin_new [bisect [list ::input_stage::_f_m1 $corner $temp $M1 $iib $vx_new $vn2] \
                         [expr {max($vx_new, $vn2 + 0.1)}] [expr {$vdd - 0.1}] 1 "vin"]
        set dv [expr {abs($vin_new - $vin) + abs($vx_new - $vx)}]
        set vin $vin_new
        set vx $vx_new
        if {$dv < 1e-7} break
    }
    if {$dv >= 1e-7} { error "operating point did not settle at VDAC [format %.3f $vdac] V" }
    set op [dict create corner $corner temp $temp vdd $vdd ibs $ibs vdac $vdac \
                vin $vin vx $vx vn2 $vn2 vib $vsgb iib $iib]
    # Device operating points (pmos as magnitudes).
    dict set op dev MIBD [dev_op $corner $temp $MIBD $vsgb $vsgb 0]
    dict set op dev MIB  [dev_op $corner $temp $MIB $vsgb [expr {$vdd - $vin}] 0]
    dict set op dev M1   [dev_op $corner $temp $M1 [expr {$vin - $vx}] [expr {$vin - $vn2}] 0]
    dict set op dev M2   [dev_op $corner $temp $M2 $vn2 $vn2 0]
    dict set op dev M3   [dev_op $corner $temp $M3 $vn2 $vx 0]
    dict set op dev M4   [dev_op $corner $temp $M4 [expr {$vdac - $vx}] [expr {$vdd - $vx}] $vx]
    # Cascode bias branch: MPC into the stacked diodes MCD2 over MCD1; MPC's VSD is
    # vdd - vcas, so the branch current and vcas are solved together.
    set vcas 1.6
    for {set it 0} {$it < 30} {incr it} {
        set icb [dev_id $corner $temp $MPC $vsgb [expr {$vdd - $vcas}] 0]
        set vnc [bisect [list ::input_stage::_f_diode $corner $temp $MCD1 $icb] 0.1 [expr {$vdd - 0.01}] 1 "vgs(MCD1)"]
        set vgc [bisect [list ::input_stage::_f_diode_vsb $corner $temp $MCD2 $icb $vnc] 0.1 [expr {$vdd - $vnc - 0.1}] 1 "vgs(MCD2)"]
        set dv [expr {abs($vnc + $vgc - $vcas)}]
        set vcas [expr {$vnc + $vgc}]
        if {$dv < 1e-7} break
    }
    dict set op vnc $vnc
    dict set op vcas $vcas
    dict set op icb $icb
    dict set op dev MPC  [dev_op $corner $temp $MPC $vsgb [expr {$vdd - $vcas}] 0]
    dict set op dev MCD1 [dev_op $corner $temp $MCD1 $vnc $vnc 0]
    dict set op dev MCD2 [dev_op $corner $temp $MCD2 $vgc $vgc $vnc]
    # Copies: each mirror device under its cascode; the output is held at vdd/2.
    set itot [expr {$iib + [dict get $op dev M3 id] + [dict get $op dev MIBD id] + $icb}]
    foreach b {HG LG TRIG} {
        set mb [dict get $devs M$b]
        set mc [dict get $devs MC$b]
        # Source of the cascode (the copy's drain): where both carry the same current.
        set vm [bisect [list ::input_stage::_f_copy $corner $temp $mb $mc $vn2 [dict get $op vcas] [expr {$vdd / 2.0}]] \
                    0.1 [expr {[dict get $op vcas] - 0.2}] 0 "v(${b}m)"]
        dict set op dev M$b [dev_op $corner $temp $mb $vn2 $vm 0]
        dict set op dev MC$b [dev_op $corner $temp $mc [expr {$vcas - $vm}] [expr {$vdd / 2.0 - $vm}] $vm]
        dict set op v[string tolower $b]m $vm
        set icopy [dict get $op dev M$b id]
        dict set op i_[string tolower $b] $icopy
        set itot [expr {$itot + $icopy}]
    }
    dict set op itot $itot
    return $op
}

proc ::input_stage::_f_diode {corner temp dev i v} {
    return [expr {[dev_id $corner $temp $dev $v $v 0] - $i}]
}
proc ::input_stage::_f_diode_vsb {corner temp dev i vs v} {
    return [expr {[dev_id $corner $temp $dev $v $v $vs] - $i}]
}
# M4's current minus M3's at a trial Vx: falls as Vx rises.
proc ::input_stage::_f_follower {corner temp m3 m4 vn2 vdd vdac vx} {
    set i3 [dev_id $corner $temp $m3 $vn2 $vx 0]
    set i4 [dev_id $corner $temp $m4 [expr {$vdac - $vx}] [expr {$vdd - $vx}] $vx]
    return [expr {$i4 - $i3}]
}
proc ::input_stage::_f_m1 {corner temp m1 i vx vn2 vin} {
    return [expr {[dev_id $corner $temp $m1 [expr {$vin - $vx}] [expr {$vin - $vn2}] 0] - $i}]
}
# Cascode current minus copy current at a trial copy drain voltage vm: falls with vm.
proc ::input_stage::_f_copy {corner temp mb mc vn2 vcas vout vm} {
    set ib [dev_id $corner $temp $mb $vn2 $vm 0]
    set ic [dev_id $corner $temp $mc [expr {$vcas - $vm}] [expr {$vout - $vm}] $vm]
    return [expr {$ic - $ib}]
}

# ---------------------------------------------------------------- small-signal figures

# Loop gain and input impedance from an operating point (architecture 1.1, full form):
#   Lf  = (gm1*gm3/(gms4 + gds3) - gds1) / (gm2 + gds2),   gms4 = gm4 + gmb4 + gds4
#   Rin = (1 - Lf) / (gm1 + gds1)
# and at frequency f the poles of n2 and x: each conductance gains j*2*pi*f*C.
# Returns a dict: lf, rin, zin_mag, zin_re (ohm at f), fp_n2 (Hz).
proc ::input_stage::figures {op f} {
    foreach d {M1 M2 M3 M4 MHG MLG MTRIG} {
        set $d [dict get $op dev $d]
    }
    set gm1 [dict get $M1 gm];  set gds1 [dict get $M1 gds]
    set gm2 [dict get $M2 gm];  set gds2 [dict get $M2 gds]
    set gm3 [dict get $M3 gm];  set gds3 [dict get $M3 gds]
    set gms4 [expr {[dict get $M4 gm] + [dict get $M4 gmb] + [dict get $M4 gds]}]
    set lf [expr {($gm1 * $gm3 / ($gms4 + $gds3) - $gds1) / ($gm2 + $gds2)}]
    set rin [expr {(1.0 - $lf) / ($gm1 + $gds1)}]
    # Node capacitances: n2 carries every mirror gate and M1's drain; x carries M1's
    # gate (to in, which the driving current sets), M4's source and M3's drain.
    set cn2 [expr {[dict get $M2 cgg] + [dict get $M3 cgg] + [dict get $MHG cgg] + [dict get $MLG cgg] \
                   + [dict get $MTRIG cgg] + [dict get $M1 cgd] + [dict get $M3 cgd]}]
    set cx [expr {[dict get $M4 cgs] + [dict get $M3 cgd] + [dict get $M1 cgd]}]
    set w [expr {2.0 * acos(-1) * $f}]
    # Complex arithmetic written out (expr has no complex type): Lf(f) = (gm1*gm3/(gx + j w cx) - gds1)/(gn + j w cn2)
    set gx [expr {$gms4 + $gds3}]
    set gn [expr {$gm2 + $gds2}]
    lassign [cdiv [expr {$gm1 * $gm3}] 0.0 $gx [expr {$w * $cx}]] ar ai
    set ar [expr {$ar - $gds1}]
    lassign [cdiv $ar $ai $gn [expr {$w * $cn2}]] lr li
    set zr [expr {(1.0 - $lr) / ($gm1 + $gds1)}]
    set zi [expr {-$li / ($gm1 + $gds1)}]
    return [dict create lf $lf rin $rin zin_re $zr zin_mag [expr {hypot($zr, $zi)}] \
                fp_n2 [expr {$gn / (2.0 * acos(-1) * $cn2)}] cn2 $cn2 cx $cx]
}

proc ::input_stage::cdiv {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Every device in saturation: VDS above VDSAT by 50 mV. Returns the list of those
# that are not, each as NAME(vds/vdsat).
proc ::input_stage::unsaturated {op} {
    set bad {}
    dict for {name d} [dict get $op dev] {
        if {[dict get $d vds] < [dict get $d vdsat] + 0.05} {
            lappend bad [format "%s(%.2f/%.2f V)" $name [dict get $d vds] [dict get $d vdsat]]
        }
    }
    return $bad
}

# ---------------------------------------------------------------- first-cut sizing

# gm/ID target -> {vgs idw} of a device; a diode (vds = diode) iterates VDS = VGS.
proc ::input_stage::bias_point {model corner temp l gmid vds vsb} {
    if {$vds eq "diode"} {
        set v 0.8
        for {set i 0} {$i < 20} {incr i} {
            set r [::gmid::for_gmid $model $corner $temp $l $gmid $v $vsb]
            if {abs([dict get $r vgs] - $v) < 1e-6} break
            set v [dict get $r vgs]
        }
        return $r
    }
    return [::gmid::for_gmid $model $corner $temp $l $gmid $vds $vsb]
}

# A unit {wf nf m} repeated m times.
proc ::input_stage::with_m {unit m} {
    return [lreplace $unit 2 2 $m]
}

proc ::input_stage::device {model d g s b wfnfm l} {
    lassign $wfnfm wf nf m
    return [dict create model $model d $d g $g s $s b $b wf $wf l $l nf $nf m $m]
}

# Least number of mirror units for M2 such that M3 (k) and each copy (c) are whole
# units, each copy at least 2 (so that it can sit symmetric in the array).
proc ::input_stage::mirror_units {k cs} {
    for {set u 2} {$u <= 128} {incr u} {
        set ok [expr {abs($k * $u - round($k * $u)) < 1e-9 && round($k * $u) >= 1}]
        foreach c $cs {
            if {abs($c * $u - round($c * $u)) > 1e-9 || round($c * $u) < 2} { set ok 0 }
        }
        if {$ok} { return $u }
    }
    error "no mirror of up to 128 units gives k = $k and copy ratios $cs as whole units"
}

# Sizes from the specification's first-cut design point at tt, 27 C, nominal supply.
proc ::input_stage::first_cut {sp} {
    variable nmos
    variable pmos
    set corner tt; set temp 27
    set vdd [dict get $sp vdd_nom_v]
    set ib [dict get $sp ib_a]
    set n [dict get $sp n_ibd]
    set k [dict get $sp k_fb]
    set cs [list [dict get $sp c_hg] [dict get $sp c_lg] [dict get $sp c_trig]]
    set wfmax [dict get $sp wf_max_um]
    set vdac [dict get $sp vdac_nom_v]

    # Mirror unit: M2 is u units at IB/u each, diode-connected.
    set u [mirror_units $k $cs]
    set r2 [bias_point $nmos $corner $temp [dict get $sp l_mir_um] [dict get $sp gmid_mir] diode 0]
    set vgs2 [dict get $r2 vgs]
    set unit [split_width [expr {$ib / $u / [dict get $r2 idw]}] $wfmax]
    if {[lindex $unit 2] != 1} { error "mirror unit [lindex $unit 0] um x [lindex $unit 1] is wider than one instance" }
    set lm [dict get $sp l_mir_um]
    set devs [dict create]
    # pmos bias: MIBD is 2 units so that MPC, one unit, gives the cascode bias IB/(2n).
    set rp [bias_point $pmos $corner $temp [dict get $sp l_pb_um] [dict get $sp gmid_pb] diode 0]
    set punit [split_width [expr {$ib / $n / 2.0 / [dict get $rp idw]}] $wfmax]
    set lp [dict get $sp l_pb_um]
    set icb [expr {$ib / $n / 2.0}]
    dict set devs MIBD [device $pmos ib ib vdd vdd [with_m $punit 2] $lp]
    dict set devs MIB  [device $pmos in ib vdd vdd [with_m $punit [expr {2 * $n}]] $lp]
    dict set devs MPC  [device $pmos vcas ib vdd vdd [with_m $punit 1] $lp]
    # M1: carries IB at its gm/ID; VSD about Vin - Vn2.
    set r1 [bias_point $pmos $corner $temp [dict get $sp l_m1_um] [dict get $sp gmid_m1] 0.8 0]
    dict set devs M1 [device $pmos n2 x in in [split_width [expr {$ib / [dict get $r1 idw]}] $wfmax] [dict get $sp l_m1_um]]
    # Mirror: M2, M3 and the copies from equal units.
    dict set devs M2 [device $nmos n2 n2 vss vss [with_m $unit $u] $lm]
    dict set devs M3 [device $nmos x n2 vss vss [with_m $unit [expr {round($k * $u)}]] $lm]
    foreach b {HG LG TRIG} c $cs {
        set net [string tolower $b]
        dict set devs M$b [device $nmos ${net}m n2 vss vss [with_m $unit [expr {round($c * $u)}]] $lm]
    }
    dict set devs MCD1 [device $nmos nc nc vss vss [with_m $unit 1] $lm]
    # Cascodes: source near VGS2, output at vdd/2.
    set rc [bias_point $nmos $corner $temp [dict get $sp l_casc_um] [dict get $sp gmid_casc] \
                [expr {$vdd / 2.0 - $vgs2}] $vgs2]
    foreach b {HG LG TRIG} c $cs {
        set net [string tolower $b]
        dict set devs MC$b [device $nmos $net vcas ${net}m vss \
                                [split_width [expr {$c * $ib / [dict get $rc idw]}] $wfmax] [dict get $sp l_casc_um]]
    }
    # MCD2: the cascode's replica at the bias branch's current, same current density.
    dict set devs MCD2 [device $nmos vcas vcas nc vss \
                            [split_width [expr {$icb / [dict get $rc idw]}] $wfmax] [dict get $sp l_casc_um]]
    # M4 sets the loop gain: its gm/ID is found so that Re Zin at 1 MHz, predicted at tt,
    # 27 C, nominal supply and VDAC, meets the tt target (Lf rises as (gm/ID)4 falls).
    set lm4 [dict get $sp l_m4_um]
    set draft [dict create block input_stage params {} devices $devs]
    set target [dict get $sp zin_target_ohm]
    set cmd [list ::input_stage::_f_gmid4 $sp $draft $corner $temp $vdd $vdac $k $ib $wfmax]
    set g4 [bisect $cmd [dict get $sp gmid_m4_min] [dict get $sp gmid_m4_max] 1 "(gm/ID)4 for Re Zin $target ohm"]
    dict set devs M4 [m4_device $corner $temp $lm4 $g4 $vdd $vdac $k $ib $wfmax]
    set params [dict create IB $ib n $n k $k c_hg [lindex $cs 0] c_lg [lindex $cs 1] c_trig [lindex $cs 2] \
                    vdac_nom $vdac units $u]
    return [dict create block input_stage pins {in vdac ib hg lg trig vdd vss} params $params devices $devs \
                groups {mirror {M2 M3 MHG MLG MTRIG MCD1} cascode {MCHG MCLG MCTRIG MCD2}
                    pbias {MIBD MIB MPC} input {M1} follower {M4}}]
}

# A size for the file: 4 significant digits, no float residue (9.450000000000001 -> 9.45).
proc ::input_stage::num {v} {
    return [format %.4g $v]
}

# M4 at gm/ID G4 (1/V): carries k*IB with its source at Vx = VDAC - VGS4, so VSB = Vx.
proc ::input_stage::m4_device {corner temp l g4 vdd vdac k ib wfmax} {
    variable nmos
    set vx [expr {$vdac - 1.0}]
    for {set i 0} {$i < 30} {incr i} {
        set r4 [bias_point $nmos $corner $temp $l $g4 [expr {$vdd - $vx}] $vx]
        set vxn [expr {$vdac - [dict get $r4 vgs]}]
        if {abs($vxn - $vx) < 1e-6} break
        set vx $vxn
    }
    return [device $nmos vdd vdac x vss [split_width [expr {$k * $ib / [dict get $r4 idw]}] $wfmax] $l]
}

# Re Zin(1 MHz) minus the tt target with M4 at gm/ID G4: the function the first cut bisects.
proc ::input_stage::_f_gmid4 {sp draft corner temp vdd vdac k ib wfmax g4} {
    dict set draft devices M4 [m4_device $corner $temp [dict get $sp l_m4_um] $g4 $vdd $vdac $k $ib $wfmax]
    set op [solve_op $draft $corner $temp $vdd [expr {$ib / [dict get $sp n_ibd]}] $vdac]
    set fig [figures $op [dict get $sp f_zin_hz]]
    return [expr {[dict get $fig zin_re] - [dict get $sp zin_target_ohm]}]
}

# Write sizes.tcl (generated; the format ::spec::load_sizes reads).
proc ::input_stage::write_sizes {sizes file} {
    set fh [open $file.tmp w]
    puts $fh "# Generated by `tool/abs size input_stage` from specs/input_stage.tcl; do not edit."
    puts $fh "# Each device: model, terminals d g s b, finger width wf and length l in um, fingers nf"
    puts $fh "# per instance, instances m. The schematic gives each device w = wf*nf, ng = nf, m = m."
    puts $fh "set block [dict get $sizes block]"
    puts $fh "set pins {[dict get $sizes pins]}"
    puts $fh "set params {[dict get $sizes params]}"
    puts $fh "set devices {"
    dict for {name d} [dict get $sizes devices] {
        puts $fh [format "    %-7s {model %s d %-6s g %-5s s %-6s b %-4s wf %-5s l %-4s nf %-3s m %s}" $name \
                      [dict get $d model] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
                      [num [dict get $d wf]] [num [dict get $d l]] [dict get $d nf] [dict get $d m]]
    }
    puts $fh "}"
    puts $fh "# Layout groups: the mirror array of equal units, the copies' cascodes, the pmos"
    puts $fh "# bias units, the common gate and the follower."
    puts $fh "set groups {"
    dict for {g names} [dict get $sizes groups] {
        puts $fh "    $g {$names}"
    }
    puts $fh "}"
    close $fh
    file rename -force $file.tmp $file
}

# ---------------------------------------------------------------- evaluation

# Figures of one sizing at one corner, temperature, supply and bias sink, at each
# VDAC step from 0 to vdd: a list of dicts with vdac, ok (0 when the operating point
# has no solution or a device leaves saturation), why, vin, lf, zin_mag, zin_re.
proc ::input_stage::sweep {sizes sp corner temp vdd ibs} {
    set step [dict get $sp vdac_step_v]
    set f [dict get $sp f_zin_hz]
    set rows {}
    set nstep [expr {int(round($vdd / $step))}]
    for {set i 0} {$i <= $nstep} {incr i} {
        set vdac [expr {$i * $step}]
        set row [dict create vdac $vdac ok 0 why "" vin {} lf {} zin_mag {} zin_re {}]
        if {[catch {solve_op $sizes $corner $temp $vdd $ibs $vdac} op]} {
            dict set row why $op
        } else {
            set fig [figures $op $f]
            dict set row vin [dict get $op vin]
            dict set row lf [dict get $fig lf]
            dict set row zin_mag [dict get $fig zin_mag]
            dict set row zin_re [dict get $fig zin_re]
            set bad [unsaturated $op]
            if {[llength $bad]} {
                dict set row why "not saturated: [join $bad {, }]"
            } else {
                dict set row ok 1
            }
        }
        lappend rows $row
    }
    return $rows
}

# Widest contiguous Vin span of a sweep where a step is ok, |Zin| <= zmax, Re Zin > 0
# and Lf <= lfmax. Returns {span vlo vhi}; {0 {} {}} when no step qualifies.
proc ::input_stage::span {rows zmax lfmax} {
    set best {0 {} {}}
    set lo {}
    set prev {}
    foreach r [concat $rows [list {ok 0}]] {
        set good [expr {[dict get $r ok] && [dict get $r zin_mag] <= $zmax
                        && [dict get $r zin_re] > 0 && [dict get $r lf] <= $lfmax}]
        if {$good && $lo eq ""} { set lo [dict get $r vin] }
        if {!$good && $lo ne ""} {
            set hi [dict get $prev vin]
            if {$hi - $lo > [lindex $best 0]} { set best [list [expr {$hi - $lo}] $lo $hi] }
            set lo {}
        }
        set prev $r
    }
    return $best
}

# Corners whose tables are built for both devices at temperature temp.
proc ::input_stage::corners_built {temp} {
    variable nmos
    variable pmos
    set out {}
    foreach c {tt ss ff sf fs} {
        if {[::gmid::available $nmos $c $temp] && [::gmid::available $pmos $c $temp]} { lappend out $c }
    }
    return $out
}

proc ::input_stage::fmt {v fmt} {
    if {$v eq ""} { return "-" }
    return [format $fmt $v]
}

# `tool/abs size input_stage`: the first cut from the specification, its predicted
# figures, then designs/input_stage/sizes.tcl and sizing.md.
proc ::input_stage::size {} {
    set sp [load_spec]
    puts "size input_stage: first cut at tt, 27 C from [file tail [specfile]]"
    set sizes [first_cut $sp]
    write_sizes $sizes [sizesfile]
    set sizes [::spec::load_sizes [sizesfile]]
    set ib [dict get $sp ib_a]
    set n [dict get $sp n_ibd]
    set vnom [dict get $sp vdac_nom_v]
    set f [dict get $sp f_zin_hz]
    set op [solve_op $sizes tt 27 [dict get $sp vdd_nom_v] [expr {$ib / $n}] $vnom]
    set fig [figures $op $f]
    puts [format "size input_stage: tt 27 C %.1f V, VDAC %.2f V: Vin %.3f V, Lf %.4f, |Zin(1 MHz)| %.1f ohm" \
              [dict get $sp vdd_nom_v] $vnom [dict get $op vin] [dict get $fig lf] [dict get $fig zin_mag]]
    set evals {}
    foreach temp {27 -40 85} {
        foreach c [corners_built $temp] {
            foreach vdd [list [dict get $sp vdd_min_v] [dict get $sp vdd_nom_v]] {
                foreach {label ibs} [list nominal [expr {$ib / $n}] low [expr {$ib / $n * (1 - [dict get $sp ib_tol])}]] {
                    puts "size input_stage: sweep $c $temp C $vdd V, IB $label"
                    lappend evals [list $c $temp $vdd $label [sweep $sizes $sp $c $temp $vdd $ibs]]
                }
            }
        }
    }
    write_sizing_md $sp $sizes $op $fig $evals [file join $::abs::root designs input_stage sizing.md]
}

proc ::input_stage::write_sizing_md {sp sizes op fig evals file} {
    set zmax [dict get $sp zin_max_ohm]
    set lfmax [dict get $sp lf_max]
    set fh [open $file.tmp w]
    puts $fh "<!-- Generated by `tool/abs size input_stage` from specs/input_stage.tcl; do not edit. -->"
    puts $fh "# input_stage: first-cut sizing\n"
    puts $fh "Predicted from the gm/ID tables with the full equations of the architecture, section 1.1"
    puts $fh "(Lf and Rin with every gds, M4's source conductance gm4 + gmb4 + gds4, node voltages"
    puts $fh "solved at each VDAC step, the poles of n2 and x at 1 MHz). These are the tool's"
    puts $fh "predictions, not simulations; signoff's benches judge the extracted layout.\n"
    set p [dict get $sizes params]
    puts $fh "## Design point\n"
    puts $fh [format "IB %.0f uA, MIB : MIBD = %d, k = %.3f (M3 : M2), copy ratios c = %.3f / %.3f / %.3f (HG / LG / TRIG), M2 of %d mirror units." \
                  [expr {[dict get $p IB] * 1e6}] [dict get $p n] [dict get $p k] [dict get $p c_hg] [dict get $p c_lg] [dict get $p c_trig] [dict get $p units]]
    puts $fh [format "Targets: (gm/ID)1 %s /V at L %s um, M4 at L %s um with the gm/ID that gives Re Zin(1 MHz) of %s ohm at tt, mirror %s /V at L %s um, cascodes %s /V at L %s um, pmos bias %s /V at L %s um.\n" \
                  [dict get $sp gmid_m1] [dict get $sp l_m1_um] [dict get $sp l_m4_um] [dict get $sp zin_target_ohm] \
                  [dict get $sp gmid_mir] [dict get $sp l_mir_um] [dict get $sp gmid_casc] [dict get $sp l_casc_um] \
                  [dict get $sp gmid_pb] [dict get $sp l_pb_um]]
    puts $fh [format "## Devices at tt, 27 C, %.1f V, VDAC %.2f V\n" [dict get $op vdd] [dict get $op vdac]]
    puts $fh "| device | model | W (um) | L (um) | fingers x instances | ID (uA) | gm/ID (1/V) | \\|VDS\\| (V) | VDSAT (V) |"
    puts $fh "|---|---|---|---|---|---|---|---|---|"
    dict for {name d} [dict get $sizes devices] {
        set row [format "| %s | %s | %.2f | %s | %s x %s |" $name [dict get $d model] [wtot $d] [dict get $d l] [dict get $d nf] [dict get $d m]]
        if {[dict exists $op dev $name]} {
            set o [dict get $op dev $name]
            append row [format " %.1f | %.1f | %.3f | %.3f |" [expr {[dict get $o id] * 1e6}] [dict get $o gmid] [dict get $o vds] [dict get $o vdsat]]
        } else {
            append row " - | - | - | - |"
        }
        puts $fh $row
    }
    puts $fh ""
    puts $fh [format "Nodes: Vin %.3f V, Vx %.3f V, Vn2 %.3f V, vcas %.3f V, ib %.3f V below vdd." \
                  [dict get $op vin] [dict get $op vx] [dict get $op vn2] [dict get $op vcas] [dict get $op vib]]
    puts $fh [format "Lf %.4f, Rin %.1f ohm, |Zin(1 MHz)| %.1f ohm, pole of n2 at %.0f MHz (C_n2 %.2f pF)." \
                  [dict get $fig lf] [dict get $fig rin] [dict get $fig zin_mag] [expr {[dict get $fig fp_n2] / 1e6}] [expr {[dict get $fig cn2] * 1e12}]]
    puts $fh [format "Supply current at this point (IB, M3, MIBD, cascode bias, copies): %.1f uA.\n" [expr {[dict get $op itot] * 1e6}]]
    puts $fh "## Over corners and the VDAC span\n"
    puts $fh "Each line: a corner and temperature, the supply, IB nominal or at -[expr {round([dict get $sp ib_tol] * 100)}] %;"
    puts $fh "at the nominal VDAC the predicted Lf and |Zin(1 MHz)|; the widest contiguous Vin span with"
    puts $fh "|Zin| <= $zmax ohm, Re Zin > 0, Lf <= $lfmax and every device saturated; the Lf range over that span.\n"
    puts $fh "| corner | temp (C) | vdd (V) | IB | Lf at VDAC nom | \\|Zin\\| at VDAC nom (ohm) | span (V) | Vin from .. to (V) | Lf over span | row 1 | row 2 |"
    puts $fh "|---|---|---|---|---|---|---|---|---|---|---|"
    set built {}
    foreach e $evals {
        lassign $e c temp vdd label rows
        lappend built "$c $temp"
        set nom {}
        foreach r $rows {
            if {abs([dict get $r vdac] - [dict get $sp vdac_nom_v]) < 1e-6} { set nom $r }
        }
        lassign [span $rows $zmax $lfmax] w lo hi
        set lfs {}
        foreach r $rows {
            if {[dict get $r ok] && $lo ne "" && [dict get $r vin] >= $lo - 1e-9 && [dict get $r vin] <= $hi + 1e-9} {
                lappend lfs [dict get $r lf]
            }
        }
        set lfr [expr {[llength $lfs] ? [format "%.3f .. %.3f" [tcl::mathfunc::min {*}$lfs] [tcl::mathfunc::max {*}$lfs]] : "-"}]
        set row1 "-"
        if {$nom ne "" && [dict get $nom ok]} {
            set row1 [expr {[dict get $nom zin_mag] <= $zmax && [dict get $nom zin_re] > 0 ? "met" : "missed"}]
        } elseif {$nom ne ""} {
            set row1 "missed ([dict get $nom why])"
        }
        set row2 [expr {$w >= [dict get $sp span_min_v] ? "met" : "missed"}]
        puts $fh [format "| %s | %s | %.1f | %s | %s | %s | %.2f | %s | %s | %s | %s |" $c $temp $vdd $label \
                      [fmt [expr {$nom eq "" ? "" : [dict get $nom lf]}] %.3f] [fmt [expr {$nom eq "" ? "" : [dict get $nom zin_mag]}] %.1f] \
                      $w [expr {$lo eq "" ? "-" : [format "%.2f .. %.2f" $lo $hi]}] $lfr $row1 $row2]
    }
    set missing {}
    foreach temp {-40 27 85} {
        foreach c {tt ss ff sf fs} {
            if {"$c $temp" ni $built} { lappend missing "$c $temp C" }
        }
    }
    if {[llength $missing]} {
        puts $fh "\nNot evaluated, no gm/ID tables built there yet: [join $missing {, }]."
        puts $fh "The first cut is sized at tt only; rows 1 and 2 at the other corners are judged by"
        puts $fh "signoff on the extracted layout, and the sizing over corners is a later step of the plan."
    }
    close $fh
    file rename -force $file.tmp $file
}

# ---------------------------------------------------------------- benches

# `tool/abs benches input_stage`: the decks that signoff runs, in build/benches/.
# Each deck names the kit's models and the schematic netlist so it also runs alone;
# signoff drops both and puts in its corner's models and the extracted netlist.
proc ::input_stage::benches {} {
    set sp [load_spec]
    set sizes [::spec::load_sizes [sizesfile]]
    set dir [file join $::abs::root build benches]
    file mkdir $dir
    set p [dict get $sizes params]
    set fh [open [file join $dir zin.spice.tmp] w]
    puts -nonewline $fh [zin_deck [expr {[dict get $p IB] / [dict get $p n]}] [dict get $sp vdac_nom_v]]
    close $fh
    file rename -force [file join $dir zin.spice.tmp] [file join $dir zin.spice]
    puts "benches input_stage: wrote build/benches/zin.spice"
}

# Common part of every input_stage bench: the block, its supply, VDAC, the ideal bias
# sink that stands in for bias_ref, and the copy outputs held at vdd/2 (the next
# stage's input).
proc ::input_stage::dut_lines {ibsink vdac} {
    return [format {.lib cornerMOShv.lib mos_tt
.include ../netlist/input_stage.spice
.param ib_sink=%.6g
.param vdac_nom=%.4g
Xdut in vdac ib hg lg trig vdd 0 input_stage
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdac_nom}
* ideal sink of IB/n on ib, in place of bias_ref (architecture 1.1, block-level benches)
Iib ib 0 {ib_sink}
Vhg hg 0 {vdd/2}
Vlg lg 0 {vdd/2}
Vtrig trig 0 {vdd/2}
} $ibsink $vdac]
}

# Row 1 and the stability row. Prints zin_1mhz_ohm (|Zin| at 1 MHz, negative when
# Re Zin at 10 kHz <= 0) and settled (1 when the HG current stays within 1 % of its
# peak excursion from 2 us to 2.5 us after a 1 uA, 10 ns pulse into in with 100 pF there;
# half a microsecond of watching shows a ring of 2 MHz or faster).
proc ::input_stage::zin_deck {ibsink vdac} {
    set text "* zin: input impedance at 1 MHz and settling of input_stage\n"
    append text "* Generated by `tool/abs benches input_stage` from specs/input_stage.tcl and designs/input_stage/sizes.tcl; do not edit.\n"
    append text [dut_lines $ibsink $vdac]
    variable zin_pulse
    set t [zin_times]
    # times in us, written with their unit; the run stops 8 ns after the reading ends
    dict set t q0 0.1
    dict set t q1 [expr {[dict get $t t0] - 0.05}]
    dict set t stop [expr {[dict get $t t3] + 0.008}]
    set map [list @width@ [format %gn [expr {[dict get $zin_pulse width] * 1e3}]]]
    dict for {k v} $t { lappend map @$k@ [format %.4gu $v] }
    append text [string map $map {* test current into in: 1 A ac for Zin, and the sensor pulse of 1 uA for @width@ at @t0@
Iin 0 in dc 0 ac 1 pulse(0 1u @t0@ 1n 1n @width@ 1)
* a time point exactly 2 us after the pulse ends (@t1@), where the residue is read
Vmark mark 0 pulse(0 1 @t2@ 1n 1n 10n 1)
Rmark mark 0 1k
* sensor capacitance, 1 aF for the ac run and 100 pF for the pulse
Csipm in 0 1e-18
* the HG excursion is about 0.1 uA on 50 uA, its 1 % about 1 nA: reltol 1e-4 (not ngspice's
* 1e-3) keeps the settled residue at about 1 pA on the extracted stage; a latching loop
* (M4 narrowed) took 66 s at tt extracted, where reltol 1e-5 with 20 ns steps took 200 s
.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
op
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
* steps of at most 2 ns: with longer steps the integration error of a slow tail reached
* the 1 % the row allows (a stage at Lf 1.06 read 1.2 % at 20 ns and 0.64 % at 2 ns)
tran 0.2n @stop@ 0 2n
let ihg = -i(vhg)
meas tran i0 avg ihg from=@q0@ to=@q1@
let dev = abs(ihg - i0)
meas tran peak max dev from=@t0@ to=@t2@
meas tran resid max dev from=@t2@ to=@t3@
* no excursion at all is no settling: the pulse must move HG by at least 10 nA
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
.endc
.end
}]
    return $text
}
