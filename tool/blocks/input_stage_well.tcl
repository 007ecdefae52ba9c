# input_stage isolated well junction

# Read drawn well of the follower
proc ::input_stage::well_file {} {
    return [file join $::abs::root build layout input_stage isolated_well.tcl]
}

proc ::input_stage::load_well {{file ""}} {
    if {$file eq ""} { set file [well_file] }
    if {![file readable $file]} { error "well file $file is missing; run tool/abs layout input_stage" }
    set well [::spec::read_safe $file "well file" {
        set well {}
        foreach key {pwell_width pwell_height pwell_area pwell_perimeter well_net ring_net} {
            if {![info exists $key]} { return -code error "'$key' is missing" }
            dict set well $key [set $key]
        }
        set well
    }]
    foreach k {pwell_width pwell_height pwell_area pwell_perimeter} {
        if {![string is double -strict [dict get $well $k]] || [dict get $well $k] <= 0} {
            error "well file $file: $k is '[dict get $well $k]', not a positive number"
        }
    }
    return $well
}

# Write isolbox line for the well
# The kit's isolbox model takes the p-well's junction as (w - 2.1 um) * (l - 2.1 um) and
# its perimeter as 2 (w + l) - 8.4 um, so w and l are the p-well's sides plus 2.1 um.
# Its third node is the substrate under the nBuLay.
proc ::input_stage::isolbox_line {well sub} {
    set w [expr {[dict get $well pwell_width] + 2.1}]
    set l [expr {[dict get $well pwell_height] + 2.1}]
    return [format "Xiso %s %s %s isolbox l=%.4fu w=%.4fu" \
                [dict get $well well_net] [dict get $well ring_net] $sub $l $w]
}

# Estimate junction capacitance in F
# An ac run at f_zin of the isolbox alone, with the well at VWELL and the ring at VRING,
# gives C from the current's imaginary part. Magic's extraction has no such junction.
proc ::input_stage::junction_cap {well temp vwell vring f dir} {
    set deck "* isolated well junction
.lib cornerDIO.lib dio_tt
.temp $temp
Vwell [dict get $well well_net] 0 dc $vwell ac 1
Vring [dict get $well ring_net] 0 dc $vring
[isolbox_line $well 0]
.control
set num_threads=1
ac lin 1 $f $f
let cj = imag(-i(vwell)) / (2 * pi * $f)
print cj
.endc
.end
"
    set v [::ngspice::parse_values [::ngspice::run_deck $dir $deck]]
    if {![dict exists $v cj] || [dict get $v cj] <= 0} {
        error "isolated well junction: no positive capacitance from the run in $dir"
    }
    return [dict get $v cj]
}
