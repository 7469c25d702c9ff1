#!/usr/bin/env python3
"""Writes the preamplifier's datasheet and its plots from a sign-off run and the model's records."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402

PLAIN = ticker.FuncFormatter(lambda value, _: f"{value:g}")
PLAIN_MINOR = ticker.FuncFormatter(lambda value, _: f"{value:g}" if f"{value:.0e}"[0] in "25" else "")

CORNER_COLORS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red"}
CURRENT_STYLES = ["--", "-", ":", "-."]
SETTLE_BAND = 10e-3

PINS = [
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "ground", "also the microphone's ground"),
    ("en", "input", "high enables; low turns every branch off and pulls `out` to vss; drive it from a quiet "
                    "source, since ripple on `en` is not rejected"),
    ("mic", "inout", "JFET drain, held at or above 0.6 V"),
    ("out", "output", "voltage output, DC at `vref` (about 0.57 V), into 5 pF and the AGC input"),
]

MODEL_FIGURES = [
    ("transimpedance_db", "transimpedance at 1 kHz", "dBohm"),
    ("transimpedance_error_db", "difference from the transistors at 1 kHz", "dB"),
    ("low_corner_hz", "low corner (-3 dB)", "Hz"),
    ("high_corner_hz", "high corner (-3 dB)", "Hz"),
    ("thd_pct", "THD", "%"),
]

THD_COLUMNS = ["corner", "peak_ua", "thd_pct", "transimpedance_db", "status"]
RANGE_COLUMNS = ["corner", "noise_out_uv_rms", "noise_in_pa_rms", "full_scale_peak_ua",
                 "full_scale_out_mv_rms", "dynamic_range_db", "status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS_WORDS = ("met", "missed", "measured", "not measured")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class DatasheetError(Exception):
    pass


# reading

def shown(path):
    path = os.path.abspath(path)
    if path == ROOT or path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


def need(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{shown(path)}: no such file")
    return path


def number(text, path, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{shown(path)}: {where}: unparsable value {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: {where}: non-finite value {text!r}")
    return value


def read_csv(path, columns, comment=False):
    with open(need(path), newline="") as handle:
        lines = handle.read().splitlines()
    if comment:
        if not lines or not lines[0].startswith("#"):
            raise DatasheetError(f"{shown(path)}: the first line must be a # comment naming its generator")
        source, lines = lines[0].lstrip("#").strip(), lines[1:]
    else:
        source = None
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{shown(path)}: no column {', '.join(missing)}")
    rows = []
    for line, row in enumerate(reader, 2 + bool(comment)):
        if None in row or None in row.values():
            raise DatasheetError(f"{shown(path)}: line {line}: the row does not match the header")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{shown(path)}: no rows")
    return rows, source


def read_wrdata(path):
    try:
        return measure.read_table(need(path))
    except measure.MeasureError as error:
        raise DatasheetError(shown(str(error))) from None


def wrdata_column(table, name, path):
    try:
        return measure.column(table, name, shown(path))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_config(path):
    """The [[corner]], [[spec]] and [[cell]] entries of a configuration and its includes."""
    merged = {"corner": [], "spec": [], "cell": []}
    pending = [path]
    while pending:
        name = pending.pop(0)
        try:
            with open(need(name), "rb") as handle:
                entries = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(name)}: {error}") from None
        for key in merged:
            merged[key] += entries.get(key, [])
        included = entries.get("include", [])
        pending += [os.path.join(ROOT, one) for one in ([included] if isinstance(included, str) else included)]
    if not merged["corner"]:
        raise DatasheetError(f"{shown(path)}: no [[corner]] entry")
    return merged


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", str(text).strip(), re.I)
    if not match:
        raise DatasheetError(f"unparsable microphone current {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_signoff_table(path):
    with open(need(path)) as handle:
        lines = [line for line in handle if line.strip().startswith("|")]
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)}: no table with the columns {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = split_table_line(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}: a line has {len(cells)} cells, not {len(TABLE_HEADER)}: {line.strip()}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_report(path):
    try:
        with open(need(path)) as handle:
            verdict = json.load(handle)["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{shown(path)}: no verdict") from None
    return verdict


# rows

def limit_words(row):
    """The limit as signoff's table writes it."""
    bars = [(word, row.get(key)) for word, key in (("least", "min"), ("most", "max"))]
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in bars if bar is not None) or "no limit"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row], default=0.0)


