// Controller reset test

`timescale 1ns / 1ps

module botlock_reset_tb;

  logic       ref_clk = 1'b1;
  logic       rst_n;
  logic [2:0] addr = 3'd3;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       qc = 1'b0;
  logic       tc = 1'b0;
  logic       fast = 1'b0;
  logic       slow = 1'b0;
  logic [3:0] count = 4'd0;
  wire  [7:0] rdata;
  wire        step;
  wire  [2:0] k;
  wire  [2:0] band;
  wire  [4:0] m;
  wire  [5:0] l;
  wire  [4:0] dc;
  wire  [4:0] df;
  wire        en;
  wire        locked;
  wire        inject;

  int passed = 0;
  int failed = 0;
  logic [31:0] noise = 32'h1d87_2b41;

  botlock_ctrl dut (.*);

  always #5 ref_clk = !ref_clk;

  // Test every output port for unknown bits
  // Each port is tested alone because Icarus 13 misreads $isunknown on
  // concatenations wider than 32 bits.
  function automatic logic all_known();
    return !$isunknown(rdata) && !$isunknown(step) && !$isunknown(k) && !$isunknown(band) &&
           !$isunknown(m) && !$isunknown(l) && !$isunknown(dc) && !$isunknown(df) &&
           !$isunknown(en) && !$isunknown(locked) && !$isunknown(inject);
  endfunction

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 8) $display("reset: FAIL %0s at %0d ns", what, $time);
    end
  endtask

  // Step a 32-bit Galois LFSR
  function automatic logic [31:0] advance(input logic [31:0] value);
    return value[0] ? (value >> 1) ^ 32'hd000_0001 : value >> 1;
  endfunction

  // Check every register's read-back
  task automatic read_all(input string when);
    for (int where = 0; where < 8; where++) begin
      addr = 3'(where);
      #0.1;
      check(all_known(), $sformatf("outputs known reading address %0d %0s", where, when));
    end
    addr = 3'd3;
  endtask

  // Drive random inputs and bus writes for a number of cycles
  task automatic wander(input int cycles, input int write_every);
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_clk);
      noise = advance(noise);
      qc = noise[0];
      tc = noise[27];
      fast = noise[1] & noise[2];
      slow = noise[3] & noise[4];
      count = noise[8:5];
      we = (noise[15:9] % 7'(write_every)) == 7'd0;
      addr = noise[18:16];
      wdata = noise[26:19];
      @(negedge ref_clk);
      #2;
      we = 1'b0;
      check(all_known(), "outputs known after a falling edge");
    end
    addr = 3'd3;
  endtask

  initial begin
    // Hold reset from power-up
    // The reset pin is unknown at power-up and then driven low, which is
    // the falling edge that the flip-flops' asynchronous reset needs.
    $display("reset: asserted at power-up");
    #0.1 rst_n = 1'b0;
    #0.9;
    check(all_known(), "outputs known 1 ns into reset");
    read_all("in reset");
    repeat (3) @(negedge ref_clk);
    #1;
    check(all_known(), "outputs known after falling edges in reset");
    check(en === 1'b0 && inject === 1'b0 && step === 1'b0 && locked === 1'b0, "EN, injection, STEP and lock low in reset");

    // Release and run the sequencer with random inputs
    $display("reset: released, random inputs");
    @(posedge ref_clk);
    rst_n = 1'b1;
    wander(400, 127);
    read_all("after the first 400 cycles");

    // Add random bus writes
    $display("reset: random bus writes");
    wander(3000, 13);
    read_all("after random writes");

    // Reset again mid-run
    $display("reset: asserted again mid-cycle");
    #3 rst_n = 1'b0;
    #0.1;
    check(all_known(), "outputs known at a reset mid-run");
    check(en === 1'b0 && inject === 1'b0, "EN and injection fall with reset");
    read_all("in the second reset");
    #20 rst_n = 1'b1;
    wander(300, 127);

    $display("reset: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset: unknown outputs");
    $finish;
  end

endmodule
