// Serial trim register of one channel, with a code register loaded on strobe.
module trim_reg (
  input  logic rst_n,
  input  logic sck,
  input  logic sdi,
  input  logic strobe,
  output logic sdo,
  output logic t0,
  output logic t1,
  output logic t2
);

  localparam logic [2:0] ResetCode = 3'd4;

  logic [2:0] shift_q;
  logic [2:0] code_q;
  logic       sdo_q;

  // shift register, most significant bit first, held during strobe
  always_ff @(posedge sck or negedge rst_n) begin
    if (!rst_n) begin
      shift_q <= ResetCode;
    end else if (!strobe) begin
      shift_q <= {shift_q[1:0], sdi};
    end
  end

  // code register
  always_ff @(posedge sck or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= ResetCode;
    end else if (strobe) begin
      code_q <= shift_q;
    end
  end

  // Retime sdo on the falling edge, so that the next channel of a chain has half a period of hold
  // margin against the skew of sck between channels.
  always_ff @(negedge sck or negedge rst_n) begin
    if (!rst_n) begin
      sdo_q <= ResetCode[2];
    end else begin
      sdo_q <= shift_q[2];
    end
  end

  assign sdo = sdo_q;
  assign t0  = code_q[0];
  assign t1  = code_q[1];
  assign t2  = code_q[2];

endmodule
