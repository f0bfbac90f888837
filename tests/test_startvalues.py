import pytest

from cavel_meas.startvalues import (extracted_start_values, extracted_state,
                                     schematic_start_values, with_start_values, without_shorted_devices)

SCHEMATIC = """\
.subckt leaf inp out tail vcc gnd incm=0.8
xq1 out inp tail gnd npn13G2 Nx=2
xq2 vcc vcc out gnd npn13G2 Nx=2
xm1 tail vb gnd gnd sg13_hv_nmos w=5u l=1u
.nodeset v(tail)={vdd-incm-1.7} v(out)={vdd-0.8}
+ v(vb)=1.05
.nodeset v(xq1.t)=2.4
.ends leaf
.subckt pair ap an outp outn vcc gnd
xa ap outp tail vcc gnd leaf incm=0.3
xb an outn tail vcc gnd leaf
.ends pair
.subckt core inp inn outp outn vcc gnd
xcell inp inn outp outn vcc gnd pair
.ends core
"""

# flat, as Magic writes it: some devices keep their schematic path, others get numbers
EXTRACTED = """\
* core, extracted
.subckt core inp inn outp outn vcc gnd
Xcell_xa_xq1 outp inp xcell_tail gnd npn13g2 nx=2
X7 outn inn xcell_tail gnd npn13g2 nx=2
X8 vcc vcc outp gnd npn13g2 nx=2
X9 vcc vcc outn gnd npn13g2 nx=2
X3 xcell_tail xcell_xa_vb gnd gnd sg13_hv_nmos w=5u l=1u
X4 xcell_tail xcell_xb_vb gnd gnd sg13_hv_nmos w=5u l=1u
C0 xcell_tail gnd 1e-15
.ends core
"""


def test_nodesets_follow_the_hierarchy_with_parameters_written_in():
    nets, devices = schematic_start_values(SCHEMATIC, "core")
    assert ("xcell_tail", "{vdd-(0.3)-1.7}") in nets
    assert ("xcell_tail", "{vdd-(0.8)-1.7}") in nets
    assert ("outp", "{vdd-0.8}") in nets and ("outn", "{vdd-0.8}") in nets
    assert ("xcell_xa_vb", "1.05") in nets and ("xcell_xb_vb", "1.05") in nets
    assert ("npn13g2", ("outp", "inp", "xcell_tail", "gnd"), "t", "2.4") in devices
    assert ("npn13g2", ("outn", "inn", "xcell_tail", "gnd"), "t", "2.4") in devices
    assert len(nets) == 6 and len(devices) == 2


def test_extracted_names_and_devices_found_by_their_terminals():
    schematic = SCHEMATIC.replace("v(tail)={vdd-incm-1.7} ", "")
    lines = extracted_start_values(schematic, EXTRACTED, "core", extra={"leaf": [("xq2.t", 1.3)]})
    assert lines == [
        ".nodeset v(outn)={vdd-0.8}",
        ".nodeset v(outp)={vdd-0.8}",
        ".nodeset v(x7.t)=2.4",
        ".nodeset v(x8.t)=1.3",
        ".nodeset v(x9.t)=1.3",
        ".nodeset v(xcell_xa_vb)=1.05",
        ".nodeset v(xcell_xa_xq1.t)=2.4",
        ".nodeset v(xcell_xb_vb)=1.05",
    ]


def test_two_values_for_one_net_fail():
    # the two leaves give their shared tail different input common modes
    with pytest.raises(ValueError, match="disagree"):
        extracted_start_values(SCHEMATIC, EXTRACTED, "core")


def test_net_or_device_missing_from_the_extraction_fails():
    schematic = SCHEMATIC.replace("v(tail)={vdd-incm-1.7} ", "")
    with pytest.raises(ValueError, match="xcell_xb_vb"):
        extracted_start_values(schematic, EXTRACTED.replace("xcell_xb_vb", "net_1_2"), "core")
    with pytest.raises(ValueError, match="no extracted npn13g2"):
        extracted_start_values(schematic, EXTRACTED.replace("Xcell_xa_xq1 outp inp", "Xcell_xa_xq1 outp inn"), "core")


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError, match="garbled"):
        schematic_start_values(SCHEMATIC.replace("v(xq1.t)=2.4", "v(xq1.t) 2.4"), "core")
    with pytest.raises(ValueError, match="no .ends"):
        schematic_start_values(SCHEMATIC.replace(".ends core\n", ""), "core")
    with pytest.raises(ValueError, match="no subcircuit"):
        schematic_start_values(SCHEMATIC, "gyrator")
    with pytest.raises(ValueError, match="no subcircuit"):
        extracted_start_values(SCHEMATIC, EXTRACTED.replace("core", "other"), "core")
    with pytest.raises(ValueError, match="no kit device"):
        schematic_start_values(SCHEMATIC.replace("v(xq1.t)", "v(xq9.t)"), "core")
    with pytest.raises(ValueError, match="4 nets"):
        schematic_start_values(SCHEMATIC.replace("xa ap outp tail vcc gnd leaf", "xa ap outp tail gnd leaf"), "core")
    with pytest.raises(ValueError, match="not in the schematic"):
        schematic_start_values(SCHEMATIC, "core", extra={"gain_cell": [("xq5.t", 1.3)]})


