#!/usr/bin/env python3
"""Runs the preamplifier's real-number model in Icarus and measures its figures."""

import argparse
import csv
import hashlib
import json
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, fourier_term, integrated_rms, thd_percent  # noqa: E402


class ModelError(MeasureError):
    pass


SOURCES = [os.path.join(ROOT, "model", name) for name in ("preamp_model_tb.sv", "preamp_model.sv")]
BENCH = "preamp_model_tb"

PARAMETERS = (
    "output_level_v",
    "feedback_resistance_ohm",
    "mirror_ratio",
    "servo_source_transconductance_s",
    "servo_transconductance_s",
    "servo_gate_capacitance_f",
    "servo_integral_transconductance_s",
    "servo_integrator_capacitance_f",
    "servo_integrator_conductance_s",
    "core_natural_frequency_hz",
    "core_damping",
    "noise_density_a_per_rthz",
    "noise_corner_hz",
    "second_order_per_v",
    "third_order_per_v2",
    "output_floor_v",
    "output_ceiling_v",
    "supply_gain",
)
SEED = 1
POSITIVE = ("feedback_resistance_ohm", "mirror_ratio", "servo_source_transconductance_s", "servo_transconductance_s",
            "servo_gate_capacitance_f", "servo_integral_transconductance_s", "servo_integrator_capacitance_f",
            "core_natural_frequency_hz", "core_damping")

STEPS_PER_PERIOD = 256
WINDOW_PERIODS = 4
SETTLE_LEVEL = 1e-4
WARPING_DB = 1e-3
TIMEOUT_S = 600

NOISE_STEP_S = 4e-6
NOISE_SEGMENT_S = 40e-3
NOISE_SEGMENTS = 4
NOISE_BAND_HZ = (100.0, 10e3)

SWEEP_PEAKS_A = np.logspace(-7, -5, 13)
FULL_SCALE_THD_PCT = 1.0
FULL_SCALE_BOUNDS_A = (0.1e-6, 30e-6)


# parameters

def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a table of name and value")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in parameters]
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    checked = {}
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        checked[name] = float(value)
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ModelError(f"parameter {name} must be positive, not {checked[name]:g}")
    for name in ("noise_density_a_per_rthz", "noise_corner_hz", "servo_integrator_conductance_s"):
        if checked[name] < 0:
            raise ModelError(f"parameter {name} must not be negative, not {checked[name]:g}")
    if checked["output_floor_v"] >= checked["output_ceiling_v"]:
        raise ModelError("output_floor_v must lie below output_ceiling_v")
    return checked


