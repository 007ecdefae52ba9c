# Mismatch from the kit's library
namespace eval ::mismatch {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable par_file sg13g2_moshv_mismatch.lib
    variable mod_file sg13g2_moshv_mod_mismatch.lib
    variable res_file resistors_mod_mismatch.lib
    # Model folder, empty for the kit's
    variable dir {}
    # Cache: P(folder) parameters, R(file) rppd parameters
    variable P
    variable R
}

# Return ::mismatch::dir or the kit's model folder
proc ::mismatch::base {} {
    variable dir
    if {$dir ne ""} { return $dir }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "mismatch: PDK_ROOT is not set, so the kit $::ngspice::kit cannot be found"
    }
    return [file join $::env(PDK_ROOT) $::ngspice::kit libs.tech ngspice models]
}

proc ::mismatch::slurp {f} {
    if {[catch {::abs::slurp $f} text]} {
        error "mismatch: cannot read $f"
    }
    return $text
}

# Name kit parameter of device
proc ::mismatch::kit_name {dev key} {
    return [string map {sg13_ sg13g2_} $dev]_${key}_mm
}

# Return {avt_v_um af_um dw_um dl_um} per device, read and checked once per folder
proc ::mismatch::params {} {
    variable devices
    variable par_file
    variable mod_file
    variable P
    set base [file normalize [::mismatch::base]]
    if {[info exists P($base)]} { return $P($base) }

    # Collect .param values
    set f [file join $base $par_file]
    set values [dict create]
    foreach line [split [::mismatch::slurp $f] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} continue
        foreach {-> name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $rest] {
            dict lappend values [string tolower $name] $value
        }
    }

    # Convert each device's four
    set out [dict create]
    foreach dev $devices {
        foreach {key field scale} {delvto avt_v_um 1 factuo af_um 1 dw dw_um 1e6 dl dl_um 1e6} {
            set name [::mismatch::kit_name $dev $key]
            if {![dict exists $values $name]} {
                error "mismatch: $f defines no $name"
            }
            set vs [dict get $values $name]
            if {[llength $vs] > 1} {
                error "mismatch: $f defines $name [llength $vs] times"
            }
            set v [lindex $vs 0]
            if {![::ngspice::is_number $v] || $v <= 0} {
                error "mismatch: $f gives $name the value '$v', not a positive number"
            }
            dict set out $dev $field [expr {$v * $scale}]
        }
    }

    ::mismatch::check_mod [file join $base $mod_file]
    set P($base) $out
    return $out
}

# Check that every instance of each subckt applies its four parameters
# The sigma formulas hold only for this form, so another form is an error.
proc ::mismatch::check_mod {f} {
    variable devices
    set text [::mismatch::slurp $f]

    # Join continuation lines
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] $more"
        } else {
            lappend lines [list $n $line]
        }
    }

    foreach dev $devices {
        set on 0
        set count 0
        set mm {(mm_ok!=1?0:1)}
        set forms [list w dw "agauss(w,%s,$mm)" l dl "agauss(l,%s,$mm)" \
                       delvto delvto "agauss(0,%s/sqrt(m*l*w*1e12),$mm)" \
                       factuo factuo "agauss(1,%s/sqrt(m*l*w*1e12),$mm)"]
        foreach pair $lines {
            lassign $pair n line
            set line [string tolower $line]
            if {[regexp "^\\s*\\.subckt\\s+$dev\\s" $line]} { set on 1; continue }
            if {!$on} continue
            if {[regexp {^\s*\.ends} $line]} break
            if {![regexp {^\s*n} $line]} continue
            incr count
            set words [dict create]
            foreach {-> k v} [regexp -all -inline {(\w+)\s*=\s*'([^']*)'} $line] {
                dict set words $k [regsub -all {\s} $v ""]
            }
            foreach {k key form} $forms {
                set name [::mismatch::kit_name $dev $key]
                set want [format $form $name]
                if {![dict exists $words $k]} {
                    error "mismatch: $f: the $dev instance at line $n sets no $k (from $name)"
                }
                if {[dict get $words $k] ne $want} {
                    error "mismatch: $f: the $dev instance at line $n applies $name as $k='[dict get $words $k]', not $k='$want'"
                }
            }
        }
        if {$count == 0} {
            error "mismatch: $f has no instance line in subckt $dev"
        }
    }
}

proc ::mismatch::check_number {what v} {
    if {![::ngspice::is_number $v] || $v <= 0} {
        error "mismatch: $what '$v' is not a positive number"
    }
}

# Return sigma of VT (V) and of beta (relative) for DEV at W_UM, L_UM and M
proc ::mismatch::sigma {dev w l {m 1}} {
    variable devices
    if {$dev ni $devices} {
        error "mismatch: device '$dev' is not one of $devices"
    }
    ::mismatch::check_number W $w
    ::mismatch::check_number L $l
    ::mismatch::check_number M $m
    set p [dict get [::mismatch::params] $dev]
    set area [expr {$m * $w * $l}]
    set vt [expr {[dict get $p avt_v_um] / sqrt($area)}]
    set beta [expr {sqrt([dict get $p af_um] ** 2 / $area + ([dict get $p dw_um] / $w) ** 2
                         + ([dict get $p dl_um] / $l) ** 2)}]
    return [dict create vt $vt beta $beta]
}

