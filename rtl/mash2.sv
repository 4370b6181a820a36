// MASH 1-1 sigma-delta modulator for the multi-modulus divider.
// Two 24-bit accumulators are cascaded, the second one summing the first one's
// residue, and their carries combine as c1 + c2 - c2 delayed by a cycle. The
// divider modulus is N = integer_part + that sum, from integer_part - 1 to
// integer_part + 2, and sel = N - 12 is registered on the rising edge of fb.
// With enable low the accumulators are held at zero and sel follows the
// integer part alone.

`timescale 1ns/1ps

module mash2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  integer_part,
  input  logic [23:0] fraction,
  output logic [2:0]  sel
);

  // Reset to sel = 2 (N = 14), the integer-N modulus with spread off.
  localparam logic [2:0] SEL_RESET = 3'd2;

  // The divider accepts N = 12 to 16 only, so sel is saturated to 0 to 4.
  // With integer_part 13 the modulator never needs more than N = 15.
  localparam int SEL_MAX = 4;

  logic [23:0] accumulator1, accumulator2;
  logic        carry2_delayed;

  logic [23:0] sum1, sum2;
  logic        carry1, carry2;

  // Cascade
  assign {carry1, sum1} = {1'b0, accumulator1} + {1'b0, fraction};
  assign {carry2, sum2} = {1'b0, accumulator2} + {1'b0, sum1};

  // Next modulus
  logic signed [7:0] step;
  logic signed [7:0] offset;
  logic [2:0]        sel_next;

  always_comb begin
    step   = enable ? ($signed({7'd0, carry1}) + $signed({7'd0, carry2})
                       - $signed({7'd0, carry2_delayed}))
                    : 8'sd0;
    offset = $signed({3'd0, integer_part}) - 8'sd12 + step;

    if (offset < 0)
      sel_next = 3'd0;
    else if (offset > SEL_MAX)
      sel_next = 3'(SEL_MAX);
    else
      sel_next = 3'(offset);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator1   <= '0;
      accumulator2   <= '0;
      carry2_delayed <= 1'b0;
      sel            <= SEL_RESET;
    end else if (!enable) begin
      accumulator1   <= '0;
      accumulator2   <= '0;
      carry2_delayed <= 1'b0;
      sel            <= sel_next;
    end else begin
      accumulator1   <= sum1;
      accumulator2   <= sum2;
      carry2_delayed <= carry2;
      sel            <= sel_next;
    end
  end

endmodule
