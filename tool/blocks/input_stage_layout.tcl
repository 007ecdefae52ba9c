# input_stage layout
namespace eval ::input_stage {
    # Set the floorplan's bands, bottom to top
    # A band lists columns side by side, and a column holds one or more layout groups of
    # the sizes file, their units in one block of rows. Each pmos bulk net gets its own
    # n-well band, one on vdd for the bias pmos and one on `in`, M1's own source.
    # The nmos stand on the substrate, and the cascodes take the column beside the
    # mirror's two rows. The mirror sits next to M1 to keep n2 short. An nmos whose bulk
    # is not the substrate stands in an isolated p-well on that bulk, so the follower M4,
    # with its bulk on its source x, gets its own band. That band lies between the mirror
    # and M1, which keeps x short from M3's drain and M1's gate to M4's source.
    variable layout_bands {
        {pbias}
        {mirror cascode}
        {follower}
        {input}
    }

    # Fix the mirror array at two rows
    # Other groups take as many rows as keep their band within the block's width.
    variable layout_rows {mirror 2}

    # The nets that carry the input current IB (up to 0.6 mA), and x with the feedback
    # current, get 1 um wide tracks. n2m carries IB from M2's drains to MC2's sources, and
    # its drop lowers M2's VDS against the copies' and adds to each copy's error. In the
    # extracted copy bench at tt without mismatch, a track of the least width put +0.52 %
    # on each copy, 1 um +0.15 % and 2 um +0.07 %, against +0.14 % on the schematic.
    variable layout_wide {in 1.0 n2 1.0 n2m 2.0 vdd 1.0 vss 1.0 x 1.0}

    # Set bus heights, um
    # A row's sources on its well net (vss under the mirror, vdd under the bias pmos,
    # in under M1) land on a bus of Metal1, Metal2 and Metal3 over the row's tie, so that
    # the mirror's sources see one vss. The resistance of the in path adds to Zin in
    # series, and 0.3 ohm is already 1 % of 30 ohm. The in bus is therefore the tallest
    # and comes last, which puts its trunk next to the array.
    variable layout_bus {vdd 2.0 vss 2.0 in 4.0}

    # Set trunk widths of the bus nets, um
    variable layout_trunk {vss 3.0 vdd 2.0 in 4.0}

    # Kelvin-tap n2 and x
    # The gates on n2 (M2, M3 and the copies) and on x (M1) carry no current, so they get
    # their own tracks and meet their net at one column of the device named, M2's cascode
    # MC2 at its drain for n2 and the follower M4 at its source for x. A drop along the
    # wires that carry current (M1 drains to MC2, M4 to M3) then moves no gate.
    variable layout_sense {n2 MC2 x M4}

    # Name the substrate net and the one ground
    variable layout_sub vss

    # Tie the n-well ring of an isolated p-well to vdd
    variable layout_ring vdd
}

