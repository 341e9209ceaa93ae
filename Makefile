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

.PHONY: all setup netlists sim unit signoff test clean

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

clean:
	rm -rf build
