# Test input for tests/xschem.test: a sizes file with a model the schematic has no symbol for (deliberately broken).
set block input_stage
set pins {in vdd vss}
set params {}
set devices {
    M1 {model sg13_lv_pmos d n2 g vss s in b in wf 10 l 0.5 nf 2 m 1}
    M2 {model sg13_hv_nmos d n2 g n2 s vss b vss wf 10 l 2 nf 1 m 2}
}
set groups {input {M1} mirror {M2}}
