MODEL_BUILD := build/model
MODEL_BIN := $(MODEL_BUILD)/haytrack_tb
MODEL_SOURCES := model/haytrack_tb.sv model/haytrack_model.sv rtl/alloc.sv

.PHONY: model-build model-bench

model-build: $(MODEL_BIN)

# the allocator inside the model is the rtl itself
$(MODEL_BIN): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing --no-sched-zero-delay -j 1 -Wno-fatal --top-module haytrack_tb --Mdir $(MODEL_BUILD) \
	  -o haytrack_tb $(MODEL_SOURCES) > $(MODEL_BUILD)/build.log 2>&1 \
	  || { tail -20 $(MODEL_BUILD)/build.log >&2; exit 1; }

# the command of the model row: block runs, one transistor run and the model, at one corner
model-bench: model-build alloc-build
	python3 model/run_model.py
