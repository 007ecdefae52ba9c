# A specs file without the key lf_max (a test input of tests/spec.test).
set spec(kit)            ihp-sg13g2
set spec(zin_max_ohm)    50
