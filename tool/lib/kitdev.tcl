# pnpMPA and rppd tables
namespace eval ::kitdev {
    variable hbt_corners {typ bcs wcs}
    variable res_corners {typ bcs wcs}
    # Tabulate every 5 C from -40 to 85 C, and 27 C, the typical temperature
    variable temps {-40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85}
    # Sweep VEB from 0.3 to 1.05 V in 2 mV; ln IE is close to linear in VEB over a step
    variable veb_grid {0.30 1.05 0.002}
    # Emitter of one pnpMPA in um, the kit's default of 2 um2
    variable pnp_w 1.0
    variable pnp_l 2.0
    # rppd widths in um, and two lengths that separate the sheet term from the heads
    variable rppd_widths {0.5 1.0 2.0}
    variable rppd_lengths {20 200}
    # Format of the table files; bump it when a deck or a grid changes
    variable format 1
    # Caches: T(kind) the loaded table
    variable T
    # Table folder, empty for build/kitdev
    variable dir {}
}

proc ::kitdev::base {} {
    variable dir
    if {$dir ne ""} { return $dir }
    return [file join $::abs::root build kitdev]
}

proc ::kitdev::table_file {kind} {
    if {$kind ni {pnpMPA rppd}} { error "kitdev: no table of '$kind' (pnpMPA, rppd)" }
    return [file join [base] $kind.tcl]
}

# Write pnpMPA deck for one hbt corner
# Collector and base sit on ground, so the emitter current of a diode-connected pnp is
# what the core's branches carry.
proc ::kitdev::pnp_deck {corner} {
    variable temps
    variable veb_grid
    variable pnp_w
    variable pnp_l
    lassign $veb_grid v0 v1 dv
    set a [expr {$pnp_w * $pnp_l}]
    set p [expr {2.0 * ($pnp_w + $pnp_l)}]
    set t "* pnpMPA table, hbt $corner\n.lib cornerHBT.lib hbt_$corner\n"
    append t "Ve e 0 dc 0.6\nXQ1 0 0 e pnpMPA a=${a}p p=${p}u m=1\n"
    append t ".control\nset num_threads=1\nset wr_singlescale\n"
    foreach temp $temps {
        append t "option temp=$temp\ndc Ve $v0 $v1 $dv\nlet ie = -i(Ve)\nwrdata pnp_$temp.txt ie\n"
    }
    append t ".endc\n.end\n"
    return $t
}

# Write rppd deck for one res corner
proc ::kitdev::rppd_deck {corner} {
    variable temps
    variable rppd_widths
    variable rppd_lengths
    set t "* rppd table, res $corner\n.lib cornerRES.lib res_$corner\n"
    set i 0
    set names {}
    foreach w $rppd_widths {
        foreach l $rppd_lengths {
            append t "V$i a$i 0 dc 1\nXR$i a$i 0 0 rppd w=${w}e-6 l=${l}e-6 b=0\n"
            lappend names "V$i"
            incr i
        }
    }
    append t ".control\nset num_threads=1\n"
    foreach temp $temps {
        append t "option temp=$temp\nop\n"
        # A minus sign in a printed name would be read as a subtraction
        set tag [string map {- m} $temp]
        foreach n $names {
            set v [string tolower r_${n}_$tag]
            append t "let $v = 1/(-i($n))\nprint $v\n"
        }
    }
    append t ".endc\n.end\n"
    return $t
}

# Read wrdata columns of sweep and value
proc ::kitdev::read_columns {file} {
    if {![file readable $file]} { error "kitdev: ngspice wrote no $file" }
    set xs {}
    set ys {}
    foreach line [split [string trim [::abs::slurp $file]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 2 || ![::ngspice::is_number [lindex $w 0]] || ![::ngspice::is_number [lindex $w 1]]} {
            error "kitdev: $file: line not read: '$line'"
        }
        lappend xs [lindex $w 0]
        lappend ys [lindex $w 1]
    }
    return [list $xs $ys]
}

# Build one table file of KIND
proc ::kitdev::build {kind} {
    variable hbt_corners
    variable res_corners
    variable temps
    variable veb_grid
    variable rppd_widths
    variable rppd_lengths
    variable format
    set out [table_file $kind]
    set data [dict create]
    if {$kind eq "pnpMPA"} {
        lassign $veb_grid v0 v1 dv
        set n [expr {int(round(($v1 - $v0) / $dv)) + 1}]
        foreach c $hbt_corners {
            set dir [file join [base] run_pnp_$c]
            file delete -force $dir
            ::ngspice::run_deck $dir [pnp_deck $c]
            foreach temp $temps {
                lassign [read_columns [file join $dir pnp_$temp.txt]] v ie
                if {[llength $v] != $n} {
                    error "kitdev: pnpMPA at hbt $c, $temp C: [llength $v] points, not $n"
                }
                set prev 0.0
                foreach x $ie {
                    if {!($x > $prev)} {
                        error "kitdev: pnpMPA at hbt $c, $temp C: the emitter current does not rise with VEB"
                    }
                    set prev $x
                }
                dict set data $c $temp $ie
            }
        }
        set grid [list veb $veb_grid temps $temps corners $hbt_corners]
    } else {
        foreach c $res_corners {
            set dir [file join [base] run_rppd_$c]
            file delete -force $dir
            set vals [::ngspice::parse_values [::ngspice::run_deck $dir [rppd_deck $c]]]
            foreach temp $temps {
                set i 0
                foreach w $rppd_widths {
                    set r {}
                    foreach l $rppd_lengths {
                        set key r_v${i}_[string map {- m} $temp]
                        if {![dict exists $vals $key]} { error "kitdev: rppd at res $c: no value $key in the log" }
                        lappend r [dict get $vals $key]
                        incr i
                    }
                    lassign $rppd_lengths l1 l2
                    lassign $r r1 r2
                    set rl [expr {($r2 - $r1) / ($l2 - $l1)}]
                    if {!($rl > 0)} { error "kitdev: rppd at res $c, $temp C, w $w um: resistance does not rise with length" }
                    dict set data $c $temp $w [list $rl [expr {$r1 - $rl * $l1}]]
                }
            }
        }
        set grid [list widths $rppd_widths lengths $rppd_lengths temps $temps corners $res_corners]
    }
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]
    puts $fh "# Generated by `tool/abs kitdev $kind` from direct ngspice runs of the kit's $kind; do not edit."
    puts $fh [list set format $format]
    puts $fh [list set grid $grid]
    puts $fh [list set data $data]
    close $fh
    file rename -force $out.tmp $out
    puts "kitdev: wrote [::gmid::rel $out]"
    return $out
}

