# input_stage sizing search
namespace eval ::input_stage {
    # Set the search's work folder under build/
    variable search_dir {build size input_stage}
}

# ---------------------------------------------------------------- candidates

# Name a candidate
proc ::input_stage::cand_name {cand} {
    return [format "IB %.0f uA, k %s, (gm/ID)1 %s at L1 %s, (gm/ID)4 %s at L4 %s, mirror %s /V at L %s" \
                [expr {[dict get $cand ib] * 1e6}] [dict get $cand k] [dict get $cand gmid1] [dict get $cand l1] \
                [dict get $cand gmid4] [dict get $cand l4] [dict get $cand gmid_mir] [dict get $cand l_mir]]
}

proc ::input_stage::family_name {fam} {
    return [format "k %s, L1 %s um, L4 %s um" [dict get $fam k] [dict get $fam l1] [dict get $fam l4]]
}

# Get the channel's supply current of an op, A
# The op's own currents (IB, M3, MIBD, the cascode bias and the copies) count with
# bias_ref's own current and its three branch outputs, which scale with IB's spread as
# the op's sink on ib does.
proc ::input_stage::channel_current {sp op scale} {
    return [expr {[dict get $op itot] + $scale * ([dict get $sp iref_own_a] + 3.0 * [dict get $sp ib_branch_a])}]
}

# Get the least channel current a candidate can draw, A
# The copies, M3 and the bias branches at their nominal ratios give a floor that no op
# goes under, so a candidate above the budget here needs no op.
proc ::input_stage::current_floor {sp ib k} {
    set c [expr {[dict get $sp c_hg] + [dict get $sp c_lg] + [dict get $sp c_trig]}]
    set n [dict get $sp n_ibd]
    set scale [expr {1.0 + [dict get $sp ib_tol]}]
    return [channel_current $sp [dict create itot [expr {$scale * $ib * (1.0 + $k + $c + 1.5 / $n)}]] $scale]
}

# Choose the mirror unit at each gm/ID
# For IB and each gm/ID of the search, the shortest L of search_l_mir_um whose copies
# keep sigma within copy_sigma_max_pct. A copy's sigma adds its own and M2's in
# quadrature. Returns a list of {gmid_mir l_mir sigma} and the gm/ID values that reached
# no L.
proc ::input_stage::mirror_choices {sp ib k} {
    variable nmos
    set cs [list [dict get $sp c_hg] [dict get $sp c_lg] [dict get $sp c_trig]]
    set u [mirror_units $k $cs]
    set out {}
    set none {}
    foreach g [dict get $sp search_gmid_mir] {
        set found 0
        foreach l [lsort -real [dict get $sp search_l_mir_um]] {
            set r [bias_point $nmos tt 27 $l $g [dict get $sp vds_mir_v] 0]
            lassign [split_width [expr {$ib / $u / [dict get $r idw]}] [dict get $sp wf_max_um]] wf nf m
            if {$m != 1} continue
            set unit [dict create model $nmos wf $wf nf $nf l $l]
            set master [current_sigma [dict replace $unit m $u] $g]
            set sigma 0.0
            foreach c $cs {
                set copy [current_sigma [dict replace $unit m [expr {round($c * $u)}]] $g]
                set sigma [expr {max($sigma, hypot([dict get $copy i], [dict get $master i]))}]
            }
            if {$sigma <= [dict get $sp copy_sigma_max_pct]} {
                lappend out [list $g $l $sigma]
                set found 1
                break
            }
        }
        if {!$found} { lappend none $g }
    }
    return [list $out $none]
}

