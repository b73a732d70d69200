Long runs
=========

These runs take longer than CI allows, so they are make targets and their results are recorded
here, failures included. benches/sweeps.toml holds their benches, benches/schematic.toml the
replica bench with device probes, and benches/crossed.toml the crossed corners.

.. list-table::
   :header-rows: 1

   * - target
     - run
     - result
   * - make dcstep
     - full circuit, DC output stepped from 2.24 to 2.70 V in six steps of 1.5 us (12 us), tt
     - With the core extracted: the worst phase current is 35.7 mA (fifth step), so no step
       runs away through VDDH/2. The phases switch at 18.0 MHz in the first four steps, at
       16.0 MHz in the fifth and at 4.0 MHz at 2.70 V. The run took 28 min 10 s on one thread,
       on the revision with the crossed-corner mends. An earlier revision read 41.4 mA.
   * - make ramp
     - full circuit, VENV ramped from 0.9 to 1.6 V in 8 us, ss and ff, core extracted
     - Amplifier peak 14.6 mA (ss) and 14.4 mA (ff), phase peak 97.5 and 104.5 mA, tracking
       error peak 13.8 and 12.5 mV. No lock-up while VOUT crosses VDDH/2. The runs took 19 min
       45 s and 21 min 29 s, one thread each, on the revision with the crossed-corner mends.
   * - make mismatch
     - replica bench on the schematic with device probes, ss, 5 mA and 0.5 V, 30 mismatch
       samples
     - -7.45 to +8.80% (mean +- 3 sigma, sigma 2.71%), against +-5%, on the revision with four
       replica fingers and 4:1 first mirrors; the replica pins alone spread 2.19% (1 sigma).
       The revision before it read -11.4 to +15.3%, and an earlier one -10.3 to +10.7%
       (signoff/pending).
   * - make crossed
     - each block's shortest bench at the eight crossed corners of benches/crossed.toml
     - See Crossed corners. Before the mend below, the replica_phase_margin row failed at
       ss_high and fs_cold, and the amplifier at 200 pF alone had no margin at ss_high. On the
       revision with the 4:1 replica mirrors only replica_pm and replica were run again (see
       Crossed corners of the sensing chain).

Crossed corners
---------------

The locked corners pair the slow process with cold and the low supplies, and the fast process
with hot and the high supplies. benches/crossed.toml adds eight corners where the
specification's ranges of VDDH, VDDL and temperature cross in ways that the locked corners do
not cover. make crossed runs each block's shortest bench once at each of them, with la, fbdiv,
rsense and bias extracted and the other blocks from their schematics. The replica_pm bench runs
with them, because it holds the stability row of rsense. The mismatch samples of the replica
row are left out.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDH
     - VDDL
     - temperature
     - resistors and capacitors
     - reason
   * - ss_high
     - ss
     - 5.5 V
     - 1.98 V
     - -30 C
     - high
     - Slow and cold at the high supplies, where the 2 um pfets carry the most body current.
   * - ff_low
     - ff
     - 4.5 V
     - 1.62 V
     - 85 C
     - low
     - Fast and hot at the low supplies, the least headroom for the largest currents.
   * - ss_rclow
     - ss
     - 4.5 V
     - 1.62 V
     - -30 C
     - low
     - Slow transistors against low resistors and capacitors, which raise the bias current and
       the loop crossovers.
   * - ff_rchigh
     - ff
     - 5.5 V
     - 1.98 V
     - 85 C
     - high
     - Fast transistors against high resistors and capacitors, which lower the bias current and
       slow the RC networks.
   * - sf_cold
     - sf
     - 5.5 V
     - 1.62 V
     - -30 C
     - typical
     - The least VDDL gate drive on slow nfets against fast pfet loads at the highest VDDH
       (level shifters and VDDL outputs).
   * - fs_cold
     - fs
     - 4.5 V
     - 1.62 V
     - -30 C
     - typical
     - Slow cold pfets at the low supplies (output pfet, pfet input pairs, cascodes).
   * - sf_hot
     - sf
     - 4.5 V
     - 1.62 V
     - 85 C
     - typical
     - Slow hot nfets at the low supplies.
   * - fs_hot
     - fs
     - 4.5 V
     - 1.62 V
     - 85 C
     - typical
     - Slow hot pfets at the low supplies.

The tables below come from the first pass of make crossed, before the mend. Each gives the worst
value over the bench's points, and the tt column is the same bench run at tt beside them. Run
two or three at a time on one thread each, the benches took 13 to 17 minutes a corner, of which
pm took 8 to 12 minutes. The startup, phase_margin and replica_error rows held at every crossed
corner.

