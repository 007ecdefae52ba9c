# bias_ref mismatch study tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block bias_ref
set work [file join $root build test bias_ref_study]
file delete -force $work
file mkdir $work

# Copy the cases into the work folder under the names signoff writes
# The logs are committed as NAME.log.txt, because the project never commits a .log.
set cases [file join $work cases]
file copy [file join $root tests cases bias_ref_study] $cases
foreach f [exec find $cases -name *.log.txt] { file rename $f [file rootname $f] }
set sp [::bias_ref::load_spec]
set iref_names [::bias_ref::study_names iref]
set startup_names [::bias_ref::study_names startup]
set vdds [list [dict get $sp vdd_min_v] [dict get $sp vdd_max_v]]

proc fails_with {script} {
    set rc [catch {uplevel 1 $script} msg]
    puts "  [expr {$rc ? "failed: $msg" : "passed"}]"
    return [expr {$rc ? $msg : ""}]
}

proc case {name} {
    global cases
    return [::abs::slurp [file join $cases $name]]
}

# Make a sample that ran with DEV as dev_pct and SETTLE as settle_us
proc ran {k dev {settle 5.0} {i_out 22.5e-6}} {
    set values [dict create i_out $i_out i_hg 10e-6 i_lg 10e-6 i_trig 10e-6 dev_pct $dev settle_us $settle]
    return [dict create sample $k state ran why "" values $values]
}

# Make a stopped sample that printed dev_pct -100, as an aborted transient does
proc stopped {k why} {
    return [dict create sample $k state stopped why $why values {dev_pct -100}]
}

proc point {samples} {
    global sp
    return [::bias_ref::study_point $sp $samples]
}

# Read the real iref run at ss_hot and VDD from the cases
proc iref_case_point {vdd} {
    global cases iref_names sp
    set samples [::bias_ref::read_samples [file join $cases iref_ss_hot iref] ss_hot $vdd 3 $iref_names]
    return [::bias_ref::study_point $sp $samples]
}

test study-1.1 {a real iref sample reads as ran with its figures} -body {
    set dir [file join $cases iref_ss_hot iref ss_hot_vdd_3.0_sample_2]
    set stop [::bias_ref::deck_stop [::abs::slurp [file join $dir run.sp]]]
    set s [::bias_ref::study_sample [::abs::slurp [file join $dir run.log]] $stop $iref_names]
    puts "  stop $stop s, [dict get $s values]"
    list $stop [dict get $s state] [dict get $s values i_out] [dict get $s values dev_pct] [dict get $s values settle_us]
} -result {6e-05 ran 2.025303e-05 -9.986533333e+00 4.7400000000e+00}

test study-1.2 {a deck without a tran line or with two fails} -body {
    list [fails_with { ::bias_ref::deck_stop "* deck\n.control\nop\n.endc\n" }] \
        [fails_with { ::bias_ref::deck_stop "tran 1n 1u\ntran 1n 2u\n" }] \
        [fails_with { ::bias_ref::deck_stop "tran 1n 1u0\n" }]
} -match glob -result {{*0 tran lines, not one} {*2 tran lines, not one} {*stops at '1u0', not a positive time}}

test study-1.3 {a garbled dev_pct line fails naming the line} -body {
    fails_with { ::bias_ref::study_sample [case garbled.log] 6e-05 $iref_names }
} -result {line 23 not read: 'dev_pct = -9.98653333#e+00'}

test study-1.4 {a run that reached its stop time but printed no i_lg fails} -body {
    fails_with { ::bias_ref::study_sample [case missing_figure.log] 6e-05 $iref_names }
} -result {the run printed no i_lg}

test study-1.5 {a figure printed twice fails, and so does a log whose measures show no window} -body {
    list [fails_with { ::bias_ref::study_sample [case twice.log] 6e-05 $iref_names }] \
        [fails_with { ::bias_ref::study_sample [case no_window.log] 6e-05 $iref_names }]
} -result {{line 30 prints settle_us a second time} {no measure window shows how far the run went}}

test study-1.6 {an ngspice error stops a sample, although the run printed every figure} -body {
    set log [case err/err/tt_vdd_3.0_sample_1/run.log]
    set s [::bias_ref::study_sample $log 0.012 $startup_names]
    puts "  [dict get $s why], dev_pct [dict get $s values dev_pct]"
    list [dict get $s state] [dict exists $s values dev_pct]
} -result {stopped 1}

