import math
import os

import numpy
import pytest

from cavel_meas import run, thermal

KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/missing"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def test_kit_thermal_resistance_and_corner():
    assert thermal.rth(4) == pytest.approx(3260)
    assert thermal.rth(1) == pytest.approx(3260 * 4 ** 0.9)
    assert thermal.rth(8) == pytest.approx(3260 * 0.5 ** 0.9)
    assert thermal.thermal_corner_hz(4) == pytest.approx(1 / (2 * math.pi * 3260 * 1.6e-12))
    assert 30e6 < thermal.thermal_corner_hz(1) < 34e6
    for bad in (0, -1, float("nan")):
        with pytest.raises(ValueError):
            thermal.rth(bad)


def test_kit_still_reads_the_formulas():
    thermal.check_kit()


def test_kit_with_another_formula_fails(tmp_path):
    folder = tmp_path.joinpath(*thermal.KIT_FILE[:-1])
    folder.mkdir(parents=True)
    with open(os.path.join(KIT_MODELS, thermal.KIT_FILE[-1]), encoding="latin-1") as handle:
        text = handle.read()
    folder.joinpath(thermal.KIT_FILE[-1]).write_text(text.replace("3.26E+03", "3.62E+03"), encoding="latin-1")
    with pytest.raises(ValueError, match="rth"):
        thermal.check_kit(str(tmp_path))
    with pytest.raises(OSError):
        thermal.check_kit(str(tmp_path / "nokit"))


def test_self_heating_goes_off_on_every_hbt_line_only():
    text = "xq1 c b e s npn13G2 Nx=1\nX2 c b e s npn13g2 nx=2 ; two emitters\nxm d g s b sg13_lv_nmos w=1u\n"
    cool = thermal.without_self_heating(text)
    assert cool.splitlines() == ["xq1 c b e s npn13G2 Nx=1 selft=0", "X2 c b e s npn13g2 nx=2 selft=0 ; two emitters",
                                 "xm d g s b sg13_lv_nmos w=1u"]
    with pytest.raises(ValueError, match="selft"):
        thermal.without_self_heating("xq1 c b e s npn13G2 Nx=1 SELFT=1\n")


MODEL = ("  {line} : .model {name} npn level=9 is=1e-17 ikf=    {ikf:.15e}     nr=1.01 cth=    1e-12     "
         "rth=    {rth:.15e}     ea=1.056")
DEVICE = "  {line} : {device} c b 0 s t {model} dtemp=    0.000000000000000e+00     m=1"


def listing(entries, end=True):
    lines = ["  1 : inventory check"]
    for index, (device, nx, rth) in enumerate(entries):
        model = device[2:-len(".qnpn13g2")] + ":npn13g2_nx_vbic"
        lines.append(DEVICE.format(line=10 + index, device=device, model=model))
        lines.append(MODEL.format(line=11 + index, name=model, ikf=0.009 * nx / 4, rth=rth))
    if end:
        lines.append("  99 : .end")
    return "\n".join(lines) + "\n"


def test_inventory_lists_every_hbt_with_its_emitter_count():
    text = listing([("q.xa.xq1.qnpn13g2", 1, 0.0), ("q.xb.xq2.qnpn13g2", 8, 0.0)])
    assert thermal.parse_inventory(text) == [("q.xa.xq1.qnpn13g2", 1.0), ("q.xb.xq2.qnpn13g2", 8.0)]


def test_inventory_that_fails():
    good = [("q.xa.xq1.qnpn13g2", 1, 0.0)]
    with pytest.raises(ValueError, match=".end"):
        thermal.parse_inventory(listing(good, end=False))
    with pytest.raises(ValueError, match="self-heats"):
        thermal.parse_inventory(listing([("q.xa.xq1.qnpn13g2", 1, 3260.0)]))
    with pytest.raises(ValueError, match="ikf"):
        thermal.parse_inventory(listing(good).replace("ikf=", "ikr="))
    with pytest.raises(ValueError, match="garbled"):
        thermal.parse_inventory(listing(good).replace("ikf=    2", "ikf=    x2"))
    with pytest.raises(ValueError, match="not listed"):
        thermal.parse_inventory("\n".join(line for line in listing(good).splitlines() if ".model" not in line))
    with pytest.raises(ValueError, match="not an npn13G2"):
        thermal.parse_inventory(listing(good) .replace("q.xa.xq1.qnpn13g2", "q.xa.xq1.qpnp"))


# two devices whose dissipation falls with their own rise and with the other's: a linear map with a known
# fixed point
P0 = numpy.array([1.5e-3, 0.4e-3])
K = numpy.array([[-2e-6, -0.5e-6], [-1e-6, -3e-6]])
NX = [1, 4]


def linear_power(dtemps):
    return list(P0 + K @ numpy.array(dtemps))


def test_settle_lands_on_the_known_fixed_point():
    resistances = numpy.array([thermal.rth(nx) for nx in NX])
    exact = numpy.linalg.solve(numpy.eye(2) - resistances[:, None] * K, resistances * P0)
    for seeds in (None, [30.0, -5.0], [-5.0, 30.0]):
        dtemps, steps, last, ratio = thermal.settle(linear_power, NX, seeds)
        assert numpy.allclose(dtemps, exact, atol=0.05)
        assert 2 <= steps <= 6 and 0 <= ratio < 1
    assert exact[0] > exact[1] * 2


