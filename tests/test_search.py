import math

import numpy as np
import pytest

from cavel_meas.search import (amplitude_at_limit, amplitude_settled, largest_amplitude, nearest_code,
                               nearest_code_by_law)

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


# the DAC law, 23.8 MHz a unit of 12 + code; and the same compressed by the gain cell's ohmic resistances
def pure_law(code):
    return 23.8e6 * (12 + code)


def compressed_law(code):
    return 23.8e6 * (12 + code) / (1 + 0.004 * code)


def law_targets(law):
    # every code's cutoff, exactly between neighbours, either side of the middle, and beyond both ends
    targets = [100e6, law(0) * 0.99, law(63) * 1.01, 5e9]
    for code in range(63):
        low, high = law(code), law(code + 1)
        targets += [low, (low + high) / 2, low + 0.4 * (high - low), low + 0.6 * (high - low)]
    return targets + [law(63)]


@pytest.mark.parametrize("law", [pure_law, compressed_law])
def test_law_search_agrees_with_bisection(law):
    for target in law_targets(law):
        expected = nearest_code(law, target)[:2]
        for start in (0, 20, 34, 42, 63):
            code, cutoff, tried = nearest_code_by_law(law, target, start)
            assert (code, cutoff) == expected, (target, start)
            assert tried[0] == (start, law(start))
            assert all(law(c) == value for c, value in tried)
            run = {c for c, _value in tried}
            # bracketed by two neighbouring codes that were run, or an end code and its neighbour
            if law(code) <= target:
                assert code + 1 in run or (code == 63 and 62 in run)
            else:
                assert code - 1 in run or (code == 0 and 1 in run)


def test_law_search_needs_three_runs_on_the_law():
    for target in law_targets(pure_law):
        for start in (0, 20, 34, 42, 63):
            assert len(nearest_code_by_law(pure_law, target, start)[2]) <= 3


def test_law_search_on_the_compressed_law_stays_within_its_runs():
    counts = [len(nearest_code_by_law(compressed_law, target, start)[2])
              for target in law_targets(compressed_law) for start in (0, 34, 63)]
    assert max(counts) <= 5


def test_law_search_tie_between_codes_picks_the_lower():
    target = (pure_law(30) + pure_law(31)) / 2
    for start in (0, 63):
        assert nearest_code_by_law(pure_law, target, start)[0] == 30
    target = pure_law(30) + 0.51 * (pure_law(31) - pure_law(30))
    assert nearest_code_by_law(pure_law, target, 63)[0] == 31


def test_law_search_beyond_the_ends():
    code, cutoff, tried = nearest_code_by_law(pure_law, 100e6, 34)
    assert (code, cutoff) == (0, pure_law(0))
    assert {0, 1} <= {c for c, _value in tried}
    code, cutoff, tried = nearest_code_by_law(pure_law, 5e9, 34)
    assert (code, cutoff) == (63, pure_law(63))
    assert {62, 63} <= {c for c, _value in tried}
    assert nearest_code_by_law(pure_law, 1e9, 45, lo=40, hi=50)[0] == 40


def test_law_search_with_another_offset():
    def law(code):
        return 40e6 * (4 + code)

    for target in (300e6, 1e9, 1.5e9):
        assert nearest_code_by_law(law, target, 10, offset=4)[:2] == nearest_code(law, target)[:2]
        assert len(nearest_code_by_law(law, target, 10, offset=4)[2]) <= 3


def test_law_search_bad_cutoffs_fail():
    with pytest.raises(ValueError, match="nan"):
        nearest_code_by_law(lambda code: float("nan"), 1e9, 34)
    with pytest.raises(ValueError, match="is -1e\\+09 Hz"):
        nearest_code_by_law(lambda code: -1e9, 1e9, 34)
    with pytest.raises(ValueError, match="is 0 Hz"):
        nearest_code_by_law(lambda code: 0.0, 1e9, 34)
    with pytest.raises(ValueError, match="not a number"):
        nearest_code_by_law(lambda code: "fast", 1e9, 34)


def test_law_search_falling_cutoff_fails():
    # a swapped sign: the cutoff falls over the whole range
    with pytest.raises(ValueError, match="falls"):
        nearest_code_by_law(lambda code: 23.8e6 * (75 - code), 1e9, 20)
    # one code below its lower neighbour, next to the target
    table = [pure_law(code) for code in range(64)]
    table[39] = 0.9e9
    with pytest.raises(ValueError, match="falls"):
        nearest_code_by_law(lambda code: table[code], 1.2e9, 20)


