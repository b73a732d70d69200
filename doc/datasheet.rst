haytrack datasheet
==================

haytrack is a parallel hybrid envelope-tracking supply modulator for the PA rail of a handset
power-management chip. It drives the rail from 0.5 to 3.6 V at twice the envelope voltage. A
class-AB linear amplifier (la) holds VOUT = 2 x VENV and supplies the fast current. Two
hysteretic switching phases, allocated so that both may conduct at once, carry the bulk of the
load current through off-chip 10 uH inductors. The amplifier's net output current is sensed by
replicas of four fingers in its output arrays (4/100), whose currents rsense copies 4:1 so that
1/100 of it reaches the sense resistor, and a window comparator turns it into the hysteretic
signal CM. A SystemVerilog allocator distributes CM to the phases as C1 and C2. haytrack runs
from VDDH of 4.5 to 5.5 V and VDDL of 1.62 to 1.98 V over -30 to 85 C on SKY130 g5v0d10v5
devices.

la, fbdiv, rsense and bias are drawn by layout/core.py, and every figure that involves them
comes from their Magic extraction (capacitance only, parallel fingers merged by layout/merge.py).
wcmp, mdcr, pcmp, stage and the allocator's buffers are simulated from their schematics with
estimated wire loads. The allocator itself runs as RTL inside ngspice through d_cosim.

Pins
----

The pins are those of the top-level cell haytrack (cells/haytrack.spice), in the order of its
.subckt line.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 18 18 38

   * - pin
     - type
     - direction
     - range
     - absolute maximum
     - basis of the absolute maximum
   * - VDDH
     - supply
     - in
     - 4.5 to 5.5 V
     - 5.5 V
     - Gate-source voltage of the g5v0d10v5 devices, whose gates swing from VSS to VDDH.
   * - VDDL
     - supply
     - in
     - 1.62 to 1.98 V
     - 1.98 V
     - The kit states no absolute maximum. The models of the 1.8 V devices in the allocator's
       sky130_fd_sc_hd cells are specified to 1.95 V and its fastest library is timed at 1.95 V,
       so the top 30 mV of the range lies beyond them. The other VDDL loads are g5v0d10v5
       devices.
   * - VSS
     - supply
     - in
     - 0 V
     -
     - Reference of every other pin.
   * - VENV
     - analog
     - in
     - 0.25 to 1.8 V, driven through 50 ohm
     - VSS to VDDH
     - Gates of the g5v0d10v5 PMOS input pair of la.
   * - EN
     - digital (VDDL)
     - in
     - 0 or VDDL
     - VSS to 1.95 V
     - Input of a sky130_fd_sc_hd buffer in alloc (1.8 V devices) and gates of g5v0d10v5
       devices in stage.
   * - VOUT
     - analog
     - out
     - 0.5 to 3.6 V
     - VSS to VDDH
     - Drains of la's output devices, whose junctions conduct beyond either rail, and gates of
       g5v0d10v5 devices in rsense, mdcr and pcmp.
   * - SW1, SW2
     - analog (power)
     - out
     - 0 to VDDH
     - a diode drop beyond either rail
     - Drain junctions of the stage's output devices, which carry the inductor current in the
       dead time. Their drain-source rating is 10.5 V.

EN high enables the phases. EN low clears the allocator and opens both switches of each phase.
VOUT is also the return of both phase inductors.

The SKY130 kit as installed documents no absolute maximum rating for the g5v0d10v5 or the 1.8 V
devices. Its device list (XSCHEM Device symbols for the Google-Skywater SKY130 Process Design Kit,
section Device list) rates the g5v0d10v5 devices at a drain-source voltage of 10.5 V and a
gate-source voltage of 5 V. The SkyWater SKY130 PDK documentation (section Device details,
5.0V/10.5V NMOS FET) states the SPICE models as valid up to a gate-source voltage of 5.5 V and a
drain-source voltage of 11.0 V, and for the 1.8 V devices (section Device details, 1.8V NMOS FET)
up to 1.95 V. The absolute maximum column rests on these model ranges, so VDDH has no margin above
the specification's 5.5 V. The specification's VDDL of 1.98 V at ff lies 30 mV above the range of
the 1.8 V device models, and above the fastest sky130_fd_sc_hd library (1.95 V) with which the
allocator is timed. The IP contains no ESD structures, which belong to the chip's pads.

