# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of firstcascade
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/fc_cancel.vvp
REPLAY  := build/cosim/fc_cancel_replay.vvp
CROSSED := clockgen comparator dacdrive ota1_ac ota2_ac int1_settle startup \
           sw_ron noise_h sc2_ratio ota1_offset
CORNERS := x_ss_cold,x_ff_hot,x_ss_bcs,x_ff_wcs

.PHONY: all cosim run test signoff crossings mode_change clean

all: cosim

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
# Main job, tests and sign-off
# ==============================================================================

run: cosim
	$(SIGNOFF) sim signoff/firstcascade.toml mod_h --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ==============================================================================
# Long runs outside CI
# ==============================================================================

crossings: cosim
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSED) --corner $(CORNERS) \
		--samples 0 -j 2 --out build/crossings

mode_change: cosim
	$(SIGNOFF) sim signoff/mode_change/mode_change.toml mode_change --corner tt \
		--out build/mode_change

clean:
	rm -rf build spec
