# bias_ref mismatch study
namespace eval ::bias_ref {
    variable study_config signoff/sipm_afe.toml
    variable study_benches {iref startup}
}

# List the figures of BENCH that the study reads
proc ::bias_ref::study_names {bench} {
    variable bench_outputs
    set names [lmap {short pin key load} $bench_outputs { string cat i_ $short }]
    lappend names dev_pct
    switch -- $bench {
        iref { lappend names settle_us }
        startup {}
        default { error "mismatch: the study has no bench '$bench'" }
    }
    return $names
}

# Read the stop time of the transient from DECK, the text of a run's run.sp
proc ::bias_ref::deck_stop {deck} {
    set stops [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} $deck]
    if {[llength $stops] != 2} {
        error "the deck holds [expr {[llength $stops] / 2}] tran lines, not one"
    }
    set stop [lindex $stops 1]
    if {![::ngspice::is_number $stop] || !($stop > 0)} {
        error "the deck's tran stops at '$stop', not a positive time"
    }
    return $stop
}

# Read the figures NAMES of one sample from LOG, the text of its run.log
# ngspice goes on after an aborted or interrupted transient and prints every figure,
# exactly 0 when the run ended before the measure window and an average of the part
# that ran when it ended inside. So a sample counts as stopped when its log names an
# error, a failed measure or a stop, or when no measure window reached STOP. A sample
# that ran to STOP must print each of NAMES exactly once as a number. Returns state (ran
# or stopped), why and values.
proc ::bias_ref::study_sample {log stop names} {
    set values [dict create]
    set ends {}
    set why ""
    set n 0
    # Read figures, stops and measure windows
    foreach line [split $log \n] {
        incr n
        if {[regexp -- $::ngspice::error_re $line] || [regexp -nocase {interrupted|\mfailed} $line]} {
            if {$why eq ""} { set why "line $n: [string trim $line]" }
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)(.*)$} $line -> name value rest]} continue
        if {[regexp {^\s*from=\s*(\S+)\s+to=\s*(\S+)\s*$} $rest -> from to]} {
            if {![::ngspice::is_number $from] || ![::ngspice::is_number $to]} {
                error "line $n not read: '[string trim $line]'"
            }
            lappend ends $to
        } elseif {$name in $names && ![regexp {^\s*(at=\s*\S+)?\s*$} $rest]} {
            error "line $n not read: '[string trim $line]'"
        }
        if {$name ni $names} continue
        if {![::ngspice::is_number $value]} { error "line $n not read: '[string trim $line]'" }
        if {[dict exists $values $name]} { error "line $n prints $name a second time" }
        dict set values $name $value
    }

    # Check the run reached its stop time
    if {$why eq ""} {
        if {[llength $ends] == 0} { error "no measure window shows how far the run went" }
        set end [tcl::mathfunc::max {*}$ends]
        if {$end < $stop * (1 - 1e-6)} {
            set why "the transient ended at [format %.4g $end] s, before its stop at [format %.4g $stop] s"
        }
    }
    if {$why ne ""} {
        return [dict create state stopped why $why values $values]
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "the run printed no $name" }
    }
    return [dict create state ran why "" values $values]
}

# Read every sample of CORNER at VDD from DIR, signoff's folder of the bench's runs
# Each sample's run.sp must be the one of its point, because another `signoff sim` of
# the same bench empties and refills DIR.
proc ::bias_ref::read_samples {dir corner vdd n names} {
    set folders [dict create]
    foreach f [glob -nocomplain -tails -types d -directory $dir *] {
        if {![regexp {^(.+)_vdd_([^_]+)_sample_(\d+)$} $f -> c v k]} continue
        if {$c ne $corner || ![::ngspice::is_number $v] || $v != $vdd} continue
        dict set folders $k $f
    }
    if {[dict size $folders] != $n} {
        error "$dir holds [dict size $folders] samples of $corner at $vdd V, not $n"
    }
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        if {![dict exists $folders $k]} { error "$dir holds no sample $k of $corner at $vdd V" }
        set run [file join $dir [dict get $folders $k]]
        foreach f {run.sp run.log} {
            if {![file readable [file join $run $f]]} { error "$run has no $f" }
        }
        set deck [::abs::slurp [file join $run run.sp]]
        if {![regexp -line {^\.option seed=(\d+)\s*$} $deck -> seed] || $seed != $k
            || ![regexp -line {^\.param vdd=(\S+)\s*$} $deck -> v] || $v != $vdd} {
            error "$run/run.sp is not the run of sample $k at $vdd V"
        }
        if {[catch {study_sample [::abs::slurp [file join $run run.log]] [deck_stop $deck] $names} sample]} {
            error "$run: $sample"
        }
        dict set sample sample $k
        lappend out $sample
    }
    return $out
}

