import json
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import area  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "area", "small.spice")
FIRST = "XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=3"


def one_device(tmp_path, line):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one a b c d\n{line}\n.ends\n")
    return area.block_area(str(path))


def edited(tmp_path, old, new, name="small"):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new).replace(".subckt small", f".subckt {name}"))
    return str(path)


def report(tmp_path, figures, lvs="pass"):
    path = tmp_path / "report.json"
    checks = {"lvs": {"status": lvs, "figures": {}}} if lvs else {}
    path.write_text(json.dumps({"name": "tia_core", "verdict": "PASS", "figures": figures, "checks": checks}))
    return str(path)


# footprints worked by hand: diffusion 0.34 a side, heads 0.43 (rppd, rhigh) and 0.35 (rsil),
# bends 0.18 apart, MIM margin 0.6 a side

def test_small_netlist_by_hand():
    parts = area.block_area(CASE)
    # two units of 3 x 2u x (1 + 0.68), and 2 x 8u x (0.5 + 0.68) in four fingers
    assert parts["mos"] == pytest.approx(2 * 10.08 + 18.88)
    # 10 + 2 x 0.43, and 2 x (20 x (3 x 0.5 + 2 x 0.18) + 2 x 0.43 x 0.5)
    assert parts["resistors"] == pytest.approx(10.86 + 75.26)
    # 2 x 11.2 x 21.2, wire load none
    assert parts["capacitors"] == pytest.approx(474.88)
    assert parts["mim"] == pytest.approx(400.0)
    assert area.block_sum(parts) == pytest.approx(600.04)


@pytest.mark.parametrize("line, kind, expected", [
    ("XM a b c d sg13_lv_nmos w=2u l=1u ng=1 m=3", "mos", 10.08),
    ("XM a b c d sg13_lv_nmos w=2u l=1u ng=1 m=1", "mos", 3.36),
    ("XM a b c d sg13_hv_nmos w=8u l=0.5u ng=4 m=1", "mos", 9.44),
    ("XM a b c d sg13_lv_pmos w=1000u l=1u ng=20 m=1", "mos", 1680.0),
    ("XR a b c rppd w=1u l=10u m=1 b=0", "resistors", 10.86),
    ("XR a b c rppd w=10u l=1u m=1 b=0", "resistors", 18.6),
    ("XR a b c rppd w=1u l=10u m=2 b=0", "resistors", 21.72),
    ("XR a b c rsil w=0.5u l=4u m=1 b=0", "resistors", 2.35),
    ("XR a b c rhigh w=0.5u l=200u m=1 b=1 ps=0.5u", "resistors", 300.43),
    ("XC a b cap_cmim w=70u l=70u m=1", "capacitors", 5069.44),
    ("XC a b cap_cmim w=10e-6 l=20e-6 m=3", "capacitors", 712.32),
])
def test_one_device_by_hand(tmp_path, line, kind, expected):
    parts = one_device(tmp_path, line)
    assert parts[kind] == pytest.approx(expected)
    assert area.block_sum(parts) == pytest.approx(expected)


def test_repeated_subcircuit_counts_each_instance(tmp_path):
    once = area.block_area(edited(tmp_path, "Xu2 b a vss unit\n", ""))
    assert area.block_area(CASE)["mos"] - once["mos"] == pytest.approx(10.08)


# refused netlists

@pytest.mark.parametrize("line", [
    "XM1 a b vss vss sg13_lv_nmos w=2u l= ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2x l=1u ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w={wide} l=1u ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=3 vss",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u w=3u ng=1 m=3",
    "XM1 a b vss sg13_lv_nmos w=2u l=1u ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2u ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1.5",
    "XM1 a b vss vss sg13_lv_nmos w=-2u l=1u ng=1 m=3",
    "XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=0 m=3",
    "XM1",
    "w=2u l=1u",
    "XR9 a b vss rppd w=1u l=10u m=1",
    "CW9 a vss",
], ids=lambda line: line.replace(" ", "_")[:60])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        area.block_area(edited(tmp_path, FIRST, line))


@pytest.mark.parametrize("line", [
    "XM1 a b vss vss sg13_lv_nmos_x w=2u l=1u ng=1 m=3",
    "XM1 a b vss vss nmos w=2u l=1u ng=1 m=3",
    "XC9 a vss cap_rfcmim w=10u l=10u m=1",
    "R1 a b 10k",
    "M1 a b vss vss sg13_lv_nmos w=2u l=1u",
], ids=["misspelt", "generic", "rfcmim", "ideal_resistor", "bare_mos"])
def test_unknown_model_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        area.block_area(edited(tmp_path, FIRST, line))


@pytest.mark.parametrize("old, new", [
    ("Xu2 b a vss unit", "Xu2 b a vss unit m=2"),
    ("Xu2 b a vss unit", "Xu2 b a unit"),
    (".ends small", ""),
    ("CW1 a vss 10f m=1", ".param wide=2u"),
    (".subckt small vdd vss a b", ".subckt other vdd vss a b"),
], ids=["m_on_subcircuit", "port_count", "no_ends", "param_card", "no_top"])
def test_bad_structure_fails(tmp_path, old, new):
    path = tmp_path / "small.spice"
    text = open(CASE).read()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        area.block_area(str(path))


