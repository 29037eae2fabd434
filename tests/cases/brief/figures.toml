# Figures read off a cell's record: one upper target, one two-sided (width in sites).
[[row]]
id = "toy.upper"
kind = "figure"
measure = "record"
field = "width_sites"
each = ["acscl_scl__buf_1"]
max = 10
step = 1
unit = "sites"
sentence = "{cell} at most 10 sites wide"

[[row]]
id = "toy.band"
kind = "figure"
measure = "record"
field = "width_sites"
each = ["acscl_cmos__inv_1"]
min = 2
max = 4
step = 1
unit = "sites"
sentence = "{cell} between 2 and 4 sites wide"
