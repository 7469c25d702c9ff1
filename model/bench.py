#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block runs at one corner, then the
model against the transistors' transimpedance at 1 kHz.

Runs as signoff's command bench `model`, in $SIGNOFF_DIR, with the corner's $SIGNOFF_HEADER and
the configured cells in $SIGNOFF_NETLIST. Each deck of DECKS is run in a folder of its own; the
parameters go to model_parameters.json, and every figure is printed as `name = number`.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

# a log line that voids a run
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|too many iterations|timestep too small",
                     re.IGNORECASE | re.MULTILINE)


# worst relative error of the servo fit within its band
SERVO_FIT_TOLERANCE = 0.1


# decks

def listed_cells(netlist):
    with open(netlist) as handle:
        return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", handle.read(),
                                                               re.IGNORECASE | re.MULTILINE)}


def defines_cell(path, cells):
    with open(path) as handle:
        text = handle.read()
    return any(re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.IGNORECASE | re.MULTILINE)
               for cell in cells)


def assemble(deck, header, netlist, parameters=None):
    """The deck with the corner's header and the configured cells after its title line.

    Includes of the project's files become absolute, and an include that defines a configured
    cell is dropped, as signoff does for a plain deck. `parameters` are appended last, so they
    override the deck's defaults.
    """
    cells = listed_cells(netlist)
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{deck}: no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    ended = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            path = os.path.join(ROOT, words[1])
            if not os.path.isfile(path):
                out.append(line)
            elif defines_cell(path, cells):
                out.append(f"* {words[1]} left out: the configured netlist holds its cell")
            else:
                out.append(f".include {path}")
            continue
        if words and words[0].lower() == ".end":
            for name, value in (parameters or {}).items():
                out.append(f".param {name}={value}")
            ended = True
        out.append(line)
    if not ended:
        raise MeasureError(f"{deck}: no .end line")
    return "\n".join(out) + "\n"


def run_deck(deck, folder, header, netlist, parameters=None, files=None):
    """Run one deck in its own folder; a failed or voided run raises."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(assemble(deck, header, netlist, parameters))
    for name, text in (files or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        failure = FAILURE.search(handle.read())
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({reason}), see {folder}/run.log")
    return folder


def capacitor_lines(netlist, cell="dc_servo", names=("XCI", "XCINT")):
    """The netlist lines of the named capacitors of a cell, each with its second node at ground."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    lines = []
    for name in names:
        match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(cap_cmim\b.*)$", body.group(0), re.MULTILINE)
        if not match:
            raise MeasureError(f"{netlist}: no capacitor {name} in {cell}")
        lines.append(f"{name} {match.group(1)} 0 {match.group(3)}")
    return "\n".join(lines) + "\n"


def load(folder, name):
    path = os.path.join(folder, name)
    return measure.read_table(path), path


# parameters from the block runs

