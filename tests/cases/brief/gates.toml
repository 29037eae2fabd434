# One row of each measure that reads a run or a report, for the cases just inside and just past
# its limit (tests/test_11_brief.py builds the measurements around it).
[[row]]
id = "toy.cell"
kind = "cell"
measure = "cell"
cell = "acscl_scl__buf_1"
sentence = "the buffer is clean"

[[row]]
id = "toy.drc"
kind = "check"
measure = "records"
check = "drc"
sentence = "every cell clean in both DRC decks"

[[row]]
id = "toy.fault"
kind = "fault"
measure = "fault"
fault = "toy fault"
sentence = "the toy fault is caught"

[[row]]
id = "toy.knobs"
kind = "loop"
measure = "knobs"
style = "stscl"
knobs = ["pair_w", "load_w"]
sentence = "the loop tunes the pair and the load"

[[row]]
id = "toy.arcs"
kind = "check"
measure = "arcs"
sentence = "every logic cell driven at every corner"

[[row]]
id = "toy.lef"
kind = "view"
measure = "views"
view = "lef"
sentence = "every cell has a LEF macro"

[[row]]
id = "toy.pdp"
kind = "figure"
measure = "stscl_pdp"
each = ["acscl_scl__buf_1"]
max = 1.2
step = 0.01
unit = "x ln2 VDD V_SW C_L"
sentence = "{cell}: PDP at most 1.2 ln2 VDD V_SW C_L"

[[row]]
id = "toy.delay"
kind = "figure"
measure = "stscl_delay"
each = ["acscl_scl__buf_1"]
corner = "tt_025C_0v65_10nA"
max = 120
step = 1
unit = "ns"
sentence = "{cell}: FO4 delay at most 120 ns with the swing floor met"

[[row]]
id = "toy.kitdelay"
kind = "figure"
measure = "kit_delay"
each = ["acscl_cmos__nand2_1"]
max = 1.0
step = 0.01
unit = "x the kit"
sentence = "{cell}: delay at equal input capacitance no worse than the kit's"

[[row]]
id = "toy.check_time"
kind = "figure"
measure = "check_time"
max = 30
step = 0.1
unit = "min"
sentence = "the check at 70 cells within 30 minutes"

[[row]]
id = "toy.flow_cost"
kind = "figure"
measure = "flow_cost"
max = 0.5
step = 0.01
unit = "x before"
sentence = "half the cost per cell or less"

[[row]]
id = "toy.mismatch"
kind = "figure"
measure = "stscl_mismatch"
each = ["acscl_scl__buf_1"]
min = 1.0
step = 0.01
sigmas = 3
samples = 200
unit = "x 4 n U_T"
sentence = "{cell}: mean - 3 sigma of the swing under mismatch at or above 4 n U_T at every corner"

[[row]]
id = "toy.chain"
kind = "figure"
measure = "stscl_chain"
each = ["acscl_scl__buf_1"]
each_corner = "stscl"
min = 1.0
step = 0.01
sigmas = 3
samples = 200
unit = "x 4 n U_T"
sentence = "{cell} at {corner}: a chain under mismatch, mean - 3 sigma of the least stage at or above 4 n U_T, no sample below it"
