# Current-sensing electret-microphone preamplifier on IHP SG13G2

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := fvf_sense current_amp dc_servo bias_gen
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

CORNER ?= typ
TEMP ?=
VDD ?=
SEED ?= 7
SAMPLES ?= 5
IMIC ?= 10u

# Benches run through signoff sim, so that the corners live only in the locked limits.
SIM := signoff sim signoff/preamp.toml
corner_args = --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) --at imic=$(IMIC)

.PHONY: all netlists typ corners noise mc test unit signoff layout drc lvs pex model-check datasheet clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

typ: netlists
	$(SIM) function ac idle --corner typ --at imic=$(IMIC) --samples 0 --out build/sim/typ

corners: netlists
	$(SIM) function ac noise thd psrr idle stability startup $(corner_args) --samples 0 --out build/sim/corners

noise: netlists
	$(SIM) noise $(corner_args) --samples 0 --out build/sim/noise

mc: netlists
	$(SIM) ac $(corner_args) --samples $(SAMPLES) --seed $(SEED) --out build/sim/mc

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

layout drc lvs pex model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
