#!/usr/bin/env python3
# Writes bias_gen.sch from the device table below (xschem 3.4.7 text format).
# Usage: python3 xschem/bias_gen_sch.py xschem/bias_gen.sch

import sys

PINS = [
    ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"),
    ("opin", "nbias"), ("opin", "pbias"), ("opin", "vcasn"), ("opin", "vcasp"),
    ("opin", "vb_fvf"), ("opin", "vref"), ("opin", "itail"), ("opin", "acquire"),
]

SEGMENT = "200u"
devices = []
group_text = []


def group(title):
    devices.append(("group", title))


def nmos(name, d, g, s, w, l, reason, m=1, b="vss"):
    devices.append(("nmos", name, (d, g, s, b), dict(w=w, l=l, m=m), reason))


def hvnmos(name, d, g, s, w, l, reason, m=1, b="vss"):
    devices.append(("hvnmos", name, (d, g, s, b), dict(w=w, l=l, m=m), reason))


def pmos(name, d, g, s, w, l, reason, m=1, b="vdd"):
    devices.append(("pmos", name, (d, g, s, b), dict(w=w, l=l, m=m), reason))


def rppd(name, p, n, segments, reason, length=SEGMENT, body="vss", kind="rppd"):
    devices.append((kind, name, (p, n), dict(w="0.5u", l=length, b=segments - 1, body=body), reason))


def cmim(name, top, side, count, reason, bottom="vss"):
    for index in range(count):
        devices.append(("cmim", f"{name}{index + 1}", (top, bottom), dict(w=side, l=side),
                        reason if index == 0 else None))


def wire(node, value):
    devices.append(("capa", f"Cw_{node}", (node, "vss"), dict(value=value), None))


# master beta multiplier
# Scaling is done with m on one geometry because these models shift Vth with finger width.
# At ff, 70 C the master's own channel and gate-current noise, not its flicker, set most of
# what the copies carry, so the master runs at 200 nA (eight 25 nA units a side) to quarter
# that noise power. The copies keep their unit counts and currents.
group("master: subthreshold beta multiplier")
pmos("Mmaster_p1_bot", "p1_mid", "pgate", "vdd", "4u", "64u", "moderate inversion, 25 nA unit, 8 units for 200 nA", m=8)
pmos("Mmaster_p1_top", "pgate", "pgate", "p1_mid", "10u", "2u", "self-cascode, S 20x bottom, scaled with p1", m=8)
pmos("Mmaster_p2_bot", "p2_mid", "pgate", "vdd", "4u", "64u", "matches p1", m=8)
pmos("Mmaster_p2_top", "ncas", "pgate", "p2_mid", "10u", "2u", "matches p1", m=8)
nmos("Mmaster_n1_cas", "ncas", "ncas", "ngate", "2u", "4u", "cascode gate level, scaled with n1", m=4)
nmos("Mmaster_n1", "ngate", "ngate", "vss", "4u", "32u", "long for DIBL, 25 nA unit, 8 units for 200 nA", m=8)
nmos("Mmaster_n2_top", "pgate", "ncas", "n2_mid", "20u", "2u", "self-cascode of cascode, scaled with n1", m=8)
nmos("Mmaster_n2_cas", "n2_mid", "ncas", "n2_drain", "5u", "4u", "holds n2 drain against vdd, scaled with n1", m=8)
nmos("Mmaster_n2", "n2_drain", "ngate", "master_res", "4u", "32u", "K=8 vs n1", m=64)
rppd("Rmaster", "master_res", "vss", 3, "about 0.31 MOhm for 200 nA; 202.9 um segments keep the levels at typical", length="202.9u")

