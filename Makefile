SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/fmfsk_limiter.gds
MERGED := build/fmfsk_limiter.merged.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO := build/signoff/fmfskifstrip.sim.discriminator+fsk2
OPENVAF ?= openvaf
MODEL := build/model/fmfskifstrip.osdi
ENVELOPE := build/model/fmfskifstrip_envelope.osdi

.PHONY: all build model layout demo test unit signoff plots crossings extractor-settling clean

all: build demo

build: benches/fsk2_source.inc model

benches/fsk2_source.inc: scripts/fsk2.tcl
	tclsh scripts/fsk2.tcl source > $@

model: $(MODEL) $(ENVELOPE)

$(MODEL): model/fmfskifstrip.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

$(ENVELOPE): model/fmfskifstrip_envelope.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

layout: $(LAYOUT)

$(LAYOUT): layout/fmfsk_limiter.tcl layout/resistor_layers.py \
  cells/fmfsk_limiter.sp cells/fmfsk_gain_cell.sp cells/fmfsk_pseudo_res.sp
	@mkdir -p build
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fmfsk_limiter.tcl \
	  > build/magic.log 2>&1 < /dev/null || { tail -20 build/magic.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@

# Magic writes every drawn finger as a transistor of its own, which doubles
# the device evaluations of a whole-chain transient.
$(MERGED): $(LAYOUT) scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/fmfsk_limiter.toml fmfsk_limiter
	tclsh scripts/merge_fingers.tcl build/extracted/fmfsk_limiter.spice $@

demo: build layout $(MERGED)
	$(SIGNOFF) sim signoff/fmfskifstrip.toml discriminator fsk2 --corner tt
	@cat $(DEMO)/spec/table.md

test: build unit signoff

unit:
	tclsh tests/run.tcl

signoff: build $(MODEL) $(ENVELOPE) layout $(MERGED)
	@mkdir -p build/ci
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/ci/$$name.log; \
	done

PLOT_RUN := build/signoff/fmfskifstrip.sim.discriminator+powerup+waveform+limiter_ac+model/spec
FULL_RUN ?= build/signoff/fmfskifstrip/spec
PLOT_SOURCE := extracted limiter, other blocks schematic

# The ss and ff discriminator curves are drawn only where a whole sign-off run
# has left them in FULL_RUN, because the plots run every bench at tt alone.
plots: layout $(MERGED) $(MODEL)
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT) doc/plots/fmfsk_limiter_layout.png
	$(SIGNOFF) sim -j 2 --samples 0 signoff/fmfskifstrip.toml discriminator powerup waveform limiter_ac model --corner tt
	gnuplot -e "data='$(PLOT_RUN)/waveform/tt/chain_waveform'; out='doc/plots/chain_waveform_tt.png'; source='$(PLOT_SOURCE)'" scripts/plot_waveform.gp
	gnuplot -e "data='$(PLOT_RUN)/limiter_ac/tt/limiter_response'; out='doc/plots/limiter_ac_tt.png'; source='extracted, tt'" scripts/plot_limiter_ac.gp
	gnuplot -e "data='$(PLOT_RUN)/model/tt/model_fsk4_levels'; out='doc/plots/fsk4_levels_tt.png'; source='model, tt'" scripts/plot_fsk4.gp
	tclsh scripts/discriminator_curve.tcl $(PLOT_RUN)/discriminator/tt \
	  $(wildcard $(FULL_RUN)/discriminator/ss $(FULL_RUN)/discriminator/ff) > build/discriminator_curve.dat
	gnuplot -e "data='build/discriminator_curve.dat'; out='doc/plots/discriminator.png'; source='$(PLOT_SOURCE)'" scripts/plot_discriminator.gp
	tclsh scripts/duty_track.tcl $(PLOT_RUN)/powerup/tt/powerup_lop 0.6 > build/powerup_duty_tt.dat
	gnuplot -e "data='build/powerup_duty_tt.dat'; out='doc/plots/powerup_tt.png'; source='$(PLOT_SOURCE), tt'; \
	  settle=$$(sed -n 's/^settle_us = //p' $(PLOT_RUN)/powerup/tt/post.log)" scripts/plot_powerup.gp

CROSSINGS := signoff/crossings/crossings.toml

# outside CI
crossings: build layout $(MERGED)
	$(SIGNOFF) sim -j 4 --samples 0 $(CROSSINGS) limiter_ac duty buffer_loop discriminator --corner ss_hot,ff_low,tt_wcs,tt_bcs
	$(SIGNOFF) sim -j 2 --samples 0 $(CROSSINGS) limiter_ac --corner sf,fs --out build/signoff/skewed

extractor-settling: build layout $(MERGED)
	$(SIGNOFF) sim -j 3 signoff/fmfskifstrip.toml extractor_long --corner tt,ss,ff

clean:
	rm -rf build
