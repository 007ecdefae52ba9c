# Direct ngspice runs of one device
namespace eval ::gmid {
    # Sweep |VDS| from, to and by these, in V
    variable sweep_vds {0.1 3.6 0.01}
}

# Sweep |VDS| of DEV at each |VGS| of VGS_LIST and at |VSB| in one ngspice run in DIR.
# Returns a dict from each VGS to its rows {vds id gm gds}, per um of width.
proc ::gmid::direct_sweep {dir dev corner temp l vsb vgs_list} {
    variable sweep_vds
    variable w_um
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set inst "@n.xm1.n$dev"
    lassign $sweep_vds v0 v1 dv
    set t "* direct VDS sweep for the table report: $dev at $corner, [::gmid::fmt $temp] C, L [::gmid::fmt $l] um, |VSB| $vsb V\n"
    append t [::gmid::device_deck $dev $corner $temp $l]
    append t ".control\nset num_threads=1\nset wr_singlescale\nset numdgt=8\n"
    append t "alter vb dc = [::gmid::fmt [expr {-$sg * $vsb}]]\n"
    set i 0
    foreach vgs $vgs_list {
        append t "alter vg dc = [::gmid::fmt [expr {$sg * $vgs}]]\n"
        append t "save v(d) ${inst}\[ids\] ${inst}\[gm\] ${inst}\[gds\]\n"
        append t "dc vd [::gmid::fmt [expr {$sg * $v0}]] [::gmid::fmt [expr {$sg * $v1}]] [::gmid::fmt [expr {$sg * $dv}]]\n"
        append t "let vds = abs(v(d))\nlet id = ${inst}\[ids\] / $w_um\nlet gm = ${inst}\[gm\] / $w_um\nlet gds = ${inst}\[gds\] / $w_um\n"
        append t "setscale vds\nwrdata sweep$i.txt id gm gds\ndestroy all\n"
        incr i
    }
    append t ".endc\n.end\n"
    ::ngspice::run_deck $dir $t
    set out [dict create]
    set i 0
    foreach vgs $vgs_list {
        set f [file join $dir sweep$i.txt]
        set rows [string trim [::abs::slurp $f]]
        set want [expr {int(round(($v1 - $v0) / $dv)) + 1}]
        if {[llength $rows] != 4 * $want} {
            error "direct sweep $f holds [llength $rows] numbers, not 4 for each of $want points"
        }
        dict set out $vgs $rows
        incr i
    }
    return $out
}

# Run one op of DEV at L (um) for each {|VGS| |VDS| |VSB|} of POINTS in one ngspice run
# in DIR. Returns a list of dicts with id gm gmb gds (per um of width), cgg cgs cgd (per
# um, overlaps included, as in the tables), vth and vdsat.
proc ::gmid::direct_ops {dir dev corner temp l points} {
    variable w_um
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set i "@n.xm1.n$dev"
    set t "* direct ops for the gm/ID checks: $dev at $corner, [::gmid::fmt $temp] C, L [::gmid::fmt $l] um\n"
    append t [::gmid::device_deck $dev $corner $temp $l]
    append t ".control\nset num_threads=1\n"
    set k 0
    foreach p $points {
        lassign $p vgs vds vsb
        append t "alter vg dc = [expr {$sg * $vgs}]\nalter vd dc = [expr {$sg * $vds}]\nalter vb dc = [expr {-$sg * $vsb}]\nop\n"
        append t "let id_$k = $i\[ids\] / $w_um\nlet gm_$k = $i\[gm\] / $w_um\nlet gmb_$k = $i\[gmb\] / $w_um\nlet gds_$k = $i\[gds\] / $w_um\n"
        append t "let cgg_$k = ($i\[cgg\] + $i\[cgsol\] + $i\[cgdol\] + $i\[lp_cgbov\]) / $w_um\n"
        append t "let cgs_$k = ($i\[cgs\] + $i\[cgsol\]) / $w_um\nlet cgd_$k = ($i\[cgd\] + $i\[cgdol\]) / $w_um\n"
        append t "let vth_$k = $i\[vth\]\nlet vdsat_$k = $i\[vdss\]\n"
        append t "print id_$k gm_$k gmb_$k gds_$k cgg_$k cgs_$k cgd_$k vth_$k vdsat_$k\n"
        incr k
    }
    append t ".endc\n.end\n"
    set v [::ngspice::parse_values [::ngspice::run_deck $dir $t]]
    set out {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        set d [dict create]
        foreach q {id gm gmb gds cgg cgs cgd vth vdsat} {
            if {![dict exists $v ${q}_$k]} {
                error "direct op $k of $dev in $dir printed no $q"
            }
            dict set d $q [dict get $v ${q}_$k]
        }
        lappend out $d
    }
    return $out
}
