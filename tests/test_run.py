import os

import pytest

from cavel_meas.run import error_lines, figure_lines, ngspice

DIVIDER = """\
divider figure check
v1 in 0 dc 1.2
r1 in out 3k
r2 out 0 1k
.control
op
let ratio = v(out) / v(in)
echo "divider_ratio = $&ratio"
print v(out)
.endc
.end
"""


def test_figures_come_from_the_run(tmp_path):
    log = ngspice(DIVIDER, str(tmp_path), "divider")
    figures = figure_lines(log)
    assert figures["divider_ratio"] == pytest.approx(0.25, rel=1e-6)
    assert figures["v(out)"] == pytest.approx(0.3, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == log
    assert (tmp_path / "divider.sp").read_text() == DIVIDER


def test_spiceinit_loads_the_kit_models(tmp_path):
    ngspice(DIVIDER, str(tmp_path), "divider")
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:3] == ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 0 1 0"]
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    assert lines[3:] == [f"osdi {folder}/{model}" for model in
                         ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


MEASURED = """\
divider measure check
v1 in 0 dc 1.2
r1 in out 3k
r2 out 0 1k
.tran 0.1n 2n
.meas tran vout find v(out) at=1n
{extra}
.end
"""


def test_measure_named_by_caller_is_read(tmp_path):
    log = ngspice(MEASURED.format(extra=""), str(tmp_path), "measure", measures=("vout",))
    assert figure_lines(log)["vout"] == pytest.approx(0.3, rel=1e-6)


def test_failed_measure_named_by_caller_fails(tmp_path):
    deck = MEASURED.format(extra=".meas tran vlate when v(out)=5")
    with pytest.raises(RuntimeError, match="vlate"):
        ngspice(deck, str(tmp_path), "late", measures=("vout", "vlate"))


def test_measure_that_never_printed_fails(tmp_path):
    with pytest.raises(RuntimeError, match="measure vgone printed no"):
        ngspice(MEASURED.format(extra=""), str(tmp_path), "gone", measures=("vout", "vgone"))


def test_unknown_vector_fails(tmp_path):
    deck = DIVIDER.replace("print v(out)", "print v(nowhere)")
    with pytest.raises(RuntimeError, match="nowhere"):
        ngspice(deck, str(tmp_path), "unknown")


def test_nonzero_exit_fails(tmp_path):
    deck = DIVIDER.replace(".endc", "quit 3\n.endc")
    with pytest.raises(RuntimeError, match="exited with 3"):
        ngspice(deck, str(tmp_path), "quit")


def test_empty_deck_and_bad_folder_fail(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        ngspice("   ", str(tmp_path), "empty")
    with pytest.raises(ValueError, match="no such folder"):
        ngspice(DIVIDER, str(tmp_path / "absent"), "divider")
    with pytest.raises(ValueError, match="plain file name"):
        ngspice(DIVIDER, str(tmp_path), "../divider")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "stage2 error: singular matrix",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector v(x) is not available or has zero length.",
])
def test_error_lines_are_recognised(line):
    assert error_lines("ok = 1\n" + line + "\n") == [line]


def test_figure_named_like_an_error_is_not_one():
    assert error_lines("cutoff_error_pct = 1.5\n") == []


def test_figure_lines_read_measure_output():
    figures = figure_lines("vmax                =  7.207886e-01 at=  3.012400e-09\nhd3_dbc = -43.5\nnote: x = y\n")
    assert figures == {"vmax": 7.207886e-01, "hd3_dbc": -43.5}


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        figure_lines("pm_deg = 61\npm_deg = 62\n")


def test_nan_figure_fails():
    with pytest.raises(ValueError, match="nan"):
        figure_lines("hd3_dbc = nan\n")


def test_log_without_figures_fails():
    with pytest.raises(ValueError, match="no 'name = number'"):
        figure_lines("Circuit: nothing\n")
    with pytest.raises(ValueError):
        figure_lines("")
