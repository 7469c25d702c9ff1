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
fresh clone, SIGNOFF OPEN) on the transistor schematics (no layout is drawn yet), at the three corners of the specification (typ: tt, 1.2 V,
27 C; slow: ss, wcs resistors and capacitors, 1.08 V, 0 C; fast: ff, bcs, 1.32 V, 70 C) and at 5
and 15 uA of microphone current. The range is the least and greatest value over those runs.

| row | limit | schematic, range | status |
|---|---|---|---|
| transimpedance at 1 kHz, transient from the capsule, typical | 97 to 103 dBOhm | 99.9 | met |
| the same at every corner | 97 to 103 dBOhm | 99.0 to 100.7 | met |
| small-signal transimpedance at 1 kHz | 97 to 103 dBOhm | 99.0 to 100.7 | met |
| transimpedance under mismatch, 20 samples a corner | 97 to 103 dBOhm | 8 of 20 slow samples find no DC operating point | open |
| low corner | at most 150 Hz | 54 to 92 | met |
| high corner into 5 pF | at least 12 kHz | 107 to 197 kHz | met |
| input noise, 100 Hz to 10 kHz | at most 300 pA rms | 230 to 428 | missed, open |
| THD, 1 uA peak at 1 kHz | at most 1 % | 0.22 to 0.30 | met |
| THD at ff, 1.08 V, 70 C, 15 uA | at most 1 % | 0.31 | met |
| supply rejection, 100 Hz to 10 kHz | at least 36 dB | 38.4 to 49.5 | met (stretch 50 dB missed) |
| power at idle, typical | at most 12 uW | 4.34 to 4.35 | met |
| mic node | at least 0.6 V | 0.63 to 0.66 | met |
| output offset from vref | within 5 mV | -3.3 to 0.0 | met |
| output offset under mismatch, 15 uA | within 20 mV | 10 of 20 slow samples find no DC operating point | open |
| transimpedance loop margin (`fb`) | at least 55 deg | 72.2 to 85.9 | met |
| loop margin at `y` | at least 55 deg | 57.4 to 73.3 | met |
| servo loop margin | at least 60 deg | 78.7 to 84.6 | met |
| settling after a 1 ms supply ramp | at most 20 ms | 3.9 to 5.3 | met |
| settling after a 50 ms supply ramp, from its end | at most 20 ms | -16.2 to 7.7 | met |
| settling after `en` low for 2 ms | at most 20 ms | 0.53 to 1.30 | met |
| model against transistors | at most 0.5 dB | no model yet | open |

The saturation margins of M2, M3 and the output load (printed by the idle and thd benches) are
below the 50 mV that the design asks for, and the slow corner at 1.32 V finds no DC operating
point; both are listed. The open rows, with their reasons, are in `signoff/pending`. The design,
the noise shares, the crossings and the reasons for the sizes are in `doc/design_notes.rst`,
the reviews of the plan in `doc/design_review.rst`.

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
| benches/ | the microphone model, one ngspice deck per bench, measure.py for the figures, nodeset_blocks.inc (written by tools/nodeset.py) |
| signoff/ | preamp.toml, the locked limits and the list of open items |
| tests/ | tests of measure.py and the planted faults |
| tools/ | nodeset.py, which writes the stability bench's nodesets from the settle bench at each corner |
| doc/ | design notes and the design review |

## Run time

On this machine (8 cores), in this revision's CI run, the sign-off took 774 s for the rows and
18 s for the planted fault, and the whole `.ci/run` (installs included, empty HOME) 802 s, within
the 15 minute aim. The longest single runs are the
start-up benches with their 1 us step limit: 60 ms after a 1 ms ramp, 100 ms with a 50 ms
ramp, and 122 ms for the restart, each several minutes, so the 2 minute aim per bench is
missed. The whole CI run (`.ci/run` in a fresh clone with an empty HOME, installs included)
prints its own wall time as its last line.
