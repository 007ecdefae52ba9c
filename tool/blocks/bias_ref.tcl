# bias_ref sizing
namespace eval ::bias_ref {
    variable spec_keys {
        kit i_out_a i_branch_a dev_max_pct nominal_max_pct out_min_v branch_min_v
        vdd_min_v vdd_nom_v vdd_max_v pm_min_deg ripple_max_pct own_max_a area_max_um2 study_gate_area_um2
        i_core_a guard_pct n_pnp pnp_w_um pnp_l_um r_w_um r1b_ratio v_sense_v rs_w_um
        unit_a rf_ohm rf_w_um cf_um cc_um load_branch_w_um load_branch_l_um
        iref_ramp_s iref_settle_s settle_band_pct settle_max_s startup_ramp_s startup_hold_s startup_step_s loop_ramp_s
        gmid_src l_src gmid_pair l_pair gmid_load l_load v_degen_v rd_w_um l_mnd
        gmid_mir l_mir gmid_casc l_casc vds_mir_v l_vcas
        msf_units v_start_v rsu_w_um msp_w_um msp_l_um msn_w_um msn_l_um msi_w_um msi_l_um
        start_min_ratio start_max_ratio sigma_max_pct
        beta_k beta_gmid beta_l
    }
    variable list_keys {temps_c flat_temps_c}
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
    # Widest finger the hv model covers, and the finger grid, in um
    variable wf_max 10
    variable wgrid 0.05
    # The outputs, each with its pin, mirror, cascode, filter and nominal key
    variable outputs {
        out  {pin ib_out  mirror MOUT  cascode MCOUT  filter RFOUT  cap CFOUT  gate gout  drain dout  nominal i_out_a}
        hg   {pin ib_hg   mirror MHG   cascode MCHG   filter RFHG   cap CFHG   gate ghg   drain dhg   nominal i_branch_a}
        lg   {pin ib_lg   mirror MLG   cascode MCLG   filter RFLG   cap CFLG   gate glg   drain dlg   nominal i_branch_a}
        trig {pin ib_trig mirror MTRIG cascode MCTRIG filter RFTRIG cap CFTRIG gate gtrig drain dtrig nominal i_branch_a}
    }
    # MIM capacitance per area in F/um2 and per edge in F/um, as the kit's cmim model gives them
    variable cmim_area 1.5e-15
    variable cmim_edge 0.04e-15
}

proc ::bias_ref::specfile {} {
    return [file join $::abs::root specs bias_ref.tcl]
}
proc ::bias_ref::sizesfile {} {
    return [file join $::abs::root designs bias_ref sizes.tcl]
}

proc ::bias_ref::load_spec {{file ""}} {
    variable spec_keys
    variable list_keys
    if {$file eq ""} { set file [specfile] }
    set sp [::spec::load $file $spec_keys {kit} $list_keys]
    if {!([dict get $sp start_min_ratio] < [dict get $sp start_max_ratio] && [dict get $sp start_max_ratio] < 1)} {
        error "specs file $file: start_min_ratio and start_max_ratio must rise and stay under 1"
    }
    foreach key {i_out_a i_branch_a i_core_a unit_a n_pnp r1b_ratio v_sense_v rf_ohm own_max_a
                 v_degen_v msf_units v_start_v sigma_max_pct start_min_ratio start_max_ratio} {
        if {!([dict get $sp $key] > 0)} {
            error "specs file $file: key '$key' must be positive, not '[dict get $sp $key]'"
        }
    }
    foreach key {i_out_a i_branch_a i_core_a} {
        set u [expr {[dict get $sp $key] / [dict get $sp unit_a]}]
        if {abs($u - round($u)) > 1e-6 || round($u) < 1} {
            error "specs file $file: key '$key' is not a whole number of mirror units of [dict get $sp unit_a] A"
        }
    }
    return $sp
}

# ---------------------------------------------------------------- corners

# Read the corners of the specification
# Only the [[corner]] tables are read, and a line in them that is not `key = value` of a
# known key fails, so that a changed specification is never half read.
proc ::bias_ref::read_corners {{file ""}} {
    if {$file eq ""} { set file [file join $::abs::root signoff sipm_afe.limits.toml] }
    if {![file readable $file]} { error "corners: the specification $file is missing" }
    set corners {}
    set cur {}
    set inside 0
    set n 0
    foreach line [split [::abs::slurp $file] \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $cur }
            set inside [expr {$line eq {[[corner]]}}]
            set cur {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "corners: $file line $n not read: '$line'"
        }
        set value [string trim $value]
        switch -- $key {
            name - process - res - cap - hbt {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> value]} {
                    error "corners: $file line $n: $key is not a quoted word: '$value'"
                }
            }
            vdd - temp {
                if {![::ngspice::is_number $value]} {
                    error "corners: $file line $n: $key is not a number: '$value'"
                }
            }
            default { error "corners: $file line $n: unknown key '$key'" }
        }
        dict set cur $key $value
    }
    if {$inside} { lappend corners $cur }
    set out {}
    foreach c $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $c $key]} { error "corners: $file: a corner has no '$key'" }
        }
        foreach key {res hbt} {
            if {![dict exists $c $key]} { dict set c $key typ }
        }
        lappend out $c
    }
    if {[llength $out] == 0} { error "corners: $file has no \[\[corner\]\]" }
    return $out
}

# List the points of row 4: every corner at each temperature and supply
proc ::bias_ref::points {sp corners} {
    set out {}
    foreach c $corners {
        foreach temp [dict get $sp temps_c] {
            foreach vdd [list [dict get $sp vdd_min_v] [dict get $sp vdd_nom_v] [dict get $sp vdd_max_v]] {
                lappend out [dict create corner [dict get $c name] process [dict get $c process] \
                                 res [dict get $c res] hbt [dict get $c hbt] temp $temp vdd $vdd]
            }
        }
    }
    return $out
}

# The nominal point: tt, 27 C, the nominal supply
proc ::bias_ref::nominal_point {sp} {
    return [dict create corner tt process tt res typ hbt typ temp 27 vdd [dict get $sp vdd_nom_v]]
}

# ---------------------------------------------------------------- root finding

