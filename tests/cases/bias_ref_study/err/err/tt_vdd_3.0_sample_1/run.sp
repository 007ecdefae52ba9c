* run at tt, 3 V, 27 C
.option seed=1 
.temp 27
.param vdd=3.0
.control
set num_threads=1
optran 1 0 0 0 1u 0
set strict_errorhandling
tran 2e-05 0.012 0 2e-05
meas tran i_out avg i(vout) from=0.011 to=0.012
meas tran i_hg avg i(vhg) from=0.011 to=0.012
meas tran i_lg avg i(vlg) from=0.011 to=0.012
meas tran i_trig avg i(vtrig) from=0.011 to=0.012
let dev_out = (i_out gt 0) * 100 * (i_out / $&i_out_nom - 1) - (i_out le 0) * 100
let dev_hg = (i_hg gt 0) * 100 * (i_hg / $&i_branch_nom - 1) - (i_hg le 0) * 100
let dev_lg = (i_lg gt 0) * 100 * (i_lg / $&i_branch_nom - 1) - (i_lg le 0) * 100
let dev_trig = (i_trig gt 0) * 100 * (i_trig / $&i_branch_nom - 1) - (i_trig le 0) * 100
let pick_hg = dev_out + (abs(dev_hg) gt abs(dev_out)) * (dev_hg - dev_out)
let pick_lg = pick_hg + (abs(dev_lg) gt abs(pick_hg)) * (dev_lg - pick_hg)
let dev_pct = pick_lg + (abs(dev_trig) gt abs(pick_lg)) * (dev_trig - pick_lg)
if dev_pct lt -1
let stop = sample_voided
end
print dev_pct
rusage totiter
.endc
.end
