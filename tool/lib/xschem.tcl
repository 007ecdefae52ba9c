# xschem writer
namespace eval ::xschem {
    # Write the 3.4.7 file format, which xschem 3.4.x reads and keeps
    variable version {xschem version=3.4.7 file_version=1.2}
    variable kit ihp-sg13g2
    # Set placement pitches in xschem units, multiples of 10 to keep pins on grid
    variable col_pitch 320
    variable row_pitch 260
    # Set stub length to net labels, doubled for drain and source
    variable stub 20
    # The bulk stub must clear the symbol's w/l/ng/m texts, which start 31 units right.
    variable bulk_stub 90
    # Map symbol types of a bench to the element letter their names must start with
    # The kit's MOS symbols add their X to an M name (MIBD becomes XMIBD).
    variable bench_letters {
        vsource V isource I capacitor C resistor R subcircuit X nmos M pmos M
    }
    # Map kit models to symbols, and symbol pins to terminals of the sizes file
    # ::spec::terminals gives each model's terminals in netlist order.
    variable kit_devices {
        sg13_hv_nmos {symbol sg13g2_pr/sg13_hv_nmos.sym pins {D d G g S s B b}}
        sg13_hv_pmos {symbol sg13g2_pr/sg13_hv_pmos.sym pins {D d G g S s B b}}
        pnpMPA       {symbol sg13g2_pr/pnpMPA.sym pins {collector c base b emitter e}}
        rppd         {symbol sg13g2_pr/rppd.sym pins {P p M n}}
        cap_cmim     {symbol sg13g2_pr/cap_cmim.sym pins {c0 p c1 n}}
    }
    # Set text widths per character in xschem units, about 34 times the text size
    variable char_label 11.2
    variable char_small 6.8
    variable char_code 10.2
    # Set line pitch of code text at size 0.3
    variable code_line 18
}

# Find kit's xschem folder
proc ::xschem::kitdir {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "xschem: PDK_ROOT is not set; the kit's symbols and xschemrc are under it"
    }
    set dir [file join $::env(PDK_ROOT) $kit libs.tech xschem]
    if {![file isdirectory $dir]} {
        error "xschem: no xschem folder of kit $kit under PDK_ROOT ($dir)"
    }
    return $dir
}

# Format number to 10 digits
proc ::xschem::num {x} {
    set s [format %.10g $x]
    if {[string first e $s] >= 0} {
        error "xschem: $x is out of the range written in um"
    }
    return $s
}

# Check whole count of device
proc ::xschem::whole {name dev key} {
    set v [dict get $dev $key]
    if {![string is integer -strict $v] || $v < 1} {
        error "device $name: '$key' must be a whole number >= 1, not '$v'"
    }
}

# Write length in um as metres
proc ::xschem::metres {x} {
    return "[num $x]e-6"
}

# Map device sizes to symbol w l ng m
proc ::xschem::mos {name dev} {
    foreach key {nf m} {
        whole $name $dev $key
    }
    return [dict create \
        w "[num [expr {double([dict get $dev wf]) * [dict get $dev nf]}]]u" \
        l "[num [dict get $dev l]]u" \
        ng [dict get $dev nf] \
        m [dict get $dev m]]
}

# Map sizes device to symbol, pins and properties
# The pnp, the resistor and the capacitor take their sizes in metres, as the kit's templates
# do, because the pnp's netlist line and the values these symbols show are computed by Tcl
# expr, which reads no unit suffix. The rppd's body is a property that its netlist line
# puts after the two pins.
proc ::xschem::kit_device {name dev} {
    variable kit_devices
    set model [dict get $dev model]
    if {![dict exists $kit_devices $model]} {
        error "device $name has model '$model', which is none of [join [dict keys $kit_devices] {, }]"
    }
    set kind [dict get $kit_devices $model]
    set pins {}
    dict for {pin key} [dict get $kind pins] {
        lappend pins $pin [dict get $dev $key]
    }
    switch -- $model {
        pnpMPA {
            whole $name $dev m
            set props [list w [metres [dict get $dev w]] l [metres [dict get $dev l]] m [dict get $dev m]]
        }
        rppd {
            set props [list w [metres [dict get $dev w]] l [metres [dict get $dev l]] b 0 m 1 \
                           body [dict get $dev body]]
        }
        cap_cmim {
            set props [list w [metres [dict get $dev w]] l [metres [dict get $dev l]] m 1]
        }
        default {
            set mos [mos $name $dev]
            set props {}
            foreach key {l w ng m} {
                lappend props $key [dict get $mos $key]
            }
        }
    }
    lappend props model $model
    return [dict create symbol [dict get $kind symbol] pins $pins props $props]
}

