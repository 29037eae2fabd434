# One row met, one not built: release must refuse.
[[row]]
id = "toy.passes"
kind = "check"
measure = "tests"
tests = ["tests/test_toy.py::test_ok"]
sentence = "the toy test passes"

[[row]]
id = "toy.later"
kind = "release"
measure = "none"
sentence = "a next-release row not yet built"
