# Logic builds and tests

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
# --x-initial-edge makes rst_n, low from time zero, reset the flops at once as
# in an event simulator. Without it the reg_clk domain, whose clock is idle
# until the first register write, would start from zeros instead of its reset
# values (CONTROL.enable low).
RTL_COSIM_FLAGS := --top-module mdll_cosim --timescale 1ns/1ps --build-jobs 2 --x-initial-edge
RTL_SIMULATORS ?= icarus verilator

.PHONY: cosim rtl-test rtl-lint rtl-synth rtl-smoke

cosim: build/cosim/mdll_logic.so

# Build the d_cosim library
# vlnggen names its output after the first .v source and so writes ".so"
# for .sv sources, which is renamed here.
build/cosim/mdll_logic.so: $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p build/cosim
	@rm -f build/cosim/.so
	cd build/cosim && ngspice vlnggen -- $(RTL_COSIM_FLAGS) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -s build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

rtl-test:
	RTL_SIMULATORS="$(RTL_SIMULATORS)" bash tests/rtl/run.sh

rtl-lint:
	verilator --lint-only -Wall --timescale 1ns/1ps --top-module mdll_cosim $(RTL_SOURCES)

# Check that the logic maps to generic cells
rtl-synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang --top mdll_logic $(RTL_SOURCES); synth -top mdll_logic; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/rtl/synth_stat.txt stat"
	@grep -E "cells$$|DFF" build/rtl/synth_stat.txt

# Run the co-simulation smoke deck: make rtl-smoke CORNER=slow
# Its register writes are the loop run's preset start (band 5, trim 9).
RTL_SMOKE_FOLDER = build/runs/rtl-smoke-$(or $(CORNER),typical)

rtl-smoke: build/cosim/mdll_logic.so netlists
	@mkdir -p $(RTL_SMOKE_FOLDER)
	$(PYTHON) -m mdll.registers $(RTL_SMOKE_FOLDER)/registers.txt --period 20e-9 --start 320e-9 --preset 5 9
	$(PYTHON) -m mdll.sim benches/decks/cosim_smoke.sp --corner $(or $(CORNER),typical) \
		--folder $(RTL_SMOKE_FOLDER) --param 'cosim_lib="$(CURDIR)/build/cosim/mdll_logic.so"'

# Map the logic to sky130_fd_sc_hd for power estimates
# The kit's DRC exclusion list keeps abc off the power-gating, probe and
# weak _0 cells, which the flow would never place.
RTL_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RTL_MAP_LIBERTY := $(RTL_LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_EXCLUDED := $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells

.PHONY: rtl-netlist

rtl-netlist: build/rtl/mdll_logic_mapped.v

build/rtl/mdll_logic_mapped.v: $(RTL_SOURCES) $(RTL_MAP_LIBERTY) $(RTL_EXCLUDED)
	@mkdir -p build/rtl
	dont_use=$$(sed -n 's/^\(sky130_fd_sc_hd__[a-z0-9_]*\).*/-dont_use \1/p' $(RTL_EXCLUDED) | tr '\n' ' '); \
	yosys -q -l build/rtl/mapped.log -p "read_liberty -lib $(RTL_MAP_LIBERTY); \
		read_slang --top mdll_logic $(RTL_SOURCES); synth -top mdll_logic; \
		dfflibmap $$dont_use -liberty $(RTL_MAP_LIBERTY); abc $$dont_use -liberty $(RTL_MAP_LIBERTY); \
		opt_clean -purge; check -assert; select -assert-none t:\$$*; \
		tee -q -o build/rtl/mapped_stat.txt stat -liberty $(RTL_MAP_LIBERTY); \
		write_verilog -noattr $@.tmp"
	mv $@.tmp $@
	@grep -E "cells$$|Chip area" build/rtl/mapped_stat.txt