# Return the kit's rppd mismatch: smm_rsh (%), smm_w and smm_l (um)
# Only the subckt rppd is read, and each of the three must stand there once.
proc ::mismatch::rppd_params {} {
    variable res_file
    variable R
    set f [file join [file normalize [::mismatch::base]] $res_file]
    if {[info exists R($f)]} { return $R($f) }
    set on 0
    set values [dict create]
    foreach line [split [::mismatch::slurp $f] \n] {
        set line [string tolower $line]
        if {[regexp {^\s*\.subckt\s+rppd\s} $line]} { set on 1; continue }
        if {!$on} continue
        if {[regexp {^\s*\.ends} $line]} break
        foreach {-> name value} [regexp -all -inline {\m(smm_rsh|smm_w|smm_l)\s*=\s*([^\s;]+)} $line] {
            dict lappend values $name $value
        }
    }
    if {!$on} { error "mismatch: $f has no subckt rppd" }
    set out [dict create]
    foreach name {smm_rsh smm_w smm_l} {
        if {![dict exists $values $name]} { error "mismatch: $f: subckt rppd sets no $name" }
        set vs [dict get $values $name]
        if {[llength $vs] > 1} { error "mismatch: $f: subckt rppd sets $name [llength $vs] times" }
        set v [lindex $vs 0]
        if {![::ngspice::is_number $v] || $v <= 0} {
            error "mismatch: $f gives $name the value '$v', not a positive number"
        }
        dict set out $name $v
    }
    set R($f) $out
    return $out
}

# Return the relative sigma of an rppd of W_UM by L_UM in M parallel
# The sheet term goes as 1/sqrt(area), the width term as smm_w/(W sqrt(L)) and the
# length term as smm_l/(L sqrt(W)), each over M.
proc ::mismatch::rppd_sigma {w l {m 1}} {
    ::mismatch::check_number W $w
    ::mismatch::check_number L $l
    ::mismatch::check_number M $m
    set p [::mismatch::rppd_params]
    return [expr {sqrt((0.01 * [dict get $p smm_rsh]) ** 2 / ($m * $w * $l)
                       + ([dict get $p smm_w] / ($w * sqrt($m * $l))) ** 2
                       + ([dict get $p smm_l] / ($l * sqrt($m * $w))) ** 2)}]
}

# ---------------------------------------------------------------------------------------
# Monte Carlo check

# Write the check deck, N samples and one nominal of each device on one bias. Set the
# seed in the deck, because an `option seed` line in .spiceinit gave other values on
# every run of ngspice-45. The pmos is driven with negative VGS and VDS.
proc ::mismatch::mc_deck {w l n seed} {
    set t "* mismatch check: $n of each device at W $w um, L $l um, seed $seed\n"
    append t ".lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n.option seed=$seed\n"
    append t "vg g 0 dc 1.0\nvd d 0 dc 1.65\nvgp gp 0 dc -1.0\nvdp dp 0 dc -1.65\n"
    set prints {}
    foreach {p dev d g} {n sg13_hv_nmos d g p sg13_hv_pmos dp gp} {
        for {set k 0} {$k <= $n} {incr k} {
            set mm [expr {$k == 0 ? " mm_ok=0" : ""}]
            append t "x$p$k $d $g 0 0 $dev w=${w}u l=${l}u ng=1 m=1$mm\n"
            set i "@n.x$p$k.n$dev"
            lappend prints "print $i\[vth\] $i\[ids\][expr {$k == 0 ? " $i\[gm\]" : ""}]"
        }
    }
    append t ".control\nset num_threads=1\nop\n[join $prints \n]\n.endc\n.end\n"
    return $t
}

# Sample standard deviation
proc ::mismatch::stdev {xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $mean) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}

# Run N samples of each device at W_UM, L_UM in DIR and return per device the measured
# sigmas n, vt, beta and the predicted vt_pred, beta_pred
proc ::mismatch::mc_check {dir w l n seed} {
    ::mismatch::check_number W $w
    ::mismatch::check_number L $l
    if {![string is integer -strict $n] || $n < 2} {
        error "mismatch: N '$n' is not a whole number of at least 2"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "mismatch: seed '$seed' is not a positive whole number"
    }
    set v [::ngspice::parse_values [::ngspice::run_deck $dir [::mismatch::mc_deck $w $l $n $seed]]]

    set out [dict create]
    foreach {p dev} {n sg13_hv_nmos p sg13_hv_pmos} {
        # Read each instance's values
        set vt {}
        set id {}
        for {set k 0} {$k <= $n} {incr k} {
            foreach q [expr {$k == 0 ? {vth ids gm} : {vth ids}}] {
                set key "@n.x$p$k.n$dev\[$q\]"
                if {![dict exists $v $key]} {
                    error "mismatch: ngspice in $dir printed no $q for x$p$k"
                }
            }
            lappend vt [dict get $v "@n.x$p$k.n$dev\[vth\]"]
            lappend id [dict get $v "@n.x$p$k.n$dev\[ids\]"]
        }
        set gm [dict get $v "@n.x${p}0.n$dev\[gm\]"]

        # Split ID into VT and beta parts
        # PSP gives vth, ids and gm of the pmos as positive magnitudes at its negative bias,
        # so one formula serves both devices.
        set id0 [lindex $id 0]
        set vt0 [lindex $vt 0]
        set dvt {}
        set dbeta {}
        foreach vk [lrange $vt 1 end] ik [lrange $id 1 end] {
            lappend dvt [expr {$vk - $vt0}]
            lappend dbeta [expr {$ik / $id0 - 1.0 + $gm / $id0 * ($vk - $vt0)}]
        }
        set pred [::mismatch::sigma $dev $w $l]
        dict set out $dev [dict create n $n vt [::mismatch::stdev $dvt] \
            beta [::mismatch::stdev $dbeta] \
            vt_pred [dict get $pred vt] beta_pred [dict get $pred beta]]
    }
    return $out
}
