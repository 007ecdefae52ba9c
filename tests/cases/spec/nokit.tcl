# A specs file that names a kit that is not on this machine (a test input of tests/spec.test).
set spec(kit)            nokit
set spec(zin_max_ohm)    50
