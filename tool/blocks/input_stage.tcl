# input_stage sizing and benches
namespace eval ::input_stage {
    variable block input_stage
    # List required spec keys
    variable spec_keys {
        kit zin_max_ohm f_zin_hz span_min_v vdac_nom_v vdac_step_v lf_max
        f_gain_hz tuning_gain_tol tuning_current_tol tuning_dc_step_v tuning_grid_v tuning_edge_v
        ib_tol vdd_min_v vdd_nom_v vdd_max_v c_hg c_lg c_trig copy_err_max_pct copy_sigma_k
        copy_step_a idd_budget_ma iref_own_a ib_branch_a copy_sigma_max_pct copy_sys_max_pct n_ibd
        search_full search_confirm w_m1_max_um vds_mir_v gmid_casc l_casc_um l_vcas_um vsdsat_pb_v l_pb_um wf_max_um
    }
    # List the search's grids
    variable search_keys {
        search_ib_a search_k search_gmid_m1 search_l_m1_um search_lf_ratio search_l_m4_um
        search_gmid_mir search_l_mir_um
    }
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
    # Cap fingers per instance to keep each instance near square
    variable nf_max 20
    # Set finger width grid in um
    variable wgrid 0.05
}

proc ::input_stage::specfile {} {
    return [file join $::abs::root specs input_stage.tcl]
}
proc ::input_stage::sizesfile {} {
    return [file join $::abs::root designs input_stage sizes.tcl]
}

proc ::input_stage::load_spec {{file ""}} {
    variable spec_keys
    variable search_keys
    if {$file eq ""} { set file [specfile] }
    return [::spec::load $file $spec_keys {kit} $search_keys]
}

# ---------------------------------------------------------------- device helpers

# Get total gate width in um
proc ::input_stage::wtot {dev} {
    return [expr {[dict get $dev wf] * [dict get $dev nf] * [dict get $dev m]}]
}

# Split width into wf nf m
proc ::input_stage::split_width {w wf_max} {
    variable nf_max
    variable wgrid
    set fingers [expr {max(1, int(ceil($w / $wf_max - 1e-9)))}]
    set m [expr {int(ceil(double($fingers) / $nf_max))}]
    set nf [expr {int(ceil(double($fingers) / $m))}]
    set wf [expr {$wgrid * round($w / ($nf * $m) / $wgrid)}]
    set wf [expr {max($wf, 0.3)}]   ;# least finger width of the hv model
    return [list $wf $nf $m]
}

# Look up device at its whole width
# Voltages are magnitudes, as the tables take them, so a pmos gets vsg, vsd and vbs.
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

# Get drain current in A
proc ::input_stage::dev_id {corner temp dev vgs vds vsb} {
    return [expr {[::gmid::idw [dict get $dev model] $corner $temp [dict get $dev l] $vgs $vds $vsb] * [wtot $dev]}]
}

# Find root of monotonic function
# CMD is a command prefix called with x, and RISING is 1 when it rises with x. GUESS, when
# given, starts a bracket 10 mV wide round it that widens fourfold a step toward the
# root, because a solution near the last one then takes a few calls instead of a search
# over the whole range.
proc ::input_stage::bisect {cmd lo hi rising {what root} {guess {}}} {
    if {$guess ne "" && $guess > $lo && $guess < $hi} {
        lassign [bracket $cmd $lo $hi $rising $guess] a b fa fb
    }
    if {[info exists a] && ($fa > 0) != ($fb > 0)} {
        set lo $a
        set hi $b
        set flo $fa
        set fhi $fb
    } else {
        set flo [{*}$cmd $lo]
        set fhi [{*}$cmd $hi]
    }
    if {($flo > 0) == ($fhi > 0)} {
        error "$what: no solution between [format %.4g $lo] and [format %.4g $hi]"
    }
    if {($fhi > 0) != $rising} {
        error "$what: the function [expr {$rising ? "falls" : "rises"}] between [format %.4g $lo] and [format %.4g $hi]"
    }
    # Take the Illinois form of regula falsi, which keeps the bracket and halves the
    # weight of an end that stays, because it needs well under half the calls of halving.
    set side 0
    for {set i 0} {$i < 100 && $hi - $lo > 1e-11} {incr i} {
        set x [expr {($lo * $fhi - $hi * $flo) / ($fhi - $flo)}]
        if {!($x > $lo && $x < $hi)} { set x [expr {0.5 * ($lo + $hi)}] }
        set f [{*}$cmd $x]
        if {$f == 0.0} { return $x }
        if {($f > 0) == ($fhi > 0)} {
            set hi $x
            set fhi $f
            if {$side == 1} { set flo [expr {0.5 * $flo}] }
            set side 1
        } else {
            set lo $x
            set flo $f
            if {$side == -1} { set fhi [expr {0.5 * $fhi}] }
            set side -1
        }
    }
    return [expr {abs($flo) < abs($fhi) ? $lo : $hi}]
}