.. csv-table:: startup bench, bias extracted
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   iref_ua, 11.46, 12.85, 14.72, 13.47, 12.29, 10.30, 9.34, 12.49, 12.57, 5 min (startup)
   idd_ua, 102.2, 112.3, 131.6, 119.0, 109.4, 91.6, 83.3, 111.6, 112.3,

.. csv-table:: pm bench, core extracted
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   pm_deg, 75.7, 80.7, 67.8, 66.9, 80.5, 75.6, 78.1, 74.0, 75.9, 50 min (phase_margin)
   "ugf_mhz, lowest", 28.6, 37.2, 17.8, 30.5, 25.1, 33.1, 22.3, 13.7, 13.8,
   "200 pF alone, lowest at any crossing", 67.5, -3.2, 56.7, 53.2, 76.3, 5.0, 71.3, 64.6, 68.5, 45 aimed
   "gain_1mhz, lowest", 26.4, 31.1, 15.5, 26.9, 23.0, 30.0, 20.6, 12.0, 12.5, 18 aimed
   "zout_8mhz_ohm, highest", 2.19, 1.48, 2.71, 1.61, 2.36, 1.78, 2.24, 3.44, 3.39, 6 aimed
   "div_gain_err_pct, highest", 0.19, 0.43, 0.36, 0.17, 0.35, 0.18, 0.20, 0.33, 0.30, 0.5 aimed
   "div_phase_deg, highest", 0.33, 0.25, 0.58, 0.34, 0.36, 0.28, 0.43, 0.65, 0.66, 1 aimed

.. csv-table:: replica bench, core extracted
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   "ratio_error_pct, lowest", -1.32, -0.82, -2.04, -1.06, -1.17, -1.80, -3.06, -1.78, -1.68, -5 min (replica_error)
   "ratio_error_pct, highest", 1.19, 1.18, 2.60, 1.01, 2.59, 0.47, 0.49, 1.87, 2.16, 5 max (replica_error)

.. csv-table:: replica_pm bench, core extracted
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   pm_deg, 47.8, 41.5, 47.2, 46.5, 57.8, 51.3, 40.5, 49.6, 47.0, 45 min (replica_phase_margin)
   pm_tp_deg, 47.8, 68.7, 47.2, 46.5, 57.8, 51.3, 40.5, 49.6, 47.0,
   pm_tn_deg, 73.8, 41.5, 65.1, 60.4, 83.1, 70.3, 75.3, 73.0, 71.8,

.. csv-table:: wcmp bench, rsense extracted, wcmp schematic
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   upper_ma, 0.49, 0.55, 0.63, 0.59, 0.52, 0.44, 0.40, 0.56, 0.55, no row
   lower_ma, -3.29, -3.44, -4.19, -3.68, -3.48, -2.97, -2.70, -3.54, -3.59, no row
   window_ma, 3.78, 4.00, 4.82, 4.27, 4.00, 3.40, 3.10, 4.10, 4.13, no row
   delay_rise_ns, 3.24, 2.81, 2.09, 3.87, 3.23, 3.53, 4.57, 3.68, 2.65, no row
   delay_fall_ns, 2.04, 1.38, 2.83, 3.30, 3.49, 2.20, 2.12, 3.28, 2.57, no row
   sense_rise_ns, 17.9, 15.2, 13.0, 17.9, 16.5, 29.0, 22.6, 18.1, 16.4, no row
   sense_fall_ns, 23.4, 17.6, 18.4, 20.0, 21.8, 25.3, 29.6, 24.0, 21.3, no row
   iq_ua, 397, 427, 542, 410, 448, 383, 322, 402, 555, no row

.. csv-table:: mdcr bench, schematic
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   gain_lo_v_per_a, 5.07, 4.87, 5.55, 6.17, 4.25, 5.25, 5.03, 4.89, 4.75, no row
   gain_hi_v_per_a, 5.17, 4.88, 6.05, 6.61, 4.29, 5.30, 5.15, 4.99, 5.01, no row
   track_err_lo_ma, 3.5, 6.5, 11.3, 11.9, 9.9, 3.4, 2.9, 3.7, 5.2, no row
   track_err_hi_ma, 3.4, 8.5, 6.6, 10.5, 12.1, 3.4, 2.9, 3.5, 3.5, no row
   vref_lo_v, 1.77, 2.12, 2.07, 1.61, 2.41, 1.56, 1.37, 1.97, 2.01, no row
   bandwidth_mhz, 31.6, 29.9, 34.0, 38.8, 26.3, 32.9, 32.4, 29.9, 30.1, no row
   delay_ns, 6.22, 6.27, 5.88, 5.10, 7.25, 5.93, 6.05, 6.57, 6.55, no row
   iq_lo_ua, 269, 299, 339, 310, 291, 249, 220, 287, 289, no row

