# analogbiassizer

analogbiassizer sizes, draws and signs off the analog blocks of a SiPM readout channel on IHP
SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos. The blocks are the regulated
common-gate input stage (`input_stage`), the current reference with its mirror distribution
(`bias_ref`) and the two wired as one channel (`afe_core`). The tool is written in Tcl. It builds
gm/ID tables with ngspice over the kit's cornerMOShv models, sizes each block from its
small-signal and bias equations, writes the xschem schematic and benches, draws the layout with
Magic and hands the result to `signoff`. The specification is `signoff/sipm_afe.limits.toml`, a
locked copy that the project never edits.

You change `specs/input_stage.tcl` or `specs/bias_ref.tcl` and run `make`.

## Set-up on a fresh machine

    make          # tables, sizing, schematic, benches, layout, then signoff run signoff/sipm_afe.toml
    make test     # the tests; the last line reads "N passed, N failed"

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2`,
because ngspice finds the kit's `.spiceinit` only with it. `.ci/run` is what CI runs. It installs
what the project uses, builds with `make -j$(nproc) build`, runs `make test`, then runs
`signoff run` whole and prints `signoff/pending`.

## Tools the project needs

- `signoff`, the project's sign-off. It runs DRC and LVS with the kit's decks, the extraction,
  the benches at every corner of the specification on the extracted netlist, and the planted
  faults. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout (with its Python module in
  `$PYTHON_EXE`), netgen, tclsh 8.6 with tcllib, GNU make, patch and rsync.
- The process kit ihp-sg13g2 under `$PDK_ROOT`. No other kit is used.

## Using the tool

    make -j$(nproc) tables          # gm/ID tables (build/gmid/), one ngspice run per device, corner, temperature and L
    tool/abs tablereport            # designs/gmid/report.md: the corners at a glance, the mismatch data and its check
    tool/abs search input_stage     # the sizing search over corners, temperatures and VDAC (build/size/input_stage/found.tcl)
    tool/abs size input_stage       # designs/input_stage/sizes.tcl and sizing.md from the search's choice
    tool/abs schematic input_stage  # designs/input_stage/input_stage.sch, .sym; build/netlist/input_stage.spice
    tool/abs benches input_stage    # designs/input_stage/zin.sch, tuning.sch, copy.sch, bw.sch; build/benches/*.spice, the decks that signoff runs
    tool/abs layout input_stage     # build/gds/input_stage.gds

`specs/input_stage.tcl` holds the block's targets, the grids of the sizing search and the
parts that the search does not vary. `designs/` holds
the generated results, which are committed. `sizes.tcl` and `sizing.md` say so on their first
line. The `.sch` and `.sym` files say so on their second line, because xschem needs its version
line first.

## gm/ID tables and mismatch data

The tables cover sg13_hv_nmos and sg13_hv_pmos at the cornerMOShv corners tt, ss, ff, sf and fs,
at -40, 27 and 85 C, and at ten lengths from the least L to 10 um: 300 tables, each one ngspice
run with one thread in its own folder under build/gmid/. A bare `make` runs them on every core,
and `make -jN` on N. ngspice computes the stored quantities of every point and their slopes in
VDS, and writes them as binary rows. The build checks the rows against the grid, writes
build/gmid/DEVICE/CORNER_TEMP/L<L>/table.bin in single precision, reads it back, holds it to the
rows within 1e-5, and then deletes the rows. table.bin is make's target. Its text header names
the format, the grid, the row count, a checksum of the data, the gm/ID peak of every column and
the result of the check that ID rises with VGS, so a load reads the header and the bytes and
walks no point. A run that fails, or a table that is cut short, garbled, of another format or
grid, or whose checksum disagrees, fails with the file's name. A lookup outside the grid,
between the temperatures or at a corner without tables is an error.

The lookups blend ln(ID/W) as a cubic Hermite in VGS, VSB and VDS with the model's slopes, and
ln(gds/ID) as a cubic Hermite in VDS whose slopes are a monotone cubic's, so that gds follows
the model between the VDS points. Every quantity is a cubic in ln L over up to four tables.
designs/gmid/report.md compares the lookup with direct 10 mV sweeps of ngspice, before and after
this form, and gives the load time of a table and the time of a sizing pass.

Mismatch comes from the kit's own mismatch library, `sg13g2_moshv_mismatch.lib`, whose
parameters `tool/lib/mismatch.tcl` reads and whose form of use in `sg13g2_moshv_mod_mismatch.lib`
it checks. The sizing takes sigma(VT) and sigma(beta) of each device from it. The table report
designs/gmid/report.md gives gm/ID and VT at every corner, the mismatch parameters with a
200-sample ngspice check, and the build's run count, run time and size. You rewrite it with
`tool/abs tablereport` after the tables change.

## Bench decks

Every operating point of a bench starts from nodesets that the tool writes from its own
operating point at tt, 27 C, the nominal supply and the nominal VDAC. The supply and VDAC reach
the block through 1 mOhm, so that their nodesets hold the block's pins as well (for vdac in use,
see Datasheet notes: input_stage, section Driving vdac). Before its first
op every bench moves the nodesets of the block's inner nets to the tool's operating point at tt
and the temperature of its tables nearest to the run's, because from the 27 C values Newton did
not reach the op at ss, -40 C. The tuning bench
first solves the corner's own operating point at the nominal VDAC and moves every nodeset onto it
with `alterparam` and `reset`. gmin stepping, source stepping and ngspice's transient op are
switched off, so an op that Newton does not solve from its nodesets ends the run with an error
and prints no figure.

Each deck prints ngspice's iteration total as `Total iterations = N`. The tuning bench prints it
before its `reset`, which clears the count, and at the end, and its total is the sum. `.ci/run`
prints the sum over every bench run of `signoff run` and the count of gmin, source-stepping and
transient-op notes in their logs.

## Where things are

| path | what |
|---|---|
| specs/ | each block's targets as the tool reads them |
| tool/abs, tool/lib/, tool/blocks/ | the tool: ngspice runs, gm/ID tables and lookup, xschem and Magic writers, each block's equations |
| designs/BLOCK/ | generated sizes, sizing report, schematic, symbol and bench schematics |
| signoff/ | the sign-off configuration, the locked specification and `pending`, the list of what is not met or not built yet |
| tests/ | tcltest files, with own inputs in tests/cases/, planted faults in tests/faults/ and the failing tests that are kept as listed misses in tests/misses |
| doc/design_review.rst | the review table: each finding with its severity, fix, the test or run that covers it, and its state |
| doc/datasheet_notes.md | notes for the datasheet, such as the junction that the extracted netlist omits |

## Sizing the input stage

`tool/abs search input_stage` sizes every combination of the grids in `specs/input_stage.tcl`
from the equations and screens it at tt, 27 C, 3.0 V with IB 15 % low. The best 20 get a VDAC
sweep at every corner and temperature of the tables, and ngspice runs op and ac on the
schematics of the best 5. The candidate with the greatest least headroom against the limits
(|Zin| at the nominal VDAC, the span, Lf and the channel current) is chosen, and `tool/abs
size input_stage` writes it to `designs/input_stage/sizes.tcl` and `sizing.md`. The search
runs one worker per family or candidate on every core (`ABS_JOBS` sets the count). sizing.md
lists the five best with their figures at every corner, what each family of candidates failed
on, and the predictions for the chosen sizes.

## Sizing the reference

`bias_ref` is a current-mode bandgap (Banba): two pnpMPA branches at 1:8, R1A across Q1 and
R1B across R2 and the eight Q2, rppd throughout, and pmos sources held at equal voltages by a
pmos-input OTA that drives them through MND and the diode MPD. Its current, VEB/R1 +
VT ln(N)/R2, feeds a pmos-nmos mirror pair and four cascoded nmos sinks, each with an RC
low-pass (rppd and MIM) on its gate line. The OTA's nmos loads MNA and MNB, and MND, stand on
source resistors RDA, RDB and RDD. A start-up pulls the pmos gates down through MSI until the
core current nears its nominal: MSF copies the pmos sources into RSU, and MSN on RSU's drop pulls
MSI's gate st down against the weak pull-up MSP.

    tool/abs kitdev                 # build/kitdev/pnpMPA.tcl and rppd.tcl from direct ngspice runs of the kit's models
    tool/abs size bias_ref          # designs/bias_ref/sizes.tcl and sizing.md
    tool/abs schematic bias_ref     # designs/bias_ref/bias_ref.sch, .sym; build/netlist/bias_ref.spice
    tool/abs benches bias_ref       # designs/bias_ref/iref.sch, startup.sch, loop.sch; build/benches/*.spice
    tool/abs crossings bias_ref     # designs/bias_ref/crossings.md, runs outside CI
    tool/abs mismatch bias_ref      # designs/bias_ref/mismatch.md, 100 mismatch samples a corner, runs outside CI

The size step sets R1A/R2 so that the core current at tt is equal at -40 and 85 C, with
rppd's own temperature coefficient and the curvature of VEB, and scales the resistors for
`i_core_a`. It sizes the MOS devices from the gm/ID tables and predicts every output at the 81
points of row 4 for the Banba core and for a beta multiplier, which it studies for comparison.
sizing.md gives both side by side, with the worst deviation split into the resistor corner,
temperature, supply, and the MOS and pnp corners. ib_out must carry the input stage's IB/n,
and the size step fails when `i_out_a` in `specs/bias_ref.tcl` differs from it.

sizing.md also gives the mismatch budget, the start-up threshold and the area. The size step
predicts each output's mismatch sigma at tt from the kit's A_VT and A_f and its rppd mismatch,
split into the pmos sources, the OTA's input pair, loads and their resistors, the resistor
pairs, MP3, MN0 and the output's own sink, and fails when an output passes `sigma_max_pct`.
It gives the core current at which the start-up turns off, as a share of the core's own
current at every corner, temperature and supply end, and fails outside `start_min_ratio` to
`start_max_ratio`.

| bench | prints | method |
|---|---|---|
| iref | dev_pct, ripple_pct, settle_us | vdd ramps from 0 V in 10 us and settles for 50 us. ib_out is loaded by a replica of MIBD and each branch by a pmos diode. Every current is compared with its fixed nominal, and an output that sources counts as -100 %. ripple_pct is the core current's peak-to-peak over the last 10 us, read from the drop across RSA. settle_us is the time from the ramp's end until the core current stays within 2 % of its mean over that window |
| startup | dev_pct | as iref, with a 10 ms ramp and a 2 ms hold |
| loop | icore_ua, pm_deg | a 10 us supply ramp seeds the op (every nodeset moved onto its last point), the run fails when the core current lies outside +-30 % of `i_core_a`, and the loop gain at the OTA output comes from Blackman's driving-point impedance with and without na and nb held |

## Status

The input stage is sized by the search and drawn without the common-centroid order, dummies
and guard rings that come later. The search chose IB 225 uA, k = 0.5, (gm/ID)1 20 /V at L
0.4 um, (gm/ID)4 22.47 /V at L 1 um and a mirror unit of 10 /V at L 3 um. The follower M4
stands in its own isolated p-well with its bulk on x, and the mirror master M2 stands under a
wide-swing cascode MC2, so that its drain sits at the copies' drain voltage
(doc/datasheet_notes.md). In the clean-clone `.ci/run` of commit f4a3678 (signoff 1.6c,
extracted with parasitics "rc"), drc, lvs and pex of input_stage passed, and:

| row | figure | limit | extracted |
|---|---|---|---|
| zin (row 1) | \|Zin\| at 1 MHz, signed by Re Zin at 10 kHz, nominal VDAC 2.0 V | 0 to 50 ohm | 23.1 ohm to 32.6 ohm (fs_hot) |
| stability (row 1) | settled after a 1 uA, 10 ns pulse with 100 pF | 1 | 1 at every corner |
| tuning_range (row 2) | Vin,DC span of counted VDAC steps | at least 1.5 V | 1.92 V (ss_hot) to 2.27 V |
| tuning_monotonic (row 2) | Vin rises at every 10 mV step of the span | 1 | 1 at every corner |
| copy_error_sigma (row 3) | sigma of the worst branch's copy error, 40 mismatch samples at tt | at most 2 % | 0.50 % |
| copy_error_spread (row 3) | mean +- 3 sigma of the same | -6 to 6 % | -1.30 to 1.70 % |
| bandwidth (stretch) | -3 dB of the HG copy current | at least 100 MHz | 42.0 MHz (ff_hot) to 51.0 MHz, not met |

The planted faults were caught: m4_narrowed (M4 at half its fingers) read -19.6 to -13.1 ohm
and undersized_m3 (M3 at a quarter of its units) 59.5 to 66.0 ohm in row zin, and
widened_mirror_leg (MHG one finger wider) 23.9 to 25.9 % in row copy_error_spread. On two
cores (`taskset -c 0,1`, beside a run on the other six) the run took 1,149 s: tables 298 s,
the rest of the build 158 s (the search 145.9 s, the size step 9.4 s), tests 159 s and
`signoff run` 534 s (drc 17 s, lvs 4 s, pex 68 s, spec 222 s, faults 311 s). The six-core
run took 593 s. Both exited 0 with SIGNOFF OPEN, 249 tests passed with the listed miss
zin-1.2, and every op of the 125 bench logs converged by Newton, with no gmin,
source-stepping or transient-op note.

bias_ref is sized and drawn as a schematic, and its layout comes next. The size step set
R1A/R2 to 9.29 for a core current at tt that is equal at -40 and 85 C, and predicts -9.73 to
+11.44 % over the 81 points of row 4, against -26.8 to +35.8 % for the beta multiplier
(designs/bias_ref/sizing.md). Commit e69e74c repaired the reference under mismatch: the study
before it (commit 5a096f1) left mismatch samples in a false state at 3.0 V and spread them
with sigma 2.2 to 2.7 %. The size step now predicts a sigma of 0.611 to 0.655 % an output
and a start-up threshold of 0.55 to 0.76 of the core current. signoff judges the rows on the
schematic, where each stays open in `signoff/pending` until the layout exists. In the
local `signoff run` of commit e69e74c's tree and the clean-clone `.ci/run` of its fixture
commit:

| row | figure | limit | schematic |
|---|---|---|---|
| iref_spread (row 4) | every delivered current against its nominal, 9 corners x 3 temperatures x 3 supplies | -15 to 15 % | -9.69 to +11.50 % (ss_cold, 27 C, 3.6 V) |
| iref_nominal (row 4) | the same at tt, 27 C, 3.3 V | -1 to 1 % | +0.02 % |
| iref_startup (row 4) | the same after a 10 ms supply ramp, 3.0 and 3.6 V | -15 to 15 % | -9.55 to +11.19 % (fs_hot, 3.6 V) |
| iref_mismatch (row 4) | the same on 40 mismatch samples at every corner, 3.0 and 3.6 V | -15 to 15 % | -11.34 to +13.22 % (sf_cold, 3.6 V, sample 27) |
| ref_phase_margin (project) | phase margin of the core's OTA loop, 3.0 and 3.6 V | at least 45 degrees | 54.4 (sf_cold, 3.0 V) to 66.4 degrees |
| ref_ripple (project) | peak-to-peak core current over the last 10 us of iref | at most 1 % | 0.014 % at most |

The clean-clone `.ci/run` on two cores (`taskset -c 0,1`, beside the mismatch study on six
others) took 441 s for the tables and 389 s for the rest of the build, then failed in the tests,
because .gitignore had left the study's test cases (*.log) out of commit e69e74c. With them
committed, the clean-clone run on eight cores took 158 s for the tables, 135 s for the rest of
the build and 343 s for the tests (342 passed beside the listed miss zin-1.2), then ran
`signoff run` whole in 553 s (spec 279 s, faults 273 s), 1,189 s in all, and exited 0 with
SIGNOFF OPEN; its 962 bench logs held no gmin, source-stepping or transient-op note. A two-core run of the repaired reference
was not done, so the time that iref_mismatch adds on two cores is not known yet.
designs/bias_ref/mismatch.md holds the 100-sample study at every corner.

The figures below come from the runs of commit 522162b, before the repair.
The tool's predicted worst deviation lay 0.3 points from ngspice's and its core current at tt
within 0.01 % (tests/bias_ref.test). On two cores that run took 1,430 s: tables 335 s, the rest
of the build 183 s, tests 241 s and `signoff run` 671 s (drc 19 s, lvs 4 s, pex 69 s, spec
330 s, faults 341 s). Of the spec group, bias_ref's 81 iref runs took 57 s, its 18 startup
runs 10 s and its 18 loop runs 16 s, two at a time. The six-core run took 732 s. Both exited 0
with SIGNOFF OPEN, and the 242 bench logs held no gmin, source-stepping or transient-op note.
The clean-clone runs of commit 30a3696, which adds the size step's checks of the own current and
the compliance, gave the same figures in 1,434 s on two cores and 724 s on six, with 299 tests
passing beside the listed miss zin-1.2, and those of commit 38f2c32, a clean-up without change
in behaviour, gave them again in 1,309 s on two cores (tables 293 s, the rest of the build
157 s, tests 216 s, `signoff run` 643 s) and 641 s on six.
The crossings of tt MOS with res bcs and hbt wcs, and with res wcs and hbt bcs, which no corner
of the specification holds, met row 4 at -40 and 85 C and 3.0 and 3.6 V
(designs/bias_ref/crossings.md, run outside CI).

The tables are single-precision binaries with 16 VDS points, 932 MiB for the 300 in
build/gmid. designs/gmid/report.md gives the lookup's errors against direct ngspice sweeps
before and after the repair of commit 7c5650b.

input_stage measures 30,619 um2, more than the 20,000 um2 that the stretch row area gives both
blocks together. The bandwidth falls short because the mirror's area, set by the copies'
sigma, fixes its capacitance, and the budget leaves IB at most about 390 uA
(doc/design_review.rst, P6). tests/sizing.test, tests/predict.test and tests/copy.test compare
the tool's predictions with ngspice on the schematic and on the extracted layout.
`signoff/pending` lists every row, cell, check and fault of the specification that is not built
or not met yet. CI prints it, and no release is cut while it holds a row.
