# Test input for tests/xschem.test: a bias_ref sizes file whose rppd R1 has a negative 'l' (deliberately broken).
set block bias_ref
set pins {ib_out vdd vss}
set params {}
set devices {
    Q1 {model pnpMPA c vss b vss e ve w 1 l 2 m 1}
    R1 {model rppd p ib_out n ve body vss w 1 l -76.92}
}
set groups {bandgap {R1 Q1}}
