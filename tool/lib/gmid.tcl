# gm/ID tables and lookup
namespace eval ::gmid {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable corners {tt ss ff sf fs}
    # Build tables at these temperatures in C, and interpolate none between them
    variable temps {-40 27 85}
    # Start each L grid in um at lmin, the smallest L that cornerMOShv.lib allows.
    # Include L 0.5 um because ID changes too steeply below 0.6 um for one step in ln L.
    variable lengths {
        sg13_hv_nmos {0.45 0.5 0.6 0.8 1 1.5 2 3 5 10}
        sg13_hv_pmos {0.4 0.5 0.6 0.8 1 1.5 2 3 5 10}
    }
    # Set |VGS| as start, stop and step, |VDS| and |VSB| as points, in V. Extend VDS to
    # 3.6 V and VSB to 3.0 V because the follower M4 reaches VSB 2.2 V and VDS 3.1 V at
    # VDD 3.3 V, and more at 3.6 V. Step VDS by 0.1 V up to 0.6 V because the mirror's
    # drains sit at 0.4 V under their cascodes, where gds falls steeply with VDS. Above
    # 1 V take steps of 0.3 to 0.4 V, because gds/ID of a long device turns up again near
    # 2.5 V, and a monotone cubic over 0.6 V steps missed it by up to 16 %.
    variable vgs_grid {0 3.6 0.025}
    variable vds_grid {0.1 0.2 0.3 0.4 0.5 0.6 0.75 1.0 1.3 1.65 2.0 2.4 2.7 3.0 3.3 3.6}
    # Step |VSB| by 0.1 V because VT bends with VSB. Interpolated linearly, a 0.5 V step put
    # ln(ID/W) 16 % (nmos) and 31 % (pmos) off mid-step in weak inversion.
    variable vsb_grid {0 3.0 0.1}
    # Simulate one finger of W 10 um
    variable w_um 10
    # Bump the format when the deck, the grid or the stored quantities change, so that
    # old tables are refused.
    variable format 4
    # Raise an ID/W below this to it before the log and the ratios to ID, because ID can
    # round to 0 or below. The models give about 1e-24 A/um at VGS 0, VSB 3 V.
    variable idw_floor 1e-30
    # Quantities per point of a binary table
    variable nq 11
    # Table folder, empty for build/gmid
    variable dir {}
    # Caches: D(file) points as bytes, G(file) grid, P(file) gm/ID peak index per VGS
    # column, F(dev,corner,temp,L index) file, LN(dev) ln L grid, LC(dev,corner,temp,L)
    # the tables and weights of an L, TC(dev,corner,temp,L) the last terms at that L
    variable D
    variable G
    variable P
    variable F
    variable LN
    variable LC
    variable TC
}

# Return ::gmid::dir or build/gmid
proc ::gmid::base {} {
    variable dir
    if {$dir ne ""} { return $dir }
    return [file join $::abs::root build gmid]
}

# Format numbers for names and headers (1.0 -> 1)
proc ::gmid::fmt {v} {
    return [format %g $v]
}

proc ::gmid::table_file {dev corner temp l {base {}}} {
    if {$base eq ""} { set base [::gmid::base] }
    return [file join $base $dev [::gmid::fmt_ct $corner $temp] L[::gmid::fmt $l] table.bin]
}

proc ::gmid::fmt_ct {corner temp} {
    return ${corner}_[::gmid::fmt $temp]
}

# Expand a start stop step grid
proc ::gmid::vgs_points {g} {
    lassign $g v0 v1 dv
    set n [expr {int(round(($v1 - $v0) / $dv)) + 1}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$v0 + $i * $dv}]
    }
    return $out
}

proc ::gmid::check_args {dev corner temp l} {
    variable devices
    variable corners
    variable lengths
    if {$dev ni $devices} {
        error "device '$dev' has no tables (devices: $devices)"
    }
    if {$corner ni $corners} {
        error "corner '$corner' is not one of cornerMOShv's: $corners"
    }
    ::gmid::check_temp $temp
    if {![::ngspice::is_number $l]} {
        error "L '$l' is not a number (um)"
    }
    set ls [dict get $lengths $dev]
    if {$l < [lindex $ls 0] || $l > [lindex $ls end]} {
        error "L $l um is outside $dev's valid range [lindex $ls 0] .. [lindex $ls end] um"
    }
}

# Require a temperature of the grid
proc ::gmid::check_temp {temp} {
    variable temps
    if {![::ngspice::is_number $temp]} {
        error "temperature '$temp' is not a number (C)"
    }
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error "temperature $temp C is outside the table grid [lindex $temps 0] .. [lindex $temps end] C"
    }
    foreach t $temps {
        if {$temp == $t} return
    }
    error "temperature $temp C has no gm/ID tables: they are built at [join $temps {, }] C and not interpolated"
}