# Read signoff's summary of BENCH at CORNER and VDD from OUT, the output of signoff sim
# Returns failed (runs that signoff voided) and runs, with why, or else failed 0 and
# figures, each name with its raw text and, where it reads as numbers, min, max and sigma.
proc ::bias_ref::study_summary {out bench corner vdd} {
    set bodies {}
    foreach line [split $out \n] {
        if {![regexp {^(\S+) (\S+) vdd=(\S+) mismatch: (.*)$} $line -> b c v body]} continue
        if {$b eq $bench && $c eq $corner && [::ngspice::is_number $v] && $v == $vdd} {
            lappend bodies $body
        }
    }
    if {[llength $bodies] != 1} {
        error "signoff printed [llength $bodies] mismatch lines of $bench at $corner and $vdd V, not one"
    }
    set body [lindex $bodies 0]
    if {[regexp {^(\d+) of (\d+) runs failed: (.*)$} $body -> failed runs why]} {
        return [dict create failed $failed runs $runs why $why]
    }
    set figures [dict create]
    foreach word [split [string map {", " \n} $body] \n] {
        if {![regexp {^(\w+)=(.*)$} $word -> name value]} {
            error "signoff's mismatch line of $bench at $corner and $vdd V not read at '$word'"
        }
        set f [dict create raw $value]
        if {[regexp {^(\S+?)\.\.(\S+?)\(sigma (\S+)\)$} $value -> lo hi sigma]
            && [::ngspice::is_number $lo] && [::ngspice::is_number $hi] && [::ngspice::is_number $sigma]} {
            dict set f min $lo
            dict set f max $hi
            dict set f sigma $sigma
        } elseif {[::ngspice::is_number $value]} {
            dict set f min $value
            dict set f max $value
            dict set f sigma 0
        }
        dict set figures $name $f
    }
    return [dict create failed 0 figures $figures]
}

# Gather the samples of one corner and supply
# Only the samples that ran count in the deviations, sigmas and settling times. Each
# sigma is the sample standard deviation, as signoff gives it.
proc ::bias_ref::study_point {sp samples} {
    variable bench_outputs
    set lim [dict get $sp dev_max_pct]
    set ran {}
    set stopped {}
    set outside {}
    foreach s $samples {
        if {[dict get $s state] eq "ran"} {
            lappend ran $s
            if {![within [dict get $s values dev_pct] $lim]} {
                lappend outside [list [dict get $s sample] [dict get $s values dev_pct]]
            }
        } else {
            lappend stopped [list [dict get $s sample] [dict get $s why]]
        }
    }
    set p [dict create samples [llength $samples] ran [llength $ran] stopped $stopped outside $outside \
               values [lmap s $ran { dict get $s values }] \
               least {} greatest {} mean {} sigma {} sigma_pct {} settle {} settle_sample {}]
    if {[llength $ran] == 0} { return $p }

    # Pick least, greatest and latest
    set devs [lmap s $ran { dict get $s values dev_pct }]
    dict set p least [tcl::mathfunc::min {*}$devs]
    dict set p greatest [tcl::mathfunc::max {*}$devs]
    if {[dict exists [lindex $ran 0] values settle_us]} {
        foreach s $ran {
            set t [dict get $s values settle_us]
            if {[dict get $p settle] eq "" || $t > [dict get $p settle]} {
                dict set p settle $t
                dict set p settle_sample [dict get $s sample]
            }
        }
    }
    # Spread each output over the samples
    if {[llength $ran] < 2} { return $p }
    foreach {short pin key load} $bench_outputs {
        set xs [lmap s $ran { dict get $s values i_$short }]
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        if {$mean == 0} { error "the mean of i_$short over [llength $xs] samples is 0" }
        set sigma [::mismatch::stdev $xs]
        dict set p mean i_$short $mean
        dict set p sigma i_$short $sigma
        dict set p sigma_pct i_$short [expr {100.0 * $sigma / abs($mean)}]
    }
    return $p
}

# List the targets that one corner and supply misses
proc ::bias_ref::study_misses {sp p} {
    set out {}
    if {[llength [dict get $p outside]]} {
        lappend out "[llength [dict get $p outside]] outside +-[dict get $sp dev_max_pct] %"
    }
    if {[llength [dict get $p stopped]]} {
        lappend out "[llength [dict get $p stopped]] stopped"
    }
    set max_us [expr {[dict get $sp settle_max_s] * 1e6}]
    if {[dict get $p settle] ne "" && [dict get $p settle] > $max_us} {
        lappend out "settle_us [format %.2f [dict get $p settle]] over [num $max_us]"
    }
    return $out
}

