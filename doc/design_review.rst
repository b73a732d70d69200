Design review
=============

The plan was reviewed before any circuit was built, by readers who had only the specification
and the plan. Each finding below is a case that failed on the plan as first written, worked by
hand analysis. A second reading of the fixed plan added cases 8 and 9. The last column names
the run that shows the fix and, where that run exists, its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 1
     - Overlap bench, VOUT = 3.2 V. Before EN rises the amplifier alone sources 64 mA, so Cm is
       already high. An allocator that changes C1 and C2 only at Cm edges leaves both low sides
       on after EN, and nothing ever switches.
     - serious
     - The registers hold only the choice of phase (LEAD from LT at each falling Cm edge, KEEP
       at each rising edge). C1 and C2 are decoded from the levels of Cm, DUTY and EN.
     - Allocator bench cases with Cm held high across the release of EN (DUTY low and high):
       0 failures in 3910 checks. Overlap and track benches with EN at 1 us: both phases on
       34.9% of the time at tt and 21.6% at ff.
   * - 2
     - Track bench near VDDH/2. One phase cannot follow the load above about 2 V, Cm stays high,
       and a DUTY sampled only at Cm edges leaves the summed current falling. Hand integration
       gave 131 to 142 mA of amplifier peak and about 28% efficiency.
     - serious
     - DUTY acts on the decode between edges. Its threshold moves with CMH, so the summed
       current moves the way Cm asks in every state.
     - Allocator bench cases with DUTY toggled under a held Cm (in the 3910 checks above). pcmp
       bench of the threshold shift. la_peak_ma of the track bench: 20.4 mA at ss, 13.1 mA at tt,
       13.1 mA at ff (first cut). make ramp, a slow envelope ramp through VDDH/2 with the core
       extracted: amplifier peak 14.4 mA at ss and 14.5 mA at ff, phase peak 98 mA.
   * - 3
     - Track bench near 2 V. The amplifier's closed-loop output impedance is inductive above its
       dominant pole, about 0.27 uH at the window current, and steps VOUT by that inductance times
       each change of the summed phase-current slope. With 4.7 uH phases that is 230 to 280 mV.
     - serious
     - 10 uH phases, a crossover of 20 MHz or more with about 3 mA standing in the output stage,
       and a feed-forward of the summed phase ripple into the output stage that cancels at least
       60% of it. The budget line is 40 mV.
     - ripple_mv of the track bench: 129 mV at ss, 124 mV at tt, 82 mV at ff, over the 40 mV
       line (open). ripple_returned_pct: 88 to 93%. zout_8mhz_ohm of the pm bench: 9.2 to
       16.7 ohm. The feed-forward runs at a quarter weight (doc/failures.rst).
   * - 4
     - pm bench measured with the amplifier carrying the whole load, where its second pole is
       high. In tracking it carries only its window current, and the loop kept 39 to 59 degrees,
       12 to 38 degrees at no resistive load.
     - serious
     - phase_margin is measured with the load's DC current carried by the amplifier (lashare 1)
       and by a bench source through 10 uH (lashare 0). The divider is compensated by MIM
       capacitors. The no-load margin is printed.
     - pm bench at every vout and lashare: 74.7 degrees at worst (ss). pm_noload_deg: 51.2
       degrees at worst.
   * - 5
     - Quiescent bench. The amplifier current runs between the window and its delay overshoots
       with a mean of 7.8 mA, and the total came to 11 to 12 mA against 10 mA.
     - serious
     - Net replica sensing lets the window straddle zero (about -3.5 to +0.5 mA). The budget
       carries the amplifier's mean sourced current.
     - quiescent bench at tt: iq_ma 7.39 mA with la_mean_ma 0.88 mA.
   * - 6
     - Replica bench at 5 mA. A PMOS replica alone also reads the output stage's standing
       current and the divider current, +6.1 to +6.7% before mismatch.
     - serious
     - A 1/100 NMOS replica whose current rsense subtracts. The reference current is measured
       at the amplifier's OUT pin, load and divider together.
     - replica bench at 5, 20 and 80 mA and three output levels: -1.48 to +2.39% over the
       corners.
   * - 7
     - Replica mismatch at ss, -30 C, 5 mA. The plan's 4.96% at tt becomes 5.3 to 5.7%.
     - serious
     - Output PMOS of 2600/1.6 um with a 26/1.6 um replica, 3.8% at ss in the budget.
     - replica_mismatch at tt: -19.1 to +18.9% at 5 mA in the first cut, not met and pending.
       make mismatch (30 samples at ss, schematic with device probes) read -11.4 to +15.3% at
       5 mA and 0.5 V on the revision before the sensing-chain changes (doc/sweeps.rst).
   * - 8
     - DC output of 2.38 V into 50 ohm at tt, just below a DUTY threshold of VDDH/2 - 0.1 V.
       With Cm high only one phase conducts, and through the phase resistance it carries less
       than the load, so Cm never falls. One phase current heads for +374 mA and the other for
       -340 mA.
     - serious
     - The DUTY threshold while CMH is high is VDDH/2 - 0.4 V, below the output at which one
       phase can still carry the load. While CMH is low it stays at VDDH/2 + 0.1 V.
     - pcmp bench, duty_th_high_v: 2.100 V at tt, 1.882 V at ss, 2.305 V at ff. The dcstep
       bench (make dcstep) steps the DC output from 2.24 to 2.70 V and prints the worst phase
       current and the slowest switching of each step.
   * - 9
     - Model bench. A linear share taken as mean(VOUT x I_LA) over load power reads near zero
       when the amplifier sources and sinks in turn, although it supplies 35% of the load.
     - moderate
     - linear_share_pct is the mean of VOUT x max(I_LA, 0) over the mean load power, with a
       test on a current that alternates in sign.
     - model/figures.py and its tests. The model's row is not in the sign-off configuration
       yet.

