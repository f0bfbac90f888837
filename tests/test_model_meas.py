import math

import numpy as np
import pytest

from cavel_meas import modelmeas
from cavel_meas.modelmeas import (capacitance_matrix, coherent_spectrum, cubic_fit, side_capacitors, step_cutoff, step_response,
                                  subckt_capacitors)

CORE = """* ladder
.subckt core ap an bp bn bank gnd
xc1p ap gnd cap_cmim w=10u l=10u ; node a
xc1n an gnd cap_cmim w=10u l=10u
xcfp ap bp cap_cmim
+ w=5u l=5u
xcfn an bn cap_cmim w=5u l=5u
xbp bp bank gnd cap_bank c=1p
xbn bn bank gnd cap_bank c=1p
xamp ap an bp bn gnd amplifier
.ends core
.subckt other x gnd
xc x gnd cap_cmim w=1u l=1u
.ends other
"""

NODES = {"ap": ("n1", "p"), "an": ("n1", "n"), "bp": ("n2", "p"), "bn": ("n2", "n")}


def test_capacitors_of_one_subcircuit_with_continuations():
    found = subckt_capacitors(CORE, "core")
    assert [item[0] for item in found] == ["xc1p", "xc1n", "xcfp", "xcfn", "xbp", "xbn"]
    assert found[2] == ("xcfp", ["ap", "bp"], "cap_cmim", "w=5u l=5u")
    assert found[4] == ("xbp", ["bp", "bank", "gnd"], "cap_bank", "c=1p")


def test_one_side_renamed():
    side = side_capacitors(subckt_capacitors(CORE, "core"), NODES)
    assert sorted(side) == sorted([("cap_cmim", ("n1", "gnd"), "w=10u l=10u"), ("cap_cmim", ("n1", "n2"), "w=5u l=5u"),
                                   ("cap_bank", ("n2", "bank", "gnd"), "c=1p")])


def test_missing_or_garbled_netlists_fail():
    with pytest.raises(ValueError):
        subckt_capacitors(CORE, "absent")
    with pytest.raises(ValueError):
        subckt_capacitors("", "core")
    with pytest.raises(ValueError):
        subckt_capacitors(CORE.replace(".ends core", ""), "core")
    with pytest.raises(ValueError):
        subckt_capacitors(".subckt core a gnd\nxr a gnd rsil w=1u l=1u\n.ends core\n", "core")
    with pytest.raises(ValueError):
        subckt_capacitors(".subckt core a gnd\nxc a gnd cap_cmim\n.ends core\n", "core")


def test_unequal_sides_or_unknown_nets_fail():
    lopsided = subckt_capacitors(CORE.replace("xc1n an gnd cap_cmim w=10u", "xc1n an gnd cap_cmim w=11u"), "core")
    with pytest.raises(ValueError):
        side_capacitors(lopsided, NODES)
    with pytest.raises(ValueError):
        side_capacitors(subckt_capacitors(CORE, "core"), {key: NODES[key] for key in ("ap", "an")})
    crossed = subckt_capacitors(CORE.replace("xcfp ap bp", "xcfp ap bn"), "core")
    with pytest.raises(ValueError):
        side_capacitors(crossed, NODES)


def admittance(grounded, floating, omega):
    C = -np.array(floating, dtype=float)
    np.fill_diagonal(C, 0.0)
    np.fill_diagonal(C, np.array(grounded) - C.sum(axis=1))
    return 1j * omega * C


def test_capacitance_matrix_known_network():
    omega = 2 * math.pi * 1e9
    floating = [[0, 0.5e-12, 0], [0.5e-12, 0, 0.1e-12], [0, 0.1e-12, 0]]
    grounded, found = capacitance_matrix(admittance([1e-12, 2e-12, 3e-12], floating, omega), omega)
    assert grounded == pytest.approx([1e-12, 2e-12, 3e-12], rel=1e-9)
    assert found[0][1] == pytest.approx(0.5e-12, rel=1e-9)
    assert found[1][2] == pytest.approx(0.1e-12, rel=1e-9)
    assert found[0][2] == pytest.approx(0.0, abs=1e-24)
    # the frequency counts once, not twice or not at all
    grounded, _ = capacitance_matrix(admittance([1e-12, 2e-12, 3e-12], floating, omega), 2 * omega)
    assert grounded[0] == pytest.approx(0.5e-12, rel=1e-9)