def test_law_search_run_limit_fails():
    with pytest.raises(ValueError, match="more than 2 runs"):
        nearest_code_by_law(pure_law, 1e9, 0, max_runs=2)
    assert len(nearest_code_by_law(pure_law, 1e9, 0, max_runs=3)[2]) == 3


def test_law_search_bad_start_fails():
    for start in (-1, 64, 20.5, float("nan"), None, "34"):
        with pytest.raises(ValueError, match="start"):
            nearest_code_by_law(pure_law, 1e9, start)
    with pytest.raises(ValueError, match="start"):
        nearest_code_by_law(pure_law, 1e9, 30, lo=40, hi=50)


def recorded(law):
    # the law with a record of (amplitude, final) calls
    calls = []

    def hd3(amplitude, final):
        calls.append((amplitude, final))
        return law(amplitude)

    return hd3, calls


# ends of the dynamic-range bench while the filter clipped near 250 mVpp, and its ends now
LOW_ENDS = {"a_lo": 0.18, "a_hi": 0.25, "a_ext": 0.33}
BENCH_ENDS = {"a_lo": 0.33, "a_hi": 0.45, "a_ext": 0.55}


@pytest.mark.parametrize("a0", [0.21, 0.24, 0.27, 0.32])
def test_limit_search_on_cubic_law(a0):
    hd3, calls = recorded(cubic_law(a0))
    amplitude, value, runs, status = amplitude_at_limit(hd3, **LOW_ENDS)
    assert status == "within_tol" and amplitude_settled(status)
    assert abs(value + 40) <= 0.5
    assert abs(amplitude / a0 - 1) < 0.01
    assert len(runs) == 3
    # a_hi first, then the end on the side of the answer, then the answer, the only final run
    side = 0.18 if a0 < 0.25 else 0.33
    assert calls == [(0.25, False), (side, False), (amplitude, True)]


def clipping_law(at_minus_40, power):
    # a cubic term -52 dBc at 180 mVpp and a clipping term rising as amplitude ** power
    third = 10 ** (-52 / 20)
    rest = 0.01 - third * (at_minus_40 / 0.18) ** 2
    onset = at_minus_40 / rest ** (1 / power)
    return lambda amplitude: 20 * math.log10(third * (amplitude / 0.18) ** 2 + (amplitude / onset) ** power)


@pytest.mark.parametrize("a0", [0.23, 0.26, 0.30])
def test_limit_search_on_steep_law(a0):
    # 0.5 to 0.9 dB of HD3 per 1 % of amplitude at the limit, as at fast
    law = clipping_law(a0, 16)
    assert law(a0 * 1.01) - law(a0) > 0.5
    hd3, calls = recorded(law)
    amplitude, value, runs, status = amplitude_at_limit(hd3, **LOW_ENDS)
    assert status == "within_tol"
    assert abs(value + 40) <= 0.5 and abs(amplitude / a0 - 1) < 0.01
    assert len(runs) <= 4
    assert [final for _a, final in calls] == [False, False] + [True] * (len(runs) - 2)


def test_limit_search_second_step_bends_with_the_law():
    # the straight line falls short on a bending law, and the parabola through three runs lands
    law = clipping_law(0.30, 16)
    amplitude, value, runs, status = amplitude_at_limit(lambda a, final: law(a), **LOW_ENDS)
    assert status == "within_tol" and abs(value + 40) <= 0.5 and len(runs) == 4
    # the third run met short of the limit, and the line from it to the 330 mVpp run would again
    (a_meet, h_meet), (a_miss, h_miss) = runs[2], runs[1]
    assert h_meet < -40.5 and a_miss == 0.33
    line = math.exp(math.log(a_meet) + (-40 - h_meet) / (h_miss - h_meet) * math.log(a_miss / a_meet))
    assert law(line) < -40.5


def test_limit_search_on_slow_points():
    amplitude, value, runs, status = amplitude_at_limit(lambda a, final: slow_law(a), **LOW_ENDS)
    assert status == "within_tol" and abs(value + 40) <= 0.5
    assert 0.245 < amplitude < 0.26 and len(runs) == 3


def test_limit_search_a_lo_misses():
    hd3, calls = recorded(cubic_law(0.1))
    amplitude, value, runs, status = amplitude_at_limit(hd3, **LOW_ENDS)
    assert status == "a_lo_misses" and not amplitude_settled(status)
    assert amplitude == 0.18 and value > -40
    assert calls == [(0.25, False), (0.18, False)]


