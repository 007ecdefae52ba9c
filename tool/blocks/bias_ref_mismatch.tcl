# bias_ref mismatch budget and start-up threshold

# Sigma of VT and beta of a MOS device of the sizes, over its whole width and instances
proc ::bias_ref::dev_sigma {dev} {
    return [::mismatch::sigma [dict get $dev model] [expr {[dict get $dev wf] * [dict get $dev nf]}] \
                [dict get $dev l] [dict get $dev m]]
}

# Relative current error of a MOS copy at a fixed gate voltage
# A copy at gm/ID G errs by G sigma(VT) and by sigma(beta).
proc ::bias_ref::copy_sigma {dev gmid} {
    set s [dev_sigma $dev]
    return [expr {hypot($gmid * [dict get $s vt], [dict get $s beta])}]
}

# Relative sigma of an rppd of the sizes
proc ::bias_ref::res_sigma {res} {
    return [::mismatch::rppd_sigma [dict get $res w] [dict get $res l]]
}

# Predict the mismatch sigma of each output at tt, 27 C and the nominal supply
# The loop holds na - nb at the OTA's offset, so a pair's error moves the core current by
# the voltage it puts between na and nb over (ZB - ZA) I. A pmos source errs at its
# branch's impedance plus RS, a resistor by the voltage its error drops in its branch,
# and the OTA's loads and their RDA and RDB are referred to its input through the pair's
# gm/ID. MP3, MN0 and each output's sink then copy the core current with their own
# errors. Every term is a relative sigma, and the terms add as squares. Returns the
# terms of the core, the copies and each output's total, all in %.
proc ::bias_ref::mismatch_budget {sp sizes} {
    variable outputs
    set d [dict get $sizes devices]
    set a [drawn_core $sizes]
    set pt [nominal_point $sp]
    set core [core_solve $a $pt]
    set z [core_impedances $a $pt $core]
    set r [dict get $core r]
    set i [dict get $core i]
    set za [dict get $z za]
    set zb [dict get $z zb]
    set dz [expr {abs($zb - $za)}]
    set va [dict get $core va]

    # Refer each pair to the core current
    set gsrc [dict get $sp gmid_src]
    set gpair [dict get $sp gmid_pair]
    set gload [dict get $sp gmid_load]
    set vdeg [dict get $sp v_degen_v]
    set rs [dict get $r rs]
    set src [expr {hypot(($za + $rs) * [copy_sigma [dict get $d MP1] $gsrc],
                         ($zb + $rs) * [copy_sigma [dict get $d MP2] $gsrc]) / $dz}]
    set s [dev_sigma [dict get $d MPA]]
    set vos_pair [expr {sqrt(2.0) * hypot([dict get $s vt], [dict get $s beta] / $gpair)}]
    set degen [expr {1.0 + $gload * $vdeg}]
    set vos_load [expr {sqrt(2.0) * [copy_sigma [dict get $d MNA] $gload] / $degen / $gpair}]
    set vos_rd [expr {sqrt(2.0) * [res_sigma [dict get $d RDA]] * $gload * $vdeg / $degen / $gpair}]
    set terms [dict create]
    dict set terms pmos_sources $src
    dict set terms ota_pair [expr {$vos_pair / ($i * $dz)}]
    dict set terms ota_loads [expr {$vos_load / ($i * $dz)}]
    dict set terms ota_degeneration [expr {$vos_rd / ($i * $dz)}]
    dict set terms rs_pair [expr {hypot([res_sigma [dict get $d RSA]], [res_sigma [dict get $d RSB]]) * $rs / $dz}]
    set e1a [expr {$za * $va / [dict get $r r1a] * [res_sigma [dict get $d R1A]]}]
    set e1b [expr {$zb * $va / [dict get $r r1b] * [res_sigma [dict get $d R1B]]}]
    dict set terms r1_pair [expr {hypot($e1a, $e1b) / ($i * $dz)}]
    set r2 [dict get $r r2]
    dict set terms r2 [expr {$zb * [dict get $core ie2] * $r2 / ($r2 + 1.0 / [dict get $z ge2]) * [res_sigma [dict get $d R2]] / ($i * $dz)}]
    set core_sq 0.0
    dict for {k v} $terms { set core_sq [expr {$core_sq + $v * $v}] }

    # Add the copies
    set gmir [dict get $sp gmid_mir]
    set mp3 [copy_sigma [dict get $d MP3] $gsrc]
    set mn0 [copy_sigma [dict get $d MN0] $gmir]
    set out [dict create]
    foreach {k o} $outputs {
        set sink [copy_sigma [dict get $d [dict get $o mirror]] $gmir]
        dict set out $k [expr {100.0 * sqrt($core_sq + $mp3 ** 2 + $mn0 ** 2 + $sink ** 2)}]
        dict set sinks $k [expr {100.0 * $sink}]
    }
    dict for {k v} $terms { dict set terms $k [expr {100.0 * $v}] }
    return [dict create core $terms core_total [expr {100.0 * sqrt($core_sq)}] mp3 [expr {100.0 * $mp3}] \
                mn0 [expr {100.0 * $mn0}] sinks $sinks outputs $out dz $dz]
}