# Read symbol pins in file order
# The file order is the order of @pinlist in the netlist.
proc ::xschem::sym_pins {symfile} {
    if {![file readable $symfile]} {
        error "xschem: symbol $symfile is missing"
    }
    set fh [open $symfile r]
    set lines [split [read $fh] \n]
    close $fh
    set pins {}
    foreach line $lines {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 props]} continue
        if {![regexp {(?:^|\s)name=(\S+)} $props -> pname]} continue
        lappend pins [list $pname [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {[llength $pins] == 0} {
        error "xschem: symbol $symfile has no pins"
    }
    return $pins
}

# Snap pin coordinate to integer
proc ::xschem::snap {v} {
    set r [expr {round($v)}]
    if {abs($r - $v) > 1e-6} {
        error "xschem: pin coordinate $v is off the integer grid"
    }
    return $r
}

# Put header in version block
# xschem keeps a comment there when it saves the file.
proc ::xschem::header {comment} {
    variable version
    if {[string match {*[\{\}\\]*} $comment]} {
        error "xschem: a comment may not hold braces or backslashes: '$comment'"
    }
    set out "v \{$version\n"
    foreach line [split $comment \n] {
        append out "* $line\n"
    }
    append out "\}\n"
    return $out
}

# Draw a block's schematic and symbol, then netlist and check them
# BLOCK's namespace gives schem_spec, the writer's spec from the sizes. Empty folders
# take the project's, and PICDIR "" skips the picture.
proc ::xschem::block_schematic {block sizes schdir netdir picdir} {
    set root $::abs::root
    if {$sizes eq ""}  { set sizes [file join $root designs $block sizes.tcl] }
    if {$schdir eq ""} { set schdir [file join $root designs $block] }
    if {$netdir eq ""} { set netdir [file join $root build netlist] }
    if {$picdir eq "default"} { set picdir [file join $root build xschem] }

    set sz [::spec::load_sizes $sizes]
    set got [dict get $sz block]
    if {$got ne $block} {
        error "sizes file $sizes: 'block' is '$got', not $block"
    }
    set spec [::${block}::schem_spec $sz $sizes]
    set sch [file join $schdir $block.sch]
    set sym [file join $schdir $block.sym]
    write_sch $sch $spec
    write_sym $sym $spec
    set net [netlist $sch $netdir $block.spice \
        "Generated by `tool/abs schematic $block`: xschem's netlist of [::abs::relpath $sch]; do not edit."]
    check_netlist $net $sz $sizes
    puts "wrote $sch, $sym, $net ([dict size [dict get $sz devices]] devices)"
    if {$picdir ne ""} {
        set svg [svg $sch [file join $picdir $block.svg]]
        puts "wrote $svg"
    }
    return $net
}

# Build the writer's spec of a block
# Each device of the sizes file SZ becomes a kit symbol. Each row of SCHEM_ROWS names its
# groups and its title, from vdd down. A group that no row names gets a row of its own,
# and a device in no group gets the last row.
proc ::xschem::block_spec {sz sizes pin_dirs pin_sides schem_rows} {
    set block [dict get $sz block]
    set cmd "tool/abs schematic $block"
    set rel [::abs::relpath $sizes]

    set devices {}
    dict for {name dev} [dict get $sz devices] {
        if {[catch {kit_device $name $dev} d]} {
            error "sizes file $sizes: $d"
        }
        dict set devices $name $d
    }

    set pins {}
    foreach p [dict get $sz pins] {
        set dir [expr {[dict exists $pin_dirs $p] ? [dict get $pin_dirs $p] : "inout"}]
        set side [expr {[dict exists $pin_sides $p] ? [dict get $pin_sides $p] : ""}]
        lappend pins [list $p $dir $side]
    }

    # Check groups
    set groups [dict get $sz groups]
    set seen {}
    dict for {g names} $groups {
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "sizes file $sizes: group '$g' names device $name, which is not in 'devices'"
            }
            if {[dict exists $seen $name]} {
                error "sizes file $sizes: device $name is in groups '[dict get $seen $name]' and '$g'"
            }
            dict set seen $name $g
        }
    }

    # Build rows in drawing order
    set rows {}
    set done {}
    foreach r $schem_rows {
        lassign $r gs title
        set names {}
        foreach g $gs {
            if {![dict exists $groups $g]} continue
            lappend names {*}[dict get $groups $g]
            lappend done $g
        }
        if {[llength $names]} { lappend rows [list $title $names] }
    }
    dict for {g names} $groups {
        if {$g in $done} continue
        lappend rows [list "group $g" $names]
    }
    set stray {}
    foreach name [dict keys $devices] {
        if {![dict exists $seen $name]} { lappend stray $name }
    }
    if {[llength $stray]} {
        lappend rows [list "in no group" $stray]
    }

    return [dict create \
        block $block \
        comment "Generated by `$cmd` from $rel; do not edit." \
        title "$block: generated by `$cmd` from $rel, do not edit" \
        pins $pins devices $devices rows $rows]
}

# List the sizes that the netlist must hold for a device
# Each comes with a relative tolerance. xschem rounds the pnp's area and perimeter to 4
# digits, so they get 1e-3.
proc ::xschem::netlist_want {dev} {
    switch -- [dict get $dev model] {
        pnpMPA {
            set w [dict get $dev w]
            set l [dict get $dev l]
            return [list a [expr {$w * $l}] 1e-3 p [expr {2.0 * ($w + $l)}] 1e-3 m [dict get $dev m] 0]
        }
        rppd {
            return [list w [dict get $dev w] 1e-6 l [dict get $dev l] 1e-6 b 0 0 m 1 0]
        }
        cap_cmim {
            return [list w [dict get $dev w] 1e-6 l [dict get $dev l] 1e-6 m 1 0]
        }
        default {
            return [list w [expr {double([dict get $dev wf]) * [dict get $dev nf]}] 1e-6 \
                        l [dict get $dev l] 1e-6 ng [dict get $dev nf] 0 m [dict get $dev m] 0]
        }
    }
}

