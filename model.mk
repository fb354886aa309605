# Real-number model of the analog path around the product logic, built once with Verilator

MODEL_BUILD := build/model
MODEL_PACKAGES := model/pwl.sv model/comparator.sv
MODEL_SOURCES := $(MODEL_PACKAGES) model/bench.sv model/frontend.sv model/link_source.sv rtl/demod_logic.sv
COMPARATOR_SOURCES := $(MODEL_PACKAGES) model/comparator_bench.sv

.PHONY: model

all: model

model: $(MODEL_BUILD)/model_bench $(MODEL_BUILD)/comparator_bench

# Delays are computed at run time, so Verilator cannot prove them non-zero (ZERODLY). Modules
# without a timescale (the product logic) take the model's.
$(MODEL_BUILD)/model_bench: $(MODEL_SOURCES) model.mk
	rm -rf $(MODEL_BUILD)/obj
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timescale 1ns/1ps -Wno-ZERODLY --top-module model_bench -CFLAGS -O2 \
		-Mdir $(MODEL_BUILD)/obj -o model_bench $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator.log; exit 1; }
	mv $(MODEL_BUILD)/obj/model_bench $@

$(MODEL_BUILD)/comparator_bench: $(COMPARATOR_SOURCES) model.mk
	rm -rf $(MODEL_BUILD)/comparator_obj
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timescale 1ns/1ps --top-module comparator_bench -CFLAGS -O2 \
		-Mdir $(MODEL_BUILD)/comparator_obj -o comparator_bench $(COMPARATOR_SOURCES) \
		> $(MODEL_BUILD)/comparator_verilator.log 2>&1 \
		|| { cat $(MODEL_BUILD)/comparator_verilator.log; exit 1; }
	mv $(MODEL_BUILD)/comparator_obj/comparator_bench $@
