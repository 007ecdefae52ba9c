# input_stage sizes whose IB/n is 25 uA, not bias_ref's i_out_a
set block input_stage
set pins {in vdac ib hg lg trig vdd vss}
set params {IB 250e-6 n 10}
set devices {
    MIBD    {model sg13_hv_pmos d ib     g ib    s vdd    b vdd  wf 6.95  l 1    nf 2   m 2}
}
set groups {pbias {MIBD}}
