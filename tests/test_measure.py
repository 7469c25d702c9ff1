import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# tables

def test_table_reads_real_and_complex(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "out", "out", "gain"], [[1.0, 2.0], [3.0, 4.0], [-1.0, 0.5], [7.0, 8.0]])
    table = measure.read_table(str(path))
    assert table["out"][0] == 3 - 1j
    assert table["gain"][1] == 8.0


def test_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time out\n0.0 1.0\n1e-3 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time out\n0.0 1.0\n1e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# Fourier terms

def sampled(function, stop=3e-3, points=3001):
    time = np.linspace(0, stop, points)
    return time, function(time)


def test_fourier_amplitude_and_sign():
    time, signal = sampled(lambda t: 0.2 + 0.3 * np.cos(2 * math.pi * 1e3 * t) - 0.1 * np.sin(2 * math.pi * 1e3 * t))
    term = measure.fourier_term(time, signal, 1e3, 1e-3, 3e-3)
    assert term.real == pytest.approx(0.3, abs=1e-3)
    assert term.imag == pytest.approx(0.1, abs=1e-3)


def test_fourier_rejects_broken_window():
    time, signal = sampled(lambda t: np.sin(2 * math.pi * 1e3 * t))
    with pytest.raises(measure.MeasureError):
        measure.fourier_term(time, signal, 1e3, 1e-3, 2.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.fourier_term(time, signal, 1e3, 2e-3, 4e-3)


def test_thd_known_harmonics():
    def wave(t):
        w = 2 * math.pi * 1e3 * t
        return np.sin(w) + 0.01 * np.sin(2 * w) + 0.005 * np.cos(3 * w)
    time, signal = sampled(wave, points=30001)
    assert measure.thd_percent(time, signal, 1e3, 1e-3, 3e-3) == pytest.approx(math.hypot(1, 0.5), rel=1e-2)


# frequency responses

def bandpass(frequency, low, high):
    s = 1j * frequency
    return (s / low) / ((1 + s / low) * (1 + s / high))


def exact_corners(low, high):
    fine = np.logspace(0, 7, 700001)
    magnitude = 20 * np.log10(np.abs(bandpass(fine, low, high)))
    level = 20 * np.log10(abs(bandpass(np.array([1e3]), low, high)[0])) - 3
    inside = fine[magnitude >= level]
    return inside[0], inside[-1]


def test_band_edges_known_bandpass():
    frequency = np.logspace(0, 6, 241)
    magnitude = 20 * np.log10(np.abs(bandpass(frequency, 50.0, 40e3)))
    reference, low, high = measure.band_edges(frequency, magnitude)
    want_low, want_high = exact_corners(50.0, 40e3)
    assert low == pytest.approx(want_low, rel=0.02)
    assert high == pytest.approx(want_high, rel=0.02)
    assert reference == pytest.approx(20 * math.log10(abs(bandpass(np.array([1e3]), 50.0, 40e3)[0])), abs=0.01)


def test_band_edges_missing_corner_fails():
    frequency = np.logspace(2, 6, 161)
    magnitude = 20 * np.log10(np.abs(bandpass(frequency, 50.0, 40e3)))
    with pytest.raises(measure.MeasureError):
        measure.band_edges(frequency, magnitude)


def test_integrated_white_and_pink():
    frequency = np.logspace(1, 5, 401)
    white = np.full_like(frequency, 1e-12)
    assert measure.integrated_rms(frequency, white, 100, 10e3) == pytest.approx(1e-12 * math.sqrt(9900), rel=1e-3)
    pink = 1e-12 * np.sqrt(1e3 / frequency)
    assert measure.integrated_rms(frequency, pink, 100, 10e3) == pytest.approx(1e-12 * math.sqrt(1e3 * math.log(100)), rel=1e-3)


def test_integrated_band_outside_fails():
    frequency = np.logspace(3, 5, 201)
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms(frequency, np.ones_like(frequency), 100, 10e3)


@pytest.mark.parametrize("peak_at", [300.0, 5e3])
def test_worst_ratio_in_both_orders(peak_at):
    frequency = np.logspace(1, 5, 401)
    wanted = np.ones_like(frequency) * 2.0
    unwanted = 0.002 + 0.198 * np.exp(-((np.log10(frequency) - math.log10(peak_at)) / 0.05) ** 2)
    assert measure.worst_ratio_db(frequency, wanted, unwanted, 100, 10e3) == pytest.approx(20.0, abs=0.05)


# loop gain

def probe_runs(frequency, gain, source_resistance, load):
    """Probe results of a loop: VCVS of gain -A with output resistance Ro driving load Zl."""
    voltage_run = -1 / (1 + gain + source_resistance / load)
    node = 1 / (1 / load + (1 + gain) / source_resistance)
    current_run = -(1 + gain) / source_resistance * node
    return voltage_run, current_run


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_loop_gain_matches_return_ratio():
    frequency = np.logspace(1, 7, 61)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    load = 1 / (1 / 50e3 + 1j * 2 * math.pi * frequency * 2e-12)
    voltage_run, current_run = probe_runs(frequency, gain, 20e3, load)
    expected = gain * load / (20e3 + load)
    assert np.allclose(measure.loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_phase_margin_two_pole():
    frequency = np.logspace(1, 8, 1401)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    crossover, margin = measure.phase_margin(frequency, gain)
    # exact: |T| = 1 solved by bisection
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid, 1000, 1e3, 1e6)) > 1 else (lo, mid)
    exact = 180 + math.degrees(-math.atan(lo / 1e3) - math.atan(lo / 1e6))
    assert crossover == pytest.approx(lo, rel=1e-2)
    assert margin == pytest.approx(exact, abs=0.5)


