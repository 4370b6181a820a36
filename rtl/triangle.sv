// Spread triangle on the divider output.
// With spread on, the divider word ramps from one LSB below the loaded word down by the step
// once per fb cycle for 2000 cycles, then back up for 2000, and the MASH takes its integer part
// and fraction. During the bank search the word is held at the triangle's centre, and on release
// the ramp carries on down from there. With spread off the loaded word passes straight through.

`timescale 1ns/1ps

module triangle (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        update,
  input  logic        fresh,
  input  logic        spread_on,
  input  logic        hold,
  input  logic [28:0] word,
  input  logic [28:0] centre,
  input  logic [15:0] step,
  output logic [4:0]  integer_part,
  output logic [23:0] fraction
);

  localparam logic [28:0] WORD_RESET = {5'd14, 24'd0};
  localparam int HALF_PERIOD = 2000;

  logic [28:0] position;
  logic [10:0] count;
  logic        falling;
  logic        running;
  logic        ramp;

  // A strobe that only carries other settings must not stall the ramp
  assign ramp = running && !(update && (fresh || hold || !spread_on));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= WORD_RESET;
      count    <= '0;
      falling  <= 1'b1;
      running  <= 1'b0;
    end else begin
      if (update)
        running <= spread_on && !hold;

      if (update && !spread_on) begin
        position <= word;
      end else if (update && hold) begin
        position <= centre;
        count    <= 11'(HALF_PERIOD / 2);
        falling  <= 1'b1;
      end else if (update && fresh) begin
        position <= word - 29'd1;
        count    <= '0;
        falling  <= 1'b1;
      end else if (ramp) begin
        position <= falling ? position - 29'(step) : position + 29'(step);
        if (count == 11'(HALF_PERIOD - 1)) begin
          count   <= '0;
          falling <= !falling;
        end else begin
          count <= count + 11'd1;
        end
      end
    end
  end

  assign integer_part = position[28:24];
  assign fraction     = position[23:0];

endmodule
