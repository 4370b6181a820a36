// Register file with the divider word guard.
// Writes are taken on the rising reference edge and reads are combinational. The integer,
// fraction and spread step are written into shadow registers and move into use together on a
// write to the load address, and only when the guard finds that neither the MASH nor the
// triangle would ask the divider for a modulus outside 12 to 16. The same check runs when a
// control write changes spread_on, and a refused word or setting only raises word_refused.

`timescale 1ns/1ps

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic [7:0]  write_data,
  input  logic        write,
  output logic [7:0]  read_data,

  input  logic        locked,
  input  logic        lock_lost,
  input  logic        calibration_failed,
  input  logic        calibration_done,
  input  logic        ref_lost,
  input  logic [2:0]  code,

  output logic        enable,
  output logic        spread_on,
  output logic        fallback,
  output logic        bank_manual,
  output logic [2:0]  manual_code,
  output logic        restart,
  output logic        word_loaded,
  output logic        spread_changed,
  output logic [28:0] word,
  output logic [28:0] word_top,
  output logic [28:0] word_centre,
  output logic [15:0] step
);

  localparam logic [4:0]  INTEGER_RESET = 5'd14;
  localparam logic [23:0] FRACTION_RESET = 24'd0;
  localparam logic [15:0] STEP_RESET = 16'd587;
  localparam logic [28:0] WORD_RESET = {INTEGER_RESET, FRACTION_RESET};

  localparam int CONTROL = 0;
  localparam int BANK = 1;
  localparam int STATUS = 2;
  localparam int INTEGER = 3;
  localparam int FRACTION_LOW = 4;
  localparam int FRACTION_MIDDLE = 5;
  localparam int FRACTION_HIGH = 6;
  localparam int STEP_LOW = 7;
  localparam int STEP_HIGH = 8;
  localparam int LOAD = 9;

  // Triangle corners
  // The triangle starts one LSB below the word and runs 2000 steps down, and the MASH then
  // asks for floor(bottom) - 1 to floor(top) + 2, so the guard needs bottom >= 13 and top < 15.
  // We build 2000 and 1000 times the step from shifts to keep the guard's path short.
  function automatic logic signed [31:0] top_of(input logic [28:0] value);
    return $signed({3'b000, value}) - 32'sd1;
  endfunction

  function automatic logic signed [31:0] span_of(input logic [15:0] step_size);
    logic [31:0] wide_step;
    wide_step = {16'd0, step_size};
    return $signed((wide_step << 11) - (wide_step << 5) - (wide_step << 4));
  endfunction

  function automatic logic signed [31:0] half_span_of(input logic [15:0] step_size);
    logic [31:0] wide_step;
    wide_step = {16'd0, step_size};
    return $signed((wide_step << 10) - (wide_step << 4) - (wide_step << 3));
  endfunction

  function automatic logic fits(input logic [28:0] value, input logic [15:0] step_size,
                                input logic spread);
    logic [4:0]         whole;
    logic signed [31:0] top, bottom;
    whole  = value[28:24];
    top    = top_of(value);
    bottom = top - span_of(step_size);
    if (spread)
      return bottom >= (32'sd13 <<< 24) && top < (32'sd15 <<< 24);
    else if (value[23:0] == 24'd0)
      return whole >= 5'd12 && whole <= 5'd16;
    else
      return whole >= 5'd13 && whole <= 5'd14;
  endfunction

  // Shadow word
  logic [4:0]  shadow_integer;
  logic [23:0] shadow_fraction;
  logic [15:0] shadow_step;
  logic [28:0] shadow_word;
  logic        word_refused;

  assign shadow_word = {shadow_integer, shadow_fraction};

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b1;
      spread_on       <= 1'b0;
      fallback        <= 1'b0;
      bank_manual     <= 1'b0;
      manual_code     <= '0;
      restart         <= 1'b0;
      word_loaded     <= 1'b0;
      spread_changed  <= 1'b0;
      shadow_integer  <= INTEGER_RESET;
      shadow_fraction <= FRACTION_RESET;
      shadow_step     <= STEP_RESET;
      word            <= WORD_RESET;
      word_top        <= 29'(top_of(WORD_RESET));
      word_centre     <= 29'(top_of(WORD_RESET) - half_span_of(STEP_RESET));
      step            <= STEP_RESET;
      word_refused    <= 1'b0;
    end else begin
      restart        <= 1'b0;
      word_loaded    <= 1'b0;
      spread_changed <= 1'b0;

      if (write) begin
        case (address)
          4'(CONTROL): begin
            enable      <= write_data[0];
            fallback    <= write_data[2];
            bank_manual <= write_data[3];
            restart     <= write_data[4];
            if (write_data[4])
              word_refused <= 1'b0;
            if (write_data[1] != spread_on) begin
              if (fits(word, step, write_data[1])) begin
                spread_on      <= write_data[1];
                spread_changed <= 1'b1;
              end else begin
                word_refused <= 1'b1;
              end
            end
          end

          4'(BANK):            manual_code <= write_data[2:0];
          4'(INTEGER):         shadow_integer <= write_data[4:0];
          4'(FRACTION_LOW):    shadow_fraction[7:0] <= write_data;
          4'(FRACTION_MIDDLE): shadow_fraction[15:8] <= write_data;
          4'(FRACTION_HIGH):   shadow_fraction[23:16] <= write_data;
          4'(STEP_LOW):        shadow_step[7:0] <= write_data;
          4'(STEP_HIGH):       shadow_step[15:8] <= write_data;

          4'(LOAD):
            if (fits(shadow_word, shadow_step, spread_on)) begin
              word        <= shadow_word;
              word_top    <= 29'(top_of(shadow_word));
              word_centre <= 29'(top_of(shadow_word) - half_span_of(shadow_step));
              step        <= shadow_step;
              word_loaded <= 1'b1;
            end else begin
              word_refused <= 1'b1;
            end

          default: ;
        endcase
      end
    end
  end

  // Reads
  logic [4:0] word_integer;
  logic [7:0] fraction_low, fraction_middle, fraction_high, step_low, step_high;

  assign {word_integer, fraction_high, fraction_middle, fraction_low} = word;
  assign {step_high, step_low} = step;

  always_comb begin
    case (address)
      4'(CONTROL):         read_data = {4'd0, bank_manual, fallback, spread_on, enable};
      4'(BANK):            read_data = {5'd0, code};
      4'(STATUS):          read_data = {2'd0, word_refused, ref_lost, calibration_done,
                                        calibration_failed, lock_lost, locked};
      4'(INTEGER):         read_data = {3'd0, word_integer};
      4'(FRACTION_LOW):    read_data = fraction_low;
      4'(FRACTION_MIDDLE): read_data = fraction_middle;
      4'(FRACTION_HIGH):   read_data = fraction_high;
      4'(STEP_LOW):        read_data = step_low;
      4'(STEP_HIGH):       read_data = step_high;
      default:             read_data = 8'd0;
    endcase
  end

endmodule
