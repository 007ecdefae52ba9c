# bias_ref_study cases

These are the inputs of tests/bias_ref_study.test. Each is cut from a real run of `signoff sim`
(signoff 1.6c) on the bias_ref schematic, with the node table of the initial transient left out
of every run.log and each run.sp cut to its head and control section. The garbled and
missing-figure variants change one line of a real file. Each log is committed as NAME.log.txt,
and the test copies the cases into its work folder as NAME.log.

| case | cut from | change |
|---|---|---|
| iref_ss_hot/ | `signoff sim signoff/sipm_afe.toml iref --schematic --corner ss_hot --at vdd=3.0,3.6 --samples 3`, its output as stdout.txt and the runs of its samples and of one nominal point | none |
| err/ | the startup deck with `let stop = sample_voided` when dev_pct lies under -1 %, at tt and 3.0 V with 3 samples | sample 1 is voided by an ngspice error after it printed every figure |
| abort.log | the startup deck with reltol 1e-14 and tiny abstol, vntol and chgtol | none, the transient aborts at its first point and the figures print as 0 and -100 % |
| short_before.log | the startup deck with `stop when time > 5m` | none, the transient stops before the measure window |
| short_inside.log | the startup deck with `stop when time > 11.5m` | none, the transient stops inside the window and signoff takes the run as whole |
| cut_window.log | short_inside.log | the three lines that note the stop are left out |
| garbled.log | iref_ss_hot sample 2 at 3.0 V | dev_pct reads `-9.98653333#e+00` |
| missing_figure.log | the same | the i_lg line is left out |
| twice.log | the same | settle_us is printed twice |
| no_window.log | the same | `from= .. to= ..` is left out of every measure line |
| stdout_garbled.txt | iref_ss_hot/stdout.txt | the closing parenthesis of i_hg's sigma at 3.0 V is left out |
| stdout_no_3.6.txt | the same | the mismatch line at 3.6 V is left out |

study.toml includes signoff/sipm_afe.toml under another name, so that the test's own
`signoff sim` writes build/signoff/study.sim.startup and leaves the folders of the project's
configuration alone.
