# bias_ref bench tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block bias_ref
set work [file join $root build test bias_ref_bench]
set cases [file join $root tests cases bias_ref_bench]
file delete -force $work
file mkdir $work
set sp [::bias_ref::load_spec]
foreach c [::bias_ref::read_corners] { dict set corners [dict get $c name] $c }

# Read the block's netlist
proc block_netlist {} {
    global root
    set f [file join $root build netlist bias_ref.spice]
    if {![file readable $f]} { error "$f is missing; run `tool/abs schematic bias_ref` first" }
    return [::abs::slurp $f]
}

# Write the three bench decks into the work folder and return the text of NAME
# The block's symbol and schematic are copied beside the bench schematics, so that the
# test writes nothing into designs/bias_ref.
proc bench_deck {name} {
    global root work decks sp
    if {![info exists decks]} {
        set schdir [file join $work sch]
        file mkdir $schdir
        foreach ext {sym sch} {
            set f [file join $root designs bias_ref bias_ref.$ext]
            if {![file readable $f]} { error "$f is missing; run `tool/abs schematic bias_ref` first" }
            file copy -force $f $schdir
        }
        set mibd [dict get [::spec::load_sizes [file join $root designs input_stage sizes.tcl]] devices MIBD]
        set nets [::bias_ref::bench_seed_nets [::spec::load_sizes [::bias_ref::sizesfile]]]
        foreach bench {iref startup loop} {
            lassign [::bias_ref::${bench}_bench $sp $mibd $nets $schdir [file join $work benches]] sch deck
            dict set decks $bench [::abs::slurp $deck]
        }
        puts "  wrote the iref, startup and loop decks under [file join $work benches]"
    }
    return [dict get $decks $name]
}

# Put the block NETLIST in place of the deck's own .subckt bias_ref, as sign-off does
proc with_block {deck netlist} {
    if {[regsub {(?wi)^\.subckt bias_ref .*?^\.ends[^\n]*\n} $deck "" deck] != 1} {
        error "the deck has no .subckt bias_ref to replace"
    }
    set i [string first "\n.control" $deck]
    if {$i < 0} { error "the deck has no control section" }
    return "[string range $deck 0 $i][string trimright $netlist \n]\n[string range $deck [expr {$i + 1}] end]"
}