# Hold the samples of P to signoff's SUMMARY of the same runs
# signoff voids a run for an error or a measure of exactly 0, and takes a transient
# stopped inside its window as whole, so it may count fewer stops than the logs, never
# more. Its ranges and sigmas must match the samples' own when neither counts a stop.
# Returns agreed, voided where signoff printed no range, or stopped where the logs show a
# stop that signoff's range holds.
proc ::bias_ref::study_agree {p summary names where} {
    set stops [llength [dict get $p stopped]]
    if {[dict get $summary failed] > 0} {
        if {[dict get $summary runs] != [dict get $p samples]} {
            error "$where: signoff counts [dict get $summary runs] runs, the logs [dict get $p samples]"
        }
        if {[dict get $summary failed] > $stops} {
            error "$where: signoff failed [dict get $summary failed] runs, the logs show $stops stopped ([dict get $summary why])"
        }
        return voided
    }
    if {$stops > 0} { return stopped }
    foreach name $names {
        if {![dict exists $summary figures $name]} { error "$where: signoff printed no $name" }
        set f [dict get $summary figures $name]
        if {![dict exists $f min]} { error "$where: signoff gives $name as '[dict get $f raw]'" }
        set xs [lmap s [dict get $p values] { dict get $s $name }]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[format %.5g $lo] != [dict get $f min] || [format %.5g $hi] != [dict get $f max]} {
            error "$where: $name spans [format %.5g $lo]..[format %.5g $hi] in the logs, [dict get $f min]..[dict get $f max] in signoff's line"
        }
        # Allow for signoff's three digits
        set sigma [::mismatch::stdev $xs]
        if {abs($sigma - [dict get $f sigma]) > 0.006 * abs([dict get $f sigma]) + 1e-30} {
            error "$where: sigma of $name is [format %.4g $sigma] in the logs, [dict get $f sigma] in signoff's line"
        }
    }
    return agreed
}

# Run BENCH at CORNER with N samples at each supply of VDDS
# signoff sim empties its folder before it runs, so the caller reads the runs before the
# next starts. It exits 1 whenever a row misses, and it judges iref_nominal at every
# corner and supply that --corner and --at name, so its last line is checked and not its
# exit code. Returns the output and the folder of the bench's runs.
proc ::bias_ref::study_sim {bench corner n vdds {config ""}} {
    variable study_config
    if {$config eq ""} { set config $study_config }
    set cmd [list signoff sim $config $bench --schematic --corner $corner --at vdd=[join $vdds ,] --samples $n]
    catch {exec env -C $::abs::root PDK=$::ngspice::kit {*}$cmd 2>@1} out
    if {![regexp -line {^Not a sign-off\..*; runs in (\S+)$} $out -> folder]} {
        set tail [lrange [split [string trimright $out] \n] end-5 end]
        error "`[join $cmd]` printed no summary:\n    [join $tail "\n    "]"
    }
    return [dict create out $out dir [file join $::abs::root $folder $bench]]
}

# Read the runs of SIM, one point for each supply of VDDS
proc ::bias_ref::study_read {sp bench corner n vdds sim} {
    set names [study_names $bench]
    set points {}
    foreach vdd $vdds {
        set where "$bench $corner $vdd V"
        set summary [study_summary [dict get $sim out] $bench $corner $vdd]
        set samples [read_samples [dict get $sim dir] $corner $vdd $n $names]
        set p [study_point $sp $samples]
        dict set p agree [study_agree $p $summary $names $where]
        dict set p bench $bench
        dict set p corner $corner
        dict set p vdd $vdd
        lappend points $p
    }
    return $points
}

# Name the run: signoff's version and the commit
proc ::bias_ref::study_run {n vdds} {
    variable study_config
    if {[catch {exec signoff --version} v] || ![regexp -line {^signoff (\S+)$} $v -> version]} {
        set version "none printed by `signoff --version`"
    }
    if {[catch {exec git -C $::abs::root rev-parse --short HEAD} commit]} {
        error "mismatch: git names no commit of $::abs::root: $commit"
    }
    if {[catch {exec git -C $::abs::root --no-optional-locks status --porcelain} status]} {
        error "mismatch: git status failed: $status"
    }
    if {[string trim $status] ne ""} { append commit ", with uncommitted changes" }
    set cmd "signoff sim $study_config BENCH --schematic --corner CORNER --at vdd=[join $vdds ,] --samples $n"
    return [dict create command $cmd samples $n signoff $version commit $commit]
}