# Bisect CMD between LO and HI, whose values must differ in sign
proc ::bias_ref::bisect {cmd lo hi {what root}} {
    set flo [{*}$cmd $lo]
    set fhi [{*}$cmd $hi]
    if {($flo > 0) == ($fhi > 0)} {
        error "$what: no solution between [format %.4g $lo] and [format %.4g $hi]"
    }
    for {set i 0} {$i < 200 && abs($hi - $lo) > 1e-12 * max(1.0, abs($hi))} {incr i} {
        set x [expr {0.5 * ($lo + $hi)}]
        set f [{*}$cmd $x]
        if {$f == 0.0} { return $x }
        if {($f > 0) == ($fhi > 0)} {
            set hi $x
            set fhi $f
        } else {
            set lo $x
            set flo $f
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# ---------------------------------------------------------------- candidate A: Banba core

# Resistances of the core at a point
proc ::bias_ref::core_resistors {a pt} {
    set res [dict get $pt res]
    set temp [dict get $pt temp]
    set out {}
    foreach {key wkey} {r1a r_w r1b r_w r2 r_w rs rs_w} {
        dict set out $key [::kitdev::rppd $res $temp [dict get $a $wkey] [dict get $a l_$key]]
    }
    return $out
}

# Branch currents of the core at VA
# Q1 takes IE1 at VA, both branches carry I = VA/R1A + IE1, and IE2 = I - VA/R1B flows
# through R2 into the N emitters of Q2. Returns I, IE1 and IE2.
proc ::bias_ref::core_currents {hbt temp r va} {
    set ie1 [::kitdev::ie $hbt $temp $va]
    set i [expr {$va / [dict get $r r1a] + $ie1}]
    return [list $i $ie1 [expr {$i - $va / [dict get $r r1b]}]]
}

# Residual of the N-side branch at VA: VEB2 + IE2*R2 - VA
proc ::bias_ref::_f_core {hbt temp n r va} {
    lassign [core_currents $hbt $temp $r $va] i ie1 ie2
    if {$ie2 <= 0} { return -1.0 }
    return [expr {[::kitdev::veb $hbt $temp $ie2 $n] + $ie2 * [dict get $r r2] - $va}]
}

# Solve the core at a point
# Below the operating point IE2 is negative (R1B < R1A) or the residual is, so the root
# searched is the one of conducting pnps. Returns i (each branch), va, ie1, ie2 and the
# resistances.
proc ::bias_ref::core_solve {a pt} {
    set r [core_resistors $a $pt]
    set hbt [dict get $pt hbt]
    set temp [dict get $pt temp]
    set n [dict get $a n_pnp]
    set cmd [list ::bias_ref::_f_core $hbt $temp $n $r]
    # Scan down from the top of the table for the first VA with a negative residual
    set hi 1.04
    if {[{*}$cmd $hi] <= 0} { error "core at [pt_name $pt]: no operating point under VA $hi V" }
    set lo $hi
    while {[{*}$cmd $lo] > 0} {
        set lo [expr {$lo - 0.01}]
        if {$lo < 0.32} { error "core at [pt_name $pt]: no operating point above VA 0.32 V" }
    }
    set va [bisect $cmd $lo [expr {$lo + 0.01}] "core VA at [pt_name $pt]"]
    lassign [core_currents $hbt $temp $r $va] i ie1 ie2
    return [dict create i $i va $va ie1 $ie1 ie2 $ie2 r $r]
}

proc ::bias_ref::pt_name {pt} {
    return "[dict get $pt corner] [dict get $pt temp] C [dict get $pt vdd] V"
}

# Small-signal impedances of the two branches
# ZA = R1A || 1/ge1, ZB = R1B || (R2 + 1/ge2), with ge the emitter conductance from the table.
proc ::bias_ref::core_impedances {a pt core} {
    set hbt [dict get $pt hbt]
    set temp [dict get $pt temp]
    set n [dict get $a n_pnp]
    set r [dict get $core r]
    set ge {}
    foreach {ie m} [list [dict get $core ie1] 1 [dict get $core ie2] $n] {
        set v1 [::kitdev::veb $hbt $temp [expr {$ie * 0.99}] $m]
        set v2 [::kitdev::veb $hbt $temp [expr {$ie * 1.01}] $m]
        lappend ge [expr {0.02 * $ie / ($v2 - $v1)}]
    }
    lassign $ge ge1 ge2
    set za [expr {1.0 / (1.0 / [dict get $r r1a] + $ge1)}]
    set zb [expr {1.0 / (1.0 / [dict get $r r1b] + 1.0 / ([dict get $r r2] + 1.0 / $ge2))}]
    return [dict create za $za zb $zb ge1 $ge1 ge2 $ge2]
}

# Size the core resistors
# R1A/R2 makes the current at tt equal at the two flat_temps_c, with rppd's own TC and
# the curvature of VEB, and a common scale sets it to i_core_a at 27 C.
proc ::bias_ref::size_core {sp} {
    set rs [expr {[dict get $sp v_sense_v] / [dict get $sp i_core_a]}]
    set a [dict create r_w [dict get $sp r_w_um] rs_w [dict get $sp rs_w_um] n_pnp [dict get $sp n_pnp] \
               l_rs [::kitdev::rppd_length typ 27 [dict get $sp rs_w_um] $rs]]
    lassign [dict get $sp flat_temps_c] t1 t2
    set ratio [bisect [list ::bias_ref::_f_flat $sp $a $t1 $t2] 5.0 14.0 "R1A/R2 for a flat current at tt"]
    set a [scale_core $sp $a $ratio]
    dict set a ratio $ratio
    return $a
}

# Scale the core for i_core_a at 27 C at the R1A/R2 RATIO
proc ::bias_ref::scale_core {sp a ratio} {
    set w [dict get $sp r_w_um]
    set nom [nominal_point $sp]
    # Bracket R1A round a first guess, VEB plus RATIO times VT ln N, over i_core_a
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set v0 [expr {0.75 + $ratio * $vt * log([dict get $a n_pnp])}]
    set l0 [::kitdev::rppd_length typ 27 $w [expr {$v0 / [dict get $sp i_core_a]}]]
    set l1 [bisect [list ::bias_ref::_f_scale $sp $a $ratio $nom] [expr {0.5 * $l0}] [expr {2.0 * $l0}] "R1A for i_core_a"]
    return [core_lengths $sp $a $ratio $l1]
}

proc ::bias_ref::core_lengths {sp a ratio l1a} {
    set w [dict get $sp r_w_um]
    set r1a [::kitdev::rppd typ 27 $w $l1a]
    dict set a l_r1a $l1a
    dict set a l_r1b [::kitdev::rppd_length typ 27 $w [expr {$r1a * [dict get $sp r1b_ratio]}]]
    dict set a l_r2 [::kitdev::rppd_length typ 27 $w [expr {$r1a / $ratio}]]
    return $a
}

proc ::bias_ref::_f_scale {sp a ratio nom l1a} {
    set a [core_lengths $sp $a $ratio $l1a]
    return [expr {[dict get [core_solve $a $nom] i] - [dict get $sp i_core_a]}]
}

proc ::bias_ref::_f_flat {sp a t1 t2 ratio} {
    set a [scale_core $sp $a $ratio]
    set p [nominal_point $sp]
    set i1 [dict get [core_solve $a [dict replace $p temp $t1]] i]
    set i2 [dict get [core_solve $a [dict replace $p temp $t2]] i]
    return [expr {$i2 / $i1 - 1.0}]
}

# ---------------------------------------------------------------- MOS devices

# Split width into wf nf
proc ::bias_ref::split_width {w} {
    variable wf_max
    variable wgrid
    set nf [expr {max(1, int(ceil($w / $wf_max - 1e-9)))}]
    set wf [expr {max(0.3, $wgrid * round($w / $nf / $wgrid))}]
    return [list $wf $nf]
}

proc ::bias_ref::mos {model d g s b w l {m 1}} {
    lassign [split_width $w] wf nf
    return [dict create model $model d $d g $g s $s b $b wf $wf l $l nf $nf m $m]
}

proc ::bias_ref::wtot {dev} {
    return [expr {[dict get $dev wf] * [dict get $dev nf] * [dict get $dev m]}]
}

# Width in um for current I at gm/ID G
proc ::bias_ref::width_for {model l g i vds {vsb 0}} {
    set r [::gmid::for_gmid $model tt 27 $l $g $vds $vsb]
    return [expr {$i / [dict get $r idw]}]
}

# Width of a diode at L carrying I with VGS over VSB
proc ::bias_ref::width_at_vgs {model l vgs i {vsb 0}} {
    return [expr {$i / [::gmid::idw $model tt 27 $l $vgs $vgs $vsb]}]
}

# Size every MOS device from the gm/ID tables at tt, 27 C
# The core pmos sources, MPD and MP3 are equal, MP4 and the OTA's tail MPT carry one
# mirror unit at their density and MSF msf_units. The OTA's loads MNA and MNB stand on
# RDA and RDB, and MND on RDD with the same drop, sized to the loads' VGS at the core
# current, so that the OTA's output rests where its load diode does and the OTA has no
# systematic offset. Returns the devices, vcasn and the resistances of RDA, RDD and RSU.
proc ::bias_ref::size_mos {sp} {
    variable nmos
    variable pmos
    variable outputs
    set ic [dict get $sp i_core_a]
    set u [dict get $sp unit_a]
    set wsrc [width_for $pmos [dict get $sp l_src] [dict get $sp gmid_src] $ic 1.0]
    set wsrc_u [expr {$wsrc * $u / $ic}]
    set d [dict create]
    set lsrc [dict get $sp l_src]
    foreach {name drain} {MP1 na MP2 nb MPD vp MP3 vn} {
        dict set d $name [mos $pmos $drain vp vdd vdd $wsrc $lsrc]
    }
    dict set d MP4 [mos $pmos vcasn vp vdd vdd $wsrc_u $lsrc]
    dict set d MPT [mos $pmos nt vp vdd vdd $wsrc_u $lsrc]

    set wpair [width_for $pmos [dict get $sp l_pair] [dict get $sp gmid_pair] [expr {$u / 2.0}] 0.8]
    dict set d MPA [mos $pmos nm na nt vdd $wpair [dict get $sp l_pair]]
    dict set d MPB [mos $pmos no nb nt vdd $wpair [dict get $sp l_pair]]
    set lload [dict get $sp l_load]
    set vdeg [dict get $sp v_degen_v]
    set rl [::gmid::for_gmid $nmos tt 27 $lload [dict get $sp gmid_load] 0.8 $vdeg]
    set vload [dict get $rl vgs]
    set wload [expr {$u / 2.0 / [dict get $rl idw]}]
    dict set d MNA [mos $nmos nm nm sa vss $wload $lload]
    dict set d MNB [mos $nmos no nm sb vss $wload $lload]
    set lmnd [dict get $sp l_mnd]
    dict set d MND [mos $nmos vp no sd vss [width_at_vgs $nmos $lmnd $vload $ic $vdeg] $lmnd]
    set rd [expr {$vdeg / ($u / 2.0)}]
    set rdd [expr {$vdeg / $ic}]

    set isf [expr {[dict get $sp msf_units] * $u}]
    dict set d MSF [mos $pmos sr vp vdd vdd [expr {$wsrc * $isf / $ic}] $lsrc]
    dict set d MSP [mos $pmos st vss vdd vdd [dict get $sp msp_w_um] [dict get $sp msp_l_um]]
    dict set d MSN [mos $nmos st sr vss vss [dict get $sp msn_w_um] [dict get $sp msn_l_um]]
    dict set d MSI [mos $nmos vp st vss vss [dict get $sp msi_w_um] [dict get $sp msi_l_um]]
    set rsu [expr {[dict get $sp v_start_v] / $isf}]

    set lmir [dict get $sp l_mir]
    set lcas [dict get $sp l_casc]
    set vdsm [dict get $sp vds_mir_v]
    set wmir [width_for $nmos $lmir [dict get $sp gmid_mir] $u $vdsm]
    set rc [::gmid::for_gmid $nmos tt 27 $lcas [dict get $sp gmid_casc] 0.5 $vdsm]
    set wcas [expr {$u / [dict get $rc idw]}]
    set n0 [expr {int(round($ic / $u))}]
    dict set d MCN [mos $nmos vn vcasn vm vss $wcas $lcas $n0]
    dict set d MN0 [mos $nmos vm vn vss vss $wmir $lmir $n0]
    # vcasn = VGS of a cascode unit over its source at vds_mir_v
    set vcasn [expr {[dict get $rc vgs] + $vdsm}]
    dict set d MCD [mos $nmos vcasn vcasn vss vss [width_at_vgs $nmos [dict get $sp l_vcas] $vcasn $u] [dict get $sp l_vcas]]
    foreach {k o} $outputs {
        set units [expr {int(round([dict get $sp [dict get $o nominal]] / $u))}]
        dict set d [dict get $o mirror] [mos $nmos [dict get $o drain] [dict get $o gate] vss vss $wmir $lmir $units]
        dict set d [dict get $o cascode] [mos $nmos [dict get $o pin] vcasn [dict get $o drain] vss $wcas $lcas $units]
    }
    return [dict create devices $d vcasn $vcasn r_degen $rd r_degen_mnd $rdd r_start $rsu]
}

# ---------------------------------------------------------------- prediction

# Predict the delivered currents at a point
# MP3 copies MP1 at its own VSD: MP1's VSG carries the core current at VSD vdd - VA - I*RS,
# and MP3 at that VSG drains into the diode MN0 at VSD vdd - VGS(MN0). The nmos copies
# are cascoded at the density of MN0, so each output is MP3's current times its units.
proc ::bias_ref::predict {sp a mos pt} {
    variable pmos
    variable nmos
    variable outputs
    set core [core_solve $a $pt]
    set proc [dict get $pt process]
    set temp [dict get $pt temp]
    set vdd [dict get $pt vdd]
    set d [dict get $mos devices]
    set mp1 [dict get $d MP1]
    set mn0 [dict get $d MN0]
    set i [dict get $core i]
    set vsd1 [expr {$vdd - [dict get $core va] - $i * [dict get $core r rs]}]
    set vsg [::gmid::vgs_for_idw $pmos $proc $temp [dict get $mp1 l] [expr {$i / [wtot $mp1]}] $vsd1 0]
    set mp3 [dict get $d MP3]
    set i3 $i
    for {set k 0} {$k < 4} {incr k} {
        set vn [::gmid::vgs_for_idw $nmos $proc $temp [dict get $mn0 l] [expr {$i3 / [wtot $mn0]}] [dict get $sp vds_mir_v] 0]
        set i3 [expr {[::gmid::idw $pmos $proc $temp [dict get $mp3 l] $vsg [expr {$vdd - $vn}] 0] * [wtot $mp3]}]
    }
    set out [dict create core $i]
    set n0 [dict get $mn0 m]
    foreach {k o} $outputs {
        set m [dict get $d [dict get $o mirror] m]
        dict set out $k [expr {$i3 * $m / $n0}]
    }
    return $out
}

# Deviation of each output from its nominal, in %
proc ::bias_ref::deviations {sp pred} {
    variable outputs
    set out {}
    foreach {k o} $outputs {
        dict set out $k [expr {100.0 * ([dict get $pred $k] / [dict get $sp [dict get $o nominal]] - 1.0)}]
    }
    return $out
}

# Worst deviation of the outputs of a prediction, in %
proc ::bias_ref::worst_dev {sp pred} {
    return [worst [dict values [deviations $sp $pred]]]
}

# Pick the signed value of largest magnitude; the first of equal magnitudes wins
proc ::bias_ref::worst {values} {
    if {[llength $values] == 0} { error "worst: no values" }
    set w 0.0
    foreach v $values {
        if {![::ngspice::is_number $v]} { error "worst: '$v' is not a number" }
        if {abs($v) > abs($w)} { set w $v }
    }
    return $w
}

# Judge a deviation against the row's limit, inclusive
proc ::bias_ref::within {dev limit} {
    if {![::ngspice::is_number $dev]} { error "within: '$dev' is not a number" }
    return [expr {abs($dev) <= $limit}]
}

# ---------------------------------------------------------------- candidate B: beta multiplier

# Residual of the beta multiplier at current I
# MB1 is the diode, MB2 is beta_k times wider with RB from its source to vss, and a 1:1
# pmos mirror makes their currents equal: VGS1 - VGS2 - I*RB.
proc ::bias_ref::_f_beta {b pt i} {
    variable nmos
    set proc [dict get $pt process]
    set temp [dict get $pt temp]
    set l [dict get $b l]
    set rb [::kitdev::rppd [dict get $pt res] $temp [dict get $b r_w] [dict get $b l_rb]]
    set v1 [::gmid::vgs_for_idw $nmos $proc $temp $l [expr {$i / [dict get $b w1]}] 1.0 0]
    set vs [expr {$i * $rb}]
    # Past the tables' VSB the drop across RB alone exceeds any VGS difference
    if {$vs > 3.0} { return [expr {-$vs}] }
    set v2 [::gmid::vgs_for_idw $nmos $proc $temp $l [expr {$i / ([dict get $b k] * [dict get $b w1])}] 1.0 $vs]
    return [expr {$v1 - $v2 - $vs}]
}

proc ::bias_ref::beta_solve {b pt} {
    return [bisect [list ::bias_ref::_f_beta $b $pt] 0.2e-6 100e-6 "beta multiplier current at [pt_name $pt]"]
}

# Size candidate B for i_core_a at tt, 27 C
proc ::bias_ref::size_beta {sp} {
    variable nmos
    set ic [dict get $sp i_core_a]
    set l [dict get $sp beta_l]
    set w1 [width_for $nmos $l [dict get $sp beta_gmid] $ic 1.0]
    set b [dict create l $l w1 $w1 k [dict get $sp beta_k] r_w [dict get $sp r_w_um]]
    set nom [nominal_point $sp]
    set lrb [bisect [list ::bias_ref::_f_beta_scale $sp $b $nom] 1.0 1000.0 "RB of the beta multiplier"]
    dict set b l_rb $lrb
    return $b
}

proc ::bias_ref::_f_beta_scale {sp b nom l} {
    dict set b l_rb $l
    return [_f_beta $b $nom [dict get $sp i_core_a]]
}

# Predict candidate B at a point, through the same distribution as A
proc ::bias_ref::beta_predict {sp b pt} {
    variable outputs
    set i [beta_solve $b $pt]
    set out [dict create core $i]
    foreach {k o} $outputs {
        dict set out $k [expr {$i * [dict get $sp [dict get $o nominal]] / [dict get $sp i_core_a]}]
    }
    return $out
}

# ---------------------------------------------------------------- sizes

proc ::bias_ref::num {v} {
    return [format %.4g $v]
}

# Round a length to the 10 nm grid
proc ::bias_ref::grid_um {v} {
    return [format %.2f $v]
}

# Check ib_out against the input stage's IB/n
proc ::bias_ref::check_ib_out {sp {file ""}} {
    if {$file eq ""} { set file [file join $::abs::root designs input_stage sizes.tcl] }
    set p [dict get [::spec::load_sizes $file] params]
    foreach key {IB n} {
        if {![dict exists $p $key]} { error "sizes file $file: params has no '$key'" }
    }
    set want [expr {[dict get $p IB] / [dict get $p n]}]
    if {abs([dict get $sp i_out_a] / $want - 1.0) > 1e-6} {
        error "specs/bias_ref.tcl: i_out_a is [dict get $sp i_out_a] A, but the input stage's IB/n is $want A ($file)"
    }
}

# Assemble the devices of candidate A
proc ::bias_ref::sizes_dict {sp a mos} {
    variable outputs
    set d [dict get $mos devices]
    set pw [dict get $sp pnp_w_um]
    set pl [dict get $sp pnp_l_um]
    dict set d Q1 [dict create model pnpMPA c vss b vss e va w $pw l $pl m 1]
    dict set d Q2 [dict create model pnpMPA c vss b vss e ve2 w $pw l $pl m [dict get $a n_pnp]]
    foreach {name p n key wkey} {RSA na va rs rs_w RSB nb vb rs rs_w R1A va vss r1a r_w R1B vb vss r1b r_w R2 vb ve2 r2 r_w} {
        dict set d $name [dict create model rppd p $p n $n body vss w [dict get $a $wkey] l [dict get $a l_$key]]
    }
    foreach {name p n rkey wkey} {RDA sa vss r_degen rd_w_um RDB sb vss r_degen rd_w_um RDD sd vss r_degen_mnd rd_w_um
                                  RSU sr vss r_start rsu_w_um} {
        set w [dict get $sp $wkey]
        set l [grid_um [::kitdev::rppd_length typ 27 $w [dict get $mos $rkey]]]
        dict set d $name [dict create model rppd p $p n $n body vss w $w l $l]
    }
    dict set d CC [dict create model cap_cmim p no n vss w [dict get $sp cc_um] l [dict get $sp cc_um]]
    set rfl [grid_um [::kitdev::rppd_length typ 27 [dict get $sp rf_w_um] [dict get $sp rf_ohm]]]
    foreach {k o} $outputs {
        dict set d [dict get $o filter] [dict create model rppd p vn n [dict get $o gate] body vss w [dict get $sp rf_w_um] l $rfl]
        dict set d [dict get $o cap] [dict create model cap_cmim p [dict get $o gate] n vss w [dict get $sp cf_um] l [dict get $sp cf_um]]
    }
    set groups [dict create \
        core {MP1 MP2 MPD MP3 MP4 MPT} \
        ota {MPA MPB MNA MNB RDA RDB MND RDD CC} \
        startup {MSF RSU MSP MSN MSI} \
        bandgap {RSA RSB R1A R1B R2 Q1 Q2} \
        mirror {MCN MN0 MCD MOUT MCOUT MHG MCHG MLG MCLG MTRIG MCTRIG} \
        filter {RFOUT RFHG RFLG RFTRIG CFOUT CFHG CFLG CFTRIG}]
    set params [list i_core [dict get $sp i_core_a] n_pnp [dict get $a n_pnp] ratio [num [dict get $a ratio]] \
                    unit [dict get $sp unit_a] i_out [dict get $sp i_out_a] i_branch [dict get $sp i_branch_a]]
    return [dict create block bias_ref pins {ib_out ib_hg ib_lg ib_trig vdd vss} params $params devices $d groups $groups]
}

# Write sizes.tcl
proc ::bias_ref::write_sizes {sizes file} {
    set fh [open $file.tmp w]
    puts $fh "# Generated by `tool/abs size bias_ref` from specs/bias_ref.tcl; do not edit."
    puts $fh "# Each MOS: model, terminals d g s b, finger width wf and length l in um, fingers nf"
    puts $fh "# per instance, instances m. Each pnpMPA: terminals c b e, emitter w and l in um,"
    puts $fh "# instances m. Each rppd: terminals p n and body, w and l in um. Each cap_cmim:"
    puts $fh "# terminals p n, w and l in um."
    puts $fh "set block [dict get $sizes block]"
    puts $fh "set pins {[dict get $sizes pins]}"
    puts $fh "set params {[dict get $sizes params]}"
    puts $fh "set devices {"
    dict for {name d} [dict get $sizes devices] {
        switch -- [dict get $d model] {
            pnpMPA {
                puts $fh [format "    %-7s {model pnpMPA c %s b %s e %s w %s l %s m %s}" $name \
                              [dict get $d c] [dict get $d b] [dict get $d e] [num [dict get $d w]] [num [dict get $d l]] [dict get $d m]]
            }
            rppd {
                puts $fh [format "    %-7s {model rppd p %s n %s body %s w %s l %s}" $name \
                              [dict get $d p] [dict get $d n] [dict get $d body] [num [dict get $d w]] [grid_um [dict get $d l]]]
            }
            cap_cmim {
                puts $fh [format "    %-7s {model cap_cmim p %s n %s w %s l %s}" $name \
                              [dict get $d p] [dict get $d n] [num [dict get $d w]] [num [dict get $d l]]]
            }
            default {
                puts $fh [format "    %-7s {model %s d %-7s g %-6s s %-5s b %-4s wf %-5s l %-4s nf %-2s m %s}" $name \
                              [dict get $d model] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
                              [num [dict get $d wf]] [num [dict get $d l]] [dict get $d nf] [dict get $d m]]
            }
        }
    }
    puts $fh "}"
    puts $fh "# Drawing groups: the pmos sources, the OTA, the start-up, the bandgap core, the nmos"
    puts $fh "# mirror with its cascoded sinks, and the gate-line filters."
    puts $fh "set groups {"
    dict for {g names} [dict get $sizes groups] {
        puts $fh "    $g {$names}"
    }
    puts $fh "}"
    close $fh
    file rename -force $file.tmp $file
}

# ---------------------------------------------------------------- study

# Worst deviation over POINTS of a predictor CMD (called with a point)
# Returns the signed worst, its point, the least and the greatest deviation, and each
# point's worst.
proc ::bias_ref::sweep {sp cmd points} {
    set rows {}
    set wv {}
    foreach pt $points {
        set dv [deviations $sp [{*}$cmd $pt]]
        set w [worst [dict values $dv]]
        lappend rows [list $pt $w $dv]
        lappend wv $w
    }
    set all [worst $wv]
    set i [lsearch -exact -real $wv $all]
    return [dict create worst $all point [lindex $rows $i 0] least [tcl::mathfunc::min {*}$wv] \
                greatest [tcl::mathfunc::max {*}$wv] rows $rows]
}

# Split the deviation at point PT
# Each part moves one condition of the nominal point to PT's value: the resistor corner,
# the temperature, the supply, the MOS corner and the pnp corner. The rest is what the
# conditions add together.
proc ::bias_ref::split_dev {sp cmd pt} {
    set nom [nominal_point $sp]
    set total [worst_dev $sp [{*}$cmd $pt]]
    set out [dict create total $total]
    set sum 0.0
    foreach {part keys} {res {res} temperature {temp} supply {vdd} mos {process} pnp {hbt}} {
        set p $nom
        foreach k $keys { dict set p $k [dict get $pt $k] }
        dict set p corner $part
        set v [worst_dev $sp [{*}$cmd $p]]
        dict set out $part $v
        set sum [expr {$sum + $v}]
    }
    dict set out rest [expr {$total - $sum}]
    return $out
}

# Predicted loop of the core, one pole at the OTA output
# A rise di of both branch currents moves nb - na by di*(ZB - ZA). The OTA turns that into
# a current into its output, CC and MND's gate integrate it, and MND through MPD moves
# the pmos sources by the same di, so T = (ZB - ZA) gm_pair gm_MND / (s C_no), where RDD
# divides MND's gm by 1 + gm RDD.
proc ::bias_ref::predict_loop {sp a mos pt} {
    variable nmos
    variable pmos
    variable cmim_area
    variable cmim_edge
    set core [core_solve $a $pt]
    set z [core_impedances $a $pt $core]
    set d [dict get $mos devices]
    set u [dict get $sp unit_a]
    set gpair [expr {[dict get $sp gmid_pair] * $u / 2.0}]
    set mnd [dict get $d MND]
    set vdeg [dict get $sp v_degen_v]
    set vg [::gmid::vgs_for_idw $nmos tt 27 [dict get $mnd l] [expr {[dict get $core i] / [wtot $mnd]}] 1.0 $vdeg]
    set lk [::gmid::lookup $nmos tt 27 [dict get $mnd l] $vg 1.0 $vdeg]
    set gm [expr {[dict get $lk gmid] * [dict get $core i]}]
    set gmnd [expr {$gm / (1.0 + $gm * [dict get $mos r_degen_mnd])}]
    set cg [expr {[dict get $lk cgg] * [wtot $mnd]}]
    set s [dict get $sp cc_um]
    set cc [expr {$cmim_area * $s * $s + $cmim_edge * 4 * $s}]
    set c [expr {$cc + $cg}]
    set dz [expr {[dict get $z zb] - [dict get $z za]}]
    set fu [expr {$dz * $gpair * $gmnd / (2 * acos(-1) * $c)}]
    return [dict create za [dict get $z za] zb [dict get $z zb] gm_pair $gpair gm_mnd $gmnd c_no $c fu $fu]
}

# Current of the start-up's pull-up MSP, its gate at vss, at VSD
# MSP is longer than the tables reach, so its current is taken at their longest L and
# scaled as 1/L.
proc ::bias_ref::msp_current {msp proc temp vdd vsd} {
    variable pmos
    set lmax [lindex [dict get $::gmid::lengths $pmos] end]
    set l [dict get $msp l]
    return [expr {[::gmid::idw $pmos $proc $temp [expr {min($l, $lmax)}] $vdd $vsd 0] * [wtot $msp] * min($l, $lmax) / $l}]
}

# Supply current of bias_ref itself at tt, outputs excluded
# The core branches, MPD and MP3 carry i_core_a each, MP4 and the tail one unit each, and
# the start-up's copy MSF msf_units. MSP conducts with st held low.
proc ::bias_ref::own_current {sp mos} {
    set vdd [dict get $sp vdd_nom_v]
    set isp [msp_current [dict get $mos devices MSP] tt 27 $vdd $vdd]
    return [expr {4 * [dict get $sp i_core_a] + (2 + [dict get $sp msf_units]) * [dict get $sp unit_a] + $isp}]
}

# Lowest pin voltage each output's cascode needs, at tt, 27 C
proc ::bias_ref::compliance {sp mos} {
    variable nmos
    set d [dict get $mos devices]
    set mc [dict get $d MCOUT]
    set vdsm [dict get $sp vds_mir_v]
    set idw [expr {[dict get $sp unit_a] / ([dict get $mc wf] * [dict get $mc nf])}]
    set vgs [::gmid::vgs_for_idw $nmos tt 27 [dict get $mc l] $idw 0.5 $vdsm]
    set vdsat [dict get [::gmid::lookup $nmos tt 27 [dict get $mc l] $vgs 0.5 $vdsm] vdsat]
    return [expr {$vdsm + $vdsat}]
}

# List what the sizes miss of the block's own limits
# OWN is the supply current of bias_ref itself at tt and VMIN the lowest output voltage of
# a cascoded sink, both as the tool predicts them.
proc ::bias_ref::limit_fails {sp own vmin} {
    foreach v [list $own $vmin] {
        if {![::ngspice::is_number $v]} { error "limit_fails: '$v' is not a number" }
    }
    set out {}
    if {$own > [dict get $sp own_max_a]} {
        lappend out [format "own supply current %.1f uA > %.1f uA" [expr {$own * 1e6}] [expr {[dict get $sp own_max_a] * 1e6}]]
    }
    if {$vmin > [dict get $sp branch_min_v]} {
        lappend out [format "lowest output voltage %.3f V > %.3f V, the branches' compliance" $vmin [dict get $sp branch_min_v]]
    }
    return $out
}

# Size bias_ref: both candidates, the study, sizes.tcl and sizing.md
proc ::bias_ref::size {} {
    set sp [load_spec]
    check_ib_out $sp
    set a [size_core $sp]
    foreach k {l_r1a l_r1b l_r2 l_rs} { dict set a $k [grid_um [dict get $a $k]] }
    set mos [size_mos $sp]
    set corners [read_corners]
    set points [points $sp $corners]
    set cmd_a [list ::bias_ref::predict $sp $a $mos]
    set study_a [sweep $sp $cmd_a $points]
    dict set study_a split [split_dev $sp $cmd_a [dict get $study_a point]]
    set b [size_beta $sp]
    set cmd_b [list ::bias_ref::beta_predict $sp $b]
    set study_b [sweep $sp $cmd_b $points]
    dict set study_b split [split_dev $sp $cmd_b [dict get $study_b point]]
    set nom [nominal_point $sp]
    set pred_nom [predict $sp $a $mos $nom]
    set loop [predict_loop $sp $a $mos $nom]
    set own [own_current $sp $mos]
    set vmin [compliance $sp $mos]
    set sizes [sizes_dict $sp $a $mos]
    set budget [mismatch_budget $sp $sizes]
    set thresholds [start_thresholds $sp $sizes $corners]
    set fails [concat [limit_fails $sp $own $vmin] [sigma_fails $sp [dict get $budget outputs]] [start_fails $sp $thresholds]]
    if {[llength $fails]} { error "size bias_ref: [join $fails {; }]" }

    set dir [file join $::abs::root designs bias_ref]
    file mkdir $dir
    write_sizes $sizes [file join $dir sizes.tcl]
    set md [sizing_md $sp $a $b $mos $study_a $study_b $pred_nom $loop $own $vmin $points]
    append md [budget_md $sp $sizes $budget $thresholds]
    set fh [open [file join $dir sizing.md] w]
    puts -nonewline $fh $md
    close $fh

    puts "size bias_ref: A worst [format %+.2f [dict get $study_a worst]] % ([pt_name [dict get $study_a point]]), B worst [format %+.2f [dict get $study_b worst]] % ([pt_name [dict get $study_b point]])"
    puts "size bias_ref: predicted mismatch sigma [format %.3f [tcl::mathfunc::max {*}[dict values [dict get $budget outputs]]]] % at most, estimated area [format %.0f [area_estimate [areas $sizes]]] um2"
    puts "size bias_ref: wrote designs/bias_ref/sizes.tcl and sizing.md"
}

proc ::bias_ref::pct {v} {
    return [format %+.2f $v]
}

# Write sizing.md
proc ::bias_ref::sizing_md {sp a b mos study_a study_b pred_nom loop own vmin points} {
    variable outputs
    set lim [dict get $sp dev_max_pct]
    set t "<!-- Generated by `tool/abs size bias_ref` from specs/bias_ref.tcl and the kit tables; do not edit. -->\n"
    append t "# bias_ref sizing\n\n"
    append t "bias_ref sinks IB/n = [num [expr {[dict get $sp i_out_a] * 1e6}]] uA from the input stage's diode MIBD on ib_out and\n"
    append t "[num [expr {[dict get $sp i_branch_a] * 1e6}]] uA on each of ib_hg, ib_lg and ib_trig. The tool sizes two references for it from their\n"
    append t "equations, with the gm/ID tables for the MOS devices and its own tables of the kit's pnpMPA\n"
    append t "(VEB against emitter current at each hbt corner, every 5 C) and rppd (resistance per um and\n"
    append t "head resistance at each res corner). It predicts every output at the [llength $points] points of row 4\n"
    append t "(the nine corners at [join [dict get $sp temps_c] {, }] C and [dict get $sp vdd_min_v], [dict get $sp vdd_nom_v] and [dict get $sp vdd_max_v] V).\n\n"
    append t "- A, a current-mode bandgap (Banba): Q1 and [dict get $a n_pnp] x Q2 (pnpMPA), R1A across Q1, R1B across R2 and Q2, and\n"
    append t "  pmos sources held at equal voltages by a pmos-input OTA. Its current is VEB/R1 + VT ln(N)/R2.\n"
    append t "- B, a beta multiplier: MB1, MB2 [dict get $b k] times wider, and RB (rppd) under MB2. Its current goes as 1/(mu R^2)\n"
    append t "  in strong inversion and as VT/R in weak inversion.\n\n"
    append t "A is drawn. B's current follows the MOS mobility and the resistor squared, so it spends more than\n"
    append t "row 4 allows on the resistor corner and temperature alone.\n\n"

    append t "## Both candidates over the [llength $points] points\n\n"
    append t "| figure | A: Banba | B: beta multiplier |\n|---|---|---|\n"
    append t "| worst deviation | [pct [dict get $study_a worst]] % at [pt_name [dict get $study_a point]] | [pct [dict get $study_b worst]] % at [pt_name [dict get $study_b point]] |\n"
    append t "| least .. greatest | [pct [dict get $study_a least]] .. [pct [dict get $study_a greatest]] % | [pct [dict get $study_b least]] .. [pct [dict get $study_b greatest]] % |\n"
    foreach {part label} {res "resistor corner" temperature "temperature" supply "supply" mos "MOS corner" pnp "pnp corner" rest "together (rest)"} {
        append t "| split: $label | [pct [dict get $study_a split $part]] % | [pct [dict get $study_b split $part]] % |\n"
    }
    set ok_a [expr {[dict get $study_a least] >= -$lim && [dict get $study_a greatest] <= $lim}]
    set ok_b [expr {[dict get $study_b least] >= -$lim && [dict get $study_b greatest] <= $lim}]
    append t "| row 4, within +-$lim % | [expr {$ok_a ? "met" : "missed"}] | [expr {$ok_b ? "met" : "missed"}] |\n\n"
    append t "Each part of the split moves one condition of the nominal point (tt, 27 C, [dict get $sp vdd_nom_v] V, res and hbt\n"
    append t "typ) to the worst point's value. The OTA's offset and the loop's finite gain are not in the prediction.\n\n"

    set r0 [::kitdev::rppd typ 27 [dict get $a r_w] 100.0]
    append t "## Resistor floor\n\n"
    append t "| res corner | R of a [dict get $a r_w] um x 100 um rppd at 27 C | 1/R current | mean TC from -40 to 85 C |\n|---|---|---|---|\n"
    foreach c {bcs typ wcs} {
        set r [::kitdev::rppd $c 27 [dict get $a r_w] 100.0]
        set tc [expr {([::kitdev::rppd $c 85 [dict get $a r_w] 100.0] - [::kitdev::rppd $c -40 [dict get $a r_w] 100.0]) / ($r * 125.0)}]
        append t "| $c | [num [expr {$r / 1e3}]] kohm | [pct [expr {100.0 * ($r0 / $r - 1.0)}]] % | [format %.0f [expr {$tc * 1e6}]] ppm/K |\n"
    }
    append t "\nAny current that goes as 1/R spends these on the resistor alone, and row 4 leaves the rest\n"
    append t "of +-$lim % for temperature, supply and the MOS and pnp corners.\n\n"
    set nom [nominal_point $sp]
    set core [core_solve $a $nom]
    set ie1 [dict get $core ie1]
    append t "VEB of one pnpMPA at Q1's emitter current at tt, [num [expr {$ie1 * 1e6}]] uA, from the pnpMPA table:\n\n"
    append t "| hbt corner | -40 C | 27 C | 85 C |\n|---|---|---|---|\n"
    foreach c {bcs typ wcs} {
        append t "| $c |"
        foreach temp {-40 27 85} {
            append t " [format %.4f [::kitdev::veb $c $temp $ie1]] V |"
        }
        append t "\n"
    }
    append t "\n"

    append t "## Candidate A\n\n"
    append t "| device | value | at tt, 27 C |\n|---|---|---|\n"
    foreach {name key wkey} {R1A r1a r_w R1B r1b r_w R2 r2 r_w RSA rs rs_w RSB rs rs_w} {
        set l [dict get $a l_$key]
        set w [dict get $a $wkey]
        append t "| $name | rppd $w x $l um | [num [expr {[::kitdev::rppd typ 27 $w $l] / 1e3}]] kohm |\n"
    }
    append t "| Q1, Q2 | pnpMPA [dict get $sp pnp_w_um] x [dict get $sp pnp_l_um] um, 1 and [dict get $a n_pnp] | |\n"
    append t "| R1A/R2 | [num [dict get $a ratio]] | equal current at tt, [join [dict get $sp flat_temps_c] { and }] C |\n"
    append t "| R1B/R1A | [dict get $sp r1b_ratio] | VB under VA while the pnps are off |\n\n"
    append t "At tt, 27 C the core carries [num [expr {[dict get $core i] * 1e6}]] uA in each branch with VA = [format %.4f [dict get $core va]] V,\n"
    append t "IE1 = [num [expr {[dict get $core ie1] * 1e6}]] uA and IE2 = [num [expr {[dict get $core ie2] * 1e6}]] uA. Predicted outputs at [dict get $sp vdd_nom_v] V:\n\n"
    append t "| output | predicted | nominal | deviation |\n|---|---|---|---|\n"
    foreach {k o} $outputs {
        set v [dict get $pred_nom $k]
        set n [dict get $sp [dict get $o nominal]]
        append t "| [dict get $o pin] | [format %.3f [expr {$v * 1e6}]] uA | [num [expr {$n * 1e6}]] uA | [pct [expr {100.0 * ($v / $n - 1)}]] % |\n"
    }
    append t "\nCore current at tt and [dict get $sp vdd_nom_v] V over temperature:\n\n| temperature | core current | against 27 C |\n|---|---|---|\n"
    set i27 [dict get $core i]
    foreach temp {-40 -20 0 20 27 40 60 85} {
        set i [dict get [core_solve $a [dict replace $nom temp $temp]] i]
        append t "| $temp C | [format %.3f [expr {$i * 1e6}]] uA | [pct [expr {100.0 * ($i / $i27 - 1)}]] % |\n"
    }
    append t "\n| figure | predicted |\n|---|---|\n"
    append t "| loop unity-gain frequency, one pole at the OTA output | [num [expr {[dict get $loop fu] / 1e6}]] MHz |\n"
    append t "| ZB - ZA | [num [expr {([dict get $loop zb] - [dict get $loop za]) / 1e3}]] kohm |\n"
    append t "| capacitance at the OTA output | [num [expr {[dict get $loop c_no] * 1e12}]] pF |\n"
    append t "| own supply current at tt, outputs excluded | [num [expr {$own * 1e6}]] uA (at most [num [expr {[dict get $sp own_max_a] * 1e6}]] uA) |\n"
    append t "| lowest output voltage of a cascoded sink | [format %.2f $vmin] V (compliance from [dict get $sp branch_min_v] V) |\n\n"

    append t "Predicted worst deviation of A at each corner and temperature, at [dict get $sp vdd_min_v], [dict get $sp vdd_nom_v] and [dict get $sp vdd_max_v] V:\n\n"
    append t "| corner | temperature | [dict get $sp vdd_min_v] V | [dict get $sp vdd_nom_v] V | [dict get $sp vdd_max_v] V |\n|---|---|---|---|---|\n"
    set rows [dict get $study_a rows]
    for {set i 0} {$i < [llength $rows]} {incr i 3} {
        set pt [lindex $rows $i 0]
        append t "| [dict get $pt corner] | [dict get $pt temp] C | [pct [lindex $rows $i 1]] % | [pct [lindex $rows [expr {$i+1}] 1]] % | [pct [lindex $rows [expr {$i+2}] 1]] % |\n"
    }

    append t "\n## Candidate B\n\n"
    append t "MB1 is [num [dict get $b w1]] / [dict get $b l] um at (gm/ID) [dict get $sp beta_gmid] /V and [num [expr {[dict get $sp i_core_a] * 1e6}]] uA, MB2 [dict get $b k] times wider,\n"
    append t "RB an rppd [dict get $b r_w] x [grid_um [dict get $b l_rb]] um ([num [expr {[::kitdev::rppd typ 27 [dict get $b r_w] [dict get $b l_rb]] / 1e3}]] kohm at tt). Predicted worst deviation at each corner:\n\n"
    append t "| corner | least | greatest |\n|---|---|---|\n"
    set per {}
    foreach r [dict get $study_b rows] {
        lassign $r pt w
        dict lappend per [dict get $pt corner] $w
    }
    dict for {c ws} $per {
        append t "| $c | [pct [tcl::mathfunc::min {*}$ws]] % | [pct [tcl::mathfunc::max {*}$ws]] % |\n"
    }
    return $t
}

# ---------------------------------------------------------------- bench runs outside sign-off

# Make a bench deck run alone at a point, with its res, cap and hbt corners
# A point without a cap corner takes its res corner, as the specification's corners pair them.
proc ::bias_ref::standalone {text pt} {
    set cap [expr {[dict exists $pt cap] ? [dict get $pt cap] : [dict get $pt res]}]
    set libs [list cornerRES.lib res_[dict get $pt res] cornerCAP.lib cap_$cap cornerHBT.lib hbt_[dict get $pt hbt]]
    return [::ngspice::standalone $text $::abs::root [dict get $pt process] [dict get $pt temp] [dict get $pt vdd] $libs]
}

# Run one point of a bench, a worker of run_points
# IN holds the deck path, the point and the run folder; OUT gets the printed figures.
proc ::bias_ref::job {kind in out} {
    if {$kind ne "point"} { error "bias_ref job: unknown kind '$kind'" }
    set d [::abs::slurp $in]
    foreach key {deck point dir} {
        if {![dict exists $d $key]} { error "bias_ref job: $in has no '$key'" }
    }
    set text [standalone [::abs::slurp [dict get $d deck]] [dict get $d point]]
    set log [::ngspice::run_deck [dict get $d dir] $text]
    set fh [open $out.tmp w]
    puts $fh [::ngspice::parse_values $log]
    close $fh
    file rename -force $out.tmp $out
}

# Run DECK at every point of POINTS under DIR, return each point's figures
# A run that fails or prints none of NAMES fails the whole call.
proc ::bias_ref::run_points {deck points dir names} {
    file delete -force $dir
    file mkdir $dir
    set todo {}
    set i 0
    foreach pt $points {
        set run [file join $dir p$i]
        set in [file join $dir p$i.in]
        set fh [open $in w]
        puts $fh [dict create deck [file normalize $deck] point $pt dir $run]
        close $fh
        lappend todo [list job bias_ref point $in [file join $dir p$i.out]]
        incr i
    }
    set failed [::jobs::run $todo [::jobs::count]]
    if {[llength $failed]} { error "bias_ref: [llength $failed] runs of $deck failed:\n[join $failed \n]" }
    set out {}
    for {set i 0} {$i < [llength $points]} {incr i} {
        set v [::abs::slurp [file join $dir p$i.out]]
        foreach n $names {
            if {![dict exists $v $n]} { error "bias_ref: the run of $deck at [pt_name [lindex $points $i]] printed no $n" }
        }
        lappend out $v
    }
    return $out
}

# Run the crossings that the locked corners do not hold
# tt MOS with res bcs and hbt wcs, and with res wcs and hbt bcs, at the row's extreme
# temperatures and supplies, through the iref and startup benches. Writes crossings.md.
proc ::bias_ref::crossings {} {
    set sp [load_spec]
    set sizes [::spec::load_sizes [sizesfile]]
    set points {}
    foreach {res hbt} {bcs wcs wcs bcs} {
        foreach temp [list [lindex [dict get $sp temps_c] 0] [lindex [dict get $sp temps_c] end]] {
            foreach vdd [list [dict get $sp vdd_min_v] [dict get $sp vdd_max_v]] {
                lappend points [dict create corner "tt res $res hbt $hbt" process tt res $res cap $res hbt $hbt temp $temp vdd $vdd]
            }
        }
    }
    set a [drawn_core $sizes]
    set mos [dict create devices [dict get $sizes devices]]
    set dir [file join $::abs::root build crossings]
    set iref [run_points [file join $::abs::root build benches iref.spice] $points [file join $dir iref] {dev_pct ripple_pct}]
    set start [run_points [file join $::abs::root build benches startup.spice] $points [file join $dir startup] {dev_pct}]
    set lim [dict get $sp dev_max_pct]
    set t "<!-- Generated by `tool/abs crossings bias_ref` from ngspice runs of build/benches/iref.spice and startup.spice on the schematic; do not edit. -->\n"
    append t "# bias_ref crossings\n\n"
    append t "The nine corners of the specification pair each MOS corner with one resistor and one pnp corner.\n"
    append t "These runs cross tt MOS with the two resistor and pnp extremes that no corner pairs, on the\n"
    append t "schematic, through the iref and startup benches. They run outside CI.\n\n"
    append t "| res | hbt | temperature | supply | predicted | iref dev_pct | iref ripple_pct | startup dev_pct | row 4 |\n|---|---|---|---|---|---|---|---|---|\n"
    set miss 0
    foreach pt $points vi $iref vs $start {
        set pred [worst_dev $sp [predict $sp $a $mos $pt]]
        set di [dict get $vi dev_pct]
        set ds [dict get $vs dev_pct]
        set ok [expr {[within $di $lim] && [within $ds $lim] && [dict get $vi ripple_pct] <= [dict get $sp ripple_max_pct]}]
        if {!$ok} { incr miss }
        append t "| [dict get $pt res] | [dict get $pt hbt] | [dict get $pt temp] C | [dict get $pt vdd] V | [pct $pred] % | [pct $di] % | [format %.3f [dict get $vi ripple_pct]] % | [pct $ds] % | [expr {$ok ? "met" : "missed"}] |\n"
    }
    append t "\n[expr {$miss ? "$miss of [llength $points] crossings miss row 4 or the ripple row." : "Every crossing meets row 4 and the ripple row."}]\n"
    set f [file join $::abs::root designs bias_ref crossings.md]
    set fh [open $f w]
    puts -nonewline $fh $t
    close $fh
    puts "crossings bias_ref: wrote designs/bias_ref/crossings.md ($miss misses)"
}

# Candidate A as sizes.tcl draws it, as core_solve takes it
proc ::bias_ref::drawn_core {sizes} {
    set d [dict get $sizes devices]
    set a [dict create r_w [dict get $d R1A w] rs_w [dict get $d RSA w] n_pnp [dict get $d Q2 m]]
    foreach {name key} {R1A r1a R1B r1b R2 r2 RSA rs} {
        dict set a l_$key [dict get $d $name l]
    }
    return $a
}
