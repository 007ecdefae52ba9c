# Datasheet notes: input_stage

These notes go into the datasheet of input_stage when it is written. Each figure names the run
that made it.

## Follower in its own isolated p-well

The follower M4 (drain vdd, gate vdac, source x) stands in its own isolated p-well with its bulk
on x. The p-well sits on nBuLay, inside an NWell ring with an n+ tap ring, and the ring is tied
to vdd. With the bulk on the source, VGS4 carries no body effect, so the top of the tuning span,
vdd - VGS4 + VSG1 at VDAC = vdd, rises, and gmb4 drops out of M4's source conductance. The tool
sizes M4 with VSB 0 for Re Zin(1 MHz) of 30 ohm at tt. The top of the span is then set by MIB
leaving saturation, where the HG gain and current leave their tolerances, so MIB's VSDsat is a
sizing target in specs/input_stage.tcl (`vsdsat_pb_v`). A lower target widens the span's top and
makes MIB wider.

## Junction that signoff's netlist omits

Magic's extraction has no device for the junction between the isolated p-well and its nBuLay,
so the extracted netlist that signoff simulates has no capacitance from x to vdd there. The
tool estimates it with the kit's isolbox model at the drawn p-well's area and perimeter
(`::input_stage::junction_cap`, read from build/layout/input_stage/isolated_well.tcl).

| quantity | value |
|---|---|
| p-well inside the ring | 40.98 x 15.09 um, 618.4 um2, perimeter 112.1 um |
| junction capacitance at tt, 27 C, 3.3 V, nominal VDAC (reverse bias 1.96 V) | 413 fF |

tests/junction.test adds the kit's isolbox at x to the schematic netlist and runs the zin bench
with and without it. In the `.ci/run` of commit 2540739:

| corner | zin without | zin with the junction | settled without, with | residue after 2 us, with |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 29.97 ohm | 30.01 ohm | 1, 1 | 0.0007 % of the peak |
| fs, 85 C, 3.0 V (the highest zin on the extracted layout) | 34.68 ohm | 34.73 ohm | 1, 1 | 0.0042 % of the peak |

The junction moves zin by less than 0.1 ohm and leaves the stage settled, so the figures that
signoff reports for rows zin and stability stand with it. Note that those runs use the MOS
corner and temperature only, on the schematic netlist.
