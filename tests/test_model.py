import csv
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import simulate  # noqa: E402
from simulate import ModelError  # noqa: E402

TYPICAL = {
    "output_level_v": 0.57,
    "feedback_resistance_ohm": 125e3,
    "mirror_ratio": 4.0,
    "servo_source_transconductance_s": 70e-6,
    "servo_transconductance_s": 45e-9,
    "servo_gate_capacitance_f": 485e-12,
    "servo_integral_transconductance_s": 10e-9,
    "servo_integrator_capacitance_f": 88e-12,
    "servo_integrator_conductance_s": 0.5e-9,
    "core_natural_frequency_hz": 170e3,
    "core_damping": 0.57,
    "noise_density_a_per_rthz": 2.5e-12,
    "noise_corner_hz": 300.0,
    "second_order_per_v": 0.05,
    "third_order_per_v2": -0.1,
    "output_floor_v": 0.35,
    "output_ceiling_v": 0.95,
    "supply_gain": 0.01,
}
LINEAR = dict(TYPICAL, second_order_per_v=0.0, third_order_per_v2=0.0)


def rm(parameters, frequency):
    """|Rm0 HP LP| written out again from the equations, Ohm."""
    alpha = parameters["mirror_ratio"]
    rm0 = parameters["feedback_resistance_ohm"] * alpha / (1 + alpha)
    wc = rm0 * parameters["servo_source_transconductance_s"] * parameters["servo_transconductance_s"] \
        / parameters["servo_gate_capacitance_f"]
    wz = parameters["servo_integral_transconductance_s"] / parameters["servo_integrator_capacitance_f"]
    wl = parameters["servo_integrator_conductance_s"] / parameters["servo_integrator_capacitance_f"]
    wn = 2 * np.pi * parameters["core_natural_frequency_hz"]
    zeta = parameters["core_damping"]
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    servo = (s ** 2 + wl * s) / (s ** 2 + (wc + wl) * s + wc * (wl + wz))
    return np.abs(rm0 * servo * wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2))


def db(value):
    return 20 * np.log10(value)


def corners(parameters):
    frequency = np.logspace(0, 7, 700001)
    level = db(rm(parameters, 1e3)) - 3
    passing = np.where(db(rm(parameters, frequency)) >= level)[0]
    return frequency[passing[0]], frequency[passing[-1]]


def output_peak(parameters, peak=1e-6):
    return rm(parameters, 1e3) * peak


def write_corner(path, corner, parameters):
    path.write_text(json.dumps({"corner": corner, "parameters": parameters}))
    return str(path)


# transimpedance

def test_transimpedance_matches_equations(tmp_path):
    measured = simulate.transimpedance_db(LINEAR, tmp_path)
    assert measured == pytest.approx(db(rm(LINEAR, 1e3)), abs=0.05)
    assert measured == pytest.approx(99.97, abs=0.05)


def test_mirror_ratio_sets_midband(tmp_path):
    four = simulate.transimpedance_db(LINEAR, tmp_path)
    one = simulate.transimpedance_db(dict(LINEAR, mirror_ratio=1.0), tmp_path)
    # Rf alpha / (1 + alpha): 62.5 kOhm against 100 kOhm
    assert one - four == pytest.approx(db(0.625), abs=0.05)


def test_band_edges_match_equations(tmp_path):
    low, high = simulate.band_edges(LINEAR, tmp_path)
    expected_low, expected_high = corners(LINEAR)
    assert low == pytest.approx(expected_low, rel=0.02)
    assert high == pytest.approx(expected_high, rel=0.02)


def test_corner_search_on_known_response():
    for low, high in ((80.0, 200e3), (200.0, 30e3)):
        def excess(frequency):
            return -10 * math.log10(1 + (low / frequency) ** 4) - 10 * math.log10(1 + (frequency / high) ** 4) \
                + 10 * math.log10(2)

        found_low = simulate.find_corner(excess, *simulate.bracket(excess, low * 3, 0.5), 1e-4)
        found_high = simulate.find_corner(excess, *simulate.bracket(excess, high / 3, 2.0), 1e-4)
        assert found_low == pytest.approx(low, rel=1e-3)
        assert found_high == pytest.approx(high, rel=1e-3)


# distortion and output

