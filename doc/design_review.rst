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
       13.1 mA at ff. A slow envelope ramp through VDDH/2 (make ramp), not run yet.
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
     - replica_mismatch at tt: -19.1 to +18.9% at 5 mA, not met and pending. The 30-sample run
       at ss (make mismatch) has not been run.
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
