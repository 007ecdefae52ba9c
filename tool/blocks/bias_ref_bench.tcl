# bias_ref iref, startup and loop benches
namespace eval ::bias_ref {
    # Set largest transient steps of iref and of the loop's ramp in s
    # 20 ns resolves a ring of the core current up to a few MHz, well above the loop's
    # unity-gain frequency.
    variable bench_steps {iref 20e-9 loop 20e-9}
    # Set the reading window of iref and of the loop's start check in s
    variable bench_window_s 10e-6
    # Set the startup bench's reading window in its largest steps
    variable startup_window_steps 50
    # Set loop sweep, points a decade and limits in Hz
    variable loop_sweep {points 20 start 1 stop 1e9}
    # Set the largest phase of T at the sweep's start, in degrees
    variable loop_sense_deg 10
    # Name the bench's outputs, their nominal keys and their load nets
    variable bench_outputs {
        out  ib_out  i_out_a    lout
        hg   ib_hg   i_branch_a lhg
        lg   ib_lg   i_branch_a llg
        trig ib_trig i_branch_a ltrig
    }
}

# Write the bench schematics and decks
proc ::bias_ref::benches {} {
    set sp [load_spec]
    set stage [::spec::load_sizes [file join $::abs::root designs input_stage sizes.tcl]]
    set mibd [dict get $stage devices MIBD]
    set nets [bench_seed_nets [::spec::load_sizes [sizesfile]]]
    foreach bench {iref startup loop} {
        set files [${bench}_bench $sp $mibd $nets]
        set shown [lmap f $files { string map [list $::abs::root/ ""] $f }]
        puts "benches bias_ref: $bench wrote [join $shown { and }]"
    }
}

# List the block's inner nets from its sizes
# Every net on a device terminal counts, except the pins and vss.
proc ::bias_ref::bench_seed_nets {sizes} {
    set pins [dict get $sizes pins]
    set nets {}
    dict for {name dev} [dict get $sizes devices] {
        foreach key [::spec::terminals [dict get $dev model]] {
            set net [dict get $dev $key]
            if {$net in $pins || $net in $nets} continue
            lappend nets $net
        }
    }
    if {[llength $nets] == 0} { error "bias_ref sizes: no inner nets" }
    return $nets
}

# Write the bench's models, nominals and solver options
# The nominals are fixed by the spec, never taken from a simulation. The control section
# sees .csparam values and no .param, so each nominal is handed on as both. With gmin and
# source stepping off, an op that Newton does not solve fails the run. The benches solve
# with Sparse, because KLU stops with "out of memory" at a nodeset on a net that an rppd
# resistor reaches, and lost the time step of the startup ramp at fs_cold.
proc ::bias_ref::bench_params {sp} {
    set lines {
        ".lib cornerMOShv.lib mos_tt"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        ".lib cornerHBT.lib hbt_typ"
    }
    set values [dict create \
        i_out_nom [dict get $sp i_out_a] \
        i_branch_nom [dict get $sp i_branch_a] \
        i_core_nom [dict get $sp i_core_a] \
        rs_sense [expr {[dict get $sp v_sense_v] / [dict get $sp i_core_a]}] \
        guard_pct [dict get $sp guard_pct]]
    dict for {name v} $values {
        lappend lines [format ".param %s=%.6g" $name $v] ".csparam $name={$name}"
    }
    lappend lines ".options gminsteps=0 srcsteps=0"
    return [join $lines \n]
}

# Write the first lines of a control section
# optran with a step of 0 deselects the transient op, and strict_errorhandling ends the
# run at a failed op.
proc ::bias_ref::bench_head {} {
    return ".control\nset num_threads=1\noptran 1 0 0 0 1u 0\nset strict_errorhandling\n"
}

# Write the last lines of a control section
proc ::bias_ref::bench_tail {} {
    return "\n* Print the iteration total\nrusage totiter\n.endc\n"
}

# Format a time for the deck
proc ::bias_ref::seconds {t} {
    return [format %.6g $t]
}

# List the supply and the loads around the block
# The supply reaches vdd through 1 mOhm, so that a nodeset on vdd can hold. ib_out sinks
# from a replica of input_stage's diode MIBD, each branch output from a pmos diode, and a
# 0 V source in series with each load reads the current that the output sinks.
proc ::bias_ref::bench_elements {sp mibd supply} {
    variable bench_outputs
    set out [list \
        [dict create name Vdd symbol vsource.sym pins {p vdd_src m 0} props [list value $supply]] \
        [dict create name Rvdd symbol res.sym pins {P vdd_src M vdd} props {value 1m}]]
    set pmos sg13g2_pr/sg13_hv_pmos.sym
    set branch [list w [format %gu [dict get $sp load_branch_w_um]] l [format %gu [dict get $sp load_branch_l_um]] ng 1 m 1]
    foreach {short pin key load} $bench_outputs {
        if {$short eq "out"} {
            if {[dict get $mibd model] ne "sg13_hv_pmos"} {
                error "input_stage's MIBD is a [dict get $mibd model], not an sg13_hv_pmos"
            }
            set name MIBD
            set props [list w [format %gu [expr {[dict get $mibd wf] * [dict get $mibd nf]}]] \
                           l [format %gu [dict get $mibd l]] ng [dict get $mibd nf] m [dict get $mibd m]]
        } else {
            set name ML[string toupper $short]
            set props $branch
        }
        lappend out [dict create name $name symbol $pmos pins [list D $load G $load S vdd B vdd] props $props]
        lappend out [dict create name V$short symbol vsource.sym pins [list p $load m $pin] props {value 0}]
    }
    return $out
}

# Write the control lines that read the outputs and pick the worst
# Each output's sunk current is averaged from FROM to TO, and a failed measure leaves its
# name undefined. Every later value is a new name, so one missing input leaves dev_pct
# unprinted instead of printing a part of the pick. `>` would redirect the output of a
# let line, so comparisons use gt and le.
proc ::bias_ref::dev_lines {from to} {
    variable bench_outputs
    set nominal {i_out_a i_out_nom i_branch_a i_branch_nom}
    set t "* Read the current that each output sinks\n"
    foreach {short pin key load} $bench_outputs {
        append t "meas tran i_$short avg i(v$short) from=$from to=$to\n"
    }
    append t "* Count an output that sources as -100 %\n"
    foreach {short pin key load} $bench_outputs {
        set nom [dict get $nominal $key]
        append t "let dev_$short = (i_$short gt 0) * 100 * (i_$short / \$&$nom - 1) - (i_$short le 0) * 100\n"
    }
    append t "* Keep the deviation of largest magnitude with its sign\n"
    set shorts [lmap {short pin key load} $bench_outputs { set short }]
    set pick dev_[lindex $shorts 0]
    foreach short [lrange $shorts 1 end] {
        set next [expr {$short eq [lindex $shorts end] ? "dev_pct" : "pick_$short"}]
        append t "let $next = $pick + (abs(dev_$short) gt abs($pick)) * (dev_$short - $pick)\n"
        set pick $next
    }
    append t "print dev_pct\n"
    return $t
}

# Write iref bench schematic and deck
# vdd ramps from 0 V, the reference settles, and the outputs and the core current are
# read over the last window.
proc ::bias_ref::iref_bench {sp mibd nets {schdir ""} {benchdir ""}} {
    set ramp [seconds [dict get $sp iref_ramp_s]]
    set supply "pwl(0 0 $ramp {vdd})"
    return [bench_files iref "delivered currents and core ripple of bias_ref after a fast supply ramp" \
                [bench_params $sp] [iref_control $sp] [bench_elements $sp $mibd $supply] $schdir $benchdir]
}

