# Running ngspice from the tool (architecture, section 3): write a deck into its own run
# folder beside a copy of the kit's .spiceinit, run one `ngspice -b` there, read what it
# wrote. Used by the gm/ID tables and by one-off runs (an op and ac of a stage).
namespace eval ::ngspice {
    # The kit whose models and OSDI libraries the runs load; ngspice's .spiceinit reads PDK.
    variable kit ihp-sg13g2
    # Log lines that mean the run failed even when ngspice exits with 0.
    variable error_re {(?i)(\merror\M|\mfatal\M|aborted|iteration limit|could not find|not found|no such vector|unknown subckt|singular matrix|timestep too small|cannot open)}
}

# The kit's .spiceinit: it loads the PSP OSDI model and puts the models folder on sourcepath.
proc ::ngspice::spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is not set, so the kit $kit cannot be found"
    }
    set f [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $f]} {
        error "ngspice: the kit's .spiceinit is missing: $f"
    }
    return $f
}

# Write TEXT as DIR/NAME and copy the kit's .spiceinit beside it; returns the deck's path.
proc ::ngspice::write_deck {dir text {name deck.spice}} {
    file mkdir $dir
    file copy -force [::ngspice::spiceinit] [file join $dir .spiceinit]
    set deck [file join $dir $name]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    return $deck
}

# Run `ngspice -b NAME` in DIR with PDK set for the kit; stdout and stderr go to DIR/LOG.
# Returns the log text. Fails, naming the folder and the log's error lines, when ngspice
# exits non-zero or prints an error.
proc ::ngspice::exec_deck {dir {name deck.spice} {log ngspice.log}} {
    variable kit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: the ngspice program is not on PATH"
    }
    set dir [file normalize $dir]
    set logpath [file join $dir $log]
    file delete -force $logpath
    # env -C runs ngspice in the run folder without changing this process's directory,
    # so several runs can go on side by side; .spiceinit is read from that folder.
    set failed [catch {
        exec env -C $dir PDK=$kit PDK_ROOT=$::env(PDK_ROOT) ngspice -b $name >& $logpath
    } msg]
    set text ""
    if {[file readable $logpath]} {
        set fh [open $logpath r]
        set text [read $fh]
        close $fh
    }
    set errs [::ngspice::error_lines $text]
    if {$failed || [llength $errs] > 0} {
        set why [expr {$failed ? "exited with an error ([lindex [split $msg \n] 0])" : "printed errors"}]
        if {[llength $errs] == 0} {
            set errs [lrange [split [string trimright $text] \n] end-5 end]
        }
        error "ngspice in $dir $why:\n    [join $errs "\n    "]"
    }
    return $text
}

# The lines of a log that report a failure (at most 20).
proc ::ngspice::error_lines {text} {
    variable error_re
    set out {}
    foreach line [split $text \n] {
        if {[regexp -- $error_re $line]} {
            lappend out [string trim $line]
            if {[llength $out] >= 20} break
        }
    }
    return $out
}

# A finite number written in decimal (Tcl's `string is double` also takes nan, inf, 0x10).
proc ::ngspice::is_number {w} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $w]
}

# Write a deck into DIR and run it; returns the log text.
proc ::ngspice::run_deck {dir text {name deck.spice}} {
    ::ngspice::write_deck $dir $text $name
    return [::ngspice::exec_deck $dir $name]
}

# `name = value` lines of a log as a dict (a later line of the same name wins). A value is
# the first word after `=`: a number, or a complex "re,im" given as a list of two numbers;
# lines whose value is neither are skipped.
proc ::ngspice::parse_values {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value]} continue
        set value [string trimright $value ,]
        if {[::ngspice::is_number $value]} {
            dict set d $name $value
        } elseif {[regexp {^([^,]+),([^,]+)$} $value -> re im]
                  && [::ngspice::is_number $re] && [::ngspice::is_number $im]} {
            dict set d $name [list $re $im]
        }
    }
    return $d
}

# Read a `wrdata` file (whitespace columns; with wr_vecnames a line of names heads each
# block, and appendwrite adds blocks). Returns a list of blocks, each a dict
# {names LIST rows LIST-OF-ROWS}. A row of the wrong width or with a word that is not a
# number fails, naming the file and the line.
proc ::ngspice::read_wrdata {file} {
    if {![file readable $file]} {
        error "ngspice output $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set blocks {}
    set names {}
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        # A line of numbers or names parses as a Tcl list (fast); else split on blanks.
        if {[catch {llength $line}]} {
            set words [regexp -all -inline {\S+} $line]
        } else {
            set words $line
        }
        if {[llength $words] == 0} continue
        if {![regexp {^[-+.0-9]} [lindex $words 0]]} {
            # A line of names starts the next block.
            if {[llength $names] > 0 || [llength $rows] > 0} {
                lappend blocks [dict create names $names rows $rows]
            }
            set names $words
            set rows {}
            continue
        }
        if {[llength $names] > 0 && [llength $words] != [llength $names]} {
            error "ngspice output $file line $n: [llength $words] columns, [llength $names] expected"
        }
        # A character class first (it refuses nan, inf and hex, which `string is double`
        # takes), then a word-by-word check; the slow exact test only to name the word.
        if {[regexp {[^-+.0-9eE \t]} $line]} {
            set ok 0
        } else {
            set ok 1
            foreach w $words {
                if {![string is double -strict $w]} { set ok 0; break }
            }
        }
        if {!$ok} {
            foreach w $words {
                if {![::ngspice::is_number $w]} {
                    error "ngspice output $file line $n: '$w' is not a number"
                }
            }
            error "ngspice output $file line $n: not a line of numbers"
        }
        lappend rows $words
    }
    if {[llength $names] > 0 || [llength $rows] > 0} {
        lappend blocks [dict create names $names rows $rows]
    }
    if {[llength $blocks] == 0} {
        error "ngspice output $file holds no data"
    }
    return $blocks
}

# The head of a deck that runs alone at a MOS corner of cornerMOShv, a temperature (C) and
# a supply (V), as signoff's own header does for its runs: models, .temp, .param vdd.
proc ::ngspice::header {corner temp vdd} {
    if {$corner ni {tt ss ff sf fs}} {
        error "ngspice: '$corner' is not a corner of cornerMOShv (tt ss ff sf fs)"
    }
    return ".lib cornerMOShv.lib mos_$corner\n.temp $temp\n.param vdd=$vdd\n"
}

# A bench deck made to run alone in its own folder: its title, then the header of CORNER,
# TEMP and VDD in place of its own .lib line, and each relative .include made whole from
# the folder FROM (where the deck lies). Returns the text.
proc ::ngspice::standalone {text from corner temp vdd} {
    set out {}
    set first 1
    foreach line [split $text \n] {
        if {$first} {
            lappend out $line [string trimright [::ngspice::header $corner $temp $vdd] \n]
            set first 0
            continue
        }
        if {[regexp {^\s*\.lib\s} $line]} continue
        if {[regexp {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $from $path]]"
        }
        lappend out $line
    }
    return [join $out \n]
}
