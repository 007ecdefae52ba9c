# ngspice runs
namespace eval ::ngspice {
    # The kit's .spiceinit finds its models and OSDI libraries through PDK.
    variable kit ihp-sg13g2
    # Match failures in the log, because ngspice can exit with 0 after them.
    variable error_re {(?i)(\merror\M|\mfatal\M|aborted|iteration limit|could not find|not found|no such vector|unknown subckt|singular matrix|timestep too small|cannot open)}
}

# Find kit's .spiceinit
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

# Write deck beside kit's .spiceinit
proc ::ngspice::write_deck {dir text {name deck.spice}} {
    file mkdir $dir
    file copy -force [::ngspice::spiceinit] [file join $dir .spiceinit]
    set deck [file join $dir $name]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    return $deck
}

# Run deck and return its log
proc ::ngspice::exec_deck {dir {name deck.spice} {log ngspice.log}} {
    variable kit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: the ngspice program is not on PATH"
    }
    set dir [file normalize $dir]
    set logpath [file join $dir $log]
    file delete -force $logpath
    # Use env -C to run ngspice in the run folder, where it reads .spiceinit, without
    # changing this process's directory. Several runs can then go on side by side.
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

# List log error lines, at most 20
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

# Match finite decimal number
# `string is double` is not used here because it also takes nan, inf and 0x10.
proc ::ngspice::is_number {w} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $w]
}

# Write and run deck
proc ::ngspice::run_deck {dir text {name deck.spice}} {
    ::ngspice::write_deck $dir $text $name
    return [::ngspice::exec_deck $dir $name]
}

# Parse `name = value` lines of log
# A later line of the same name wins. A complex value "re,im" becomes a list of two
# numbers, and a line whose value is not a number is skipped.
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

# Sum ngspice's iteration totals in LOG, the text of one run's log
# Each bench prints `rusage totiter` at its end, and the tuning bench once more before
# its reset, which clears the count. A log without a total is an error, never a zero.
proc ::ngspice::iterations {log} {
    set lines [regexp -all -inline -line {^Total iterations = (\d+)$} $log]
    if {[llength $lines] == 0} { error "no 'Total iterations' line in the log" }
    set sum 0
    foreach {-> n} $lines { incr sum $n }
    return $sum
}

# List the lines of LOG that note gmin stepping, source stepping or the transient op
proc ::ngspice::fallbacks {log} {
    return [regexp -all -inline -line -nocase {^.*(?:gmin stepping|source stepping|transient op).*$} $log]
}

# Count the runs, iterations and fallback notes of the log FILES
# An unreadable file or one without an iteration total fails with its name.
proc ::ngspice::count_logs {files} {
    if {[llength $files] == 0} { error "no bench logs to count" }
    set iters 0
    set notes 0
    foreach f $files {
        if {[catch {open $f} fh]} { error "bench log $f: $fh" }
        set log [read $fh]
        close $fh
        if {[catch {::ngspice::iterations $log} n]} { error "bench log $f: $n" }
        incr iters $n
        incr notes [llength [::ngspice::fallbacks $log]]
    }
    return [dict create runs [llength $files] iterations $iters notes $notes]
}

# Write deck header for corner, temp and vdd
# It matches the header that signoff writes for its own runs. LIBS adds the other
# corner libraries as pairs of file and section, such as cornerRES.lib res_bcs.
proc ::ngspice::header {corner temp vdd {libs {}}} {
    if {$corner ni {tt ss ff sf fs}} {
        error "ngspice: '$corner' is not a corner of cornerMOShv (tt ss ff sf fs)"
    }
    if {[llength $libs] % 2} { error "ngspice: corner libraries come in pairs of file and section, not '$libs'" }
    set t ".lib cornerMOShv.lib mos_$corner\n"
    foreach {file section} $libs { append t ".lib $file $section\n" }
    return "$t.temp $temp\n.param vdd=$vdd\n"
}

# Make bench deck run alone
# The header of CORNER, TEMP, VDD and LIBS replaces the deck's .lib lines, and each
# relative .include is made absolute from FROM, the deck's folder.
proc ::ngspice::standalone {text from corner temp vdd {libs {}}} {
    set out {}
    set first 1
    foreach line [split $text \n] {
        if {$first} {
            lappend out $line [string trimright [::ngspice::header $corner $temp $vdd $libs] \n]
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
