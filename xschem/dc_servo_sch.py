#!/usr/bin/env python3
# Writes dc_servo.sch from the device table below (xschem 3.4.7 text format).
# Usage: python3 xschem/dc_servo_sch.py xschem/dc_servo.sch

import sys

PINS = [
    ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "sense"), ("ipin", "vref"), ("iopin", "mic"),
    ("iopin", "itail"), ("ipin", "acquire"), ("ipin", "en"), ("ipin", "y"),
]

# (kind, name, nets, size, reason); MOS nets are drain, gate, source, bulk
DEVICES = [
    # servo output stage and integrator
    ("rppd", "RS", ("vdd", "servo_source"), dict(w="4e-6", l="180e-6"), "11.7k, 0.21 V at 16 uA wcs"),
    ("pmos", "MS", ("mic", "servo_gate", "servo_source", "vdd"), dict(w="1000u", l="1u", ng=20),
     "weak inversion, flicker vs gate leakage"),
    ("cmim", "CI", ("servo_gate", "vdd"), dict(w="70e-6", l="70e-6", m=66), "485 pF sets f_low"),
    # source followers that shift both OTA inputs down
    ("nmos", "MFS", ("vdd", "sense", "sense_shift", "vss"), dict(w="0.5u", l="160u"), "level shift, room for tail"),
    ("nmos", "MFSB", ("sense_shift", "itail", "vss", "vss"), dict(w="1u", l="20u", m=4), "four units"),
    ("nmos", "MFR", ("vdd", "vref", "vref_shift", "vss"), dict(w="0.5u", l="160u"), "level shift, room for tail"),
    ("nmos", "MFRB", ("vref_shift", "itail", "vss", "vss"), dict(w="1u", l="20u", m=4), "four units"),
    # five-transistor OTA
    ("nmos", "MIS", ("servo_gate", "sense_shift", "tail", "vss"), dict(w="10u", l="10u"), "area for flicker"),
    ("nmos", "MIR", ("mirror", "vref_shift", "tail", "vss"), dict(w="10u", l="10u"), "area for flicker"),
    ("pmos", "MLD", ("mirror", "mirror", "vdd", "vdd"), dict(w="10u", l="10u"), "area for flicker"),
    ("pmos", "MLO", ("servo_gate", "mirror", "vdd", "vdd"), dict(w="10u", l="10u"), "area for flicker"),
    ("nmos", "MTAIL", ("tail", "itail", "vss", "vss"), dict(w="1u", l="20u"), "one itail unit"),
    # acquire: 99 more tail units
    ("nmos", "MASW1", ("tail", "acquire", "acquire_mid", "vss"), dict(w="0.15u", l="0.13u"), "stacked for low leakage"),
    ("nmos", "MASW2", ("acquire_mid", "acquire", "acquire_tail", "vss"), dict(w="0.15u", l="0.13u"),
     "stacked for low leakage"),
    ("nmos", "MACQ", ("acquire_tail", "itail", "vss", "vss"), dict(w="1u", l="20u", m=99), "99 units, tail x100"),
    ("nmos", "MBD", ("itail", "itail", "vss", "vss"), dict(w="1u", l="20u"), "itail diode, unit"),
    # collapsed-mic rescue, watching y
    ("nmos", "MPF", ("pullup_bias", "itail", "vss", "vss"), dict(w="1u", l="20u"), "one unit"),
    ("pmos", "MPD", ("pullup_bias", "pullup_bias", "vdd", "vdd"), dict(w="0.5u", l="10u"), "pull-up diode"),
    ("pmos", "MPU", ("detect", "pullup_bias", "vdd", "vdd"), dict(w="0.5u", l="10u"), "3 nA pull-up"),
    ("nmos", "MDET", ("detect", "y", "vss", "vss"), dict(w="0.15u", l="10u"), "trips at y = 0.06 to 0.25 V"),
    ("nmos", "MRS1", ("servo_gate", "detect", "rescue_mid", "vss"), dict(w="0.15u", l="0.13u"),
     "stacked for low leakage"),
    ("nmos", "MRS2", ("rescue_mid", "detect", "rescue_sink", "vss"), dict(w="0.15u", l="0.13u"),
     "stacked for low leakage"),
    ("nmos", "MRES", ("rescue_sink", "itail", "vss", "vss"), dict(w="1u", l="20u", m=200),
     "200 units, beats acquire tail"),
    # enable
    ("pmos", "MINVP", ("enable_n", "en", "vdd", "vdd"), dict(w="0.3u", l="0.13u"), "en inverter"),
    ("nmos", "MINVN", ("enable_n", "en", "vss", "vss"), dict(w="0.15u", l="0.13u"), "en inverter"),
    ("pmos", "MOFF", ("servo_gate", "en", "vdd", "vdd"), dict(w="0.3u", l="1u"), "servo off, low leakage"),
    ("nmos", "MSENSE", ("sense", "enable_n", "vss", "vss"), dict(w="1u", l="0.13u"), "sense to vss"),
    ("nmos", "MBOFF", ("itail", "enable_n", "vss", "vss"), dict(w="0.3u", l="0.13u"), "mirrors off"),
    ("nmos", "MDOFF", ("detect", "enable_n", "vss", "vss"), dict(w="0.15u", l="0.13u"), "rescue off"),
]