def test_phase_margin_sign_of_feedback():
    frequency = np.logspace(1, 8, 1401)
    negative = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))[1]
    positive = measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))[1]
    assert negative > 45
    assert positive < -45


def test_phase_margin_needs_crossing():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_exponential(sign):
    time = np.linspace(0, 10e-3, 100001)
    signal = 0.57 + sign * 0.2 * np.exp(-time / 1e-3)
    settled = measure.settle_time(time, signal, 0.57, 0.01)
    assert settled == pytest.approx(1e-3 * math.log(20), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_between_coarse_steps(sign):
    # 1 ms steps on a 5 ms exponential: linear interpolation is within 30 us
    time = np.arange(0, 60e-3, 1e-3)
    signal = 0.57 + sign * 0.2 * np.exp(-time / 5e-3)
    settled = measure.settle_time(time, signal, 0.57, 0.01)
    assert settled == pytest.approx(5e-3 * math.log(20), abs=30e-6)


def test_settle_time_never():
    time = np.linspace(0, 10e-3, 101)
    assert measure.settle_time(time, np.full_like(time, 0.3), 0.57, 0.01) == pytest.approx(10e-3)


def test_time_average_uneven_steps():
    time = np.array([0.0, 1e-3, 1.5e-3, 4e-3])
    signal = 2 * time
    assert measure.time_average(time, signal, 1e-3, 4e-3) == pytest.approx(5e-3)


# whole benches from files

def run_cli(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                          env=environment, capture_output=True, text=True)


def test_cli_function_known_transimpedance(tmp_path):
    time = np.linspace(0, 5e-3, 5001)
    jfet = 10e-6 + 0.5e-6 * np.sin(2 * math.pi * 1e3 * time)
    out = 0.57 + 0.05 * np.sin(2 * math.pi * 1e3 * time)
    write_table(tmp_path / "function.txt", ["time", "out", "jfet", "tstop"], [time, out, jfet, np.full_like(time, 5e-3)])
    result = run_cli("function", tmp_path)
    assert result.returncode == 0
    assert "transimpedance_db = 100" in result.stdout


def test_cli_cut_short_run_fails(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    jfet = 10e-6 + 0.5e-6 * np.sin(2 * math.pi * 1e3 * time)
    out = 0.57 + 0.05 * np.sin(2 * math.pi * 1e3 * time)
    write_table(tmp_path / "function.txt", ["time", "out", "jfet", "tstop"], [time, out, jfet, np.full_like(time, 12e-3)])
    result = run_cli("function", tmp_path)
    assert result.returncode == 1


def test_cli_core_ac_reads_1khz(tmp_path):
    # a one-pole response of 1e5 V/A at 20 kHz: 100 dB at 1 kHz, less 0.0108 dB
    frequency = np.logspace(2, 4, 81)
    out = 1e5 / np.sqrt(1 + (frequency / 20e3) ** 2)
    write_table(tmp_path / "core_ac.txt", ["frequency", "out"], [frequency, out])
    result = run_cli("core_ac", tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("transimpedance_db =")[1].split()[0])
    assert value == pytest.approx(100.0 - 0.0108, abs=2e-3)


def test_cli_core_ac_missing_input_fails(tmp_path):
    result = run_cli("core_ac", tmp_path)
    assert result.returncode == 1


def test_cli_missing_input_fails(tmp_path):
    result = run_cli("function", tmp_path)
    assert result.returncode == 1
    assert "transimpedance_db" not in result.stdout


def mode_pulse(time, start, end, high=1.2):
    return np.where((time >= start) & (time < end), high, 0.0)


def write_startup(path, time, out, mic, final, origin, stop, acquire, bypass, extra=None, vref=None, tail=None,
                  tail_idle=3e-9, fine_end=None, leave_out=()):
    vref = np.full_like(time, final) if vref is None else vref
    tail = np.full_like(time, tail_idle) if tail is None else tail
    fine_end = stop if fine_end is None else fine_end
    names = ["time", "out", "mic", "vref", "tail", "out_op", "tail_op", "origin", "fine_end", "tstop", "acquire",
             "bypass"]
    columns = [time, out, mic, vref, tail, np.full_like(time, final), np.full_like(time, tail_idle),
               np.full_like(time, origin), np.full_like(time, fine_end), np.full_like(time, stop), acquire, bypass]
    for name, values in (extra or {}).items():
        names.append(name)
        columns.append(values)
    kept = [k for k, name in enumerate(names) if name not in leave_out]
    write_table(path, [names[k] for k in kept], [columns[k] for k in kept])


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cli_startup_dead_state_fails(tmp_path):
    time = np.linspace(0, 60e-3, 6001)
    out = np.full_like(time, 0.28)
    mic = np.full_like(time, 0.03)
    write_startup(tmp_path / "startup.txt", time, out, mic, 0.28, 0.0, 60e-3,
                  mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3.5e-3))
    result = run_cli("startup", tmp_path)
    assert result.returncode == 0
    assert "settle_ms = 60" in result.stdout


def test_cli_startup_reports_mode_ends(tmp_path):
    time = np.linspace(0, 60e-3, 60001)
    out = 0.57 + 0.2 * np.exp(-time / 2e-3)
    write_startup(tmp_path / "startup.txt", time, out, np.full_like(time, 0.64), 0.57, 0.0, 60e-3,
                  mode_pulse(time, 0.5e-3, 5.2e-3), mode_pulse(time, 0.5e-3, 3.4e-3))
    result = run_cli("startup", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ms"]) == pytest.approx(2 * math.log(20), rel=1e-2)
    assert float(figures["acquire_end_ms"]) == pytest.approx(5.2, abs=0.01)
    assert float(figures["bypass_end_ms"]) == pytest.approx(3.4, abs=0.01)


def test_cli_startup_short_run_fails(tmp_path):
    time = np.linspace(0, 40e-3, 4001)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  40e-3, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3))
    assert run_cli("startup", tmp_path).returncode == 1


