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

  // Guard
  // With spread on the MASH asks for floor(B) - 1 to floor(T) + 2, where T = W - 1 LSB and
  // B = T - 2000 * step. floor(T) <= 14 is W <= 15.0, and floor(B) >= 13 is
  // W - 13.0 - 1 - 2000 * step >= 0, which we form as one sum so that it maps to a short
  // carry-save path.
  function automatic logic fits_plain(input logic [28:0] value);
    if (value[23:0] == 24'd0)
      return value[28:24] >= 5'd12 && value[28:24] <= 5'd16;
    else
      return value[28:24] >= 5'd13 && value[28:24] <= 5'd14;
  endfunction

  function automatic logic fits_spread(input logic [28:0] value, input logic [15:0] step_size);
    logic signed [33:0] margin;
    margin = $signed({5'd0, value}) + $signed({13'd0, step_size, 5'd0})
           + $signed({14'd0, step_size, 4'd0}) - $signed({7'd0, step_size, 11'd0})
           - 34'sd218103809;
    return !margin[33] && value <= 29'(15 << 24);
  endfunction

  // Triangle's centre, T - 1000 * step
  function automatic logic [28:0] centre_of(input logic [28:0] value, input logic [15:0] step_size);
    return value + {9'd0, step_size, 4'd0} + {10'd0, step_size, 3'd0}
         - {3'd0, step_size, 10'd0} - 29'd1;
  endfunction

  // Shadow word
  // The guard's verdicts on the shadow word are registered every cycle, and a load or a
  // spread_on change is taken one cycle after its write, from those registers. Both wait
  // exactly one cycle, so they are still applied in the order written.
  logic [4:0]  shadow_integer;
  logic [23:0] shadow_fraction;
  logic [15:0] shadow_step;
  logic [28:0] shadow_word;
  logic [28:0] shadow_centre;
  logic        shadow_fits_plain, shadow_fits_spread;
  logic        word_fits_plain, word_fits_spread;
  logic        load_pending, spread_pending, spread_request;
  logic        word_refused;

  assign shadow_word = {shadow_integer, shadow_fraction};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow_centre      <= centre_of(WORD_RESET, STEP_RESET);
      shadow_fits_plain  <= 1'b1;
      shadow_fits_spread <= 1'b1;
    end else begin
      shadow_centre      <= centre_of(shadow_word, shadow_step);
      shadow_fits_plain  <= fits_plain(shadow_word);
      shadow_fits_spread <= fits_spread(shadow_word, shadow_step);
    end
  end

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b1;
      spread_on        <= 1'b0;
      fallback         <= 1'b0;
      bank_manual      <= 1'b0;
      manual_code      <= '0;
      restart          <= 1'b0;
      word_loaded      <= 1'b0;
      spread_changed   <= 1'b0;
      shadow_integer   <= INTEGER_RESET;
      shadow_fraction  <= FRACTION_RESET;
      shadow_step      <= STEP_RESET;
      word             <= WORD_RESET;
      word_centre      <= centre_of(WORD_RESET, STEP_RESET);
      step             <= STEP_RESET;
      word_fits_plain  <= 1'b1;
      word_fits_spread <= 1'b1;
      load_pending     <= 1'b0;
      spread_pending   <= 1'b0;
      spread_request   <= 1'b0;
      word_refused     <= 1'b0;
    end else begin
      restart        <= 1'b0;
      word_loaded    <= 1'b0;
      spread_changed <= 1'b0;
      load_pending   <= 1'b0;
      spread_pending <= 1'b0;

      // Load and spread_on change, a cycle after their writes
      if (load_pending) begin
        if (spread_on ? shadow_fits_spread : shadow_fits_plain) begin
          word             <= shadow_word;
          word_centre      <= shadow_centre;
          step             <= shadow_step;
          word_fits_plain  <= shadow_fits_plain;
          word_fits_spread <= shadow_fits_spread;
          word_loaded      <= 1'b1;
        end else begin
          word_refused <= 1'b1;
        end
      end

      if (spread_pending && spread_request != spread_on) begin
        if (spread_request ? word_fits_spread : word_fits_plain) begin
          spread_on      <= spread_request;
          spread_changed <= 1'b1;
        end else begin
          word_refused <= 1'b1;
        end
      end

      if (write) begin
        case (address)
          4'(CONTROL): begin
            enable         <= write_data[0];
            fallback       <= write_data[2];
            bank_manual    <= write_data[3];
            restart        <= write_data[4];
            spread_request <= write_data[1];
            spread_pending <= 1'b1;
            if (write_data[4])
              word_refused <= 1'b0;
          end

          4'(BANK):            manual_code <= write_data[2:0];
          4'(INTEGER):         shadow_integer <= write_data[4:0];
          4'(FRACTION_LOW):    shadow_fraction[7:0] <= write_data;
          4'(FRACTION_MIDDLE): shadow_fraction[15:8] <= write_data;
          4'(FRACTION_HIGH):   shadow_fraction[23:16] <= write_data;
          4'(STEP_LOW):        shadow_step[7:0] <= write_data;
          4'(STEP_HIGH):       shadow_step[15:8] <= write_data;
          4'(LOAD):            load_pending <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  // Reads
  // The sequencer drops the old calibration's status a cycle after enable falls or restart is
  // written, so we hide it from that write on.
  logic [4:0] word_integer;
  logic [7:0] fraction_low, fraction_middle, fraction_high, step_low, step_high;
  logic       current;

  assign current = enable && !restart;

  assign {word_integer, fraction_high, fraction_middle, fraction_low} = word;
  assign {step_high, step_low} = step;

  always_comb begin
    case (address)
      4'(CONTROL):         read_data = {4'd0, bank_manual, fallback, spread_on, enable};
      4'(BANK):            read_data = {5'd0, code};
      4'(STATUS):          read_data = {2'd0, word_refused, ref_lost, calibration_done && current,
                                        calibration_failed && current, lock_lost && current,
                                        locked && current};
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
