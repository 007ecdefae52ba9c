# A specs file that is not valid Tcl (a test input of tests/spec.test).
set spec(kit) ihp-sg13g2
set spec(zin_max_ohm {50