# Check netlist against sizes
# A device that xschem drops or renames fails the command.
proc ::xschem::check_netlist {net sz sizes} {
    set block [dict get $sz block]
    set got [read_subckt $net $block]
    if {[dict get $got ports] ne [dict get $sz pins]} {
        error "netlist $net: .subckt $block ports '[dict get $got ports]', sizes file $sizes pins '[dict get $sz pins]'"
    }
    set gd [dict get $got devices]
    dict for {name dev} [dict get $sz devices] {
        if {![dict exists $gd $name]} {
            error "netlist $net: device $name of $sizes is missing"
        }
        set g [dict get $gd $name]
        foreach t [concat model [::spec::terminals [dict get $dev model]]] {
            if {![dict exists $g $t] || [dict get $g $t] ne [dict get $dev $t]} {
                set have [expr {[dict exists $g $t] ? [dict get $g $t] : ""}]
                error "netlist $net: $name $t is '$have', sizes say '[dict get $dev $t]'"
            }
        }
        foreach {k v tol} [netlist_want $dev] {
            if {abs([dict get $g $k] - $v) > $tol * abs($v)} {
                error "netlist $net: $name $k is [dict get $g $k], sizes say $v"
            }
        }
    }
    if {[dict size $gd] != [dict size [dict get $sz devices]]} {
        error "netlist $net: [dict size $gd] devices, sizes file $sizes has [dict size [dict get $sz devices]]"
    }
}
# Write schematic FILE from SPEC
# SPEC holds comment, title, pins {name dir} in port order, devices and rows {title {names}}
# from top to bottom. A device is {symbol pins {PIN net ...} props {key value ...}}, as
# kit_device makes it.
proc ::xschem::write_sch {file spec} {
    variable col_pitch
    variable row_pitch
    set kitdir [kitdir]
    set devices [dict get $spec devices]

    # Check each device is placed once
    set placed {}
    foreach row [dict get $spec rows] {
        foreach name [lindex $row 1] {
            if {![dict exists $devices $name]} {
                error "xschem: row '[lindex $row 0]' names device $name, which is not in the device list"
            }
            if {$name in $placed} {
                error "xschem: device $name is placed twice"
            }
            lappend placed $name
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $placed} {
            error "xschem: device $name is in no row"
        }
    }

    set out [header [dict get $spec comment]]
    append out "G {}\nK {}\nV {}\nS {}\nE {}\n"
    set nlab 0
    set npin 0

    # Draw title
    set top [expr {-$row_pitch / 2 - 140}]
    append out "T [br [dict get $spec title]] -300 $top 0 0 0.5 0.5 {}\n"

    # Draw block pins
    set y [expr {-$row_pitch / 2 + 20}]
    append out "T {block pins} -320 [expr {$y - 50}] 0 0 0.4 0.4 {layer=4}\n"
    foreach pin [dict get $spec pins] {
        lassign $pin pname dir
        switch -- $dir {
            in    { set sym ipin.sym; set x -220 }
            out   { set sym opin.sym; set x -280 }
            inout { set sym iopin.sym; set x -280 }
            default { error "xschem: pin $pname has direction '$dir'; in, out or inout" }
        }
        incr npin
        append out "C {$sym} $x $y 0 0 [br "name=p$npin lab=$pname"]\n"
        incr y 40
    }

    # Draw device rows
    set maxcols 1
    foreach row [dict get $spec rows] {
        set maxcols [expr {max($maxcols, [llength [lindex $row 1]])}]
    }
    set symcache {}
    set rowy 0
    foreach row [dict get $spec rows] {
        lassign $row rtitle names
        append out "T [br $rtitle] 0 [expr {$rowy - 110}] 0 0 0.4 0.4 {layer=4}\n"
        set x 100
        foreach name $names {
            set dev [dict get $devices $name]
            set sym [dict get $dev symbol]
            if {![dict exists $symcache $sym]} {
                dict set symcache $sym [sym_pins [file join $kitdir $sym]]
            }
            set props "name=$name\n"
            dict for {key value} [dict get $dev props] {
                append props "$key=$value\n"
            }
            append props "spiceprefix=X\n"
            append out "C [br $sym] $x $rowy 0 0 [br $props]\n"
            append out [draw_terminals $name [dict get $dev pins] [dict get $symcache $sym] $x $rowy nlab]
            incr x $col_pitch
        }
        incr rowy $row_pitch
    }

    # Frame the sheet, because xschem sizes a picture by its own estimate of text widths
    # and would cut the text at its edges.
    set fx1 -380
    set fy1 [expr {$top - 60}]
    # Put the right edge past the last column and the titles, at about 34 units a
    # character at text size 1.
    set fx2 [expr {100 + $col_pitch * $maxcols}]
    set fx2 [expr {max($fx2, -300 + 17 * [string length [dict get $spec title]])}]
    foreach row [dict get $spec rows] {
        set fx2 [expr {max($fx2, 13 * [string length [lindex $row 0]] + 20)}]
    }
    set fx2 [expr {($fx2 + 9) / 10 * 10}]
    set fy2 [expr {$rowy - $row_pitch / 2 + 20}]
    foreach {a b c d} [list $fx1 $fy1 $fx2 $fy1  $fx1 $fy2 $fx2 $fy2  $fx1 $fy1 $fx1 $fy2  $fx2 $fy1 $fx2 $fy2] {
        append out "L 2 $a $b $c $d {}\n"
    }
    writefile $file $out
}

# Find side of a device pin
# A pin left of the origin is on the left, one on the middle line on the right.
proc ::xschem::terminal_side {px py} {
    if {$px < 0} {
        return left
    } elseif {$py < 0} {
        return top
    } elseif {$py > 0} {
        return bottom
    }
    return right
}

# Draw terminal stubs and net labels
# A diode's gate is wired to its drain or source instead of getting a second label. NETS
# maps the symbol's pins to nets. NLABVAR counts the labels, which number their instance
# names.
proc ::xschem::draw_terminals {name nets pins x y nlabvar} {
    variable stub
    variable bulk_stub
    upvar 1 $nlabvar nlab
    set out ""
    # Find net and side of each pin
    set side {}
    foreach pin $pins {
        lassign $pin pname px py
        if {![dict exists $nets $pname]} {
            error "xschem: device $name has no net for its pin $pname"
        }
        dict set side $pname [list [dict get $nets $pname] [expr {$x + [snap $px]}] [expr {$y + [snap $py]}] \
                                  [terminal_side $px $py]]
    }

    # Find diode gate tie
    set tie {}
    dict for {pname info} $side {
        lassign $info net px py where
        if {$where ne "left"} continue
        dict for {qname qinfo} $side {
            if {[lindex $qinfo 3] in {top bottom} && [lindex $qinfo 0] eq $net} {
                set tie [list $pname $qname]
                break
            }
        }
    }
    dict for {pname info} $side {
        lassign $info net px py where
        set lab "lab=$net"
        switch -- $where {
            left {
                set x2 [expr {$px - $stub}]
                append out "N $px $py $x2 $py [br $lab]\n"
                if {[llength $tie] && [lindex $tie 0] eq $pname} {
                    # Wire diode gate to tied stub
                    lassign [dict get $side [lindex $tie 1]] - qx qy qwhere
                    set jy [expr {$qwhere eq "top" ? $qy - $stub : $qy + $stub}]
                    append out "N $x2 $py $x2 $jy [br $lab]\n"
                    append out "N $x2 $jy $qx $jy [br $lab]\n"
                    continue
                }
                set lx $x2; set ly $py; set flip 0
            }
            top - bottom {
                # Draw two segments so that a diode wire meets this stub at an end point.
                set dir [expr {$where eq "top" ? -1 : 1}]
                set ym [expr {$py + $dir * $stub}]
                set ly [expr {$py + $dir * 2 * $stub}]
                append out "N $px $py $px $ym [br $lab]\n"
                append out "N $px $ym $px $ly [br $lab]\n"
                set lx $px; set flip 1
            }
            right {
                set lx [expr {$px + $bulk_stub}]; set ly $py; set flip 1
                append out "N $px $py $lx $ly [br $lab]\n"
            }
        }
        incr nlab
        append out "C {lab_pin.sym} $lx $ly 0 $flip [br "name=l$nlab sig_type=std_logic lab=$net"]\n"
    }
    return $out
}

