# A row naming a measurement that does not exist: the brief cannot be measured.
[[row]]
id = "toy.typo"
kind = "check"
measure = "recrods"
check = "drc"
sentence = "a measure name with a typo"
