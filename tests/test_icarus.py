import os

import pytest

from cavel_meas.icarus import bench_failures, reset_unknowns, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINISH = "bench.sv:9: $finish called at 100 (1ps)\n"

RESET = """\
check asserted: unknown_bits 0 code 101010 range_hi 1
check held: unknown_bits 3 code 1x1z10 range_hi x
check released: unknown_bits 1 code 10101x range_hi 1
reset_unknowns 4
""" + FINISH

BENCH = """\
check reset: pass code 42 range_hi 1, expected 42 and 1
check load: fail code 21 range_hi 1, expected 21 and 0
check high_12_faster: pass half time 1503.95 ps at code 12 against 3012.10 ps at code 0
checks 3 failures 1
""" + FINISH


def test_reset_output_counts_unknown_bits():
    assert reset_unknowns(RESET) == 4


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns 4", "reset_unknowns 2"),
    ("reset_unknowns 4", "reset_unknowns 8"),
    ("unknown_bits 3", "unknown_bits 2"),
    ("code 1x1z10", "code 1x1z1"),
    ("check held:", "check asserted:"),
    ("check held:", "held:"),
    ("reset_unknowns 4\n", ""),
    (FINISH, ""),
    ("check released", "Warning: something\ncheck released"),
])
def test_garbled_reset_output_fails(old, new):
    assert old in RESET
    with pytest.raises(ValueError):
        reset_unknowns(RESET.replace(old, new))


@pytest.mark.parametrize("text", ["", None, FINISH, "reset_unknowns 0\n" + FINISH])
def test_missing_reset_output_fails(text):
    with pytest.raises(ValueError):
        reset_unknowns(text)


def test_bench_output_counts_failures():
    assert bench_failures(BENCH) == 1
    assert bench_failures(BENCH.replace("check reset: pass", "check reset: fail")
                          .replace("failures 1", "failures 2")) == 2


@pytest.mark.parametrize("old, new", [
    ("failures 1", "failures 0"),
    ("checks 3", "checks 2"),
    ("checks 3", "checks 6"),
    ("check load: fail", "check load: FAIL"),
    ("check load: fail", "check load:"),
    ("checks 3 failures 1\n", ""),
    (FINISH, ""),
])
def test_garbled_bench_output_fails(old, new):
    assert old in BENCH
    with pytest.raises(ValueError):
        bench_failures(BENCH.replace(old, new))


def rtl(name):
    return os.path.join(ROOT, "rtl", name)


def bench(name):
    return os.path.join(ROOT, "benches", name)


def test_reset_bench_on_the_rtl(tmp_path):
    text = simulate([rtl("tune_ctrl.sv"), bench("tune_ctrl_reset_tb.sv")], str(tmp_path), "reset")
    assert reset_unknowns(text) == 0
    assert (tmp_path / "reset.log").is_file()


def test_reset_bench_counts_a_register_without_reset(tmp_path):
    # range_hi left out of the reset: unknown at all four checks, since load stays low after release
    with open(rtl("tune_ctrl.sv")) as handle:
        text = handle.read()
    broken = text.replace("            range_hi <= 1'b1;\n", "")
    assert broken != text
    source = tmp_path / "tune_ctrl.sv"
    source.write_text(broken)
    output = simulate([str(source), bench("tune_ctrl_reset_tb.sv")], str(tmp_path), "reset")
    assert reset_unknowns(output) == 4


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(RuntimeError):
        simulate([str(source)], str(tmp_path), "broken")


def test_missing_source_fails(tmp_path):
    with pytest.raises(ValueError):
        simulate([str(tmp_path / "absent.sv")], str(tmp_path), "absent")


STEP_TEST = """\
`timescale 1ps/1fs
module step_test;
    import step_response::*;
    real samples[];
    initial begin
        samples = new[4001];
        // first order, tau 100 ps, sampled every 1 ps: half at tau ln 2
        foreach (samples[index]) samples[index] = -0.02 * (1.0 - $exp(-index / 100.0));
        $display("falling %.4f", half_time(samples, 1.0));
        foreach (samples[index]) samples[index] = 0.02 * (1.0 - $exp(-index / 100.0));
        $display("rising %.4f", half_time(samples, 1.0));
        $display("coarse %.4f", half_time(samples, 5.0));
        $display("spread %.6f", tail_spread(samples));
        foreach (samples[index]) samples[index] = 0.0;
        $display("flat %.4f", half_time(samples, 1.0));
        samples = new[1];
        $display("short %.4f", half_time(samples, 1.0));
        $finish;
    end
endmodule
"""


def test_half_time_of_a_known_step(tmp_path):
    source = tmp_path / "step_test.sv"
    source.write_text(STEP_TEST)
    output = simulate([bench("step_response.sv"), str(source)], str(tmp_path), "step")
    values = dict(line.split() for line in output.splitlines() if line and "$finish" not in line)
    # tau ln 2 = 69.31 ps; the 1 ps record interpolates to within a hundredth
    assert float(values["rising"]) == pytest.approx(69.31, abs=0.05)
    assert float(values["falling"]) == pytest.approx(69.31, abs=0.05)
    assert float(values["coarse"]) == pytest.approx(5 * 69.31, abs=0.25)
    # the last tenth of a 40 tau record sits within exp(-36) of its end
    assert 0.0 <= float(values["spread"]) < 1e-6
    assert float(values["flat"]) == -1.0
    assert float(values["short"]) == -1.0


def test_bench_output_with_checks_missing_fails():
    assert bench_failures(BENCH, expected_checks=3) == 1
    with pytest.raises(ValueError):
        bench_failures(BENCH, expected_checks=29)
