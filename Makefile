# jelcol build and benches
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIG := signoff/jelcol.toml
CELLS := jelcol_pixel jelcol_load jelcol_sampler jelcol_ota jelcol_array jelcol_ls jelcol_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= $(shell nproc)

.PHONY: all netlist rtl typ corners fpn drift-frame signoff test layout lvs pex flow model datasheet clean

all: netlist rtl layout

# leaf netlists from the schematics, one xschem at a time
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/jelcol_wire.sym scripts/netlist.sh
	scripts/netlist.sh $< build/xschem

# sequencer: Icarus images and the synthesised netlist
rtl: build/rtl/jelcol_seq_cosim.vvp

build/rtl/jelcol_seq_cosim.vvp build/rtl/jelcol_seq_syn.v &: $(wildcard rtl/*.sv) $(wildcard tb/*.sv) scripts/build_rtl.sh
	scripts/build_rtl.sh

# main job: the whole column at the typical corner
typ: all
	signoff sim $(CONFIG) column --corner typical

# every row at every corner, as CI runs it
corners signoff: all
	signoff run -j $(JOBS) $(CONFIG)

# dark FPN over the 40 mismatch samples at typical
fpn: all
	signoff sim -j $(JOBS) $(CONFIG) fpn --corner typical --samples 40

# dark drift over a 33 ms frame, 40 samples hot at every corner and both ends of the VRST window
# The idle stretch steps by up to 10 us, which gave the drift of a 0.2 us run within 0.3 %.
FRAME := build/drift_frame

# signoff sim exits 1 on the missed dark_drift row, so the spread script checks that every
# sample printed its figures instead. Any other exit status stops the target.
drift-frame: all
	for corner in fast typical slow; do \
	  signoff sim -j $(JOBS) $(CONFIG) drift --corner $$corner --samples 40 --at temp=105 \
	    --at vrst_drop=0.34,0.38 --at t_late=33m --at t_step=10u --out $(FRAME)/$$corner \
	    >$(FRAME)-$$corner.log 2>&1 || [ $$? -eq 1 ] || { cat $(FRAME)-$$corner.log; exit 1; }; \
	done
	python3 benches/sample_spread.py $(FRAME)/fast/spec/drift $(FRAME)/typical/spec/drift \
	  $(FRAME)/slow/spec/drift --figures dark_drift_signed_mv col_reset_v --samples 40 \
	  --out $(FRAME)/spread.md

# .ci/run installs the test packages from tests/requirements.txt; make test never reaches a registry
test: all
	@python3 -c "import pytest, matplotlib" 2>/dev/null || \
	  { echo "make test: pytest or matplotlib is missing, install tests/requirements.txt" >&2; exit 1; }
	python3 -m pytest -q tests

# core layout from its Magic script, then the project's own LU.b and wide-metal checks on it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/jelcol_core.gds

build/layout/jelcol_core.gds: layout/jelcol_core.tcl scripts/layout_rules.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jelcol_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { echo "make layout: Magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }
	python3 scripts/layout_rules.py $@ || { rm -f $@; exit 1; }

# DRC and LVS of the drawn core against its leaf netlists
lvs: layout netlist
	signoff run signoff/jelcol_core.toml --only drc,lvs

# extracted core into build/extracted
pex: layout netlist
	signoff extract signoff/jelcol_core.toml jelcol_core

# sequencer through the kit's OpenROAD flow into build/flow, timed at slow and fast
flow:
	scripts/flow_bench.sh

# model records too long for CI: 64-level linearity and the 256-column FPN image at typical
MODEL_SIM := build/signoff/jelcol.sim.model/spec/model
FPN_RUN := build/signoff/jelcol.sim.fpn/spec

model: all
	signoff sim -j $(JOBS) $(CONFIG) model
	signoff sim -j $(JOBS) $(CONFIG) fpn --corner typical --samples 40
	python3 model/long_runs.py --parameters $(MODEL_SIM)/typical/model_parameters.txt \
	  --fpn-values $(FPN_RUN)/values.csv --work build/model --plots doc \
	  --label "model, typical, make model"

# datasheet plots from the runs of make model, the flow and the drawn core
SETTLING_SIM := build/signoff/jelcol.sim.settling/spec/settling

datasheet: model flow
	signoff sim $(CONFIG) settling --corner slow --at temp=105
	python3 scripts/datasheet_plots.py --model-dir build/model --typical $(MODEL_SIM)/typical \
	  --fast $(MODEL_SIM)/fast --settling $(SETTLING_SIM)/slow_temp_105.0 --out doc
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/jelcol_core.gds doc/jelcol_core_layout.png
	flow/layout_png.sh

clean:
	rm -rf build spec
