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
IMIC ?= 10u

corner_args = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) --param imic=$(IMIC)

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
	$(PYTHON) tools/bench.py function --corner typ
	$(PYTHON) tools/bench.py ac --corner typ
	$(PYTHON) tools/bench.py idle --corner typ

corners: netlists
	@for bench in function ac noise thd psrr idle stability startup; do \
	  $(PYTHON) tools/bench.py $$bench $(corner_args) || exit 1; done

noise: netlists
	$(PYTHON) tools/bench.py noise $(corner_args)

mc: netlists
	$(PYTHON) tools/bench.py ac $(corner_args) --seed $(SEED)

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
