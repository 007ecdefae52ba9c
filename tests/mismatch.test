# Mismatch data tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
namespace eval ::mismatchtest {
    variable root $::root
    variable work [file join $::root build test mismatch]
    # Broken copies of the kit's files, written at each run to keep the kit's text out of
    # the repository
    variable cases [file join $::root build test mismatch cases]
    # Fixed Monte Carlo run, W and L in um
    variable mc {n 200 w 2 l 2 seed 1}
}
file mkdir $::mismatchtest::work
puts "writing the broken copies of the kit's mismatch files"
file delete -force $::mismatchtest::cases
puts [exec tclsh [file join $::root tests cases mismatch make_cases.tcl] $::mismatchtest::cases]

# Compare VALUE with WANT, print and return the error in %
proc ::mismatchtest::compare {what value want unit scale} {
    set e [expr {100.0 * ($value / $want - 1.0)}]
    if {$unit ne ""} { set unit " $unit" }
    puts [format "  %s: %.4g%s, expected %.4g%s, error %+.3f %%" \
              $what [expr {$value * $scale}] $unit [expr {$want * $scale}] $unit $e]
    return $e
}

# Read FOLDER's files, return the error message
proc ::mismatchtest::fails_with {folder} {
    set ::mismatch::dir [file join $::mismatchtest::cases $folder]
    if {![catch {::mismatch::params} msg]} {
        error "parameters of $folder were accepted"
    }
    puts "  $folder: $msg"
    return $msg
}

