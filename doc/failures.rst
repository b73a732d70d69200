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
   so only the start-up device starts the loop. The capacitors stay for their own reason: a 0.5 V
   VDDH step moves IB_LA by 16 to 27% with them and by 47 to 88% without them (bias_step bench).

Reference spread (startup bench, ss and ff)
   With the loop devices in strong inversion the reference ran from 11.5 to 21.8 uA over the
   corners. Moderate inversion (W/L of 40, a ratio of 4) narrowed it to 10.1 to 16.0 uA.

wcmp
----

Thresholds moved on switching (wcmp bench, tt)
   The thresholds shifted by 20 to 30 mV whenever a comparator switched, because the threshold
   currents shared one PMOS gate line with the comparators. The threshold current now has a
   decoupled line of its own and each threshold node carries 1 pF.

Thresholds did not track rsense (wcmp bench, ss and ff)
   The thresholds came from an undegenerated mirror into a string of another resistor width, so
   they drifted against V0. They are now made by degenerated mirrors in 2.5 kohm units of the
   width of R_S, with R_S's share of contact heads.

Offset of the threshold comparators (wcmp bench, tt)
   The comparators showed +18 and -16.6 mV of fixed offset, because the mirror output balanced
   1.5 V above the latch's trip point. A second stage that copies the diode branch now drives a
   NOR latch.

Slow comparator (wcmp bench, tt)
   The first cut took 5 ns, because its first stage saturated and its Miller capacitance slowed
   the recovery. A diode-loaded pair with cross-coupled loads at 3/4 size, a 2x mirror output and
   a 72 uA tail brought the delay under 2 ns.

Window moved apart from the offset (window bench, tt, 10 samples)
   The offset of VISNS (25 x IB_RS) and the threshold current (2 x IB_WC) came from separate
   copies in the bias cell and separate reference mirrors, so under mismatch the upper threshold
   read -1.86 to +2.73 mA and the lower -5.97 to -0.77 mA of amplifier current (mean +- 3 sigma)
   against a window of 3.7 mA. The threshold current is now ITH, two more units of the offset
   array of rsense on the same gate line, and wcmp's own threshold source is gone. The same run
   then read -0.20 to +0.78 mA and -4.26 to -2.61 mA, the rest being the comparators' own offset.

Window too wide for the faster loop (track bench, extracted core)
   With the sense delay cut to 6 to 8 ns the 4 mA window gave 8.0 MHz at tt, and a 2 mA window
   8.0 MHz at ss. The window is 1.25 mA (62.5 mV at 12 uA of IB), centred at -1.5 mA as before.

Window could close under mismatch (window bench, tt, 10 samples)
   With the 1.25 mA window and comparators of 10/0.5 um input devices at 72 uA, the width read
   0.83 to 1.87 mA over the samples, 0.12 mA at mean - 3 sigma, because each comparator's own
   offset (about 12 mV, 0.24 mA of amplifier current) moves its threshold alone. The input pair,
   the diode loads and the cross pair are four units each at four times the tail current, which
   halves that sigma: the width reads 0.57 mA at mean - 3 sigma, for 390 uA more in wcmp.

Window over the corners (window bench, ss and ff)
   Both thresholds are IB times resistor ratios in amplifier current, and IB runs from 9.6 uA at
   ss to 16.0 uA at ff, so the window's width and position scale by 1.6 between the corners.
   Not fixed, because it needs a reference current that holds over the corners.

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

Zero-current level followed VOUT (mdcr_pair bench, tt)
   In the full circuit the sensors read 0.1 to 1.76 V with no phase current. The capacitors that
   compensate the two divide-by-two networks returned to mid, a 47 kohm node, so 10 pF of VOUT
   coupling swung mid from -0.6 to 2.4 V and took the cascode bias with it. The mdcr bench held
   VOUT at DC and never showed it. Each capacitor now returns to VDDH (1.4 pF) and VSS (8.6 pF)
   in the ratio of mid.

Low gain at the cold corner (mdcr bench, ss)
   The cascode bias at 0.6 x VDDH left the output current sources 0.2 V at 4.5 V and -30 C, and
   the gain fell to 3.7 V/A. The bias now comes from a PMOS diode matched to the cascode, 0.9 V
   below VDDH, and the gain is 4.7 V/A.

