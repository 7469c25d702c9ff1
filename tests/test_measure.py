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


def write_startup(path, time, out, mic, final, origin, stop, acquire, bypass, extra=None):
    names = ["time", "out", "mic", "out_op", "origin", "tstop", "acquire", "bypass"]
    columns = [time, out, mic, np.full_like(time, final), np.full_like(time, origin), np.full_like(time, stop),
               acquire, bypass]
    for name, values in (extra or {}).items():
        names.append(name)
        columns.append(values)
    write_table(path, names, columns)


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
    write_startup(tmp_path / "restart.txt", time, out, mic, 0.57, 3e-3, 60e-3,
                  mode_pulse(time, 3e-3, 8e-3), mode_pulse(time, 3e-3, 6e-3), {"supply": supply})
    result = run_cli("restart", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ms"]) == pytest.approx(math.log(20), rel=1e-2)
    assert float(figures["acquire_end_ms"]) == pytest.approx(5.0, abs=0.01)
    assert float(figures["off_current_na"]) == pytest.approx(8.0, rel=1e-2)


# mode changes

def test_mode_end_interpolates_the_last_fall():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 1.2, 0.3])
    assert measure.mode_end(time, signal) == pytest.approx(4e-3 + 0.6 / 0.9 * 1e-3)


def test_mode_end_never_high_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.mode_end(time, np.zeros_like(time))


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