def test_capacitance_matrix_rejects_bad_input():
    omega = 2 * math.pi * 1e9
    good = admittance([1e-12, 2e-12], [[0, 0.5e-12], [0.5e-12, 0]], omega)
    with pytest.raises(ValueError):
        capacitance_matrix(-good, omega)
    with pytest.raises(ValueError):
        capacitance_matrix(good + np.array([[0, 1e-3j], [0, 0]]), omega)
    with pytest.raises(ValueError):
        capacitance_matrix(good * np.nan, omega)
    with pytest.raises(ValueError):
        capacitance_matrix(good[:1], omega)
    with pytest.raises(ValueError):
        capacitance_matrix(good, 0.0)


@pytest.mark.parametrize("a3", [0.27, -0.27])
def test_cubic_fit_known_cell(a3):
    v = np.linspace(-0.2, 0.2, 81)
    i = 1.5e-3 * (v + a3 * v ** 3 - 2.0 * v ** 5) + 3e-6 + 1e-5 * v ** 2
    gain, found = cubic_fit(v, i)
    assert gain == pytest.approx(1.5e-3, rel=1e-9)
    assert found == pytest.approx(a3, rel=1e-6)


def test_cubic_fit_rejects_bad_sweeps():
    v = np.linspace(-0.2, 0.2, 81)
    i = 1.5e-3 * v
    with pytest.raises(ValueError):
        cubic_fit(v[:5], i[:5])
    with pytest.raises(ValueError):
        cubic_fit(v[41:], i[41:])
    with pytest.raises(ValueError):
        cubic_fit(v[::-1], i[::-1])
    with pytest.raises(ValueError):
        cubic_fit(v, np.where(v > 0.1, np.nan, i))
    with pytest.raises(ValueError):
        cubic_fit(v, i[:-1])
    with pytest.raises(ValueError):
        cubic_fit(v, 0 * v)


def second_order(f0, q, gain):
    w0 = 2 * math.pi * f0
    alpha = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))

    def step(t):
        return gain * (1 - np.exp(-alpha * t) * (np.cos(wd * t) + alpha / wd * np.sin(wd * t)))

    def response(f):
        s = 2j * math.pi * np.asarray(f)
        return gain * w0 * w0 / (s * s + w0 / q * s + w0 * w0)

    return step, response


def exact_cutoff(response, ref_hz=10e6):
    target = abs(response(ref_hz)) / 10 ** (3 / 20)
    low, high = ref_hz, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > target else (low, middle)
    return low


def record(step, size=1e-3, at=100.25e-12, sample=10e-12, stop=60e-9):
    t = np.arange(0.5e-12, stop, sample)
    vin = np.where(t > at, size, 0.0)
    vout = np.where(t > at, size * step(np.maximum(t - at, 0.0)), 0.0)
    return t, vin, vout


@pytest.mark.parametrize("q", [0.6, 1.5])
def test_step_cutoff_of_a_known_section(q):
    step, response = second_order(1e9, q, 0.5)
    t, vin, vout = record(step)
    fc = step_cutoff(t, vin, vout)
    assert fc == pytest.approx(exact_cutoff(response), rel=2e-3)
    H = step_response(t, vin, vout, [10e6, 1e9])
    assert abs(H[0]) == pytest.approx(0.5, rel=1e-3)
    assert abs(H[1]) == pytest.approx(abs(response(1e9)), rel=2e-3)


def test_step_response_keeps_the_sign():
    step, _ = second_order(1e9, 0.7, 0.5)
    t, vin, vout = record(step)
    assert step_response(t, vin, vout, [10e6])[0].real == pytest.approx(0.5, rel=1e-3)
    assert step_response(t, vin, -vout, [10e6])[0].real == pytest.approx(-0.5, rel=1e-3)
    assert step_response(t, -vin, -vout, [10e6])[0].real == pytest.approx(0.5, rel=1e-3)


