haytrack datasheet
==================

haytrack drives a PA rail from 0.5 to 3.6 V at twice the envelope voltage. A class-AB linear
amplifier holds VOUT = 2 x VENV and two hysteretic phases, allocated so that both may conduct at
once, carry the bulk of the load current through off-chip 10 uH inductors. It runs from VDDH of
4.5 to 5.5 V and VDDL of 1.62 to 1.98 V over -30 to 85 C on SKY130 g5v0d10v5 devices.

Every figure below comes from the schematic with estimated wire loads, since no block is drawn
yet. Unless a row says otherwise it comes from one whole `signoff run signoff/haytrack.toml` of
this revision, at the corners tt (5.0 V, 1.8 V, 27 C), ss (4.5 V, 1.62 V, -30 C, resistors and
capacitors high) and ff (5.5 V, 1.98 V, 85 C, low). The model figures are not measured yet.

Conditions
----------

The load is 50 ohm in parallel with 200 pF. Each phase inductor is 10 uH with a DCR of 1.0 ohm
and 12.98 kohm across it (Q = 20 at 10 MHz). VENV is driven through 50 ohm. The full-circuit
benches ramp both supplies in 1 us, raise EN at 1 us and measure over 4 to 6 us.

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
     - 297 mV
     - 260 mV
     - 218 mV
     - 200 mV max
     - track bench, schematic (not met)
   * - efficiency
     - same run
     - 74.0%
     - 69.5%
     - 62.3%
     - 45% min
     - track bench, schematic
   * - ripple at VOUT
     - same run, left after the envelope's first five harmonics
     - 129 mV
     - 124 mV
     - 82 mV
     - 40 mV budget
     - track bench, schematic
   * - aggregate switching frequency
     - same run
     - 5.5 MHz
     - 6.0 MHz
     - 8.0 MHz
     -
     - track bench, schematic
   * - amplifier peak current
     - same run
     - 20.4 mA
     - 13.1 mA
     - 13.1 mA
     -
     - track bench, schematic
   * - phase ripple returned by the amplifier
     - same run, loop and feed-forward together
     - 92%
     - 88%
     - 93%
     -
     - track bench, schematic
   * - quiescent supply current
     - VOUT = 2 V, 200 pF only, switching
     -
     - 7.39 mA
     -
     - 10 mA max at tt
     - quiescent bench, schematic
   * - switching frequency, quiescent
     - same run
     -
     - 6.5 MHz
     -
     - 1 MHz min
     - quiescent bench, schematic
   * - amplifier mean current, quiescent
     - same run
     -
     - 0.88 mA
     -
     -
     - quiescent bench, schematic

.. image:: track_tt.png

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
     - 49.7%
     - 34.9%
     - 21.6%
     - 5% min
     - overlap bench, schematic
   * - C1 duty
     - same run
     - 75.4%
     - 65.7%
     - 58.4%
     - 50 to 95%
     - overlap bench, schematic
   * - C2 duty
     - same run
     - 74.3%
     - 69.3%
     - 63.1%
     - 50 to 95%
     - overlap bench, schematic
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

Stability, start-up and sensing
-------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - worst
     - where
     - limit
     - source
   * - amplifier phase margin
     - 50 ohm and 200 pF, vout 0.5, 2.05, 3.6 V, lashare 0 and 1
     - 74.7 deg
     - ss, lashare 1, 2.05 V
     - 50 deg min
     - pm bench, schematic
   * - amplifier phase margin, no resistive load
     - 200 pF only
     - 51.2 deg
     - ss, lashare 1, 0.5 V
     -
     - pm bench, schematic
   * - loop crossover at the window current
     - lashare 0
     - 11.2 MHz
     - ff, 3.6 V
     - 20 MHz budget
     - pm bench, schematic
   * - closed-loop output impedance at 8 MHz
     -
     - 16.7 ohm
     - ff, lashare 0, 3.6 V
     -
     - pm bench, schematic
   * - replica loop phase margin
     - isrc 5 and 80 mA, three output levels
     - 50.0 deg
     - ff, 80 mA, 2.05 V
     - 45 deg min
     - replica_pm bench, schematic
   * - bias reference 10 us after a 10 us ramp
     -
     - 10.1 uA
     - ss (11.3 tt, 16.0 ff)
     - 5 uA min
     - startup bench, schematic
   * - replica current-ratio error
     - 5, 20, 80 mA at 0.5, 2.05, 3.6 V
     - +2.39%
     - ff, 80 mA, 0.5 V (least -1.48%)
     - +-5%
     - replica bench, schematic
   * - replica ratio error, mean +- 3 sigma
     - 10 mismatch samples at tt
     - -19.1%
     - 5 mA, 0.5 V (greatest +18.9%)
     - +-5%
     - replica bench, schematic (not met)

Offset and gain figures are untrimmed.

Block figures
-------------

These come from each block's own bench at tt, with IB = 12 uA from a bench source, run while the
blocks were designed. They are not part of the signoff run.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - source
   * - wcmp
     - thresholds from V0
     - +25.1 / -174.4 mV (+0.50 / -3.49 mA)
     - wcmp bench
   * - wcmp
     - delay at 50 mV overdrive, rise / fall
     - 1.94 / 1.52 ns
     - wcmp bench
   * - mdcr
     - gain at VOUT 0.5 / 3.6 V
     - 5.10 / 5.23 V/A
     - mdcr bench
   * - mdcr
     - bandwidth
     - 32.0 MHz
     - mdcr bench
   * - pcmp
     - DUTY threshold with CMH high / low
     - 2.100 / 2.600 V
     - pcmp bench
   * - pcmp
     - LT delay, rise / fall
     - 7.5 / 7.3 ns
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
     - supply current with its seven outputs
     - 101 uA
     - startup bench