@pytest.mark.parametrize("late", ["acquire", "bypass"])
def test_cli_startup_ends_too_soon_after_a_mode_change(tmp_path, late):
    time = np.linspace(0, 60e-3, 6001)
    modes = {"acquire": mode_pulse(time, 0.5e-3, 5e-3), "bypass": mode_pulse(time, 0.5e-3, 3e-3)}
    modes[late] = mode_pulse(time, 0.5e-3, 45e-3)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  60e-3, modes["acquire"], modes["bypass"])
    result = run_cli("startup", tmp_path)
    assert result.returncode == 1
    assert "after the last mode change" in result.stderr


def test_cli_startup_mode_still_on_fails(tmp_path):
    time = np.linspace(0, 60e-3, 6001)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  60e-3, mode_pulse(time, 0.5e-3, 1.0), mode_pulse(time, 0.5e-3, 3e-3))
    assert run_cli("startup", tmp_path).returncode == 1


def test_cli_startup_without_mode_columns_fails(tmp_path):
    time = np.linspace(0, 60e-3, 6001)
    write_table(tmp_path / "startup.txt", ["time", "out", "mic", "out_op", "origin", "tstop"],
                [time, np.full_like(time, 0.57), np.full_like(time, 0.64), np.full_like(time, 0.57),
                 np.zeros_like(time), np.full_like(time, 60e-3)])
    assert run_cli("startup", tmp_path).returncode == 1


def test_cli_restart_settles_from_the_rising_edge(tmp_path):
    time = np.linspace(0, 60e-3, 60001)
    on = time >= 3e-3
    out = np.where(on, 0.57 + 0.2 * np.exp(-(time - 3e-3) / 1e-3), 0.0)
    mic = np.where(on, 0.64, 0.0)
    supply = np.where((time > 1e-3) & (time < 3e-3), 8e-9, 14e-6)
    tail = np.where(on, 3e-9 * (1 + 24 * np.exp(-(time - 3e-3) / 2e-3)), 0.0)
    write_startup(tmp_path / "restart.txt", time, out, mic, 0.57, 3e-3, 60e-3,
                  mode_pulse(time, 3e-3, 8e-3), mode_pulse(time, 3e-3, 6e-3), {"supply": supply}, tail=tail)
    figures = figures_of(run_cli("restart", tmp_path))
    assert figures["settle_ms"] == pytest.approx(math.log(20), rel=1e-2)
    assert figures["acquire_end_ms"] == pytest.approx(5.0, abs=0.01)
    assert figures["off_current_na"] == pytest.approx(8.0, rel=1e-2)
    assert figures["release_ms"] == pytest.approx(2 * math.log(96), rel=1e-3)


# start-up: settling to vref, the tail's release

@pytest.mark.parametrize("offset, later", [(8e-3, "op"), (-8e-3, "vref")])
def test_cli_startup_settles_to_the_later_of_op_and_vref(tmp_path, offset, later):
    # out decays as 0.2 exp(-t / 2 ms) onto out_op, vref ends offset from it
    time = np.linspace(0, 80e-3, 80001)
    out = 0.57 + 0.2 * np.exp(-time / 2e-3)
    vref = (0.57 + offset) * np.minimum(1, time / 1e-3)
    write_startup(tmp_path / "startup.txt", time, out, np.full_like(time, 0.64), 0.57, 0.0, 80e-3,
                  mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3), vref=vref)
    figures = figures_of(run_cli("startup", tmp_path))
    to_op = 2 * math.log(0.2 / 10e-3)
    to_vref = 2 * math.log(0.2 / (15e-3 + offset))
    assert figures["settle_op_ms"] == pytest.approx(to_op, rel=1e-3)
    assert figures["settle_vref_ms"] == pytest.approx(to_vref, rel=1e-3)
    assert figures["settle_ms"] == pytest.approx(to_op if later == "op" else to_vref, rel=1e-3)


def test_cli_startup_collapsed_mic_settles_at_the_end(tmp_path):
    time = np.linspace(0, 80e-3, 8001)
    write_startup(tmp_path / "startup_slow.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.4), 0.57,
                  50e-3, 80e-3, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3))
    figures = figures_of(run_cli("startup_slow", tmp_path))
    assert figures["settle_ms"] == pytest.approx(30.0)
    assert figures["settle_op_ms"] == pytest.approx(30.0)
    assert figures["settle_vref_ms"] == pytest.approx(30.0)


def decaying_tail(time, origin, idle=3e-9, excess=24.0, constant=20e-3):
    return np.where(time >= origin, idle * (1 + excess * np.exp(-(time - origin) / constant)), 0.0)


