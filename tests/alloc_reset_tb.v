`timescale 1ns / 1ps

module alloc_reset_tb;

  reg cm, lt, duty, en;
  wire c1, c2;
  integer unknown_outputs;
  integer samples;
  integer i;

  alloc dut (
      .cm  (cm),
      .lt  (lt),
      .duty(duty),
      .en  (en),
      .c1  (c1),
      .c2  (c2)
  );

  task sample;
    begin
      #1;
      samples = samples + 1;
      if (^{c2, c1} === 1'bx) begin
        unknown_outputs = unknown_outputs + 1;
        if (unknown_outputs <= 10)
          $display("unknown at %0t: cm=%b lt=%b duty=%b en=%b c2c1=%b%b", $realtime, cm, lt, duty,
                   en, c2, c1);
      end
    end
  endtask

  initial begin
    unknown_outputs = 0;
    samples = 0;

    // power-up: everything unknown, registers too
    cm = 1'bx;
    lt = 1'bx;
    duty = 1'bx;
    en = 1'bx;
    #10;

    // reset with the other inputs still unknown
    en = 1'b0;
    sample;
    #10;
    cm = 1'b1;
    sample;
    cm = 1'b0;
    sample;
    cm = 1'bx;
    sample;

    // inputs settle, then en is released
    cm = 1'b0;
    lt = 1'b0;
    duty = 1'b0;
    sample;
    en = 1'b1;
    sample;

    // every level of duty and lt across cm edges
    for (i = 0; i < 64; i = i + 1) begin
      #4;
      duty = i[3];
      sample;
      #4;
      lt = i[2] ^ i[0];
      sample;
      #2;
      cm = ~cm;
      sample;
    end

    // release with cm held high
    en = 1'b0;
    cm = 1'b1;
    lt = 1'bx;
    sample;
    lt = 1'b1;
    en = 1'b1;
    sample;
    duty = 1'b1;
    sample;

    $display("unknown_outputs = %0d", unknown_outputs);
    if (samples == 0) begin
      $display("no output was sampled");
      $fatal(1);
    end
    $finish(0);
  end

endmodule
