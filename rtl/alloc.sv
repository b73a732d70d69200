`timescale 1ns / 1ps

module alloc (
    input  logic cm,
    input  logic lt,
    input  logic duty,
    input  logic en,
    output logic c1,
    output logic c2
);

  localparam logic PHASE1 = 1'b0;
  localparam logic PHASE2 = 1'b1;

  logic lower;
  logic lead;
  logic keep;

  // lt high means I1 < I2
  assign lower = lt ? PHASE1 : PHASE2;

  // phase choice
  always_ff @(negedge cm or negedge en)
    if (!en) lead <= PHASE1;
    else lead <= lower;

  always_ff @(posedge cm or negedge en)
    if (!en) keep <= PHASE1;
    else keep <= lower;

  // level decode, so a change of duty or en between cm edges acts at once
  always_comb begin
    c1 = 1'b0;
    c2 = 1'b0;
    if (en) begin
      if (duty) begin
        c1 = cm || keep == PHASE1;
        c2 = cm || keep == PHASE2;
      end else begin
        c1 = cm && lead == PHASE1;
        c2 = cm && lead == PHASE2;
      end
    end
  end

endmodule