Blocks
------

Directions are given as in, out, inout or supply, in the order of each cell's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - cell
     - function
     - ports
   * - bias
     - beta-multiplier bias with start-up, with seven 1:1 current outputs
     - VDDH (supply), VSS (supply), IREF (out), IB_LA (out), IB_RS (out), IB_WC (out),
       IB_MD1 (out), IB_MD2 (out), IB_PC (out)
   * - la
     - class-AB two-stage linear amplifier with cascoded Miller compensation, replicas of four
       fingers (4/100) in each output array and a ripple feed-forward from the switch nodes
     - INP (in), INN (in), OUT (out), REPP (out), REPN (out), RFF1 (in), RFF2 (in),
       VDDH (supply), VSS (supply), IB (in)
   * - fbdiv
     - resistive divider by two with pole cancellation, FB = OUT / 2
     - OUT (in), FB (out), VSS (supply)
   * - rsense
     - replica sensor that holds the replica drains at VOUT, copies the replica currents 4:1 and
       turns their net into VISNS across R_S, and sources the window's threshold current ITH
       from its offset array
     - REPP (inout), REPPS (in), REPN (inout), REPNS (in), VOUT (in), VISNS (out), ITH (out),
       VDDH (supply), VSS (supply), IB (in)
   * - wcmp
     - window comparator that forms CM (VDDL) and CMH (VDDH) from VISNS, with its thresholds on a
       string that ITH feeds
     - VISNS (in), CM (out), CMH (out), ITH (in), VDDH (supply), VDDL (supply), VSS (supply),
       IB (in)
   * - mdcr
     - modified-DCR sensor of one phase current
     - SW (in), VOUT (in), ISNS (out), VDDH (supply), VSS (supply), IB (in)
   * - pcmp
     - phase comparator (LT high while I1 < I2) and duty comparator (DUTY, VOUT against a
       threshold near VDDH/2 that CMH selects)
     - ISNS1 (in), ISNS2 (in), VOUT (in), CMH (in), LT (out), DUTY (out), VDDH (supply),
       VDDL (supply), VSS (supply), IB (in)
   * - alloc
     - phase allocator (rtl/alloc.sv through d_cosim) between sky130_fd_sc_hd buffers
     - CM (in), LT (in), DUTY (in), EN (in), C1 (out), C2 (out), VDDL (supply), VSS (supply)
   * - stage
     - half-bridge power stage with level shifters from VDDL and dead time
     - C (in), EN (in), SW (out), VDDH (supply), VDDL (supply), VSS (supply)

Drawn core
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - checks
   * - la
     - 148,470 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - rsense
     - 325,270 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - fbdiv
     - 20,680 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - bias
     - 14,023 um2
     - DRC clean in KLayout and Magic, LVS match in netgen

The areas and checks come from `signoff run signoff/core.toml` in the clean-clone run of this
revision. rsense grew from 141,570 um2 with the four-unit replica sinks and sources, their
cascodes and the eight standing-current units. The extracted wiring on the loop nets of la read
497 fF on xp, 252 fF on xn and about 480 fF on OUT without the MIM plates in the extraction
before Rzp was widened to 4 um, which was not read again.

Operating conditions
--------------------

Every figure is taken at the corners below unless its conditions name fewer.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDH
     - VDDL
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 5.0 V
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 4.5 V
     - 1.62 V
     - -30 C
     - high
   * - ff
     - ff
     - 5.5 V
     - 1.98 V
     - 85 C
     - low

