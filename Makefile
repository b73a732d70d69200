SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build unit test track quiescent overlap dcstep ramp mismatch crossed plots datasheet signoff clean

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

# each block's shortest bench at the crossed corners of benches/crossed.toml, one corner a command,
# because signoff refuses alloc_cosim, which reads only vddl, over corners of several supplies
CROSSED_CORNERS := ss_high ff_low ss_rclow ff_rchigh sf_cold fs_cold sf_hot fs_hot
CROSSED_BENCHES := startup pm pm_sink replica replica_pm wcmp mdcr pcmp stage alloc_cosim la_ripple

crossed: build
	@status=0; for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out build/crossed/$$corner || status=1; \
	done; exit $$status

# datasheet curves, from make track and make overlap at tt, the pm bench at ss, the replica_sweep
# bench of benches/datasheet.toml at tt and the model bench at tt, each in its default folder
plots:
	python3 doc/plot.py track build/signoff/haytrack.sim.track/spec/track/tt/track.dat doc/track_tt.png
	python3 doc/plot.py overlap build/signoff/haytrack.sim.overlap/spec/overlap/tt/overlap.dat doc/overlap_tt.png
	python3 doc/plot.py loop build/signoff/haytrack.sim.pm/spec/pm/ss_lashare_0_vout_3.6/pm.dat doc/loop_ss.png \
	  --corner ss --condition "VOUT 3.6 V, phases carry the load"
	python3 doc/plot.py replica build/signoff/datasheet.sim.replica_sweep/spec/replica_sweep/tt/replica_sweep.dat \
	  doc/replica_tt.png
	python3 doc/plot.py ofdm build/signoff/haytrack.sim.model/spec/model/tt/model/ofdm3.out doc/ofdm_tt.png \
	  --condition "OFDM-like envelope of 3 MHz, 12 dB PAPR"

# parameter table of the datasheet, from the whole runs of make signoff
datasheet:
	python3 doc/parameters.py --limits signoff/haytrack.limits.toml --limits signoff/core.limits.toml \
	  --pending signoff/pending --output doc/parameters.rst \
	  build/signoff/haytrack/spec/values.csv build/signoff/core/spec/values.csv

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