def test_settle_with_a_missing_or_garbled_dissipation_fails():
    with pytest.raises(ValueError, match="not finite"):
        thermal.settle(lambda dtemps: [float("nan"), 1e-3], NX)
    with pytest.raises(ValueError, match="dissipations"):
        thermal.settle(lambda dtemps: [1e-3], NX)
    with pytest.raises(ValueError, match="not a number|could not convert"):
        thermal.settle(lambda dtemps: ["", 1e-3], NX)


def test_settle_that_does_not_contract_fails_within_its_count():
    with pytest.raises(ValueError, match="not settled after 12 steps"):
        thermal.settle(lambda dtemps: [1e-4 * (1 + dtemps[0]), 1e-4], NX)


# one npn13G2 with Nx=1 and 1 kohm, base at 0.87 V, and one with Nx=2 and 680 ohm: weak enough electrothermal
# feedback that the simulator's own self-heating converges, so its solution is the known fixed point
DECK = """two hbts
.lib {models}/cornerHBT.lib hbt_typ
vcc vcc 0 2.5
vb b 0 0.87
vb2 b2 0 0.86
r1 vcc c 1k
r2 vcc c2 680
xq c b 0 0 npn13G2 Nx=1 {setting}
xq2 c2 b2 0 0 npn13G2 Nx=2 {setting}
.control
set num_threads=1
op
print v(c) v(c2)
.endc
.end
"""

DEVICES = [("q.xq.qnpn13g2", 1.0), ("q.xq2.qnpn13g2", 2.0)]


def collector_voltages(log):
    figures = run.figure_lines(log)
    return figures["v(c)"], figures["v(c2)"]


def test_iteration_in_ngspice_lands_on_the_self_heating_solution(tmp_path):
    hot = run.ngspice(DECK.format(models=KIT_MODELS, setting=""), str(tmp_path), "hot")
    text = thermal.with_iteration(DECK.format(models=KIT_MODELS, setting="selft=0"), DEVICES,
                                  state_file="state.txt")
    log = run.ngspice(text, str(tmp_path), "static")
    (steps, last, ratio, hottest), = thermal.summaries(log)
    assert 2 <= steps <= 6 and 0 <= ratio < 0.5 and last * ratio / (1 - ratio) < 0.05
    state = thermal.read_state(str(tmp_path / "state.txt"), DEVICES)
    assert 15 < state["q.xq.qnpn13g2"] < 19 and hottest == pytest.approx(max(state.values()), rel=1e-3)
    for static, reference in zip(collector_voltages(log), collector_voltages(hot)):
        assert static == pytest.approx(reference, abs=1e-3)
    cold = run.ngspice(DECK.format(models=KIT_MODELS, setting="selft=0"), str(tmp_path), "cold")
    assert collector_voltages(cold)[0] - collector_voltages(log)[0] > 0.1


def test_iteration_with_a_missing_dissipation_fails(tmp_path):
    devices = [DEVICES[0], ("q.xq3.qnpn13g2", 1.0)]
    text = thermal.with_iteration(DECK.format(models=KIT_MODELS, setting="selft=0"), devices)
    with pytest.raises(RuntimeError):
        run.ngspice(text, str(tmp_path), "missing")


def test_state_and_summary_that_are_garbled_fail(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("Index   et_new\n0\t1.5\n1\tnan\n")
    with pytest.raises(ValueError, match="finite"):
        thermal.read_state(str(path), DEVICES)
    path.write_text("Index   et_new\n0\t1.5\n")
    with pytest.raises(ValueError, match="1 values for 2"):
        thermal.read_state(str(path), DEVICES)
    with pytest.raises(ValueError, match="garbled"):
        thermal.summaries("electrothermal state: 3 steps, last step nan K, step ratio 0.1, hottest 2 K\n")
    with pytest.raises(ValueError, match="no 'op' line"):
        thermal.with_iteration("t\n.control\ntran 1n 10n\n.endc\n", DEVICES)


def test_start_values_from_a_node_listing():
    listing = ("* Intermediate Transient Solution\n* Circuit: two hbts\n.ic v(c) = 1.533321\n"
               ".ic v(xq.t) = 0\n.ic v(b) = 8.7e-01\n")
    assert thermal.nodesets_from_listing(listing) == [".nodeset v(c)=1.533321", ".nodeset v(xq.t)=0",
                                                      ".nodeset v(b)=0.87"]
    with pytest.raises(ValueError, match="no start values"):
        thermal.nodesets_from_listing("* Circuit: two hbts\n")
    with pytest.raises(ValueError, match="unparsed"):
        thermal.nodesets_from_listing(listing + ".ic v(c2) 1.2\n")
    with pytest.raises(ValueError, match="not finite"):
        thermal.nodesets_from_listing(listing + ".ic v(c2) = nan\n")
