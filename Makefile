SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO := build/signoff/fmfskifstrip.sim.discriminator+fsk2

.PHONY: all build demo test unit signoff plots clean

all: build demo

build: benches/fsk2_source.inc

benches/fsk2_source.inc: scripts/fsk2.tcl
	tclsh scripts/fsk2.tcl source > $@

demo: build
	$(SIGNOFF) sim signoff/fmfskifstrip.toml discriminator fsk2 --corner tt
	@cat $(DEMO)/spec/table.md

test: build unit signoff

unit:
	tclsh tests/run.tcl

signoff: build
	@mkdir -p build/ci
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/ci/$$name.log; \
	done

plots:
	$(SIGNOFF) sim signoff/fmfskifstrip.toml waveform --corner tt
	gnuplot -e "data='build/signoff/fmfskifstrip.sim.waveform/spec/waveform/tt/chain_waveform'; out='doc/plots/chain_waveform_tt.png'" scripts/plot_waveform.gp

clean:
	rm -rf build
