# gm/ID table and lookup tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
namespace eval ::gmidtest {
    variable root $::root
    variable work [file join $::root build test gmid]
    # Small grid of 5 x 2 x 2 points
    variable small {-vgs {0 0.1 0.025} -vds {0.1 1.0} -vsb {0 0.5 0.5}}
}
file mkdir $::gmidtest::work

# Run a direct ngspice op, return id and gm per um
proc ::gmidtest::op {name dev corner temp l vgs vds vsb} {
    variable work
    return [lindex [::gmid::direct_ops [file join $work op_$name] $dev $corner $temp $l [list [list $vgs $vds $vsb]]] 0]
}

# Compare lookup with direct op, return errors above LIMIT %
proc ::gmidtest::compare {name dev corner temp l vgs vds vsb limit} {
    set r [::gmid::lookup $dev $corner $temp $l $vgs $vds $vsb]
    set o [::gmidtest::op $name $dev $corner $temp $l $vgs $vds $vsb]
    set bad {}
    puts [format "  %s: %s at %s, %s C, L %g um, |VGS| %.4f V, |VDS| %g V, |VSB| %g V, gm/ID %.2f /V (table)" \
              $name $dev $corner $temp $l $vgs $vds $vsb [dict get $r gmid]]
    foreach {q unit} {id A/um gm S/um} {
        set a [dict get $r $q]
        set b [dict get $o $q]
        set e [expr {100.0 * ($a / $b - 1.0)}]
        puts [format "    %-2s table %.5g %s, ngspice %.5g %s, error %+.2f %%" $q $a $unit $b $unit $e]
        if {abs($e) > $limit} {
            lappend bad [format "%s %+.2f %%" $q $e]
        }
    }
    return $bad
}

# Pick VGS mid-step near gm/ID TARGET
proc ::gmidtest::midstep_vgs {dev corner temp l target vds vsb} {
    set v [dict get [::gmid::for_gmid $dev $corner $temp $l $target $vds $vsb] vgs]
    return [expr {(floor($v / 0.025) + 0.5) * 0.025}]
}

# ---------------------------------------------------------------------------------------
# Check ngspice.tcl

test ngspice-1.1 {parse_values reads name = value lines, numbers and complex pairs} -body {
    ::ngspice::parse_values "Doing analysis at TEMP = 27.0 and TNOM = 27.0\nzin_1mhz_ohm = 4.5e+01\nv(out) = 1.0,-2.5e-3\nname = text\n"
} -result {zin_1mhz_ohm 4.5e+01 v(out) {1.0 -2.5e-3}}

