// Botlock controller

module botlock_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic       qc,
  input  logic       tc,
  input  logic       fast,
  input  logic       slow,
  output logic       step,
  output logic [2:0] k,
  output logic [2:0] band,
  output logic [4:0] m,
  output logic [5:0] l,
  output logic [4:0] dc,
  output logic [4:0] df,
  output logic       en,
  output logic       locked,
  input  logic [3:0] count,
  output logic       inject
);

  localparam logic [2:0] TRACK = 3'd1;

  localparam int M_MID = 16;
  localparam int L_MID = 32;
  localparam logic [3:0] SETTLE_SLOTS = 4'd8;
  localparam logic [2:0] BAND_MID = 3'd4;

  logic [2:0] state;
  logic       start;
  logic       resume;
  logic       acquired;
  logic       leave;
  logic       searching;
  logic       enter_track;
  logic       fresh;
  logic       fcw_change;
  logic       load_band;
  logic [2:0] band_value;
  logic       load_word;
  logic [4:0] m_value;
  logic [5:0] l_value;
  logic       load_delay;
  logic [4:0] dc_value;
  logic [4:0] df_value;
  logic       ring_restart;
  logic       acquire_failed;
  logic       ring_dead;
  logic       slipped;

  logic [3:0] fcw;
  logic [1:0] gain;
  logic       standby;
  logic       override_enable;
  logic [2:0] override_band;
  logic       start_track;
  logic       restart;
  logic       write_band_m;
  logic       write_l;
  logic       write_dc;
  logic       write_df;
  logic       code_write;

  logic       last_tc;
  logic       new_capture;
  logic       repeated;
  logic       cal_capture;
  logic       track_capture;
  logic       track_fast;
  logic       track_slow;
  logic       running;
  logic       cal_slot;
  logic       track_slot;
  logic       direct;
  logic       track_up;
  logic       carry;
  logic       borrow;
  logic       tune_up;
  logic       tune_down;
  logic       tune_top;
  logic       tune_bottom;
  logic       dcdl_top;
  logic       dcdl_bottom;
  logic       dcdl_end;
  logic       seam_search;
  logic       dcdl_clamped;
  logic       dac_end;
  logic       no_band;
  logic       lost;
  logic [1:0] gear;
  logic [1:0] decision_gear;
  logic       reversal;
  logic       run_out;
  logic [3:0] same_sign;
  logic       flagged;
  logic [3:0] settling;
  logic       have_last;
  logic       last_up;
  logic [2:0] fraction;
  logic [4:0] word_m;
  logic [5:0] word_l;
  logic [1:0] cal_reversals;
  logic       cal_have_last;
  logic       cal_last;
  logic       cal_acquiring;

  // Registers
  botlock_regs regs (
    .ref_clk, .rst_n, .addr, .wdata(wdata[6:0]), .we, .rdata,
    .state, .locked, .lost, .no_band, .dcdl_end, .dac_end, .ring_restart, .acquire_failed, .ring_dead,
    .dcdl_search(seam_search),
    .band, .m(word_m), .l(word_l), .dc, .df,
    .fcw, .gain, .standby, .override_enable, .override_band,
    .start_track, .restart, .fcw_change,
    .write_band_m, .write_l, .write_dc, .write_df
  );

  assign k = 3'(fcw - 4'd1);

  // Sequence the modes
  // EN stays low through reset, BIAS and while codes are loaded, so the ring
  // starts with its own codes and VR charges from zero. A code write stops
  // the sequencer until the next start, so a preload is never mixed with
  // decisions.
  assign code_write = write_band_m || write_l || write_dc || write_df;
  assign enter_track = start || resume || acquired;
  assign fresh = start || acquired || searching || code_write;

  botlock_sequencer sequencer (
    .ref_clk, .rst_n, .standby, .restart, .start_track, .code_write, .fcw_change,
    .k, .override_enable, .count, .qc, .cal_capture, .repeated,
    .band, .word_m, .word_l, .dc, .df,
    .tune_up, .tune_down, .tune_top, .tune_bottom,
    .settling(settling != '0), .locked, .slipped,
    .state, .step, .en, .inject, .start, .resume, .acquired, .leave, .searching,
    .load_band, .band_value, .load_word, .m_value, .l_value,
    .load_delay, .dc_value, .df_value, .no_band, .ring_restart, .acquire_failed, .ring_dead
  );

  // Read the capture of the last strobe
  // The extractor captures Q and its slot flop on a strobe from the ring, on
  // CK edge FCW/2 + 1, so each REF falling edge reads the capture of the
  // cycle before. The slot flop has toggled to TRACK before the strobe of a
  // cycle that took CAL, so a set slot bit marks a CAL decision. A capture
  // whose slot bit repeats the last one is a slot without edge K. FAST and
  // SLOW describe the cycle before, so a TRACK capture takes the flags that
  // came with the CAL capture of its own cycle.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      last_tc <= 1'b0;
      track_fast <= 1'b0;
      track_slow <= 1'b0;
    end else begin
      last_tc <= tc;
      track_fast <= fast;
      track_slow <= slow;
    end
  end

  assign new_capture = tc != last_tc;
  assign repeated = !new_capture;
  assign cal_capture = new_capture && tc && !fast && !slow;
  assign track_capture = new_capture && !tc;

  // Wait for VR after the ring starts
  // VR's decoupling takes 50 to 80 ns to charge, so decisions of the first
  // eight slots after a start or a standby exit are ignored while T runs.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      settling <= '0;
    end else if (enter_track) begin
      settling <= SETTLE_SLOTS;
    end else if (state == TRACK && settling != '0) begin
      settling <= settling - 4'd1;
    end
  end

  assign running = state == TRACK && settling == '0 && !standby && !restart && !start && !code_write && !leave;
  assign cal_slot = running && cal_capture;
  assign track_slot = running && track_capture;
  assign direct = track_fast || track_slow;
  assign track_up = !track_fast && (track_slow || qc);

  // Shift gears on reversals
  // Each entry into TRACK from a preload starts at half an LSB a decision,
  // and a second FAST or SLOW slot in a row at one LSB. Each reversal of the
  // BBPD decision halves the step down to the programmed gain, and sixteen
  // decisions of one sign double it again, so the loop keeps up with a ring
  // that is still drifting after its start. VR lags the word by about five
  // reference cycles under injection, so a limit cycle holds runs of about
  // eight decisions of one sign; a shorter run-out kept doubling the step
  // inside that cycle. Reversals are not counted while the DCDL is still
  // taking its four-step strides, because its decisions are not yet
  // trustworthy. Standby exit resumes at the programmed gain, because the
  // held codes are already close.
  assign reversal = have_last && qc != last_up;
  assign run_out = have_last && !reversal && same_sign == 4'd15;

  always_comb begin
    if (reversal && !cal_acquiring && gear < gain) decision_gear = gear + 2'd1;
    else if (run_out && gear != 2'd0) decision_gear = gear - 2'd1;
    else if (gear > gain) decision_gear = gain;
    else decision_gear = gear;
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gear <= '0;
      have_last <= 1'b0;
      last_up <= 1'b0;
      same_sign <= '0;
      flagged <= 1'b0;
    end else if (fresh) begin
      gear <= 2'd1;
      have_last <= 1'b0;
      same_sign <= '0;
      flagged <= 1'b0;
    end else if (resume) begin
      gear <= gain;
      have_last <= 1'b0;
      same_sign <= '0;
      flagged <= 1'b0;
    end else if (track_slot && direct) begin
      if (flagged) gear <= '0;
      have_last <= 1'b0;
      same_sign <= '0;
      flagged <= 1'b1;
    end else if (track_slot && !seam_search) begin
      gear <= decision_gear;
      have_last <= 1'b1;
      last_up <= qc;
      same_sign <= reversal || run_out ? 4'd0 : same_sign + 4'd1;
      flagged <= 1'b0;
    end
  end

  botlock_integrator integrator (
    .ref_clk, .rst_n,
    .gear(decision_gear),
    .clear(fresh),
    .up(track_slot && !direct && !seam_search && qc),
    .down(track_slot && !direct && !seam_search && !qc),
    .carry, .borrow, .fraction
  );

  assign tune_up = (track_slot && !track_fast && track_slow) || carry;
  assign tune_down = (track_slot && track_fast) || borrow;

  // Calibrate the DCDL four fine steps a decision until its decisions have
  // changed sign twice, so a preset that is tens of picoseconds off is
  // pulled in within a few CAL slots. Only a start or an acquisition takes
  // the wide stride, because codes held through standby are already close.
  // A wide step that stops at an end of DF ends the stride, so that the
  // next decision past the end moves DC.
  assign cal_acquiring = cal_reversals != 2'd2;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_reversals <= '0;
      cal_have_last <= 1'b0;
      cal_last <= 1'b0;
    end else if (start || acquired || restart) begin
      cal_reversals <= '0;
      cal_have_last <= 1'b0;
    end else if (resume || (cal_slot && dcdl_clamped)) begin
      cal_reversals <= 2'd2;
    end else if (cal_slot && cal_acquiring) begin
      cal_have_last <= 1'b1;
      cal_last <= qc;
      if (cal_have_last && qc != cal_last) cal_reversals <= cal_reversals + 2'd1;
    end
  end

  // Tuning word
  botlock_seamless #(
    .COARSE_WIDTH(5), .FINE_WIDTH(6), .COARSE_RESET(M_MID), .FINE_RESET(L_MID)
  ) tuning (
    .ref_clk, .rst_n,
    .load_coarse(write_band_m || load_word),
    .load_fine(write_l || load_word),
    .coarse_value(load_word ? m_value : wdata[4:0]),
    .fine_value(load_word ? l_value : wdata[5:0]),
    .stride(6'd1),
    .up(tune_up), .down(tune_down),
    .coarse(word_m), .fine(word_l),
    .at_top(tune_top), .at_bottom(tune_bottom)
  );

  // Dither the DAC with the fraction
  botlock_dither dither (
    .ref_clk, .rst_n,
    .clear(fresh),
    .hold(state != TRACK || standby),
    .fraction, .word_m, .word_l, .m, .l
  );

  // DCDL code
  // While DF is searched after a seam, the BBPD's TRACK decisions are
  // ignored, because the line they compare T1 with is not yet calibrated.
  // FAST and SLOW still act.
  botlock_delay_code delay_line (
    .ref_clk, .rst_n,
    .load_coarse(write_dc || load_delay),
    .load_fine(write_df || load_delay),
    .coarse_value(load_delay ? dc_value : wdata[4:0]),
    .fine_value(load_delay ? df_value : wdata[4:0]),
    .cancel(fresh),
    .stride(cal_acquiring ? 5'd4 : 5'd1),
    .up(cal_slot && !qc), .down(cal_slot && qc),
    .coarse(dc), .fine(df),
    .at_top(dcdl_top), .at_bottom(dcdl_bottom),
    .searching(seam_search), .clamped(dcdl_clamped)
  );

  // Band
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= BAND_MID;
    end else if (override_enable) begin
      band <= override_band;
    end else if (write_band_m) begin
      band <= wdata[7:5];
    end else if (load_band) begin
      band <= band_value;
    end
  end

  // Flag codes at their ends
  // A trial code of a seam search is not an end.
  assign dcdl_end = (dcdl_top || dcdl_bottom) && !seam_search;
  assign dac_end = tune_top || tune_bottom;

  // Re-acquire on a lost lock
  // A code at its end also drops the flag, but then the word's own hop
  // decides, after its pushes past the end.
  assign slipped = lost && !(dcdl_end || dac_end);

  // Judge lock on the decisions and on the count
  // A window without any edge is left to the restart of a stopped ring.
  botlock_lock_detect lock_detect (
    .ref_clk, .rst_n,
    .clear(searching || start),
    .decision(track_slot && !seam_search),
    .up(track_up),
    .at_end(dcdl_end || dac_end),
    .slip(running && count != '0 && count != {1'b0, k}),
    .locked, .lost
  );

endmodule
