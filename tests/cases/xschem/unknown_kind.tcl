# Test input for tests/xschem.test: a bias_ref sizes file with a resistor model the tool does not know (deliberately broken).
set block bias_ref
set pins {ib_out vdd vss}
set params {}
set devices {
    Q1 {model pnpMPA c vss b vss e ve w 1 l 2 m 1}
    R1 {model rhigh p ib_out n ve body vss w 1 l 10}
}
set groups {bandgap {R1 Q1}}
