#!/usr/bin/env python3
"""Prints the area of each block, the drawn core by signoff's figure and the others estimated from their netlists."""

import argparse
import json
import math
import os
import re
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError  # noqa: E402

# Estimating rules in um, with the figures of the kit's KLayout deck (sg13g2_tech_default.json).
# A MOS is m * ng fingers of w / ng by L, and each finger gets its own source and drain. Each of
# those runs from the gate past its contact, Cnt.f + Cnt.a + Cnt.c (the kit's model also uses 0.34 um).
DIFFUSION = 0.11 + 0.16 + 0.07
# each head of a resistor holds a contact row: salicide block to contact (Rppd.c, Rhi.d, Rsil.b), Cnt.a, Cnt.d
HEADS = {"rppd": 0.20 + 0.16 + 0.07, "rhigh": 0.20 + 0.16 + 0.07, "rsil": 0.12 + 0.16 + 0.07}
# A resistor with b bends is b + 1 strips of w by l, ps apart. Without ps on the line we take the
# kit model's own default, the minimum poly space (Gat.b).
BEND_SPACING = 0.18
# the Metal5 bottom plate encloses the MIM by MIM.c on every side
MIM_MARGIN = 0.60
# MIM.gR, the most MIM the kit recommends on one chip
MIM_RECOMMENDED = 174800.0
# The largest wire load that a plain capacitor may stand for: one side of the bias generator's
# estimate (0.46 mm2, 680 um) in minimum-width Metal2 over substrate at 73 aF/um (the kit's Magic
# extraction table: 18.18 aF/um2 of area and 34.8 aF/um an edge). More is a device, drawn from the kit.
WIRE_LOAD_MOST = 50e-15

# model: kind, pins
DEVICES = {
    "sg13_lv_nmos": ("mos", 4),
    "sg13_lv_pmos": ("mos", 4),
    "sg13_hv_nmos": ("mos", 4),
    "sg13_hv_pmos": ("mos", 4),
    "rppd": ("resistors", 3),
    "rhigh": ("resistors", 3),
    "rsil": ("resistors", 3),
    "cap_cmim": ("capacitors", 2),
}
KINDS = ("mos", "resistors", "capacitors")

DRAWN = "tia_core"
ESTIMATED = ("dc_servo", "bias_gen")
NETLISTS = os.path.join("build", "netlist")
REPORT = os.path.join("build", "signoff", DRAWN, "report.json")
OUT = os.path.join("build", "area.md")

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
HEADER = ["block", "view", "MOS (um2)", "resistors (um2)", "cap_cmim (um2)", "sum (um2)", "sum (mm2)",
          "cap_cmim share"]


def shown(path):
    path = os.path.abspath(path)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


