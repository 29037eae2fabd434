# A row with no builder: listed as not built.
[[row]]
id = "toy.study"
kind = "study"
measure = "none"
plan = "reports/toy.json from `make toy`"
sentence = "a study with no builder yet"
