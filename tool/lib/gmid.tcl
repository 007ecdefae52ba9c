# gm/ID tables (architecture, section 3.1): one ngspice run per device, corner, temperature
# and L writes build/gmid/DEV/CORNER_TEMP/L<L>/table.tsv; the lookup reads them once per
# load and interpolates ln(ID/W), the ratios to ID and the per-width capacitances linearly
# in VGS, VDS, VSB and ln L. Outside the grid is an error, never a clamp.
namespace eval ::gmid {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable corners {tt ss ff sf fs}
    # L grid in um; the first is lmin, the valid minimum stated in cornerMOShv.lib.
    variable lengths {
        sg13_hv_nmos {0.45 0.5 0.6 0.8 1 1.5 2 3 5 10}
        sg13_hv_pmos {0.4 0.5 0.6 0.8 1 1.5 2 3 5 10}
    }
    # 0.5 um is added to the architecture's L list: between lmin and 0.6 um the drain current
    # of the nmos moves so steeply with L that a linear step in ln L errs by up to 17 %.
    # |VGS| start, stop, step in V; |VDS| and |VSB| points in V (design review F6: the
    # follower M4 reaches VSB 2.2 V and VDS 3.1 V at 3.3 V, more at 3.6 V).
    variable vgs_grid {0 3.6 0.025}
    variable vds_grid {0.1 0.2 0.5 1.0 1.65 2.4 3.0 3.6}
    # |VSB| in 0.1 V steps, not the architecture's 0.5 V: VT bends with VSB, and a 0.5 V step
    # put ln(ID/W) 16 % (nmos) and 31 % (pmos) off mid-step in weak inversion at tt, 27 C,
    # L 1.2 um; 0.1 V brings that to about 0.7 % and 1.2 % (the error goes as the step squared).
    variable vsb_grid {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0}
    # One device of W = 10 um, one finger; the lookup divides by W.
    variable w_um 10
    variable columns {vgs vds vsb id gm gmb gds cgg cgs cgd vth vdsat}
    # Bumped when the deck or the columns change, so an old table is refused, not misread.
    variable format 1
    # ln() guard: an ID/W below this (deep off, or <= 0 from rounding) is taken as this, in
    # ln(ID/W) and in the ratios to ID. The models give ~1e-24 A/um at VGS 0, VSB 3 V.
    variable idw_floor 1e-30
    # Quantities kept per point, in this order, for the interpolation.
    variable nq 9
    # Where the tables are; tests point it elsewhere.
    variable dir {}
    # Caches: D(file) flat data, G(file) grid, P(file) gm/ID peak index per VGS column,
    # F(dev,corner,temp,L index) file, LN(dev) ln L grid.
    variable D
    variable G
    variable P
    variable F
    variable LN
}

# The tables' folder: ::gmid::dir, else build/gmid of the work tree.
proc ::gmid::base {} {
    variable dir
    if {$dir ne ""} { return $dir }
    return [file join $::abs::root build gmid]
}

# A number as it appears in folder names and headers: 1.0 -> 1, -40.0 -> -40.
proc ::gmid::fmt {v} {
    return [format %g $v]
}

proc ::gmid::table_file {dev corner temp l {base {}}} {
    if {$base eq ""} { set base [::gmid::base] }
    return [file join $base $dev [::gmid::fmt_ct $corner $temp] L[::gmid::fmt $l] table.tsv]
}

# 1 when every L table of DEV at CORNER and TEMP is built (no file is read).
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

# The VGS points of a {start stop step} grid.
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
    if {![::ngspice::is_number $temp]} {
        error "temperature '$temp' is not a number (C)"
    }
    if {![::ngspice::is_number $l]} {
        error "L '$l' is not a number (um)"
    }
    set ls [dict get $lengths $dev]
    if {$l < [lindex $ls 0] || $l > [lindex $ls end]} {
        error "L $l um is outside $dev's valid range [lindex $ls 0] .. [lindex $ls end] um"
    }
}

# ---------------------------------------------------------------------------------------
# Building one table

