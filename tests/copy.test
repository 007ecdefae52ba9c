# copy bench tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test copy]
file mkdir $work
set sp [::input_stage::load_spec]

# Read the copy deck that the build netlisted
proc bench_deck {} {
    global root
    set f [file join $root build benches copy.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set text [read $fh]
    close $fh
    return $text
}

# Run a deck alone at tt, 27 C, 3.3 V (the corner of the rows' samples) and return its values
proc run_deck {name text {corner tt} {temp 27} {vdd 3.3}} {
    global work
    set text [::ngspice::standalone $text $work $corner $temp $vdd]
    return [::ngspice::parse_values [::ngspice::run_deck [file join $work $name] $text]]
}

# Replace the block in the copy deck by stand-in elements
# Each copy sinks 50 uA plus c_spec * (1 + err/100) times the current into `in`, which
# flows to ground through 30 ohm. ERRS gives err in % for hg, lg and trig.
proc standin {errs} {
    global sp
    set deck [bench_deck]
    set deck [regsub {(?wi)^\.subckt input_stage .*?^\.ends[^\n]*\n} $deck ""]
    if {[regexp -nocase {\.subckt input_stage} $deck]} { error "the copy deck's .subckt input_stage was not removed" }
    set lines [list "Vsense in nz 0" "Rz nz 0 30" "Rib ib vdd 10k"]
    foreach b {hg lg trig} e $errs {
        lappend lines "B$b $b 0 I = 50u + [dict get $sp c_$b] * (1 + ($e) / 100) * i(Vsense)"
    }
    set deck [regsub -all -line {^[Xx]dut .*$} $deck [join $lines \n]]
    if {![string match "*Vsense in nz*" $deck]} { error "no Xdut line in the copy deck" }
    # Drop the nodesets, which name the block's nets
    return [regsub -all -line {^\.nodeset .*$} $deck ""]
}

proc show {v} {
    set out {}
    foreach k {err_hg_pct err_lg_pct err_trig_pct err_worst_pct} {
        lappend out "$k = [expr {[dict exists $v $k] ? [dict get $v $k] : {absent}}]"
    }
    puts "  [join $out {, }]"
}

proc worst {errs name} {
    set v [run_deck $name [standin $errs]]
    show $v
    return [format %.3f [dict get $v err_worst_pct]]
}

# ---------------------------------------------------------------- the worst branch

test copy-1.1 {+1.5 % on HG and -1.7 % on LG: the worst branch is -1.7 %} -body {
    worst {1.5 -1.7 0} hg_first
} -result -1.700

test copy-1.2 {-1.7 % on HG and +1.5 % on LG: the worst branch is still -1.7 %} -body {
    worst {-1.7 1.5 0} lg_first
} -result -1.700

test copy-1.3 {+1.5 % on LG and -1.7 % on TRIG, the last branch: -1.7 %} -body {
    worst {0 1.5 -1.7} trig_last
} -result -1.700

test copy-1.4 {a copy 6.1 % over c_spec, just past row copy_error_spread's 6 %, prints 6.1} -body {
    worst {0 0 6.1} over
} -result 6.100

test copy-1.5 {a copy 5.9 % under c_spec prints -5.9} -body {
    worst {-5.9 0 0} under
} -result -5.900

test copy-1.6 {copies of exactly c_spec print 0} -body {
    set v [run_deck exact [standin {0 0 0}]]
    show $v
    expr {abs([dict get $v err_worst_pct]) < 1e-4}
} -result 1

# ---------------------------------------------------------------- failed runs and inputs

test copy-2.1 {a failed measurement voids the run: a sweep that stops short of the step prints no figure} -body {
    set deck [standin {0 0 0}]
    set n [regsub -line {^dc Iin 0 .*$} $deck {dc Iin 0 5e-6 5e-6} deck]
    if {$n != 1} { error "no dc sweep of Iin in the copy deck" }
    set failed [catch {run_deck short $deck} msg]
    set fh [open [file join $work short ngspice.log]]
    set log [read $fh]
    close $fh
    list $failed [string match "*ngspice in *short*" $msg] [regexp -line {^err_worst_pct\s*=} $log]
} -result {1 1 0}

# A specs dict with KEY set to VALUE, or without KEY when VALUE is "missing"
proc spec_with {key value} {
    global sp
    if {$value eq "missing"} { return [dict remove $sp $key] }
    return [dict replace $sp $key $value]
}

test copy-2.2 {a garbled c_spec fails naming its key} -body {
    ::input_stage::copy_params [spec_with c_lg 0.12x5]
} -returnCodes error -result "copy bench: c_lg is '0.12x5', not a positive number"

test copy-2.3 {a c_spec of 0 fails naming its key} -body {
    ::input_stage::copy_params [spec_with c_trig 0]
} -returnCodes error -result "copy bench: c_trig is '0', not a positive number"

test copy-2.4 {a missing c_spec fails naming its key} -body {
    ::input_stage::copy_params [spec_with c_hg missing]
} -returnCodes error -result "copy bench: spec key c_hg is missing"

test copy-2.5 {a missing input step fails naming its key} -body {
    ::input_stage::copy_params [spec_with copy_step_a missing]
} -returnCodes error -result "copy bench: spec key copy_step_a is missing"

test copy-2.6 {F5: c_spec in the deck comes from the specs, not from the drawn sizes} -body {
    # Sizes whose params claim a wider HG copy must not change the bench's c_hg.
    set sizes [::spec::load_sizes [::input_stage::sizesfile]]
    dict set sizes params c_hg 0.15625
    set dir [file join $work f5]
    file delete -force $dir
    file mkdir $dir
    foreach f {input_stage.sym input_stage.sch} {
        file copy [file join $root designs input_stage $f] $dir
    }
    lassign [::input_stage::copy_bench $sp $sizes $dir [file join $dir benches]] sch deck
    set fh [open $deck]
    set text [read $fh]
    close $fh
    list [regexp -line {^\.param c_hg=0\.125$} $text] [string match "*0.15625*" $text]
} -result {1 0}

# ---------------------------------------------------------------- the drawn block

# The copy deck at tt, 27 C, 3.3 V on the schematic, without mismatch
set design [run_deck design [bench_deck]]

test copy-3.1 {without mismatch at tt every branch of the schematic is within 0.2 % of c_spec} -body {
    show $design
    set bad {}
    foreach b {hg lg trig} {
        if {abs([dict get $design err_${b}_pct]) >= 0.2} { lappend bad $b }
    }
    set bad
} -result {}

# The bench's deck with Iin given an ac magnitude and the control section replaced by an
# op that prints the devices' gm, gmb and gds and the voltages of vcas, n2 and n2m, and
# an ac run that prints Re Zin at 10 kHz.
proc device_point {} {
    global work
    set deck [bench_deck]
    set n [regsub -line {^Iin 0 in dc 0$} $deck {Iin 0 in dc 0 ac 1} deck]
    if {$n != 1} { error "no line 'Iin 0 in dc 0' in the copy deck" }
    set t ".control\nset num_threads=1\nop\n"
    foreach {d model} {MIB pmos M2 nmos MC2 nmos MHG nmos MCHG nmos MLG nmos MCLG nmos MTRIG nmos MCTRIG nmos} {
        set i "@n.xdut.x[string tolower $d].nsg13_hv_$model"
        foreach q {gm gmb gds} {
            append t "let ${q}_[string tolower $d] = $i\[$q\]\nprint ${q}_[string tolower $d]\n"
        }
    }
    foreach n {vcas n2 n2m x hgm lgm trigm} {
        append t "let v_$n = v(xdut.$n)\nprint v_$n\n"
    }
    foreach n {in ib} {
        append t "let v_$n = v($n)\nprint v_$n\n"
    }
    append t "ac lin 1 10k 10k\nlet rin = real(v(in))\nprint rin\n.endc\n"
    if {![regexp -indices {(?w)^\.control.*?^\.endc\n} $deck span]} { error "no .control section in the copy deck" }
    set deck [string replace $deck {*}$span $t]
    return [run_deck hand $deck]
}

set point [device_point]

test copy-3.2 {the bench's HG error within 0.1 % of a hand calculation from ngspice's gm and gds} -body {
    set q $point
    foreach k [dict keys $q] { set $k [dict get $q $k] }
    # A step into in reaches M1's drain less the share that MIB's gds takes at Rin. The
    # master M2 under MC2 (gate on vcas) takes it from n2:
    #   i = gm2 v + gds2 v2m,  i = -(gmc2 + gmbc2) v2m + gdsc2 (v - v2m)
    # and the copy MHG under MCHG, whose drain hg is held by Vhg:
    #   ihg = gmhg v + gdshg vm,  ihg = -(gmchg + gmbchg + gdschg) vm
    set gn2 [expr {$gm_m2 + $gds_m2 * ($gds_mc2 - $gm_m2) / ($gm_mc2 + $gmb_mc2 + $gds_mc2 + $gds_m2)}]
    set ghg [expr {$gm_mhg * (1 - $gds_mhg / ($gm_mchg + $gmb_mchg + $gds_mchg + $gds_mhg))}]
    set keep [expr {1 - $gds_mib * $rin}]
    set hand [expr {100 * ($ghg / $gn2 * $keep / [dict get $sp c_hg] - 1)}]
    set bench [dict get $design err_hg_pct]
    puts [format "  HG error: bench %+.4f %%, hand %+.4f %% (g_n2 %.4g S, g_hg %.4g S, Rin %.2f ohm)" $bench $hand $gn2 $ghg $rin]
    expr {abs($bench - $hand) <= 0.1}
} -result 1

test copy-3.4 {the bench's nodesets of the block's nets lie within 20 mV of ngspice's op at tt} -body {
    set deck [bench_deck]
    set bad {}
    foreach n {in ib x n2 n2m vcas hgm lgm trigm} {
        if {![regexp -line "^\\.param ns_$n=(\\S+)\$" $deck -> v]} { lappend bad "$n missing"; continue }
        set d [expr {1000 * ($v - [dict get $point v_$n])}]
        puts [format "  %s: nodeset %.4f V, ngspice %.4f V, %+.1f mV" $n $v [dict get $point v_$n] $d]
        if {abs($d) > 20} { lappend bad $n }
    }
    set bad
} -result {}

test copy-3.3 {the tool's predicted copy error in sizing.md within 0.1 % of the bench on the schematic} -body {
    set sizes [::spec::load_sizes [::input_stage::sizesfile]]
    set p [dict get $sizes params]
    set op [::input_stage::solve_op $sizes tt 27 [dict get $sp vdd_nom_v] [expr {[dict get $p IB] / [dict get $p n]}] [dict get $sp vdac_nom_v]]
    set fig [::input_stage::figures $op [dict get $sp f_zin_hz]]
    set pred [::input_stage::copy_errors $op $fig [dict create HG [dict get $sp c_hg] LG [dict get $sp c_lg] TRIG [dict get $sp c_trig]]]
    set bad {}
    foreach b {HG LG TRIG} {
        set d [expr {[dict get $pred $b] - [dict get $design err_[string tolower $b]_pct]}]
        puts [format "  %s: tool %+.3f %%, bench %+.3f %%" $b [dict get $pred $b] [dict get $design err_[string tolower $b]_pct]]
        if {abs($d) > 0.1} { lappend bad $b }
    }
    set bad
} -result {}

cleanupTests