def test_step_records_that_cannot_be_read_fail():
    step, _ = second_order(1e9, 0.7, 0.5)
    t, vin, vout = record(step)
    with pytest.raises(ValueError):
        step_cutoff(t, 0 * vin, vout)
    with pytest.raises(ValueError):
        step_cutoff(t, np.where(t > 30e-9, 0.0, vin), vout)
    with pytest.raises(ValueError):
        step_cutoff(*record(step, stop=2e-9))
    with pytest.raises(ValueError):
        step_cutoff(t, vin, np.where(t > 50e-9, np.nan, vout))
    with pytest.raises(ValueError):
        step_cutoff(t[::-1], vin, vout)
    with pytest.raises(ValueError):
        step_cutoff(t, vin, 0 * vout)
    with pytest.raises(ValueError):
        step_cutoff(t, vin, vout, stop_hz=500e6)


def test_coherent_spectrum_known_tones():
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.1 * np.sin(2 * math.pi * 100e6 * t + 0.3) + 0.001 * np.cos(2 * math.pi * 300e6 * t) + 0.05
    frequency, amplitude = coherent_spectrum(t, v, 100e6, 8)
    assert frequency[8] == pytest.approx(100e6, rel=1e-9)
    assert amplitude[8] == pytest.approx(0.1, rel=1e-3)
    assert amplitude[24] == pytest.approx(0.001, rel=1e-2)
    assert amplitude[0] == pytest.approx(0.0, abs=1e-9)
    assert max(amplitude[index] for index in range(1, amplitude.size) if index not in (8, 24)) < 1e-5


def test_coherent_spectrum_rejects_bad_input():
    t = np.arange(0, 100e-9, 1e-12)
    v = np.sin(2 * math.pi * 100e6 * t)
    with pytest.raises(ValueError):
        coherent_spectrum(t, v, 100e6, 20)
    with pytest.raises(ValueError):
        coherent_spectrum(t, np.where(t > 50e-9, np.nan, v), 100e6, 4)
    with pytest.raises(ValueError):
        coherent_spectrum(t[::-1], v, 100e6, 4)
    with pytest.raises(ValueError):
        coherent_spectrum(t, v, -100e6, 4)
    with pytest.raises(ValueError):
        coherent_spectrum(t, v, 100e6, 2.5)


def test_ladder_shares_known_values():
    shares = modelmeas.ladder_shares(1.515e-3, 1e9)
    # 2 x 1.2605 x 1.515 ms / (2 pi 0.9615 ghz) = 632.2 ff a side
    assert shares["C1"] == pytest.approx(632.2e-15, rel=1e-3)
    assert shares["C2"] == pytest.approx(814.4e-15, rel=1e-3)
    assert shares["CF4"] == pytest.approx(104.4e-15, rel=1e-3)
    assert modelmeas.ladder_shares(1.515e-3, 1e9, k_return=1.0)["C4"] == pytest.approx(536.0e-15, rel=1e-3)


def test_share_deviation_picks_the_largest_magnitude_in_both_orders():
    shares = {"C1": 1.0, "C3": 2.0}
    deviation, worst = modelmeas.share_deviation({"C1": 1.05, "C3": 1.8}, shares)
    assert deviation["C1"] == pytest.approx(5.0) and deviation["C3"] == pytest.approx(-10.0)
    assert worst == "C3"
    deviation, worst = modelmeas.share_deviation({"C1": 0.9, "C3": 2.1}, shares)
    assert worst == "C1" and deviation["C1"] == pytest.approx(-10.0)


@pytest.mark.parametrize("gm, fc", [(0.0, 1e9), (-1e-3, 1e9), (1e-3, float("nan")), (1e-3, 0.0)])
def test_ladder_shares_reject_bad_input(gm, fc):
    with pytest.raises(ValueError):
        modelmeas.ladder_shares(gm, fc)


def test_share_deviation_rejects_missing_or_bad_nodes():
    with pytest.raises(ValueError):
        modelmeas.share_deviation({"C1": 1.0}, {"C1": 1.0, "C3": 2.0})
    with pytest.raises(ValueError):
        modelmeas.share_deviation({"C1": float("nan")}, {"C1": 1.0})
    with pytest.raises(ValueError):
        modelmeas.share_deviation({"C1": 1.0}, {"C1": 0.0})
