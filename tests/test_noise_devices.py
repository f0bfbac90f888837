import math

import pytest

from cavel_meas.noise import device_totals, shares

# the noise2 listing of 'print all' for two resistors, 1 kohm and 3 kohm into 1 pF
LOG = """Note: no ".plot", ".print", or ".fourier" lines; no simulations run
inoise_total = 1.614112e-04
inoise_total_r1 = 1.397862e-04
onoise_total = 5.986117e-05
onoise_total_r1 = 5.184129e-05
onoise_total_r1_1overf = 0.000000e+00
onoise_total_r1_thermal = 5.184129e-05
onoise_total_r2 = 2.993058e-05
onoise_total_r2_1overf = 0.000000e+00
onoise_total_r2_thermal = 2.993058e-05
"""


def test_device_totals_leave_generators_out():
    totals = device_totals(LOG)
    assert totals == {"r1": pytest.approx(5.184129e-05), "r2": pytest.approx(2.993058e-05)}


def test_device_totals_of_a_listed_total_add_up():
    totals = device_totals(LOG)
    assert math.sqrt(sum(v ** 2 for v in totals.values())) == pytest.approx(5.986117e-05, rel=1e-6)


def test_names_that_only_share_a_start_stay_devices():
    log = "onoise_total_r1 = 2e-6\nonoise_total_r10 = 1e-6\n"
    assert device_totals(log) == {"r1": 2e-6, "r10": 1e-6}


def test_shares_largest_first_in_both_orders():
    # r1 holds three quarters of the power: (5.18e-5 / 5.99e-5) squared
    for pair in ({"r1": 5.184129e-05, "r2": 2.993058e-05}, {"r2": 2.993058e-05, "r1": 5.184129e-05}):
        result = shares(pair, 5.986117e-05)
        assert [name for name, _ in result] == ["r1", "r2"]
        assert result[0][1] == pytest.approx(75.0, abs=0.01)
        assert result[1][1] == pytest.approx(25.0, abs=0.01)


def test_missing_listing_fails():
    with pytest.raises(ValueError, match="no onoise_total"):
        device_totals("onoise_total = 1e-6\n".replace("onoise_total =", "inoise_total ="))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="garbled"):
        device_totals("onoise_total_r1 = volts\n")


def test_negative_or_nan_value_fails():
    with pytest.raises(ValueError):
        device_totals("onoise_total_r1 = -1e-6\n")
    with pytest.raises(ValueError):
        device_totals("onoise_total_r1 = nan\n")


def test_shares_over_the_total_fail():
    with pytest.raises(ValueError, match="more than"):
        shares({"r1": 2e-6}, 1e-6)
    with pytest.raises(ValueError):
        shares({"r1": 1e-6}, 0.0)


def test_repeated_generator_is_kept_out_and_repeated_device_fails():
    log = ("onoise_total_m1 = 5e-6\nonoise_total_m1_idid = 3e-6\n"
           "onoise_total_m1_flicker = 0\nonoise_total_m1_flicker = 4e-6\n")
    assert device_totals(log) == {"m1": pytest.approx(5e-6)}
    with pytest.raises(ValueError, match="twice"):
        device_totals(log + "onoise_total_m1 = 3e-6\n")


def test_generators_set_the_device_noise():
    # an osdi device whose listed total is 2.5 times the root sum of its generators
    log = ("onoise_total_n.x1.nr1 = 1.672012e-04\n"
           "onoise_total_n.x1.nr1_body thermal noise = 6.451253e-05\n"
           "onoise_total_n.x1.nr1_end 1 resistance thermal noise = 7.702326e-06\n"
           "onoise_total_n.x1.nr1_end 2 resistance thermal noise = 7.702443e-06\n")
    expected = math.sqrt(6.451253e-05 ** 2 + 2 * 7.7024e-06 ** 2)
    assert device_totals(log)["n.x1.nr1"] == pytest.approx(expected, rel=1e-5)


def test_generator_kinds_add_over_devices():
    from cavel_meas.noise import generator_totals
    kinds = generator_totals(LOG)
    assert kinds["thermal"] == pytest.approx(5.986117e-05, rel=1e-6)
    assert kinds["1overf"] == 0.0
    with pytest.raises(ValueError, match="no noise generators"):
        generator_totals("onoise_total_r1 = 1e-6\n")
