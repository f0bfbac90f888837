import math

import pytest

from cavel_meas.daclaw import step_law

# io = iu (12 + code), 4 uA a unit
IDEAL = [4e-6 * (12 + code) for code in range(64)]


def test_ideal_law():
    dnl, rising, span = step_law(IDEAL)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert rising
    assert span == pytest.approx(75 / 12, rel=1e-12)


def test_bit_three_sized_as_bit_four():
    # the eight-unit cell carries 16 units: the 7 to 8 step is 9 units, the 15 to 16 step -7
    currents = [12 + code + 8 * ((code >> 3) & 1) for code in range(64)]
    mean_step = (currents[-1] - currents[0]) / 63
    dnl, rising, span = step_law(currents)
    assert dnl == pytest.approx(1 + 7 / mean_step, rel=1e-12)
    assert not rising
    assert span == pytest.approx(83 / 12, rel=1e-12)


def test_one_step_twice_the_mean():
    currents = [float(code) + 10 for code in range(11)]
    currents = currents[:6] + [value + 1 for value in currents[6:]]
    dnl, rising, _ = step_law(currents)
    mean_step = 11 / 10
    assert dnl == pytest.approx(2 / mean_step - 1, rel=1e-12)
    assert rising


def test_worst_step_in_either_order():
    small_first = [10, 11.2, 12.2, 13.2, 14.7, 15.7]
    large_first = [10, 11.5, 12.5, 13.5, 14.7, 15.7]
    mean_step = 5.7 / 5
    assert step_law(small_first)[0] == pytest.approx(1.5 / mean_step - 1, rel=1e-9)
    assert step_law(large_first)[0] == pytest.approx(1.5 / mean_step - 1, rel=1e-9)


def test_a_step_that_falls_is_not_monotonic():
    currents = [10, 11, 12, 11.9, 14, 15]
    dnl, rising, _ = step_law(currents)
    assert not rising
    assert dnl == pytest.approx(1 + 0.1, rel=1e-9)


def test_falling_law_is_refused():
    with pytest.raises(ValueError, match="falls"):
        step_law(list(reversed(IDEAL)))


@pytest.mark.parametrize("currents", [[], [1e-6], [1e-6, 2e-6], [0, 1e-6, 2e-6], [1e-6, math.nan, 3e-6],
                                      [1e-6, "two", 3e-6], None])
def test_missing_or_garbled_input(currents):
    with pytest.raises(ValueError):
        step_law(currents)