group("start-up and enable")
pmos("Mkick_up", "kick", "pgate", "vdd", "4u", "64u", "releases kick once running")
nmos("Mkick_leak", "kick", "vss", "vss", "2u", "0.5u", "off-state leak holds kick low")
nmos("Mkick_reset", "kick", "en_b", "vss", "0.5u", "0.5u", "logic switch")
pmos("Mstart", "start_mid", "kick", "vdd", "0.3u", "4u", "limits injected current")
pmos("Mstart_gate", "ncas", "en_b", "start_mid", "0.3u", "0.5u", "logic switch")
pmos("Men_inv_p", "en_b", "en", "vdd", "0.5u", "0.5u", "logic")
pmos("Mstarted_inv_p", "started_b", "kick", "vdd", "0.3u", "1u", "logic, slow input")
nmos("Mstarted_inv_n", "started_b", "kick", "vss", "0.3u", "1u", "logic, slow input")
nmos("Men_inv_n", "en_b", "en", "vss", "0.5u", "0.5u", "logic")
pmos("Moff_pgate", "pgate", "en", "vdd", "0.3u", "0.5u", "disable pull")
nmos("Moff_ngate", "ngate", "en_b", "vss", "0.3u", "0.5u", "disable pull")
nmos("Moff_ncas", "ncas", "en_b", "vss", "0.3u", "0.5u", "disable pull")
# The off leak of the disable pull is shot noise on a filtered node. Any sg13_lv NMOS leaks
# about 1 nA at ff, 70 C (a stacked 0.15u/4u pair leaked 0.88 nA and pulled nbias 50 mV below
# nbias_raw); the thick-oxide device leaks 0.14 pA there and still sinks 2.9 uA at ss, 1.08 V.
hvnmos("Moff_nbias", "nbias", "en_b", "vss", "0.3u", "1u", "disable pull, thick oxide")
nmos("Moff_vcasn", "vcasn", "en_b", "vss", "0.3u", "0.5u", "disable pull")
pmos("Moff_pbias", "pbias_raw", "en", "vdd", "0.3u", "0.5u", "disable pull, ahead of the filter")
pmos("Moff_vcasp", "vcasp", "en", "vdd", "0.3u", "0.5u", "disable pull")
pmos("Moff_psmall", "psmall", "en", "vdd", "0.3u", "0.5u", "disable pull")


def pcopy(name, drain, mid, m, reason):
    pmos(f"{name}_bot", mid, "pgate", "vdd", "4u", "64u", reason, m=m)
    pmos(f"{name}_top", drain, "pgate", mid, "10u", "2u", None, m=m)


def ncopy(name, drain, m, reason):
    nmos(f"{name}", f"{name}_n1", "ngate", "vss", "4u", "32u", reason, m=m)
    nmos(f"{name}_cas", f"{name}_n2", "ncas", f"{name}_n1", "5u", "4u", None, m=m)
    nmos(f"{name}_top", drain, "ncas", f"{name}_n2", "20u", "2u", None, m=m)


def stack(prefix, kind, top, gate, bottom, count, w, l, reason, bulk, m=1):
    for index in range(count):
        drain = top if index == 0 else f"{prefix}_s{index}"
        source = bottom if index == count - 1 else f"{prefix}_s{index + 1}"
        if kind == "n":
            nmos(f"M{prefix}{index + 1}", drain, gate, source, w, l, reason if index == 0 else None, m=m, b=bulk)
        else:
            pmos(f"M{prefix}{index + 1}", drain, gate, source, w, l, reason if index == 0 else None, m=m, b=bulk)


group("nbias: 10 unit sinks in series at 50 nA")
pcopy("Mnbias_src", "nbias_raw", "nbias_mid", 2, "master copy 50 nA")
stack("nbias_unit", "n", "nbias_raw", "nbias_raw", "vss", 10, "1u", "20u", "core unit, 10 in series", "vss")

group("pbias: 10 unit sources in series at 50 nA")
ncopy("Mpbias_snk", "pbias_raw", 2, "master copy 50 nA")
stack("pbias_unit", "p", "pbias_raw", "pbias_raw", "vdd", 10, "8u", "8u", "core load unit, 10 in series", "vdd")
# A plain rppd, not a pseudo-resistor, because the four load gates leak 0.3 nA at ff, 70 C.
# For a shift of pbias well below kT/q any element carrying that leak makes about the same
# noise, 4kT times the leak over the shift, so the resistance is set by the shift we accept:
# 40 MOhm lifts pbias 11 mV above pbias_raw at ff, 70 C and 5 mV at typical.
# The strips sit over an n-well on vdd. Over the substrate their 5 pF or so to vss, against
# the 65 pF to vdd, let pbias follow only 0.94 of the supply ripple, and the load turned the
# rest into the largest supply path at 5 uA.
rppd("Rpbias_filter", "pbias_raw", "pbias", 400, "40 MOhm, corner near 75 Hz at ff, 70 C; body on vdd", body="vdd")
cmim("Cpbias", "pbias", "60u", 12, "65 pF to vdd, the load's own reference; six units moved to Cnbias", bottom="vdd")

group("vcasn: 10 unit cascodes in series plus 0.28 to 0.33 V PTAT")
pcopy("Mvcasn_src", "vcasn", "vcasn_mid", 2, "master copy 50 nA")
stack("vcasn_rep", "n", "vcasn", "vcasn", "vcasn_foot", 10, "4u", "1u", "core cascode, 10 in series", "vss")
rppd("Rvcasn", "vcasn_foot", "vss", 60, "0.28 to 0.33 V, slow to fast: M2 and M3 50 mV over vdsat at the peak")