The landed first cut was then read as netlists and waveforms: its whole sign-off run, its track
waveforms at every corner, an ac run of la, fbdiv and rsense with the phases off, single-device
runs of the kit's 5 V devices and trial changes on a copy of the cells. The cases below came
from that reading. Figures are from the schematic with estimated wire loads unless a row says
extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 10
     - Track bench at tt, 260 mV (297 at ss, 218 at ff). 150 mV of it is a 15 ns lag at the
       envelope fundamental and 124 mV a ripple residue. The crossover is 12.6 MHz and the output
       impedance at 8 MHz 14.5 ohm.
     - serious
     - First stage at 768 uA, output PMOS at 1625/1 um, compensation returned to the cascode
       sources, feed-forward at full weight.
     - pm bench on the extracted core: crossover 28.3 to 37.4 MHz at the window current, output
       impedance at most 2.2 ohm at 8 MHz. track bench on the extracted core: 64.6, 71.6 and
       49.8 mV at tt, ss and ff, lag_mv 44 to 62 mV, ripple_mv 10 to 13 mV.
   * - 11
     - ac run at tt: 2 FB/OUT is 1.022 at +2.1 degrees at 1 MHz, a doublet near 1.4 MHz that makes
       about a third of the 1 MHz error.
     - serious
     - Divider capacitors of 9.8 pF, sized against the resistors' and the input pair's own
       capacitance.
     - pm bench on the extracted core, div_gain_err_pct and div_phase_deg from 0.1 to 3 MHz: at
       most 0.44% and 0.41 degrees over the corners.
   * - 12
     - Output PMOS at L = 1.6 um, a kit length bin in which the body supplies 59% of the drain
       current at 4.5 V. At 5 mA and 0.5 V the channel carried 2.87 of 7.38 mA.
     - serious
     - Output PMOS, its replica and the class-AB copy at L = 1 um, then 0.6 um (row 20), both
       in low-body-current bins. Mb3 (3.8 V) at L = 4 um.
     - la_body bench (schematic, benches/schematic.toml), body_share_pct at 0.5 V and 5 mA:
       61.2% before, 0.31% (tt), 0.07% (ss) and 0.97% (ff) now.
   * - 13
     - replica_mismatch read -19.1 to +18.9%. No array passed mult, and the bench counted the
       offset mirror's spread as ratio error.
     - serious
     - mult on every MOS array, the offset read from the sample's own branch, larger rsense
       mirrors, NMOS output and replica fingers of 2.4 um2, output PMOS and replica at 16.25/1 um.
     - replica bench, 10 samples at tt: see the replica_mismatch row of signoff/pending. The
       row stays open under the 100:1 ratio.
   * - 14
     - pm, replica_pm and replica fed IB from ideal 12 uA sources, while the bias cell gives
       10.1 to 16.0 uA over the corners.
     - serious
     - Every bench of a locked row instantiates the bias cell, with each other output loaded by
       its consumer's input device.
     - pm, replica_pm and replica benches at every corner.
   * - 15
     - Track bench at tt: with DUTY low and Cm held high only phase LEAD conducts, and the
       other's low side carries its current from +10 to -16 mA. The phases differed by up to
       108 mA.
     - moderate
     - No change in this revision. Zero-current turn-off of the low side would take the idle
       phase out of forced continuous conduction, which the mdcr sensors, LT and the window
       placement assume. Efficiency meets its row with 17 points of margin.
     - track bench, phase_gap_peak_ma and phase_min_ma: 68.7 mA and -20.3 mA at tt, 50.7 and
       -17.4 mA at ss, 100.2 and -36.5 mA at ff.
   * - 16
     - Aggregate switching frequency 6.0 MHz at tt in the track run (5.5 at ss, 8.0 at ff) and
       6.5 MHz in the quiescent run, against "near 10 MHz". In the full circuit the amplifier
       current reaches VISNS 9 to 11 ns late, VISNS reaches CM in 3.5 to 3.9 ns, CM reaches C1 and
       C2 in 0.8 ns and C reaches SW in 1.1 to 1.8 ns, against 10 ns planned for the whole loop.
     - moderate
     - Not fixed. A capacitor on rsense's cascode gate line and smaller sense mirrors cut the
       replica-to-CM delay from 22 to 3.4 / 6.6 ns at block level, but full-circuit runs with
       them did not finish (doc/failures.rst). The datasheet states fsw_mhz against the target.
     - fsw_mhz: 6.0, 6.0 and 7.0 MHz in the track runs at tt, ss and ff, 6.0 MHz in the
       quiescent run. wcmp bench: 18.0 / 23.5 ns from replica current to CM at tt.
   * - 17
     - The bias cell's gate-line capacitors carried fault visibility as their reason.
     - minor
     - They stay for supply rejection, shown by a run.
     - bias_step bench: a 0.5 V VDDH step in 5 ns moves IB_LA by 16 to 27% with the capacitors
       and by 47 to 88% without them. The start-up fault still fails startup.
   * - 18
     - The margin measurement folded the phase into one turn with no bounds, so an inverted loop
       read about 360 degrees less its margin and passed.
     - minor
     - The loop must start within 45 degrees of zero and cross unity with a margin between 0 and
       180 degrees, or the margin reads 0 (benches/loop.py, with its tests, for the pm and
       replica_pm benches).
     - tests/test_loop.py: known two-pole margin, inverted, unstable and sub-unity loops.
   * - 19
     - The project had no error budget.
     - serious
     - doc/budget.rst, with the measured share of each line at every corner.
     - track, pm and replica benches.

