"""Copied to test_skips.py by tests/test_11_brief.py and run in a folder of its own with the suite's
conftest: the skip and the expected failure must each count as a failure."""
import pytest


def test_skips():
    pytest.skip("not built yet")


@pytest.mark.xfail(reason="known to fail")
def test_known_failure():
    assert False


def test_passes():
    assert True