pcmp
----

LT offset (pcmp bench, tt)
   Channel-length modulation in L = 1 um mirrors gave -9 mV of offset. L = 2 um brought it to
   -1.7 mV, at the cost of a delay that rose from 4.5 to 7 ns.

la, fbdiv and rsense
--------------------

VISNS range against the replica rows (replica bench, 80 mA)
   A linear VISNS at 80 mA would need 5.5 V. A clip device diverts the excess into the lower
   segment of R_S (4 kohm and 1 kohm in series), and the replica bench reads the current of that
   segment, so the row still counts the whole replica current.

Impact ionisation in the sense path (replica bench, ss)
   The kit's PMOS drain current grows by up to 5% through impact ionisation at 3 V and -30 C,
   which left +8% of ratio error. Every cascode in the sense path has its body on its source, so
   its NMOS devices need isolated p-wells in deep n-well when drawn. The benches read terminal
   currents only.

Width bias in the offset ratio (replica bench, tt)
   The 1x and 25x offset resistors had different widths, so their ratio carried the kit's width
   bias. The 25x resistor is now 25 copies of the 1x unit.

Output NMOS fingers (replica bench, tt)
   With 30 um fingers the output NMOS and its 3/0.5 um replica differed by 1.7%. The output NMOS
   is 100 fingers of 3/0.5 um, each the replica's size.

Unstable NMOS drain loop (replica_pm bench, tt)
   The control device of the NMOS loop ran in triode. It is wider now, both loops carry a 12 uA
   standing current, and each has Miller compensation with a nulling resistor.

Feed-forward leaked the envelope (la_ff bench, tt)
   A high-pass on the switch nodes alone let 11 to 25 mA of envelope current through at 1 MHz. A
   branch from OUT of weight -2 enters the mirror side of the folded cascode, so the gate
   integrates V(SW1) + V(SW2) - 2 VOUT. That branch is positive feedback which only the
   inductors cancel, so the pm and replica_pm benches model each switch node as a quiet source
   behind its 10 uH inductor, or floating on it when the stages are off. With 2 pF to VSS in their
   place the loop showed right-half-plane poles.

Feed-forward saturated the input stage (track bench, tt)
   The first full-circuit run missed the tracking row by far (629 mV). The OUT branch of the
   ripple feed-forward (13 pF through 18 kohm into the mirror side of the fold) drew up to
   130 uA while VOUT followed the 1 MHz envelope, against 60 uA in each folded branch, so the
   mirror node swung from 0.6 to 4 V and the loop let go. The folded branches now carry 150 uA
   and the feed-forward runs at a quarter of its weight, which brought the peak error of a run
   to 2.4 us to 225 mV. Without any feed-forward the same run read 234 mV. The crossover at the
   window current fell from about 20 to 12.6 MHz (pm bench, tt), since the fold's output
   resistance halved.

rsense loops railed under the supply ramp (full circuit, tt)
   With the supplies ramping in 1 us, the PMOS-replica loop of rsense ended with REPP at VDDH and
   VISNS near 0 V while the amplifier sourced 24 to 90 mA, so Cm never rose. Large gates on 6 to
   12 uA bias branches settled 1 to 3 us late (about 10 pF on the offset mirror, 2 pF on the
   cascode gates), and the cascode gate of the replica sinks reached only 0.6 V at EN. The pm and
   replica benches start from a DC operating point and never showed it. The bias devices are
   smaller, that gate is driven by a source follower, and clamps limit how far the loops wind up.
   The full-circuit benches show it. A short bench of bias, la, fbdiv and rsense with
   behavioural phases was used while this was fixed and has since been removed.

rsense loops lost VOUT while tracking (full circuit, tt)
   The 6 pF and 2 pF Miller capacitors of the drain loops needed 60 and 20 uA from amplifiers of
   6 to 12 uA, and REPP could rise only at the replica current while the amplifier sank. The
   loops now have 1 pF with nulling resistors of about 4 and 10 kohm, and 24 uA stands in REPP
   and REPN. These currents pass through the copies and cancel in VISNS. Nulling resistors above
   about 5 kohm oscillate at low replica current at ss, and below about 3 kohm the margin at
   80 mA and ff falls under 46 degrees.