The compensation of la was then changed from Miller capacitors on the output gates with a
nulling resistor to capacitors returned to the cascode sources of the folded stage (cascoded
Miller compensation). A reader who had no part in the change worked cases through it with
the pm bench and a copy of it that sets the amplifier's DC current, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 20
     - 200 pF alone at ff with the amplifier sourcing current, as in the quiescent run (4.8 mA
       mean): the margin falls from 44.5 degrees at 0 mA to 32.7 degrees at 18 mA, and a 5 mA
       step rings at 40 MHz for 75 ns. The pm bench held the amplifier near 0 mA.
     - moderate
     - The no-load copy of the pm bench sweeps the amplifier current (sinking 5 mA, 0, sourcing 5
       and 20 mA). Output PMOS at 9.75/0.6 um fingers for a lighter gate, Ccn 4.0 pF, Rzp kept at
       its shortest length, feed-forward resistors doubled.
     - pm bench, pm_noload_deg: 53.0 degrees at worst (ff) on the extracted core.
   * - 21
     - The planned la fault was not in the configuration. With Ccp at a quarter (a square MIM
       sized by halving its side), 17 of 18 phase_margin values fail, 27 to 35 degrees.
     - moderate
     - tests/faults/miller_quarter.patch, in the cell and the drawing alike, fails phase_margin.
     - faults check of the sign-off run.
   * - 22
     - The first drawing's wiring (946 fF on xp, 1.22 pF on OUT) put the crossover at ss,
       lashare 0, at 25.0 MHz, on the 25 MHz aim.
     - minor
     - The loop nets take the spines nearest their devices (497 fF on xp). The pm bench runs on
       the extracted core.
     - pm bench on the extracted core: crossover 28.3 to 28.8 MHz at ss, lashare 0.
   * - 23
     - Is the cell still the specification's "two-stage Miller-compensated" amplifier? The gain
       path is a folded cascode into a class-AB common-source stage, and the capacitors run
       from the output back to the first stage, whose cascodes carry their current to the
       second stage's input. It is cascoded Miller compensation, which needs no nulling
       resistor because the feed-forward path of the right-half-plane zero is gone.
     - minor
     - No change to the circuit. The datasheet's block table describes the compensation as
       built.
     - Reading of cells/la.spice.
   * - 24
     - The circuit fault that must move a figure of the model. With Ccp alone at four times its
       value (a square MIM sized by doubling its side) the model_ofdm row still held: 4.55% at
       tt and 4.78% at ss against 1.83% and 1.96% for the cell as designed, while the track run
       read 159.8 mV at tt against 64.4 mV.
     - moderate
     - tests/faults/miller_four.patch draws both Ccp and Ccn with twice their side, in the cell
       and the drawing alike, and fails model_ofdm. At tt the pm bench reads a crossover of 7.9
       to 8.3 MHz with 102.6 to 103.8 degrees of margin (phase_margin still met, Rzp at
       0.3 kohm). In the faults check of the whole run (Rzp at 0.15 kohm) the model bench reads
       model_ofdm 6.12 / 6.46 / 4.84% at tt / ss / ff against 1.85 / 1.96 / 1.47% without the
       fault, model_ofdm_5mhz 9.15 / 9.57 / 7.41%, and its transistor track run 232.4 / 281.0 /
       170.8 mV against 63.0 / 74.2 / 54.1 mV, so track_tt and track would fail too. The model
       still follows the transistors within 15.4 / 26.5 / 9.4% (model_agreement). All on the
       extracted core.
     - faults check of the sign-off run (model_ofdm at every corner).

