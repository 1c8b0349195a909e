// Controller self-check

`timescale 1ns / 1ps

module botlock_ctrl_tb;

  logic       ref_clk = 1'b1;
  logic       rst_n = 1'b1;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       qc = 1'b0;
  logic       tc = 1'b0;
  logic       fast = 1'b0;
  logic       slow = 1'b0;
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

  // Count of the extractor
  // A ring injected on frequency gives K edges after each clear, which is
  // the tie unless a case drives the count itself.
  logic       count_forced = 1'b0;
  logic [3:0] count_value = 4'd0;
  wire  [3:0] count = count_forced ? count_value : {1'b0, k};

  int passed = 0;
  int failed = 0;
  int unknown_samples = 0;
  logic watch_unknown = 1'b0;
  logic cal_toggle = 1'b0;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] COMMAND = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] BAND_M = 3'd4;
  localparam logic [2:0] CODE_L = 3'd5;
  localparam logic [2:0] CODE_DC = 3'd6;
  localparam logic [2:0] CODE_DF = 3'd7;

  botlock_ctrl dut (.*);

  // Dither alone
  logic       dither_clear = 1'b0;
  logic       dither_hold = 1'b0;
  logic [2:0] dither_fraction = 3'd0;
  logic [4:0] dither_m = 5'd16;
  logic [5:0] dither_l = 6'd32;
  wire  [4:0] dither_out_m;
  wire  [5:0] dither_out_l;

  botlock_dither dither_dut (
    .ref_clk, .rst_n, .clear(dither_clear), .hold(dither_hold), .fraction(dither_fraction),
    .word_m(dither_m), .word_l(dither_l), .m(dither_out_m), .l(dither_out_l)
  );

  // Run REF at 100 MHz, falling at 5 ns
  always #5 ref_clk = !ref_clk;

  // Reduce every output to one bit
  // A reduction XOR is used because $isunknown misreads concatenations wider
  // than 32 bits in Icarus 13.
  function automatic logic outputs_known();
    return ^{rdata, step, k, band, m, l, dc, df, en, locked, inject} !== 1'bx;
  endfunction

  // Watch for unknown outputs
  always @(negedge ref_clk or negedge rst_n) begin
    #2;
    if (watch_unknown && !outputs_known()) begin
      unknown_samples++;
      if (unknown_samples <= 4) $display("rtl: unknown output at %0d ns", $time);
    end
  end

  // Check one condition
  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("rtl: FAIL %0s at %0d ns", what, $time);
    end
  endtask

  // Apply the extractor's outputs for one falling edge
  // Inputs move on the rising edge so that they are half a cycle old when
  // sampled. The slot bit TC stays, so the logic reads no new capture.
  task automatic cycle(input logic q, input logic go_down, input logic go_up);
    present(q, tc, go_down, go_up);
  endtask

  task automatic present(input logic q, input logic slot, input logic go_down, input logic go_up);
    @(posedge ref_clk);
    qc = q;
    tc = slot;
    fast = go_down;
    slow = go_up;
    @(negedge ref_clk);
    #1;
  endtask

  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(posedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    qc = 1'b0;
    fast = 1'b0;
    slow = 1'b0;
    @(negedge ref_clk);
    #1;
    we = 1'b0;
    addr = STATUS;
  endtask

  task automatic read(input logic [2:0] where, output logic [7:0] value);
    addr = where;
    #1;
    value = rdata;
    addr = STATUS;
  endtask

  function automatic int current();
    return 32 * m + l;
  endfunction

  // Tuning word in eighths of an LSB, fraction included
  function automatic int eighths();
    return 8 * (32 * int'(dut.word_m) + int'(dut.word_l)) + int'(dut.fraction);
  endfunction

  function automatic int delay_code();
    return 16 * dc + df;
  endfunction

  // Load codes and start in TRACK
  task automatic preload(input int band_value, input int m_value, input int l_value,
                         input int dc_value, input int df_value);
    write(BAND_M, 8'(band_value * 32 + m_value));
    write(CODE_L, 8'(l_value));
    write(CODE_DC, 8'(dc_value));
    write(CODE_DF, 8'(df_value));
    write(COMMAND, 8'h01);
    settle();
  endtask

  // Let VR settle after a start
  // The logic ignores the decisions of its first eight slots while the slot
  // bit alternates, which ends on a CAL capture. The last one carries no
  // flag, so the first TRACK capture after it takes none.
  task automatic settle();
    int word_before;
    int delay_before;
    word_before = current();
    delay_before = delay_code();
    for (int i = 0; i < 8; i++) present(1'b1, 1'(i % 2), i < 7, i < 7);
    check(current() == word_before && delay_code() == delay_before, "no decisions while VR settles");
  endtask

  // Read one capture of a known kind
  // A TRACK capture takes the flags read with the capture before it, so
  // flags for a TRACK decision come on an extra edge that repeats the slot
  // bit and is no capture.
  task automatic track(input logic q, input logic go_down, input logic go_up);
    check(step === 1'b1, "TRACK capture read with STEP high");
    check(tc === 1'b1, "a TRACK capture follows a CAL capture");
    if (go_down || go_up) present(q, 1'b1, go_down, go_up);
    present(q, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic cal(input logic q);
    check(step === 1'b1, "CAL capture read with STEP high");
    check(tc === 1'b0, "a CAL capture follows a TRACK capture");
    present(q, 1'b1, 1'b0, 1'b0);
  endtask

  // Pass the acquisition gears
  // Seven alternating decisions after a preload give four reversals once
  // the DCDL's own acquisition has ended, which reach any programmed gain.
  task automatic acquire();
    for (int i = 0; i < 7; i++) track_pair(1'(i % 2 == 0), 1'b0, 1'b0);
  endtask

  // Pass the DCDL's acquisition gear
  // Three CAL decisions of alternating sign, first given, move the fine code
  // by +-4 and end it where it started plus or minus four.
  task automatic cal_gear(input logic first);
    for (int i = 0; i < 3; i++) begin
      track(1'(i % 2 == 0), 1'b0, 1'b0);
      cal(i % 2 == 0 ? first : !first);
    end
  endtask

  // Run one TRACK slot and the CAL slot after it
  // The CAL decisions alternate so that the DCDL code stays put.
  task automatic track_pair(input logic q, input logic go_down, input logic go_up);
    track(q, go_down, go_up);
    cal(cal_toggle);
    cal_toggle = !cal_toggle;
  endtask

  // Run one word search of twelve 40-slot trials
  // Every window reads K, except one in the verify trial, which moves the
  // verify's sum by the offset.
  task automatic search(input int offset);
    for (int edge_index = 1; edge_index <= 480; edge_index++) begin
      @(posedge ref_clk);
      count_value = 4'(int'(k) + (edge_index == 460 ? offset : 0));
      qc = 1'b0;
      fast = 1'b0;
      slow = 1'b0;
      @(negedge ref_clk);
      #1;
    end
  endtask

  logic [7:0] value;
  int origin;
  int expected;
  int full;
  int middle;
  int lowest;
  int highest;
  logic moved;

  initial begin
    // Reset with every input known
    #1 rst_n = 1'b0;
    watch_unknown = 1'b1;
    #1;
    $display("rtl: reset");
    check(outputs_known(), "outputs known in reset");
    check(step === 1'b0 && en === 1'b0 && locked === 1'b0, "STEP low, EN low, unlocked in reset");
    check(band === 3'd4 && m === 5'd16 && l === 6'd32, "tuning at mid-code in reset");
    check(dc === 5'd16 && df === 5'd16 && k === 3'd7, "DCDL at mid-code, K 7 in reset");
    #20 rst_n = 1'b1;
    repeat (3) cycle(1'b1, 1'b0, 1'b1);
    check(step === 1'b0 && m === 5'd16 && l === 6'd32 && dc === 5'd16 && df === 5'd16,
          "BIAS ignores decisions after reset");

    // Read every register after reset
    $display("rtl: register map");
    read(CTRL, value);     check(value === 8'h38, "CTRL reads FCW 8, gain 3");
    read(COMMAND, value);  check(value === 8'h03, "state reads BIAS");
    read(BAND, value);     check(value === 8'h04, "BAND reads override off, value 4");
    read(STATUS, value);   check(value === 8'h00, "STATUS reads clear");
    read(BAND_M, value);   check(value === 8'h90, "band and M read 4 and 16");
    read(CODE_L, value);   check(value === 8'h20, "L reads 32");
    read(CODE_DC, value);  check(value === 8'h10, "DC reads 16");
    read(CODE_DF, value);  check(value === 8'h10, "DF reads 16");

    // Accept FCW 6 to 8 and refuse the rest
    write(CTRL, 8'h26);
    check(k === 3'd5, "FCW 6 gives K 5");
    write(CTRL, 8'h27);
    check(k === 3'd6, "FCW 7 gives K 6");
    write(CTRL, 8'h25);
    check(k === 3'd6, "FCW 5 refused");
    read(STATUS, value);   check(value[3] === 1'b1, "bad-FCW flag set by FCW 5");
    write(STATUS, 8'h08);
    read(STATUS, value);   check(value[3] === 1'b0, "bad-FCW flag cleared by writing one");
    write(CTRL, 8'h29);
    check(k === 3'd6, "FCW 9 refused");
    write(CTRL, 8'h30);
    read(CTRL, value);     check(value === 8'h37, "FCW 0 refused, gain 3 taken");
    write(CTRL, 8'h0f);
    read(CTRL, value);     check(value === 8'h07, "FCW 15 refused, gain 0 taken");
    read(STATUS, value);   check(value[3] === 1'b1, "bad-FCW flag set by FCW 15");
    write(STATUS, 8'h08);
    write(CTRL, 8'h28);
    check(k === 3'd7, "FCW 8 gives K 7");
    read(STATUS, value);   check(value === 8'h00, "STATUS clear after FCW 8");

    // Override the band
    write(BAND, 8'h0a);
    cycle(1'b0, 1'b0, 1'b0);
    check(band === 3'd2, "band override to 2 at the next edge");
    write(BAND_M, 8'hd3);
    check(band === 3'd2 && m === 5'd19, "band write ignored under override, M taken");
    write(BAND, 8'h00);
    write(BAND_M, 8'hb0);
    check(band === 3'd5 && m === 5'd16, "band write taken without override");
    read(BAND_M, value);   check(value === 8'hb0, "band and M read back");
    write(CODE_L, 8'h3f);
    read(CODE_L, value);   check(value === 8'h3f && l === 6'd63, "L written and read back");
    write(CODE_DC, 8'h03);
    read(CODE_DC, value);  check(value === 8'h03 && dc === 5'd3, "DC written and read back");
    write(CODE_DF, 8'h1e);
    read(CODE_DF, value);  check(value === 8'h1e && df === 5'd30, "DF written and read back");

    // Hold STEP high once started
    // The extractor alternates the slots itself.
    $display("rtl: STEP held in TRACK");
    preload(4, 16, 32, 16, 16);
    check(step === 1'b1, "start in TRACK sets STEP");
    read(COMMAND, value);  check(value === 8'h01, "state reads TRACK");
    for (int i = 0; i < 4; i++) begin
      track_pair(1'(i % 2), 1'b0, 1'b0);
      check(step === 1'b1, "STEP stays high through TRACK");
    end

    // Take a repeated slot bit as no capture
    track(1'b0, 1'b0, 1'b0);
    origin = eighths();
    expected = delay_code();
    cal(1'b1);
    cycle(1'b0, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0);
    check(delay_code() == expected - 1 && eighths() == origin, "a repeated CAL slot bit moves nothing");
    read(COMMAND, value);  check(value === 8'h01, "two repeats keep TRACK");

    // Stop tracking on a code write
    write(CODE_L, 8'h21);
    check(step === 1'b0 && l === 6'd33, "code write in TRACK returns to IDLE");
    read(COMMAND, value);  check(value === 8'h00, "state reads IDLE after a code write");
    origin = current();
    expected = delay_code();
    repeat (2) cycle(1'b1, 1'b0, 1'b1);
    check(current() == origin && delay_code() == expected, "no decisions after a code write");

    // Cross the tuning seams
    $display("rtl: tuning seams");
    preload(4, 10, 62, 16, 16);
    origin = current();
    track_pair(1'b0, 1'b0, 1'b1);
    check(m === 5'd10 && l === 6'd63 && current() == origin + 1, "SLOW raises L 62 to 63");
    track_pair(1'b0, 1'b0, 1'b1);
    check(m === 5'd11 && l === 6'd32 && current() == origin + 2, "SLOW from L 63 gives M+1, L 32");
    track_pair(1'b1, 1'b1, 1'b0);
    check(m === 5'd11 && l === 6'd31 && current() == origin + 1, "FAST overrides q and lowers L");
    track_pair(1'b0, 1'b0, 1'b1);
    check(m === 5'd11 && l === 6'd32, "dither across the seam leaves M alone");
    preload(4, 11, 0, 16, 16);
    origin = current();
    track_pair(1'b0, 1'b1, 1'b0);
    check(m === 5'd10 && l === 6'd31 && current() == origin - 1, "FAST from L 0 gives M-1, L 31");
    track_pair(1'b1, 1'b1, 1'b1);
    check(m === 5'd10 && l === 6'd30, "FAST wins over SLOW");
    track(1'b0, 1'b0, 1'b0);
    origin = current();
    expected = delay_code();
    present(1'b0, 1'b1, 1'b1, 1'b1);
    check(current() == origin, "FAST and SLOW leave the word alone in a CAL slot");
    check(delay_code() == expected, "a CAL capture with FAST or SLOW leaves the DCDL code alone");

    // Saturate the tuning word
    preload(4, 31, 62, 16, 16);
    track_pair(1'b0, 1'b0, 1'b1);
    read(STATUS, value);   check(value[5] === 1'b1, "DAC-at-end set at M 31, L 63");
    track_pair(1'b0, 1'b0, 1'b1);
    check(m === 5'd31 && l === 6'd63, "tuning word holds at its top");
    preload(4, 0, 1, 16, 16);
    read(STATUS, value);   check(value[5] === 1'b0, "DAC-at-end clear away from the ends");
    track_pair(1'b0, 1'b1, 1'b0);
    track_pair(1'b0, 1'b1, 1'b0);
    check(m === 5'd0 && l === 6'd0, "tuning word holds at its bottom");
    read(STATUS, value);   check(value[5] === 1'b1, "DAC-at-end set at M 0, L 0");

    // Cross the DCDL seams
    $display("rtl: DCDL seams");
    preload(4, 16, 32, 5, 26);
    track(1'b1, 1'b0, 1'b0);
    check(dc === 5'd5 && df === 5'd26, "TRACK slot leaves the DCDL code alone");
    cal(1'b0);
    check(dc === 5'd5 && df === 5'd30, "CAL steps four fine LSB while acquiring");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    track(1'b1, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd5 && df === 5'd30, "two sign changes end the DCDL's acquisition");
    track(1'b1, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd5 && df === 5'd31, "q 0 in CAL raises DF");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd6 && df === 5'd16 && dut.seam_search === 1'b1, "up from DF 31 gives DC+1 and searches DF from 16");
    read(COMMAND, value);  check(value === 8'h21, "COMMAND bit 5 shows the search in TRACK");

    // Search DF after the seam
    // Each CAL decision sets one bit of DF from the top. The BBPD's TRACK
    // decisions are ignored meanwhile, and FAST and SLOW still act.
    origin = eighths();
    track(1'b1, 1'b0, 1'b0);
    check(eighths() == origin, "a BBPD decision during the search leaves the word");
    cal(1'b1);
    check(dc === 5'd6 && df === 5'd8, "q 1 clears bit 4 and tries bit 3");
    track(1'b0, 1'b0, 1'b1);
    check(eighths() == origin + 8, "SLOW raises the word during the search");
    cal(1'b0);
    check(df === 5'd12, "q 0 keeps bit 3 and tries bit 2");
    track(1'b1, 1'b1, 1'b0);
    check(eighths() == origin, "FAST lowers the word during the search");
    cal(1'b1);
    check(df === 5'd10, "q 1 clears bit 2 and tries bit 1");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(df === 5'd11 && dut.seam_search === 1'b1, "q 0 keeps bit 1 and tries bit 0");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd6 && df === 5'd10 && dut.seam_search === 1'b0, "the fifth decision ends the search at DF 10");
    read(COMMAND, value);  check(value === 8'h01, "COMMAND bit 5 clear after the search");
    check(eighths() == origin, "the word held through the search");
    track(1'b1, 1'b0, 1'b0);
    check(eighths() != origin, "BBPD decisions act again after the search");
    cal(1'b0);
    check(dc === 5'd6 && df === 5'd11, "one fine step a decision after the search");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd6 && df === 5'd10, "q 1 in CAL lowers DF");
    preload(4, 16, 32, 6, 4);
    cal_gear(1'b1);
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd5 && df === 5'd16 && dut.seam_search === 1'b1, "down from DF 0 gives DC-1 and searches DF from 16");
    repeat (5) begin
      track(1'b0, 1'b0, 1'b0);
      cal(1'b0);
    end
    check(dc === 5'd5 && df === 5'd31 && dut.seam_search === 1'b0, "five q 0 decisions find DF 31");

    // Stop a wide step at an end of DF
    preload(4, 16, 32, 6, 2);
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd6 && df === 5'd0 && dut.seam_search === 1'b0, "a four-step stride stops at DF 0");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd5 && df === 5'd16 && dut.seam_search === 1'b1, "the next decision past DF 0 searches at DC-1");
    preload(4, 16, 32, 6, 29);
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd6 && df === 5'd31 && dut.seam_search === 1'b0, "a four-step stride stops at DF 31");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd7 && df === 5'd16 && dut.seam_search === 1'b1, "the next decision past DF 31 searches at DC+1");
    preload(4, 16, 32, 31, 27);
    cal_gear(1'b0);
    read(STATUS, value);   check(value[4] === 1'b1, "DCDL-at-end set at DC 31, DF 31");
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(dc === 5'd31 && df === 5'd31, "DCDL code holds at its top");
    preload(4, 16, 32, 0, 4);
    cal_gear(1'b1);
    track(1'b0, 1'b0, 1'b0);
    cal(1'b1);
    check(dc === 5'd0 && df === 5'd0, "DCDL code holds at its bottom");
    read(STATUS, value);   check(value[4] === 1'b1, "DCDL-at-end set at DC 0, DF 0");

    // Halve the step on each reversal
    $display("rtl: integrator");
    write(CTRL, 8'h38);
    preload(4, 16, 32, 16, 16);
    origin = eighths();
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin + 4, "gear 1 after a preload: an up moves half an LSB");
    track_pair(1'b0, 1'b0, 1'b0);
    check(eighths() == origin, "a reversal while the DCDL acquires keeps gear 1");
    track_pair(1'b0, 1'b0, 1'b0);
    check(eighths() == origin - 4, "gear 1 holds while the sign holds");
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin - 2, "first reversal halves the step");
    track_pair(1'b0, 1'b0, 1'b0);
    check(eighths() == origin - 3, "second reversal reaches an eighth");
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin - 2, "gain 3 stays at an eighth");
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin - 1, "an eighth holds while the sign holds");

    // Integrate decisions at every gain
    for (int gain = 0; gain < 4; gain++) begin
      write(CTRL, 8'(gain * 16 + 8));
      preload(4, 16, 32, 16, 16);
      acquire();
      origin = eighths();
      repeat (15) track_pair(1'b1, 1'b0, 1'b0);
      expected = 15 * (8 >> gain);
      check(eighths() == origin + expected, $sformatf("gain %0d: 15 ups give %0d eighths", gain, expected));
      track_pair(1'b1, 1'b0, 1'b0);
      expected += 8 >> (gain == 0 ? 0 : gain - 1);
      check(eighths() == origin + expected, $sformatf("gain %0d: the sixteenth up in a row doubles the step", gain));

      // Alternate decisions once settled
      acquire();
      lowest = eighths();
      highest = lowest;
      for (int i = 0; i < 40; i++) begin
        track_pair(1'(i % 2 == 0), 1'b0, 1'b0);
        lowest = eighths() < lowest ? eighths() : lowest;
        highest = eighths() > highest ? eighths() : highest;
      end
      check(highest - lowest == (8 >> gain), $sformatf("gain %0d: alternate decisions move one step", gain));
    end

    // Reset the gear on a second FAST in a row
    write(CTRL, 8'h38);
    preload(4, 16, 32, 16, 16);
    acquire();
    origin = eighths();
    track_pair(1'b1, 1'b1, 1'b0);
    check(eighths() == origin - 8, "FAST steps one whole LSB");
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin - 7, "one FAST keeps the gear");
    origin = eighths();
    track_pair(1'b1, 1'b1, 1'b0);
    track_pair(1'b1, 1'b1, 1'b0);
    check(eighths() == origin - 16, "two FAST slots step two LSB");
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin - 8, "two FAST slots in a row return to gear 0");

    // Dither the DAC with the fraction
    $display("rtl: dither");
    for (int fraction = 0; fraction < 8; fraction++) begin
      for (int place = 0; place < 3; place++) begin
        dither_fraction = 3'(fraction);
        dither_m = place == 0 ? 5'd16 : (place == 1 ? 5'd10 : 5'd31);
        dither_l = place == 0 ? 6'd40 : 6'd63;
        dither_clear = 1'b1;
        @(negedge ref_clk);
        #1 dither_clear = 1'b0;
        origin = 32 * int'(dither_m) + int'(dither_l);
        lowest = 32 * int'(dither_out_m) + int'(dither_out_l);
        highest = lowest;
        expected = 0;
        for (int i = 0; i < 8; i++) begin
          expected += 32 * int'(dither_out_m) + int'(dither_out_l) - origin;
          lowest = 32 * int'(dither_out_m) + int'(dither_out_l) < lowest ? 32 * int'(dither_out_m) + int'(dither_out_l) : lowest;
          highest = 32 * int'(dither_out_m) + int'(dither_out_l) > highest ? 32 * int'(dither_out_m) + int'(dither_out_l) : highest;
          @(negedge ref_clk);
          #1;
        end
        check(expected == (place == 2 ? 0 : fraction),
              $sformatf("fraction %0d at M %0d L %0d: eight cycles add %0d LSB", fraction, dither_m, dither_l, expected));
        check(highest - lowest <= 1, $sformatf("fraction %0d: the DAC moves at most one LSB", fraction));
        check(dither_out_l >= 6'd32 || place == 0, "dither across the seam re-enters L at 32");
      end
    end
    dither_hold = 1'b1;
    dither_m = 5'd16;
    dither_l = 6'd40;
    dither_fraction = 3'd3;
    #1 lowest = int'(dither_out_l);
    repeat (8) begin
      @(negedge ref_clk);
      #1;
      if (int'(dither_out_l) != lowest) lowest = -1;
    end
    check(lowest >= 0, "a held dither keeps its output");
    dither_hold = 1'b0;

    // Hold codes in standby and resume in TRACK
    $display("rtl: standby");
    preload(4, 20, 40, 12, 7);
    track_pair(1'b0, 1'b0, 1'b1);
    write(CTRL, 8'h78);
    cycle(1'b1, 1'b0, 1'b1);
    check(en === 1'b0 && step === 1'b0, "standby drops EN and STEP");
    read(COMMAND, value);  check(value === 8'h02, "state reads STANDBY");
    origin = current();
    expected = delay_code();
    repeat (6) cycle(1'b1, 1'b1, 1'b0);
    check(current() == origin && delay_code() == expected && en === 1'b0, "codes held in standby");
    write(CTRL, 8'h38);
    cycle(1'b0, 1'b0, 1'b0);
    check(en === 1'b1 && step === 1'b1, "standby exit raises EN and starts a TRACK slot");
    check(current() == origin && delay_code() == expected, "standby exit keeps the held codes");
    settle();
    origin = eighths();
    track_pair(1'b1, 1'b0, 1'b0);
    check(eighths() == origin + (8 >> 3), "standby exit resumes at the programmed gain");
    // Compare the word itself: the DAC codes carry the fraction's dither
    origin = eighths();
    track_pair(1'b0, 1'b0, 1'b1);
    check(eighths() == origin + 8, "tracking resumes after standby");
    expected = delay_code();
    track(1'b0, 1'b0, 1'b0);
    cal(1'b0);
    check(delay_code() == expected + 1, "standby exit keeps the one-step DCDL stride");

    // Restart the band search at mid-code
    write(COMMAND, 8'h02);
    check(step === 1'b0 && m === 5'd16 && l === 6'd32 && dc === 5'd16 && df === 5'd16 && band === 3'd4,
          "restart enters BAND at mid-code");
    read(COMMAND, value);  check(value === 8'h04, "state reads BAND after restart");
    write(CTRL, 8'h78);
    cycle(1'b0, 1'b0, 1'b0);
    check(en === 1'b0, "standby during BAND drops EN");
    write(CTRL, 8'h38);
    cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);
    check(value === 8'h04 && en === 1'b1 && step === 1'b0, "standby entered from BAND returns to BAND");

    // Hold a restart written in standby until the exit
    preload(4, 20, 40, 12, 7);
    write(CTRL, 8'h78);
    cycle(1'b0, 1'b0, 1'b0);
    write(COMMAND, 8'h02);
    moved = en;
    repeat (4) begin
      cycle(1'b0, 1'b0, 1'b0);
      moved = moved | en;
    end
    read(COMMAND, value);
    check(value === 8'h02 && moved === 1'b0, "a restart written in standby keeps EN low");
    write(CTRL, 8'h38);
    cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);
    check(value === 8'h04 && en === 1'b1, "the exit after a restart in standby enters BAND");

    // Accept the count from 3 edges below 32 K to 32 K
    // With the band overridden, DSAR follows the restart at once. Every trial
    // at the goal reads fast, so the word ends at 0.
    $display("rtl: count window");
    count_forced = 1'b1;
    write(BAND, 8'h0c);
    write(COMMAND, 8'h02);
    cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);  check(value === 8'h05, "an overridden band enters DSAR at once");
    search(1);
    read(COMMAND, value);  check(value === 8'h05 && inject === 1'b0, "a verify at 32 K + 1 misses");
    check(m === 5'd16 && l === 6'd32, "a missed verify searches again from mid-code");
    read(STATUS, value);   check(value[2] === 1'b1, "a fast word at its bottom in a fixed band raises no-band");
    write(STATUS, 8'h04);
    search(-4);
    read(COMMAND, value);  check(value === 8'h05 && inject === 1'b0, "a verify at 32 K - 4 misses");
    search(-4);
    read(COMMAND, value);
    check(value === 8'h08 && en === 1'b0 && inject === 1'b0, "a third miss stops with EN low and the acquisition-failed bit");
    repeat (4) cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);  check(value === 8'h08, "the stop holds");
    write(COMMAND, 8'h02);
    cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);  check(value === 8'h05, "a restart clears the acquisition-failed bit");
    search(-3);
    read(COMMAND, value);
    check(value === 8'h06 && inject === 1'b1 && en === 1'b1, "a verify at 32 K - 3 turns injection on in DCAL");
    check(dc === 5'd16 && df === 5'd0, "DCAL starts at DC 16 with DF at 0");
    repeat (8) cycle(1'b1, 1'b0, 1'b0);
    read(COMMAND, value);
    check(value === 8'h06 && dc === 5'd16 && df === 5'd0, "DCAL ignores eight slots while VR settles");
    check(step === 1'b1, "STEP high in DCAL");
    repeat (4) begin
      present(1'b1, 1'b0, 1'b0, 1'b0);
      present(1'b0, 1'b1, 1'b0, 1'b0);
    end
    check(dc === 5'd31 && df === 5'd0, "DC searched with DF at 0");
    present(1'b1, 1'b0, 1'b0, 1'b0);
    present(1'b0, 1'b1, 1'b0, 1'b0);
    check(dc === 5'd31 && df === 5'd16, "DF searched from 16 once DC is found");
    repeat (5) begin
      present(1'b1, 1'b0, 1'b0, 1'b0);
      present(1'b0, 1'b1, 1'b0, 1'b0);
    end
    read(COMMAND, value);
    check(value === 8'h01 && dc === 5'd31 && df === 5'd31 && inject === 1'b1,
          "ten CAL captures, then TRACK, and TRACK captures ignored in DCAL");
    write(CTRL, 8'h36);
    cycle(1'b0, 1'b0, 1'b0);
    read(COMMAND, value);  check(value === 8'h05 && inject === 1'b0, "an FCW write searches again with injection off");
    search(0);
    read(COMMAND, value);  check(value === 8'h06 && inject === 1'b1, "FCW 6: a verify at 32 K turns injection on");
    write(BAND, 8'h00);
    write(CTRL, 8'h38);
    count_forced = 1'b0;

    // Lock on quiet windows and lose lock on a wild one
    $display("rtl: lock detector");
    preload(4, 16, 32, 16, 16);
    repeat (32) track_pair(1'b1, 1'b0, 1'b0);
    check(locked === 1'b0, "no lock after a wild window");
    preload(4, 16, 32, 16, 16);
    for (int i = 0; i < 64; i++) track_pair(1'(i % 16 < 11), 1'b0, 1'b0);
    check(locked === 1'b0, "no lock on two windows of 12 net ups");
    preload(4, 16, 32, 16, 16);
    for (int i = 0; i < 32; i++) track_pair(1'(i % 16 < 10), 1'b0, 1'b0);
    check(locked === 1'b0, "no lock after one quiet window");
    for (int i = 0; i < 32; i++) track_pair(1'(i % 16 < 10), 1'b0, 1'b0);
    check(locked === 1'b1, "lock after two windows of 8 net ups");
    read(STATUS, value);   check(value[0] === 1'b1, "STATUS shows lock");
    for (int i = 0; i < 32; i++) track_pair(1'(i < 27), 1'b0, 1'b0);
    check(locked === 1'b1, "lock holds through a window of 22 net ups");
    for (int i = 0; i < 32; i++) track_pair(1'(i % 8 != 0), 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b0);
    read(STATUS, value);
    check(locked === 1'b0 && value[1] === 1'b1, "24 net ups in a window drop lock and set loss-of-lock");
    write(STATUS, 8'h02);
    read(STATUS, value);   check(value[1] === 1'b0, "loss-of-lock cleared by writing one");

    // Keep lock through a seam search
    // The search's TRACK slots, all ups here, must not reach the detector.
    preload(4, 16, 32, 16, 29);
    cal_gear(1'b1);
    for (int i = 0; i < 64; i++) track_pair(1'(i % 2), 1'b0, 1'b0);
    check(locked === 1'b1, "lock before the seam");
    while (dut.seam_search !== 1'b1 && dc === 5'd16) begin
      track(1'b0, 1'b0, 1'b0);
      cal(1'b0);
    end
    check(dc === 5'd17 && dut.seam_search === 1'b1, "the seam search starts while locked");
    expected = int'(dut.lock_detect.count);
    origin = eighths();
    repeat (5) begin
      track(1'b1, 1'b0, 1'b0);
      cal(1'b1);
    end
    check(dut.seam_search === 1'b0 && df === 5'd0, "five q 1 decisions find DF 0");
    check(locked === 1'b1, "lock kept through the seam search");
    check(int'(dut.lock_detect.count) == expected && eighths() == origin,
          "decisions of the search reach neither the detector nor the word");

    // Lose lock on a second count other than K within a window
    preload(4, 16, 32, 16, 16);
    for (int i = 0; i < 64; i++) track_pair(1'(i % 16 < 10), 1'b0, 1'b0);
    check(locked === 1'b1, "lock before the count checks");
    count_forced = 1'b1;
    count_value = 4'd0;
    repeat (2) cycle(1'b0, 1'b0, 1'b0);
    check(locked === 1'b1, "windows without an edge leave lock to the ring restart");
    count_value = 4'(int'(k) + 1);
    cycle(1'b0, 1'b0, 1'b0);
    check(locked === 1'b1, "one count above K keeps lock");
    count_value = 4'(int'(k) - 1);
    cycle(1'b0, 1'b0, 1'b0);
    count_forced = 1'b0;
    check(locked === 1'b0, "a second count other than K drops lock at once");
    cycle(1'b0, 1'b0, 1'b0);
    read(STATUS, value);
    check(locked === 1'b0 && value[1] === 1'b1, "and sets loss-of-lock an edge later");
    write(STATUS, 8'h02);
    preload(4, 16, 32, 31, 31);
    for (int i = 0; i < 96; i++) begin
      track(1'(i % 2), 1'b0, 1'b0);
      cal(1'b0);
    end
    check(locked === 1'b0, "DCDL code at its end blocks lock");

    // Flag an FCW that no band reaches
    // The flag, like a band hop, waits for eight pushes past the word's end.
    $display("rtl: no-band flag");
    preload(7, 31, 62, 16, 16);
    track_pair(1'b0, 1'b0, 1'b1);
    read(STATUS, value);   check(value[2] === 1'b0, "no-band clear below the top of band 7");
    repeat (7) track_pair(1'b0, 1'b0, 1'b1);
    read(STATUS, value);   check(value[2] === 1'b0, "no-band clear after seven pushes at the top of band 7");
    track_pair(1'b0, 1'b0, 1'b1);
    read(STATUS, value);   check(value[2] === 1'b1, "no-band set by SLOW at the top of band 7");
    write(STATUS, 8'h04);
    preload(4, 31, 63, 16, 16);
    track_pair(1'b0, 1'b0, 1'b1);
    read(STATUS, value);   check(value[2] === 1'b0, "no-band clear at the top of band 4");
    preload(0, 0, 0, 16, 16);
    repeat (8) track_pair(1'b0, 1'b1, 1'b0);
    read(STATUS, value);   check(value[2] === 1'b1, "no-band set by FAST at the bottom of band 0");

    // Report
    check(unknown_samples == 0, "no unknown output after reset");
    $display("rtl: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "rtl: self-check failed");
    $finish;
  end

endmodule
