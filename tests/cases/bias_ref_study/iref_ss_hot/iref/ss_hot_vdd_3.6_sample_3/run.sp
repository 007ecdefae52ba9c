* run at ss, 3.6 V, 85 C, res wcs, cap wcs, hbt wcs
.option seed=3 
.temp 85
.param vdd=3.6
.control
set num_threads=1
optran 1 0 0 0 1u 0
set strict_errorhandling
tran 2e-08 6e-05 0 2e-08
meas tran i_out avg i(vout) from=5e-05 to=6e-05
meas tran i_hg avg i(vhg) from=5e-05 to=6e-05
meas tran i_lg avg i(vlg) from=5e-05 to=6e-05
meas tran i_trig avg i(vtrig) from=5e-05 to=6e-05
let dev_out = (i_out gt 0) * 100 * (i_out / $&i_out_nom - 1) - (i_out le 0) * 100
let dev_hg = (i_hg gt 0) * 100 * (i_hg / $&i_branch_nom - 1) - (i_hg le 0) * 100
let dev_lg = (i_lg gt 0) * 100 * (i_lg / $&i_branch_nom - 1) - (i_lg le 0) * 100
let dev_trig = (i_trig gt 0) * 100 * (i_trig / $&i_branch_nom - 1) - (i_trig le 0) * 100
let pick_hg = dev_out + (abs(dev_hg) gt abs(dev_out)) * (dev_hg - dev_out)
let pick_lg = pick_hg + (abs(dev_lg) gt abs(pick_hg)) * (dev_lg - pick_hg)
let dev_pct = pick_lg + (abs(dev_trig) gt abs(pick_lg)) * (dev_trig - pick_lg)
print dev_pct
let icore = (v(xdut.na) - v(xdut.va)) / $&rs_sense
meas tran icore_avg avg icore from=5e-05 to=6e-05
meas tran icore_max max icore from=5e-05 to=6e-05
meas tran icore_min min icore from=5e-05 to=6e-05
let ripple_pct = 100 * (icore_max - icore_min) / icore_avg
print ripple_pct
let off = abs(icore / icore_avg - 1) gt 0.02
meas tran t_off when off=0.5 fall=LAST
let n_end = length(time) - 1
let off_end = off[n_end]
let late = t_off gt 1e-05
let settle_us = 1e6 * (off_end * (6e-05 - 1e-05) + (1 - off_end) * late * (t_off - 1e-05))
print settle_us
rusage totiter
.endc
.end