def test_lines_go_inside_the_extracted_subcircuit_once():
    text = with_start_values(EXTRACTED, "core", [".nodeset v(outp)=2.5"])
    assert text.index(".nodeset v(outp)=2.5") < text.index(".ends core")
    assert text.count(".nodeset") == 1
    with pytest.raises(ValueError, match="no single"):
        with_start_values(EXTRACTED + EXTRACTED, "core", [".nodeset v(outp)=2.5"])


def test_schematic_state_renamed_onto_the_extraction():
    whole = {"xdut.outp": 2.5, "xdut.x1.xcell.tail": 1.0, "xdut.x1.xcell.xa.vb": 1.05, "xdut.x1.xcell.xb.vb": 1.04,
             "xdut.x1.xcell.xa.xq1.t": 2.2, "xdut.x1.xcell.xb.xq1.t": 2.3, "xdut.x1.xcell.xa.xq2.t": 1.1,
             "xdut.x1.xcell.xa.xm1.s1": 0.5, "xdut.x1.xcell.xa.hidden": 0.7, "xdut.x10.xcell.tail": 9.0}
    renamed, left_out = extracted_state(whole, ["xdut.x1"], SCHEMATIC, EXTRACTED, "core")
    assert renamed == {"xdut.outp": 2.5, "xdut.x1.xcell_tail": 1.0, "xdut.x1.xcell_xa_vb": 1.05,
                       "xdut.x1.xcell_xb_vb": 1.04, "xdut.x1.xcell_xa_xq1.t": 2.2, "xdut.x1.x7.t": 2.3,
                       "xdut.x1.x8.t": 1.1, "xdut.x1.x3.s1": 0.5, "xdut.x10.xcell.tail": 9.0}
    assert left_out == 1


# an emitter array drawn as two instances on the same nets, which the extraction numbers
PARALLEL = """\
.subckt arr inp out tail gnd
xq1a out inp tail gnd npn13G2 Nx=1
xq1b out inp tail gnd npn13G2 Nx=1
xq2 tail inp gnd gnd npn13G2 Nx=1
.nodeset v(xq1a.t)=2.4 v(xq1b.t)=2.4
.ends arr
"""
PARALLEL_EXTRACTED = """\
.subckt arr inp out tail gnd
X11 out inp tail gnd npn13g2 nx=1
X12 out inp tail gnd npn13g2 nx=1
X13 tail inp gnd gnd npn13g2 nx=1
.ends arr
"""


def test_parallel_instances_map_onto_every_parallel_extracted_device():
    assert extracted_start_values(PARALLEL, PARALLEL_EXTRACTED, "arr") == [
        ".nodeset v(x11.t)=2.4", ".nodeset v(x12.t)=2.4"]
    with pytest.raises(ValueError, match="disagree"):
        extracted_start_values(PARALLEL.replace("v(xq1b.t)=2.4", "v(xq1b.t)=1.2"), PARALLEL_EXTRACTED, "arr")


def test_parallel_instances_give_their_mean_state_in_either_order():
    items = [("xdut.x1.xq1a.t", 2.0), ("xdut.x1.xq1b.t", 3.0), ("xdut.x1.xq2.t", 0.5), ("xdut.x1.out", 1.7)]
    expected = {"xdut.x1.x11.t": 2.5, "xdut.x1.x12.t": 2.5, "xdut.x1.x13.t": 0.5, "xdut.x1.out": 1.7}
    for order in (items, items[::-1]):
        renamed, left_out = extracted_state(dict(order), ["xdut.x1"], PARALLEL, PARALLEL_EXTRACTED, "arr")
        assert renamed == expected and left_out == 0


def test_schematic_state_with_no_instance_fails():
    with pytest.raises(ValueError, match="no instance"):
        extracted_state({"xdut.outp": 2.5}, [], SCHEMATIC, EXTRACTED, "core")
    with pytest.raises(ValueError, match="no subcircuit"):
        extracted_state({"xdut.outp": 2.5}, ["xdut.x1"], SCHEMATIC, EXTRACTED, "other")


def test_shorted_dummies_are_dropped_and_nothing_else():
    text = EXTRACTED.replace("C0 xcell_tail", "X5 gnd gnd gnd gnd npn13g2 nx=2\nX6 gnd gnd gnd rhigh l=33u w=0.5u\nC0 xcell_tail")
    kept, dropped = without_shorted_devices(text, "core")
    assert dropped == ["x5", "x6"]
    assert kept == EXTRACTED
    assert without_shorted_devices(EXTRACTED, "core") == (EXTRACTED, [])
    with pytest.raises(ValueError, match="no subcircuit"):
        without_shorted_devices(text, "gyrator")
