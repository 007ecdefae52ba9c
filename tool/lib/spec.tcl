# Spec and sizes readers
namespace eval ::spec {}

# List served kits
set ::spec::kits {ihp-sg13g2}

# List terminals and sizes of each model that a sizes file may hold
set ::spec::device_kinds {
    sg13_hv_nmos {nets {d g s b}    sizes {wf l nf m}}
    sg13_hv_pmos {nets {d g s b}    sizes {wf l nf m}}
    pnpMPA       {nets {c b e}      sizes {w l m}}
    rppd         {nets {p n body}   sizes {w l}}
    cap_cmim     {nets {p n}        sizes {w l}}
}

# Return the terminals of MODEL, in netlist order
proc ::spec::terminals {model} {
    if {![dict exists $::spec::device_kinds $model]} {
        error "model '$model' is none of [join [dict keys $::spec::device_kinds] {, }]"
    }
    return [dict get $::spec::device_kinds $model nets]
}

# Load spec() values and check keys
# A key of LISTKEYS holds a list of one or more numbers.
proc ::spec::load {file required {textkeys {kit}} {listkeys {}}} {
    set d [::spec::read_safe $file "specs file" {
        if {![array exists spec]} { return -code error "sets no spec() values" }
        array get spec
    }]
    foreach key [concat $required $listkeys] {
        if {![dict exists $d $key]} {
            error "specs file $file: key '$key' is missing"
        }
        set v [dict get $d $key]
        if {$key in $listkeys} {
            if {[catch {llength $v} n] || $n == 0} {
                error "specs file $file: key '$key' is not a list of numbers: '$v'"
            }
            foreach x $v {
                if {![string is double -strict $x]} {
                    error "specs file $file: key '$key' holds '$x', not a number"
                }
            }
        } elseif {$key ni $textkeys && ![string is double -strict $v]} {
            error "specs file $file: key '$key' is not a number: '$v'"
        }
    }
    if {[dict exists $d kit]} {
        ::spec::check_kit [dict get $d kit] $file
    }
    return $d
}

# Evaluate FILE, then SCRIPT, in a safe interpreter
# The safe interpreter lets the file set values and nothing else.
proc ::spec::read_safe {file what script} {
    if {![file readable $file]} {
        error "$what $file is missing or unreadable"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} msg]} {
            error "$what $file does not parse: $msg"
        }
        if {[catch {$interp eval $script} result]} {
            error "$what $file: $result"
        }
    } finally {
        interp delete $interp
    }
    return $result
}

# Check kit is served and installed
proc ::spec::check_kit {kit {where "input"}} {
    if {$kit ni $::spec::kits} {
        error "$where: kit '$kit' is not served (this tool sizes for: $::spec::kits)"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "$where: kit '$kit' is not installed under PDK_ROOT"
    }
}

# Load and check sizes.tcl
# Each device kind has its own terminals and sizes, and every size must be a positive number.
proc ::spec::load_sizes {file} {
    if {![file readable $file]} {
        error "sizes file $file is missing; run `tool/abs size` first"
    }
    set d [::spec::read_safe $file "sizes file" {
        set d {}
        foreach key {block pins params devices groups} {
            if {![info exists $key]} { return -code error "'$key' is missing" }
            dict set d $key [set $key]
        }
        set d
    }]

    set kinds $::spec::device_kinds
    dict for {name dev} [dict get $d devices] {
        if {[catch {dict size $dev}]} {
            error "sizes file $file: device $name is not a list of keys and values"
        }
        if {![dict exists $dev model]} {
            error "sizes file $file: device $name has no 'model'"
        }
        set model [dict get $dev model]
        if {![dict exists $kinds $model]} {
            error "sizes file $file: device $name has model '$model', which is none of [join [dict keys $kinds] {, }]"
        }
        set kind [dict get $kinds $model]
        foreach key [concat [dict get $kind nets] [dict get $kind sizes]] {
            if {![dict exists $dev $key]} {
                error "sizes file $file: device $name has no '$key'"
            }
        }
        foreach key [dict get $kind sizes] {
            if {![string is double -strict [dict get $dev $key]] || [dict get $dev $key] <= 0} {
                error "sizes file $file: device $name has a bad '$key': '[dict get $dev $key]'"
            }
        }
    }
    return $d
}
