import numpy as np
import pytest

from cavel_meas.state import final_state, nodeset_lines


def test_final_state_takes_the_last_point_of_each_node():
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xdut.v1p)": np.array([0.0, 1.0, 2.5]),
               "xdut.xq1.t": np.array([0.0, 0.3, 0.7]), "i(vcc)": np.array([0.0, -1e-3, -2e-3]),
               "vcc#branch": np.array([0.0, 1.0, 2.0]), "xdut.xq1.q1#int": np.array([0.0, 1.0, 1.1])}
    assert final_state(vectors) == {"xdut.v1p": 2.5, "xdut.xq1.t": 0.7}


def test_nodeset_lines_hold_every_net_once():
    state = {f"n{i}": i / 10 for i in range(10)}
    lines = nodeset_lines(state, per_line=4)
    assert len(lines) == 3
    text = " ".join(lines)
    assert text.count("v(n") == 10
    assert "v(n7)=0.7" in text and "v(n0)=0" in text


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError, match="not a transient"):
        final_state({"v(a)": np.array([1.0])})
    with pytest.raises(ValueError, match="no node voltages"):
        final_state({"time": np.array([0.0]), "i(vcc)": np.array([1.0])})
    with pytest.raises(ValueError, match="ends at"):
        final_state({"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, np.nan])})
    with pytest.raises(ValueError, match="twice"):
        final_state({"time": np.array([0.0]), "v(a)": np.array([1.0]), "a": np.array([2.0])})
    with pytest.raises(ValueError):
        nodeset_lines({})