def spice_value(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", text, re.I)
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALES[(match[2] or "").lower()]


# netlists

def read_netlist(path):
    """{subcircuit: (ports, [(where, words)])} of a netlist, with continuation lines joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"{shown(path)}: no such netlist")
    lines = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text or text.startswith("*"):
                continue
            where = f"{shown(path)}:{number}"
            if text.startswith("+"):
                if not lines:
                    raise MeasureError(f"{where}: a continuation with no line before it")
                lines[-1][1].extend(text[1:].split())
            else:
                lines.append((where, text.split()))

    subcircuits = {}
    body = None
    for where, words in lines:
        card = words[0].lower()
        if card == ".subckt":
            if body is not None:
                raise MeasureError(f"{where}: .subckt inside another subcircuit")
            if len(words) < 2:
                raise MeasureError(f"{where}: .subckt with no name")
            name = words[1].lower()
            if name in subcircuits:
                raise MeasureError(f"{where}: {words[1]} is defined twice")
            body = []
            subcircuits[name] = ([word for word in words[2:] if "=" not in word], body)
        elif card == ".ends":
            if body is None:
                raise MeasureError(f"{where}: .ends with no .subckt")
            body = None
        elif card.startswith("."):
            raise MeasureError(f"{where}: {words[0]} is not read by the area estimate")
        elif body is None:
            raise MeasureError(f"{where}: {words[0]} stands outside any subcircuit")
        else:
            body.append((where, words))
    if body is not None:
        raise MeasureError(f"{shown(path)}: a subcircuit has no .ends")
    return subcircuits


def split_element(where, words):
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value or "=" in value:
                raise MeasureError(f"{where}: garbled parameter {word!r}")
            if key.lower() in parameters:
                raise MeasureError(f"{where}: {key} is given twice")
            parameters[key.lower()] = value
        elif parameters:
            raise MeasureError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def footprint(model, parameters, where):
    """(kind, um2, um2 of MIM) of one kit device from its instance parameters."""
    def value(name):
        if name not in parameters:
            raise MeasureError(f"{where}: {model} has no {name}")
        return spice_value(parameters[name], where)

    def count(name, least=1):
        number = value(name)
        if number < least or number != int(number):
            raise MeasureError(f"{where}: {name}={parameters[name]} is not a whole count of at least {least}")
        return int(number)

    width, length = value("w") * 1e6, value("l") * 1e6
    if width <= 0 or length <= 0:
        raise MeasureError(f"{where}: w and l must be positive")
    copies = count("m")
    kind = DEVICES[model][0]

    if kind == "mos":
        fingers = count("ng")
        return kind, copies * fingers * (width / fingers) * (length + 2 * DIFFUSION), 0.0

    if kind == "resistors":
        bends = count("b", least=0)
        spacing = value("ps") * 1e6 if "ps" in parameters else BEND_SPACING
        body = length * ((bends + 1) * width + bends * spacing)
        return kind, copies * (body + 2 * HEADS[model] * width), 0.0

    return kind, copies * (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN), copies * width * length


def subcircuit_area(subcircuits, name, stack=()):
    """{kind: um2} of one subcircuit, its own subcircuit instances expanded, and its MIM alone."""
    total = dict.fromkeys(KINDS + ("mim",), 0.0)
    for where, words in subcircuits[name][1]:
        positional, parameters = split_element(where, words)
        if not positional:
            raise MeasureError(f"{where}: a line of parameters alone")
        element = positional[0]
        letter = element[0].lower()

        if letter == "x":
            if len(positional) < 3:
                raise MeasureError(f"{where}: {element} has no nodes or no model")
            model, nodes = positional[-1].lower(), positional[1:-1]
            if model in subcircuits:
                if parameters:
                    raise MeasureError(f"{where}: parameters on subcircuit {model} (repeat the instance instead of m=)")
                if model in stack + (name,):
                    raise MeasureError(f"{where}: {model} contains itself")
                if len(nodes) != len(subcircuits[model][0]):
                    raise MeasureError(f"{where}: {len(nodes)} nodes for the {len(subcircuits[model][0])} ports of {model}")
                for kind, area in subcircuit_area(subcircuits, model, stack + (name,)).items():
                    total[kind] += area
            elif model in DEVICES:
                if len(nodes) != DEVICES[model][1]:
                    raise MeasureError(f"{where}: {len(nodes)} nodes for the {DEVICES[model][1]} pins of {model}")
                kind, area, mim = footprint(model, parameters, where)
                total[kind] += area
                total["mim"] += mim
            else:
                raise MeasureError(f"{where}: unknown model {positional[-1]}")

        elif letter == "c":
            # Until a block is drawn, its schematic carries estimated wire loads as plain
            # capacitors. They stand for wiring, not devices, so they add no area.
            if len(positional) != 4 or set(parameters) - {"m"}:
                raise MeasureError(f"{where}: garbled wire load")
            copies = spice_value(parameters.get("m", "1"), where)
            load = copies * spice_value(positional[3], where)
            if copies < 1 or copies != int(copies) or load <= 0:
                raise MeasureError(f"{where}: {element} is not a wire load of a positive value")
            if load > WIRE_LOAD_MOST * (1 + 1e-9):
                raise MeasureError(f"{where}: {element} is a plain capacitor of {load * 1e15:.4g} fF, beyond "
                                   f"any wire load ({WIRE_LOAD_MOST * 1e15:.0f} fF at most); build it from the kit")

        else:
            raise MeasureError(f"{where}: {element} is not a kit device")
    return total


def block_area(path, name=None):
    """{kind: um2} of the subcircuit named after the netlist (or name)."""
    name = (name or os.path.splitext(os.path.basename(path))[0]).lower()
    subcircuits = read_netlist(path)
    if name not in subcircuits:
        raise MeasureError(f"{shown(path)}: no subcircuit {name}")
    return subcircuit_area(subcircuits, name)


# signoff's figure

def drawn_area(path, cell=DRAWN):
    """The drawn cell's area in um2, as the LVS check of signoff run records it in report.json."""
    if not os.path.isfile(path):
        raise MeasureError(f"{shown(path)}: no signoff report (signoff run signoff/{cell}.toml writes it)")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{shown(path)}: unreadable ({error})") from None

    figure = f"{cell}.area_um2"
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or figure not in figures:
        raise MeasureError(f"{shown(path)}: no figure {figure} (a run with --only drc leaves it out, "
                           f"signoff run signoff/{cell}.toml writes it)")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{shown(path)}: {figure} = {value!r} is not an area")

    # an area is only the block's when the layout matches its schematic
    lvs = report.get("checks", {}).get("lvs", {}) if isinstance(report.get("checks"), dict) else {}
    status = lvs.get("status") if isinstance(lvs, dict) else None
    if status != "pass":
        raise MeasureError(f"{shown(path)}: the LVS check of {cell} is {status or 'missing'}, not pass")
    return float(value)


# table

def block_sum(parts):
    return sum(parts[kind] for kind in KINDS)


def row(block, view, parts, total):
    def um2(value):
        return f"{value:,.0f}"

    cells = [block, view]
    cells += [um2(parts[kind]) if parts else "" for kind in KINDS]
    cells += [um2(total), f"{total * 1e-6:.4f}"]
    cells.append(f"{100 * parts['capacitors'] / total:.1f} %" if parts else "")
    return cells


def areas(netlists, report):
    estimates = {block: block_area(os.path.join(netlists, f"{block}.spice")) for block in (DRAWN,) + ESTIMATED}
    return drawn_area(report), estimates


def table(drawn, estimates):
    rows = [row(DRAWN, "layout, signoff's figure", None, drawn)]
    for block in (DRAWN,) + ESTIMATED:
        rows.append(row(block, "schematic estimate", estimates[block], block_sum(estimates[block])))

    total = drawn + sum(block_sum(estimates[block]) for block in ESTIMATED)
    capacitors = sum(estimates[block]["capacitors"] for block in (DRAWN,) + ESTIMATED)
    preamp = row("preamp", "drawn core and the two estimates", None, total)
    preamp[4] = f"{capacitors:,.0f}"
    preamp[7] = f"{100 * capacitors / total:.1f} %"
    rows.append(preamp)

    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines) + "\n"