# ---------------------------------------------------------------------------------------
# Build one table

# Return the deck lines that place DEV at CORNER, TEMP and L (um), W 10 um one finger,
# between the sources vd, vg, vs and vb
proc ::gmid::device_deck {dev corner temp l} {
    variable w_um
    set t ".lib cornerMOShv.lib mos_$corner\n.temp [::gmid::fmt $temp]\n"
    append t "vd d 0 dc 0\nvg g 0 dc 0\nvs s 0 dc 0\nvb b 0 dc 0\n"
    append t "xm1 d g s b $dev w=${w_um}u l=[::gmid::fmt $l]u ng=1 m=1\n"
    return $t
}

# Write one table's deck. Sweep VGS inside VSB with one nested dc per VDS point, because
# dc's outer sweep needs evenly spaced points and the VDS points are not, and set VDS with
# `alter` between the sweeps. Keep every sweep's plot, because the VDS slopes need the
# neighbours, then write the points of each plot to rows.raw and its grid to grid.raw. The
# pmos is driven with negative VGS and VDS and positive VB, the source at 0 V.
proc ::gmid::deck {dev corner temp l vgs_g vds_l vsb_g cmd} {
    variable w_um
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set inst "@n.xm1.n$dev"
    set saves [list v(g) v(d) v(b)]
    foreach p {ids gm gmb gds cgg cgs cgd cgsol cgdol vth vdss} {
        lappend saves "${inst}\[$p\]"
    }
    lassign $vgs_g v0 v1 dv
    lassign $vsb_g b0 b1 db
    set f ::gmid::fmt
    set t {}
    append t "* gm/ID table run, generated by `$cmd`; do not edit.\n"
    append t "* $dev at $corner, [$f $temp] C, W = $w_um um one finger, L = [$f $l] um\n"
    append t [::gmid::device_deck $dev $corner $temp $l]
    append t ".control\n"
    append t "set num_threads=1\n"
    append t "set filetype=binary\nset appendwrite\n"
    append t "* Take cgbov from one op, because it does not move with bias\n"
    append t "op\nlet cgbov = ${inst}\[lp_cgbov\]\n"
    foreach vds $vds_l {
        append t "* |VDS| = $vds V: |VGS| [$f $v0] .. [$f $v1] V inside |VSB| [$f $b0] .. [$f $b1] V\n"
        append t "alter vd dc = [$f [expr {$sg * $vds}]]\n"
        # Without `save` of the instance quantities ngspice keeps only the last point.
        append t "save [join $saves]\n"
        append t "dc vg [$f [expr {$sg * $v0}]] [$f [expr {$sg * $v1}]] [$f [expr {$sg * $dv}]]"
        append t " vb [$f [expr {-$sg * $b0}]] [$f [expr {-$sg * $b1}]] [$f [expr {-$sg * $db}]]\n"
        # Take magnitudes with abs, which also makes -0 a 0. PSP reports the pmos in
        # magnitudes already.
        append t [::gmid::point_lines $inst $w_um]
    }
    append t "* VDS slopes\n"
    for {set k 0} {$k < [llength $vds_l]} {incr k} {
        append t [::gmid::slope_lines $k $vds_l]
    }
    append t "* Rows, one plot after the other\n"
    for {set k 0} {$k < [llength $vds_l]} {incr k} {
        append t "setplot dc[expr {$k + 1}]\n"
        append t [::gmid::range_lines $k]
        append t "setscale vgs\nwrite grid.raw vgs vds vsb\n"
        append t "setscale lnidw\nwrite rows.raw $::gmid::quantities\n"
    }
    append t "rusage time\n"
    append t ".endc\n.end\n"
    return $t
}

