Tracking error budget
=====================

The peak tracking error of the 1 MHz sine envelope (0.25 to 1.8 V, so VOUT from 0.5 to 3.6 V)
is split among the sources below. The limit is the specification's 200 mV at every corner, with
the extracted core. The budget column is the plan's. The measured columns come from the track
bench, which fits DC and the first five envelope harmonics to the error VOUT - 2 VENV over two
envelope cycles and prints each part.

.. list-table::
   :header-rows: 1
   :widths: 20 10 34 12 12 12

   * - line
     - budget
     - measured as
     - tt
     - ss
     - ff
   * - amplifier bandwidth
     - 80 mV
     - lag_mv, amplitude of the error at the envelope fundamental
     - 56.3 mV
     - 60.5 mV
     - 43.7 mV
   * - ripple
     - 40 mV
     - ripple_mv, peak of what the envelope harmonics leave
     - 8.9 mV
     - 10.6 mV
     - 8.1 mV
   * - sense gain
     - 25 mV
     - offset_mv, the error's DC part, and div_gain_err_pct of the pm bench times the 3.6 V peak
     - 0.4 mV and 6.8 mV
     - 0.9 mV and 15.8 mV
     - 0.5 mV and 13.1 mV
   * - slew shortfall
     - 40 mV
     - harmonics_mv, peak of the second to fifth envelope harmonics of the error
     - 1.2 mV
     - 1.6 mV
     - 1.1 mV
   * - reserve
     - 15 mV
     -
     -
     -
     -
   * - total
     - 200 mV
     - error_peak_mv
     - 61.8 mV
     - 66.6 mV
     - 48.3 mV

The lines do not add to the total, because their peaks fall at different times. The lag line
matches the loop: a crossover of 21.0 to 38.4 MHz (pm bench) is a
closed-loop delay of about 4 to 6 ns, and 1.55 V x 2 pi x 1 MHz x 5.9 ns is 57 mV. The divider
term is the worst gain error between 0.1 and 3 MHz, so it is part of the lag line's
fundamental rather than a separate peak.

The replica sensor does not enter the tracking error directly. Its ratio error and the
window's position move the net amplifier current that the hysteretic loop holds, and so the
amplifier's mean current and the slew line. The replica bench reads -2.9 to +3.9% over the
corners at 5 to 80 mA, and the window bench places the thresholds within -1.68 to -0.05 mA and
-2.81 to -1.31 mA of amplifier current (mean +- 3 sigma of 10 samples at tt). The loop delay
sets the ripple's frequency, not its size: the aggregate switching frequency of 9.0 to 11.0 MHz
moves the ripple line by under 3 mV against the 6.0 to 7.0 MHz of the slower sense path.

Source of the figures: the track, pm, replica and window benches of the whole signoff run of a
clean-clone run of bash .ci/run on this revision, with la, fbdiv, rsense and bias extracted and
the other blocks on the schematic, at tt, ss and ff.