Ratio error at ff (replica bench)
   The cascode gates at VDDH - 2.6 V put a mirror cascode in triode, so the two mirror devices saw
   different drain voltages (+1.6% at 5 mA). They sit at VDDH - 2.1 V now. Drain feedback in the
   replica sinks at L = 1 um gave +4.8% at 80 mA and 0.5 V, and 450/1.5 um sinks brought it to
   2.4%.

Tracking set by the amplifier (track bench, tt)
   The first cut read 260 mV, 150 mV of it at the 1 MHz fundamental (a 15 ns lag) and 124 mV of
   ripple residue. The crossover of 12.6 MHz came from gm1 of 1.92 mS against the Miller
   capacitor plus a 7.2 pF output gate, and the output impedance at 8 MHz was 14.5 ohm. The first
   stage now runs at 768 uA, the output PMOS is 1625/1 um and the compensation returns to the
   cascode sources, so the crossover is 25.7 to 33.1 MHz (pm bench) and the error 82 mV.

Margin at no load with a doubled first stage (pm bench, ff)
   Doubling gm1 with the Miller capacitors still on the output gates cut the no-load margin to
   25 degrees and the loaded one to 44.5 degrees, from the pole of the nulling resistor against
   the output gate and the output pole gm2/(CL (1 + Cgate/Cc)). The capacitors now return to
   the cascode sources sr and fr with about 0.3 kohm in series.

gm1 would not double (pm bench, tt)
   Twice the input-pair width raised gm1 only from 3.8 to 4.4 mS, because the pair sits near weak
   inversion. The tail current was raised to 768 uA instead.

Output NMOS at 6/1 um (pm bench, tt)
   Four times the gate area raised the output impedance at 8 MHz from 5.1 to 6.4 ohm. The fingers
   are 4/0.6 um, 2.4 um2 against the first cut's 1.5 um2.

Mirror pole (pm bench, ff)
   The 12/2 um top mirror put 2400 um2 of gate on dlp and a pole-zero pair that cost margin. It is
   6/1 um now.

Divider corner spread (pm bench, ss and ff)
   With 2.45 pF across the upper leg the input pair's load moved 2 FB/OUT by 0.8% between ss and
   ff. The capacitors are 9.8 pF and 68.8 x 68.8 um, so the pair's share is small. Read under the
   loop probe, the divider also looked wrong above 3 MHz, because the probe drives the pair's
   gate. The pm bench reads it from a fourth ac run driven at the envelope input.

Feed-forward weight moved (la_ripple bench, tt)
   With the compensation on the cascode sources the feed-forward weight is gm2 L / Cgate, so the
   first cut's half weight (72 kohm) is now the full weight. At 36 kohm it over-cancels by 90%.

Output PMOS body current (la_body bench)
   At L = 1.6 um the body supplied 61% of the output PMOS's drain current at 0.5 V and 5 mA (tt).
   At L = 1 um it supplied 0.05 to 0.53% over the corners, and at the present 0.6 um 0.07 to
   0.97%. Mb3, with 3.8 V across it, moved from L = 2 to 4 um for the same reason.

Replica mismatch overstated (replica bench, tt, 10 samples)
   No array passed mult, so each drew the spread of one finger, and the bench subtracted a fixed
   25 x 12 uA, so the offset mirror's spread counted as ratio error. Every array passes mult, and
   the bench subtracts the current of the sample's own offset branch.

Ratio error at ff once the bias cell fed the bench (replica bench, ff, 80 mA, 0.5 V)
   The figure read 8.7%, because vcr sat 0.3 V above Vgs(Mr15), M1c had 0.15 V across it and left
   saturation, and the triode M1 copied at another drain voltage than M2. Rvr is 17 kohm (0.2 V)
   and M1 and M2 are 170/2.8 um, which read 3.66%.

