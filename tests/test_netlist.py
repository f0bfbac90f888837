import numpy as np
import pytest

from cavel_meas.netlist import devices, save_lines
from cavel_meas.rawfile import read_raw, vector
from cavel_meas.run import ngspice

NETLIST = """\
* two levels of subcircuits around kit devices
.include kit_stand_in.lib
.subckt cell inp inn outp vcc gnd
xq1 c1 inp e1p 0 npn13G2 Nx=1
xq2 outp inn
+ e1p 0 npn13G2
+ Nx = 1  ; trailing comment
r1 vcc c1 1k
r2 e1p gnd 1k $ tail resistor
.ends cell
.subckt cap_bank node bank gnd c=1p
xs node bank bot gnd sg13_lv_nmos w=5u l=0.13u
xd bot bot gnd gnd SG13_LV_NMOS w = 1u l = {0.13u * 1}
.ends
.subckt core in out vcc vb bias=1
xg in vb out vcc 0 cell
* the bank's gnd port goes to vb here, yet ngspice ties it to node 0
xb out vcc vb cap_bank c={2*bias}
.ends
XDUT inp outp vcc vb core bias=2
xdut2 inn outn vcc vb core
"""

NPN = [
    ("xdut.xg.xq1", "npn13g2", ["xdut.xg.c1", "inp", "xdut.xg.e1p", "0"]),
    ("xdut.xg.xq2", "npn13g2", ["outp", "vb", "xdut.xg.e1p", "0"]),
    ("xdut2.xg.xq1", "npn13g2", ["xdut2.xg.c1", "inn", "xdut2.xg.e1p", "0"]),
    ("xdut2.xg.xq2", "npn13g2", ["outn", "vb", "xdut2.xg.e1p", "0"]),
]

LV = [
    ("xdut.xb.xs", "sg13_lv_nmos", ["outp", "vcc", "xdut.xb.bot", "0"]),
    ("xdut.xb.xd", "sg13_lv_nmos", ["xdut.xb.bot", "xdut.xb.bot", "0", "0"]),
    ("xdut2.xb.xs", "sg13_lv_nmos", ["outn", "vcc", "xdut2.xb.bot", "0"]),
    ("xdut2.xb.xd", "sg13_lv_nmos", ["xdut2.xb.bot", "xdut2.xb.bot", "0", "0"]),
]

STAND_IN = """\
.subckt npn13g2 c b e bn nx=1
rce c e 10k
rbe b e 10k
rbn bn e 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1k
rsb s b 1k
.ends
"""


def test_npn_instances_and_nets_follow_hierarchy():
    assert devices(NETLIST, {"npn13g2"}) == NPN


def test_lv_instances_found_in_any_case_with_gnd_port_on_ground():
    assert devices(NETLIST, {"SG13_LV_NMOS", "sg13_lv_pmos"}) == LV


def test_title_line_is_skipped_only_when_asked():
    deck = "xtitle a b c d npn13g2\n" + NETLIST
    assert devices(deck, {"npn13g2"}, title_line=True) == NPN
    assert devices(deck, {"npn13g2"})[0][0] == "xtitle"


def test_control_block_and_end_card_are_ignored():
    deck = NETLIST + ".control\nx_not_a_device a b c d npn13g2\n.endc\n.end\nxafter a b c d npn13g2\n"
    assert devices(deck, {"npn13g2"}) == NPN


def test_global_net_keeps_its_name():
    text = ".global vb2\n.subckt s a\nxq a vb2 e 0 npn13g2\n.ends\nx1 n s\n"
    assert devices(text, {"npn13g2"}) == [("x1.xq", "npn13g2", ["n", "vb2", "x1.e", "0"])]


def test_save_lines_name_every_net_once_without_ground():
    lines = save_lines(NPN, per_line=3)
    assert lines == [
        "save v(xdut.xg.c1) v(inp) v(xdut.xg.e1p)",
        "save v(outp) v(vb) v(xdut2.xg.c1)",
        "save v(inn) v(xdut2.xg.e1p) v(outn)",
    ]
    assert save_lines(LV[:1], dot=True) == [".save v(outp) v(vcc) v(xdut.xb.bot)"]


def test_saved_nets_exist_in_ngspice_and_gnd_port_is_node_zero(tmp_path):
    (tmp_path / "kit_stand_in.lib").write_text(STAND_IN)
    devs = devices(NETLIST, {"npn13g2", "sg13_lv_nmos"})
    deck = (
        "netlist naming check\n" + NETLIST
        + "vin inp 0 1.0\nvinn inn 0 0.8\nvcc vcc 0 3.3\nvb vb 0 0.9\n"
        + ".control\n" + "\n".join(save_lines(devs)) + "\nop\nwrite nets.raw\n.endc\n.end\n"
    )
    ngspice(deck, str(tmp_path), "nets")
    plot = read_raw(str(tmp_path / "nets.raw"))[0]
    for _name, _kind, nets in devs:
        for net in nets:
            if net != "0":
                assert vector(plot, net).size == 1

    # bot divides outp by 3 only if the bank's gnd port sits on node 0, not on vb
    for prefix, out in (("xdut", "outp"), ("xdut2", "outn")):
        bot = vector(plot, f"{prefix}.xb.bot")[0]
        assert bot == pytest.approx(vector(plot, out)[0] / 3, rel=1e-9)
        assert vector(plot, out)[0] > 0.01


def test_defaults_on_subcircuit_line_do_not_become_ports():
    text = ".subckt cap_bank node bank gnd c=1p params: m2=3\nxs node bank bot gnd sg13_lv_nmos\n.ends\nxb a b c cap_bank c=2p\n"
    assert devices(text, {"sg13_lv_nmos"}) == [("xb.xs", "sg13_lv_nmos", ["a", "b", "xb.bot", "0"])]


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="empty"):
        devices("  \n", {"npn13g2"})


def test_netlist_without_wanted_devices_fails():
    with pytest.raises(ValueError, match="no instance"):
        devices(NETLIST, {"npn13g2l"})


def test_wrong_port_count_fails():
    text = NETLIST.replace("xdut2 inn outn vcc vb core", "xdut2 inn outn vcc core")
    with pytest.raises(ValueError, match="xdut2 gives 3 nets"):
        devices(text, {"npn13g2"})


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        devices(".subckt a p\nxq p p p 0 npn13g2\n", {"npn13g2"})


def test_stray_ends_fails():
    with pytest.raises(ValueError, match=".ends without"):
        devices(".ends\nxq p p p 0 npn13g2\n", {"npn13g2"})


def test_recursive_subcircuit_fails():
    text = ".subckt loop a\nxq a a a 0 npn13g2\nxinner a loop\n.ends\nxtop n loop\n"
    with pytest.raises(ValueError, match="deeper"):
        devices(text, {"npn13g2"})


def test_unbalanced_braces_fail():
    with pytest.raises(ValueError, match="unbalanced"):
        devices("xq a b c 0 npn13g2 nx={1\n", {"npn13g2"})


def test_save_lines_of_nothing_fails():
    with pytest.raises(ValueError):
        save_lines([])
    with pytest.raises(ValueError, match="ground"):
        save_lines([("x1", "npn13g2", ["0", "0", "0", "0"])])


def test_duplicate_subcircuit_fails():
    text = ".subckt a p\n.ends\n.subckt a p\n.ends\nxq p p p 0 npn13g2\n"
    with pytest.raises(ValueError, match="twice"):
        devices(text, {"npn13g2"})
