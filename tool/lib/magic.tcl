# Magic layout writer
namespace eval ::magic {
    variable kit ihp-sg13g2
    variable grid 0.005

    # Set drawing dimensions, um
    # Each dimension clears the kit rule named here, which the drc section of the Magic
    # tech file checks with the same numbers. Stubs and wires are wider than the 0.2 of
    # M2.a and narrower than the 0.39 above which M2.e asks for wide spacing. Any two
    # wires keep that spacing of 0.24 (M2.e, M3.e), and so do trunks side by side. Vias
    # keep the 0.005 side and 0.05 end enclosures of V1.c1 and M2.c1, and Metal1 keeps
    # the end enclosure of Cont (M1.c1). At unit_gap the ThickGateOx of neighbouring
    # units merges (under 2 x 0.27, TGO.a) while their Metal2 columns stay 0.5 apart.
    # The group_gap, tie_to_dev and up_min keep ThickGateOx pieces that do not merge
    # 0.86 apart (TGO.e) and the pSD of a tie 0.4 from a gate (pSD.j1). The band_gap
    # separates n-wells of different nets (NW.b) and the nBuLay generated under them.
    # The well_margin of an n-well over thick-oxide p+ and n+ ties is above the 0.62 of
    # NW.c1 and NW.e1. A tie of tie_h holds two contact rows and a 1 um wide Metal1 for
    # the supply nets. The upper tracks clear the gate straps and their Via1 pads by
    # up_clear and pad_h, and the lower tracks clear the devices by lo_clear. The pins'
    # trunks stand pin_len out of the block's top, where they are labelled.
    #
    # An isolated p-well follows the kit's sg13g2::hvdeep_nwell_draw. Its nBuLay box
    # carries an NWell ring from ring_out outside to ring_in inside the box, above the
    # 0.62 of nmosi.d, and an n+ tap ring of tap_w centred ring_tap outside the box. The
    # tap then lies 0.62 inside both NWell edges (NW.e1). The ring's inner edge keeps
    # iso_margin from every active and gate pad (NW.d1, NW.f1), so the box encloses that
    # active by more than the 1.24 of nmosi.b. The tap and the ring are 0.01 wider than
    # the kit's, because the ThickGateOx of a 0.31 tap is 0.85 wide where no other thick
    # oxide lies near, below the 0.86 of TGO.f. A Metal1 strap of strap_w joins the ring
    # to its trunk. The band_gap beyond the ring keeps the 1.8 of NW.b1 to an n-well of
    # another net and more than the 0.62 of NW.f1 to a substrate tie. The box then stays
    # more than the 2.2 of NBL.d from that n-well, the 3.2 of NBL.c from the nBuLay under
    # it or under another ring, and the 1.0 and 0.5 of NBL.e and NBL.f from n+ and p+
    # active outside.
    variable dim [dict create \
        stub_w      0.30 \
        wire_w      0.30 \
        wire_s      0.40 \
        via_w       0.20 \
        via_end     0.05 \
        m1_end      0.05 \
        unit_gap    0.50 \
        group_gap   2.50 \
        band_gap    2.50 \
        trunk_gap   0.60 \
        tie_h       1.20 \
        tie_to_dev  2.00 \
        up_clear    1.30 \
        up_min      2.40 \
        lo_clear    0.60 \
        pad_h       0.60 \
        well_margin 1.00 \
        pin_len     1.00 \
        iso_margin  0.62 \
        ring_in     0.75 \
        ring_out    0.81 \
        ring_tap    0.03 \
        tap_w       0.32 \
        strap_w     0.60 \
    ]

    # Keep the writer's state
    variable lines {}
    variable cells {}
    variable ruleset {}
    variable bbox {}
}

# Find the kit's Magic files

proc ::magic::kit_dir {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set: the kit's Magic files can't be found"
    }
    set dir [file join $::env(PDK_ROOT) $kit libs.tech magic]
    if {![file isdirectory $dir]} {
        error "kit $kit has no Magic files under PDK_ROOT ($dir)"
    }
    return $dir
}

proc ::magic::rcfile {} {
    variable kit
    set rc [file join [::magic::kit_dir] $kit.magicrc]
    if {![file readable $rc]} { error "the kit's magicrc $rc is missing" }
    return $rc
}

# The generators' ruleset (`dict set ruleset NAME VALUE`) is read from the kit's own
# ihp-sg13g2.tcl, so that the geometry below follows the kit.
proc ::magic::ruleset {} {
    variable ruleset
    variable kit
    if {[dict size $ruleset] > 0} { return $ruleset }
    set f [file join [::magic::kit_dir] $kit.tcl]
    set fh [open $f r]
    set text [read $fh]
    close $fh
    foreach {- name value} [regexp -all -inline -line {^\s*dict set ruleset\s+(\w+)\s+([0-9.]+)} $text] {
        dict set ruleset $name $value
    }
    foreach key {diff_surround contact_size gate_to_diffcont gate_to_polycont
                 gate_extension poly_surround metal_surround} {
        if {![dict exists $ruleset $key]} {
            error "the kit's ruleset in $f has no '$key'"
        }
    }
    return $ruleset
}

# Snap and format numbers

proc ::magic::snap {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

proc ::magic::f {v} {
    return [format %.3f [::magic::snap $v]]
}

proc ::magic::d {key} {
    variable dim
    return [dict get $dim $key]
}

# This geometry must match what the kit's generator draws with the options of
# ::magic::mos_cell. One diffusion holds nf fingers with shared contact columns, the
# drain column first, and poly contacts on top only. Positions are relative to the
# diffusion's lower-left corner.
proc ::magic::mos_geom {model wf l nf} {
    set r [::magic::ruleset]
    set cs [dict get $r contact_size]
    set ds [dict get $r diff_surround]
    set g2c [dict get $r gate_to_diffcont]
    set ps [dict get $r poly_surround]
    set ms [dict get $r metal_surround]
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
        error "device model '$model' is not drawn by this writer (sg13_hv_nmos, sg13_hv_pmos)"
    }

    # Narrower fingers are refused because the generator gives them a dogbone, and
    # shorter gates because it widens their poly contact. Neither is drawn here.
    if {$wf + 1e-9 < $cs + 2 * $ds} {
        error "$model finger width $wf um is below [expr {$cs + 2 * $ds}] um (contact plus surround)"
    }
    if {$l + 1e-9 < $cs + 2 * $ps} {
        error "$model length $l um is below [expr {$cs + 2 * $ps}] um (poly contact plus surround)"
    }
    if {$nf < 1 || $nf != int($nf)} { error "$model finger count '$nf' is not a whole number" }
    set nf [expr {int($nf)}]

    # Place contact columns and gates
    set edge [expr {$ds + $cs / 2.0}]
    set pitch [expr {$l + 2 * $g2c}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [list [expr {$edge + $k * $pitch}] [expr {$k % 2 == 0 ? "d" : "s"}]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$edge + $k * $pitch + $pitch / 2.0}]
    }
    return [dict create model $model wf $wf l $l nf $nf \
        dw [expr {2 * $edge + $nf * $pitch}] dh $wf \
        stripes $stripes gates $gates \
        gc_y [dict get $r gate_to_polycont] gc_h $cs \
        gc_hw [expr {$l / 2.0 - $ps + $ms}] \
        poly_below [dict get $r gate_extension] \
        type [expr {$model eq "sg13_hv_pmos" ? "p" : "n"}]]
}