# Format V with FMT and UNIT, or none where no sample gave it
proc ::bias_ref::study_fmt {v fmt unit} {
    if {$v eq ""} { return none }
    return "[format $fmt $v]$unit"
}

# Write mismatch.md from RUN and RESULTS, each bench with its points
# Returns the text and the count of corners and supplies that miss a target.
proc ::bias_ref::study_md {sp run results} {
    variable bench_outputs
    set lim [dict get $sp dev_max_pct]
    set max_us [expr {[dict get $sp settle_max_s] * 1e6}]
    set all [concat {*}[dict values $results]]
    set corners [lsort -unique [lmap p $all { dict get $p corner }]]
    set vdds [lsort -unique -real [lmap p $all { dict get $p vdd }]]
    set benches [dict keys $results]
    set t "<!-- Generated by `tool/abs mismatch bias_ref` from `signoff sim` runs on the schematic; do not edit. -->\n"
    append t "# bias_ref under mismatch\n\n"
    append t "The [join $benches { and }] [expr {[llength $benches] > 1 ? "benches" : "bench"}] of bias_ref ran on the schematic with [dict get $run samples] fixed-seed mismatch\n"
    append t "samples at [llength $corners] [expr {[llength $corners] > 1 ? "corners" : "corner"}] of the specification, each at [join $vdds { and }] V and its own temperature.\n"
    append t "The study runs outside CI, and you rewrite this file with `tool/abs mismatch bias_ref`. Every\n"
    append t "figure below comes from this run:\n\n"
    append t "| run | |\n|---|---|\n"
    append t "| command | `[dict get $run command]`, for each bench and corner |\n"
    append t "| samples | [dict get $run samples] at each corner and supply |\n"
    append t "| signoff | [dict get $run signoff] |\n"
    append t "| commit | [dict get $run commit] |\n\n"
    append t "Each sample's figures are read from its own run.log. A sample counts as stopped when ngspice\n"
    append t "reported an error, a failed measure or a stopped analysis, or when no measure window reached the\n"
    append t "transient's stop time, and its figures are then left out. A sigma is the sample standard deviation\n"
    append t "of an output's sunk current in % of its mean over the samples that ran.\n"

    # Write each bench's table and summary
    set miss 0
    set agree [dict create agreed 0 voided 0 stopped 0]
    set outside_rows {}
    set stopped_rows {}
    set targets [dict create]
    dict for {bench points} $results {
        set iref [expr {$bench eq "iref"}]
        append t "\n## $bench\n\n| corner | supply | samples | outside +-$lim % | least dev_pct | greatest dev_pct |"
        foreach {short pin key load} $bench_outputs { append t " sigma $pin |" }
        append t " stopped |[expr {$iref ? " latest settle_us |" : ""}]\n|[string repeat ---| [expr {$iref ? 12 : 11}]]\n"
        set outside 0
        set stopped 0
        set missed 0
        set latest {}
        foreach p $points {
            set where "| $bench | [dict get $p corner] | [dict get $p vdd] V |"
            append t "| [dict get $p corner] | [dict get $p vdd] V | [dict get $p samples] | [llength [dict get $p outside]] |"
            append t " [study_fmt [dict get $p least] %+.2f " %"] | [study_fmt [dict get $p greatest] %+.2f " %"] |"
            foreach {short pin key load} $bench_outputs {
                set s [expr {[dict exists $p sigma_pct i_$short] ? [dict get $p sigma_pct i_$short] : ""}]
                append t " [study_fmt $s %.3f " %"] |"
            }
            append t " [llength [dict get $p stopped]] |"
            if {$iref} { append t " [study_fmt [dict get $p settle] %.2f " us"] |" }
            append t "\n"

            incr outside [llength [dict get $p outside]]
            incr stopped [llength [dict get $p stopped]]
            if {[llength [study_misses $sp $p]]} {
                incr missed
                incr miss
            }
            dict incr agree [dict get $p agree]
            set s [dict get $p settle]
            if {$s ne "" && ($latest eq "" || $s > [lindex $latest 0])} {
                set latest [list $s [dict get $p corner] [dict get $p vdd] [dict get $p settle_sample]]
            }
            foreach o [dict get $p outside] {
                lappend outside_rows "$where [lindex $o 0] | [pct [lindex $o 1]] % |"
            }
            foreach o [dict get $p stopped] {
                lappend stopped_rows "$where [lindex $o 0] | [string map {| \\|} [lindex $o 1]] |"
            }
        }

        switch -- $outside {
            0 { set words [list "No sample lies outside +-$lim %"] }
            1 { set words [list "1 sample lies outside +-$lim %"] }
            default { set words [list "$outside samples lie outside +-$lim %"] }
        }
        lappend words [expr {$stopped ? "$stopped stopped" : "none stopped"}]
        if {$iref && $latest ne ""} {
            lassign $latest s c v k
            lappend words "the latest settle_us is [format %.2f $s] us ($c at $v V, sample $k)"
        }
        append t "\n[join [lrange $words 0 end-1] {, }] and [lindex $words end]. "
        append t [expr {$missed ? "$missed of [llength $points] corners and supplies miss a target.\n" : "Each corner and supply meets the targets.\n"}]
        dict set targets $bench [dict create outside $outside stopped $stopped latest $latest iref $iref]
    }

    # Write the targets and the samples that missed
    append t "\n## Targets\n\n| target | [join [dict keys $targets] { | }] |\n|---|[string repeat ---| [dict size $targets]]\n"
    foreach {what key} [list "no sample outside +-$lim %" outside "no sample stopped" stopped] {
        append t "| $what |"
        dict for {bench g} $targets {
            set k [dict get $g $key]
            append t " [expr {$k == 0 ? "met" : $k == 1 ? "missed, 1 sample" : "missed, $k samples"}] |"
        }
        append t "\n"
    }
    append t "| settle_us at most [num $max_us] us |"
    dict for {bench g} $targets {
        set latest [dict get $g latest]
        if {![dict get $g iref]} {
            append t " not printed |"
        } elseif {$latest eq ""} {
            append t " missed, no sample ran |"
        } else {
            append t " [expr {[lindex $latest 0] > $max_us ? "missed" : "met"}], [format %.2f [lindex $latest 0]] us at most |"
        }
    }
    append t "\n"
    if {[llength $outside_rows]} {
        append t "\n## Samples outside +-$lim %\n\n| bench | corner | supply | sample | dev_pct |\n|---|---|---|---|---|\n[join $outside_rows \n]\n"
    }
    if {[llength $stopped_rows]} {
        append t "\n## Stopped samples\n\n| bench | corner | supply | sample | why |\n|---|---|---|---|---|\n[join $stopped_rows \n]\n"
    }

    # Count the agreement with signoff
    append t "\nsignoff prints the range and sigma of each figure over the samples of a corner and supply. They\n"
    append t "agree with the samples' logs at [dict get $agree agreed] of [llength $all] corners and supplies."
    if {[dict get $agree voided]} {
        append t " At [dict get $agree voided] signoff voided runs and printed no range."
    }
    if {[dict get $agree stopped]} {
        append t " At [dict get $agree stopped] the logs show a stopped sample that signoff took as whole."
    }
    append t "\n"
    return [list $t $miss]
}

