# gm/ID table files
namespace eval ::gmid {
    # Store these quantities per point, VGS fastest, then VSB, then VDS. The slopes are
    # d/dVDS of ln(ID/W) and of ln(gds/ID) at the point, for the Hermite forms in VDS.
    variable quantities {lnidw gmid gmbid lngdsid slope_lnidw slope_lngdsid cggw cgsw cgdw vth vdsat}
    # Keys of a binary table's header
    variable header_keys {format device corner temp_c l_um w_um nf vgs_v vds_v vsb_v rows quantities floored id_rises peaks bytes crc32}
    # Hold the binary table to ngspice's rows within this relative error: single
    # precision rounds a number between these magnitudes, or zero, within 6e-8
    variable bin_tol 1e-5
    variable single_range {1.1754944e-38 3.4028234e+38}
}

# ---------------------------------------------------------------------------------------
# Write the deck's control section

# Return the control lines that compute the stored quantities of the plot just swept, W
# being the device width in um
proc ::gmid::point_lines {inst w} {
    variable idw_floor
    set floor [expr {$idw_floor * $w}]
    set t {}
    append t "let vgs = abs(v(g))\nlet vds = abs(v(d))\nlet vsb = abs(v(b))\n"
    # Raise an ID below the floor to it, with pos() as the element-wise test
    append t "let idc = ${inst}\[ids\] + pos($floor - ${inst}\[ids\]) * ($floor - ${inst}\[ids\])\n"
    append t "let lnidw = ln(idc / $w)\n"
    append t "let gmid = ${inst}\[gm\] / idc\n"
    append t "let gmbid = ${inst}\[gmb\] / idc\n"
    append t "let gdsid = ${inst}\[gds\] / idc\n"
    append t "let lngdsid = ln(gdsid)\n"
    # Add the overlaps cgsol, cgdol and cgbov to the intrinsic gate capacitances, because
    # a circuit sees the totals. cgbov does not move with bias and comes from the op.
    append t "let cggw = (${inst}\[cgg\] + ${inst}\[cgsol\] + ${inst}\[cgdol\] + op1.cgbov) / $w\n"
    append t "let cgsw = (${inst}\[cgs\] + ${inst}\[cgsol\]) / $w\n"
    append t "let cgdw = (${inst}\[cgd\] + ${inst}\[cgdol\]) / $w\n"
    append t "let vth = ${inst}\[vth\]\n"
    append t "let vdsat = ${inst}\[vdss\]\n"
    return $t
}

