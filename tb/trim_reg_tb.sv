`timescale 1ns / 1ps

module trim_reg_tb;

  localparam int Chains    = 3;
  localparam int MaxBits   = 12;
  localparam int HalfCycle = 10;

  // three chains under one sck, strobe and reset
  logic               rst_n;
  logic               sck;
  logic               strobe;
  logic [Chains-1:0]  sdi;
  logic [0:0]         sdo1;
  logic [1:0]         sdo2;
  logic [3:0]         sdo4;
  logic [2:0]         code1;
  logic [5:0]         code2;
  logic [11:0]        code4;

  trim_chain #(.Stages(1)) u_chain1 (.rst_n, .sck, .sdi(sdi[0]), .strobe, .sdo(sdo1), .code(code1));
  trim_chain #(.Stages(2)) u_chain2 (.rst_n, .sck, .sdi(sdi[1]), .strobe, .sdo(sdo2), .code(code2));
  trim_chain #(.Stages(4)) u_chain4 (.rst_n, .sck, .sdi(sdi[2]), .strobe, .sdo(sdo4), .code(code4));

  // Reference model: a chain of n registers is one shift word of 3n bits, and its
  // code word is a copy of it taken on strobe. Stage k holds bits 3k+2 (t2) down to 3k (t0).
  int                 stages [Chains];
  logic [MaxBits-1:0] word   [Chains];
  logic [MaxBits-1:0] copy   [Chains];

  function automatic logic [MaxBits-1:0] reset_word(int n);
    logic [MaxBits-1:0] w;
    w = '0;
    for (int k = 0; k < n; k++) w[3*k+2] = 1'b1;
    return w;
  endfunction

  function automatic logic [MaxBits-1:0] mask(int n);
    return (MaxBits'(1) << (3 * n)) - 1;
  endfunction

  task automatic model_reset();
    for (int c = 0; c < Chains; c++) begin
      word[c] = reset_word(stages[c]);
      copy[c] = reset_word(stages[c]);
    end
  endtask

  task automatic model_clock();
    for (int c = 0; c < Chains; c++) begin
      if (strobe) copy[c] = word[c];
      else word[c] = ((word[c] << 1) | MaxBits'(sdi[c])) & mask(stages[c]);
    end
  endtask

  // comparison
  int failures = 0;
  int checks   = 0;
  logic [7:0] loaded [Chains][4];

  function automatic logic [MaxBits-1:0] dut_code(int c);
    case (c)
      0: return MaxBits'(code1);
      1: return MaxBits'(code2);
      default: return code4;
    endcase
  endfunction

  function automatic logic [3:0] dut_sdo(int c);
    case (c)
      0: return 4'(sdo1);
      1: return 4'(sdo2);
      default: return sdo4;
    endcase
  endfunction

  task automatic compare(string when);
    logic [MaxBits-1:0] got_code;
    logic [3:0]         got_sdo;
    logic [3:0]         want_sdo;
    for (int c = 0; c < Chains; c++) begin
      got_code = dut_code(c) & mask(stages[c]);
      got_sdo  = dut_sdo(c) & 4'((1 << stages[c]) - 1);
      want_sdo = '0;
      for (int k = 0; k < stages[c]; k++) begin
        want_sdo[k] = word[c][3*k+2];
        loaded[c][k][3'(copy[c] >> (3 * k))] = 1'b1;
      end
      checks++;
      if (got_code !== copy[c] || got_sdo !== want_sdo) begin
        failures++;
        if (failures <= 10)
          $display("mismatch %s, chain of %0d at %0t: code %h want %h, sdo %b want %b", when,
                   stages[c], $time, got_code, copy[c], got_sdo, want_sdo);
      end
    end
  endtask

  // stimulus
  int seed;
  int bursts;
  int codes;
  int length;
  int kind;
  logic reset_in_high;

  // Inputs change in the middle of the low phase, away from both edges.
  task automatic cycle(logic next_strobe, logic [Chains-1:0] next_sdi, logic next_rst_n);
    #(HalfCycle / 2);
    strobe = next_strobe;
    sdi    = next_sdi;
    if (!next_rst_n && rst_n) begin
      rst_n = 1'b0;
      model_reset();
      #1 compare("at reset");
    end else if (next_rst_n && !rst_n) begin
      rst_n = 1'b1;
    end
    #(HalfCycle / 2);
    sck = 1'b1;
    if (rst_n) model_clock();
    #(HalfCycle / 2);
    // a reset in the high phase too, where sdo's stage is still holding
    if (reset_in_high) begin
      reset_in_high = 1'b0;
      rst_n = 1'b0;
      model_reset();
      #1 compare("at reset in the high phase");
      #(HalfCycle / 2 - 1);
    end else begin
      #(HalfCycle / 2);
    end
    sck = 1'b0;
    #1 compare("after the falling edge");
  endtask

  initial begin
    stages = '{1, 2, 4};
    for (int c = 0; c < Chains; c++)
      for (int k = 0; k < 4; k++) loaded[c][k] = '0;
    if (!$value$plusargs("seed=%d", seed)) seed = 4242;
    if (!$value$plusargs("bursts=%d", bursts)) bursts = 4000;
    reset_in_high = 1'b0;
    sck = 1'b0;
    strobe = 1'b0;
    sdi = '0;
    rst_n = 1'b1;
    #(HalfCycle / 2);
    rst_n = 1'b0;
    model_reset();
    #1 compare("after the first reset");
    #(HalfCycle / 2);

    for (int b = 0; b < bursts; b++) begin
      kind = $unsigned($random(seed)) % 100;
      if (kind < 55) begin
        // a shift of any length up to past the longest chain
        length = 1 + $unsigned($random(seed)) % (3 * 4 + 4);
        for (int i = 0; i < length; i++) cycle(1'b0, Chains'($random(seed)), 1'b1);
      end else if (kind < 80) begin
        // strobe for one or two cycles
        length = 1 + $unsigned($random(seed)) % 2;
        for (int i = 0; i < length; i++) cycle(1'b1, Chains'($random(seed)), 1'b1);
      end else if (kind < 87) begin
        // reset held for one to three cycles, clocks and strobe running
        length = 1 + $unsigned($random(seed)) % 3;
        for (int i = 0; i < length; i++) cycle(1'($random(seed)), Chains'($random(seed)), 1'b0);
      end else if (kind < 90) begin
        // reset asserted in a high phase
        reset_in_high = 1'b1;
        cycle(1'b0, Chains'($random(seed)), 1'b1);
      end else begin
        // strobe and data both at random
        length = 1 + $unsigned($random(seed)) % 8;
        for (int i = 0; i < length; i++) cycle(1'($random(seed)), Chains'($random(seed)), 1'b1);
      end
    end

    // fewest codes that any channel has held
    codes = 8;
    for (int c = 0; c < Chains; c++)
      for (int k = 0; k < stages[c]; k++)
        if ($countones(loaded[c][k]) < codes) codes = $countones(loaded[c][k]);
    $display("codes_held = %0d", codes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