def status_base(status, path):
    base = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if base not in STATUS_WORDS:
        raise DatasheetError(f"{shown(path)}: unknown status {status!r}")
    return base


def read_values(path):
    rows, _ = read_csv(path, VALUE_COLUMNS)
    values = {}
    for line, row in enumerate(rows, 2):
        value = number(row["value"], path, f"line {line}")
        values.setdefault(row["row"], []).append(
            {"value": value, "where": row["where"], "unit": row["unit"], "netlist": row["netlist"]})
    return values


def results(run, config):
    """One entry per row of the run, in signoff's order, with its least, greatest and worst value."""
    values_path = os.path.join(run, "spec", "values.csv")
    table_path = os.path.join(run, "spec", "table.md")
    values = read_values(values_path)
    lines = read_signoff_table(table_path)
    specs = {row["name"]: row for row in config["spec"]}

    measured = [line for line in lines if line["Least"]]
    if len(measured) != len(values):
        raise DatasheetError(f"{shown(table_path)} has {len(measured)} measured rows and "
                             f"{shown(values_path)} {len(values)}: they are not from one run")
    named = {}
    for line, name in zip(measured, values):
        named[id(line)] = name
    unmeasured = [row["name"] for row in config["spec"] if row["name"] not in values]
    for line in lines:
        if not line["Least"]:
            label = line["Row"]
            found = [name for name in unmeasured if (specs[name].get("about") or name) == label]
            if not found:
                raise DatasheetError(f"{shown(table_path)}: no row of the configuration is about {label!r}")
            named[id(line)] = found[0]
            unmeasured.remove(found[0])

    entries = []
    for line in lines:
        name = named[id(line)]
        if name not in specs:
            raise DatasheetError(f"{shown(values_path)}: row {name} is not in the configuration")
        spec = specs[name]
        if (spec.get("about") or name) != line["Row"]:
            raise DatasheetError(f"{shown(table_path)}: the line {line['Row']!r} does not describe row {name}")
        if limit_words(spec) != line["Limit"]:
            raise DatasheetError(f"{shown(table_path)}: row {name} has the limit {line['Limit']!r}, "
                                 f"the configuration {limit_words(spec)!r}")
        status = line["Status"]
        base = status_base(status, table_path)
        entry = {"name": name, "spec": spec, "status": status, "met": base in ("met", "measured"), "values": values.get(name, [])}
        if entry["values"]:
            numbers = [one["value"] for one in entry["values"]]
            units = {one["unit"] for one in entry["values"]}
            if units != {spec.get("unit", "")}:
                raise DatasheetError(f"{shown(values_path)}: row {name} is in {', '.join(sorted(units))}, "
                                     f"the configuration says {spec.get('unit', '')!r}")
            entry["least"], entry["greatest"] = min(numbers), max(numbers)
            for word, value in (("Least", entry["least"]), ("Greatest", entry["greatest"])):
                if number(line[word], table_path, f"row {name}") != float(f"{value:.5g}"):
                    raise DatasheetError(f"{shown(table_path)}: row {name} gives {word.lower()} {line[word]}, "
                                         f"{shown(values_path)} {value:.5g}: they are not from one run")
            entry["worst"] = min(entry["values"], key=lambda one: margin(spec, one["value"]))
            within = margin(spec, entry["worst"]["value"]) >= 0
            if base in ("met", "missed") and within != (base == "met"):
                raise DatasheetError(f"{shown(table_path)}: row {name} is {base}, but its values are "
                                     f"{'within' if within else 'outside'} the configuration's limit")
        elif base != "not measured":
            raise DatasheetError(f"{shown(table_path)}: row {name} is {status} with no value in {shown(values_path)}")
        entries.append(entry)
    if unmeasured:
        raise DatasheetError(f"{shown(table_path)}: no line for row {', '.join(unmeasured)} of the configuration")
    return entries


