import math

import numpy as np
import pytest

from cavel_meas.search import largest_amplitude, nearest_code

# cutoff rises as (12 + code), 265 MHz at code 0
TABLE = [265e6 * (12 + code) / 12 for code in range(64)]


def table_cutoff(code):
    return TABLE[code]


def brute_force(target):
    return min(range(64), key=lambda code: (abs(TABLE[code] - target), code))


@pytest.mark.parametrize("target", [1e9, 265e6, 1.6e9, 300e6, 1.2e9])
def test_code_nearest_target_on_monotone_table(target):
    code, cutoff, tried = nearest_code(table_cutoff, target)
    assert code == brute_force(target)
    assert cutoff == TABLE[code]
    assert len(tried) <= 7
    assert all(TABLE[c] == value for c, value in tried)


def test_every_midpoint_between_codes_picks_the_nearer():
    for code in range(63):
        below = TABLE[code] + 0.4 * (TABLE[code + 1] - TABLE[code])
        above = TABLE[code] + 0.6 * (TABLE[code + 1] - TABLE[code])
        assert nearest_code(table_cutoff, below)[0] == code
        assert nearest_code(table_cutoff, above)[0] == code + 1


def test_target_outside_range_returns_the_end():
    assert nearest_code(table_cutoff, 100e6)[:2] == (0, TABLE[0])
    assert nearest_code(table_cutoff, 5e9)[:2] == (63, TABLE[63])


def test_code_window_is_respected():
    code, _cutoff, tried = nearest_code(table_cutoff, 1e9, lo=40, hi=50)
    assert code == 40
    assert all(40 <= c <= 50 for c, _value in tried)


def test_non_monotone_cutoff_fails():
    table = list(TABLE)
    table[39] = 0.9e9
    with pytest.raises(ValueError, match="falls"):
        nearest_code(lambda code: table[code], 1.2e9)


def test_nan_cutoff_fails():
    with pytest.raises(ValueError, match="nan"):
        nearest_code(lambda code: float("nan"), 1e9)


def test_too_few_runs_fails():
    with pytest.raises(ValueError, match="more than 3 runs"):
        nearest_code(table_cutoff, 1e9, max_runs=3)


def cubic_law(at_minus_40):
    # HD3 of a weak cubic rises 40 dB a decade of amplitude
    return lambda amplitude: -40.0 + 40 * math.log10(amplitude / at_minus_40)


def test_amplitude_search_on_cubic_law():
    law = cubic_law(0.3)
    amplitude, hd3, runs, status = largest_amplitude(law, a_lo=0.05, a_hi=0.6)
    assert status == "within_tol"
    assert -40.5 <= hd3 <= -40.0
    assert 0.3 * 10 ** (-0.5 / 40) <= amplitude <= 0.3
    assert (amplitude, hd3) in runs
    assert runs[0][0] == 0.6 and runs[1][0] == 0.05
    assert len(runs) <= 4


def test_amplitude_search_on_law_with_fifth_order_term():
    def law(amplitude):
        return 20 * math.log10(0.05 * amplitude ** 2 + 2.0 * amplitude ** 4)

    amplitude, hd3, runs, status = largest_amplitude(law, a_lo=0.01, a_hi=1.0, tol_db=0.2)
    assert status == "within_tol"
    assert -40.2 <= hd3 <= -40.0
    assert law(amplitude) == hd3
    assert amplitude in [a for a, _h in runs]
    assert len(runs) <= 8


def test_amplitude_above_range_is_flagged_and_not_extrapolated():
    amplitude, hd3, runs, status = largest_amplitude(cubic_law(2.0), a_lo=0.05, a_hi=0.6)
    assert status == "a_hi_meets"
    assert amplitude == 0.6
    assert runs == [(0.6, hd3)]


def test_amplitude_below_range_is_flagged():
    amplitude, hd3, runs, status = largest_amplitude(cubic_law(0.01), a_lo=0.05, a_hi=0.6)
    assert status == "a_lo_misses"
    assert amplitude == 0.05 and hd3 > -40


def test_exhausted_runs_return_the_largest_amplitude_that_met():
    amplitude, hd3, runs, status = largest_amplitude(
        lambda a: -40.0 + 400 * (a - 0.3), a_lo=0.05, a_hi=0.6, tol_db=0.01, max_runs=3)
    assert status == "runs_exhausted"
    assert len(runs) == 3
    met = [a for a, h in runs if h <= -40.0]
    assert amplitude == max(met) and hd3 <= -40.0


def test_nan_hd3_fails():
    with pytest.raises(ValueError, match="HD3"):
        largest_amplitude(lambda a: float("nan"), a_lo=0.05, a_hi=0.6)


