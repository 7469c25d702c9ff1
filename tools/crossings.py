#!/usr/bin/env python3
"""Idle, ac, stability and thd at the four crossings and both currents, printed as one table."""

import concurrent.futures
import glob
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import nodeset  # noqa: E402
from measure import MeasureError  # noqa: E402

OUT = os.path.join("build", "sim", "crossings")
BENCHES = ("idle", "ac", "stability", "thd")
CURRENTS = ("5u", "15u")
# heading, bench, figure, scale, format
COLUMNS = (
    ("transimpedance (dBOhm)", "ac", "transimpedance_db", 1, "{:.2f}"),
    ("low corner (Hz)", "ac", "low_corner_hz", 1, "{:.1f}"),
    ("high corner (kHz)", "ac", "high_corner_hz", 1e-3, "{:.1f}"),
    ("THD (%)", "thd", "thd_pct", 1, "{:.3f}"),
    ("offset (mV)", "idle", "out_offset_mv", 1, "{:.2f}"),
    ("margin fb (deg)", "stability", "tia_pm_deg", 1, "{:.1f}"),
    ("margin y (deg)", "stability", "fvf_pm_deg", 1, "{:.1f}"),
    ("margin servo (deg)", "stability", "servo_pm_deg", 1, "{:.1f}"),
    ("servo crossover (Hz)", "stability", "sense_crossover_hz", 1, "{:.2f}"),
    ("servo f_z / f_c", "stability", "servo_zero_ratio", 1, "{:.3f}"),
)
FIGURE = re.compile(r"(\w+) = (\S+)")


def read_figures(path):
    """{name: value} from the 'name = number' lines of a run's post.log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no figures, the run stopped before its measurement")
    figures = {}
    with open(path) as handle:
        for line in filter(str.strip, handle):
            match = FIGURE.fullmatch(line.strip())
            if not match:
                raise MeasureError(f"{path}: {line.strip()}")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match[1]} is not finite")
            figures[match[1]] = value
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def bench_figures(folder, bench):
    runs = glob.glob(os.path.join(folder, "spec", bench, "*", ""))
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} runs of {bench}, one expected")
    path = os.path.join(runs[0], "post.log")
    figures = read_figures(path)
    if missing := [name for _, source, name, *_ in COLUMNS if source == bench and name not in figures]:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def collect(folder):
    """({bench: figures} of the runs that gave figures, [why each other run gave none])."""
    figures, errors = {}, []
    for bench in BENCHES:
        try:
            figures[bench] = bench_figures(folder, bench)
        except MeasureError as error:
            errors.append(f"{bench}: {error}")
    return figures, errors


def row_cells(figures):
    cells = []
    for _, bench, name, scale, form in COLUMNS:
        value = figures.get(bench, {}).get(name)
        cells.append("failed" if value is None else form.format(value * scale))
    return cells


def table(rows):
    """Markdown table of [(crossing, current, {bench: figures})]."""
    lines = ["| crossing | current | " + " | ".join(column[0] for column in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    for crossing, current, figures in rows:
        lines.append(f"| {crossing} | {current}A | " + " | ".join(row_cells(figures)) + " |")
    return "\n".join(lines)


def label(crossing):
    _, _, process, vdd, temp, passives = crossing
    return f"{process}, {vdd:g} V, {temp:g} C, {passives or 'typical'} passives"


def run(config, crossing, current):
    """Runs the benches at one crossing and current, and returns its output folder."""
    corner, number, _, vdd, *_ = crossing
    folder = os.path.join(OUT, f"{corner}_{current}")
    # signoff empties its folder only once it has read the configuration, so an earlier
    # run's figures are removed here to keep them out of this table
    shutil.rmtree(os.path.join(ROOT, folder), ignore_errors=True)
    # the row thd_fast_low_supply sets vdd and crossing of its own, so both are given again
    # here to keep every row on this crossing's one point
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--at", f"vdd={vdd}",
               "--at", f"crossing={number}", "--at", f"imic={current}", "--samples", "0", "-j", "1", "--out", folder]
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return os.path.join(ROOT, folder)


def report(cases, folders):
    """(the table and a line for each run that gave no figures, whether any run failed)."""
    rows, failures = [], []
    for (crossing, current), folder in zip(cases, folders):
        figures, errors = collect(folder)
        rows.append((label(crossing), current, figures))
        failures += [f"failed: {crossing[0]} {current}A {error}" for error in errors]
    return "\n".join([table(rows), *failures]), bool(failures)


def main():
    config = nodeset.write_config()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    cases = [(crossing, current) for crossing in nodeset.CROSSINGS for current in CURRENTS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        folders = list(pool.map(lambda case: run(config, *case), cases))

    text, failed = report(cases, folders)
    print(text)
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