# Load table of KIND
proc ::kitdev::load {kind} {
    variable T
    if {[info exists T($kind)]} { return $T($kind) }
    set file [table_file $kind]
    if {![file readable $file]} {
        error "kitdev: table $file is missing; run `tool/abs kitdev $kind` first"
    }
    set i [interp create -safe]
    if {[catch {$i eval [::abs::slurp $file]} msg]} {
        interp delete $i
        error "kitdev: table $file is garbled: $msg"
    }
    foreach key {format grid data} {
        if {![$i eval [list info exists $key]]} {
            interp delete $i
            error "kitdev: table $file has no '$key'"
        }
        set got($key) [$i eval [list set $key]]
    }
    interp delete $i
    if {$got(format) != $::kitdev::format} {
        error "kitdev: table $file has format $got(format), not $::kitdev::format; rebuild it"
    }
    set T($kind) [dict create grid $got(grid) data $got(data)]
    return $T($kind)
}

# Return the table of KIND and its data at CORNER and TEMP
proc ::kitdev::point_data {kind corner temp} {
    set t [load $kind]
    if {$corner ni [dict get $t grid corners]} {
        error "kitdev: $kind has no corner '$corner' ([dict get $t grid corners])"
    }
    set temps [dict get $t grid temps]
    set i [lsearch -exact -real $temps $temp]
    if {$i < 0} {
        error "kitdev: $kind has no temperature $temp C; the tables hold $temps"
    }
    return [list $t [dict get $t data $corner [lindex $temps $i]]]
}

# Return VEB (V) of a pnpMPA of M emitters at emitter current IE (A)
proc ::kitdev::veb {corner temp ie {m 1}} {
    lassign [point_data pnpMPA $corner $temp] t ies
    lassign [dict get $t grid veb] v0 v1 dv
    if {!($ie > 0)} { error "kitdev: emitter current $ie A is not positive" }
    set y [expr {log(double($ie) / $m)}]
    set n [llength $ies]
    if {$y < log([lindex $ies 0]) || $y > log([lindex $ies end])} {
        error "kitdev: emitter current [format %.3g [expr {$ie / $m}]] A per pnp is outside the table at hbt $corner, $temp C"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {log([lindex $ies $mid]) <= $y} { set lo $mid } else { set hi $mid }
    }
    set ya [expr {log([lindex $ies $lo])}]
    set yb [expr {log([lindex $ies $hi])}]
    return [expr {$v0 + $dv * ($lo + ($y - $ya) / ($yb - $ya))}]
}

# Return emitter current (A) of a pnpMPA of M emitters at VEB (V)
proc ::kitdev::ie {corner temp veb {m 1}} {
    lassign [point_data pnpMPA $corner $temp] t ies
    lassign [dict get $t grid veb] v0 v1 dv
    set x [expr {($veb - $v0) / $dv}]
    set n [llength $ies]
    if {$x < 0 || $x > $n - 1} {
        error "kitdev: VEB $veb V is outside the table, $v0 .. $v1 V"
    }
    set k [expr {min(int($x), $n - 2)}]
    set f [expr {$x - $k}]
    set ya [expr {log([lindex $ies $k])}]
    set yb [expr {log([lindex $ies [expr {$k + 1}]])}]
    return [expr {$m * exp($ya + $f * ($yb - $ya))}]
}

# Return the resistance per um and of both heads (ohm) of an rppd W um wide
proc ::kitdev::rppd_terms {corner temp w} {
    lassign [point_data rppd $corner $temp] t d
    foreach ww [dict get $t grid widths] {
        if {abs($ww - $w) < 1e-9} { return [dict get $d $ww] }
    }
    error "kitdev: rppd has no width $w um; the table holds [dict get $t grid widths]"
}

# Return resistance (ohm) of an rppd W um wide and L um long
proc ::kitdev::rppd {corner temp w l} {
    lassign [rppd_terms $corner $temp $w] rl r0
    if {!($l > 0)} { error "kitdev: rppd length $l um is not positive" }
    return [expr {$rl * $l + $r0}]
}

# Return the length (um) of an rppd W um wide with resistance R (ohm)
proc ::kitdev::rppd_length {corner temp w r} {
    lassign [rppd_terms $corner $temp $w] rl r0
    set l [expr {($r - $r0) / $rl}]
    if {!($l > 0)} { error "kitdev: an rppd $w um wide can't be $r ohm" }
    return $l
}

# Build tables named on the command line, or both
proc ::kitdev::cmd {argv} {
    if {[llength $argv] == 0} { set argv {pnpMPA rppd} }
    foreach kind $argv { build $kind }
}