test ngspice-1.2 {a deck that ngspice rejects fails with the folder and its error lines} -body {
    set dir [file join $::gmidtest::work bad_deck]
    ::ngspice::run_deck $dir "* a deck naming a device the kit does not have\n.lib cornerMOShv.lib mos_tt\nxm1 d g s b nokit_nmos w=1u l=1u\nvd d 0 1\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "ngspice in *build/test/gmid/bad_deck *rror*"

# Write TEXT to the file NAME in the test folder and return its path
proc ::gmidtest::logfile {name text} {
    set f [file join $::gmidtest::work $name]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}

test ngspice-1.4 {count_logs sums the totals of both logs, two in the first, and counts the fallback notes of each} -body {
    set a [::gmidtest::logfile a.log "Total iterations = 10\nStarting dynamic gmin stepping\nrange_v = 1.9\nTotal iterations = 980\n"]
    set b [::gmidtest::logfile b.log "Warning: source stepping failed\nTotal iterations = 7\nTransient op started\n"]
    list [::ngspice::count_logs [list $a $b]] [::ngspice::count_logs [list $b $a]]
} -result {{runs 2 iterations 997 notes 3} {runs 2 iterations 997 notes 3}}

test ngspice-1.5 {a log without an iteration total fails the count with its name} -body {
    set a [::gmidtest::logfile a.log "Total iterations = 10\n"]
    set c [::gmidtest::logfile cut.log "range_v = 1.9\nmonotonic = 1\n"]
    ::ngspice::count_logs [list $a $c]
} -returnCodes error -match glob -result "bench log *cut.log: no 'Total iterations' line in the log"

test ngspice-1.6 {a missing log fails the count with its name} -body {
    ::ngspice::count_logs [list [file join $::gmidtest::work no_such.log]]
} -returnCodes error -match glob -result "bench log *no_such.log: couldn't open*"

test ngspice-1.7 {no log at all fails the count} -body {
    ::ngspice::count_logs {}
} -returnCodes error -result "no bench logs to count"

# Build the small pmos table at tt, 27 C once, return its folder
proc ::gmidtest::small_dir {} {
    variable work
    variable small
    set dir [file join $work small]
    if {![file exists [::gmid::table_file sg13_hv_pmos tt 27 1 $dir]]} {
        ::gmid::build_table sg13_hv_pmos tt 27 1 -dir $dir {*}$small -cmd "::gmid::build_table sg13_hv_pmos tt 27 1 $small"
    }
    return $dir
}

# ---------------------------------------------------------------------------------------
# Check one small-grid table

test gmid-1.2 {a short ngspice output fails naming the file and leaves no table} -setup {
    rename ::ngspice::exec_deck ::ngspice::real_exec_deck
    # Cut the rows in half, as a killed run would leave them
    proc ::ngspice::exec_deck {dir args} {
        set log [::ngspice::real_exec_deck $dir {*}$args]
        set f [file join $dir rows.raw]
        set fh [open $f rb]
        set data [read $fh]
        close $fh
        set fh [open $f wb]
        puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]
        close $fh
        return $log
    }
} -body {
    set dir [file join $::gmidtest::work short]
    set r [catch {::gmid::build_table sg13_hv_nmos tt 27 1 -dir $dir {*}$::gmidtest::small} msg]
    puts "  message: $msg"
    set folder [file dirname [::gmid::table_file sg13_hv_nmos tt 27 1 $dir]]
    list $r [string match "*rows.raw*plot 2 of 2" $msg] \
        [file exists [::gmid::table_file sg13_hv_nmos tt 27 1 $dir]] \
        [glob -nocomplain -directory $folder *.tmp *.raw]
} -cleanup {
    rename ::ngspice::exec_deck {}
    rename ::ngspice::real_exec_deck ::ngspice::exec_deck
} -result {1 1 0 {}}

test gmid-1.5 {a missing table fails with the file's name, in the lookup too} -setup {
    set saved $::gmid::dir
    set ::gmid::dir [file join $::gmidtest::work missing]
    file delete -force $::gmid::dir
    # Make tt_27 without its L 1 um table
    file mkdir [file join $::gmid::dir sg13_hv_nmos tt_27 L1]
    ::gmid::forget
} -body {
    ::gmid::lookup sg13_hv_nmos tt 27 1 0.8 1.0 0
} -cleanup {
    set ::gmid::dir $saved
    ::gmid::forget
} -returnCodes error -match glob -result "gm/ID table *build/test/gmid/missing/sg13_hv_nmos/tt_27/L1/table.bin is missing*"

# ---------------------------------------------------------------------------------------
# Check the real tables at tt, 27 C, ss, 27 and 85 C, and ff, 27 and -40 C

puts "building the tables at tt 27 C, ss 27 and 85 C, ff 27 and -40 C that are missing (tool/abs tables)"
set ::gmidtest::tables_ok [expr {![catch {
    ::gmid::tables_cmd {--corners tt --temps 27}
    ::gmid::tables_cmd {--corners ss --temps {27 85}}
    ::gmid::tables_cmd {--corners ff --temps {27 -40}}
} ::gmidtest::tables_msg]}]
if {!$::gmidtest::tables_ok} { puts "tables failed: $::gmidtest::tables_msg" }
testConstraint tables $::gmidtest::tables_ok

test gmid-2.0 {the tables the tests read are built} -body {
    set ::gmidtest::tables_ok
} -result 1