# The ngspice deck of one table run. VGS is the dc sweep; VDS and VSB are set with `alter`
# between sweeps, since the VDS points are not evenly spaced as dc's outer sweep needs.
# The source sits at 0 V; the pmos is driven with negative VGS, VDS and positive VB.
proc ::gmid::deck {dev corner temp l vgs_g vds_l vsb_l cmd} {
    variable w_um
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set inst "@n.xm1.n$dev"
    set vecs [list v(g) v(d) v(b)]
    foreach p {ids gm gmb gds cgg cgs cgd cgsol cgdol lp_cgbov vth vdss} {
        lappend vecs "${inst}\[$p\]"
    }
    lassign $vgs_g v0 v1 dv
    set t {}
    append t "* gm/ID table run, generated by `$cmd`; do not edit.\n"
    append t "* $dev at $corner, [::gmid::fmt $temp] C, W = $w_um um one finger, L = [::gmid::fmt $l] um\n"
    append t ".lib cornerMOShv.lib mos_$corner\n"
    append t ".temp [::gmid::fmt $temp]\n"
    append t "vd d 0 dc 0\nvg g 0 dc 0\nvs s 0 dc 0\nvb b 0 dc 0\n"
    append t "xm1 d g s b $dev w=${w_um}u l=[::gmid::fmt $l]u ng=1 m=1\n"
    append t ".control\n"
    append t "set num_threads=1\n"
    append t "set wr_singlescale\nset wr_vecnames\n"
    set first 1
    foreach vsb $vsb_l {
        foreach vds $vds_l {
            append t "* |VSB| = $vsb V, |VDS| = $vds V\n"
            append t "alter vb dc = [::gmid::fmt [expr {-$sg * $vsb}]]\n"
            append t "alter vd dc = [::gmid::fmt [expr {$sg * $vds}]]\n"
            # Without `save` of the instance quantities ngspice keeps only the last point.
            append t "save [join $vecs]\n"
            append t "dc vg [::gmid::fmt [expr {$sg * $v0}]] [::gmid::fmt [expr {$sg * $v1}]] [::gmid::fmt [expr {$sg * $dv}]]\n"
            append t "wrdata sweep.dat [join $vecs]\n"
            append t "destroy all\n"
            if {$first} {
                append t "set appendwrite\n"
                set first 0
            }
        }
    }
    append t ".endc\n.end\n"
    return $t
}

