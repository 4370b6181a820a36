// Gate-level kentri_logic in an ideal loop, for the logic's switching activity with spread on

`timescale 1ns/1ps

module logic_power_tb;

  localparam real REFERENCE_PERIOD = 8.0;
  localparam real REFERENCE_START = 2.0;

  // Bank table, 2% a code with higher codes slower. The search aims at the triangle's centre
  // (default word 14.0 and step 587), which we put 0.3 code past code 3, so the search has to
  // bracket it between codes 3 and 4 and keep 3.
  localparam real CODE_STEP = 0.02;
  localparam real TARGET_POSITION = 3.3;
  localparam int  EXPECTED_CODE = 3;
  localparam real CENTRE_RATIO = 14.0 - (1.0 + 1000.0 * 587.0) / 16777216.0;

  // Ideal loop in lock, a type-II phase loop updated at every fb edge. Its bandwidth is near
  // 0.5 MHz, so it follows the 31.25 kHz triangle and leaves the MASH's dither on the fb edges.
  localparam real PROPORTIONAL_GAIN = 0.05;
  localparam real INTEGRAL_GAIN = 0.0006;

  localparam int CONTROL = 0;
  localparam int BANK = 1;
  localparam int STATUS = 2;

  localparam logic [7:0] LOCKED = 8'h01;
  localparam logic [7:0] LOCK_LOST = 8'h02;
  localparam logic [7:0] CALIBRATION_FAILED = 8'h04;
  localparam logic [7:0] CALIBRATION_DONE = 8'h08;
  localparam logic [7:0] WORD_REFUSED = 8'h20;

  logic       refclk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'(STATUS);
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, cal, fallback;
  logic [2:0] bank, sel;

  kentri_logic dut (.*);

  // Run settings. The default window is one whole triangle, 4000 fb cycles.
  int    lock_limit = 12000;
  int    window = 4000;
  int    settle = 64;
  string vcd_file = "logic.vcd";

  initial begin
    void'($value$plusargs("lock_limit=%d", lock_limit));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("vcd=%s", vcd_file));
  end

  task automatic fail(input string message);
    $fatal(1, "%s", message);
  endtask

  // Reference
  initial begin
    #(REFERENCE_START);
    forever begin
      refclk = 1'b1;
      #(REFERENCE_PERIOD / 2);
      refclk = 1'b0;
      #(REFERENCE_PERIOD / 2);
    end
  end

  // Oscillator and divider
  // fb rises every N = sel + 12 cycles of the divide-by-2 output. We schedule each edge at an
  // absolute time from a real-valued phase, so the 1 ps grid never accumulates into a drift.
  real divider_period;
  real edge_time;
  real reference_edge;
  real ratio;
  real phase_error;
  real phase_peak;
  real ratio_low;
  real ratio_high;
  bit  in_lock = 1'b0;
  bit  align = 1'b0;
  int  modulus;
  int  fb_edges = 0;

  function automatic real table_period(input logic [2:0] code);
    real position;
    position = $isunknown(code) ? TARGET_POSITION : real'(code);
    return REFERENCE_PERIOD / (CENTRE_RATIO * (1.0 + CODE_STEP * (TARGET_POSITION - position)));
  endfunction

  always @(cal or en) begin
    if (cal !== 1'b0 || en !== 1'b1) begin
      in_lock = 1'b0;
    end else if (!in_lock) begin
      in_lock = 1'b1;
      align = 1'b1;
    end
  end

  initial begin
    edge_time = 1.0;
    forever begin
      #(edge_time - $realtime);
      fb = 1'b1;
      fb_edges++;

      // sel moves on this edge and sets the modulus of the cycle it starts
      #0.05;
      if ($isunknown(sel))
        modulus = 14;
      else
        modulus = int'(sel) + 12;

      if (!in_lock) begin
        divider_period = table_period(bank);
        edge_time += modulus * divider_period;
      end else if (align) begin
        // Lands the next edge on a reference edge, with the ratio at the triangle's centre
        align = 1'b0;
        ratio = CENTRE_RATIO;
        phase_peak = 0.0;
        reference_edge = REFERENCE_START
                       + $ceil((edge_time + REFERENCE_PERIOD / 2 - REFERENCE_START)
                               / REFERENCE_PERIOD) * REFERENCE_PERIOD;
        edge_time = reference_edge;
      end else begin
        phase_error = (edge_time - reference_edge) / REFERENCE_PERIOD;
        if (phase_error > phase_peak)
          phase_peak = phase_error;
        else if (-phase_error > phase_peak)
          phase_peak = -phase_error;
        divider_period = REFERENCE_PERIOD / (ratio * (1.0 + PROPORTIONAL_GAIN * phase_error));
        ratio = ratio * (1.0 + INTEGRAL_GAIN * phase_error);
        if (ratio < ratio_low)
          ratio_low = ratio;
        if (ratio > ratio_high)
          ratio_high = ratio;
        reference_edge += REFERENCE_PERIOD;
        edge_time += modulus * divider_period;
      end

      #((edge_time - $realtime) / 2);
      fb = 1'b0;
    end
  end

  // Register port
  task automatic write_register(input int address, input logic [7:0] data);
    @(negedge refclk);
    reg_addr  = 4'(address);
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
    reg_addr  = 4'(STATUS);
    @(negedge refclk);
  endtask

  task automatic read_register(input int address, output logic [7:0] data);
    reg_addr = 4'(address);
    #0.1;
    data = reg_rdata;
    reg_addr = 4'(STATUS);
  endtask

  // Checks of the V_B pin rule: low until lock, then pinned while locked with spread on
  int cycles = 0;
  int lock_cycle = -1;
  int pin_cycle = -1;

  always @(posedge refclk) begin
    if (rst_n) begin
      cycles++;
      if (lock_cycle < 0 && fallback !== 1'b0)
        fail($sformatf("fallback pin %b before lock at reference cycle %0d", fallback, cycles));
      if (pin_cycle < 0 && fallback === 1'b1)
        pin_cycle = cycles;
      if (pin_cycle >= 0 && fallback !== 1'b1)
        fail($sformatf("fallback pin dropped to %b in lock at reference cycle %0d", fallback,
                       cycles));
    end
  end

  // Activity in the window
  int sel_changes = 0;

  always @(sel)
    sel_changes++;

  initial begin
    logic [7:0] data;
    int         sel_before;
    int         fb_before;

    rst_n = 1'b0;
    repeat (8) @(posedge refclk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge refclk);

    // Spread on at the reset word and step
    write_register(CONTROL, 8'h03);
    read_register(CONTROL, data);
    if (data !== 8'h03)
      fail($sformatf("control reads %h after writing 03 (enable, spread_on)", data));
    read_register(STATUS, data);
    if ((data & WORD_REFUSED) != 0)
      fail($sformatf("spread_on refused, status %h", data));

    // Search, acquisition and lock
    do begin
      @(posedge refclk);
      read_register(STATUS, data);
      if ((data & CALIBRATION_FAILED) != 0)
        fail($sformatf("calibration failed at reference cycle %0d, bank %0d", cycles, bank));
      if ((data & CALIBRATION_DONE) != 0 && cal !== 1'b0)
        fail($sformatf("calibration_done with cal %b at reference cycle %0d", cal, cycles));
    end while ((data & LOCKED) == 0 && cycles < lock_limit);
    if ((data & LOCKED) == 0)
      fail($sformatf("no lock within %0d reference cycles, status %h, bank %0d, cal %b",
                     lock_limit, data, bank, cal));
    lock_cycle = cycles;
    if ((data & CALIBRATION_DONE) == 0)
      fail($sformatf("locked without a finished bank search, status %h", data));

    read_register(CONTROL, data);
    if ((data & 8'h02) == 0)
      fail($sformatf("locked with spread off, control %h", data));
    read_register(BANK, data);
    if (data !== 8'(EXPECTED_CODE) || bank !== 3'(EXPECTED_CODE))
      fail($sformatf("search kept code %0d (pins %0d), the table puts the target 0.3 code past %0d",
                     data, bank, EXPECTED_CODE));

    repeat (settle) @(posedge refclk);
    if (pin_cycle < 0)
      fail($sformatf("fallback pin still low %0d reference cycles after lock with spread on",
                     settle));

    // Window
    sel_before = sel_changes;
    fb_before = fb_edges;
    phase_peak = 0.0;
    ratio_low = ratio;
    ratio_high = ratio;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (window) @(posedge refclk);
    $dumpall;
    $dumpflush;

    read_register(STATUS, data);
    if ((data & (LOCKED | LOCK_LOST | CALIBRATION_FAILED)) != LOCKED || cal !== 1'b0)
      fail($sformatf("lock not held through the window, status %h, cal %b", data, cal));
    if (sel_changes - sel_before < window / 4)
      fail($sformatf("sel moved only %0d times in %0d cycles", sel_changes - sel_before, window));

    // The loop's ratio must sweep most of the 0.5% triangle when the window holds a whole one
    if (window >= 4000 && ratio_high - ratio_low < 0.004 * CENTRE_RATIO)
      fail($sformatf("the ratio swept only %.4f%% in the window", 100.0 * (ratio_high - ratio_low)
                                                                 / CENTRE_RATIO));

    $display("lock_cycle = %0d", lock_cycle);
    $display("pin_cycle = %0d", pin_cycle);
    $display("bank = %0d", bank);
    $display("window_cycles = %0d", window);
    $display("window_fb_edges = %0d", fb_edges - fb_before);
    $display("window_sel_changes = %0d", sel_changes - sel_before);
    $display("window_phase_peak_ns = %.3f", phase_peak * REFERENCE_PERIOD);
    $display("window_ratio_span_percent = %.4f", 100.0 * (ratio_high - ratio_low) / CENTRE_RATIO);
    $display("result = locked");
    $finish;
  end

endmodule