def bench_of(spec):
    return spec.get("figure", "").rpartition(".")[0]


def run_points(entries, bench):
    """(corner, microphone current) of the plain corner runs of a bench, from the rows that used it."""
    points = []
    for entry in entries:
        if bench_of(entry["spec"]) != bench:
            continue
        for one in entry["values"]:
            match = re.fullmatch(r"(\w+)(?: imic=(\S+))?", one["where"])
            if match and (match[1], match[2]) not in points:
                points.append((match[1], match[2]))
    if not points:
        raise DatasheetError(f"values.csv: no run of bench {bench} at a plain corner")
    return points


def run_folder(run, bench, corner, current):
    where = corner if current is None else f"{corner} imic={current}"
    return os.path.join(run, "spec", bench, re.sub(r"[^\w.+-]", "_", where))


# model

def read_model(run, corners):
    figures, parameters = {}, {}
    for corner in corners:
        folder = os.path.join(run, "spec", "model", corner)
        path = os.path.join(folder, "model_parameters.json")
        try:
            with open(need(path)) as handle:
                record = json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None
        if not isinstance(record, dict) or record.get("corner") != corner or not isinstance(record.get("parameters"), dict):
            raise DatasheetError(f"{shown(path)}: needs {{\"corner\": \"{corner}\", \"parameters\": {{...}}}}")
        if not record["parameters"]:
            raise DatasheetError(f"{shown(path)}: no parameters")
        parameters[corner] = {}
        for name, value in record["parameters"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DatasheetError(f"{shown(path)}: parameter {name}: unparsable value {value!r}")
            parameters[corner][name] = number(value, path, f"parameter {name}")

        path = os.path.join(folder, "command.log")
        wanted = {name for name, _, _ in MODEL_FIGURES}
        printed = {}
        with open(need(path)) as handle:
            for line in handle:
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if match and match[1] in wanted:
                    printed.setdefault(match[1], set()).add(number(match[2], path, match[1]))
        figures[corner] = {}
        for name, _, _ in MODEL_FIGURES:
            if name not in printed:
                raise DatasheetError(f"{shown(path)}: no line '{name} = number'")
            if len(printed[name]) > 1:
                raise DatasheetError(f"{shown(path)}: {name} is printed with different values")
            figures[corner][name] = printed[name].pop()

    names = list(parameters[corners[0]])
    for corner in corners:
        if set(parameters[corner]) != set(names):
            raise DatasheetError(f"{shown(os.path.join(run, 'spec', 'model', corner, 'model_parameters.json'))}: "
                                 f"its parameters differ from those at {corners[0]}")
    return figures, parameters, names


def read_record(path, columns, corners):
    rows, source = read_csv(path, columns, comment=True)
    records = []
    for line, row in enumerate(rows, 3):
        status = row["status"].strip()
        failed = status.startswith("failed:")
        if status != "ok" and not failed:
            raise DatasheetError(f"{shown(path)}: line {line}: status must be ok or 'failed: reason', not {status!r}")
        # A line that failed to load its parameters names the file in place of the corner.
        if row["corner"] not in corners and not failed:
            raise DatasheetError(f"{shown(path)}: line {line}: unknown corner {row['corner']!r}")
        record = {"corner": row["corner"], "status": status}
        for name in columns[1:-1]:
            text = row[name].strip()
            record[name] = None if failed and text in ("", "nan") else number(text, path, f"line {line}, {name}")
        records.append(record)
    return records, source


# plots

def label_current(current):
    return "" if current is None else f"{spice_number(current) * 1e6:g} uA"


def sort_points(points, corners):
    return sorted(points, key=lambda point: (corners.index(point[0]) if point[0] in corners else len(corners),
                                             0 if point[1] is None else spice_number(point[1])))


def styles(points):
    currents = sorted({point[1] for point in points if point[1] is not None}, key=spice_number)
    return {current: CURRENT_STYLES[index % len(CURRENT_STYLES)] for index, current in enumerate(currents)} | {None: "-"}


def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, [one[0] for one in axes]


def finish(figure, axes, footer, path, title):
    for one in axes:
        one.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, footer, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # matplotlib writes no time into a PNG, so the same inputs give the same bytes
    metadata = {"Software": "tools/datasheet.py", "Title": title, "Source": f"generated by tools/datasheet.py; {footer}"}
    figure.savefig(path, dpi=100, metadata=metadata, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def plot_lines(traces, points, corners, path, title, xlabel, ylabel, footer, log_y=False, limit=None):
    figure, (axes,) = new_figure()
    style = styles(points)
    for (corner, current), (x, y) in zip(sort_points(points, corners), traces):
        axes.plot(x, y, style[current], color=CORNER_COLORS.get(corner, "gray"), linewidth=1.2,
                  label=f"{corner} {label_current(current)}".strip())
    if limit is not None:
        axes.axhline(limit[0], color="gray", linestyle=":", linewidth=1, label=limit[1])
    axes.set_xscale("log")
    if log_y:
        axes.set_yscale("log")
        axes.yaxis.set_major_formatter(PLAIN)
        axes.yaxis.set_minor_formatter(PLAIN_MINOR)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, [axes], footer, path, title)


def plot_transimpedance(run, points, corners, path, footer):
    traces = []
    for corner, current in sort_points(points, corners):
        table_path = os.path.join(run_folder(run, "ac", corner, current), "ac.txt")
        table = read_wrdata(table_path)
        traces.append((wrdata_column(table, "frequency", table_path),
                       20 * np.log10(np.abs(wrdata_column(table, "out", table_path)))))
    plot_lines(traces, points, corners, path, "Transimpedance", "frequency (Hz)", "transimpedance (dBOhm)", footer)


def plot_noise(run, points, corners, path, footer):
    traces = []
    for corner, current in sort_points(points, corners):
        table_path = os.path.join(run_folder(run, "noise", corner, current), "noise.txt")
        table = read_wrdata(table_path)
        traces.append((wrdata_column(table, "frequency", table_path),
                       np.abs(wrdata_column(table, "inoise", table_path)) * 1e12))
    plot_lines(traces, points, corners, path, "Input-referred noise current", "frequency (Hz)",
               "noise density (pA/rtHz)", footer, log_y=True)


def plot_psrr(run, points, corners, path, footer, limit):
    traces = []
    for corner, current in sort_points(points, corners):
        folder = run_folder(run, "psrr", corner, current)
        signal_path, supply_path = os.path.join(folder, "psrr_signal.txt"), os.path.join(folder, "psrr_supply.txt")
        signal, supply = read_wrdata(signal_path), read_wrdata(supply_path)
        frequency = wrdata_column(signal, "frequency", signal_path)
        other = wrdata_column(supply, "frequency", supply_path)
        if frequency.shape != other.shape or not np.allclose(frequency, other):
            raise DatasheetError(f"{shown(folder)}: psrr_signal.txt and psrr_supply.txt sweep different frequencies")
        ratio = np.abs(wrdata_column(signal, "out", signal_path)) / np.abs(wrdata_column(supply, "out", supply_path))
        traces.append((frequency, 20 * np.log10(ratio)))
    plot_lines(traces, points, corners, path, "Supply rejection (capsule to out over vdd to out)", "frequency (Hz)",
               "supply rejection (dB)", footer, limit=limit)


def plot_startup(run, points, corners, path, footer):
    figure, (whole, near) = new_figure(rows=2)
    style = styles(points)
    for corner, current in sort_points(points, corners):
        table_path = os.path.join(run_folder(run, "startup", corner, current), "startup.txt")
        table = read_wrdata(table_path)
        time = wrdata_column(table, "time", table_path)
        out = wrdata_column(table, "out", table_path)
        final = float(wrdata_column(table, "out_op", table_path)[0])
        origin = float(wrdata_column(table, "origin", table_path)[0])
        color = CORNER_COLORS.get(corner, "gray")
        milliseconds = (time - origin) * 1e3
        label = f"{corner} {label_current(current)}".strip()
        whole.plot(milliseconds, out, style[current], color=color, linewidth=1, label=label)
        near.plot(milliseconds, (out - final) * 1e3, style[current], color=color, linewidth=1)
    near.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="gray", alpha=0.2, label=f"{SETTLE_BAND * 1e3:g} mV band")
    near.set_ylim(-4 * SETTLE_BAND * 1e3, 4 * SETTLE_BAND * 1e3)
    whole.set_ylabel("out (V)")
    near.set_ylabel("out - out_op (mV)")
    near.set_xlabel("time after the supply ramp starts (ms)")
    whole.set_title("Start-up after a 1 ms supply ramp", fontsize=10)
    whole.legend(fontsize=7, ncol=2)
    near.legend(fontsize=7, loc="lower right")
    finish(figure, [whole, near], footer, path, "Start-up after a 1 ms supply ramp")


