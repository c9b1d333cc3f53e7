# ----------------------------------------------------------------------
# Makefile  Serpa builds, benches and tests
# ----------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
BENCH    ?= tx
JOBS     ?= 2
# One sign-off run a core. Eight side by side cost each about 14% more
# CPU time than four (steps at tt), but halve the wall time.
SIGNOFF_JOBS ?= $(shell nproc)


# whole circuit at typical is the main job
all: tx

tx: tx-about cosim layout
	@echo "== ngspice runs; signoff prints the figures when it ends"
	@$(SIGNOFF) sim signoff/serpa.toml tx --corner tt -j 1 --out build/tx; status=$$?; \
	    echo "== the stream"; cat build/tx/spec/tx/tt/tx_report.txt; exit $$status

.PHONY: tx-about
tx-about:
	@echo "== Serpa sends 1 1011 0010 at 3 Mb/s (M = 2), code 15 and then 11, at tt: RZ logic in"
	@echo "   Verilator, level shifters, buffer, pre-driver, extracted output array and match in one ngspice run"
	@echo "   of 3.9 us, about 5 minutes on one core, after about 20 s to build the co-simulation"
	@echo "   libraries and to draw and extract the array. Work in build/tx."

# the stream that make sent
build/tx/spec/tx/tt/tx.txt:
	$(MAKE) tx

.PHONY: stream-plot
stream-plot: build/tx/spec/tx/tt/tx.txt
	tclsh plots/stream.tcl

sim: cosim layout
	$(SIGNOFF) sim signoff/serpa.toml $(BENCH) --corner $(CORNER)

# logic through the OpenROAD flow, work in build/flow
.PHONY: flow
flow:
	tclsh flow/flow.tcl

# real-number model at one corner, and the logic's bench around it
.PHONY: model logic-tb test-model
model: layout test-model
	$(SIGNOFF) sim signoff/serpa.toml model --corner $(CORNER)

logic-tb:
	SIGNOFF_DIR=$(LOGIC_DIR) tclsh tests/model/logic_tb.tcl

include mk/logic.mk
include mk/layout.mk

# ---- tests --------------------------------------------------------------
test: test-meas test-layout test-model logic-test signoff

test-meas:
	tclsh tests/meas/run.tcl

test-layout:
	tclsh tests/layout/run.tcl

test-model:
	tclsh tests/model/measure.tcl build/model-test

signoff: cosim layout
	@echo "== open items (signoff/pending)"; grep -v -e '^#' -e '^$$' signoff/pending || echo "none"
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

# block benches at the crossings, outside CI; the table is committed
crossings: cosim layout
	tclsh crossings/run.tcl doc/crossings.md $(JOBS)

# datasheet plots into doc/, outside CI; the PNGs are committed
.PHONY: plots
plots: cosim layout
	tclsh plots/plots.tcl $(JOBS)
	$(MAKE) stream-plot

# code-change rows, too long for CI, at every corner, one run a core
long: cosim layout
	$(SIGNOFF) run long/serpa_long.toml --only spec -j $(SIGNOFF_JOBS)

lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
