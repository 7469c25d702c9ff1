import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_bench")


# decks

def test_assemble_drops_configured_cells_and_appends_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tia_core a b\n.ends\n.subckt dc_servo a\n.ends\n")
    text = bench.assemble("tests/cases/model_bench/deck.sp", "/h/header.spice", str(netlist), {"imic": "15u"})
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == [".include /h/header.spice", f".include {netlist}"]
    assert not any("spice/tia_core.sp" in line and line.startswith(".include") for line in lines)
    assert f".include {os.path.join(bench.ROOT, 'spice/preamp.sp')}" in lines
    assert lines[-2:] == [".param imic=15u", ".end"]


def test_assemble_needs_title_and_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tia_core a b\n.ends\n")
    for name in ("no_title.sp", "no_end.sp"):
        with pytest.raises(MeasureError):
            bench.assemble(f"tests/cases/model_bench/{name}", "/h/header.spice", str(netlist))


def test_failed_runs_are_recognised():
    for line in ("Error: The operating point could not be simulated successfully.",
                 "doAnalyses: Too many iterations without convergence", "tran simulation(s) aborted",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-3"):
        assert bench.FAILURE.search("Note: fine\n" + line + "\n")
    assert not bench.FAILURE.search("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 3\n")


def test_capacitor_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dc_servo vdd vss\nXCI servo_gate vdd cap_cmim w=70e-6 l=70e-6 m=66\n"
                       "XCINT integrator vss cap_cmim w=70e-6 l=70e-6 m=12\n.ends\n")
    assert bench.capacitor_lines(str(netlist)).splitlines() == [
        "XCI servo_gate 0 cap_cmim w=70e-6 l=70e-6 m=66", "XCINT integrator 0 cap_cmim w=70e-6 l=70e-6 m=12"]
    netlist.write_text(".subckt dc_servo vdd vss\nXCI servo_gate vdd cap_cmim w=70e-6 l=70e-6 m=66\n.ends\n")
    with pytest.raises(MeasureError):
        bench.capacitor_lines(str(netlist))


# block figures

def test_capacitance_from_current():
    table = {"frequency": np.array([1e3]), "gate": np.array([2j * math.pi * 1e3 * 485e-12])}
    assert bench.capacitance(table, "t", "gate") == pytest.approx(485e-12, rel=1e-9)
    table["frequency"] = np.array([2e3])
    with pytest.raises(MeasureError):
        bench.capacitance(table, "t", "gate")


def servo_run(source_gm=57e-6, proportional=45e-9, zero=2 * math.pi * 13, leak=2 * math.pi * 1.2,
              capacitance=485e-12):
    frequency = np.geomspace(1, 100, 21)
    s = 2j * math.pi * frequency
    sense = np.ones_like(s)
    gate = -(proportional / (s * capacitance)) * (1 + zero / (s + leak))
    current = -source_gm * gate
    return frequency, sense, gate, current


def test_servo_parameters_known_answer():
    frequency, sense, gate, current = servo_run()
    source, proportional, zero, leak, error = bench.servo_parameters(frequency, sense, gate, current, 485e-12)
    assert source == pytest.approx(57e-6, rel=1e-6)
    assert proportional == pytest.approx(45e-9, rel=1e-6)
    assert zero == pytest.approx(2 * math.pi * 13, rel=1e-6)
    assert leak == pytest.approx(2 * math.pi * 1.2, rel=1e-6)
    assert error < 1e-9


def test_servo_parameters_scale_with_each_quantity():
    base = bench.servo_parameters(*servo_run(), 485e-12)
    doubled = bench.servo_parameters(*servo_run(proportional=90e-9, zero=2 * math.pi * 26,
                                                leak=2 * math.pi * 2.4), 485e-12)
    for index in (1, 2, 3):
        assert doubled[index] / base[index] == pytest.approx(2, rel=1e-6)


def test_servo_parameters_report_a_poor_fit():
    frequency, sense, gate, current = servo_run()
    # a second pole at 30 Hz in the proportional path is not of the fitted form
    gate = gate / (1 + 1j * frequency / 30)
    assert bench.servo_parameters(frequency, sense, gate, current, 485e-12)[4] > 0.05


def test_servo_parameters_reject_positive_feedback():
    frequency, sense, gate, current = servo_run()
    with pytest.raises(MeasureError):
        bench.servo_parameters(frequency, sense, -gate, current, 485e-12)
    with pytest.raises(MeasureError):
        bench.servo_parameters(frequency, sense, gate, -current, 485e-12)


def test_mirror_and_feedback_known_answer():
    gate = {"mic_current": np.array([-15e-6 + 0j]), "out_current": np.array([-60e-6 + 0j])}
    feedback = {"feedback_current": np.array([-0.52e-6]), "feedback_drop": np.array([-0.065])}
    alpha, resistance = bench.mirror_and_feedback(gate, feedback, "t")
    assert alpha == pytest.approx(4.0)
    assert resistance == pytest.approx(125e3)
    gate["out_current"] = np.array([-30e-6 + 0j])
    assert bench.mirror_and_feedback(gate, feedback, "t")[0] == pytest.approx(2.0)


