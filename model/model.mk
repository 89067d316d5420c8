# Real-number model and its testbench

MODEL_SOURCES := model/model_params.sv $(filter-out model/model_params.sv,$(sort $(wildcard model/*.sv)))
MODEL_RTL := $(filter-out rtl/mdll_cosim.sv,$(sort $(wildcard rtl/*.sv)))
MODEL_BENCH := benches/model/tb_model.sv

.PHONY: model

model: build/model/Vtb_model

# The model's delays are real numbers in ns, so the bench runs at 1 fs.
build/model/Vtb_model: $(MODEL_SOURCES) $(MODEL_RTL) $(MODEL_BENCH) model/model.mk
	@mkdir -p build/model
	verilator --binary --timing --sched-zero-delay --build-jobs 2 -Wno-fatal --timescale 1ns/1fs --top-module tb_model \
		--Mdir build/model/obj -o ../Vtb_model $(MODEL_SOURCES) $(MODEL_RTL) $(MODEL_BENCH) > build/model/verilator.log 2>&1 \
		|| { cat build/model/verilator.log; exit 1; }

# Logic, behavioural ring and dividers of the loop bench's settling run, in one d_cosim library
# One library holds both, because two d_cosim instances in one deck lost the ring's edges. It
# is linked as vlnggen links its own, with benches/cosim/settle_shim.cpp in place of ngspice's
# stock shim, which frees the model's context too early, and it exports Cosim_setup alone.
SETTLE_COSIM_SOURCES := model/model_params.sv model/ring_model.sv model/seldiv_model.sv model/div4_model.sv \
	$(filter-out rtl/mdll_cosim.sv,$(sort $(wildcard rtl/*.sv))) benches/cosim/settle_cosim.sv
SETTLE_SHIM := benches/cosim/settle_shim.cpp
SETTLE_EXPORTS := benches/cosim/settle_cosim.map
NGSPICE_INCLUDE = $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
SETTLE_OBJECTS := settle_shim.o Vsettle__ALL.a verilated.o verilated_threads.o verilated_timing.o

.PHONY: settle-cosim

settle-cosim: build/settle_cosim/settle_cosim.so

# --x-initial-edge lets rst_n, low from time zero, reset the logic at once, as in the logic's own library.
build/settle_cosim/settle_cosim.so: $(SETTLE_COSIM_SOURCES) $(SETTLE_SHIM) $(SETTLE_EXPORTS) model/model.mk
	@mkdir -p build/settle_cosim
	@test -f $(NGSPICE_INCLUDE)/ngspice/cosim.h || { echo "ngspice's cosim.h is not under $(NGSPICE_INCLUDE)"; exit 1; }
	verilator --cc --exe --build --timing --sched-zero-delay --x-initial-edge --build-jobs 2 -Wno-fatal \
		--timescale 1ns/1fs --top-module settle_cosim --prefix Vsettle --Mdir build/settle_cosim/obj -o settle_cosim_exe \
		-CFLAGS -fPIC -CFLAGS -I$(NGSPICE_INCLUDE) $(SETTLE_COSIM_SOURCES) $(SETTLE_SHIM) \
		> build/settle_cosim/verilator.log 2>&1 || { cat build/settle_cosim/verilator.log; exit 1; }
	cd build/settle_cosim/obj && g++ -shared $(SETTLE_OBJECTS) -pthread -Wl,--version-script=$(abspath $(SETTLE_EXPORTS)) \
		-o ../settle_cosim.so