# Compare off-grid lookups with ngspice
test gmid-2.1 {nmos, weak inversion off-grid (L 1.2 um, VGS mid-step, VDS 1.3 V, VSB 0.25 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_nmos tt 27 1.2 22.5 1.3 0.25]
    set g [dict get [::gmid::lookup sg13_hv_nmos tt 27 1.2 $vgs 1.3 0.25] gmid]
    list [expr {$g >= 20 && $g <= 25}] [::gmidtest::compare weak_nmos sg13_hv_nmos tt 27 1.2 $vgs 1.3 0.25 2.0]
} -result {1 {}}

test gmid-2.2 {pmos, weak inversion off-grid (L 1.2 um, VGS mid-step, VDS 1.3 V, VSB 0.25 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_pmos tt 27 1.2 22.5 1.3 0.25]
    set g [dict get [::gmid::lookup sg13_hv_pmos tt 27 1.2 $vgs 1.3 0.25] gmid]
    list [expr {$g >= 20 && $g <= 25}] [::gmidtest::compare weak_pmos sg13_hv_pmos tt 27 1.2 $vgs 1.3 0.25 2.0]
} -result {1 {}}

test gmid-2.3 {nmos, strong inversion off-grid (L 0.7 um, VGS mid-step, VDS 2.0 V, VSB 0.75 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_nmos tt 27 0.7 7 2.0 0.75]
    set g [dict get [::gmid::lookup sg13_hv_nmos tt 27 0.7 $vgs 2.0 0.75] gmid]
    list [expr {$g >= 5 && $g <= 9}] [::gmidtest::compare strong_nmos sg13_hv_nmos tt 27 0.7 $vgs 2.0 0.75 2.0]
} -result {1 {}}

test gmid-2.4 {pmos, strong inversion off-grid (L 0.7 um, VGS mid-step, VDS 2.0 V, VSB 0.75 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_pmos tt 27 0.7 7 2.0 0.75]
    set g [dict get [::gmid::lookup sg13_hv_pmos tt 27 0.7 $vgs 2.0 0.75] gmid]
    list [expr {$g >= 5 && $g <= 9}] [::gmidtest::compare strong_pmos sg13_hv_pmos tt 27 0.7 $vgs 2.0 0.75 2.0]
} -result {1 {}}

# Compare off-grid lookups at the process and temperature corners with ngspice
test gmid-2.5 {nmos at ss, 85 C, moderate inversion off-grid (L 1.2 um, VGS mid-step, VDS 1.3 V, VSB 0.25 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_nmos ss 85 1.2 15 1.3 0.25]
    ::gmidtest::compare ss_85_nmos sg13_hv_nmos ss 85 1.2 $vgs 1.3 0.25 2.0
} -result {}

test gmid-2.6 {pmos at ss, 85 C, moderate inversion off-grid (L 0.7 um, VGS mid-step, VDS 2.0 V, VSB 0.75 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_pmos ss 85 0.7 12 2.0 0.75]
    ::gmidtest::compare ss_85_pmos sg13_hv_pmos ss 85 0.7 $vgs 2.0 0.75 2.0
} -result {}

test gmid-2.7 {nmos at ff, -40 C, strong inversion off-grid (L 0.7 um, VGS mid-step, VDS 2.0 V, VSB 0.75 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_nmos ff -40 0.7 8 2.0 0.75]
    ::gmidtest::compare ff_m40_nmos sg13_hv_nmos ff -40 0.7 $vgs 2.0 0.75 2.0
} -result {}

test gmid-2.8 {pmos at ff, -40 C, weak inversion off-grid (L 1.2 um, VGS mid-step, VDS 1.3 V, VSB 0.25 V): id, gm within 2 % of ngspice} -constraints tables -body {
    set vgs [::gmidtest::midstep_vgs sg13_hv_pmos ff -40 1.2 24 1.3 0.25]
    ::gmidtest::compare ff_m40_pmos sg13_hv_pmos ff -40 1.2 $vgs 1.3 0.25 2.0
} -result {}

