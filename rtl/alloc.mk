ALLOC_BUILD := build/alloc
ALLOC_RTL := rtl/alloc.sv
ALLOC_COSIM := $(ALLOC_BUILD)/alloc_cosim.so
ALLOC_TB := $(ALLOC_BUILD)/alloc_tb

.PHONY: alloc-build alloc-bench alloc-reset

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
