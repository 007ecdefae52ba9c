# analogbiassizer

A Tcl sizing tool for analog blocks on IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and
sg13_hv_pmos. From a written specification it builds gm/ID tables with ngspice over the kit's
cornerMOShv models, sizes the block from its small-signal and bias equations, writes the xschem
schematic and the benches, draws the layout with Magic, and hands the result to `signoff`.
The blocks it proves on are those of a SiPM readout channel: the regulated common-gate input
stage (`input_stage`) and, later, the current reference with mirror distribution (`bias_ref`)
and the two wired as one channel (`afe_core`). The plan is in the architecture notes the project
was started from; the specification is `signoff/sipm_afe.limits.toml` (a locked copy).

## Set-up on a fresh machine

    make          # tables, sizing, schematic, benches, layout, then signoff run signoff/sipm_afe.toml
    make test     # the tests; the last line reads "N passed, N failed"

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`; the Makefile sets `PDK=ihp-sg13g2`, which
ngspice needs for the kit's `.spiceinit`. `.ci/run` is what CI runs: it installs what the project
uses, builds with `make -j$(nproc) build`, runs `make test`, then `signoff run` whole, and prints
`signoff/pending`.

## Tools the project needs

- `signoff`: the project's sign-off (DRC and LVS with the kit's decks, extraction, the benches at
  every corner of the specification on the extracted netlist, the planted faults). Its last line
  is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout (with its Python module in
  `$PYTHON_EXE`), netgen, tclsh 8.6 with tcllib; GNU make, patch, rsync.
- The process kit ihp-sg13g2 under `$PDK_ROOT`. No other kit is used.

## Using the tool

    tool/abs tables                 # gm/ID tables (build/gmid/), one ngspice run per device and L
    tool/abs size input_stage       # designs/input_stage/sizes.tcl and sizing.md from specs/input_stage.tcl
    tool/abs schematic input_stage  # designs/input_stage/input_stage.sch, .sym; build/netlist/input_stage.spice
    tool/abs benches input_stage    # build/benches/*.spice, the decks that signoff runs
    tool/abs layout input_stage     # build/gds/input_stage.gds

A product team changes `specs/input_stage.tcl` (its targets and the design starting point) and
runs `make`. `designs/` holds the generated, committed results; each says so on its first line.

## Where things are

| path | what |
|---|---|
| specs/ | each block's targets as the tool reads them |
| tool/abs, tool/lib/, tool/blocks/ | the tool: ngspice runs, gm/ID tables and lookup, xschem and Magic writers, each block's equations |
| designs/BLOCK/ | generated sizes, sizing report, schematic and symbol |
| signoff/ | the sign-off configuration, the locked specification and `pending`, the list of what is not met or not built yet |
| tests/ | tcltest files; tests/cases/ own inputs, tests/fixtures/ files from elsewhere, tests/faults/ planted faults, tests/misses the failing tests kept as listed misses |
| docs/review.md | each finding of the design review with the test or run that shows it |
| doc/design_review.rst | cases from the second review of the plan and what became of each |

## Status

The input stage is a first cut, sized at tt, 27 C by the tool and drawn without the common-
centroid order, dummies and guard rings that come later. In the `.ci/run` of commit f863d16
(signoff 1.6c, extracted with parasitics "rc"), drc, lvs and pex of input_stage passed, and:

| row | figure | limit | extracted, over the nine corners |
|---|---|---|---|
| zin (row 1) | \|Zin\| at 1 MHz, nominal VDAC 2.0 V, IB 400 uA | at most 50 ohm | 19.8 ohm (sf_cold) to 38.8 ohm (fs_hot); 30.1 ohm at tt |
| stability (row 1) | settled after a 1 uA, 10 ns pulse with 100 pF | 1 | 1 at every corner |
| zin_stable (project row) | the zin figure, signed by Re Zin at 10 kHz | at least 0 | as row zin |

input_stage measures 17,662 um2 in that run. The tool's predictions at tt (designs/input_stage/sizing.md)
and their comparison with ngspice are in tests/sizing.test. `signoff/pending` lists every row,
cell, check and fault of the specification that is not built or not met yet; CI prints it,
and no release is cut while it holds a row.
