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

All figures come from `signoff run signoff/preamp.toml` and `signoff run signoff/tia_core.toml`
in the CI run of commit e4ada31 (`.ci/run` in a fresh clone with an empty HOME, SIGNOFF OPEN for
preamp, SIGNOFF PASS for tia_core). The transimpedance core (`tia_core`: M1, Ib, the mirror,
the load, Cc and Rf) is simulated as extracted from its layout (Magic, capacitance only);
the bias generator and the DC servo are transistor schematics. Signoff's own tables call every
row of preamp "on the schematic", because those two blocks are not drawn. The corners are the
specification's (typ: tt, 1.2 V, 27 C; slow: ss, wcs resistors and capacitors, 1.08 V, 0 C;
fast: ff, bcs, 1.32 V, 70 C), at 5 and 15 uA of microphone current; the range is the least and
greatest value over those runs. The model rows run at 10 uA. The supply-rejection rows also run
at the crossings of 1.08 and 1.32 V with 0 and 70 C that the corners miss, for typical, slow
and fast transistors (typical, wcs and bcs passives), each from its own operating point.

| row | limit | view | range | status |
|---|---|---|---|---|
| transimpedance at 1 kHz, transient from the capsule, typical | 97 to 103 dBOhm | extracted core | 100.0 | met |
| the same at every corner | 97 to 103 dBOhm | extracted core | 99.1 to 100.8 | met |
| small-signal transimpedance at 1 kHz | 97 to 103 dBOhm | extracted core | 99.1 to 100.8 | met |
| transimpedance under mismatch, 20 samples a corner | 97 to 103 dBOhm | extracted core | 99.1 to 100.8 | met |
| the drawn core alone (tia_core's core_ac bench) | 97 to 103 dBOhm | extracted core | 99.1 to 100.8 | met |
| low corner | at most 150 Hz | extracted core | 52 to 97 | met |
| high corner into 5 pF | at least 12 kHz | extracted core | 105 to 216 kHz | met |
| input noise, 100 Hz to 10 kHz | at most 300 pA rms | extracted core | 191 to 348 (typical 220 and 262) | missed at fast, open |
| THD, 1 uA peak at 1 kHz | at most 1 % | extracted core | 0.18 to 0.28 | met |
| THD at ff, 1.08 V, 70 C, 15 uA | at most 1 % | extracted core | 0.28 | met |
| supply rejection, 100 Hz to 10 kHz | at least 36 dB | extracted core | 44.1 to 50.4 | met (stretch 50 dB missed) |
| the same at the ten crossings of supply and temperature | at least 36 dB | extracted core | 37.5 to 54.1 | met |
| power at idle, typical | at most 12 uW | extracted core | 5.26 to 5.27 | met |
| mic node | at least 0.6 V | extracted core | 0.67 to 0.68 | met |
| output offset from vref | within 5 mV | extracted core | -3.9 to -0.1 | met |
| the same at ff, 1.08 V, 70 C | within 5 mV | extracted core | -2.8 to -1.5 | met |
| output offset under mismatch, 15 uA | within 20 mV | extracted core | -9.5 to 5.4 | met |
| transimpedance loop margin (`fb`) | at least 55 deg | extracted core | 72.7 to 86.2 | met |
| loop margin at `y` | at least 55 deg | extracted core | 58.0 to 74.0 | met |
| servo loop margin | at least 60 deg | extracted core | 79.8 to 84.2 | met |
| servo zero over crossover, f_z / f_c | at most 0.3 | extracted core | 0.11 to 0.21 | met |
| the same at ff, 1.08 V, 70 C and at ss, 1.32 V, 0 C | at most 0.3 | extracted core | 0.09 to 0.25 | met |
| settling after a 1 ms supply ramp, to its operating point and to vref | at most 20 ms | extracted core | 1.66 to 3.10 | met |
| servo tail within 1.25 times its idle value after the ramp | at most 150 ms | extracted core | 59 to 99 | met |
| settling after a 50 ms supply ramp, from its end | at most 20 ms | extracted core | -18.9 to 8.3 | met |
| settling after `en` low for 2 ms | at most 20 ms | extracted core | 1.07 to 1.94 | met |
| model against transistors, transimpedance at 1 kHz | at most 0.5 dB | model and extracted core | 0.044 to 0.050 | met |
| the model's transimpedance at 1 kHz | 97 to 103 dBOhm | model | 99.06 to 100.72 | met |
| the model's low corner | at most 150 Hz | model | 56 to 92 | met |
| the model's high corner | at least 12 kHz | model | 133 to 179 kHz | met |

Area of each block (`make area` in the CI run of commit e4ada31; the drawn core by signoff's
LVS figure, the others estimated from their netlists):

| block | view | MOS (um2) | resistors (um2) | cap_cmim (um2) | sum (um2) | sum (mm2) | cap_cmim share |
|---|---|---|---|---|---|---|---|
| tia_core | layout, signoff's figure |  |  |  | 11,135 | 0.0111 |  |
| tia_core | schematic estimate | 1,015 | 484 | 3,612 | 5,111 | 0.0051 | 70.7 % |
| dc_servo | schematic estimate | 11,463 | 723 | 415,694 | 427,881 | 0.4279 | 97.2 % |
| bias_gen | schematic estimate | 31,350 | 104,939 | 325,556 | 461,845 | 0.4618 | 70.5 % |
| preamp | drawn core and the two estimates |  |  | 744,862 | 900,861 | 0.9009 | 82.7 % |

The drawn core is 11,135 um2 and carries 363.5 fF of wiring capacitance (signoff's figures
tia_core.area_um2 and tia_core.wiring_fF), with zero DRC errors in the kit's KLayout deck and
an LVS match (Magic and Netgen). Its picture is `doc/tia_core_layout.png`. The idle and thd
benches print the least drain voltage of M2, M3 and the load units: at the 1 uA peaks at least
263 mV for M2 and M3 and 199 mV for the load. `make crossings` runs the idle, ac, stability
and thd benches outside CI at twelve of the crossings that the corners miss (fast transistors
at 1.08 V and 70 C, slow ones at 1.32 V and 0 C, typical transistors with wcs and with bcs
passives, and the eight crossings of the supply-rejection rows: typical transistors at 1.08
and 1.32 V with 0 and 70 C, slow ones at 70 C, fast ones at 0 C), each from its own nodesets.
Every run there solves and meets the limits of the corner rows, but for the servo's zero
ratio at ff, 1.08 V, 0 C and 15 uA, 0.302 against 0.3, with 74 degrees of servo margin
(design notes, crossings). The design, the layout, the noise shares, the model, the
crossings and the reasons for the sizes are in `doc/design_notes.rst`, the reviews of the plan
in `doc/design_review.rst`, and the port from the 0.35 um original in `doc/porting.rst`.
`doc/datasheet.md` is the datasheet, written by `make datasheet`.

### The real-number model

`model/preamp_model.sv` is a real-number SystemVerilog model of the whole preamplifier, with
the microphone's signal current and the supply ripple as inputs and `out` as its output. It
holds the transimpedance Rf alpha / (1 + alpha), the type-2 servo's high pass, the core's pole
pair, the input-referred noise density with its flicker corner, second and third order
distortion, the output window and a supply gain. The model bench (`model/bench.py`) takes every
parameter from block runs at the corner it runs at and compares the model's transimpedance at
1 kHz with the whole circuit's from an ac run of its own. On the model (`make sweep` and
`make dynamic-range`, records in `doc/records/`), THD reaches 1 % at about 2.1 to 2.3 uA peak
and the dynamic range is 73.3 to 77.5 dB. The distortion coefficients are fitted at the 1 uA
peak, and a run of the circuit at 2.15 uA gives 0.28 % where the model gives 0.96 %, so these
two records are pessimistic (design notes, Real-number model).