.. csv-table:: pcmp bench, schematic
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   duty_th_high_v, 2.101, 2.297, 1.889, 1.882, 2.306, 2.313, 1.892, 1.891, 1.890, no row
   duty_th_low_v, 2.601, 2.848, 2.339, 2.336, 2.856, 2.864, 2.343, 2.341, 2.340, no row
   lt_offset_mv, -1.7, -7.7, -1.8, -3.2, -4.1, -0.9, -0.6, -1.1, -1.4, no row
   lt_offset_lowcm_mv, -4.2, -16.3, -4.3, -7.9, -9.0, -3.2, -2.0, -2.8, -3.8, no row
   lt_offset_highcm_mv, -1.5, -6.9, -1.9, -3.6, -3.8, -0.7, -0.3, -1.2, -1.4, no row
   lt_delay_rise_ns, 7.57, 4.56, 7.02, 5.44, 7.46, 8.30, 7.42, 7.81, 7.72, no row
   lt_delay_fall_ns, 7.28, 6.68, 7.05, 6.25, 8.09, 7.19, 7.10, 7.34, 7.29, no row
   cmh_to_duty_rise_ns, 5.99, 4.45, 5.86, 5.35, 5.56, 5.38, 7.14, 6.13, 6.86, no row
   cmh_to_duty_fall_ns, 3.90, 3.33, 4.70, 4.33, 4.47, 4.16, 4.10, 4.68, 5.08, no row
   iq_ua, 371, 443, 467, 390, 448, 362, 260, 407, 379, no row

.. csv-table:: stage bench, schematic
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   delay_rise_ns, 2.49, 2.36, 2.67, 2.58, 2.60, 2.35, 2.52, 2.93, 2.98, no row
   delay_fall_ns, 1.22, 1.06, 1.46, 1.55, 1.11, 1.35, 1.39, 1.60, 1.58, no row
   deadtime_rise_ns, 1.55, 1.50, 1.63, 1.47, 1.70, 1.33, 1.49, 1.85, 1.83, no row
   deadtime_fall_ns, 1.62, 1.51, 1.79, 1.50, 1.80, 1.32, 1.55, 1.98, 2.02, no row
   shoot_charge_pc, 0.0001, 0.0000, 0.0047, 0.0000, 0.0083, 0.0001, 0.0000, 0.0109, 0.0004, no row
   en_off_ns, 1.32, 1.17, 1.48, 1.56, 1.26, 1.43, 1.38, 1.62, 1.59, no row
   supply_ma, 0.247, 0.271, 0.224, 0.214, 0.284, 0.275, 0.218, 0.221, 0.222, no row

.. csv-table:: alloc_cosim bench, kit buffers and d_cosim
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   delay_rise_ns, 0.81, 0.72, 1.20, 1.50, 0.58, 1.36, 1.36, 1.23, 1.32, no row
   delay_fall_ns, 0.89, 0.84, 1.23, 1.57, 0.65, 1.51, 1.36, 1.39, 1.29, no row
   both_low_duty_pct, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, no row
   either_high_duty_pct, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, no row

.. csv-table:: la_ripple bench, core extracted
   :header: figure, tt, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   ff_residue_5mhz_pct, 16.5, 8.6, 16.0, 23.4, 30.6, 8.4, 11.1, 29.8, 24.2, no row
   ff_residue_10mhz_pct, 15.9, 12.1, 8.3, 15.2, 31.7, 7.5, 8.9, 29.4, 23.4, no row
   ff_residue_15mhz_pct, 17.6, 16.2, 8.9, 15.0, 32.9, 10.9, 12.0, 30.2, 24.5, no row

Failures and mends
~~~~~~~~~~~~~~~~~~