# Write script lines

proc ::magic::emit {args} {
    variable lines
    lappend lines [join $args " "]
}

proc ::magic::rect {layer x0 y0 x1 y1} {
    if {$x1 - $x0 < 1e-6 || $y1 - $y0 < 1e-6} {
        error "empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    ::magic::emit box values [::magic::f $x0] [::magic::f $y0] [::magic::f $x1] [::magic::f $y1]
    ::magic::emit paint $layer
    ::magic::grow_bbox $x0 $y0 $x1 $y1
}

# The bounding box counts paint only, because every device cell lies inside the paint
# around it.
proc ::magic::grow_bbox {x0 y0 x1 y1} {
    variable bbox
    if {$bbox eq ""} {
        set bbox [list $x0 $y0 $x1 $y1]
    } else {
        lassign $bbox a b c d
        set bbox [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
}

# Draw a vertical wire about its centre line
proc ::magic::vwire {layer x y0 y1 w} {
    ::magic::rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

# The via area is the overlap of two wires less the end enclosure, and Magic cuts it
# into the kit's via squares.
proc ::magic::via {type x0 y0 x1 y1} {
    set e [::magic::d via_end]
    set vx0 [expr {$x0 + $e}]
    set vx1 [expr {$x1 - $e}]
    set vy0 [expr {$y0 + $e}]
    set vy1 [expr {$y1 - $e}]
    set vw [::magic::d via_w]
    if {$vx1 - $vx0 < $vw - 1e-6 || $vy1 - $vy0 < $vw - 1e-6} {
        error "$type area ($x0 $y0 $x1 $y1) is too small for a via"
    }
    ::magic::rect $type $vx0 $vy0 $vx1 $vy1
}

# Draw a thick-oxide tie strip
# Kind psub is a p+ substrate tie and nwell an n+ well tie. When x_m1 is given, the
# Metal1 over the tie runs on to that trunk.
proc ::magic::tie {kind x0 y0 x1 y1 {x_m1 {}}} {
    set r [::magic::ruleset]
    set ds [dict get $r diff_surround]
    switch -- $kind {
        psub  { set diff hvpsd; set cont hvpsc }
        nwell { set diff hvnsd; set cont hvnsc }
        default { error "tie kind '$kind' is not psub or nwell" }
    }
    ::magic::rect $diff $x0 $y0 $x1 $y1
    ::magic::rect $cont [expr {$x0 + $ds}] [expr {$y0 + $ds}] [expr {$x1 - $ds}] [expr {$y1 - $ds}]
    set e [::magic::d m1_end]
    set mx0 [expr {$x0 + $ds - $e}]
    if {$x_m1 ne ""} { set mx0 [expr {min($mx0, $x_m1)}] }
    ::magic::rect metal1 $mx0 [expr {$y0 + $ds}] [expr {$x1 - $ds + $e}] [expr {$y1 - $ds}]
}

# Label metal, or make a port
# The port index orders the cell's ports.
proc ::magic::label {text layer x0 y0 x1 y1 {port_index {}}} {
    ::magic::emit box values [::magic::f $x0] [::magic::f $y0] [::magic::f $x1] [::magic::f $y1]
    ::magic::emit label $text c $layer
    if {$port_index ne ""} {
        ::magic::emit select clear
        ::magic::emit select area label
        ::magic::emit port make $port_index
        ::magic::emit select clear
    }
}

# Every script starts with these Magic-side procs. A device cell is made as
# magic::gencell_makecell makes it but without its catch, so that a generator error
# stops the run. Its diffusion is checked against ::magic::mos_geom, and instances are
# placed by the lower-left corner of their diffusion.
proc ::magic::prelude {} {
    return {
namespace eval ::abs_mag { variable ll }
proc ::abs_mag::mos {cell gen params dw dh} {
    cellname create $cell
    pushstack $cell
    set p [magic::gencell_defaults $gen sg13g2 $params]
    sg13g2::${gen}_draw $p
    property library sg13g2
    property gencell $gen
    property parameters $p
    box values -1000 -1000 1000 1000
    set t [expr {[string match *pmos $gen] ? "hvp" : "hvn"}]
    select area ${t}diff,${t}dc,${t}fet
    set bb [select bbox]
    select clear
    popstack
    lassign $bb x0 y0 x1 y1
    if {abs(($x1 - $x0) - $dw) > 0.002 || abs(($y1 - $y0) - $dh) > 0.002} {
        error "$cell: the generator drew a diffusion of [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, expected $dw x $dh um"
    }
    set ::abs_mag::ll($cell) [list $x0 $y0]
}
proc ::abs_mag::place {cell inst x y} {
    lassign $::abs_mag::ll($cell) x0 y0
    set px [expr {$x - $x0}]
    set py [expr {$y - $y0}]
    box values $px $py $px $py
    getcell $cell child 0 0
    identify $inst
}
}
}

proc ::magic::begin {top made_by} {
    variable lines
    variable cells
    variable bbox
    set lines {}
    set cells {}
    set bbox {}
    ::magic::emit "# Generated by `$made_by`: Magic Tcl for cell $top; do not edit."
    ::magic::emit "# Run: magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $top.tcl"
    ::magic::emit [::magic::prelude]
    ::magic::emit "if \{\[catch \{"
    ::magic::emit cellname create $top
    ::magic::emit load $top
    ::magic::emit box values 0 0 0 0
}

# Make a device cell once per size
# The generator draws no vias and no guard ring, because its `guard 1` draws Metal2
# that breaks M2.b and the wiring here places its own vias.
proc ::magic::mos_cell {prefix model wf l nf} {
    variable cells
    set g [::magic::mos_geom $model $wf $l $nf]
    set tag [string map {. p} "w[::magic::num $wf]_l[::magic::num $l]_nf[dict get $g nf]"]
    set name ${prefix}_[expr {[dict get $g type] eq "p" ? "pmos" : "nmos"}]_$tag
    if {![dict exists $cells $name]} {
        dict set cells $name $g
        set params [list w [::magic::num $wf] l [::magic::num $l] nf [dict get $g nf] m 1 \
            guard 0 topc 1 botc 0 conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        ::magic::emit ::abs_mag::mos $name $model [list $params] \
            [::magic::f [dict get $g dw]] [::magic::f [dict get $g dh]]
    }
    return $name
}

proc ::magic::num {v} {
    set s [format %.3f $v]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

proc ::magic::place {cell inst x y} {
    ::magic::emit ::abs_mag::place $cell $inst [::magic::f $x] [::magic::f $y]
}

# Save every cell, write GDS, count DRC errors
proc ::magic::end {top gds} {
    ::magic::emit load $top
    ::magic::emit select top cell
    ::magic::emit "puts \"abs-magic: bbox \[box values\]\""
    ::magic::emit "foreach c \[cellname list allcells\] { if {\$c ne \"(UNNAMED)\"} { lappend keep \$c } }"
    ::magic::emit "writeall force {*}\$keep"
    ::magic::emit gds write [list $gds]
    ::magic::emit drc euclidean on
    ::magic::emit drc check
    ::magic::emit drc catchup
    ::magic::emit "puts \"abs-magic: drc \[drc list count total\]\""
    ::magic::emit "\} err\]\} \{ puts stderr \"abs-magic: \$err\"; exit 1 \}"
    ::magic::emit "puts \"abs-magic: done\""
    ::magic::emit exit 0
}

proc ::magic::script {} {
    variable lines
    return [join $lines \n]\n
}

# Run Magic with the kit's magicrc
proc ::magic::run {dir script} {
    set rc [::magic::rcfile]
    if {[auto_execok magic] eq ""} { error "magic is not installed (not on PATH)" }
    set out [file join $dir magic.log]
    set err [file join $dir magic.err]
    set here [pwd]
    cd $dir
    try {
        set code [catch {
            exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > magic.log 2> magic.err
        } msg]
    } finally {
        cd $here
    }
    return [::magic::check_run $dir $code $msg $out $err]
}

# A run fails on a non-zero exit, on any line Magic writes to stderr, and when the
# script did not reach its end.
proc ::magic::check_run {dir code msg out err} {
    set log [expr {[file exists $out] ? [::abs::slurp $out] : ""}]
    set errtext [expr {[file exists $err] ? [::abs::slurp $err] : ""}]
    set bad {}
    foreach line [split $errtext \n] {
        if {[string trim $line] ne ""} { lappend bad $line }
    }
    if {$code != 0 || [llength $bad] > 0 || ![string match "*abs-magic: done*" $log]} {
        error "magic failed in $dir (exit [expr {$code ? "non-zero" : 0}]):\n[join [lrange $bad 0 20] \n]\n$msg\nsee [file join $dir magic.log]"
    }
    return $log
}

# Draw arrays of units in bands

proc ::magic::opt {spec key default} {
    if {[dict exists $spec $key]} { return [dict get $spec $key] }
    return $default
}

# Name a net's sense track
proc ::magic::sense_name {net} { return "$net:g" }
proc ::magic::sense_base {net} {
    if {[regexp {^(.*):g$} $net - base]} { return $base }
    return $net
}

# SPEC is a dict with these keys:
#   top     the cell's name, also the prefix of its device cells
#   bands   the bands bottom to top, each {kind n|p|i groups {GROUP ...}} with its groups
#           side by side. Kind n is nmos on the substrate, p is pmos in an n-well and i
#           is nmos in an isolated p-well, both wells on the band's one bulk net.
#           GROUP is {name NAME rows R units {UNIT ...}}, the units in drawing order
#           with the first ones in row 0 at the bottom
#           UNIT is a dict of inst model wf l nf d g s b for one drawn instance (a dummy
#           is a unit too) and optionally dev, the device it belongs to (inst if absent)
#   sub     the substrate net, every nmos bulk, tied in each nmos row
#   pins    the cell's ports in order
#   wide    dict net -> wire width in um, for nets that carry large currents
#   bus     optional dict net -> bus height in um (tie_h if absent)
#   trunk   optional dict net -> trunk width in um (the wire width if absent)
#   sense   optional dict net -> device that holds the net's Kelvin tap
#   ring    the net of the n-well ring around every isolated p-well, needed with kind i
# The result is a dict of width and height (um), units {inst {x y dw dh band row group}},
# trunks {net {x0 x1}} and wells, a list with one dict per isolated p-well of its band,
# net, ring net, nBuLay box and p-well inside the ring, both as {x0 y0 x1 y1}.
#
# Drain and gate nets run in the channel above a row, source nets in the one below, on
# Metal3 tracks that Metal2 stubs and Via2 join to the contact columns. Tracks of one
# net in different channels meet on a Metal2 trunk left of the array. Metal2 runs only
# vertically and Metal3 only horizontally, so no two nets meet.
#
# Two exceptions keep wiring resistance out of the circuit's figures. When a row's
# sources sit on the band's well net, they drop straight on Metal1 and Metal2 into a bus
# of Metal1, Metal2 and Metal3 over the row's tie. That bus is the only horizontal
# Metal2 and lies under the other tracks of its channel. The gates on a sense net carry
# no current, so they get their own tracks and trunk, joined to the net by one Via2 on a
# stub of the device named. The drop along the wires that carry the net's current then
# moves no gate.
#
# The tie of an isolated p-well lies inside its ring, so its Metal1 stays there and the
# well net reaches its trunk only through the row's bus. Every row of such a band must
# therefore have a source on the well net.
proc ::magic::array_block {spec} {
    set top [dict get $spec top]
    set sub [dict get $spec sub]
    set pins [dict get $spec pins]
    set wide [dict get $spec wide]
    set bus_height [::magic::opt $spec bus {}]
    set trunk_width [::magic::opt $spec trunk {}]
    set sense [::magic::opt $spec sense {}]
    set ring [::magic::opt $spec ring {}]
    dict for {net dev} $sense {
        if {$net in $pins} { error "sense net $net is a pin: its label must stay on its own trunk" }
    }

    set bands [::magic::band_rows [dict get $spec bands] $top $sub]
    foreach band $bands {
        if {[dict get $band kind] eq "i" && $ring eq ""} {
            error "a band of kind i needs the ring net of its isolated p-well (spec key ring)"
        }
    }
    lassign [::magic::channel_nets $bands $sense] bands appear

    # Place trunks left of the array
    set trunks [::magic::trunk_order $pins $bands $appear $bus_height $ring]
    lassign [::magic::trunk_columns $trunks $trunk_width $wide] trunk_x x
    set array_x0 [::magic::snap [expr {$x - [::magic::d trunk_gap] + [::magic::d group_gap]}]]
    set wiring [dict create sense $sense wide $wide bus_height $bus_height \
        trunk_x $trunk_x nearest_trunk [lindex $trunks end] array_x0 $array_x0]

    # Draw bands and their rows bottom-up
    set unitpos {}
    set tracks {}      ;# {net x0 x1 y0 y1} of every track
    set trunk_y {}     ;# net -> {ymin ymax}
    set bus_y {}       ;# net -> {{y0 y1} ...} of its buses where they meet the trunk
    set wells {}
    set y 0.0
    set bi 0
    foreach band $bands {
        set kind [dict get $band kind]
        set band_y0 $y
        if {$kind eq "p"} { set y [expr {$y + [::magic::d well_margin]}] }
        if {$kind eq "i"} { set y [expr {$y + [::magic::iso_reach]}] }
        lassign [::magic::group_offsets $band $array_x0] group_x band_x1
        dict set band index $bi
        dict set band group_x $group_x
        dict set band band_x1 $band_x1
        for {set r 0} {$r < [dict get $band nrows]} {incr r} {
            set row [::magic::row_levels $band $r $y $wiring]
            if {$r == 0} { set active_y0 [dict get $row tie_y0] }
            ::magic::row_tie $row $wiring trunk_y bus_y
            lassign [::magic::row_units $row $wiring unitpos] stubs anchor_columns
            ::magic::kelvin_taps $row $anchor_columns stubs
            ::magic::row_tracks $row $wiring $stubs tracks trunk_y
            set y [dict get $row ytop]
        }
        if {$kind eq "p"} {
            set m [::magic::d well_margin]
            ::magic::rect nwell [expr {$array_x0 - $m}] $band_y0 [expr {$band_x1 + $m}] $y
        }
        if {$kind eq "i"} {
            set m [::magic::d iso_margin]
            set pwell [list [expr {$array_x0 - $m}] [expr {$active_y0 - $m}] \
                [expr {$band_x1 + $m}] [expr {[::magic::pad_top $row] + $m}]]
            set well [::magic::iso_well $pwell $ring [dict get $trunk_x $ring] trunk_y]
            lappend wells [dict merge [dict create band $bi net [dict get $band wellnet] ring $ring] $well]
            set y [expr {max($y, [lindex [dict get $well nwell] 3])}]
        }
        set y [expr {$y + [::magic::d band_gap]}]
        incr bi
    }
    set ytop [::magic::snap [expr {$y - [::magic::d band_gap] + [::magic::d pin_len]}]]

    set labelled [::magic::draw_trunks $trunks $trunk_x $trunk_y $bus_y $pins $ytop]
    ::magic::track_labels $tracks $trunk_x $labelled

    variable bbox
    lassign $bbox x0 y0 x1 y1
    return [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] units $unitpos \
        trunks $trunk_x wells $wells]
}

# Measure from an isolated p-well's outer NWell edge to its inner active, um
proc ::magic::iso_reach {} {
    return [expr {[::magic::d ring_out] + [::magic::d ring_in] + [::magic::d iso_margin]}]
}

# Find the top of a row's gate pads
proc ::magic::pad_top {row} {
    set top [dict get $row dtop]
    foreach grp [dict get $row groups] {
        foreach u [lindex [dict get $grp rowlist] [dict get $row r]] {
            set g [dict get $u geom]
            set top [expr {max($top, [dict get $row dtop] + [dict get $g gc_y] + [dict get $g gc_h] / 2.0 + [::magic::d pad_h])}]
        }
    }
    return $top
}

# Draw an isolated p-well around the box PWELL {x0 y0 x1 y1}
# The nBuLay, the NWell ring and its n+ tap ring are drawn as the kit draws them, and a
# Metal1 strap joins the tap ring to the ring net's trunk at the left. Every tap side
# keeps its contacts tap_w away from the corners, so that the cuts of two sides keep
# their spacing. Returns the nBuLay box, the NWell's outer box and the p-well box.
proc ::magic::iso_well {pwell ring trunk trunk_y_var} {
    upvar 1 $trunk_y_var trunk_y
    set ds [dict get [::magic::ruleset] diff_surround]
    lassign $pwell px0 py0 px1 py1
    set ring_in [::magic::d ring_in]
    set ring_width [expr {$ring_in + [::magic::d ring_out]}]
    lassign [::magic::grow_box $pwell $ring_in] bx0 by0 bx1 by1
    lassign [::magic::grow_box $pwell $ring_width] ox0 oy0 ox1 oy1
    lassign [::magic::grow_box $pwell [expr {$ring_in + [::magic::d ring_tap]}]] tx0 ty0 tx1 ty1

    # Paint nBuLay and the NWell ring
    ::magic::rect dnwell $bx0 $by0 $bx1 $by1
    ::magic::rect nwell $ox0 $oy0 [expr {$ox0 + $ring_width}] $oy1
    ::magic::rect nwell [expr {$ox1 - $ring_width}] $oy0 $ox1 $oy1
    ::magic::rect nwell $ox0 $oy0 $ox1 [expr {$oy0 + $ring_width}]
    ::magic::rect nwell $ox0 [expr {$oy1 - $ring_width}] $ox1 $oy1

    # Draw the tap ring
    set h [expr {[::magic::d tap_w] / 2.0}]
    set c [expr {$h - $ds}]
    set corner [::magic::d tap_w]
    foreach ty [list $ty0 $ty1] {
        ::magic::rect hvnsd [expr {$tx0 - $h}] [expr {$ty - $h}] [expr {$tx1 + $h}] [expr {$ty + $h}]
        ::magic::rect hvnsc [expr {$tx0 + $corner}] [expr {$ty - $c}] [expr {$tx1 - $corner}] [expr {$ty + $c}]
        ::magic::rect metal1 [expr {$tx0 - $c}] [expr {$ty - $c}] [expr {$tx1 + $c}] [expr {$ty + $c}]
    }
    foreach tx [list $tx0 $tx1] {
        ::magic::rect hvnsd [expr {$tx - $h}] [expr {$ty0 - $h}] [expr {$tx + $h}] [expr {$ty1 + $h}]
        ::magic::rect hvnsc [expr {$tx - $c}] [expr {$ty0 + $corner}] [expr {$tx + $c}] [expr {$ty1 - $corner}]
        ::magic::rect metal1 [expr {$tx - $c}] [expr {$ty0 - $c}] [expr {$tx + $c}] [expr {$ty1 + $c}]
    }

    # Strap the tap ring to its trunk
    lassign $trunk k0 k1
    set sy [::magic::snap [expr {($ty0 + $ty1) / 2.0}]]
    set w [::magic::d strap_w]
    ::magic::rect metal1 $k0 [expr {$sy - $w / 2.0}] $tx0 [expr {$sy + $w / 2.0}]
    ::magic::via via1 $k0 [expr {$sy - $w / 2.0}] $k1 [expr {$sy + $w / 2.0}]
    ::magic::trunk_reach trunk_y $ring [expr {$sy - $w / 2.0}] [expr {$sy + $w / 2.0}]
    return [dict create nbulay [list $bx0 $by0 $bx1 $by1] nwell [list $ox0 $oy0 $ox1 $oy1] pwell $pwell]
}

proc ::magic::grow_box {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# Split groups into rows and find each band's well net
# Band row r holds row r of each group, left to right. Every unit's device cell is made
# here, so the script makes the cells in this order.
proc ::magic::band_rows {spec_bands top sub} {
    set bands {}
    foreach band $spec_bands {
        set kind [dict get $band kind]
        if {$kind ni {n p i}} { error "band kind '$kind' is not n, p or i" }
        set nrows 0
        set groups {}
        foreach grp [dict get $band groups] {
            set rowlist [::magic::group_rows $grp $kind $top]
            dict set grp rowlist $rowlist
            set nrows [expr {max($nrows, [llength $rowlist])}]
            lappend groups $grp
        }
        set wellnet [::magic::well_net $kind $groups $sub]
        lappend bands [dict create kind $kind groups $groups nrows $nrows wellnet $wellnet]
    }
    return $bands
}

proc ::magic::group_rows {grp kind top} {
    set units [dict get $grp units]
    set rows [dict get $grp rows]
    if {[llength $units] == 0} { error "group [dict get $grp name] has no units" }
    if {$rows < 1} { error "group [dict get $grp name] has $rows rows" }
    set per_row [expr {int(ceil([llength $units] / double($rows)))}]
    set rowlist {}
    for {set i 0} {$i < [llength $units]} {incr i $per_row} {
        set row {}
        foreach u [lrange $units $i [expr {$i + $per_row - 1}]] {
            set g [::magic::mos_geom [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf]]
            if {[dict get $g type] ne [expr {$kind eq "i" ? "n" : $kind}]} {
                error "unit [dict get $u inst] ([dict get $u model]) stands in a band of kind $kind"
            }
            dict set u geom $g
            dict set u cell [::magic::mos_cell $top [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf]]
            if {![dict exists $u dev]} { dict set u dev [dict get $u inst] }
            lappend row $u
        }
        lappend rowlist $row
    }
    return $rowlist
}

# The well net is the substrate under nmos, the one bulk of all the band's pmos, or the
# one bulk of all the nmos in an isolated p-well.
proc ::magic::well_net {kind groups sub} {
    set bulks {}
    foreach grp $groups {
        foreach row [dict get $grp rowlist] {
            foreach u $row {
                if {[dict get $u b] ni $bulks} { lappend bulks [dict get $u b] }
            }
        }
    }
    if {$kind eq "n"} {
        if {$bulks ne [list $sub]} {
            error "nmos bulks in a band must all be the substrate net $sub: found $bulks"
        }
        return $sub
    }
    if {[llength $bulks] != 1} {
        set where [expr {$kind eq "p" ? "pmos in one n-well band" : "nmos in one isolated p-well band"}]
        error "$where must share one bulk net: found $bulks"
    }
    return [lindex $bulks 0]
}

# Collect the channel nets of every band row
# Returns the bands with their channels, and each net's rows as {bi.r ...}.
proc ::magic::channel_nets {bands sense} {
    set appear {}
    set anchored {}
    set bi 0
    foreach band $bands {
        set chans {}
        set wellnet [dict get $band wellnet]
        for {set r 0} {$r < [dict get $band nrows]} {incr r} {
            set chan [::magic::row_nets $band $bi $r $sense anchored]
            if {[dict get $band kind] eq "i" && ![dict get $chan bus]} {
                error "row $r of the isolated p-well band on $wellnet has no source on $wellnet, so the well's tie inside its ring has no way to the trunk"
            }
            lappend chans $chan
            foreach net [concat [dict get $chan up] [dict get $chan lo] [list $wellnet]] {
                dict lappend appear $net $bi.$r
            }
        }
        dict set band chans $chans
        lset bands $bi $band
        incr bi
    }
    dict for {net dev} $sense {
        if {![dict exists $anchored $net]} { error "sense net $net: no unit of device $dev is drawn" }
    }
    return [list $bands $appear]
}

# Sort a row's nets into its channels
# A sense net's gates go on its sense track. The channel of the anchor device gets the
# sense track too, next to the devices, so that the anchor's stubs cross it. The well
# net goes first among the sources because its track is the bus over the tie.
proc ::magic::row_nets {band bi r sense anchored_var} {
    upvar 1 $anchored_var anchored
    set wellnet [dict get $band wellnet]
    set up {}
    set lo {}
    set anchors {}
    foreach grp [dict get $band groups] {
        foreach u [lindex [dict get $grp rowlist] $r] {
            set gate_net [dict get $u g]
            if {[dict exists $sense $gate_net]} { set gate_net [::magic::sense_name $gate_net] }
            foreach net [list [dict get $u d] $gate_net] {
                if {$net ni $up} { lappend up $net }
            }
            if {[dict get $u s] ni $lo} { lappend lo [dict get $u s] }
            dict for {net dev} $sense {
                if {[dict get $u dev] ne $dev || [dict exists $anchored $net]} { continue }
                if {[dict get $u d] eq $net} {
                    dict set anchors $net up
                } elseif {[dict get $u s] eq $net} {
                    dict set anchors $net lo
                } else {
                    error "sense net $net: device $dev has no source or drain on it"
                }
            }
        }
    }

    # Put sense tracks next to the devices
    dict for {net side} $anchors {
        dict set anchored $net [list $bi $r $side]
        set sense_net [::magic::sense_name $net]
        if {$side eq "up"} {
            set up [linsert [lsearch -all -inline -not -exact $up $sense_net] 0 $sense_net]
        } else {
            set lo [lsearch -all -inline -not -exact $lo $sense_net]
            lappend lo $sense_net
        }
    }

    # Put the bus over the tie
    set bus [expr {$wellnet in $lo}]
    if {$bus} { set lo [linsert [lsearch -all -inline -not -exact $lo $wellnet] 0 $wellnet] }
    return [dict create up $up lo $lo bus $bus anchors $anchors]
}

# Order the trunks
# Trunks stand left to right in this order: every pin, every well net and ring net,
# then every other net in more than one channel with the sense nets after the rest. The
# bus nets' trunks then move to the end, nearest the array, the last named in the bus
# list nearest. That net's bus then runs on Metal2 into its trunk over no other trunk.
proc ::magic::trunk_order {pins bands appear bus_height ring} {
    set trunks {}
    foreach net $pins {
        if {![dict exists $appear $net]} { error "pin $net connects to no device" }
        lappend trunks $net
    }
    foreach band $bands {
        if {[dict get $band wellnet] ni $trunks} { lappend trunks [dict get $band wellnet] }
        if {[dict get $band kind] eq "i" && $ring ni $trunks} { lappend trunks $ring }
    }

    # Add nets of several channels
    dict for {net where} $appear {
        if {$net ni $trunks && [llength $where] > 1 && [::magic::sense_base $net] eq $net} { lappend trunks $net }
    }
    dict for {net where} $appear {
        if {$net ni $trunks && [llength $where] > 1} { lappend trunks $net }
    }

    # Move bus trunks next to the array
    dict for {net h} $bus_height {
        if {$net in $trunks} {
            set trunks [lsearch -all -inline -not -exact $trunks $net]
            lappend trunks $net
        }
    }
    return $trunks
}

# Place the trunks from x = 0
# Returns each trunk's {x0 x1} and the x after the last trunk's gap.
proc ::magic::trunk_columns {trunks trunk_width wide} {
    set trunk_x {}
    set x 0.0
    foreach net $trunks {
        set w [expr {[dict exists $trunk_width $net] ? [dict get $trunk_width $net] : [::magic::wire_w $wide $net]}]
        dict set trunk_x $net [list $x [expr {$x + $w}]]
        set x [expr {$x + $w + [::magic::d trunk_gap]}]
    }
    return [list $trunk_x $x]
}

# Place the groups side by side
# Returns the x of each group's units and the band's right edge.
proc ::magic::group_offsets {band array_x0} {
    set x $array_x0
    set group_x {}
    foreach grp [dict get $band groups] {
        lappend group_x $x
        set width 0
        foreach row [dict get $grp rowlist] {
            set w 0
            foreach u $row { set w [expr {$w + [dict get $u geom dw]}] }
            set w [expr {$w + ([llength $row] - 1) * [::magic::d unit_gap]}]
            set width [expr {max($width, $w)}]
        }
        set x [::magic::snap [expr {$x + $width + [::magic::d group_gap]}]]
    }
    return [list $group_x [expr {$x - [::magic::d group_gap]}]]
}

# Stack a row's tie, lower tracks, devices and upper tracks from y
# Returns the band's dict with the row's channel, levels and tracks {net {y0 y1}}.
proc ::magic::row_levels {band r y wiring} {
    set wellnet [dict get $band wellnet]
    set chan [lindex [dict get $band chans] $r]
    set bus [dict get $chan bus]
    set bus_height [dict get $wiring bus_height]
    set wide [dict get $wiring wide]

    # Stack the tie and lower tracks
    set tie_y0 $y
    set tie_height [expr {$bus && [dict exists $bus_height $wellnet] ? [dict get $bus_height $wellnet] : [::magic::d tie_h]}]
    set track_y $y
    set lo_tracks {}
    foreach net [dict get $chan lo] {
        set w [expr {$bus && $net eq $wellnet ? $tie_height : [::magic::wire_w $wide $net]}]
        dict set lo_tracks $net [list $track_y [expr {$track_y + $w}]]
        set track_y [expr {$track_y + $w + [::magic::d wire_s]}]
    }

    # Stack the devices
    set device_y0 [::magic::snap [expr {max($y + $tie_height + [::magic::d tie_to_dev], $track_y - [::magic::d wire_s] + [::magic::d lo_clear])}]]
    set row_height 0
    foreach grp [dict get $band groups] {
        foreach u [lindex [dict get $grp rowlist] $r] {
            set row_height [expr {max($row_height, [dict get $u geom dh])}]
        }
    }
    set dtop [::magic::snap [expr {$device_y0 + $row_height}]]

    # Stack the upper tracks
    set track_y [expr {$dtop + [::magic::d up_clear]}]
    set up_tracks {}
    foreach net [dict get $chan up] {
        set w [::magic::wire_w $wide $net]
        dict set up_tracks $net [list $track_y [expr {$track_y + $w}]]
        set track_y [expr {$track_y + $w + [::magic::d wire_s]}]
    }
    set ytop [::magic::snap [expr {max($dtop + [::magic::d up_min], $track_y)}]]

    return [dict merge $band $chan [dict create r $r tie_y0 $tie_y0 tie_height $tie_height \
        tie_y1 [expr {$tie_y0 + $tie_height}] lo_tracks $lo_tracks dtop $dtop \
        up_tracks $up_tracks ytop $ytop]]
}

# Draw the tie under the lower channel and the bus over it
# The tie's Metal1 runs on to the well net's trunk, except in an isolated p-well.
proc ::magic::row_tie {row wiring trunk_y_var bus_y_var} {
    upvar 1 $trunk_y_var trunk_y $bus_y_var bus_y
    set ds [dict get [::magic::ruleset] diff_surround]
    set wellnet [dict get $row wellnet]
    set trunk [dict get $wiring trunk_x $wellnet]
    set x0 [dict get $wiring array_x0]
    set x1 [dict get $row band_x1]
    set tie_y0 [dict get $row tie_y0]
    set tie_y1 [dict get $row tie_y1]
    switch -- [dict get $row kind] {
        n { ::magic::tie psub $x0 $tie_y0 $x1 $tie_y1 [lindex $trunk 0] }
        p { ::magic::tie nwell $x0 $tie_y0 $x1 $tie_y1 [lindex $trunk 0] }
        i { ::magic::tie psub $x0 $tie_y0 $x1 $tie_y1 }
    }
    if {[dict get $row kind] ne "i"} {
        ::magic::via via1 [lindex $trunk 0] [expr {$tie_y0 + $ds}] [lindex $trunk 1] [expr {$tie_y1 - $ds}]
        ::magic::trunk_reach trunk_y $wellnet $tie_y0 $tie_y1
    }
    if {[dict get $row bus]} {
        set m2x0 [expr {$wellnet eq [dict get $wiring nearest_trunk] ? [lindex $trunk 0] : $x0}]
        ::magic::rect metal2 $m2x0 $tie_y0 $x1 $tie_y1
        ::magic::via via1 [expr {$x0 + $ds}] [expr {$tie_y0 + $ds}] [expr {$x1 - $ds}] [expr {$tie_y1 - $ds}]
        ::magic::via via2 $x0 $tie_y0 $x1 $tie_y1
        dict lappend bus_y $wellnet [list $tie_y0 $tie_y1]
    }
}

# Place a row's units with their stubs and gate straps
# Returns the stub x of each channel net as {side.net {x ...}} and the anchors' column x
# of each sense net.
proc ::magic::row_units {row wiring unitpos_var} {
    upvar 1 $unitpos_var unitpos
    set r [dict get $row r]
    set dtop [dict get $row dtop]
    set stubs {}
    set anchor_columns {}
    set gi 0
    foreach grp [dict get $row groups] {
        set unit_x [lindex [dict get $row group_x] $gi]
        set prev {}
        set segment {}
        set segments {}
        foreach u [lindex [dict get $grp rowlist] $r] {
            set g [dict get $u geom]
            set unit_y [::magic::snap [expr {$dtop - [dict get $g dh]}]]
            ::magic::place [dict get $u cell] [dict get $u inst] $unit_x $unit_y
            dict set unitpos [dict get $u inst] [dict create x $unit_x y $unit_y \
                dw [dict get $g dw] dh [dict get $g dh] band [dict get $row index] row $r group [dict get $grp name]]
            ::magic::contact_columns $row $wiring $u $unit_x $unit_y stubs anchor_columns

            # Share a gate strap between neighbours of one gate net
            if {$prev ne "" && [dict get $prev g] eq [dict get $u g]} {
                lappend segment [list $u $unit_x]
            } else {
                if {$segment ne ""} { lappend segments $segment }
                set segment [list [list $u $unit_x]]
            }
            set prev $u
            set unit_x [::magic::snap [expr {$unit_x + [dict get $g dw] + [::magic::d unit_gap]}]]
        }
        if {$segment ne ""} { lappend segments $segment }
        foreach segment $segments {
            ::magic::gate_strap $row $wiring $segment stubs
        }
        incr gi
    }
    return [list $stubs $anchor_columns]
}

# Draw a unit's contact columns and their stubs
proc ::magic::contact_columns {row wiring u unit_x unit_y stubs_var anchors_var} {
    upvar 1 $stubs_var stubs $anchors_var anchor_columns
    set r [::magic::ruleset]
    set ds [dict get $r diff_surround]
    set m1_width [expr {[dict get $r contact_size] + 2 * [dict get $r metal_surround]}]
    set sense [dict get $wiring sense]
    set wellnet [dict get $row wellnet]
    set bus [dict get $row bus]
    set anchors [dict get $row anchors]
    set g [dict get $u geom]
    foreach stripe [dict get $g stripes] {
        lassign $stripe sx role
        set cx [expr {$unit_x + $sx}]
        set net [dict get $u $role]
        set side [expr {$role eq "d" ? "up" : "lo"}]
        set c0 [expr {$unit_y + $ds}]
        set c1 [expr {$unit_y + [dict get $g dh] - $ds}]
        set sw [::magic::d stub_w]
        ::magic::via via1 [expr {$cx - $sw / 2.0}] $c0 [expr {$cx + $sw / 2.0}] $c1
        if {$role eq "s" && $bus && $net eq $wellnet} {
            # Drop the stub and the column's Metal1 into the bus, with no via on the way
            ::magic::vwire metal2 $cx [dict get $row tie_y0] $c1 $sw
            ::magic::rect metal1 [expr {$cx - $m1_width / 2.0}] [expr {[dict get $row tie_y1] - $ds}] [expr {$cx + $m1_width / 2.0}] $c0
        } else {
            if {$role eq "d"} {
                lassign [dict get $row up_tracks $net] t0 t1
                ::magic::vwire metal2 $cx $c0 $t1 $sw
            } else {
                lassign [dict get $row lo_tracks $net] t0 t1
                ::magic::vwire metal2 $cx $t0 $c1 $sw
            }
            ::magic::via via2 [expr {$cx - $sw / 2.0}] $t0 [expr {$cx + $sw / 2.0}] $t1
        }
        dict lappend stubs $side.$net $cx
        if {[dict exists $anchors $net] && [dict get $anchors $net] eq $side
                && [dict get $u dev] eq [dict get $sense $net]} {
            dict lappend anchor_columns $net $cx
        }
    }
}

# Draw a gate strap over its units' poly contacts
# Its Via1 pad stands over the first unit's first source column.
proc ::magic::gate_strap {row wiring segment stubs_var} {
    upvar 1 $stubs_var stubs
    set dtop [dict get $row dtop]
    lassign [lindex $segment 0] u0 ux0
    lassign [lindex $segment end] u1 ux1
    set g0 [dict get $u0 geom]
    set g1 [dict get $u1 geom]
    set gy [expr {$dtop + [dict get $g0 gc_y]}]
    set gh [dict get $g0 gc_h]
    set sx0 [expr {$ux0 + [lindex [dict get $g0 gates] 0] - [dict get $g0 gc_hw]}]
    set sx1 [expr {$ux1 + [lindex [dict get $g1 gates] end] + [dict get $g1 gc_hw]}]
    set px [expr {$ux0 + [lindex [dict get $g0 stripes] 1 0]}]
    set sw [::magic::d stub_w]
    set sx1 [expr {max($sx1, $px + $sw / 2.0)}]
    ::magic::rect metal1 $sx0 [expr {$gy - $gh / 2.0}] $sx1 [expr {$gy + $gh / 2.0}]

    # Draw the pad and its stub
    set pad_top [expr {$gy + $gh / 2.0 + [::magic::d pad_h]}]
    ::magic::rect metal1 [expr {$px - $sw / 2.0}] [expr {$gy - $gh / 2.0}] [expr {$px + $sw / 2.0}] $pad_top
    ::magic::via via1 [expr {$px - $sw / 2.0}] [expr {$pad_top - $sw}] [expr {$px + $sw / 2.0}] $pad_top
    set net [dict get $u0 g]
    if {[dict exists [dict get $wiring sense] $net]} { set net [::magic::sense_name $net] }
    lassign [dict get $row up_tracks $net] t0 t1
    ::magic::vwire metal2 $px [expr {$pad_top - $sw}] $t1 $sw
    ::magic::via via2 [expr {$px - $sw / 2.0}] $t0 [expr {$px + $sw / 2.0}] $t1
    dict lappend stubs up.$net $px
}

# Join each sense track to its net
# The tap is a Via2 on the anchor's middle column, whose stub crosses the sense track on
# its way to the net's own track.
proc ::magic::kelvin_taps {row anchor_columns stubs_var} {
    upvar 1 $stubs_var stubs
    dict for {net side} [dict get $row anchors] {
        set xs [lsort -real [dict get $anchor_columns $net]]
        set cx [lindex $xs [expr {[llength $xs] / 2}]]
        set sense_net [::magic::sense_name $net]
        set channel_tracks [expr {$side eq "up" ? [dict get $row up_tracks] : [dict get $row lo_tracks]}]
        lassign [dict get $channel_tracks $sense_net] t0 t1
        set sw [::magic::d stub_w]
        ::magic::via via2 [expr {$cx - $sw / 2.0}] $t0 [expr {$cx + $sw / 2.0}] $t1
        dict lappend stubs $side.$sense_net $cx
    }
}

# Draw a row's tracks
# A track runs from its net's trunk, if any, to its last stub, and a bus on to the
# band's end.
proc ::magic::row_tracks {row wiring stubs tracks_var trunk_y_var} {
    upvar 1 $tracks_var tracks $trunk_y_var trunk_y
    set trunk_x [dict get $wiring trunk_x]
    set wellnet [dict get $row wellnet]
    set bus [dict get $row bus]
    foreach {side channel_tracks} [list up [dict get $row up_tracks] lo [dict get $row lo_tracks]] {
        dict for {net ty01} $channel_tracks {
            lassign $ty01 t0 t1
            set xs [dict get $stubs $side.$net]
            set sw [::magic::d stub_w]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $sw / 2.0}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $sw / 2.0}]
            if {$side eq "lo" && $bus && $net eq $wellnet} { set x1 [dict get $row band_x1] }
            if {[dict exists $trunk_x $net]} {
                lassign [dict get $trunk_x $net] k0 k1
                set x0 $k0
                ::magic::via via2 $k0 $t0 $k1 $t1
                ::magic::trunk_reach trunk_y $net $t0 $t1
            }
            ::magic::rect metal3 $x0 $t0 $x1 $t1
            lappend tracks [list $net $x0 $x1 $t0 $t1]
        }
    }
}

# Draw trunks and label them
# A pin's trunk runs up to the block's top edge and is labelled there. A net with buses
# is labelled on its trunk midway between its outermost buses instead, where the current
# enters. A sense net is labelled on its sense trunk, the voltage its gates see, and
# other nets at the top end of their trunks. Returns the nets labelled.
proc ::magic::draw_trunks {trunks trunk_x trunk_y bus_y pins ytop} {
    set labelled {}
    foreach net $trunks {
        lassign [dict get $trunk_x $net] k0 k1
        lassign [dict get $trunk_y $net] y0 y1
        set base [::magic::sense_base $net]
        set ispin [expr {$net in $pins}]
        if {$ispin} { set y1 $ytop }
        ::magic::rect metal2 $k0 $y0 $k1 $y1
        if {$ispin} {
            set ly1 $y1
            if {[dict exists $bus_y $net]} {
                set bys [concat {*}[dict get $bus_y $net]]
                set mid [expr {([tcl::mathfunc::min {*}$bys] + [tcl::mathfunc::max {*}$bys]) / 2.0}]
                set ly1 [expr {$mid + [::magic::d pin_len] / 2.0}]
            }
            ::magic::label $net metal2 $k0 [expr {$ly1 - [::magic::d pin_len]}] $k1 $ly1 [expr {[lsearch -exact $pins $net] + 1}]
            dict set labelled $net 1
        } elseif {$base ne $net || ![dict exists $trunk_x [::magic::sense_name $net]]} {
            ::magic::label $base metal2 $k0 [expr {$y1 - [::magic::d pin_len]}] $k1 $y1
            dict set labelled $base 1
        }
    }
    return $labelled
}

# Label nets without a trunk on one track
# A net whose sense trunk is missing is labelled so too.
proc ::magic::track_labels {tracks trunk_x labelled} {
    foreach t $tracks {
        lassign $t net x0 x1 t0 t1
        set base [::magic::sense_base $net]
        if {![dict exists $labelled $base] && ![dict exists $trunk_x $net]} {
            dict set labelled $base 1
            ::magic::label $base metal3 $x0 $t0 [expr {min($x1, $x0 + [::magic::d pin_len])}] $t1
        }
    }
}

proc ::magic::wire_w {wide net} {
    if {[dict exists $wide $net]} { return [dict get $wide $net] }
    return [::magic::d wire_w]
}

# Extend a trunk's y range over y0..y1
proc ::magic::trunk_reach {var net y0 y1} {
    upvar 1 $var ty
    if {[dict exists $ty $net]} {
        lassign [dict get $ty $net] a b
        dict set ty $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    } else {
        dict set ty $net [list $y0 $y1]
    }
}
