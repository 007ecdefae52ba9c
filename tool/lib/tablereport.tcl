# gm/ID table report
namespace eval ::gmid {
    # Report gm/ID at these ID/W in A/um, at L 1 um, |VDS| 1.65 V, VSB 0, 27 C
    variable report_idw {1e-8 1e-7 1e-6}
    variable report_bias {l 1 vds 1.65 vsb 0 temp 27}
    # Check the mismatch library with this size, sample count and seed
    variable report_mc {w 2 l 2 n 200 seed 1}
    # Sweep VDS densely at these corners and temperatures, lengths, VSB and gm/ID (at
    # |VDS| 1 V, VGS taken at the nearest grid point)
    variable report_sweeps {tt 27 sf 85 fs -40}
    variable report_lengths {0.5 1 2 10}
    variable report_vsb {0 1}
    variable report_gmid {5 10 15 20 25}
    # Check the L blending at these lengths between the grid points, in um
    variable report_offgrid_l {0.7 1.25 1.75 2.5 4 7}
    # Check every axis between the grid points at these lengths and VSB, VGS half a step up
    variable report_between {l {1.25 2.5} vsb 0.45}
    # Take the VDS grid of the lookup up to commit 697a10b, which blended linearly in VDS
    # and ln L, as the comparison
    variable old_vds {0.1 0.2 0.3 0.4 0.5 0.75 1.0 1.65 2.4 3.0 3.6}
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

# Return the grid VGS nearest to each gm/ID of GMIDS for DEV at |VDS| 1 V, leaving out a
# gm/ID above the peak, which a short device does not reach
proc ::gmid::report_vgs {dev corner temp l vsb gmids} {
    variable vgs_grid
    set dv [lindex $vgs_grid 2]
    set out {}
    foreach g $gmids {
        if {[catch {::gmid::for_gmid $dev $corner $temp $l $g 1.0 $vsb} r]} {
            if {[string match "*above the peak*" $r]} continue
            error $r
        }
        lappend out [::gmid::fmt [expr {$dv * round([dict get $r vgs] / $dv)}]]
    }
    return [lsort -unique -real $out]
}

# Blend ln(ID/W), gm/ID and gds/ID linearly between the points of GRID, from lookups at
# the grid points, as the lookup did up to commit 697a10b. Returns {id gm gds}.
proc ::gmid::linear_vds {dev corner temp l vgs vds vsb grid} {
    set i [expr {min(max([lsearch -sorted -real -bisect $grid $vds], 0), [llength $grid] - 2)}]
    set a [lindex $grid $i]
    set b [lindex $grid $i+1]
    set f [expr {($vds - $a) / ($b - $a)}]
    set qa [::gmid::lookup $dev $corner $temp $l $vgs $a $vsb]
    set qb [::gmid::lookup $dev $corner $temp $l $vgs $b $vsb]
    return [::gmid::linear_pair $qa $qb $f]
}

# Blend two lookups QA and QB at weight F of QB: ln(ID/W), gm/ID and gds/ID linearly
proc ::gmid::linear_pair {qa qb f} {
    set id [expr {exp((1.0 - $f) * log([dict get $qa id]) + $f * log([dict get $qb id]))}]
    set gm [expr {((1.0 - $f) * [dict get $qa gmid] + $f * [dict get $qb gmid]) * $id}]
    set gds [expr {((1.0 - $f) * [dict get $qa gds] / [dict get $qa id] + $f * [dict get $qb gds] / [dict get $qb id]) * $id}]
    return [list $id $gm $gds]
}

# Keep in array W(KEY) the signed error E of larger magnitude, with its case
proc ::gmid::worst {var key e case} {
    upvar 1 $var w
    if {![info exists w($key)] || abs($e) > abs([lindex $w($key) 0])} {
        set w($key) [list $e $case]
    }
}

# Sweep VDS at the LENGTHS and VSBS, with VGS on the grid points or SHIFT above them.
# Returns an array get of the worst errors, keyed by device, VDS interval of the grid,
# quantity and "after", and with BEFORE 1 "before" too.
proc ::gmid::interval_errors {name lengths vsbs shift before} {
    variable devices
    variable report_sweeps
    variable report_gmid
    variable vds_grid
    variable old_vds
    set dir [file join $::abs::root build tablereport]
    foreach dev $devices {
        foreach {c t} $report_sweeps {
            foreach l $lengths {
                foreach vsb $vsbs {
                    set vgs_list [lmap v [::gmid::report_vgs $dev $c $t $l $vsb $report_gmid] {
                        ::gmid::fmt [expr {$v + $shift}]}]
                    set sweeps [::gmid::direct_sweep [file join $dir ${name}_${dev}_${c}_${t}_L${l}_${vsb}] \
                                    $dev $c $t $l $vsb $vgs_list]
                    dict for {vgs rows} $sweeps {
                        set case "$c [::gmid::fmt $t] C, L $l um, VSB $vsb V, VGS $vgs V"
                        foreach {vds id gm gds} $rows {
                            set k [lsearch -sorted -real -bisect $vds_grid $vds]
                            if {[lsearch -exact -real $vds_grid $vds] >= 0 || $k < 0 || $k >= [llength $vds_grid] - 1} continue
                            set q [::gmid::lookup $dev $c $t $l $vgs $vds $vsb]
                            foreach n {id gm gds} truth [list $id $gm $gds] {
                                ::gmid::worst w "$dev $k $n after" [expr {100.0 * ([dict get $q $n] / $truth - 1.0)}] $case
                            }
                            if {!$before} continue
                            foreach n {id gm gds} truth [list $id $gm $gds] was [::gmid::linear_vds $dev $c $t $l $vgs $vds $vsb $old_vds] {
                                ::gmid::worst w "$dev $k $n before" [expr {100.0 * ($was / $truth - 1.0)}] $case
                            }
                        }
                    }
                }
            }
        }
    }
    return [array get w]
}

# Return the lines of a table of ERRORS before and after, a table per device. ROWS holds
# the key and the label of each row, HEAD the first column's heading.
proc ::gmid::compare_lines {errors head rows} {
    variable devices
    array set w $errors
    set lines {}
    foreach dev $devices {
        lappend lines "| $dev, $head | ID before | ID after | gm before | gm after | gds before | gds after | worst gds after at |"
        lappend lines "|---|---|---|---|---|---|---|---|"
        foreach {key label} $rows {
            set line "| $label |"
            foreach name {id gm gds} {
                foreach when {before after} {
                    append line [format " %+.1f %% |" [lindex $w($dev $key $name $when) 0]]
                }
            }
            append line " [lindex $w($dev $key gds after) 1] |"
            lappend lines $line
        }
        lappend lines ""
    }
    return $lines
}

# Check L between the grid points, at the VDS grid points. Returns an array get of the
# worst errors keyed by device, L, quantity and before or after.
proc ::gmid::l_errors {} {
    variable devices
    variable lengths
    variable report_sweeps
    variable report_offgrid_l
    variable report_vsb
    variable report_gmid
    variable vds_grid
    set dir [file join $::abs::root build tablereport]
    foreach dev $devices {
        set ls [dict get $lengths $dev]
        foreach {c t} $report_sweeps {
            foreach l $report_offgrid_l {
                set i [lsearch -sorted -real -bisect $ls $l]
                set la [lindex $ls $i]
                set lb [lindex $ls $i+1]
                set f [expr {log(double($l) / $la) / log(double($lb) / $la)}]
                foreach vsb $report_vsb {
                    set vgs_list [::gmid::report_vgs $dev $c $t $l $vsb $report_gmid]
                    set sweeps [::gmid::direct_sweep [file join $dir l_${dev}_${c}_${t}_L${l}_${vsb}] $dev $c $t $l $vsb $vgs_list]
                    dict for {vgs rows} $sweeps {
                        set case "$c [::gmid::fmt $t] C, VSB $vsb V, VGS $vgs V"
                        foreach {vds id gm gds} $rows {
                            if {[lsearch -exact -real $vds_grid $vds] < 0 || $vds < 0.5 - 1e-9} continue
                            set q [::gmid::lookup $dev $c $t $l $vgs $vds $vsb]
                            set b [::gmid::linear_pair [::gmid::lookup $dev $c $t $la $vgs $vds $vsb] \
                                       [::gmid::lookup $dev $c $t $lb $vgs $vds $vsb] $f]
                            foreach name {id gm gds} truth [list $id $gm $gds] now [list [dict get $q id] [dict get $q gm] [dict get $q gds]] was $b {
                                ::gmid::worst w "$dev $l $name after" [expr {100.0 * ($now / $truth - 1.0)}] "$case, VDS [::gmid::fmt $vds] V"
                                ::gmid::worst w "$dev $l $name before" [expr {100.0 * ($was / $truth - 1.0)}] "$case, VDS [::gmid::fmt $vds] V"
                            }
                        }
                    }
                }
            }
        }
    }
    return [array get w]
}

# Return the lines of the table of ERRORS with every axis between the grid points
proc ::gmid::between_lines {errors} {
    variable vds_grid
    array set w $errors
    set lines {}
    lappend lines "| \\|VDS\\| (V) | nmos ID | nmos gm | nmos gds | pmos ID | pmos gm | pmos gds |"
    lappend lines "|---|---|---|---|---|---|---|"
    for {set k 0} {$k < [llength $vds_grid] - 1} {incr k} {
        set line "| [lindex $vds_grid $k] to [lindex $vds_grid $k+1] |"
        foreach dev {sg13_hv_nmos sg13_hv_pmos} {
            foreach name {id gm gds} {
                append line [format " %+.1f %% |" [lindex $w($dev $k $name after) 0]]
            }
        }
        lappend lines $line
    }
    return $lines
}

# Time the load of every table of one corner and temperature, return {least median most}
# in ms
proc ::gmid::load_times {corner temp} {
    variable devices
    variable lengths
    set times {}
    foreach dev $devices {
        for {set il 0} {$il < [llength [dict get $lengths $dev]]} {incr il} {
            ::gmid::forget
            set t0 [clock microseconds]
            ::gmid::load $dev $corner $temp $il
            lappend times [expr {([clock microseconds] - $t0) / 1000.0}]
        }
    }
    ::gmid::forget
    set times [lsort -real $times]
    return [list [lindex $times 0] [lindex $times [expr {[llength $times] / 2}]] [lindex $times end]]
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

# Time `tool/abs size input_stage` in a copy of the tool, specs and designs that reads
# these tables, so that the work tree's sizes stay as they are. The copy takes the
# search's result from build/size/input_stage, and the size step runs as one job, so
# that its sweeps over the 15 corners and temperatures are one core's pass. Returns
# seconds.
proc ::gmid::size_time {} {
    set tmp [file join $::abs::root build tablereport size_run]
    set found [file join $::abs::root build size input_stage found.tcl]
    if {![file readable $found]} { error "no search result $found: run `tool/abs search input_stage` first" }
    file delete -force $tmp
    file mkdir [file join $tmp build size input_stage]
    foreach d {tool specs designs} {
        file copy [file join $::abs::root $d] $tmp
    }
    file copy $found [file join $tmp build size input_stage]
    file link -symbolic [file join $tmp build gmid] [file normalize [::gmid::base]]
    set t0 [clock milliseconds]
    exec env ABS_JOBS=1 [info nameofexecutable] [file join $tmp tool abs] size input_stage >@ stdout 2>@ stderr
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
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
    variable report_sweeps
    variable report_lengths
    variable report_vsb
    variable report_gmid
    variable report_between
    variable report_offgrid_l
    variable old_vds
    if {[llength $argv] != 0} {
        error "usage: tool/abs tablereport"
    }
    set cost [::gmid::build_cost]
    set corner_lines [::gmid::corner_lines]
    puts "tablereport: sweeping VDS with the other axes on the grid"
    set rows {}
    for {set k 0} {$k < [llength $vds_grid] - 1} {incr k} {
        lappend rows $k "[lindex $vds_grid $k] to [lindex $vds_grid $k+1]"
    }
    set vds_lines [::gmid::compare_lines [::gmid::interval_errors vds $report_lengths $report_vsb 0 1] \
                       "\\|VDS\\| (V)" $rows]
    puts "tablereport: checking L between the grid points"
    set rows [concat {*}[lmap l $report_offgrid_l {list $l $l}]]
    set l_lines [::gmid::compare_lines [::gmid::l_errors] "L (um)" $rows]
    puts "tablereport: sweeping VDS with every axis between the grid points"
    set between_lines [::gmid::between_lines [::gmid::interval_errors between [dict get $report_between l] \
                                                  [dict get $report_between vsb] [expr {0.5 * [lindex $vgs_grid 2]}] 0]]
    lassign [::gmid::load_times tt 27] load_min load_med load_max
    puts "tablereport: timing tool/abs size input_stage"
    set size_s [::gmid::size_time]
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
    lappend out "## Lookup between the grid points" ""
    lappend out "The lookup blends ln(ID/W) as a cubic Hermite in VGS, VSB and VDS, with the model's slopes gm/ID"
    lappend out "and -gmb/ID and a VDS slope that the build stores: the model's gds/ID, held within three times the"
    lappend out "secants on either side. ln(gds/ID) is a cubic Hermite in VDS whose slopes are the monotone cubic's"
    lappend out "(Fritsch and Butland), and it is linear in VGS and VSB. gm/ID and the capacitances are linear in"
    lappend out "VGS, VSB and VDS. Every quantity is a cubic Hermite in ln L with three-point slopes, over up to four"
    lappend out "tables. The tables below compare the lookup with direct ngspice sweeps of \\|VDS\\| from 0.1 to"
    lappend out "3.6 V in 10 mV steps, and give the signed error of larger magnitude. \"Before\" is the lookup up"
    lappend out "to commit 697a10b: ln(ID/W), gm/ID and gds/ID linear in VDS between the points"
    lappend out "[join $old_vds {, }] V and linear in ln L."
    lappend out "Every sweep runs at [join [lmap {c t} $report_sweeps {string cat "$c " [::gmid::fmt $t] " C"}] {, }], with VSB [join $report_vsb { and }] V and"
    lappend out "VGS on the grid point nearest to gm/ID [join $report_gmid {, }] /V at \\|VDS\\| 1 V (where the device"
    lappend out "reaches it). The errors below 0.5 V are shown as they are. Between 0.1 and 0.5 V, in the triode region and its"
    lappend out "edge, gds/ID falls by orders of magnitude, and the steps do not follow it." ""
    lappend out "### VDS between the grid points" ""
    lappend out "L is [join $report_lengths {, }] um." ""
    lappend out {*}$vds_lines
    lappend out "### L between the grid points" ""
    lappend out "VDS is on each grid point from 0.5 V up, VGS and VSB as above." ""
    lappend out {*}$l_lines
    lappend out "### Every axis between the grid points" ""
    lappend out "L is [join [dict get $report_between l] { and }] um, VSB [dict get $report_between vsb] V, and VGS half a grid step above the"
    lappend out "points of the other tables." ""
    lappend out {*}$between_lines ""
    lappend out "## Load time" ""
    lappend out "A table is read whole, its header and checksum checked, and its points kept as bytes, so a load"
    lappend out "does not walk the points. The figures below were measured when this report was written, on one"
    lappend out "core of the machine that wrote it. On commit 697a10b, which read text tables of 49,445 rows, one"
    lappend out "table took 549 to 681 ms to load and `tool/abs size input_stage` took 99.6 s on one core of"
    lappend out "the same machine (taskset, the machine otherwise idle)." ""
    lappend out "| step | now |"
    lappend out "|---|---|"
    lappend out [format "| load of one table (the 20 of tt, 27 C) | %.1f to %.1f ms, median %.1f ms |" $load_min $load_max $load_med]
    lappend out [format "| `tool/abs size input_stage` | %.1f s |" $size_s] ""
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