# estimated wire loads to vss until the block is drawn
WIRES = [("servo_gate", "40f"), ("servo_source", "20f"), ("tail", "10f"), ("sense_shift", "10f"),
         ("vref_shift", "10f"), ("mirror", "10f"), ("itail", "20f"), ("acquire_tail", "10f"),
         ("detect", "5f"), ("rescue_sink", "10f"), ("pullup_bias", "5f"), ("enable_n", "10f")]

COLUMNS, PITCH_X, PITCH_Y = 6, 300, 250


def main(path):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, net) in enumerate(PINS):
        out.append(f"C {{{kind}.sym}} -400 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    labels = 0

    def label(x, y, flip, net):
        nonlocal labels
        labels += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}")

    for index, (kind, name, nets, size, reason) in enumerate(DEVICES):
        x = 200 + PITCH_X * (index % COLUMNS)
        y = 100 + PITCH_Y * (index // COLUMNS)
        if kind == "rppd":
            out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={size['w']} l={size['l']} "
                       f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
            label(x, y - 30, 1, nets[0])
            label(x, y + 30, 1, nets[1])
        elif kind == "cmim":
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={size['w']} "
                       f"l={size['l']} m={size['m']} spiceprefix=X}}")
            label(x, y - 30, 1, nets[0])
            label(x, y + 30, 1, nets[1])
        else:
            model = f"sg13_lv_{kind}"
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} w={size['w']} l={size['l']} "
                       f"ng={size.get('ng', 1)} m={size.get('m', 1)} model={model} spiceprefix=X}}")
            drain, gate, source, bulk = nets
            # the PMOS symbol has its source on top, the NMOS its drain
            label(x + 20, y + 30 if kind == "pmos" else y - 30, 1, drain)
            label(x - 20, y, 0, gate)
            label(x + 20, y - 30 if kind == "pmos" else y + 30, 1, source)
            label(x + 20, y, 1, bulk)
        out.append(f"T {{{reason}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    for index, (net, value) in enumerate(WIRES):
        x = 200 + 120 * index
        out.append(f"C {{capa.sym}} {x} 1350 0 0 {{name=CW{index + 1} value={value}}}")
        label(x, 1320, 1, net)
        label(x, 1380, 1, "vss")
    out.append("T {wire loads} 200 1400 0 0 0.2 0.2 {}")
    out.append("T {Written by xschem/dc_servo_sch.py from its device table; edit the script, not this file} "
               "-400 -480 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
