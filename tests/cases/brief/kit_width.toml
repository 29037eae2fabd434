# Width against the kit's cell of the same function and drive (the kit's LEF read at run time).
[kit]
library = "sky130_fd_sc_hd"
names = { nand2 = "nand2", aoi21 = "a21oi" }

[[row]]
id = "toy.width"
kind = "figure"
measure = "kit_width"
each = ["acscl_cmos__nand2_1", "acscl_cmos__aoi21_1"]
max = 0
step = 1
unit = "sites over the kit"
sentence = "{cell} no wider in sites than {kit_cell}"