# Return the control lines that add the VDS slopes to plot dcK+1 of VDS point K. The slope
# of ln(ID/W) is the model's gds/ID held within three times the secants on either side,
# because in deep weak inversion gds holds leakage that the channel current does not
# show. The slope of ln(gds/ID) is the monotone cubic's (Fritsch and Butland), with the
# three-point form at the ends. pos() stands in for every comparison.
proc ::gmid::slope_lines {k vds} {
    set n [llength $vds]
    set at [lmap v $vds {expr {double($v)}}]
    set t "setplot dc[expr {$k + 1}]\n"
    set a dc$k
    set b dc[expr {$k + 2}]

    # Take the secants next to the point
    if {$n == 2 || $k == 0} {
        set h0 [expr {[lindex $at 1] - [lindex $at 0]}]
        append t "let i0 = (dc2.lnidw - dc1.lnidw) / $h0\nlet i1 = i0\n"
    } elseif {$k == $n - 1} {
        set h0 [expr {[lindex $at $k] - [lindex $at $k-1]}]
        append t "let i0 = (lnidw - $a.lnidw) / $h0\nlet i1 = i0\n"
    } else {
        set ha [expr {[lindex $at $k] - [lindex $at $k-1]}]
        set hb [expr {[lindex $at $k+1] - [lindex $at $k]}]
        append t "let i0 = (lnidw - $a.lnidw) / $ha\nlet i1 = ($b.lnidw - lnidw) / $hb\n"
    }

    # Hold the model's slope of ln(ID/W) within the secants
    append t "let up = pos(i0) * pos(i1)\nlet dn = pos(-i0) * pos(-i1)\n"
    append t "let lo = 3 * (i0 - pos(i0 - i1) * (i0 - i1))\nlet hi = 3 * (i0 + pos(i1 - i0) * (i1 - i0))\n"
    append t "let mp = gdsid * pos(gdsid)\nlet mn = gdsid * pos(-gdsid)\n"
    append t "let slope_lnidw = up * (mp - pos(mp - lo) * (mp - lo)) + dn * (mn + pos(hi - mn) * (hi - mn))\n"

    # Take the monotone cubic's slope of ln(gds/ID)
    if {$n == 2} {
        append t "let slope_lngdsid = (dc2.lngdsid - dc1.lngdsid) / $h0\n"
    } elseif {$k == 0 || $k == $n - 1} {
        if {$k == 0} {
            set ha [expr {[lindex $at 1] - [lindex $at 0]}]
            set hb [expr {[lindex $at 2] - [lindex $at 1]}]
            append t "let g0 = (dc2.lngdsid - lngdsid) / $ha\nlet g1 = (dc3.lngdsid - dc2.lngdsid) / $hb\n"
        } else {
            set ha [expr {[lindex $at $k] - [lindex $at $k-1]}]
            set hb [expr {[lindex $at $k-1] - [lindex $at $k-2]}]
            append t "let g0 = (lngdsid - $a.lngdsid) / $ha\nlet g1 = ($a.lngdsid - dc[expr {$k - 1}].lngdsid) / $hb\n"
        }
        append t "let m = ((2 * $ha + $hb) * g0 - $ha * g1) / ($ha + $hb)\n"
        append t "let m = m * pos(m * g0)\n"
        append t "let big = pos(abs(m) - 3 * abs(g0)) * pos(-g0 * g1)\n"
        append t "let slope_lngdsid = m * (1 - big) + 3 * g0 * big\n"
    } else {
        set w1 [expr {2.0 * $hb + $ha}]
        set w2 [expr {$hb + 2.0 * $ha}]
        append t "let g0 = (lngdsid - $a.lngdsid) / $ha\nlet g1 = ($b.lngdsid - lngdsid) / $hb\n"
        append t "let same = pos(g0 * g1)\nlet den = $w1 * g1 + $w2 * g0\n"
        # Keep the denominator off zero where the weight is zero anyway
        append t "let slope_lngdsid = same * [expr {$w1 + $w2}] * g0 * g1 / (den + (1 - same) * (1 + abs(den)))\n"
    }
    return $t
}

# Return the control lines that print the least and the greatest magnitude of every
# stored quantity of plot dcK+1, zeros left out, as lo<K>_<quantity> and hi<K>_<quantity>
proc ::gmid::range_lines {k} {
    variable quantities
    set t {}
    set names {}
    foreach q $quantities {
        append t "let hi${k}_$q = vecmax(abs($q))\n"
        append t "let lo${k}_$q = vecmin(abs($q) + 1e300 * (1 - pos(abs($q))))\n"
        lappend names hi${k}_$q lo${k}_$q
    }
    append t "print [join $names]\n"
    return $t
}

# Check that every stored quantity of the NB plots lies within single precision's range,
# from the magnitudes that ngspice printed in LOG. A quantity that is zero throughout
# prints 1e300 as its least magnitude.
proc ::gmid::check_ranges {log nb} {
    variable quantities
    variable single_range
    lassign $single_range least most
    set v [::ngspice::parse_values $log]
    for {set k 0} {$k < $nb} {incr k} {
        foreach q $quantities {
            foreach end {lo hi} {
                if {![dict exists $v $end${k}_$q]} {
                    error "ngspice printed no $end${k}_$q, the [expr {$end eq "lo" ? "least" : "greatest"}] magnitude of $q in plot [expr {$k + 1}]"
                }
            }
            set lo [dict get $v lo${k}_$q]
            set hi [dict get $v hi${k}_$q]
            if {$hi > $most || ($lo < $least && $hi > 0.0)} {
                error "$q of plot [expr {$k + 1}] reaches magnitudes $lo to $hi, outside single precision's $least to $most"
            }
        }
    }
}