# Write block symbol FILE
# Inputs go left and outputs right. An inout pin goes on the side SPEC gives, left by default.
proc ::xschem::write_sym {file spec} {
    set block [dict get $spec block]
    set sides {left {} right {} top {} bottom {}}
    foreach pin [dict get $spec pins] {
        lassign $pin pname dir side
        if {$side eq ""} {
            set side [expr {$dir eq "out" ? "right" : "left"}]
        }
        if {![dict exists $sides $side]} {
            error "xschem: pin $pname has side '$side'; left, right, top or bottom"
        }
        dict lappend sides $side [list $pname $dir]
    }

    # Size box from pin counts
    set nv [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set nh [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set hh [expr {max(40, 10 * ($nv + 1))}]
    set hw [expr {max(120, 40 * ($nh + 1))}]
    set hh [expr {($hh + 9) / 10 * 10}]

    set out [header [dict get $spec comment]]
    append out "G {}\n"
    append out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    append out "L 4 [expr {-$hw}] [expr {-$hh}] $hw [expr {-$hh}] {}\n"
    append out "L 4 [expr {-$hw}] $hh $hw $hh {}\n"
    append out "L 4 [expr {-$hw}] [expr {-$hh}] [expr {-$hw}] $hh {}\n"
    append out "L 4 $hw [expr {-$hh}] $hw $hh {}\n"
    # Place pins on each side
    set geom {}
    foreach side {left right top bottom} {
        set list [dict get $sides $side]
        set n [llength $list]
        set i 0
        foreach p $list {
            lassign $p pname dir
            # Space pins 20 apart, centred on the side
            set off [expr {round(($i - ($n - 1) / 2.0) * 20)}]
            switch -- $side {
                left   { dict set geom $pname [list $dir [expr {-$hw - 20}] $off [expr {-$hw}] $off [expr {-$hw + 5}] [expr {$off - 6}] {}] }
                right  { dict set geom $pname [list $dir [expr {$hw + 20}] $off $hw $off [expr {$hw - 5}] [expr {$off - 6}] {}] }
                top    { dict set geom $pname [list $dir $off [expr {-$hh - 20}] $off [expr {-$hh}] $off [expr {-$hh + 3}] {hcenter=true}] }
                bottom { dict set geom $pname [list $dir $off [expr {$hh + 20}] $off $hh $off [expr {$hh - 15}] {hcenter=true}] }
            }
            incr i
        }
    }

    # Write pin boxes in port order, because xschem's @pinlist follows the order of the B 5 lines.
    foreach pin [dict get $spec pins] {
        set pname [lindex $pin 0]
        lassign [dict get $geom $pname] dir px py ex ey tx ty tprops
        # Flip right-side names to end at the box edge
        set tflip [expr {$px > $ex ? 1 : 0}]
        append out "L 4 $px $py $ex $ey {}\n"
        append out "B 5 [expr {$px - 2.5}] [expr {$py - 2.5}] [expr {$px + 2.5}] [expr {$py + 2.5}] [br "name=$pname dir=$dir"]\n"
        append out "T [br $pname] $tx $ty 0 $tflip 0.2 0.2 [br $tprops]\n"
    }
    # Draw cell and instance names
    append out "T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}\n"
    append out "T {@name} [expr {-$hw}] [expr {-$hh - 20}] 0 0 0.2 0.2 {}\n"
    writefile $file $out
}

# Find xschem's devices library
proc ::xschem::devdir {} {
    set exe [auto_execok xschem]
    if {$exe eq ""} {
        error "xschem: the xschem program is not installed (not on PATH)"
    }
    set prefix [file dirname [file dirname [file normalize [lindex $exe 0]]]]
    set dir [file join $prefix share xschem xschem_library devices]
    if {![file isdirectory $dir]} {
        error "xschem: no devices library beside the xschem program ($dir)"
    }
    return $dir
}

# Read symbol type and template keys
proc ::xschem::sym_props {symfile} {
    foreach rec [records $symfile] {
        if {[lindex $rec 0] eq "K"} {
            set props [parse_props [lindex $rec 1]]
            set keys {}
            if {[dict exists $props template]} {
                set keys [dict keys [parse_props [dict get $props template]]]
            }
            set type [expr {[dict exists $props type] ? [dict get $props type] : ""}]
            return [dict create type $type keys $keys]
        }
    }
    error "xschem: symbol $symfile has no K block"
}

# Find drawing box of symbol
proc ::xschem::sym_box {symfile} {
    set xs {0}
    set ys {0}
    foreach rec [records $symfile] {
        set fields [lrange $rec 1 end]
        switch -- [lindex $rec 0] {
            L - B {
                lassign $fields - x1 y1 x2 y2
                lappend xs $x1 $x2
                lappend ys $y1 $y2
            }
            A {
                lassign $fields - cx cy r
                lappend xs [expr {$cx - $r}] [expr {$cx + $r}]
                lappend ys [expr {$cy - $r}] [expr {$cy + $r}]
            }
            P {
                foreach {x y} [lrange $fields 2 end-1] {
                    lappend xs $x
                    lappend ys $y
                }
            }
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Escape field for the file
# xschem reads a backslash, an opening brace or a closing brace after a backslash as itself.
proc ::xschem::fesc {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# Quote property value
proc ::xschem::qval {text} {
    return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
}

# Find what xschem would change in TEXT
# xschem drops a carriage return, a NUL and the blanks that end a line, and hands a value
# that starts with tcleval( to Tcl. It also replaces @KEY or %KEY by the property KEY of the
# instance or its symbol template when a blank, ;, @, % or backslash or the end follows.
# No escape stops that, so such text is refused.
proc ::xschem::unholdable {text keys} {
    if {[regexp {[\r\0]} $text]} {
        return "it holds a carriage return or a NUL, which xschem drops"
    }
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {[ \t]$} $line]} {
            return "line $n ends in blanks, which xschem drops"
        }
    }
    if {[string match tcleval(* $text]} {
        return "it starts with tcleval(, which xschem runs through Tcl"
    }
    foreach key $keys {
        if {[regexp "\[@%\]${key}(\[ \\t\\n;@%\\\\\]|\$)" $text hit]} {
            return "it holds '[string trimright $hit " \t\n;@%\\"]', which xschem replaces by the property $key"
        }
    }
    return ""
}

# Make path relative to folder
# The result starts with ./ or ../, which xschem reads from its working folder.
proc ::xschem::relpath {file dir} {
    set f [file split [file normalize $file]]
    set d [file split [file normalize $dir]]
    set i 0
    while {$i < [llength $d] && $i < [llength $f] - 1 && [lindex $d $i] eq [lindex $f $i]} {
        incr i
    }
    set up [lrepeat [expr {[llength $d] - $i}] ..]
    if {[llength $up] == 0} { set up . }
    return [join [concat $up [lrange $f $i end]] /]
}

# Find side of pin
# A pin is on the side where it lies farthest out, relative to the spread of all pins, so
# a source with its pins in one column has them on top and bottom.
proc ::xschem::pin_side {pins px py} {
    set hw 0
    set hh 0
    foreach p $pins {
        set hw [expr {max($hw, abs([lindex $p 1]))}]
        set hh [expr {max($hh, abs([lindex $p 2]))}]
    }
    set rx [expr {$hw > 0 ? abs($px) / double($hw) : 0}]
    set ry [expr {$hh > 0 ? abs($py) / double($hh) : 0}]
    if {$rx >= $ry && $rx > 0} {
        return [expr {$px < 0 ? "left" : "right"}]
    }
    return [expr {$py < 0 ? "top" : "bottom"}]
}

# Read bench instance
# The result holds the symbol as the .sch names it, the pins {name x y side net} and the
# property lines. A symbol is one of xschem's devices library, a block symbol file or a
# kit symbol such as sg13g2_pr/sg13_hv_pmos.sym, named relative to the kit's xschem folder.
# A net may be an inner node of a block, such as xdut.no, which ngspice connects to the
# flattened node of that name.
proc ::xschem::bench_instance {name inst schdir devdir} {
    variable bench_letters
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "xschem: bench instance name '$name' is not a plain name"
    }
    foreach key [dict keys $inst] {
        if {$key ni {symbol pins props}} {
            error "xschem: instance $name has the key '$key'; symbol, pins and props are read"
        }
    }
    foreach key {symbol pins} {
        if {![dict exists $inst $key]} {
            error "xschem: instance $name has no '$key'"
        }
    }
    set sym [dict get $inst symbol]
    set props [expr {[dict exists $inst props] ? [dict get $inst props] : {}}]

    # Find symbol file
    set kit 0
    if {[file tail $sym] eq $sym && [file exists [file join $devdir $sym]]} {
        set path [file join $devdir $sym]
        set ref $sym
        set block 0
    } elseif {[file extension $sym] eq ".sym" && [file readable $sym]} {
        set path $sym
        set sch "[file rootname $sym].sch"
        if {![file readable $sch]} {
            error "xschem: instance $name: block symbol $sym has no schematic [file tail $sch] beside it"
        }
        set ref [relpath $sym $schdir]
        set block 1
    } elseif {[file pathtype $sym] eq "relative" && [file tail $sym] ne $sym
              && [file exists [file join [kitdir] $sym]]} {
        set path [file join [kitdir] $sym]
        set ref $sym
        set block 0
        set kit 1
    } else {
        error "xschem: instance $name: symbol $sym is missing (neither a block symbol file, nor in xschem's devices library, nor a kit symbol)"
    }
    if {[catch {list [sym_pins $path] [sym_props $path] [sym_box $path]} got]} {
        error "xschem: instance $name: [regsub {^xschem: } $got {}]"
    }
    lassign $got pins sp box
    set type [dict get $sp type]
    if {![dict exists $bench_letters $type]} {
        error "xschem: instance $name: symbol $sym has type '$type'; a bench takes [join [dict keys $bench_letters] {, }]"
    }
    set letter [dict get $bench_letters $type]
    if {![string equal -nocase [string index $name 0] $letter]} {
        error "xschem: instance $name: a $type needs a name that starts with $letter"
    }

    # Match pins to nets
    set nets [dict get $inst pins]
    if {[llength $nets] % 2} {
        error "xschem: instance $name: pins must be pairs of pin and net, not '$nets'"
    }
    set names [lmap p $pins {lindex $p 0}]
    dict for {pname net} $nets {
        if {$pname ni $names} {
            error "xschem: instance $name: symbol $sym has no pin '$pname' (its pins: [join $names {, }])"
        }
        if {![regexp {^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)*$} $net]} {
            error "xschem: instance $name: net '$net' of pin $pname is neither a plain name nor an inner node such as xdut.no"
        }
    }
    set out {}
    foreach p $pins {
        lassign $p pname px py
        if {![dict exists $nets $pname]} {
            error "xschem: instance $name has no net for its pin $pname"
        }
        set side [expr {$kit ? [terminal_side $px $py] : [pin_side $pins $px $py]}]
        lappend out [list $pname [snap $px] [snap $py] $side [dict get $nets $pname]]
    }

    # Check properties
    if {[llength $props] % 2} {
        error "xschem: instance $name: props must be pairs of key and value, not '$props'"
    }
    foreach key {value w l} {
        if {!$block && $key in [dict get $sp keys] && ![dict exists $props $key]} {
            error "xschem: instance $name has no $key, so the symbol's default would be netlisted"
        }
    }
    set keys [lsort -unique [concat name [dict keys $props] [dict get $sp keys]]]
    set lines [list "name=$name"]
    dict for {key value} $props {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key] || $key eq "name"} {
            error "xschem: instance $name: '$key' is not a property key a bench can set"
        }
        set why [unholdable $value $keys]
        if {$why ne ""} {
            error "xschem: instance $name: property $key cannot be written, because $why"
        }
        lappend lines "$key=[qval $value]"
    }
    return [dict create name $name ref $ref block $block kit $kit pins $out lines $lines box $box]
}