Larger NMOS-path mirrors slowed sensing (la_sense bench, 0.5 V)
   M3 and M4 at 80/4 um loaded gn and added 3.5 ns to the sense delay. They stay at 40/2 um.

Inverted loop passed the margin row (replica_pm bench)
   The phase was folded into one turn with no bounds, so an inverted loop read about 360 degrees
   less its margin. A margin now counts only where the loop starts within 45 degrees of zero and
   the margin lies between 0 and 180 degrees (benches/loop.py, which both loop benches use). The
   sweeps start at 1 Hz, below the dominant pole.

No-load margin while the amplifier sources current (pm bench, ff)
   With 200 pF alone the margin fell from 44.5 degrees at 0 mA to 32.7 degrees with 18 mA
   sourced, because a non-dominant pair moves toward the crossover as the output PMOS's gm
   rises. A longer Rzp cost another 8 degrees. The output PMOS is now 100 fingers of 9.75/0.6 um
   (585 um2 of gate against 1625), Ccn is 4.0 pF and Rzp stays at its shortest length. The pm
   bench sweeps the amplifier current at no resistive load.

Feed-forward over-weighted by the lighter gate (la_ripple bench, tt and ff)
   With the 9.75/0.6 um output PMOS the ripple left at the output was 96% at tt and 133% at ff,
   because the weight is gm2 L / Cgate. The feed-forward resistors were doubled to 144 kohm.

Replica spread at 5 mA after the lighter output PMOS (replica bench, 10 samples, tt)
   The PMOS replica shrank with the output fingers from 16.25 to 5.85 um2 of gate, and its spread
   at 5 mA rose from 2.0 to 3.4% (1 sigma). The loop's margin was kept, and replica_mismatch
   stays open (signoff/pending).

Cascode gate line of rsense swung with every switching cycle (wcmp bench, tt)
   vcq, a weak diode line loaded by about 2.7 pF of cascode gates, moved 0.66 V in each cycle,
   which moved the offset current and lagged VISNS by about 5 ns. A 2 pF MIM from vcq to VDDH
   and smaller PMOS sense mirrors (100/2 um) cut the replica-to-CM delay from 22.5 / 21.0 ns to
   3.4 / 6.6 ns at block level. Full-circuit runs with that cell did not finish in 35 minutes at
   tt, with the cause not found, so the change is not in the cell.

Faster NMOS replica loop lost its margin (replica_pm bench, tt)
   Two and four times the current in the REPN loop amplifier raised its crossover from 18 to 66
   and 100 MHz, at 44 degrees and at no margin. Not kept.

Clip body on VDDH (replica bench, 80 mA)
   The clip's body current then bypassed R_S, which moved replica_error by up to -2% for 0.3 ns
   of delay. Rejected.

Replica loops at crossed corners (replica_pm bench, ss_high and fs_cold)
   The NMOS replica loop read 41.5 degrees at ss with VDDH at 5.5 V, because the bias current
   rises with VDDH at the slow corner and the loop gain above the zero of Rzn and Cmn lies near
   unity, so its crossover moved from 21 to 49 MHz. The PMOS replica loop read 40.5 degrees at fs
   and -30 C, where M1 runs deepest in triode. Cmp went from 1 to 2 pF and Rzn from 10 to
   8 kohm, which give 69.3 and 49.4 degrees there.

Second unity crossing at 200 pF alone (pm bench, ss and ss_high)
   While sourcing 20 mA into 200 pF alone, the amplifier's loop gain rose above unity again near
   95 MHz at the zero of Rzp with Ccp, and that crossing had 3.7 degrees at ss and none at ss with
   VDDH at 5.5 V. benches/loop.py read only the first crossing and printed 86 degrees. It now
   reads every downward crossing, and Rzp went from 0.3 to 0.15 kohm, which leaves one crossing
   with 73.3 degrees at ss.

