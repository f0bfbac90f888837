import math

import numpy as np
import pytest

from cavel_meas.rawfile import read_raw, read_wrdata, vector
from cavel_meas.run import ngspice

R = 1e3
C = 1e-12

DECK = """\
* single-pole rc behind a buffer, with its pole node inside a subcircuit
.subckt pole in out
r1 in n 1k
c1 n 0 1p
e1 out 0 n 0 1
.ends
v1 in 0 dc 0 ac 1 pwl(0 0 1p 1 10n 1)
x1 in out pole
.control
tran 1p 5n 0 2p
write tran_bin.raw v(out) v(x1.n)
wrdata tran.txt v(out) v(x1.n)
ac dec 10 1e6 1e11
write ac_bin.raw v(out) v(x1.n)
wrdata ac.txt v(out) v(x1.n)
set wr_singlescale
set wr_vecnames
wrdata ac_single.txt v(out) v(x1.n)
set filetype=ascii
write ac_ascii.raw v(out) v(x1.n)
setplot tran1
write tran_ascii.raw v(out) v(x1.n)
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    ngspice(DECK, str(folder), "rc")
    return folder


def single_pole(frequency):
    return 1.0 / (1.0 + 2j * math.pi * frequency * R * C)


def step_response(time):
    # the pwl edge is 1 ps long, so the ideal step is taken at its middle
    return np.where(time > 0.5e-12, 1.0 - np.exp(-(time - 0.5e-12) / (R * C)), 0.0)


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_ascii.raw"])
def test_transient_raw_matches_rc_step(runs, name):
    (plot,) = read_raw(str(runs / name))
    assert plot["plotname"] == "Transient Analysis"
    assert plot["flags"] == ["real"]
    time = plot["vectors"]["time"]
    assert time[-1] == pytest.approx(5e-9)
    assert np.max(np.abs(vector(plot, "out") - step_response(time))) < 5e-3
    assert np.array_equal(plot["vectors"]["v(out)"], plot["vectors"]["v(x1.n)"])


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_ascii.raw"])
def test_ac_raw_matches_single_pole(runs, name):
    (plot,) = read_raw(str(runs / name))
    assert "complex" in plot["flags"]
    frequency = plot["vectors"]["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e11)
    assert np.allclose(vector(plot, "x1.n"), single_pole(frequency), rtol=1e-9, atol=0)


def test_binary_and_ascii_raw_agree(runs):
    binary = read_raw(str(runs / "tran_bin.raw"))[0]["vectors"]
    text = read_raw(str(runs / "tran_ascii.raw"))[0]["vectors"]
    assert list(binary) == list(text) == ["time", "v(out)", "v(x1.n)"]
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-20)


def test_vector_finds_net_in_either_spelling(runs):
    text = (runs / "ac_ascii.raw").read_text()
    bare = runs / "ac_bare.raw"
    bare.write_text(text.replace("\tv(x1.n)\t", "\tx1.n\t").replace("\tv(out)\t", "\tOUT\t"))
    plot = read_raw(str(bare))[0]
    assert "x1.n" in plot["vectors"] and "OUT" in plot["vectors"]
    spelt = read_raw(str(runs / "ac_ascii.raw"))[0]
    for net in ("x1.n", "v(x1.n)", "X1.N", "out", "v(out)"):
        assert np.array_equal(vector(plot, net), vector(spelt, net))


def test_vector_of_unknown_net_fails(runs):
    plot = read_raw(str(runs / "ac_bin.raw"))[0]
    with pytest.raises(ValueError, match="x1.m"):
        vector(plot, "x1.m")


def test_file_with_two_plots_reads_both(runs, tmp_path):
    combined = tmp_path / "both.raw"
    combined.write_bytes((runs / "ac_bin.raw").read_bytes() + (runs / "tran_ascii.raw").read_bytes())
    plots = read_raw(str(combined))
    assert [plot["plotname"] for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[1]["vectors"]["time"].size == read_raw(str(runs / "tran_bin.raw"))[0]["vectors"]["time"].size


def test_wrdata_real_matches_raw(runs):
    x, values = read_wrdata(str(runs / "tran.txt"), 2)
    plot = read_raw(str(runs / "tran_bin.raw"))[0]
    assert values.shape == (x.size, 2)
    assert np.allclose(x, plot["vectors"]["time"], rtol=1e-7, atol=1e-22)
    assert np.allclose(values[:, 1], vector(plot, "x1.n"), rtol=1e-7, atol=1e-12)


@pytest.mark.parametrize("name", ["ac.txt", "ac_single.txt"])
def test_wrdata_complex_matches_single_pole(runs, name):
    x, values = read_wrdata(str(runs / name), 2, is_complex=True)
    assert values.dtype == complex
    assert np.allclose(values[:, 0], single_pole(x), rtol=1e-6, atol=0)
    assert np.allclose(values[:, 1], single_pole(x), rtol=1e-6, atol=0)


def test_wrdata_with_wrong_vector_count_fails(runs):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(str(runs / "ac.txt"), 3, is_complex=True)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(str(runs / "ac.txt"), 2, is_complex=False)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_raw(str(tmp_path / "absent.raw"))
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(str(tmp_path / "absent.txt"), 1)


def test_empty_files_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        read_raw(str(empty))
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(str(empty), 1)


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_ascii.raw", "ac_bin.raw", "ac_ascii.raw"])
def test_truncated_raw_fails(runs, tmp_path, name):
    data = (runs / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) - 40])
    with pytest.raises(ValueError, match="truncated|cannot read"):
        read_raw(str(cut))


def test_raw_cut_inside_header_fails(runs, tmp_path):
    data = (runs / "ac_bin.raw").read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.index(b"Variables:") + 20])
    with pytest.raises(ValueError):
        read_raw(str(cut))


def test_garbled_ascii_value_fails(runs, tmp_path):
    lines = (runs / "tran_ascii.raw").read_text().splitlines(keepends=True)
    index = lines.index("Values:\n") + 3
    lines[index] = "\t0.5e-0x\n"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("".join(lines))
    with pytest.raises(ValueError, match="0.5e-0x"):
        read_raw(str(garbled))


def test_nan_in_raw_fails(runs, tmp_path):
    lines = (runs / "tran_ascii.raw").read_text().splitlines(keepends=True)
    index = lines.index("Values:\n") + 3
    lines[index] = "\tnan\n"
    spoilt = tmp_path / "nan.raw"
    spoilt.write_text("".join(lines))
    with pytest.raises(ValueError, match="NaN"):
        read_raw(str(spoilt))


def test_raw_with_wrong_variable_count_fails(runs, tmp_path):
    text = (runs / "ac_ascii.raw").read_text().replace("No. Variables: 3", "No. Variables: 4")
    spoilt = tmp_path / "count.raw"
    spoilt.write_text(text)
    with pytest.raises(ValueError):
        read_raw(str(spoilt))


def test_garbled_wrdata_fails(runs, tmp_path):
    lines = (runs / "tran.txt").read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines))
    with pytest.raises(ValueError, match="line 6"):
        read_wrdata(str(garbled), 2)


def test_wrdata_with_nan_fails(tmp_path):
    spoilt = tmp_path / "nan.txt"
    spoilt.write_text("0 1\n1 nan\n2 3\n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(str(spoilt), 1)


def test_wrdata_with_one_row_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0 1\n")
    with pytest.raises(ValueError, match="two data rows"):
        read_wrdata(str(short), 1)
