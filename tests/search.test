# Sizing search tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test search]
file delete -force $work
file mkdir $work
set sp [::input_stage::load_spec]
set cases [file join $root tests cases search]

# A fully checked candidate that meets every limit
set good [dict create span 1.60 lf 0.90 zin_nom 40.0 nom_ok 1 itot 800e-6 sigma 0.60 sys 0.10]

proc fails {s} {
    global sp
    set f [::input_stage::accept $sp $s]
    puts "  [expr {[llength $f] ? [join $f {; }] : {accepted}}]"
    return $f
}

test search-1.1 {a candidate inside every limit is accepted} -body {
    fails $good
} -result {}

test search-1.2 {Lf 0.931, just past 0.93, is rejected} -body {
    fails [dict replace $good lf 0.931]
} -match glob -result {{Lf 0.931 > 0.93}}

test search-1.3 {a span of 1.49 V, just short of 1.5 V, is rejected} -body {
    fails [dict replace $good span 1.49]
} -match glob -result {{span 1.49 V < 1.5 V}}

test search-1.4 {the channel current at the budget plus 1 % is rejected, at the budget less 1 % accepted} -body {
    set b [expr {[dict get $sp idd_budget_ma] * 1e-3}]
    list [fails [dict replace $good itot [expr {$b * 1.01}]]] [fails [dict replace $good itot [expr {$b * 0.99}]]]
} -match glob -result {{{current 858.5 uA > 850 uA}} {}}

test search-1.5 {|Zin| of 50.1 ohm at the nominal VDAC, or the nominal VDAC outside a span, is rejected} -body {
    list [llength [fails [dict replace $good zin_nom 50.1]]] [llength [fails [dict replace $good nom_ok 0]]]
} -result {1 1}

test search-1.6 {copy sigma 0.701 % and a systematic error of -0.2 % are each rejected} -body {
    list [fails [dict replace $good sigma 0.701]] [fails [dict replace $good sys -0.2]]
} -result {{{copy sigma 0.701 % > 0.7 %}} {{systematic copy error -0.200 %, not under 0.2 %}}}

test search-1.7 {a summary without a figure, or with a garbled one, fails naming the figure} -body {
    list [catch {::input_stage::accept $sp [dict remove $good lf]} a] $a \
        [catch {::input_stage::accept $sp [dict replace $good span 1.6x]} b] $b
} -result {1 {acceptance: figure 'lf' is missing or not a number} 1 {acceptance: figure 'span' is missing or not a number}}

# Margins by hand: zin_max_ohm/Z - 1, (1 - Lf)/(1 - lf_max) - 1, span/span_min_v - 1, budget/I - 1
test search-2.1 {each margin against a hand calculation} -body {
    set m [::input_stage::margins $sp [dict create zin 40.0 lf 0.86 span 1.8 itot 0.8e-3]]
    lmap k {zin lf span current} {format %.4f [dict get $m $k]}
} -result {0.2500 1.0000 0.2000 0.0625}

test search-2.2 {the least margin is the score} -body {
    ::input_stage::score {zin 0.3 lf 0.1 span 0.2}
} -result 0.1

proc item {name margins area itot} {
    return [dict create name $name margins $margins area $area itot $itot]
}

test search-3.1 {of two candidates with unequal least margins, the greater wins in either order} -body {
    set a [item a {zin 0.30 span 0.10} 5000 700e-6]
    set b [item b {zin 0.05 span 0.40} 3000 600e-6]
    list [dict get [lindex [::input_stage::rank [list $a $b]] 0] name] [dict get [lindex [::input_stage::rank [list $b $a]] 0] name]
} -result {a a}

test search-3.2 {with equal least margins the next least decides, in either order} -body {
    set a [item a {zin 0.20 span 0.18 current 0.22} 5000 700e-6]
    set b [item b {zin 0.34 span 0.18 current 0.33} 6000 640e-6]
    list [dict get [lindex [::input_stage::rank [list $a $b]] 0] name] [dict get [lindex [::input_stage::rank [list $b $a]] 0] name]
} -result {b b}

test search-3.3 {with equal margins to 0.01 the smaller area wins, in either order} -body {
    set a [item a {zin 0.201 span 0.18} 5000 700e-6]
    set b [item b {zin 0.199 span 0.18} 4000 700e-6]
    list [dict get [lindex [::input_stage::rank [list $a $b]] 0] name] [dict get [lindex [::input_stage::rank [list $b $a]] 0] name]
} -result {b b}

test search-3.4 {an item without margins, or with a garbled area, fails naming the item} -body {
    list [catch {::input_stage::rank [list [dict create name x area 1 itot 1]]} a] $a \
        [catch {::input_stage::rank [list [item y {zin 0.1} 1e3x 1]]} b] $b
} -result {1 {rank: an item has no 'margins'} 1 {rank: y has a 'area' that is not a number: '1e3x'}}

test search-4.1 {the current floor against a hand calculation: 1.15 (IB (1 + k + 3 c + 1.5/n) + 60 uA + 3 x 10 uA)} -body {
    set hand [expr {1.15 * (300e-6 * (1 + 0.25 + 0.375 + 0.15) + 60e-6 + 30e-6)}]
    set tool [::input_stage::current_floor $sp 300e-6 0.25]
    puts "  hand [format %.2f [expr {$hand * 1e6}]] uA, tool [format %.2f [expr {$tool * 1e6}]] uA"
    expr {abs($tool / $hand - 1) < 1e-9}
} -result 1

