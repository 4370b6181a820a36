// Reset test for kentri_logic

`timescale 1ns/1ps

module reset_tb;

  localparam real REFERENCE_PERIOD = 8.0;
  localparam real FEEDBACK_PERIOD = 7.9;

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

  // Free-running clocks
  // fb runs 1.3% fast and starts out of phase, so the two domains leave reset at unrelated times.
  initial begin
    #3.0;
    forever #(REFERENCE_PERIOD / 2) refclk = !refclk;
  end

  initial begin
    #2.3;
    forever #(FEEDBACK_PERIOD / 2) fb = !fb;
  end

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Unknown bits, each output counted once
  localparam int OUTPUTS = 6;

  function automatic string output_name(input int index);
    case (index)
      0:       return "en";
      1:       return "cal";
      2:       return "bank";
      3:       return "fallback";
      4:       return "sel";
      default: return "reg_rdata";
    endcase
  endfunction

  bit unknown[OUTPUTS];
  int unknown_checks = 0;

  task automatic check_unknown(input string when);
    logic [7:0] read_back[16];
    bit         found[OUTPUTS];

    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      read_back[address] = reg_rdata;
    end
    reg_addr = '0;

    found[0] = $isunknown(en);
    found[1] = $isunknown(cal);
    found[2] = $isunknown(bank);
    found[3] = $isunknown(fallback);
    found[4] = $isunknown(sel);
    found[5] = 1'b0;
    for (int address = 0; address < 16; address++)
      if ($isunknown(read_back[address])) begin
        if (!unknown[5])
          $display("unknown reg_rdata at address %0d %s: %b", address, when, read_back[address]);
        found[5] = 1'b1;
      end

    for (int i = 0; i < OUTPUTS; i++)
      if (found[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown %s %s", output_name(i), when);
      end
    unknown_checks++;
  endtask

  task automatic read_register(input int address, output logic [7:0] value);
    reg_addr = 4'(address);
    #0.01;
    value = reg_rdata;
    reg_addr = '0;
  endtask

  // Register reset values
  function automatic logic [7:0] expected(input int address);
    case (address)
      0:       return 8'h01;  // control, enable set
      3:       return 8'h0E;  // integer 14
      7:       return 8'h4B;  // spread step 587
      8:       return 8'h02;
      default: return 8'h00;
    endcase
  endfunction

  initial begin
    logic [7:0] value;
    int         count;

    // Reset asserted before the first clock edge, so that a flop left out of the reset is
    // still unknown here
    #1.0 rst_n = 1'b0;
    #0.5;
    check_unknown("at reset, before any clock edge");
    report("en low in reset", en === 1'b0, $sformatf("en = %b", en));
    report("cal low in reset", cal === 1'b0, $sformatf("cal = %b", cal));
    report("bank 0 in reset", bank === 3'd0, $sformatf("bank = %b", bank));
    report("fallback low in reset", fallback === 1'b0, $sformatf("fallback = %b", fallback));
    report("sel 2 in reset", sel === 3'd2, $sformatf("sel = %b", sel));

    // Held with both clocks running
    repeat (20) begin
      @(posedge refclk);
      #1.3;
      check_unknown("in reset with the clocks running");
    end

    // Release between clock edges
    #2.1 rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    #1.0;

    for (int address = 0; address < 16; address++) begin
      read_register(address, value);
      report($sformatf("register %0d reset value", address), value === expected(address),
             $sformatf("read %h, expected %h", value, expected(address)));
    end

    // Through the bias wait and into the cal wait
    repeat (200) begin
      @(negedge refclk);
      check_unknown("in the bias wait");
    end
    report("en asserted after the release", en === 1'b1, $sformatf("en = %b", en));
    report("cal low in the bias wait", cal === 1'b0, $sformatf("cal = %b", cal));

    repeat (200) begin
      @(negedge refclk);
      check_unknown("in the cal wait");
    end
    report("cal asserted after the bias wait", cal === 1'b1, $sformatf("cal = %b", cal));
    report("no stall with fb running", dut.fb_stalled === 1'b0,
           $sformatf("fb_stalled = %b", dut.fb_stalled));
    report("sel stays 2", sel === 3'd2, $sformatf("sel = %b", sel));

    // Results
    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      count += unknown[i];
    report("no unknown output", count == 0, $sformatf("%0d outputs with unknown bits", count));
    report("unknown checks ran", unknown_checks > 400, $sformatf("%0d checks", unknown_checks));

    $display("reset_unknown = %0d", count);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule
