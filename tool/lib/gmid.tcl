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
    # VDD 3.3 V, and more at 3.6 V. Step VDS by 0.1 V up to 0.5 V because the mirror's
    # drains sit at 0.4 V under their cascodes, where gds falls steeply with VDS: between
    # points at 0.2 and 0.5 V the lookup put gds of M2 at twice ngspice's.
    variable vgs_grid {0 3.6 0.025}
    variable vds_grid {0.1 0.2 0.3 0.4 0.5 0.75 1.0 1.65 2.4 3.0 3.6}
    # Step |VSB| by 0.1 V because VT bends with VSB. Interpolated linearly, a 0.5 V step put
    # ln(ID/W) 16 % (nmos) and 31 % (pmos) off mid-step in weak inversion.
    variable vsb_grid {0 3.0 0.1}
    # Simulate one finger of W 10 um
    variable w_um 10
    variable columns {vgs vds vsb id gm gmb gds cgg cgs cgd vth vdsat}
    # Bump the format when the deck, the grid or the columns change, so that old tables
    # are refused.
    variable format 3
    # Raise an ID/W below this to it before the log and the ratios to ID, because ID can
    # round to 0 or below. The models give about 1e-24 A/um at VGS 0, VSB 3 V.
    variable idw_floor 1e-30
    # Quantities per point
    variable nq 9
    # Table folder, empty for build/gmid
    variable dir {}
    # Caches: D(file) flat data, G(file) grid, P(file) gm/ID peak index per VGS column,
    # F(dev,corner,temp,L index) file, LN(dev) ln L grid
    variable D
    variable G
    variable P
    variable F
    variable LN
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
    return [file join $base $dev [::gmid::fmt_ct $corner $temp] L[::gmid::fmt $l] table.tsv]
}

