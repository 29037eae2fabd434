# A cell's width against its floor from the rule table (both fields of the run's record).
[[row]]
id = "toy.floor"
kind = "figure"
measure = "floor"
each = ["acscl_cmos__nand2_1", "acscl_cmos__aoi21_1", "acscl_scl__buf_1"]
sentence = "{cell} at most one site over its width floor"