group("vcasp: 10 unit cascodes in series plus 0.20 to 0.25 V PTAT")
rppd("Rvcasp", "vdd", "vcasp_head", 42, "0.20 to 0.25 V, slow to fast: load units 50 mV over vdsat")
stack("vcasp_rep", "p", "vcasp", "vcasp", "vcasp_head", 10, "4u", "1u", "core cascode, 10 in series", "vdd")
ncopy("Mvcasp_snk", "vcasp", 2, "master copy 50 nA")

# The copies' noise current reaches level through the network's resistance, so the network
# runs at twice the current through half the resistance. Everything here doubles together,
# which keeps the balance of PMOS and NMOS copies that sets level over the corners.
group("level 0.66 V, tap 0.59 V at typical")
pcopy("Mlevel_src", "level", "level_mid", 8, "network 100 nA plus replica 100 nA")
rppd("Rlevel_top", "level", "tap", 7, "sets level - vref, half for 100 nA; mic 0.61 V at ff, 1.08 V, 0 C")
rppd("Rlevel_bot", "tap", "level_foot", 16, "PTAT share of level, about half for 100 nA; the length trims for the vref filter bias that joins at tap", length="205.1u")
stack("level_unit", "n", "level_foot", "level_foot", "vss", 10, "1u", "20u", "nbias unit Vgs, CTAT share, two per place for 100 nA", "vss", m=2)

group("M1 replica: 10 x M1 in series, two per place at 100 nA")
stack("replica", "p", "fvf_raw", "fvf_raw", "level", 10, "40u", "10u", "same finger as M1, two per place for 100 nA", "level", m=2)
nmos("Mreplica_snk", "fvf_raw", "ngate", "vss", "4u", "32u", "master copy 100 nA", m=4)

group("small currents from psmall (3 nA per unit)")
nmos("Msmall_snk", "small_n1", "ngate", "vss", "4u", "32u", "master copy 25 nA")
nmos("Msmall_snk_cas", "small_n2", "ncas", "small_n1", "5u", "4u", "master copy")
nmos("Msmall_snk_top", "psmall", "ncas", "small_n2", "20u", "2u", "master copy")
pmos("Msmall_diode", "psmall", "psmall", "vdd", "2u", "8u", "weak inversion, 8 units", m=8)
pmos("Mitail", "itail", "psmall", "vdd", "2u", "8u", "one unit, 3 nA")
pmos("Mtimer_src", "ntimer", "psmall", "vdd", "2u", "8u", "3 nA")
nmos("Mtimer_diode", "ntimer", "ntimer", "vss", "4u", "32u", "keeps timer edges off ngate")

# A linear rhigh, not a pseudo-resistor: M1's gate leaks 0.14 nA into vb_fvf at ff, 0 C, more
# than a pseudo-resistor biased at 0.1 nA can carry when cold, and vb_fvf then ran 0.3 V high.
group("vb_fvf filter")
rppd("Rfvf_filter", "fvf_raw", "vb_fvf", 245, "132 MOhm at 27 C: 19 mV for the 0.14 nA leak at ff, 0 C, corner 8 Hz", kind="rhigh")
nmos("Mfvf_bypass", "vb_fvf", "bypass", "fvf_raw", "1u", "0.5u", "small charge injection")
cmim("Cfvf", "vb_fvf", "60u", 28, "150 pF, corner 8 Hz with Rfvf_filter")

group("nbias filter: the master's flicker would reach the input through Ib")
pmos("Mnbf_bias_src", "nbias_gate", "psmall", "vdd", "2u", "240u", "about 0.1 nA, a third of the first cut for a higher filter resistance")
nmos("Mnbf_bias", "nbias_gate", "nbias_gate", "nbias_raw", "1u", "10u", "pseudo-resistor replica")
nmos("Mnbf_res", "nbias", "nbias_gate", "nbias_raw", "1u", "10u", "pseudo-resistor, Ib's gate leak only")
nmos("Mnbf_bypass", "nbias", "bypass", "nbias_raw", "1u", "0.5u", "shorted while the timer runs")
# Ib's gate leak (0.38 nA at ff, 70 C) flows through the pseudo-resistor, so its shot noise
# and the bias noise on its gate, which modulates the leak's drop, land on this node. Only
# capacitance lowers both, so this filter takes units from Cpbias and Cfvf_gate.
cmim("Cnbias_gate", "nbias_gate", "60u", 2, "quiets pseudo-resistor gate, two units", bottom="nbias_raw")
cmim("Cnbias", "nbias", "60u", 18, "97 pF, corner 47 Hz at ff, 70 C and 12 Hz at typical")

