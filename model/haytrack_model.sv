`timescale 1ns / 1ps

// Values in SI units, read once from the file named by +params=FILE. Every state of the model
// is advanced by forward Euler at the fixed step dt, on the rising edge of tick.
package ht_params;

  real values[string];
  bit  loaded = 1'b0;

  function automatic void load();
    string path;
    string name;
    real value;
    int fd;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(fd, "%s %g", name, value) == 2) values[name] = value;
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  function automatic real get(string name);
    if (!loaded) load();
    if (!values.exists(name)) $fatal(1, "parameter %s missing from the parameter file", name);
    return values[name];
  endfunction

  function automatic real dt();
    return get("dt");
  endfunction

  function automatic int steps(real delay);
    int n;
    n = int'(delay / dt()) - 1;
    return n < 0 ? 0 : n;
  endfunction

endpackage


// transport delay, rise and fall apart; a pulse shorter than their difference is lost
module ht_delay (
    input  logic tick,
    input  logic d,
    input  real  rise,
    input  real  fall,
    output logic q
);

  localparam int DEPTH = 4096;

  logic history[DEPTH];
  int   head = 0;
  int   n_rise;
  int   n_fall;

  initial for (int k = 0; k < DEPTH; k++) history[k] = 1'b0;

  // the parent sets the delays at time zero, so the step counts are taken at the first edge
  bit counted = 1'b0;

  always @(posedge tick) begin
    if (!counted) begin
      n_rise = ht_params::steps(rise);
      n_fall = ht_params::steps(fall);
      if (n_rise >= DEPTH || n_fall >= DEPTH) $fatal(1, "a delay of %g s is longer than the line", rise > fall ? rise : fall);
      counted = 1'b1;
    end
    history[(head + 1) % DEPTH] <= d;
    head <= (head + 1) % DEPTH;
  end

  logic late_rise, late_fall;
  assign late_rise = history[(head - n_rise + DEPTH) % DEPTH];
  assign late_fall = history[(head - n_fall + DEPTH) % DEPTH];
  assign q = n_rise >= n_fall ? late_rise & late_fall : late_rise | late_fall;

endmodule


// delay of a real signal by whole steps, its history filled with the parameter START
module ht_real_delay #(
    parameter string START = ""
) (
    input  logic tick,
    input  real  d,
    input  real  delay,
    output real  q
);

  localparam int DEPTH = 4096;

  real history[DEPTH];
  int  head = 0;
  int  n;

  initial for (int k = 0; k < DEPTH; k++) history[k] = ht_params::get(START);

  bit counted = 1'b0;

  always @(posedge tick) begin
    if (!counted) begin
      n = ht_params::steps(delay);
      if (n >= DEPTH) $fatal(1, "a delay of %g s is longer than the line", delay);
      counted = 1'b1;
    end
    history[(head + 1) % DEPTH] <= d;
    head <= (head + 1) % DEPTH;
  end

  assign q = history[(head - n + DEPTH) % DEPTH];

endmodule


// Linear amplifier with its divider, seen from VOUT as the closed loop.
//   source     V_S = gain * LL1(LL2(VENV(t - t_la))) + offset,  LLk(s) = (1 + s tzk) / (1 + s tpk)
//   loop       dI_1/dt = (V_S - VOUT - R_1 I_1) / L_eq, within -slew_down .. slew_up
//   damping    dI_k/dt = (V_S - VOUT - R_k I_k) / L_k for k = 2, 3, G
//   ripple     I_F = G_F (V_SW1 + V_SW2) LL3 LL4 / (1 + s tau_F)   (feed-forward through RFF1, RFF2)
//   I_LA = I_1 + I_2 + I_3 + I_G + I_F
// L_eq = 1 / (2 pi gm2 f_c) is the inductance of the loop above its dominant pole.
module ht_linear_amplifier (
    input  logic tick,
    input  real  venv,
    input  real  vout,
    input  real  vsw_sum,
    output real  i_la
);

  real gain, offset, t_la, tz1, tp1, tz2, tp2;
  real r1, l_eq, r2, l2, r3, l3, rg, lg, g_ff, tau_ff, tz_ff1, tp_ff1, tz_ff2, tp_ff2, slew_up, slew_down, dt;
  real lag1, lag2, i1, i2, i3, i_g, ff_pole, ff_lag1, ff_lag2, ff_stage1, i_ff;
  real poles[5];
  bit  g_static;
  real venv_late, stage1, v_source, drive, di1;

  initial begin
    gain = ht_params::get("la_gain");
    offset = ht_params::get("la_offset");
    t_la = ht_params::get("la_delay");
    tz1 = ht_params::get("la_tz1");
    tp1 = ht_params::get("la_tp1");
    tz2 = ht_params::get("la_tz2");
    tp2 = ht_params::get("la_tp2");
    r1 = ht_params::get("la_r1");
    l_eq = ht_params::get("la_l1");
    r2 = ht_params::get("la_r2");
    l2 = ht_params::get("la_l2");
    r3 = ht_params::get("la_r3");
    l3 = ht_params::get("la_l3");
    rg = ht_params::get("la_rg");
    lg = ht_params::get("la_lg");
    g_ff = ht_params::get("la_ff_g");
    tau_ff = ht_params::get("la_ff_tau");
    tz_ff1 = ht_params::get("la_ff_tz1");
    tp_ff1 = ht_params::get("la_ff_tp1");
    tz_ff2 = ht_params::get("la_ff_tz2");
    tp_ff2 = ht_params::get("la_ff_tp2");
    slew_up = ht_params::get("la_slew_up");
    slew_down = ht_params::get("la_slew_down");
    dt = ht_params::dt();
    lag1 = ht_params::get("venv0");
    lag2 = lag1;
    i2 = 0.0;
    i3 = 0.0;
    i_g = 0.0;

    // a fast branch whose time constant is a few steps would ring under forward Euler, so it
    // is taken as its resistance alone
    g_static = lg / rg < 4.0 * dt;
    poles = '{tp1, tp2, tau_ff, tp_ff1, tp_ff2};
    ff_pole = 2.0 * g_ff * ht_params::get("vout0");
    ff_lag1 = ff_pole;
    ff_lag2 = ff_pole;
    i1 = ht_params::get("ila0") - ff_pole;

    // forward Euler needs every pole well above the step
    foreach (poles[k]) if (poles[k] < 4.0 * dt) $fatal(1, "a time constant of %g s is under four steps", poles[k]);
  end

  ht_real_delay #(
      .START("venv0")
  ) envelope_delay (
      .tick (tick),
      .d    (venv),
      .delay(t_la),
      .q    (venv_late)
  );

  assign stage1 = tz1 / tp1 * venv_late + (1.0 - tz1 / tp1) * lag1;
  assign v_source = gain * (tz2 / tp2 * stage1 + (1.0 - tz2 / tp2) * lag2) + offset;
  assign drive = v_source - vout;
  assign ff_stage1 = tz_ff1 / tp_ff1 * ff_pole + (1.0 - tz_ff1 / tp_ff1) * ff_lag1;
  assign i_ff = tz_ff2 / tp_ff2 * ff_stage1 + (1.0 - tz_ff2 / tp_ff2) * ff_lag2;
  assign i_la = i1 + i2 + i3 + (g_static ? drive / rg : i_g) + i_ff;

  always @(posedge tick) begin
    di1 = (drive - r1 * i1) / l_eq;
    if (di1 > slew_up) di1 = slew_up;
    if (di1 < -slew_down) di1 = -slew_down;
    lag1 <= lag1 + dt * (venv_late - lag1) / tp1;
    lag2 <= lag2 + dt * (stage1 - lag2) / tp2;
    i1 <= i1 + dt * di1;
    i2 <= i2 + dt * (drive - r2 * i2) / l2;
    i3 <= i3 + dt * (drive - r3 * i3) / l3;
    if (!g_static) i_g <= i_g + dt * (drive - rg * i_g) / lg;
    ff_pole <= ff_pole + dt * (g_ff * vsw_sum - ff_pole) / tau_ff;
    ff_lag1 <= ff_lag1 + dt * (ff_pole - ff_lag1) / tp_ff1;
    ff_lag2 <= ff_lag2 + dt * (ff_stage1 - ff_lag2) / tp_ff2;
  end

endmodule


// Replica sensor, 1/100 replicas into R_S:
//   VISNS = V0 + R_S / 100 * H(s) I_LA(t - t_rs),  H(s) = (1 + s tz) / (1 + 2 zeta s / w0 + (s / w0)^2)
// clipped to the levels of its clamp
module ht_replica_sensor (
    input  logic tick,
    input  real  i_la,
    output real  visns
);

  real v0, gain, vmax, vmin, tz, w0, zeta, t_rs, dt;
  real x1, x2, i_late, level;

  initial begin
    v0 = ht_params::get("rs_v0");
    gain = ht_params::get("rs_gain");
    vmax = ht_params::get("rs_vmax");
    vmin = ht_params::get("rs_vmin");
    tz = ht_params::get("rs_tz");
    w0 = ht_params::get("rs_w0");
    zeta = ht_params::get("rs_zeta");
    t_rs = ht_params::get("rs_delay");
    dt = ht_params::dt();
    x1 = ht_params::get("ila0");
    x2 = 0.0;
  end

  ht_real_delay #(
      .START("ila0")
  ) current_delay (
      .tick (tick),
      .d    (i_la),
      .delay(t_rs),
      .q    (i_late)
  );

  assign level = v0 + gain * (x1 + tz * x2);
  assign visns = level > vmax ? vmax : level < vmin ? vmin : level;

  always @(posedge tick) begin
    x1 <= x1 + dt * x2;
    x2 <= x2 + dt * (w0 * w0 * (i_late - x1) - 2.0 * zeta * w0 * x2);
  end

endmodule


// Window comparator: CM rises when VISNS crosses V_U upward, falls when it crosses V_L downward,
// I_U = (V_U - V0) / (R_S / 100), I_L = (V_L - V0) / (R_S / 100)
module ht_window_comparator (
    input  logic tick,
    input  real  visns,
    output logic cm
);

  real upper, lower, delay_rise, delay_fall;
  logic latch = 1'b0;

  initial begin
    upper = ht_params::get("wc_upper");
    lower = ht_params::get("wc_lower");
    delay_rise = ht_params::get("wc_delay_rise");
    delay_fall = ht_params::get("wc_delay_fall");
  end

  always @(posedge tick)
    if (visns > upper) latch <= 1'b1;
    else if (visns < lower) latch <= 1'b0;

  ht_delay output_delay (
      .tick(tick),
      .d   (latch),
      .rise(delay_rise),
      .fall(delay_fall),
      .q   (cm)
  );

endmodule


// Modified DCR sensors and the phase comparator: LT = I2 - I1 > offset after each sensor's pole,
//   dI_SNS/dt = (I_L - I_SNS) / tau_md
module ht_phase_comparator (
    input  logic tick,
    input  real  i_phase1,
    input  real  i_phase2,
    output logic lt
);

  real tau, offset, delay_rise, delay_fall, dt;
  real sense1 = 0.0, sense2 = 0.0;
  logic lower;

  initial begin
    tau = ht_params::get("md_tau");
    offset = ht_params::get("lt_offset");
    delay_rise = ht_params::get("lt_delay_rise");
    delay_fall = ht_params::get("lt_delay_fall");
    dt = ht_params::dt();
  end

  always @(posedge tick) begin
    sense1 <= sense1 + dt * (i_phase1 - sense1) / tau;
    sense2 <= sense2 + dt * (i_phase2 - sense2) / tau;
  end

  assign lower = sense2 - sense1 > offset;

  ht_delay output_delay (
      .tick(tick),
      .d   (lower),
      .rise(delay_rise),
      .fall(delay_fall),
      .q   (lt)
  );

endmodule


// Duty comparator: DUTY = VOUT above VDDH/2 - 0.1 V while CMH is high, above VDDH/2 + 0.1 V while
// it is low, with the thresholds as the pcmp runs measured them
module ht_duty_comparator (
    input  logic tick,
    input  real  vout,
    input  logic cmh,
    output logic duty
);

  real cmh_high, cmh_low, delay_rise, delay_fall;
  logic above;

  initial begin
    cmh_high = ht_params::get("duty_th_cmh_high");
    cmh_low = ht_params::get("duty_th_cmh_low");
    delay_rise = ht_params::get("duty_delay_rise");
    delay_fall = ht_params::get("duty_delay_fall");
  end

  assign above = vout > (cmh ? cmh_high : cmh_low);

  ht_delay output_delay (
      .tick(tick),
      .d   (above),
      .rise(delay_rise),
      .fall(delay_fall),
      .q   (duty)
  );

endmodule


// Power stage: high side on t_rise after C rises and off t_fall after it falls; the low side
// follows with the dead times. With both off the inductor current holds SW on a body diode.
//   V_SW = VDDH - R_high I_L | -R_low I_L | -V_D or VDDH + V_D | VOUT when no current flows
module ht_stage (
    input  logic tick,
    input  logic c,
    input  logic en,
    input  real  i_l,
    input  real  vout,
    output real  v_sw,
    output logic floating
);

  real vddh, r_high, r_low, diode, high_on, high_off, low_on, low_off;
  logic high, low;

  initial begin
    vddh = ht_params::get("vddh");
    r_high = ht_params::get("st_r_high");
    r_low = ht_params::get("st_r_low");
    diode = ht_params::get("st_diode");
    high_on = ht_params::get("st_delay_rise");
    high_off = ht_params::get("st_delay_fall");
    low_on = ht_params::get("st_delay_fall") + ht_params::get("st_dead_fall");
    low_off = ht_params::get("st_delay_rise") - ht_params::get("st_dead_rise");
  end

  ht_delay high_side (
      .tick(tick),
      .d   (c & en),
      .rise(high_on),
      .fall(high_off),
      .q   (high)
  );

  ht_delay low_side (
      .tick(tick),
      .d   (!c & en),
      .rise(low_on),
      .fall(low_off),
      .q   (low)
  );

  assign floating = !high && !low;
  assign v_sw = high ? vddh - r_high * i_l :
                low ? -r_low * i_l :
                i_l > 0.0 ? -diode :
                i_l < 0.0 ? vddh + diode : vout;

endmodule


// Phase inductor: L with R_ac across it, in series with its DCR, SW to VOUT
//   V_L = (V_SW - VOUT - DCR I_L) / (1 + DCR / R_ac),  dI_L/dt = V_L / L,  I = I_L + V_L / R_ac
module ht_phase_inductor (
    input  logic tick,
    input  real  v_sw,
    input  real  vout,
    input  logic floating,
    output real  i_l,
    output real  i_out
);

  real l, dcr, rac, dt, v_l, next;

  initial begin
    l = ht_params::get("ind_l");
    dcr = ht_params::get("ind_dcr");
    rac = ht_params::get("ind_rac");
    dt = ht_params::dt();
    i_l = 0.0;
  end

  assign v_l = (v_sw - vout - dcr * i_l) / (1.0 + dcr / rac);
  assign i_out = i_l + v_l / rac;

  // a diode stops conducting at zero current
  always @(posedge tick) begin
    next = i_l + dt * v_l / l;
    if (floating && (next > 0.0) != (i_l > 0.0)) next = 0.0;
    i_l <= next;
  end

endmodule


// PA load, 50 ohm with 200 pF: C dVOUT/dt = I_LA + I_1 + I_2 - VOUT / R
module ht_load (
    input  logic tick,
    input  real  i_in,
    output real  vout
);

  real r, c, dt;

  initial begin
    r = ht_params::get("load_r");
    c = ht_params::get("load_c");
    dt = ht_params::dt();
    vout = ht_params::get("vout0");
  end

  always @(posedge tick) vout <= vout + dt * (i_in - vout / r) / c;

endmodule


module haytrack_model (
    input  logic tick,
    input  real  venv,
    input  logic en,
    output real  vout,
    output real  i_la,
    output real  i_phase1,
    output real  i_phase2,
    output real  v_sw1,
    output real  v_sw2,
    output real  visns,
    output logic cm,
    output logic lt,
    output logic duty,
    output logic c1,
    output logic c2
);

  real i_l1, i_l2, alloc_rise, alloc_fall;
  logic float1, float2, c1_logic, c2_logic;

  initial begin
    alloc_rise = ht_params::get("al_delay_rise");
    alloc_fall = ht_params::get("al_delay_fall");
  end

  // linear path
  ht_linear_amplifier la (
      .tick   (tick),
      .venv   (venv),
      .vout   (vout),
      .vsw_sum(v_sw1 + v_sw2),
      .i_la   (i_la)
  );

  // hysteretic control
  ht_replica_sensor rsense (
      .tick (tick),
      .i_la (i_la),
      .visns(visns)
  );

  ht_window_comparator wcmp (
      .tick (tick),
      .visns(visns),
      .cm   (cm)
  );

  ht_phase_comparator pcmp_lt (
      .tick    (tick),
      .i_phase1(i_phase1),
      .i_phase2(i_phase2),
      .lt      (lt)
  );

  ht_duty_comparator pcmp_duty (
      .tick(tick),
      .vout(vout),
      .cmh (cm),
      .duty(duty)
  );

  // allocator rtl and its cell delay
  alloc allocator (
      .cm  (cm),
      .lt  (lt),
      .duty(duty),
      .en  (en),
      .c1  (c1_logic),
      .c2  (c2_logic)
  );

  ht_delay alloc_delay1 (
      .tick(tick),
      .d   (c1_logic),
      .rise(alloc_rise),
      .fall(alloc_fall),
      .q   (c1)
  );

  ht_delay alloc_delay2 (
      .tick(tick),
      .d   (c2_logic),
      .rise(alloc_rise),
      .fall(alloc_fall),
      .q   (c2)
  );

  // phases
  ht_stage stage1 (
      .tick    (tick),
      .c       (c1),
      .en      (en),
      .i_l     (i_l1),
      .vout    (vout),
      .v_sw    (v_sw1),
      .floating(float1)
  );

  ht_stage stage2 (
      .tick    (tick),
      .c       (c2),
      .en      (en),
      .i_l     (i_l2),
      .vout    (vout),
      .v_sw    (v_sw2),
      .floating(float2)
  );

  ht_phase_inductor inductor1 (
      .tick    (tick),
      .v_sw    (v_sw1),
      .vout    (vout),
      .floating(float1),
      .i_l     (i_l1),
      .i_out   (i_phase1)
  );

  ht_phase_inductor inductor2 (
      .tick    (tick),
      .v_sw    (v_sw2),
      .vout    (vout),
      .floating(float2),
      .i_l     (i_l2),
      .i_out   (i_phase2)
  );

  // output node
  ht_load load (
      .tick(tick),
      .i_in(i_la + i_phase1 + i_phase2),
      .vout(vout)
  );

endmodule