# Widen a bracket round GUESS toward the root, within LO and HI. Returns {a b f(a) f(b)},
# whose signs differ unless the whole range holds no root.
proc ::input_stage::bracket {cmd lo hi rising guess} {
    set d 0.005
    set a [expr {max($lo, $guess - $d)}]
    set b [expr {min($hi, $guess + $d)}]
    set fa [{*}$cmd $a]
    set fb [{*}$cmd $b]
    while {($fa > 0) == ($fb > 0) && ($a > $lo || $b < $hi)} {
        set d [expr {4.0 * $d}]
        if {($fa > 0) == $rising} {
            # Move down: the function is past zero at a already
            if {$a <= $lo} break
            set b $a
            set fb $fa
            set a [expr {max($lo, $a - $d)}]
            set fa [{*}$cmd $a]
        } else {
            if {$b >= $hi} break
            set a $b
            set fa $fb
            set b [expr {min($hi, $b + $d)}]
            set fb [{*}$cmd $b]
        }
    }
    return [list $a $b $fa $fb]
}

# ---------------------------------------------------------------- operating point

# Solve operating point
# ibs is the current that bias_ref sinks from ib. A node with no solution inside the
# tables' grid is an error. The cascode bias comes first, because vcas sets the drain
# n2m of M2 under its cascode MC2, and that moves the gate voltage vn2 of the mirror.
# START, an op of a nearby VDAC, gives the first guesses of the node voltages.
proc ::input_stage::solve_op {sizes corner temp vdd ibs vdac {start {}}} {
    set devs [dict get $sizes devices]
    foreach name {MIBD MIB MPC M1 M2 MC2 M3 M4 MCD} { set $name [dict get $devs $name] }
    set g [dict merge [dict create vib {} vcas 1.2 vin [expr {$vdd - 1.0}] vx [expr {$vdac - 1.0}] \
                           vn2 0.8 vn2m 0.4 vhgm {} vlgm {} vtrigm {}] $start]

    # Solve bias diode
    set vsgb [bisect [list ::input_stage::_f_diode $corner $temp $MIBD $ibs] 0.1 [expr {$vdd - 0.01}] 1 "vsg(MIBD)" \
                  [dict get $g vib]]

    # Solve cascode bias
    # MPC's VSD is vdd - vcas, so the branch current and vcas are iterated together.
    set vcas [dict get $g vcas]
    for {set it 0} {$it < 30} {incr it} {
        set icb [dev_id $corner $temp $MPC $vsgb [expr {$vdd - $vcas}] 0]
        set vnew [bisect [list ::input_stage::_f_diode $corner $temp $MCD $icb] 0.1 [expr {$vdd - 0.01}] 1 "vgs(MCD)" $vcas]
        set dv [expr {abs($vnew - $vcas)}]
        set vcas $vnew
        if {$dv < 1e-7} break
    }

    # Iterate Vin and Vx
    foreach v {vin vx vn2 vn2m} { set $v [dict get $g $v] }
    for {set it 0} {$it < 30} {incr it} {
        set vsd_ib [expr {$vdd - $vin}]
        set iib [dev_id $corner $temp $MIB $vsgb $vsd_ib 0]
        lassign [master $corner $temp $M2 $MC2 $iib $vcas $vn2 $vn2m] vn2 vn2m
        set vx_new [bisect [list ::input_stage::_f_follower $corner $temp $M3 $M4 $vn2 $vdd $vdac] \
                        0.1 [expr {min($vdac, $vdd) - 0.01}] 0 "vx" $vx]
        set vin_new [bisect [list ::input_stage::_f_m1 $corner $temp $M1 $iib $vx_new $vn2] \
                         [expr {max($vx_new, $vn2 + 0.1)}] [expr {$vdd - 0.1}] 1 "vin" $vin]
        set dv [expr {abs($vin_new - $vin) + abs($vx_new - $vx)}]
        set vin $vin_new
        set vx $vx_new
        if {$dv < 1e-7} break
    }
    if {$dv >= 1e-7} { error "operating point did not settle at VDAC [format %.3f $vdac] V" }
    set op [dict create corner $corner temp $temp vdd $vdd ibs $ibs vdac $vdac \
                vin $vin vx $vx vn2 $vn2 vn2m $vn2m vcas $vcas icb $icb vib $vsgb iib $iib \
                bulk4 [follower_bulk $M4]]
    dict set op dev MIBD [dev_op $corner $temp $MIBD $vsgb $vsgb 0]
    dict set op dev MIB  [dev_op $corner $temp $MIB $vsgb [expr {$vdd - $vin}] 0]
    dict set op dev MPC  [dev_op $corner $temp $MPC $vsgb [expr {$vdd - $vcas}] 0]
    dict set op dev MCD  [dev_op $corner $temp $MCD $vcas $vcas 0]
    dict set op dev M1   [dev_op $corner $temp $M1 [expr {$vin - $vx}] [expr {$vin - $vn2}] 0]
    dict set op dev M2   [dev_op $corner $temp $M2 $vn2 $vn2m 0]
    dict set op dev MC2  [dev_op $corner $temp $MC2 [expr {$vcas - $vn2m}] [expr {$vn2 - $vn2m}] $vn2m]
    dict set op dev M3   [dev_op $corner $temp $M3 $vn2 $vx 0]
    dict set op dev M4   [dev_op $corner $temp $M4 [expr {$vdac - $vx}] [expr {$vdd - $vx}] [follower_vsb $M4 $vx]]

    # Solve copies and add currents
    # The copy outputs are held at vdd/2, as in the benches.
    set itot [expr {$iib + [dict get $op dev M3 id] + [dict get $op dev MIBD id] + $icb}]
    foreach b {HG LG TRIG} {
        set mb [dict get $devs M$b]
        set mc [dict get $devs MC$b]
        set vm [bisect [list ::input_stage::_f_copy $corner $temp $mb $mc $vn2 $vcas [expr {$vdd / 2.0}]] \
                    0.1 [expr {$vcas - 0.1}] 0 "v(${b}m)" [dict get $g v[string tolower $b]m]]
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

# Solve the mirror master
# M2 carries I with its gate on vn2 and its drain on vn2m, which its cascode MC2 (gate
# on vcas) holds. Each bisection takes the other node from the last pass; VN2 and VN2M
# are the first guesses. Both drains stay 0.1 V above their sources, the tables' least
# VDS, so a cascode pressed into triode is an error. Returns {vn2 vn2m}.
proc ::input_stage::master {corner temp m2 mc2 i vcas vn2 vn2m} {
    for {set it 0} {$it < 30} {incr it} {
        set vm [bisect [list ::input_stage::_f_cascode $corner $temp $mc2 $i $vcas $vn2] \
                    0.1 [expr {min($vcas, $vn2) - 0.1}] 0 "v(n2m)" $vn2m]
        set vg [bisect [list ::input_stage::_f_master $corner $temp $m2 $i $vm] \
                    0.1 [expr {$vcas + 1.0}] 1 "vgs(M2)" $vn2]
        set dv [expr {abs($vm - $vn2m) + abs($vg - $vn2)}]
        set vn2 $vg
        set vn2m $vm
        if {$dv < 1e-8} { return [list $vn2 $vn2m] }
    }
    error "the mirror master M2 under MC2 did not settle at [format %.1f [expr {$i * 1e6}]] uA"
}
proc ::input_stage::_f_cascode {corner temp mc i vcas vd vs} {
    return [expr {[dev_id $corner $temp $mc [expr {$vcas - $vs}] [expr {$vd - $vs}] $vs] - $i}]
}
proc ::input_stage::_f_master {corner temp m2 i vd vg} {
    return [expr {[dev_id $corner $temp $m2 $vg $vd 0] - $i}]
}

proc ::input_stage::_f_diode {corner temp dev i v} {
    return [expr {[dev_id $corner $temp $dev $v $v 0] - $i}]
}
# Name the follower's bulk
# M4's bulk is either its source x, in its own isolated p-well, or the substrate vss.
proc ::input_stage::follower_bulk {m4} {
    set b [dict get $m4 b]
    if {$b eq [dict get $m4 s]} { return source }
    if {$b eq "vss"} { return substrate }
    error "M4 bulk '$b' is neither its source [dict get $m4 s] nor vss"
}

# Get follower VSB from its bulk
proc ::input_stage::follower_vsb {m4 vx} {
    return [expr {[follower_bulk $m4] eq "source" ? 0.0 : $vx}]
}

# Compare M4 and M3 currents at trial Vx
proc ::input_stage::_f_follower {corner temp m3 m4 vn2 vdd vdac vx} {
    set i3 [dev_id $corner $temp $m3 $vn2 $vx 0]
    set i4 [dev_id $corner $temp $m4 [expr {$vdac - $vx}] [expr {$vdd - $vx}] [follower_vsb $m4 $vx]]
    return [expr {$i4 - $i3}]
}
proc ::input_stage::_f_m1 {corner temp m1 i vx vn2 vin} {
    return [expr {[dev_id $corner $temp $m1 [expr {$vin - $vx}] [expr {$vin - $vn2}] 0] - $i}]
}
# Compare cascode and copy currents at trial vm
proc ::input_stage::_f_copy {corner temp mb mc vn2 vcas vout vm} {
    set ib [dev_id $corner $temp $mb $vn2 $vm 0]
    set ic [dev_id $corner $temp $mc [expr {$vcas - $vm}] [expr {$vout - $vm}] $vm]
    return [expr {$ic - $ib}]
}

# ---------------------------------------------------------------- small-signal figures

# Compute loop gain and input impedance
#   Lf  = (gm1*gm3/(gms4 + gds3) - gds1) / g_n2,   gms4 = gm4 + gmb4 + gds4
#   Rin = (1 - Lf) / (gm1 + gds1)
# gmb4 drops out when M4's bulk is its source. g_n2 is the conductance of n2 into the
# master M2 under its cascode MC2 (master_conductance).
# At frequency f each conductance of n2 and x gains j*2*pi*f*C.
proc ::input_stage::figures {op f} {
    foreach d {M1 M2 MC2 M3 M4 MHG MLG MTRIG} {
        set $d [dict get $op dev $d]
    }
    set gm1 [dict get $M1 gm];  set gds1 [dict get $M1 gds]
    set gm3 [dict get $M3 gm];  set gds3 [dict get $M3 gds]
    set gmb4 [expr {[dict get $op bulk4] eq "source" ? 0.0 : [dict get $M4 gmb]}]
    set gms4 [expr {[dict get $M4 gm] + $gmb4 + [dict get $M4 gds]}]
    set gn [master_conductance [dict get $M2 gm] [dict get $M2 gds] \
                [dict get $MC2 gm] [dict get $MC2 gmb] [dict get $MC2 gds]]
    set lf [expr {($gm1 * $gm3 / ($gms4 + $gds3) - $gds1) / $gn}]
    set rin [expr {(1.0 - $lf) / ($gm1 + $gds1)}]

    # Sum capacitances to ground
    # The tables hold gate capacitances only, so the drain junctions are left out. M1's
    # bulk is its source, so all its gate capacitance but cgd joins x to in, cgd1 and M3's
    # gate-drain capacitance join x to n2, and the nodal solve below keeps them there.
    # M4's gate and drain are AC grounds and its bulk is x or vss.
    set cgs1 [expr {[dict get $M1 cgg] - [dict get $M1 cgd]}]
    set cgd1 [dict get $M1 cgd]
    set cgd3 [dict get $M3 cgd]
    set cn2 [expr {[dict get $M2 cgg] + [dict get $M3 cgg] - $cgd3 + [dict get $MHG cgg] + [dict get $MLG cgg] \
                   + [dict get $MTRIG cgg] + [dict get $MC2 cgd]}]
    set cx [dict get $M4 cgs]
    if {[dict get $op bulk4] eq "source"} {
        set cx [expr {[dict get $M4 cgg] - [dict get $M4 cgd]}]
    }
    set cn2m [expr {[dict get $MC2 cgs] + [dict get $M2 cgd]}]
    set gn2m [expr {[dict get $MC2 gm] + [dict get $MC2 gmb] + [dict get $MC2 gds] + [dict get $M2 gds]}]
    set w [expr {2.0 * acos(-1) * $f}]

    # Solve nodes in, x and n2 for a unit current into in
    # Each entry is a complex admittance {re im}; MIB's gds loads in.
    set gib [dict get $op dev MIB gds]
    set gx [expr {$gms4 + $gds3}]
    set y [list \
        [list [list [expr {$gib + $gm1 + $gds1}] [expr {$w * $cgs1}]] [list [expr {-$gm1}] [expr {-$w * $cgs1}]] [list [expr {-$gds1}] 0.0]] \
        [list [list 0.0 [expr {-$w * $cgs1}]] [list $gx [expr {$w * ($cx + $cgs1 + $cgd1 + $cgd3)}]] [list $gm3 [expr {-$w * ($cgd1 + $cgd3)}]]] \
        [list [list [expr {-$gm1 - $gds1}] 0.0] [list $gm1 [expr {-$w * ($cgd1 + $cgd3)}]] [list [expr {$gn + $gds1}] [expr {$w * ($cn2 + $cgd1 + $cgd3)}]]]]
    lassign [lindex [csolve $y {{1.0 0.0} {0.0 0.0} {0.0 0.0}}] 0] zr zi
    return [dict create lf $lf rin $rin zin_re $zr zin_mag [expr {hypot($zr, $zi)}] gn2 $gn \
                fp_n2 [expr {$gn / (2.0 * acos(-1) * $cn2)}] cn2 $cn2 cx $cx \
                fp_n2m [expr {$gn2m / (2.0 * acos(-1) * $cn2m)}] cn2m $cn2m]
}

# Solve complex linear equations
# A is a list of rows of {re im} entries and B a list of {re im}. Gaussian elimination
# with the largest pivot of each column, because expr has no complex numbers.
proc ::input_stage::csolve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        set best -1.0
        for {set i $k} {$i < $n} {incr i} {
            lassign [lindex $a $i $k] re im
            if {hypot($re, $im) > $best} { set best [expr {hypot($re, $im)}]; set p $i }
        }
        if {$best <= 0.0} { error "csolve: singular matrix" }
        if {$p != $k} {
            set t [lindex $a $k]; lset a $k [lindex $a $p]; lset a $p $t
            set t [lindex $b $k]; lset b $k [lindex $b $p]; lset b $p $t
        }
        lassign [lindex $a $k $k] pr pi
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            lassign [lindex $a $i $k] ar ai
            lassign [cdiv $ar $ai $pr $pi] fr fi
            for {set j $k} {$j < $n} {incr j} {
                lassign [lindex $a $i $j] xr xi
                lassign [lindex $a $k $j] kr ki
                lset a $i $j [list [expr {$xr - ($fr * $kr - $fi * $ki)}] [expr {$xi - ($fr * $ki + $fi * $kr)}]]
            }
            lassign [lindex $b $i] xr xi
            lassign [lindex $b $k] kr ki
            lset b $i [list [expr {$xr - ($fr * $kr - $fi * $ki)}] [expr {$xi - ($fr * $ki + $fi * $kr)}]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $b $i] sr si
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $a $i $j] ar ai
            lassign [lindex $x $j] xr xi
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        lassign [lindex $a $i $i] ar ai
        lset x $i [cdiv $sr $si $ar $ai]
    }
    return $x
}