# Build DIR/DEV/CORNER_TEMP/L<L>/table.bin and return its path. The options are -dir,
# -vgs and -vsb {start stop step}, -vds LIST, -cmd, the command named in the header, and
# -keep 1 to keep ngspice's rows in rows.raw and grid.raw.
proc ::gmid::build_table {dev corner temp l args} {
    variable vgs_grid
    variable vds_grid
    variable vsb_grid
    variable w_um
    variable quantities
    set o [dict create -dir [::gmid::base] -vgs $vgs_grid -vds $vds_grid -vsb $vsb_grid \
               -cmd "tool/abs table $dev $corner [::gmid::fmt $temp] [::gmid::fmt $l]" -keep 0]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "build_table: unknown option $k" }
        dict set o $k $v
    }
    ::gmid::check_args $dev $corner $temp $l
    foreach k {-vgs -vsb} {
        set g [dict get $o $k]
        if {[llength $g] != 3 || [lindex $g 2] <= 0} {
            error "build_table: $k '$g' is not start stop step"
        }
    }
    set vgs [dict get $o -vgs]
    set vds [dict get $o -vds]
    set vsb [lmap v [::gmid::vgs_points [dict get $o -vsb]] {::gmid::fmt $v}]
    set nvg [llength [::gmid::vgs_points $vgs]]
    set np [expr {$nvg * [llength $vsb]}]
    set g [dict create device $dev corner $corner temp [::gmid::fmt $temp] l [::gmid::fmt $l] w $w_um \
               vgs $vgs vds $vds vsb $vsb nvg $nvg nvd [llength $vds] nvs [llength $vsb] \
               n [expr {$np * [llength $vds]}]]
    set out [::gmid::table_file $dev $corner $temp $l [dict get $o -dir]]
    set rundir [file dirname $out]
    file mkdir $rundir
    set raws [list [file join $rundir grid.raw] [file join $rundir rows.raw]]
    file delete -force $out $out.tmp {*}$raws
    set deck [::gmid::deck $dev $corner $temp $l $vgs $vds [dict get $o -vsb] [dict get $o -cmd]]
    set t0 [clock milliseconds]
    set log [::ngspice::run_deck $rundir $deck]

    # Write the binary table and check it against ngspice's rows before it takes its
    # name, so that a failed run leaves no table. Then drop the rows.
    if {[catch {
        set grid [::gmid::read_raw [lindex $raws 0] [llength $vds] {vgs vds vsb} $np]
        ::gmid::check_grid_rows [lindex $raws 0] $grid $vgs $vds $vsb
        set p [::gmid::read_raw [lindex $raws 1] [llength $vds] $quantities $np]
        ::gmid::check_ranges $log [llength $vds]
        ::gmid::write_bin $out.tmp [dict get $o -cmd] $g $p
        ::gmid::check_bin $out.tmp $p
    } msg]} {
        file delete -force $out.tmp {*}$raws
        error "ngspice output of [::gmid::rel $rundir]: $msg"
    }
    file rename -force $out.tmp $out
    if {![dict get $o -keep]} {
        file delete {*}$raws
    }

    # Write the run's cost beside the table
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> analysis]
        || ![::ngspice::is_number $analysis]} {
        error "ngspice log of [::gmid::rel $rundir] has no analysis time"
    }
    set fh [open [file join $rundir cost.txt] w]
    puts $fh "# Written by `[dict get $o -cmd]` after the run"
    puts $fh "run_s [format %.3f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
    puts $fh "analysis_s $analysis"
    close $fh
    return $out
}

