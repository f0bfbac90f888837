import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import make_datasheet as ds  # noqa: E402


def test_worst_of_a_max_row_is_the_largest_in_both_orders():
    row = {"name": "hd3", "max": -40}
    a, b = ("tt", -44.0, "schematic"), ("slow", -41.5, "schematic")
    assert ds.worst(row, [a, b]) == b
    assert ds.worst(row, [b, a]) == b


def test_worst_of_a_min_row_is_the_smallest_in_both_orders():
    row = {"name": "dr", "min": 40}
    a, b = ("tt", 41.0, "schematic"), ("fast", 40.2, "schematic")
    assert ds.worst(row, [a, b]) == b
    assert ds.worst(row, [b, a]) == b


def test_worst_of_a_two_sided_row_is_nearest_either_limit():
    row = {"name": "cm", "min": 0.21, "max": 0.29}
    low, high = ("tt", 0.215, "s"), ("fast", 0.28, "s")
    assert ds.worst(row, [low, high]) == low
    assert ds.worst(row, [high, low]) == low


def test_margin_sign():
    assert ds.margin({"name": "p", "max": 260}, 250) == pytest.approx(10)
    assert ds.margin({"name": "p", "max": 260}, 270) == pytest.approx(-10)
    assert ds.margin({"name": "g", "min": 30}, 20) == pytest.approx(-10)
    with pytest.raises(SystemExit):
        ds.margin({"name": "none"}, 1.0)


def test_values_read_and_garbled(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\npower,tt,201.5,mW,schematic\n")
    assert ds.read_values(str(good)) == {"power": [("tt", 201.5, "schematic")]}
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\npower,tt,abc,mW,schematic\n")
    with pytest.raises(SystemExit):
        ds.read_values(str(bad))
    with pytest.raises(SystemExit):
        ds.read_values(str(tmp_path / "missing.csv"))
    header = tmp_path / "header.csv"
    header.write_text("a,b\n1,2\n")
    with pytest.raises(SystemExit):
        ds.read_values(str(header))


def test_curve_read_and_garbled(tmp_path):
    good = tmp_path / "tuning.csv"
    good.write_text("# made by benches/curves.py tuning\ncode,low_mhz,high_mhz\n0,120,480\n63,260,1040\n")
    note, header, columns = ds.read_curve(str(good))
    assert header == ["code", "low_mhz", "high_mhz"] and columns[2] == [480.0, 1040.0]
    short = tmp_path / "short.csv"
    short.write_text("# made by benches/curves.py tuning\ncode,low_mhz,high_mhz\n0,120\n")
    with pytest.raises(SystemExit):
        ds.read_curve(str(short))
    anonymous = tmp_path / "anon.csv"
    anonymous.write_text("code,low_mhz,high_mhz\n0,120,480\n")
    with pytest.raises(SystemExit):
        ds.read_curve(str(anonymous))


def test_bench_figure_needs_exactly_one_line(tmp_path):
    folder = tmp_path / "tuning" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("low_min_mhz = 120\nreset_error_pct = -1.5\n")
    assert ds.bench_figure(str(tmp_path), "tuning", "tt", "reset_error_pct") == pytest.approx(-1.5)
    (folder / "command.log").write_text("low_min_mhz = 120\n")
    with pytest.raises(SystemExit):
        ds.bench_figure(str(tmp_path), "tuning", "tt", "reset_error_pct")


def test_corner_of_places():
    assert ds.corner_of("slow_temp_85_vdd_3.6") == "slow"
    assert ds.corner_of("tt_sample_3") == "tt"
    assert ds.corner_of("fast") == "fast"
    assert ds.corner_of("tt temp=-40 vdd=3.6") == "tt"
    with pytest.raises(SystemExit):
        ds.corner_of("nokit")


def test_results_markdown_picks_each_corner_worst():
    rows = [{"name": "hd3", "max": -40, "unit": "dBc"}]
    values = {"hd3": [("tt", -50.0, "schematic"), ("slow_temp_85", -41.0, "schematic"), ("slow", -45.0, "schematic")]}
    line = ds.results_markdown(rows, values, {})[2]
    assert "| -50 | -41 |  |" in line and "met" in line
    values["hd3"].reverse()
    assert ds.results_markdown(rows, values, {})[2] == line


def test_cell_text_shows_a_miss_that_four_digits_hide():
    row = {"name": "lv", "max": 1.32}
    assert ds.cell_text(row, 1.32003) == "1.32003"
    assert ds.cell_text(row, 1.2) == "1.2"
    assert ds.cell_text({"name": "g", "min": 30}, 29.99996) == "29.99996"


def test_model_hd3_record(tmp_path):
    good = tmp_path / "model_hd3.txt"
    good.write_text("sweep tone_mhz set_mvpp output_mvpp hd3_dbc\namplitude 100 400 411.0 -40.90\n"
                    "amplitude 100 200 201.4 -52.60\nfrequency 20 200 200.1 -53.3\n")
    assert ds.read_model_hd3(str(good)) == [(201.4, -52.6), (411.0, -40.9)]
    bad = tmp_path / "bad.txt"
    bad.write_text("sweep tone_mhz set_mvpp output_mvpp hd3_dbc\namplitude 100 400 x -40.90\namplitude 1 2 3 4\n")
    with pytest.raises(SystemExit):
        ds.read_model_hd3(str(bad))
    with pytest.raises(SystemExit):
        ds.read_model_hd3(str(tmp_path / "none.txt"))


def test_source_names_model_logic_and_extracted_rows():
    drawn = {"model", "linearity"}
    assert ds.source({"name": "model_cutoff", "figure": "model.e"}, ["schematic"], drawn) == "model against extracted core"
    assert ds.source({"name": "model_cutoff", "figure": "model.e"}, ["schematic"]) == "model against schematic"
    assert ds.source({"name": "logic_bench", "figure": "logic.f"}, ["configured"], drawn) == "RTL in Icarus"
    assert ds.source({"name": "linearity", "figure": "linearity.h"}, ["schematic"], drawn) == "extracted core"
    assert ds.source({"name": "gin_hd3", "figure": "gin_hd3.h"}, ["schematic", "layout", "schematic"], drawn) \
        == "layout, schematic"


def test_drawn_benches():
    config = {"cell": [{"name": "gyrator", "layout": "g.gds"}, {"name": "tuning"}],
              "bench": [{"name": "a", "cell": ["tuning", "gyrator"]}, {"name": "b", "cell": "tuning"},
                        {"name": "c", "deck": "x.sp"}]}
    assert ds.drawn_benches(config) == {"a"}


def test_rows_say_their_conditions():
    rows = [{"name": "startup_time", "max": 1000, "unit": "ns"}, {"name": "power", "max": 260, "unit": "mW"}]
    values = {"startup_time": [("tt", 198.0, "schematic")], "power": [("tt", 160.0, "schematic")]}
    lines = ds.results_markdown(rows, values, {})
    assert lines[0].endswith("| Conditions |")
    assert "100 ns supply ramp" in lines[2] and "output common mode settles later" in lines[2]
    assert lines[3].endswith("| met |  |")
    rst = ds.rows_table(rows, values, {})
    assert "conditions" in rst[1] and any("100 ns supply ramp" in line for line in rst)
