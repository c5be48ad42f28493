# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of firstcascade
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

# Four runs at a time. The same 45-clock mode H deck took 353 CPU seconds
# with eight runs on the eight cores and 204 with about five.
JOBS    ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/fc_cancel.vvp
REPLAY  := build/cosim/fc_cancel_replay.vvp
LAYOUT  := build/layout/fc_integrator1.gds
DRAWN   := fc_integrator1 fc_ota1 fc_sc1
MERGED  := $(foreach cell,$(DRAWN),build/merged/$(cell).spice)
KITLAY  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CROSSED := clockgen comparator dacdrive ota1_ac ota2_ac ota_headroom int1_settle startup \
           sw_ron noise_h sc2_ratio ota1_offset
CORNERS := x_ss_cold,x_ff_hot,x_fs_hot,x_ss_bcs,x_ff_wcs

.PHONY: all cosim model layout extract run test signoff crossings mode_change noise_transient sweeps datasheet picture clean

all: cosim model layout extract

# ==============================================================================
# Cancellation logic for the transistor benches
# ==============================================================================

cosim: $(COSIM) $(REPLAY)

$(COSIM): rtl/fc_cancel.sv benches/cosim/fc_cancel_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s fc_cancel_cosim $^

$(REPLAY): rtl/fc_cancel.sv benches/cosim/fc_cancel_replay.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s fc_cancel_replay $^

# ==============================================================================
# Real-number model
# ==============================================================================

MODEL_SRC := $(addprefix model/,fc_params.sv fc_gauss.sv fc_ota_noise.sv fc_ktc_noise.sv \
               fc_integrator.sv fc_comparator.sv fc_model.sv fc_model_tb.sv) rtl/fc_cancel.sv
MODEL     := build/model/fc_model

# Verilator's own compile flags are kept (-Os and no -march), because a
# target with fused multiply-add would round differently from Icarus.
model: $(MODEL) $(MODEL).vvp

$(MODEL): $(MODEL_SRC)
	mkdir -p $(dir $@)
	verilator --binary -j 2 --top-module fc_model_tb --Mdir $(dir $@)verilator \
		-o $(abspath $@) $(MODEL_SRC)

$(MODEL).vvp: $(MODEL_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s fc_model_tb $(MODEL_SRC)

# ==============================================================================
# Layout of the first integrator
# ==============================================================================

# One run writes fc_ota1.gds and fc_sc1.gds beside fc_integrator1.gds.
layout: $(LAYOUT)

$(LAYOUT): layout/fc_integrator1.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KITLAY) klayout -zz -r $< -rd outdir=$(dir $@)

# Magic extracts every finger as a device of its own, which would multiply
# the device count of the whole-modulator transient several times. The
# simulated netlists have their parallel fingers merged into one device each.
extract: $(MERGED)

build/merged/%.spice: $(LAYOUT) $(wildcard ip/*.spice) layout/extract.toml tools/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml $*
	mkdir -p $(dir $@)
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# ==============================================================================
# Main job, tests and sign-off
# ==============================================================================

# mod_h simulates the drawn integrator's extraction, so a fresh clone builds
# the layout and its extraction first.
RUNDIR := build/signoff/firstcascade.sim.mod_h/spec/mod_h/tt

# signoff prints the rows and a shortened figure line, so every figure of
# the run is printed again whole, under the names that the README uses.
run: cosim model extract
	$(SIGNOFF) sim signoff/firstcascade.toml mod_h --corner tt
	@echo "== figures of mod_h at tt ($(RUNDIR))"
	@grep -h -E '^[a-z0-9_]+ = ' $(RUNDIR)/run.log $(RUNDIR)/post.log

test: cosim model
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so that one failing does not hide the verdict of
# the next; the target fails at the end if any of them failed.
signoff: cosim layout extract
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# ==============================================================================
# Long runs outside CI
# ==============================================================================

crossings: cosim
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSED) --corner $(CORNERS) \
		--samples 0 -j 2 --out build/crossings

mode_change: cosim
	$(SIGNOFF) sim signoff/mode_change/mode_change.toml mode_change --corner tt \
		--out build/mode_change

# OTA1's white noise as a seeded PWL through 200 clocks of integrator 1,
# against the loop integral of the noise estimate (about an hour of CPU).
noise_transient: extract
	$(SIGNOFF) sim signoff/noise_transient/noise_transient.toml noise_transient --corner tt \
		--out build/noise_transient

# Parameter files from the model bench at tt and ss_hot, then the model's
# sweeps of doc/sweeps.rst. The mismatch samples are left out, because the
# sweeps start from the corners' parameters.
sweeps: model
	$(SIGNOFF) sim signoff/firstcascade.toml model --corner tt,ss_hot --samples 0 -j 2 \
		--out build/sweeps/sim
	$(PYTHON) tools/model_sweeps.py --params tt=build/sweeps/sim/spec/model/tt \
		--worst ss_hot=build/sweeps/sim/spec/model/ss_hot --work build/sweeps/runs --out doc

# The performance tables of the datasheet are written from the last sign-off
# run of both configurations, which RUN names, e.g.
#   make datasheet RUN="clean-clone CI run of 0123abc"
datasheet:
	@test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN=..."; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --firstcascade build/signoff/firstcascade \
		--integrator1 build/signoff/integrator1 --run "$(RUN)" --out doc/datasheet_tables.rst

picture: $(LAYOUT)
	klayout -zz -r layout/layout_png.py

clean:
	rm -rf build spec
