# pnpMPA table cut short
set format 1
set grid {veb {0.30 1.05 0.002} temps {27} corners {typ}