# Check that every L table exists
proc ::gmid::available {dev corner temp} {
    variable lengths
    if {![dict exists $lengths $dev]} { return 0 }
    foreach l [dict get $lengths $dev] {
        if {![file exists [::gmid::table_file $dev $corner $temp $l]]} { return 0 }
    }
    return 1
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

# Write one table's deck. ngspice appends the rows to PART, which holds the header. Sweep
# VGS inside VSB with one nested dc per VDS point, because dc's outer sweep needs evenly
# spaced points and the VDS points are not; set VDS with `alter` between the sweeps. The
# pmos is driven with negative VGS and VDS and positive VB, the source at 0 V.
proc ::gmid::deck {dev corner temp l vgs_g vds_l vsb_g cmd part} {
    variable w_um
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set inst "@n.xm1.n$dev"
    set saves [list v(g) v(d) v(b)]
    foreach p {ids gm gmb gds cgg cgs cgd cgsol cgdol lp_cgbov vth vdss} {
        lappend saves "${inst}\[$p\]"
    }
    lassign $vgs_g v0 v1 dv
    lassign $vsb_g b0 b1 db
    set f ::gmid::fmt
    set t {}
    append t "* gm/ID table run, generated by `$cmd`; do not edit.\n"
    append t "* $dev at $corner, [$f $temp] C, W = $w_um um one finger, L = [$f $l] um\n"
    append t ".lib cornerMOShv.lib mos_$corner\n"
    append t ".temp [$f $temp]\n"
    append t "vd d 0 dc 0\nvg g 0 dc 0\nvs s 0 dc 0\nvb b 0 dc 0\n"
    append t "xm1 d g s b $dev w=${w_um}u l=[$f $l]u ng=1 m=1\n"
    append t ".control\n"
    append t "set num_threads=1\n"
    # Write 7 digits after the point, rows only, appended to the header
    append t "set wr_singlescale\nset numdgt=7\nset appendwrite\n"
    foreach vds $vds_l {
        append t "* |VDS| = $vds V: |VGS| [$f $v0] .. [$f $v1] V inside |VSB| [$f $b0] .. [$f $b1] V\n"
        append t "alter vd dc = [$f [expr {$sg * $vds}]]\n"
        # Without `save` of the instance quantities ngspice keeps only the last point.
        append t "save [join $saves]\n"
        append t "dc vg [$f [expr {$sg * $v0}]] [$f [expr {$sg * $v1}]] [$f [expr {$sg * $dv}]]"
        append t " vb [$f [expr {-$sg * $b0}]] [$f [expr {-$sg * $b1}]] [$f [expr {-$sg * $db}]]\n"
        # Write magnitudes with abs, which also makes -0 a 0. PSP reports the pmos in
        # magnitudes already.
        # Add the overlaps cgsol, cgdol and cgbov to the intrinsic gate capacitances,
        # because a circuit sees the totals.
        append t "let vgs = abs(v(g))\nlet vds = abs(v(d))\nlet vsb = abs(v(b))\n"
        foreach {name terms} {id ids gm gm gmb gmb gds gds cgg {cgg cgsol cgdol lp_cgbov}
            cgs {cgs cgsol} cgd {cgd cgdol} vth vth vdsat vdss} {
            append t "let $name = [join [lmap p $terms {string cat $inst \[ $p \]}] { + }]\n"
        }
        append t "setscale vgs\n"
        append t "wrdata $part vds vsb id gm gmb gds cgg cgs cgd vth vdsat\n"
        append t "destroy all\n"
    }
    append t "rusage time\n"
    append t ".endc\n.end\n"
    return $t
}

# Build DIR/DEV/CORNER_TEMP/L<L>/table.tsv and return its path. The options are -dir,
# -vgs and -vsb {start stop step}, -vds LIST and -cmd, the command named in the header.
proc ::gmid::build_table {dev corner temp l args} {
    variable vgs_grid
    variable vds_grid
    variable vsb_grid
    variable w_um
    variable columns
    variable format
    set o [dict create -dir [::gmid::base] -vgs $vgs_grid -vds $vds_grid -vsb $vsb_grid \
               -cmd "tool/abs table $dev $corner [::gmid::fmt $temp] [::gmid::fmt $l]"]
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
    set vgs_l [::gmid::vgs_points [dict get $o -vgs]]
    set vds_l [dict get $o -vds]
    set vsb_l [lmap v [::gmid::vgs_points [dict get $o -vsb]] {::gmid::fmt $v}]
    set out [::gmid::table_file $dev $corner $temp $l [dict get $o -dir]]
    set rundir [file dirname $out]
    file mkdir $rundir
    set part table.part
    file delete -force $out [file join $rundir $part]
    set h {}
    lappend h "# Generated by `[dict get $o -cmd]` from one ngspice run (deck.spice beside this file); do not edit."
    lappend h "# format $format"
    lappend h "# device $dev"
    lappend h "# corner $corner"
    lappend h "# temp_c [::gmid::fmt $temp]"
    lappend h "# l_um [::gmid::fmt $l]"
    lappend h "# w_um $w_um"
    lappend h "# nf 1"
    lappend h "# vgs_v [dict get $o -vgs]"
    lappend h "# vds_v $vds_l"
    lappend h "# vsb_v $vsb_l"
    lappend h "# rows [expr {[llength $vgs_l] * [llength $vds_l] * [llength $vsb_l]}]"
    lappend h "# order: vgs fastest, then vsb, then vds; magnitudes for the pmos"
    lappend h "# units: V, A, S, F for the whole device; id is the channel current (PSP ids)"
    lappend h "# cgg cgs cgd: PSP's intrinsic values plus the overlaps cgsol, cgdol (and cgbov in cgg)"
    lappend h "# vth, vdsat: PSP's vth and vdss"
    lappend h [join $columns " "]
    set fh [open [file join $rundir $part] w]
    puts $fh [join $h \n]
    close $fh
    set deck [::gmid::deck $dev $corner $temp $l [dict get $o -vgs] $vds_l [dict get $o -vsb] [dict get $o -cmd] $part]
    set t0 [clock milliseconds]
    set log [::ngspice::run_deck $rundir $deck]
    # Check the table with the lookup's reader before it takes its name, so that a failed
    # run leaves no table.
    set tmp [file join $rundir $part]
    if {[catch {::gmid::read_table $tmp} msg]} {
        file delete -force $tmp
        error "ngspice output of [::gmid::rel $rundir]: $msg"
    }
    file rename -force $tmp $out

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
    set jobs 2
    if {[info exists ::env(ABS_JOBS)] && $::env(ABS_JOBS) ne ""} {
        set jobs $::env(ABS_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "ABS_JOBS '$jobs' is not a positive whole number"
        }
    }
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
                        lappend todo [list $dev $corner [::gmid::fmt $temp] [::gmid::fmt $l]]
                    }
                }
            }
        }
    }
    set t0 [clock milliseconds]
    set failed [::gmid::run_jobs $todo $jobs]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "tables: [llength $todo] run, $have already there, [llength $failed] failed, [format %.1f $dt] s with $jobs jobs"
    if {[llength $failed] > 0} {
        error "tables failed: [join $failed {; }]"
    }
}