The load is 50 ohm in parallel with 200 pF. Each phase inductor is 10 uH with a DCR of 1.0 ohm
and 12.98 kohm across it (Q = 20 at 10 MHz). VENV is driven through 50 ohm. The full-circuit
benches ramp both supplies in 1 us, raise EN at 1 us and measure from 3 to 5 us. Offset and gain
figures are untrimmed.

The pm and pm_sink benches place both power stages on the switch nodes with EN low. Where the
phases carry current, a quiet source behind 1 mohm stands in for each phase, because a switching
stage has no small-signal operating point. Its level drives half the load's DC current through
the inductor's DCR with lashare 0, and half of the load current plus isink in pm_sink, where the
amplifier sinks isink as on the falling slopes of tracking. This is a stated exception to the
rule that no ideal source stands between the blocks. With lashare 1 the idle stages alone hold
the switch nodes.

Parameters
----------

The table holds every row of the specification and is generated by doc/parameters.py from the
values.csv files that signoff writes. Min and max are taken over every corner and condition
point of a row, and are left blank where only tt was run. Typ is the tt value, or the range of
the tt values over the row's conditions. The limit is the specification's, and a row marked
stretch is reported but gates nothing. The source says whether a figure comes from the model,
a schematic or an extracted layout. The run names the bench, its printed figure and the run. A
row with no value is marked not measured, with its reason from signoff/pending. The allocator
bench makes 3910 checks. The flow bench times the routed allocator at sky130_fd_sc_hd
ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), so its rows carry the tt label alone.

.. include:: parameters.rst

Bench and block figures
-----------------------

No row of the specification reads these figures. The full-circuit and loop figures come from
the same whole run as the rows. The block figures of wcmp, mdcr, pcmp, stage, the allocator
cell and the amplifier's slew come from the block runs that the model bench makes at each
corner inside that whole run, with IB from the bias cell and la, fbdiv, rsense and bias
extracted. The rest come from `signoff sim` runs of this revision, named in the last column.
Columns are as in the parameter table.

