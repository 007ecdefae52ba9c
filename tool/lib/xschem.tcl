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

# Map device sizes to symbol w l ng m
proc ::xschem::mos {name dev} {
    foreach key {nf m} {
        set v [dict get $dev $key]
        if {![string is integer -strict $v] || $v < 1} {
            error "device $name: '$key' must be a whole number >= 1, not '$v'"
        }
    }
    return [dict create \
        w "[num [expr {double([dict get $dev wf]) * [dict get $dev nf]}]]u" \
        l "[num [dict get $dev l]]u" \
        ng [dict get $dev nf] \
        m [dict get $dev m]]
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
    set out "v \{$version\n"
    foreach line [split $comment \n] {
        append out "* $line\n"
    }
    append out "\}\n"
    return $out
}

# Write schematic FILE from SPEC
# SPEC holds comment, title, pins {name dir} in port order, devices
# {name {symbol model d g s b w l ng m}} and rows {title {names}} from top to bottom.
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
            foreach key {l w ng m model} {
                append props "$key=[dict get $dev $key]\n"
            }
            append props "spiceprefix=X\n"
            append out "C [br $sym] $x $rowy 0 0 [br $props]\n"
            append out [draw_terminals $name $dev [dict get $symcache $sym] $x $rowy nlab]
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

# Draw terminal stubs and net labels
# A diode's gate is wired to its drain or source instead of getting a second label.
# NLABVAR counts the labels, which number their instance names.
proc ::xschem::draw_terminals {name dev pins x y nlabvar} {
    variable stub
    variable bulk_stub
    upvar 1 $nlabvar nlab
    set out ""
    # Find net and side of each pin
    set side {}
    foreach pin $pins {
        lassign $pin pname px py
        set key [string tolower $pname]
        if {![dict exists $dev $key]} {
            error "xschem: device $name has no net for its pin $pname"
        }
        if {$px < 0} {
            set where left
        } elseif {$py < 0} {
            set where top
        } elseif {$py > 0} {
            set where bottom
        } else {
            set where right
        }
        dict set side $pname [list [dict get $dev $key] [expr {$x + [snap $px]}] [expr {$y + [snap $py]}] $where]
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

# Draw SCH as SVG, because PNG needs an X server
proc ::xschem::svg {sch svg} {
    file mkdir [file dirname $svg]
    file delete $svg
    run -x -q --tcl {set dark_colorscheme 0} --svg --plotfile [file normalize $svg] [file normalize $sch]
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
# A device line that cannot be read is an error, not a skip.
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
            if {[llength $pos] != 5} {
                error "netlist $file: device line not read (want 4 nets and a model): $line"
            }
            lassign $pos d g s b model
            foreach k {w l ng m} {
                if {![dict exists $params $k]} {
                    error "netlist $file: device line has no $k=: $line"
                }
            }
            # Strip the X that xschem's spiceprefix adds
            set dname [lindex $words 0]
            if {[string match -nocase x* $dname]} { set dname [string range $dname 1 end] }
            dict set devices $dname [dict create model $model d $d g $g s $s b $b \
                w [um [dict get $params w]] l [um [dict get $params l]] \
                ng [dict get $params ng] m [dict get $params m]]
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