def notes(drawn, estimates):
    mim = sum(estimates[block]["mim"] for block in (DRAWN,) + ESTIMATED)
    return textwrap.fill(
        f"The drawn core ({DRAWN}.area_um2 from the LVS check of `signoff run signoff/{DRAWN}.toml`) is "
        f"{drawn / block_sum(estimates[DRAWN]):.1f} times its own schematic estimate. An estimate adds up "
        "the device footprints in the block's netlist (gate and diffusion, resistor strips with their "
        "heads, cap_cmim with its Metal5 margin) and leaves out wells, ties, spacing and wiring. The "
        "preamplifier's cap_cmim counts the core's Cc from its schematic, which the layout draws at the "
        f"same size. The MIM plates alone cover {mim:,.0f} um2, {mim / MIM_RECOMMENDED:.1f} times the "
        f"{MIM_RECOMMENDED:,.0f} um2 that the kit recommends at most on a whole chip (MIM.gR).", 100
    ) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="area.py", description="Print the area of each block of the preamplifier.")
    parser.add_argument("--netlists", default=os.path.join(ROOT, NETLISTS), help="folder of the block netlists")
    parser.add_argument("--report", default=os.path.join(ROOT, REPORT), help=f"report.json of signoff run on {DRAWN}")
    parser.add_argument("--out", default=os.path.join(ROOT, OUT), help="markdown table to write")
    args = parser.parse_args(argv)
    try:
        drawn, estimates = areas(args.netlists, args.report)
    except (MeasureError, OSError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1

    text = table(drawn, estimates) + "\n" + notes(drawn, estimates)
    print(text, end="")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