def load_corner(path):
    """(corner name, parameters) from a PARAMETERS.json file."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or set(record) != {"corner", "parameters"}:
        raise ModelError(f"{path}: expected exactly the keys corner and parameters")
    corner = record["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ModelError(f"{path}: no corner name")
    try:
        return corner, check_parameters(record["parameters"])
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


# equations of the model

def midband_transimpedance(parameters):
    alpha = parameters["mirror_ratio"]
    return parameters["feedback_resistance_ohm"] * alpha / (1 + alpha)


def servo_poles(parameters):
    crossover = (midband_transimpedance(parameters) * parameters["servo_source_transconductance_s"]
                 * parameters["servo_transconductance_s"] / parameters["servo_gate_capacitance_f"])
    zero = parameters["servo_integral_transconductance_s"] / parameters["servo_integrator_capacitance_f"]
    leak = parameters["servo_integrator_conductance_s"] / parameters["servo_integrator_capacitance_f"]
    return crossover, zero, leak, np.roots([1.0, crossover + leak, crossover * (leak + zero)])


def core_poles(parameters):
    natural = 2 * math.pi * parameters["core_natural_frequency_hz"]
    return np.roots([1.0, 2 * parameters["core_damping"] * natural, natural ** 2])


def transimpedance(parameters, frequency):
    """Rm0 HP LP at frequency (Hz), complex, Ohm."""
    crossover, zero, leak, _ = servo_poles(parameters)
    natural = 2 * math.pi * parameters["core_natural_frequency_hz"]
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    high_pass = (s ** 2 + leak * s) / (s ** 2 + (crossover + leak) * s + crossover * (leak + zero))
    low_pass = natural ** 2 / (s ** 2 + 2 * parameters["core_damping"] * natural * s + natural ** 2)
    return midband_transimpedance(parameters) * high_pass * low_pass


def settle_times(parameters):
    """(servo, core) times for their slowest transients to fall to SETTLE_LEVEL."""
    times = []
    for poles in (servo_poles(parameters)[3], core_poles(parameters)):
        decay = min(-pole.real for pole in poles)
        if not decay > 0:
            raise ModelError("the model's poles are not all stable")
        times.append(math.log(1 / SETTLE_LEVEL) / decay)
    return tuple(times)


def tone_step(parameters, frequency):
    """Step with at least STEPS_PER_PERIOD a period and bilinear warping below WARPING_DB."""
    steps = STEPS_PER_PERIOD
    exact = 20 * math.log10(abs(transimpedance(parameters, frequency)))
    while True:
        step = 1 / (frequency * steps)
        warped = math.tan(math.pi * frequency * step) / (math.pi * step)
        if abs(20 * math.log10(abs(transimpedance(parameters, warped))) - exact) < WARPING_DB:
            return step
        steps *= 2
        if steps > 1 << 16:
            raise ModelError(f"no step keeps the warping below {WARPING_DB} dB at {frequency:g} Hz")


def tone_settle(parameters, frequency):
    # A tone far above the servo's crossover needs only the core to settle. The servo's own
    # transient is then a slow drift of about w_c / w of the tone, which a window of whole
    # periods rejects, so its wait is capped at 200 periods and high tones stay cheap.
    servo, core = settle_times(parameters)
    wait = min(servo, 200 / frequency) + core
    return math.ceil(wait * frequency) / frequency


# Icarus

_compiled = {}


def compile_bench(parameters, folder, step):
    overrides = [f"-P{BENCH}.{name}={float(parameters[name])!r}" for name in PARAMETERS]
    overrides += [f"-P{BENCH}.step_s={float(step)!r}", f"-P{BENCH}.seed={SEED}"]
    digest = hashlib.sha1("\n".join(overrides).encode())
    for source in SOURCES:
        if not os.path.isfile(source):
            raise ModelError(f"{source}: no such source")
        with open(source, "rb") as handle:
            digest.update(handle.read())
    target = os.path.join(os.path.abspath(folder), f"bench_{digest.hexdigest()[:16]}.vvp")
    if _compiled.get(target) and os.path.isfile(target):
        return target
    command = ["iverilog", "-g2012", "-Wall", "-o", target] + overrides + SOURCES
    result = call(command, folder)
    # Any warning fails the compile, because under -Wall it usually means a misspelt real has
    # become an implicit wire
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    _compiled[target] = True
    return target


def call(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} ran longer than {TIMEOUT_S} s") from None


def read_samples(path, step, expected):
    """(time, out) from the bench's `time output_v` rows, checked against the run asked for."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no samples written")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if len(words) != 2:
                    raise ValueError(f"{len(words)} columns")
                rows.append((float(words[0]), float(words[1])))
            except ValueError as error:
                raise ModelError(f"{path}:{number}: unparsable row ({error})") from None
    if len(rows) != expected:
        raise ModelError(f"{path}: {len(rows)} rows, expected {expected}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    time, out = data[:, 0], data[:, 1]
    if len(time) > 1 and np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise ModelError(f"{path}: samples are not {step:g} s apart")
    return time, out


def run(parameters, folder, tone_hz, peak_a, settle_s, window_s, step_s, ripple_v=0.0, ripple_hz=0.0):
    """Run the bench once: (time, out) over [settle_s, settle_s + window_s] at every step."""
    parameters = check_parameters(parameters)
    os.makedirs(folder, exist_ok=True)
    bench = compile_bench(parameters, folder, step_s)
    path = os.path.join(os.path.abspath(folder), "samples.txt")
    if os.path.exists(path):
        os.remove(path)
    arguments = {"tone_hz": tone_hz, "peak_a": peak_a, "settle_s": settle_s, "window_s": window_s,
                 "ripple_v": ripple_v, "ripple_hz": ripple_hz}
    command = ["vvp", "-n", bench] + [f"+{name}={float(value)!r}" for name, value in arguments.items()]
    result = call(command + [f"+out={path}"], folder)
    log = result.stdout + result.stderr
    if (result.returncode != 0 or "$finish called" not in log
            or any(word in log for word in ("ERROR", "FATAL", "WARNING", "error:"))):
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{log}")
    first = int(round(settle_s / step_s))
    last = int(round((settle_s + window_s) / step_s))
    return read_samples(path, step_s, last - first + 1)


def tone(parameters, folder, frequency, peak, quiet=True, ripple_v=0.0, ripple_hz=0.0):
    """(time, out) of a tone run settled for its frequency, noise off unless quiet is False."""
    parameters = check_parameters(parameters)
    if quiet:
        parameters = dict(parameters, noise_density_a_per_rthz=0.0)
    return run(parameters, folder, frequency, peak, tone_settle(parameters, frequency),
               WINDOW_PERIODS / frequency, tone_step(parameters, frequency), ripple_v, ripple_hz)


# figures

def gain_db(time, out, frequency, peak):
    return 20 * math.log10(abs(fourier_term(time, out, frequency, time[0], time[-1])) / peak)


def transimpedance_db(parameters, folder, frequency=1e3, peak=1e-6):
    time, out = tone(parameters, folder, frequency, peak)
    return gain_db(time, out, frequency, peak)


def thd_pct(parameters, folder, peak, frequency=1e3):
    time, out = tone(parameters, folder, frequency, peak)
    return thd_percent(time, out, frequency, time[0], time[-1])


def band_edges(parameters, folder, peak=1e-6, tolerance_db=0.002):
    """Low and high -3 dB corners (Hz) relative to the 1 kHz transimpedance."""
    level = transimpedance_db(parameters, folder, 1e3, peak) - 3.0

    def excess(frequency):
        return transimpedance_db(parameters, folder, frequency, peak) - level

    # start from the corners of the equations and widen until they bracket the model's own
    grid = np.logspace(-2, 9, 1101)
    passing = np.abs(transimpedance(parameters, grid)) >= 10 ** ((level - 1e-9) / 20)
    inside = np.where(passing)[0]
    if len(inside) == 0:
        raise ModelError("the response never comes within 3 dB of its 1 kHz value")
    corners = []
    for guess, outward in ((grid[inside[0]], 0.5), (grid[inside[-1]], 2.0)):
        corners.append(find_corner(excess, *bracket(excess, guess, outward), tolerance_db))
    return tuple(corners)


def bracket(excess, guess, outward):
    """A passing tone and a failing one around guess, outward being the factor away from 1 kHz."""
    inner, outer = guess / math.sqrt(outward), guess * math.sqrt(outward)
    inner_excess, outer_excess = excess(inner), excess(outer)
    for _ in range(12):
        if inner_excess > 0 >= outer_excess:
            return inner, inner_excess, outer, outer_excess
        if inner_excess <= 0:
            outer, outer_excess = inner, inner_excess
            inner = inner / outward
            inner_excess = excess(inner)
        else:
            inner, inner_excess = outer, outer_excess
            outer = outer * outward
            outer_excess = excess(outer)
    raise ModelError(f"no -3 dB corner found near {guess:.4g} Hz")


def find_corner(excess, inner, inner_excess, outer, outer_excess, tolerance_db):
    """Illinois false position on log frequency between a passing and a failing tone."""
    side = 0
    for _ in range(30):
        mean = (inner_excess * math.log(outer) - outer_excess * math.log(inner)) / (inner_excess - outer_excess)
        middle = math.exp(mean)
        middle_excess = excess(middle)
        if abs(middle_excess) < tolerance_db or abs(math.log(outer / inner)) < 1e-4:
            return middle
        if middle_excess > 0:
            inner, inner_excess = middle, middle_excess
            if side == 1:
                outer_excess /= 2
            side = 1
        else:
            outer, outer_excess = middle, middle_excess
            if side == -1:
                inner_excess /= 2
            side = -1
    raise ModelError("the corner search did not converge")


def welch_density(samples, step, segment):
    """One-sided density (per root hertz) of samples by averaged Hann periodograms, half overlapped."""
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(segment) / segment)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    if len(starts) == 0:
        raise ModelError("the noise record is shorter than one segment")
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - np.mean(piece)) * window)) ** 2
    density = 2 * power / len(starts) * step / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, step)
    return frequency[1:-1], np.sqrt(density[1:-1])