test study-1.7 {a transient aborted at its first point is stopped, never a sample at -100 %} -body {
    set s [::bias_ref::study_sample [case abort.log] 0.012 $startup_names]
    puts "  [dict get $s why]"
    set p [point [list [dict replace $s sample 1] [ran 2 -1.0]]]
    list [dict get $s state] [dict get $s values dev_pct] [llength [dict get $p stopped]] [dict get $p outside] [dict get $p least]
} -result {stopped -1.000000000e+02 1 {} -1.0}

test study-1.8 {a transient interrupted before or inside its measure window is stopped} -body {
    set out {}
    foreach f {short_before.log short_inside.log} {
        set s [::bias_ref::study_sample [case $f] 0.012 $startup_names]
        puts "  $f: [dict get $s why], dev_pct [dict get $s values dev_pct]"
        lappend out [dict get $s state]
    }
    set out
} -result {stopped stopped}

test study-1.9 {a measure window that ends before the stop time is stopped without any note in the log} -body {
    set s [::bias_ref::study_sample [case cut_window.log] 0.012 $startup_names]
    list [dict get $s state] [dict get $s why]
} -result {stopped {the transient ended at 0.0115 s, before its stop at 0.012 s}}

test study-2.1 {dev_pct 0.01 past 15 % is outside and 0.01 under is not, on both sides} -body {
    set p [point [list [ran 1 15.01] [ran 2 14.99] [ran 3 -15.01] [ran 4 -14.99]]]
    list [dict get $p outside] [::bias_ref::study_misses $sp $p]
} -result {{{1 15.01} {3 -15.01}} {{2 outside +-15 %}}}

test study-2.2 {least and greatest dev_pct of -3.5 and 7.25 in either order} -body {
    set a [point [list [ran 1 -3.5] [ran 2 7.25]]]
    set b [point [list [ran 1 7.25] [ran 2 -3.5]]]
    list [dict get $a least] [dict get $a greatest] [dict get $b least] [dict get $b greatest]
} -result {-3.5 7.25 -3.5 7.25}

test study-2.3 {the latest settle_us of 4.5 and 9.75 us in either order, with its sample} -body {
    set a [point [list [ran 1 0 4.5] [ran 2 0 9.75]]]
    set b [point [list [ran 1 0 9.75] [ran 2 0 4.5]]]
    list [dict get $a settle] [dict get $a settle_sample] [dict get $b settle] [dict get $b settle_sample]
} -result {9.75 2 9.75 1}

test study-2.4 {settle_us 0.01 us past 20 us misses and 0.01 us under meets} -body {
    list [::bias_ref::study_misses $sp [point [list [ran 1 0 20.01] [ran 2 0 3]]]] \
        [::bias_ref::study_misses $sp [point [list [ran 1 0 19.99] [ran 2 0 3]]]]
} -result {{{settle_us 20.01 over 20}} {}}

test study-2.5 {a stopped sample is counted and missed, and a point of stopped samples alone has no figures} -body {
    set p [point [list [ran 1 -2.0] [stopped 2 "line 19: tran simulation(s) aborted"]]]
    set q [point [list [stopped 1 a] [stopped 2 b]]]
    list [dict get $p stopped] [dict get $p least] [dict get $p greatest] [dict get $p outside] [::bias_ref::study_misses $sp $p] \
        [dict get $q least] [dict get $q settle] [::bias_ref::study_misses $sp $q]
} -result {{{2 {line 19: tran simulation(s) aborted}}} -2.0 -2.0 {} {{1 stopped}} {} {} {{2 stopped}}}

test study-2.6 {the sigma of 21, 22 and 23 uA is 1 uA, 4.545 % of the mean} -body {
    set p [point [list [ran 1 0 5 21e-6] [ran 2 0 5 22e-6] [ran 3 0 5 23e-6]]]
    format "%.4g %.4g" [dict get $p sigma i_out] [dict get $p sigma_pct i_out]
} -result {1e-06 4.545}

test study-2.7 {a garbled dev_pct fails the point} -body {
    fails_with { point [list [ran 1 -2.0] [ran 2 nan]] }
} -match glob -result {*'nan' is not a number*}

test study-3.1 {signoff's summary of the real iref run is read at both supplies, and its voided runs are counted} -body {
    set out [case iref_ss_hot/stdout.txt]
    set r {}
    foreach vdd $vdds {
        set f [dict get [::bias_ref::study_summary $out iref ss_hot $vdd] figures]
        lappend r [dict get $f i_out min] [dict get $f i_out max] [dict get $f i_out sigma] [dict get $f settle_us max]
    }
    set e [::bias_ref::study_summary [case err/stdout.txt] err tt 3.0]
    lappend r [dict get $e failed] [dict get $e runs]
} -result {2.0093e-05 2.0387e-05 1.47e-07 4.9 2.0103e-05 2.0396e-05 1.47e-07 3.8986 1 3}

