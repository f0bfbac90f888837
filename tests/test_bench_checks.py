import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from cavel_bench import LADDER_CM_LIMIT, ladder_level_ok  # noqa: E402


def log_with(offsets):
    return "supply_ma = 38.7\nladder_cm_offsets = " + " ".join(str(value) for value in offsets) + "\n"


def test_ladder_level_accepts_small_offsets():
    assert ladder_level_ok(log_with([0.01, -0.02, 0.0, 0.03, -0.05])) is True


def test_ladder_level_rejects_one_node_off_in_either_place():
    assert ladder_level_ok(log_with([0.5, 0.0, 0.0, 0.0, 0.0])) is False
    assert ladder_level_ok(log_with([0.0, 0.0, 0.0, 0.0, -0.5])) is False


def test_ladder_level_limit_is_on_the_magnitude():
    inside = LADDER_CM_LIMIT * 0.9
    outside = LADDER_CM_LIMIT * 1.1
    assert ladder_level_ok(log_with([-inside] * 5)) is True
    assert ladder_level_ok(log_with([-outside, 0, 0, 0, 0])) is False


def test_ladder_level_garbled_line_fails():
    with pytest.raises(ValueError):
        ladder_level_ok("ladder_cm_offsets = 0.1 0.2\n")
    with pytest.raises(ValueError):
        ladder_level_ok("ladder_cm_offsets = 0.1 nope 0 0 0\n")


def test_ladder_level_missing_line_is_no_verdict():
    assert ladder_level_ok("supply_ma = 38.7\n") is None
