# redmic_current_preamp

A micropower preamplifier for an electret microphone in a hearing-instrument chip, on IHP
SG13G2 with sg13_lv devices. It supplies the microphone's JFET buffer, holds the JFET drain
(`mic`) at a fixed voltage with a flipped voltage follower, senses the JFET's supply current
and turns it into a voltage with a 100 dBOhm transimpedance. It runs from 1.08 to 1.32 V and
0 to 70 C. The topology is the FVF current-sensing preamplifier of Yodtean and Thanachayanont
("A Micropower CMOS Preamplifier for Cochlear Implant System", Section 2.1).

```
             vdd ──────────┬──────────────┬───────────────┬──────────
                           │              │               │
                     ┌─────┴─────┐  ┌─────┴─────┐   ┌─────┴──────┐
           en ──────►│ bias_gen  ├─►│ dc_servo  │   │ output load│ (current_amp)
                     └─────┬─────┘  │ 5T OTA +  │   └─────┬──────┘
             biases, vref, │        │ cap_cmim  │         │
             acquire       ▼        └──┬─────▲──┘         │
                                  servo│     │ sense      │
  JFET drain  mic ◄────────────────────┘     └────────────┤ out ──► 5 pF
  (electret)   │                                          │
               ├──► fvf_sense ──y──► current_amp (M2:M3 = 1:4) ──┘
               │                                          │
               └──────────────── Rf (rppd) ◄──────────────┘ fb
```

## Results

All figures come from `signoff run signoff/preamp.toml` in this revision's CI run (`.ci/run` in a
fresh clone with an empty HOME, SIGNOFF OPEN) on the transistor schematics (no layout is drawn yet), at the three corners of the
specification (typ: tt, 1.2 V, 27 C; slow: ss, wcs resistors and capacitors, 1.08 V, 0 C; fast:
ff, bcs, 1.32 V, 70 C) and at 5 and 15 uA of microphone current. The range is the least and
greatest value over those runs.

| row | limit | schematic, range | status |
|---|---|---|---|
| transimpedance at 1 kHz, transient from the capsule, typical | 97 to 103 dBOhm | 99.9 | met |
| the same at every corner | 97 to 103 dBOhm | 99.1 to 100.7 | met |
| small-signal transimpedance at 1 kHz | 97 to 103 dBOhm | 99.0 to 100.7 | met |
| transimpedance under mismatch, 20 samples a corner | 97 to 103 dBOhm | 99.0 to 100.7 | met |
| low corner | at most 150 Hz | 54 to 92 | met |
| high corner into 5 pF | at least 12 kHz | 106 to 213 kHz | met |
| input noise, 100 Hz to 10 kHz | at most 300 pA rms | 201 to 381 (typical 236 and 280) | missed at fast, open |
| THD, 1 uA peak at 1 kHz | at most 1 % | 0.20 to 0.30 | met |
| THD at ff, 1.08 V, 70 C, 15 uA | at most 1 % | 0.30 | met |
| supply rejection, 100 Hz to 10 kHz | at least 36 dB | 37.9 to 49.1 | met (stretch 50 dB missed) |
| power at idle, typical | at most 12 uW | 4.81 to 4.82 | met |
| mic node | at least 0.6 V | 0.64 to 0.66 | met |
| output offset from vref | within 5 mV | -3.0 to 0.1 | met |
| output offset under mismatch, 15 uA | within 20 mV | -7.3 to 3.9 | met |
| transimpedance loop margin (`fb`) | at least 55 deg | 72.8 to 86.2 | met |
| loop margin at `y` | at least 55 deg | 58.1 to 73.9 | met |
| servo loop margin | at least 60 deg | 78.5 to 84.8 | met |
| settling after a 1 ms supply ramp | at most 20 ms | 3.8 to 5.2 | met |
| settling after a 50 ms supply ramp, from its end | at most 20 ms | -9.7 to 8.3 | met |
| settling after `en` low for 2 ms | at most 20 ms | 0.69 to 1.10 | met |
| model against transistors | at most 0.5 dB | no model yet | open |

The saturation margins that the idle and thd benches print are at least 66 mV for M2, M3 and
the output load units at the 1 uA signal peaks at every corner and at ff, 1.08 V, 70 C. The
crossing ss, 1.32 V, 0 C, run once outside CI, finds no DC operating point at 5 uA and is
listed. The open rows, with their reasons, are in `signoff/pending`. The design, the noise
shares, the crossings and the reasons for the sizes are in `doc/design_notes.rst`, the reviews
of the plan in `doc/design_review.rst`.

## Use

```
make typ      # function, ac and idle at typical, driven by the microphone model
make test     # the project's own tests, then signoff run on every configuration in signoff/
```

`make corners CORNER=slow TEMP=0 VDD=1.08` runs every bench at one corner, `make noise
CORNER=fast` the noise bench with its per-block shares, and `make mc SEED=7` a short mismatch
run of the ac bench (`SAMPLES=5`). `IMIC=15u` sets the microphone current of any of them. Each
runs `signoff sim`, so the corners come only from the locked limits, and leaves its decks and
logs under build/sim.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `make test` ends with its verdict, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on
the list of open items in `signoff/pending`, which CI prints. The kit's latch-up rule LU.b and
its wide-metal spacing rules are checked by signoff's drc with the kit's own deck once the core
is drawn, so the project writes no checker of its own for them.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the four leaf blocks: fvf_sense, current_amp, dc_servo, bias_gen; dc_servo.sch and bias_gen.sch are written by dc_servo_sch.py and bias_gen_sch.py from their device tables |
| spice/ | tia_core.sp (the drawn core, not drawn yet) and preamp.sp (the top level) |
| benches/ | the microphone model, one ngspice deck per bench, measure.py for the figures, nodeset_preamp.inc and nodeset_blocks.inc (written by tools/nodeset.py) |
| signoff/ | preamp.toml, the locked limits and the list of open items |
| tests/ | tests of measure.py and the planted faults |
| tools/ | nodeset.py, which writes the decks' nodesets from the state bench's operating point at each corner (`python3 tools/nodeset.py` after a change of any block) |
| doc/ | design notes and the design review |

## Run time

On this machine (8 cores), in this revision's last CI run (commit 297ba63), the sign-off took
760 s for the rows and 15 s for the planted fault, and the whole `.ci/run` (installs included,
empty HOME) 784 s, within the 15 minute aim; the run before it (ed1d500) took 815 s. The longest single runs are the start-up benches with their 1 us
step limit: 60 ms after a 1 ms ramp, 100 ms with a 50 ms ramp, and 122 ms for the restart,
2 to 5 minutes each, so the 2 minute aim per bench is missed. The CI run prints its own wall
time as its last line.