@pytest.mark.parametrize("bench, origin, stop", [("startup", 0.0, 176e-3), ("startup_slow", 50e-3, 225e-3)])
def test_cli_startup_release_of_a_decaying_tail(tmp_path, bench, origin, stop):
    # 24 times the idle excess falls to a quarter after 20 ms * ln 96 = 91.3 ms
    time = np.linspace(0, stop, int(round(stop / 10e-6)) + 1)
    tail = decaying_tail(time, origin)
    write_startup(tmp_path / f"{bench}.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, origin,
                  stop, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3), tail=tail)
    figures = figures_of(run_cli(bench, tmp_path))
    assert figures["release_ms"] == pytest.approx(20 * math.log(96), abs=0.01)
    assert figures["tail_end_ratio"] == pytest.approx(1 + 24 * math.exp(-(stop - origin) / 20e-3), rel=1e-4)


@pytest.mark.parametrize("bench, origin, stop", [("startup", 0.0, 176e-3), ("startup_slow", 50e-3, 225e-3)])
def test_cli_startup_tail_that_never_returns_gives_the_run(tmp_path, bench, origin, stop):
    time = np.linspace(0, stop, 17601)
    tail = np.where(time >= origin, 3 * 3e-9, 3e-9)
    write_startup(tmp_path / f"{bench}.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, origin,
                  stop, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3), tail=tail)
    figures = figures_of(run_cli(bench, tmp_path))
    assert figures["release_ms"] == pytest.approx((stop - origin) * 1e3)
    assert figures["tail_end_ratio"] == pytest.approx(3.0)


def test_cli_startup_release_too_near_the_end_counts_as_none(tmp_path):
    # released at 160 ms, 16 ms before the end, and at 150 ms, 26 ms before it
    time = np.linspace(0, 176e-3, 17601)
    for at, expected in ((160e-3, 176.0), (150e-3, 150.0)):
        tail = decaying_tail(time, 0.0, constant=at / math.log(96))
        write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                      176e-3, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3), tail=tail)
        result = run_cli("startup", tmp_path)
        assert result.returncode == 0, result.stderr
        assert figures_of(result)["release_ms"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("late", ["acquire", "bypass"])
def test_cli_startup_mode_change_after_the_fine_steps_fails(tmp_path, late):
    time = np.linspace(0, 80e-3, 8001)
    modes = {"acquire": mode_pulse(time, 0.5e-3, 5e-3), "bypass": mode_pulse(time, 0.5e-3, 3e-3)}
    modes[late] = mode_pulse(time, 0.5e-3, 14e-3)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  80e-3, modes["acquire"], modes["bypass"], fine_end=12e-3)
    result = run_cli("startup", tmp_path)
    assert result.returncode == 1
    assert "after the fine steps" in result.stderr


@pytest.mark.parametrize("missing", ["vref", "tail", "tail_op", "fine_end"])
def test_cli_startup_without_a_new_column_fails(tmp_path, missing):
    time = np.linspace(0, 80e-3, 8001)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  80e-3, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3), leave_out=(missing,))
    result = run_cli("startup", tmp_path)
    assert result.returncode == 1
    assert "release_ms" not in result.stdout


@pytest.mark.parametrize("idle", [0.0, -3e-9])
def test_cli_startup_without_an_idle_tail_fails(tmp_path, idle):
    time = np.linspace(0, 80e-3, 8001)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.57), np.full_like(time, 0.64), 0.57, 0.0,
                  80e-3, mode_pulse(time, 0.5e-3, 5e-3), mode_pulse(time, 0.5e-3, 3e-3),
                  tail=np.full_like(time, 3e-9), tail_idle=idle)
    assert run_cli("startup", tmp_path).returncode == 1


def test_stays_below_interpolates_the_last_crossing():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3])
    signal = np.array([2.0, 0.5, 2.0, 1.5, 1.0])
    assert measure.stays_below(time, signal, 1.25) == pytest.approx(3.5e-3)


# mode changes

def test_mode_end_interpolates_the_last_fall():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 1.2, 0.3])
    assert measure.mode_end(time, signal) == pytest.approx(4e-3 + 0.6 / 0.9 * 1e-3)


def test_mode_end_never_high_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.mode_end(time, np.zeros_like(time))


# servo zero

def servo_loop(frequency, zero, gain=2 * math.pi * 85, leaks=(0.85, 0.38), far=150e3):
    """Type-2 loop with leaky integrators and a far pole: gain (s + w_z) / ((s + w_1)(s + w_2)(1 + s / w_p))."""
    s = 2j * math.pi * frequency
    first, second = (2 * math.pi * leak for leak in leaks)
    return gain * (s + 2 * math.pi * zero) / ((s + first) * (s + second) * (1 + s / (2 * math.pi * far)))


@pytest.mark.parametrize("zero", [9.0, 18.0, 36.0])
def test_loop_zero_known_answer(zero):
    frequency = np.logspace(-1, 8, 181)
    gain = servo_loop(frequency, zero)
    crossover, _ = measure.phase_margin(frequency, gain)
    assert 50 < crossover < 150
    assert measure.loop_zero(frequency, gain, crossover) == pytest.approx(zero, rel=0.02)


@pytest.mark.parametrize("leaks", [(0.85, 0.38), (0.38, 0.85), (3.5, 0.1)])
def test_loop_zero_with_either_leak_larger(leaks):
    frequency = np.logspace(-1, 8, 181)
    gain = servo_loop(frequency, 18.0, leaks=leaks)
    crossover, _ = measure.phase_margin(frequency, gain)
    assert measure.loop_zero(frequency, gain, crossover) == pytest.approx(18.0, rel=0.02)


