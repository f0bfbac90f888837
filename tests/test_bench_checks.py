import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from cavel_bench import (LADDER_CM_LIMIT, LADDER_DM_LIMIT, ladder_balance_ok, ladder_dm_offsets,  # noqa: E402
                         ladder_level_ok, operating_point_ok)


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


def log_with_dm(offsets, cm=(0.01, 0.0, -0.01, 0.0, 0.02)):
    return log_with(cm) + "ladder_dm_offsets = " + " ".join(str(value) for value in offsets) + "\n"


def test_dm_offsets_read_in_node_order():
    log = log_with_dm([0.0269, -0.0079, 0.023, 0.0041, 0.0199, 0.0189])
    assert ladder_dm_offsets(log) == [0.0269, -0.0079, 0.023, 0.0041, 0.0199, 0.0189]
    assert ladder_balance_ok(log) is True


def test_dm_rejects_one_node_off_in_either_place_and_sign():
    assert ladder_balance_ok(log_with_dm([0.5, 0, 0, 0, 0, 0])) is False
    assert ladder_balance_ok(log_with_dm([0, 0, 0, 0, 0, -0.5])) is False
    assert ladder_balance_ok(log_with_dm([0, -0.5, 0, 0, 0, 0])) is False


def test_dm_limit_is_on_the_magnitude():
    inside = LADDER_DM_LIMIT * 0.9
    outside = LADDER_DM_LIMIT * 1.1
    assert ladder_balance_ok(log_with_dm([-inside, inside, -inside, inside, -inside, inside])) is True
    assert ladder_balance_ok(log_with_dm([0, 0, 0, -outside, 0, 0])) is False
    # a factor of two either way crosses the limit from a value near it
    assert ladder_balance_ok(log_with_dm([LADDER_DM_LIMIT / 2] * 6)) is True
    assert ladder_balance_ok(log_with_dm([LADDER_DM_LIMIT * 2] * 6)) is False


def test_dm_garbled_line_fails():
    with pytest.raises(ValueError):
        ladder_balance_ok("ladder_dm_offsets = 0.1 0.2 0.0 0.0 0.0\n")
    with pytest.raises(ValueError):
        ladder_balance_ok("ladder_dm_offsets = 0.1 nope 0 0 0 0\n")
    with pytest.raises(ValueError):
        ladder_balance_ok("ladder_dm_offsets = 0.1 nan 0 0 0 0\n")
    with pytest.raises(ValueError):
        ladder_balance_ok("ladder_dm_offsets = 0 0 0 0 0 0\nladder_dm_offsets = 0 0 0 0 0 0\n")


def test_dm_missing_line_is_no_verdict():
    assert ladder_balance_ok(log_with([0.0] * 5)) is None


def test_ladder_deck_without_dm_line_fails():
    with pytest.raises(RuntimeError, match="differential"):
        operating_point_ok("ac_42_1", log_with([0.0] * 5), "filter_ac.sp")
    with pytest.raises(RuntimeError, match="common-mode"):
        operating_point_ok("ac_42_1", "ladder_dm_offsets = 0 0 0 0 0 0\n", "cm_loop.sp")


def test_operating_point_needs_both_level_and_balance():
    assert operating_point_ok("ac", log_with_dm([0.03] * 6), "filter_ac.sp") is True
    assert operating_point_ok("ac", log_with_dm([0.03] * 6, cm=(0.5, 0, 0, 0, 0)), "filter_ac.sp") is False
    assert operating_point_ok("ac", log_with_dm([0, 0, 0.5, 0, 0, 0]), "filter_ac.sp") is False