# List the search's families and candidates
# Returns a list of families, each a dict of its variables, its candidates and the
# reasons of those rejected before any op.
proc ::input_stage::search_families {sp} {
    set budget [expr {[dict get $sp idd_budget_ma] * 1e-3}]
    set fams {}
    foreach k [dict get $sp search_k] {
        foreach l1 [dict get $sp search_l_m1_um] {
            foreach l4 [dict get $sp search_l_m4_um] {
                set cands {}
                set rejected {}
                foreach ib [dict get $sp search_ib_a] {
                    set floor [current_floor $sp $ib $k]
                    set nper [expr {[llength [dict get $sp search_gmid_m1]] * [llength [dict get $sp search_lf_ratio]]
                                    * [llength [dict get $sp search_gmid_mir]]}]
                    if {$floor > $budget} {
                        lappend rejected [list "budget: at least [format %.0f [expr {$floor * 1e6}]] uA" $nper]
                        continue
                    }
                    lassign [mirror_choices $sp $ib $k] mirrors none
                    foreach g $none {
                        lappend rejected [list "row 6: no mirror L at gm/ID $g keeps sigma within [dict get $sp copy_sigma_max_pct] %" \
                                              [expr {$nper / [llength [dict get $sp search_gmid_mir]]}]]
                    }
                    foreach mir $mirrors {
                        lassign $mir gm lm
                        foreach g1 [dict get $sp search_gmid_m1] {
                            foreach r [dict get $sp search_lf_ratio] {
                                set g4 [format %.2f [expr {$g1 / $r}]]
                                lappend cands [dict create ib $ib k $k gmid1 $g1 l1 $l1 gmid4 $g4 l4 $l4 gmid_mir $gm l_mir $lm r $r]
                            }
                        }
                    }
                }
                lappend fams [dict create k $k l1 $l1 l4 $l4 cands $cands rejected $rejected]
            }
        }
    }
    return $fams
}

# ---------------------------------------------------------------- margins and ranking

# Compute each figure's headroom against its limit
# A headroom is the limit over the figure, less 1, so 0 sits on the limit: Zin as zmax/Z,
# the span as span/span_min, the current as budget/I, and Lf through 1 - Lf, the share
# that Rin keeps, as (1 - Lf)/(1 - lf_max). FIG holds any of zin, lf, span and itot.
proc ::input_stage::margins {sp fig} {
    set out {}
    if {[dict exists $fig zin]} {
        dict set out zin [expr {[dict get $sp zin_max_ohm] / [dict get $fig zin] - 1.0}]
    }
    if {[dict exists $fig lf]} {
        dict set out lf [expr {(1.0 - [dict get $fig lf]) / (1.0 - [dict get $sp lf_max]) - 1.0}]
    }
    if {[dict exists $fig span]} {
        dict set out span [expr {[dict get $fig span] / [dict get $sp span_min_v] - 1.0}]
    }
    if {[dict exists $fig itot]} {
        dict set out current [expr {[dict get $sp idd_budget_ma] * 1e-3 / [dict get $fig itot] - 1.0}]
    }
    return $out
}

# Get the least headroom of a margins dict
proc ::input_stage::score {m} {
    return [tcl::mathfunc::min {*}[dict values $m]]
}

# Check a fully checked candidate against the acceptance limits
# S holds span (least over the corners), lf (greatest over the spans), zin_nom (greatest
# at the nominal VDAC), nom_ok (1 when that step counts at every corner), itot (A),
# sigma and sys (%, the branches' largest sigma and largest systematic magnitude).
# Returns the failures, empty when accepted.
proc ::input_stage::accept {sp s} {
    set bad {}
    foreach key {span lf zin_nom nom_ok itot sigma sys} {
        if {![dict exists $s $key] || ![string is double -strict [dict get $s $key]]} {
            error "acceptance: figure '$key' is missing or not a number"
        }
    }
    set at [expr {[dict exists $s where] ? [dict get $s where] : {}}]
    if {[dict get $s span] < [dict get $sp span_min_v]} {
        lappend bad [format "span %.2f V < %s V%s" [dict get $s span] [dict get $sp span_min_v] [where $at span]]
    }
    if {[dict get $s lf] > [dict get $sp lf_max]} {
        lappend bad [format "Lf %.3f > %s%s" [dict get $s lf] [dict get $sp lf_max] [where $at lf]]
    }
    if {[dict get $s zin_nom] > [dict get $sp zin_max_ohm] || ![dict get $s nom_ok]} {
        lappend bad [format "nominal VDAC outside the span, |Zin| %.1f ohm%s" [dict get $s zin_nom] [where $at zin_nom]]
    }
    set budget [expr {[dict get $sp idd_budget_ma] * 1e-3}]
    if {[dict get $s itot] > $budget} {
        lappend bad [format "current %.1f uA > %.0f uA" [expr {[dict get $s itot] * 1e6}] [expr {$budget * 1e6}]]
    }
    if {[dict get $s sigma] > [dict get $sp copy_sigma_max_pct]} {
        lappend bad [format "copy sigma %.3f %% > %s %%" [dict get $s sigma] [dict get $sp copy_sigma_max_pct]]
    }
    if {abs([dict get $s sys]) >= [dict get $sp copy_sys_max_pct]} {
        lappend bad [format "systematic copy error %+.3f %%, not under %s %%" [dict get $s sys] [dict get $sp copy_sys_max_pct]]
    }
    set worst [expr {abs([dict get $s sys]) + [dict get $sp copy_sigma_k] * [dict get $s sigma]}]
    if {$worst > [dict get $sp copy_err_max_pct]} {
        lappend bad [format "copy |systematic| + %s sigma %.3f %% > %s %%" [dict get $sp copy_sigma_k] $worst [dict get $sp copy_err_max_pct]]
    }
    return $bad
}

