Long runs
=========

These runs take longer than CI allows, so they are make targets and their results are recorded
here, failures included. benches/sweeps.toml holds their benches, and benches/schematic.toml
the replica bench with device probes.

.. list-table::
   :header-rows: 1

   * - target
     - run
     - result
   * - make dcstep
     - full circuit, DC output stepped from 2.24 to 2.70 V in six steps of 1.5 us (12 us), tt
     - With the core extracted: the worst phase current is 41.4 mA (at 2.70 V), so no step
       runs away through VDDH/2. The phases switch at 18.0 MHz in the five steps from 2.24 to
       2.54 V and at 4.0 MHz at 2.70 V. The run took 30 min 28 s on one thread. An earlier
       revision's run had not reached 12 us after 40 minutes.
   * - make ramp
     - full circuit, VENV ramped from 0.9 to 1.6 V in 8 us, ss and ff, core extracted
     - Amplifier peak 14.4 mA (ss) and 14.5 mA (ff), phase peak 97.4 and 97.8 mA, tracking
       error peak 14.0 and 12.7 mV. No lock-up while VOUT crosses VDDH/2. Both corners took
       26 min 46 s on two cores.
   * - make mismatch
     - replica bench on the schematic with device probes, ss, 5 mA and 0.5 V, 30 mismatch
       samples
     - -10.3 to +10.7% (mean +- 3 sigma), against +-5%. The la replicas carry most of the
       spread (signoff/pending).
