# Test input for tests/xschem.test: a two-device sizes file that is whole; M2 is in no group.
set block input_stage
set pins {in vdd vss}
set params {}
set devices {
    M1 {model sg13_hv_pmos d n2 g vss s in b in wf 2.5 l 0.5 nf 4 m 3}
    M2 {model sg13_hv_nmos d n2 g n2 s vss b vss wf 10 l 2 nf 1 m 2}
}
set groups {input {M1}}