proc ::input_stage::where {at key} {
    if {[dict exists $at $key]} { return " at [dict get $at $key]" }
    return ""
}

# Rank candidates, best first
# Each item is a dict with name, margins (the headroom of each figure), area (um2) and
# itot (A). Margins are compared least first, each rounded to 0.01, then the next least,
# so that of two candidates with the same worst figure the one with more room elsewhere
# ranks first. Then the smaller gate area, the lower current and the name decide, so
# that the order of the list given never changes the result.
proc ::input_stage::rank {items} {
    set keyed {}
    foreach item $items {
        foreach key {name margins area itot} {
            if {![dict exists $item $key]} { error "rank: an item has no '$key'" }
        }
        foreach key {area itot} {
            if {![string is double -strict [dict get $item $key]]} {
                error "rank: [dict get $item name] has a '$key' that is not a number: '[dict get $item $key]'"
            }
        }
        set ms {}
        foreach m [dict values [dict get $item margins]] {
            if {![string is double -strict $m]} {
                error "rank: [dict get $item name] has a margin that is not a number: '$m'"
            }
            lappend ms [expr {round($m * 100.0)}]
        }
        if {[llength $ms] == 0} { error "rank: [dict get $item name] has no margins" }
        lappend keyed [list [lsort -integer $ms] $item]
    }
    return [lmap k [lsort -command ::input_stage::rank_compare $keyed] {lindex $k 1}]
}

proc ::input_stage::rank_compare {a b} {
    foreach x [lindex $a 0] y [lindex $b 0] {
        if {$x eq "" || $y eq ""} break
        if {$x > $y} { return -1 }
        if {$x < $y} { return 1 }
    }
    set a [lindex $a 1]
    set b [lindex $b 1]
    foreach key {area itot} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return [string compare [dict get $a name] [dict get $b name]]
}

# Sum gate area W*L over every device, um2
proc ::input_stage::gate_area {sizes} {
    set a 0.0
    dict for {name d} [dict get $sizes devices] {
        set a [expr {$a + [wtot $d] * [dict get $d l]}]
    }
    return $a
}

# ---------------------------------------------------------------- screen

