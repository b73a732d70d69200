SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build unit test track quiescent overlap dcstep ramp mismatch plots signoff clean

all: build

include rtl/alloc.mk
include model/model.mk
include layout/layout.mk

build: alloc-build model-build layout pex

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

track quiescent overlap: build
	signoff sim signoff/haytrack.toml $@ --corner $(CORNER)

dcstep ramp: build
	signoff sim benches/sweeps.toml $@ --corner $(CORNER)

# replica mismatch at the cold corner with more samples than the locked row, on the schematic
mismatch:
	signoff sim benches/schematic.toml replica --corner ss --samples 30 --at isrc=5m --at vout=0.5

plots:
	python3 doc/plot.py track build/signoff/haytrack.sim.track/spec/track/tt/track.dat doc/track_tt.png
	python3 doc/plot.py overlap build/signoff/haytrack.sim.overlap/spec/overlap/tt/overlap.dat doc/overlap_tt.png

signoff: build
	mkdir -p build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@echo "signoff/pending:"; cat signoff/pending
	@set -o pipefail; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -qE '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
