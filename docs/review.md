# Review table: the design review's findings and what shows each

One row for each finding F1-F12 of the design review of the architecture (the review held
before the first issue). "Shows it" names the test or run; the state is open until that
test or run exists and passes. Figures name the run that made them.

| id | finding, in short | shows it | state |
|---|---|---|---|
| F1 | the ideal Rin of the thesis, equation 5.1, is 14 % off; Lf moves with VDAC | tests/sizing.test: sizing-1.3 (the tool's Lf against Lf from ngspice's device parameters) and sizing-1.4 (the tool's Rin against Re Zin at 10 kHz from ngspice ac), both within 3 % at tt, 27 C, 3.3 V, nominal VDAC and IB, on the schematic netlist | closed: `make test` at this commit gave Lf -0.23 %, Rin +1.13 % |
| F2 | first cut reached Lf 0.82-1.01 over corners; no 50 ohm at ss_hot, fs_hot | sizing.md: Lf and Zin per corner at both span ends; signoff rows zin and tuning_range at all 9 corners | open: row zin is met at all 9 corners on the extracted layout (19.8 to 38.8 ohm in the `.ci/run` of commit f863d16); sizing.md covers tt only until the tables over corners exist; no tuning bench yet |
| F3 | Lf > 1 passed rows 1 and 2 on \|Zin\| alone | tests/zin.test zin-1.2 and zin-1.3 (M4 narrowed), the stand-in cases zin-2.1 to zin-2.6; the project's row zin_stable (min 0 on the zin figure) and its [[fault]] m4_narrowed | open: row 1's lone maximum passes a negative figure under 50 ohm (-15.6 to -27.1 ohm with M4 narrowed, first CI run of this issue), hence zin_stable; at Lf 1.06 the stage settles after the pulse with 100 pF (settled 1, a listed miss in tests/misses), at Lf 1.11 it latches (settled 0) |
| F4 | an uncascoded copy is +3.5 % off at vdd/2; row 6 yields ~0 | copy bench at tt without mismatch: \|error\| < 0.2 % each branch; sizing.md shows the unit's sigma and area | open: copies are cascoded (vcas from a replica stack); no copy bench yet |
| F5 | dividing by the drawn ratio hides a widened leg | the widened_mirror_leg [[fault]] fails spec:copy_error_spread with drc and lvs passing | open: no copy bench yet |
| F6 | the grid ended at VSB 2.0 V, VDS 3.0 V; linear ID errs 5-7 % mid-step | tests/gmid.test: gmid-2.1 to gmid-2.4 (off-grid lookups in weak and strong inversion, nmos and pmos, within 2 % of a direct ngspice op) and the past-grid cases | closed at tt, 27 C: the 2 % held only after the VSB grid went to 0.1 V steps, L 0.5 um was added and ln(ID/W) became cubic (Hermite) in VGS and VSB with the model's own gm/ID and gmb/ID slopes; the 0.5 V VSB step of the plan erred by 16 % (nmos) and 31 % (pmos) in weak inversion. Other corners come with the tables over corners |
| F7 | a pmos ib_out facing MIBD leaves IB at zero | iref bench with a replica MIBD load; a reversed-output case at -100 % | open: bias_ref not built |
| F8 | op + ac at every 10 mV breaks the CI budget | the time of one whole `signoff run` in CI's log | open: no tuning bench yet. The `.ci/run` of commit f863d16 on two cores (taskset) printed signoff 609 s and the whole run 717 s; the zin bench's pulse run is most of it (about 50 s a corner on the extracted stage) |
| F9 | a full 4-D search in Tcl takes hours | the size step's time, printed by the build, under 5 min on 2 cores | open: no search yet; the first cut with its four sweeps printed `abs size input_stage: 20.6 s` in the build of that two-core run |
| F10 | Rin at DC misses the n2 pole by 8-34 % at 1 MHz | predicted Zin(1 MHz) within 15 % of the extracted tt simulation | open: the tool is within 0.75 % of ngspice ac on the schematic (sizing-1.5) and its n2 pole within 8.5 % (sizing-1.8); the extracted tt figure of the `.ci/run` of commit f863d16 (30.1 ohm against 29.9 predicted) is read from signoff's values.csv, no test compares it yet. The first layout gave 16.1 ohm: 71 ohm of wire between M4's source and M1's gates and 4.4 ohm in series with `in`; the generator now taps gates on their own wires and collects sources on row buses |
| F11 | a low-voltage variant under sipm_afe collides | CI runs both configurations | open: next release |
| F12 | idd left out the copies' ~190 uA | channel bench prints idd_ma with the outputs' currents; a hand sum in sizing.md within 5 % | open: sizing.md sums the branch currents; tests/sizing.test sizing-1.7 holds that sum within 2 % of ngspice's vdd current plus the copies' (+0.04 %); no channel bench yet |
