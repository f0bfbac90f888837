import numpy as np
import pytest

from cavel_meas.netlist import devices
from cavel_meas.stress import max_lv_voltage, max_vce

NETLIST = """\
.subckt pair inp inn tail gnd
xq1 c1 inp tail 0 npn13g2
xq2 c2 inn tail gnd npn13g2
r1 vcc c1 1k
.ends
.subckt stage in out
xa in out e gnd pair
xsw out in e 0 sg13_lv_nmos
.ends
.subckt bank top gnd
xm top g bot gnd sg13_lv_nmos
.ends
xfirst a b stage
xlast c d stage
xb d gnd bank
"""

NPN = devices(NETLIST, {"npn13g2"})
LV = devices(NETLIST, {"sg13_lv_nmos"})
SAMPLES = 5


def flat_waves():
    nets = {net for _n, _k, terminals in NPN + LV for net in terminals if net != "0"}
    return {net: np.full(SAMPLES, 1.0) for net in sorted(nets)}


def test_netlist_gives_expected_devices():
    assert [name for name, _k, _t in NPN] == ["xfirst.xa.xq1", "xfirst.xa.xq2", "xlast.xa.xq1", "xlast.xa.xq2"]
    assert NPN[0][2] == ["xfirst.xa.c1", "a", "xfirst.e", "0"]
    assert NPN[3][2] == ["xlast.xa.c2", "d", "xlast.e", "0"]
    assert LV == [
        ("xfirst.xsw", "sg13_lv_nmos", ["b", "a", "xfirst.e", "0"]),
        ("xlast.xsw", "sg13_lv_nmos", ["d", "c", "xlast.e", "0"]),
        ("xb.xm", "sg13_lv_nmos", ["d", "xb.g", "xb.bot", "0"]),
    ]


def test_largest_vce_in_first_device():
    waves = flat_waves()
    waves["xfirst.xa.c1"] = np.array([1.0, 2.4, 1.0, 1.0, 1.0])
    waves["xlast.xa.c2"] = np.array([1.0, 1.0, 1.0, 2.3, 1.0])
    assert max_vce(NPN, waves) == (pytest.approx(1.4), "xfirst.xa.xq1", 1)


def test_largest_vce_in_last_device():
    waves = flat_waves()
    waves["xfirst.xa.c1"] = np.array([1.0, 2.3, 1.0, 1.0, 1.0])
    waves["xlast.xa.c2"] = np.array([1.0, 1.0, 1.0, 2.4, 1.0])
    assert max_vce(NPN, waves) == (pytest.approx(1.4), "xlast.xa.xq2", 3)


@pytest.mark.parametrize("peak, other", [(0, 4), (4, 0)])
def test_vce_peak_index_follows_the_larger_sample(peak, other):
    waves = flat_waves()
    collector = np.ones(SAMPLES)
    collector[peak] = 2.5
    collector[other] = 2.2
    waves["xlast.xa.c1"] = collector
    assert max_vce(NPN, waves) == (pytest.approx(1.5), "xlast.xa.xq1", peak)


def test_tie_goes_to_first_device_and_sample():
    waves = flat_waves()
    waves["xfirst.xa.c2"] = np.array([1.0, 2.2, 1.0, 2.2, 1.0])
    waves["xlast.xa.c1"] = np.array([2.2, 1.0, 1.0, 1.0, 1.0])
    assert max_vce(NPN, waves) == (pytest.approx(1.2), "xfirst.xa.xq2", 1)


def test_vce_is_collector_minus_emitter_not_its_magnitude():
    waves = flat_waves()
    waves["xfirst.e"] = np.array([1.0, 3.0, 1.0, 1.0, 1.0])
    waves["xfirst.xa.c2"] = np.array([1.0, 1.0, 1.2, 1.0, 1.0])
    assert max_vce(NPN, waves) == (pytest.approx(0.2), "xfirst.xa.xq2", 2)


def test_vce_reads_waves_spelt_as_ngspice_vectors():
    waves = {f"v({net})": wave for net, wave in flat_waves().items()}
    waves["v(xlast.xa.c1)"] = np.array([1.0, 1.0, 1.9, 1.0, 1.0])
    assert max_vce(NPN, waves) == (pytest.approx(0.9), "xlast.xa.xq1", 2)


def test_lv_worst_pair_in_first_device():
    waves = flat_waves()
    waves["b"] = np.array([1.0, 1.0, -0.3, 1.0, 1.0])
    waves["xfirst.e"] = np.array([1.0, 1.0, 0.9, 1.0, 1.0])
    waves["xb.g"] = np.array([1.0, 1.0, 1.0, 1.0, 1.25])
    assert max_lv_voltage(LV, waves) == (pytest.approx(1.3), "xfirst.xsw", ("d", "g"), 2)


def test_lv_worst_pair_in_last_device():
    waves = flat_waves()
    waves["b"] = np.array([1.0, 1.0, -0.2, 1.0, 1.0])
    waves["xb.g"] = np.array([1.0, 1.0, 1.0, 1.0, 1.35])
    assert max_lv_voltage(LV, waves) == (pytest.approx(1.35), "xb.xm", ("g", "b"), 4)


def test_lv_counts_negative_differences():
    device = [("xm", "sg13_lv_pmos", ["d", "g", "s", "b"])]
    waves = {"d": np.full(3, 0.1), "g": np.zeros(3), "s": np.full(3, 0.2), "b": np.array([1.0, 1.4, 1.0])}
    assert max_lv_voltage(device, waves) == (pytest.approx(1.4), "xm", ("g", "b"), 1)


def test_missing_net_fails():
    waves = flat_waves()
    del waves["xlast.xa.c2"]
    with pytest.raises(ValueError, match="xlast.xa.c2"):
        max_vce(NPN, waves)


def test_gnd_named_net_is_not_assumed_zero():
    with pytest.raises(ValueError, match="gnd"):
        max_vce([("xq", "npn13g2", ["c", "b", "gnd", "0"])], {"c": np.ones(3), "b": np.ones(3)})
    assert max_vce([("xq", "npn13g2", ["c", "b", "0", "0"])], {"c": np.ones(3), "b": np.ones(3)})[0] == 1.0


def test_nan_sample_fails():
    waves = flat_waves()
    waves["xfirst.e"][2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        max_vce(NPN, waves)
    with pytest.raises(ValueError, match="NaN"):
        max_lv_voltage(LV, waves)


def test_unequal_lengths_fail():
    waves = flat_waves()
    waves["a"] = np.ones(SAMPLES + 1)
    with pytest.raises(ValueError, match="samples"):
        max_vce(NPN, waves)


def test_empty_inputs_fail():
    with pytest.raises(ValueError):
        max_vce([], flat_waves())
    with pytest.raises(ValueError):
        max_lv_voltage(LV, {})
    waves = flat_waves()
    waves["a"] = np.array([])
    with pytest.raises(ValueError, match="empty"):
        max_vce(NPN, waves)


def test_wrong_terminal_count_fails():
    with pytest.raises(ValueError, match="terminals"):
        max_vce([("xq", "npn13g2", ["c", "b", "e"])], {"c": np.ones(2), "b": np.ones(2), "e": np.ones(2)})
