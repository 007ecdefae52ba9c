* Test input for tests/xschem.test: a netlist with the block's devices but no .subckt line.
XM1 n2 x in in sg13_hv_pmos w=10u l=1u ng=1 m=1
.end
