# Parallel tool/abs runs
namespace eval ::jobs {}

# Count the jobs to run side by side
# ABS_JOBS sets the count, and without it every core of the machine gets one.
proc ::jobs::count {{default ""}} {
    if {[info exists ::env(ABS_JOBS)] && $::env(ABS_JOBS) ne ""} {
        set n $::env(ABS_JOBS)
        if {![string is integer -strict $n] || $n < 1} {
            error "ABS_JOBS '$n' is not a positive whole number"
        }
        return $n
    }
    if {$default ne ""} { return $default }
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} {
        error "nproc gave no core count ($n); set ABS_JOBS"
    }
    return $n
}

# Run tool/abs once for each argument list of TODO, JOBS at a time
# Each run's output is printed when it ends. Returns the failures, one line each.
proc ::jobs::run {todo jobs} {
    variable run
    array unset run
    set run(todo) $todo
    set run(active) 0
    set run(failed) {}
    set run(done) 0
    set run(jobs) $jobs
    ::jobs::start
    while {$run(active) > 0} {
        vwait ::jobs::run(done)
    }
    return $run(failed)
}

proc ::jobs::start {} {
    variable run
    while {$run(active) < $run(jobs) && [llength $run(todo)] > 0} {
        set a [lindex $run(todo) 0]
        set run(todo) [lrange $run(todo) 1 end]
        set cmd [list [info nameofexecutable] [file join $::abs::root tool abs] {*}$a]
        set fh [open |[list {*}$cmd 2>@1] r]
        fconfigure $fh -blocking 0
        set run(out,$fh) ""
        incr run(active)
        fileevent $fh readable [list ::jobs::output $fh $a]
    }
}

proc ::jobs::output {fh a} {
    variable run
    append run(out,$fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set bad [catch {close $fh} msg]
    set out [string trim $run(out,$fh)]
    unset run(out,$fh)
    if {$bad} {
        lappend run(failed) "$a: [lindex [split $out \n] end]"
        puts stderr "tool/abs $a failed:\n$out"
    } elseif {$out ne ""} {
        puts $out
    }
    incr run(active) -1
    ::jobs::start
    incr run(done)
}
