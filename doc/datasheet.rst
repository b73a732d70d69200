haytrack datasheet
==================

haytrack drives a PA rail from 0.5 to 3.6 V at twice the envelope voltage. A class-AB linear
amplifier holds VOUT = 2 x VENV and two hysteretic phases, allocated so that both may conduct at
once, carry the bulk of the load current through off-chip 10 uH inductors. It runs from VDDH of
4.5 to 5.5 V and VDDL of 1.62 to 1.98 V over -30 to 85 C on SKY130 g5v0d10v5 devices.

la, fbdiv, rsense and bias are drawn by layout/core.py, and every figure that involves them
comes from their Magic extraction (capacitance only, parallel fingers merged by layout/merge.py).
wcmp, mdcr, pcmp, stage and the allocator's buffers are simulated from their schematics with
estimated wire loads. Unless a row says otherwise a figure comes from one whole
`signoff run signoff/haytrack.toml` of this revision, at the corners tt (5.0 V, 1.8 V, 27 C), ss
(4.5 V, 1.62 V, -30 C, resistors and capacitors high) and ff (5.5 V, 1.98 V, 85 C, low). The model
figures are not measured yet.

Conditions
----------

The load is 50 ohm in parallel with 200 pF. Each phase inductor is 10 uH with a DCR of 1.0 ohm
and 12.98 kohm across it (Q = 20 at 10 MHz). VENV is driven through 50 ohm. The full-circuit
benches ramp both supplies in 1 us, raise EN at 1 us and measure over 3 to 5 us.

Tracking and efficiency
-----------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - ss
     - tt
     - ff
     - limit
     - source
   * - peak tracking error
     - 1 MHz sine, 0.25 to 1.8 V
     - 71.6 mV
     - 64.6 mV
     - 49.8 mV
     - 200 mV max
     - track bench (error_peak_mv), extracted core
   * - efficiency
     - same run
     - 72.3%
     - 68.2%
     - 61.1%
     - 45% min
     - track bench (efficiency_pct), extracted core
   * - ripple at VOUT
     - same run, left after the envelope's first five harmonics
     - 10.3 mV
     - 12.9 mV
     - 10.3 mV
     - 40 mV budget
     - track bench (ripple_mv), extracted core
   * - aggregate switching frequency
     - same run
     - 6.0 MHz
     - 6.0 MHz
     - 7.0 MHz
     - near 10 MHz (not met)
     - track bench (fsw_mhz), extracted core
   * - amplifier peak current
     - same run
     - 22.6 mA
     - 15.8 mA
     - 15.5 mA
     -
     - track bench (la_peak_ma), extracted core
   * - error at the envelope fundamental
     - same run
     - 61.6 mV
     - 57.3 mV
     - 44.2 mV
     - 80 mV budget
     - track bench (lag_mv), extracted core
   * - largest difference of the phase currents
     - same run
     - 50.7 mA
     - 68.7 mA
     - 100.2 mA
     -
     - track bench (phase_gap_peak_ma), extracted core
   * - most negative phase current
     - same run
     - -17.4 mA
     - -20.3 mA
     - -36.5 mA
     -
     - track bench (phase_min_ma), extracted core
   * - phase ripple returned by the amplifier
     - same run, loop and feed-forward together
     - 101%
     - 100%
     - 100%
     -
     - track bench (ripple_returned_pct), extracted core
   * - quiescent supply current
     - VOUT = 2 V, 200 pF only, switching
     -
     - 8.04 mA
     -
     - 10 mA max at tt
     - quiescent bench (iq_ma), extracted core
   * - switching frequency, quiescent
     - same run
     -
     - 6.0 MHz
     -
     - 1 MHz min
     - quiescent bench (fsw_mhz), extracted core
   * - amplifier mean current, quiescent
     - same run
     -
     - 1.30 mA
     -
     -
     - quiescent bench (la_mean_ma), extracted core

.. image:: track_tt.png

Track bench at tt from the whole signoff run, with the core extracted (made by doc/plot.py).

Phase allocation
----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - ss
     - tt
     - ff
     - limit
     - source
   * - both phases on
     - 3.2 V DC output, 50 ohm
     - 48.9%
     - 34.2%
     - 22.2%
     - 5% min
     - overlap bench (both_on_pct), extracted core
   * - C1 duty
     - same run
     - 73.1%
     - 69.0%
     - 58.1%
     - 50 to 95%
     - overlap bench (duty1_pct), extracted core
   * - C2 duty
     - same run
     - 75.8%
     - 65.2%
     - 64.2%
     - 50 to 95%
     - overlap bench (duty2_pct), extracted core
   * - allocator bench failures
     - 3910 checks
     - 
     - 0
     - 
     - 0
     - alloc bench (Verilator)
   * - allocator outputs unknown after reset
     -
     -
     - 0
     -
     - 0
     - alloc_reset (Icarus)
   * - setup and hold slack, 50 MHz on Cm, 5% derate
     - routed, sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95
     - 0.201 / 0.497 ns (slow)
     -
     - 1.020 / 0.281 ns (fast)
     - 0 min
     - flow bench
   * - route violations
     -
     -
     - 0
     -
     - 0
     - flow bench

.. image:: overlap_tt.png

Overlap bench at tt from the same run (made by doc/plot.py).

