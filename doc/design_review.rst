Second review of the plan: cases and what became of them
========================================================

Cases found by reading the plan and the specification, without simulation. Each entry
says whether it held, the shortest run that shows it, and where it now lives in the
project.

Case 1: an unstable loop and the lone maximum of the Zin rows
-------------------------------------------------------------

Claim: with Lf above 1 the zin and channel benches print a negative figure, and a row
with only ``max = 50`` would pass it, so a latching channel could ship.

State: **already handled** for the rows that exist. ``signoff`` fails a figure that meets
a lone maximum only by being negative (its specification help, "A figure fails if it
meets a lone max only by being negative"), so rows zin and zin_channel need no ``min``
and the locked limits stay as they are.

Shortest run: ``tests/zin.test`` narrows M4 of the sized input stage until the tool
predicts Lf 1.06 (case zin-1.2) and 1.11 (zin-1.3); the zin bench prints -10.8 ohm and
-20.5 ohm at tt. The project keeps the case as a ``[[fault]]`` of its own configuration,
``m4_narrowed`` (``tests/faults/m4_narrowed.patch``): M4 at half its fingers in the
block generator, ``fails = "spec:zin"``, run by every ``signoff run``.

What the run also showed: at Lf 1.06 the stage still settles after the 1 uA pulse with
100 pF (settled = 1), because Zin(s) = (1 - Lf(s))/gm1 then has its zero, not a pole, on
the positive real axis; only the sign of the zin figure marks it. That case stays in the
tests as a listed miss of the stability row. The channel part of the case (IB from
bias_ref above nominal, the nominal VDAC outside the tuning span) is **not built yet**:
the channel bench will print its Zin signed in the same way at the nominal VDAC, which
the pending row of zin_channel now says.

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