# Run the study and write designs/bias_ref/mismatch.md
proc ::bias_ref::mismatch {{n 100} {corners {}}} {
    variable study_benches
    if {![string is integer -strict $n] || $n < 2} {
        error "mismatch: the sample count '$n' is not a whole number of at least 2"
    }
    set sp [load_spec]
    if {[llength $corners] == 0} {
        set corners [lmap c [read_corners] { dict get $c name }]
    }
    set vdds [list [dict get $sp vdd_min_v] [dict get $sp vdd_max_v]]
    set run [study_run $n $vdds]
    set results [dict create]
    foreach bench $study_benches {
        dict set results $bench {}
        foreach corner $corners {
            puts "mismatch bias_ref: $bench at $corner, $n samples at [join $vdds { and }] V"
            set t0 [clock milliseconds]
            set sim [study_sim $bench $corner $n $vdds]
            set points [study_read $sp $bench $corner $n $vdds $sim]
            foreach p $points {
                set m [study_misses $sp $p]
                set line "  [dict get $p vdd] V: dev_pct [study_fmt [dict get $p least] %+.2f ""] .. [study_fmt [dict get $p greatest] %+.2f " %"]"
                if {$bench eq "iref"} { append line ", latest settle_us [study_fmt [dict get $p settle] %.2f ""]" }
                puts "$line, [expr {[llength $m] ? [join $m {, }] : "targets met"}]"
            }
            puts "  [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
            dict lappend results $bench {*}$points
        }
    }
    lassign [study_md $sp $run $results] text miss
    set fh [open [file join $::abs::root designs bias_ref mismatch.md] w]
    puts -nonewline $fh $text
    close $fh
    puts "mismatch bias_ref: wrote designs/bias_ref/mismatch.md ($miss misses)"
}