# Draw pin stub and its label
# Net 0 gets a ground symbol unless its stub points up. USEDVAR holds the instance names
# in lower case, and the label takes the next free name l1, l2 and so on after NLABVAR.
proc ::xschem::bench_stub {px py side net len usedvar nlabvar} {
    upvar 1 $usedvar used $nlabvar nlab
    switch -- $side {
        left   { set x2 [expr {$px - $len}]; set y2 $py; set flip 0 }
        right  { set x2 [expr {$px + $len}]; set y2 $py; set flip 1 }
        top    { set x2 $px; set y2 [expr {$py - $len}]; set flip 1 }
        bottom { set x2 $px; set y2 [expr {$py + $len}]; set flip 1 }
    }
    set out "N $px $py $x2 $y2 [br lab=$net]\n"
    while {[dict exists $used l[incr nlab]]} {}
    dict set used l$nlab 1
    if {$net eq "0" && $side ne "top"} {
        append out "C {gnd.sym} $x2 $y2 0 0 [br "name=l$nlab lab=0"]\n"
    } else {
        append out "C {lab_pin.sym} $x2 $y2 0 $flip [br "name=l$nlab sig_type=std_logic lab=$net"]\n"
    }
    return $out
}

# Get stub length of a bench part's pin
# A kit MOS's bulk stub clears the symbol's texts, as in a block schematic.
proc ::xschem::part_stub {part side} {
    variable stub
    variable bulk_stub
    if {[dict get $part kit] && $side eq "right"} {
        return $bulk_stub
    }
    return [expr {2 * $stub}]
}

