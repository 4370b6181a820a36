// Start-up and calibration sequencer on the reference clock.
// After enable we wait for the bias, assert cal and let ctrl settle at vmid before the bank
// search, then release cal and wait for the lock detector. An acquisition that times out steps
// the code once towards the frequency error, and a second timeout holds cal and flags the
// calibration as failed. A loss of lock reacquires from the present code, and a second loss soon
// after the first searches the bank again. A stalled fb is no frequency error, so a stall keeps
// the code and retries, and only a stall as long as the acquisition timeout fails.

`timescale 1ns/1ps

module sequencer (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               enable,
  input  logic               bank_manual,
  input  logic [2:0]         manual_code,
  input  logic               restart,
  input  logic               word_loaded,
  input  logic               ratio_changed,
  input  logic               reference_returned,

  output logic               search_start,
  input  logic [2:0]         search_code,
  input  logic               search_done,
  input  logic [2:0]         search_result,

  output logic               detector_run,
  output logic               detector_clear,
  input  logic               window_done,
  input  logic signed [12:0] window_difference,
  input  logic               detector_locked,
  input  logic               lock_loss,
  input  logic               fb_stalled,

  output logic               en,
  output logic               cal,
  output logic [2:0]         bank,
  output logic               hold_centre,
  output logic               locked,
  output logic               lock_lost,
  output logic               calibration_failed,
  output logic               calibration_done,
  output logic               ref_lost
);

  localparam int BIAS_CYCLES = 256;
  localparam int CAL_CYCLES = 3125;
  localparam int ACQUIRE_CYCLES = 8000;

  // The top bit of the state is cal itself, so cal moves on the same edge as the status bits
  // and never glitches on a state change
  typedef enum logic [3:0] {
    OFF       = 4'b0000,
    BIAS_WAIT = 4'b0001,
    ACQUIRE   = 4'b0010,
    LOCKED    = 4'b0011,
    CAL_WAIT  = 4'b1000,
    SEARCH    = 4'b1001,
    FAILED    = 4'b1010
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  logic [12:0]        timer;
  logic [2:0]         code;
  logic               stepped;
  logic               stalled;
  logic signed [17:0] acquire_error;
  logic [12:0]        loss_timer;
  logic               loss_recent;

  logic               detector_valid;
  logic               timeout;
  logic signed [17:0] error_total;

  // Detector outputs lag a clear by a cycle
  assign detector_valid = !detector_clear;

  assign timeout = timer == 13'(ACQUIRE_CYCLES - 1);

  assign error_total = acquire_error
                     + ((detector_valid && window_done) ? 18'(window_difference) : 18'sd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= OFF;
      timer              <= '0;
      code               <= '0;
      stepped            <= 1'b0;
      stalled            <= 1'b0;
      acquire_error      <= '0;
      loss_timer         <= '0;
      loss_recent        <= 1'b0;
      search_start       <= 1'b0;
      detector_clear     <= 1'b0;
      locked             <= 1'b0;
      lock_lost          <= 1'b0;
      calibration_failed <= 1'b0;
      calibration_done   <= 1'b0;
      ref_lost           <= 1'b0;
    end else begin
      search_start   <= 1'b0;
      detector_clear <= 1'b0;
      timer          <= timer + 13'd1;

      // Second-loss window
      if (loss_recent) begin
        if (loss_timer == 13'(ACQUIRE_CYCLES - 1))
          loss_recent <= 1'b0;
        loss_timer <= loss_timer + 13'd1;
      end

      if (reference_returned && state != OFF)
        ref_lost <= 1'b1;

      // Clearing enable drops the old calibration's status, as a restart does
      if (!enable || restart) begin
        if (enable)
          state <= BIAS_WAIT;
        else
          state <= OFF;
        timer              <= '0;
        stalled            <= 1'b0;
        locked             <= 1'b0;
        loss_recent        <= 1'b0;
        lock_lost          <= 1'b0;
        ref_lost           <= 1'b0;
        calibration_failed <= 1'b0;
        calibration_done   <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS_WAIT;
            timer <= '0;
          end

          BIAS_WAIT:
            if (timer == 13'(BIAS_CYCLES - 1)) begin
              state <= CAL_WAIT;
              timer <= '0;
            end

          CAL_WAIT:
            if (timer == 13'(CAL_CYCLES - 1)) begin
              if (bank_manual) begin
                code <= manual_code;
                start_acquire();
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end

          // The search counts a stalled trial again by itself, and we only time the stall
          SEARCH:
            if (ratio_changed || reference_returned) begin
              search_start <= 1'b1;
            end else if (search_done) begin
              code             <= search_result;
              calibration_done <= 1'b1;
              start_acquire();
            end else begin
              code    <= search_code;
              stalled <= fb_stalled;
              if (fb_stalled && !stalled)
                timer <= '0;
              else if (fb_stalled && timer == 13'(ACQUIRE_CYCLES - 1))
                fail();
            end

          // A stall holds the detector and drops the errors summed so far, and once fb runs
          // again acquisition starts afresh on the same code
          ACQUIRE:
            if (reference_returned) begin
              start_acquire();
            end else if (fb_stalled) begin
              stalled        <= 1'b1;
              acquire_error  <= '0;
              detector_clear <= 1'b1;
              if (!stalled)
                timer <= '0;
              else if (timer == 13'(ACQUIRE_CYCLES - 1))
                fail();
            end else if (stalled) begin
              stalled <= 1'b0;
              timer   <= '0;
            end else if (detector_valid && detector_locked) begin
              state  <= LOCKED;
              locked <= 1'b1;
            end else if (timeout) begin
              if (!stepped && error_total > 0 && code != 3'd7) begin
                code <= code + 3'd1;
                step_acquire();
              end else if (!stepped && error_total < 0 && code != 3'd0) begin
                code <= code - 3'd1;
                step_acquire();
              end else begin
                fail();
              end
            end else if (detector_valid && window_done) begin
              acquire_error <= error_total;
            end

          LOCKED:
            if (reference_returned) begin
              locked <= 1'b0;
              start_acquire();
            end else if (lock_loss) begin
              locked    <= 1'b0;
              lock_lost <= 1'b1;
              if (loss_recent) begin
                state       <= CAL_WAIT;
                timer       <= '0;
                loss_recent <= 1'b0;
              end else begin
                loss_recent <= 1'b1;
                loss_timer  <= '0;
                start_acquire();
              end
            end

          FAILED:
            if (word_loaded) begin
              state              <= CAL_WAIT;
              timer              <= '0;
              calibration_failed <= 1'b0;
            end

          default: state <= OFF;
        endcase
      end
    end
  end

  // Acquisition from the present code
  task automatic start_acquire();
    state          <= ACQUIRE;
    timer          <= '0;
    stepped        <= 1'b0;
    stalled        <= 1'b0;
    acquire_error  <= '0;
    detector_clear <= 1'b1;
  endtask

  task automatic fail();
    state              <= FAILED;
    stalled            <= 1'b0;
    calibration_failed <= 1'b1;
  endtask

  task automatic step_acquire();
    timer          <= '0;
    stepped        <= 1'b1;
    acquire_error  <= '0;
    detector_clear <= 1'b1;
  endtask

  // Outputs
  assign detector_run = (state == ACQUIRE) || (state == LOCKED);
  assign hold_centre  = (state == CAL_WAIT) || (state == SEARCH);

  assign cal  = state[3];
  assign bank = code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      en <= 1'b0;
    else
      en <= enable && state != OFF;
  end

endmodule