### Open items

`signoff/pending` holds what is not met:

- the input noise at the fast corner (191 to 348 pA against 300 in the CI run of commit e4ada31,
  three recorded attempts, design notes, noise); a servo with a four times slower idle loop met
  the row everywhere but failed the start-up rows and is not kept;
- the overload recovery (6 to 90 ms against 20 ms, missed at typical and slow), the shorted
  microphone's supply current (35 to 71 uA against 30 uA) and the planted servo fault that
  would guard the rescue's qualification: the two-part rescue and the current limit were built
  but found no operating point at the slow corner, so neither their rows nor the fault are in
  (design notes, overload and a shorted microphone);
- the microphone bench model, whose JFET is a behavioural square law and not ngspice's NJF
  element, because the level-1 JFET stalled the start-up transients at the logic edges
  (design notes, design failures).

The model's distortion above the 1 uA peak is not a row of the specification and is kept as a
limit of the model in the design notes. The overload and shorted-microphone benches (`overload`,
`short_mic`) are listed in signoff/preamp.toml without rows, so `signoff run` leaves them out
until the circuit that meets their rows is in.

## Use

```
make typ            # function, ac and idle at typical, driven by the microphone model
make layout         # the core's layout from layout/tia_core.tcl (build/layout/tia_core.gds)
make drc            # signoff's drc of the core: the kit's KLayout deck
make lvs            # signoff's lvs of the core: Magic's extraction against its schematic, by Netgen
make pex            # the extracted netlist that the rows simulate (build/extracted/tia_core.spice)
make model-check    # the model bench at one corner (CORNER=typ): parameters, model, comparison
make sweep          # THD against input peak on the model at the three corners (doc/records/)
make dynamic-range  # noise to the 1 % THD input on the model at the three corners (doc/records/)
make crossings      # idle, ac, stability and thd at the twelve crossings, as one table (build/sim/crossings)
make overload-long  # 20 Hz and noise bursts of 0.5 and 1 s at the corners and both currents (build/overload_long.md)
make datasheet      # doc/datasheet.md and its plots from the last sign-off run (one first if none)
make area           # each block's area, the core's from signoff and the others estimated (build/area.md);
                    # it refuses a netlist with a plain capacitor beyond a 50 fF wire load
make test           # the project's own tests, then signoff run on every configuration in signoff/
```