.. list-table::
   :header-rows: 1
   :widths: 22 16 7 10 7 6 8 12 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
     - run
   * - ripple at VOUT left after the envelope's first five harmonics
     - 1 MHz sine envelope, tt, ss, ff
     - 8.1
     - 8.9
     - 10.6
     - mV
     - none
     - extracted core, other blocks schematic
     - track bench (ripple_mv), whole signoff run of signoff/haytrack.toml
   * - error at the envelope fundamental
     - 1 MHz sine envelope, tt, ss, ff
     - 43.7
     - 56.3
     - 60.5
     - mV
     - none
     - extracted core, other blocks schematic
     - track bench (lag_mv), whole signoff run of signoff/haytrack.toml
   * - aggregate switching frequency at 3.2 V
     - 3.2 V DC output, tt, ss, ff
     - 11.5
     - 14.0
     - 16.0
     - MHz
     - none
     - extracted core, other blocks schematic
     - overlap bench (fsw_mhz), whole signoff run of signoff/haytrack.toml
   * - amplifier peak current
     - 1 MHz sine envelope, tt, ss, ff
     - 12.3
     - 12.3
     - 15.9
     - mA
     - none
     - extracted core, other blocks schematic
     - track bench (la_peak_ma), whole signoff run of signoff/haytrack.toml
   * - largest difference of the phase currents
     - 1 MHz sine envelope, tt, ss, ff
     - 55.8
     - 70.0
     - 79.9
     - mA
     - none
     - extracted core, other blocks schematic
     - track bench (phase_gap_peak_ma), whole signoff run of signoff/haytrack.toml
   * - most negative phase current
     - 1 MHz sine envelope, tt, ss, ff
     - -24.8
     - -24.8
     - -16.1
     - mA
     - none
     - extracted core, other blocks schematic
     - track bench (phase_min_ma), whole signoff run of signoff/haytrack.toml
   * - phase ripple returned by the amplifier, loop and feed-forward together
     - 1 MHz sine envelope, tt, ss, ff
     - 100
     - 101
     - 101
     - \%
     - none
     - extracted core, other blocks schematic
     - track bench (ripple_returned_pct), whole signoff run of signoff/haytrack.toml
   * - amplifier mean current, quiescent
     - VOUT = 2 V, 200 pF only, switching, tt
     -
     - 0.61
     -
     - mA
     - none
     - extracted core, other blocks schematic
     - quiescent bench (la_mean_ma), whole signoff run of signoff/haytrack.toml
   * - amplifier phase margin with no resistive load
     - 200 pF only, amplifier sinking 5 mA to sourcing 20 mA, every vout, tt, ss, ff
     - 55.1
     - 64.3 to 66.0
     - 71.4
     - deg
     - none
     - extracted core, idle stages schematic
     - pm bench (pm_noload_deg), whole signoff run of signoff/haytrack.toml
   * - loop crossover at the window current
     - lashare 0, every vout, tt, ss, ff
     - 26.0
     - 26.7 to 27.4
     - 34.7
     - MHz
     - none
     - extracted core, idle stages schematic
     - pm bench (ugf_mhz), whole signoff run of signoff/haytrack.toml
   * - loop gain at 1 MHz
     - every vout and lashare, tt, ss, ff
     - 20.1
     - 26.3 to 33.1
     - 45.5
     - V/V
     - none
     - extracted core, idle stages schematic
     - pm bench (gain_1mhz), whole signoff run of signoff/haytrack.toml
   * - closed-loop output impedance at 8 MHz
     - every vout and lashare, tt, ss, ff
     - 1.06
     - 1.21 to 2.25
     - 2.25
     - ohm
     - none
     - extracted core, idle stages schematic
     - pm bench (zout_8mhz_ohm), whole signoff run of signoff/haytrack.toml
   * - divider gain error, 2 FB/OUT from 0.1 to 3 MHz
     - envelope driven, tt, ss, ff
     - 0.11
     - 0.11 to 0.19
     - 0.44
     - \%
     - none
     - extracted core, idle stages schematic
     - pm bench (div_gain_err_pct), whole signoff run of signoff/haytrack.toml
   * - divider phase error, 2 FB/OUT from 0.1 to 3 MHz
     - envelope driven, tt, ss, ff
     - 0.24
     - 0.31 to 0.34
     - 0.41
     - deg
     - none
     - extracted core, idle stages schematic
     - pm bench (div_phase_deg), whole signoff run of signoff/haytrack.toml
   * - loop gain peak past the crossover while sinking
     - 16 and 20 mA sunk, every vout, ss (at tt and ff the gain only falls past the crossover)
     - 0.64
     -
     - 0.67
     - V/V
     - none
     - extracted core, idle stages schematic
     - pm_sink bench (resonance_gain), whole signoff run of signoff/haytrack.toml
   * - replica ratio error, mean +- 3 sigma
     - 5 mA, 0.5 V, 10 samples at tt (typ), 30 at ss (min column)
     - -7.45 to 8.80
     - -8.30 to 8.56
     -
     - \%
     - -5 to 5, not met
     - extracted core at tt, schematic with device probes at ss
     - replica bench (ratio_error_pct), whole signoff run of signoff/haytrack.toml at tt; replica bench of benches/schematic.toml at ss (make mismatch)
   * - output PMOS body current over its drain current
     - 5 mA sourced at 0.5 V, tt, ss, ff
     - 0.07
     - 0.31
     - 0.97
     - \%
     - none
     - schematic
     - la_body bench of benches/schematic.toml, signoff sim at tt, ss, ff
   * - ripple left at the output by the feed-forward
     - inductor ripple at 5, 10 and 15 MHz, tt, ss, ff
     - 1.6
     - 17.7 to 19.7
     - 28.2
     - \%
     - none
     - extracted core
     - la_ripple bench, signoff sim of signoff/haytrack.toml at tt, ss, ff
   * - IB_LA deviation under a VDDH step
     - 0.5 V step in 5 ns, tt, ss, ff
     - 17.4
     - 21.6
     - 27.9
     - \%
     - none
     - extracted bias
     - bias_step bench, signoff sim of signoff/haytrack.toml at tt, ss, ff
   * - bias supply current with its seven outputs
     - tt, ss, ff
     - 90
     - 102
     - 145
     - uA
     - none
     - extracted bias
     - startup bench (idd_ua), signoff sim of signoff/haytrack.toml at tt, ss, ff
   * - amplifier current slew, sourcing / sinking
     - 5 to 25 mA, output held, tt, ss, ff
     - 8.0 / 14.7
     - 8.0 / 14.7
     - 8.7 / 17.2
     - mA/ns
     - none
     - extracted core
     - la_slew deck, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - window thresholds in net amplifier current
     - upper / lower, tt, ss, ff
     - -1.23 / -2.81
     - -0.81 / -1.97
     - -0.65 / -1.67
     - mA
     - none
     - extracted bias and rsense, wcmp schematic
     - wcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - window width in net amplifier current
     - tt, ss, ff
     - 1.02
     - 1.16
     - 1.58
     - mA
     - none
     - extracted bias and rsense, wcmp schematic
     - wcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - delay from VISNS to CM
     - CM rising / falling, tt, ss, ff
     - 2.99 / 1.57
     - 3.45 / 1.90
     - 3.67 / 1.90
     - ns
     - none
     - extracted bias and rsense, wcmp schematic
     - wcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - delay from replica current to CM, through rsense and wcmp
     - CM rising / falling, tt, ss, ff
     - 10.5 / 9.7
     - 11.6 / 10.6
     - 11.6 / 10.6
     - ns
     - none
     - extracted bias and rsense, wcmp schematic
     - wcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - wcmp supply current
     - tt, ss, ff
     - 638
     - 777
     - 1101
     - uA
     - none
     - extracted bias and rsense, wcmp schematic
     - wcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - mdcr gain
     - VOUT 0.5 / 3.6 V, tt, ss, ff
     - 4.59 / 4.52
     - 5.07 / 5.17
     - 5.77 / 6.10
     - V/A
     - none
     - extracted bias, mdcr schematic
     - mdcr bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - mdcr tracking error
     - VOUT 0.5 / 3.6 V, tt, ss, ff
     - 3.5 / 3.4
     - 3.5 / 3.4
     - 8.5 / 9.2
     - mA
     - none
     - extracted bias, mdcr schematic
     - mdcr bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - mdcr bandwidth
     - tt, ss, ff
     - 29.4
     - 31.6
     - 34.7
     - MHz
     - none
     - extracted bias, mdcr schematic
     - mdcr bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - mdcr delay
     - tt, ss, ff
     - 5.73
     - 6.22
     - 6.47
     - ns
     - none
     - extracted bias, mdcr schematic
     - mdcr bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - DUTY threshold in VOUT
     - CMH high / low, tt, ss, ff
     - 1.883 / 2.336
     - 2.101 / 2.601
     - 2.305 / 2.856
     - V
     - none
     - extracted bias, pcmp schematic
     - pcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - LT offset referred to the mdcr outputs
     - tt, ss, ff
     - -4.08
     - -1.69
     - -1.69
     - mV
     - none
     - extracted bias, pcmp schematic
     - pcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - LT delay
     - LT rising / falling, tt, ss, ff
     - 5.87 / 7.20
     - 7.57 / 7.28
     - 7.57 / 7.28
     - ns
     - none
     - extracted bias, pcmp schematic
     - pcmp bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - delay from C to SW
     - SW rising / falling, tt, ss, ff
     - 2.33 / 1.11
     - 2.49 / 1.22
     - 2.83 / 1.55
     - ns
     - none
     - schematic
     - stage bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - dead time
     - SW rising / falling, tt, ss, ff
     - 1.43 / 1.54
     - 1.55 / 1.62
     - 1.71 / 1.73
     - ns
     - none
     - schematic
     - stage bench, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - switch resistance, high / low side
     - 100 mA, tt, ss, ff
     - 2.36 / 2.12
     - 2.50 / 2.36
     - 2.61 / 2.61
     - ohm
     - none
     - schematic
     - stage_ron deck, block run inside the model bench, whole signoff run of signoff/haytrack.toml
   * - delay from CM to C1 through the alloc cell
     - C1 rising / falling, tt, ss, ff
     - 0.58 / 0.53
     - 0.77 / 0.71
     - 1.37 / 1.27
     - ns
     - none
     - kit buffers, schematic, and d_cosim
     - alloc_delay deck, block run inside the model bench, whole signoff run of signoff/haytrack.toml

