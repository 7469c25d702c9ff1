# Current-sensing electret-microphone preamplifier on IHP SG13G2

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := fvf_sense current_amp dc_servo bias_gen
NETLISTS := $(BLOCKS:%=build/netlist/%.spice) build/netlist/tia_core.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
comma := ,

CORNER ?= typ
TEMP ?=
VDD ?=
SEED ?= 7
SAMPLES ?= 5
IMIC ?= 10u

# Benches run through signoff sim, so that the corners live only in the locked limits.
SIM := signoff sim signoff/preamp.toml
corner_args = --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) --at imic=$(IMIC)

.PHONY: all netlists typ corners noise mc test unit signoff layout drc lvs pex layout-png model-check \
	crossings overload-long model-parameters sweep dynamic-range datasheet area clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

# the drawn core's schematic netlist: its two leaf netlists and the subcircuit that joins them
build/netlist/tia_core.spice: build/netlist/fvf_sense.spice build/netlist/current_amp.spice spice/tia_core.sp
	cat $^ > $@

# The core's layout: layout/tia_core.tcl in Magic, then EXTBlock over the rppd strips, which
# Magic's GDS lacks (tools/extblock.py). Nothing here is committed.
layout: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl tools/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -n -i "error\|must be" build/layout/magic.log
	$(PYTHON_EXE) tools/extblock.py build/layout/tia_core_magic.gds $@

# DRC and LVS of the core are signoff's (the kit's KLayout deck, Magic and Netgen)
drc: layout netlists
	signoff run signoff/tia_core.toml --only drc

lvs: layout netlists
	signoff run signoff/tia_core.toml --only lvs

# the extracted netlist (capacitance only) that the sign-off rows simulate
pex: layout netlists
	signoff extract signoff/tia_core.toml tia_core
	@test -s build/extracted/tia_core.spice

# doc/tia_core_layout.png, a generated picture of the drawn core
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/tia_core.gds doc/tia_core_layout.png 1400

typ: netlists layout
	$(SIM) function ac idle --corner typ --at imic=$(IMIC) --samples 0 --out build/sim/typ

corners: netlists layout
	$(SIM) function ac noise thd psrr idle stability startup $(corner_args) --samples 0 --out build/sim/corners

noise: netlists layout
	$(SIM) noise $(corner_args) --samples 0 --out build/sim/noise

mc: netlists layout
	$(SIM) ac $(corner_args) --samples $(SAMPLES) --seed $(SEED) --out build/sim/mc

# idle, ac, stability and thd at the four crossings and both currents, each from its own nodesets
crossings: netlists layout
	$(PYTHON) tools/crossings.py

# 20 Hz and low-frequency noise bursts of 0.5 and 1 s at both currents (build/overload_long.md)
LONG_CORNERS ?= typ slow fast

overload-long: netlists layout
	$(PYTHON) tools/overload_long.py $(LONG_CORNERS)

unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# The real-number model: its bench at one corner, then its records at the three corners, from the
# parameters that the model bench extracts there. The records are committed, failures too.
MODEL_CORNERS := typ slow fast
MODEL_RUNS := build/sim/model
MODEL_PARAMETERS = $(MODEL_CORNERS:%=$(MODEL_RUNS)/spec/model/%/model_parameters.json)

model-check: netlists layout
	$(SIM) model --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) \
	  --samples 0 --out build/sim/model-check

model-parameters: netlists layout
	-$(SIM) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --samples 0 --out $(MODEL_RUNS)

sweep: model-parameters
	@mkdir -p doc/records
	$(PYTHON) model/simulate.py sweep $(MODEL_PARAMETERS) --out doc/records/thd_sweep.csv

dynamic-range: model-parameters
	@mkdir -p doc/records
	$(PYTHON) model/simulate.py dynamic-range $(MODEL_PARAMETERS) --out doc/records/dynamic_range.csv

# doc/datasheet.md and its plots, from the last sign-off run and the model's records; a clone
# with no sign-off run makes one first (a SIGNOFF OPEN or FAIL run still leaves its figures)
SIGNOFF_VALUES := build/signoff/preamp/spec/values.csv

$(SIGNOFF_VALUES): | netlists layout
	-signoff run signoff/preamp.toml
	@test -s $@ || { echo "no sign-off figures in $@"; exit 1; }

datasheet: $(SIGNOFF_VALUES) area
	$(PYTHON) tools/datasheet.py build/signoff/preamp --area build/area.md

# Each block's area (build/area.md): the drawn core by the area that signoff's LVS records, the
# servo and the bias generator estimated from their netlists. A sign-off run that fails still
# leaves its report, and area.py refuses the figure unless LVS passed.
TIA_CORE_REPORT := build/signoff/tia_core/report.json

$(TIA_CORE_REPORT): build/layout/tia_core.gds build/netlist/tia_core.spice | netlists
	-signoff run signoff/tia_core.toml

area: netlists $(TIA_CORE_REPORT)
	$(PYTHON) tools/area.py

clean:
	rm -rf build