# Run table processes, return failures
proc ::gmid::run_jobs {todo jobs} {
    variable run
    array unset run
    set run(todo) $todo
    set run(active) 0
    set run(failed) {}
    set run(done) 0
    set run(jobs) $jobs
    ::gmid::start_jobs
    while {$run(active) > 0} {
        vwait ::gmid::run(done)
    }
    return $run(failed)
}

proc ::gmid::start_jobs {} {
    variable run
    while {$run(active) < $run(jobs) && [llength $run(todo)] > 0} {
        set a [lindex $run(todo) 0]
        set run(todo) [lrange $run(todo) 1 end]
        set cmd [list [info nameofexecutable] [file join $::abs::root tool abs] table {*}$a]
        set fh [open |[list {*}$cmd 2>@1] r]
        fconfigure $fh -blocking 0
        set run(out,$fh) ""
        incr run(active)
        fileevent $fh readable [list ::gmid::job_output $fh $a]
    }
}

proc ::gmid::job_output {fh a} {
    variable run
    append run(out,$fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set bad [catch {close $fh} msg]
    set out [string trim $run(out,$fh)]
    unset run(out,$fh)
    if {$bad} {
        lappend run(failed) "$a: [lindex [split $out \n] end]"
        puts stderr "table $a failed:\n$out"
    } else {
        puts $out
    }
    incr run(active) -1
    ::gmid::start_jobs
    incr run(done)
}

# ---------------------------------------------------------------------------------------
# Read a table

# Read and check FILE. The dict returned holds these keys:
#   device corner temp l w  from the header
#   vgs                     start stop step
#   vds vsb                 grid points
#   n                       number of points
#   floored                 points raised to idw_floor
#   data                    ln(ID/W) gm/ID gmb/ID gds/ID cgg/W cgs/W cgd/W vth vdsat per point,
#                           VGS fastest, then VSB, then VDS
proc ::gmid::read_table {file} {
    variable columns
    variable format
    variable idw_floor
    if {![file exists $file]} {
        error "gm/ID table $file is missing (tool/abs tables builds it)"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    set hdr [dict create]
    set n 0
    set colline -1
    foreach line $lines {
        incr n
        if {[string match "#*" $line]} {
            set words [regexp -all -inline {\S+} [string range $line 1 end]]
            dict set hdr [lindex $words 0] [lrange $words 1 end]
            continue
        }
        set colline $n
        break
    }
    if {![string match "# Generated by*" [lindex $lines 0]]} {
        error "gm/ID table $file: the first line does not say how it was generated"
    }
    foreach key {format device corner temp_c l_um w_um vgs_v vds_v vsb_v rows} {
        if {![dict exists $hdr $key]} {
            error "gm/ID table $file: header has no '$key'"
        }
    }
    if {[dict get $hdr format] ne $format} {
        error "gm/ID table $file is of format [dict get $hdr format], this tool reads $format: delete it and rerun tool/abs tables"
    }
    foreach key {temp_c l_um w_um} {
        set v [dict get $hdr $key]
        if {[llength $v] != 1 || ![::ngspice::is_number $v]} {
            error "gm/ID table $file: header '$key' is not a number: '$v'"
        }
    }
    foreach key {vgs_v vds_v vsb_v rows} {
        foreach v [dict get $hdr $key] {
            if {![::ngspice::is_number $v]} {
                error "gm/ID table $file: header '$key' holds '$v', not a number"
            }
        }
    }
    set vgs_g [dict get $hdr vgs_v]
    if {[llength $vgs_g] != 3 || [lindex $vgs_g 2] <= 0} {
        error "gm/ID table $file: header 'vgs_v' is not start stop step"
    }
    set vgs_l [::gmid::vgs_points $vgs_g]
    set vds_l [dict get $hdr vds_v]
    set vsb_l [dict get $hdr vsb_v]
    foreach {name ax} [list VDS $vds_l VSB $vsb_l] {
        if {[llength $ax] < 2} {
            error "gm/ID table $file: the $name grid has fewer than 2 points"
        }
        for {set i 1} {$i < [llength $ax]} {incr i} {
            if {[lindex $ax $i] <= [lindex $ax $i-1]} {
                error "gm/ID table $file: the $name grid does not rise"
            }
        }
    }
    set nvgs [llength $vgs_l]
    set nvds [llength $vds_l]
    set nvsb [llength $vsb_l]
    set npts [expr {$nvgs * $nvds * $nvsb}]
    if {[dict get $hdr rows] != $npts} {
        error "gm/ID table $file: header says [dict get $hdr rows] rows, the grid has $npts"
    }
    if {$colline < 0 || [regexp -all -inline {\S+} [lindex $lines $colline-1]] ne $columns} {
        error "gm/ID table $file: the column line is not '$columns'"
    }
    set w [dict get $hdr w_um]
    set data {}
    set floored 0
    set i 0
    set ln $colline
    set body [lrange $lines $colline end]
    # Check words one by one only when the file holds a letter other than e, as nan, inf
    # or hex have, or when expr fails, because that check is slow. The header's letters
    # set it too, so it is tested past the column line.
    set off 0
    foreach line [lrange $lines 0 $colline-1] { incr off [expr {[string length $line] + 1}] }
    set badchar [regexp -start $off {[a-df-zA-DF-Z]} $text]
    set nvgsb [expr {$nvgs * $nvsb}]
    set idfloor [expr {$idw_floor * $w}]
    set lnw [expr {log($w)}]
    # Catch the errors of llength and expr around the whole loop, and name the line after,
    # because a catch on each line slows the read.
    set bad [catch {
        foreach line $body {
            incr ln
            if {$line eq ""} continue
            # Take the line as a list of words, which is fast. A brace or quote that stops
            # that is caught below.
            set nf [llength $line]
            if {$nf != 12} {
                error "gm/ID table $file line $ln: $nf columns, 12 expected" {} GMID
            }
            if {$i >= $npts} {
                error "gm/ID table $file line $ln: more rows than the grid's $npts" {} GMID
            }
            if {$badchar} { ::gmid::check_words $file $ln $line }
            lassign $line vgs vds vsb id gm gmb gds cgg cgs cgd vth vdsat
            if {abs($vgs - [lindex $vgs_l [expr {$i % $nvgs}]]) > 1e-6
                || abs($vsb - [lindex $vsb_l [expr {($i / $nvgs) % $nvsb}]]) > 1e-6
                || abs($vds - [lindex $vds_l [expr {$i / $nvgsb}]]) > 1e-6} {
                error "gm/ID table $file line $ln: point ($vgs, $vds, $vsb) V is off the grid's order" {} GMID
            }
            if {$id < $idfloor} {
                set id $idfloor
                incr floored
            }
            lappend data [expr {log($id) - $lnw}] [expr {$gm / $id}] [expr {$gmb / $id}] \
                [expr {$gds / $id}] [expr {$cgg / $w}] [expr {$cgs / $w}] [expr {$cgd / $w}] \
                [expr {double($vth)}] [expr {double($vdsat)}]
            incr i
        }
    } msg opts]
    if {$bad} {
        if {[dict get $opts -errorcode] eq "GMID"} { error $msg }
        ::gmid::check_words $file $ln [regexp -all -inline {\S+} $line]
        error "gm/ID table $file line $ln: not a line of 12 numbers"
    }
    if {$i != $npts} {
        error "gm/ID table $file is short: $i rows of $npts"
    }
    return [dict create device [dict get $hdr device] corner [dict get $hdr corner] \
                temp [dict get $hdr temp_c] l [dict get $hdr l_um] w $w \
                vgs $vgs_g vds $vds_l vsb $vsb_l n $npts floored $floored data $data]
}

# Name the first non-number word
proc ::gmid::check_words {file ln f} {
    foreach v $f {
        if {![::ngspice::is_number $v]} {
            error "gm/ID table $file line $ln: '$v' is not a number"
        }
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
    variable nq
    variable idw_floor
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
    set t [::gmid::read_table $file]
    foreach {key want} [list device $dev corner $corner temp [::gmid::fmt $temp] l [::gmid::fmt $l]] {
        if {[::gmid::fmt_any [dict get $t $key]] ne $want} {
            error "gm/ID table $file is for $key [dict get $t $key], not $want"
        }
    }
    lassign [dict get $t vgs] v0 v1 dv
    set nvgs [llength [::gmid::vgs_points [dict get $t vgs]]]
    set nvds [llength [dict get $t vds]]
    set nvsb [llength [dict get $t vsb]]
    set g [list $v0 $dv $nvgs [dict get $t vds] [dict get $t vsb] $nvsb]
    # Require one grid for every L of a corner and temperature, because ln L is
    # interpolated point by point.
    foreach other [array names G] {
        if {[file dirname [file dirname $other]] eq $ct && $G($other) ne $g} {
            error "gm/ID table $file has another VGS, VDS or VSB grid than $other"
        }
    }
    set data [dict get $t data]
    # Index the gm/ID peak of each VGS column, where for_gmid starts its search. Require ID
    # to rise with VGS, so that vgs_for_idw has one answer.
    set lnfloor [expr {log($idw_floor)}]
    set peaks {}
    set ncol [expr {$nvds * $nvsb}]
    for {set c 0} {$c < $ncol} {incr c} {
        set b0 [expr {$c * $nvgs * $nq}]
        set kp 0
        set best -1e300
        set prev -1e300
        for {set k 0} {$k < $nvgs} {incr k} {
            set lnid [lindex $data [expr {$b0 + $k * $nq}]]
            set gmid [lindex $data [expr {$b0 + $k * $nq + 1}]]
            if {$lnid <= $prev && $lnid > $lnfloor} {
                error "gm/ID table $file: ID does not rise with VGS at VGS [expr {$v0 + $k * $dv}] V, VDS [lindex [dict get $t vds] [expr {$c / $nvsb}]] V, VSB [lindex [dict get $t vsb] [expr {$c % $nvsb}]] V"
            }
            set prev $lnid
            # Skip floored points
            if {$gmid > $best && $lnid > $lnfloor} {
                set best $gmid
                set kp $k
            }
        }
        lappend peaks $kp
    }
    set D($file) $data
    set G($file) $g
    set P($file) $peaks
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

# Weigh the VGS columns around (L, VDS, VSB) and return {vg0 dvg nvg TERMS}. TERMS holds
# file, w, base, wv and ws per column, base being its flat index at VGS index 0. w is the
# weight linear in ln L, VDS and VSB. wv and ws are linear in ln L and VDS and weigh the
# value and the VSB slope of ln(ID/W) in a cubic Hermite in VSB.
proc ::gmid::terms {dev corner temp l vds vsb} {
    variable lengths
    variable LN
    variable F
    variable G
    variable nq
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
    # Find cells inline, because a call of ::gmid::locate costs as much as the search.
    set il 0
    set nl [expr {[llength $ax] - 2}]
    while {$il < $nl && $x >= [lindex $ax $il+1]} { incr il }
    set fl [expr {($x - [lindex $ax $il]) / ([lindex $ax $il+1] - [lindex $ax $il])}]
    if {$fl < 0.0} { set fl 0.0 } elseif {$fl > 1.0} { set fl 1.0 }
    if {[info exists F($dev,$corner,$temp,$il)]} {
        set fa $F($dev,$corner,$temp,$il)
    } else {
        set fa [::gmid::load $dev $corner $temp $il]
    }
    set files [list $fa [expr {1.0 - $fl}]]
    if {$fl > 0.0} {
        set i1 [expr {$il + 1}]
        if {[info exists F($dev,$corner,$temp,$i1)]} {
            lappend files $F($dev,$corner,$temp,$i1) $fl
        } else {
            lappend files [::gmid::load $dev $corner $temp $i1] $fl
        }
    }
    # Place VDS and VSB on the shared grid
    lassign $G($fa) vg0 dvg nvg vdsl vsbl nvsb
    if {$vds < [lindex $vdsl 0] - 1e-9 || $vds > [lindex $vdsl end] + 1e-9} {
        ::gmid::locate $vdsl $vds VDS V
    }
    if {$vsb < [lindex $vsbl 0] - 1e-9 || $vsb > [lindex $vsbl end] + 1e-9} {
        ::gmid::locate $vsbl $vsb VSB V
    }
    set id 0
    set n [expr {[llength $vdsl] - 2}]
    while {$id < $n && $vds >= [lindex $vdsl $id+1]} { incr id }
    set fd [expr {($vds - [lindex $vdsl $id]) / ([lindex $vdsl $id+1] - [lindex $vdsl $id])}]
    if {$fd < 0.0} { set fd 0.0 } elseif {$fd > 1.0} { set fd 1.0 }
    set is 0
    set n [expr {[llength $vsbl] - 2}]
    while {$is < $n && $vsb >= [lindex $vsbl $is+1]} { incr is }
    set fs [expr {($vsb - [lindex $vsbl $is]) / ([lindex $vsbl $is+1] - [lindex $vsbl $is])}]
    if {$fs < 0.0} { set fs 0.0 } elseif {$fs > 1.0} { set fs 1.0 }
    set stride [expr {$nvg * $nq}]
    set c00 [expr {($id * $nvsb + $is) * $stride}]
    # Make ln(ID/W) a cubic Hermite in VSB with the model's slope -gmb/ID at each grid
    # point, because VT bends with VSB.
    set h [expr {[lindex $vsbl $is+1] - [lindex $vsbl $is]}]
    set f2 [expr {$fs * $fs}]
    set f3 [expr {$f2 * $fs}]
    set hv0 [expr {2.0 * $f3 - 3.0 * $f2 + 1.0}]
    set hs0 [expr {$h * ($f3 - 2.0 * $f2 + $fs)}]
    set hv1 [expr {1.0 - $hv0}]
    set hs1 [expr {$h * ($f3 - $f2)}]
    # List base, w, wv and ws per column
    set cols [list $c00 [expr {(1.0 - $fd) * (1.0 - $fs)}] [expr {(1.0 - $fd) * $hv0}] [expr {(1.0 - $fd) * $hs0}] \
                  [expr {$c00 + $nvsb * $stride}] [expr {$fd * (1.0 - $fs)}] [expr {$fd * $hv0}] [expr {$fd * $hs0}] \
                  [expr {$c00 + $stride}] [expr {(1.0 - $fd) * $fs}] [expr {(1.0 - $fd) * $hv1}] [expr {(1.0 - $fd) * $hs1}] \
                  [expr {$c00 + ($nvsb + 1) * $stride}] [expr {$fd * $fs}] [expr {$fd * $hv1}] [expr {$fd * $hs1}]]
    set terms {}
    foreach {file wl} $files {
        foreach {base w wv ws} $cols {
            if {$w > 0.0 || $wv != 0.0 || $ws != 0.0} {
                lappend terms $file [expr {$wl * $w}] $base [expr {$wl * $wv}] [expr {$wl * $ws}]
            }
        }
    }
    return [list $vg0 $dvg $nvg $terms]
}

# Interpolate the nine quantities of ::gmid::read_table at VGS for the TERMS of
# ::gmid::terms. ln(ID/W) is a cubic Hermite in VGS and in VSB, with the model's slopes
# gm/ID and -gmb/ID at each grid point. The others are linear.
proc ::gmid::blend {terms vg0 dvg nvg vgs} {
    variable D
    set t [expr {($vgs - $vg0) / $dvg}]
    if {$t < -1e-7 || $t > $nvg - 1 + 1e-7} {
        error "VGS $vgs V is outside the table grid $vg0 .. [expr {$vg0 + ($nvg - 1) * $dvg}] V"
    }
    set ig [expr {int(floor($t))}]
    if {$ig > $nvg - 2} { set ig [expr {$nvg - 2}] } elseif {$ig < 0} { set ig 0 }
    set fg [expr {$t - $ig}]
    # Compute Hermite weights in VGS
    set g2 [expr {$fg * $fg}]
    set g3 [expr {$g2 * $fg}]
    set ha [expr {2.0 * $g3 - 3.0 * $g2 + 1.0}]
    set hb [expr {1.0 - $ha}]
    set sa [expr {$dvg * ($g3 - 2.0 * $g2 + $fg)}]
    set sb [expr {$dvg * ($g3 - $g2)}]
    set r0 0.0; set r1 0.0; set r2 0.0; set r3 0.0; set r4 0.0
    set r5 0.0; set r6 0.0; set r7 0.0; set r8 0.0
    # Spell out the nine sums, because the sizing calls this some 1e5 times.
    foreach {file w base wv ws} $terms {
        set b [expr {$base + $ig * 9}]
        lassign [lrange $D($file) $b [expr {$b + 17}]] a0 a1 a2 a3 a4 a5 a6 a7 a8 c0 c1 c2 c3 c4 c5 c6 c7 c8
        set wb [expr {$w * $fg}]
        set wa [expr {$w - $wb}]
        # Blend ln(ID/W) and its VSB slope
        set lnid [expr {$ha * $a0 + $hb * $c0 + $sa * $a1 + $sb * $c1}]
        set dvsb [expr {-((1.0 - $fg) * $a2 + $fg * $c2)}]
        set r0 [expr {$r0 + $wv * $lnid + $ws * $dvsb}]
        set r1 [expr {$r1 + $wa * $a1 + $wb * $c1}]
        set r2 [expr {$r2 + $wa * $a2 + $wb * $c2}]
        set r3 [expr {$r3 + $wa * $a3 + $wb * $c3}]
        set r4 [expr {$r4 + $wa * $a4 + $wb * $c4}]
        set r5 [expr {$r5 + $wa * $a5 + $wb * $c5}]
        set r6 [expr {$r6 + $wa * $a6 + $wb * $c6}]
        set r7 [expr {$r7 + $wa * $a7 + $wb * $c7}]
        set r8 [expr {$r8 + $wa * $a8 + $wb * $c8}]
    }
    return [list $r0 $r1 $r2 $r3 $r4 $r5 $r6 $r7 $r8]
}

# Look up DEV at L (um) and |VGS|, |VDS|, |VSB| (V). The dict holds id (A/um), gm gmb gds
# (S/um), cgg cgs cgd (F/um), vth vdsat (V) and gmid (1/V).
proc ::gmid::lookup {dev corner temp l vgs vds vsb} {
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    lassign [::gmid::blend $terms $vg0 $dvg $nvg $vgs] lnid gmid gmbid gdsid cgg cgs cgd vth vdsat
    set id [expr {exp($lnid)}]
    return [dict create id $id gm [expr {$gmid * $id}] gmb [expr {$gmbid * $id}] \
                gds [expr {$gdsid * $id}] cgg $cgg cgs $cgs cgd $cgd vth $vth vdsat $vdsat gmid $gmid]
}

# Return quantity Q (0 ln(ID/W), 1 gm/ID) of TERMS at VGS index K, as ::gmid::blend does
proc ::gmid::col {terms k q} {
    variable D
    set s 0.0
    if {$q == 0} {
        foreach {file w base wv ws} $terms {
            set b [expr {$base + $k * 9}]
            set s [expr {$s + $wv * [lindex $D($file) $b] - $ws * [lindex $D($file) [expr {$b + 2}]]}]
        }
        return $s
    }
    foreach {file w base wv ws} $terms {
        set s [expr {$s + $w * [lindex $D($file) [expr {$base + $k * 9 + $q}]]}]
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
        if {[lindex [::gmid::blend $terms $vg0 $dvg $nvg $m] 0] <= $y} { set a $m } else { set b $m }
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
    set stride [expr {$nvg * 9}]
    foreach {file w base wv ws} $terms {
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
    set lnid [lindex [::gmid::blend $terms $vg0 $dvg $nvg $vgs] 0]
    return [dict create vgs $vgs idw [expr {exp($lnid)}]]
}

# Drop every loaded table
proc ::gmid::forget {} {
    variable D
    variable G
    variable P
    variable F
    array unset D
    array unset G
    array unset P
    array unset F
}