# Catch a swapped corner
test gmid-2.9 {ss gives less ID/W than tt, and tt less than ff, at one bias of each device, 27 C} -constraints tables -body {
    set out {}
    foreach {dev vgs} {sg13_hv_nmos 0.9 sg13_hv_pmos 1.0} {
        set ids {}
        foreach c {ss tt ff} {
            lappend ids [dict get [::gmid::lookup $dev $c 27 1 $vgs 1.65 0] id]
        }
        puts [format "  %s L 1 um, |VGS| %g V, |VDS| 1.65 V: ID/W ss %.4g, tt %.4g, ff %.4g A/um" $dev $vgs {*}$ids]
        lappend out [expr {[lindex $ids 0] < [lindex $ids 1] && [lindex $ids 1] < [lindex $ids 2]}]
    }
    set out
} -result {1 1}

test gmid-2.10 {a table in another corner's folder is refused, naming both corners} -constraints tables -setup {
    set saved $::gmid::dir
    set ::gmid::dir [file join $::gmidtest::work swapped]
    file delete -force $::gmid::dir
    # Put the ff table of L 1 um where the ss one belongs
    set to [::gmid::table_file sg13_hv_nmos ss 27 1]
    file mkdir [file dirname $to]
    file copy [::gmid::table_file sg13_hv_nmos ff 27 1 [file join $::root build gmid]] $to
    ::gmid::forget
} -body {
    ::gmid::lookup sg13_hv_nmos ss 27 1 0.8 1.0 0
} -cleanup {
    set ::gmid::dir $saved
    ::gmid::forget
} -returnCodes error -match glob -result "gm/ID table *swapped/sg13_hv_nmos/ss_27/L1/table.bin is for corner ff, not ss"

# Check inverse lookups against lookup
test gmid-3.1 {vgs_for_idw, then lookup, gives the ID/W back within 0.5 %} -constraints tables -body {
    set bad {}
    foreach {dev l idw vds vsb} {
        sg13_hv_nmos 1.2 1e-7 1.3 0.25   sg13_hv_nmos 0.5 3e-6 2.0 2.2   sg13_hv_nmos 10 1e-9 0.15 0
        sg13_hv_pmos 1.2 1e-8 1.3 0.25   sg13_hv_pmos 0.45 1e-5 3.3 0     sg13_hv_pmos 4 2e-7 0.8 1.2
    } {
        set vgs [::gmid::vgs_for_idw $dev tt 27 $l $idw $vds $vsb]
        set back [dict get [::gmid::lookup $dev tt 27 $l $vgs $vds $vsb] id]
        set e [expr {100.0 * ($back / $idw - 1.0)}]
        puts [format "  %s L %g: ID/W %.3g A/um -> |VGS| %.5f V -> ID/W %.5g A/um, error %+.4f %%" $dev $l $idw $vgs $back $e]
        if {abs($e) > 0.5} { lappend bad "$dev $l $idw: $e %" }
    }
    set bad
} -result {}

test gmid-3.2 {for_gmid, then lookup, gives the gm/ID and ID/W back within 0.5 %, past the peak} -constraints tables -body {
    set bad {}
    foreach {dev l gmid vds vsb} {
        sg13_hv_nmos 1.2 22 1.3 0.25   sg13_hv_nmos 0.5 8 2.0 2.2   sg13_hv_nmos 10 15 0.15 0
        sg13_hv_pmos 1.2 20 1.3 0.25   sg13_hv_pmos 0.45 5 3.3 0     sg13_hv_pmos 4 12 0.8 1.2
    } {
        set r [::gmid::for_gmid $dev tt 27 $l $gmid $vds $vsb]
        set f [::gmid::lookup $dev tt 27 $l [dict get $r vgs] $vds $vsb]
        set eg [expr {100.0 * ([dict get $f gmid] / $gmid - 1.0)}]
        set ei [expr {100.0 * ([dict get $f id] / [dict get $r idw] - 1.0)}]
        # Check that 20 mV more VGS lowers gm/ID
        set up [dict get [::gmid::lookup $dev tt 27 $l [expr {[dict get $r vgs] + 0.02}] $vds $vsb] gmid]
        puts [format "  %s L %g: gm/ID %g /V -> |VGS| %.5f V, ID/W %.4g A/um -> gm/ID %.4f /V (%+.4f %%), ID/W %+.4f %%" \
                  $dev $l $gmid [dict get $r vgs] [dict get $r idw] [dict get $f gmid] $eg $ei]
        if {abs($eg) > 0.5 || abs($ei) > 0.5 || $up >= [dict get $f gmid]} {
            lappend bad "$dev $l $gmid: $eg %, $ei %, gm/ID at +20 mV $up"
        }
    }
    set bad
} -result {}