group("vref filter")
pmos("Mref_bias_src", "ref_gate", "psmall", "vdd", "2u", "8u", "3 nA: settles in 1 ms, no leak drift")
nmos("Mref_bias", "ref_gate", "ref_gate", "tap", "1u", "10u", "pseudo-resistor replica")
nmos("Mref_res", "vref", "ref_gate", "tap", "1u", "10u", "pseudo-resistor")
nmos("Mref_bypass_n", "vref", "bypass", "tap", "1u", "0.5u", "small charge injection")
pmos("Mref_bypass_p", "vref", "bypass_b", "tap", "1u", "0.5u", "small charge injection")
cmim("Cref", "vref", "60u", 21, "115 pF, three times the first cut for a lower corner at 70 C")
cmim("Cref_gate", "ref_gate", "60u", 1, "quiets pseudo-resistor gate", bottom="tap")


def timer(tag, caps, side, text):
    group(f"timer {tag}: {text}")
    ramp, trip, hold = f"ramp_{tag}", f"trip_{tag}", f"hold_{tag}"
    pmos(f"Mramp_{tag}_src", ramp, "psmall", "vdd", "2u", "12u", "2 nA charge, well above leak")
    nmos(f"Mramp_{tag}_reset", ramp, "started_b", f"reset_{tag}", "0.3u", "4u", "stacked: off leak is nA at ff 70 C")
    nmos(f"Mramp_{tag}_reset2", f"reset_{tag}", "started_b", "vss", "0.3u", "4u", None)
    pmos(f"Mramp_{tag}_latch", ramp, hold, "vdd", "0.3u", "2u", "hysteresis, low leakage")
    cmim(f"Cramp_{tag}", ramp, side, caps, "sets window")
    nmos(f"Mcomp_{tag}_tail", f"tail_{tag}", "ntimer", "vss", "4u", "32u", "3 nA")
    nmos(f"Mcomp_{tag}_in", f"comp_{tag}", ramp, f"tail_{tag}", "1u", "1u", "small gate leak")
    nmos(f"Mcomp_{tag}_ref", trip, "level", f"tail_{tag}", "1u", "1u", "small gate leak")
    pmos(f"Mcomp_{tag}_load", f"comp_{tag}", f"comp_{tag}", "vdd", "1u", "4u", "mirror")
    pmos(f"Mcomp_{tag}_out", trip, f"comp_{tag}", "vdd", "1u", "4u", "mirror")
    pmos(f"Mhold_{tag}_p", hold, trip, "vdd", "0.5u", "1u", "trips near vdd - 0.4 V")
    nmos(f"Mhold_{tag}_n", hold, "ntimer", "vss", "4u", "32u", "3 nA pull-down")
    pmos(f"Mhold_{tag}_off", hold, "kick", "vdd", "0.3u", "0.5u", "defined until started")
    # Two MIM plates slow the latch's flip, which with a few fF of wire alone has stalled the
    # start-up transients with 'timestep too small' (design notes, stalls at the logic edges).
    cmim(f"Ctrip_{tag}", trip, "11.5u", 1, "200 fF at 1.5 fF/um2, slewed by the comparator's 3 nA tail")
    cmim(f"Chold_{tag}", hold, "16.3u", 1, "400 fF, slewed by the 3 nA pull-down")


timer("a", 4, "50u", "acquire window, 15 pF")
timer("b", 2, "58u", "bypass, 2/3 of window")

group("logic")
pmos("Macq_nand_p1", "acquire_b", "kick", "vdd", "0.5u", "0.5u", "logic")
pmos("Macq_nand_p2", "acquire_b", "hold_a", "vdd", "0.5u", "0.5u", "logic")
nmos("Macq_nand_n1", "acquire_b", "kick", "acq_mid", "0.5u", "0.5u", "logic")
nmos("Macq_nand_n2", "acq_mid", "hold_a", "vss", "0.5u", "0.5u", "logic")
pmos("Macq_inv_p", "acquire", "acquire_b", "vdd", "1u", "0.5u", "output drive")
nmos("Macq_inv_n", "acquire", "acquire_b", "vss", "0.5u", "0.5u", "output drive")
pmos("Mbyp_nand_p1", "bypass_b", "kick", "vdd", "0.5u", "0.5u", "logic")
pmos("Mbyp_nand_p2", "bypass_b", "hold_b", "vdd", "0.5u", "0.5u", "logic")
nmos("Mbyp_nand_n1", "bypass_b", "kick", "byp_mid", "0.5u", "0.5u", "logic")
nmos("Mbyp_nand_n2", "byp_mid", "hold_b", "vss", "0.5u", "0.5u", "logic")
pmos("Mbyp_inv_p", "bypass", "bypass_b", "vdd", "0.5u", "0.5u", "logic")
nmos("Mbyp_inv_n", "bypass", "bypass_b", "vss", "0.5u", "0.5u", "logic")

