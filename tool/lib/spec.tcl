# Reading the tool's own inputs: a block's specs file and its generated sizes.tcl.
# Each file is read in a safe interpreter, so it can set values and nothing else.
namespace eval ::spec {}

# The kits this tool sizes for; each must also be installed under PDK_ROOT.
set ::spec::kits {ihp-sg13g2}

# Read FILE and return its spec() array as a dict. Every key in REQUIRED must be there;
# each key but the text keys must be a number. Errors name the file and the key.
proc ::spec::load {file required {textkeys {kit}}} {
    if {![file readable $file]} {
        error "specs file $file is missing or unreadable"
    }
    set interp [interp create -safe]
    try {
        set fh [open $file r]
        set text [read $fh]
        close $fh
        if {[catch {$interp eval $text} msg]} {
            error "specs file $file does not parse: $msg"
        }
        if {![$interp eval {array exists spec}]} {
            error "specs file $file sets no spec() values"
        }
        set d [$interp eval {array get spec}]
    } finally {
        interp delete $interp
    }
    foreach key $required {
        if {![dict exists $d $key]} {
            error "specs file $file: key '$key' is missing"
        }
        set v [dict get $d $key]
        if {$key ni $textkeys && ![string is double -strict $v]} {
            error "specs file $file: key '$key' is not a number: '$v'"
        }
    }
    if {[dict exists $d kit]} {
        ::spec::check_kit [dict get $d kit] $file
    }
    return $d
}

# Refuse a kit the tool does not size for, or one that is not installed.
proc ::spec::check_kit {kit {where "input"}} {
    if {$kit ni $::spec::kits} {
        error "$where: kit '$kit' is not served (this tool sizes for: $::spec::kits)"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "$where: kit '$kit' is not installed under PDK_ROOT"
    }
}

# Read a generated sizes.tcl: returns a dict with keys block, pins, params, devices, groups.
proc ::spec::load_sizes {file} {
    if {![file readable $file]} {
        error "sizes file $file is missing; run `tool/abs size` first"
    }
    set interp [interp create -safe]
    try {
        set fh [open $file r]
        set text [read $fh]
        close $fh
        if {[catch {$interp eval $text} msg]} {
            error "sizes file $file does not parse: $msg"
        }
        set d {}
        foreach key {block pins params devices groups} {
            if {[catch {$interp eval [list set $key]} v]} {
                error "sizes file $file: '$key' is missing"
            }
            dict set d $key $v
        }
    } finally {
        interp delete $interp
    }
    dict for {name dev} [dict get $d devices] {
        foreach key {model d g s b wf l nf m} {
            if {![dict exists $dev $key]} {
                error "sizes file $file: device $name has no '$key'"
            }
        }
        foreach key {wf l nf m} {
            if {![string is double -strict [dict get $dev $key]] || [dict get $dev $key] <= 0} {
                error "sizes file $file: device $name has a bad '$key': '[dict get $dev $key]'"
            }
        }
    }
    return $d
}