# Write iref control section
# ripple_pct is the peak-to-peak of the core current over the window in % of its mean.
# The core current is the drop across RSA over its nominal value, ahead of the output
# filters. max and min are measured in place of pp, because a pp of exactly 0 reads as
# a window outside the run. settle_us is the time from the ramp's end to the core
# current's last exit from settle_band_pct of that mean: the whole run after the ramp
# when it ends outside the band, and 0 when it was last outside before the ramp ended.
proc ::bias_ref::iref_control {sp} {
    variable bench_steps
    variable bench_window_s
    set stop [expr {[dict get $sp iref_ramp_s] + [dict get $sp iref_settle_s]}]
    if {$bench_window_s > [dict get $sp iref_settle_s]} {
        error "iref bench: the window of $bench_window_s s is longer than the settling time"
    }
    set step [seconds [dict get $bench_steps iref]]
    set from [seconds [expr {$stop - $bench_window_s}]]
    set to [seconds $stop]
    set t [bench_head]
    append t "* Ramp the supply and let the reference settle\n"
    append t "tran $step $to 0 $step\n"
    append t [dev_lines $from $to]
    append t "* Read the core current from the drop across RSA\n"
    append t "let icore = (v(xdut.na) - v(xdut.va)) / \$&rs_sense\n"
    foreach stat {avg max min} {
        append t "meas tran icore_$stat $stat icore from=$from to=$to\n"
    }
    append t "let ripple_pct = 100 * (icore_max - icore_min) / icore_avg\n"
    append t "print ripple_pct\n"
    set ramp [seconds [dict get $sp iref_ramp_s]]
    append t "* Time from the ramp's end until the core current stays within the band\n"
    append t "let off = abs(icore / icore_avg - 1) gt [expr {[dict get $sp settle_band_pct] / 100.0}]\n"
    append t "meas tran t_off when off=0.5 fall=LAST\n"
    append t "let n_end = length(time) - 1\n"
    append t "let off_end = off\[n_end\]\n"
    append t "let late = t_off gt $ramp\n"
    append t "let settle_us = 1e6 * (off_end * ($to - $ramp) + (1 - off_end) * late * (t_off - $ramp))\n"
    append t "print settle_us\n"
    append t [bench_tail]
    return $t
}

# Write startup bench schematic and deck
# vdd ramps from 0 V slowly enough that stray capacitance starts nothing, so only the
# start-up path can.
proc ::bias_ref::startup_bench {sp mibd nets {schdir ""} {benchdir ""}} {
    set ramp [seconds [dict get $sp startup_ramp_s]]
    set supply "pwl(0 0 $ramp {vdd})"
    return [bench_files startup "delivered currents of bias_ref after a slow supply ramp" \
                [bench_params $sp] [startup_control $sp] [bench_elements $sp $mibd $supply] $schdir $benchdir]
}

# Write startup control section
# The currents are read at the end of the hold, over the last steps of the largest size,
# so that the average has enough points.
proc ::bias_ref::startup_control {sp} {
    variable startup_window_steps
    set step [dict get $sp startup_step_s]
    set hold [dict get $sp startup_hold_s]
    set window [expr {$startup_window_steps * $step}]
    if {$window > $hold} {
        error "startup bench: the window of $window s is longer than the hold"
    }
    set stop [expr {[dict get $sp startup_ramp_s] + $hold}]
    set t [bench_head]
    append t "* Ramp the supply and hold it\n"
    append t "tran [seconds $step] [seconds $stop] 0 [seconds $step]\n"
    append t [dev_lines [seconds [expr {$stop - $window}]] [seconds $stop]]
    append t [bench_tail]
    return $t
}

# Write loop bench schematic and deck
# The supply carries both a DC value and a ramp. ngspice's op takes the DC value and a
# transient takes the ramp, from 0 V at its own op. Iinj drives no for Blackman's
# driving-point impedance, and Chold holds vp once it is altered to 1 F. Every loop
# through no passes MND and vp, so holding vp opens them all. Holding na and nb instead
# leaves the loop through the tail MPT closed, and on the sized netlist T at 1 Hz then
# reads -180 degrees.
proc ::bias_ref::loop_bench {sp mibd nets {schdir ""} {benchdir ""}} {
    set ramp [seconds [dict get $sp loop_ramp_s]]
    set supply "dc {vdd} pwl(0 0 $ramp {vdd})"
    set elements [bench_elements $sp $mibd $supply]
    lappend elements \
        [dict create name Iinj symbol isource.sym pins {p 0 m xdut.no} props {value "dc 0 ac 1"}] \
        [dict create name Chold symbol capa.sym pins {p xdut.vp m 0} props {value 1e-18}]
    set params [bench_params $sp]
    append params "\n" [loop_nodesets $nets]
    return [bench_files loop "loop gain of bias_ref at the OTA output by Blackman's method" \
                $params [loop_control $sp $nets] $elements $schdir $benchdir]
}

