ALLOC_BUILD := build/alloc
ALLOC_RTL := rtl/alloc.sv
ALLOC_COSIM := $(ALLOC_BUILD)/alloc_cosim.so
ALLOC_TB := $(ALLOC_BUILD)/alloc_tb
ALLOC_ROUTED := build/flow/results/sky130hd/alloc/base

.PHONY: alloc-build alloc-bench alloc-reset alloc-decode

alloc-build: $(ALLOC_COSIM)

# Each build works in a folder of its own and moves its result into place, because
# benches of several corners may start the same target at once.

# vlnggen names its library after the first .v argument, and writes .so and
# _obj_dir/ in the current folder when given only .sv files
$(ALLOC_COSIM): rtl/alloc_cosim.sv $(ALLOC_RTL)
	@mkdir -p $(ALLOC_BUILD)
	@work=$$(mktemp -d $(ALLOC_BUILD)/cosim.XXXXXX) && \
	if (cd $$work && TMPDIR=/tmp ngspice -- vlnggen -j 1 --top-module alloc_cosim \
	    ../../../rtl/alloc_cosim.sv ../../../$(ALLOC_RTL) > vlnggen.log 2>&1) && test -f $$work/.so; \
	then mv $$work/.so $@ && rm -rf $$work; \
	else tail -20 $$work/vlnggen.log >&2; exit 1; fi

alloc-bench: $(ALLOC_TB)
	@$(ALLOC_TB) +verilator+quiet

$(ALLOC_TB): tests/alloc_tb.sv $(ALLOC_RTL)
	@mkdir -p $(ALLOC_BUILD)
	@work=$$(mktemp -d $(ALLOC_BUILD)/tb.XXXXXX) && \
	if verilator --binary --timing -j 1 --top-module alloc_tb --Mdir $$work -o alloc_tb \
	    tests/alloc_tb.sv $(ALLOC_RTL) > $$work/build.log 2>&1; \
	then mv $$work/alloc_tb $@ && rm -rf $$work; \
	else tail -20 $$work/build.log >&2; exit 1; fi

alloc-reset:
	@mkdir -p $(ALLOC_BUILD)
	@work=$$(mktemp -d $(ALLOC_BUILD)/reset.XXXXXX) && \
	if iverilog -g2012 -o $$work/alloc_reset tests/alloc_reset_tb.v $(ALLOC_RTL) > $$work/build.log 2>&1; \
	then vvp -n $$work/alloc_reset; status=$$?; rm -rf $$work; exit $$status; \
	else cat $$work/build.log >&2; exit 1; fi

# decode delay of the d_cosim model, from the routed result of bash flow/run.sh
alloc-decode:
	@test -f $(ALLOC_ROUTED)/6_final.spef || { echo "no routed allocator in $(ALLOC_ROUTED); run bash flow/run.sh" >&2; exit 1; }
	@RESULTS_DIR=$(ALLOC_ROUTED) sta -no_init -no_splash -exit flow/decode_delay.tcl > build/flow/decode_delay.rpt 2>&1 || \
	  { tail -20 build/flow/decode_delay.rpt >&2; exit 1; }
	@python3 flow/decode_delay.py build/flow/decode_delay.rpt