def capacitance(table, path, name, frequency=1e3):
    """Capacitance of a grounded capacitor from the current of the 1 V ac source across it."""
    current = measure.column(table, name, path)
    if abs(measure.column(table, "frequency", path)[0] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: not a {frequency:g} Hz run")
    value = abs(current[0].imag) / (2 * math.pi * frequency)
    if value <= 0:
        raise MeasureError(f"{path}: no capacitance for {name}")
    return value


def servo_parameters(frequency, sense, gate, current, gate_capacitance, low=8.0, high=100.0):
    """(G_s, g_p, w_z, w_l, fit error) of the servo from its open-loop ac run with sense driven.

    The gate follows -(1 / s C_I)(g_p + g_p w_z / (s + w_l)) of sense: the proportional path
    and the integral one, whose integrator leaks with w_l. mic gets G_s times the gate voltage,
    negative for a PMOS. X = s C_I (-gate / sense) then obeys s X = -w_l X + g_p s + c with
    c = g_p (w_l + w_z), which is linear in its three unknowns; fitted over [low, high], the
    servo's band, with each point weighted by its size.
    """
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few points in the servo's band")
    s = 2j * math.pi * frequency[inside]
    scaled = s * gate_capacitance * (-gate[inside] / sense[inside])
    basis = np.column_stack([-scaled, s, np.ones_like(s)])
    target = s * scaled
    weight = np.abs(target)
    stacked = np.vstack([basis.real, basis.imag]) / np.concatenate([weight, weight])[:, None]
    wanted = np.concatenate([target.real, target.imag]) / np.concatenate([weight, weight])
    (leak, proportional, combined), *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    integral = combined - proportional * leak
    if proportional <= 0 or integral <= 0:
        raise MeasureError("the servo's gate does not fall as sense rises")
    if leak < 0:
        raise MeasureError("the servo's integrator does not settle")
    fitted = proportional + integral / (s + leak)
    error = float(np.max(np.abs(fitted / scaled - 1)))
    source_gm = float(np.mean((current[inside] / gate[inside]).real))
    if source_gm >= 0:
        raise MeasureError("the servo's current does not rise as its gate falls")
    return -source_gm, float(proportional), float(integral / proportional), float(leak), error


def mirror_and_feedback(gate, feedback, path):
    """(alpha, Rf) from the held core's small-signal currents.

    `gate` holds the currents of the mic and out sources for 1 V on the mirror gates (M2's and
    M3's transconductances), `feedback` the current into the fb source with out - fb across Rf.
    """
    mic = measure.column(gate, "mic_current", path)[0]
    out = measure.column(gate, "out_current", path)[0]
    if abs(mic) == 0:
        raise MeasureError(f"{path}: M2 does not respond to its gate")
    alpha = (out / mic).real
    if not 0.5 < alpha < 50:
        raise MeasureError(f"{path}: mirror ratio {alpha:.3g} out of range")
    current = measure.column(feedback, "feedback_current", path)[0]
    drop = measure.column(feedback, "feedback_drop", path)[0]
    if abs(drop) < 10e-3:
        raise MeasureError(f"{path}: {drop * 1e3:.1f} mV across Rf is too little to read it")
    resistance = drop / current
    if resistance <= 0:
        raise MeasureError(f"{path}: Rf reads {resistance:.3g} Ohm")
    return float(alpha), float(resistance)


def core_pair(frequency, response, reference=1e3):
    """(f_n, zeta) of the second-order low pass that best fits the core's response above 1 kHz.

    The response is normalised to its value at 1 kHz and fitted in magnitude and phase up to
    twice its -3 dB frequency, by a search over a grid that is refined twice.
    """
    at = math.log10(reference)
    logf = np.log10(frequency)
    normal = response / complex(np.interp(at, logf, response.real), np.interp(at, logf, response.imag))
    magnitude = np.abs(normal)
    below = np.where((frequency > reference) & (magnitude < 10 ** (-3 / 20)))[0]
    if len(below) == 0:
        raise MeasureError("the core's response never falls by 3 dB")
    keep = (frequency >= reference) & (frequency <= 2 * frequency[below[0]])
    f, h = frequency[keep], normal[keep]

    def error(natural, damping):
        s = 1j * f / natural
        model = 1 / (s * s + 2 * damping * s + 1)
        return float(np.sum(np.abs(np.log(h / model)) ** 2))

    natural_grid = np.geomspace(f[0] * 2, f[-1] * 2, 60)
    damping_grid = np.linspace(0.1, 2.0, 60)
    for _ in range(3):
        errors = np.array([[error(n, d) for d in damping_grid] for n in natural_grid])
        i, j = np.unravel_index(np.argmin(errors), errors.shape)
        natural, damping = natural_grid[i], damping_grid[j]
        natural_grid = np.geomspace(natural / 1.3, natural * 1.3, 41)
        damping_grid = np.linspace(max(0.05, damping - 0.15), damping + 0.15, 41)
    return float(natural), float(damping)


def distortion(time, out, frequency=1e3, periods=2):
    """(k2, k3) of out = level + v + k2 v^2 + k3 v^3, v the linear output, from the last periods.

    For v = A cos(theta), the second harmonic is k2 A^2 / 2 at twice the fundamental's phase and
    the third k3 A^3 / 4 at three times it. The magnitudes are kept whole, so the model's THD is
    the circuit's even where the servo turns the harmonics' phase; the sign is that of the part
    in phase with a memoryless term.
    """
    stop = time[-1]
    start = stop - periods / frequency
    first, second, third = (measure.fourier_term(time, out, k * frequency, start, stop) for k in (1, 2, 3))
    amplitude = abs(first)
    if amplitude < 1e-6:
        raise MeasureError(f"no fundamental in the distortion run ({amplitude:.3g} V)")
    phase = np.angle(first)
    square = abs(second) / (amplitude ** 2 / 2) * np.sign((second * np.exp(-2j * phase)).real)
    cube = abs(third) / (amplitude ** 3 / 4) * np.sign((third * np.exp(-3j * phase)).real)
    return float(square), float(cube)


def window_edge(time, out, start, stop, peak, tolerance=0.1):
    """Output level where a slow ramp of the input leaves the straight line by 10 % of its swing.

    The ramp runs from 0 at `start` to `peak` at `stop`; the line's slope comes from its first
    tenth. Returns the last level within tolerance, or fails if the ramp never leaves the line.
    """
    keep = (time >= start) & (time <= stop)
    t, level = time[keep], out[keep]
    current = peak * (t - start) / (stop - start)
    origin = level[0]
    first = current / peak <= 0.1
    if np.count_nonzero(first) < 3:
        raise MeasureError("too few points on the ramp")
    slope = np.polyfit(current[first], level[first], 1)[0]
    if slope <= 0:
        raise MeasureError("out does not follow the ramp")
    ideal = origin + slope * current
    outside = np.where(np.abs(level - ideal) > tolerance * np.abs(ideal - origin) + 1e-3)[0]
    outside = outside[current[outside] / peak > 0.1]
    if len(outside) == 0:
        raise MeasureError("the ramp never reaches the output's limit")
    return float(level[max(outside[0] - 1, 0)])


def noise_fit(frequency, density, low=100.0, high=10e3):
    """(white density, flicker corner) of density^2 (1 + fc / f), with the band's power kept.

    A least-squares fit of the power against 1 and 1/f, weighted for relative error, sets the
    shape. Where the servo's share falls faster than 1/f the fit leaves no white floor, and the
    floor is then taken as the least power in the band, with the flicker fitted to the rest.
    The levels are then scaled so the integral from low to high is the circuit's.
    """
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few noise points in the band")
    f, power = frequency[inside], np.abs(density[inside]) ** 2
    if not np.all(power > 0):
        raise MeasureError("the noise density is not positive in the band")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        white = float(np.min(power))
        rest = power - white
        flicker = max(float(np.sum(rest * f / power ** 2) / np.sum(1 / power ** 2)), 0.0)
    corner = float(flicker / white)
    total = measure.integrated_rms(frequency, density, low, high) ** 2
    shape = (high - low) + corner * math.log(high / low)
    return math.sqrt(total / shape), corner


# the bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def extract(folder, header, netlist, corner, imic):
    deck_parameters = {"imic": imic} if imic else {}

    def run(deck, name, parameters=None, files=None):
        merged = dict(deck_parameters, **(parameters or {}))
        return run_deck(deck, os.path.join(folder, name), header, netlist, merged, files)

    # servo held: operating point, servo and core transfers, output window
    servo = run("benches/model_servo.sp", "servo")
    state = measure.read_table(os.path.join(servo, "servo_op.txt"))
    mic_op, out_op, y_op = (float(state[name][0]) for name in ("mic", "out", "y"))
    ac, ac_path = load(servo, "servo_ac.txt")

    # capacitors as drawn, at the corner
    capacitors = run("benches/model_capacitors.sp", "capacitors",
                     files={"capacitors.inc": capacitor_lines(netlist)})
    table, path = load(capacitors, "capacitors.txt")
    gate_capacitance = capacitance(table, path, "gate")
    integrator_capacitance = capacitance(table, path, "integrator")

    source_gm, proportional_gm, zero, leak, fit_error = servo_parameters(
        *(measure.column(ac, name, ac_path) for name in ("frequency", "sense", "gate", "current")),
        gate_capacitance)
    if fit_error > SERVO_FIT_TOLERANCE:
        raise MeasureError(f"{ac_path}: the servo's response is {fit_error:.0%} from the model's form")

    core, path = load(servo, "core_ac.txt")
    natural, damping = core_pair(measure.column(core, "frequency", path), measure.column(core, "out", path))

    edges = []
    for name, peak in (("core_ceiling.txt", 12e-6), ("core_floor.txt", -12e-6)):
        table, path = load(servo, name)
        time = measure.transient(table, path)
        edges.append(window_edge(time, measure.column(table, "out", path), 0.5e-3, 2.5e-3, peak))
    ceiling, floor = edges

    # Rf and alpha with the core's pins held at the operating point
    held = run("benches/model_core_dc.sp", "core_dc",
               {"mic_op": f"{mic_op:.9g}", "out_op": f"{out_op:.9g}", "y_op": f"{y_op:.9g}"})
    gate, path = load(held, "core_gate.txt")
    feedback, _ = load(held, "core_feedback.txt")
    alpha, resistance = mirror_and_feedback(gate, feedback, path)

    # distortion, noise and supply with the sign-off decks; the servo's own OTA adds to the
    # distortion at 1 kHz, so it is taken from the whole circuit
    thd = run("benches/thd.sp", "thd")
    table, path = load(thd, "thd.txt")
    second, third = distortion(measure.transient(table, path), measure.column(table, "out", path))

    noise = run("benches/noise.sp", "noise")
    table, path = load(noise, "noise.txt")
    density, corner_hz = noise_fit(measure.column(table, "frequency", path),
                                   measure.column(table, "inoise", path))

    supply = run("benches/psrr.sp", "supply")
    table, path = load(supply, "psrr_supply.txt")
    supply_gain = abs(np.interp(3.0, np.log10(measure.column(table, "frequency", path)),
                                np.abs(measure.column(table, "out", path))))

    return {
        "output_level_v": out_op,
        "feedback_resistance_ohm": resistance,
        "mirror_ratio": alpha,
        "servo_source_transconductance_s": source_gm,
        "servo_transconductance_s": proportional_gm,
        "servo_gate_capacitance_f": gate_capacitance,
        "servo_integral_transconductance_s": zero * integrator_capacitance,
        "servo_integrator_capacitance_f": integrator_capacitance,
        "servo_integrator_conductance_s": leak * integrator_capacitance,
        "core_natural_frequency_hz": natural,
        "core_damping": damping,
        "noise_density_a_per_rthz": density,
        "noise_corner_hz": corner_hz,
        "second_order_per_v": second,
        "third_order_per_v2": third,
        "output_floor_v": floor,
        "output_ceiling_v": ceiling,
        "supply_gain": float(supply_gain),
    }


def circuit_figures(folder, header, netlist, imic):
    """The whole circuit's transimpedance at 1 kHz and band edges from the sign-off ac deck, run here."""
    ac = run_deck("benches/ac.sp", os.path.join(folder, "ac"), header, netlist, {"imic": imic} if imic else {})
    table, path = load(ac, "ac.txt")
    frequency = measure.column(table, "frequency", path)
    reference, low, high = measure.band_edges(frequency, 20 * np.log10(np.abs(measure.column(table, "out", path))))
    return {"circuit_transimpedance_db": reference, "circuit_low_corner_hz": low, "circuit_high_corner_hz": high}


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        imic = os.environ.get("SIGNOFF_IMIC", "")
        parameters = extract(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"], imic)
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w") as handle:
            json.dump({"corner": env["SIGNOFF_CORNER"], "parameters": parameters}, handle, indent=1)
        figures = simulate.figures(parameters, os.path.join(folder, "model"))
        circuit = circuit_figures(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], imic)
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    printed = dict(figures)
    printed.update(circuit)
    printed["transimpedance_error_db"] = abs(figures["transimpedance_db"] - circuit["circuit_transimpedance_db"])
    printed.update(parameters)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