# Screen a candidate at tt, 27 C
# At the least supply with IB at its low end, the top of the span is placed where MIB
# keeps its saturation margin, and the bottom the least span lower. Both ends and the
# nominal VDAC must count, and the channel current at ff, 27 C, the greatest supply and
# IB at its high end must meet the budget. Returns ok, why, score, the figures and the
# last op's node voltages for the next candidate's start.
proc ::input_stage::screen {sp cand {start {}}} {
    set res [dict create ok 0 why "" score {} cand $cand start {}]
    if {[catch {candidate_sizes $sp $cand} sizes]} {
        return [reject $res {sizing} "sizing: $sizes"]
    }
    set w1 [wtot [dict get $sizes devices M1]]
    if {$w1 > [dict get $sp w_m1_max_um]} {
        return [reject $res "M1 wider than [dict get $sp w_m1_max_um] um" [format "M1 %.0f um wide" $w1]]
    }
    set vdd [dict get $sp vdd_min_v]
    set tol [dict get $sp ib_tol]
    set ibs [expr {[dict get $cand ib] / [dict get $sp n_ibd] * (1.0 - $tol)}]
    set vnom [dict get $sp vdac_nom_v]
    set f [dict get $sp f_zin_hz]
    set keep {vib vcas vin vx vn2 vn2m vhgm vlgm vtrigm}

    # Solve nominal VDAC
    if {[catch {solve_op $sizes tt 27 $vdd $ibs $vnom $start} op]} {
        return [reject $res {no op at the nominal VDAC} "no op at the nominal VDAC"]
    }
    set start [dict filter $op key {*}$keep]
    dict set res start $start
    if {[llength [set bad [unsaturated $op]]]} {
        return [reject $res {not saturated at the nominal VDAC} "not saturated at the nominal VDAC: [join $bad {, }]"]
    }
    set nom [figures $op $f]

    # Place top of span
    set vtop [expr {$vdd - [dict get $op dev MIB vdsat] - 0.055}]
    set vdac [expr {$vnom + $vtop - [dict get $op vin]}]
    set top {}
    for {set i 0} {$i < 6 && $vdac > $vnom} {incr i} {
        if {![catch {solve_op $sizes tt 27 $vdd $ibs $vdac $start} o] && [llength [unsaturated $o]] == 0} {
            set top $o
            break
        }
        set vdac [expr {$vdac - 0.05}]
    }
    if {$top eq ""} {
        return [reject $res {no saturated step above the nominal VDAC} "no saturated step above the nominal VDAC"]
    }

    # Place bottom of span
    set vbot [expr {[dict get $top vdac] - [dict get $sp span_min_v] - 0.05}]
    if {[catch {solve_op $sizes tt 27 $vdd $ibs $vbot $start} bot]} {
        return [reject $res {no op at the span bottom} "no op at the span bottom"]
    }
    if {[llength [set bad [unsaturated $bot]]]} {
        return [reject $res {not saturated at the span bottom} "not saturated at the span bottom: [join $bad {, }]"]
    }
    set span [expr {[dict get $top vin] - [dict get $bot vin]}]
    if {$span < [dict get $sp span_min_v]} {
        return [reject $res {span short at tt} [format "span %.2f V at tt" $span]]
    }

    # Check ends and nominal
    set ftop [figures $top $f]
    set fbot [figures $bot $f]
    set z 0.0
    set lf 0.0
    foreach fig [list $fbot $nom $ftop] {
        if {[dict get $fig zin_re] <= 0} {
            return [reject $res {Re Zin <= 0 at tt} "Re Zin <= 0 at tt"]
        }
        set z [expr {max($z, [dict get $fig zin_mag])}]
        set lf [expr {max($lf, [dict get $fig lf])}]
    }
    dict set res zin $z
    dict set res lf $lf
    dict set res span $span
    if {$z > [dict get $sp zin_max_ohm]} {
        return [reject $res {|Zin| over the limit at tt} [format "|Zin| %.1f ohm at tt" $z]]
    }
    if {$lf > [dict get $sp lf_max]} {
        return [reject $res {Lf over the limit at tt} [format "Lf %.3f at tt" $lf]]
    }

    # Check budget at ff
    set scale [expr {1.0 + $tol}]
    if {[catch {solve_op $sizes ff 27 [dict get $sp vdd_max_v] [expr {[dict get $cand ib] / [dict get $sp n_ibd] * $scale}] $vnom} opf]} {
        return [reject $res {no op at ff} "no op at ff, the greatest supply and IB high"]
    }
    set itot [channel_current $sp $opf $scale]
    dict set res itot $itot
    if {$itot > [dict get $sp idd_budget_ma] * 1e-3} {
        return [reject $res {budget at ff, 27 C} [format "budget: %.0f uA at ff, 27 C" [expr {$itot * 1e6}]]]
    }
    dict set res ok 1
    dict set res area [gate_area $sizes]
    dict set res margins [margins $sp [dict create zin $z lf $lf]]
    dict set res score [score [dict get $res margins]]
    return $res
}

# Mark a screened candidate rejected
# CAT names the failure without its figures, so that the report can count it by family.
proc ::input_stage::reject {res cat why} {
    return [dict replace $res ok 0 cat $cat why $why]
}

# Screen a family
# The candidates run in the family's fixed order, each op started from the last good one,
# so a family gives the same figures whichever worker runs it.
proc ::input_stage::screen_family {sp fam} {
    set out {}
    set start {}
    set last {}
    foreach cand [dict get $fam cands] {
        set chain [dict remove $cand gmid4]
        if {$chain ne $last} { set start {} }
        set last $chain
        set r [screen $sp $cand $start]
        if {[dict get $r start] ne ""} { set start [dict get $r start] }
        lappend out [dict remove $r start]
    }
    return $out
}

