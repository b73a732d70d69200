# Chip-level model

The model is a real-number SystemVerilog description of haytrack in which every block is one
module carrying the equation of the part it stands for. All states advance together by forward
Euler at a fixed step of 50 ps. The allocator inside the model is rtl/alloc.sv itself, so the
model switches the phases exactly as the logic does. In the whole signoff run the model bench
measured 16.1 to 17.8 simulated microseconds per CPU second for the model and 0.0136 to 0.0148
for the transistors (extracted core, other blocks schematic), so the model runs 1,100 to 1,300
times faster and long records (the OFDM-like envelopes) are simulated here.

## Blocks and equations

| module | part | equation |
|---|---|---|
| ht_linear_amplifier | la with fbdiv | V_S = gain LL1(LL2(VENV(t - t_la))) + offset, LLk(s) = (1 + s tzk)/(1 + s tpk) |
| | loop branch | dI_1/dt = (V_S - VOUT - R_1 I_1)/L_eq, limited to -slew_down ... slew_up |
| | damping branches | dI_k/dt = (V_S - VOUT - R_k I_k)/L_k for k = 2, 3, G |
| | ripple feed-forward | I_F = G_F (V_SW1 + V_SW2) LL3(s) LL4(s)/(1 + s tau_F) |
| | output | I_LA = I_1 + I_2 + I_3 + I_G + I_F |
| ht_replica_sensor | rsense | VISNS = V0 + (R_S/100) H(s) I_LA(t - t_rs), H(s) = (1 + s tz)/(1 + 2 zeta s/w0 + (s/w0)^2), clipped |
| ht_window_comparator | wcmp | CM set above V_U, cleared below V_L, then delayed by its rise or fall delay |
| ht_phase_comparator | mdcr and pcmp (LT) | dI_SNS/dt = (I_phase - I_SNS)/tau_md, LT = I_SNS2 - I_SNS1 > offset, delayed |
| ht_duty_comparator | pcmp (DUTY) | DUTY = VOUT above the threshold that CMH selects, delayed |
| alloc | alloc | rtl/alloc.sv, followed by the delay of the alloc cell |
| ht_stage | stage | high side on t_rise after C rises, off t_fall after it falls, low side after the dead times |
| | | V_SW = VDDH - R_high I_L, -R_low I_L, a body diode (0.7 V) while both are off, or VOUT with no current |
| ht_phase_inductor | board | V_L = (V_SW - VOUT - DCR I_L)/(1 + DCR/R_ac), dI_L/dt = V_L/L, I = I_L + V_L/R_ac |
| ht_load | board | C dVOUT/dt = I_LA + I_1 + I_2 - VOUT/R |

The closed loop of the amplifier is written as its Thevenin equivalent at the VOUT pin. Above the
dominant pole the loop branch is the inductance L_eq = 1/(2 pi gm2 f_c). The damping branches give
the resistive part that the output stage shows near and above the crossover, and the fastest of
them (G) the rise of the impedance towards 60 MHz. A branch G whose time constant is under four
steps is taken as its resistance alone, because forward Euler would ring on it. The second lead-lag
pair of the source holds the slow doublet of the loop, which lifts or lowers the gain by a few
percent between 0.1 and 2 MHz. The feed-forward of
the switch nodes into the gate of the output PMOS appears as a Norton current I_F in parallel with
that impedance. At low frequency the loop branch absorbs I_F, as the loop does in the circuit. The
current slew limit applies to the loop branch only, because the first stage saturates while the
feed-forward path stays linear.

## Parameters

Every parameter comes from a block run at the corner of the model run, through the corner's
header and the netlist of the cells. model/characterise.py runs the decks and model/fitting.py
fits them.

