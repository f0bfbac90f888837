import numpy as np
import pytest

from cavel_meas.headroom import probes, save_lines, smallest_margin

SINKS = ["xdut.xa.xm5p", "xdut.xb.xm5n"]


def waves(vds_a, vdss_a, vds_b, vdss_b, wrapped=True):
    values = {}
    for instance, vds, vdss in ((SINKS[0], vds_a, vdss_a), (SINKS[1], vds_b, vdss_b)):
        for name, wave in zip(probes(instance), (vds, vdss)):
            values[f"v({name})" if wrapped else name] = np.asarray(wave, dtype=float)
    return values


def test_probe_names():
    assert probes("XDUT.xa.xm5p") == ("@n.xdut.xa.xm5p.nsg13_hv_nmos[vds]", "@n.xdut.xa.xm5p.nsg13_hv_nmos[vdss]")


def test_save_lines_hold_every_probe():
    lines = save_lines(SINKS, per_line=3)
    assert lines[0].startswith("save @n.xdut.xa.xm5p.nsg13_hv_nmos[vds] ")
    assert sum(len(line.split()) - 1 for line in lines) == 4


def test_known_answer():
    values = waves([0.5, 0.45, 0.6], [0.32, 0.32, 0.33], [0.7, 0.7, 0.7], [0.3, 0.3, 0.3])
    margin, device, index = smallest_margin(values, SINKS)
    assert margin == pytest.approx(0.13)
    assert (device, index) == (SINKS[0], 1)


@pytest.mark.parametrize("first, second, device, index", [
    ([0.50, 0.40, 0.50], [0.50, 0.50, 0.45], SINKS[0], 1),
    ([0.50, 0.50, 0.45], [0.50, 0.40, 0.50], SINKS[1], 1),
    ([0.38, 0.50, 0.50], [0.50, 0.50, 0.39], SINKS[0], 0),
    ([0.50, 0.50, 0.39], [0.38, 0.50, 0.50], SINKS[1], 0),
])
def test_unequal_values_in_both_orders(first, second, device, index):
    vdss = [0.3, 0.3, 0.3]
    margin, found, at = smallest_margin(waves(first, vdss, second, vdss, wrapped=False), SINKS)
    assert margin == pytest.approx(min(min(first), min(second)) - 0.3)
    assert (found, at) == (device, index)


def test_negative_margin_in_triode():
    values = waves([0.2, 0.25], [0.3, 0.3], [0.6, 0.6], [0.3, 0.3])
    assert smallest_margin(values, SINKS)[0] == pytest.approx(-0.1)


def test_missing_vector_fails():
    values = waves([0.5], [0.3], [0.5], [0.3])
    del values[f"v({probes(SINKS[1])[1]})"]
    with pytest.raises(ValueError, match="no voltage vector"):
        smallest_margin(values, SINKS)


@pytest.mark.parametrize("bad", [[0.5, np.nan], [0.5, np.inf], []])
def test_garbled_vector_fails(bad):
    values = waves([0.5, 0.5], [0.3, 0.3], [0.5, 0.5], [0.3, 0.3])
    values[f"v({probes(SINKS[0])[0]})"] = np.asarray(bad, dtype=float)
    with pytest.raises(ValueError):
        smallest_margin(values, SINKS)


def test_unequal_lengths_fail():
    values = waves([0.5, 0.5], [0.3, 0.3], [0.5, 0.5, 0.5], [0.3, 0.3, 0.3])
    with pytest.raises(ValueError, match="samples"):
        smallest_margin(values, SINKS)


@pytest.mark.parametrize("instances", [[], None])
def test_no_instances_fail(instances):
    with pytest.raises(ValueError):
        smallest_margin(waves([0.5], [0.3], [0.5], [0.3]), instances)


@pytest.mark.parametrize("name", ["", "a b", None])
def test_bad_instance_name_fails(name):
    with pytest.raises(ValueError):
        probes(name)