def test_second_order_gives_half_k2_a(tmp_path):
    parameters = dict(LINEAR, second_order_per_v=0.2)
    expected = 100 * 0.2 * output_peak(parameters) / 2
    assert simulate.thd_pct(parameters, tmp_path, 1e-6) == pytest.approx(expected, rel=0.02)


def test_third_order_gives_analytic_hd3(tmp_path):
    parameters = dict(LINEAR, third_order_per_v2=-5.0)
    amplitude = output_peak(parameters)
    expected = 100 * 5.0 * amplitude ** 2 / 4 / (1 - 0.75 * 5.0 * amplitude ** 2)
    assert simulate.thd_pct(parameters, tmp_path, 1e-6) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("k2", [0.5, -0.5])
def test_sign_of_k2_shifts_the_mean(tmp_path, k2):
    parameters = dict(LINEAR, second_order_per_v=k2)
    time, out = simulate.tone(parameters, tmp_path, 1e3, 1e-6)
    shift = np.mean(out[:-1]) - parameters["output_level_v"]
    assert shift == pytest.approx(k2 * output_peak(parameters) ** 2 / 2, rel=0.02)


def test_supply_ripple_reaches_out(tmp_path):
    time, out = simulate.tone(LINEAR, tmp_path, 1e3, 0.0, ripple_v=10e-3, ripple_hz=1e3)
    term = simulate.fourier_term(time, out, 1e3, time[0], time[-1])
    # a sine has the Fourier term -j A
    assert term.imag == pytest.approx(-0.1e-3, rel=0.01)
    assert abs(term.real) < 1e-6


def test_output_stays_inside_its_window(tmp_path):
    parameters = dict(TYPICAL, output_ceiling_v=0.65)
    time, out = simulate.tone(parameters, tmp_path, 1e3, 10e-6)
    assert np.max(out) <= 0.65
    assert np.max(out) == pytest.approx(0.65, abs=1e-12)
    assert np.min(out) == pytest.approx(0.35, abs=1e-12)


def test_full_scale_of_second_order(tmp_path):
    parameters = dict(LINEAR, second_order_per_v=0.2)
    # 1 % of k2 A / 2 at A = 0.1 V
    assert simulate.full_scale(parameters, tmp_path) == pytest.approx(0.1 / rm(parameters, 1e3), rel=0.01)


# noise

def test_output_noise_matches_equations(tmp_path):
    out, referred = simulate.output_noise(TYPICAL, tmp_path)
    frequency = np.logspace(2, 4, 20001)
    density = TYPICAL["noise_density_a_per_rthz"]
    power = density ** 2 * (1 + TYPICAL["noise_corner_hz"] / frequency) * rm(TYPICAL, frequency) ** 2
    expected = math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)
    assert out == pytest.approx(expected, rel=0.15)
    assert referred == pytest.approx(out / rm(TYPICAL, 1e3), rel=0.01)


def test_flicker_noise_matches_equations(tmp_path):
    parameters = dict(TYPICAL, noise_corner_hz=100e3)
    out, referred = simulate.output_noise(parameters, tmp_path)
    frequency = np.logspace(2, 4, 20001)
    power = parameters["noise_density_a_per_rthz"] ** 2 * (1 + 100e3 / frequency) * rm(parameters, frequency) ** 2
    expected = math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)
    assert out == pytest.approx(expected, rel=0.15)


def test_zero_density_is_silent(tmp_path):
    parameters = dict(TYPICAL, noise_density_a_per_rthz=0.0)
    time, out = simulate.run(parameters, tmp_path, 1e3, 0.0, 1e-3, 1e-3, 4e-6)
    assert np.all(out == parameters["output_level_v"])
    time, out = simulate.run(TYPICAL, tmp_path, 1e3, 0.0, 1e-3, 1e-3, 4e-6)
    assert np.std(out) > 1e-6


def test_welch_density_of_known_signals():
    generator = np.random.default_rng(1)
    step = 1e-5
    white = 3e-6 * generator.standard_normal(200000) * math.sqrt(0.5 / step)
    frequency, density = simulate.welch_density(white, step, 4000)
    assert simulate.integrated_rms(frequency, density, 100.0, 10e3) == pytest.approx(3e-6 * math.sqrt(9900), rel=0.03)
    time = np.arange(200000) * step
    tone = 2e-3 * np.sin(2 * math.pi * 1e3 * time)
    frequency, density = simulate.welch_density(tone, step, 4000)
    assert simulate.integrated_rms(frequency, density, 100.0, 10e3) == pytest.approx(2e-3 / math.sqrt(2), rel=0.01)