def test_loop_zero_in_the_right_half_plane_fails():
    frequency = np.logspace(-1, 8, 181)
    s = 2j * math.pi * frequency
    gain = 2 * math.pi * 85 * (s - 2 * math.pi * 18.0) / ((s + 2 * math.pi * 0.85) * (s + 2 * math.pi * 0.38))
    with pytest.raises(measure.MeasureError):
        measure.loop_zero(frequency, gain, 87.0)


def test_loop_zero_of_a_flat_gain_fails():
    frequency = np.logspace(-1, 8, 181)
    with pytest.raises(measure.MeasureError):
        measure.loop_zero(frequency, np.full(frequency.shape, 10.0 + 0j), 87.0)


def test_loop_zero_needs_points_below_the_crossover():
    frequency = np.logspace(-1, 8, 46)
    gain = servo_loop(frequency, 18.0)
    with pytest.raises(measure.MeasureError):
        measure.loop_zero(frequency, gain, 87.0)


def test_loop_zero_of_another_form_fails():
    # a third integrator below the crossover is not the servo's loop
    frequency = np.logspace(-1, 8, 181)
    gain = servo_loop(frequency, 18.0) * 30.0 / (2j * math.pi * frequency)
    with pytest.raises(measure.MeasureError):
        measure.loop_zero(frequency, gain, 87.0)


def write_loop(path, frequency, gain):
    voltage_run, current_run = probe_runs(frequency, gain, 1e3, 1e9)
    write_table(path, ["frequency", "v1", "v1", "i2", "i2"],
                [frequency, voltage_run.real, voltage_run.imag, current_run.real, current_run.imag])


def write_stability(folder, zero=18.0):
    frequency = np.logspace(-1, 8, 181)
    write_loop(folder / "loop_fb.txt", frequency, two_pole(frequency, 1000, 1e3, 1e6))
    write_loop(folder / "loop_y.txt", frequency, two_pole(frequency, 300, 1e3, 3e5))
    write_loop(folder / "loop_sense.txt", frequency, servo_loop(frequency, zero))


@pytest.mark.parametrize("zero", [9.0, 18.0])
def test_cli_stability_prints_the_servo_zero(tmp_path, zero):
    write_stability(tmp_path, zero)
    figures = figures_of(run_cli("stability", tmp_path))
    assert figures["servo_zero_hz"] == pytest.approx(zero, rel=0.02)
    assert figures["servo_zero_ratio"] == pytest.approx(zero / figures["sense_crossover_hz"], rel=0.02)
    assert 0.05 < figures["servo_zero_ratio"] < 0.3


def test_cli_stability_without_the_servo_probe_fails(tmp_path):
    write_stability(tmp_path)
    text = (tmp_path / "loop_sense.txt").read_text().splitlines()
    (tmp_path / "loop_sense.txt").write_text("frequency v1 v1\n" + "\n".join(" ".join(line.split()[:3]) for line in text[1:]))
    result = run_cli("stability", tmp_path)
    assert result.returncode == 1
    assert "servo_zero_hz" not in result.stdout


def test_cli_stability_garbled_table_fails(tmp_path):
    write_stability(tmp_path)
    lines = (tmp_path / "loop_sense.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "loop_sense.txt").write_text("\n".join(lines) + "\n")
    assert run_cli("stability", tmp_path).returncode == 1


# drain headroom

def headroom_table(values, time=None):
    table = {f"vds_{group}": np.atleast_1d(np.asarray(vds, dtype=float)) for group, vds in values.items()}
    if time is not None:
        table["time"] = time
    return table


@pytest.mark.parametrize("order", [(0.31, 0.25), (0.25, 0.31)])
def test_headroom_takes_the_least_in_both_orders(order):
    values = {"m2": np.array(order), "m3": np.array([0.40, 0.40]), "load": np.array([0.22, 0.30])}
    figures = measure.drain_headroom(headroom_table(values), "t")
    assert figures["headroom_m2_mv"] == pytest.approx(250.0)
    assert figures["headroom_m3_mv"] == pytest.approx(400.0)
    assert figures["headroom_load_mv"] == pytest.approx(220.0)


def test_headroom_of_a_pmos_magnitude():
    values = {"m2": [0.3], "m3": [0.3], "load": [-0.21]}
    figures = measure.drain_headroom(headroom_table(values), "t")
    assert figures["headroom_load_mv"] == pytest.approx(210.0)


def test_headroom_only_inside_the_window():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3])
    values = {"m2": np.array([0.10, 0.30, 0.26, 0.30]), "m3": np.full(4, 0.3), "load": np.full(4, 0.3)}
    figures = measure.drain_headroom(headroom_table(values, time), "t", start=1.5e-3)
    assert figures["headroom_m2_mv"] == pytest.approx(260.0)


def test_headroom_needs_every_group():
    with pytest.raises(measure.MeasureError):
        measure.drain_headroom(headroom_table({"m2": [0.3], "m3": [0.3]}), "t")


# noise sources

def write_raw(path, names, data, binary=True):
    points, count = data.shape
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row_index, row in enumerate(data):
                handle.write(f" {row_index}".encode())
                for value in row:
                    handle.write(f"\t{value:.15e}\n".encode())


