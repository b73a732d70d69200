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

The figures come from one whole `signoff run signoff/haytrack.toml` of this revision, on the
schematic with estimated wire loads (no block is drawn yet). The datasheet, doc/datasheet.rst,
has the conditions and the block figures.

| row | limit | ss | tt | ff | status |
|---|---|---|---|---|---|
| track_tt, track: peak error, 1 MHz sine | 200 mV max | 297 mV | 260 mV | 218 mV | not met, pending |
| efficiency, same run | 45% min | 74.0% | 69.5% | 62.3% | met |
| quiescent: supply current at 2 V, switching | 10 mA max (tt) | | 7.39 mA | | met |
| quiescent_switching | 1 MHz min (tt) | | 6.5 MHz | | met |
| overlap: both phases on at 3.2 V | 5% min | 49.7% | 34.9% | 21.6% | met |
| duty_phase1, duty_phase2 | 50 to 95% | 75.4%, 74.3% | 65.7%, 69.3% | 58.4%, 63.1% | met |
| phase_margin | 50 deg min | 74.7 deg | 79.4 deg | 79.7 deg | met |
| replica_phase_margin | 45 deg min | | | 50.0 deg | met |
| startup: reference after a 10 us ramp | 5 uA min | 10.1 uA | 11.3 uA | 16.0 uA | met |
| replica_error | +-5% | | | worst +2.39% | met |
| replica_mismatch, mean +- 3 sigma at tt | +-5% | | -19.1 to +18.9% | | not met, pending |
| allocator_bench, allocator_reset | 0 | | 0, 0 | | met |
| allocator slack, slow and fast, routed | 0 ns min | 0.201 ns worst | | | met |
| model rows | | | | | not built, pending |

The worst of each corner is given. signoff/pending lists every open row with its reason and
best figure, and the parts not built yet: the drawn core and two of the planted faults.

A full-circuit run of 6 us takes 9 min 43 s on one thread at tt (track bench), over
the 5 minutes planned. The overlap run at ss takes 13 min 54 s alone and over 20 minutes while
the whole run loads every core. The whole signoff run took 23 minutes on 8 cores (bash .ci/run
on a clean clone). Long sweeps are make targets, recorded in doc/sweeps.rst.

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
| tests/ | allocator bench and reset test, measurement tests, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |

## Set-up and use

The project needs the chip machine's tools on PATH: ngspice 45, Verilator, Icarus, Yosys,
OpenROAD with the stock flow in $FLOW_HOME, Magic, netgen, KLayout, the kits in $PDK_ROOT, and
`signoff`, the sign-off command installed on the machine, which judges every row of the
specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
means that every failed item stands on signoff/pending with its reason.

```
make track            # builds the allocator library, runs the tracking bench at tt
bash .ci/run          # installs what is missing and runs the test command, make test
```

`make test` runs the measurement tests, prints signoff/pending and runs `signoff run` whole on
each configuration in signoff/. `make track CORNER=ss` runs the tracking bench at another corner.