# Write the loop bench's nodesets
# Each nodeset is a .param, so that the control section can move it onto the ramp's last
# point. They start at 0 V, the supply's value at the ramp's start.
proc ::bias_ref::loop_nodesets {nets} {
    set lines [list "* Seed the op, moved by the control section onto the supply ramp's last point" \
                   ".param ns_vdd=0" ".nodeset v(vdd)={ns_vdd}"]
    foreach net $nets {
        lappend lines ".param ns_$net=0" ".nodeset v(xdut.$net)={ns_$net}"
    }
    return [join $lines \n]
}

# Write loop control section
# The transient runs on after the ramp for iref's settling time, because the core
# reaches its current only about 20 us after the ramp's end at tt, and Newton did not
# reach the op from the ramp's end alone. A core current whose peak over the last
# window stays under the guard means the ramp started nothing to seed from, and Newton
# did not solve the op from that off state either. The peak is checked and not the last
# point, because a loop that rings still seeds its op. icore_ua is the core current of
# the op. T = Z_open / Z_closed - 1 at no, and pm_deg is 180 plus the phase of T,
# unwrapped from the sweep's start, where |T| first falls through 1. A core current
# outside the guard, a T that is not real positive at the sweep's start and a |T| that
# never falls through 1 each stop the run with an ngspice error. Each stop is a let of
# an undefined vector that names the failure.
proc ::bias_ref::loop_control {sp nets} {
    variable bench_steps
    variable loop_sweep
    variable loop_sense_deg
    variable bench_window_s
    set step [seconds [dict get $bench_steps loop]]
    set stop [expr {[dict get $sp loop_ramp_s] + [dict get $sp iref_settle_s]}]
    set seeds ""
    foreach {name node} [concat vdd vdd [concat {*}[lmap net $nets { list $net xdut.$net }]]] {
        append seeds "  let seed = v($node)\[last\]\n  alterparam ns_$name = \$&seed\n"
    }
    set from [seconds [expr {$stop - $bench_window_s}]]
    set map [list @step@ $step @stop@ [seconds $stop] @from@ $from @seeds@ $seeds @sense@ $loop_sense_deg \
                 @ac@ "ac dec [dict get $loop_sweep points] [dict get $loop_sweep start] [dict get $loop_sweep stop]"]
    set t [bench_head]
    append t [string map $map {* Ramp the supply from 0 V and let the reference settle
tran @step@ @stop@ 0 @step@
let last = length(time) - 1
let icore_ramp = (v(xdut.na) - v(xdut.va)) / $&rs_sense
meas tran icore_peak max icore_ramp from=@from@ to=@stop@
let started = icore_peak ge (1 - $&guard_pct / 100) * $&i_core_nom
if started
  * Move every nodeset onto the last point
@seeds@  reset
  * Solve the op at the supply's DC value
  op
  let icore = (v(xdut.na) - v(xdut.va)) / $&rs_sense
  let icore_ua = icore * 1e6
  print icore_ua
  let inside = abs(icore / $&i_core_nom - 1) le ($&guard_pct / 100)
  if inside
    * Drive no with the loop closed
    @ac@
    let zc = v(xdut.no)
    set closed = "$curplot"
    * Hold vp and drive no again
    alter chold = 1
    @ac@
    let t = v(xdut.no) / {$closed}.zc - 1
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let sense = abs(tph[0]) le @sense@
    if sense
      meas ac f_unity when tdb=0 fall=1
      meas ac ph_unity find tph when tdb=0 fall=1
      let pm_deg = 180 + ph_unity
      print pm_deg
    else
      echo "loop: T at the sweep's start is not real positive, so the loop has the wrong sense"
      let stop = loop_sense_wrong
    end
  else
    echo "loop: the op is not the reference's own state, because its core current lies outside the guard"
    let stop = core_current_outside_guard
  end
else
  echo "loop: the supply ramp did not bring the core current up to the guard, so no state of the reference seeds the op"
  let stop = core_not_started
end
}]
    append t [bench_tail]
    return $t
}