def noise_plot(order=("bias", "core")):
    """Known sources behind a flat 100 kOhm transimpedance, white from 100 Hz to 10 kHz."""
    frequency = np.logspace(2, 4, 81)
    gain = 1e5
    density = {"bias": 2e-12, "core": 1e-12}
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, None, None]
    sources = {
        "bias": ["onoise_n.xdut.xbias.xmmaster.nsg13_lv_pmos", "onoise_n.xdut.xbias.xmmaster.nsg13_lv_pmos_flicker"],
        "core": ["onoise_n.xdut.xcore.xfvf.xm1.nsg13_lv_pmos", "onoise_n.xdut.xcore.xfvf.xm1.nsg13_lv_pmos_idid"],
    }
    total = np.zeros_like(frequency)
    for key in order:
        whole, part = sources[key]
        names += [whole, part]
        columns += [np.full_like(frequency, density[key] * gain), np.full_like(frequency, 0.6 * density[key] * gain)]
        total += (density[key] * gain) ** 2
    names.append("onoise_ren")
    columns.append(np.full_like(frequency, 1e-15 * gain))
    total += (1e-15 * gain) ** 2
    columns[1] = np.sqrt(total) / gain
    columns[2] = np.sqrt(total)
    return names, np.column_stack(columns)


@pytest.mark.parametrize("order", [("bias", "core"), ("core", "bias")])
def test_noise_shares_known_sources(order):
    names, data = noise_plot(order)
    devices, blocks = measure.noise_shares(names, data)
    band = math.sqrt(9900)
    assert blocks["bias_gen"] == pytest.approx(2e-12 * band, rel=1e-3)
    assert blocks["core"] == pytest.approx(1e-12 * band, rel=1e-3)
    assert devices["xdut.xbias.xmmaster"] == pytest.approx(2e-12 * band, rel=1e-3)
    assert blocks["bench"] == pytest.approx(1e-15 * band, rel=1e-3)
    assert "dc_servo" not in blocks


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    names, data = noise_plot()
    write_raw(tmp_path / "n.raw", names, data, binary)
    read_names, read_data = measure.read_raw(str(tmp_path / "n.raw"))
    assert read_names == names
    assert np.allclose(read_data, data, rtol=1e-12)


def test_raw_cut_short_fails(tmp_path):
    names, data = noise_plot()
    write_raw(tmp_path / "n.raw", names, data)
    blob = (tmp_path / "n.raw").read_bytes()
    (tmp_path / "n.raw").write_bytes(blob[:-16])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "n.raw"))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "absent.raw"))


def test_cli_noise_prints_block_shares(tmp_path):
    names, data = noise_plot(("core", "bias"))
    write_raw(tmp_path / "noise_sources.raw", names, data)
    frequency = data[:, 0]
    write_table(tmp_path / "noise.txt", ["frequency", "inoise"], [frequency, data[:, 1]])
    result = run_cli("noise", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["input_noise_pa"]) == pytest.approx(math.sqrt(5) * math.sqrt(9900), rel=1e-3)
    assert float(figures["bias_gen_pa"]) == pytest.approx(2 * math.sqrt(9900), rel=1e-3)
    assert list(figures).index("source_xbias_xmmaster_pa") < list(figures).index("source_xcore_xfvf_xm1_pa")


def test_cli_noise_without_sources_fails(tmp_path):
    frequency = np.logspace(2, 4, 81)
    write_table(tmp_path / "noise.txt", ["frequency", "inoise"], [frequency, np.full_like(frequency, 1e-12)])
    assert run_cli("noise", tmp_path).returncode == 1


# overload

BURST = (3e-3, 13e-3)


def write_overload(path, out=None, mic=None, vb_fvf=None, stop=113e-3, run_to=None, leave_out=(), step=10e-6):
    """A burst from 3 to 13 ms. Each signal is a function of time, idle when not given."""
    time = np.arange(0, (run_to or stop) + step / 2, step)
    columns = {
        "out": out(time) if out else np.full_like(time, 0.57),
        "mic": mic(time) if mic else np.full_like(time, 0.66),
        "vb_fvf": vb_fvf(time) if vb_fvf else np.full_like(time, 0.25),
        "burst_start": np.full_like(time, BURST[0]),
        "burst_end": np.full_like(time, BURST[1]),
        "tstop": np.full_like(time, stop),
    }
    names = ["time"] + [name for name in columns if name not in leave_out]
    write_table(path, names, [time] + [columns[name] for name in names[1:]])


def swinging_out(excursion, constant=5e-3):
    """Clipped swings through the burst, then an exponential return of `excursion` onto 0.57."""
    def out(time):
        burst = (time >= BURST[0]) & (time < BURST[1])
        after = time >= BURST[1]
        value = np.full_like(time, 0.57)
        value[burst] = 0.57 + 0.4 * np.sign(np.sin(2 * math.pi * 1e3 * (time[burst] - BURST[0])))
        value[after] = 0.57 + excursion * np.exp(-(time[after] - BURST[1]) / constant)
        return value
    return out


@pytest.mark.parametrize("excursion", [-0.3, 0.3])
def test_cli_overload_known_recovery(tmp_path, excursion):
    write_overload(tmp_path / "overload.txt", out=swinging_out(excursion))
    figures = figures_of(run_cli("overload", tmp_path))
    assert figures["recovery_ms"] == pytest.approx(5 * math.log(30), rel=1e-3)
    assert figures["out_idle_v"] == pytest.approx(0.57, abs=1e-9)
    assert "recovered" not in figures


def test_cli_overload_recovery_scales_with_the_return(tmp_path):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3, constant=10e-3))
    assert figures_of(run_cli("overload", tmp_path))["recovery_ms"] == pytest.approx(10 * math.log(30), rel=1e-3)


