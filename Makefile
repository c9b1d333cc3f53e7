# ----------------------------------------------------------------------
# Makefile  Serpa builds, benches and tests
# ----------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
BENCH    ?= tx

.PHONY: all tx sim test test-meas lock-copy signoff long clean

# whole circuit at typical is the main job
all: tx

tx: cosim
	$(SIGNOFF) sim signoff/serpa.toml tx --corner tt

sim: cosim
	$(SIGNOFF) sim signoff/serpa.toml $(BENCH) --corner $(CORNER)

include mk/logic.mk

# ---- tests --------------------------------------------------------------
test: test-meas logic-test signoff

test-meas:
	tclsh tests/meas/run.tcl

signoff: cosim
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# project rows too long for CI, at every corner
long: cosim
	$(SIGNOFF) run long/serpa_long.toml --only spec

lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
