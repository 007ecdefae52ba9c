# input_stage schematic
namespace eval ::input_stage {
    # Set pin directions, inout by default
    variable schem_pin_dirs {
        in in  vdac in  ib inout  hg out  lg out  trig out  vdd inout  vss inout
    }
    # Put supplies on top and bottom of symbol
    variable schem_pin_sides {vdd top vss bottom}
    # Order drawing rows from vdd down to vss
    # Each row lists its groups from left to right and its title. A group not listed here
    # gets a row of its own at the bottom.
    variable schem_rows {
        {pbias            {pmos bias: the diode on ib, IB into in, the feed of the cascode bias}}
        {{input follower} {M1 common gate, bulk on its source; M4 follower, sets the gate of M1}}
        {cascode          {cascodes: MC2 on the master M2 and those of the HG, LG and TRIG copies; MCD, the vcas diode}}
        {mirror           {mirror on n2: M2 under MC2, M3 feedback copy, the HG, LG and TRIG copies}}
    }
}

# Draw schematic and netlist
# The tests pass their own SIZES, SCHDIR, NETDIR and PICDIR, and PICDIR "" skips the picture.
proc ::input_stage::schematic {{sizes ""} {schdir ""} {netdir ""} {picdir "default"}} {
    return [::xschem::block_schematic input_stage $sizes $schdir $netdir $picdir]
}

# Build writer spec from sizes
proc ::input_stage::schem_spec {sz sizes} {
    variable schem_pin_dirs
    variable schem_pin_sides
    variable schem_rows
    return [::xschem::block_spec $sz $sizes $schem_pin_dirs $schem_pin_sides $schem_rows]
}