# A plain capacitor stands for a wire, of at most 50 fF; a larger one must be a kit device.

@pytest.mark.parametrize("line", [
    "CW9 a vss 50f m=1",
    "CW9 a vss 5e-14",
    "CW9 a vss 25f m=2",
    "CW9 a vss 0.049p m=1",
], ids=["50f", "exponent", "two_copies", "pico"])
def test_wire_load_within_the_estimate(tmp_path, line):
    assert area.block_area(edited(tmp_path, FIRST, line))["capacitors"] == pytest.approx(474.88)


@pytest.mark.parametrize("line", [
    "CW9 a vss 51f m=1",
    "CW9 a vss 200f m=1",
    "CW9 a vss 0.4p",
    "CW9 a vss 30f m=2",
    "CW9 a vss 1e-13",
    "CW9 a vss 0 m=1",
    "CW9 a vss -10f m=1",
    "CW9 a vss 10f m=0",
    "CW9 a vss 10f m=1.5",
    "CW9 a vss 10q m=1",
], ids=["51f", "200f", "0.4p", "two_copies_60f", "exponent_100f", "zero", "negative", "no_copies",
        "half_copy", "garbled_unit"])
def test_plain_capacitor_beyond_a_wire_load_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        area.block_area(edited(tmp_path, FIRST, line))


def test_large_capacitor_named_in_either_order(tmp_path):
    for first, second in (("CW8 a vss 20f", "CW9 b vss 400f"), ("CW9 b vss 400f", "CW8 a vss 20f")):
        with pytest.raises(MeasureError, match="CW9 is a plain capacitor of 400 fF"):
            area.block_area(edited(tmp_path, FIRST, f"{first}\n{second}"))


# The product's blocks as their schematics netlist them (make netlists builds them; a block
# that is missing fails): every capacitance beyond a wire load is a kit device.

@pytest.mark.parametrize("block", ("tia_core",) + area.ESTIMATED)
def test_product_block_has_no_capacitor_beyond_a_wire_load(block):
    path = os.path.join(ROOT, area.NETLISTS, f"{block}.spice")
    assert os.path.isfile(path), f"{path}: no netlist (make netlists writes it)"
    area.block_area(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.block_area(str(tmp_path / "dc_servo.spice"))


# signoff's report

def test_report_figure_read(tmp_path):
    path = report(tmp_path, {"tia_core.area_um2": 11134.879, "tia_core.wiring_fF": 363.5})
    assert area.drawn_area(path) == pytest.approx(11134.879)


@pytest.mark.parametrize("figures, lvs", [
    ({"tia_core.wiring_fF": 363.5}, "pass"),
    ({}, "pass"),
    ({"tia_core.area_um2": "11135"}, "pass"),
    ({"tia_core.area_um2": 0}, "pass"),
    ({"tia_core.area_um2": None}, "pass"),
    ({"tia_core.area_um2": 11134.879}, "fail"),
    ({"tia_core.area_um2": 11134.879}, None),
], ids=["no_figure", "no_figures", "text", "zero", "null", "lvs_failed", "no_lvs"])
def test_report_without_a_good_figure_fails(tmp_path, figures, lvs):
    with pytest.raises(MeasureError):
        area.drawn_area(report(tmp_path, figures, lvs))


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.drawn_area(str(tmp_path / "report.json"))
    (tmp_path / "report.json").write_text('{"figures": {"tia_core.area_um2": 11')
    with pytest.raises(MeasureError):
        area.drawn_area(str(tmp_path / "report.json"))


# the whole table

def blocks(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    text = open(CASE).read()
    for block in ("tia_core", "dc_servo", "bias_gen"):
        (folder / f"{block}.spice").write_text(text.replace(".subckt small", f".subckt {block}"))
    return folder


def test_table_adds_the_drawn_core_and_two_estimates(tmp_path, capsys):
    folder = blocks(tmp_path)
    out = tmp_path / "area.md"
    path = report(tmp_path, {"tia_core.area_um2": 1000.0})
    assert area.main(["--netlists", str(folder), "--report", path, "--out", str(out)]) == 0

    lines = out.read_text().splitlines()
    assert "| tia_core | layout, signoff's figure |  |  |  | 1,000 | 0.0010 |  |" in lines
    assert "| dc_servo | schematic estimate | 39 | 86 | 475 | 600 | 0.0006 | 79.1 % |" in lines
    # 1000 + 2 x 600.04, with three Cc of 474.88
    assert "| preamp | drawn core and the two estimates |  |  | 1,425 | 2,200 | 0.0022 | 64.8 % |" in lines
    words = " ".join(out.read_text().split())
    assert "1.7 times its own schematic estimate" in words
    assert "cover 1,200 um2" in words
    assert lines[0] in capsys.readouterr().out


def test_table_not_written_when_a_block_is_missing(tmp_path, capsys):
    folder = blocks(tmp_path)
    os.remove(folder / "bias_gen.spice")
    out = tmp_path / "area.md"
    path = report(tmp_path, {"tia_core.area_um2": 1000.0})
    assert area.main(["--netlists", str(folder), "--report", path, "--out", str(out)]) == 1
    assert "bias_gen.spice" in capsys.readouterr().err
    assert not out.exists()
