# Corners with a key the reader does not know
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
mos = "tt"
