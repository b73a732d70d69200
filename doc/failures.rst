Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that was
kept. The bench and corner that showed it are named.

bias
----

Start-up without the start-up device (startup bench, ff)
   The multiplier started with its start-up device disconnected, because the supply ramp left the
   PMOS gate line 0.8 V below VDDH and leakage then brought the loop up. A capacitor of 3.2 pF from
   that line to VDDH and 0.8 pF from the NMOS gate line to VSS hold both lines off during the ramp,
   so only the start-up device starts the loop.

Reference spread (startup bench, ss and ff)
   With the loop devices in strong inversion the reference ran from 11.5 to 21.8 uA over the
   corners. Moderate inversion (W/L of 40, a ratio of 4) narrowed it to 10.1 to 16.0 uA.

wcmp
----

Thresholds moved on switching (wcmp bench, tt)
   The thresholds shifted by 20 to 30 mV whenever a comparator switched, because the threshold
   currents shared one PMOS gate line with the comparators. The threshold current now has a
   decoupled line of its own and each threshold node carries 1 pF.

Slow comparator (wcmp bench, tt)
   The first cut took 5 ns, because its first stage saturated and its Miller capacitance slowed
   the recovery. A diode-loaded pair with cross-coupled loads at 3/4 size, a 2x mirror output and
   a 72 uA tail brought the delay under 2 ns.

mdcr
----

Input common mode (mdcr bench, VOUT = 3.6 V)
   The sensed node reaches 4.2 V, and a complementary input pair doubles its gain wherever both
   halves conduct. Both the Rx Cx network and a matched copy on VOUT are divided by two toward a
   mid node, with equal MIM compensation, so one degenerated PMOS pair covers the range. This
   replaces the complementary-input stage of the plan.

Gain loss at low output (mdcr bench, VOUT = 0.5 V)
   The gain was 35% low because the input pair went into triode. The mid node is referred to
   0.14 x VDDH instead of VSS.

Output conductance (mdcr bench, ss)
   Mirrors of L = 1 um gave a low output resistance, worse at -30 C. L = 2 and 4 um devices with a
   shared output cascode replaced them.

pcmp
----

LT offset (pcmp bench, tt)
   Channel-length modulation in L = 1 um mirrors gave -9 mV of offset. L = 2 um brought it to
   -1.7 mV, at the cost of a delay that rose from 4.5 to 7 ns.

Benches
-------

Triangle source
   An ngspice pulse source with zero pulse width gave a sawtooth in the mdcr bench. The triangle
   now has a pulse width of 2 ps, with rise and fall each 1 ps short of half the period.

Measures after linearize
   ngspice drops meas results after `linearize`, so the results are copied to strings first.