# Shorten paths inside the work tree
proc ::gmid::rel {path} {
    set root [file normalize $::abs::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# tool/abs table DEVICE CORNER TEMP L
proc ::gmid::table_cmd {argv} {
    if {[llength $argv] != 4} {
        error "usage: tool/abs table DEVICE CORNER TEMP L   (e.g. sg13_hv_nmos tt 27 1)"
    }
    lassign $argv dev corner temp l
    set t0 [clock milliseconds]
    set out [::gmid::build_table $dev $corner $temp $l]
    puts "table [::gmid::rel $out]: [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

# tool/abs tables [--devices LIST] [--corners LIST] [--temps LIST] [--lengths LIST]
# Build missing tables, $ABS_JOBS (default 2) at a time
proc ::gmid::tables_cmd {argv} {
    variable devices
    variable lengths
    variable corners
    variable temps
    set o [dict create --devices $devices --corners $corners --temps $temps --lengths {}]
    if {[llength $argv] % 2} {
        error "usage: tool/abs tables \[--devices LIST\] \[--corners LIST\] \[--temps LIST\] \[--lengths LIST\]"
    }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "tables: unknown option '$k'" }
        dict set o $k $v
    }
    set jobs [::jobs::count 2]
    set todo {}
    set have 0
    foreach dev [dict get $o --devices] {
        if {$dev ni $devices} { error "device '$dev' has no tables (devices: $devices)" }
        set ls [dict get $o --lengths]
        if {$ls eq ""} { set ls [dict get $lengths $dev] }
        foreach corner [dict get $o --corners] {
            foreach temp [dict get $o --temps] {
                foreach l $ls {
                    ::gmid::check_args $dev $corner $temp $l
                    if {[file exists [::gmid::table_file $dev $corner $temp $l]]} {
                        incr have
                    } else {
                        lappend todo [list table $dev $corner [::gmid::fmt $temp] [::gmid::fmt $l]]
                    }
                }
            }
        }
    }
    set t0 [clock milliseconds]
    set failed [::jobs::run $todo $jobs]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "tables: [llength $todo] run, $have already there, [llength $failed] failed, [format %.1f $dt] s with $jobs jobs"
    if {[llength $failed] > 0} {
        error "tables failed: [join $failed {; }]"
    }
}

# ---------------------------------------------------------------------------------------
# Look up

# Load the table at L index IL once, return its file as cache key
proc ::gmid::load {dev corner temp il} {
    variable D
    variable G
    variable P
    variable F
    variable lengths
    variable vgs_grid
    variable vds_grid
    variable vsb_grid
    if {[info exists F($dev,$corner,$temp,$il)]} { return $F($dev,$corner,$temp,$il) }
    if {$corner ni $::gmid::corners} {
        error "corner '$corner' is not one of cornerMOShv's: $::gmid::corners"
    }
    ::gmid::check_temp $temp
    set l [lindex [dict get $lengths $dev] $il]
    set file [::gmid::table_file $dev $corner $temp $l]
    if {[info exists D($file)]} {
        set F($dev,$corner,$temp,$il) $file
        return $file
    }
    set ct [file dirname [file dirname $file]]
    if {![file isdirectory $ct]} {
        set t [::gmid::fmt $temp]
        set fix "tool/abs tables --corners $corner --temps $t"
        if {[llength [glob -nocomplain -types d -directory [file dirname $ct] ${corner}_*]] == 0} {
            error "corner $corner: no gm/ID tables of $dev at any temperature in [::gmid::rel [file dirname $ct]] ($fix)"
        }
        error "temperature $t C: no gm/ID tables of $dev at corner $corner ([::gmid::rel $ct] is missing; $fix)"
    }
    set t [::gmid::read_bin $file]
    foreach {key want} [list device $dev corner $corner temp [::gmid::fmt $temp] l [::gmid::fmt $l]] {
        if {[::gmid::fmt_any [dict get $t $key]] ne $want} {
            error "gm/ID table $file is for $key [dict get $t $key], not $want"
        }
    }
    # Require the tool's grid, because ln L is blended point by point between tables
    set want [list $vgs_grid $vds_grid [lmap v [::gmid::vgs_points $vsb_grid] {::gmid::fmt $v}]]
    set have [list [dict get $t vgs] [dict get $t vds] [dict get $t vsb]]
    foreach name {VGS VDS VSB} w $want h $have {
        if {[lmap v $w {::gmid::fmt $v}] ne [lmap v $h {::gmid::fmt $v}]} {
            error "gm/ID table $file has the $name grid '$h', this tool builds '$w': delete it and rerun make tables"
        }
    }
    lassign [dict get $t vgs] v0 v1 dv
    set D($file) [dict get $t bytes]
    set G($file) [list $v0 $dv [dict get $t nvg] [dict get $t vds] [dict get $t vsb] [dict get $t nvs]]
    set P($file) [dict get $t peaks]
    set F($dev,$corner,$temp,$il) $file
    return $file
}

# Format header numbers, keep text
proc ::gmid::fmt_any {v} {
    if {[::ngspice::is_number $v]} { return [::gmid::fmt $v] }
    return $v
}

# Return cell index and fraction of X on axis AX
proc ::gmid::locate {ax x name unit} {
    set n [expr {[llength $ax] - 2}]
    if {$x < [lindex $ax 0] - 1e-9 || $x > [lindex $ax end] + 1e-9} {
        error "$name $x $unit is outside the table grid [lindex $ax 0] .. [lindex $ax end] $unit"
    }
    for {set i 0} {$i < $n} {incr i} {
        if {$x < [lindex $ax $i+1]} break
    }
    set a [lindex $ax $i]
    set f [expr {($x - $a) / ([lindex $ax $i+1] - $a)}]
    if {$f < 0.0} { set f 0.0 } elseif {$f > 1.0} { set f 1.0 }
    return [list $i $f]
}

# Return the L index and weight of each table that the blend at X = ln L takes, a cubic
# Hermite in ln L whose slopes are the three-point (Bessel) ones, and the three-point
# end form at the first and last L. Both are linear in the values, so the blend is a
# weighted sum of up to four tables. Linear in ln L, short and long devices erred 2 to
# 8 % between the L points, where ID and gds/ID bend with L.
proc ::gmid::l_weights {ax x} {
    set n [llength $ax]
    set i [expr {min(max([lsearch -sorted -real -bisect $ax $x], 0), $n - 2)}]
    set h [expr {[lindex $ax $i+1] - [lindex $ax $i]}]
    set t [expr {($x - [lindex $ax $i]) / $h}]
    if {$t < 0.0} { set t 0.0 } elseif {$t > 1.0} { set t 1.0 }
    lassign [::gmid::hermite $t $h] w($i) c0 w([expr {$i + 1}]) c1
    foreach j [list $i [expr {$i + 1}]] c [list $c0 $c1] {
        if {$c == 0.0} continue
        foreach {k v} [::gmid::slope_weights $ax $j] {
            if {![info exists w($k)]} { set w($k) 0.0 }
            set w($k) [expr {$w($k) + $c * $v}]
        }
    }
    set out {}
    foreach k [lsort -integer [array names w]] {
        if {$w($k) != 0.0} { lappend out $k $w($k) }
    }
    return $out
}

# Return the weights {index weight ...} of the values in the slope at point J of AX
proc ::gmid::slope_weights {ax j} {
    set n [llength $ax]
    if {$j > 0 && $j < $n - 1} {
        set ha [expr {[lindex $ax $j] - [lindex $ax $j-1]}]
        set hb [expr {[lindex $ax $j+1] - [lindex $ax $j]}]
        set s [expr {$ha + $hb}]
        return [list [expr {$j - 1}] [expr {-$hb / $ha / $s}] $j [expr {($hb / $ha - $ha / $hb) / $s}] \
                    [expr {$j + 1}] [expr {$ha / $hb / $s}]]
    }
    # Take the parabola through the end point and its two neighbours
    if {$j == 0} {
        lassign {0 1 2 1.0} a b c sign
    } else {
        lassign [list [expr {$n - 1}] [expr {$n - 2}] [expr {$n - 3}] -1.0] a b c sign
    }
    set h0 [expr {abs([lindex $ax $b] - [lindex $ax $a])}]
    set h1 [expr {abs([lindex $ax $c] - [lindex $ax $b])}]
    set s [expr {$h0 + $h1}]
    return [list $a [expr {-$sign * (2.0 * $h0 + $h1) / $h0 / $s}] \
                $b [expr {$sign * ((2.0 * $h0 + $h1) / $h0 + $h0 / $h1) / $s}] \
                $c [expr {-$sign * $h0 / $h1 / $s}]]
}

# Find the tables and weights of L (um) for DEV at a corner and temperature, and their
# grid. Returns {files vg0 dvg nvg vds vsb nvsb}, files holding each table's file and
# weight, and keeps the answer for the next call.
proc ::gmid::place_l {dev corner temp l} {
    variable lengths
    variable LN
    variable LC
    variable G
    if {![info exists LN($dev)]} {
        if {![dict exists $lengths $dev]} {
            error "device '$dev' has no tables (devices: [dict keys $lengths])"
        }
        set LN($dev) [lmap x [dict get $lengths $dev] {expr {log($x)}}]
    }
    set ax $LN($dev)
    if {![string is double -strict $l] || $l <= 0.0} {
        error "L '$l' um is not a positive number"
    }
    set x [expr {log($l)}]
    if {$x < [lindex $ax 0] - 1e-9 || $x > [lindex $ax end] + 1e-9} {
        set ls [dict get $lengths $dev]
        error "L $l um is outside the table grid [lindex $ls 0] .. [lindex $ls end] um of $dev"
    }
    # Load the tables that carry weight
    set files {}
    foreach {il w} [::gmid::l_weights $ax $x] {
        lappend files [::gmid::load $dev $corner $temp $il] $w
    }
    set fa [lindex $files 0]
    set LC($dev,$corner,$temp,$l) [list $files {*}$G($fa)]
    return $LC($dev,$corner,$temp,$l)
}

# Weigh the VGS columns around (L, VDS, VSB) and return {vg0 dvg nvg TERMS}. TERMS holds
# file, base, w, wv, ws, wd and wg per column, base being its flat index at VGS index 0,
# and each weight times the table's weight in ln L. w is linear in VDS and VSB. wv, ws
# and wd weigh the value, the VSB slope and the VDS slope of ln(ID/W) in cubic Hermites
# in VSB and VDS. wg and wd weigh the value and the VDS slope of ln(gds/ID), a cubic
# Hermite in VDS and linear in VSB.
proc ::gmid::terms {dev corner temp l vds vsb} {
    variable LC
    variable TC
    variable nq
    # Answer a repeat of the last call at this L at once: a solver that moves VGS alone
    # asks for the same columns again and again.
    if {[info exists TC($dev,$corner,$temp,$l)]} {
        lassign $TC($dev,$corner,$temp,$l) v s r
        if {$v == $vds && $s == $vsb} { return $r }
    }
    if {[info exists LC($dev,$corner,$temp,$l)]} {
        lassign $LC($dev,$corner,$temp,$l) files vg0 dvg nvg vdsl vsbl nvsb
    } else {
        lassign [::gmid::place_l $dev $corner $temp $l] files vg0 dvg nvg vdsl vsbl nvsb
    }

    # Place VDS and VSB on the shared grid, by bisection in C
    set id [lsearch -sorted -real -bisect $vdsl $vds]
    if {$id < 0 || $id > [llength $vdsl] - 2} {
        ::gmid::locate $vdsl $vds VDS V
        set id [expr {min(max($id, 0), [llength $vdsl] - 2)}]
    }
    set d0 [lindex $vdsl $id]
    set hd [expr {[lindex $vdsl $id+1] - $d0}]
    set fd [expr {($vds - $d0) / $hd}]
    if {$fd < 0.0} { set fd 0.0 } elseif {$fd > 1.0} { set fd 1.0 }
    if {$vsb == 0.0} {
        set is 0
        set fs 0.0
    } else {
        set is [lsearch -sorted -real -bisect $vsbl $vsb]
        if {$is < 0 || $is > $nvsb - 2} {
            ::gmid::locate $vsbl $vsb VSB V
            set is [expr {min(max($is, 0), $nvsb - 2)}]
        }
        set s0 [lindex $vsbl $is]
        set hs [expr {[lindex $vsbl $is+1] - $s0}]
        set fs [expr {($vsb - $s0) / $hs}]
        if {$fs < 0.0} { set fs 0.0 } elseif {$fs > 1.0} { set fs 1.0 }
    }
    set stride [expr {$nvg * $nq}]
    set c00 [expr {($id * $nvsb + $is) * $stride}]

    # Make ln(ID/W) a cubic Hermite in VSB with the model's slope -gmb/ID at each grid
    # point, because VT bends with VSB, and make ln(ID/W) and ln(gds/ID) cubic Hermites
    # in VDS with the stored slopes.
    if {$fs == 0.0} {
        lassign {1.0 0.0 0.0 0.0} hv0 hs0 hv1 hs1
    } else {
        lassign [::gmid::hermite $fs $hs] hv0 hs0 hv1 hs1
    }
    lassign [::gmid::hermite $fd $hd] hd0 sd0 hd1 sd1

    # List base, w, wv, ws, wd and wg of each column and L, the four columns spelled out.
    # A column whose weights are all zero, at fd or fs 0, is left out.
    set gd [expr {1.0 - $fd}]
    set gs [expr {1.0 - $fs}]
    set c10 [expr {$c00 + $nvsb * $stride}]
    set c01 [expr {$c00 + $stride}]
    set c11 [expr {$c10 + $stride}]
    set terms {}
    foreach {file wl} $files {
        set a [expr {$wl * $gs}]
        lappend terms $file $c00 [expr {$gd * $a}] [expr {$wl * $hd0 * $hv0}] [expr {$wl * $hd0 * $hs0}] [expr {$sd0 * $a}] [expr {$hd0 * $a}]
        if {$fd > 0.0} {
            lappend terms $file $c10 [expr {$fd * $a}] [expr {$wl * $hd1 * $hv0}] [expr {$wl * $hd1 * $hs0}] [expr {$sd1 * $a}] [expr {$hd1 * $a}]
        }
        if {$fs > 0.0} {
            set b [expr {$wl * $fs}]
            lappend terms $file $c01 [expr {$gd * $b}] [expr {$wl * $hd0 * $hv1}] [expr {$wl * $hd0 * $hs1}] [expr {$sd0 * $b}] [expr {$hd0 * $b}]
            if {$fd > 0.0} {
                lappend terms $file $c11 [expr {$fd * $b}] [expr {$wl * $hd1 * $hv1}] [expr {$wl * $hd1 * $hs1}] [expr {$sd1 * $b}] [expr {$hd1 * $b}]
            }
        }
    }
    set TC($dev,$corner,$temp,$l) [list $vds $vsb [list $vg0 $dvg $nvg $terms]]
    return [list $vg0 $dvg $nvg $terms]
}

# Place VGS in its grid cell: return its index ig, the fraction fg and 1 - fg, and the
# cubic Hermite weights of the values (ha, hb) and slopes (sa, sb) at both ends
proc ::gmid::vgs_cell {vg0 dvg nvg vgs} {
    set t [expr {($vgs - $vg0) / $dvg}]
    if {$t < -1e-7 || $t > $nvg - 1 + 1e-7} {
        error "VGS $vgs V is outside the table grid $vg0 .. [expr {$vg0 + ($nvg - 1) * $dvg}] V"
    }
    set ig [expr {int(floor($t))}]
    if {$ig > $nvg - 2} { set ig [expr {$nvg - 2}] } elseif {$ig < 0} { set ig 0 }
    set fg [expr {$t - $ig}]
    lassign [::gmid::hermite $fg $dvg] ha sa hb sb
    return [list $ig $fg [expr {1.0 - $fg}] $ha $hb $sa $sb]
}

# Return the cubic Hermite weights at fraction F of a cell H wide: value and slope at its
# start, value and slope at its end
proc ::gmid::hermite {f h} {
    set f2 [expr {$f * $f}]
    set f3 [expr {$f2 * $f}]
    set h0 [expr {2.0 * $f3 - 3.0 * $f2 + 1.0}]
    return [list $h0 [expr {$h * ($f3 - 2.0 * $f2 + $f)}] [expr {1.0 - $h0}] [expr {$h * ($f3 - $f2)}]]
}

# Interpolate the stored quantities at VGS for the TERMS of ::gmid::terms. Return ln(ID/W),
# gm/ID, gmb/ID, ln(gds/ID), cgg/W, cgs/W, cgd/W, vth and vdsat. ln(ID/W) is a cubic
# Hermite in VGS with the model's slope gm/ID. The others are linear in VGS.
proc ::gmid::blend {terms vg0 dvg nvg vgs} {
    variable D
    lassign [::gmid::vgs_cell $vg0 $dvg $nvg $vgs] ig fg gg ha hb sa sb
    set r0 0.0; set r1 0.0; set r2 0.0; set r3 0.0; set r6 0.0
    set r7 0.0; set r8 0.0; set r9 0.0; set r10 0.0
    # Spell out the sums, because the sizing calls this some 1e5 times. Each column reads
    # the points at VGS indices ig and ig + 1 with one binary scan.
    foreach {file base w wv ws wd wg} $terms {
        binary scan $D($file) @[expr {($base + $ig * 11) * 4}]rrrrrrrrrrrrrrrrrrrrrr \
            a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
        set wb [expr {$w * $fg}]
        set wa [expr {$w - $wb}]
        # Blend ln(ID/W) and ln(gds/ID) with their slopes
        set lnid [expr {$ha * $a0 + $hb * $c0 + $sa * $a1 + $sb * $c1}]
        set r0 [expr {$r0 + $wv * $lnid - $ws * ($gg * $a2 + $fg * $c2) + $wd * ($gg * $a4 + $fg * $c4)}]
        set r3 [expr {$r3 + $wg * ($gg * $a3 + $fg * $c3) + $wd * ($gg * $a5 + $fg * $c5)}]
        set r1 [expr {$r1 + $wa * $a1 + $wb * $c1}]
        set r2 [expr {$r2 + $wa * $a2 + $wb * $c2}]
        set r6 [expr {$r6 + $wa * $a6 + $wb * $c6}]
        set r7 [expr {$r7 + $wa * $a7 + $wb * $c7}]
        set r8 [expr {$r8 + $wa * $a8 + $wb * $c8}]
        set r9 [expr {$r9 + $wa * $a9 + $wb * $c9}]
        set r10 [expr {$r10 + $wa * $a10 + $wb * $c10}]
    }
    return [list $r0 $r1 $r2 $r3 $r6 $r7 $r8 $r9 $r10]
}

# Interpolate ln(ID/W) alone at VGS, as ::gmid::blend does
proc ::gmid::blend_lnid {terms vg0 dvg nvg vgs} {
    variable D
    lassign [::gmid::vgs_cell $vg0 $dvg $nvg $vgs] ig fg gg ha hb sa sb
    set r0 0.0
    # Read ln(ID/W), gm/ID, gmb/ID and the slope of ln(ID/W) at ig and ig + 1, skipping the
    # six quantities between
    foreach {file base w wv ws wd wg} $terms {
        binary scan $D($file) @[expr {($base + $ig * 11) * 4}]rrrx4rx24rrrx4r a0 a1 a2 a4 c0 c1 c2 c4
        set r0 [expr {$r0 + $wv * ($ha * $a0 + $hb * $c0 + $sa * $a1 + $sb * $c1)
                      - $ws * ($gg * $a2 + $fg * $c2) + $wd * ($gg * $a4 + $fg * $c4)}]
    }
    return $r0
}

# Return ID/W (A/um) of DEV at L (um) and |VGS|, |VDS|, |VSB| (V), as ::gmid::lookup does
proc ::gmid::idw {dev corner temp l vgs vds vsb} {
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    return [expr {exp([::gmid::blend_lnid $terms $vg0 $dvg $nvg $vgs])}]
}

# Look up DEV at L (um) and |VGS|, |VDS|, |VSB| (V). The dict holds id (A/um), gm gmb gds
# (S/um), cgg cgs cgd (F/um), vth vdsat (V) and gmid (1/V).
proc ::gmid::lookup {dev corner temp l vgs vds vsb} {
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    lassign [::gmid::blend $terms $vg0 $dvg $nvg $vgs] lnid gmid gmbid lngdsid cgg cgs cgd vth vdsat
    set id [expr {exp($lnid)}]
    return [dict create id $id gm [expr {$gmid * $id}] gmb [expr {$gmbid * $id}] \
                gds [expr {exp($lngdsid) * $id}] cgg $cgg cgs $cgs cgd $cgd vth $vth vdsat $vdsat gmid $gmid]
}

# Return quantity Q (0 ln(ID/W), 1 gm/ID) of TERMS at VGS index K, as ::gmid::blend does
proc ::gmid::col {terms k q} {
    variable D
    set s 0.0
    if {$q == 0} {
        foreach {file base w wv ws wd wg} $terms {
            binary scan $D($file) @[expr {($base + $k * 11) * 4}]rrrrr a0 a1 a2 a3 a4
            set s [expr {$s + $wv * $a0 - $ws * $a2 + $wd * $a4}]
        }
        return $s
    }
    foreach {file base w wv ws wd wg} $terms {
        binary scan $D($file) @[expr {($base + $k * 11 + $q) * 4}]r a
        set s [expr {$s + $w * $a}]
    }
    return $s
}

# Invert ::gmid::lookup for |VGS| at IDW (A/um). Bisect the VGS grid points for the cell,
# then bisect the blended cubic inside it.
proc ::gmid::vgs_for_idw {dev corner temp l idw vds vsb} {
    if {![string is double -strict $idw] || !($idw > 0.0)} {
        error "ID/W '$idw' A/um is not a positive number"
    }
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    set y [expr {log($idw)}]
    set lo 0
    set hi [expr {$nvg - 1}]
    set ylo [::gmid::col $terms $lo 0]
    set yhi [::gmid::col $terms $hi 0]
    if {$y < $ylo || $y > $yhi} {
        error "ID/W $idw A/um is outside [format %.3g [expr {exp($ylo)}]] .. [format %.3g [expr {exp($yhi)}]] A/um, the table's range over VGS at L $l um, VDS $vds V, VSB $vsb V"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[::gmid::col $terms $mid 0] <= $y} { set lo $mid } else { set hi $mid }
    }
    set a [expr {$vg0 + $dvg * $lo}]
    set b [expr {$vg0 + $dvg * $hi}]
    # Halve the 25 mV cell 30 times, to about 23 pV
    for {set i 0} {$i < 30} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        if {[::gmid::blend_lnid $terms $vg0 $dvg $nvg $m] <= $y} { set a $m } else { set b $m }
    }
    return [expr {0.5 * ($a + $b)}]
}