Second unity crossing while sinking (pm_sink bench, ss)
   While the amplifier sank 16 to 20 mA into the full load, its loop gain rose above unity again
   near 100 to 110 MHz at the zero of Rzn with Ccn, because the output NMOS's gm grows with its
   current and Rzn is largest at ss. On the extracted core that crossing had 32.5 degrees at
   16 mA and 18.3 degrees at 20 mA (VOUT 3.6 V). The pm bench missed it, because its loaded
   copy leaves the amplifier near its standing current or sourcing, while the track bench at ss
   sinks up to 15.8 mA on each falling slope. On the schematic at ss, Rzn at 4/0.51 um (half the
   resistance of 2/0.51 um) still crossed again at 40 mA, and at 30 mA with VDDH at 5.5 V. Rzn is
   now 8/0.51 um (about 75 ohm at tt), whose peak stays at 0.75 with 40 mA sunk at ss and 0.78
   with 30 mA at 5.5 V (schematic). It cost 1.4 degrees of phase_margin at ff (schematic).


Cascode gate capacitor and the unfinished full-circuit runs (quiescent bench, tt)
   A 2 pF MIM from vcq to VDDH, with only 6 uA pulling vcq down, dragged vcq up with the 1 us
   VDDH ramp (3.66 V at 1.0 us against 2.9 V). That squeezed Mr2 and Mr3 through their cascodes,
   the offset rose from 300 to 470 uA, VISNS read about +17 mA of sourcing, and CM held a phase
   on. The amplifier then sank more than the NMOS sense path carries (M3 leaves saturation near
   18 mA), REPN fell to 0.16 V, the loop latched with the amplifier at -55 mA and the run never
   ended. The vcq diode now runs four units (24 uA) and the Mpdc and Mpmc cascodes are 100/1 um,
   with no MIM, so vcq moves about 40 mV a step instead of 0.6 V.

Standing current split by the 4:1 mirrors (wcmp bench, tt and ss)
   With four replica fingers and 4:1 first mirrors the 24 uA standing in REPP and REPN split 4:1
   too, so each copy and sense mirror carried only the replica current and 6 uA. The replica
   current reached CM 46.5 ns late at tt and the falling edge was lost. Eight standing units
   (96 uA) leave 24 uA in each copy again.

Sense mirrors at twice the area (sense_step bench, tt)
   CM followed the amplifier current in 19.8 / 18.6 ns with Mpd/Mpm and Mnd/Mnm at twice their
   area, 14.5 / 12.8 ns at the old area and 10.5 / 9.0 ns at a quarter, because the mirror pole
   scales with the gate area in weak inversion. The mirrors are at a quarter of the old area with
   the same W/L, which doubles their share of the replica spread.

Faster drain-loop amplifiers (replica_pm bench)
   Four times the current in the drain-loop amplifiers left the NMOS loop with no margin (150 MHz
   crossover) and the PMOS loop with 10 degrees at 5 mA. Twice the current in the PMOS loop with
   Cmp at 4 pF held 55 degrees at tt and 80 mA, but 41 degrees at ss and ff at 5 mA and 2.05 V.
   The amplifiers keep their current, and Cmp (4 pF) and Rzp (6 kohm) are set for the 4:1 gate.

Drain loops at ss, 5.5 V and -30 C after the 4:1 mirrors (replica_pm bench, crossed corner ss_high)
   With four M1 and four M3 units the loops' gain above their Miller zeros rose past unity. At
   ss_high the NMOS loop crossed at 80 to 130 MHz with no margin at 2.05 and 3.6 V, and the PMOS
   loop kept 15 to 30 degrees at 5 mA (extracted core and schematic alike), while every locked
   corner held 58 degrees or more. Rzp is 3 kohm, Cmn 2 pF and Rzn 4 kohm, so the gain above
   each zero stays under unity: ss_high reads 76.8 degrees at worst and fs_cold 49.4 degrees.
   A larger Cmp (8 pF) held the margin too but cut the PMOS crossover at 5 mA to 2.9 MHz.

Deep n-well tap of the wider isolated band (core DRC)
   The wider M1c band made Magic lose the deep n-well ring's tap about 140 um from the 20 um tap
   strip (781 hvi.5 and 4 nwell.4 errors). The n-tap strip now spans the widest isolated band.

