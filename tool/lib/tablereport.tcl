# gm/ID table report
namespace eval ::gmid {
    # Report gm/ID at these ID/W in A/um, at L 1 um, |VDS| 1.65 V, VSB 0, 27 C
    variable report_idw {1e-8 1e-7 1e-6}
    variable report_bias {l 1 vds 1.65 vsb 0 temp 27}
    # Check the mismatch library with this size, sample count and seed
    variable report_mc {w 2 l 2 n 200 seed 1}
}

# Return {gmid... vt} of DEV at CORNER for the report
proc ::gmid::corner_row {dev corner} {
    variable report_idw
    variable report_bias
    dict with report_bias {}
    set out {}
    foreach idw $report_idw {
        set vgs [::gmid::vgs_for_idw $dev $corner $temp $l $idw $vds $vsb]
        set r [::gmid::lookup $dev $corner $temp $l $vgs $vds $vsb]
        lappend out [dict get $r gmid]
        # Take VT at the middle level
        if {$idw == [lindex $report_idw 1]} { set vt [dict get $r vth] }
    }
    lappend out $vt
    return $out
}

# Write the corner table's lines
proc ::gmid::corner_lines {} {
    variable devices
    variable corners
    variable report_idw
    set head "| device | corner |"
    set rule "|---|---|"
    foreach idw $report_idw {
        append head [format " gm/ID at %s nA/um (1/V) |" [::gmid::fmt [expr {$idw * 1e9}]]]
        append rule "---|"
    }
    append head " VT (V) |"
    append rule "---|"
    set lines [list $head $rule]
    foreach dev $devices {
        foreach c $corners {
            set row [::gmid::corner_row $dev $c]
            set line "| $dev | $c |"
            foreach g [lrange $row 0 end-1] { append line [format " %.2f |" $g] }
            append line [format " %.3f |" [lindex $row end]]
            lappend lines $line
        }
    }
    return $lines
}

# Write the mismatch table's lines from the kit's parameters and MC, the check's result
proc ::gmid::mismatch_lines {mc} {
    variable report_mc
    dict with report_mc {}
    set p [::mismatch::params]
    set lines {}
    lappend lines "The kit's mismatch library gives each instance a VT shift of sigma A_VT / sqrt(m W L), a"
    lappend lines "mobility factor of sigma A_f / sqrt(m W L), and W and L shifts of fixed sigma. The sizing"
    lappend lines "takes sigma(beta)/beta as the root sum of squares of A_f / sqrt(m W L), sigma W / W and"
    lappend lines "sigma L / L. The check runs $n samples of each device at W = L = $w um, |VGS| 1.0 V, |VDS|"
    lappend lines "1.65 V and VSB 0, seed $seed, at tt and 27 C (`.lib cornerMOShv.lib mos_tt_mismatch`), and"
    lappend lines "takes beta from each sample's ID and VT shift." ""
    lappend lines "| device | A_VT (mV um) | A_f (% um) | sigma W, L (nm) | sigma VT predicted, from $n samples (mV) | sigma beta predicted, from $n samples (%) |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {dev d} $p {
        set r [dict get $mc $dev]
        lappend lines [format "| %s | %.2f | %.2f | %.0f, %.0f | %.3f, %.3f (%+.1f %%) | %.3f, %.3f (%+.1f %%) |" \
            $dev [expr {[dict get $d avt_v_um] * 1e3}] [expr {[dict get $d af_um] * 100}] \
            [expr {[dict get $d dw_um] * 1e3}] [expr {[dict get $d dl_um] * 1e3}] \
            [expr {[dict get $r vt_pred] * 1e3}] [expr {[dict get $r vt] * 1e3}] [expr {100.0 * ([dict get $r vt] / [dict get $r vt_pred] - 1)}] \
            [expr {[dict get $r beta_pred] * 100}] [expr {[dict get $r beta] * 100}] [expr {100.0 * ([dict get $r beta] / [dict get $r beta_pred] - 1)}]]
    }
    return $lines
}

