# Test input for tests/xschem.test: a bias_ref sizes file with each device kind and the inner net ve.
set block bias_ref
set pins {ib_out ib_hg ib_lg ib_trig vdd vss}
set params {}
set devices {
    MP1 {model sg13_hv_pmos d ib_trig g ib_trig s vdd b vdd wf 5 l 1 nf 2 m 1}
    Q1  {model pnpMPA c vss b vss e ve w 1 l 2 m 8}
    R1  {model rppd p ib_out n ve body vss w 1 l 76.92}
    R2  {model rppd p ib_lg n vss body vss w 0.5 l 10}
    C1  {model cap_cmim p ib_hg n vss w 30 l 30}
}
set groups {core {MP1} bandgap {R1 R2 Q1} filter {C1}}