test gmid-3.3 {for_gmid above the peak is an error} -constraints tables -body {
    ::gmid::for_gmid sg13_hv_nmos tt 27 1 60 1.0 0
} -returnCodes error -match glob -result "gm/ID 60 /V is above the peak * /V of sg13_hv_nmos*"

# Fail past each grid edge
foreach {n what args pattern} {
    1 {VGS above 3.6 V}  {sg13_hv_nmos tt 27 1 3.65 1.0 0}  {VGS 3.65 V is outside*}
    2 {VGS below 0 V}    {sg13_hv_nmos tt 27 1 -0.05 1.0 0} {VGS -0.05 V is outside*}
    3 {VDS below 0.1 V}  {sg13_hv_nmos tt 27 1 0.8 0.05 0}  {VDS 0.05 V is outside*}
    4 {VDS above 3.6 V}  {sg13_hv_pmos tt 27 1 0.8 3.7 0}   {VDS 3.7 V is outside*}
    5 {VSB below 0 V}    {sg13_hv_nmos tt 27 1 0.8 1.0 -0.1} {VSB -0.1 V is outside*}
    6 {VSB above 3.0 V}  {sg13_hv_nmos tt 27 1 0.8 1.0 3.1} {VSB 3.1 V is outside*}
    7 {L below lmin}     {sg13_hv_nmos tt 27 0.4 0.8 1.0 0} {L 0.4 um is outside*}
    8 {L above 10 um}    {sg13_hv_pmos tt 27 12 0.8 1.0 0}  {L 12 um is outside*}
    9 {a temperature between the grid's} {sg13_hv_nmos tt 50 1 0.8 1.0 0} {temperature 50 C has no gm/ID tables: they are built at -40, 27, 85 C*}
    12 {temperature above 85 C} {sg13_hv_nmos ff 86 1 0.8 1.0 0} {temperature 86 C is outside the table grid -40 .. 85 C}
    13 {temperature below -40 C} {sg13_hv_pmos ss -41 1 0.8 1.0 0} {temperature -41 C is outside the table grid -40 .. 85 C}
} {
    test gmid-4.$n "lookup past the grid: $what is an error" -constraints tables -body {
        ::gmid::lookup {*}$args
    } -returnCodes error -match glob -result $pattern
}

test gmid-4.10 {lookup at a corner without tables is an error naming the corner} -setup {
    # Use the small-grid folder, which holds tt only, so that the result does not depend
    # on the corners in build/gmid.
    set saved $::gmid::dir
    set ::gmid::dir [::gmidtest::small_dir]
    ::gmid::forget
} -body {
    ::gmid::lookup sg13_hv_pmos ss 27 1 0.8 1.0 0
} -cleanup {
    set ::gmid::dir $saved
    ::gmid::forget
} -returnCodes error -match glob -result "corner ss: no gm/ID tables*"

test gmid-4.11 {the grid edges themselves are inside} -constraints tables -body {
    list [dict exists [::gmid::lookup sg13_hv_nmos tt 27 0.45 3.6 3.6 3.0] id] \
        [dict exists [::gmid::lookup sg13_hv_pmos tt 27 10 0 0.1 0] id]
} -result {1 1}

# ---------------------------------------------------------------------------------------
# Check gds, ID and gm between the grid points at sf, 85 C and fs, -40 C

# Build the tables of these corners and temperatures
puts "building the tables at sf 85 C and fs -40 C that are missing (tool/abs tables)"
set ::gmidtest::acc_ok [expr {![catch {
    ::gmid::tables_cmd {--corners sf --temps 85}
    ::gmid::tables_cmd {--corners fs --temps -40}
} ::gmidtest::acc_msg]}]
if {!$::gmidtest::acc_ok} { puts "tables failed: $::gmidtest::acc_msg" }
testConstraint acctables $::gmidtest::acc_ok

# Return the grid VGS nearest to gm/ID GMID of DEV at |VDS| 1 V
proc ::gmidtest::grid_vgs {dev corner temp l gmid vsb} {
    set v [dict get [::gmid::for_gmid $dev $corner $temp $l $gmid 1.0 $vsb] vgs]
    return [expr {0.025 * round($v / 0.025)}]
}

# Return VDS at a quarter, half and three quarters of each grid interval from 0.5 V up
proc ::gmidtest::between_vds {} {
    set g $::gmid::vds_grid
    set out {}
    for {set k [lsearch -exact -real $g 0.5]} {$k < [llength $g] - 1} {incr k} {
        foreach f {0.25 0.5 0.75} {
            lappend out [expr {[lindex $g $k] + $f * ([lindex $g $k+1] - [lindex $g $k])}]
        }
    }
    return $out
}

# Compare lookups at POINTS, {|VGS| |VDS| |VSB|} each, of DEV at L with direct ngspice
# ops. Print each and return the cases past the limits: gds 3 %, ID and gm 2 %.
proc ::gmidtest::check_points {name dev corner temp l points} {
    variable work
    set ops [::gmid::direct_ops [file join $work acc_$name] $dev $corner $temp $l $points]
    set bad {}
    foreach p $points o $ops {
        lassign $p vgs vds vsb
        set q [::gmid::lookup $dev $corner $temp $l $vgs $vds $vsb]
        set line [format "  %s L %g um, |VGS| %.4f V, |VDS| %.4f V, |VSB| %.3f V:" $name $l $vgs $vds $vsb]
        foreach {k lim} {id 2 gm 2 gds 3} {
            set e [expr {100.0 * ([dict get $q $k] / [dict get $o $k] - 1.0)}]
            append line [format " %s %.4g (ngspice %.4g, %+.2f %%)" $k [dict get $q $k] [dict get $o $k] $e]
            if {abs($e) > $lim} {
                lappend bad [format "%s at VDS %.4f: %s %+.2f %%" $name $vds $k $e]
            }
        }
        puts $line
    }
    return $bad
}

set n 0
foreach dev {sg13_hv_nmos sg13_hv_pmos} {
    foreach {corner temp} {sf 85 fs -40} {
        incr n
        test gmid-6.$n "$dev at $corner, $temp C, VDS alone between the grid points from 0.5 V up (VGS, VSB 0.4 V and L 2 um on the grid, gm/ID 10 and 18): gds within 3 %, ID and gm within 2 % of ngspice" -constraints acctables -body {
            set points {}
            foreach gmid {10 18} {
                set vgs [::gmidtest::grid_vgs $dev $corner $temp 2 $gmid 0.4]
                foreach vds [::gmidtest::between_vds] { lappend points [list $vgs $vds 0.4] }
            }
            ::gmidtest::check_points vds_${dev}_$corner $dev $corner $temp 2 $points
        } -result {}
        incr n
        test gmid-6.$n "$dev at $corner, $temp C, L alone between the grid points (0.7, 1.25, 1.75 and 2.5 um; VGS and VSB 0.4 V on the grid, gm/ID 12, VDS on each grid point from 0.5 V): gds within 3 %, ID and gm within 2 % of ngspice" -constraints acctables -body {
            set bad {}
            foreach l {0.7 1.25 1.75 2.5} {
                set vgs [::gmidtest::grid_vgs $dev $corner $temp $l 12 0.4]
                set points {}
                foreach vds $::gmid::vds_grid {
                    if {$vds >= 0.5} { lappend points [list $vgs $vds 0.4] }
                }
                lappend bad {*}[::gmidtest::check_points l_${dev}_${corner}_$l $dev $corner $temp $l $points]
            }
            set bad
        } -result {}
        incr n
        test gmid-6.$n "$dev at $corner, $temp C, every axis between the grid points (L 1.25 um, VSB 0.45 V, VGS half a step above the grid near gm/ID 12, VDS between the grid points from 0.5 V): gds within 3 %, ID and gm within 2 % of ngspice" -constraints acctables -body {
            set vgs [expr {[::gmidtest::grid_vgs $dev $corner $temp 1.25 12 0.45] + 0.0125}]
            set points [lmap vds [::gmidtest::between_vds] {list $vgs $vds 0.45}]
            ::gmidtest::check_points all_${dev}_$corner $dev $corner $temp 1.25 $points
        } -result {}
    }
}

test gmid-6.13 {nmos at sf, 85 C, |VGS| 1.137 V, |VSB| 0.45 V, L 1 um, where the linear lookup put gds 4.6 to 16.3 % above the model: gds within 3 %, ID and gm within 2 % of ngspice at every VDS between the grid points from 0.5 V} -constraints acctables -body {
    set points [lmap vds [::gmidtest::between_vds] {list 1.137 $vds 0.45}]
    ::gmidtest::check_points issue_nmos sg13_hv_nmos sf 85 1 $points
} -result {}

test gmid-6.14 {at grid points the lookup equals ngspice within 1e-5 in each of its nine quantities, both devices at sf 85 C and fs -40 C} -constraints acctables -body {
    set bad {}
    foreach dev {sg13_hv_nmos sg13_hv_pmos} {
        foreach {corner temp} {sf 85 fs -40} {
            set points {{0.8 0.5 0.4} {1.5 3.6 0} {0.6 0.1 3} {1.2 1.65 1.1}}
            set ops [::gmid::direct_ops [file join $::gmidtest::work grid_${dev}_$corner] $dev $corner $temp 2 $points]
            foreach p $points o $ops {
                set q [::gmid::lookup $dev $corner $temp 2 {*}$p]
                set worst 0.0
                foreach k {id gm gmb gds cgg cgs cgd vth vdsat} {
                    set e [expr {abs([dict get $q $k] / [dict get $o $k] - 1.0)}]
                    if {$e > $worst} { set worst $e; set wk $k }
                    if {$e > 1e-5} { lappend bad "$dev $corner $p $k: [dict get $q $k] against [dict get $o $k]" }
                }
                puts [format "  %s %s L 2 um at {%s}: largest relative difference %.2g (%s)" $dev $corner $p $worst $wk]
            }
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------------------
# Check the table report

set ::gmidtest::all_ok [expr {![catch {::gmid::build_cost} ::gmidtest::all_msg]}]
if {!$::gmidtest::all_ok} { puts "not every table is built: $::gmidtest::all_msg" }
testConstraint alltables $::gmidtest::all_ok

test gmid-7.1 {the committed report's corner table is the one the tables give now} -constraints alltables -body {
    set fh [open [file join $::root designs gmid report.md]]
    set text [read $fh]
    close $fh
    set now [join [::gmid::corner_lines] \n]
    set found [expr {[string first $now $text] >= 0}]
    if {!$found} { puts "  the tables now give:\n$now" }
    set found
} -result 1

test gmid-7.2 {the report's gm/ID and VT at 100 nA/um agree with a direct ngspice op (nmos tt, pmos ss): gm/ID within 2 %, ID/W within 2 %, VT within 2 mV} -constraints alltables -body {
    set bad {}
    foreach {dev corner col} {sg13_hv_nmos tt 1 sg13_hv_pmos ss 1} {
        set idw [lindex $::gmid::report_idw $col]
        set row [::gmid::corner_row $dev $corner]
        set vgs [::gmid::vgs_for_idw $dev $corner 27 1 $idw 1.65 0]
        set o [::gmidtest::op report_${dev}_$corner $dev $corner 27 1 $vgs 1.65 0]
        set gmid [expr {[dict get $o gm] / [dict get $o id]}]
        set eg [expr {100.0 * ([lindex $row $col] / $gmid - 1.0)}]
        set ei [expr {100.0 * ($idw / [dict get $o id] - 1.0)}]
        set ev [expr {1000.0 * ([lindex $row end] - [dict get $o vth])}]
        puts [format "  %s %s at |VGS| %.4f V: gm/ID report %.3f, ngspice %.3f /V (%+.2f %%), ID/W %+.2f %%, VT report %.4f, ngspice %.4f V (%+.2f mV)" \
                  $dev $corner $vgs [lindex $row $col] $gmid $eg $ei [lindex $row end] [dict get $o vth] $ev]
        if {abs($eg) > 2 || abs($ei) > 2 || abs($ev) > 2} { lappend bad "$dev $corner" }
    }
    set bad
} -result {}

test gmid-7.3 {the report's build figures fail on a missing table, naming it} -setup {
    set saved $::gmid::dir
    set ::gmid::dir [::gmidtest::small_dir]
} -body {
    ::gmid::build_cost
} -cleanup {
    set ::gmid::dir $saved
} -returnCodes error -match glob -result "tables or their cost files missing for: sg13_hv_nmos tt -40 0.45;*(make tables builds them)"

test gmid-7.4 {a garbled cost file fails the report's build figures, naming it} -setup {
    set saved $::gmid::dir
    set ::gmid::dir [file join $::gmidtest::work costs]
    file delete -force $::gmid::dir
    # Copy every table's cost file, then garble one
    foreach dev $::gmid::devices {
        foreach c $::gmid::corners {
            foreach t $::gmid::temps {
                foreach l [dict get $::gmid::lengths $dev] {
                    set to [::gmid::table_file $dev $c $t $l]
                    file mkdir [file dirname $to]
                    set fh [open $to w]
                    close $fh
                    set fh [open [file join [file dirname $to] cost.txt] w]
                    puts $fh "run_s 1.5\nanalysis_s 1.1"
                    close $fh
                }
            }
        }
    }
    set fh [open [file join [file dirname [::gmid::table_file sg13_hv_pmos ff 85 2]] cost.txt] w]
    puts $fh "run_s 1.x5\nanalysis_s 1.1"
    close $fh
} -body {
    ::gmid::build_cost
} -cleanup {
    set ::gmid::dir $saved
} -returnCodes error -match glob -result "table cost file *costs/sg13_hv_pmos/ff_85/L2/cost.txt has no run_s and analysis_s numbers"

test gmid-7.5 {the report's build figures sum the cost files} -setup {
    set saved $::gmid::dir
    set ::gmid::dir [file join $::gmidtest::work costs]
    set fh [open [file join [file dirname [::gmid::table_file sg13_hv_pmos ff 85 2]] cost.txt] w]
    puts $fh "run_s 2.5\nanalysis_s 1.1"
    close $fh
} -body {
    set c [::gmid::build_cost]
    list [dict get $c n] [format %.1f [dict get $c run_s]] [format %.1f [dict get $c analysis_s]]
} -cleanup {
    set ::gmid::dir $saved
} -result {300 451.0 330.0}

# Time one lookup with the tables loaded. The loop sits in a proc so that it is compiled
# as the sizing's loop is.
proc ::gmidtest::time_lookup {l n} {
    # Load the tables
    ::gmid::lookup sg13_hv_nmos tt 27 $l 0.5 1.3 0.25
    set t0 [clock microseconds]
    for {set i 0} {$i < $n} {incr i} {
        ::gmid::lookup sg13_hv_nmos tt 27 $l [expr {0.5 + $i * 1e-4}] 1.3 0.25
    }
    return [expr {([clock microseconds] - $t0) / double($n)}]
}

test gmid-5.1 {lookup speed, printed} -constraints tables -body {
    set a [::gmidtest::time_lookup 1.2 5000]
    set b [::gmidtest::time_lookup 1 5000]
    puts [format "  lookup: %.1f us a call with L off the grid, %.1f us with L on it (VDS, VSB off)" $a $b]
    expr {$a > 0 && $b > 0}
} -result 1

test gmid-5.2 {one table's load, printed: the 20 tables of tt, 27 C each read, checked and kept} -constraints tables -body {
    lassign [::gmid::load_times tt 27] least median most
    puts [format "  load of one table: %.1f to %.1f ms, median %.1f ms" $least $most $median]
    expr {$least > 0}
} -result 1

test gmid-5.3 {a second make runs no table: make -q tables finds every table up to date} -constraints alltables -body {
    exec make --no-print-directory -C $::root -q tables
} -result {}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::gmidtest::failed $numTests(Failed)
}
cleanupTests
exit [expr {$::gmidtest::failed > 0}]
