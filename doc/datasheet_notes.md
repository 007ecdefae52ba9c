# Datasheet notes: input_stage

These notes go into the datasheet of input_stage when it is written. Each figure names the run
that made it.

## Driving vdac

Drive vdac from a low-impedance voltage source, as the benches do (1 mOhm). With a
high-impedance source, such as a DAC that works in sub-threshold, the loop fails: it does not
settle after an input pulse, and it can oscillate after a large one. The source must hold the
gate of the follower M4, about 1 mm wide, at the loop's own frequencies.

## Follower in its own isolated p-well

The follower M4 (drain vdd, gate vdac, source x) stands in its own isolated p-well with its bulk
on x. The p-well sits on nBuLay, inside an NWell ring with an n+ tap ring, and the ring is tied
to vdd. With the bulk on the source, VGS4 carries no body effect, so the top of the tuning span,
vdd - VGS4 + VSG1 at VDAC = vdd, rises, and gmb4 drops out of M4's source conductance. The tool
sizes M4 with VSB 0 at the gm/ID that the search picks. The top of the span is then set by MIB
leaving saturation, where the HG gain and current leave their tolerances, so MIB's VSDsat is a
sizing target in specs/input_stage.tcl (`vsdsat_pb_v`). A lower target widens the span's top and
makes MIB wider.

## Mirror master under a wide-swing cascode

The copies HG, LG and TRIG are cascoded (MCHG, MCLG, MCTRIG), so each copy's drain stays put
when n2 moves. The master M2 stands under its own cascode MC2, eight cascode units to the
copies' one each, and all cascode gates sit on vcas, which one diode MCD sets to
`vds_mir_v` + VGS of a cascode unit. M2's drain n2m and every copy's drain then sit at
`vds_mir_v` (0.40 V in specs/input_stage.tcl). A plain diode master would follow n2 and leave
its own -gds2/gm2 in every copy's signal current: the first cut's diode at L 2 um put -0.99 %
on every copy (its schematic at tt, 3.0 V, VDAC 2.0 V, a +10 uA step, before commit b290cb4).
In the first cut's sizing.md of commit b290cb4 a plain diode long enough for 0.2 % needed L of
7.4 um and 12.7 times the gate area, and put the pole of n2 near 7 MHz, from the tables.
designs/input_stage/sizing.md gives the same comparison for the searched sizes.

Row 3 judges the copy bench (a +10 uA step into `in`, each copy's change against c_spec times
the step, the branch of largest magnitude). The figures are of commit b290cb4: the schematic
one from tests/copy.test and the mismatch ones from signoff in its `.ci/run`, the extracted one
without mismatch from `signoff sim signoff/sipm_afe.toml copy --samples 0` on that run's build,
outside CI.

| quantity | value |
|---|---|
| each copy on the schematic at tt, 27 C, 3.3 V, no mismatch | +0.143 % |
| each copy on the extracted layout, same point | +0.070 % (HG), +0.062 % (LG), +0.055 % (TRIG) |
| worst branch over 40 mismatch samples at tt, extracted | mean +0.13 %, sigma 0.51 % |
| every branch of those 40 samples (read from the runs' logs) | -0.86 to +0.70 % |

The +0.14 % on the schematic comes from the cascodes' VGS. MC2 stands at VDS 0.36 V and the
copies' cascodes at 1.25 V, so with the drain-induced barrier lowering of the 0.5 um cascodes
the tool puts n2m at 0.388 V and the copies' drains at 0.403 V (sizing.md), and the copies
carry a little more than their share.

## Junction that signoff's netlist omits

Magic's extraction has no device for the junction between the isolated p-well and its nBuLay,
so the extracted netlist that signoff simulates has no capacitance from x to vdd there. The
tool estimates it with the kit's isolbox model at the drawn p-well's area and perimeter
(`::input_stage::junction_cap`, read from build/layout/input_stage/isolated_well.tcl).

| quantity | value |
|---|---|
| p-well inside the ring | 43.74 x 14.84 um, 649.1 um2, perimeter 117.2 um |
| junction capacitance at tt, 27 C, 3.3 V, nominal VDAC (reverse bias 1.96 V) | 434 fF |

tests/junction.test adds the kit's isolbox at x to the schematic netlist and runs the zin bench
with and without it. In the `.ci/run` of commit b290cb4:

| corner | zin without | zin with the junction | settled without, with | residue after 2 us, with |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 30.06 ohm | 30.09 ohm | 1, 1 | 0.0001 % of the peak |
| fs, 85 C, 3.0 V (the highest zin on the extracted layout) | 34.76 ohm | 34.81 ohm | 1, 1 | 0.0017 % of the peak |

The junction moves zin by less than 0.1 ohm and leaves the stage settled, so the figures that
signoff reports for rows zin and stability stand with it. Note that those runs use the MOS
corner and temperature only, on the schematic netlist.
