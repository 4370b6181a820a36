// Frequency lock detector comparing fb with the reference.
// fb edges are counted in the fb domain with a Gray counter, which is sampled on the falling
// edge of refclk, 4 ns from any fb edge in lock, so every window of 256 reference cycles reads
// the same count however the MASH moves fb. Lock is declared after 8 windows that each count
// exactly 256, and from then on the window errors are summed without clearing, so loss of lock
// is declared once the sum reaches +2 or -2, even for a steady error below one count a window.
// A count that stands still for 8 reference cycles flags fb as stalled.

`timescale 1ns/1ps

module lock_detector (
  input  logic               refclk,
  input  logic               fb,
  input  logic               rst_n,
  input  logic               fb_rst_n,
  input  logic               run,
  input  logic               clear,
  output logic [11:0]        fb_count,
  output logic               window_done,
  output logic signed [12:0] window_difference,
  output logic               locked,
  output logic               loss,
  output logic               stalled
);

  localparam int WINDOW = 256;
  localparam int LOCK_WINDOWS = 8;
  localparam int STALL_CYCLES = 8;

  // fb edge counter
  logic [11:0] fb_binary;
  logic [11:0] fb_gray;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 12'd1;
      fb_gray   <= (fb_binary + 12'd1) ^ ((fb_binary + 12'd1) >> 1);
    end
  end

  // Window sampling on the falling reference edge
  // The first stage can go metastable while fb and refclk are apart, and the Gray code keeps
  // the count within one edge whichever way it settles.
  logic [11:0] gray_meta, gray_sync;

  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  logic [11:0] sample_binary;

  for (genvar i = 0; i < 12; i++) begin : gray_to_binary
    assign sample_binary[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)
      fb_count <= '0;
    else
      fb_count <= sample_binary;
  end

  // Stall watch
  // A running fb is never slower than about 90 MHz, so the sampled count moves at least every
  // second cycle, and its two low bits are enough to see it move.
  logic [1:0] count_last;
  logic [2:0] quiet;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      count_last <= '0;
      quiet      <= '0;
      stalled    <= 1'b0;
    end else begin
      count_last <= fb_count[1:0];
      if (fb_count[1:0] != count_last) begin
        quiet   <= '0;
        stalled <= 1'b0;
      end else if (quiet == 3'(STALL_CYCLES - 1)) begin
        stalled <= 1'b1;
      end else begin
        quiet <= quiet + 3'd1;
      end
    end
  end

  // Windows
  logic [7:0]         window_timer;
  logic [11:0]        window_mark;
  logic [2:0]         good_windows;
  logic signed [13:0] error_sum;

  logic [11:0]        window_count;
  logic signed [12:0] difference;
  logic signed [13:0] error_next;

  assign window_count = fb_count - window_mark;
  assign difference   = $signed({1'b0, window_count}) - 13'sd256;
  assign error_next   = error_sum + 14'(difference);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer      <= '0;
      window_mark       <= '0;
      good_windows      <= '0;
      error_sum         <= '0;
      locked            <= 1'b0;
      loss              <= 1'b0;
      window_done       <= 1'b0;
      window_difference <= '0;
    end else if (!run || clear) begin
      window_timer      <= '0;
      window_mark       <= fb_count;
      good_windows      <= '0;
      error_sum         <= '0;
      locked            <= 1'b0;
      loss              <= 1'b0;
      window_done       <= 1'b0;
      window_difference <= '0;
    end else begin
      window_timer <= window_timer + 8'd1;
      loss         <= 1'b0;
      window_done  <= 1'b0;

      if (window_timer == 8'(WINDOW - 1)) begin
        window_mark       <= fb_count;
        window_done       <= 1'b1;
        window_difference <= difference;

        if (!locked) begin
          if (difference == 0) begin
            if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
              locked    <= 1'b1;
              error_sum <= '0;
            end else begin
              good_windows <= good_windows + 3'd1;
            end
          end else begin
            good_windows <= '0;
          end
        end else if (error_next >= 2 || error_next <= -2) begin
          locked       <= 1'b0;
          loss         <= 1'b1;
          good_windows <= '0;
          error_sum    <= '0;
        end else begin
          error_sum <= error_next;
        end
      end
    end
  end

endmodule