Stability, start-up and sensing
-------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - ss
     - tt
     - ff
     - limit
     - source
   * - amplifier phase margin (pm_deg)
     - 50 ohm and 200 pF, vout 0.5, 2.05, 3.6 V, lashare 0 and 1
     - 81.4 deg
     - 75.7 deg
     - 67.2 deg
     - 50 deg min
     - pm bench, extracted core
   * - phase margin, no resistive load (pm_noload_deg)
     - 200 pF only, amplifier sinking 5 mA to sourcing 20 mA
     - 73.8 deg
     - 67.5 deg
     - 53.0 deg
     - 45 deg aimed
     - pm bench, extracted core
   * - loop crossover at the window current (ugf_mhz)
     - lashare 0
     - 28.3 MHz
     - 28.6 MHz
     - 35.7 MHz
     - 25 MHz aimed
     - pm bench, extracted core
   * - loop gain at 1 MHz (gain_1mhz)
     - every vout and lashare
     - 20.3
     - 26.4
     - 32.6
     - 18 aimed
     - pm bench, extracted core
   * - closed-loop output impedance at 8 MHz (zout_8mhz_ohm)
     - every vout and lashare
     - 2.14 ohm
     - 2.19 ohm
     - 1.83 ohm
     - 6 ohm aimed
     - pm bench, extracted core
   * - divider flatness, 2 FB/OUT from 0.1 to 3 MHz (div_gain_err_pct, div_phase_deg)
     - envelope driven
     - 0.44%, 0.41 deg
     - 0.19%, 0.33 deg
     - 0.36%, 0.27 deg
     - 0.5%, 1 deg aimed
     - pm bench, extracted core
   * - replica loop phase margin
     - isrc 5 and 80 mA, three output levels
     -
     - 47.8 deg
     -
     - 45 deg min
     - replica_pm bench, extracted core, worst of all corners (tt, 80 mA, 2.05 V)
   * - bias reference 10 us after a 10 us ramp
     -
     - 10.2 uA
     - 11.5 uA
     - 16.3 uA
     - 5 uA min
     - startup bench, extracted bias
   * - replica current-ratio error
     - 5, 20, 80 mA at 0.5, 2.05, 3.6 V
     - -2.57% worst
     -
     - +3.78% worst
     - +-5%
     - replica bench, extracted core
   * - replica ratio error, mean +- 3 sigma
     - 10 mismatch samples at tt, 5 and 80 mA, 0.5 and 3.6 V
     -
     - -11.0 to +10.4%
     -
     - +-5%
     - replica bench on the schematic with device probes (benches/schematic.toml), not met
   * - output PMOS body current share (body_share_pct)
     - VOUT 0.5 V, 5 mA
     - 0.07%
     - 0.31%
     - 0.97%
     -
     - la_body bench, schematic

Offset and gain figures are untrimmed.

Block figures
-------------

These come from each block's own bench at tt, with IB from the bias cell and la, fbdiv, rsense
and bias extracted. The whole signoff run does not run them, because no row reads them.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - source
   * - la
     - ripple left at the output by the feed-forward, 5 / 10 / 15 MHz
     - 16.5 / 15.9 / 17.6%
     - la_ripple bench
   * - wcmp
     - window in net amplifier current
     - +0.49 / -3.29 mA (3.78 mA)
     - wcmp bench
   * - wcmp
     - delay from VISNS to CM, rise / fall
     - 3.24 / 2.04 ns
     - wcmp bench
   * - rsense and wcmp
     - delay from replica current to CM, rise / fall
     - 18.0 / 23.5 ns
     - wcmp bench
   * - wcmp
     - supply current
     - 397 uA
     - wcmp bench
   * - mdcr
     - gain at VOUT 0.5 / 3.6 V
     - 5.07 / 5.17 V/A
     - mdcr bench
   * - mdcr
     - bandwidth, delay
     - 31.6 MHz, 6.2 ns
     - mdcr bench
   * - pcmp
     - DUTY threshold with CMH high / low
     - 2.101 / 2.601 V
     - pcmp bench
   * - pcmp
     - LT delay, rise / fall
     - 7.57 / 7.28 ns
     - pcmp bench
   * - stage
     - C to SW delay, rise / fall
     - 2.49 / 1.22 ns
     - stage bench
   * - stage
     - dead time, rise / fall
     - 1.55 / 1.62 ns
     - stage bench
   * - bias
     - IB_LA deviation under a 0.5 V VDDH step in 5 ns (ss, tt, ff)
     - 27.9 / 21.6 / 17.4%
     - bias_step bench
   * - bias
     - supply current with its seven outputs
     - 102 uA
     - startup bench

The aggregate switching frequency is 6.0 to 7.0 MHz in the track run and 6.0 MHz in the
quiescent run, below the specification's "near 10 MHz". The hysteretic loop's delay sets it:
the replica current reaches CM 18 to 23 ns late against the 10 ns planned for the whole loop.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - checks
   * - la
     - 148,470 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - rsense
     - 138,950 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - fbdiv
     - 20,680 um2
     - DRC clean in KLayout and Magic, LVS match in netgen
   * - bias
     - 14,023 um2
     - DRC clean in KLayout and Magic, LVS match in netgen

Figures from `signoff run signoff/core.toml`. The extracted wiring on the loop nets of la is 497 fF
on xp, 252 fF on xn and about 480 fF on OUT without the MIM plates.

.. image:: core_layout.png

la, rsense, fbdiv and bias as layout/core.py draws them (made by layout/plot.py).
