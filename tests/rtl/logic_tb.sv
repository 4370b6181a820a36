// Self-checking testbench for kentri_logic with a behavioural fb source

`timescale 1ns/1ps

module logic_tb;

  localparam real REFERENCE_PERIOD = 8.0;
  localparam real CODE_STEP = 0.02;

  localparam int CONTROL = 0;
  localparam int BANK = 1;
  localparam int STATUS = 2;
  localparam int INTEGER = 3;
  localparam int FRACTION_LOW = 4;
  localparam int STEP_LOW = 7;
  localparam int STEP_HIGH = 8;
  localparam int LOAD = 9;

  localparam logic [7:0] LOCKED = 8'h01;
  localparam logic [7:0] LOCK_LOST = 8'h02;
  localparam logic [7:0] CALIBRATION_FAILED = 8'h04;
  localparam logic [7:0] CALIBRATION_DONE = 8'h08;
  localparam logic [7:0] REF_LOST = 8'h10;
  localparam logic [7:0] WORD_REFUSED = 8'h20;

  logic       refclk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, cal, fallback;
  logic [2:0] bank, sel;

  kentri_logic dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Reference, stoppable on its own grid
  bit reference_running = 1'b1;

  initial begin
    #2.0;
    forever begin
      #(REFERENCE_PERIOD / 2);
      if (reference_running)
        refclk = !refclk;
    end
  end

  // Behavioural oscillator and divider
  // With cal asserted fb runs free at the period of the present code, from a table that puts
  // the target a chosen fraction of a code step beyond one code. With cal released the loop is
  // taken as locked, with fb 1 ns after refclk and an optional relative frequency error.
  typedef enum int {
    PLANT_TABLE,
    PLANT_LOCK,
    PLANT_FIXED
  } plant_mode_t;

  plant_mode_t plant_mode = PLANT_TABLE;
  bit          plant_follows_cal = 1'b1;
  bit          align = 1'b0;
  real         code_period[8];
  real         lock_error = 0.0;
  real         fixed_period = 8.0;
  real         skew = 1.0;
  bit          fb_held = 1'b0;

  task automatic set_table(input int code, input real beyond);
    for (int c = 0; c < 8; c++)
      code_period[c] = REFERENCE_PERIOD / (1.0 + CODE_STEP * (code + beyond - c));
  endtask

  always @(cal or en or plant_follows_cal) begin
    if (plant_follows_cal) begin
      if (cal || !en) begin
        plant_mode = PLANT_TABLE;
      end else if (plant_mode != PLANT_LOCK) begin
        plant_mode = PLANT_LOCK;
        align = 1'b1;
      end
    end
  end

  // In lock, fb can be dithered around its edge by up to 0.5 ns, as the MASH moves it. The
  // sign alternates from edge to edge, as it does for a fraction near one half.
  bit  dither = 1'b0;
  bit  dither_sign = 1'b0;
  int  dither_seed = 12345;
  real lock_edge;

  always begin : fb_source
    real period;
    real jitter;

    // A stalled divider holds fb low, and the loop takes up its phase again on return
    if (fb_held) begin
      wait (!fb_held);
      align = plant_mode == PLANT_LOCK;
    end

    if (plant_mode == PLANT_LOCK) begin
      period = REFERENCE_PERIOD / (1.0 + lock_error);
      if (align) begin
        fb = 1'b0;
        @(posedge refclk);
        lock_edge = $realtime + skew;
        align = 1'b0;
      end else begin
        lock_edge += period;
      end
      dither_sign = !dither_sign;
      jitter = dither ? (dither_sign ? 1.0 : -1.0) * (100 + $unsigned($random(dither_seed)) % 400)
                        / 1000.0
                      : 0.0;
      if (lock_edge + jitter > $realtime)
        #(lock_edge + jitter - $realtime);
      fb = 1'b1;
      #(period / 2);
      fb = 1'b0;
    end else begin
      if (plant_mode == PLANT_FIXED)
        period = fixed_period;
      else
        period = $isunknown(bank) ? REFERENCE_PERIOD : code_period[bank];
      fb = 1'b1;
      #(period / 2);
      fb = 1'b0;
      #(period / 2);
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

    // A load or a spread_on change is taken a cycle after its write
    @(negedge refclk);
  endtask

  // Writes on consecutive cycles, as a bus master would issue them
  int         burst_address[4];
  logic [7:0] burst_value[4];

  task automatic write_burst(input int count);
    for (int i = 0; i < count; i++) begin
      @(negedge refclk);
      reg_addr  = 4'(burst_address[i]);
      reg_wdata = burst_value[i];
      reg_write = 1'b1;
    end
    @(negedge refclk);
    reg_write = 1'b0;
    reg_addr  = 4'(STATUS);
    @(negedge refclk);
  endtask

  task automatic read_register(input int address, output logic [7:0] data);
    logic [3:0] previous;
    previous = reg_addr;
    reg_addr = 4'(address);
    #0.1;
    data = reg_rdata;
    reg_addr = previous;
  endtask

  logic [7:0] status_now;

  task automatic read_status(output logic [7:0] data);
    read_register(STATUS, data);
  endtask

  task automatic load_word(input int whole, input int fraction, input int step);
    write_register(INTEGER, 8'(whole));
    write_register(FRACTION_LOW, 8'(fraction));
    write_register(FRACTION_LOW + 1, 8'(fraction >> 8));
    write_register(FRACTION_LOW + 2, 8'(fraction >> 16));
    write_register(STEP_LOW, 8'(step));
    write_register(STEP_HIGH, 8'(step >> 8));
    write_register(LOAD, 8'h00);
  endtask

  // Waits, limited by reference cycles
  task automatic wait_status(input logic [7:0] mask, input logic [7:0] value, input int cycles,
                             output int waited);
    logic [7:0] data;
    waited = 0;
    forever begin
      read_status(data);
      if ((data & mask) == value || waited >= cycles)
        break;
      @(posedge refclk);
      waited++;
    end
  endtask

  task automatic wait_cal(input logic level, input int cycles, output int waited);
    waited = 0;
    while (cal !== level && waited < cycles) begin
      @(posedge refclk);
      waited++;
    end
  endtask

  // One calibration from the bias wait, ending in lock or in a timeout
  task automatic calibrate(input string name, input int code, input real beyond,
                           input int expected_code);
    int         waited;
    int         lock_cycles;
    logic [7:0] data;

    set_table(code, beyond);
    write_register(CONTROL, 8'h11);
    wait_cal(1'b1, 400, waited);

    // The code must be in place on the cycle that shows calibration_done
    waited = 0;
    do begin
      @(negedge refclk);
      read_status(data);
      waited++;
    end while ((data & CALIBRATION_DONE) == 0 && waited < 3125 + 5 * 1100);
    report({name, " code with calibration_done"}, bank === 3'(expected_code) && cal === 1'b0,
           $sformatf("bank %0d, cal %b on the first cycle with calibration_done", bank, cal));

    wait_cal(1'b0, 3125 + 5 * 1100 + 100, waited);
    read_status(data);
    report({name, " search ends"}, cal === 1'b0 && (data & CALIBRATION_DONE) != 0,
           $sformatf("cal = %b, status %h", cal, data));
    report({name, " nearer code"}, bank === 3'(expected_code),
           $sformatf("table %0d + %.1f step, bank %0d, expected %0d", code, beyond, bank,
                     expected_code));
    wait_status(LOCKED, LOCKED, 9 * 256 + 20, lock_cycles);
    report({name, " lock"}, lock_cycles >= 8 * 256 - 2 && lock_cycles <= 9 * 256 + 4,
           $sformatf("locked %0d reference cycles after cal fell (8 windows are 2048)",
                     lock_cycles));
  endtask

  initial begin
    logic [7:0] data, first_read[16], second_read[16];
    int         waited;
    bit         ok;

    set_table(3, 0.3);

    #1 rst_n = 1'b0;
    repeat (5) @(posedge refclk);
    #1 rst_n = 1'b1;
    repeat (5) @(posedge refclk);

    // Unused addresses
    for (int address = 0; address < 16; address++)
      read_register(address, first_read[address]);
    for (int address = 10; address < 16; address++)
      write_register(address, 8'hFF);
    ok = 1'b1;
    for (int address = 0; address < 16; address++) begin
      read_register(address, second_read[address]);
      if (second_read[address] !== first_read[address] || (address >= 9 && second_read[address] !== 8'h00))
        ok = 1'b0;
    end
    report("unused addresses", ok, "writes to 10 to 15 change nothing, 9 to 15 read 0");

    // Manual code and control read-back
    write_register(BANK, 8'h05);
    read_register(BANK, data);
    report("bank reads the code in use", data === 8'h00, $sformatf("read %h", data));
    write_register(CONTROL, 8'h15);
    read_register(CONTROL, data);
    report("control read-back", data === 8'h05,
           $sformatf("wrote 15 (restart, fallback, enable), read %h", data));
    write_register(CONTROL, 8'h01);
    write_register(BANK, 8'h00);

    // Shadow registers and the atomic load
    begin
      int changes;
      int mixed;
      logic [28:0] previous, value;
      write_register(INTEGER, 8'd13);
      write_register(FRACTION_LOW, 8'h7B);
      write_register(FRACTION_LOW + 1, 8'h14);
      write_register(FRACTION_LOW + 2, 8'hF7);
      read_register(INTEGER, data);
      report("shadow waits for load", data === 8'd14 && sel === 3'd2,
             $sformatf("integer reads %0d, sel %0d", data, sel));
      changes = 0;
      mixed = 0;
      previous = {dut.integer_part, dut.fraction};
      fork
        write_register(LOAD, 8'h00);
        repeat (40) begin
          @(posedge fb);
          #0.1;
          value = {dut.integer_part, dut.fraction};
          if (value != previous) begin
            changes++;
            if (value != {5'd13, 24'hF7147B})
              mixed++;
          end
          previous = value;
        end
      join
      read_register(INTEGER, data);
      report("atomic load", changes == 1 && mixed == 0 && data === 8'd13,
             $sformatf("MASH word changed %0d times, %0d to a mixed word, integer reads %0d",
                       changes, mixed, data));
      load_word(14, 0, 587);
    end

    // Guard with integer 13, then spread_on
    load_word(13, 0, 587);
    read_register(INTEGER, data);
    read_status(status_now);
    report("integer 13 accepted with spread off",
           data === 8'd13 && (status_now & WORD_REFUSED) == 0,
           $sformatf("integer %0d, status %h", data, status_now));
    write_register(CONTROL, 8'h03);
    read_register(CONTROL, data);
    read_status(status_now);
    report("spread_on refused on integer 13",
           data === 8'h01 && (status_now & WORD_REFUSED) != 0,
           $sformatf("control %h, status %h", data, status_now));
    load_word(14, 0, 587);
    write_register(CONTROL, 8'h11);
    read_status(status_now);
    report("restart clears word_refused", (status_now & WORD_REFUSED) == 0,
           $sformatf("status %h", status_now));

    // Guard with a step of 8389
    // With spread off the step does not reach the MASH, so the guard takes it and checks it
    // when spread_on is written.
    load_word(14, 0, 8389);
    read_register(STEP_LOW, data);
    read_register(STEP_HIGH, second_read[0]);
    read_status(status_now);
    report("step 8389 stored with spread off",
           {second_read[0], data} === 16'd8389 && (status_now & WORD_REFUSED) == 0,
           $sformatf("step reads %0d, status %h", {second_read[0], data}, status_now));
    write_register(CONTROL, 8'h03);
    read_register(CONTROL, data);
    read_status(status_now);
    report("spread_on refused on step 8389",
           data === 8'h01 && (status_now & WORD_REFUSED) != 0,
           $sformatf("control %h, status %h", data, status_now));
    write_register(CONTROL, 8'h11);
    load_word(14, 0, 587);
    write_register(CONTROL, 8'h03);
    load_word(14, 0, 8389);
    read_register(STEP_LOW, data);
    read_register(STEP_HIGH, second_read[0]);
    read_status(status_now);
    report("step 8389 refused with spread on",
           {second_read[0], data} === 16'd587 && (status_now & WORD_REFUSED) != 0,
           $sformatf("step reads %0d, status %h", {second_read[0], data}, status_now));
    write_register(CONTROL, 8'h13);
    load_word(14, 0, 8388);
    read_register(STEP_LOW, data);
    read_register(STEP_HIGH, second_read[0]);
    read_status(status_now);
    report("step 8388 accepted with spread on",
           {second_read[0], data} === 16'd8388 && (status_now & WORD_REFUSED) == 0,
           $sformatf("step reads %0d, status %h", {second_read[0], data}, status_now));
    load_word(14, 0, 587);
    write_register(CONTROL, 8'h01);

    // Back-to-back writes
    // A load followed at once by spread_on must be judged on the new step, and spread_on
    // followed at once by a load must judge the load with spread on.
    begin
      write_register(CONTROL, 8'h11);
      burst_address[0] = STEP_LOW;
      burst_value[0]   = 8'hC5;
      burst_address[1] = STEP_HIGH;
      burst_value[1]   = 8'h20;
      burst_address[2] = LOAD;
      burst_value[2]   = 8'h00;
      burst_address[3] = CONTROL;
      burst_value[3]   = 8'h03;
      write_burst(4);
      read_register(STEP_LOW, data);
      read_register(STEP_HIGH, second_read[0]);
      read_register(CONTROL, second_read[1]);
      read_status(status_now);
      report("load then spread_on at once",
             {second_read[0], data} === 16'd8389 && second_read[1] === 8'h01
             && (status_now & WORD_REFUSED) != 0,
             $sformatf("step %0d, control %h, status %h", {second_read[0], data}, second_read[1],
                       status_now));
      load_word(14, 0, 587);
      write_register(CONTROL, 8'h11);
      burst_address[0] = INTEGER;
      burst_value[0]   = 8'd13;
      burst_address[1] = CONTROL;
      burst_value[1]   = 8'h03;
      burst_address[2] = LOAD;
      burst_value[2]   = 8'h00;
      write_burst(3);
      read_register(INTEGER, data);
      read_register(CONTROL, second_read[1]);
      read_status(status_now);
      report("spread_on then load at once",
             data === 8'd14 && second_read[1] === 8'h03 && (status_now & WORD_REFUSED) != 0,
             $sformatf("integer %0d, control %h, status %h", data, second_read[1], status_now));
      write_register(CONTROL, 8'h11);
      load_word(14, 0, 587);
    end

    // Bank search and lock
    calibrate("target 0.3 step beyond code 3", 3, 0.3, 3);
    calibrate("target 0.7 step beyond code 3", 3, 0.7, 4);
    calibrate("target 0.3 step beyond code 0", 0, 0.3, 0);
    calibrate("target 0.8 step beyond code 0", 0, 0.8, 1);
    calibrate("target beyond code 7", 7, 0.5, 7);

    // Spread in lock
    begin
      logic [28:0] value, lowest, highest;
      int          unlocked;
      write_register(CONTROL, 8'h03);
      repeat (10) @(posedge fb);
      report("pin with spread on in lock", fallback === 1'b1, $sformatf("fallback %b", fallback));
      lowest = '1;
      highest = '0;
      unlocked = 0;
      repeat (4100) begin
        @(posedge fb);
        #0.1;
        value = {dut.integer_part, dut.fraction};
        if (value < lowest)
          lowest = value;
        if (value > highest)
          highest = value;
        read_status(status_now);
        if ((status_now & LOCKED) == 0)
          unlocked++;
      end
      report("triangle corners",
             highest == {5'd14, 24'd0} - 29'd1 && lowest == {5'd14, 24'd0} - 29'd1 - 29'd1174000,
             $sformatf("top %0d, bottom %0d LSB below 14", 29'({5'd14, 24'd0}) - highest,
                       29'({5'd14, 24'd0}) - lowest));
      report("lock held through the spread", unlocked == 0,
             $sformatf("%0d fb cycles unlocked", unlocked));
      write_register(CONTROL, 8'h01);
      repeat (10) @(posedge fb);
      report("pin released with spread off", fallback === 1'b0,
             $sformatf("fallback %b", fallback));
    end

    // fb dithered around the reference edge in lock
    // The watchdog must not take a reference edge that falls between two fb samples for a
    // missing one.
    begin
      int unlocked;
      int missing;
      lock_edge -= skew;
      dither = 1'b1;
      unlocked = 0;
      missing = 0;
      repeat (20 * 256) begin
        @(posedge refclk);
        read_status(status_now);
        if ((status_now & LOCKED) == 0)
          unlocked++;
        if ((status_now & REF_LOST) != 0 || cal !== 1'b0)
          missing++;
      end
      report("lock with fb dithered around the reference edge", unlocked == 0 && missing == 0,
             $sformatf("%0d cycles unlocked, %0d with ref_lost or cal over 20 windows", unlocked,
                       missing));
      dither = 1'b0;
      lock_edge += skew;
    end

    // Steady 0.1% error after lock
    calibrate("relock before the error", 3, 0.3, 3);
    lock_error = 0.001;
    wait_status(LOCK_LOST, LOCK_LOST, 16 * 256, waited);
    read_status(status_now);
    report("loss of lock on 0.1%", (status_now & (LOCK_LOST | LOCKED)) == LOCK_LOST
           && waited > 6 * 256,
           $sformatf("lock_lost after %0d cycles (2 edges of error take 2000), status %h",
                     waited, status_now));
    lock_error = 0.0;
    wait_status(LOCKED, LOCKED, 8000, waited);
    read_status(status_now);
    report("relock from the present code", (status_now & LOCKED) != 0 && bank === 3'd3
           && waited <= 9 * 256 + 4,
           $sformatf("locked again after %0d cycles on code %0d", waited, bank));

    // Watchdog with refclk stopped
    // The stop falls just before a window closes, so that the first window after the return
    // spans the stop.
    calibrate("relock before the reference stop", 3, 0.3, 3);
    begin
      int edges;
      do begin
        @(posedge refclk);
        #0.1;
      end while (dut.detector.window_timer != 8'd255);
      #2.9 reference_running = 1'b0;
      edges = 0;
      reg_addr = 4'(STATUS);
      while (edges < 40 && !(reg_rdata[4] && cal && fallback && !reg_rdata[0])) begin
        @(posedge fb);
        edges++;
        #1.0;
      end
      report("watchdog", edges <= 16,
             $sformatf("ref_lost, cal and pin after %0d fb cycles, status %h", edges, reg_rdata));
      repeat (2500) @(posedge fb);
      report("watchdog holds", reg_rdata[4] && cal && fallback && !reg_rdata[0],
             $sformatf("after 20 us: status %h, cal %b, fallback %b", reg_rdata, cal, fallback));
      reference_running = 1'b1;
      wait_cal(1'b0, 100, waited);
      report("acquisition restarts without a search", cal === 1'b0 && bank === 3'd3,
             $sformatf("cal fell %0d cycles after refclk returned, code %0d", waited, bank));
      wait_status(LOCKED, LOCKED, 9 * 256 + 20, waited);
      read_status(status_now);
      report("relock after the reference returns",
             (status_now & (LOCKED | REF_LOST | LOCK_LOST)) == (LOCKED | REF_LOST),
             $sformatf("locked after %0d cycles, status %h", waited, status_now));
    end

    // fb stalled for 5 us in lock
    // No fb edge is no frequency error, so the code must stay and the loop relock on it.
    calibrate("relock before the stall", 3, 0.3, 3);
    begin
      int moved;
      moved = 0;
      fb_held = 1'b1;
      repeat (625) begin
        @(posedge refclk);
        if (bank !== 3'd3)
          moved++;
      end
      read_status(status_now);
      report("loss of lock in a stall", (status_now & (LOCKED | LOCK_LOST | CALIBRATION_FAILED))
             == LOCK_LOST && cal === 1'b0,
             $sformatf("status %h, cal %b after 5 us without fb", status_now, cal));
      fb_held = 1'b0;
      waited = 0;
      do begin
        @(posedge refclk);
        if (bank !== 3'd3)
          moved++;
        read_status(status_now);
        waited++;
      end while ((status_now & LOCKED) == 0 && waited < 8000);
      report("relock on the same code after a stall", (status_now & (LOCKED | LOCK_LOST |
             CALIBRATION_FAILED)) == (LOCKED | LOCK_LOST) && moved == 0 && waited <= 9 * 256 + 20,
             $sformatf("locked %0d cycles after fb returned, %0d cycles off code 3, status %h",
                       waited, moved, status_now));
    end

    // Enable cleared in lock and set again
    // Every status bit of the old calibration must read clear from the write on, and
    // calibration_done only comes back when the new search ends.
    begin
      int early;
      int search_cycles;
      @(negedge refclk);
      reg_addr  = 4'(CONTROL);
      reg_wdata = 8'h00;
      reg_write = 1'b1;
      @(posedge refclk);
      #0.1;
      reg_write = 1'b0;
      reg_addr  = 4'(STATUS);
      #0.1;
      status_now = reg_rdata;
      report("status clear as enable falls", (status_now & 8'h1F) == 0,
             $sformatf("status %h on the cycle of the write", status_now));
      early = 0;
      repeat (100) begin
        @(posedge refclk);
        read_status(status_now);
        if ((status_now & 8'h1F) != 0)
          early++;
      end
      report("status clear with enable low", early == 0 && en === 1'b0 && cal === 1'b0,
             $sformatf("%0d cycles with a status bit, en %b, cal %b", early, en, cal));
      write_register(CONTROL, 8'h01);
      search_cycles = 0;
      early = 0;
      do begin
        @(negedge refclk);
        read_status(status_now);
        if ((status_now & CALIBRATION_DONE) == 0 && cal === 1'b1)
          early++;
        search_cycles++;
      end while ((status_now & CALIBRATION_DONE) == 0 && search_cycles < 3125 + 5 * 1100 + 400);
      report("calibration_done after the new search", cal === 1'b0 && bank === 3'd3
             && search_cycles >= 256 + 3125 + 3 * 1040 && early >= 3125 + 3 * 1040,
             $sformatf("done %0d cycles after enable, cal high on %0d of them, code %0d", search_cycles,
                       early, bank));
      wait_status(LOCKED, LOCKED, 9 * 256 + 20, waited);
      read_status(status_now);
      report("lock after enable is set again",
             (status_now & (LOCKED | LOCK_LOST | CALIBRATION_DONE)) == (LOCKED | CALIBRATION_DONE),
             $sformatf("locked after %0d cycles, status %h", waited, status_now));
    end

    // fb stalled for 16 us in the middle of a search
    // The disturbed trial must be counted again rather than read as a slow oscillator.
    begin
      int search_cycles;
      set_table(3, 0.3);
      write_register(CONTROL, 8'h11);
      wait_cal(1'b1, 400, waited);
      repeat (3125 + 1040 + 500) @(posedge refclk);
      fb_held = 1'b1;
      repeat (2000) @(posedge refclk);
      fb_held = 1'b0;
      search_cycles = 0;
      do begin
        @(negedge refclk);
        read_status(status_now);
        search_cycles++;
      end while ((status_now & (CALIBRATION_DONE | CALIBRATION_FAILED)) == 0
                 && search_cycles < 4 * 1100);
      report("search through a stall", (status_now & (CALIBRATION_DONE | CALIBRATION_FAILED))
             == CALIBRATION_DONE && bank === 3'd3 && cal === 1'b0,
             $sformatf("status %h, code %0d, %0d cycles after fb returned", status_now, bank,
                       search_cycles));
      wait_status(LOCKED, LOCKED, 9 * 256 + 20, waited);
      report("lock after a stalled search", waited <= 9 * 256 + 20, $sformatf("%0d cycles", waited));
    end

    // fb stalled in lock for longer than the acquisition timeout
    begin
      int moved;
      int cycles;
      moved = 0;
      cycles = 0;
      fb_held = 1'b1;
      do begin
        @(posedge refclk);
        if (bank !== 3'd3)
          moved++;
        read_status(status_now);
        cycles++;
      end while ((status_now & CALIBRATION_FAILED) == 0 && cycles < 2 * 8000 + 1000);
      report("a long stall fails on the same code", (status_now & CALIBRATION_FAILED) != 0
             && cal === 1'b1 && moved == 0 && cycles >= 8000 && cycles <= 8000 + 2 * 256 + 40,
             $sformatf("failed %0d cycles into the stall, %0d cycles off code 3, cal %b", cycles,
                       moved, cal));
      fb_held = 1'b0;
    end

    // Acquisition timeout, one step, then failure
    begin
      int cycles;
      set_table(3, 0.3);
      plant_follows_cal = 1'b0;
      plant_mode = PLANT_TABLE;
      fixed_period = 8.02;
      write_register(CONTROL, 8'h11);
      wait_cal(1'b1, 400, waited);
      wait_cal(1'b0, 3125 + 5 * 1100 + 100, waited);
      plant_mode = PLANT_FIXED;
      wait_status(CALIBRATION_FAILED, CALIBRATION_FAILED, 2 * 8000 + 100, cycles);
      read_status(status_now);
      report("timeout, step and failure", (status_now & CALIBRATION_FAILED) != 0 && cal === 1'b1
             && bank === 3'd2 && cycles >= 2 * 8000 - 2,
             $sformatf("failed after %0d cycles on code %0d (search code 3, fb slow), cal %b",
                       cycles, bank, cal));
      plant_mode = PLANT_TABLE;
      plant_follows_cal = 1'b1;
      write_register(LOAD, 8'h00);
      read_status(status_now);
      wait_cal(1'b0, 3125 + 5 * 1100 + 100, waited);
      read_status(status_now);
      report("a load recalibrates after a failure",
             (status_now & CALIBRATION_FAILED) == 0 && bank === 3'd3,
             $sformatf("status %h, code %0d", status_now, bank));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic testbench failed");
    $finish(0);
  end

endmodule
