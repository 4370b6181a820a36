// mash2 on the divider output, for ngspice d_cosim

`timescale 1ns/1ps

`ifndef KENTRI_INTEGER
`define KENTRI_INTEGER 14
`endif
`ifndef KENTRI_FRACTION
`define KENTRI_FRACTION 0
`endif

module mash2_loop (
  input  logic fb,
  output logic sel0,
  output logic sel1,
  output logic sel2
);

  // KENTRI_FRACTION is the 24-bit word, for example 15602811 for 0.93
  localparam logic [4:0]  INTEGER_PART = 5'(`KENTRI_INTEGER);
  localparam logic [23:0] FRACTION     = 24'(`KENTRI_FRACTION);
  localparam int          RESET_EDGES  = 4;

  logic       rst_n;
  logic [2:0] edges = '0;
  logic [2:0] sel;

  // Start-up reset
  // Drive the reset low one delta after time zero, so that the flops see a
  // falling edge and sel is known before the first fb edge.
  initial begin
    $display("mash2_loop: integer %0d, fraction %0d (N = %.8f)", INTEGER_PART, FRACTION,
             INTEGER_PART + FRACTION / 16777216.0);
    #0 rst_n = 1'b0;
  end

  always @(posedge fb) begin
    if (edges != 3'(RESET_EDGES))
      edges <= edges + 3'd1;
    else
      rst_n <= 1'b1;
  end

  mash2 modulator (
    .clk          (fb),
    .rst_n        (rst_n),
    .enable       (1'b1),
    .integer_part (INTEGER_PART),
    .fraction     (FRACTION),
    .sel          (sel)
  );

  assign {sel2, sel1, sel0} = sel;

endmodule
