# haytrack

haytrack is a parallel hybrid envelope-tracking supply modulator for the PA rail of a handset
power-management chip, delivered as transistor-level IP on SKY130 g5v0d10v5 devices. A class-AB
linear amplifier sets VOUT = 2 x VENV (0.5 to 3.6 V from a 0.25 to 1.8 V envelope) and supplies
the fast current. Two hysteretic switching phases, each a half bridge into an off-chip 10 uH
inductor, carry the bulk of the load current. The amplifier's net output current is sensed by
replicas of four fingers in its output arrays, copied 4:1 so that 1/100 of it reaches the sense
resistor, and a window comparator turns it into the hysteretic signal Cm. A SystemVerilog allocator distributes Cm to the phases as C1 and C2. Above half duty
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

The figures come from one whole run of `bash .ci/run` on a clean clone of this revision
(`signoff run` of signoff/core.toml and signoff/haytrack.toml); an earlier clean-clone run of the
same circuits gave the same values to every printed digit. la, fbdiv, rsense and bias are
drawn (layout/core.py) and every bench simulates their Magic extraction, capacitance only.
wcmp, mdcr, pcmp, stage and the allocator's kit buffers are not drawn and are simulated from
their schematics with estimated wire loads, so signoff labels the full-circuit rows "met on the
schematic". The model rows come from the real-number model, characterised in the same run from
block runs on the extracted core at the same corner. doc/datasheet.rst has the conditions, the
parameter table generated from this run (doc/parameters.rst) and the block figures.

| row | limit | ss | tt | ff | source | status |
|---|---|---|---|---|---|---|
| track_tt, track: peak error, 1 MHz sine | 200 mV max | 74.2 mV | 63.0 mV | 54.1 mV | track, extracted core | met |
| efficiency, same run | 45% min | 72.4% | 68.8% | 60.3% | track, extracted core | met |
| quiescent: supply current at 2 V, switching | 10 mA max (tt) | | 8.65 mA | | quiescent, extracted core | met |
| quiescent_switching | 1 MHz min (tt) | | 6.5 MHz | | quiescent, extracted core | met |
| overlap: both phases on at 3.2 V | 5% min | 48.7% | 33.8% | 22.2% | overlap, extracted core | met |
| duty_phase1, duty_phase2 | 50 to 95% | 74.8%, 73.9% | 69.4%, 64.4% | 57.3%, 64.9% | overlap, extracted core | met |
| phase_margin | 50 deg min | 78.2 deg | 72.7 deg | 65.1 deg | pm, extracted core | met |
| replica_phase_margin | 45 deg min | 67.6 deg | 60.5 deg | 58.6 deg | replica_pm, extracted core | met |
| startup: reference after a 10 us ramp | 5 uA min | 10.2 uA | 11.5 uA | 16.3 uA | startup, extracted bias | met |
| replica_error | +-5% | | -1.32 to +1.19% | | replica, extracted core, -2.57 to +3.78% over all corners | met |
| replica_mismatch, mean +- 3 sigma at tt | +-5% | | -39.6 to +39.5% | | replica, extracted core (resistor copies) | not met, pending |
| core_replica_error | +-5% | | -1.32 to +1.19% | | signoff/core.toml, extracted core, -2.57 to +3.78% over all corners | met |
| allocator_bench, allocator_reset | 0 | | 0, 0 | | Verilator, Icarus | met |
| allocator slack, slow and fast, routed; route violations | 0 ns min; 0 | 0.201 ns worst | | | flow | met |
| model_agreement | 25% max | 14.4% | 0.26% | 8.6% | model bench, model against the track run | met |
| model_ofdm: RMS error, 3 MHz OFDM-like envelope | 5% max | 1.96% | 1.85% | 1.47% | model bench, model | met |
| model_linear_share | 30% max | 4.91% | 5.01% | 2.79% | model bench, model | met |
| model_ofdm_5mhz (stretch) | 7% max | 3.06% | 2.91% | 2.33% | model bench, model | met |

The worst of each corner is given. signoff/pending lists every open row with its reason, its
attempts and its best figure. The replica_mismatch row of the whole run reads the extracted core
through resistor copies, which cannot follow a mismatch sample; make mismatch's bench on the
schematic with device probes reads the spread that the replicas have (doc/sweeps.rst). Five
planted faults are caught: the bias start-up device left open (startup), KEEP loaded with the
higher-current phase (allocator_bench), Ccp at a quarter (phase_margin), Ccp and Ccn at four
times (model_ofdm) and a PMOS replica finger left out of the drawing (LVS of signoff/core.toml).
doc/budget.rst splits the tracking error among its sources, and doc/design_review.rst keeps the
review table.

The model bench measured 16.1 to 17.8 simulated microseconds per CPU second for the model and
0.0136 to 0.0148 for the transistor run of the track bench, which is about 1,200 times slower. A
full-circuit run (5 us: a 1 us supply ramp, EN at 1 us, 2 us of settling and two envelope
cycles) takes about 6 minutes of CPU time. bash .ci/run on a clean clone took 28 min 43 s on
the 8 cores of this machine, within the 30 minutes aimed at, and an earlier clean-clone run of
the same circuits 31 min 26 s. The build with the core's layout and extraction, the unit tests
and `signoff run signoff/core.toml` (SIGNOFF PASS) took 2 min 39 s together.
`signoff run signoff/haytrack.toml` (SIGNOFF OPEN, the open row on signoff/pending) spent
15.0 minutes on its rows and 11.0 minutes on its four planted faults, which run after the rows.
Most of the faults' time goes to the 18 pm runs of the Ccp fault and the three model runs of the
model fault, each pm run solving its operating point four times.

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
configuration in signoff/. `make track CORNER=ss` runs the tracking bench at another corner.
The long runs are make targets recorded in doc/sweeps.rst: `make mismatch` (30-sample replica
run at ss), `make dcstep`, `make ramp` and `make crossed` (each block's shortest bench at eight
crossed corners). `make alloc-decode` reads the allocator's decode delay from the routed
result of `bash flow/run.sh`. `make datasheet` writes the datasheet's parameter table from the
values of the whole runs, and `make plots` its curves, which need matplotlib (not installed by
CI). benches/datasheet.toml holds the noise estimate and the replica sweep.