# Each plain capacitor is a wire load, estimated from its route; acquire runs to the servo, about
# 50 fF. Larger capacitances are kit devices above.
group("estimated wire loads")
for node, value in [
    ("pgate", "30f"), ("ngate", "30f"), ("ncas", "20f"), ("kick", "10f"), ("started_b", "5f"), ("en_b", "20f"),
    ("level", "20f"), ("tap", "10f"), ("fvf_raw", "20f"), ("ref_gate", "5f"),
    ("psmall", "20f"), ("ntimer", "10f"), ("ramp_a", "10f"), ("ramp_b", "10f"), ("trip_a", "10f"), ("trip_b", "10f"),
    ("hold_a", "10f"), ("hold_b", "10f"), ("bypass", "10f"), ("bypass_b", "10f"), ("acquire", "50f"),
    ("acquire_b", "10f"),
    ("master_res", "10f"), ("vcasn_foot", "10f"), ("vcasp_head", "10f"), ("level_foot", "10f"),
    ("p1_mid", "5f"), ("p2_mid", "5f"), ("nbias_mid", "5f"), ("nbias_raw", "10f"), ("nbias_gate", "5f"), ("vcasn_mid", "5f"), ("level_mid", "5f"),
    ("n2_mid", "5f"), ("n2_drain", "5f"), ("Mpbias_snk_n1", "5f"), ("Mpbias_snk_n2", "5f"),
    ("Mvcasp_snk_n1", "5f"), ("Mvcasp_snk_n2", "5f"), ("small_n1", "5f"), ("small_n2", "5f"),
    ("tail_a", "5f"), ("tail_b", "5f"), ("comp_a", "5f"), ("comp_b", "5f"),
]:
    wire(node, value)

# xschem output

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "hvnmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "capa": "capa.sym",
}
OFFSETS = {
    "nmos": [(20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1)],
    "hvnmos": [(20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1)],
    "pmos": [(20, 30, 1), (-20, 0, 0), (20, -30, 1), (20, 0, 1)],
    "rppd": [(0, -30, 1), (0, 30, 1)],
    "rhigh": [(0, -30, 1), (0, 30, 1)],
    "cmim": [(0, -30, 1), (0, 30, 1)],
    "capa": [(0, -30, 1), (0, 30, 1)],
}

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
for index, (kind, net) in enumerate(PINS):
    lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

label = 0
column, row = 0, -1
for entry in devices:
    if entry[0] == "group":
        row += 1
        column = 0
        lines.append(f"T {{{entry[1]}}} -100 {row * 400 - 120} 0 0 0.4 0.4 {{}}")
        continue
    kind, name, nets, params, reason = entry
    if column == 14:
        row += 1
        column = 0
    x, y = column * 260, row * 400
    column += 1
    if kind in ("nmos", "pmos", "hvnmos"):
        model = "sg13_hv_nmos" if kind == "hvnmos" else f"sg13_lv_{kind}"
        attributes = (f"name={name} l={params['l']} w={params['w']} ng=1 m={params['m']} "
                      f"model={model} spiceprefix=X")
    elif kind in ("rppd", "rhigh"):
        attributes = (f"name={name} w={params['w']} l={params['l']} model={kind} body={params['body']} "
                      f"spiceprefix=X b={params['b']} m=1")
    elif kind == "cmim":
        attributes = f"name={name} model=cap_cmim w={params['w']} l={params['l']} m=1 spiceprefix=X"
    else:
        attributes = f"name={name} value={params['value']}"
    lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}")
    for (dx, dy, flip), net in zip(OFFSETS[kind], nets):
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
    if reason:
        lines.append(f"T {{{reason}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

lines.append("T {Generated by bias_gen_sch.py from its device table. Edit the table, not this file.} "
             "-100 -300 0 0 0.3 0.3 {}")

with open(sys.argv[1] if len(sys.argv) > 1 else "bias_gen.sch", "w") as handle:
    handle.write("\n".join(lines) + "\n")
