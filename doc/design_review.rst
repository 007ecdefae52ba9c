Second review of the plan
=========================

The cases below were found by reading the plan and the specification, without simulation.
Each entry says whether the case held, which run shows it and what the project does about
it.

Case 1: an unstable loop and the lone maximum of the Zin rows
-------------------------------------------------------------

With Lf above 1, the zin and channel benches print a negative figure, and a row with only
``max = 50`` passes it, so a channel could ship latching at its nominal setting.

The case held for the input stage. With M4 at half its fingers, the zin figure was -15.6 to
-27.1 ohm at the nine corners on the extracted layout in the first CI run of the first cut,
and row zin, which then had a lone maximum, passed it.

State: **fixed** for the input stage. The locked specification now gives rows zin and
zin_channel ``min = 0``, so a negative figure fails row 1 itself. The planted fault
``m4_narrowed`` draws M4 with half its fingers in the block generator, so schematic and
layout change together, and it must fail row zin in every ``signoff run``. In the
``.ci/run`` of commit 3571d36 row zin caught it with figures of -27.1 to -15.6 ohm.

tests/zin.test narrows M4 of the sized stage until the tool predicts Lf 1.06 (zin-1.2) and
1.11 (zin-1.3). On the schematic at tt the zin bench prints -10.8 ohm and -20.5 ohm. At Lf
1.06 the stage still settles after the 1 uA pulse with 100 pF (settled = 1), so the
stability row alone does not catch it, and zin-1.2 stays in the tests as a listed miss.

The channel part of the case is **not built yet**, because afe_core is not drawn. Its pending
row says that the channel bench must print Zin signed by Re Zin at 10 kHz, at the nominal
VDAC.

Case 2: a fast supply ramp can start a reference that a slow ramp leaves off
----------------------------------------------------------------------------

A ramp of 3.3 V in 10 us injects 0.33 uA through 1 pF from vdd into a bias node. That is
enough to start a core whose start-up circuit has no working DC path. On a board supply that
rises in 10 ms the same coupling gives 0.33 nA, and the reference can stay at zero.

The case held for the plan, because its only power-up bench ramped in 10 us.

State: **not built yet**, because bias_ref is a later issue. The locked specification now has
row iref_startup, which runs a startup bench that ramps vdd from 0 V in 10 ms, holds it for
2 ms and reads every delivered current against its nominal, at every corner at 3.0 and 3.6 V.
The row is on signoff/pending, and its reason states that the start-up path must work at DC.
