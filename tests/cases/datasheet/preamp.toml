# Two corners and a few rows, for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[cell]]
name = "tia_core"
layout = "build/layout/tia_core.gds"
schematic = "build/netlist/tia_core.spice"

[[cell]]
name = "dc_servo"
schematic = "build/netlist/dc_servo.spice"

[[spec]]
name = "transimpedance"
figure = "ac.transimpedance_db"
min = 97
max = 103
unit = "dBohm"
about = "small-signal transimpedance at 1 kHz, untrimmed"
corners = ["typ"]
reason = "a short case for the tests"
at = {imic = ["5u"]}

[[spec]]
name = "noise"
figure = "noise.input_noise_pa"
max = 300
unit = "pA rms"
about = "input-referred noise current, 100 Hz to 10 kHz"
corners = ["typ"]
reason = "a short case for the tests"
at = {imic = ["5u"]}

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1
unit = "%"
about = "total harmonic distortion for a 1 uA peak at 1 kHz"
at = {imic = ["5u"]}

[[spec]]
name = "psrr"
figure = "psrr.psrr_min_db"
min = 36
unit = "dB"
about = "supply rejection, worst point from 100 Hz to 10 kHz"
corners = ["typ"]
reason = "a short case for the tests"
at = {imic = ["5u"]}

[[spec]]
name = "mic_node"
figure = "idle.mic_v"
min = 0.6
unit = "V"
about = "JFET drain node held by the FVF input cell"
at = {imic = ["5u", "15u"]}

[[spec]]
name = "startup"
figure = "startup.settle_ms"
max = 20
unit = "ms"
about = "output settled after a supply ramp"
corners = ["typ"]
reason = "a short case for the tests"
at = {imic = ["5u"]}

[[spec]]
name = "model"
figure = "model.transimpedance_error_db"
max = 0.5
unit = "dB"
about = "real-number model against the transistors, transimpedance at 1 kHz"
