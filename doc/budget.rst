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
     - 56.8 mV
     - 61.4 mV
     - 44.8 mV
   * - ripple
     - 40 mV
     - ripple_mv, peak of what the envelope harmonics leave
     - 12.6 mV
     - 10.9 mV
     - 10.5 mV
   * - sense gain
     - 25 mV
     - offset_mv, the error's DC part, and div_gain_err_pct of the pm bench times the 3.6 V peak
     - 0.4 mV and 6.8 mV
     - 0.9 mV and 15.8 mV
     - 0.4 mV and 13.0 mV
   * - slew shortfall
     - 40 mV
     - harmonics_mv, peak of the second to fifth envelope harmonics of the error
     - 1.7 mV
     - 2.8 mV
     - 2.2 mV
   * - reserve
     - 15 mV
     -
     -
     -
     -
   * - total
     - 200 mV
     - error_peak_mv
     - 63.0 mV
     - 74.2 mV
     - 54.1 mV

The lines do not add to the total, because their peaks fall at different times. The lag line
matches the loop: a crossover of 26.5 to 35.4 MHz at the window current (pm bench) is a
closed-loop delay of about 4 to 6 ns, and 1.55 V x 2 pi x 1 MHz x 5.9 ns is 57 mV. The divider
term is the worst gain error between 0.1 and 3 MHz, so it is part of the lag line's
fundamental rather than a separate peak.

The replica sensor does not enter the tracking error directly. Its ratio error moves the window
of net amplifier current that the hysteretic loop holds, and so the amplifier's mean current
and the slew line. The replica bench reads -2.6 to +3.8% over the corners at 5 to 80 mA.

Source of the figures: the track, pm and replica benches of the whole signoff run of the final
clean-clone run of bash .ci/run, with la, fbdiv, rsense and bias extracted and the other blocks
on the schematic, at tt, ss and ff.