# ---------------------------------------------------------------------------------------
# Read ngspice's rows

# Read NB plots from the binary raw file FILE, each of the variables NAMES and NP points.
# Return the values of all plots as one flat list, point by point.
proc ::gmid::read_raw {file nb names np} {
    if {![file exists $file]} {
        error "ngspice's rows $file are missing"
    }
    set fh [open $file rb]
    set vals {}
    try {
        for {set b 0} {$b < $nb} {incr b} {
            set hdr [dict create]
            set vars {}
            set invars 0
            while {1} {
                if {[gets $fh line] < 0} {
                    error "ngspice's rows $file end in the header of plot [expr {$b + 1}] of $nb"
                }
                if {$line eq "Binary:"} break
                if {$invars} {
                    # Drop the v() or i() that ngspice puts round a typed vector's name
                    lappend vars [regsub {^[vi]\((.*)\)$} [lindex $line 1] {\1}]
                } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                    dict set hdr $key $value
                    if {$key eq "Variables"} { set invars 1 }
                }
            }
            foreach {key want} [list Flags real "No. Variables" [llength $names] "No. Points" $np] {
                if {![dict exists $hdr $key] || [dict get $hdr $key] ne $want} {
                    error "ngspice's rows $file: plot [expr {$b + 1}] has '$key' [expr {[dict exists $hdr $key] ? [dict get $hdr $key] : "missing"}], not $want"
                }
            }
            if {$vars ne $names} {
                error "ngspice's rows $file: plot [expr {$b + 1}] holds '$vars', not '$names'"
            }
            set size [expr {8 * [llength $names] * $np}]
            set data [read $fh $size]
            if {[string length $data] != $size} {
                error "ngspice's rows $file are cut short in plot [expr {$b + 1}] of $nb"
            }
            binary scan $data d* v
            lappend vals {*}$v
        }
        if {[read $fh 1] ne ""} {
            error "ngspice's rows $file hold more than $nb plots"
        }
    } finally {
        close $fh
    }
    return $vals
}

# Check that the grid rows G of FILE (vgs vds vsb per point) follow the grid, VGS fastest,
# then VSB, then VDS. VDS and VSB are checked at each column's first point, VGS at every
# point: dc holds the outer source while it sweeps the inner one.
proc ::gmid::check_grid_rows {file g vgs vds vsb} {
    lassign $vgs v0 - dv
    set nvg [llength [::gmid::vgs_points $vgs]]
    set want {}
    for {set k 0} {$k < $nvg} {incr k} { lappend want [expr {$v0 + $k * $dv}] }
    set c 0
    set nvs [llength $vsb]
    for {set at 0} {$at < [llength $g]} {incr at [expr {3 * $nvg}]} {
        lassign [lrange $g $at $at+2] -  vd vb
        set vdx [lindex $vds [expr {$c / $nvs}]]
        set vbx [lindex $vsb [expr {$c % $nvs}]]
        if {abs($vb - $vbx) > 1e-6 || abs($vd - $vdx) > 1e-6} {
            error "ngspice's rows $file: column [expr {$c + 1}] starts at VDS $vd V, VSB $vb V, not $vdx V, $vbx V"
        }
        foreach {vg - -} [lrange $g $at [expr {$at + 3 * $nvg - 1}]] w $want {
            if {abs($vg - $w) > 1e-6} {
                error "ngspice's rows $file: column [expr {$c + 1}] has VGS $vg V where [::gmid::fmt $w] V belongs"
            }
        }
        incr c
    }
}

