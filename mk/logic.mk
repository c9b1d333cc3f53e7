# ------------------------------------------------------------------
# logic.mk  logic targets: cosim libraries, Icarus tests
# ------------------------------------------------------------------
# Included from the Makefile; run from the project root.
#   cosim        Verilator libraries for d_cosim, into build/cosim/
#   logic-test   Icarus directed tests, 'N passed, N failed'
#   logic-reset  unknown_outputs after reset, in Icarus

COSIM_DIR ?= build/cosim
LOGIC_DIR ?= build/logic

COSIM_LIBS := $(COSIM_DIR)/serpa_rz.so $(COSIM_DIR)/serpa_src.so

.PHONY: cosim logic-test logic-reset

cosim: $(COSIM_LIBS)

# vlnggen names its output after a .v source, so with .sv only it
# writes '.so' in _obj_dir's parent. It links without -Bsymbolic: two
# libraries, both of class Vlng, loaded RTLD_GLOBAL by d_cosim, then
# share the first one's code. Relink each with -Bsymbolic.
define cosim_lib
	rm -rf $(COSIM_DIR)/$(1).d && mkdir -p $(COSIM_DIR)/$(1).d
	cd $(COSIM_DIR)/$(1).d && ngspice vlnggen -- --top-module $(2) \
	    $(addprefix $(CURDIR)/,$(3)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/$(1).d/.so || { tail -20 $(COSIM_DIR)/$(1).d/vlnggen.log; exit 1; }
	cd $(COSIM_DIR)/$(1).d/_obj_dir && g++ --shared -Wl,-Bsymbolic \
	    verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
	    -pthread -lpthread -latomic -o ../../$(1).so
endef

$(COSIM_DIR)/serpa_rz.so: rtl/serpa_rz_cosim.sv rtl/serpa_rz.sv
	$(call cosim_lib,serpa_rz,serpa_rz_cosim,$^)

$(COSIM_DIR)/serpa_src.so: benches/serpa_src_cosim.sv benches/serpa_src.sv
	$(call cosim_lib,serpa_src,serpa_src_cosim,$^)

logic-test:
	tclsh tests/logic/run.tcl $(LOGIC_DIR)

logic-reset:
	SIGNOFF_DIR=$(LOGIC_DIR) tclsh benches/logic_reset.tcl
