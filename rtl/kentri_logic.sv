// Kentri logic top level.
// The registers, sequencer, bank search and lock detector run on refclk, while the triangle, the
// MASH, the V_B pin and the reference watchdog run on fb. Settings reach the fb domain as one
// bundle through a toggle handshake, so the divider word, the spread mode and the pin all change
// together at one fb edge. The watchdog counts fb cycles without a refclk edge, and while the
// reference is missing it asserts cal and the pin from the fb side alone.

`timescale 1ns/1ps

module kentri_logic (
  input  logic       refclk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       cal,
  output logic [2:0] bank,
  output logic       fallback,
  output logic [2:0] sel
);

  localparam logic [28:0] WORD_RESET = {5'd14, 24'd0};
  localparam logic [15:0] STEP_RESET = 16'd587;
  localparam logic [28:0] CENTRE_RESET = WORD_RESET - 29'd1 - 29'(1000 * 587);

  // The two synchroniser stages and the change detector take three of the 16 fb cycles
  localparam int QUIET_LIMIT = 13;

  // Reset synchronisers
  logic [1:0] reset_ref_chain, reset_fb_chain;
  logic       ref_rst_n, fb_rst_n;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)
      reset_ref_chain <= '0;
    else
      reset_ref_chain <= {reset_ref_chain[0], 1'b1};
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      reset_fb_chain <= '0;
    else
      reset_fb_chain <= {reset_fb_chain[0], 1'b1};
  end

  assign ref_rst_n = reset_ref_chain[1];
  assign fb_rst_n  = reset_fb_chain[1];

  // Reference domain
  logic               enable, spread_on, fallback_bit, bank_manual, restart;
  logic               word_loaded, spread_changed;
  logic [2:0]         manual_code;
  logic [28:0]        word, word_centre;
  logic [15:0]        step;

  logic               search_start, search_done;
  logic [2:0]         search_code, search_result;
  logic [11:0]        fb_count;
  logic               detector_run, detector_clear, window_done, detector_locked, lock_loss;
  logic               fb_stalled;
  logic signed [12:0] window_difference;

  logic               sequencer_cal, hold_centre, locked, lock_lost;
  logic               calibration_failed, calibration_done, ref_lost_sticky;
  logic               reference_returned;
  logic               ref_missing;

  registers register_file (
    .clk                (refclk),
    .rst_n              (ref_rst_n),
    .address            (reg_addr),
    .write_data         (reg_wdata),
    .write              (reg_write),
    .read_data          (reg_rdata),
    .locked             (locked && !ref_missing),
    .lock_lost          (lock_lost),
    .calibration_failed (calibration_failed),
    .calibration_done   (calibration_done),
    .ref_lost           (ref_lost_sticky || ref_missing),
    .code               (bank),
    .enable             (enable),
    .spread_on          (spread_on),
    .fallback           (fallback_bit),
    .bank_manual        (bank_manual),
    .manual_code        (manual_code),
    .restart            (restart),
    .word_loaded        (word_loaded),
    .spread_changed     (spread_changed),
    .word               (word),
    .word_centre        (word_centre),
    .step               (step)
  );

  sequencer control (
    .clk                (refclk),
    .rst_n              (ref_rst_n),
    .enable             (enable),
    .bank_manual        (bank_manual),
    .manual_code        (manual_code),
    .restart            (restart),
    .word_loaded        (word_loaded),
    .ratio_changed      (word_loaded || spread_changed),
    .reference_returned (reference_returned),
    .search_start       (search_start),
    .search_code        (search_code),
    .search_done        (search_done),
    .search_result      (search_result),
    .detector_run       (detector_run),
    .detector_clear     (detector_clear),
    .window_done        (window_done),
    .window_difference  (window_difference),
    .detector_locked    (detector_locked),
    .lock_loss          (lock_loss),
    .fb_stalled         (fb_stalled),
    .en                 (en),
    .cal                (sequencer_cal),
    .bank               (bank),
    .hold_centre        (hold_centre),
    .locked             (locked),
    .lock_lost          (lock_lost),
    .calibration_failed (calibration_failed),
    .calibration_done   (calibration_done),
    .ref_lost           (ref_lost_sticky)
  );

  bank_search search (
    .clk      (refclk),
    .rst_n    (ref_rst_n),
    .start    (search_start),
    .fb_count (fb_count),
    .stalled  (fb_stalled),
    .code     (search_code),
    .done     (search_done),
    .result   (search_result)
  );

  lock_detector detector (
    .refclk            (refclk),
    .fb                (fb),
    .rst_n             (ref_rst_n),
    .fb_rst_n          (fb_rst_n),
    .run               (detector_run),
    .clear             (detector_clear),
    .fb_count          (fb_count),
    .window_done       (window_done),
    .window_difference (window_difference),
    .locked            (detector_locked),
    .loss              (lock_loss),
    .stalled           (fb_stalled)
  );

  // Settings bundle, reference side
  // A new bundle is only sent once the previous one has been acknowledged, and it stays
  // unchanged until then, so the fb side always captures settled data.
  localparam int BUNDLE_WIDTH = 2 * 29 + 16 + 5;

  logic [BUNDLE_WIDTH-1:0] bundle_next, bundle_sent;
  logic                    word_version;
  logic                    request, acknowledge_meta, acknowledge_sync;
  logic                    acknowledge;

  assign bundle_next = {word, word_centre, step, spread_on, hold_centre, fallback_bit, locked,
                        word_version};

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      word_version     <= 1'b0;
      bundle_sent      <= {WORD_RESET, CENTRE_RESET, STEP_RESET, 5'b00000};
      request          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      if (word_loaded)
        word_version <= !word_version;

      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;

      if (request == acknowledge_sync && bundle_next != bundle_sent) begin
        bundle_sent <= bundle_next;
        request     <= !request;
      end
    end
  end

  // Settings bundle, fb side
  logic                    request_meta, request_sync;
  logic [BUNDLE_WIDTH-1:0] bundle;
  logic                    strobe, update, fresh;

  logic [28:0] fb_word, fb_centre;
  logic [15:0] fb_step;
  logic        fb_spread_on, fb_hold, fb_fallback, fb_locked, fb_word_version;

  assign {fb_word, fb_centre, fb_step, fb_spread_on, fb_hold, fb_fallback, fb_locked,
          fb_word_version} = bundle;

  assign strobe = request_sync != acknowledge;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      acknowledge  <= 1'b0;
      bundle       <= {WORD_RESET, CENTRE_RESET, STEP_RESET, 5'b00000};
      update       <= 1'b0;
      fresh        <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      update       <= strobe;
      fresh        <= 1'b0;
      if (strobe) begin
        acknowledge <= request_sync;
        bundle      <= bundle_sent;
        fresh       <= bundle_sent[0] != fb_word_version || bundle_sent[4] != fb_spread_on;
      end
    end
  end

  // Spread and modulus
  logic [4:0]  integer_part;
  logic [23:0] fraction;

  triangle spread (
    .clk          (fb),
    .rst_n        (fb_rst_n),
    .update       (update),
    .fresh        (fresh),
    .spread_on    (fb_spread_on),
    .hold         (fb_hold),
    .word         (fb_word),
    .centre       (fb_centre),
    .step         (fb_step),
    .integer_part (integer_part),
    .fraction     (fraction)
  );

  // An integer word with spread off runs the MASH idle, with its accumulators cleared, so that
  // the residue the triangle left behind cannot keep dithering the divider.
  logic mash_enable;

  assign mash_enable = fb_spread_on || fraction != '0;

  mash2 modulator (
    .clk          (fb),
    .rst_n        (fb_rst_n),
    .enable       (mash_enable),
    .integer_part (integer_part),
    .fraction     (fraction),
    .sel          (sel)
  );

  // Reference watchdog
  logic [1:0] reference_count;
  logic [1:0] count_meta, count_sync, count_last;
  logic       reference_edge;
  logic [3:0] quiet, quiet_next;
  logic       missing_next;
  logic       seen_meta, seen_sync;
  logic       missing_meta, missing_seen, missing_last;

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      reference_count <= '0;
    else
      reference_count <= {reference_count[0], !reference_count[1]};
  end

  // We send a 2-bit Gray count rather than a toggle. With fb dithered across the refclk edge,
  // two fb samples can lie two reference edges apart, and a toggle reads that as no edge.
  assign reference_edge = count_sync != count_last;
  assign quiet_next     = reference_edge ? 4'd0
                        : (quiet == 4'(QUIET_LIMIT)) ? quiet : quiet + 4'd1;

  // The flag only drops once the reference side has seen it, so no loss goes unreported
  assign missing_next = (quiet_next == 4'(QUIET_LIMIT))
                     || (ref_missing && !(reference_edge && seen_sync));

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count_meta  <= '0;
      count_sync  <= '0;
      count_last  <= '0;
      quiet       <= '0;
      ref_missing <= 1'b0;
      seen_meta   <= 1'b0;
      seen_sync   <= 1'b0;
      fallback    <= 1'b0;
    end else begin
      count_meta  <= reference_count;
      count_sync  <= count_meta;
      count_last  <= count_sync;
      quiet       <= quiet_next;
      ref_missing <= missing_next;
      seen_meta   <= missing_seen;
      seen_sync   <= seen_meta;
      fallback    <= fb_fallback || (fb_spread_on && fb_locked) || missing_next;
    end
  end

  // Reference side of the watchdog
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      missing_meta <= 1'b0;
      missing_seen <= 1'b0;
      missing_last <= 1'b0;
    end else begin
      missing_meta <= ref_missing;
      missing_seen <= missing_meta;
      missing_last <= missing_seen;
    end
  end

  assign reference_returned = missing_seen && !missing_last;

  assign cal = sequencer_cal || ref_missing;

endmodule
