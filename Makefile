SHELL := /bin/bash
CELLS    := csa_core sh_amp rtrim bias sf_buf
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
PYTHON   ?= python3

.PHONY: all setup netlists sim unit signoff test crossings clean layout rules logic flow datasheet spectra

all: setup netlists signoff

setup:
	bash tools/setup.sh

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

# one bench at one corner while designing
sim: netlists
	@if [ -z "$(BENCH)" ]; then echo "make sim: give BENCH=pulse|linearity|trim|noise|model|stab|startup|power|rate|dc" >&2; exit 2; fi
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# the crossings of supply, temperature and passives outside CI; results in doc/crossings.md
crossings: netlists layout
	@mkdir -p build
	@set -o pipefail; for b in pulse stab startup dc; do signoff sim crossings/channel.toml $$b; done | tee build/crossings.log

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists layout
	@echo "--- signoff/pending (figures not met yet, and parts not built) ---"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "--- signoff run $$c"; signoff run $$c; done

test: setup netlists unit rules signoff

# csa_core drawn: the GDS and its resistor blocks
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.tcl tools/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl > build/layout/magic.log 2>&1
	$(PYTHON_EXE) tools/extblock.py $@

rules: build/layout/csa_core.gds
	$(PYTHON_EXE) tools/layout_rules.py build/layout/csa_core.gds

# the trim register: Icarus benches, and its OpenROAD flow into build/flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# the model's long records: pulse-height spectra and pile-up at five corners; results in doc/spectra.md
spectra: netlists layout
	@set -e; for c in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim signoff/channel.toml model --corner $$c --samples 0 --out build/spectra/$$c; done
	$(PYTHON) tools/spectra.py build/spectra

# the datasheet and its curves from a signoff run folder; MODEL=1 draws the model's ENC line
RUN      ?= build/signoff/channel
RUN_NAME ?= the signoff run in $(RUN)
datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) --run-name "$(RUN_NAME)" $(if $(MODEL),--model)

clean:
	rm -rf build