Estimates and notes
-------------------

Output noise
~~~~~~~~~~~~

The noise bench (benches/noise.sp, in benches/datasheet.toml) runs .noise on la, fbdiv and
rsense with IB from the bias cell, the core extracted, VOUT at 2.05 V and the 50 ohm and 200 pF
load. The switch nodes float on the inductors, and each phase's share of the load current enters
its switch node from a current source. The figures are an estimate, because ngspice has no
periodic noise analysis and the switching of the phases is not in the run. At tt the poly
resistors give 7.7% of the noise power. An earlier run of the same bench, with Rzp at 0.3 kohm,
put about 88% in the amplifier, 6.7% in the divider and 3.7% in the envelope's 50 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 22 16 7 10 7 6 8 12 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
     - run
   * - output noise density at 1 MHz
     - tt, ss, ff
     - 13.5
     - 16.5
     - 19.4
     - nV/rtHz
     - none
     - extracted core
     - noise bench of benches/datasheet.toml, signoff sim at tt, ss, ff
   * - output noise density at 10 MHz
     - tt, ss, ff
     - 7.66
     - 8.68
     - 8.92
     - nV/rtHz
     - none
     - extracted core
     - noise bench of benches/datasheet.toml, signoff sim at tt, ss, ff
   * - output noise density at 30 MHz
     - tt, ss, ff
     - 6.37
     - 7.51
     - 8.30
     - nV/rtHz
     - none
     - extracted core
     - noise bench of benches/datasheet.toml, signoff sim at tt, ss, ff
   * - output noise from 1 to 30 MHz
     - tt, ss, ff
     - 40.7
     - 47.0
     - 50.3
     - uV rms
     - none
     - extracted core
     - noise bench of benches/datasheet.toml, signoff sim at tt, ss, ff