# Run one table: ngspice in DIR/DEV/CORNER_TEMP/L<L>/, then table.tsv there, written under
# a temporary name and renamed, so a failed run leaves no table. Options: -dir, -vgs
# {start stop step}, -vds LIST, -vsb LIST, -cmd (the command named in the header).
# Returns the table's path.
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
    set vgs_l [::gmid::vgs_points [dict get $o -vgs]]
    set vds_l [dict get $o -vds]
    set vsb_l [dict get $o -vsb]
    set out [::gmid::table_file $dev $corner $temp $l [dict get $o -dir]]
    set rundir [file dirname $out]
    file mkdir $rundir
    file delete -force $out [file join $rundir sweep.dat]
    set deck [::gmid::deck $dev $corner $temp $l [dict get $o -vgs] $vds_l $vsb_l [dict get $o -cmd]]
    ::ngspice::run_deck $rundir $deck

    # One wrdata block per (VSB, VDS), in the deck's order, each the whole VGS sweep.
    set raw [file join $rundir sweep.dat]
    set blocks [::ngspice::read_wrdata $raw]
    set nblk [expr {[llength $vsb_l] * [llength $vds_l]}]
    if {[llength $blocks] != $nblk} {
        error "ngspice output $raw: [llength $blocks] sweeps, $nblk expected"
    }
    set sg [expr {$dev eq "sg13_hv_pmos" ? -1.0 : 1.0}]
    set lines {}
    set b 0
    set rowfmt [join [concat {%g %g %g} [lrepeat 9 %.7g]] \t]
    foreach vsb $vsb_l {
        foreach vds $vds_l {
            set rows [dict get [lindex $blocks $b] rows]
            incr b
            if {[llength $rows] != [llength $vgs_l]} {
                error "ngspice output $raw: sweep $b (|VSB| $vsb V, |VDS| $vds V) has [llength $rows] points, [llength $vgs_l] expected"
            }
            foreach row $rows vgs $vgs_l {
                lassign $row - vg vd vb ids gm gmb gds cgg cgs cgd cgsol cgdol cgbov vth vdss
                # The grid voltages as ngspice applied them; a mismatch means a misread sweep.
                foreach {got want what} [list [expr {$sg * $vg}] $vgs VGS [expr {$sg * $vd}] $vds VDS [expr {-$sg * $vb}] $vsb VSB] {
                    if {abs($got - $want) > 1e-6} {
                        error "ngspice output $raw: sweep $b has $what $got V where $want V is due"
                    }
                }
                # PSP reports the pmos in magnitudes already (ids, vgs, vth > 0). The gate
                # capacitances it reports are intrinsic; the table holds the totals a circuit
                # sees, with the gate-source, gate-drain and gate-bulk overlaps added.
                lappend lines [format $rowfmt $vgs $vds $vsb $ids $gm $gmb $gds \
                    [expr {$cgg + $cgsol + $cgdol + $cgbov}] [expr {$cgs + $cgsol}] \
                    [expr {$cgd + $cgdol}] $vth $vdss]
            }
        }
    }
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
    lappend h "# rows [llength $lines]"
    lappend h "# order: vgs fastest, then vds, then vsb; magnitudes for the pmos"
    lappend h "# units: V, A, S, F for the whole device; id is the channel current (PSP ids)"
    lappend h "# cgg cgs cgd: PSP's intrinsic values plus the overlaps cgsol, cgdol (and cgbov in cgg)"
    lappend h "# vth, vdsat: PSP's vth and vdss"
    lappend h [join $columns \t]
    set tmp $out.tmp[pid]
    set fh [open $tmp w]
    puts $fh [join $h \n]
    puts $fh [join $lines \n]
    close $fh
    # The table is checked as the lookup will read it before it takes its name.
    if {[catch {::gmid::read_table $tmp} msg]} {
        file delete -force $tmp
        error $msg
    }
    file rename -force $tmp $out
    # sweep.dat holds nothing the table does not; the deck and log stay for a rerun.
    file delete -force $raw
    return $out
}

# PATH relative to the work tree when it lies inside it.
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
# Runs the tables that are missing, at most $ABS_JOBS (default 2) ngspice at a time, each
# as its own `tool/abs table` process.
proc ::gmid::tables_cmd {argv} {
    variable devices
    variable lengths
    set o [dict create --devices $devices --corners tt --temps 27 --lengths {}]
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

# Run `tool/abs table` for each argument list in TODO, JOBS at a time; returns the failed
# ones as "ARGS: first line of the message".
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
# Reading a table

# Read and check FILE. Returns a dict: device corner temp l w vgs (start stop step) vds vsb
# (lists) n (points) floored (points whose ID/W is below the ln() guard) data (flat list,
# nq values per point: ln(ID/W), gm/ID, gmb/ID, gds/ID, cgg/W, cgs/W, cgd/W, vth, vdsat).
# Any fault names the file (and the line).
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
    # Fast path: one look for a character no decimal number has (this also refuses nan,
    # inf and hex), then expr converts each word and fails on a malformed one; only then
    # is the line taken apart word by word to say which.
    set badchar [regexp {[^-+.0-9eE\t\n]} [join $body \n]]
    foreach line $body {
        incr ln
        if {$line eq ""} continue
        set f [split $line \t]
        if {[llength $f] != 12} {
            error "gm/ID table $file line $ln: [llength $f] columns, 12 expected"
        }
        if {$i >= $npts} {
            error "gm/ID table $file line $ln: more rows than the grid's $npts"
        }
        if {$badchar} { ::gmid::check_words $file $ln $f }
        lassign $f vgs vds vsb id gm gmb gds cgg cgs cgd vth vdsat
        set igs [expr {$i % $nvgs}]
        set ids [expr {($i / $nvgs) % $nvds}]
        set isb [expr {$i / ($nvgs * $nvds)}]
        if {[catch {
            set off [expr {abs($vgs - [lindex $vgs_l $igs]) > 1e-6 || abs($vds - [lindex $vds_l $ids]) > 1e-6
                           || abs($vsb - [lindex $vsb_l $isb]) > 1e-6}]
            set idw [expr {$id / $w}]
            set row [list [expr {$gm / $w}] [expr {$gmb / $w}] [expr {$gds / $w}] \
                         [expr {$cgg / $w}] [expr {$cgs / $w}] [expr {$cgd / $w}] \
                         [expr {$vth + 0.0}] [expr {$vdsat + 0.0}]]
        }]} {
            ::gmid::check_words $file $ln $f
            error "gm/ID table $file line $ln: not a line of 12 numbers"
        }
        if {$off} {
            error "gm/ID table $file line $ln: point ($vgs, $vds, $vsb) V is off the grid's order"
        }
        if {$idw < $idw_floor} {
            set idw $idw_floor
            incr floored
        }
        lassign $row gm gmb gds cgg cgs cgd vth vdsat
        lappend data [expr {log($idw)}] [expr {$gm / $idw}] [expr {$gmb / $idw}] \
            [expr {$gds / $idw}] $cgg $cgs $cgd $vth $vdsat
        incr i
    }
    if {$i != $npts} {
        error "gm/ID table $file is short: $i rows of $npts"
    }
    return [dict create device [dict get $hdr device] corner [dict get $hdr corner] \
                temp [dict get $hdr temp_c] l [dict get $hdr l_um] w $w \
                vgs $vgs_g vds $vds_l vsb $vsb_l n $npts floored $floored data $data]
}