def test_bad_amplitude_range_fails():
    with pytest.raises(ValueError, match="a_lo < a_hi"):
        largest_amplitude(cubic_law(0.3), a_lo=0.6, a_hi=0.05)
    with pytest.raises(ValueError, match="a_lo < a_hi"):
        largest_amplitude(cubic_law(0.3), a_lo=0.0, a_hi=0.6)
    with pytest.raises(ValueError, match="a_lo"):
        largest_amplitude(cubic_law(0.3), a_lo=np.nan, a_hi=0.6)


def test_settled_statuses_both_ways():
    from cavel_meas.search import amplitude_settled

    # hd3 rising 3 dB per dB of amplitude, -40 dBc at 0.3
    def hd3(amplitude):
        return -40.0 + 60 * math.log10(amplitude / 0.3)

    for a_lo, a_hi, expected, settled in ((0.1, 0.6, "within_tol", True), (0.05, 0.25, "a_hi_meets", True),
                                          (0.4, 0.8, "a_lo_misses", False)):
        status = largest_amplitude(hd3, -40.0, 0.5, a_lo=a_lo, a_hi=a_hi, max_runs=8)[3]
        assert status == expected
        assert amplitude_settled(status) is settled
    # a step from -60 to -30 dBc at 0.3 is never within the tolerance of -40 dBc
    status = largest_amplitude(lambda a: -60.0 if a < 0.3 else -30.0, -40.0, 0.5, a_lo=0.1, a_hi=0.6,
                               max_runs=5)[3]
    assert status == "runs_exhausted"
    assert amplitude_settled(status) is False


def test_steep_step_closes_the_bracket_on_an_amplitude_that_meets():
    from cavel_meas.search import amplitude_settled

    # HD3 jumps from -60 to -30 dBc at 0.3: no run lands within 0.5 dB of -40 dBc
    def step(amplitude):
        return -60.0 if amplitude < 0.3 else -30.0

    for a_lo, a_hi in ((0.1, 0.6), (0.05, 0.9)):
        amplitude, hd3, runs, status = largest_amplitude(step, -40.0, 0.5, a_lo=a_lo, a_hi=a_hi, max_runs=16,
                                                         amp_tol=0.01)
        assert status == "bracket_closed"
        assert amplitude_settled(status) is True
        assert 0.3 / 1.01 <= amplitude < 0.3 and hd3 == -60.0
        missed = min(a for a, h in runs if h > -40.0)
        assert 0.3 <= missed <= amplitude * 1.01
    # a tolerance twice as wide closes on a point that may lie twice as far below the step
    amplitude = largest_amplitude(step, -40.0, 0.5, a_lo=0.1, a_hi=0.6, max_runs=16, amp_tol=0.02)[0]
    assert 0.3 / 1.02 <= amplitude < 0.3


def test_bracket_tolerance_leaves_a_smooth_law_within_tol():
    law = cubic_law(0.3)
    assert largest_amplitude(law, a_lo=0.05, a_hi=0.6, amp_tol=0.01)[3] == "within_tol"


# HD3 of the filter at the slow corner against output amplitude (mVpp, dBc), from one dynamic-range run;
# HD3 bends upwards, so straight-line steps from the meeting end fall short twice in a row
SLOW_HD3 = ((100, -58.12), (187.7, -46.55), (224, -42.98), (238.3, -41.64), (245.3, -40.99), (279.1, -37.22),
            (317.5, -27.62), (450, -15.42))


def slow_law(amplitude):
    points = sorted(SLOW_HD3)
    logs = [math.log(a / 1e3) for a, _h in points]
    return float(np.interp(math.log(amplitude), logs, [h for _a, h in points]))


def test_bending_law_settles_by_secant():
    amplitude, hd3, runs, status = largest_amplitude(slow_law, a_lo=0.18, a_hi=0.45, max_runs=9, amp_tol=0.01)
    assert status == "within_tol"
    assert -40.5 <= hd3 <= -40.0 and 0.245 < amplitude < 0.26
    assert len(runs) <= 6
    # with two runs fewer than it needs, the search reports no settled answer
    assert largest_amplitude(slow_law, a_lo=0.18, a_hi=0.45, max_runs=4, amp_tol=0.01)[3] == "runs_exhausted"


def test_bad_amplitude_tolerance_fails():
    for bad in (0.0, -0.01, float("nan"), "wide"):
        with pytest.raises(ValueError, match="amplitude tolerance"):
            largest_amplitude(cubic_law(0.3), a_lo=0.05, a_hi=0.6, amp_tol=bad)


def test_unknown_status_fails():
    from cavel_meas.search import amplitude_settled
    with pytest.raises(ValueError, match="unknown"):
        amplitude_settled("met")
    with pytest.raises(ValueError):
        amplitude_settled(None)