Allocator decode delay
~~~~~~~~~~~~~~~~~~~~~~

The d_cosim model of the allocator (rtl/alloc_model.spice) holds the routed decode delay from the
output of the CM input cell to the inputs of the C1 and C2 output buffers. `make alloc-decode`
reads it with OpenSTA from the netlist and parasitics of `bash flow/run.sh`, at the
sky130_fd_sc_hd corners nearest ss, tt and ff. The model rounds each delay up to a multiple of
20 ps, because other values trip a time-step failure of ngspice's d_cosim at the benches' step.
The alloc_cosim bench then reads the delay from CM to C1 through the transistor-level buf_2 cells
of the alloc cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 7 10 7 6 8 12 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
     - run
   * - routed decode delay
     - ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95
     - 0.2166
     - 0.3288
     - 0.7069
     - ns
     - none
     - routed allocator, OpenSTA
     - make alloc-decode after bash flow/run.sh
   * - decode delay in the d_cosim model
     - vddl 1.98, 1.8, 1.62 V
     - 0.22
     - 0.34
     - 0.72
     - ns
     - none
     - routed allocator, rounded up to 20 ps
     - rtl/alloc_model.spice, from make alloc-decode
   * - delay from CM to C1, C1 rising
     - tt, ss, ff
     - 0.58
     - 0.81
     - 1.50
     - ns
     - none
     - schematic
     - alloc_cosim bench, signoff sim of signoff/haytrack.toml at tt, ss, ff
   * - delay from CM to C1, C1 falling
     - tt, ss, ff
     - 0.65
     - 0.89
     - 1.57
     - ns
     - none
     - schematic
     - alloc_cosim bench, signoff sim of signoff/haytrack.toml at tt, ss, ff