test study-3.2 {a garbled figure in signoff's line fails where it is read, a missing line fails} -body {
    set p [iref_case_point 3.0]
    set s [::bias_ref::study_summary [case stdout_garbled.txt] iref ss_hot 3.0]
    list [fails_with { ::bias_ref::study_agree $p $s $iref_names "iref ss_hot 3.0 V" }] \
        [fails_with { ::bias_ref::study_summary [case stdout_no_3.6.txt] iref ss_hot 3.6 }]
} -result {{iref ss_hot 3.0 V: signoff gives i_hg as '8.8878e-06..9.0891e-06(sigma 1.02e-07'} {signoff printed 0 mismatch lines of iref at ss_hot and 3.6 V, not one}}

test study-3.3 {the real iref run read from its folders agrees with signoff's line at both supplies} -body {
    set sim [dict create out [case iref_ss_hot/stdout.txt] dir [file join $cases iref_ss_hot iref]]
    set r {}
    foreach p [::bias_ref::study_read $sp iref ss_hot 3 $vdds $sim] {
        puts "  [dict get $p vdd] V: sigma [dict get $p sigma_pct], latest settle_us [dict get $p settle]"
        lappend r [dict get $p samples] [dict get $p ran] [dict get $p agree] [format %.2f [dict get $p least]] [format %.3f [dict get $p sigma_pct i_hg]]
    }
    set r
} -result {3 3 agreed -11.12 1.130 3 3 agreed -11.08 1.130}

test study-3.4 {a missing sample folder fails, and so does a folder of another point} -body {
    set dir [file join $work tree]
    file delete -force $dir
    file copy [file join $cases iref_ss_hot iref] $dir
    file delete -force [file join $dir ss_hot_vdd_3.6_sample_2]
    set f [file join $dir ss_hot_vdd_3.0_sample_3 run.sp]
    set fh [open $f w]
    puts -nonewline $fh [string map {"seed=3" "seed=7"} [case iref_ss_hot/iref/ss_hot_vdd_3.0_sample_3/run.sp]]
    close $fh
    list [fails_with { ::bias_ref::read_samples $dir ss_hot 3.6 3 $iref_names }] \
        [fails_with { ::bias_ref::read_samples $dir ss_hot 3.0 3 $iref_names }]
} -match glob -result {{*holds 2 samples of ss_hot at 3.6 V, not 3} {*ss_hot_vdd_3.0_sample_3/run.sp is not the run of sample 3 at 3.0 V}}

