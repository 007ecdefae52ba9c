# Corners with a line that is not key = value
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp 27