Model speed
~~~~~~~~~~~

The model bench measured 16.1, 17.3 and 17.8 simulated microseconds per CPU second for the
model at tt, ss and ff, and 0.0143, 0.0148 and 0.0136 for its transistor run of the track bench
(extracted core, other blocks schematic), so the model runs about 1,100 to 1,300 times faster.
The figures are printed by the model bench (model_speed_us_per_cpu_s and
transistor_speed_us_per_cpu_s) in the whole signoff run of signoff/haytrack.toml.

Curves
------

.. image:: track_tt.png

Track bench at tt, extracted core with the other blocks on the schematic, from the whole signoff
run (doc/plot.py track).

.. image:: overlap_tt.png

Overlap bench at tt, 3.2 V output, extracted core with the other blocks on the schematic, from
the whole signoff run (doc/plot.py overlap).

.. image:: loop_ss.png

Loop gain of the pm bench at ss, extracted core, VOUT 3.6 V with the phases carrying the load,
from the whole signoff run (doc/plot.py loop).

.. image:: replica_tt.png

Replica ratio error against the amplifier output current, replica_sweep bench of
benches/datasheet.toml at tt, extracted core, from a `signoff sim` (doc/plot.py replica).

.. image:: ofdm_tt.png

Model bench at tt, OFDM-like envelope of 3 MHz bandwidth and its error on the model, from the
whole signoff run (doc/plot.py ofdm).

.. image:: core_layout.png

la, rsense, fbdiv and bias as layout/core.py draws them (layout/plot.py).

Known limitations
-----------------

The window's position and width scale with IB over the corners, because both thresholds are IB
times resistor ratios in amplifier current. The window bench reads the thresholds at -0.68 and
-1.66 mA at ss, -0.80 and -1.94 mA at tt and -1.23 and -2.78 mA at ff, so the aggregate
switching frequency runs from 9.0 MHz at ss to 11.0 MHz at ff in the track run. A reference
current that holds over the corners would centre it.

With REPP at 0.5 V, the cascode M1c of the PMOS replica sink leaves saturation at ff and 85 C
at 5 mA (Vds 58 mV against a Vdsat of 114 mV), so M1 and its copy M2 see drains 43 mV apart.
replica_error still reads +2.7% there and +3.8% at 80 mA.

The replica ratio holds only while the amplifier sources current. The replica_sweep bench at tt
(extracted core, benches/datasheet.toml) reads -3.82 to +1.43% while the amplifier sources 5 to
100 mA, and down to -55.8% while it sinks 30 mA, mostly at the amplifier's own replica pins.
The specification's replica rows hold sourced current only (5 to 80 mA).

The idle phase carries negative current. With DUTY low and CM held high only the leading phase
conducts, and the low side of the other phase stays on, so its inductor current reverses
(phase_min_ma of the track bench, -24.8 mA at tt, -22.8 mA at ss and -16.1 mA at ff).
Zero-current turn-off of the low side is not implemented, because the mdcr sensors, LT and the
placement of the window assume that both phases conduct continuously. Efficiency still meets
its row at every corner.

The replica_mismatch row is out of reach under the 100:1 sensor after seven recorded attempts,
and stands on signoff/pending with its analysis. The last attempt made each replica four fingers
of its output array, with 4:1 first mirrors in rsense, and reads -8.3 to +8.6% (mean +- 3
sigma of 10 samples at tt, 5 mA and 0.5 V) on the extracted core, against -15.2 to +18.1%
before, while every 80 mA point stays within -3.0 to +1.9%. Half of the variance now comes from
the sense mirrors of rsense, which were made small so that the loop reaches its switching
frequency.