The sensing chain was then read again on the landed revision: a clean clone's whole sign-off
run, the netlists of la and rsense, the track waveforms and a 10-sample mismatch run at tt. The
cases below came from that reading. Figures after a fix come from `signoff sim` runs of the
revision that carries it, with la, fbdiv, rsense and bias extracted and the other blocks on the
schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 25
     - replica_mismatch on the extracted core read -39.6 to +39.5% through resistor copies of
       Rsb and Rr3, each of which drew its own mismatch sample, where device probes on the
       schematic read -11.9 to +16.3% in the same seeds (5 mA, 0.5 V, tt).
     - serious
     - benches/replica_core.sp injects 10 uA in turn into rsb, VISNS and sp3 of the cell itself
       and solves for the sample's own Rsb and Rr3. signoff/probes.toml runs that reading and the
       device probes in the same samples on the schematic.
     - probes.toml, replica_reading: within 0.02% of the probes over 40 samples (limit 0.05%).
   * - 26
     - The out-of-reach analysis on signoff/pending said that 5% needs ten times the output
       device. The replica's own gate area sets its term, and it can grow without the output
       device. At 5 mA the two replicas made about 85% of the variance (3.25 and 1.61% of 3.9%
       at 1 sigma).
     - serious
     - Attempt 7: four replica fingers each side in common centroid in the output arrays, 4:1
       first mirrors in rsense, so the current into R_S stays 1/100 (reviewed, rows 30 to 35).
     - replica bench, extracted core, 10 samples at tt: -8.3 to +8.6% at 5 mA and 0.5 V, -9.5
       to +6.9% at 3.6 V, against -15.2 to +18.1% before. Not met, pending with the analysis.
   * - 27
     - The window's position spread with nothing to report it. The offset (25 x IB_RS) and the
       thresholds (2 x IB_WC) came from separate bias copies, and the upper threshold read -1.86
       to +2.73 mA and the lower -5.97 to -0.77 mA (mean +- 3 sigma) against a 3.7 mA window.
     - serious
     - ITH, two more units of the offset array of rsense, is the threshold current of wcmp
       (reviewed, rows 30 to 35). The window bench reads each threshold at its CM edge.
     - window bench, 10 samples at tt, with the 1.25 mA window of row 28: upper -1.68 to
       -0.05 mA, lower -2.81 to -1.31 mA, width 0.57 mA at mean - 3 sigma (rows window_upper,
       window_lower, window_width).
   * - 28
     - The loop delay halved the switching frequency. With about 17 ns from the amplifier's net
       current to the switch nodes the overshoot was twice the window, and the track run read
       6.0 to 7.0 MHz against the 8 to 12 MHz of switching_frequency. The sense_step bench read
       25.9 ns from the amplifier current to CM at tt, on the schematic.
     - serious
     - vcq diode at 24 uA with 100/1 um cascodes, so the line no longer swings 0.6 V a cycle;
       sense mirrors at a quarter of their area with the same W/L; eight standing units into REPP
       and out of REPN; Cmp 4 pF and Rzp 6 kohm; window 1.25 mA about -1.5 mA.
     - sense_step, amplifier current to CM: 10.3 / 9.3 ns at tt, 10.7 / 9.0 ns at ss and
       8.8 / 8.2 ns at ff (extracted core; 7.2 / 6.7 ns at tt on the schematic), held at 12 ns
       by the rows sense_delay_rise and sense_delay_fall. track, fsw_mhz: 10.0, 9.0 and
       11.0 MHz at tt, ss and ff.
   * - 29
     - M1c has little headroom with REPP at 0.5 V: at ff, 85 C and 5 mA it is in triode (Vds
       58 mV against Vdsat 114 mV, gds 1.27 mS a unit against 0.75 uS for M2c, a1 - a2 =
       -43 mV). At tt it holds 143 mV against 77 mV, at ss 198 mV against 61 mV, at 80 mA and ff
       231 mV against 222 mV.
     - moderate
     - Not fixed. Raising vcr would cut M1c's Vds further, because a1 = vcr - Vgs(M1c). vcr
       grows with IB at ff (1.229 V against 1.190 V at tt), so a smaller Rvr would lower it
       there.
     - replica bench at ff: replica_error +2.7% at 5 mA and +3.8% at 80 mA, 0.5 V, inside 5%.