The NMOS replica loop of rsense missed the replica_phase_margin row at ss_high, with 41.5
degrees at 5 mA and 2.05 V. The bias current rises with VDDH at the slow corner (12.85 uA
against 10.2 uA at ss), and at 5.5 V the 2 um pfets with more than about 3.5 V across them
carry body current (12 to 25% in Mr6, Mr8 and Mr14 of rsense). Above the 16 MHz zero of Rzn
and Cmn the loop gain lies near unity, so the higher bias moved the crossover from 21 MHz at ss
to 49 MHz at ss_high, where the phase has fallen. The PMOS replica loop missed the same row at
fs_cold, with 40.5 degrees at 80 mA and 2.05 V, because M1 runs deepest in triode there (Vds
0.11 V against 0.18 V at tt) and the loop's second pole falls to a few megahertz. Cmp is now
2 pF and Rzn 8 kohm, in the cell and the drawing. After the mend the replica_pm bench on the
redrawn extraction reads 69.3 degrees at ss_high and 49.4 degrees at fs_cold, both at 80 mA and
2.05 V.

The copy of the pm bench that sources 20 mA into 200 pF alone had no margin at ss_high (-3.2
degrees at VOUT 0.5 V). Its loop gain rose above unity again near 90 to 100 MHz, at the zero of
Rzp (0.3 kohm) with Ccp, and the same second crossing left 3.7 degrees at ss and 5.0 degrees at
sf_cold. pm_noload_deg did not show it, because benches/loop.py read only the first crossing. The
margin is now read at every downward crossing and the lowest counts, with a test of a resonant
loop. Rzp is now 0.15 kohm, in the cell and the drawing. After the mend the pm bench at ss on
the redrawn extraction reads pm_noload_deg 73.3 to 75.2 degrees and pm_deg 78.2 to 83.2 degrees.

Not mended: alloc_cosim takes its decode delay from VDDL, so at these corners the delay belongs
to the process whose logic supply matches (0.22 ns at ss_high, 0.72 ns at ff_low). The la_ripple
residue at ff_rchigh and sf_hot (30 to 33%) was not investigated, and the track bench, whose
ripple figure carries the 40 mV budget line, was not run at these corners. The stage bench's
first operating point needed ngspice's gmin stepping at the four cold corners. make crossed was
not run again in full after the mend.

Crossed corners of the sensing chain
------------------------------------

The revision with four replica fingers, 4:1 first mirrors, ITH and the faster sense path ran
replica_pm at all eight crossed corners (`signoff sim benches/crossed.toml replica_pm`, core
extracted, one thread a run). Its first pass, with Rzp at 6 kohm, Cmn at 1 pF and Rzn at
8 kohm, left the NMOS loop with no margin at ss_high (2.05 and 3.6 V, crossover 77 to 82 MHz)
and the PMOS loop with 15 to 23 degrees there at 5 mA. The table is the pass after the mend
(Rzp 3 kohm, Cmn 2 pF, Rzn 4 kohm), with the locked corners beside it. The replica bench ran in
the first pass at ss_high, ff_low, ss_rclow, ff_rchigh and sf_cold, where replica_error held
within -2.9 and +2.5%. The compensation does not move that operating point, and the replica
bench was not run at sf_hot, fs_hot and fs_cold on this revision.

.. csv-table:: replica_pm bench, core extracted, lowest over the six points
   :header: figure, tt, ss, ff, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   pm_tp_deg, 58.9, 64.3, 67.2, 76.8, 59.5, 59.5, 67.5, 62.9, 49.4, 60.2, 58.6, 45 min (replica_phase_margin)
   pm_tn_deg, 90.7, 93.5, 88.4, 96.3, 87.1, 88.7, 92.9, 91.4, 90.7, 89.4, 89.8,

Crossed corners of the sinking loop
-----------------------------------

With Rzn at 8/0.51 um, pm_sink ran at all eight crossed corners (`signoff sim benches/crossed.toml
pm_sink`, core extracted, one thread a run) and at the locked corners (`signoff sim
signoff/haytrack.toml pm_sink`). Each value is the lowest margin over its six points (VOUT 0.5,
2.05 and 3.6 V, 16 and 20 mA sunk), and the peak is the highest loop gain past the first
crossing where the gain rises again (a dash where it only falls). The rest of make crossed was
not run on this revision.

.. csv-table:: pm_sink bench, core extracted
   :header: figure, tt, ss, ff, ss_high, ff_low, ss_rclow, ff_rchigh, sf_cold, fs_cold, sf_hot, fs_hot, limit

   pm_deg, 79.9, 84.8, 71.5, 83.8, 73.0, 75.4, 81.5, 81.1, 82.4, 78.2, 78.6, 50 min (phase_margin_sinking)
   "resonance_gain, highest", -, 0.67, -, 0.73, -, -, 0.63, 0.67, 0.64, -, -,
