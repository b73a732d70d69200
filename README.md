# haytrack

haytrack is a parallel hybrid envelope-tracking supply modulator for the PA rail of a handset
power-management chip, delivered as transistor-level IP on SKY130 g5v0d10v5 devices. A class-AB
linear amplifier sets VOUT = 2 x VENV (0.5 to 3.6 V from a 0.25 to 1.8 V envelope) and supplies
the fast current. Two hysteretic switching phases, each a half bridge into an off-chip 10 uH
inductor, carry the bulk of the load current. The amplifier's net output current is sensed by
1/100 replicas of its output devices, and a window comparator turns it into the hysteretic
signal Cm. A SystemVerilog allocator distributes Cm to the phases as C1 and C2. Above half duty
both phases conduct at once, so neither phase's duty cycle stops at 50%.

```
 VENV --50R--> +------------+ VOUT            L1 10uH DCR 1R
               | la (AB)    |---+--------------------------< SW1 <-- stage <-- C1 --+
      +--FB--- | + P and N  |   |             L2 10uH DCR 1R                        |
      |        |   replicas |   +--------------------------< SW2 <-- stage <-- C2 --+
  fbdiv (x2)   +-----+------+   |                                                   |
      ^              | REPP REPN +-- mdcr 1, mdcr 2 --> pcmp: LT ----------------------+
      |              |           |                                                   |
      +-- VOUT    rsense --VISNS--> wcmp --> CM -------------------------> alloc (SV, d_cosim)
                                          +--> CMH --> pcmp: DUTY (VOUT vs VDDH/2) -->|
 bias (beta multiplier + start-up) --> every block              EN (VDDL) ---------->|
```

## Results

The figures come from one whole `signoff run signoff/haytrack.toml` of this revision. la, fbdiv,
rsense and bias are drawn (layout/core.py) and every bench simulates their Magic extraction,
capacitance only. wcmp, mdcr, pcmp, stage and the allocator's kit buffers are not drawn and are
simulated from their schematics with estimated wire loads, so signoff labels the full-circuit
rows "met on the schematic". doc/datasheet.rst has the conditions and the block figures.

| row | limit | ss | tt | ff | source | status |
|---|---|---|---|---|---|---|
| track_tt, track: peak error, 1 MHz sine | 200 mV max | 71.6 mV | 64.6 mV | 49.8 mV | track, extracted core | met |
| efficiency, same run | 45% min | 72.3% | 68.2% | 61.1% | track, extracted core | met |
| quiescent: supply current at 2 V, switching | 10 mA max (tt) | | 8.04 mA | | quiescent, extracted core | met |
| quiescent_switching | 1 MHz min (tt) | | 6.0 MHz | | quiescent, extracted core | met |
| overlap: both phases on at 3.2 V | 5% min | 48.9% | 34.2% | 22.2% | overlap, extracted core | met |
| duty_phase1, duty_phase2 | 50 to 95% | 73.1%, 75.8% | 69.0%, 65.2% | 58.1%, 64.2% | overlap, extracted core | met |
| phase_margin | 50 deg min | 81.4 deg | 75.7 deg | 67.2 deg | pm, extracted core | met |
| replica_phase_margin | 45 deg min | | 47.8 deg | | replica_pm, extracted core, worst of all corners | met |
| startup: reference after a 10 us ramp | 5 uA min | 10.2 uA | 11.5 uA | 16.3 uA | startup, extracted bias | met |
| replica_error | +-5% | -2.57% worst | | +3.78% worst | replica, extracted core | met |
| replica_mismatch, mean +- 3 sigma at tt | +-5% | | -9.9 to +10.4% | | replica, schematic (make mismatch's bench) | not met, pending |
| core_replica_error | +-5% | -2.57% worst | | +3.78% worst | signoff/core.toml, extracted core | met |
| allocator_bench, allocator_reset | 0 | | 0, 0 | | Verilator, Icarus | met |
| allocator slack, slow and fast, routed | 0 ns min | 0.201 ns worst | | | flow | met |
| model rows | | | | | | not built, pending |

The worst of each corner is given. signoff/pending lists every open row with its reason, its
attempts and its best figure. The replica_mismatch row of the whole run reads the extracted core
through resistor copies, which cannot follow a mismatch sample (-34.2 to +46.3%); the figure above
is the schematic run with device probes. doc/budget.rst splits the tracking error among its
sources, and doc/design_review.rst keeps the review table.

A full-circuit run (5 us: a 1 us supply ramp, EN at 1 us, 2 us of settling and two envelope
cycles) takes 4 min 30 s at tt on one thread of an otherwise quiet machine (track bench, core
extracted), against 5 minutes planned. Inside the whole run, where every core is busy, the
full-circuit runs took 7 to 12 minutes each. bash .ci/run on a clean clone took
34 min 17 s on 8 cores: the build with the core's layout and extraction, the unit tests,
`signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/haytrack.toml` (SIGNOFF
OPEN, the open rows all on signoff/pending) with its three planted faults caught.
Long sweeps are make targets, recorded in doc/sweeps.rst.

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| VDDH | power | | 4.5 to 5.5 V | power stages, amplifier and every analog block |
| VDDL | power | | 1.62 to 1.98 V | allocator and the low side of the level shifters |
| VSS | ground | | 0 V | common ground |
| VENV | analog | input | 0.25 to 1.8 V | envelope, driven through 50 ohm |
| EN | digital (VDDL) | input | 0 or VDDL | high enables the phases; low clears the allocator and opens both switches of each phase |
| VOUT | analog | output | 0.5 to 3.6 V | PA rail, amplifier output, return of both inductors |
| SW1, SW2 | power | output | 0 to VDDH | switch nodes to the off-chip phase inductors |

## Files

| folder | content |
|---|---|
| cells/ | one subcircuit a block; cells/haytrack.spice joins them |
| rtl/ | allocator, its d_cosim wrapper and build rules |
| benches/ | ngspice decks, the board models and the waveform measurements |
| model/ | real-number SystemVerilog model and its characterisation |
| flow/ | OpenROAD configuration, SDC and the flow script of the allocator |
| layout/ | klayout.db script of the drawn core, its extraction rules and the finger merge |
| tests/ | allocator bench and reset test, measurement tests, planted faults |
| signoff/ | sign-off configurations (haytrack.toml, core.toml), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |

## Set-up and use

The project needs the chip machine's tools on PATH: ngspice 45, Verilator, Icarus, Yosys,
OpenROAD with the stock flow in $FLOW_HOME, Magic, netgen, KLayout, the kits in $PDK_ROOT, and
`signoff`, the sign-off command installed on the machine, which judges every row of the
specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
means that every failed item stands on signoff/pending with its reason.

```
make track            # builds the allocator library and the extracted core, runs the tracking bench at tt
bash .ci/run          # installs what is missing and runs the test command, make test
```

`make build` makes the allocator's cosimulation library, the model, the core's GDS (make layout)
and the merged extraction that the benches simulate (make pex, through `signoff extract`).
`make test` runs the unit tests, prints signoff/pending and runs `signoff run` whole on each
configuration in signoff/. `make track CORNER=ss` runs the tracking bench at another corner, and
`make mismatch` the 30-sample replica run at ss. The datasheet's plots need matplotlib
(`make plots`), which CI does not install.
