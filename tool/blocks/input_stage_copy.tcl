# input_stage copy bench
namespace eval ::input_stage {
    # List the copy outputs and their spec keys
    # Each copy drives the pin of its name, which the bench holds at vdd/2 with V<pin>.
    variable copy_branches {hg c_hg lg c_lg trig c_trig}
}

# Write copy bench schematic and deck
# The bench steps the input current and prints each copy's incremental error against
# c_spec, the specification's ratio from specs/input_stage.tcl. The drawn sizes give only
# the sink on ib, never a ratio, because dividing by the drawn ratio would hide a widened
# leg.
proc ::input_stage::copy_bench {sp sizes {schdir ""} {benchdir ""}} {
    return [bench_files copy "incremental copy error of input_stage" "dc 0" \
                [join [list [bench_params $sp $sizes [bench_seeds $sp $sizes]] [copy_params $sp]] \n] [seeded $sp $sizes [copy_control $sp]] $schdir $benchdir]
}

# Write the copy bench's own parameters
# c_spec and the step are .param lines, and .csparam hands each to the control section
# as a vector of the same value.
proc ::input_stage::copy_params {sp} {
    variable copy_branches
    set lines [list "* c_spec of each copy, from specs/input_stage.tcl"]
    foreach {b key} $copy_branches {
        lappend lines [format ".param %s=%.6g" $key [copy_value $sp $key]] ".csparam cs_$b={$key}"
    }
    lappend lines [format ".param i_step=%.6g" [copy_value $sp copy_step_a]] ".csparam cs_step={i_step}"
    # Tighten reltol to 1e-5 because the step is a fortieth of each copy's current. At the
    # default 1e-3 one extracted sample's error moved by 0.004 % between starts with and
    # without the nodesets; at 1e-5 and 1e-6 both starts gave the same printed figures.
    lappend lines ".options reltol=1e-5 abstol=1e-14 vntol=1e-8"
    return [join $lines \n]
}

# Get a positive number of the specs
proc ::input_stage::copy_value {sp key} {
    if {![dict exists $sp $key]} { error "copy bench: spec key $key is missing" }
    set v [dict get $sp $key]
    if {![::ngspice::is_number $v] || $v <= 0} {
        error "copy bench: $key is '$v', not a positive number"
    }
    return $v
}

# Write copy control section
# One dc sweep steps Iin from 0 to i_step. For each copy the current it sinks from its
# output, -i(V<pin>), is measured at both ends, and its error is
#   err = (dI_copy / dI_in) / c_spec - 1, in %.
# err_worst_pct is the signed error of the branch of largest magnitude; of two equal
# magnitudes the first listed stays. A measure that fails leaves its vector undefined,
# so the let line after it stops ngspice with an error and no figure is printed.
proc ::input_stage::copy_control {sp} {
    variable copy_branches
    set t "[control_head]\n* Step the input current\n"
    append t "dc Iin 0 \$&cs_step \$&cs_step\n\n"
    append t "* Measure each copy's current at both ends of the step\n"
    foreach {b key} $copy_branches {
        append t "meas dc i0_$b find i(v$b) at=0\n"
        append t "meas dc i1_$b find i(v$b) at=\$&cs_step\n"
    }
    append t "\n* Divide each copy's step by c_spec times the input step\n"
    set names {}
    foreach {b key} $copy_branches {
        append t "let err_${b}_pct = 100 * ((i0_$b - i1_$b) / (cs_$b * cs_step) - 1)\n"
        lappend names err_${b}_pct
    }
    append t "\n* Keep the branch of largest magnitude, with its sign\n"
    append t "let err_worst_pct = [lindex $names 0]\n"
    foreach n [lrange $names 1 end] {
        append t "if abs($n) gt abs(err_worst_pct)\n  let err_worst_pct = $n\nend\n"
    }
    append t "print [join $names { }] err_worst_pct\n[control_tail]"
    return $t
}