Feed-forward weight with four replica fingers (la_ripple bench, extracted core)
   The replica fingers add about 3% of gate to xp and xn, and the ripple left at the output rose
   by 0.3 to 3.7 points (17.6 / 19.7 / 19.9% at 5 / 10 / 15 MHz at tt, with the earlier rsense). Cf1 and Cf2 3% larger moved
   it by under 0.1 point, because Rf sets the weight in that band; Rf 3% shorter improved 10 and
   15 MHz and worsened 5 MHz. Left as is, with the tracking rows met.

stage
-----

Shoot-through read as zero (stage bench, tt)
   The kit reports a positive drain current for PMOS conduction and for reverse conduction of
   either switch, so the first shoot-through figure read zero even with a forced overlap. A
   switch's current now counts only while the switch-node voltage lets it flow from VDDH to VSS.
   A copy with forced overlap then read 722 pC.

Sense inverters skewed the wrong way (stage bench, tt)
   The dead-time sense inverters had their skew reversed, since a strong PMOS raises the trip
   point. DC sweeps gave the true trip points (about 1.0 V and VDDH - 1.3 V) and the sizes were
   corrected.

alloc
-----

$ROOT in listed cells
   signoff substitutes $ROOT in decks and their includes but not in listed cells, so the d_cosim
   model line lives in rtl/alloc_model.spice, which benches/fullchip.spice includes.

Parallel cosim builds
   Three corners of one bench built the Verilator library at once and the link failed. Each
   build works in a temporary folder of its own and moves its result into place.

Icarus and enums
   Icarus rejects an enum assigned from a conditional without a cast, so the phase encoding is
   two localparams.

Cosimulation step failures at some delays (alloc_cosim bench, tt)
   With the routed decode delay of 0.33 ns in the d_cosim model the bench stopped with
   "Timestep too small" at a rising CM edge. At the bench's 20 ps step every multiple of 20 ps
   ran and nearly every odd multiple of 10 ps failed, and 0.4 ns also failed at 10 and 15 ps
   steps. The cause inside ngspice's d_cosim was not found. The delays are rounded up to the
   20 ps grid (0.72, 0.34 and 0.22 ns), and any change of a delay or a step can trip it again.

model
-----

Amplifier beyond the model's reach (model bench, tt)
   With the amplifier before its folded branches were made faster, the transistor run read
   597 mV and the model 262 mV. Replaying that run's envelope, switch nodes and inductor currents
   into the amplifier alone gave 594 mV, so the gap was the amplifier's large-signal limit, which
   the model leaves out (model/README.md). After the change a replay read 248 mV against 260 mV.

Single-pole amplifier fits (model bench, tt)
   One lead-lag source with one damping branch missed the loop's slow doublet. The model uses two
   lead-lag pairs and three RL branches with a conductance, which fit within 2 to 4%.

Feed-forward fit at ss (model bench)
   The fit missed by 30% rms, because the feed-forward pole sits near 0.3 MHz at ss against
   1.4 MHz at tt. It is now fitted from the low-frequency level and the -3 dB corner.

Block decks without the kit's settings (model bench, tt)
   The stage deck stopped with "could not find a valid modelname" on the 105-finger high side,
   because a command bench's folder holds no .spiceinit and ngspice left out the kit's
   ngbehavior=hsa. Each block run now gets a .spiceinit from the kit's own spinit with one thread.

Output admittance with a plain conductance (model bench, tt, extracted core)
   After the amplifier's redesign the admittance fit missed by 6% rms, with 19% at 40 MHz. The
   conductance became a fourth R-L branch (2 ns), which brings the fit to 2.8%.

Feed-forward with one pole (model bench, ss and the four-fold Miller fault at tt)
   The Norton current falls faster than one pole between 1 and 3 MHz and, with Ccp at four
   times its value, turns back towards 105 degrees above 6 MHz. One pole missed by 5.1% at ss
   and 10% under the fault. A pole with two lead-lag pairs, fitted from 1 to 30 MHz, fits all
   three within 0.8%.

Sensor dynamics above 30 MHz (model bench, ss)
   VISNS over the amplifier current passes a notch between 40 and 63 MHz, where its phase turns
   through 180 degrees, and the second-order form missed it by 16% at ss. The fit stops at
   30 MHz, where the response is already under 0.4 of its low-frequency gain, and holds 3.1%.