# ---------------------------------------------------------------- full check

# Check a candidate at every corner and temperature
# At the least supply with IB at its low end each corner's VDAC sweep gives its widest
# span, the greatest Lf over it and |Zin| at the nominal VDAC. The channel current is
# taken at ff at every temperature, and the copies' systematic error and sigma at tt.
proc ::input_stage::full_check {sp cand} {
    set sizes [candidate_sizes $sp $cand]
    set vdd [dict get $sp vdd_min_v]
    set tol [dict get $sp ib_tol]
    set ib [dict get $cand ib]
    set n [dict get $sp n_ibd]
    set vnom [dict get $sp vdac_nom_v]
    set corners {}
    set s [dict create span 1e9 lf 0.0 zin_nom 0.0 nom_ok 1 where {}]
    foreach temp $::gmid::temps {
        foreach c $::gmid::corners {
            set rows [sweep $sizes $sp $c $temp $vdd [expr {$ib / $n * (1.0 - $tol)}]]
            set r [corner_figures $sp $rows]
            dict set r corner $c
            dict set r temp $temp
            lappend corners $r
            set at "$c, [::gmid::fmt $temp] C"
            if {[dict get $r span] < [dict get $s span]} {
                dict set s span [dict get $r span]
                dict set s where span $at
            }
            if {[dict get $r lf] ne "" && [dict get $r lf] > [dict get $s lf]} {
                dict set s lf [dict get $r lf]
                dict set s where lf $at
            }
            if {![dict get $r nom_ok]} {
                dict set s nom_ok 0
                dict set s where zin_nom $at
            }
            if {[dict get $r zin_nom] ne "" && [dict get $r zin_nom] > [dict get $s zin_nom]} {
                dict set s zin_nom [dict get $r zin_nom]
                if {[dict get $s nom_ok]} { dict set s where zin_nom $at }
            }
        }
    }
    if {[dict get $s zin_nom] == 0.0} { dict set s zin_nom 1e9 }

    # Take channel current at ff
    set scale [expr {1.0 + $tol}]
    set itot 0.0
    foreach temp $::gmid::temps {
        set op [solve_op $sizes ff $temp [dict get $sp vdd_max_v] [expr {$ib / $n * $scale}] $vnom]
        set itot [expr {max($itot, [channel_current $sp $op $scale])}]
    }
    dict set s itot $itot

    # Take copy errors at tt
    set op [solve_op $sizes tt 27 [dict get $sp vdd_nom_v] [expr {$ib / $n}] $vnom]
    set fig [figures $op [dict get $sp f_zin_hz]]
    set cs [dict create HG [dict get $sp c_hg] LG [dict get $sp c_lg] TRIG [dict get $sp c_trig]]
    set sys 0.0
    set sigma 0.0
    dict for {b r} [copy_mismatch $sp $sizes $op [copy_errors $op $fig $cs]] {
        if {abs([dict get $r sys]) > abs($sys)} { set sys [dict get $r sys] }
        set sigma [expr {max($sigma, [dict get $r sigma])}]
    }
    dict set s sys $sys
    dict set s sigma $sigma
    dict set s fp_n2 [dict get $fig fp_n2]
    dict set s area [gate_area $sizes]
    set fails [accept $sp $s]
    set m [margins $sp [dict create zin [dict get $s zin_nom] lf [dict get $s lf] span [dict get $s span] itot $itot]]
    return [dict create name [cand_name $cand] cand $cand summary $s corners $corners fails $fails margins $m \
                score [score $m] area [dict get $s area] itot $itot]
}

# Reduce one corner's sweep
# Returns its widest span and where it lies, the greatest Lf and |Zin| over it, and
# whether the nominal VDAC's step counts, with its |Zin|.
proc ::input_stage::corner_figures {sp rows} {
    set zmax [dict get $sp zin_max_ohm]
    set lfmax [dict get $sp lf_max]
    lassign [span $rows $zmax $lfmax] w lo hi
    set r [dict create span $w lo $lo hi $hi lf "" zin "" vdac_zin "" nom_ok 0 zin_nom ""]
    foreach row $rows {
        if {[dict get $row ok] && $lo ne "" && [dict get $row vin] >= $lo - 1e-9 && [dict get $row vin] <= $hi + 1e-9} {
            if {[dict get $r lf] eq "" || [dict get $row lf] > [dict get $r lf]} { dict set r lf [dict get $row lf] }
            if {[dict get $r zin] eq "" || [dict get $row zin_mag] > [dict get $r zin]} {
                dict set r zin [dict get $row zin_mag]
                dict set r vdac_zin [dict get $row vdac]
            }
            if {abs([dict get $row vdac] - [dict get $sp vdac_nom_v]) < 1e-6} { dict set r nom_ok 1 }
        }
        if {abs([dict get $row vdac] - [dict get $sp vdac_nom_v]) < 1e-6 && [dict get $row ok]} {
            dict set r zin_nom [dict get $row zin_mag]
        }
    }
    return $r
}

