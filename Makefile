# Baitrim: netlists from source, simulation and sign-off

CELLS := bgr_core bgr_follow bgr_startup bgr_range bgr_ota bgr_bias bgr_ls bgr_vddd_detect
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

export TMPDIR := /tmp

.PHONY: all netlists sim test clean crossings

all: netlists

netlists: $(CELLS:%=build/xschem/%.spice) build/bgr_ctrl.spice

# the .nodeset includes of the deck benches at code 64: the whole circuit solved at two corners
build/start_code64.inc build/start_code64_open.inc &: $(CELLS:%=build/xschem/%.spice) build/bgr_ctrl.spice \
		build/pex/bgr_core.spice spice/baitrim.spice benches/start_point.py benches/spread.py tools/start_nodeset.py
	python3 tools/start_nodeset.py build/start_code64.inc build/start_code64_open.inc

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch
	@test -s $@

build/bgr_ctrl.spice: rtl/bgr_ctrl.sv rtl/bgr_ctrl.ys tools/ctrl_netlist.py
	@mkdir -p build
	TERM=xterm yosys -q -s rtl/bgr_ctrl.ys
	python3 tools/ctrl_netlist.py build/bgr_ctrl_yosys.spice $@

# the function bench at typical on the extracted core, then VREF on both ranges in one line
sim: netlists build/pex/bgr_core.spice build/start_code64.inc
	signoff sim signoff/baitrim.toml function --corner typical --out build/signoff/sim
	@python3 tools/vref_summary.py build/signoff/sim/spec/function/typical/run.log

# LU.b and wide-line spacing on the drawn core, by our own script
.PHONY: rules
rules: build/gds/bgr_core.gds
	python3 layout/rules.py build/gds/bgr_core.gds bgr_core

# the drawn core, from the kit's PCells, and its picture
.PHONY: layout layout-png pex
pex: build/pex/bgr_core.spice
layout: build/gds/bgr_core.gds
layout-png: doc/bgr_core.png

build/gds/bgr_core.gds: layout/bgr_core.py
	python3 layout/bgr_core.py

# the extraction with wire resistance that the whole circuit simulates: Magic's own netlist
# (extracted emptied), shortened by merge_extracted; signoff then judges the shortened one
build/pex/bgr_core.spice: build/gds/bgr_core.gds build/xschem/bgr_core.spice tools/merge_extracted.py
	signoff extract -D extracted= signoff/bgr_core.toml bgr_core
	python3 tools/merge_extracted.py build/extracted/bgr_core.spice $@

doc/bgr_core.png: build/gds/bgr_core.gds
	python3 layout/bgr_core.py --png $@

test: netlists layout build/pex/bgr_core.spice build/start_code64.inc
	python3 -m pytest -q tests
	python3 layout/rules.py build/gds/bgr_core.gds bgr_core
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, outside CI (about 12 minutes on 3 cores)
crossings: netlists
	python3 tools/crossings.py -j 3

# bgr_ctrl placed and routed by the stock OpenROAD flow, then its slack at each corner (about a minute)
.PHONY: flow
flow:
	flow/run.sh build/flow

# 100 parts trimmed as the trim bench trims them, at typical on a far seed base, with the centred
# aim and with the 1.200 V aim; writes doc/trim_spread.rst (outside CI: about four core-hours)
TRIM_SPREAD_CORES ?= 6
.PHONY: trim-spread
trim-spread: netlists build/pex/bgr_core.spice
	BAITRIM_TRIM_ALSO_AIM=1.2 signoff sim -j $(TRIM_SPREAD_CORES) signoff/baitrim.toml trim --corner typical \
		--samples 100 --seed 300 --out build/trim_spread
	python3 tools/trim_spread.py build/trim_spread/spec/trim \
		--run "make trim-spread (signoff sim signoff/baitrim.toml trim --corner typical --samples 100 --seed 300)"

# doc/datasheet.md and its plots, from the last `signoff run signoff/baitrim.toml` and the model
.PHONY: datasheet
datasheet:
	python3 model/datasheet.py