# Write bench schematic FILE from SPEC
# SPEC holds comment, title, instances {name {symbol pins props}} and code {name text}, both
# in drawing order. A block symbol is named relative to FILE's folder. A kit MOS is drawn
# as in a block schematic, gate left, bulk right, drain and source below and above.
proc ::xschem::write_bench {file spec} {
    variable stub
    variable char_label
    variable char_small
    variable char_code
    variable code_line
    foreach key {comment title instances code} {
        if {![dict exists $spec $key]} {
            error "xschem: bench spec has no '$key'"
        }
    }
    set schdir [file dirname [file normalize $file]]
    set devdir [devdir]
    set title [dict get $spec title]

    # Read instances and code blocks
    set codekeys [lsort -unique [concat name value [dict get [sym_props [file join $devdir code_shown.sym]] keys]]]
    set used {}
    set blocks {}
    set parts {}
    dict for {name inst} [dict get $spec instances] {
        if {[dict exists $used [string tolower $name]]} {
            error "xschem: instance $name is named twice"
        }
        dict set used [string tolower $name] 1
        set d [bench_instance $name $inst $schdir $devdir]
        if {[dict get $d block]} { lappend blocks $d } else { lappend parts $d }
    }
    dict for {name text} [dict get $spec code] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "xschem: code block name '$name' is not a plain name"
        }
        if {[dict exists $used [string tolower $name]]} {
            error "xschem: code block $name has the name of an instance"
        }
        dict set used [string tolower $name] 1
        set why [unholdable $text $codekeys]
        if {$why ne ""} {
            error "xschem: code block $name cannot be written, because $why"
        }
    }

    set out [header [dict get $spec comment]]
    append out "G {}\nK {}\nV {}\nS {}\nE {}\n"
    set nlab 0
    set xmin 0; set xmax 0; set ymin 0; set ymax 0

    # Draw blocks in a column at x 0
    set leftnets {}
    set rightnets {}
    set y 0
    set first 1
    foreach b $blocks {
        set ys [lmap p [dict get $b pins] {lindex $p 2}]
        if {!$first} {
            set y [expr {$ymax + $stub + 120 - [tcl::mathfunc::min {*}$ys]}]
        }
        set first 0
        append out "C [br [fesc [dict get $b ref]]] 0 $y 0 0 \{[fesc [join [dict get $b lines] \n]]\n\}\n"
        lassign [dict get $b box] bx1 by1 bx2 by2
        set xmin [expr {min($xmin, $bx1)}]
        set xmax [expr {max($xmax, $bx2)}]
        set ymin [expr {min($ymin, $y + $by1 - 30)}]
        set ymax [expr {max($ymax, $y + $by2)}]
        foreach p [dict get $b pins] {
            lassign $p pname px py side net
            set py [expr {$y + $py}]
            append out [bench_stub $px $py $side $net $stub used nlab]
            set width [expr {$char_label * [string length $net]}]
            switch -- $side {
                left  { lappend leftnets $net; set xmin [expr {min($xmin, $px - $stub - $width)}] }
                right { lappend rightnets $net; set xmax [expr {max($xmax, $px + $stub + $width)}] }
                default { set xmax [expr {max($xmax, $px + $width)}] }
            }
            set ymin [expr {min($ymin, $py - $stub - 20)}]
            set ymax [expr {max($ymax, $py + $stub + 20)}]
        }
    }

    # Place each other instance on the side that holds more of its nets
    set left {}
    set right {}
    foreach d $parts {
        set nl 0; set nr 0
        foreach p [dict get $d pins] {
            set net [lindex $p 4]
            if {$net in $leftnets} { incr nl }
            if {$net in $rightnets} { incr nr }
        }
        set toleft [expr {$nl > $nr || ($nl == $nr && [llength $left] <= [llength $right])}]
        # Keep the two sides within one part of each other
        if {$toleft && [llength $left] > [llength $right] + 1} { set toleft 0 }
        if {!$toleft && [llength $right] > [llength $left] + 1} { set toleft 1 }
        if {$toleft} { lappend left $d } else { lappend right $d }
    }

    # Draw sources and passives around the blocks
    set lcursor [expr {$xmin - 60}]
    set rcursor [expr {$xmax + 60}]
    foreach side {left right} {
        foreach d [set $side] {
            set pins [dict get $d pins]
            # Turn a two-pin part upside down when its first pin alone is on ground
            set rot 0
            if {[llength $pins] == 2 && [lindex $pins 0 4] eq "0" && [lindex $pins 1 4] ne "0"
                    && [lindex $pins 0 3] eq "top" && [lindex $pins 1 3] eq "bottom"} {
                set rot 2
            }
            # Find extents left and right of the origin, with the texts on the far side when turned
            set chars [string length [dict get $d name]]
            foreach line [dict get $d lines] {
                set chars [expr {max($chars, [string length $line])}]
            }
            set text [expr {20 + $char_small * $chars}]
            set label 0
            set sidel 0
            set sider 0
            foreach p $pins {
                lassign $p pname px - pside net
                set width [expr {$char_label * [string length $net] + 10}]
                switch -- $pside {
                    left  { set sidel [expr {max($sidel, -$px + [part_stub $d $pside] + $width)}] }
                    right { set sider [expr {max($sider, $px + [part_stub $d $pside] + $width)}] }
                    default { set label [expr {max($label, $px + $width)}] }
                }
            }
            lassign [dict get $d box] bx1 - bx2
            if {$rot == 0} {
                set extl [expr {max(-$bx1, $sidel)}]
                set extr [expr {max($text, $label, $bx2, $sider)}]
            } else {
                set extl [expr {max($text, $bx2)}]
                set extr [expr {max($label, -$bx1)}]
            }
            if {$side eq "left"} {
                set x [expr {int(floor(($lcursor - $extr) / 10.0)) * 10}]
                set lcursor [expr {$x - $extl - 40}]
                set xmin [expr {min($xmin, $x - $extl)}]
            } else {
                set x [expr {int(ceil(($rcursor + $extl) / 10.0)) * 10}]
                set rcursor [expr {$x + $extr + 40}]
                set xmax [expr {max($xmax, $x + $extr)}]
            }
            append out "C [br [fesc [dict get $d ref]]] $x 0 $rot 0 \{[fesc [join [dict get $d lines] \n]]\n\}\n"
            foreach p $pins {
                lassign $p pname px py pside net
                if {$rot == 2} {
                    set px [expr {-$px}]; set py [expr {-$py}]
                    set pside [dict get {top bottom bottom top left right right left} $pside]
                }
                append out [bench_stub [expr {$x + $px}] $py $pside $net [part_stub $d $pside] used nlab]
                set ymin [expr {min($ymin, $py - 2 * $stub - 20)}]
                set ymax [expr {max($ymax, $py + 2 * $stub + 20)}]
            }
        }
    }

    # Draw code blocks in a row below
    set x [expr {int(floor($xmin / 10.0)) * 10}]
    set cy [expr {int(ceil(($ymax + 120) / 10.0)) * 10}]
    set bottom $cy
    dict for {name text} [dict get $spec code] {
        set chars [string length $name]
        set lines [split $text \n]
        foreach line $lines {
            set chars [expr {max($chars, [string length [string map {\t "        "} $line]])}]
        }
        append out "C {code_shown.sym} $x $cy 0 0 \{[fesc "name=$name\nvalue=[qval $text]"]\n\}\n"
        set x [expr {$x + int(ceil((15 + $char_code * $chars + 60) / 10.0)) * 10}]
        set bottom [expr {max($bottom, $cy + 20 + $code_line * [llength $lines])}]
    }
    set xmax [expr {max($xmax, $x)}]

    # Draw title and frame
    set ty [expr {int(floor(($ymin - 80) / 10.0)) * 10}]
    set fx1 [expr {int(floor(($xmin - 40) / 10.0)) * 10}]
    append out "T [br $title] [expr {$fx1 + 40}] $ty 0 0 0.5 0.5 {}\n"
    set fx2 [expr {max($xmax, $fx1 + 40 + 17 * [string length $title]) + 40}]
    set fx2 [expr {int(ceil($fx2 / 10.0)) * 10}]
    set fy1 [expr {$ty - 40}]
    set fy2 [expr {int(ceil(($bottom + 40) / 10.0)) * 10}]
    foreach {a b c d} [list $fx1 $fy1 $fx2 $fy1  $fx1 $fy2 $fx2 $fy2  $fx1 $fy1 $fx1 $fy2  $fx2 $fy1 $fx2 $fy2] {
        append out "L 2 $a $b $c $d {}\n"
    }
    writefile $file $out
}

