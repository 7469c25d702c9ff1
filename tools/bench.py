#!/usr/bin/env python3
"""Run one preamplifier bench at one corner, outside sign-off, and print its figures.

    tools/bench.py function --corner slow --temp 0 --vdd 1.08 --param imic=15u
    tools/bench.py ac --seed 7          (kit mismatch models, fixed seed)
"""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")

CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 0},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 70},
}


def header(corner, temp, vdd, params, seed):
    suffix = "_mismatch" if seed is not None else ""
    mos, res, cap = corner["mos"], corner["res"], corner["cap"]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerRES.lib {res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {cap}{suffix}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def compose(deck, extra):
    include = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
    body = []
    with open(os.path.join(ROOT, deck)) as handle:
        title = handle.readline()
        for line in handle:
            match = include.match(line)
            if match and not os.path.isabs(match.group(1)):
                line = f".include {os.path.join(ROOT, match.group(1))}\n"
            body.append(line)
    cells = [f".include {path}\n" for path in extra]
    return title, cells, body


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--seed", type=int)
    parser.add_argument("--netlist", action="append", default=[])
    parser.add_argument("--folder")
    parser.add_argument("--deck", help="a deck other than benches/BENCH.sp")
    args = parser.parse_args(argv[1:])

    deck = args.deck or os.path.join("benches", f"{args.bench}.sp")
    if not os.path.isfile(os.path.join(ROOT, deck)):
        print(f"bench.py: no deck {deck}", file=sys.stderr)
        return 2
    corner = CORNERS[args.corner]
    temp = corner["temp"] if args.temp is None else args.temp
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    params = [item.split("=", 1) for item in args.param]
    netlists = [os.path.abspath(path) for path in args.netlist] or sorted(glob.glob(os.path.join(ROOT, "build", "netlist", "*.spice")))
    if not netlists:
        print("bench.py: no netlists in build/netlist (run make netlists)", file=sys.stderr)
        return 2

    tag = "-".join([args.bench, args.corner, f"{temp:g}C", f"{vdd:g}V"] + [f"{k}{v}" for k, v in params]
                   + ([f"seed{args.seed}"] if args.seed is not None else []))
    folder = args.folder or os.path.join(ROOT, "build", "runs", tag)
    if not args.folder:
        shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")) as handle:
        init = handle.read().replace("$PDK_ROOT/$PDK", KIT).replace("$PDK_ROOT/ihp-sg13g2", KIT)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)

    title, cells, body = compose(deck, netlists)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title)
        handle.write("\n".join(header(corner, temp, vdd, params, args.seed)) + "\n")
        handle.writelines(cells)
        # parameters go last, as sign-off places them, so they override the deck's defaults
        while body and body[-1].strip().lower() in ("", ".end"):
            body.pop()
        handle.writelines(body)
        handle.write("".join(f".param {name}={value}\n" for name, value in params) + ".end\n")

    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        print(f"bench.py: ngspice failed in {folder}: {'; '.join(errors[:3]) or f'exit {status}'}", file=sys.stderr)
        return 1

    figures = [line for line in text.splitlines() if re.match(r"^\s*[a-z_0-9]+\s*=\s*[-+0-9.eE]+\s*$", line)]
    print(f"# {tag}")
    for line in figures:
        print(line.strip())
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), args.bench],
                          env=environment, capture_output=True, text=True)
    if post.returncode == 2:
        return 0
    sys.stdout.write(post.stdout)
    if post.returncode != 0:
        sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