Two changes to the sensing chain's structure were reviewed before they were built by a reader
who had no part in them, who worked cases with short schematic runs on a scratch copy. Change A
makes each replica four fingers of its output array with 4:1 first mirrors in rsense. Change B
takes the window's threshold current from the offset array of rsense.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 30
     - Change A split the 24 uA standing in REPP and REPN 4:1, so each copy and sense mirror
       carried the replica current and 6 uA. wcmp bench: the replica current reached CM 46.5 ns
       late at tt against 35.7 ns, and the falling edge was lost at tt and ss.
     - serious
     - Eight standing units (96 uA), so 24 uA stands in each copy again.
     - sense_step at tt, ss and ff: every edge seen, 10.3 / 9.3 ns to CM at tt.
   * - 31
     - Change A with Cmp and Rzp as they were: the PMOS drain loop at 80 mA fell from 65.7 to
       45.3 degrees at tt and 0.5 V (crossover 2.42 to 1.29 MHz), and to 48.6 degrees at ss.
     - moderate
     - Cmp 4 pF. Twice the amplifier current in the loop was tried and left 41 degrees at ss
       and ff. The crossed corner ss_high (5.5 V, -30 C) then showed no margin in the NMOS loop
       and 15 to 30 degrees in the PMOS loop, so Rzp is 3 kohm, Cmn 2 pF and Rzn 4 kohm
       (doc/failures.rst).
     - replica_pm, extracted core: 58.9 degrees at worst over tt, ss and ff (tt, 80 mA, 0.5 V),
       76.8 at ss_high and 49.4 at fs_cold (make crossed, doc/sweeps.rst).
   * - 32
     - After change B the window's spread is the comparators' own offset, about 12 mV (0.24 mA)
       a threshold at 1 sigma, which an operating point does not see. The 1.25 mA window of row
       28 then read 0.12 mA wide at mean - 3 sigma.
     - moderate
     - The window rows read each threshold at its CM edge on a slow ramp. The comparators'
       input pair, loads and cross pair are four units at four times the current.
     - window bench, 10 samples at tt: width 0.57 mA at mean - 3 sigma (row window_width).
   * - 33
     - Change B's port ITH reaches the drawn floor and nine benches that place rsense.
     - minor
     - ITH is a pin of the drawing, and each bench without wcmp loads ITH with the threshold
       string.
     - signoff/core.toml (LVS) and every bench of the sign-off run.
   * - 34
     - Change A adds about 3% of gate to xp and xn, which lowers the feed-forward weight.
     - minor
     - No change. Cf 3% larger moved the residue by under 0.1 point, because Rf sets the
       weight in that band.
     - la_ripple at tt, extracted core: 17.6 / 17.7 / 19.8% at 5 / 10 / 15 MHz against 16.4 /
       16.0 / 18.1%. pm margins fell by 0.4 to 1 degree.
   * - 35
     - Change A's expectation was stated as +-6.5%, but the row is mean +- 3 sigma, and the
       earlier run's mean was +1.9%, so about -4.6 to +8.4% was to be expected.
     - minor
     - Stated as mean +- 3 sigma. The quarter-area sense mirrors of row 28 add to it.
     - replica bench, extracted core, 10 samples at tt: -8.3 to +8.6% at 5 mA and 0.5 V.

