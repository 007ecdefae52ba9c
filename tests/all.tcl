#!/usr/bin/env tclsh
# Test runner
set here [file dirname [file normalize [info script]]]

# Read listed misses
set misses {}
if {[file exists [file join $here misses]]} {
    set fh [open [file join $here misses]]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fh
}

# Run each test file in its own tclsh
set only [lrange $argv 0 end]
set passed 0; set failed 0; set known {}; set unlisted {}; set broken {}
foreach f [lsort [glob -directory $here *.test]] {
    set name [file rootname [file tail $f]]
    if {[llength $only] && $name ni $only} continue
    puts "==== [file tail $f]"
    set rc [catch {exec tclsh $f 2>@1} out]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        lappend broken "[file tail $f]: no tcltest summary (exit [expr {$rc ? "non-zero" : 0}])"
        continue
    }
    if {$s > 0} {
        lappend broken "[file tail $f]: $s tests skipped; a test that can't run fails"
    }
    incr passed $p
    foreach {-> tname} [regexp -all -inline {==== (\S+) FAILED} $out] {
        incr failed
        if {$tname in $misses} { lappend known $tname } else { lappend unlisted $tname }
    }
}

# Report misses, failures and broken files
foreach m $known { puts "known miss (tests/misses): $m" }
foreach u $unlisted { puts "FAILED: $u" }
foreach b $broken { puts "BROKEN: $b" }
puts "listed misses: [llength $known] of $failed failed"
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