test study-3.5 {logs whose i_hg and i_lg are swapped disagree with signoff's line} -body {
    set p [iref_case_point 3.0]
    set swapped [lmap v [dict get $p values] { dict replace $v i_hg [dict get $v i_lg] i_lg [dict get $v i_hg] }]
    set s [::bias_ref::study_summary [case iref_ss_hot/stdout.txt] iref ss_hot 3.0]
    fails_with { ::bias_ref::study_agree [dict replace $p values $swapped] $s $iref_names "iref ss_hot 3.0 V" }
} -result {iref ss_hot 3.0 V: i_hg spans 8.9412e-06..9.0854e-06 in the logs, 8.8878e-06..9.0891e-06 in signoff's line}

test study-3.6 {signoff voiding more runs than the logs stop fails, and a stop that signoff took as whole is reported} -body {
    set samples [::bias_ref::read_samples [file join $cases err err] tt 3.0 3 $startup_names]
    set p [point $samples]
    set s [::bias_ref::study_summary [case err/stdout.txt] err tt 3.0]
    set one [::bias_ref::study_agree $p $s $startup_names "err tt 3.0 V"]
    set two [fails_with { ::bias_ref::study_agree $p [dict replace $s failed 2] $startup_names "err tt 3.0 V" }]
    set whole [::bias_ref::study_agree $p [::bias_ref::study_summary [case iref_ss_hot/stdout.txt] iref ss_hot 3.0] $startup_names "err tt 3.0 V"]
    list [llength [dict get $p stopped]] $one $two $whole
} -match glob -result {1 voided {err tt 3.0 V: signoff failed 2 runs, the logs show 1 stopped*} stopped}

test study-4.1 {mismatch.md gives a row per corner and supply, the stopped samples and the targets} -body {
    set sim [dict create out [case iref_ss_hot/stdout.txt] dir [file join $cases iref_ss_hot iref]]
    set iref [::bias_ref::study_read $sp iref ss_hot 3 $vdds $sim]
    set start {}
    foreach vdd $vdds s [list [list [ran 1 -2.0] [ran 2 -1.0]] [list [ran 1 -2.5] [stopped 2 "line 19: a | b"]]] {
        set p [point $s]
        dict set p agree [expr {$vdd == 3.0 ? "agreed" : "voided"}]
        lappend start [dict merge $p [dict create bench startup corner ss_hot vdd $vdd]]
    }
    set run [dict create command "signoff sim ..." samples 3 signoff 1.6c commit "abc1234, with uncommitted changes"]
    lassign [::bias_ref::study_md $sp $run [dict create iref $iref startup $start]] text miss
    set f [file join $work mismatch.md]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    puts "  wrote [::abs::relpath $f], $miss misses"
    set lines [split $text \n]
    list $miss [string match {<!-- Generated by `tool/abs mismatch bias_ref` *do not edit. -->} [lindex $lines 0]] \
        [lsearch -inline -glob $lines {| ss_hot | 3.0 V | 3 | 0 | -11.12 % | -9.39 % |*}] \
        [lsearch -inline -glob $lines {| startup | ss_hot | 3.6 V | 2 |*}] \
        [lsearch -inline -glob $lines {| no sample stopped |*}] \
        [lsearch -inline -glob $lines {| settle_us at most *}]
} -result {1 1 {| ss_hot | 3.0 V | 3 | 0 | -11.12 % | -9.39 % | 0.726 % | 1.130 % | 0.831 % | 0.362 % | 0 | 4.90 us |} {| startup | ss_hot | 3.6 V | 2 | line 19: a \| b |} {| no sample stopped | met | missed, 1 sample |} {| settle_us at most 20 us | met, 4.90 us at most | not printed |}}

test study-5.1 {the sigmas of a real 10-sample startup run at tt match signoff's, and each dev_pct matches values.csv} -body {
    puts "  signoff sim: startup at tt, 10 samples at [join $vdds { and }] V"
    set sim [::bias_ref::study_sim startup tt 10 $vdds [file join tests cases bias_ref_study study.toml]]
    set points [::bias_ref::study_read $sp startup tt 10 $vdds $sim]
    set csv [::abs::slurp [file join [file dirname [dict get $sim dir]] values.csv]]
    set out {}
    foreach p $points {
        set vdd [dict get $p vdd]
        foreach line [split [dict get $sim out] \n] {
            if {[regexp {^startup tt vdd=(\S+) mismatch: (.*)$} $line -> v body] && $v == $vdd} break
        }
        set worst 0.0
        set inside 1
        foreach name {i_out i_hg i_lg i_trig} {
            if {![regexp "(?:^|, )$name=(\\S+)\\.\\.(\\S+)\\(sigma (\\S+)\\)" $body -> lo hi sigma]} { error "signoff printed no sigma of $name" }
            set mine [expr {[dict get $p sigma_pct $name] * [dict get $p mean $name] / 100.0}]
            set e [expr {abs($mine / $sigma - 1)}]
            set worst [expr {max($worst, $e)}]
            set mean [dict get $p mean $name]
            set inside [expr {$inside && $mean >= $lo && $mean <= $hi}]
            puts [format "  %s V %s: sigma %.4g A, %.3f %% of the mean %.5g A, signoff's sigma %s over %s..%s" \
                      $vdd $name $mine [dict get $p sigma_pct $name] $mean $sigma $lo $hi]
        }
        set devs {}
        for {set k 1} {$k <= 10} {incr k} {
            if {![regexp -line "^iref_mismatch,tt vdd=$vdd sample $k,(\[^,\]+)," $csv -> v]} { error "values.csv has no sample $k at $vdd V" }
            lappend devs $v
        }
        set mine [lmap v [dict get $p values] { dict get $v dev_pct }]
        set same [expr {[llength $mine] == 10 && [tcl::mathop::& {*}[lmap a $mine b $devs { expr {abs($a - $b) <= 1e-6 * max(1, abs($b))} }]]}]
        puts [format "  %s V: dev_pct of each sample as in values.csv %d, their sigma %.3g" $vdd $same [::mismatch::stdev $devs]]
        lappend out [dict get $p stopped] [dict get $p agree] [expr {$worst <= 0.01}] $inside $same
    }
    set out
} -result {{} agreed 1 1 1 {} agreed 1 1 1}

cleanupTests
