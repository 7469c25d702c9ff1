#!/usr/bin/env python3
"""Long low-frequency overloads at the corners and both currents, printed as one table."""

import concurrent.futures
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from crossings import read_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

OUT = os.path.join("build", "sim", "overload_long")
CONFIG = os.path.join("build", "overload_long.toml")
NOISE = os.path.join("build", "overload_long", "noise_burst.inc")
TABLE = os.path.join("build", "overload_long.md")
CORNERS = ("typ", "slow", "fast")
CURRENTS = ("5u", "15u")
CASES = {3: "20 Hz, 10 uA peak, 0.5 s", 4: "noise below 50 Hz, 7 uA rms, 1 s"}

# noise burst
SEED = 20
NOISE_LENGTH = 1.0
NOISE_STEP = 1e-3
NOISE_BAND = (1.0, 50.0)
NOISE_RMS = 10e-6 / math.sqrt(2)
NOISE_TAPER = 20e-3


def noise_burst(seed=SEED):
    """(time, current) of band-limited Gaussian noise, tapered to zero at both ends, at NOISE_RMS."""
    points = int(round(NOISE_LENGTH / NOISE_STEP))
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(points))
    frequency = np.fft.rfftfreq(points, NOISE_STEP)
    spectrum[(frequency < NOISE_BAND[0]) | (frequency > NOISE_BAND[1])] = 0
    current = np.fft.irfft(spectrum, points)
    current = np.append(current, current[0])
    time = np.arange(points + 1) * NOISE_STEP

    # raised-cosine ends, then the rms of the whole burst
    edge = np.clip(np.minimum(time, NOISE_LENGTH - time) / NOISE_TAPER, 0, 1)
    current *= (1 - np.cos(math.pi * edge)) / 2
    rms = math.sqrt(np.sum((current[1:] ** 2 + current[1:] * current[:-1] + current[:-1] ** 2) / 3) / points)
    return time, current * NOISE_RMS / rms


def noise_include(time, current, seed=SEED):
    """ngspice text: noise_length and noise_current(t), zero outside [0, noise_length]."""
    pairs = [f"{t:.6g}, {i:.6g}" for t, i in [(-1.0, 0.0), *zip(time, current), (time[-1] + 1.0, 0.0)]]
    lines = [f"* low-frequency noise burst, seed {seed}, written by tools/overload_long.py",
             f".param noise_length={time[-1]:.6g}",
             ".func noise_current(t) = pwl(t,"]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[start:start + 6]) + ("," if start + 6 < len(pairs) else ")"))
    return "\n".join(lines) + "\n"


def write_inputs():
    os.makedirs(os.path.join(ROOT, os.path.dirname(NOISE)), exist_ok=True)
    with open(os.path.join(ROOT, NOISE), "w") as handle:
        handle.write(noise_include(*noise_burst()))
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("# Scratch configuration of the long overloads, written by tools/overload_long.py\n"
                     'include = "signoff/preamp.toml"\n\n'
                     '[[bench]]\nname = "overload_long"\ndeck = "benches/overload_long.sp"\n'
                     'post = "python3 benches/measure.py overload_long"\nminutes = 30\n')


FIGURES = ("recovery_ms", "mic_min_v", "vb_fvf_shift_mv", "recovered")


def case_figures(folder):
    """Figures of the one run under folder."""
    runs = os.path.join(folder, "spec", "overload_long")
    found = os.listdir(runs) if os.path.isdir(runs) else []
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} runs, one expected")
    path = os.path.join(runs, found[0], "post.log")
    figures = read_figures(path)
    if missing := [name for name in FIGURES if name not in figures]:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def run(corner, current, case):
    """Runs one case, and returns its figures or the reason for none."""
    folder = os.path.join(OUT, f"{corner}_{current}_{case}")
    shutil.rmtree(os.path.join(ROOT, folder), ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "overload_long", "--corner", corner, "--at", f"imic={current}",
               "--at", f"burst={case}", "--samples", "0", "-j", "1", "--out", folder]
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    try:
        return case_figures(os.path.join(ROOT, folder))
    except MeasureError as error:
        return str(error)


def row_cells(figures):
    if isinstance(figures, str):
        return ["failed"] * 4
    recovered = figures["recovered"] > 0.5
    recovery = f"{figures['recovery_ms']:.1f}" if recovered else f"> {figures['recovery_ms']:.0f}"
    return [recovery, f"{figures['mic_min_v']:.3f}", f"{figures['vb_fvf_shift_mv']:.1f}", "yes" if recovered else "no"]


def table(rows):
    """Markdown table of [(corner, current, case, figures or the reason for none)]."""
    lines = ["| corner | current | case | recovery (ms) | least mic (V) | vb_fvf shift (mV) | recovered |",
             "|---|---|---|---|---|---|---|"]
    for corner, current, case, figures in rows:
        lines.append(f"| {corner} | {current}A | {CASES[case]} | " + " | ".join(row_cells(figures)) + " |")
    failures = [f"failed: {corner} {current}A burst {case}: {figures}"
                for corner, current, case, figures in rows if isinstance(figures, str)]
    return "\n".join(lines + failures) + "\n"


def main(argv):
    corners = argv[1:] or CORNERS
    write_inputs()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    cases = [(corner, current, case) for corner in corners for current in CURRENTS for case in CASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = list(pool.map(lambda case: run(*case), cases))

    rows = [(*case, figures) for case, figures in zip(cases, results)]
    text = table(rows)
    with open(os.path.join(ROOT, TABLE), "w") as handle:
        handle.write(text)
    print(text, end="")
    return int(any(isinstance(figures, str) for *_, figures in rows))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
