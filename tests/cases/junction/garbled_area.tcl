# Isolated well with a garbled area
set nbulay_width 42.480
set nbulay_height 16.590
set pwell_width 40.980
set pwell_height 15.090
set pwell_area 61x.4
set pwell_perimeter 112.140
set well_net x
set ring_net vdd
