import os
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import nodeset  # noqa: E402
from measure import MeasureError  # noqa: E402

INCLUDES = ("nodeset_preamp.inc", "nodeset_blocks.inc")
# supply, crossing (None: the deck's default), the corner whose set must be taken
CASES = [
    (1.2, None, "typ"),
    (1.08, None, "slow"),
    (1.32, None, "fast"),
    (1.2, 0, "typ"),
    (1.08, 1, "fast_low"),
    (1.32, 2, "slow_high"),
    (1.2, 3, "typ_wcs"),
    (1.2, 4, "typ_bcs"),
    (1.32, 1, "fast_low"),
    (1.08, 2, "slow_high"),
    (1.08, 5, "typ_low_cold"),
    (1.08, 9, "slow_low_hot"),
    (1.32, 10, "slow_high_hot"),
    (1.08, 11, "fast_low_cold"),
    (1.32, 12, "fast_high_cold"),
    (1.2, 12, "fast_high_cold"),
]


def sets_of(text):
    """{.if condition: its nodeset lines} of an include."""
    found = {}
    for condition, body in re.findall(r"(?ms)^\.if \((.*?)\)\n(.*?)^\.endif$", text):
        found[condition] = body.split("\n")[:-1]
    return found


def taken(include, vdd, crossing, folder):
    """The nodeset lines that ngspice keeps, with the parameters appended after the deck as signoff does.

    The deck has none of the nodes, so ngspice names every nodeset that it keeps in a warning.
    """
    lines = ["nodeset selection", f".include {os.path.abspath(os.path.join(ROOT, 'benches', include))}",
             "v1 a 0 1", "r1 a 0 1", ".control", "op", ".endc", f".param vdd={vdd}"]
    if crossing is not None:
        lines.append(f".param crossing={crossing}")
    lines += [".param signoff_spare0=0 signoff_spare1=0", ".end"]
    deck = folder / "selection.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return re.findall(r"Please check line (\.nodeset .*)", done.stdout + done.stderr)


@pytest.mark.parametrize("include", INCLUDES)
@pytest.mark.parametrize("vdd, crossing, corner", CASES)
def test_each_run_takes_its_own_set(tmp_path, include, vdd, crossing, corner):
    with open(os.path.join(ROOT, "benches", include)) as handle:
        sets = sets_of(handle.read())
    conditions = dict(nodeset.conditions())
    assert set(sets) == set(conditions.values())
    wanted = sets[conditions[corner]]
    assert len(wanted) > 100
    assert all(wanted != lines for condition, lines in sets.items() if condition != conditions[corner])
    assert [line.strip() for line in taken(include, vdd, crossing, tmp_path)] == wanted


def test_include_text_keys_each_state():
    states = [("nodeset_crossing == 0 && vdd <= 1.14", [("xdut.vref", 0.6), ("xdut.xbias.xm1.dt", 1.0)]),
              ("nodeset_crossing == 2", [("mic", 0.65)])]
    text = nodeset.include_text(states, nodeset.preamp_name)
    assert ".param crossing=0\n" in text
    assert sets_of(text) == {"nodeset_crossing == 0 && vdd <= 1.14": [".nodeset v(xdut.vref)=0.6"],
                             "nodeset_crossing == 2": [".nodeset v(mic)=0.65"]}
    assert text.index(".param nodeset_crossing={crossing}") < text.index("\n.if (")


def test_config_holds_each_crossing():
    config = tomllib.loads(nodeset.config_text())
    assert config["include"] == "signoff/preamp.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["slow_high"] == {"name": "slow_high", "process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs",
                                    "cap": "wcs", "hbt": "wcs", "params": {"crossing": 2}}
    assert (corners["typ_bcs"]["process"], corners["typ_bcs"]["res"], corners["typ_bcs"]["cap"]) == ("tt", "bcs", "bcs")
    # typical transistors at the supply and temperature crossings keep the typical passives
    assert corners["typ_low_hot"] == {"name": "typ_low_hot", "process": "tt", "vdd": 1.08, "temp": 70,
                                      "params": {"crossing": 6}}
    assert (corners["fast_low_cold"]["process"], corners["fast_low_cold"]["temp"], corners["fast_low_cold"]["res"]) == ("ff", 0, "bcs")
    conditions = dict(nodeset.conditions())
    for name, corner in corners.items():
        assert conditions[name] == f"nodeset_crossing == {corner['params']['crossing']}"


def write_raw(path, names, rows):
    lines = ["Title: state", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_state_takes_the_last_point_of_the_sweep(tmp_path):
    names = ["v(hold_gain)", "v(mic)", "v(xdut.vref)", "v(xdut.xbias.level)", "i(vdd)", "v(xdut.xbias.xm1.dt)",
             "v(unrelated)"]
    rows = [[1e-7, 0.1, 0.2, 0.3, -1e-6, 0.1, 1.0], [0.0, 0.66, 0.595, 0.63, -5e-6, 0.2, 9.0]]
    write_raw(tmp_path / "state.raw", names, rows)
    state = nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")
    assert state == [("mic", 0.66), ("xdut.vref", 0.595), ("xdut.xbias.level", 0.63)]


def test_state_with_the_hold_still_on_fails(tmp_path):
    rows = [[1e-7, 0.1, 0.5], [2e-9, 0.66, 0.6]]
    write_raw(tmp_path / "state.raw", ["v(hold_gain)", "v(mic)", "v(xdut.vref)"], rows)
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")


def test_state_single_point_or_no_sweep_fails(tmp_path):
    write_raw(tmp_path / "state.raw", ["v(hold_gain)", "v(xdut.vref)"], [[0.0, 0.5]])
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")
    write_raw(tmp_path / "state.raw", ["v(mic)", "v(xdut.vref)"], [[0.6, 0.5], [0.6, 0.5]])
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")


def test_power_up_takes_its_last_time_point(tmp_path):
    rows = [[0.0, 0.0, 0.0], [1e-3, 0.4, 0.3], [2e-3, 0.66, 0.59]]
    write_raw(tmp_path / "power_up.raw", ["time", "v(mic)", "v(xdut.vref)"], rows)
    assert nodeset.last_state(str(tmp_path / "power_up.raw"), "time") == [("mic", 0.66), ("xdut.vref", 0.59)]


def test_state_without_block_nodes_fails(tmp_path):
    write_raw(tmp_path / "state.raw", ["v(hold_gain)", "v(mic)", "v(out)"], [[1e-7, 0.6, 0.5], [0.0, 0.66, 0.59]])
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")


def test_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "absent.raw"), "v(hold_gain)")
    write_raw(tmp_path / "state.raw", ["v(hold_gain)", "v(xdut.vref)"], [[1e-7, 0.5], [0.0, 0.6]])
    (tmp_path / "state.raw").write_text((tmp_path / "state.raw").read_text().replace("6.0", "6.x"))
    with pytest.raises(MeasureError):
        nodeset.last_state(str(tmp_path / "state.raw"), "v(hold_gain)")
