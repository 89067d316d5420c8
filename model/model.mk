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