# Fail, naming FILE and line LN, on the first word of F that is not a decimal number.
proc ::gmid::check_words {file ln f} {
    foreach v $f {
        if {![::ngspice::is_number $v]} {
            error "gm/ID table $file line $ln: '$v' is not a number"
        }
    }
}

# ---------------------------------------------------------------------------------------
# Lookup

# Load (once) the table of DEV CORNER TEMP at the L grid point IL; returns its file name,
# the key of the caches D, G and P.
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
    if {![::ngspice::is_number $temp]} {
        error "temperature '$temp' is not a number (C)"
    }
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
    set g [list $v0 $dv $nvgs [dict get $t vds] [dict get $t vsb] $nvds]
    # All L of one device, corner and temperature share one grid, or ln L cannot be
    # interpolated point by point.
    foreach other [array names G] {
        if {[file dirname [file dirname $other]] eq $ct && $G($other) ne $g} {
            error "gm/ID table $file has another VGS, VDS or VSB grid than $other"
        }
    }
    set data [dict get $t data]
    # Tabulated once per load for the inverse lookups: per VGS column (one VDS and VSB) the
    # index of the gm/ID peak, so that for_gmid searches the strong-inversion side only;
    # and ID must rise with VGS, so that vgs_for_idw has one answer.
    set lnfloor [expr {log($idw_floor)}]
    set peaks {}
    set ncol [expr {$nvds * [llength [dict get $t vsb]]}]
    for {set c 0} {$c < $ncol} {incr c} {
        set b0 [expr {$c * $nvgs * $nq}]
        set kp 0
        set best -1e300
        set prev -1e300
        for {set k 0} {$k < $nvgs} {incr k} {
            set lnid [lindex $data [expr {$b0 + $k * $nq}]]
            set gmid [lindex $data [expr {$b0 + $k * $nq + 1}]]
            if {$lnid <= $prev && $lnid > $lnfloor} {
                error "gm/ID table $file: ID does not rise with VGS at VGS [expr {$v0 + $k * $dv}] V, VDS [lindex [dict get $t vds] [expr {$c % $nvds}]] V, VSB [lindex [dict get $t vsb] [expr {$c / $nvds}]] V"
            }
            set prev $lnid
            # A point under the ln() guard has no meaningful gm/ID.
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

# A header number in the same form as ::gmid::fmt, text left as it is.
proc ::gmid::fmt_any {v} {
    if {[::ngspice::is_number $v]} { return [::gmid::fmt $v] }
    return $v
}

# Where X lies on the rising list AX: index of the cell's lower point and the fraction.
# Outside is an error naming the axis (NAME, in UNIT). ::gmid::terms does the same inline.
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

# The interpolation terms at (L, VDS, VSB), VGS aside. Returns {vg0 dvg nvg TERMS}, the
# VGS grid and a list of {file weight base}, base being the flat index of that table's
# VDS-VSB column at VGS index 0. The interpolation is linear in each of ln L, VDS, VSB.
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
    # Cells are found inline, not by ::gmid::locate: a proc call costs as much as the search.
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
    # Every L of a set has one grid (::gmid::load checks), so VDS and VSB are placed once.
    lassign $G($fa) vg0 dvg nvg vdsl vsbl nvds
    if {$vds < [lindex $vdsl 0] - 1e-9 || $vds > [lindex $vdsl end] + 1e-9} {
        ::gmid::locate $vdsl $vds VDS V
    }
    if {$vsb < [lindex $vsbl 0] - 1e-9 || $vsb > [lindex $vsbl end] + 1e-9} {
        ::gmid::locate $vsbl $vsb VSB V
    }
    set id 0
    set n [expr {$nvds - 2}]
    while {$id < $n && $vds >= [lindex $vdsl $id+1]} { incr id }
    set fd [expr {($vds - [lindex $vdsl $id]) / ([lindex $vdsl $id+1] - [lindex $vdsl $id])}]
    if {$fd < 0.0} { set fd 0.0 } elseif {$fd > 1.0} { set fd 1.0 }
    set is 0
    set n [expr {[llength $vsbl] - 2}]
    while {$is < $n && $vsb >= [lindex $vsbl $is+1]} { incr is }
    set fs [expr {($vsb - [lindex $vsbl $is]) / ([lindex $vsbl $is+1] - [lindex $vsbl $is])}]
    if {$fs < 0.0} { set fs 0.0 } elseif {$fs > 1.0} { set fs 1.0 }
    set stride [expr {$nvg * $nq}]
    set c00 [expr {($is * $nvds + $id) * $stride}]
    # ln(ID/W) is cubic (Hermite) in VSB, with the slope d ln(ID)/d VSB = -gmb/ID that the
    # model gives at each grid point: VT bends with VSB, and a straight line between VSB
    # points erred by up to 16 % (nmos) and 31 % (pmos) mid-step in weak inversion.
    set h [expr {[lindex $vsbl $is+1] - [lindex $vsbl $is]}]
    set f2 [expr {$fs * $fs}]
    set f3 [expr {$f2 * $fs}]
    set hv0 [expr {2.0 * $f3 - 3.0 * $f2 + 1.0}]
    set hs0 [expr {$h * ($f3 - 2.0 * $f2 + $fs)}]
    set hv1 [expr {1.0 - $hv0}]
    set hs1 [expr {$h * ($f3 - $f2)}]
    # Each column: flat base, linear weight, and the Hermite value and slope weights in VSB.
    set cols [list $c00 [expr {(1.0 - $fd) * (1.0 - $fs)}] [expr {(1.0 - $fd) * $hv0}] [expr {(1.0 - $fd) * $hs0}] \
                  [expr {$c00 + $stride}] [expr {$fd * (1.0 - $fs)}] [expr {$fd * $hv0}] [expr {$fd * $hs0}] \
                  [expr {$c00 + $nvds * $stride}] [expr {(1.0 - $fd) * $fs}] [expr {(1.0 - $fd) * $hv1}] [expr {(1.0 - $fd) * $hs1}] \
                  [expr {$c00 + ($nvds + 1) * $stride}] [expr {$fd * $fs}] [expr {$fd * $hv1}] [expr {$fd * $hs1}]]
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

# The nine interpolated quantities (see ::gmid::read_table) at VGS for the TERMS of
# ::gmid::terms: ln(ID/W) cubic (Hermite) in VGS with the slope gm/ID and in VSB with the
# slope -gmb/ID, both given by the model at each grid point; the others linear.
proc ::gmid::blend {terms vg0 dvg nvg vgs} {
    variable D
    set t [expr {($vgs - $vg0) / $dvg}]
    if {$t < -1e-7 || $t > $nvg - 1 + 1e-7} {
        error "VGS $vgs V is outside the table grid $vg0 .. [expr {$vg0 + ($nvg - 1) * $dvg}] V"
    }
    set ig [expr {int(floor($t))}]
    if {$ig > $nvg - 2} { set ig [expr {$nvg - 2}] } elseif {$ig < 0} { set ig 0 }
    set fg [expr {$t - $ig}]
    # Hermite weights in VGS: values at both ends, slopes (per VGS step) at both ends.
    set g2 [expr {$fg * $fg}]
    set g3 [expr {$g2 * $fg}]
    set ha [expr {2.0 * $g3 - 3.0 * $g2 + 1.0}]
    set hb [expr {1.0 - $ha}]
    set sa [expr {$dvg * ($g3 - 2.0 * $g2 + $fg)}]
    set sb [expr {$dvg * ($g3 - $g2)}]
    set r0 0.0; set r1 0.0; set r2 0.0; set r3 0.0; set r4 0.0
    set r5 0.0; set r6 0.0; set r7 0.0; set r8 0.0
    # Spelled out for speed: the sizing calls this some 1e5 times.
    foreach {file w base wv ws} $terms {
        set b [expr {$base + $ig * 9}]
        lassign [lrange $D($file) $b [expr {$b + 17}]] a0 a1 a2 a3 a4 a5 a6 a7 a8 c0 c1 c2 c3 c4 c5 c6 c7 c8
        set wb [expr {$w * $fg}]
        set wa [expr {$w - $wb}]
        # ln(ID/W) of this column at VGS, and its slope in VSB (-gmb/ID, linear in VGS).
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

# Per-um quantities of DEV at (L um, |VGS|, |VDS|, |VSB| V) from the tables of CORNER and
# TEMP C: id (A/um), gm gmb gds (S/um), cgg cgs cgd (F/um), vth vdsat (V), gmid (1/V).
proc ::gmid::lookup {dev corner temp l vgs vds vsb} {
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    lassign [::gmid::blend $terms $vg0 $dvg $nvg $vgs] lnid gmid gmbid gdsid cgg cgs cgd vth vdsat
    set id [expr {exp($lnid)}]
    return [dict create id $id gm [expr {$gmid * $id}] gmb [expr {$gmbid * $id}] \
                gds [expr {$gdsid * $id}] cgg $cgg cgs $cgs cgd $cgd vth $vth vdsat $vdsat gmid $gmid]
}

# Quantity Q (0 ln ID/W, 1 gm/ID) of the blended VGS column at VGS index K, as
# ::gmid::blend gives it on a VGS grid point.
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

# |VGS| at which DEV carries IDW (A/um) at L, VDS, VSB: the inverse of ::gmid::lookup. The
# grid column holding it is found by halving, then VGS inside it by halving the cubic,
# which rises through the cell (ID rises with VGS).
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
    # 30 halvings of a 25 mV cell: 25 fV.
    for {set i 0} {$i < 30} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        if {[lindex [::gmid::blend $terms $vg0 $dvg $nvg $m] 0] <= $y} { set a $m } else { set b $m }
    }
    return [expr {0.5 * ($a + $b)}]
}

# The strong-inversion point of DEV with that gm/ID (1/V) at L, VDS, VSB: dict vgs (V) and
# idw (A/um). A gm/ID above the peak or below its value at the top of the VGS grid fails.
proc ::gmid::for_gmid {dev corner temp l gmid vds vsb} {
    variable P
    if {![string is double -strict $gmid]} {
        error "gm/ID '$gmid' is not a number"
    }
    lassign [::gmid::terms $dev $corner $temp $l $vds $vsb] vg0 dvg nvg terms
    # The blended column's peak lies between the lowest and highest peak of its columns.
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
    # gm/ID falls with VGS past the peak.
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

# Forget every loaded table (tests that rebuild tables or point ::gmid::dir elsewhere).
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