Repairs found in the same reading of the sensing chain, each small:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering run
   * - 36
     - tests/faults/replica_finger.patch said one of two fingers was left out, but set Mpr to
       half its width, which the script drew as two fingers off the 5 nm grid.
     - minor
     - With four replica fingers the patch leaves exactly one out of the drawing.
     - faults check of signoff/core.toml: lvs fails (W 39 um in the schematic, 29.25 um drawn).
   * - 37
     - The startup bench loaded the bias cell with generic diodes.
     - minor
     - It loads each output with its consumer's input devices (benches/bias_loads.spice) and
       reads the current into rsense beside iref.
     - startup: iref 11.46 uA and 11.26 uA into rsense at tt. The start-up fault still fails
       (6.3e-5 uA).
   * - 38
     - The nets between the drawn cells (repp, repn, the ib_* lines) carried no wire load.
     - minor
     - Estimated capacitors in cells/haytrack.spice until the level above is drawn.
     - track bench at every corner.
   * - 39
     - The pm bench stood 1 mohm sources in for the phases whatever lashare said.
     - minor
     - The stages sit on the switch nodes with EN low in every run. A quiet source behind
       1 mohm stands in for each phase only with lashare 0, because a switching stage has no
       small-signal operating point. Both are stated in the bench and the datasheet.
     - pm bench: the margin moved by at most 0.1 degree against the open switch nodes.
   * - 40
     - The d_cosim decode delay was typed in from a routed run that CI did not repeat.
     - minor
     - The flow bench prints the routed decode delay at the ss, tt and ff libraries, and rows of
       the project's configuration hold each to the delay that rtl/alloc_model.spice uses.
     - flow bench: 0.7069 / 0.3288 / 0.2166 ns against 0.72 / 0.34 / 0.22 ns.
   * - 41
     - model/characterise.py and model/fitting.py had no tests of their own.
     - minor
     - tests/test_characterise.py: known answers, swapped signs and missing inputs for the fits,
       the corner's unit conversions, the run parsing and the model figures.
     - make unit.
   * - 42
     - cells/wcmp.spice had a resistor with m=2 and no mult; signoff/pending did not list the
       slow PWM regulator, which the specification says follows later.
     - minor
     - The resistor went with wcmp's own threshold source (row 27). The regulator stands on
       signoff/pending as not built.
     - reading of the cell and the list.
   * - 43
     - Sinking 20 mA at ss, the zero of Rzn with Ccn lifted the loop above unity near 100 MHz
       (18.3 degrees). The pm bench never sank.
     - serious
     - pm_sink bench and row. Rzn 8/0.51 um.
     - pm_sink: 71.5 degrees worst (ff).
