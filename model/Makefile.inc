# Real-number loop model, built by Verilator

MODEL_BUILD ?= build/model
VERILATOR ?= verilator
MODEL_PARAMS ?= tests/cases/model_tt.params

MODEL_SOURCES := model/loop_model_pkg.sv model/loop_plant.sv model/model_bench.sv
MODEL_HEADERS := $(wildcard model/*.svh)
LOGIC_SOURCES := $(filter-out rtl/%_cosim.sv,$(wildcard rtl/*.sv))

# Plain -O2, never -march=native, which gcc miscompiles on some hosts here
MODEL_FLAGS := --binary --timing -O2 -j 1 --top-module model_bench -Imodel \
	-Wno-fatal -Wno-lint -Wno-style \
	-CFLAGS -O2 --Mdir $(MODEL_BUILD)/obj -o loop_model

.PHONY: model test-model

model: $(MODEL_BUILD)/loop_model

$(MODEL_BUILD)/loop_model: $(LOGIC_SOURCES) $(MODEL_SOURCES) $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) $(MODEL_FLAGS) $(LOGIC_SOURCES) $(MODEL_SOURCES) > $(MODEL_BUILD)/build.log 2>&1 \
	    || { tail -40 $(MODEL_BUILD)/build.log; exit 1; }
	cp $(MODEL_BUILD)/obj/loop_model $@.new
	mv -f $@.new $@

# Every scenario at typical parameters, through the logic bench
test-model: $(MODEL_BUILD)/loop_model
	benches/logic/logic_bench.sh
