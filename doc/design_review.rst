Second review of the plan: cases and what became of them
========================================================

Cases found by reading the plan and the specification, without simulation. Each entry
says whether it held, the shortest run that shows it, and where it now lives in the
project.

Case 1: an unstable loop and the lone maximum of the Zin rows
-------------------------------------------------------------

Claim: with Lf above 1 the zin and channel benches print a negative figure, and a row
with only ``max = 50`` would pass it, so a latching channel could ship.

State: **fixed** for the input stage; the case held. ``signoff`` questions a figure that
meets a lone maximum only when its magnitude lies above that maximum (a mis-signed large
value); a negative Zin of -15 to -27 ohm is smaller in magnitude than 50 ohm and passed
row 1. The first CI run of this issue showed it: with M4 narrowed, the zin figure was
-15.6 to -27.1 ohm at the nine corners on the extracted layout, and row zin passed.

Fix, easing no limit: the locked limits stay as they are, and the project's
configuration has its own row ``zin_stable`` (the same figure, ``min = 0``), so Re Zin at
10 kHz must be positive at every corner. Its planted fault ``m4_narrowed``
(``tests/faults/m4_narrowed.patch``: M4 at half its fingers in the block generator, so
schematic and layout change together) must fail that row in every ``signoff run``.

Shortest run: ``tests/zin.test`` narrows M4 of the sized input stage until the tool
predicts Lf 1.06 (case zin-1.2) and 1.11 (zin-1.3); the zin bench prints -10.8 ohm and
-20.5 ohm at tt on the schematic. At Lf 1.06 the stage still settles after the 1 uA pulse
with 100 pF (settled = 1), so the stability row alone does not catch it; that case stays
in the tests as a listed miss.

The channel part of the case (IB from bias_ref above nominal, the nominal VDAC outside
the tuning span) is **not built yet**: the pending row of zin_channel says that the
channel bench prints its Zin signed at the nominal VDAC and gets a signed row of its own,
as zin_stable, when afe_core is built.

Case 2: the 10 us supply ramp can start a reference that a slow ramp leaves off
-------------------------------------------------------------------------------

Claim: 3.3 V in 10 us injects 0.33 uA through 1 pF from vdd into a bias node, enough to
start a core whose start-up circuit has no working DC path; on a board ramp of 10 ms the
same coupling gives 0.33 nA and the reference may stay at zero.

State: **not built yet** (bias_ref is a later issue). The case held for the plan: the
only power-up bench ramps in 10 us. The rule now stands in the pending row of
iref_spread: the bias_ref issue adds a row of the project's own configuration that runs
the iref bench with a 10 ms ramp at the hot and cold extreme corners against the same
+-15 %, and the start-up circuit must have a path that works at DC.