def output_noise(parameters, folder):
    """(output V rms, input-referred A rms) over NOISE_BAND_HZ with no input and the noise on."""
    parameters = check_parameters(parameters)
    servo, core = settle_times(parameters)
    segment = int(round(NOISE_SEGMENT_S / NOISE_STEP_S))
    window = (segment // 2) * (NOISE_SEGMENTS + 1) * NOISE_STEP_S
    time, out = run(parameters, folder, 1e3, 0.0, servo + core, window, NOISE_STEP_S)
    frequency, density = welch_density(out, NOISE_STEP_S, segment)
    output = integrated_rms(frequency, density, *NOISE_BAND_HZ)
    gain = 10 ** (transimpedance_db(parameters, folder) / 20)
    return output, output / gain


def full_scale(parameters, folder, frequency=1e3, iterations=14):
    """Peak input (A) at which THD reaches FULL_SCALE_THD_PCT, by bisection on log peak."""
    low, high = FULL_SCALE_BOUNDS_A
    if thd_pct(parameters, folder, low, frequency) >= FULL_SCALE_THD_PCT:
        raise ModelError(f"THD is {FULL_SCALE_THD_PCT:g} % or more already at {low * 1e6:g} uA")
    if thd_pct(parameters, folder, high, frequency) < FULL_SCALE_THD_PCT:
        raise ModelError(f"THD stays below {FULL_SCALE_THD_PCT:g} % up to {high * 1e6:g} uA")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if thd_pct(parameters, folder, middle, frequency) < FULL_SCALE_THD_PCT:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(parameters, folder):
    low, high = band_edges(parameters, folder)
    return {
        "transimpedance_db": transimpedance_db(parameters, folder),
        "low_corner_hz": low,
        "high_corner_hz": high,
        "thd_pct": thd_pct(parameters, folder, 1e-6),
    }


# records

def header_line(target, corners):
    names = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
    return (f"# Generated by make {target} with model/simulate.py from the model bench's parameters"
            f" for the corner{'s' if len(corners) > 1 else ''} {names}.\n")


def failure(error):
    return "failed: " + " ".join(str(error).split())


def sweep_rows(corner, parameters, folder):
    rows = []
    for peak in SWEEP_PEAKS_A:
        row = {"corner": corner, "peak_ua": f"{peak * 1e6:.4g}", "thd_pct": "", "transimpedance_db": ""}
        try:
            time, out = tone(parameters, folder, 1e3, peak)
            row["thd_pct"] = f"{thd_percent(time, out, 1e3, time[0], time[-1]):.5g}"
            row["transimpedance_db"] = f"{gain_db(time, out, 1e3, peak):.5g}"
            row["status"] = "ok"
        except MeasureError as error:
            row["status"] = failure(error)
        rows.append(row)
    return rows


def dynamic_range_rows(corner, parameters, folder):
    row = {"corner": corner}
    try:
        noise_out, noise_in = output_noise(parameters, folder)
        row["noise_out_uv_rms"] = f"{noise_out * 1e6:.5g}"
        row["noise_in_pa_rms"] = f"{noise_in * 1e12:.5g}"
        peak = full_scale(parameters, folder)
        time, out = tone(parameters, folder, 1e3, peak)
        signal = abs(fourier_term(time, out, 1e3, time[0], time[-1])) / math.sqrt(2)
        row["full_scale_peak_ua"] = f"{peak * 1e6:.4g}"
        row["full_scale_out_mv_rms"] = f"{signal * 1e3:.5g}"
        row["dynamic_range_db"] = f"{20 * math.log10(signal / noise_out):.4g}"
        row["status"] = "ok"
    except MeasureError as error:
        row["status"] = failure(error)
    return [row]


RECORDS = {
    "sweep": (["corner", "peak_ua", "thd_pct", "transimpedance_db", "status"], sweep_rows),
    "dynamic-range": (["corner", "noise_out_uv_rms", "noise_in_pa_rms", "full_scale_peak_ua",
                       "full_scale_out_mv_rms", "dynamic_range_db", "status"], dynamic_range_rows),
}


def write_record(command, paths, target, folder):
    columns, measure_corner = RECORDS[command]
    rows = []
    for path in paths:
        try:
            corner, parameters = load_corner(path)
        except MeasureError as error:
            corner = os.path.splitext(os.path.basename(path))[0]
            rows.append({"corner": corner, "status": failure(error)})
            continue
        rows += measure_corner(corner, parameters, os.path.join(folder, corner))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    directory = os.path.dirname(os.path.abspath(target))
    os.makedirs(directory, exist_ok=True)
    with open(target, "w", newline="") as handle:
        handle.write(header_line(command, corners))
        writer = csv.DictWriter(handle, columns, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"{row['corner']}: {row['status']}", file=sys.stderr)
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="simulate.py", description="Figures of the preamplifier model.")
    parser.add_argument("command", choices=["figures", "sweep", "dynamic-range"])
    parser.add_argument("parameters", nargs="+", help="PARAMETERS.json, one per corner")
    parser.add_argument("--out", help="record to write (sweep and dynamic-range)")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"),
                        help="scratch folder for the runs")
    arguments = parser.parse_args(argv[1:])

    if arguments.command == "figures":
        if len(arguments.parameters) != 1 or arguments.out:
            parser.error("figures takes one PARAMETERS.json and no --out")
        try:
            corner, parameters = load_corner(arguments.parameters[0])
            results = figures(parameters, os.path.join(arguments.folder, corner))
        except MeasureError as error:
            print(f"simulate.py figures: {error}", file=sys.stderr)
            return 1
        for name, value in results.items():
            print(f"{name} = {value:.6g}")
        return 0

    if not arguments.out:
        parser.error(f"{arguments.command} needs --out")
    return write_record(arguments.command, arguments.parameters, arguments.out, arguments.folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
