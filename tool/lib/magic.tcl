# Magic layout writer (architecture, section 5): device cells from the kit's Magic
# generators (sg13g2::sg13_hv_nmos_draw and friends), placed as arrays of units, wired
# on Metal1..Metal3, with substrate and n-well ties, wells and labelled ports. The procs
# here write a Magic Tcl script; ::magic::run runs it with the kit's magicrc.
#
# Wiring scheme of an array (::magic::array_block): devices stand in rows, drain and
# gate go up, source goes down. Each drain or source contact column carries Via1 and a
# vertical Metal2 stub to a horizontal Metal3 track of its net in the channel above or
# below the row; the gates of neighbouring units with one gate net share a Metal1 strap
# over their poly contacts, with a Via1 pad to a Metal2 stub. Tracks of a net in
# different channels meet on a vertical Metal2 trunk left of the array, where pins are
# labelled. Metal2 runs only vertically and Metal3 only horizontally, so no two nets meet.
# Two exceptions keep wiring resistance out of the circuit's figures:
# - Buses: sources on a row's well net (vss under nmos, the n-well's net under pmos) drop
#   on Metal1 and Metal2 into a bus over the row's tie, Metal1+Metal2+Metal3 with vias
#   all along; the bus nets' trunks stand next to the array, and a bus pin is labelled
#   where its buses meet the trunk. The only horizontal Metal2 is the bus, under every
#   other track of its channel.
# - Kelvin taps (sense nets): gates on a net carry no current, so they get their own
#   tracks and trunk, joined to the net by one Via2 on one drain or source stub of the
#   device named; the drop along the wires that carry the net's current moves no gate.
namespace eval ::magic {
    variable kit ihp-sg13g2
    # The kit's grid, um.
    variable grid 0.005
    # Own drawing dimensions, um, each kept above the kit's rule named (the kit's design
    # rules; the Magic tech file's drc section has the same numbers).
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
    ]
    # stub_w, wire_w: Metal2/Metal3 width 0.2 (M2.a), under the 0.39 of the wide rule.
    # wire_s: wide-metal spacing 0.24 (M2.e, M3.e) between any two wires.
    # via_w, via_end: Via1/Via2 with their 0.005 side and 0.05 end enclosures (V1.c1, M2.c1).
    # m1_end: Metal1 end enclosure of Cont (M1.c1).
    # unit_gap: ThickGateOx of neighbouring units merges (under 2 x 0.27, TGO.a), Metal2 of
    #   neighbouring columns stays 0.5 apart.
    # group_gap, tie_to_dev, up_min: ThickGateOx pieces that do not merge keep 0.86 (TGO.e);
    #   pSD of a tie keeps 0.4 from a gate (pSD.j1).
    # band_gap: n-wells of different nets (NW.b) and the nBuLay generated under them.
    # trunk_gap: Metal2 trunks side by side, over the wide-metal spacing 0.24 (M2.e).
    # well_margin: n-well over thick-oxide p+ and n+ ties (NW.c1, NW.e1: 0.62).
    # tie_h: a tie with two contact rows and a 1 um wide Metal1 for the supply nets.
    # up_clear, pad_h: tracks above the gate straps and their Via1 pads; lo_clear: below.
    # pin_len: the pins' trunks stand out of the block's top by this much, labelled there.
    # Script lines being written, device cells made so far, and the kit's ruleset.
    variable lines {}
    variable cells {}
    variable ruleset {}
    variable bbox {}
}

# ---------------------------------------------------------------------------------
# The kit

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

# The device generators' ruleset (`dict set ruleset NAME VALUE` in the kit's
# ihp-sg13g2.tcl), read where it lies so that the geometry below follows the kit.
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

# ---------------------------------------------------------------------------------
# Numbers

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

