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

RESULTS_TABLE

## Use

```
make typ      # the whole preamplifier at typical, driven by the microphone model
make test     # the project's own tests, then signoff run on every configuration in signoff/
```

`make corners CORNER=slow TEMP=0 VDD=1.08` runs every bench at one corner, `make noise
CORNER=fast` the noise bench, and `make mc SEED=7` one mismatch sample of the ac bench.
`IMIC=15u` sets the microphone current of any of them.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `make test` ends with its verdict, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on
the list of open items in `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the four leaf blocks: fvf_sense, current_amp, dc_servo, bias_gen |
| spice/ | tia_core.sp (the drawn core, not drawn yet) and preamp.sp (the top level) |
| benches/ | the microphone model, one ngspice deck per bench, measure.py for the figures |
| signoff/ | preamp.toml, the locked limits and the list of open items |
| tests/ | tests of measure.py and the planted faults |
| tools/ | bench.py, which runs one bench at one corner outside sign-off |
| doc/ | design notes and the design review |

RUN_TIMES