# Walk the points P (11 numbers each) column by column. Return the floored count, the VGS
# index of each column's gm/ID peak and the rising check: yes, or where ID first fails to
# rise with VGS. Floored points count for neither.
proc ::gmid::walk_columns {p nvg vgs vds vsb} {
    variable idw_floor
    lassign $vgs v0 - dv
    set lnfloor [expr {log($idw_floor) + 1e-9}]
    set floored 0
    set peaks {}
    set rises yes
    set k 0
    set c 0
    set prev -1e300
    set best -1e300
    set kp 0
    foreach {lnid gmid - - - - - - - - -} $p {
        if {$lnid > $lnfloor} {
            if {$lnid <= $prev && $rises eq "yes"} {
                set nvs [llength $vsb]
                set rises "no at VGS [::gmid::fmt [expr {$v0 + $k * $dv}]] V, VDS [lindex $vds [expr {$c / $nvs}]] V, VSB [lindex $vsb [expr {$c % $nvs}]] V"
            }
            if {$gmid > $best} {
                set best $gmid
                set kp $k
            }
        } else {
            incr floored
        }
        set prev $lnid
        if {[incr k] == $nvg} {
            lappend peaks $kp
            set k 0
            incr c
            set prev -1e300
            set best -1e300
            set kp 0
        }
    }
    return [list $floored $peaks $rises]
}

# ---------------------------------------------------------------------------------------
# Write and read the binary table

# Write the binary table FILE of the grid dict G from the points P. The header is text,
# a "key values" line each, and the line "data" ends it. The points follow as
# little-endian single-precision numbers.
proc ::gmid::write_bin {file cmd g p} {
    variable format
    variable quantities
    lassign [::gmid::walk_columns $p [dict get $g nvg] [dict get $g vgs] [dict get $g vds] [dict get $g vsb]] \
        floored peaks rises
    set bytes [binary format r* $p]
    set h {}
    lappend h "# gm/ID table generated by `$cmd` from one ngspice run (deck.spice beside this file); do not edit."
    lappend h "format $format"
    foreach {key name} {device device corner corner temp_c temp l_um l w_um w} {
        lappend h "$key [dict get $g $name]"
    }
    lappend h "nf 1"
    lappend h "vgs_v [dict get $g vgs]"
    lappend h "vds_v [dict get $g vds]"
    lappend h "vsb_v [dict get $g vsb]"
    lappend h "rows [dict get $g n]"
    lappend h "quantities $quantities"
    lappend h "floored $floored"
    lappend h "id_rises $rises"
    lappend h "peaks $peaks"
    lappend h "bytes [string length $bytes]"
    lappend h "crc32 [zlib crc32 $bytes]"
    lappend h "data"
    set fh [open $file wb]
    puts -nonewline $fh "[join $h \n]\n$bytes"
    close $fh
}

# Read and check the binary table FILE. Return a dict with the header's device corner
# temp l w, the grid vgs vds vsb and its counts nvg nvd nvs n, floored, peaks, and bytes,
# the points as a byte string.
proc ::gmid::read_bin {file} {
    variable header_keys
    if {![file exists $file]} {
        error "gm/ID table $file is missing (make tables builds it)"
    }
    set fh [open $file rb]
    try {
        gets $fh first
        if {![string match "# gm/ID table generated by*" $first]} {
            error "gm/ID table $file: the first line does not say how it was generated"
        }
        # Split each line as text, not as a list, because a damaged header can run into
        # the data
        set hdr [dict create]
        set n 0
        while {1} {
            if {[gets $fh line] < 0 || [incr n] > 100} {
                error "gm/ID table $file has no 'data' line: it is cut short or not a table"
            }
            if {$line eq "data"} break
            regexp {^(\S*)\s*(.*)$} $line -> key value
            dict set hdr $key [regexp -all -inline {\S+} $value]
        }
        set bytes [read $fh]
    } finally {
        close $fh
    }
    set g [::gmid::check_header $file $hdr $header_keys]
    ::gmid::check_data $file $hdr $g $bytes
    return [dict merge $g [dict create floored [dict get $hdr floored] peaks [dict get $hdr peaks] bytes $bytes]]
}

