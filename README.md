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
(`signoff run` of signoff/core.toml, signoff/haytrack.toml and signoff/probes.toml). la, fbdiv,
rsense and bias are drawn (layout/core.py) and every bench simulates their Magic extraction,
capacitance only. wcmp, mdcr, pcmp, stage and the allocator's kit buffers are not drawn and are
simulated from their schematics with estimated wire loads, so signoff labels the rows whose
benches hold them "met on the schematic"; the source column says "extracted core, other blocks
schematic" there. The model rows come from the real-number model, characterised in the same run
from block runs at the same corner. doc/datasheet.rst has the conditions, the parameter table
generated from this run (doc/parameters.rst) and the block figures.

| row | limit | ss | tt | ff | source | status |
|---|---|---|---|---|---|---|
| track_tt, track: peak error, 1 MHz sine | 200 mV max | 66.6 mV | 61.8 mV | 48.3 mV | track, extracted core, other blocks schematic | met |
| efficiency, same run | 45% min | 72.2% | 67.3% | 59.1% | track, extracted core, other blocks schematic | met |
| switching_frequency, same run | 8 to 12 MHz | 9.0 MHz | 10.0 MHz | 11.0 MHz | track, extracted core, other blocks schematic | met |
| quiescent: supply current at 2 V, switching | 10 mA max (tt) | | 8.65 mA | | quiescent, extracted core, other blocks schematic | met |
| quiescent_switching | 1 MHz min (tt) | | 10.5 MHz | | quiescent, extracted core, other blocks schematic | met |
| overlap: both phases on at 3.2 V | 5% min | 49.8% | 34.9% | 22.9% | overlap, extracted core, other blocks schematic | met |
| duty_phase1, duty_phase2 | 50 to 95% | 74.8%, 75.0% | 66.5%, 68.4% | 62.2%, 60.7% | overlap, extracted core, other blocks schematic | met |
| phase_margin | 50 deg min | 75.2 deg | 70.4 deg | 63.2 deg | pm, extracted core, idle stages schematic | met |
| replica_phase_margin | 45 deg min | 64.3 deg | 58.9 deg | 67.2 deg | replica_pm, extracted core | met |
| startup: reference after a 10 us ramp | 5 uA min | 10.2 uA | 11.5 uA | 16.3 uA | startup, extracted bias | met |
| replica_error | +-5% | -2.90 to +0.50% | -1.95 to +0.68% | -0.15 to +3.92% | replica, extracted core | met |
| replica_mismatch, mean +- 3 sigma at tt | +-5% | | -9.5 to +8.6% | | replica, extracted core, 10 samples | not met, pending |
| core_replica_error | +-5% | -2.90 to +0.50% | -1.95 to +0.68% | -0.15 to +3.92% | signoff/core.toml, extracted core | met |
| allocator_bench, allocator_reset | 0 | | 0, 0 | | Verilator, Icarus | met |
| allocator slack, slow and fast, routed; route violations | 0 ns min; 0 | 0.201 ns worst | | | flow | met |
| model_agreement | 25% max | 4.23% | 0.24% | 0.14% | model bench, model against the track run | met |
| model_ofdm: RMS error, 3 MHz OFDM-like envelope | 5% max | 1.96% | 1.84% | 1.47% | model bench, model | met |
| model_linear_share | 30% max | 3.23% | 2.70% | 1.70% | model bench, model | met |
| model_ofdm_5mhz (stretch) | 7% max | 3.05% | 2.89% | 2.33% | model bench, model | met |

The project's own configuration holds more rows. The window bench reads the thresholds of wcmp
in amplifier current at the CM edges of a slow ramp: -1.68 to -0.05 mA and -2.81 to -1.31 mA
(mean +- 3 sigma of 10 samples at tt, rows window_upper and window_lower), 0.57 mA or more wide
(window_width), and -0.68 / -1.66, -0.80 / -1.94 and -1.23 / -2.78 mA at ss, tt and ff. The
step bench takes the amplifier current to CM in 10.3 / 9.6 ns (rising / falling) at tt, 10.6 / 9.0
ns at ss and 8.7 / 8.3 ns at ff, held at 12 ns (sense_delay rows). The pm_sink bench holds the
amplifier loop into the full load to 50 degrees while the phases carry the load current and 16 or
20 mA more, which the amplifier sinks as on the falling slopes of tracking (phase_margin_sinking):
84.8, 79.9 and 71.5 degrees at worst at ss, tt and ff, with the loop gain past the crossover
peaking at 0.67 at ss. The flow bench's routed
decode delay, 0.7069 / 0.3288 / 0.2166 ns at the ss, tt and ff libraries,
is held to the 0.72 / 0.34 / 0.22 ns that the cosimulation uses (decode_delay rows).
signoff/probes.toml holds the calibrated replica reading of the replica bench to device probes
on the schematic within 0.05% in the same samples.

The worst of each corner is given. signoff/pending lists every open row with its reason, its
attempts and its best figure. Five planted faults are caught: the bias start-up device left
open (startup), KEEP loaded with the higher-current phase (allocator_bench), Ccp at a quarter
(phase_margin), Ccp and Ccn at four times (model_ofdm) and one of the four PMOS replica fingers
left out of the drawing (LVS of signoff/core.toml). doc/budget.rst splits the tracking error
among its sources, and doc/design_review.rst keeps the review table.

The model bench measured 16.1 to 17.9 simulated microseconds per CPU second for the model and
0.0113 to 0.0131 for the transistor run of the track bench, 1,200 to 1,500 times slower, with all
8 cores busy. The figures move with the load on the machine (21.7 to 29.8 and 0.0096 to 0.0105 in
the earlier run). A full-circuit run (5 us: a 1 us supply ramp, EN at 1 us, 2 us of settling and
two envelope cycles) takes about 6 to 8 minutes of CPU time. bash .ci/run on a clean clone of this
revision took 47 min 14 s on the 8 cores of this machine (48 min 46 s in an earlier clean-clone
run of the same circuits), against the 30 minutes aimed at. `signoff run signoff/haytrack.toml`
spent 23.8 minutes on its rows and 19.7 minutes on its four
planted faults, which run after the rows. The full-circuit runs switch at 9 to 11 MHz, so each
track, quiescent, overlap and model transistor run takes many steps. The model fault reruns three
of them, the Ccp fault reruns the pm bench at 18 points, and the pm bench carries the two stage
cells.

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
