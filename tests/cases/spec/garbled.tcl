# A specs file with a value that is not a number (a test input of tests/spec.test).
set spec(kit)            ihp-sg13g2
set spec(zin_max_ohm)    fifty