# Run the fixed Monte Carlo check once
proc ::mismatchtest::mc_result {} {
    variable mc
    variable work
    variable result
    if {[info exists result]} { return $result }
    dict with mc {
        puts "  running $n samples of each device at W $w um, L $l um, seed $seed"
        set t0 [clock milliseconds]
        set result [::mismatch::mc_check [file join $work mc] $w $l $n $seed]
        puts [format "  ngspice run and analysis: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $result
}

# ---------------------------------------------------------------------------------------
# Check parameters and sigma

test mismatch-1.1 {the kit's parameters give the hand-calculated sigmas at W = L = 2 um} -body {
    set bad {}
    foreach {dev vt beta} [list \
        sg13_hv_nmos [expr {0.007 / 2}] [expr {sqrt(0.0025 ** 2 + 0.0015 ** 2 + 0.0015 ** 2)}] \
        sg13_hv_pmos [expr {0.0045 / 2}] [expr {sqrt(0.002 ** 2 + 0.0015 ** 2 + 0.0015 ** 2)}]] {
        set s [::mismatch::sigma $dev 2 2]
        if {abs([::mismatchtest::compare "$dev sigma VT" [dict get $s vt] $vt mV 1e3]) > 0.1} {
            lappend bad "$dev vt"
        }
        if {abs([::mismatchtest::compare "$dev sigma beta" [dict get $s beta] $beta % 1e2]) > 0.1} {
            lappend bad "$dev beta"
        }
    }
    set bad
} -result {}

test mismatch-1.2 {the larger of two sizes has the smaller sigmas, in either order} -body {
    set small {1 1}
    set large {4 2}
    set out {}
    foreach dev $::mismatch::devices {
        foreach {a b} [list $small $large $large $small] {
            set sa [::mismatch::sigma $dev {*}$a]
            set sb [::mismatch::sigma $dev {*}$b]
            foreach {q unit scale} {vt mV 1e3 beta % 1e2} {
                puts [format "  %s sigma %s: %.4g %s at W %g um, L %g um, %.4g %s at W %g um, L %g um" \
                          $dev $q [expr {[dict get $sa $q] * $scale}] $unit {*}$a \
                          [expr {[dict get $sb $q] * $scale}] $unit {*}$b]
                set first_larger [expr {[tcl::mathop::* {*}$a] > [tcl::mathop::* {*}$b]}]
                lappend out [expr {([dict get $sa $q] < [dict get $sb $q]) == $first_larger}]
            }
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test mismatch-1.3 {m = 4 halves the VT sigma at W = L = 2 um} -body {
    set out {}
    foreach dev $::mismatch::devices {
        set one [dict get [::mismatch::sigma $dev 2 2 1] vt]
        set four [dict get [::mismatch::sigma $dev 2 2 4] vt]
        lappend out [expr {abs([::mismatchtest::compare "$dev sigma VT at m 4 over m 1" \
                                    [expr {$four / $one}] 0.5 "" 1]) < 1e-9}]
    }
    set out
} -result {1 1}

test mismatch-1.4 {an unknown device or a size that is not a positive number fails} -body {
    set out {}
    foreach args {{nokit_nmos 2 2} {sg13_hv_nmos 0 2} {sg13_hv_nmos 2 -1} {sg13_hv_pmos 2 2 x}} {
        catch {::mismatch::sigma {*}$args} msg
        puts "  sigma $args: $msg"
        lappend out [string match "mismatch: *" $msg]
    }
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------------
# Check broken parameter files

test mismatch-2.1 {a garbled number fails, naming the file and the parameter} -body {
    ::mismatchtest::fails_with garbled
} -cleanup {
    set ::mismatch::dir {}
} -match glob -result "*mismatch/cases/garbled/sg13g2_moshv_mismatch.lib*sg13g2_hv_nmos_delvto_mm*0.0x07*"

test mismatch-2.2 {a missing parameter fails, naming the file and the parameter} -body {
    ::mismatchtest::fails_with missing
} -cleanup {
    set ::mismatch::dir {}
} -match glob -result "*mismatch/cases/missing/sg13g2_moshv_mismatch.lib defines no sg13g2_hv_pmos_factuo_mm"

test mismatch-2.3 {a parameter defined twice fails, naming the file and the parameter} -body {
    ::mismatchtest::fails_with twice
} -cleanup {
    set ::mismatch::dir {}
} -match glob -result "*mismatch/cases/twice/sg13g2_moshv_mismatch.lib defines sg13g2_hv_nmos_dl_mm 2 times"

test mismatch-2.4 {a delvto without area scaling fails, naming the file and the parameter} -body {
    ::mismatchtest::fails_with unscaled
} -cleanup {
    set ::mismatch::dir {}
} -match glob -result "*mismatch/cases/unscaled/sg13g2_moshv_mod_mismatch.lib: the sg13_hv_nmos instance at line 78 applies sg13g2_hv_nmos_delvto_mm as delvto=*"

test mismatch-2.5 {a missing folder fails, naming the file} -body {
    ::mismatchtest::fails_with nokit
} -cleanup {
    set ::mismatch::dir {}
} -match glob -result "*cannot read *mismatch/cases/nokit/sg13g2_moshv_mismatch.lib"

# ---------------------------------------------------------------------------------------
# Check Monte Carlo runs

test mismatch-3.1 {the same seed gives the same samples and another seed others} -body {
    set dir [file join $::mismatchtest::work seed]
    set runs {}
    foreach seed {1 1 2} {
        set r [::mismatch::mc_check $dir 2 2 5 $seed]
        set vt [dict get $r sg13_hv_nmos vt]
        puts [format "  seed %d: nmos sigma VT of 5 samples %.6g mV" $seed [expr {$vt * 1e3}]]
        lappend runs $vt
    }
    list [expr {[lindex $runs 0] == [lindex $runs 1]}] [expr {[lindex $runs 0] != [lindex $runs 2]}]
} -result {1 1}

test mismatch-3.2 {200 samples: sigma VT within 10 % of the prediction} -body {
    set bad {}
    dict for {dev r} [::mismatchtest::mc_result] {
        set e [::mismatchtest::compare "$dev sigma VT of [dict get $r n]" \
                   [dict get $r vt] [dict get $r vt_pred] mV 1e3]
        if {abs($e) > 10} { lappend bad [format "%s %+.1f %%" $dev $e] }
    }
    set bad
} -result {}

test mismatch-3.3 {200 samples: sigma beta within 10 % of the prediction} -body {
    set bad {}
    dict for {dev r} [::mismatchtest::mc_result] {
        set e [::mismatchtest::compare "$dev sigma beta of [dict get $r n]" \
                   [dict get $r beta] [dict get $r beta_pred] % 1e2]
        if {abs($e) > 10} { lappend bad [format "%s %+.1f %%" $dev $e] }
    }
    set bad
} -result {}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::mismatchtest::failed $numTests(Failed)
}
cleanupTests
exit [expr {$::mismatchtest::failed > 0}]