# List what the budget misses of sigma_max_pct
proc ::bias_ref::sigma_fails {sp sigmas} {
    set out {}
    dict for {k v} $sigmas {
        if {![::ngspice::is_number $v]} { error "sigma_fails: '$v' of $k is not a number" }
        if {$v > [dict get $sp sigma_max_pct]} {
            lappend out [format "predicted mismatch sigma of %s %.3f %% > %.3f %%" $k $v [dict get $sp sigma_max_pct]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- start-up threshold

# Core current at which the start-up turns off, at a point
# MSN holds st at vdd/2 when it sinks the pull-up MSP's current, which happens at its
# switching VGS. RSU then drops that VGS, so MSF carries V_sw/RSU and the core current is
# that over MSF's share of the pmos sources' width. Returns the threshold, the core's own
# current at the point and their ratio.
proc ::bias_ref::start_threshold {sp sizes pt} {
    variable nmos
    set d [dict get $sizes devices]
    set proc [dict get $pt process]
    set temp [dict get $pt temp]
    set vdd [dict get $pt vdd]
    set isp [msp_current [dict get $d MSP] $proc $temp $vdd [expr {$vdd / 2.0}]]
    set msn [dict get $d MSN]
    set vsw [::gmid::vgs_for_idw $nmos $proc $temp [dict get $msn l] [expr {$isp / [wtot $msn]}] [expr {$vdd / 2.0}] 0]
    set rsu [dict get $d RSU]
    set isf [expr {$vsw / [::kitdev::rppd [dict get $pt res] $temp [dict get $rsu w] [dict get $rsu l]]}]
    set ith [expr {$isf * [wtot [dict get $d MP1]] / [wtot [dict get $d MSF]]}]
    set i [dict get [core_solve [drawn_core $sizes] $pt] i]
    return [dict create i_msp $isp v_sw $vsw i_th $ith i $i ratio [expr {$ith / $i}]]
}

# Thresholds at every corner and temperature, at both ends of the supply
proc ::bias_ref::start_thresholds {sp sizes corners} {
    set out {}
    foreach c $corners {
        foreach temp [dict get $sp temps_c] {
            foreach vdd [list [dict get $sp vdd_min_v] [dict get $sp vdd_max_v]] {
                set pt [dict create corner [dict get $c name] process [dict get $c process] \
                            res [dict get $c res] hbt [dict get $c hbt] temp $temp vdd $vdd]
                lappend out [list $pt [start_threshold $sp $sizes $pt]]
            }
        }
    }
    return $out
}

# List what the thresholds miss of start_min_ratio and start_max_ratio
proc ::bias_ref::start_fails {sp rows} {
    set out {}
    foreach row $rows {
        lassign $row pt th
        set ratio [dict get $th ratio]
        if {![::ngspice::is_number $ratio]} { error "start_fails: '$ratio' is not a number" }
        if {$ratio < [dict get $sp start_min_ratio] || $ratio > [dict get $sp start_max_ratio]} {
            lappend out [format "start-up threshold %.3f of the core current at %s, outside %s to %s" \
                             $ratio [pt_name $pt] [dict get $sp start_min_ratio] [dict get $sp start_max_ratio]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- area

# Drawn areas of the sizes in um2: MOS gate, rppd bodies, MIM and pnp emitters
proc ::bias_ref::areas {sizes} {
    set out [dict create gate 0.0 rppd 0.0 mim 0.0 pnp 0.0]
    dict for {name d} [dict get $sizes devices] {
        switch -- [dict get $d model] {
            rppd { dict set out rppd [expr {[dict get $out rppd] + [dict get $d w] * [dict get $d l]}] }
            cap_cmim { dict set out mim [expr {[dict get $out mim] + [dict get $d w] * [dict get $d l]}] }
            pnpMPA { dict set out pnp [expr {[dict get $out pnp] + [dict get $d w] * [dict get $d l] * [dict get $d m]}] }
            default { dict set out gate [expr {[dict get $out gate] + [wtot $d] * [dict get $d l]}] }
        }
    }
    return $out
}

# Estimate the block's area in um2
# The MIM stands over the resistors and MOS devices, so only the part of it that they
# cannot hold adds to their area. Spacing, dummies, rings and routing are left out.
proc ::bias_ref::area_estimate {areas} {
    set under [expr {[dict get $areas gate] + [dict get $areas rppd] + [dict get $areas pnp]}]
    return [expr {$under + max(0.0, [dict get $areas mim] - $under)}]
}

# ---------------------------------------------------------------- sizing.md

# Write the mismatch budget, the start-up thresholds and the area to sizing.md
proc ::bias_ref::budget_md {sp sizes budget thresholds} {
    variable outputs
    set f {format %.3f}
    set t "\n## Mismatch budget\n\n"
    append t "Each output's mismatch sigma at tt, 27 C, [dict get $sp vdd_nom_v] V, from the kit's A_VT and A_f for the MOS devices and\n"
    append t "its rppd mismatch for the resistors. The loop holds na - nb at the OTA's offset, so a pair's error\n"
    append t "moves the core current by the voltage it puts between na and nb over (ZB - ZA) I, with ZB - ZA =\n"
    append t "[num [expr {[dict get $budget dz] / 1e3}]] kohm. MP3, MN0 and each output's sink then copy the core current with errors of their\n"
    append t "own. The terms add as squares. The size step fails when an output passes [dict get $sp sigma_max_pct] %.\n\n"
    append t "| term | devices | sigma of the core current |\n|---|---|---|\n"
    foreach {key devs} {
        pmos_sources "MP1, MP2" ota_pair "MPA, MPB" ota_loads "MNA, MNB" ota_degeneration "RDA, RDB"
        rs_pair "RSA, RSB" r1_pair "R1A, R1B" r2 "R2"
    } {
        append t "| [string map {_ { }} $key] | $devs | [{*}$f [dict get $budget core $key]] % |\n"
    }
    append t "| core, together | | [{*}$f [dict get $budget core_total]] % |\n\n"
    append t "| output | core | MP3 | MN0 | own sink | sigma | bound |\n|---|---|---|---|---|---|---|\n"
    foreach {k o} $outputs {
        append t "| [dict get $o pin] | [{*}$f [dict get $budget core_total]] % | [{*}$f [dict get $budget mp3]] % | [{*}$f [dict get $budget mn0]] % |"
        append t " [{*}$f [dict get $budget sinks $k]] % ([dict get $o mirror]) | [{*}$f [dict get $budget outputs $k]] % | [dict get $sp sigma_max_pct] % |\n"
    }
    append t "\nThe cascodes, MPD, MND and the tail MPT are left out, because their errors move no ratio of\n"
    append t "the copies. The kit gives the pnpMPA no mismatch.\n\n"

    append t "## Start-up threshold\n\n"
    append t "The start-up injects through MSI while st is high. MSN pulls st under vdd/2 once RSU's drop\n"
    append t "reaches MSN's switching VGS against the pull-up MSP, so the start-up turns off at the core current\n"
    append t "below, given as a share of the core's own current at the same point. It must lie from\n"
    append t "[dict get $sp start_min_ratio] to [dict get $sp start_max_ratio] at every corner and temperature.\n\n"
    set temps [dict get $sp temps_c]
    set vdds [list [dict get $sp vdd_min_v] [dict get $sp vdd_max_v]]
    append t "| corner |"
    foreach vdd $vdds { foreach temp $temps { append t " $temp C, $vdd V |" } }
    append t "\n|---|[string repeat ---| [expr {[llength $temps] * [llength $vdds]}]]\n"
    set cells [dict create]
    foreach row $thresholds {
        lassign $row pt th
        dict set cells [dict get $pt corner] [dict get $pt temp] [dict get $pt vdd] [format %.2f [dict get $th ratio]]
    }
    dict for {c byt} $cells {
        append t "| $c |"
        foreach vdd $vdds { foreach temp $temps { append t " [dict get $byt $temp $vdd] |" } }
        append t "\n"
    }
    set ratios [lmap row $thresholds { dict get [lindex $row 1] ratio }]
    append t "\nFrom [format %.2f [tcl::mathfunc::min {*}$ratios]] to [format %.2f [tcl::mathfunc::max {*}$ratios]] of the core current. RSU and the core both go as 1/R, so\n"
    append t "the share follows MSN's switching VGS and not the resistor corner.\n\n"

    set ar [areas $sizes]
    append t "## Area\n\n"
    append t "| part | drawn |\n|---|---|\n"
    append t "| MOS gate | [format %.0f [dict get $ar gate]] um2 (the study before the mismatch repair: [dict get $sp study_gate_area_um2] um2) |\n"
    append t "| rppd bodies | [format %.0f [dict get $ar rppd]] um2 |\n"
    append t "| MIM | [format %.0f [dict get $ar mim]] um2 |\n"
    append t "| pnp emitters | [format %.0f [dict get $ar pnp]] um2 |\n"
    append t "| estimate, MIM over the rest | [format %.0f [area_estimate $ar]] um2 (bias_ref's share [dict get $sp area_max_um2] um2) |\n\n"
    append t "The estimate leaves out spacing, dummies, rings and routing.\n"
    return $t
}
