Design review
=============

The table holds every finding of the design review of the plan (F1 to F19, of which F13
and F14 are the two cases of its second reading, F20 to F24 of its review of the table
repair, and F25 to F31 of its mismatch runs and their review) and of the project's own runs
(P1 to P8).
A row gives the failing case, its severity, the fix or the reason for none, the test or
run that covers it, and its state. A state stays open until that test or run exists and
passes, and a figure names the run that made it.

Severity is high where the case lets a block that fails the specification sign off, or
leaves the channel dead. It is medium where the case costs a wrong prediction, a failed
build or CI time, and low where the measured effect lies far inside the limits.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 24 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - F1
     - The ideal Rin of the thesis, equation 5.1, is 14 % off a simulation, and Lf moves
       with VDAC.
     - medium
     - Full form of Lf and Rin with gds1, gds2, gds3 and gms4, evaluated with the node
       voltages solved at each VDAC step. n2's conductance is taken through MC2.
     - tests/sizing.test sizing-1.3 (Lf) and sizing-1.4 (Rin against Re Zin at 10 kHz),
       within 3 % at tt, 27 C, 3.3 V on the schematic; the search's ngspice op and ac of
       its five best candidates in designs/input_stage/sizing.md.
     - closed. On the searched sizes (IB 225 uA) the clean-clone ``.ci/run`` of commit
       f4a3678 gave Lf +0.01 % and Rin -0.06 %. The tool's \|Zin(1 MHz)\| of the five best
       lay within 2.0 % of ngspice on their schematics at tt and at the corner of their
       least span.
   * - F2
     - The first cut reached Lf 0.82 to 1.01 over corners, and no 50 ohm at ss_hot and
       fs_hot.
     - high
     - IB is a search variable, and acceptance covers every corner, temperature and VDAC
       step with IB at -15 %.
     - designs/input_stage/sizing.md with the span, the greatest Lf and \|Zin\| of each
       corner for the five best, and Lf over the span for the chosen sizes; rows zin and
       tuning_range at all 9 corners.
     - closed. In the clean-clone ``.ci/run`` of commit f4a3678 row zin read 23.1 to 32.6
       ohm (fs_hot) and row tuning_range 1.92 (ss_hot) to 2.27 V on the extracted layout.
       The search chose IB 225 uA, k 0.5, (gm/ID)1 20 /V at L 0.4 um; its least predicted
       span at 3.0 V with IB low is 1.77 V and its greatest Lf 0.910.
   * - F3
     - With Lf > 1 the stage passed rows 1 and 2 on \|Zin\| alone.
     - high
     - The zin bench prints a negative figure when Re Zin at 10 kHz <= 0, and row 2
       counts a step only with Re Zin > 0.
     - tests/zin.test zin-1.2, zin-1.3, zin-2.1 to zin-2.6; tests/tuning.test tuning-3.6;
       the faults m4_narrowed and undersized_m3.
     - closed for the input stage (see F13). In the clean-clone ``.ci/run`` of commit
       f4a3678 m4_narrowed read -19.6 to -13.1 ohm at all 9 corners, and undersized_m3 (M3
       at a quarter of its units, Lf about 0.72) read 59.5 to 66.0 ohm; row zin caught both.
       At Lf 1.05 the stage still settles after the pulse, so zin-1.2 stays a listed miss.
   * - F4
     - An uncascoded copy is +3.5 % off at vdd/2, and row 6 yields about 0.
     - high
     - Cascoded copies, and the master M2 under the wide-swing cascode MC2, so that its
       drain sits at the copies' drain voltage.
     - tests/copy.test copy-3.1 (every branch within 0.2 % on the schematic at tt
       without mismatch) and copy-3.2 (within 0.1 % of a hand calculation); sizing.md
       with the unit's sigma.
     - open. copy-3.1 gives +0.143 % per branch. The extracted check without mismatch
       (+0.070, +0.062, +0.055 % on commit b290cb4) ran outside CI, and sizing.md has
       no unit sigma yet.
   * - F5
     - Dividing by the drawn ratio hides a widened leg.
     - high
     - The copy bench divides by c_spec, a fixed .param from specs/input_stage.tcl. The
       faults change the sizes where the size step writes them, after the search, so the
       search does not size round them.
     - The fault widened_mirror_leg fails row copy_error_spread with drc and lvs
       passing; tests/copy.test copy-2.6.
     - closed. Caught at 23.9 to 25.9 % in the clean-clone ``.ci/run`` of commit f4a3678.
   * - F6
     - The tables ended at VSB 2.0 V and VDS 3.0 V, and linear ID errs 5 to 7 % mid-step.
     - medium
     - Grid to 3.6 V and 3.0 V, ln(ID/W) as a cubic Hermite in VGS and VSB, L 0.5 um
       added, VSB in 0.1 V steps. Tables at every cornerMOShv corner and at -40, 27 and
       85 C (300 runs), with one nested ``dc`` per VDS point; a lookup between or past
       the temperatures is an error. Mismatch data from the kit's mismatch library.
     - tests/gmid.test gmid-2.1 to gmid-2.8 (within 2 % of a direct ngspice op at tt,
       27 C, at ss, 85 C and at ff, -40 C), gmid-2.9 (ss below tt below ff), gmid-2.10
       (a table in another corner's folder), gmid-3.x (inverse lookups), gmid-4.x (past
       each grid edge, temperature included), gmid-7.x (the table report);
       tests/mismatch.test (sigma VT and sigma beta within 10 % of a 200-sample run).
     - closed. Every listed test passed in the clean-clone ``.ci/run`` of commit a8cecb3
       on 2 cores, where ``make tables`` built the 300 tables (2,690 MB). Off-grid errors
       there: 1.6 % at most for ID and 1.8 % for gm (ff, -40 C, pmos in weak inversion).
   * - F7
     - A pmos ib_out facing MIBD leaves IB at zero.
     - high
     - Every bias output is a cascoded nmos sink (MOUT under MCOUT for ib_out). The iref
       and startup benches load ib_out with a replica of MIBD from the input stage's
       sizes and each branch with a pmos diode, and count an output that sources as
       -100 %.
     - iref and startup benches on the schematic; bias_ref_bench-2.4, a stand-in whose
       ib_hg sources current, prints -100.
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b: row iref_spread/schematic read -9.46 to +11.82 %
       with every output sinking. The layout issue keeps the row open.
   * - F8
     - An op and ac at every 10 mV step break the CI budget.
     - medium
     - One dc sweep, an ac grid with bisected edges, and ac only where the HG current
       is in tolerance (F16, F17).
     - The time of one whole ``signoff run`` in CI's log, under 30 min on 2 cores.
     - open until the channel and yield benches run. ``signoff run`` took 534 s on 2
       cores in the clean-clone ``.ci/run`` of commit f4a3678 (F17).
   * - F9
     - A full 4-D sizing search in Tcl takes hours.
     - medium
     - Two-stage search: a screen at tt of every candidate, the full check at every
       corner and temperature of 20, ngspice on the best 5. The screen runs one worker a
       family and the full check one a candidate, on every core, and each ngspice run of
       the confirmation has its own folder.
       ``tool/abs search`` is a make step of its own, so a planted fault reruns only the
       size step.
     - The search's and the size step's times, printed by the build, under 5 min on 2
       cores; tests/search.test.
     - closed. In the clean-clone ``.ci/run`` of commit f4a3678 on 2 cores (``taskset -c
       0,1``) the search took 145.9 s for 12,960 screened candidates and the size step 9.4
       s, and on 6 cores 58.8 s and 3.9 s. Each fault's rebuild ran the size step alone, 15.5 to
       15.9 s.
   * - F10
     - Rin at DC misses the n2 pole by 8 to 34 % at 1 MHz.
     - medium
     - The prediction includes the poles of n2 and n2m, and Zin(1 MHz) comes from a nodal
       solve of in, x and n2 in which M1's gate capacitance but cgd joins x to in (P4).
     - tests/predict.test predict-1.1 to predict-1.3: Zin(1 MHz) within 15 %, Vin,DC
       within 50 mV and the worst copy error within 0.5 % of the extracted tt simulation
       (``signoff sim``).
     - closed. In the clean-clone ``.ci/run`` of commit f4a3678: \|Zin(1 MHz)\| -0.8 %,
       Vin,DC +0.0 mV, copy error +0.048 %.
   * - F11
     - A low-voltage variant under sipm_afe would run its lv devices at 3.0 to 3.6 V
       unseen, and its build paths collide.
     - low
     - Its own configuration, locked limits and build folder.
     - CI runs both configurations.
     - open: next release.
   * - F12
     - The supply current left out the copies' 190 uA or so.
     - high
     - idd_ma counts the copy and bias output currents.
     - Channel bench idd_ma; sizing.md's hand sum within 5 %.
     - open: sizing-1.7 holds the sum within 2 % of ngspice (+0.04 %); no channel bench
       yet.
   * - F13
     - A loop with Lf > 1 prints a negative zin figure, which a lone maximum of 50 ohm
       passes, in the channel too.
     - high
     - Rows zin and zin_channel have min 0 in the locked specification.
     - The fault m4_narrowed fails row zin; a channel case with Lf > 1.
     - open for the channel. Row zin caught m4_narrowed at -27.1 to -15.6 ohm in the
       ``.ci/run`` of commit 3571d36.
   * - F14
     - A 10 us supply ramp starts a reference whose start-up has no DC path, and a 10 ms
       board ramp leaves it off.
     - high
     - Locked row iref_startup on a 10 ms ramp; the start-up path works at DC.
     - Row iref_startup at every corner, 3.0 and 3.6 V; bias_ref_bench-4.1 cuts MSI's
       drain on a copy and the startup bench prints -100 %.
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b: row iref_startup/schematic read -9.33 to +11.53 %
       (fs_hot, 3.6 V). MSP, MSN and MSI pull vp down while vn is low, and R1B is 3 %
       under R1A, so the loop leaves the state of no pnp current (P7).
   * - F15
     - Near vdd MIB leaves saturation, IB and the HG gain collapse, and \|Zin\| still
       counts the step.
     - high
     - A step counts only with the HG gain within 1 % and the HG current within 10 % of
       their nominal values.
     - tests/tuning.test tuning-3.1 to tuning-3.5.
     - closed.
   * - F16
     - The tuning sweep needs about 70 points at 0.9 s on the extracted netlist, so 76
       sweeps exceed an hour.
     - medium
     - 100 mV grid with bisected edges in one ngspice process.
     - CI's log with the time of each group and of the whole run.
     - open until the channel and yield benches exist (F17).
   * - F17
     - Every op of the extracted tuning bench at the four cold corners fell back on gmin
       stepping, because the nodesets came from tt, 27 C; the bench took 305 to 361 s
       there and 15,209 to 15,964 Newton iterations (3,914 at tt).
     - medium
     - The supply and VDAC reach the block through 1 mOhm, so that nodesets hold them.
       Every net of the block gets a nodeset from the tool's op. The tuning bench seeds
       its nodesets from the corner's own op at the nominal VDAC (alterparam, reset),
       runs ac only where the HG current is in tolerance, and solves with KLU. gmin and
       source stepping and the transient op are off, so an op that Newton does not
       solve ends the run.
     - Each bench prints ``rusage totiter``. ``.ci/run`` sums the totals over every bench
       log of ``signoff run``, the faults' runs included, and counts the gmin,
       source-stepping and transient-op notes. tests/tuning.test tuning-6.1 to tuning-6.5:
       one point after the seed takes at most 20 iterations, the whole schematic bench at
       fs, -40 C at most 1,305 (a third of e3822bb's 3,914 at tt), and an op that does
       not converge fails the run. Clean-clone ``.ci/run`` of commit b53a979 on one
       machine: 8 cores, build 23 s, tests 48 s, ``signoff run`` 124 s (drc 8, lvs 3,
       pex 27, spec 53, faults 70), whole run 172 s; 2 cores (``taskset -c 0,1``), 42 s,
       78 s, 292 s (drc 11, lvs 4, pex 34, spec 143, faults 149), 370 s. Each run had
       107 bench logs, 72,471 and 72,513 iterations and no note. The extracted tuning
       bench took 980 to 1,064 iterations a corner, cold and hot alike. Commit e3822bb
       on 2 cores of the same machine: ``signoff run`` 813 s (spec 492, faults 321),
       whole run 884 s. With the tables at every corner and temperature (commit a8cecb3,
       2 cores, run beside a 6-core run on the other cores): tables 293 s, the rest of
       the build 94 s, tests 51 s, ``signoff run`` 419 s (drc 14, lvs 3, pex 33, spec
       155, faults 264, the faults' rebuilds each sizing again), whole run 857 s; the
       6-core run took 521 s. With the binary tables (commit 7c5650b, 2 cores beside a
       6-core run): tables 284 s, the rest of the build 16 s, tests 16 s, ``signoff run``
       301 s (drc 14, lvs 3, pex 33, spec 136, faults 165), whole run 617 s, 107 bench
       logs with 72,479 iterations and no note; the 6-core run took 276 s. With the sizing
       search and the bw bench (commit f4a3678, 2 cores beside a 6-core run): tables
       298 s, the rest of the build 158 s (search 145.9 s, size 9.4 s), tests 159 s,
       ``signoff run`` 534 s (drc 17, lvs 4, pex 68, spec 222, faults 311), whole run
       1,149 s, 125 bench logs with 94,047 iterations and no note; the 6-core run took
       593 s. The bw bench's nine extracted runs took 13.9 s two at a time on 2 cores.
     - open: the channel and yield benches do not exist yet. The zin, tuning and copy
       benches converge by Newton at every corner and sample they run.
   * - F18
     - The core's OTA loop rings at 5 MHz, the output filters hide it, and every row
       passes.
     - high
     - A loop bench and an iref ripple figure as project rows that gate.
     - Rows ref_phase_margin and ref_ripple at every corner; bias_ref_bench-5.1 and
       5.2 leave CC out on a copy, and the loop bench prints pm_deg -12.1 and the iref
       bench ripple_pct 134. bias_ref_bench-6.1 holds the loop bench's margin to a loop
       broken at MND's gate with Middlebrook's two injections (56.77 against 56.73
       degrees at tt).
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b: ref_phase_margin/schematic 50.6 degrees at
       sf_cold, 3.0 V (18 values up to 62.7), ref_ripple/schematic at most 1.0e-4 %.
       Both rows stay open in signoff/pending until the layout. After the mismatch repair
       (commit e69e74c) ref_phase_margin read 54.4 degrees at sf_cold, 3.0 V.
   * - F19
     - The iref nominal taken from the datasheet lets every rppd drawn 13.6 % long pass
       iref_nominal.
     - high
     - The nominals are fixed .param lines from specs/bias_ref.tcl.
     - bias_ref-6.1 makes every rppd of the iref deck 1.136 times longer and reads
       -11.97 % at tt, 27 C, 3.3 V, where the drawn rppd read +0.28 %. The size step
       also fails when i_out_a differs from the input stage's IB/n (bias_ref-1.5).
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b: iref_nominal/schematic read +0.28 %.
   * - F20
     - At ff, -40 C an op of the core from a good nodeset at 3.3 V landed at 1.9 uA, and
       with gmin stepping, source stepping and the transient op off such an op ends the
       run or trips the guard.
     - high
     - The loop bench ramps the supply from 0 V in 10 us, lets the core settle for
       50 us, moves every nodeset onto the last point (alterparam, reset) and runs op.
       It prints icore_ua, the drop across RSA over its nominal resistance, and fails when
       that lies outside +-30 % of i_core_a, or when the ramp never brought the core
       current up to the guard. The nodesets start at 0 V. The iref and startup benches
       start from the supply ramp and use no op at all. The bias_ref benches solve with
       Sparse, because KLU stopped with "out of memory" at a nodeset on a net that an
       rppd reaches.
     - bias_ref_bench-3.1 at ff_cold with every nodeset at 0 V reads icore 9.86 uA and
       pm_deg 52.6; bias_ref_bench-4.2 cuts the start-up path on a copy, and the loop
       run fails at the guard and prints no margin. No test shows the op from the tool's
       nodesets alone landing low at ff, -40 C.
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b: the 18 loop runs held icore between 9.86 and
       10.12 uA, and no bench log has a gmin, source-stepping or transient-op note. The
       ramp's time on the extracted netlist comes with the layout issue.
   * - F21
     - Keeping the 8.95 MB text of a table beside a 1.78 MB binary puts the 300 tables at
       3.22 GB. Past 3 GB signoff copies a built file over 1 MB into a fault's copy only
       if the run reads it, so each fault's build would run the 300 tables again, and a
       binary that is not make's target reruns them on every ``make``.
     - medium
     - ngspice writes its rows as a binary raw file, which the build checks against the
       grid, turns into table.bin and deletes. table.bin is make's target. No text table
       is written.
     - tests/gmid.test gmid-5.3 (``make -q tables`` finds every table up to date after
       the build); the size of build/gmid in CI's log; the faults group of a 2-core
       ``.ci/run``.
     - closed. build/gmid held 932 MiB after the tables of the clean-clone ``.ci/run`` of
       commit 7c5650b (2,571 MiB of text at 697a10b), gmid-5.3 passed there, and the
       faults group took 165 s on 2 cores, where a8cecb3's took 264 s.
   * - F22
     - The 3 % gds bound at an L between the grid points left little room for the VDS
       blending, because gds/ID linear in ln L already erred 1.5 to 2.3 % at a grid VDS.
     - medium
     - ln(gds/ID) is a cubic Hermite in VDS whose slopes are the monotone cubic's, and
       the points 0.6, 1.3, 2.0, 2.7 and 3.3 V are added to the VDS grid where 10 mV
       sweeps showed that the blending alone missed 3 % (16 % between 1.65 and 2.4 V at
       L 10 um). Every quantity is a cubic in ln L over up to four tables, with
       three-point slopes, because ln(gds/ID) linear in ln L still erred up to 5.4 % and
       ID up to 4.3 %.
     - tests/gmid.test gmid-6.1 to gmid-6.12 (VDS alone, L alone and every axis between
       the grid points, both devices at sf, 85 C and fs, -40 C: gds within 3 %, ID and
       gm within 2 % of a direct ngspice op) and gmid-6.13 (the nmos case of P3);
       designs/gmid/report.md, with 10 mV sweeps before and after.
     - closed for the points the tests hold. The report keeps what stays above the bound:
       gds +3.5 % between 2.0 and 2.4 V at L 10 um and gm/ID 5, and ID -3.9 %, gds -3.4 %
       for the nmos at L 0.7 um, between the grid's 0.6 and 0.8 um.
   * - F23
     - 100 ms a table does not give a 20 s sizing pass, because a load also walked all
       49,445 points in Tcl to index the gm/ID peaks and check that ID rises with VGS.
     - medium
     - The build writes the gm/ID peak index and the result of the rising-ID check into
       the header. A load reads the header, the data bytes and their checksum, and keeps
       the bytes, which the lookup reads with ``binary scan``. The solver of the sizing
       brackets each root round its last value.
     - tests/gmid.test gmid-5.2 (one table's load, printed); tests/gmidtable.test
       gmidtable-3.x (a cut, garbled or mis-checked table fails); designs/gmid/report.md
       (load time and ``tool/abs size input_stage`` on one core).
     - closed. On one core of one machine commit 697a10b loaded a table in 549 to 681 ms
       and sized the stage in 99.6 s. The table report of commit 86679af gives 3.0 to
       7.1 ms and 17.3 s, and the size step took 14.7 s in the 2-core ``.ci/run`` of
       7c5650b and 14.4 s in the 6-core one.
   * - F24
     - The 20-minute CI target does not close on the plan's own figures once the channel
       and yield benches, iref, startup, loop, bw and more extractions land.
     - medium
     - The target is about 30 minutes on 2 cores, under the specification's 60. Each bench
       lands with a 2-core run's group times.
     - Clean-clone ``.ci/run`` on 2 cores (``taskset -c 0,1``) as each bench lands; the
       times stand in F17.
     - open: the channel and yield benches do not exist yet. The 2-core clean-clone run of
       the mismatch repair (commit e69e74c) took 441 s for the tables and 389 s for the
       rest of the build, beside a 6-core study, and stopped in the tests on the study's
       test cases, which .gitignore had left out; the 8-core run of the next commit took
       158 s, 135 s and 343 s. No 2-core time of iref_mismatch exists yet.
   * - F25
     - At 3.0 V, 1 to 3 of 100 mismatch samples at six of nine corners of the study's
       reference (commit 5a096f1) rested at 1.5 to 2.5 uA of core current after the 10 ms
       ramp (outputs -78 to -86 %), because its start-up sensed vn, already above
       threshold in that state, and turned off.
     - high
     - The locked row iref_mismatch. MSF copies the pmos sources into RSU, and MSN on
       RSU's drop holds MSI off only once the core current nears its nominal. The size
       step gives the threshold as a share of the core current at every corner,
       temperature and supply end, and fails outside 0.5 to 0.85. The iref bench prints
       settle_us, the time from the ramp's end until the core current stays within 2 %.
     - bias_ref_bench-10.1 draws the study's sizes in a copy of the project and its
       startup bench leaves a sample below -15 % (signoff sim, tt, 3.0 V, 40 samples);
       bias_ref_bench-7.1 holds the threshold within 3 % of an ngspice sweep with vp held,
       at three points; bias_ref_bench-7.2 holds MSI's current at the op under 0.1 % of
       the core's; bias_ref_bench-8.1 to 8.3 hold settle_us against a hand calculation;
       bias_ref-7.7 to 7.9 the threshold bounds.
     - closed on the schematic. In a local ``signoff run`` of commit e69e74c's tree the 720
       samples of iref_mismatch lay from -11.34 to +13.22 % with no false state, and the
       size step gives the threshold at 0.55 to 0.76 of the core current.
   * - F26
     - Started samples of the study spread with sigma 2.2 to 2.7 %, so 19 to 22 of 100 at
       each res bcs corner lay above +15 %. The OTA's nmos load pair, 2.2 x 4 um, has
       sigma(VT) 2.4 mV each.
     - high
     - The size step predicts each output's sigma from the kit's A_VT, A_f and rppd
       mismatch, split by pair in sizing.md. The pmos sources sit at gm/ID 3 and L 10 um,
       the OTA's input pair at L 4 um, its loads at L 10 um on RDA and RDB (0.2 V), the
       mirror units at gm/ID 4 and L 10 um, and RSA and RSB drop 0.05 V.
     - bias_ref_bench-9.1 holds the prediction against a 100-sample ``signoff sim`` of
       iref at tt, 3.3 V within 15 %; bias_ref-7.1 and 7.6 hold the rppd and MOS sigmas
       against hand calculations; bias_ref-7.3 to 7.5 the bound.
     - closed on the schematic. In the ``make test`` of commit e69e74c's tree the prediction
       read 0.611 % (ib_out) and 0.655 % (each branch) against 0.582 to 0.645 % simulated.
   * - F27
     - One startup run of 1,800 of the study (ff, 85 C, 3.0 V) stopped at 4 ms with
       "Timestep too small" at Q1, and signoff voided it. Without mismatch the crossing
       of ff with res and hbt bcs, 27 C, 3.0 V aborted the same way.
     - high
     - None adopted. The study's startup bench was rerun outside CI with seeds 41 to 100 at
       every corner, 3.0 and 3.6 V (1,080 runs a variant): as it stands it aborted once
       (ff_hot, 3.0 V, seed 71, at 4.0 ms, the case of the finding), with a largest step
       of 10 us three times, abstol 1e-10 twice, reltol 1e-4 once, gear with reltol 1e-4
       or with abstol 1e-10 never, but gear with abstol 1e-10 twice more with seeds 101 to
       160. On the repaired design the bench as it stands aborted none of the 1,080, and
       gear with abstol 1e-10 once (ss_hot, 3.6 V, seed 91). No change removed the aborts
       everywhere, so the bench keeps its numerics. Why the step collapses at Q1 was not
       found.
     - Row iref_mismatch (720 runs); the 1,080 reruns above; designs/bias_ref/mismatch.md.
       The crossing without mismatch was not rerun on the repaired design.
     - open: no run of the repaired design has aborted (720 of iref_mismatch, 1,080
       reruns and the 1,800 startup runs of designs/bias_ref/mismatch.md), but an abort of
       about one in a thousand runs, as the study showed, would void a sample of
       iref_mismatch.
   * - F28
     - iref_mismatch judges one set of 40 chips, four outputs each, at eight res bcs
       conditions with about 2.5 points left, so at 1 % an output the set fails the row
       about half the time.
     - high
     - The size step fails when an output's predicted sigma passes 0.7 %
       (``sigma_max_pct``), with the rppd pairs in the prediction.
     - Row iref_mismatch on the schematic; the largest deviation of the 40 samples at the
       res bcs corners at least 1 point inside +15 %.
     - closed on the schematic: the largest sample, +13.22 % (sf_cold, 3.6 V, sample 27),
       lies 1.78 points inside, and the predicted worst sigma is 0.655 %.
   * - F29
     - The ramp seed of the channel benches pays for every microsecond of the reference's
       start-up on the extracted channel.
     - medium
     - The quick start-up of F25, and the iref bench's settle_us, with a target of 20 us
       after the ramp at every corner and sample (``settle_max_s``).
     - designs/bias_ref/mismatch.md, ``tool/abs mismatch bias_ref`` (100 samples a
       corner, outside CI); the channel bench's iteration totals when it lands.
     - open until the channel bench lands. In designs/bias_ref/mismatch.md (commit e69e74c,
       100 samples at every corner, 3.0 and 3.6 V) the core settled within 4.90 us of the
       ramp's end at every sample, and no sample of iref or startup lay outside +-15 %.
       The outputs' sigma reached 0.726 % at ff_cold, where the prediction at tt gives
       0.655 %.
   * - F30
     - input_stage and bias_ref must share the stretch row's 20,000 um2 with the wiring,
       and bias_ref's devices alone took about 7,100 um2 in the study.
     - medium
     - bias_ref within 7,500 um2 with its MIM over its resistors or devices. The size
       step prints the estimated area, and sizing.md splits it.
     - bias_ref-7.10 and 7.11; the layout report's split when bias_ref is drawn.
     - open until bias_ref is drawn. sizing.md of commit e69e74c estimates 5,353 um2 with
       2,754 um2 of MOS gate (1,696 um2 in the study), 2,581 um2 of rppd and 5,000 um2 of
       MIM.
   * - F31
     - signoff voids any run whose log holds "Timestep too small", so one abort among
       iref_mismatch's 720 samples fails the row.
     - high
     - Every sample must reach its stop time (F27). The benches carry no stop-time check
       of their own, since signoff's would only be repeated.
     - As F27.
     - open, as F27.
   * - P1
     - Magic's extraction omits the junction between M4's isolated p-well and its
       nBuLay, about 0.4 pF from x to vdd.
     - low
     - The tool estimates it from the kit's isolbox model; signoff's netlist still lacks
       it.
     - tests/junction.test junction-1.1, junction-2.1, junction-2.2.
     - open. It moved zin by +0.03 ohm at tt and +0.05 ohm at fs_hot, with settled 1.
   * - P2
     - The wire n2m from M2's drains to MC2's sources carries IB, and its drop adds to
       every copy's error.
     - medium
     - n2m is drawn 2 um wide.
     - The copy bench on the extracted layout at tt without mismatch at three widths.
     - closed for this layout: +0.52 % at the least width, +0.07 % at 2 um (runs outside
       CI on the sizes of commit b290cb4).
   * - P3
     - Direct ngspice ops at W 10 um (sg13_hv_nmos at sf, 85 C, VGS 1.137 V, VSB 0.45 V;
       sg13_hv_pmos at fs, -40 C) put the lookup's gds 4.6 to 16.3 % above the model
       between the VDS points, worst between 0.5 and 0.75 V, and 1.5 to 2.3 % above it at
       a grid VDS with L between the grid points. A table took about 0.5 s to read,
       ``tool/abs size input_stage`` 102 s on one core, and the 300 tables 2,690 MB.
     - medium
     - The forms and VDS points of F22, the binary table of F21 and the load of F23.
     - As F21 to F23; tests/gmid.test gmid-6.14 (at a grid point every looked-up
       quantity within 1e-5 of a direct ngspice op); tests/gmidtable.test for the build
       and the binary; the table report's sweeps.
     - closed. Every listed test passed in the clean-clone ``.ci/run`` of commit 7c5650b,
       on 2 and on 6 cores. In the table report of 86679af the worst gds error from 0.5 V
       up, with the other axes on the grid, fell from +47 % to +3.5 %. ``make -j2
       tables`` took 285 s on clean clones beside 697a10b's 257 s, because the added VDS
       points cost ngspice 45 % more model evaluations.
   * - P4
     - The tool's \|Zin(1 MHz)\| left M1's gate-source and gate-bulk capacitance out, which
       joins x to in. For a candidate with M1 3,528 um wide at L 0.8 um it read 32.3 ohm
       where ngspice read 36.7 ohm on the schematic at tt, and 8 to 18 % low at ss, 85 C
       and fs, 85 C, an error that grows with M1's width.
     - medium
     - Zin(f) from a nodal solve of in, x and n2: M1's gate capacitance but cgd from x to
       in, cgd1 and cgd3 from x to n2, M4's gate capacitance but cgd at x when its bulk is
       x, MIB's gds at in. An M1 wider than 2,500 um fails the screen.
     - The search's ngspice op and ac of its five best in designs/input_stage/sizing.md;
       tests/sizing.test sizing-1.5; tests/predict.test predict-1.1.
     - closed. The same candidate then read 36.9 ohm against ngspice's 36.7 ohm. In the
       ``.ci/run`` of commit f4a3678 the five best lay within 2.0 % of ngspice, and the
       chosen sizes within 0.3 % on the schematic and 0.8 % on the extracted layout at tt.
   * - P5
     - With the searched sizes the zin and bw benches failed their op at ss_cold (3.0 V,
       -40 C): Newton did not reach it from the tool's nodesets at tt, 27 C, with gmin
       and source stepping off. The tool's op at tt, -40 C reached it at every cold
       corner.
     - high
     - Every bench moves the nodesets of the block's inner nets to the tool's op at tt
       and the nearest temperature of its tables (alterparam, reset) before its first
       op, reading the temperature from ngspice.
     - Rows zin, stability, tuning_range and the bw bench at all 9 corners.
     - closed. All 9 corners of every bench converged by Newton in the ``.ci/run`` of
       commit f4a3678, with no gmin, source-stepping or transient-op note.
   * - P6
     - The searched sizes put the pole of n2 at 40 MHz, and the stretch row bandwidth read
       42.0 (ff_hot) to 51.0 MHz, where the first cut (IB 400 uA, mirror L 2 um) read 115
       to 140 MHz. The mirror's area is set by the copies' sigma, so its capacitance is
       nearly fixed, and the pole follows IB and the mirror's gm/ID; the budget with
       bias_ref's own current and its branch outputs leaves IB at most about 390 uA.
     - low
     - None in the search: a stretch row gates nothing and the score leaves it out.
       sizing.md names the accepted candidate with the highest n2 pole (84 MHz, IB
       375 uA, score 0.030 against the chosen 0.182).
     - signoff's stretch row bandwidth; the n2 pole column of sizing.md.
     - open, listed in signoff/pending as build:stretch:bandwidth.
   * - P7
     - In a hand-written probe deck of the Banba core (not committed) with an nmos-input
       OTA and R1B equal to R1A, the 10 ms ramp left the core at tt, 3.0 V in a state of
       no pnp current: VA 0.28 V, 2.2 uA through R1 alone, the OTA's inputs under its pair's
       VGS, and the start-up already off. With R1B 3 % under R1A the cold corners with
       res bcs still rested at -75.7 % (ss_cold) and -71.3 % (sf_cold) at 3.0 V.
     - high
     - A pmos-input OTA, which works down to the pnp's VEB at every corner, drives the
       pmos sources through MND and the diode MPD, and R1B stays 3 % under R1A so that
       VB sits under VA while the pnps are off. The size step solves the core for the
       root with conducting pnps and takes R1B into R1A/R2.
     - Row iref_startup at every corner, 3.0 and 3.6 V; bias_ref_bench-4.1.
     - closed on the schematic in the clean-clone ``.ci/run`` of commit 522162b.
   * - P8
     - vdac driven from a high-impedance source: after an input pulse the stage does not
       settle, and after a large one it can oscillate.
     - high
     - Datasheet notes, section Driving vdac, asks for a low-impedance source.
     - None: documents only.
     - closed.
