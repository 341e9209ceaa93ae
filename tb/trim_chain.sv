module trim_chain #(
  parameter int Stages = 2
) (
  input  logic                  rst_n,
  input  logic                  sck,
  input  logic                  sdi,
  input  logic                  strobe,
  output logic [Stages-1:0]     sdo,
  output logic [3*Stages-1:0]   code
);

  logic [Stages:0] link;

  assign link[0] = sdi;

  for (genvar k = 0; k < Stages; k++) begin : g_stage
    trim_reg u_reg (
      .rst_n  (rst_n),
      .sck    (sck),
      .sdi    (link[k]),
      .strobe (strobe),
      .sdo    (link[k+1]),
      .t0     (code[3*k]),
      .t1     (code[3*k+1]),
      .t2     (code[3*k+2])
    );
    assign sdo[k] = link[k+1];
  end

endmodule