# Sum run count, times and size of the built tables
proc ::gmid::build_cost {} {
    variable devices
    variable corners
    variable temps
    variable lengths
    set n 0
    set missing {}
    set run 0.0
    set analysis 0.0
    set bytes 0
    foreach dev $devices {
        foreach c $corners {
            foreach t $temps {
                foreach l [dict get $lengths $dev] {
                    set f [::gmid::table_file $dev $c $t $l]
                    set cost [file join [file dirname $f] cost.txt]
                    if {![file exists $f] || ![file exists $cost]} {
                        lappend missing "$dev $c $t $l"
                        continue
                    }
                    incr n
                    set text [::abs::slurp $cost]
                    if {![regexp -line {^run_s (\S+)$} $text -> rs] || ![regexp -line {^analysis_s (\S+)$} $text -> as]
                        || ![::ngspice::is_number $rs] || ![::ngspice::is_number $as]} {
                        error "table cost file [::gmid::rel $cost] has no run_s and analysis_s numbers"
                    }
                    set run [expr {$run + $rs}]
                    set analysis [expr {$analysis + $as}]
                    foreach g [glob -nocomplain -types f -directory [file dirname $f] * .spiceinit] {
                        incr bytes [file size $g]
                    }
                }
            }
        }
    }
    if {[llength $missing]} {
        error "tables or their cost files missing for: [join [lrange $missing 0 4] {; }][expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}] (make tables builds them)"
    }
    return [dict create n $n run_s $run analysis_s $analysis bytes $bytes]
}

# tool/abs tablereport
proc ::gmid::report_cmd {argv} {
    variable devices
    variable corners
    variable temps
    variable lengths
    variable vgs_grid
    variable vds_grid
    variable vsb_grid
    variable report_bias
    variable report_mc
    if {[llength $argv] != 0} {
        error "usage: tool/abs tablereport"
    }
    set cost [::gmid::build_cost]
    set corner_lines [::gmid::corner_lines]
    dict with report_mc {
        set mc [::mismatch::mc_check [file join [::gmid::base] mismatch] $w $l $n $seed]
    }
    set head [exec git -C $::abs::root rev-parse --short HEAD]

    set out {}
    lappend out "<!-- Generated by `tool/abs tablereport` from the tables in build/gmid and the kit's mismatch library; do not edit. -->"
    lappend out "# gm/ID tables of sg13_hv_nmos and sg13_hv_pmos" ""
    lappend out "The tables cover the cornerMOShv corners [join $corners {, }] at [join $temps {, }] C, with one table per"
    lappend out "device, corner, temperature and L. The L grid is [dict get $lengths sg13_hv_nmos] um (nmos) and"
    lappend out "[dict get $lengths sg13_hv_pmos] um (pmos). |VGS| runs from [lindex $vgs_grid 0] to [lindex $vgs_grid 1] V in [::gmid::fmt [expr {[lindex $vgs_grid 2] * 1000}]] mV steps, |VSB|"
    lappend out "from [lindex $vsb_grid 0] to [lindex $vsb_grid 1] V in [::gmid::fmt [expr {[lindex $vsb_grid 2] * 1000}]] mV steps, and |VDS| takes the points $vds_grid V. You build them with"
    lappend out "`make tables` and read them with the lookups of tool/lib/gmid.tcl." ""
    dict with report_bias {
        lappend out "## Corners at a glance" ""
        lappend out "Each row is looked up at $temp C, L $l um, |VDS| $vds V and VSB $vsb, at three ID/W from weak to"
        lappend out "strong inversion. VT is PSP's vth at the middle ID/W." ""
    }
    lappend out {*}$corner_lines ""
    lappend out "## Mismatch" ""
    lappend out {*}[::gmid::mismatch_lines $mc] ""
    lappend out "## The build" ""
    lappend out [format "The tables in build/gmid when this report was written on top of commit %s: %d runs," $head [dict get $cost n]]
    lappend out [format "%.0f s of run time summed over the runs (ngspice and the table's check, one thread each), of which" [dict get $cost run_s]]
    lappend out [format "ngspice's analyses took %.0f s, and %.0f MB on disk." [dict get $cost analysis_s] [expr {[dict get $cost bytes] / 1e6}]]
    set file [file join $::abs::root designs gmid report.md]
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]
    puts $fh [join $out \n]
    close $fh
    file rename -force $file.tmp $file
    puts "tablereport: wrote [::gmid::rel $file]"
}
