# Design review findings

The table holds one row for each finding F1 to F16 of the design review of the plan, with the
test or run that shows it and its state. Rows P1 and on are findings of the project's own runs.
A state stays open until that test or run exists and passes. A figure names the run that made
it.

| id | finding, in short | shows it | state |
|---|---|---|---|
| F1 | the ideal Rin of the thesis, equation 5.1, is 14 % off, and Lf moves with VDAC | tests/sizing.test: sizing-1.3 (the tool's Lf against Lf from ngspice's device parameters) and sizing-1.4 (the tool's Rin against Re Zin at 10 kHz from ngspice ac), both within 3 % at tt, 27 C, 3.3 V, nominal VDAC and IB, on the schematic netlist | closed: `make test` at commit f863d16 gave Lf -0.23 % and Rin +1.13 %. With M2 under its cascode MC2 the conductance of n2 is taken through MC2, and the `.ci/run` of commit b290cb4 gave Lf -0.15 % and Rin +0.68 %; it took VDS points at 0.3 and 0.4 V in the tables, because between 0.2 and 0.5 V the lookup put gds of M2 at twice ngspice's and Rin 4.6 % off |
| F2 | the first cut reached Lf 0.82 to 1.01 over corners, and no 50 ohm at ss_hot and fs_hot | sizing.md with Lf and Zin per corner at both span ends, and signoff rows zin and tuning_range at all 9 corners | open: rows zin and tuning_range are met at all 9 corners on the extracted layout in the `.ci/run` of commit 2540739 (zin 23.3 to 34.9 ohm, span 1.83 to 2.20 V). sizing.md covers tt only until the tables over corners exist |
| F3 | Lf > 1 passed rows 1 and 2 on \|Zin\| alone | tests/zin.test zin-1.2 and zin-1.3 (M4 narrowed) and the stand-in cases zin-2.1 to zin-2.6, row zin with its min 0, and the [[fault]] m4_narrowed | closed for the input stage. Row zin rejects a negative figure and the fault m4_narrowed fails it (see F13). Row 2 counts a step only with Re Zin(10 kHz) > 0, and tests/tuning.test tuning-3.6 shows a negative Re Zin ending the span on a stand-in. At Lf 1.06 the stage settles after the pulse with 100 pF (settled 1, the listed miss zin-1.2), and at Lf 1.11 it latches (settled 0). The channel part is F13 |
| F4 | an uncascoded copy is +3.5 % off at vdd/2, and row 6 yields about 0 | copy bench at tt without mismatch with \|error\| < 0.2 % on each branch, and sizing.md with the unit's sigma and area | open. The copies are cascoded, and the master M2 stands under a wide-swing cascode MC2 with vcas from the diode MCD, so its drain sits at the copies' drain voltage; with the plain diode master every copy was -0.99 % off. tests/copy.test copy-3.1 holds every branch within 0.2 % on the schematic at tt without mismatch (+0.143 % in the `.ci/run` of commit b290cb4), and copy-3.2 holds the bench within 0.1 % of a hand calculation from ngspice's gm and gds (+0.1429 %). On the extracted layout of that commit, `signoff sim signoff/sipm_afe.toml copy --samples 0` gave +0.070, +0.062 and +0.055 % (HG, LG, TRIG); that run is not part of CI. sizing.md has no unit sigma yet. Row 3 with its 40 samples is met (F5) |
| F5 | dividing by the drawn ratio hides a widened leg | the [[fault]] widened_mirror_leg fails spec:copy_error_spread with drc and lvs passing | closed: in the `.ci/run` of commit b290cb4 the fault (MHG one finger wider) was caught by row copy_error_spread with 23.5 to 26.2 % (mean +- 3 sigma of 40 samples). The copy bench takes c_spec from specs/input_stage.tcl as fixed .param lines, and tests/copy.test copy-2.6 holds that sizes claiming another ratio leave the deck's c_hg at 0.125 |
| F6 | the grid ended at VSB 2.0 V and VDS 3.0 V, and linear ID errs 5 to 7 % mid-step | tests/gmid.test gmid-2.1 to gmid-2.4 (off-grid lookups in weak and strong inversion, nmos and pmos, within 2 % of a direct ngspice op) and the past-grid cases | closed at tt, 27 C. The 2 % held only after the VSB grid went to 0.1 V steps, L 0.5 um was added and ln(ID/W) became a cubic Hermite in VGS and VSB with the model's own gm/ID and gmb/ID slopes. The plan's 0.5 V VSB step erred by 16 % (nmos) and 31 % (pmos) in weak inversion. The other corners come with the tables over corners |
| F7 | a pmos ib_out facing MIBD leaves IB at zero | iref bench with a replica MIBD load, and a reversed-output case at -100 % | open: bias_ref is not built |
| F8 | op and ac at every 10 mV step break the CI budget | the time of one whole `signoff run` in CI's log | open until the channel, copy and yield benches run too. The `.ci/run` of commit f863d16 on two cores (taskset) printed 609 s for signoff and 717 s for the whole run, and that of commit 3571d36 276 s and 331 s. With the tuning bench at the nine corners, the `.ci/run` of commit 2540739 on two cores printed 440 s for signoff (spec group 306 s, faults 133 s) and 502 s for the whole run. With the copy bench (40 mismatch samples at tt) and the fault widened_mirror_leg, the `.ci/run` of commit b290cb4 on two cores printed 1101 s for signoff (spec group 694 s, faults 406 s) and 1194 s for the whole run. The benches' ops then fell back on gmin stepping; with nodesets of vcas, n2 and n2m the run of commit bf6a1c1 on two cores printed 837 s (spec 516 s, faults 320 s) and 916 s, and that of commit a331f3f on eight cores 323 s (spec 202 s, faults 121 s) and 378 s. The 40 copy samples took 57 s of ngspice time in all in that run, 1.4 s each |
| F9 | a full 4-D search in Tcl takes hours | the size step's time, printed by the build, under 5 min on 2 cores | open: no search yet. The first cut with its four sweeps printed `abs size input_stage: 20.6 s` in the build of that two-core run |
| F10 | Rin at DC misses the n2 pole by 8 to 34 % at 1 MHz | predicted Zin(1 MHz) within 15 % of the extracted tt simulation | open: the tool is within 0.75 % of ngspice ac on the schematic (sizing-1.5) and its n2 pole within 8.5 % (sizing-1.8). With M2 under MC2 the `.ci/run` of commit b290cb4 gave +0.34 % and -15.8 %, and the new pole of n2m within 2.1 % of n2m alone in ngspice (sizing-1.9). The extracted tt figure of the `.ci/run` of commit f863d16 (30.1 ohm against 29.9 ohm predicted) is read from signoff's values.csv, and no test compares it yet. The first layout gave 16.1 ohm, with 71 ohm of wire between M4's source and M1's gates and 4.4 ohm in series with `in`, so the generator now taps gates on their own wires and collects sources on row buses |
| F11 | a low-voltage variant under sipm_afe collides | CI runs both configurations | open: next release |
| F12 | idd left out the copies' 190 uA or so | the channel bench prints idd_ma with the outputs' currents, and a hand sum in sizing.md is within 5 % | open: sizing.md sums the branch currents, and tests/sizing.test sizing-1.7 holds that sum within 2 % of ngspice's vdd current plus the copies' (+0.04 %). There is no channel bench yet |
| F13 | a loop with Lf > 1 gives a negative Zin figure, which a row with a lone max of 50 ohm passes, in the channel too | the fault m4_narrowed fails spec:zin, and a channel case with Lf > 1 whose zin figure is negative | open for the channel, because afe_core is not built. The locked rows zin and zin_channel now have min 0. For the input stage the fault m4_narrowed was caught by row zin in the `.ci/run` of commit 3571d36, with figures of -27.07 to -15.60 ohm at the nine corners |
| F14 | a 10 us supply ramp starts a reference whose start-up has no DC path, and a 10 ms board ramp leaves it off | row iref_startup at every corner, at 3.0 and 3.6 V, and a case with the start-up path removed whose startup figure is -100 % | open: bias_ref is not built. Row iref_startup is on signoff/pending |
| F15 | near vdd MIB leaves saturation, IB and the HG gain collapse, and \|Zin\| still counts the step | tests/tuning.test: tuning-3.1 to tuning-3.5 on stand-ins, where a gain 1.1 % off (high or low) or a current 10.5 % off ends the span and a gain 0.9 % off or a current 9.5 % off does not | closed: all pass in the `.ci/run` of commit 2540739. The gain edge is bisected to 5 mV, and the current edge comes from the dc sweep interpolated between its 10 mV steps |
| F16 | the tuning sweep needs about 70 points at 0.9 s on the extracted netlist, so 76 sweeps exceed an hour | CI's log with the time of each group and of the whole run, under 30 min on 2 cores for `signoff run` | open until the channel and yield benches exist. The tuning bench takes 42 ac runs a corner (45 at tt) with the 100 mV grid and bisected edges, and the times of the two-core runs are in F8 |
| P1 | Magic's extraction has no junction between M4's isolated p-well and its nBuLay, so signoff's netlist omits about 0.4 pF from x to vdd | tests/junction.test: the tool's estimate from the kit's isolbox model against the closed form of its capacitance diode (junction-1.1), and the zin bench on the schematic with and without the isolbox at x at tt and fs_hot (junction-2.1, junction-2.2) | open, because signoff's netlist still omits it. The `.ci/run` of commit 2540739 gave 413 fF at tt, 27 C, 3.3 V, and the junction moved zin by +0.03 ohm at tt and +0.05 ohm at fs_hot with settled 1 at both (doc/datasheet_notes.md) |
| P2 | the wire from M2's drains to MC2's sources (n2m) carries IB, and its drop lowers M2's VDS against the copies', which adds to every copy's error | the copy bench on the extracted layout at tt without mismatch (`signoff sim signoff/sipm_afe.toml copy --samples 0`), with n2m drawn at the least width, 1 um and 2 um | closed for this layout: at the least width each copy was +0.52 % off, at 1 um +0.15 % and at 2 um +0.07 %, against +0.14 % on the schematic (runs on the sizes of commit b290cb4, outside CI). The generator draws n2m 2 um wide |
