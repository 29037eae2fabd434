# A figure from a committed report: measured only while the report's spec hash is current.
[[row]]
id = "toy.report"
kind = "check"
measure = "report"
report = "kit_compare"
sentence = "the kit comparison is current"

[[row]]
id = "toy.leakage"
kind = "figure"
measure = "kit_leakage"
each = ["acscl_cmos__nand2_1"]
max = 1.0
step = 0.01
unit = "x the kit"
sentence = "{cell}: leakage no worse than the kit's"