# Draw the block and write its GDS
# The optional arguments let a test draw other sizes into other directories.
proc ::input_stage::layout {{sizes ""} {rundir ""} {gdsdir ""}} {
    variable layout_bands
    variable layout_wide
    variable layout_bus
    variable layout_trunk
    variable layout_sense
    variable layout_sub
    variable layout_ring
    set root $::abs::root
    if {$sizes eq ""}  { set sizes [file join $root designs input_stage sizes.tcl] }
    if {$rundir eq ""} { set rundir [file join $root build layout input_stage] }
    if {$gdsdir eq ""} { set gdsdir [file join $root build gds] }

    set sz [::spec::load_sizes $sizes]
    set cell [dict get $sz block]
    if {$cell ne "input_stage"} { error "sizes file $sizes: 'block' is '$cell', not input_stage" }
    set devices [dict get $sz devices]
    set groups [dict get $sz groups]

    # Check devices against groups and groups against bands
    set seen {}
    dict for {gname members} $groups {
        foreach name $members {
            if {![dict exists $devices $name]} { error "sizes file $sizes: group $gname names no device '$name'" }
            if {[dict exists $seen $name]} { error "sizes file $sizes: device $name is in groups [dict get $seen $name] and $gname" }
            dict set seen $name $gname
        }
    }
    dict for {name dev} $devices {
        if {![dict exists $seen $name]} { error "sizes file $sizes: device $name is in no layout group" }
    }
    set placed [concat {*}[concat {*}$layout_bands]]
    dict for {gname members} $groups {
        if {$gname ni $placed} { error "layout group '$gname' of $sizes has no band in the floorplan" }
    }
    foreach gname $placed {
        if {![dict exists $groups $gname]} { error "the floorplan names group '$gname', which $sizes does not have" }
    }

    # Fit the bands' rows to the block width
    # A band that can't fit the target width (the mirror in its fixed rows) sets the
    # block's width, and the other bands then take as few rows as fit that width.
    set width [layout_target_width $devices]
    set grouped {}
    foreach band $layout_bands {
        set grps {}
        set kind ""
        foreach column $band {
            set units {}
            foreach gname $column {
                lappend units {*}[layout_order $gname [layout_units $devices [dict get $groups $gname]]]
            }
            foreach u $units {
                set k [layout_kind $u $layout_sub]
                if {$kind ne "" && $k ne $kind} {
                    error "band {$band} mixes [layout_kind_name $kind] and [layout_kind_name $k]"
                }
                set kind $k
            }
            lappend grps [dict create name [join $column +] units $units rows 1]
        }
        lappend grouped [list $kind $grps]
    }
    foreach kg $grouped {
        lassign [layout_band_size [layout_fit_rows [lindex $kg 1] $width]] w h
        set width [expr {max($width, $w)}]
    }
    set bands {}
    foreach kg $grouped {
        lassign $kg kind grps
        lappend bands [dict create kind $kind groups [layout_fit_rows $grps $width]]
    }

    # Draw the array
    set pins [dict get $sz pins]
    ::magic::begin $cell "tool/abs layout $cell"
    set res [::magic::array_block [dict create top $cell bands $bands sub $layout_sub ring $layout_ring \
        pins $pins wide $layout_wide bus $layout_bus trunk $layout_trunk sense $layout_sense]]

    # Write the script and run Magic
    file mkdir $rundir $gdsdir
    set gds [file normalize [file join $gdsdir $cell.gds]]
    file delete -force $gds
    ::magic::end $cell [layout_relpath $gds $rundir]
    set script [file join $rundir $cell.tcl]
    set fh [open $script w]
    puts -nonewline $fh [::magic::script]
    close $fh
    set log [::magic::run $rundir $cell.tcl]
    if {![file exists $gds]} { error "magic wrote no $gds (see [file join $rundir magic.log])" }
    if {![regexp {abs-magic: drc (\d+)} $log - drc]} {
        error "magic printed no DRC count (see [file join $rundir magic.log])"
    }
    puts [format "input_stage layout: %d units, %.1f x %.1f um, magic drc count %s; wrote %s" \
        [dict size [dict get $res units]] [dict get $res width] [dict get $res height] $drc $gds]
    layout_well_file [dict get $res wells] [file join $rundir isolated_well.tcl]
    return $res
}

# Sort a unit into a band kind
# An nmos whose bulk is not the substrate stands in an isolated p-well, and only on its
# own source, the one case that the sizing models.
proc ::input_stage::layout_kind {u sub} {
    if {[dict get $u model] eq "sg13_hv_pmos"} { return p }
    if {[dict get $u b] eq $sub} { return n }
    if {[dict get $u b] ne [dict get $u s]} {
        error "device [dict get $u dev]: bulk [dict get $u b] is neither its source [dict get $u s] nor the substrate $sub, and the layout draws an isolated p-well only on a device's own source"
    }
    return i
}

proc ::input_stage::layout_kind_name {kind} {
    return [dict get {n "nmos on the substrate" p "pmos" i "nmos in an isolated p-well"} $kind]
}

# Write the isolated p-well's geometry
# The junction between the p-well and the nBuLay under it is not in Magic's extraction
# and is estimated from these numbers. A layout without an isolated p-well deletes the
# file.
proc ::input_stage::layout_well_file {wells path} {
    file delete -force $path
    if {[llength $wells] == 0} { return }
    if {[llength $wells] > 1} {
        error "the floorplan draws [llength $wells] isolated p-wells, and [file tail $path] holds one"
    }
    set well [lindex $wells 0]
    lassign [dict get $well nbulay] bx0 by0 bx1 by1
    lassign [dict get $well pwell] px0 py0 px1 py1
    set pw [expr {$px1 - $px0}]
    set ph [expr {$py1 - $py0}]
    set fh [open $path w]
    puts $fh "# Generated by `tool/abs layout input_stage`; do not edit."
    puts $fh "# The nBuLay box and the p-well inside the NWell ring, lengths in um and area in um2"
    puts $fh [format "set nbulay_width %.3f" [expr {$bx1 - $bx0}]]
    puts $fh [format "set nbulay_height %.3f" [expr {$by1 - $by0}]]
    puts $fh [format "set pwell_width %.3f" $pw]
    puts $fh [format "set pwell_height %.3f" $ph]
    puts $fh [format "set pwell_area %.4f" [expr {$pw * $ph}]]
    puts $fh [format "set pwell_perimeter %.3f" [expr {2 * ($pw + $ph)}]]
    puts $fh "set well_net [dict get $well net]"
    puts $fh "set ring_net [dict get $well ring]"
    close $fh
    puts [format "input_stage layout: isolated p-well on %s, %.2f x %.2f um inside its %s ring; wrote %s" \
        [dict get $well net] $pw $ph [dict get $well ring] $path]
}

