#!/usr/bin/env python3
"""Figures of the preamplifier benches, computed from the tables that the decks write.

Each deck writes its vectors with ngspice's wrdata (wr_singlescale, wr_vecnames) into its
run folder; `measure.py BENCH` reads them there and prints `name = number` lines. Any
missing file, column or unparsable line is an error, never a zero.
"""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# wrdata tables

def read_table(path):
    """Return {name: real or complex array} from a wrdata file with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {header[0].lower(): data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def transient(table, path):
    """Time axis of a transient table, checked against the stop time the deck asked for."""
    time = column(table, "time", path)
    stop = float(column(table, "tstop", path)[0])
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ended at {time[-1]:.4g} s, short of {stop:.4g} s")
    return time


def trapezoid(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def time_average(time, signal, start, stop):
    """Mean of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return trapezoid(np.interp(grid, time, signal), grid) / (stop - start)


# Fourier terms

def fourier_term(time, signal, frequency, start, stop):
    """Complex amplitude (peak) of `frequency` in signal over [start, stop], a whole number of periods."""
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError("Fourier window is not a whole number of periods")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError("Fourier window lies outside the run")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    points = int(round(periods)) * 256
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def thd_percent(time, signal, frequency, start, stop, harmonics=range(2, 10)):
    fundamental = abs(fourier_term(time, signal, frequency, start, stop))
    if fundamental == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(fourier_term(time, signal, k * frequency, start, stop)) ** 2 for k in harmonics)
    return 100.0 * math.sqrt(power) / fundamental


# frequency responses

def value_at(frequency, response, at):
    """Log-frequency interpolation of a real response."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), response))


def band_edges(frequency, magnitude_db, reference=1e3, drop=3.0):
    """-3 dB corners around the reference frequency: (reference dB, low Hz, high Hz)."""
    level = value_at(frequency, magnitude_db, reference) - drop
    logf = np.log10(frequency)
    below = np.where(frequency < reference)[0]
    above = np.where(frequency > reference)[0]

    low = None
    for k in below[::-1]:
        if magnitude_db[k] < level:
            t = (level - magnitude_db[k]) / (magnitude_db[k + 1] - magnitude_db[k])
            low = 10 ** (logf[k] + t * (logf[k + 1] - logf[k]))
            break
    high = None
    for k in above:
        if magnitude_db[k] < level:
            t = (magnitude_db[k - 1] - level) / (magnitude_db[k - 1] - magnitude_db[k])
            high = 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1]))
            break
    if low is None or high is None:
        raise MeasureError("a -3 dB corner lies outside the sweep")
    return level + drop, low, high


def integrated_rms(frequency, density, low, high):
    """rms of a noise density (per root hertz) from low to high, trapezoidal in power."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the noise band lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log10(grid), np.log10(frequency), np.abs(density) ** 2)
    return math.sqrt(trapezoid(power, grid))