# ---------------------------------------------------------------- ngspice confirmation

# Confirm a candidate with ngspice
# The candidate's schematic is written and netlisted in its own folder, and ngspice
# runs op and ac at tt, 27 C, the nominal supply, IB and VDAC, then at the corner of the
# least span in the full check at the least supply and IB at its low end, at the nominal
# VDAC and at the step of that corner's greatest |Zin|. Each point gives |Zin(f_zin)| and Re Zin at
# f_gain beside the tool's prediction.
proc ::input_stage::confirm {sp full dir} {
    set cand [dict get $full cand]
    set sizes [candidate_sizes $sp $cand]
    file mkdir $dir
    set sfile [file join $dir sizes.tcl]
    write_sizes $sizes $sfile
    set net [schematic $sfile $dir $dir ""]
    set ib [dict get $cand ib]
    set n [dict get $sp n_ibd]
    set tol [dict get $sp ib_tol]

    # Find corner of least span
    set worst {}
    foreach r [dict get $full corners] {
        if {$worst eq "" || [dict get $r span] < [dict get $worst span]} { set worst $r }
    }
    set vnom [dict get $sp vdac_nom_v]
    set points [list [list tt 27 [dict get $sp vdd_nom_v] [expr {$ib / $n}] $vnom]]
    set wc [dict get $worst corner]
    set wt [dict get $worst temp]
    set vmin [dict get $sp vdd_min_v]
    set ibl [expr {$ib / $n * (1.0 - $tol)}]
    lappend points [list $wc $wt $vmin $ibl $vnom]
    if {[dict get $worst vdac_zin] ne "" && abs([dict get $worst vdac_zin] - $vnom) > 1e-6} {
        lappend points [list $wc $wt $vmin $ibl [dict get $worst vdac_zin]]
    }
    set out {}
    set i 0
    foreach pt $points {
        lassign $pt c t vdd ibs vdac
        set op [solve_op $sizes $c $t $vdd $ibs $vdac]
        set fig [figures $op [dict get $sp f_zin_hz]]
        set low [figures $op [dict get $sp f_gain_hz]]
        set sim [confirm_run $sp [file join $dir run$i] $net $c $t $vdd $ibs $vdac]
        lappend out [dict create corner $c temp $t vdd $vdd ib [expr {$ibs * $n}] vdac $vdac \
                         zin [dict get $fig zin_mag] zin_re [dict get $low zin_re] \
                         zin_sim [dict get $sim zm] zin_re_sim [dict get $sim zr]]
        incr i
    }
    return $out
}

# Run one op and ac of a candidate's netlist
proc ::input_stage::confirm_run {sp dir net corner temp vdd ibs vdac} {
    set t "* input_stage candidate: op and ac at $corner, [::gmid::fmt $temp] C\n"
    append t [::ngspice::header $corner $temp $vdd]
    append t ".include [file normalize $net]\n"
    append t "Xdut in vdac ib hg lg trig vdd 0 input_stage\n"
    append t "Vdd vdd 0 {vdd}\n"
    append t [format "Vdac vdac 0 %.4f\n" $vdac]
    append t [format "Iib ib 0 %.6g\n" $ibs]
    append t "Vhg hg 0 {vdd/2}\nVlg lg 0 {vdd/2}\nVtrig trig 0 {vdd/2}\n"
    append t "Iin 0 in dc 0 ac 1\n"
    append t ".control\nset num_threads=1\nop\n"
    append t "ac lin 1 [dict get $sp f_gain_hz] [dict get $sp f_gain_hz]\nlet zr = real(v(in))\nprint zr\n"
    append t "ac lin 1 [dict get $sp f_zin_hz] [dict get $sp f_zin_hz]\nlet zm = mag(v(in))\nprint zm\n"
    append t ".endc\n.end\n"
    set v [::ngspice::parse_values [::ngspice::run_deck $dir $t]]
    foreach key {zr zm} {
        if {![dict exists $v $key]} { error "confirmation run in $dir printed no $key" }
    }
    return $v
}