# Get conductance of n2 into the cascoded master
# A current i into n2 flows down MC2 (gate on vcas, an AC ground) into M2 (gate on n2):
#   i = gm2 v_n2 + gds2 v_n2m,   i = -(gmc + gmbc) v_n2m + gdsc (v_n2 - v_n2m)
# so that i / v_n2 = gm2 + gds2 (gdsc - gm2) / (gmc + gmbc + gdsc + gds2).
proc ::input_stage::master_conductance {gm2 gds2 gmc gmbc gdsc} {
    return [expr {$gm2 + $gds2 * ($gdsc - $gm2) / ($gmc + $gmbc + $gdsc + $gds2)}]
}

# Get a cascoded copy's current per volt on n2
# The copy's drain node is held by its cascode, whose drain is an AC ground:
#   i = gm v_n2 (1 - gds / (gmc + gmbc + gdsc + gds))
proc ::input_stage::copy_conductance {gm gds gmc gmbc gdsc} {
    return [expr {$gm * (1.0 - $gds / ($gmc + $gmbc + $gdsc + $gds))}]
}

# Predict each copy's incremental error, in %
# A step into `in` reaches M1's drain less the share that MIB's gds takes at Rin, and
# n2 turns it into each copy's current: err = (g_copy / g_n2) (1 - gds_MIB Rin) / c - 1.
# CS holds c_spec of HG, LG and TRIG from the specs file, never the drawn ratio.
proc ::input_stage::copy_errors {op fig cs} {
    set keep [expr {1.0 - [dict get $op dev MIB gds] * [dict get $fig rin]}]
    set out {}
    foreach b {HG LG TRIG} {
        set mb [dict get $op dev M$b]
        set mc [dict get $op dev MC$b]
        set g [copy_conductance [dict get $mb gm] [dict get $mb gds] [dict get $mc gm] [dict get $mc gmb] [dict get $mc gds]]
        dict set out $b [expr {100.0 * ($g / [dict get $fig gn2] * $keep / [dict get $cs $b] - 1.0)}]
    }
    return $out
}