# Brace field, because xschem reads no bare word
proc ::xschem::br {text} {
    if {[string match {*[\{\}]*} $text]} {
        error "xschem: a field may not hold braces: '$text'"
    }
    return "\{$text\}"
}

proc ::xschem::writefile {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Run xschem with kit's xschemrc
# xschem exits with 0 even when its rc file fails, so its output is also searched for errors.
proc ::xschem::run {args} {
    if {[auto_execok xschem] eq ""} {
        error "xschem: the xschem program is not installed (not on PATH)"
    }
    set rc [file join [kitdir] xschemrc]
    if {![file readable $rc]} {
        error "xschem: the kit's xschemrc is missing ($rc)"
    }
    # Create ~/.xschem, because xschem stops without it and CI has an empty HOME.
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "xschem: HOME is not set"
    }
    file mkdir [file join $::env(HOME) .xschem]
    # Set PDK to this kit, because the kit's xschemrc takes its model and DRC paths from PDK.
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) $::xschem::kit
    try {
        # -r keeps stdout and stderr open when they are pipes; without it xschem prints nothing.
        set status [catch {exec xschem -r --rcfile $rc {*}$args </dev/null 2>@1} output]
    } finally {
        if {$saved eq ""} { unset ::env(PDK) } else { set ::env(PDK) $saved }
    }
    if {$status} {
        error "xschem failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|can not|cannot|not found|fatal|skipping|missing fields} $line]} {
            error "xschem reported: $line\n(full output:\n$output)"
        }
    }
    return $output
}

# Netlist SCH as a .subckt
# Keep lvs_netlist 0, because the kit's lvs_format writes MOS elements ("MM1 ...") but its
# ngspice models define sg13_hv_nmos and sg13_hv_pmos as subcircuits, which need the X
# prefix ("XM1 ..."). xschem 3.4.7 has no top_subckt, so top_is_subckt makes the top
# level a .subckt.
proc ::xschem::netlist {sch dir file {header ""}} {
    if {![file readable $sch]} {
        error "xschem: schematic $sch is missing"
    }
    file mkdir $dir
    set net [file join $dir $file]
    file delete $net
    run -n -s -q -x --tcl {set undo_type memory; set top_is_subckt 1; set lvs_netlist 0} \
        -o [file normalize $dir] -N $file [file normalize $sch]
    if {![file exists $net] || [file size $net] == 0} {
        error "xschem: netlisting $sch wrote no netlist at $net"
    }
    set cell [file rootname [file tail $sch]]
    set fh [open $net r]
    set text [read $fh]
    close $fh
    if {![regexp -line -nocase "^\\.subckt\\s+${cell}(\\s|\$)" $text]} {
        error "xschem: netlist $net has no .subckt $cell"
    }
    if {$header ne ""} {
        writefile $net "* $header\n$text"
    }
    return $net
}

# Undo escapes of a field
proc ::xschem::unescape {text} {
    regsub -all {\\([\\{}])} $text {\1} text
    return $text
}

# Read records of schematic or symbol
# Each record is its letter and its fields, a braced field with its escapes undone.
proc ::xschem::records {file} {
    if {![file readable $file]} {
        error "xschem: $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    set i 0
    while {[regexp -indices -start $i {\A\s*(\S)} $text -> m]} {
        set i [expr {[lindex $m 1] + 1}]
        set rec [list [string index $text [lindex $m 0]]]
        while {[regexp -indices -start $i {\A[ \t]*(\S)} $text -> f]} {
            set i [lindex $f 0]
            if {[string index $text $i] eq "\{"} {
                if {![regexp -indices -start [expr {$i + 1}] {\A(?:[^\\{}]|\\.)*\}} $text g]} {
                    error "xschem: $file: a field at character $i is not closed"
                }
                lappend rec [unescape [string range $text [expr {$i + 1}] [expr {[lindex $g 1] - 1}]]]
                set i [expr {[lindex $g 1] + 1}]
            } else {
                regexp -indices -start $i {\A\S+} $text g
                lappend rec [string range $text {*}$g]
                set i [expr {[lindex $g 1] + 1}]
            }
        }
        lappend out $rec
    }
    return $out
}

# Parse key=value properties
# A quoted value may hold blanks, and a backslash takes the next character as it is.
proc ::xschem::parse_props {text} {
    set props {}
    set i 0
    while {[regexp -indices -start $i {\A[\s;]*([^\s=;]+)=} $text m key]} {
        set k [string range $text {*}$key]
        set i [expr {[lindex $m 1] + 1}]
        if {[regexp -indices -start $i {\A"((?:[^"\\]|\\.)*)"} $text m v]} {
            regsub -all {\\(.)} [string range $text {*}$v] {\1} value
        } elseif {[regexp -indices -start $i {\A(?:[^\s;\\]|\\.)*} $text m]} {
            regsub -all {\\(.)} [string range $text {*}$m] {\1} value
        }
        dict set props $k $value
        set i [expr {[lindex $m 1] + 1}]
    }
    if {[string trim [string range $text $i end] " \t\n;"] ne ""} {
        error "xschem: properties not read from '[string range $text $i end]'"
    }
    return $props
}

