# pnpMPA table of an older format
set format 0
set grid {veb {0.30 1.05 0.002} temps {27} corners {typ}}
set data {typ {27 {1e-12 2e-12}}}