test search-4.2 {the channel current adds bias_ref's own current and its branch outputs, scaled} -body {
    format %.1f [expr {[::input_stage::channel_current $sp {itot 600e-6} 1.15] * 1e6}]
} -result 703.5

test search-5.1 {the full check gets the best of each pair of IB and r first, then the best of the rest, ranked} -body {
    set items {}
    foreach {name ib r zin} {a 300e-6 0.80 0.50  b 300e-6 0.80 0.45  c 300e-6 0.83 0.10  d 250e-6 0.80 0.05  e 250e-6 0.80 0.40} {
        lappend items [dict create name $name cand [dict create ib $ib r $r] margins [dict create zin $zin] area 1 itot 1]
    }
    list [lmap i [::input_stage::pick_full $items 3] {dict get $i name}] [lmap i [::input_stage::pick_full $items 4] {dict get $i name}]
} -result {{a e c} {a b e c}}

# Specs files with one search key changed
proc spec_with {name key value} {
    global root work
    set fh [open [file join $root specs input_stage.tcl] r]
    set text [read $fh]
    close $fh
    set text [regsub -line "^set spec\\($key\\).*$" $text [expr {$value eq "" ? "" : "set spec($key) $value"}]]
    set f [file join $work $name.tcl]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}

test search-6.1 {a specs file without a search grid fails naming the key} -body {
    ::input_stage::load_spec [spec_with no_grid search_lf_ratio ""]
} -returnCodes error -match glob -result "specs file *no_grid.tcl: key 'search_lf_ratio' is missing"

test search-6.2 {a garbled value in a search grid fails naming the key} -body {
    ::input_stage::load_spec [spec_with garbled_grid search_gmid_m1 "{12 14 1x6}"]
} -returnCodes error -match glob -result "specs file *garbled_grid.tcl: key 'search_gmid_m1' holds '1x6', not a number"

test search-6.3 {an empty search grid fails naming the key} -body {
    ::input_stage::load_spec [spec_with empty_grid search_ib_a "{}"]
} -returnCodes error -match glob -result "specs file *empty_grid.tcl: key 'search_ib_a' is not a list of numbers: ''"

test search-6.4 {a garbled budget fails naming the key} -body {
    ::input_stage::load_spec [spec_with garbled_budget idd_budget_ma 0.8.5]
} -returnCodes error -match glob -result "specs file *garbled_budget.tcl: key 'idd_budget_ma' is not a number: '0.8.5'"

# The drawn sizes as a candidate
set sizes [::spec::load_sizes [::input_stage::sizesfile]]
set p [dict get $sizes params]
set cand [dict create ib [dict get $p IB] k [dict get $p k] gmid1 [dict get $p gmid1] l1 [dict get $p l1] \
              gmid4 [dict get $p gmid4] l4 [dict get $p l4] gmid_mir [dict get $p gmid_mir] l_mir [dict get $p l_mir]]

test search-7.1 {the drawn sizes are what the candidate of their parameters sizes} -body {
    set again [::input_stage::candidate_sizes $sp $cand]
    set diff {}
    dict for {name d} [dict get $sizes devices] {
        foreach key {wf l nf m} {
            if {abs([dict get $d $key] - [dict get $again devices $name $key]) > 1e-3 * abs([dict get $d $key])} {
                lappend diff "$name $key [dict get $d $key] [dict get $again devices $name $key]"
            }
        }
    }
    set diff
} -result {}

test search-7.2 {the drawn sizes pass the screen at tt} -body {
    set r [::input_stage::screen $sp $cand]
    puts [format "  |Zin| %.1f ohm, Lf %.3f, span %.2f V, channel current %.1f uA" [dict get $r zin] [dict get $r lf] \
              [dict get $r span] [expr {[dict get $r itot] * 1e6}]]
    dict get $r ok
} -result 1

test search-7.3 {M1 drawn wider than the limit fails the screen before any op} -body {
    set r [::input_stage::screen [dict replace $sp w_m1_max_um 100] $cand]
    list [dict get $r ok] [dict get $r cat]
} -result {0 {M1 wider than 100 um}}

test search-8.1 {a worker that fails fails the step, naming the job kind} -body {
    ::input_stage::run_shares $sp nokind {{}} [file join $work jobs]
} -returnCodes error -match glob -result {size input_stage: 1 nokind jobs failed: *job kind 'nokind' is none of screen, full, sweeps, confirm*}

test search-8.2 {a screen share that is not a family fails the step} -body {
    ::input_stage::run_shares $sp screen {{k 0.5}} [file join $work jobs]
} -returnCodes error -match glob -result {size input_stage: 1 screen jobs failed: *}

test search-8.3 {the size step without a search result fails naming the file} -body {
    set f [::input_stage::foundfile]
    set keep [file join $work found.keep]
    if {[file exists $f]} { file rename -force $f $keep }
    try {
        ::input_stage::read_found
    } finally {
        if {[file exists $keep]} { file rename -force $keep $f }
    }
} -returnCodes error -match glob -result {no search result *found.tcl: run `tool/abs search input_stage` first}

cleanupTests