# Quote text for a regular expression
proc ::xschem::requote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&} text
    return $text
}

# Netlist bench SCH as a top-level deck
# xschem runs in SCH's folder, because the bench names a block symbol by a path that starts
# with ./ or ../ and xschem reads such a path from its working folder. HEADER becomes the
# deck's title line. Each code block must reach the deck as written.
proc ::xschem::netlist_bench {sch dir file header} {
    if {![file readable $sch]} {
        error "xschem: schematic $sch is missing"
    }
    if {[string trim $header] eq "" || [string match "*\n*" $header]} {
        error "xschem: the deck's title line must be one line of text, not '$header'"
    }
    set schdir [file dirname [file normalize $sch]]
    set records [records $sch]
    file mkdir $dir
    set net [file join $dir $file]
    file delete $net
    set output [run -n -s -q -x \
        --tcl "set undo_type memory; set top_is_subckt 0; set lvs_netlist 0; [list cd $schdir]" \
        -o [file normalize $dir] -N $file [file normalize $sch]]
    # Fail on warnings and on a schematic xschem could not open, which it reports without error
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|unable to} $line]} {
            error "xschem warned while netlisting $sch: $line\n(full output:\n$output)"
        }
    }
    if {![file exists $net] || [file size $net] == 0} {
        error "xschem: netlisting $sch wrote no deck at $net"
    }
    set fh [open $net r]
    set text [read $fh]
    close $fh

    # Check deck
    if {![regexp {\n\.end\s*$} $text]} {
        error "xschem: deck $net does not end in .end"
    }
    set cell [file rootname [file tail $sch]]
    if {[regexp -line -nocase "^\\.subckt\\s+[requote $cell](\\s|\$)" $text]} {
        error "xschem: deck $net is a .subckt $cell, not a top-level deck"
    }
    foreach rec $records {
        if {[lindex $rec 0] ne "C"} continue
        set sym [lindex $rec 1]
        set props [parse_props [lindex $rec 6]]
        set name [expr {[dict exists $props name] ? [dict get $props name] : "?"}]
        if {[regexp {^\.\.?/} $sym]} {
            set block [file rootname [file tail $sym]]
            if {![regexp -indices -line -nocase "^\\.subckt\\s+[requote $block](\\s.*)?\$" $text head]} {
                error "xschem: deck $net has no .subckt $block for instance $name"
            }
            set start [expr {[lindex $head 1] + 1}]
            set end [string first "\n.ends" $text $start]
            set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
            if {![regexp -line {^[^*\s]} $body]} {
                error "xschem: deck $net has an empty .subckt $block for instance $name"
            }
        }
        if {[file tail $sym] in {code_shown.sym code.sym}} {
            set value [expr {[dict exists $props value] ? [dict get $props value] : ""}]
            if {[string first "\n$value\n" $text] < 0} {
                error "xschem: code block $name of $sch did not reach $net as written"
            }
        }
    }
    writefile $net "$header\n$text"
    return $net
}

# Draw SCH as SVG, because PNG needs an X server
# xschem runs in SCH's folder to find a bench's block symbol.
proc ::xschem::svg {sch svg} {
    file mkdir [file dirname $svg]
    file delete $svg
    set schdir [file dirname [file normalize $sch]]
    run -x -q --tcl "set dark_colorscheme 0; [list cd $schdir]" --svg --plotfile [file normalize $svg] [file normalize $sch]
    if {![file exists $svg] || [file size $svg] == 0} {
        error "xschem: no picture written at $svg"
    }
    return $svg
}

# Convert SPICE length to um
proc ::xschem::um {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> v sfx]} {
        error "not a SPICE number: '$text'"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 "" 1} [string tolower $sfx]]
    return [expr {$v * $scale * 1e6}]
}

# Parse .subckt NAME of netlist
# A MOS gives model d g s b w l ng m, a pnpMPA model c b e a p m, an rppd model p n body
# w l b m and a cap_cmim model p n w l m, with lengths in um and areas in um2. A device
# line that cannot be read is an error, not a skip.
proc ::xschem::read_subckt {file name} {
    if {![file readable $file]} {
        error "netlist $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    # Join continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set devices {}
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set w0 [string tolower [lindex $words 0]]
        if {$w0 eq ".subckt"} {
            if {[lindex $words 1] eq $name} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {$w0 eq ".ends"} { set inside 0; continue }
        if {[string index $w0 0] in {x m}} {
            set params {}
            set pos {}
            foreach w [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]+)=(.*)$} $w -> k v]} {
                    dict set params [string tolower $k] $v
                } else {
                    lappend pos $w
                }
            }
            set model [lindex $pos end]
            if {[dict exists $::spec::device_kinds $model]} {
                set nodes [::spec::terminals $model]
            } else {
                set nodes {d g s b}
            }
            if {[llength $pos] != [llength $nodes] + 1} {
                error "netlist $file: device line not read (want [llength $nodes] nets and a model): $line"
            }
            switch -- $model {
                pnpMPA   { set keys {a p m} }
                rppd     { set keys {w l b m} }
                cap_cmim { set keys {w l m} }
                default  { set keys {w l ng m} }
            }
            foreach k $keys {
                if {![dict exists $params $k]} {
                    error "netlist $file: device line has no $k=: $line"
                }
            }
            # Strip the X that xschem's spiceprefix adds
            set dname [lindex $words 0]
            if {[string match -nocase x* $dname]} { set dname [string range $dname 1 end] }
            set dev [dict create model $model]
            foreach node $nodes net [lrange $pos 0 end-1] {
                dict set dev $node $net
            }
            foreach k $keys {
                set v [dict get $params $k]
                switch -- $k {
                    w - l - p { set v [um $v] }
                    a { set v [expr {[um $v] * 1e6}] }
                }
                dict set dev $k $v
            }
            dict set devices $dname $dev
            continue
        }
        if {[string index $w0 0] eq "."} continue
        error "netlist $file: line not read inside .subckt $name: $line"
    }
    if {!$found} {
        error "netlist $file has no .subckt $name"
    }
    return [dict create ports $ports devices $devices]
}
