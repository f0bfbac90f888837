import pytest

from cavel_meas.pins import code_from_pins, logic_level


def levels(code, range_hi, supply=1.2, low=0.002, high=None):
    high = supply - 0.001 if high is None else high
    figures = {}
    for index in range(6):
        value = high if (code >> index) & 1 else low
        figures[f"code{index}_min"] = value - 0.001 if value == high else 0.0
        figures[f"code{index}_max"] = value
    value = high if range_hi else low
    figures["range_min"], figures["range_max"] = value - 0.001, value
    return figures


@pytest.mark.parametrize("code", [0, 1, 32, 42, 21, 63])
def test_code_and_range_read_back(code):
    assert code_from_pins(levels(code, 1), 1.2) == (code, 1)
    assert code_from_pins(levels(code, 0, supply=1.08), 1.08) == (code, 0)


def test_bit_order_is_code0_first():
    # code 1 and code 32 differ only in which end of the word is set
    assert code_from_pins(levels(1, 1), 1.2)[0] == 1
    assert code_from_pins(levels(32, 1), 1.2)[0] == 32


def test_levels_against_the_supply():
    assert logic_level(1.09, 1.19, 1.2, "pin") == 1
    assert logic_level(0.0, 0.11, 1.2, "pin") == 0
    # a 1.2 V high read against a 2.4 V supply is half a rail
    with pytest.raises(ValueError):
        logic_level(1.19, 1.2, 2.4, "pin")


@pytest.mark.parametrize("low, high", [(0.05, 1.15), (0.5, 0.6), (0.13, 0.2), (1.0, 1.1)])
def test_pin_that_moves_or_sits_midway_fails(low, high):
    with pytest.raises(ValueError):
        logic_level(low, high, 1.2, "pin")


def test_minimum_above_maximum_fails():
    with pytest.raises(ValueError):
        logic_level(1.19, 1.1, 1.2, "pin")


@pytest.mark.parametrize("bad", [float("nan"), "high", None])
def test_garbled_level_fails(bad):
    with pytest.raises(ValueError):
        logic_level(bad, 1.19, 1.2, "pin")


def test_missing_pin_fails():
    figures = levels(42, 1)
    del figures["code3_max"]
    with pytest.raises(ValueError, match="code3_max"):
        code_from_pins(figures, 1.2)


def test_toggling_pin_in_a_word_fails():
    figures = levels(42, 1)
    figures["code2_max"] = 1.19
    with pytest.raises(ValueError, match="code2"):
        code_from_pins(figures, 1.2)