def test_limit_search_largest_meets():
    hd3, calls = recorded(cubic_law(0.5))
    amplitude, value, runs, status = amplitude_at_limit(hd3, **LOW_ENDS)
    assert status == "largest_meets" and not amplitude_settled(status)
    assert amplitude == 0.33 and value <= -40
    assert calls == [(0.25, False), (0.33, False)]
    # with no extension the first run is the largest
    amplitude, value, runs, status = amplitude_at_limit(lambda a, final: cubic_law(0.5)(a), a_lo=0.18, a_hi=0.25)
    assert status == "largest_meets" and amplitude == 0.25 and len(runs) == 1


def test_limit_search_final_miss_reads_no_answer():
    # HD3 steps from -60 to -30 dBc at 0.3: no run reads within 0.5 dB of -40 dBc
    def step(amplitude):
        return -60.0 if amplitude < 0.3 else -30.0

    amplitude, value, runs, status = amplitude_at_limit(lambda a, final: step(a), **LOW_ENDS)
    assert status == "outside_tol" and not amplitude_settled(status)
    assert len(runs) == 4
    met = [a for a, h in runs if h <= -40]
    assert amplitude == max(met) and value == -60.0
    # a wider run limit is used up to its last run and no further
    assert len(amplitude_at_limit(lambda a, final: step(a), max_runs=7, **LOW_ENDS)[2]) == 7


def test_limit_search_never_runs_above_the_largest_end():
    laws = [cubic_law(a0) for a0 in (0.1, 0.2, 0.3, 0.5)] + [clipping_law(a0, 16) for a0 in (0.22, 0.26, 0.31)]
    laws.append(lambda a: -60.0 if a < 0.3 else -30.0)
    for law in laws:
        for ends in (LOW_ENDS, BENCH_ENDS, {"a_lo": 0.18, "a_hi": 0.26}):
            for max_runs in (3, 4, 6):
                runs = amplitude_at_limit(lambda a, final: law(a), max_runs=max_runs, **ends)[2]
                assert len(runs) <= max_runs
                assert max(a for a, _h in runs) <= max(ends.values())
                assert min(a for a, _h in runs) >= ends["a_lo"]


def test_limit_search_bad_input_fails():
    with pytest.raises(ValueError, match="HD3"):
        amplitude_at_limit(lambda a, final: float("nan"), **LOW_ENDS)
    with pytest.raises(ValueError, match="HD3"):
        amplitude_at_limit(lambda a, final: None, **LOW_ENDS)
    law = lambda a, final: cubic_law(0.25)(a)
    for ends in ({"a_lo": 0.25, "a_hi": 0.18}, {"a_lo": 0.0, "a_hi": 0.25}, {"a_lo": 0.18, "a_hi": 0.25, "a_ext": 0.25},
                 {"a_lo": 0.18, "a_hi": 0.25, "a_ext": 0.2}):
        with pytest.raises(ValueError, match="a_lo < a_hi < a_ext"):
            amplitude_at_limit(law, **ends)
    with pytest.raises(ValueError, match="a_ext"):
        amplitude_at_limit(law, a_lo=0.18, a_hi=0.25, a_ext=float("nan"))
    with pytest.raises(ValueError, match="max_runs"):
        amplitude_at_limit(law, max_runs=2, **LOW_ENDS)
    with pytest.raises(ValueError, match="tolerance"):
        amplitude_at_limit(law, tol_db=0.0, **LOW_ENDS)


def test_law_search_on_a_flat_stretch_agrees_with_bisection():
    # equal cutoffs give the line no slope; the search then halves the codes left
    table = [min(max(pure_law(code), 0.9e9), 1.1e9) for code in range(64)]
    for target in (0.85e9, 0.9e9, 0.95e9, 1.1e9, 1.2e9):
        for start in (0, 30, 40, 63):
            assert nearest_code_by_law(lambda c: table[c], target, start, max_runs=10)[:2] == \
                nearest_code(lambda c: table[c], target)[:2]


def test_limit_search_on_clipping_points_of_the_present_ends():
    # a law through three transients of the filter at slow, 85 C (330, 450 and 550 mVpp read -52.55, -46.13
    # and -11.39 dBc): the cubic term and a clipping term of power 30.7
    third, power, onset = 10 ** (-52.55 / 20), 30.7168, 0.574448
    law = lambda a: 20 * math.log10(third * (a / 0.33) ** 2 + (a / onset) ** power)  # noqa: E731
    assert abs(law(0.45) + 46.13) < 0.01 and abs(law(0.55) + 11.39) < 0.01
    hd3, calls = recorded(law)
    amplitude, value, runs, status = amplitude_at_limit(hd3, max_runs=5, **BENCH_ENDS)
    assert status == "within_tol" and abs(value + 40) <= 0.5
    assert 0.45 < amplitude < 0.55 and len(runs) <= 5
    assert calls[:2] == [(0.45, False), (0.55, False)]