# Apply the edit file NAME of the test cases to a copy of NETLIST
proc edited {netlist name} {
    global cases
    set lines [split $netlist \n]
    foreach line [split [::abs::slurp [file join $cases $name.edit]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        set inst [lindex $words 0]
        set i [lsearch -regexp $lines "(?i)^[regsub -all {\W} $inst {\\&}]\\s"]
        if {$i < 0} { error "edit $name: the netlist has no instance $inst" }
        if {[lindex $words 1] eq "drop"} {
            set lines [lreplace $lines $i $i]
            continue
        }
        set nets [regexp -all -inline {\S+} [lindex $lines $i]]
        lset nets [lindex $words 1] [lindex $words 2]
        lset lines $i [join $nets]
    }
    puts "  applied $name.edit, a deliberate change, to a copy of the block"
    return [join $lines \n]
}

# Run DECK alone at CORNER, with its own temperature and supply unless TEMP and VDD are
# given, and return the log
proc run_log {name deck corner {temp ""} {vdd ""}} {
    global work corners
    set pt [dict get $corners $corner]
    if {$temp ne ""} { dict set pt temp $temp }
    if {$vdd ne ""} { dict set pt vdd $vdd }
    puts "  running $name at $corner, [dict get $pt temp] C, [dict get $pt vdd] V"
    return [::ngspice::run_deck [file join $work $name] [::bias_ref::standalone $deck $pt]]
}

proc run_values {args} {
    return [::ngspice::parse_values [run_log {*}$args]]
}

proc show {v keys} {
    set out {}
    foreach k $keys { lappend out "$k = [expr {[dict exists $v $k] ? [dict get $v $k] : {absent}}]" }
    puts "  [join $out {, }]"
}

# Check a signed deviation against the spec limit
proc within {dev} {
    global sp
    return [expr {abs($dev) <= [dict get $sp dev_max_pct]}]
}

test bias_ref_bench-1.1 {the block at tt, 27 C, 3.3 V: iref dev_pct within nominal_max_pct and ripple_pct under ripple_max_pct} -body {
    set v [run_values iref_tt [with_block [bench_deck iref] [block_netlist]] tt]
    show $v {dev_pct ripple_pct i_out i_hg}
    list [expr {abs([dict get $v dev_pct]) <= [dict get $sp nominal_max_pct]}] \
        [expr {[dict get $v ripple_pct] < [dict get $sp ripple_max_pct]}]
} -result {1 1}

test bias_ref_bench-1.2 {the block at tt: startup dev_pct within dev_max_pct} -body {
    set v [run_values startup_tt [with_block [bench_deck startup] [block_netlist]] tt]
    show $v {dev_pct i_out i_hg}
    within [dict get $v dev_pct]
} -result 1

# A stand-in block sinks a set share of each nominal from a behavioural source, and a
# divider gives it na and va. A negative share sources current.
proc standin {shares} {
    global sp
    set all [dict merge {ib_out 1 ib_hg 1 ib_lg 1 ib_trig 1} $shares]
    set t ".subckt bias_ref ib_out ib_hg ib_lg ib_trig vdd vss\n"
    foreach {pin key} {ib_out i_out_a ib_hg i_branch_a ib_lg i_branch_a ib_trig i_branch_a} {
        append t [format "B%s %s vss I = %.9g\n" $pin $pin [expr {[dict get $all $pin] * [dict get $sp $key]}]]
    }
    append t "Rtop vdd na 100k\nRsense na va 20k\nRbottom va vss 50k\n.ends\n"
    return $t
}

# Run iref on a stand-in with SHARES and return dev_pct
proc pick {name shares} {
    set v [run_values $name [with_block [bench_deck iref] [standin $shares]] tt]
    puts "  shares $shares: dev_pct = [dict get $v dev_pct]"
    return [dict get $v dev_pct]
}

test bias_ref_bench-2.1 {+12 % on ib_out and -13 % on ib_hg give dev_pct -13} -body {
    format %.3f [pick plus_first {ib_out 1.12 ib_hg 0.87}]
} -result -13.000

test bias_ref_bench-2.2 {-13 % on ib_out and +12 % on ib_hg give dev_pct -13} -body {
    format %.3f [pick minus_first {ib_out 0.87 ib_hg 1.12}]
} -result -13.000

test bias_ref_bench-2.3 {14.9 % meets dev_max_pct, and 15.1 % either way misses it} -body {
    list [within [pick under {ib_lg 1.149 ib_trig 0.851}]] \
        [within [pick over_high {ib_lg 1.151}]] [within [pick over_low {ib_trig 0.849}]]
} -result {1 0 0}

test bias_ref_bench-2.4 {a stand-in whose ib_hg sources current prints dev_pct -100} -body {
    format %.3f [pick sourcing {ib_hg -0.5}]
} -result -100.000

test bias_ref_bench-3.1 {the loop bench at ff_cold with every nodeset at 0 V before its ramp holds icore within guard_pct} -body {
    set deck [bench_deck loop]
    if {[regsub -all -line {^(\.param ns_\w+)=\S+$} $deck {\1=0} deck] == 0} { error "the loop deck has no nodesets" }
    set v [run_values loop_ff_cold [with_block $deck [block_netlist]] ff_cold]
    show $v {icore_ua pm_deg}
    set off [expr {100 * abs([dict get $v icore_ua] * 1e-6 / [dict get $sp i_core_a] - 1)}]
    list [expr {$off <= [dict get $sp guard_pct]}] [dict exists $v pm_deg]
} -result {1 1}

test bias_ref_bench-4.1 {with MSI's drain cut, the startup bench prints dev_pct -100} -body {
    set v [run_values startup_cut [with_block [bench_deck startup] [edited [block_netlist] startup_cut]] tt]
    show $v {dev_pct i_out i_hg}
    format %.1f [dict get $v dev_pct]
} -result -100.0

test bias_ref_bench-4.2 {with MSI's drain cut, the loop run fails at the guard and prints no pm_deg} -body {
    set failed [catch {run_log loop_cut [with_block [bench_deck loop] [edited [block_netlist] startup_cut]] tt} msg]
    set log [::abs::slurp [file join $work loop_cut ngspice.log]]
    puts "  [join [lmap line [lrange [split $msg \n] 0 1] {string trim $line}] { }]"
    puts "  [lindex [regexp -inline -line {^loop: .*$} $log] 0]"
    show [::ngspice::parse_values $log] {icore_peak icore_ua pm_deg}
    list $failed [regexp -line {^loop: .* guard} $log] [regexp -line {^pm_deg\s*=} $log]
} -result {1 1 0}

test bias_ref_bench-5.1 {without CC, the loop bench prints pm_deg under 45} -body {
    set v [run_values loop_no_cc [with_block [bench_deck loop] [edited [block_netlist] cc_removed]] tt]
    show $v {icore_ua pm_deg f_unity}
    expr {[dict get $v pm_deg] < 45}
} -result 1

test bias_ref_bench-5.2 {without CC, the iref bench prints ripple_pct over 1} -body {
    set v [run_values iref_no_cc [with_block [bench_deck iref] [edited [block_netlist] cc_removed]] tt]
    show $v {ripple_pct dev_pct}
    expr {[dict get $v ripple_pct] > 1}
} -result 1

# Break the loop at MND's gate with a series source and a shunt source, one driven at a
# time. The series source alone (as loopbrk.sp) reads T only where MND's gate impedance
# far exceeds the OTA's output impedance, and CC at no brings them within a factor of
# about 4 at crossover. Middlebrook's combination of both reads T exactly.
proc middlebrook {} {
    set deck [with_block [bench_deck loop] [edited [block_netlist] mnd_gate_broken]]
    set i [string first "\n.control" $deck]
    set deck "[string range $deck 0 $i]Vbrk xdut.ng xdut.no dc 0 ac 1\nIbrk 0 xdut.ng dc 0 ac 0\n[string range $deck [expr {$i + 1}] end]"
    set lines {
    alter iinj acmag = 0
    ac dec 20 1 1e9
    let tv = -v(xdut.no) / v(xdut.ng)
    set voltage = "$curplot"
    alter vbrk acmag = 0
    alter ibrk acmag = 1
    ac dec 20 1 1e9
    let ti = i(vbrk) / (1 - i(vbrk))
    let tv = {$voltage}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tvph = 180 / pi * cph(tv)
    let tph = 180 / pi * cph(t)
    let tvdb = db(tv)
    let tdb = db(t)
    meas ac ph_voltage find tvph when tvdb=0 fall=1
    meas ac ph_both find tph when tdb=0 fall=1
    let pm_voltage = 180 + ph_voltage
    let pm_both = 180 + ph_both
    print pm_voltage pm_both}
    # Put the breaks' analysis in place of the Blackman part of the loop deck
    set re {(\n    \* Drive no with the loop closed\n).*?(\n  else\n    echo "loop: the op is not)}
    if {![regsub $re $deck "\n[string trim $lines \n]\\2" deck]} {
        error "the loop deck has no Blackman part to replace"
    }
    return $deck
}

test bias_ref_bench-6.1 {at tt, pm_deg agrees within 5 degrees with the loop broken at MND's gate} -body {
    set v [run_values loop_tt [with_block [bench_deck loop] [block_netlist]] tt]
    set m [run_values middlebrook [middlebrook] tt]
    puts [format "  pm_deg %.2f, broken at MND's gate %.2f (series source alone %.2f)" \
              [dict get $v pm_deg] [dict get $m pm_both] [dict get $m pm_voltage]]
    expr {abs([dict get $v pm_deg] - [dict get $m pm_both]) <= 5}
} -result 1

# ---------------------------------------------------------------- start-up, settling and mismatch

# Write the test's own deck of the block with vp held VSG under vdd, swept
# The loop is open: each pmos source, MSF among them, carries what VSG gives it. The
# deck prints MP1's current where st falls through vdd/2, and MSI's current where MP1
# carries I_OP.
proc open_loop_deck {i_op} {
    set t "* bias_ref start-up, loop held open at vp\n"
    append t [block_netlist]
    append t "Xdut ib_out ib_hg ib_lg ib_trig vdd 0 bias_ref\nVdd vdd 0 {vdd}\n"
    foreach pin {ib_out ib_hg ib_lg ib_trig} { append t "V$pin $pin vdd 0\n" }
    append t "Vsg vdd xdut.vp 1.0\n.control\nset num_threads=1\n"
    append t "save v(xdut.st) @n.xdut.xmp1.nsg13_hv_pmos\[ids\] @n.xdut.xmsi.nsg13_hv_nmos\[ids\] v(vdd)\n"
    append t "dc Vsg 0.6 2.0 0.001\n"
    append t "let imp1 = abs(@n.xdut.xmp1.nsg13_hv_pmos\[ids\])\nlet imsi = abs(@n.xdut.xmsi.nsg13_hv_nmos\[ids\])\n"
    append t "let half = v(xdut.st) / v(vdd)\n"
    append t "meas dc i_th find imp1 when half=0.5 cross=1\n"
    append t "meas dc i_msi find imsi when imp1=[format %.6g $i_op] cross=1\n"
    append t "print i_th i_msi\n.endc\n.end\n"
    return $t
}

test bias_ref_bench-7.1 {the tool's start-up threshold within 3 % of an ngspice sweep with the loop held open, at three points} -body {
    set sizes [::spec::load_sizes [::bias_ref::sizesfile]]
    set out {}
    foreach {corner temp vdd} {tt 27 3.0 ss_cold -40 3.6 ff_hot 85 3.0} {
        set pt [dict replace [dict get $corners $corner] corner $corner temp $temp vdd $vdd]
        set tool [::bias_ref::start_threshold $sp $sizes $pt]
        set v [run_values open_$corner [open_loop_deck [dict get $tool i]] $corner $temp $vdd]
        puts [format "  %s, %s C, %s V: tool %.3f uA (%.2f of the core), ngspice %.3f uA" $corner $temp $vdd \
                  [expr {[dict get $tool i_th] * 1e6}] [dict get $tool ratio] [expr {[dict get $v i_th] * 1e6}]]
        lappend out [expr {abs([dict get $tool i_th] / [dict get $v i_th] - 1) <= 0.03}]
    }
    set out
} -result {1 1 1}

test bias_ref_bench-7.2 {at the op current MSI injects at most 0.1 % of the core current, where the threshold is highest and at tt} -body {
    set sizes [::spec::load_sizes [::bias_ref::sizesfile]]
    set out {}
    foreach {corner temp vdd} {ss_cold -40 3.6 tt 27 3.3} {
        set pt [dict replace [dict get $corners $corner] corner $corner temp $temp vdd $vdd]
        set i [dict get [::bias_ref::start_threshold $sp $sizes $pt] i]
        set v [run_values inject_$corner [open_loop_deck $i] $corner $temp $vdd]
        set share [expr {100 * [dict get $v i_msi] / $i}]
        puts [format "  %s, %s C, %s V: MSI %.3g A at a core current of %.3f uA, %.2g %%" $corner $temp $vdd [dict get $v i_msi] [expr {$i * 1e6}] $share]
        lappend out [expr {$share <= 0.1}]
    }
    set out
} -result {1 1}

# A stand-in block whose core current rises from the ramp's end with time constant TAU,
# plus a lasting ring of RING times its final value at 1 MHz, at a crest when the run
# ends. The drop across RSA reads it at rs_sense, and the outputs sink their nominals.
proc standin_settle {tau ring} {
    global sp
    set ramp [dict get $sp iref_ramp_s]
    set v [dict get $sp v_sense_v]
    set t ".subckt bias_ref ib_out ib_hg ib_lg ib_trig vdd vss\n"
    foreach {pin key} {ib_out i_out_a ib_hg i_branch_a ib_lg i_branch_a ib_trig i_branch_a} {
        append t [format "B%s %s vss I = %.9g\n" $pin $pin [dict get $sp $key]]
    }
    append t [format "Bsense na va V = %g * (time > %g) * (1 - exp(-(time - %g) / %g) + %g * cos(6.283185e6 * time))\n" \
                  $v $ramp $ramp $tau $ring]
    append t "Rbottom va vss 50k\n.ends\n"
    return $t
}

test bias_ref_bench-8.1 {settle_us of a core current rising with tau 2 us is the hand-calculated 7.82 us} -body {
    # The current stays within 2 % once exp(-t/tau) <= 0.02, at tau ln 50
    set hand [expr {2.0 * log(50)}]
    set v [run_values settle_tau2 [with_block [bench_deck iref] [standin_settle 2e-6 0]] tt]
    show $v {settle_us dev_pct}
    puts [format "  hand %.3f us" $hand]
    expr {abs([dict get $v settle_us] - $hand) <= 0.05}
} -result 1

test bias_ref_bench-8.2 {a core current with a lasting 5 % ring never settles: settle_us is the whole 50 us after the ramp} -body {
    set v [run_values settle_ring [with_block [bench_deck iref] [standin_settle 2e-6 0.05]] tt]
    show $v {settle_us}
    format %.2f [dict get $v settle_us]
} -result 50.00

test bias_ref_bench-8.3 {a core current settled before the ramp's end gives settle_us 0} -body {
    set v [run_values settle_fast [with_block [bench_deck iref] [standin_settle 1e-9 0]] tt]
    show $v {settle_us}
    format %.2f [dict get $v settle_us]
} -result 0.00

# Read each output's sigma from the summary line of a `signoff sim` Monte Carlo
proc mc_sigmas {text bench} {
    if {![regexp -line "^$bench \\S+ vdd=\\S+ mismatch: (.*)$" $text -> line]} {
        error "signoff sim printed no mismatch line for $bench"
    }
    set out {}
    foreach name {i_out i_hg i_lg i_trig} {
        if {![regexp "(?:^|, )$name=(\\S+?)\\.\\.(\\S+?)\\(sigma (\\S+?)\\)" $line -> lo hi sigma]} {
            error "signoff sim's mismatch line gives no $name: $line"
        }
        foreach x [list $lo $hi $sigma] {
            if {![::ngspice::is_number $x]} { error "signoff sim's mismatch line gives $name '$x'" }
        }
        dict set out $name $sigma
    }
    return $out
}

test bias_ref_bench-9.1 {the predicted sigma of each output within 15 % of a 100-sample signoff sim of iref at tt, 3.3 V} -body {
    global root
    set sizes [::spec::load_sizes [::bias_ref::sizesfile]]
    set pred [dict get [::bias_ref::mismatch_budget $sp $sizes] outputs]
    puts "  signoff sim iref at tt, 3.3 V, 100 samples"
    # signoff sim's exit status follows the rows, which this test does not judge
    catch {exec sh -c "cd '$root' && signoff sim signoff/sipm_afe.toml iref --schematic --corner tt --at vdd=3.3 --samples 100" 2>@1} text
    set sim [mc_sigmas $text iref]
    set out {}
    foreach {k name key} {out i_out i_out_a hg i_hg i_branch_a lg i_lg i_branch_a trig i_trig i_branch_a} {
        set s [expr {100 * [dict get $sim $name] / [dict get $sp $key]}]
        puts [format "  %s: predicted %.3f %%, simulated %.3f %%" $name [dict get $pred $k] $s]
        lappend out [expr {abs([dict get $pred $k] / $s - 1) <= 0.15}]
    }
    set out
} -result {1 1 1 1}

test bias_ref_bench-9.2 {a mismatch line without i_lg, or with a garbled sigma, fails} -body {
    set good "iref tt vdd=3.3 mismatch: i_out=2.2e-05..2.3e-05(sigma 1.3e-07), i_hg=9.8e-06..1e-05(sigma 6.4e-08), i_lg=9.8e-06..1e-05(sigma 6.1e-08), i_trig=9.8e-06..1e-05(sigma 6.2e-08)"
    list [dict get [mc_sigmas $good iref] i_lg] \
        [catch {mc_sigmas [string map {i_lg= i_xx=} $good] iref}] \
        [catch {mc_sigmas [string map {{sigma 6.1e-08} {sigma x}} $good] iref}] \
        [catch {mc_sigmas "row iref_spread, met" iref}]
} -result {6.1e-08 1 1 1}

# Copy the project's sources, specification and designs into DIR with SIZES as bias_ref's
proc project_copy {dir sizes} {
    global root
    file delete -force $dir
    file mkdir [file join $dir designs]
    foreach d {tool specs signoff} { file copy [file join $root $d] $dir }
    foreach d {input_stage bias_ref} { file copy [file join $root designs $d] [file join $dir designs] }
    file copy -force $sizes [file join $dir designs bias_ref sizes.tcl]
}

test bias_ref_bench-10.1 {the study's sizes before the mismatch repair leave a sample in a false state at tt, 3.0 V} -body {
    global root work
    set dir [file join $work study]
    project_copy $dir [file join $root tests cases bias_ref study_sizes.tcl]
    puts "  drawing the study's sizes in a copy of the project"
    foreach step {schematic benches} { exec tclsh [file join $dir tool abs] $step bias_ref }
    puts "  signoff sim startup at tt, 3.0 V, 40 samples, in the copy"
    catch {exec sh -c "cd '$dir' && signoff sim signoff/sipm_afe.toml startup --schematic --corner tt --at vdd=3.0 --samples 40" 2>@1} text
    if {![regexp -line {^startup tt vdd=3\.0 mismatch: .*dev_pct=(\S+?)\.\.(\S+?)\(} $text -> lo hi]} {
        error "signoff sim printed no dev_pct of the samples"
    }
    puts "  dev_pct of the 40 samples from $lo to $hi %"
    expr {$lo < -[dict get $sp dev_max_pct]}
} -result 1

cleanupTests