# Check the header dict HDR of FILE for KEYS, return its grid
proc ::gmid::check_header {file hdr keys} {
    variable format
    foreach key $keys {
        if {![dict exists $hdr $key]} {
            error "gm/ID table $file: header has no '$key'"
        }
    }
    if {[dict get $hdr format] ne $format} {
        error "gm/ID table $file is of format [dict get $hdr format], this tool reads $format: delete it and rerun make tables"
    }
    foreach key {temp_c l_um w_um rows} {
        set v [dict get $hdr $key]
        if {[llength $v] != 1 || ![::ngspice::is_number $v]} {
            error "gm/ID table $file: header '$key' is not a number: '$v'"
        }
    }
    foreach key {vgs_v vds_v vsb_v} {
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
    set nvg [llength [::gmid::vgs_points $vgs_g]]
    set n [expr {$nvg * [llength $vds_l] * [llength $vsb_l]}]
    if {[dict get $hdr rows] != $n} {
        error "gm/ID table $file: header says [dict get $hdr rows] rows, the grid has $n"
    }
    return [dict create device [dict get $hdr device] corner [dict get $hdr corner] \
                temp [dict get $hdr temp_c] l [dict get $hdr l_um] w [dict get $hdr w_um] \
                vgs $vgs_g vds $vds_l vsb $vsb_l nvg $nvg nvd [llength $vds_l] nvs [llength $vsb_l] n $n]
}

# Check the data BYTES of FILE against its header HDR and grid G: size, checksum, the
# stored quantities, the rising check and the peak index
proc ::gmid::check_data {file hdr g bytes} {
    variable quantities
    set want [expr {[dict get $g n] * [llength $quantities] * 4}]
    if {[dict get $hdr bytes] != $want} {
        error "gm/ID table $file: header says [dict get $hdr bytes] bytes of data, its grid needs $want"
    }
    if {[string length $bytes] != $want} {
        error "gm/ID table $file holds [string length $bytes] bytes of data, not $want: it is cut short or padded"
    }
    if {[zlib crc32 $bytes] != [dict get $hdr crc32]} {
        error "gm/ID table $file: the checksum of its data is [zlib crc32 $bytes], the header says [dict get $hdr crc32]"
    }
    if {[dict get $hdr quantities] ne $quantities} {
        error "gm/ID table $file stores '[dict get $hdr quantities]', not '$quantities'"
    }
    if {[dict get $hdr id_rises] ne "yes"} {
        error "gm/ID table $file: ID does not rise with VGS: [lrange [dict get $hdr id_rises] 1 end]"
    }
    set peaks [dict get $hdr peaks]
    set ncol [expr {[dict get $g nvd] * [dict get $g nvs]}]
    if {[llength $peaks] != $ncol} {
        error "gm/ID table $file: header holds [llength $peaks] gm/ID peaks, not one for each of $ncol columns"
    }
    foreach k $peaks {
        if {![string is integer -strict $k] || $k < 0 || $k >= [dict get $g nvg]} {
            error "gm/ID table $file: gm/ID peak index '$k' is not one of the VGS points"
        }
    }
    if {![string is integer -strict [dict get $hdr floored]]} {
        error "gm/ID table $file: header 'floored' is not a count: '[dict get $hdr floored]'"
    }
}

# Check the binary table FILE against ngspice's points P: its data must be P rounded to
# single precision, byte for byte. With every number inside single precision's range
# (::gmid::check_ranges), each then lies within 6e-8 of its row, inside bin_tol.
proc ::gmid::check_bin {file p} {
    set bytes [dict get [::gmid::read_bin $file] bytes]
    if {[string length $bytes] != 4 * [llength $p]} {
        error "gm/ID table $file holds [expr {[string length $bytes] / 4}] numbers, ngspice's rows [llength $p]"
    }
    if {$bytes ne [binary format r* $p]} {
        # Name the first number that differs
        binary scan $bytes r* f
        set i 0
        foreach a $p b $f {
            if {[binary format r $a] ne [binary format r $b]} break
            incr i
        }
        set nq [llength $::gmid::quantities]
        set q [lindex $::gmid::quantities [expr {$i % $nq}]]
        error "gm/ID table $file: $q of point [expr {$i / $nq + 1}] is [lindex $f $i], ngspice's row has [lindex $p $i]"
    }
}
