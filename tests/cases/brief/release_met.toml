# Every row met by the toy run's outcome: release may go ahead.
[[row]]
id = "toy.passes"
kind = "check"
measure = "tests"
tests = ["tests/test_toy.py::test_ok"]
sentence = "the toy test passes"