def test_cli_overload_within_the_band_throughout(tmp_path):
    write_overload(tmp_path / "overload.txt", out=lambda time: 0.57 + 5e-3 * np.sin(2 * math.pi * 1e3 * time))
    assert figures_of(run_cli("overload", tmp_path))["recovery_ms"] == pytest.approx(0.0, abs=1e-9)


def test_cli_overload_idle_from_the_millisecond_before_the_burst(tmp_path):
    # out sits at 0.50 until 2 ms and at 0.57 through the burst, then 5 mV off it, inside the band
    def out(time):
        return np.where(time < 2e-3, 0.50, np.where(time < BURST[1], 0.57, 0.575))
    write_overload(tmp_path / "overload.txt", out=out)
    figures = figures_of(run_cli("overload", tmp_path))
    assert figures["out_idle_v"] == pytest.approx(0.57, abs=1e-9)
    assert figures["recovery_ms"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [45e-3, -45e-3])
def test_cli_overload_sign_of_the_vb_fvf_shift(tmp_path, shift):
    def vb_fvf(time):
        return 0.25 + shift * np.clip((time - BURST[0]) / (BURST[1] - BURST[0]), 0, 1)
    write_overload(tmp_path / "overload.txt", out=swinging_out(0.2), vb_fvf=vb_fvf)
    figures = figures_of(run_cli("overload", tmp_path))
    assert figures["vb_fvf_shift_mv"] == pytest.approx(shift * 1e3, rel=1e-6)
    assert figures["vb_fvf_peak_shift_mv"] == pytest.approx(shift * 1e3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(30e-3, -45e-3), (-30e-3, 45e-3), (-45e-3, 30e-3)])
def test_cli_overload_vb_fvf_peak_in_both_orders(tmp_path, first, second):
    # two excursions after the burst that settle back to 10 mV above idle
    def vb_fvf(time):
        value = np.full_like(time, 0.25)
        value[time >= BURST[1]] = 0.26
        value[(time >= 20e-3) & (time < 25e-3)] = 0.25 + first
        value[(time >= 40e-3) & (time < 45e-3)] = 0.25 + second
        return value
    write_overload(tmp_path / "overload.txt", out=swinging_out(0.2), vb_fvf=vb_fvf)
    figures = figures_of(run_cli("overload", tmp_path))
    larger = first if abs(first) > abs(second) else second
    assert figures["vb_fvf_peak_shift_mv"] == pytest.approx(larger * 1e3, rel=1e-6)
    assert figures["vb_fvf_shift_mv"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("during, after", [(0.30, 0.45), (0.45, 0.30)])
def test_cli_overload_least_mic_in_both_orders(tmp_path, during, after):
    def mic(time):
        value = np.full_like(time, 0.66)
        value[(time >= 5e-3) & (time < 6e-3)] = during
        value[(time >= 30e-3) & (time < 31e-3)] = after
        return value
    write_overload(tmp_path / "overload.txt", out=swinging_out(0.2), mic=mic)
    assert figures_of(run_cli("overload", tmp_path))["mic_min_v"] == pytest.approx(0.30)


def test_cli_overload_not_back_at_the_end_fails(tmp_path):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3, constant=50e-3))
    result = run_cli("overload", tmp_path)
    assert result.returncode == 1
    assert "recovery_ms" not in result.stdout


def test_cli_overload_back_too_near_the_end_fails(tmp_path):
    # runs to 53 ms: back at 13 + 5 ln 30 = 30 ms is held 23 ms, at 13 + 9.5 ln 30 = 45.3 ms only 7.7 ms
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3), stop=53e-3)
    assert figures_of(run_cli("overload", tmp_path))["recovery_ms"] == pytest.approx(5 * math.log(30), rel=1e-3)
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3, constant=9.5e-3), stop=53e-3)
    result = run_cli("overload", tmp_path)
    assert result.returncode == 1
    assert "before the end of the run" in result.stderr


def test_cli_overload_long_reports_a_loop_that_stays_away(tmp_path):
    write_overload(tmp_path / "overload_long.txt", out=swinging_out(-0.3, constant=50e-3))
    figures = figures_of(run_cli("overload_long", tmp_path))
    assert figures["recovered"] == 0
    assert figures["recovery_ms"] == pytest.approx(100.0, rel=1e-6)
    write_overload(tmp_path / "overload_long.txt", out=swinging_out(-0.3))
    figures = figures_of(run_cli("overload_long", tmp_path))
    assert figures["recovered"] == 1
    assert figures["recovery_ms"] == pytest.approx(5 * math.log(30), rel=1e-3)


def test_cli_overload_cut_short_fails(tmp_path):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3), run_to=80e-3)
    assert run_cli("overload", tmp_path).returncode == 1


def test_cli_overload_too_little_run_after_the_burst_fails(tmp_path):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3, constant=1e-3), stop=50e-3)
    result = run_cli("overload", tmp_path)
    assert result.returncode == 1
    assert "after the burst" in result.stderr


@pytest.mark.parametrize("missing", ["out", "mic", "vb_fvf", "burst_start", "burst_end", "tstop"])
def test_cli_overload_without_a_column_fails(tmp_path, missing):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3), leave_out=(missing,))
    result = run_cli("overload", tmp_path)
    assert result.returncode == 1
    assert "recovery_ms" not in result.stdout


