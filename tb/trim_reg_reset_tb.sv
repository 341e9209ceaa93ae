`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam int HalfCycle = 10;

  logic       rst_n;
  logic       sck;
  logic       sdi;
  logic       strobe;
  logic [1:0] sdo;
  logic [5:0] code;

  trim_chain #(.Stages(2)) u_chain (.rst_n, .sck, .sdi, .strobe, .sdo, .code);

  int unknown = 0;
  int samples = 0;
  int wrong   = 0;

  task automatic sample(string when);
    logic [7:0] bits;
    bits = {sdo, code};
    samples++;
    for (int i = 0; i < 8; i++) begin
      if ($isunknown(bits[i])) unknown++;
    end
    if ($isunknown(bits)) $display("unknown output %s at %0t: sdo %b code %b", when, $time, sdo, code);
  endtask

  task automatic clock(logic next_sdi, logic next_strobe);
    #(HalfCycle / 2);
    sdi = next_sdi;
    strobe = next_strobe;
    #(HalfCycle / 2);
    sck = 1'b1;
    #(HalfCycle);
    sck = 1'b0;
    #1 sample("after a falling edge");
    #(HalfCycle - 1);
  endtask

  initial begin
    // power-up: every input unknown, then reset with the clock and data still unknown
    rst_n = 1'bx;
    sck = 1'bx;
    sdi = 1'bx;
    strobe = 1'bx;
    #(HalfCycle);
    rst_n = 1'b0;
    #1 sample("at reset, inputs unknown");
    if ({sdo, code} !== {2'b11, 3'd4, 3'd4}) wrong++;
    #(HalfCycle);
    sck = 1'b0;
    #1 sample("at reset, clock low");

    // clocks under reset, data and strobe unknown
    repeat (3) clock(1'bx, 1'bx);
    if ({sdo, code} !== {2'b11, 3'd4, 3'd4}) wrong++;

    // release with the clock at rest, shift codes 3 then 2 in (the first goes furthest), load them
    #(HalfCycle / 2);
    sdi = 1'b0;
    strobe = 1'b0;
    rst_n = 1'b1;
    #1 sample("after release");
    for (int i = 5; i >= 0; i--) clock(1'(6'b011_010 >> i), 1'b0);
    clock(1'b0, 1'b1);
    clock(1'b0, 1'b0);
    if (code !== {3'd3, 3'd2}) wrong++;

    $display("samples = %0d", samples);
    $display("reset_errors = %0d", wrong);
    $display("x_after_reset = %0d", unknown);
    $finish;
  end

endmodule
