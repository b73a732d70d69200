Long runs
=========

These runs take longer than CI allows, so they are make targets and their results are recorded
here, failures included. benches/sweeps.toml holds their benches.

.. list-table::
   :header-rows: 1

   * - target
     - run
     - result
   * - make dcstep
     - full circuit, DC output stepped from 2.24 to 2.70 V in six steps of 1.5 us (12 us), tt,
       schematic
     - Did not finish. ngspice had not reached 12 us after 40 minutes on one thread, so no
       figure exists yet. The step through VDDH/2 is still shown only by the pcmp thresholds.
   * - make ramp
     - full circuit, VENV ramped from 0.9 to 1.6 V in 8 us, ss and ff
     - Not run yet.
   * - make mismatch
     - replica bench at ss, 5 mA and 0.5 V, 30 mismatch samples
     - Not run yet.
   * - make mdcr-pair
     - two mdcr with bias, pcmp and two stages, VOUT a 1 MHz sine, tt, ss and ff
     - Run while mdcr was designed: zero-current level 1.736 to 1.779 V at tt, gain 5.05 and
       5.02 V/A, tracking error 4.3 and 4.6 mA, LT never wrong where the phase currents differ
       by more than 15 mA (ss and ff in doc/failures.rst).
