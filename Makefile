# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of firstcascade
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/fc_cancel.vvp
REPLAY  := build/cosim/fc_cancel_replay.vvp

.PHONY: all cosim run test signoff clean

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

clean:
	rm -rf build spec
