// Binary search of the oscillator bank code with ctrl held at vmid.
// Each trial sets a code, lets it settle for 16 cycles and counts fb edges over 1024 reference
// cycles. A code that counts at least 1024 is kept, since a higher code runs slower, so after
// three trials we hold c, the highest code counting at least 1024, and the count of c + 1. We
// then keep whichever of the two lies nearer 1024 (c on a tie), counting code 0 once more when
// the search never tried it. A count during which fb stalled says nothing about the code, so
// that trial is counted again.

`timescale 1ns/1ps

module bank_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] fb_count,
  input  logic        stalled,
  output logic [2:0]  code,
  output logic        done,
  output logic [2:0]  result
);

  localparam int SETTLE_CYCLES = 16;
  localparam int COUNT_CYCLES = 1024;
  localparam int CHECK_CYCLES = 16;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT,
    CHECK
  } state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [11:0] mark;
  logic [1:0]  bit_index;
  logic [2:0]  best;
  logic        extra_count;
  logic        disturbed;

  // Counts of the bracketing pair
  logic [11:0] low_count, high_count;
  logic        low_valid, high_valid;

  logic [11:0] count;
  logic        fast;
  logic [2:0]  kept;

  // Once a count is over, mark holds it
  assign count    = fb_count - mark;
  assign fast     = mark >= 12'(COUNT_CYCLES);
  assign kept     = fast ? code : best;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      mark        <= '0;
      bit_index   <= '0;
      best        <= '0;
      extra_count <= 1'b0;
      disturbed   <= 1'b0;
      low_count   <= '0;
      high_count  <= '0;
      low_valid   <= 1'b0;
      high_valid  <= 1'b0;
      code        <= '0;
      done        <= 1'b0;
      result      <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        state       <= SETTLE;
        timer       <= '0;
        bit_index   <= 2'd2;
        best        <= '0;
        extra_count <= 1'b0;
        low_valid   <= 1'b0;
        high_valid  <= 1'b0;
        code        <= 3'b100;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            timer <= timer + 10'd1;
            if (timer == 10'(SETTLE_CYCLES - 1)) begin
              state     <= COUNT;
              timer     <= '0;
              mark      <= fb_count;
              disturbed <= 1'b0;
            end
          end

          COUNT: begin
            timer <= timer + 10'd1;
            if (stalled)
              disturbed <= 1'b1;
            if (timer == 10'(COUNT_CYCLES - 1)) begin
              state <= CHECK;
              timer <= '0;
              mark  <= count;
            end
          end

          // The stall flag lags fb by about 11 cycles, so we watch it a little longer before
          // trusting the count
          CHECK: begin
            timer <= timer + 10'd1;
            if (stalled)
              disturbed <= 1'b1;
            if (timer == 10'(CHECK_CYCLES - 1)) begin
              timer <= '0;

              if (disturbed || stalled) begin
                state <= SETTLE;
              end else if (extra_count) begin
                // Code 0 counted last
                state  <= IDLE;
                done   <= 1'b1;
                result <= fast ? nearer(3'd0, mark, high_count) : 3'd0;
              end else begin
                if (fast) begin
                  low_count <= mark;
                  low_valid <= 1'b1;
                end else begin
                  high_count <= mark;
                  high_valid <= 1'b1;
                end
                best <= kept;

                if (bit_index != 0) begin
                  bit_index <= bit_index - 2'd1;
                  code      <= kept | (3'b001 << (bit_index - 2'd1));
                  state     <= SETTLE;
                end else if (fast && !high_valid) begin
                  // Every trial counted fast
                  state  <= IDLE;
                  done   <= 1'b1;
                  result <= 3'd7;
                end else if (!fast && !low_valid) begin
                  // No trial counted fast, and code 0 was never tried
                  extra_count <= 1'b1;
                  code        <= 3'd0;
                  state       <= SETTLE;
                end else begin
                  state  <= IDLE;
                  done   <= 1'b1;
                  result <= nearer(kept, fast ? mark : low_count, fast ? high_count : mark);
                end
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Nearer of c and c + 1, c on a tie
  // c counts at least 1024 and c + 1 fewer, so comparing their distances from 1024 comes down
  // to comparing the sum of the two counts with 2048.
  function automatic logic [2:0] nearer(input logic [2:0] low_code, input logic [11:0] low,
                                        input logic [11:0] high);
    return ({1'b0, low} + {1'b0, high} <= 13'(2 * COUNT_CYCLES)) ? low_code : low_code + 3'd1;
  endfunction

endmodule