`make layout-png` redraws `doc/tia_core_layout.png` from the layout with KLayout's Python
module (`$PYTHON_EXE`).

`make overload-long` runs the long overloads at ten times the rated 1 uA peak, a 20 Hz sine for
0.5 s and 1 s of noise below 50 Hz at 7 uA rms, at the three corners and both currents.
`LONG_CORNERS=typ` narrows it to one corner. The noise comes from a fixed seed, and a run that
fails stays in the table as failed.

`make corners CORNER=slow TEMP=0 VDD=1.08` runs every bench at one corner, `make noise
CORNER=fast` the noise bench with its per-block shares, and `make mc SEED=7` a short mismatch
run of the ac bench (`SAMPLES=5`). `IMIC=15u` sets the microphone current of any of them. Each
runs `signoff sim`, builds the netlists and the layout that it simulates, and leaves its decks
and logs under build/sim. A deck cannot see the process or the temperature, so a run by hand at
a crossing names it, as in `signoff sim signoff/preamp.toml thd --corner fast --at vdd=1.08
--at crossing=1`, or it starts from the nodesets of the corner with the same supply. The
crossings are numbered in the design notes (Operating points). `make sweep` and `make
dynamic-range` run the model bench at the three corners first and then the model in Icarus; a
corner that fails is written into the record as failed.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45,
xschem, Magic, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), matplotlib and the IHP
SG13G2 kit under `$PDK_ROOT`. `make test` ends with its verdict, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on
the list of open items in `signoff/pending`, which CI prints. The kit's latch-up rule LU.b and
its wide-metal spacing rules M1.e, M1.f and Mn.e are checked by signoff's drc, which runs the
kit's own deck on the drawn core, so the project writes no checker of its own for them, nor
for anything else that signoff checks.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the four leaf blocks: fvf_sense, current_amp, dc_servo, bias_gen; dc_servo.sch and bias_gen.sch are written by dc_servo_sch.py and bias_gen_sch.py from their device tables |
| spice/ | tia_core.sp (the drawn core's schematic, joining fvf_sense and current_amp) and preamp.sp (the top level) |
| layout/ | tia_core.tcl, the Magic script that draws the core with the kit's devices |
| benches/ | the microphone model, one ngspice deck per bench, the model bench's block decks (model_*.sp), measure.py for the figures, nodeset_preamp.inc and nodeset_blocks.inc (written by tools/nodeset.py) |
| model/ | preamp_model.sv and its testbench, simulate.py (runs the model in Icarus and measures it), bench.py (the model bench: parameters from block runs, then the comparison) |
| signoff/ | preamp.toml (the whole preamplifier and the model), tia_core.toml (the drawn core), the locked limits and the list of open items |
| tests/ | tests of measure.py, of the model and its bench, of the datasheet generator, of the nodesets, the crossings' table and the long overloads' noise and table, of the area report (which also holds every block's netlist, as `make netlists` writes it, to kit devices and plain capacitors of at most a 50 fF wire load), their cases, and the planted faults |
| tools/ | nodeset.py, which writes the decks' nodesets from the state bench's operating point at each corner and crossing (Newton seeded by the power-up bench, the integrating node's hold released along a DC sweep), and the crossings' scratch configuration build/crossings.toml with those two benches (`python3 tools/nodeset.py` after a change of any block or of the layout); crossings.py, which runs `make crossings`; overload_long.py, which runs `make overload-long` and writes its noise burst with a fixed seed; extblock.py, which adds EXTBlock over the rppd strips of Magic's GDS; layout_png.py, which draws doc/tia_core_layout.png; datasheet.py, which writes doc/datasheet.md and its plots; area.py, which prints each block's area for `make area` |
| doc/ | design notes, the design review, the porting note, the datasheet and its plots (generated by `make datasheet`), the model's records (generated by `make sweep` and `make dynamic-range`) and tia_core_layout.png (generated by `make layout-png`) |

## Run time

On this machine (8 cores), in the CI run of commit e4ada31 (`.ci/run` in a fresh clone with an
empty HOME), the whole `.ci/run` (installs, unit tests, preamp's and tia_core's checks, the
area report and the datasheet) took 416 s, within the 25 minute aim; preamp's rows took 274 s
and its planted fault 63 s as signoff printed them. The longest single runs are the start-up
benches, which now run 175 ms past their origin with a 1 us step limit through the timer and
ngspice's own steps after it: about 1 minute after a 1 ms ramp or a restart and about 4 minutes
with the 50 ms ramp, whose fine part lasts 60 ms. The model bench takes about 75 s a corner.
Outside CI, `make crossings` takes about 160 s (96 runs, eight at a time), and `python3
tools/nodeset.py` 2.5 to 3.5 minutes (the power-up seeds, then the state sweeps of the three
corners and twelve crossings, retried at another hold target where one fails). `make overload-long` took 13 minutes for its 12 runs, eight at a
time, because a 1.15 s transient with a 10 us step limit takes about 6 minutes. Alone at
typical, the overload bench takes about 30 s with the 1 kHz burst and 17 s with the 50 Hz one,
and short_mic about 15 s. These three times were taken on the circuit of commit 13fed47 and
have not been timed again, but for the overload bench with the 1 kHz burst, 31 s on commit
78fa16d. The CI run prints its own wall time as its last line. The
committed `doc/datasheet.md` was written by `make datasheet`'s generator from the sign-off run
of the CI run of commit 6ed4a8b, whose figures are those of commit e4ada31 (the same circuit),
with the model's records of `make sweep` and `make dynamic-range` on that circuit.