def worst_ratio_db(frequency, wanted, unwanted, low, high):
    """Least of |wanted| / |unwanted| in dB over [low, high]."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the band")
    ratio = 20 * np.log10(np.abs(wanted[inside])) - 20 * np.log10(np.abs(unwanted[inside]))
    return float(np.min(ratio))


# ngspice raw files

def read_raw(path):
    """Return (names, data) from an ngspice raw file of one real plot, binary or ascii."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        blob = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = blob[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["No. Variables"])
                points = int(header["No. Points"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: no variable or point count") from None
            for _ in range(count):
                end = blob.find(b"\n", position)
                words = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 2:
                    raise MeasureError(f"{path}: garbled variable list")
                names.append(words[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex plots are not read here")
    if not names or points < 1:
        raise MeasureError(f"{path}: empty plot")
    if line.startswith("Binary:"):
        size = count * points * 8
        if len(blob) - position < size:
            raise MeasureError(f"{path}: data cut short")
        data = np.frombuffer(blob[position:position + size], dtype="<f8").reshape(points, count)
    else:
        words = blob[position:].decode("ascii", "replace").split()
        try:
            values = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsable value ({error})") from None
        if len(values) != count * points:
            raise MeasureError(f"{path}: data cut short")
        data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return names, data


# input-referred noise by block and device

BLOCKS = {"xbias": "bias_gen", "xservo": "dc_servo", "xcore": "core"}


def noise_shares(names, data, low=100.0, high=10e3):
    """Input-referred rms of every noise source from 100 Hz to 10 kHz, by device and by block.

    Takes the noise1 plot of a .noise run with a summary at every point: each source's
    output density is divided by the transimpedance |onoise / inoise| and integrated.
    """
    index = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise MeasureError(f"no vector {needed}")
    frequency = data[:, index["frequency"]]
    gain = data[:, index["onoise_spectrum"]] / data[:, index["inoise_spectrum"]]
    special = {"onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total"}
    sources = {name for name in names if name.startswith("onoise_") and name not in special}
    # a source's parts (flicker, thermal, ...) are named after it with a suffix
    totals = [name for name in sources
              if not any(name[:k] in sources for k in range(len(name)) if name[k] == "_" and k > 7)]
    if not totals:
        raise MeasureError("no noise source in the plot (no summary points?)")
    devices = {}
    for name in totals:
        path = name[len("onoise_"):]
        if re.match(r"[a-z]\.", path):
            path = path[2:].rsplit(".", 1)[0]
        power = integrated_rms(frequency, data[:, index[name]] / gain, low, high) ** 2
        devices[path] = devices.get(path, 0.0) + power
    blocks = {}
    for device, power in devices.items():
        parts = device.split(".")
        block = BLOCKS.get(parts[1], "bench") if parts[0] == "xdut" and len(parts) > 2 else "bench"
        blocks[block] = blocks.get(block, 0.0) + power
    return ({name: math.sqrt(power) for name, power in devices.items()},
            {name: math.sqrt(power) for name, power in blocks.items()})


# loop gain by double injection

def loop_gain(voltage_run, current_run):
    """Loop gain from a probe of a series source V (a to b) and a shunt source I into b.

    voltage_run is v(b) with V at 1 and I at 0; current_run is the current through V
    (a to b) with V at 0 and I at 1. Negative feedback gives a positive real value at DC.
    """
    return (current_run - voltage_run) / (voltage_run - current_run - 1)


def phase_margin(frequency, gain):
    """(crossover Hz, phase margin deg) at the first fall of |T| through 1."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    k = crossings[0]
    t = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** t
    at_cross = phase[k] + t * (phase[k + 1] - phase[k])
    margin = 180.0 + at_cross
    margin = (margin + 180.0) % 360.0 - 180.0
    return crossover, margin


def loop_zero(frequency, gain, crossover, low=1 / 30, high=1 / 2, least_points=8, worst_condition=1e6,
              worst_error=0.05):
    """Zero of a type-2 loop with leaky integrators, fitted below the crossover.

    Fits L(s) = (b s + c) / (s^2 + d s + e) from crossover * low to crossover * high and
    returns f_z = c / (2 pi b) in Hz. The two poles are the leaks of the integrating nodes. The
    fit is linear in (b, c, d, e) written as L s^2 + d L s + e L = b s + c, solved by least
    squares on real and imaginary parts.
    """
    inside = (frequency >= crossover * low * (1 - 1e-9)) & (frequency <= crossover * high * (1 + 1e-9))
    if np.count_nonzero(inside) < least_points:
        raise MeasureError(f"{np.count_nonzero(inside)} points below the crossover, fewer than {least_points}")

    # s scaled to the crossover keeps the columns of the same order
    scale = 2 * math.pi * crossover
    s = 2j * math.pi * frequency[inside] / scale
    loop = gain[inside]
    system = np.column_stack((s, np.ones_like(s), -loop * s, -loop))
    target = loop * s ** 2
    system = np.vstack((system.real, system.imag))
    target = np.concatenate((target.real, target.imag))
    norms = np.linalg.norm(system, axis=0)
    if np.any(norms == 0) or np.linalg.cond(system / norms) > worst_condition:
        raise MeasureError("the fit of the loop gain below the crossover is ill-conditioned")
    (b, c, d, e), *_ = np.linalg.lstsq(system / norms, target, rcond=None)
    b, c, d, e = np.array((b, c, d, e)) / norms
    error = np.max(np.abs((b * s + c) / (s ** 2 + d * s + e) / loop - 1))
    if error > worst_error:
        raise MeasureError(f"the loop gain below the crossover departs {error:.1%} from the fitted form")
    if b == 0 or c / b <= 0:
        raise MeasureError("the fitted zero of the loop lies in the right half-plane or at infinity")
    return crossover * c / b


# settling

def settle_time(time, signal, final, tolerance):
    """Time at which the signal last enters the band of tolerance around final, interpolated.

    The start if it never leaves the band, the end if it is outside at the end. The start-up
    decks take steps of milliseconds once the timer is done, hence the interpolation.
    """
    deviation = signal - final
    outside = np.where(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    k = outside[-1]
    if k + 1 >= len(time):
        return float(time[-1])
    edge = math.copysign(tolerance, deviation[k])
    t = (deviation[k] - edge) / (deviation[k] - deviation[k + 1])
    return float(time[k] + t * (time[k + 1] - time[k]))


def stays_below(time, signal, level):
    """Time after which the signal no longer exceeds level, interpolated (the end if it never returns)."""
    above = np.where(signal > level)[0]
    if len(above) == 0:
        return float(time[0])
    k = above[-1]
    if k + 1 >= len(time):
        return float(time[-1])
    t = (signal[k] - level) / (signal[k] - signal[k + 1])
    return float(time[k] + t * (time[k + 1] - time[k]))


# drain headroom of the mirror and load units

# The core is simulated as extracted, where its devices are renumbered, so the decks read the
# nets: each unit's Vds (M2: n2, the M3 units: n3, the load units: vdd - np). The units' Vdsat
# at the same peaks comes from schematic runs (design notes, saturation margins).
HEADROOM_NETS = ("m2", "m3", "load")


def drain_headroom(table, path, start=None):
    """Least |Vds| (mV) of each unit group from its vds_<group> column, over [start, end]."""
    time = table.get("time")
    keep = slice(None) if start is None or time is None else time >= start
    figures = {}
    for group in HEADROOM_NETS:
        vds = column(table, f"vds_{group}", path)[keep]
        if len(vds) == 0:
            raise MeasureError(f"{path}: no samples in the headroom window")
        figures[f"headroom_{group}_mv"] = float(np.min(np.abs(vds))) * 1e3
    return figures


# start-up

# The output-offset row allows 5 mV between out and vref, so settling to vref gets 10 mV plus
# those 5 mV. The tail is released once it stays below 1.25 times its idle current.
SETTLE_OP = 10e-3
SETTLE_VREF = 15e-3
RELEASE_RATIO = 1.25


# mode changes

def mode_end(time, signal, name="mode"):
    """Time at which a logic signal last falls through half its high level."""
    high = float(np.max(signal))
    if high <= 0.3:
        raise MeasureError(f"{name} never went high")
    level = high / 2
    if signal[-1] >= level:
        raise MeasureError(f"{name} is still high at the end of the run")
    k = np.where(signal >= level)[0][-1]
    t = (signal[k] - level) / (signal[k] - signal[k + 1])
    return float(time[k] + t * (time[k + 1] - time[k]))


# overload and a shorted microphone

# out is back once it stays within 10 mV of its mean over the millisecond before the disturbance,
# and a return is only counted where the run shows it held for 10 ms
RECOVERY_BAND = 10e-3
RECOVERY_HOLD = 10e-3
IDLE_WINDOW = 1e-3
LEAST_RECOVERY_RUN = 40e-3
SHORT_WINDOW = 20e-3
# 1 Ohm carries tens of uA, so mic stays within microvolts of ground while the short holds
SHORTED_MIC = 10e-3


def idle_value(time, signal, before, path):
    if before - IDLE_WINDOW < time[0]:
        raise MeasureError(f"{path}: no idle millisecond before {before * 1e3:.3g} ms")
    return time_average(time, signal, before - IDLE_WINDOW, before)


def recovery_time(time, signal, idle, since):
    """Time after `since` from which the signal stays within the band around idle, or None if the run does not show it."""
    later = time > since
    grid = np.concatenate(([since], time[later]))
    values = np.concatenate(([np.interp(since, time, signal)], signal[later]))
    if abs(values[-1] - idle) > RECOVERY_BAND:
        return None
    back = settle_time(grid, values, idle, RECOVERY_BAND)
    return back if time[-1] - back >= RECOVERY_HOLD * (1 - 1e-6) else None


def bench_overload(name="overload.txt", must_recover=True):
    table, path = load(name)
    time = transient(table, path)
    out = column(table, "out", path)
    mic = column(table, "mic", path)
    vb_fvf = column(table, "vb_fvf", path)
    start = float(column(table, "burst_start", path)[0])
    end = float(column(table, "burst_end", path)[0])
    if not start < end:
        raise MeasureError(f"{path}: the burst ends at {end * 1e3:.3g} ms, not after its start at {start * 1e3:.3g} ms")
    if time[-1] - end < LEAST_RECOVERY_RUN * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends {(time[-1] - end) * 1e3:.1f} ms after the burst, "
                           f"short of {LEAST_RECOVERY_RUN * 1e3:g} ms")

    out_idle = idle_value(time, out, start, path)
    vb_fvf_idle = idle_value(time, vb_fvf, start, path)
    back = recovery_time(time, out, out_idle, end)
    if back is None and must_recover:
        raise MeasureError(f"{path}: out is not back within {RECOVERY_BAND * 1e3:g} mV of its idle value "
                           f"{RECOVERY_HOLD * 1e3:g} ms before the end of the run ({(out[-1] - out_idle) * 1e3:.1f} mV at the end)")

    after = time >= start
    shift = vb_fvf[after] - vb_fvf_idle
    figures = {
        "recovery_ms": ((time[-1] if back is None else back) - end) * 1e3,
        "mic_min_v": float(np.min(mic[after])),
        "vb_fvf_shift_mv": (vb_fvf[-1] - vb_fvf_idle) * 1e3,
        "vb_fvf_peak_shift_mv": float(shift[np.argmax(np.abs(shift))]) * 1e3,
        "out_idle_v": out_idle,
    }
    if not must_recover:
        figures["recovered"] = float(back is not None)
    return figures


def bench_short_mic():
    table, path = load("short_mic.txt")
    time = transient(table, path)
    out = column(table, "out", path)
    mic = column(table, "mic", path)
    supply = column(table, "supply", path)
    start = float(column(table, "short_start", path)[0])
    end = float(column(table, "short_end", path)[0])
    release = float(column(table, "release", path)[0])
    if not start + SHORT_WINDOW <= end <= release < time[-1]:
        raise MeasureError(f"{path}: short from {start * 1e3:.3g} to {end * 1e3:.3g} ms, released at "
                           f"{release * 1e3:.3g} ms, does not fit a run of {time[-1] * 1e3:.3g} ms")

    window = (end - SHORT_WINDOW, end)
    held = (time >= window[0]) & (time <= window[1])
    if np.max(np.abs(mic[held])) > SHORTED_MIC:
        raise MeasureError(f"{path}: mic reaches {np.max(np.abs(mic[held])) * 1e3:.1f} mV while shorted")

    # a settling that the run does not show held counts as the whole run after the release
    out_idle = idle_value(time, out, start, path)
    settled = recovery_time(time, out, out_idle, release)
    during = (time >= start) & (time <= end)
    return {
        "supply_short_ua": time_average(time, supply, *window) * 1e6,
        "supply_peak_ua": float(np.max(supply[during])) * 1e6,
        "supply_idle_ua": idle_value(time, supply, start, path) * 1e6,
        "out_short_v": time_average(time, out, *window),
        "settle_ms": ((time[-1] if settled is None else settled) - release) * 1e3,
    }


# benches

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    return folder


def load(name):
    path = os.path.join(run_dir(), name)
    return read_table(path), path


def bench_function():
    table, path = load("function.txt")
    time = transient(table, path)
    out = column(table, "out", path)
    drain = column(table, "jfet", path)
    stop = time[-1]
    start = stop - 2e-3
    ratio = abs(fourier_term(time, out, 1e3, start, stop)) / abs(fourier_term(time, drain, 1e3, start, stop))
    return {"transimpedance_db": 20 * math.log10(ratio)}


def bench_ac():
    table, path = load("ac.txt")
    frequency = column(table, "frequency", path)
    out = column(table, "out", path)
    reference, low, high = band_edges(frequency, 20 * np.log10(np.abs(out)))
    return {"transimpedance_db": reference, "low_corner_hz": low, "high_corner_hz": high}


def bench_core_ac():
    table, path = load("core_ac.txt")
    frequency = column(table, "frequency", path)
    out = column(table, "out", path)
    return {"transimpedance_db": value_at(frequency, 20 * np.log10(np.abs(out)), 1e3)}


def bench_noise(largest=8):
    table, path = load("noise.txt")
    frequency = column(table, "frequency", path)
    density = column(table, "inoise", path)
    figures = {"input_noise_pa": integrated_rms(frequency, density, 100.0, 10e3) * 1e12}
    names, data = read_raw(os.path.join(run_dir(), "noise_sources.raw"))
    devices, blocks = noise_shares(names, data)
    for block in ("bias_gen", "dc_servo", "core", "bench"):
        figures[f"{block}_pa"] = blocks.get(block, 0.0) * 1e12
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:largest]
    for device, value in ranked:
        label = re.sub(r"^xdut\.", "", device.lower())
        figures["source_" + re.sub(r"[^a-z0-9]+", "_", label) + "_pa"] = value * 1e12
    return figures


def bench_thd():
    table, path = load("thd.txt")
    time = transient(table, path)
    out = column(table, "out", path)
    stop = time[-1]
    figures = {"thd_pct": thd_percent(time, out, 1e3, stop - 2e-3, stop)}
    figures.update(drain_headroom(table, path, stop - 2e-3))
    return figures


def bench_psrr():
    wanted_table, wanted_path = load("psrr_signal.txt")
    unwanted_table, unwanted_path = load("psrr_supply.txt")
    frequency = column(wanted_table, "frequency", wanted_path)
    if not np.allclose(frequency, column(unwanted_table, "frequency", unwanted_path)):
        raise MeasureError("the two sweeps differ")
    wanted = column(wanted_table, "out", wanted_path)
    unwanted = column(unwanted_table, "out", unwanted_path)
    return {"psrr_min_db": worst_ratio_db(frequency, wanted, unwanted, 100.0, 10e3)}


def bench_idle():
    table, path = load("idle.txt")
    time = transient(table, path)
    stop = float(time[-1])
    start = stop / 2
    supply = time_average(time, column(table, "supply", path), start, stop)
    microphone = time_average(time, column(table, "jfet", path), start, stop)
    volts = time_average(time, column(table, "vdd", path), start, stop)
    mic = time_average(time, column(table, "mic", path), start, stop)
    out = time_average(time, column(table, "out", path), start, stop)
    reference = time_average(time, column(table, "vref", path), start, stop)
    figures = {
        "power_uw": volts * (supply - microphone) * 1e6,
        "mic_v": mic,
        "out_v": out,
        "out_offset_mv": (out - reference) * 1e3,
    }
    figures.update(drain_headroom(table, path, start))
    return figures


def bench_stability():
    figures = {}
    for probe, name in (("fb", "tia_pm_deg"), ("y", "fvf_pm_deg"), ("sense", "servo_pm_deg")):
        table, path = load(f"loop_{probe}.txt")
        frequency = column(table, "frequency", path)
        gain = loop_gain(column(table, "v1", path), column(table, "i2", path))
        crossover, margin = phase_margin(frequency, gain)
        figures[name] = margin
        figures[f"{probe}_crossover_hz"] = crossover
        if probe == "sense":
            zero = loop_zero(frequency, gain, crossover)
            figures["servo_zero_hz"] = zero
            figures["servo_zero_ratio"] = zero / crossover
    return figures


def bench_startup(name="startup.txt", least_run=60e-3, after_last_mode=20e-3):
    table, path = load(name)
    time = transient(table, path)
    out = column(table, "out", path)
    mic = column(table, "mic", path)
    vref = column(table, "vref", path)
    tail = column(table, "tail", path)
    final = float(column(table, "out_op", path)[0])
    tail_idle = float(column(table, "tail_op", path)[0])
    origin = float(column(table, "origin", path)[0])
    if tail_idle <= 0:
        raise MeasureError(f"{path}: idle tail current {tail_idle:.3g} A is not positive")
    if time[-1] < least_run * (1 - 1e-6):
        raise MeasureError(f"{path}: the run covers {time[-1] * 1e3:.1f} ms, short of {least_run * 1e3:g} ms")

    # mode changes
    ends = {mode: mode_end(time, column(table, mode, path), mode) for mode in ("acquire", "bypass")}
    fine_end = float(column(table, "fine_end", path)[0])
    for mode, end in ends.items():
        if end > fine_end:
            raise MeasureError(f"{path}: {mode} ends at {end * 1e3:.2f} ms, after the fine steps end at {fine_end * 1e3:g} ms")
    # a release less than 20 ms before the end is not seen to hold, so it counts as none
    release = stays_below(time, tail, RELEASE_RATIO * tail_idle)
    if time[-1] - release < after_last_mode * (1 - 1e-6):
        release = float(time[-1])
    last = max(ends, key=ends.get)
    if time[-1] - ends[last] < after_last_mode * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends {(time[-1] - ends[last]) * 1e3:.1f} ms after the last mode change "
                           f"({last} at {(ends[last] - origin) * 1e3:.1f} ms from the origin)")

    # settling, to the deck's operating point and to vref at the end
    settled_op = settle_time(time, out, final, SETTLE_OP)
    settled_vref = settle_time(time, out, float(vref[-1]), SETTLE_VREF)
    if mic[-1] < 0.6:
        settled_op = settled_vref = float(time[-1])

    figures = {
        "settle_ms": (max(settled_op, settled_vref) - origin) * 1e3,
        "settle_op_ms": (settled_op - origin) * 1e3,
        "settle_vref_ms": (settled_vref - origin) * 1e3,
        "mic_end_v": float(mic[-1]),
        "out_end_offset_mv": (out[-1] - final) * 1e3,
        "tail_end_ratio": float(tail[-1]) / tail_idle,
        "release_ms": (release - origin) * 1e3,
    }
    for mode, end in ends.items():
        figures[f"{mode}_end_ms"] = (end - origin) * 1e3
    return figures


def bench_restart():
    figures = bench_startup("restart.txt")
    table, path = load("restart.txt")
    time = transient(table, path)
    origin = float(column(table, "origin", path)[0])
    supply = column(table, "supply", path)
    figures["off_current_na"] = time_average(time, supply, origin - 1.5e-3, origin - 0.1e-3) * 1e9
    return figures


BENCHES = {
    "function": bench_function,
    "ac": bench_ac,
    "core_ac": bench_core_ac,
    "noise": bench_noise,
    "thd": bench_thd,
    "psrr": bench_psrr,
    "idle": bench_idle,
    "stability": bench_stability,
    "startup": bench_startup,
    "startup_slow": lambda: bench_startup("startup_slow.txt"),
    "restart": bench_restart,
    "overload": bench_overload,
    "overload_long": lambda: bench_overload("overload_long.txt", must_recover=False),
    "short_mic": bench_short_mic,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
