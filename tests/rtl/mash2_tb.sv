// Self-checking testbench for mash2

`timescale 1ns/1ps

module mash2_tb;

  localparam real PERIOD = 8.0;
  localparam real FULL_SCALE = 16777216.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [4:0]  integer_part = 5'd14;
  logic [23:0] fraction = 24'd0;
  logic [2:0]  sel;

  int passed = 0;
  int failed = 0;

  mash2 dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .integer_part (integer_part),
    .fraction     (fraction),
    .sel          (sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model
  // Plain integer arithmetic on the same cascade, kept apart from the RTL so
  // that a slip in the carry or delay logic shows up as a mismatch.
  longint model_first = 0;
  longint model_second = 0;
  int     model_carry_delayed = 0;
  int     model_sel = 2;

  always @(posedge clk or negedge rst_n) begin
    int carry1, carry2, n;
    if (!rst_n) begin
      model_first = 0;
      model_second = 0;
      model_carry_delayed = 0;
      model_sel = 2;
    end else if (!enable) begin
      model_first = 0;
      model_second = 0;
      model_carry_delayed = 0;
      n = integer_part;
      model_sel = (n < 12) ? 0 : (n > 16) ? 4 : n - 12;
    end else begin
      model_first = model_first + fraction;
      carry1 = (model_first >= 64'd16777216) ? 1 : 0;
      model_first = model_first % 64'd16777216;
      model_second = model_second + model_first;
      carry2 = (model_second >= 64'd16777216) ? 1 : 0;
      model_second = model_second % 64'd16777216;
      n = integer_part + carry1 + carry2 - model_carry_delayed;
      model_carry_delayed = carry2;
      model_sel = (n < 12) ? 0 : (n > 16) ? 4 : n - 12;
    end
  end

  // Result bookkeeping
  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Run a number of cycles, sampling on the falling edge
  int     run_mismatches;
  int     run_unknown;
  int     run_low;
  int     run_high;
  real    run_sum;
  int     run_count;

  task automatic run_cycles(input int cycles);
    run_mismatches = 0;
    run_unknown = 0;
    run_low = 99;
    run_high = -99;
    run_sum = 0.0;
    run_count = 0;
    repeat (cycles) begin
      @(negedge clk);
      if ($isunknown(sel)) begin
        run_unknown++;
      end else begin
        if (sel !== 3'(model_sel))
          run_mismatches++;
        if (int'(sel) + 12 < run_low)
          run_low = int'(sel) + 12;
        if (int'(sel) + 12 > run_high)
          run_high = int'(sel) + 12;
        run_sum += int'(sel) + 12;
        run_count++;
      end
    end
  endtask

  function automatic real mean_n();
    return (run_count == 0) ? 0.0 : run_sum / run_count;
  endfunction

  function automatic logic [23:0] to_word(input real value);
    return 24'($rtoi(value * FULL_SCALE + 0.5));
  endfunction

  // Check a fractional run against its mean and range
  task automatic check_run(input string name, input real target, input int low, input int high);
    real mean;
    mean = mean_n();
    report({name, " known"}, run_unknown == 0,
           $sformatf("%0d unknown samples", run_unknown));
    report({name, " matches model"}, run_mismatches == 0,
           $sformatf("%0d cycles differ", run_mismatches));
    report({name, " mean"}, run_count > 0 && (mean - target) < 1e-3 && (target - mean) < 1e-3,
           $sformatf("mean N %.6f, expected %.6f", mean, target));
    report({name, " range"}, run_low >= low && run_high <= high,
           $sformatf("N from %0d to %0d, allowed %0d to %0d", run_low, run_high, low, high));
  endtask

  initial begin
    real target;

    // Reset
    // The reset is a real falling edge, because a level held from time zero
    // would leave the flops unknown until the first clock edge.
    #1 rst_n = 1'b0;
    #1;
    report("reset sel known", !$isunknown(sel) && sel == 3'd2,
           $sformatf("sel = %b during reset", sel));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    report("sel known after reset", !$isunknown(sel),
           $sformatf("sel = %b after reset", sel));

    // Spread off
    enable = 1'b1;
    integer_part = 5'd14;
    fraction = 24'd0;
    run_cycles(1000);
    report("spread off sel = 2", run_unknown == 0 && run_low == 14 && run_high == 14,
           $sformatf("N from %0d to %0d, %0d unknown", run_low, run_high, run_unknown));

    // Bottom of the spread
    integer_part = 5'd13;
    fraction = to_word(0.93);
    target = 13.0 + fraction / FULL_SCALE;
    run_cycles(8192);
    check_run("fraction 0.93", target, 12, 15);

    // Top of the spread
    fraction = 24'hFFFFFF;
    target = 13.0 + fraction / FULL_SCALE;
    run_cycles(8192);
    check_run("fraction 1 - 2^-24", target, 12, 15);

    // Fraction changed mid-run, from a state the previous setting left behind
    fraction = to_word(0.93);
    run_cycles(777);
    fraction = to_word(0.965);
    target = 13.0 + fraction / FULL_SCALE;
    run_cycles(8192);
    check_run("fraction changed mid-run", target, 12, 15);

    // One triangle step per cycle, as the spread ramp moves it
    fraction = to_word(0.93);
    begin
      int mismatches;
      int unknown;
      mismatches = 0;
      unknown = 0;
      repeat (2000) begin
        @(negedge clk);
        if ($isunknown(sel))
          unknown++;
        else if (sel !== 3'(model_sel))
          mismatches++;
        fraction = fraction + 24'd587;
      end
      report("ramped fraction matches model", mismatches == 0 && unknown == 0,
             $sformatf("%0d mismatches, %0d unknown", mismatches, unknown));
    end

    // Enable low holds the integer part
    enable = 1'b0;
    integer_part = 5'd13;
    fraction = to_word(0.93);
    @(negedge clk);
    run_cycles(200);
    report("enable low, integer 13", run_unknown == 0 && run_low == 13 && run_high == 13,
           $sformatf("N from %0d to %0d", run_low, run_high));
    integer_part = 5'd14;
    @(negedge clk);
    run_cycles(200);
    report("enable low, integer 14", run_unknown == 0 && run_low == 14 && run_high == 14,
           $sformatf("N from %0d to %0d", run_low, run_high));

    // Restart from zero state
    integer_part = 5'd13;
    enable = 1'b1;
    run_cycles(8192);
    check_run("restart after enable", 13.0 + fraction / FULL_SCALE, 12, 15);

    // Saturation at the divider limits
    enable = 1'b0;
    integer_part = 5'd20;
    @(negedge clk);
    run_cycles(20);
    report("saturates at sel = 4", run_unknown == 0 && run_low == 16 && run_high == 16,
           $sformatf("N from %0d to %0d", run_low, run_high));
    integer_part = 5'd5;
    @(negedge clk);
    run_cycles(20);
    report("saturates at sel = 0", run_unknown == 0 && run_low == 12 && run_high == 12,
           $sformatf("N from %0d to %0d", run_low, run_high));
    integer_part = 5'd16;
    fraction = to_word(0.5);
    enable = 1'b1;
    run_cycles(1000);
    report("fractional run saturates at sel = 4",
           run_unknown == 0 && run_mismatches == 0 && run_high == 16,
           $sformatf("N up to %0d, %0d mismatches", run_high, run_mismatches));

    // Asynchronous reset mid-run
    integer_part = 5'd13;
    fraction = to_word(0.93);
    run_cycles(100);
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    report("asynchronous reset", !$isunknown(sel) && sel == 3'd2,
           $sformatf("sel = %b in reset", sel));
    @(negedge clk);
    rst_n = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