def test_cli_overload_garbled_table_fails(tmp_path):
    write_overload(tmp_path / "overload.txt", out=swinging_out(-0.3))
    lines = (tmp_path / "overload.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "overload.txt").write_text("\n".join(lines) + "\n")
    assert run_cli("overload", tmp_path).returncode == 1


def test_cli_overload_missing_table_fails(tmp_path):
    assert run_cli("overload", tmp_path).returncode == 1


# shorted microphone

SHORT = (3e-3, 63e-3, 63.1e-3)


def write_short(path, supply=None, out=None, mic=None, stop=103.1e-3, run_to=None, leave_out=(), step=10e-6):
    """A short from 3 to 63 ms, released at 63.1 ms. Each signal is a function of time."""
    time = np.arange(0, (run_to or stop) + step / 2, step)
    shorted = (time >= SHORT[0] + 0.1e-3) & (time <= SHORT[1])
    columns = {
        "out": out(time) if out else np.where(shorted, 0.23, 0.57),
        "mic": mic(time) if mic else np.where(shorted, 50e-6, 0.66),
        "supply": supply(time) if supply else np.where(shorted, 50e-6, 20e-6),
        "short_start": np.full_like(time, SHORT[0]),
        "short_end": np.full_like(time, SHORT[1]),
        "release": np.full_like(time, SHORT[2]),
        "tstop": np.full_like(time, stop),
    }
    names = ["time"] + [name for name in columns if name not in leave_out]
    write_table(path, names, [time] + [columns[name] for name in names[1:]])


def returning_out(excursion=-0.3, constant=5e-3):
    def out(time):
        after = time >= SHORT[2]
        value = np.where((time >= SHORT[0] + 0.1e-3) & (time < SHORT[2]), 0.23, 0.57)
        value[after] = 0.57 + excursion * np.exp(-(time[after] - SHORT[2]) / constant)
        return value
    return out


def test_cli_short_mic_known_figures(tmp_path):
    # 50 uA with a 10 uA surge that decays with 5 ms once the switch has closed
    closed = SHORT[0] + 0.1e-3

    def supply(time):
        inside = (time >= closed) & (time <= SHORT[1])
        return np.where(inside, 50e-6 + 10e-6 * np.exp(-(time - closed) / 5e-3), 20e-6)
    write_short(tmp_path / "short_mic.txt", supply=supply, out=returning_out())
    figures = figures_of(run_cli("short_mic", tmp_path))
    tail = 10 * 5 / 20 * (math.exp(-39.9 / 5) - math.exp(-59.9 / 5))
    assert figures["supply_short_ua"] == pytest.approx(50 + tail, rel=1e-4)
    assert figures["supply_peak_ua"] == pytest.approx(60.0, rel=1e-6)
    assert figures["supply_idle_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["out_short_v"] == pytest.approx(0.23, rel=1e-6)
    assert figures["settle_ms"] == pytest.approx(5 * math.log(30), rel=1e-3)


@pytest.mark.parametrize("excursion, constant", [(0.3, 2.5e-3), (-0.3, 2.5e-3), (-0.3, 5e-3)])
def test_cli_short_mic_settling_either_way(tmp_path, excursion, constant):
    write_short(tmp_path / "short_mic.txt", out=returning_out(excursion, constant))
    figures = figures_of(run_cli("short_mic", tmp_path))
    assert figures["settle_ms"] == pytest.approx(constant * 1e3 * math.log(30), rel=1e-3)


@pytest.mark.parametrize("first, second", [(70e-6, 60e-6), (60e-6, 70e-6)])
def test_cli_short_mic_peak_in_both_orders(tmp_path, first, second):
    # a larger 90 uA spike after the release is not part of the short
    def supply(time):
        value = np.where((time >= SHORT[0]) & (time <= SHORT[1]), 50e-6, 20e-6)
        value[(time >= 10e-3) & (time < 11e-3)] = first
        value[(time >= 30e-3) & (time < 31e-3)] = second
        value[(time >= 64e-3) & (time < 65e-3)] = 90e-6
        return value
    write_short(tmp_path / "short_mic.txt", supply=supply, out=returning_out())
    figures = figures_of(run_cli("short_mic", tmp_path))
    assert figures["supply_peak_ua"] == pytest.approx(70.0, rel=1e-6)
    assert figures["supply_short_ua"] == pytest.approx(50.0, rel=1e-6)


def test_cli_short_mic_not_settled_gives_the_run(tmp_path):
    write_short(tmp_path / "short_mic.txt", out=returning_out(-0.3, 50e-3))
    assert figures_of(run_cli("short_mic", tmp_path))["settle_ms"] == pytest.approx(40.0, rel=1e-6)


def test_cli_short_mic_that_does_not_hold_fails(tmp_path):
    write_short(tmp_path / "short_mic.txt", mic=lambda time: np.full_like(time, 0.5), out=returning_out())
    result = run_cli("short_mic", tmp_path)
    assert result.returncode == 1
    assert "shorted" in result.stderr


def test_cli_short_mic_cut_short_fails(tmp_path):
    write_short(tmp_path / "short_mic.txt", out=returning_out(), run_to=90e-3)
    assert run_cli("short_mic", tmp_path).returncode == 1


@pytest.mark.parametrize("missing", ["out", "mic", "supply", "short_start", "short_end", "release", "tstop"])
def test_cli_short_mic_without_a_column_fails(tmp_path, missing):
    write_short(tmp_path / "short_mic.txt", out=returning_out(), leave_out=(missing,))
    result = run_cli("short_mic", tmp_path)
    assert result.returncode == 1
    assert "supply_short_ua" not in result.stdout
