# fantail-front: netlists, one bench, the tests and the sign-off run.
#   make            set-up, netlists and the channel's sign-off run (the main job)
#   make test       set-up, the measurement code's tests and signoff run on every configuration
#   make sim BENCH=pulse CORNER=tt   one bench at one corner while designing
#   make netlists   the xschem leaves into build/cells/
SHELL := /bin/bash
CELLS    := csa_core sh_amp rtrim bias sf_buf
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNER   ?= tt
PYTHON   ?= python3

.PHONY: all setup netlists sim unit signoff test clean layout rules

all: setup netlists signoff

setup:
	bash tools/setup.sh

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

sim: netlists
	@if [ -z "$(BENCH)" ]; then echo "make sim: give BENCH=pulse|linearity|trim|noise|stab|startup|power" >&2; exit 2; fi
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	@echo "--- signoff/pending (figures not met yet, and parts not built) ---"; cat signoff/pending
	signoff lock
	@set -e; for c in $(CONFIGS); do echo "--- signoff run $$c"; signoff run $$c; done

test: setup netlists unit signoff

# csa_core drawn: the GDS, its resistor blocks, and the netlist without wire loads for LVS
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/csa_core.gds build/cells/csa_core.lvs.spice

build/layout/csa_core.gds: layout/csa_core.tcl tools/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl > build/layout/magic.log 2>&1
	$(PYTHON_EXE) tools/extblock.py $@

build/cells/csa_core.lvs.spice: build/cells/csa_core.spice
	grep -v '^CW' $< > $@

rules: build/layout/csa_core.gds
	$(PYTHON_EXE) tools/layout_rules.py build/layout/csa_core.gds

clean:
	rm -rf build
