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
    # servo output stage and second integrator
    ("rppd", "RS", ("vdd", "servo_source"), dict(w="4e-6", l="180e-6"), "11.7k, 0.21 V at 16 uA wcs"),
    ("pmos", "MS", ("mic", "servo_gate", "servo_source", "vdd"), dict(w="1000u", l="1u", ng=20),
     "weak inversion, flicker vs gate leakage"),
    ("cmim", "CI", ("servo_gate", "vdd"), dict(w="70e-6", l="70e-6", m=66), "485 pF, proportional crossover"),
    # source followers that shift both OTA inputs down
    ("nmos", "MFS", ("vdd", "sense", "sense_shift", "vss"), dict(w="0.5u", l="160u"),
     "level shift, room for tail"),
    ("nmos", "MFSB", ("sense_shift", "itail", "vss", "vss"), dict(w="1u", l="20u", m=8),
     "eight units: 45 to 60 mV more shift than four, and less noise"),
    ("nmos", "MFR", ("vdd", "vref", "vref_shift", "vss"), dict(w="0.5u", l="160u"),
     "level shift, room for tail"),
    ("nmos", "MFRB", ("vref_shift", "itail", "vss", "vss"), dict(w="1u", l="20u", m=8), "matches MFSB"),
    # proportional path: five-transistor OTA into the servo gate
    ("nmos", "MIS", ("servo_gate", "sense_shift", "tail", "vss"), dict(w="10u", l="40u"),
     "W/L 1/4, tail 10 to 17 mV lower: with the followers, MIS saturated under 0.32 V at ss, 70 C"),
    ("nmos", "MIR", ("mirror", "vref_shift", "tail", "vss"), dict(w="10u", l="40u"), "matches MIS"),
    ("pmos", "MLD", ("mirror", "mirror", "vdd", "vdd"), dict(w="10u", l="10u"), "area for flicker"),
    ("pmos", "MLO", ("servo_gate", "mirror", "vdd", "vdd"), dict(w="10u", l="10u"), "area for flicker"),
    ("nmos", "MTAIL", ("tail", "itail", "vss", "vss"), dict(w="1u", l="20u"), "one itail unit"),
    # integral path: OTA with mirrored outputs, integrating on CINT
    ("nmos", "MIS1", ("integrator_sense", "sense_shift", "integrator_tail", "vss"), dict(w="10u", l="10u"),
     "matched to MIR1"),
    ("nmos", "MIR1", ("integrator_ref", "vref_shift", "integrator_tail", "vss"), dict(w="10u", l="10u"),
     "matched to MIS1"),
    ("pmos", "MLS1", ("integrator_sense", "integrator_sense", "vdd", "vdd"), dict(w="1u", l="40u"),
     "mirror input, saturated as a diode at fast"),
    ("pmos", "MLR1", ("integrator_ref", "integrator_ref", "vdd", "vdd"), dict(w="1u", l="40u"),
     "mirror input, saturated as a diode at fast"),
    ("pmos", "MOS1", ("integrator", "integrator_sense", "vdd", "vdd"), dict(w="1u", l="40u"),
     "sources I_sense"),
    ("pmos", "MOR1", ("integrator_return", "integrator_ref", "vdd", "vdd"), dict(w="1u", l="40u"),
     "copies I_ref"),
    ("nmos", "MNR1", ("integrator_return", "integrator_return", "vss", "vss"), dict(w="0.15u", l="250u"),
     "return mirror, saturated as a diode at fast"),
    ("nmos", "MNO1", ("integrator", "integrator_return", "vss", "vss"), dict(w="0.15u", l="250u"),
     "sinks I_ref, output down to 0.1 V"),
    ("nmos", "MTAIL1", ("integrator_tail", "itail", "vss", "vss"), dict(w="1u", l="20u"),
     "one unit, gm against the MG2 gate leakage"),
    ("cmim", "CINT", ("integrator", "vss"), dict(w="70e-6", l="70e-6", m=12), "88 pF, zero below 0.3 fc"),
    ("nmos", "MG2", ("servo_gate", "integrator", "sink_mid", "vss"), dict(w="0.15u", l="200u"),
     "supplies the gate leakage, long for Vgs at fast"),
    ("nmos", "MG2D", ("sink_mid", "sink_mid", "sink_foot", "vss"), dict(w="0.15u", l="40u"),
     "lifts the integrator above 0.15 V at fast"),
    ("nmos", "MG2L", ("sink_foot", "itail", "vss", "vss"), dict(w="1u", l="20u", m=10),
     "limits windup to 10 units, above the boosted OTA's own offset current"),
    # acquire: both tails 25 times, released along a ramp on boost
    ("pmos", "MBFEED", ("boost_feed", "pullup_bias", "vdd", "vdd"), dict(w="0.5u", l="10u", m=24),
     "24 units into the replica, OTA tail x25"),
    ("nmos", "MBFSW", ("boost_feed", "acquire", "boost_ref", "vss"), dict(w="0.3u", l="0.13u"),
     "feed on in acquire"),
    ("nmos", "MBREP1", ("boost_ref", "boost_ref", "boost_rep_mid", "vss"), dict(w="0.15u", l="0.13u", m=4),
     "replica of MAP1, MAP2"),
    ("nmos", "MBREP2", ("boost_rep_mid", "boost_ref", "vss", "vss"), dict(w="0.15u", l="0.13u", m=4),
     "replica of MAP1, MAP2"),
    ("nmos", "MBSW1", ("boost_ref", "acquire", "boost_mid", "vss"), dict(w="0.15u", l="0.13u"),
     "copies the replica, stacked for low leakage"),
    ("nmos", "MBSW2", ("boost_mid", "acquire", "boost", "vss"), dict(w="0.15u", l="0.13u"),
     "copies the replica, stacked for low leakage"),
    ("cmim", "CB", ("boost", "vss"), dict(w="70e-6", l="70e-6", m=4),
     "29 pF, tail falls e-fold in 13 to 21 ms"),
    ("nmos", "MBS1", ("boost", "itail", "boost_s1", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS2", ("boost_s1", "itail", "boost_s2", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS3", ("boost_s2", "itail", "boost_s3", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS4", ("boost_s3", "itail", "boost_s4", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS5", ("boost_s4", "itail", "boost_s5", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS6", ("boost_s5", "itail", "boost_s6", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS7", ("boost_s6", "itail", "boost_s7", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MBS8", ("boost_s7", "itail", "vss", "vss"), dict(w="1u", l="400u"),
     "ramp, about 1/70 of a unit at typical for the eight"),
    ("nmos", "MAP1", ("tail", "boost", "boost_p_mid", "vss"), dict(w="0.15u", l="0.13u", m=4),
     "24 units at the replica level"),
    ("nmos", "MAP2", ("boost_p_mid", "boost", "vss", "vss"), dict(w="0.15u", l="0.13u", m=4),
     "stacked for low leakage"),
    ("nmos", "MAI1", ("integrator_tail", "boost", "boost_i1", "vss"), dict(w="0.15u", l="0.13u"),
     "four in series, an eighth of MAP1: integral path about x4 in acquire"),
    ("nmos", "MAI2", ("boost_i1", "boost", "boost_i2", "vss"), dict(w="0.15u", l="0.13u"),
     "the release's integral share, between windup and lag"),
    ("nmos", "MAI3", ("boost_i2", "boost", "boost_i3", "vss"), dict(w="0.15u", l="0.13u"), "stacked"),
    ("nmos", "MAI4", ("boost_i3", "boost", "vss", "vss"), dict(w="0.15u", l="0.13u"), "stacked"),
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

# estimated wire loads to vss until the block is drawn; boost_feed snaps to vdd when acquire
# ends, and with its junctions alone the edge stalled ngspice
WIRES = [("servo_gate", "40f"), ("servo_source", "20f"), ("tail", "10f"), ("sense_shift", "10f"),
         ("vref_shift", "10f"), ("mirror", "10f"), ("itail", "20f"), ("integrator_tail", "10f"),
         ("integrator_sense", "10f"), ("integrator_ref", "10f"), ("integrator_return", "10f"),
         ("integrator", "20f"), ("sink_mid", "5f"), ("sink_foot", "5f"), ("boost", "10f"), ("boost_ref",
     "10f"),
         ("detect", "5f"), ("rescue_sink", "10f"), ("rescue_mid", "5f"),
         ("boost_feed", "20f"), ("boost_mid", "5f"), ("pullup_bias", "5f"), ("enable_n", "10f")]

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
    base = 100 + PITCH_Y * ((len(DEVICES) + COLUMNS - 1) // COLUMNS) + 100
    for index, (net, value) in enumerate(WIRES):
        x = 200 + 120 * index
        out.append(f"C {{capa.sym}} {x} {base} 0 0 {{name=CW{index + 1} value={value}}}")
        label(x, base - 30, 1, net)
        label(x, base + 30, 1, "vss")
    out.append(f"T {{wire loads}} 200 {base + 50} 0 0 0.2 0.2 {{}}")
    out.append("T {Written by xschem/dc_servo_sch.py from its device table; edit the script, not this file} "
               "-400 -480 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
