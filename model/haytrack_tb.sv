`timescale 1ns / 1ps

// Runs the model on an envelope file (+envelope=FILE: its step in seconds, then one sample a
// line) and writes every +every=N-th step to +out=FILE. EN rises at +en=SECONDS, and the run
// stops at +stop=SECONDS.
module haytrack_tb;

  logic tick = 1'b0;
  logic en = 1'b0;
  real venv;

  real vout, i_la, i_phase1, i_phase2, v_sw1, v_sw2, visns;
  logic cm, lt, duty, c1, c2;

  real envelope[$];
  real envelope_step, dt, en_time, stop_time, now;
  int every, out, steps = 0;

  haytrack_model dut (
      .tick    (tick),
      .venv    (venv),
      .en      (en),
      .vout    (vout),
      .i_la    (i_la),
      .i_phase1(i_phase1),
      .i_phase2(i_phase2),
      .v_sw1   (v_sw1),
      .v_sw2   (v_sw2),
      .visns   (visns),
      .cm      (cm),
      .lt      (lt),
      .duty    (duty),
      .c1      (c1),
      .c2      (c2)
  );

  // envelope at a time, linear between samples and held past the end
  function automatic real envelope_at(real t);
    real position;
    int k;
    position = t / envelope_step;
    k = int'($floor(position));
    if (k < 0) return envelope[0];
    if (k >= envelope.size() - 1) return envelope[envelope.size()-1];
    return envelope[k] + (position - k) * (envelope[k+1] - envelope[k]);
  endfunction

  initial begin
    string path;
    int fd;
    real sample;

    if (!$value$plusargs("envelope=%s", path)) $fatal(1, "no +envelope=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(fd, "%g", envelope_step) != 1 || envelope_step <= 0.0) $fatal(1, "%s: no step on its first line", path);
    while ($fscanf(fd, "%g", sample) == 1) envelope.push_back(sample);
    $fclose(fd);
    if (envelope.size() < 2) $fatal(1, "%s: fewer than two samples", path);

    if (!$value$plusargs("en=%g", en_time)) $fatal(1, "no +en=SECONDS");
    if (!$value$plusargs("stop=%g", stop_time)) $fatal(1, "no +stop=SECONDS");
    if (!$value$plusargs("every=%d", every) || every < 1) every = 1;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot open %s", path);
    $fwrite(out, "time venv vout i_la i_phase1 i_phase2 v_sw1 v_sw2 visns cm lt duty c1 c2\n");

    dt = ht_params::dt();
    venv = envelope_at(0.0);
    forever #(dt * 0.5e9) tick = ~tick;
  end

  // the values present at this edge belong to the time of this step
  always @(posedge tick) begin
    now = steps * dt;
    if (steps % every == 0)
      $fwrite(out, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d %0d %0d %0d %0d\n", now, venv, vout, i_la,
              i_phase1, i_phase2, v_sw1, v_sw2, visns, cm, lt, duty, c1, c2);
    if (now >= stop_time) begin
      $fclose(out);
      $finish;
    end
    steps <= steps + 1;
    venv <= envelope_at(now + dt);
    en <= now + dt >= en_time;
  end

endmodule