# ---------------------------------------------------------------------------------
# Device geometry, as the kit's generator draws it with the options of ::magic::mos_cell:
# one diffusion of nf fingers with shared contact columns, drain column first, poly
# contacts on top only. Positions are relative to the diffusion's lower-left corner.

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
    # Narrower fingers get a dogbone and shorter gates a widened poly contact: not drawn.
    if {$wf + 1e-9 < $cs + 2 * $ds} {
        error "$model finger width $wf um is below [expr {$cs + 2 * $ds}] um (contact plus surround)"
    }
    if {$l + 1e-9 < $cs + 2 * $ps} {
        error "$model length $l um is below [expr {$cs + 2 * $ps}] um (poly contact plus surround)"
    }
    if {$nf < 1 || $nf != int($nf)} { error "$model finger count '$nf' is not a whole number" }
    set nf [expr {int($nf)}]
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

# ---------------------------------------------------------------------------------
# Script writing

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

# The bounding box of all that was painted (device cells lie inside the paint around them).
proc ::magic::grow_bbox {x0 y0 x1 y1} {
    variable bbox
    if {$bbox eq ""} {
        set bbox [list $x0 $y0 $x1 $y1]
    } else {
        lassign $bbox a b c d
        set bbox [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
}

# Horizontal and vertical wires of width w about their centre line.
proc ::magic::hwire {layer x0 x1 y w} {
    ::magic::rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $w / 2.0}]
}
proc ::magic::vwire {layer x y0 y1 w} {
    ::magic::rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

# Via1 or Via2 over the overlap of two wires: the via area keeps the end enclosure
# (0.05 um) inside the overlap; Magic cuts it into the kit's via squares.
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

# A contacted tie strip: kind psub (p+ substrate tie) or nwell (n+ well tie), thick oxide.
# The Metal1 over it runs on to x_m1 (a trunk) when given.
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

# A label on metal; with an index it is a port (the index orders the ports).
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

# Magic-side procs that every script starts with: make a device cell from the kit's
# generator (as magic::gencell_makecell does, without its catch, so a generator error
# stops the run), check its diffusion against the geometry this writer expects, and
# place instances by the lower-left corner of their diffusion.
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

# A device cell from the kit's generator: one instance of nf fingers of wf x l, poly
# contacts on top only, no generator vias or guard ring (the generator's `guard 1` draws
# Metal2 that breaks M2.b; the wiring here puts its own vias). Returns the cell's name.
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

# Close the script: save every cell here, write the GDS, count Magic's own DRC errors.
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

# Run Magic on SCRIPT (a file name in DIR) in DIR with the kit's magicrc. Fails on a
# non-zero exit, on any line Magic writes to stderr, or when the script did not finish.
# Returns Magic's stdout.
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

proc ::magic::check_run {dir code msg out err} {
    set log [expr {[file exists $out] ? [::magic::slurp $out] : ""}]
    set errtext [expr {[file exists $err] ? [::magic::slurp $err] : ""}]
    set bad {}
    foreach line [split $errtext \n] {
        if {[string trim $line] ne ""} { lappend bad $line }
    }
    if {$code != 0 || [llength $bad] > 0 || ![string match "*abs-magic: done*" $log]} {
        error "magic failed in $dir (exit [expr {$code ? "non-zero" : 0}]):\n[join [lrange $bad 0 20] \n]\n$msg\nsee [file join $dir magic.log]"
    }
    return $log
}

proc ::magic::slurp {f} {
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

# ---------------------------------------------------------------------------------
# Arrays of units in bands (see the head of this file for the wiring scheme)
#
# SPEC is a dict:
#   top     the cell's name; prefix for its device cells
#   bands   bottom to top; each {kind n|p groups {GROUP ...}}, groups side by side;
#           each GROUP {name NAME rows R units {UNIT ...}}, units in their drawing order
#           (row 0 at the bottom takes the first ones); each UNIT a dict with inst
#           model wf l nf d g s b (one drawn instance; a dummy is a unit too) and
#           optionally dev, the device it belongs to (default: inst)
#   sub     the substrate net: every nmos bulk, tied in each nmos row
#   pins    the cell's ports, in order
#   wide    dict net -> wire width in um for nets that carry large currents
#   bus     (optional) dict net -> bus height in um: a band's well net that is also a
#           source net of a row becomes that row's bus (default height tie_h)
#   trunk   (optional) dict net -> trunk width in um (default: its wire width)
#   sense   (optional) dict net -> device: the gates on the net get their own tracks and
#           trunk (no current flows there), joined to the net at one source or drain
#           column of the device (a Kelvin tap; see the head of this file)
# Returns a dict: width height (um), units {inst {x y dw dh row band}}, trunks.

proc ::magic::opt {spec key default} {
    if {[dict exists $spec $key]} { return [dict get $spec $key] }
    return $default
}

# The sense track of net NET: the gate taps of NET when NET is in the spec's sense list.
proc ::magic::sense_name {net} { return "$net:g" }
proc ::magic::sense_base {net} {
    if {[regexp {^(.*):g$} $net - base]} { return $base }
    return $net
}

proc ::magic::array_block {spec} {
    set top [dict get $spec top]
    set sub [dict get $spec sub]
    set pins [dict get $spec pins]
    set wide [dict get $spec wide]
    set busw [::magic::opt $spec bus {}]
    set trunkw [::magic::opt $spec trunk {}]
    set sense [::magic::opt $spec sense {}]
    dict for {net dev} $sense {
        if {$net in $pins} { error "sense net $net is a pin: its label must stay on its own trunk" }
    }

    # Rows of each band: band row r holds row r of each group (left to right).
    set bands {}
    foreach band [dict get $spec bands] {
        set kind [dict get $band kind]
        if {$kind ni {n p}} { error "band kind '$kind' is not n or p" }
        set nrows 0
        set groups {}
        foreach grp [dict get $band groups] {
            set units [dict get $grp units]
            set rows [dict get $grp rows]
            if {[llength $units] == 0} { error "group [dict get $grp name] has no units" }
            if {$rows < 1} { error "group [dict get $grp name] has $rows rows" }
            set per [expr {int(ceil([llength $units] / double($rows)))}]
            set rowlist {}
            for {set i 0} {$i < [llength $units]} {incr i $per} {
                set row {}
                foreach u [lrange $units $i [expr {$i + $per - 1}]] {
                    set g [::magic::mos_geom [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf]]
                    if {[dict get $g type] ne $kind} {
                        error "unit [dict get $u inst] ([dict get $u model]) stands in a band of kind $kind"
                    }
                    dict set u geom $g
                    dict set u cell [::magic::mos_cell $top [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf]]
                    if {![dict exists $u dev]} { dict set u dev [dict get $u inst] }
                    lappend row $u
                }
                lappend rowlist $row
            }
            dict set grp rowlist $rowlist
            set nrows [expr {max($nrows, [llength $rowlist])}]
            lappend groups $grp
        }
        # The well net: the substrate for nmos, else the one bulk of all the band's pmos.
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
            set wellnet $sub
        } else {
            if {[llength $bulks] != 1} {
                error "pmos in one n-well band must share one bulk net: found $bulks"
            }
            set wellnet [lindex $bulks 0]
        }
        lappend bands [dict create kind $kind groups $groups nrows $nrows wellnet $wellnet]
    }

    # Nets of each band row's channels: drains and gates above, sources below. The
    # well net among the sources is the row's bus (first, over the tie); a sense net's
    # gate taps go on its sense track; the channel of a sense net's anchor device gets
    # the sense track too, next to the devices, so that the anchor's stubs cross it.
    set appear {}
    set anchored {}
    set bi 0
    foreach band $bands {
        set chans {}
        set wn [dict get $band wellnet]
        for {set r 0} {$r < [dict get $band nrows]} {incr r} {
            set up {}
            set lo {}
            set anchors {}
            foreach grp [dict get $band groups] {
                foreach u [lindex [dict get $grp rowlist] $r] {
                    set gn [dict get $u g]
                    if {[dict exists $sense $gn]} { set gn [::magic::sense_name $gn] }
                    foreach net [list [dict get $u d] $gn] {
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
            dict for {net side} $anchors {
                dict set anchored $net [list $bi $r $side]
                set sn [::magic::sense_name $net]
                if {$side eq "up"} {
                    set up [linsert [lsearch -all -inline -not -exact $up $sn] 0 $sn]
                } else {
                    set lo [lsearch -all -inline -not -exact $lo $sn]
                    lappend lo $sn
                }
            }
            set bus [expr {$wn in $lo}]
            if {$bus} { set lo [linsert [lsearch -all -inline -not -exact $lo $wn] 0 $wn] }
            lappend chans [dict create up $up lo $lo bus $bus anchors $anchors]
            foreach net [concat $up $lo [list $wn]] {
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

    # Trunks: every pin, every tie net, every net in more than one channel; the sense
    # trunks last, nearest the array, so that the tracks of their nets pass over them.
    set trunks {}
    foreach net $pins {
        if {![dict exists $appear $net]} { error "pin $net connects to no device" }
        lappend trunks $net
    }
    foreach band $bands {
        if {[dict get $band wellnet] ni $trunks} { lappend trunks [dict get $band wellnet] }
    }
    dict for {net where} $appear {
        if {$net ni $trunks && [llength $where] > 1 && [::magic::sense_base $net] eq $net} { lappend trunks $net }
    }
    dict for {net where} $appear {
        if {$net ni $trunks && [llength $where] > 1} { lappend trunks $net }
    }
    # the bus nets' trunks nearest the array, the last named in the bus list nearest:
    # its bus then runs on Metal2 too into its trunk, over no other trunk
    dict for {net h} $busw {
        if {$net in $trunks} {
            set trunks [lsearch -all -inline -not -exact $trunks $net]
            lappend trunks $net
        }
    }
    set ds [dict get [::magic::ruleset] diff_surround]
    set r [::magic::ruleset]
    set mw [expr {[dict get $r contact_size] + 2 * [dict get $r metal_surround]}]
    set tx {}
    set x 0.0
    foreach net $trunks {
        set w [expr {[dict exists $trunkw $net] ? [dict get $trunkw $net] : [::magic::wire_w $wide $net]}]
        dict set tx $net [list $x [expr {$x + $w}]]
        set x [expr {$x + $w + [::magic::d trunk_gap]}]
    }
    set bx0 [::magic::snap [expr {$x - [::magic::d trunk_gap] + [::magic::d group_gap]}]]

    # Place: x of each unit's diffusion within its row; rows and channels bottom-up.
    set unitpos {}
    set tracks {}      ;# {net x0 x1 y0 y1} of every track
    set trunk_y {}     ;# net -> {ymin ymax}
    set bus_y {}       ;# net -> {{y0 y1} ...} of its buses where they meet the trunk
    set y 0.0
    set bx1 $bx0
    set bi 0
    foreach band $bands {
        set kind [dict get $band kind]
        set yb0 $y
        if {$kind eq "p"} { set y [expr {$y + [::magic::d well_margin]}] }
        # group x offsets
        set gx $bx0
        set gxs {}
        foreach grp [dict get $band groups] {
            lappend gxs $gx
            set gw 0
            foreach row [dict get $grp rowlist] {
                set w 0
                foreach u $row { set w [expr {$w + [dict get $u geom dw]}] }
                set w [expr {$w + ([llength $row] - 1) * [::magic::d unit_gap]}]
                set gw [expr {max($gw, $w)}]
            }
            set gx [::magic::snap [expr {$gx + $gw + [::magic::d group_gap]}]]
        }
        set bandx1 [expr {$gx - [::magic::d group_gap]}]
        set bx1 [expr {max($bx1, $bandx1)}]
        set wn [dict get $band wellnet]
        for {set r 0} {$r < [dict get $band nrows]} {incr r} {
            set ch [lindex [dict get $band chans] $r]
            set bus [dict get $ch bus]
            # lower channel: the tie at the bottom (the bus, when the well net is a
            # source net here), source tracks over it
            set tie_y0 $y
            set th [expr {$bus && [dict exists $busw $wn] ? [dict get $busw $wn] : [::magic::d tie_h]}]
            set ty $y
            set lo_tracks {}
            foreach net [dict get $ch lo] {
                set w [expr {$bus && $net eq $wn ? $th : [::magic::wire_w $wide $net]}]
                dict set lo_tracks $net [list $ty [expr {$ty + $w}]]
                set ty [expr {$ty + $w + [::magic::d wire_s]}]
            }
            set dbot [::magic::snap [expr {max($y + $th + [::magic::d tie_to_dev], $ty - [::magic::d wire_s] + [::magic::d lo_clear])}]]
            set rowh 0
            foreach grp [dict get $band groups] {
                foreach u [lindex [dict get $grp rowlist] $r] {
                    set rowh [expr {max($rowh, [dict get $u geom dh])}]
                }
            }
            set dtop [::magic::snap [expr {$dbot + $rowh}]]
            set ty [expr {$dtop + [::magic::d up_clear]}]
            set up_tracks {}
            foreach net [dict get $ch up] {
                set w [::magic::wire_w $wide $net]
                dict set up_tracks $net [list $ty [expr {$ty + $w}]]
                set ty [expr {$ty + $w + [::magic::d wire_s]}]
            }
            set ytop [::magic::snap [expr {max($dtop + [::magic::d up_min], $ty)}]]

            # tie under the lower channel, Metal1 on to the well net's trunk
            set tk [dict get $tx $wn]
            set tie_y1 [expr {$tie_y0 + $th}]
            ::magic::tie [expr {$kind eq "n" ? "psub" : "nwell"}] $bx0 $tie_y0 $bandx1 $tie_y1 [lindex $tk 0]
            ::magic::via via1 [lindex $tk 0] [expr {$tie_y0 + $ds}] [lindex $tk 1] [expr {$tie_y1 - $ds}]
            ::magic::trunk_reach trunk_y $wn $tie_y0 $tie_y1
            if {$bus} {
                # the bus: Metal2 over the tie's Metal1, Metal3 over both, vias all along
                set m2x0 [expr {$wn eq [lindex $trunks end] ? [lindex $tk 0] : $bx0}]
                ::magic::rect metal2 $m2x0 $tie_y0 $bandx1 $tie_y1
                ::magic::via via1 [expr {$bx0 + $ds}] [expr {$tie_y0 + $ds}] [expr {$bandx1 - $ds}] [expr {$tie_y1 - $ds}]
                ::magic::via via2 $bx0 $tie_y0 $bandx1 $tie_y1
                dict lappend bus_y $wn [list $tie_y0 $tie_y1]
            }

            # units, their contact columns and stubs
            set stubs {}
            set anc {}
            set anchors [dict get $ch anchors]
            set gi 0
            foreach grp [dict get $band groups] {
                set ux [lindex $gxs $gi]
                set prev {}
                set seg {}
                set segs {}
                foreach u [lindex [dict get $grp rowlist] $r] {
                    set g [dict get $u geom]
                    set uy [::magic::snap [expr {$dtop - [dict get $g dh]}]]
                    ::magic::place [dict get $u cell] [dict get $u inst] $ux $uy
                    dict set unitpos [dict get $u inst] [dict create x $ux y $uy \
                        dw [dict get $g dw] dh [dict get $g dh] band $bi row $r group [dict get $grp name]]
                    foreach st [dict get $g stripes] {
                        lassign $st sx role
                        set cx [expr {$ux + $sx}]
                        set net [dict get $u $role]
                        set side [expr {$role eq "d" ? "up" : "lo"}]
                        set c0 [expr {$uy + $ds}]
                        set c1 [expr {$uy + [dict get $g dh] - $ds}]
                        set sw [::magic::d stub_w]
                        ::magic::via via1 [expr {$cx - $sw / 2.0}] $c0 [expr {$cx + $sw / 2.0}] $c1
                        if {$role eq "s" && $bus && $net eq $wn} {
                            # a source on the bus: Metal2 stub and the column's Metal1
                            # straight down into it, no via on the way
                            ::magic::vwire metal2 $cx $tie_y0 $c1 $sw
                            ::magic::rect metal1 [expr {$cx - $mw / 2.0}] [expr {$tie_y1 - $ds}] [expr {$cx + $mw / 2.0}] $c0
                        } else {
                            if {$role eq "d"} {
                                lassign [dict get $up_tracks $net] t0 t1
                                ::magic::vwire metal2 $cx $c0 $t1 $sw
                            } else {
                                lassign [dict get $lo_tracks $net] t0 t1
                                ::magic::vwire metal2 $cx $t0 $c1 $sw
                            }
                            ::magic::via via2 [expr {$cx - $sw / 2.0}] $t0 [expr {$cx + $sw / 2.0}] $t1
                        }
                        dict lappend stubs $side.$net $cx
                        if {[dict exists $anchors $net] && [dict get $anchors $net] eq $side
                                && [dict get $u dev] eq [dict get $sense $net]} {
                            dict lappend anc $net $cx
                        }
                    }
                    # gate segments: neighbours with one gate net share a strap
                    if {$prev ne "" && [dict get $prev g] eq [dict get $u g]} {
                        lappend seg [list $u $ux]
                    } else {
                        if {$seg ne ""} { lappend segs $seg }
                        set seg [list [list $u $ux]]
                    }
                    set prev $u
                    set ux [::magic::snap [expr {$ux + [dict get $g dw] + [::magic::d unit_gap]}]]
                }
                if {$seg ne ""} { lappend segs $seg }
                foreach seg $segs {
                    lassign [lindex $seg 0] u0 ux0
                    lassign [lindex $seg end] u1 ux1
                    set g0 [dict get $u0 geom]
                    set g1 [dict get $u1 geom]
                    set gy [expr {$dtop + [dict get $g0 gc_y]}]
                    set gh [dict get $g0 gc_h]
                    set sx0 [expr {$ux0 + [lindex [dict get $g0 gates] 0] - [dict get $g0 gc_hw]}]
                    set sx1 [expr {$ux1 + [lindex [dict get $g1 gates] end] + [dict get $g1 gc_hw]}]
                    # Via1 pad over the first unit's first source column, on the strap
                    set px [expr {$ux0 + [lindex [dict get $g0 stripes] 1 0]}]
                    set sw [::magic::d stub_w]
                    set sx1 [expr {max($sx1, $px + $sw / 2.0)}]
                    ::magic::rect metal1 $sx0 [expr {$gy - $gh / 2.0}] $sx1 [expr {$gy + $gh / 2.0}]
                    set ptop [expr {$gy + $gh / 2.0 + [::magic::d pad_h]}]
                    ::magic::rect metal1 [expr {$px - $sw / 2.0}] [expr {$gy - $gh / 2.0}] [expr {$px + $sw / 2.0}] $ptop
                    ::magic::via via1 [expr {$px - $sw / 2.0}] [expr {$ptop - $sw}] [expr {$px + $sw / 2.0}] $ptop
                    set net [dict get $u0 g]
                    if {[dict exists $sense $net]} { set net [::magic::sense_name $net] }
                    lassign [dict get $up_tracks $net] t0 t1
                    ::magic::vwire metal2 $px [expr {$ptop - $sw}] $t1 $sw
                    ::magic::via via2 [expr {$px - $sw / 2.0}] $t0 [expr {$px + $sw / 2.0}] $t1
                    dict lappend stubs up.$net $px
                }
                incr gi
            }

            # Kelvin taps: the sense track meets its net on the anchor's middle column,
            # whose stub crosses the sense track on its way to the net's own track
            dict for {net side} $anchors {
                set xs [lsort -real [dict get $anc $net]]
                set cx [lindex $xs [expr {[llength $xs] / 2}]]
                set sn [::magic::sense_name $net]
                set tr [expr {$side eq "up" ? $up_tracks : $lo_tracks}]
                lassign [dict get $tr $sn] t0 t1
                set sw [::magic::d stub_w]
                ::magic::via via2 [expr {$cx - $sw / 2.0}] $t0 [expr {$cx + $sw / 2.0}] $t1
                dict lappend stubs $side.$sn $cx
            }

            # tracks, from the trunk (if any) to the last stub; a bus to the band's end
            foreach {side trk} [list up $up_tracks lo $lo_tracks] {
                dict for {net ty01} $trk {
                    lassign $ty01 t0 t1
                    set xs [dict get $stubs $side.$net]
                    set sw [::magic::d stub_w]
                    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $sw / 2.0}]
                    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $sw / 2.0}]
                    if {$side eq "lo" && $bus && $net eq $wn} { set x1 $bandx1 }
                    if {[dict exists $tx $net]} {
                        lassign [dict get $tx $net] k0 k1
                        set x0 $k0
                        ::magic::via via2 $k0 $t0 $k1 $t1
                        ::magic::trunk_reach trunk_y $net $t0 $t1
                    }
                    ::magic::rect metal3 $x0 $t0 $x1 $t1
                    lappend tracks [list $net $x0 $x1 $t0 $t1]
                }
            }
            set y $ytop
        }
        if {$kind eq "p"} {
            set m [::magic::d well_margin]
            ::magic::rect nwell [expr {$bx0 - $m}] $yb0 [expr {$bandx1 + $m}] $y
        }
        set y [expr {$y + [::magic::d band_gap]}]
        incr bi
    }
    set ytop [::magic::snap [expr {$y - [::magic::d band_gap] + [::magic::d pin_len]}]]

    # Trunks. A pin's trunk runs up to the block's top edge; its label sits there, or,
    # for a net with buses, on the trunk midway between its outermost buses, where
    # the current enters. A sense net is labelled on its sense trunk (the voltage its
    # gates see); other nets at the top end of their trunks.
    set labelled {}
    foreach net $trunks {
        lassign [dict get $tx $net] k0 k1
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
        } elseif {$base ne $net || ![dict exists $tx [::magic::sense_name $net]]} {
            ::magic::label $base metal2 $k0 [expr {$y1 - [::magic::d pin_len]}] $k1 $y1
            dict set labelled $base 1
        }
    }
    # nets with no trunk (or whose sense trunk is missing): labelled on one track
    foreach t $tracks {
        lassign $t net x0 x1 t0 t1
        set base [::magic::sense_base $net]
        if {![dict exists $labelled $base] && ![dict exists $tx $net]} {
            dict set labelled $base 1
            ::magic::label $base metal3 $x0 $t0 [expr {min($x1, $x0 + [::magic::d pin_len])}] $t1
        }
    }
    variable bbox
    lassign $bbox x0 y0 x1 y1
    return [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] units $unitpos trunks $tx]
}

proc ::magic::wire_w {wide net} {
    if {[dict exists $wide $net]} { return [dict get $wide $net] }
    return [::magic::d wire_w]
}

proc ::magic::trunk_reach {var net y0 y1} {
    upvar 1 $var ty
    if {[dict exists $ty $net]} {
        lassign [dict get $ty $net] a b
        dict set ty $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    } else {
        dict set ty $net [list $y0 $y1]
    }
}