# failures

def test_missing_parameter_fails(tmp_path):
    parameters = dict(TYPICAL)
    del parameters["core_damping"]
    with pytest.raises(ModelError, match="missing parameter core_damping"):
        simulate.transimpedance_db(parameters, tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown parameter"):
        simulate.transimpedance_db(dict(TYPICAL, step_s=1e-6), tmp_path)
    with pytest.raises(ModelError, match="not a finite number"):
        simulate.transimpedance_db(dict(TYPICAL, core_damping="0.57"), tmp_path)
    with pytest.raises(ModelError, match="must be positive"):
        simulate.transimpedance_db(dict(TYPICAL, servo_gate_capacitance_f=0.0), tmp_path)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text('{"corner": "typ", "parameters": {"output_level_v": 0.57,')
    with pytest.raises(ModelError, match="not JSON"):
        simulate.load_corner(str(path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "simulate.py"), "figures", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not JSON" in result.stderr
    with pytest.raises(ModelError):
        simulate.load_corner(str(tmp_path / "absent.json"))


def test_broken_output_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    with pytest.raises(ModelError, match="no samples"):
        simulate.read_samples(str(path), 1e-6, 3)
    path.write_text("1e-6 0.57\n2e-6 0.5x7\n3e-6 0.57\n")
    with pytest.raises(ModelError, match="unparsable"):
        simulate.read_samples(str(path), 1e-6, 3)
    path.write_text("1e-6 0.57\n2e-6 0.57\n")
    with pytest.raises(ModelError, match="2 rows"):
        simulate.read_samples(str(path), 1e-6, 3)
    path.write_text("1e-6 0.57\n2e-6 0.57\n4e-6 0.57\n")
    with pytest.raises(ModelError, match="apart"):
        simulate.read_samples(str(path), 1e-6, 3)


def test_failed_run_and_missing_tool_fail(tmp_path, monkeypatch):
    with pytest.raises(ModelError, match="vvp failed"):
        simulate.run(TYPICAL, tmp_path, 1e3, 0.0, 0.0, 1e-3, 1e-6)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not on the PATH"):
        simulate.run(dict(TYPICAL, supply_gain=0.02), tmp_path, 1e3, 0.0, 1e-3, 1e-3, 1e-6)


# records

def test_sweep_records_a_failed_corner(tmp_path):
    good = write_corner(tmp_path / "typ.json", "typ", TYPICAL)
    bad = tmp_path / "fast.json"
    bad.write_text("{garbled")
    target = tmp_path / "thd_sweep.csv"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "simulate.py"), "sweep", good, str(bad),
                             "--out", str(target), "--folder", str(tmp_path / "runs")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# Generated by make sweep") and "typ and fast" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    typical = [row for row in rows if row["corner"] == "typ"]
    assert len(typical) == 13 and all(row["status"] == "ok" for row in typical)
    peaks = [float(row["peak_ua"]) for row in typical]
    assert peaks[0] == pytest.approx(0.1) and peaks[-1] == pytest.approx(10) and 1.0 in peaks
    at_one = typical[peaks.index(1.0)]
    assert float(at_one["thd_pct"]) == pytest.approx(0.25, rel=0.02)
    assert float(at_one["transimpedance_db"]) == pytest.approx(db(rm(TYPICAL, 1e3)), abs=0.05)
    assert [row["status"].startswith("failed: ") for row in rows if row["corner"] == "fast"] == [True]


def test_dynamic_range_records_an_unreached_full_scale(tmp_path):
    parameters = dict(LINEAR, output_floor_v=-10.0, output_ceiling_v=10.0)
    good = write_corner(tmp_path / "linear.json", "linear", parameters)
    target = tmp_path / "dynamic_range.csv"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "simulate.py"), "dynamic-range", good,
                             "--out", str(target), "--folder", str(tmp_path / "runs")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# Generated by make dynamic-range")
    (row,) = csv.DictReader(lines[1:])
    assert row["status"] == "failed: THD stays below 1 % up to 30 uA"
    assert float(row["noise_out_uv_rms"]) > 0