def test_mirror_and_feedback_rejects_bad_readings():
    gate = {"mic_current": np.array([-15e-6 + 0j]), "out_current": np.array([60e-6 + 0j])}
    feedback = {"feedback_current": np.array([-0.52e-6]), "feedback_drop": np.array([-0.065])}
    with pytest.raises(MeasureError):
        bench.mirror_and_feedback(gate, feedback, "t")
    gate["out_current"] = np.array([-60e-6 + 0j])
    feedback["feedback_drop"] = np.array([0.002])
    with pytest.raises(MeasureError):
        bench.mirror_and_feedback(gate, feedback, "t")
    del feedback["feedback_drop"]
    with pytest.raises(MeasureError):
        bench.mirror_and_feedback(gate, feedback, "t")


def pair(natural, damping, gain=1e5):
    frequency = np.geomspace(100, 10e6, 201)
    s = 1j * frequency / natural
    return frequency, gain / (s * s + 2 * damping * s + 1)


@pytest.mark.parametrize("natural, damping", [(150e3, 0.6), (300e3, 0.45)])
def test_core_pair_known_answer(natural, damping):
    found = bench.core_pair(*pair(natural, damping))
    assert found[0] == pytest.approx(natural, rel=0.01)
    assert found[1] == pytest.approx(damping, rel=0.02)


def test_core_pair_needs_a_corner():
    frequency = np.geomspace(100, 10e6, 201)
    with pytest.raises(MeasureError):
        bench.core_pair(frequency, np.full(len(frequency), 1e5 + 0j))


def memoryless(k2, k3, peak=0.1, level=0.57, phase=0.3):
    time = np.linspace(0, 4e-3, 8001)
    v = peak * np.cos(2 * math.pi * 1e3 * time + phase)
    return time, level + v + k2 * v ** 2 + k3 * v ** 3


@pytest.mark.parametrize("k2, k3", [(0.05, 0.8), (-0.05, -0.8), (0.1, 0.0), (0.0, -0.4)])
def test_distortion_known_answer(k2, k3):
    square, cube = bench.distortion(*memoryless(k2, k3))
    # the fundamental carries 3/4 k3 A^3, so A reads 1 + 3/4 k3 A^2 high
    scale = 1 + 0.75 * k3 * 0.01
    assert square == pytest.approx(k2 / scale ** 2, rel=1e-3, abs=1e-6)
    assert cube == pytest.approx(k3 / scale ** 3, rel=1e-3, abs=1e-6)


def test_distortion_needs_a_signal():
    time = np.linspace(0, 4e-3, 8001)
    with pytest.raises(MeasureError):
        bench.distortion(time, np.full(len(time), 0.57))


def ramp_run(peak, limit, slope=1e5, level=0.6):
    time = np.linspace(0, 2.5e-3, 1251)
    current = np.clip((time - 0.5e-3) / 2e-3, 0, None) * peak
    ideal = level + slope * current
    return time, np.clip(ideal, level - limit, level + limit)


def test_window_edge_both_ways():
    time, out = ramp_run(12e-6, 0.3)
    assert bench.window_edge(time, out, 0.5e-3, 2.5e-3, 12e-6) == pytest.approx(0.9, abs=0.01)
    time, out = ramp_run(-12e-6, 0.45)
    assert bench.window_edge(time, out, 0.5e-3, 2.5e-3, -12e-6) == pytest.approx(0.15, abs=0.01)


def test_window_edge_fails_without_a_limit():
    time, out = ramp_run(12e-6, 10.0)
    with pytest.raises(MeasureError):
        bench.window_edge(time, out, 0.5e-3, 2.5e-3, 12e-6)


def test_noise_fit_known_answer():
    frequency = np.geomspace(100, 10e3, 101)
    density = 2e-12 * np.sqrt(1 + 500 / frequency)
    white, corner = bench.noise_fit(frequency, density)
    assert white == pytest.approx(2e-12, rel=0.01)
    assert corner == pytest.approx(500, rel=0.02)
    white, corner = bench.noise_fit(frequency, 2 * density)
    assert white == pytest.approx(4e-12, rel=0.01)


def test_noise_fit_keeps_the_band_power():
    frequency = np.geomspace(100, 10e3, 101)
    density = 1e-12 * np.sqrt(1 + (300 / frequency) ** 2)
    white, corner = bench.noise_fit(frequency, density)
    fitted = white * np.sqrt(1 + corner / frequency)
    assert (bench.measure.integrated_rms(frequency, fitted, 100, 10e3)
            == pytest.approx(bench.measure.integrated_rms(frequency, density, 100, 10e3), rel=1e-3))


def test_noise_fit_steeper_than_flicker():
    frequency = np.geomspace(100, 10e3, 101)
    density = 1e-12 * np.sqrt(1 + (3000 / frequency) ** 2)
    white, corner = bench.noise_fit(frequency, density)
    assert white > 0 and corner > 0
    fitted = white * np.sqrt(1 + corner / frequency)
    assert (bench.measure.integrated_rms(frequency, fitted, 100, 10e3)
            == pytest.approx(bench.measure.integrated_rms(frequency, density, 100, 10e3), rel=1e-3))


def test_noise_fit_needs_the_band():
    frequency = np.geomspace(10e3, 100e3, 11)
    with pytest.raises(MeasureError):
        bench.noise_fit(frequency, np.full(len(frequency), 1e-12))


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.environment()