# ---------------------------------------------------------------- workers

# Run one worker's share
# KIND is screen (a family), full (a candidate), sweeps (a corner and temperature of the
# chosen sizes) or confirm (a candidate's ngspice runs). IN holds the specs dict and the
# share, and OUT gets the result as a Tcl list.
proc ::input_stage::job {kind in out} {
    set data [::abs::slurp $in]
    if {[catch {llength $data} n] || $n != 2} { error "job file $in does not hold a specs dict and a share" }
    lassign $data sp share
    set t0 [clock milliseconds]
    switch -- $kind {
        screen {
            set res [screen_family $sp $share]
            set ok 0
            foreach r $res { incr ok [dict get $r ok] }
            set msg "screened [family_name $share]: $ok of [llength $res] pass"
        }
        full {
            set res [full_check $sp $share]
            set msg [format "checked %s: score %.3f, %s" [dict get $res name] [dict get $res score] \
                         [expr {[llength [dict get $res fails]] ? [join [dict get $res fails] {; }] : "accepted"}]]
        }
        sweeps {
            lassign $share sizes corner temp
            set res [report_sweeps $sp $sizes $corner $temp]
            set msg "swept $corner, [::gmid::fmt $temp] C"
        }
        confirm {
            lassign $share full dir
            set res [confirm $sp $full $dir]
            set msg "confirmed [dict get $full name] with ngspice"
        }
        default { error "job kind '$kind' is none of screen, full, sweeps, confirm" }
    }
    set fh [open $out.tmp w]
    puts $fh $res
    close $fh
    file rename -force $out.tmp $out
    puts [format "size input_stage: %s (%.1f s)" $msg [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Run shares as workers and return their results in order
proc ::input_stage::run_shares {sp kind shares dir} {
    file mkdir $dir
    set todo {}
    set outs {}
    set i 0
    foreach share $shares {
        set in [file join $dir $kind$i.in]
        set out [file join $dir $kind$i.out]
        file delete -force $out
        set fh [open $in w]
        puts $fh [list $sp $share]
        close $fh
        lappend todo [list job input_stage $kind $in $out]
        lappend outs $out
        incr i
    }
    set failed [::jobs::run $todo [::jobs::count]]
    if {[llength $failed]} { error "size input_stage: [llength $failed] $kind jobs failed: [join $failed {; }]" }
    set res {}
    foreach out $outs {
        if {![file readable $out]} { error "size input_stage: the $kind job wrote no $out" }
        lappend res [string trimright [::abs::slurp $out] \n]
    }
    return $res
}

# Sweep the chosen sizes at one corner and temperature
# Both supplies of the report, each with IB nominal and at its low end.
proc ::input_stage::report_sweeps {sp sizes corner temp} {
    set n [dict get $sizes params n]
    set ib [dict get $sizes params IB]
    set out {}
    foreach vdd [list [dict get $sp vdd_min_v] [dict get $sp vdd_nom_v]] {
        foreach {label ibs} [list nominal [expr {$ib / $n}] low [expr {$ib / $n * (1 - [dict get $sp ib_tol])}]] {
            lappend out [list $corner $temp $vdd $label [sweep $sizes $sp $corner $temp $vdd $ibs]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- search

# Pick the screen's best for the full check
# The tt screen cannot see the corners, where IB moves |Zin| and the Lf ratio r moves Lf
# most, so the best of each pair of IB and r goes first, best score first, and places
# left over go to the best of the rest.
proc ::input_stage::pick_full {passed count} {
    set cells {}
    foreach r [rank $passed] {
        dict lappend cells [list [dict get $r cand ib] [dict get $r cand r]] $r
    }
    set first {}
    set rest {}
    dict for {key rs} $cells {
        lappend first [lindex $rs 0]
        lappend rest {*}[lrange $rs 1 end]
    }
    set picked [lrange [rank $first] 0 [expr {$count - 1}]]
    foreach r [rank $rest] {
        if {[llength $picked] >= $count} break
        lappend picked $r
    }
    return [rank $picked]
}

# Search the sizes of input_stage
# The result goes to build/size/input_stage/found.tcl, which `tool/abs size input_stage`
# turns into sizes.tcl and sizing.md.
proc ::input_stage::search {} {
    set sp [load_spec]
    set found [run_search $sp]
    set f [foundfile]
    set fh [open $f.tmp w]
    puts $fh $found
    close $fh
    file rename -force $f.tmp $f
    puts "search input_stage: wrote [file join {*}[lrange [file split $f] end-3 end]]"
}

proc ::input_stage::foundfile {} {
    variable search_dir
    return [file join $::abs::root {*}$search_dir found.tcl]
}

# Read the search's result
proc ::input_stage::read_found {} {
    set f [foundfile]
    if {![file readable $f]} { error "no search result $f: run `tool/abs search input_stage` first" }
    set found [::abs::slurp $f]
    foreach key {chosen best accepted rejected fams screened ncand nfloor npassed picked} {
        if {[catch {dict exists $found $key} ok] || !$ok} { error "search result $f has no '$key'" }
    }
    return $found
}

# Run the search
# Returns the chosen candidate's full check and the search's record for sizing.md.
proc ::input_stage::run_search {sp {dir ""}} {
    variable search_dir
    if {$dir eq ""} { set dir [file join $::abs::root {*}$search_dir] }
    file delete -force $dir
    file mkdir $dir

    # Screen families
    set fams [search_families $sp]
    set ncand 0
    set nfloor 0
    foreach fam $fams {
        incr ncand [llength [dict get $fam cands]]
        foreach r [dict get $fam rejected] { incr nfloor [lindex $r 1] }
    }
    puts "size input_stage: $ncand candidates in [llength $fams] families, $nfloor more rejected before any op; screening at tt with [::jobs::count] jobs"
    set screened [run_shares $sp screen $fams [file join $dir screen]]
    set passed {}
    foreach fr $screened {
        foreach r $fr {
            if {[dict get $r ok]} {
                lappend passed [dict create name [cand_name [dict get $r cand]] cand [dict get $r cand] \
                                    score [dict get $r score] margins [dict get $r margins] area [dict get $r area] itot [dict get $r itot]]
            }
        }
    }
    puts "size input_stage: [llength $passed] candidates pass the screen"
    if {[llength $passed] == 0} { error "size input_stage: no candidate passes the screen at tt" }

    # Check the best at every corner
    set picked [pick_full $passed [dict get $sp search_full]]
    puts "size input_stage: checking [llength $picked] candidates at every corner and temperature"
    set fulls [run_shares $sp full [lmap p $picked {dict get $p cand}] [file join $dir full]]
    set accepted {}
    set rejected {}
    foreach f $fulls {
        if {[llength [dict get $f fails]]} { lappend rejected $f } else { lappend accepted $f }
    }
    set accepted [rank $accepted]
    set rejected [rank $rejected]
    puts "size input_stage: [llength $accepted] of [llength $fulls] accepted"

    # Confirm the best with ngspice
    set best [lrange [expr {[llength $accepted] ? $accepted : $rejected}] 0 [expr {[dict get $sp search_confirm] - 1}]]
    set shares {}
    set i 0
    foreach f $best {
        lappend shares [list $f [file join $dir confirm c$i]]
        incr i
    }
    set confirms [run_shares $sp confirm $shares [file join $dir confirm]]
    set chosen {}
    set i 0
    foreach f $best c $confirms {
        set good [expr {[llength $accepted] > 0}]
        foreach pt $c {
            if {[dict get $pt zin_sim] > [dict get $sp zin_max_ohm] || [dict get $pt zin_re_sim] <= 0} { set good 0 }
        }
        lset best $i [dict replace $f confirm $c confirmed $good]
        if {$good && $chosen eq ""} { set chosen [lindex $best $i] }
        incr i
    }
    if {$chosen eq ""} {
        set chosen [lindex $best 0]
        puts "size input_stage: no candidate is accepted and confirmed; the best ranked is written, and sizing.md says what it misses"
    }
    puts "size input_stage: chose [dict get $chosen name]"
    return [dict create chosen $chosen best $best accepted $accepted rejected $rejected fams $fams \
                screened $screened ncand $ncand nfloor $nfloor npassed [llength $passed] picked $picked]
}