| parameters | deck | how |
|---|---|---|
| ib | model/decks/bias.sp | reference current of the bias cell after a 10 us supply ramp, a check that it starts |
| la_gain, la_offset, la_tz1, la_tp1, la_tz2, la_tp2, la_delay | model/decks/la_ac.sp | closed-loop source V_S = V + I Z from an ac run driven at VENV, fitted from 0.1 to 30 MHz, and a dc sweep |
| la_r1, la_l1, la_r2, la_l2, la_r3, la_l3, la_rg, la_lg | model/decks/la_ac.sp | output admittance from an ac current injected at VOUT, fitted from 0.1 to 60 MHz |
| la_ff_g, la_ff_tau, la_ff_tz1, la_ff_tp1, la_ff_tz2, la_ff_tp2 | model/decks/la_ac.sp | Norton current I + V/Z from an ac run driven at RFF1, fitted from 1 to 30 MHz |
| rs_v0, rs_gain, rs_vmin, rs_vmax | model/decks/la_ac.sp | dc sweep of the amplifier output current |
| rs_tz, rs_w0, rs_zeta, rs_delay | model/decks/la_ac.sp | VISNS over the injected current, fitted from 0.1 to 30 MHz, above which it has fallen below 0.4 |
| la_slew_up, la_slew_down | model/decks/la_slew.sp | slope of the output current from 5 to 25 mA when the loop asks for far more |
| wc_upper, wc_lower, wc_delay_rise, wc_delay_fall | benches/wcmp.sp | thresholds, and delays from VISNS on triangles at the current slopes of the loop |
| md_tau | benches/mdcr.sp | bandwidth of the sensor |
| lt_offset, lt_delay_rise, lt_delay_fall | benches/pcmp.sp | offset referred to current through the mdcr gain, and delays |
| duty_th_cmh_high, duty_th_cmh_low, duty_delay_rise, duty_delay_fall | benches/pcmp.sp | VOUT thresholds and the delay from CMH to DUTY |
| al_delay_rise, al_delay_fall | model/decks/alloc_delay.sp | CM to C1 through the alloc cell, whose decode delay is the routed one (rtl/alloc_model.spice) |
| st_delay_rise, st_delay_fall, st_dead_rise, st_dead_fall | benches/stage.sp | C to SW delays and dead times |
| st_r_high, st_r_low | model/decks/stage_ron.sp | switch resistance at 100 mA |
| ind_l, ind_dcr, ind_rac, load_r, load_c | benches/board.spice | read from the board file |

The amplifier decks take IB from the bias cell, whose other outputs feed the input devices of
their consumers (benches/bias_loads.spice). They hold the amplifier at its window current (the
50 ohm load sits behind a blocking capacitor) and drive RFF1 and RFF2 from voltage sources
behind 1 ohm, as the power stages do in the chip. The feed-forward is fitted from 1 MHz, the
lowest switching frequency of a phase, because below it the loop absorbs the feed-forward
current. The closed-loop source is fitted with the ac gain, which lies slightly under the dc gain a
decade below the envelope. The offset then makes the source exact at dc in the middle of the
envelope range.

## Figures

model/run_model.py is the command of the model rows. It starts one transistor run of
benches/track.sp, runs the block decks beside it one after another (two ngspice runs at a time,
one thread each), then the model, and prints these figures.

| figure | definition |
|---|---|
| agreement_pct | 100 x \|model peak error / transistor peak error - 1\| on the 1 MHz sine, 3 to 5 us |
| ofdm_rms_pct | RMS of VOUT - 2 VENV over the RMS of 2 VENV, OFDM-like envelope of 3 MHz bandwidth |
| ofdm5_rms_pct | the same at 5 MHz bandwidth |
| linear_share_pct | mean of VOUT x max(I_LA, 0) over the mean power of the 50 ohm load, 3 MHz envelope |
| model_error_peak_mv, transistor_error_peak_mv | the two peak errors that agreement_pct compares |
| model_speed_us_per_cpu_s, transistor_speed_us_per_cpu_s | simulated microseconds per CPU second of the model runs and of the transistor run |

The OFDM-like envelope is made at run time by model/envelope.py with a fixed seed. Equal tones
at random phases fill the bandwidth of a complex baseband signal, periodic over the 43 us record.
Its magnitude is raised to the power that gives a PAPR of exactly 12 dB, because a record this
short holds too few independent peaks to reach 12 dB by itself. The result is mapped linearly
from zero to its peak onto 0.25 to 1.8 V. EN rises at 1 us, and the first 3 us are not measured.

## Limits of the model

The amplifier is linear about its window current, apart from the slew limit, which is measured
with the output held still. In the circuit the moving output and the feed-forward draw on the
same first-stage current, so while one phase stays on through a rising envelope the amplifier
can follow more slowly than the model. Its output impedance at tens of milliamperes, where gm2
is larger, is not modelled either. VDDH is ideal, the body
diodes have a fixed 0.7 V, and the switch nodes change level within one step. Delays are whole
steps of 50 ps.

## Building and running

`make model-build` compiles the model with Verilator into build/model/haytrack_tb. The model bench
runs through signoff as a command bench (`make -s model-bench`), which needs SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD. The unit tests of the measurements, the envelope
and the fits are tests/test_model.py.