def plot_thd(records, corners, path, footer):
    figure, (axes,) = new_figure()
    chosen = [one for one in records if one["status"] == "ok"]
    if not chosen:
        raise DatasheetError("thd_sweep.csv: no line with status ok to plot")
    for corner in corners:
        points = sorted((one["peak_ua"], one["thd_pct"]) for one in chosen if one["corner"] == corner)
        if points:
            axes.plot(*zip(*points), "o-", color=CORNER_COLORS.get(corner, "gray"), markersize=3, linewidth=1.2, label=corner)
    if all(one["peak_ua"] > 0 for one in chosen):
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(PLAIN)
    if all(one["thd_pct"] > 0 for one in chosen):
        axes.set_yscale("log")
        axes.yaxis.set_major_formatter(PLAIN)
    axes.set_xlabel("input peak (uA)")
    axes.set_ylabel("THD (%)")
    axes.set_title("Distortion against input peak", fontsize=10)
    axes.legend(fontsize=7)
    finish(figure, [axes], footer, path, "Distortion against input peak")


# document

def show(value, digits=4):
    """A number to `digits` significant figures, never in exponent form, without trailing zeros."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def conditions(spec, corners):
    words = [", ".join(spec.get("corners") or corners)]
    for name, value in sorted(spec.get("at", {}).items()):
        words.append(f"{name} {', '.join(map(str, value if isinstance(value, list) else [value]))}")
    if spec.get("samples"):
        words.append(f"{spec['samples']} mismatch samples")
    return "; ".join(words)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def plainly(status, met):
    return status if met else f"**{status}**"


def passives(corner):
    kinds = {"res": "resistors", "cap": "capacitors", "hbt": "HBTs"}
    given = {name: corner[name] for name in kinds if name in corner}
    if not given:
        return "typical"
    if len(set(given.values())) == 1 and len(given) == len(kinds):
        return f"{next(iter(given.values()))} resistors, capacitors and HBTs"
    return ", ".join(f"{value} {kinds[name]}" for name, value in given.items())


def view_of(config):
    return "extracted core" if any("layout" in cell for cell in config["cell"]) else "schematic"


def document(inputs):
    run, config, entries = inputs["run"], inputs["config"], inputs["entries"]
    corners = [corner["name"] for corner in config["corner"]]
    extracted = [cell["name"] for cell in config["cell"] if "layout" in cell]
    plain = [cell["name"] for cell in config["cell"] if "layout" not in cell]
    core_view = view_of(config)
    currents = set()
    for entry in entries:
        imic = entry["spec"].get("at", {}).get("imic", [])
        currents |= set(imic if isinstance(imic, list) else [imic])
    currents = sorted(currents, key=spice_number)
    netlists = sorted({one["netlist"] for entry in entries for one in entry["values"]})
    out = []

    out.append(f"This file is generated by `make datasheet` (tools/datasheet.py) from the sign-off run "
               f"`{shown(run)}` and the model records in `{shown(inputs['records'])}`, and must not be edited by hand.")
    out.append("")
    out.append("# Current-sensing electret-microphone preamplifier")
    out.append("")
    out.append("The preamplifier powers an electret microphone's JFET, holds its drain (`mic`) at a fixed voltage with "
               "a flipped voltage follower and turns the JFET's supply current into a voltage with a transimpedance of "
               "100 dBOhm. It is built from sg13_lv devices on IHP SG13G2 and runs from 1.08 to 1.32 V at 0 to 70 C "
               "on a power budget of 12 uW.")
    out.append("")

    out.append("## Pins")
    out.append("")
    out.append(table(["pin", "direction", "function"], [(f"`{pin}`", direction, function) for pin, direction, function in PINS]))
    out.append("")

    out.append("## Operating conditions")
    out.append("")
    out.append(table(["corner", "process", "supply (V)", "temperature (C)", "passives"],
                     [(corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                       passives(corner)) for corner in config["corner"]]))
    out.append("")
    if not currents:
        raise DatasheetError("the configuration sets no microphone current (imic) on any row")
    span = f"{spice_number(currents[0]) * 1e6:g} to {spice_number(currents[-1]) * 1e6:g} uA"
    out.append(f"Every row holds at every corner unless it names fewer, with the microphone biased at {span} and "
               f"`out` loaded by 5 pF. The microphone is the bench model of the testbenches, driven by a current "
               f"injected at `mic` or by its capsule.")
    out.append("")

    out.append("## Results")
    out.append("")
    if extracted:
        core_words = (f"The {', '.join(extracted)} cell is simulated as extracted from its layout (capacitance only), "
                      f"and {' and '.join(plain)} as transistor schematics.")
        if "schematic" in netlists:
            core_words += (" Signoff's netlist column and status still say schematic, because those blocks are "
                           "not drawn.")
    else:
        core_words = "Every block is simulated from its schematic."
    out.append(f"The figures come from the sign-off run `{shown(run)}`, whose verdict was SIGNOFF {inputs['verdict']}. "
               f"{core_words} The least and greatest values are taken over every run of the row.")
    out.append("")
    rows = []
    for entry in entries:
        spec = entry["spec"]
        bench = bench_of(spec)
        view = "model" if bench == "model" else core_view
        if entry["values"]:
            netlist = ", ".join(sorted({one["netlist"] for one in entry["values"]}))
            runs = f"`spec/{bench}`, {len(entry['values'])} run{'s' * (len(entry['values']) > 1)} ({netlist})"
            least, greatest, worst = show(entry["least"]), show(entry["greatest"]), entry["worst"]["where"]
        else:
            runs, least, greatest, worst = f"`spec/{bench}`" if bench else "", "", "", ""
        name = f"`{entry['name']}`" + " (stretch)" * bool(spec.get("stretch"))
        rows.append((name, limit_text(spec), least, greatest, worst, plainly(entry["status"], entry["met"]), view, runs))
    out.append(table(["row", "limit", "least", "greatest", "worst at", "status", "view", "runs"], rows))
    out.append("")
    binding = [entry for entry in entries if not entry["met"] and not entry["spec"].get("stretch")]
    stretch = [entry for entry in entries if not entry["met"] and entry["spec"].get("stretch")]

    def listed(chosen, kind):
        words = [f"`{entry['name']}` ({status_base(entry['status'], 'table.md')}"
                 + (f" at {entry['worst']['where']})" if entry["values"] else ")") for entry in chosen]
        if len(words) == 1:
            return f"The {kind} that is not met is {words[0]}."
        return f"The {kind}s that are not met are {', '.join(words[:-1])} and {words[-1]}."

    out.append(listed(binding, "binding row") if binding else "Every binding row is met.")
    if stretch:
        out.append(listed(stretch, "stretch goal"))
    if any(bench_of(entry["spec"]) == "psrr" for entry in entries):
        # the psrr bench drives en from its own quiet source; en's ripple is not rejected
        out.append("The supply-rejection figures hold with `en` on a quiet source.")
    out.append("")
    out.append("Each row judges one figure that a testbench prints, under these conditions:")
    out.append("")
    out.append(table(["row", "figure", "conditions", "measures"],
                     [(f"`{entry['name']}`", f"`{entry['spec'].get('figure', '')}`", conditions(entry["spec"], corners),
                       entry["spec"].get("about", "")) for entry in entries]))
    out.append("")

    out.append("## Model")
    out.append("")
    out.append("At each corner the model bench of the same run (`spec/model/CORNER`) takes the model's parameters "
               "from the transistors, runs the model and compares its transimpedance at 1 kHz with that of the "
               "whole circuit.")
    out.append("")
    figures, parameters, names = inputs["model"]
    out.append(table(["model figure", *corners],
                     [(f"{label} ({unit})", *(show(figures[corner][name]) for corner in corners))
                      for name, label, unit in MODEL_FIGURES]))
    out.append("")
    out.append("The parameters that the bench took from the transistors are:")
    out.append("")
    out.append(table(["parameter", *corners], [(f"`{name}`", *(f"{parameters[corner][name]:.5g}" for corner in corners))
                                               for name in names]))
    out.append("")

    thd, thd_source = inputs["thd"]
    out.append("### THD sweep")
    out.append("")
    out.append(f"The THD sweep runs on the model. Its record is `{shown(inputs['thd_path'])}`, whose first line "
               f"reads `# {thd_source}`. The model's second and third order coefficients are taken at the "
               "1 uA peak, so between 1 uA and the clipping of the output window the sweep extrapolates them. "
               "Most of the third harmonic comes from the servo's OTA, which saturates, so the sweep is "
               "pessimistic there (design notes, Real-number model).")
    out.append("")
    out.append(table(["corner", "input peak (uA)", "THD (%)", "transimpedance (dBohm)", "status"],
                     [(one["corner"], show(one["peak_ua"]), show(one["thd_pct"]), show(one["transimpedance_db"]),
                       plainly(one["status"], one["status"] == "ok")) for one in thd]))
    out.append("")

    dynamic, dynamic_source = inputs["range"]
    out.append("### Dynamic range")
    out.append("")
    out.append(f"The dynamic range is the full-scale output over the output noise, both on the model. Its record "
               f"is `{shown(inputs['range_path'])}`, whose first line reads `# {dynamic_source}`.")
    out.append("")
    out.append(table(["corner", "output noise (uV rms)", "input noise (pA rms)", "full scale peak (uA)",
                      "full scale output (mV rms)", "dynamic range (dB)", "status"],
                     [(one["corner"], *(show(one[name]) for name in RANGE_COLUMNS[1:-1]),
                       plainly(one["status"], one["status"] == "ok")) for one in dynamic]))
    out.append("")
    failures = [one for one in thd + dynamic if one["status"] != "ok"]
    if len(failures) == 1:
        out.append("One record line failed, so its figures are left blank and missing from the plot.")
    elif failures:
        out.append(f"{len(failures)} record lines failed, so their figures are left blank and missing from the plot.")
        out.append("")

    if inputs.get("area"):
        out.append("## Area")
        out.append("")
        out.append(f"From `make area` ({shown(inputs['area_path'])}): the drawn core by signoff's LVS figure, "
                   "the servo and the bias generator estimated from their schematic netlists.")
        out.append("")
        out.append(inputs["area"])
        out.append("")

    out.append("## Plots")
    out.append("")
    out.append(f"Every plot but the THD sweep comes from the sign-off run `{shown(run)}` on the {core_view}. "
               f"Dashed lines are the lower microphone current and solid lines the higher one.")
    out.append("")
    for name, caption in inputs["plots"]:
        out.append(f"![{caption}]({name})")
        out.append("")
        out.append(f"{caption}.")
        out.append("")
    layout = os.path.relpath(inputs["layout"], os.path.dirname(os.path.abspath(inputs["out"])))
    out.append(f"The drawn core ({', '.join(extracted) or 'tia_core'}) is shown in [its layout picture]({layout}).")
    out.append("")
    return "\n".join(out)


# main

def binding_limit(entries, figure, key):
    for entry in entries:
        spec = entry["spec"]
        if spec.get("figure") == figure and not spec.get("stretch") and key in spec and not spec.get("corners"):
            return spec[key], f"limit {spec[key]:g} {spec.get('unit', '')}".strip()
    return None


def read_area(path):
    """The area table that tools/area.py writes, taken whole."""
    text = open(need(path)).read()
    if not text.startswith("| block |") or "| preamp |" not in text:
        raise DatasheetError(f"{shown(path)}: not an area table from tools/area.py")
    return text.strip()


def generate(run, config_path, records, out, area=None):
    run = os.path.abspath(run)
    if not os.path.isdir(run):
        raise DatasheetError(f"{shown(run)}: no such run folder")
    config = read_config(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    entries = results(run, config)
    layout = need(os.path.join(ROOT, "doc", "tia_core_layout.png"))
    inputs = {
        "run": run, "config": config, "entries": entries, "records": records, "out": out, "layout": layout,
        "verdict": read_report(os.path.join(run, "report.json")),
        "model": read_model(run, corners),
        "thd_path": os.path.join(records, "thd_sweep.csv"),
        "range_path": os.path.join(records, "dynamic_range.csv"),
        "area": read_area(area) if area else None,
        "area_path": area,
    }
    inputs["thd"] = read_record(inputs["thd_path"], THD_COLUMNS, corners)
    inputs["range"] = read_record(inputs["range_path"], RANGE_COLUMNS, corners)

    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".datasheet-", dir=folder)
    try:
        footer = f"sign-off run {shown(run)}, {view_of(config)}"
        model_footer = f"model records {shown(inputs['thd_path'])}, model"
        plots = [
            ("datasheet_transimpedance.png", "Transimpedance against frequency (ac bench)",
             lambda path: plot_transimpedance(run, run_points(entries, "ac"), corners, path, footer)),
            ("datasheet_noise.png", "Input-referred noise density (noise bench, microphone model noiseless)",
             lambda path: plot_noise(run, run_points(entries, "noise"), corners, path, footer)),
            ("datasheet_psrr.png", "Supply rejection, capsule to out over vdd to out (psrr bench)",
             lambda path: plot_psrr(run, run_points(entries, "psrr"), corners, path, footer,
                                    binding_limit(entries, "psrr.psrr_min_db", "min"))),
            ("datasheet_startup.png", "Start-up of out after a 1 ms supply ramp, with the 10 mV band around its "
                                      "DC operating point (startup bench)",
             lambda path: plot_startup(run, run_points(entries, "startup"), corners, path, footer)),
            ("datasheet_thd.png", f"THD against input peak on the model (record {shown(inputs['thd_path'])})",
             lambda path: plot_thd(inputs["thd"][0], corners, path, model_footer)),
        ]
        for name, _, draw in plots:
            draw(os.path.join(scratch, name))
        inputs["plots"] = [(name, caption) for name, caption, _ in plots]
        with open(os.path.join(scratch, "datasheet.md"), "w") as handle:
            handle.write(document(inputs))

        # the document goes last, so a failed move never leaves it naming plots that are not there
        for name, _, _ in plots:
            os.replace(os.path.join(scratch, name), os.path.join(folder, name))
        os.replace(os.path.join(scratch, "datasheet.md"), out)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write doc/datasheet.md from a sign-off run of preamp.")
    parser.add_argument("run", help="the run folder that signoff run signoff/preamp.toml leaves (build/signoff/preamp)")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "preamp.toml"))
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--area", help="the area table of make area (build/area.md)")
    args = parser.parse_args(argv)
    try:
        generate(args.run, args.config, args.records, args.out, args.area)
    except (DatasheetError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