Layout
------

Resistor shorter than Magic allows (core DRC, la)
   Rzp and Rzn at l = 0.5 um failed Magic's P+ poly.1a, which takes 0.08 um at each end of a
   res_high_po body as contact and wants 0.35 um between. Both are 0.51 um in the cell and the
   drawing.

Contact heads of resistor pieces (core extraction, rsense)
   A resistor drawn in pieces extracts a contact head at each joint (about 160 ohm at w = 2),
   which made the offset resistors 2.4% high. Every rsense resistor is one body. The
   feed-forward resistors of la are still drawn in 44 um pieces, about 1.7% high.

MIM plates counted twice (core extraction, fbdiv)
   Magic adds metal 4 over metal 3 inside every MIM, about 4.2% of its value, and the divider
   read 1.0% off at ff on the extraction. Cd is 68.3 um, set on the extracted core, for 0.43%
   at worst.

Extracted fingers slowed every run (pm bench, ff)
   Magic writes every finger as an instance, about 2,300 in la, and one pm point took 7
   minutes and 2.6 GB. layout/merge.py merges parallel fingers into one instance with m and
   mult equal to their count, 71 instances in la, which is what the benches simulate.

Device probes on an extracted cell (replica bench)
   The replica bench read R_S and the offset branch through device probes, which do not exist
   once Magic renumbers and splits devices. Resistor copies driven by controlled sources took
   their place, but under mismatch each copy draws its own sample, and the whole run read -39.6
   to +39.5% where the device probes read -11.9 to +16.3%. benches/replica_core.sp now injects
   10 uA in turn into rsb, VISNS and sp3 of the cell itself. Each injection obeys
   a dV(rsb) + r dV(sp3) + g dV(VISNS) = 10 uA, with a = 1/Rsb and r = 1/Rr3 of the sample and g
   the output conductance on VISNS, so three operating points give the sample's own Rsb and Rr3.
   With two injections (rsb and sp3) the offset read 0.16 to 0.26 uA high and the ratio 0.25 to
   0.44% off the probes, because part of the extra Mr3 current leaves through that conductance.
   signoff/probes.toml holds the reading to the probes on the schematic within 0.05%.

Tap contacts, rpm spacing and via enclosure (core DRC)
   Contacts in short tap strips lacked the 0.12 um licon.7 enclosure at the strip ends, rpm
   drawn one per resistor body left 0.6 um against the 0.84 um rpm.2 spacing, and m3 drop ends
   had 0.06 um of via2 enclosure against 0.065 um. Contacts start 0.12 um in from each end, rpm
   and psdm are one shape over the resistor row, and m3 reaches 0.2 um past the via centre.
   fbdiv, with no MOS, also got a p-tap so its substrate is not a floating node.

Benches
-------

pm bench with the power stages (pm bench, tt)
   A `.if` on lashare to choose between stage cells and phase sources made signoff refuse the
   bench, which found the parameter in no expression, and a copied parameter failed at parse time
   in every run. The stages now sit on the switch nodes in every run and the phase sources are cut
   off by their series resistance when lashare is 1. The stages doubled the run time at tt (165 s
   against 80 s), and `.options klu` brought it back to 86 to 90 s with the same figures.

Margin read through a right-half-plane pair (pm_sink bench, ss)
   While the amplifier sinks, the opened loop has a pole pair in the right half plane near
   235 kHz, where |T| is in the thousands, across which the phase rises by 180 degrees. benches/loop.py
   unwrapped the phase from 1 Hz, so the crossing read 360 degrees too much and the margin 0.
   Each crossing's margin is now read from the principal phase, the angle between T and -1.

Triangle source
   An ngspice pulse source with zero pulse width gave a sawtooth in the mdcr bench. The triangle
   now has a pulse width of 2 ps, with rise and fall each 1 ps short of half the period.

Measures after linearize
   ngspice drops meas results after `linearize`, so the results are copied to strings first.

Measures in a control section
   In a .control block, meas takes neither par() nor {vddl}. The decks use let vectors and the
   measured supply instead.