proc ::input_stage::cdiv {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# List devices less than 50 mV above VDSAT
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

# Find bias at gm/ID target
# For vds "diode" it iterates until VDS equals VGS.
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

# Repeat unit m times
proc ::input_stage::with_m {unit m} {
    return [lreplace $unit 2 2 $m]
}

proc ::input_stage::device {model d g s b wfnfm l} {
    lassign $wfnfm wf nf m
    return [dict create model $model d $d g $g s $s b $b wf $wf l $l nf $nf m $m]
}

# Find least mirror units of M2
# M3 and every copy must be whole units, and each copy needs at least 2 to sit
# symmetric in the array.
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

# Size a candidate at tt, 27 C
# CAND holds the search's variables: ib (A), k, gmid1, l1, gmid4, l4, gmid_mir and l_mir
# (1/V and um). The mirror unit is sized at the copies' drain voltage, M4 for k*IB at the
# nominal supply and VDAC, and the parts that only IB sets are kept between calls.
proc ::input_stage::candidate_sizes {sp cand} {
    variable nmos
    variable pmos
    variable memo_cache
    variable memo_spec
    if {![info exists memo_spec] || $memo_spec ne $sp} {
        set memo_cache {}
        set memo_spec $sp
    }
    set corner tt; set temp 27
    set vdd [dict get $sp vdd_nom_v]
    set ib [dict get $cand ib]
    set k [dict get $cand k]
    set n [dict get $sp n_ibd]
    set cs [list [dict get $sp c_hg] [dict get $sp c_lg] [dict get $sp c_trig]]
    set wfmax [dict get $sp wf_max_um]
    set vdac [dict get $sp vdac_nom_v]
    set devs [dict create]

    # Size mirror unit
    # Every mirror drain but M3's sits at vds_mir_v under its cascode.
    set u [mirror_units $k $cs]
    set lm [dict get $cand l_mir]
    set unit [memo [list mirror_unit $ib $u $lm [dict get $cand gmid_mir]] {
        set r2 [bias_point $nmos $corner $temp $lm [dict get $cand gmid_mir] [dict get $sp vds_mir_v] 0]
        split_width [expr {$ib / $u / [dict get $r2 idw]}] $wfmax
    }]
    if {[lindex $unit 2] != 1} { error "mirror unit [lindex $unit 0] um x [lindex $unit 1] is wider than one instance" }

    # Size pmos bias
    # MIBD is 2 units so that MPC, one unit, feeds IB/(2n) to the cascode bias. MIB's VSDsat
    # sets the top of the tuning span, so the units' gm/ID is found from its target.
    set lp [dict get $sp l_pb_um]
    set punit [memo [list pmos_unit $ib $n] {
        set gpb [bisect [list ::input_stage::_f_vsdsat $pmos $corner $temp $lp [dict get $sp vsdsat_pb_v]] \
                     4 20 0 "pmos bias gm/ID for VSDsat [dict get $sp vsdsat_pb_v] V"]
        set rp [bias_point $pmos $corner $temp $lp $gpb diode 0]
        split_width [expr {$ib / $n / 2.0 / [dict get $rp idw]}] $wfmax
    }]
    set icb [expr {$ib / $n / 2.0}]
    dict set devs MIBD [device $pmos ib ib vdd vdd [with_m $punit 2] $lp]
    dict set devs MIB  [device $pmos in ib vdd vdd [with_m $punit [expr {2 * $n}]] $lp]
    dict set devs MPC  [device $pmos vcas ib vdd vdd [with_m $punit 1] $lp]

    # Size M1 at VSD near Vin - Vn2
    set l1 [dict get $cand l1]
    set w1 [memo [list m1 $ib $l1 [dict get $cand gmid1]] {
        set r1 [bias_point $pmos $corner $temp $l1 [dict get $cand gmid1] 0.8 0]
        split_width [expr {$ib / [dict get $r1 idw]}] $wfmax
    }]
    dict set devs M1 [device $pmos n2 x in in $w1 $l1]

    # Build mirror from equal units
    dict set devs M2 [device $nmos n2m n2 vss vss [with_m $unit $u] $lm]
    dict set devs M3 [device $nmos x n2 vss vss [with_m $unit [expr {round($k * $u)}]] $lm]
    foreach b {HG LG TRIG} c $cs {
        set net [string tolower $b]
        dict set devs M$b [device $nmos ${net}m n2 vss vss [with_m $unit [expr {round($c * $u)}]] $lm]
    }

    # Size cascodes from one unit
    # MC2 on the master and each copy's cascode are whole cascode units, each unit with
    # the current of the least copy, so that n2m and every copy's drain sit at one
    # voltage, vds_mir_v. The unit is sized at the copies' VDS, their outputs at vdd/2.
    set vm [dict get $sp vds_mir_v]
    set lc [dict get $sp l_casc_um]
    set cmin [tcl::mathfunc::min {*}$cs]
    lassign [memo [list cascode $ib $cmin] {
        set rc [bias_point $nmos $corner $temp $lc [dict get $sp gmid_casc] [expr {$vdd / 2.0 - $vm}] $vm]
        list [split_width [expr {$cmin * $ib / [dict get $rc idw]}] $wfmax] [dict get $rc vgs]
    }] cunit vgsc
    if {[lindex $cunit 2] != 1} { error "cascode unit [lindex $cunit 0] um x [lindex $cunit 1] is wider than one instance" }
    dict set devs MC2 [device $nmos n2 vcas n2m vss [with_m $cunit [cascode_units 1.0 $cmin]] $lc]
    foreach b {HG LG TRIG} c $cs {
        set net [string tolower $b]
        dict set devs MC$b [device $nmos $net vcas ${net}m vss [with_m $cunit [cascode_units $c $cmin]] $lc]
    }

    # Size the vcas diode
    # MCD takes MPC's current with vcas = vds_mir_v + VGS of a cascode unit, so that the
    # cascodes hold every mirror drain at vds_mir_v (a wide-swing cascode).
    set lv [dict get $sp l_vcas_um]
    set vcas [expr {$vm + $vgsc}]
    set wv [memo [list vcas $ib $n $vcas] {
        set gv [bisect [list ::input_stage::_f_vgs_diode $nmos $corner $temp $lv $vcas] 1 20 0 \
                    "vcas diode gm/ID for vcas [format %.3f $vcas] V"]
        set rv [bias_point $nmos $corner $temp $lv $gv diode 0]
        split_width [expr {$icb / [dict get $rv idw]}] $wfmax
    }]
    dict set devs MCD [device $nmos vcas vcas vss vss $wv $lv]

    # Size the follower
    dict set devs M4 [m4_device $corner $temp [dict get $cand l4] [dict get $cand gmid4] $vdd $vdac $k $ib $wfmax]
    set params [dict create IB $ib n $n k $k c_hg [lindex $cs 0] c_lg [lindex $cs 1] c_trig [lindex $cs 2] \
                    vdac_nom $vdac units $u gmid1 [dict get $cand gmid1] l1 $l1 gmid4 [dict get $cand gmid4] \
                    l4 [dict get $cand l4] gmid_mir [dict get $cand gmid_mir] l_mir $lm]
    return [dict create block input_stage pins {in vdac ib hg lg trig vdd vss} params $params devices $devs \
                groups {mirror {M2 M3 MHG MLG MTRIG} cascode {MC2 MCHG MCLG MCTRIG MCD}
                    pbias {MIBD MIB MPC} input {M1} follower {M4}}]
}

# Evaluate SCRIPT once for KEY
# The sizes that only IB and a device's own targets set are kept for the next candidate.
proc ::input_stage::memo {key script} {
    variable memo_cache
    if {![dict exists $memo_cache $key]} {
        dict set memo_cache $key [uplevel 1 $script]
    }
    return [dict get $memo_cache $key]
}

# Count cascode units of a branch with copy ratio c
proc ::input_stage::cascode_units {c cmin} {
    set n [expr {$c / $cmin}]
    if {abs($n - round($n)) > 1e-9} {
        error "a branch of ratio $c is no whole number of cascode units of ratio $cmin"
    }
    return [expr {int(round($n))}]
}

# Get VGS error of a diode at gm/ID g
proc ::input_stage::_f_vgs_diode {model corner temp l target g} {
    return [expr {[dict get [bias_point $model $corner $temp $l $g diode 0] vgs] - $target}]
}

# Get VDSAT error of a diode at gm/ID g
proc ::input_stage::_f_vsdsat {model corner temp l target g} {
    set r [bias_point $model $corner $temp $l $g diode 0]
    set q [::gmid::lookup $model $corner $temp $l [dict get $r vgs] [dict get $r vgs] 0]
    return [expr {[dict get $q vdsat] - $target}]
}

# Compare the two masters of row 3
# The copies are cascoded, so a master whose drain follows n2 (a plain diode) leaves its
# own -gds2/gm2 in every copy. Option "cascode" is the drawn one: M2 under the wide-swing
# cascode MC2, vcas from MCD. Option "long" is a plain diode master whose L gives
# gds2/gm2 <= 0.2 %, at the mirror's gm/ID, with every mirror unit at that L. Areas are
# sums of W*L over the mirror's units and, for the cascode, MC2 and MCD. Poles count gate
# capacitances only (no junctions in the tables), and the long option's n2 pole counts
# the mirror units' cgg and M1's cgd.
proc ::input_stage::master_options {sp sizes op fig} {
    variable nmos
    set devs [dict get $sizes devices]
    set cs [dict create HG [dict get $sp c_hg] LG [dict get $sp c_lg] TRIG [dict get $sp c_trig]]
    set mirror {M2 M3 MHG MLG MTRIG}
    set area 0.0
    set units 0
    foreach d [concat $mirror MC2 MCD] {
        set dev [dict get $devs $d]
        set area [expr {$area + [wtot $dev] * [dict get $dev l]}]
        if {$d in $mirror} { incr units [dict get $dev m] }
    }
    set a [dict create errors [copy_errors $op $fig $cs] area $area \
               fp_n2 [dict get $fig fp_n2] fp_n2m [dict get $fig fp_n2m] l [dict get $devs M2 l]]

    # Find least L with gds2/gm2 <= 0.2 %
    set corner [dict get $op corner]
    set temp [dict get $op temp]
    set g [dict get $sizes params gmid_mir]
    set lmax [lindex [dict get $::gmid::lengths $nmos] end]
    set l0 [dict get $sizes params l_mir]
    set target 0.002
    set cmd [list ::input_stage::_f_gds_gm $nmos $corner $temp $g $target]
    if {[{*}$cmd $lmax] > 0} {
        set lb $lmax
        set reached 0
    } else {
        set lb [bisect $cmd $l0 $lmax 0 "L of gds/gm $target"]
        set reached 1
    }
    set r [bias_point $nmos $corner $temp $lb $g diode 0]
    set q [::gmid::lookup $nmos $corner $temp $lb [dict get $r vgs] [dict get $r vgs] 0]
    set i2 [dict get $sizes params IB]
    set wu [expr {$i2 / [dict get $sizes params units] / [dict get $q id]}]
    set gm2 [expr {[dict get $q gmid] * $i2}]
    set gds2 [expr {[dict get $q gds] / [dict get $q id] * $i2}]
    set cn2 [expr {$units * $wu * [dict get $q cgg] + [dict get $op dev M1 cgd]}]
    set b [dict create l $lb reached $reached area [expr {$units * $wu * $lb}] \
               error [expr {-100.0 * $gds2 / ($gm2 + $gds2)}] \
               fp_n2 [expr {($gm2 + $gds2) / (2.0 * acos(-1) * $cn2)}]]
    return [dict create cascode $a long $b]
}

# Get gds/gm error of a diode at gm/ID g and length l
proc ::input_stage::_f_gds_gm {model corner temp g target l} {
    set r [bias_point $model $corner $temp $l $g diode 0]
    set q [::gmid::lookup $model $corner $temp $l [dict get $r vgs] [dict get $r vgs] 0]
    return [expr {[dict get $q gds] / [dict get $q gm] - $target}]
}

# Round size to 4 significant digits
proc ::input_stage::num {v} {
    return [format %.4g $v]
}

# Size M4 for k*IB at gm/ID g4
# M4 stands in its own isolated p-well with its bulk on its source x, so VSB is 0. Its
# VDS = vdd - Vx depends on VGS4, so Vx is iterated.
proc ::input_stage::m4_device {corner temp l g4 vdd vdac k ib wfmax} {
    variable nmos
    set vx [expr {$vdac - 1.0}]
    for {set i 0} {$i < 30} {incr i} {
        set r4 [bias_point $nmos $corner $temp $l $g4 [expr {$vdd - $vx}] 0]
        set vxn [expr {$vdac - [dict get $r4 vgs]}]
        if {abs($vxn - $vx) < 1e-6} break
        set vx $vxn
    }
    return [device $nmos vdd vdac x x [split_width [expr {$k * $ib / [dict get $r4 idw]}] $wfmax] $l]
}

# Write sizes.tcl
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

# Sweep VDAC from 0 to vdd
# A step is not ok when its operating point has no solution or a device leaves saturation.
proc ::input_stage::sweep {sizes sp corner temp vdd ibs} {
    set step [dict get $sp vdac_step_v]
    set f [dict get $sp f_zin_hz]
    set rows {}
    set nstep [expr {int(round($vdd / $step))}]
    set start {}
    for {set i 0} {$i <= $nstep} {incr i} {
        set vdac [expr {$i * $step}]
        set row [dict create vdac $vdac ok 0 why "" vin {} lf {} zin_mag {} zin_re {}]
        if {[catch {solve_op $sizes $corner $temp $vdd $ibs $vdac $start} op]} {
            dict set row why $op
            set start {}
        } else {
            set start [dict filter $op key vib vcas vin vx vn2 vn2m vhgm vlgm vtrigm]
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

# Find widest good Vin span
# A step is good when it is ok and has |Zin| <= zmax, Re Zin > 0 and Lf <= lfmax.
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

proc ::input_stage::fmt {v fmt} {
    if {$v eq ""} { return "-" }
    return [format $fmt $v]
}

# Return sigma of a device's current in % from the mismatch data, with its gm/ID
proc ::input_stage::current_sigma {d gmid} {
    set s [::mismatch::sigma [dict get $d model] [expr {[dict get $d wf] * [dict get $d nf]}] [dict get $d l] [dict get $d m]]
    set vt [dict get $s vt]
    set beta [dict get $s beta]
    return [dict create vt $vt beta $beta i [expr {100.0 * hypot($gmid * $vt, $beta)}]]
}

# Predict each copy's sigma from the mismatch data
# ERRORS holds each branch's systematic error in %, which the result carries beside its
# sigma and their worst sum.
proc ::input_stage::copy_mismatch {sp sizes op errors} {
    set devs [dict get $sizes devices]
    set m [current_sigma [dict get $devs M2] [dict get $op dev M2 gmid]]
    set out {}
    dict for {b sys} $errors {
        set c [current_sigma [dict get $devs M$b] [dict get $op dev M$b gmid]]
        set sigma [expr {hypot([dict get $c i], [dict get $m i])}]
        lappend out $b [dict create copy $c master $m sigma $sigma sys $sys \
                            worst [expr {abs($sys) + [dict get $sp copy_sigma_k] * $sigma}]]
    }
    return $out
}
