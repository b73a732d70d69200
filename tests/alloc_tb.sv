`timescale 1ns / 1ps

module alloc_tb;

  localparam realtime HALF = 10ns;
  localparam realtime SETTLE = 1ns;

  logic cm = 1'b0;
  logic lt = 1'b1;
  logic duty = 1'b0;
  logic en = 1'b0;
  logic c1;
  logic c2;

  int failures = 0;
  int checks = 0;
  int edge_hits[2][2][2];  // [rising][duty][lt]

  // the registers as the tb sees them: phase 1 named by 1
  logic lead_one = 1'b1;
  logic keep_one = 1'b1;
  logic lead_loaded = 1'b0;
  logic keep_loaded = 1'b0;

  alloc dut (
      .cm  (cm),
      .lt  (lt),
      .duty(duty),
      .en  (en),
      .c1  (c1),
      .c2  (c2)
  );

  // paper's flowchart at a cm edge, returns {c2, c1}
  function automatic logic [1:0] flowchart(logic rising, logic over_half, logic one_lower);
    if (rising) return over_half ? 2'b11 : (one_lower ? 2'b01 : 2'b10);
    else return over_half ? (one_lower ? 2'b01 : 2'b10) : 2'b00;
  endfunction

  // level rule between edges
  function automatic logic [1:0] level_rule();
    if (!en) return 2'b00;
    if (duty) return cm ? 2'b11 : (keep_one ? 2'b01 : 2'b10);
    return cm ? (lead_one ? 2'b01 : 2'b10) : 2'b00;
  endfunction

  task automatic check(logic [1:0] expected, string what);
    checks++;
    if ({c2, c1} !== expected) begin
      failures++;
      if (failures <= 20)
        $display("fail at %0t: %s, cm=%b lt=%b duty=%b en=%b, c2c1=%b%b, expected %b", $realtime,
                 what, cm, lt, duty, en, c2, c1, expected);
    end
  endtask

  task automatic cm_edge(logic value);
    logic [1:0] expected;
    logic uses_register;
    cm = value;
    #SETTLE;
    uses_register = value ? !duty : duty;
    if (!en) begin
      expected = 2'b00;
    end else if (uses_register && !(value ? lead_loaded : keep_loaded)) begin
      // first edge after enable uses the cleared register
      expected = level_rule();
    end else begin
      expected = flowchart(value, duty, lt);
      edge_hits[value][duty][lt]++;
    end
    check(expected, value ? "rising cm" : "falling cm");
    if (en) begin
      if (value) begin
        keep_one = lt;
        keep_loaded = 1'b1;
      end else begin
        lead_one = lt;
        lead_loaded = 1'b1;
      end
    end
  endtask

  task automatic set_duty(logic value);
    duty = value;
    #SETTLE;
    check(level_rule(), value ? "duty rising" : "duty falling");
  endtask

  task automatic set_en(logic value);
    en = value;
    if (!value) begin
      lead_one = 1'b1;
      keep_one = 1'b1;
      lead_loaded = 1'b0;
      keep_loaded = 1'b0;
    end
    #SETTLE;
    check(level_rule(), value ? "en release" : "en low");
  endtask

  // lt may move only where both phases differ in state, so it is held over every
  // interval whose end edge uses the register loaded at its start
  task automatic interval(logic next_duty, logic flip_lt);
    logic lt_free;
    #(HALF / 4 - SETTLE);
    if (next_duty != duty) set_duty(next_duty);
    else #SETTLE;
    lt_free = cm ? !duty : duty;
    #(HALF / 2 - SETTLE);
    if (lt_free && flip_lt) begin
      lt = !lt;
      #SETTLE;
      check(level_rule(), "lt between edges");
    end else #SETTLE;
    #(HALF / 4 - SETTLE);
    cm_edge(!cm);
  endtask

  task automatic run_cycles(int count, logic over_half);
    for (int i = 0; i < count; i++) interval(over_half, 1'($urandom_range(1)));
  endtask

  initial begin
    int seed;
    seed = 7;
    void'($urandom(seed));

    // reset
    #(HALF);
    set_en(1'b0);
    set_en(1'b1);

    // both duty ranges with lt in both orders
    run_cycles(64, 1'b0);
    run_cycles(64, 1'b1);
    run_cycles(64, 1'b0);

    // cm held high across the release of en, duty low then high
    for (int d = 0; d < 2; d++) begin
      if (cm) cm_edge(1'b0);
      set_en(1'b0);
      set_duty(1'(d));
      lt = 1'b0;
      cm_edge(1'b1);
      #(HALF);
      set_en(1'b1);
      checks++;
      if (!(c1 || c2)) begin
        failures++;
        $display("fail at %0t: no phase on after en release with cm high", $realtime);
      end
      #(HALF);
      run_cycles(8, 1'(d));
    end

    // duty rising while cm is held high
    if (!cm) cm_edge(1'b1);
    set_duty(1'b0);
    #(HALF);
    set_duty(1'b1);
    #(HALF);
    cm_edge(1'b0);
    run_cycles(4, 1'b1);

    // duty falling while cm is held low
    if (cm) cm_edge(1'b0);
    set_duty(1'b1);
    #(HALF);
    set_duty(1'b0);
    #(HALF);
    cm_edge(1'b1);
    run_cycles(4, 1'b0);

    // en low while cm toggles
    set_en(1'b0);
    for (int i = 0; i < 32; i++) begin
      lt = 1'($urandom_range(1));
      duty = 1'($urandom_range(1));
      cm_edge(!cm);
      #(HALF - SETTLE);
    end
    if (cm) cm_edge(1'b0);
    set_duty(1'b0);
    set_en(1'b1);
    run_cycles(16, 1'b0);

    // random duty changes between edges
    for (int i = 0; i < 2000; i++) interval(1'($urandom_range(1)), 1'($urandom_range(1)));

    for (int r = 0; r < 2; r++)
      for (int d = 0; d < 2; d++)
        for (int l = 0; l < 2; l++) begin
          checks++;
          if (edge_hits[r][d][l] == 0) begin
            failures++;
            $display("fail: no %s cm edge with duty=%0d lt=%0d", r != 0 ? "rising" : "falling", d, l);
          end
        end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (checks == 0) $fatal(1, "nothing was checked");
    $finish;
  end

endmodule