# Make one unit per drawn instance
# A device of m instances gives m units of nf fingers.
proc ::input_stage::layout_units {devices names} {
    set units {}
    foreach name $names {
        set dev [dict get $devices $name]
        set m [dict get $dev m]
        if {$m != int($m)} { error "device $name: m = $m is not a whole number" }
        for {set i 0} {$i < int($m)} {incr i} {
            lappend units [dict create inst ${name}_$i dev $name model [dict get $dev model] \
                wf [dict get $dev wf] l [dict get $dev l] nf [dict get $dev nf] \
                d [dict get $dev d] g [dict get $dev g] s [dict get $dev s] b [dict get $dev b]]
        }
    }
    return $units
}

# Order a group's units, row 0 first
# The units keep the order in which sizes.tcl lists the devices. A common-centroid order
# or row-end dummies would be set here.
proc ::input_stage::layout_order {group units} {
    return $units
}

# Estimate the block's target width, um
# The routing channels about double the diffusion area, and the block should be near
# square but no narrower than its widest unit.
proc ::input_stage::layout_target_width {devices} {
    set area 0.0
    set widest 0.0
    dict for {name dev} $devices {
        set g [::magic::mos_geom [dict get $dev model] [dict get $dev wf] [dict get $dev l] [dict get $dev nf]]
        set area [expr {$area + [dict get $dev m] * [dict get $g dw] * [dict get $g dh]}]
        set widest [expr {max($widest, [dict get $g dw])}]
    }
    return [expr {max($widest, sqrt(2.0 * $area))}]
}

# Choose each group's rows in a band
# Groups named in layout_rows keep their rows. The band then takes the fewest rows R, at
# least the fixed ones, at which it fits the target width, and each other group gets up
# to R rows, the widest first. When no R fits, the band takes the R with the least
# width times rows.
proc ::input_stage::layout_fit_rows {grps width} {
    variable layout_rows
    set fixed {}
    set rmin 1
    set rmax 1
    set i 0
    foreach g $grps {
        set name [dict get $g name]
        if {[dict exists $layout_rows $name]} {
            set r [dict get $layout_rows $name]
            lset grps $i [dict replace $g rows $r]
            lappend fixed $i
            set rmin [expr {max($rmin, $r)}]
        }
        set rmax [expr {max($rmax, [llength [dict get $g units]])}]
        incr i
    }
    set best {}
    for {set r $rmin} {$r <= $rmax} {incr r} {
        set try [layout_fill_rows $grps $fixed $width $r]
        lassign [layout_band_size $try] w h
        if {$w <= $width} { return $try }
        if {$best eq "" || $w * $h < $bestcost} {
            set best $try
            set bestcost [expr {$w * $h}]
        }
    }
    return $best
}

# Add rows to the widest free group
# Every free group starts at one row, and the widest gets one more until the band fits
# the width or every free group has min(r, units) rows.
proc ::input_stage::layout_fill_rows {grps fixed width r} {
    while 1 {
        lassign [layout_band_size $grps] w h
        if {$w <= $width} { break }
        set widest -1
        set wmax 0.0
        set i 0
        foreach g $grps {
            set gw [layout_group_width $g]
            set cap [expr {min($r, [llength [dict get $g units]])}]
            if {$i ni $fixed && [dict get $g rows] < $cap && $gw > $wmax} {
                set wmax $gw
                set widest $i
            }
            incr i
        }
        if {$widest < 0} { break }
        set g [lindex $grps $widest]
        lset grps $widest [dict replace $g rows [expr {[dict get $g rows] + 1}]]
    }
    return $grps
}

# Measure a band's width (um) and rows
proc ::input_stage::layout_band_size {grps} {
    set w 0.0
    set h 0
    foreach g $grps {
        set w [expr {$w + [layout_group_width $g] + [::magic::d group_gap]}]
        set per [expr {int(ceil([llength [dict get $g units]] / double([dict get $g rows])))}]
        set h [expr {max($h, int(ceil([llength [dict get $g units]] / double($per))))}]
    }
    return [list [expr {$w - [::magic::d group_gap]}] $h]
}

proc ::input_stage::layout_group_width {g} {
    set units [dict get $g units]
    set per [expr {int(ceil([llength $units] / double([dict get $g rows])))}]
    set w 0.0
    for {set i 0} {$i < [llength $units]} {incr i $per} {
        set rw 0.0
        foreach u [lrange $units $i [expr {$i + $per - 1}]] {
            set geo [::magic::mos_geom [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf]]
            set rw [expr {$rw + [dict get $geo dw] + [::magic::d unit_gap]}]
        }
        set w [expr {max($w, $rw - [::magic::d unit_gap])}]
    }
    return $w
}

# The path is made relative to the run directory, so that the generated script names
# no machine path.
proc ::input_stage::layout_relpath {path dir} {
    set p [file split [file normalize $path]]
    set d [file split [file normalize $dir]]
    set i 0
    while {$i < [llength $p] && $i < [llength $d] && [lindex $p $i] eq [lindex $d $i]} { incr i }
    set up [lrepeat [expr {[llength $d] - $i}] ..]
    return [file join {*}$up {*}[lrange $p $i end]]
}