# Find the point past the gm/ID peak where DEV has GMID (1/V), return vgs (V) and idw
# (A/um). A gm/ID above the peak or below its value at the top of the VGS grid is an error.
proc ::gmid::for_gmid {dev corner temp l gmid vds vsb} {
    variable P
    if {![string is double -strict $gmid]} {
        error "gm/ID '$gmid' is not a number"
    }
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    # Search the blended peak between its columns' peaks
    set k0 $nvg
    set k1 0
    set stride [expr {$nvg * $::gmid::nq}]
    foreach {file base w wv ws wd wg} $terms {
        set kp [lindex $P($file) [expr {$base / $stride}]]
        if {$kp < $k0} { set k0 $kp }
        if {$kp > $k1} { set k1 $kp }
    }
    set kp $k0
    set gp [::gmid::col $terms $k0 1]
    for {set k [expr {$k0 + 1}]} {$k <= $k1} {incr k} {
        set g [::gmid::col $terms $k 1]
        if {$g > $gp} { set gp $g; set kp $k }
    }
    set lo $kp
    set hi [expr {$nvg - 1}]
    set gend [::gmid::col $terms $hi 1]
    if {$gmid > $gp} {
        error "gm/ID $gmid /V is above the peak [format %.2f $gp] /V of $dev at L $l um, VDS $vds V, VSB $vsb V"
    }
    if {$gmid < $gend} {
        error "gm/ID $gmid /V is below [format %.2f $gend] /V, its value at the top of the VGS grid, for $dev at L $l um, VDS $vds V, VSB $vsb V"
    }
    # Bisect past the peak
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[::gmid::col $terms $mid 1] >= $gmid} { set lo $mid } else { set hi $mid }
    }
    set a [::gmid::col $terms $lo 1]
    set b [::gmid::col $terms $hi 1]
    set f [expr {$a == $b ? 0.0 : ($a - $gmid) / ($a - $b)}]
    set vgs [expr {$vg0 + $dvg * ($lo + $f)}]
    set lnid [::gmid::blend_lnid $terms $vg0 $dvg $nvg $vgs]
    return [dict create vgs $vgs idw [expr {exp($lnid)}]]
}

# Drop every loaded table
proc ::gmid::forget {} {
    variable D
    variable G
    variable P
    variable F
    variable LC
    variable TC
    array unset D
    array unset G
    array unset P
    array unset F
    array unset LC
    array unset TC
}
