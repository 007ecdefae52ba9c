v {xschem version=3.4.7 file_version=1.2
* Test input for tests/xschem.test: an instance line with a missing field (deliberately broken).
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
