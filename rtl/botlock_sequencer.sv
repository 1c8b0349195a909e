// Start-up and recovery sequencer

module botlock_sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       restart,
  input  logic       start_track,
  input  logic       code_write,
  input  logic       fcw_change,
  input  logic [2:0] k,
  input  logic       override_enable,
  input  logic [3:0] count,
  input  logic       qc,
  input  logic       cal_capture,
  input  logic       repeated,
  input  logic [2:0] band,
  input  logic [4:0] word_m,
  input  logic [5:0] word_l,
  input  logic [4:0] dc,
  input  logic [4:0] df,
  input  logic       tune_up,
  input  logic       tune_down,
  input  logic       tune_top,
  input  logic       tune_bottom,
  input  logic       settling,
  input  logic       locked,
  input  logic       slipped,
  output logic [2:0] state,
  output logic       step,
  output logic       en,
  output logic       inject,
  output logic       start,
  output logic       resume,
  output logic       acquired,
  output logic       leave,
  output logic       searching,
  output logic       load_band,
  output logic [2:0] band_value,
  output logic       load_word,
  output logic [4:0] m_value,
  output logic [5:0] l_value,
  output logic       load_delay,
  output logic [4:0] dc_value,
  output logic [4:0] df_value,
  output logic       no_band,
  output logic       ring_restart,
  output logic       acquire_failed,
  output logic       ring_dead
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] TRACK = 3'd1;
  localparam logic [2:0] STANDBY = 3'd2;
  localparam logic [2:0] BIAS = 3'd3;
  localparam logic [2:0] BAND = 3'd4;
  localparam logic [2:0] DSAR = 3'd5;
  localparam logic [2:0] DCAL = 3'd6;

  localparam logic [7:0] BIAS_CYCLES = 8'd200;
  localparam logic [7:0] DISCHARGE_CYCLES = 8'd16;
  localparam logic [5:0] TRIAL_LAST = 6'd39;
  localparam logic [5:0] TRIAL_SETTLE = 6'd8;
  localparam logic [3:0] PUSHES = 4'd8;
  localparam logic [3:0] QUIET_SLOTS = 4'd8;
  localparam logic [2:0] BAND_MID = 3'd4;
  localparam logic [1:0] VERIFY_RETRIES = 2'd2;
  localparam logic [1:0] RING_RESTARTS = 2'd3;

  logic [2:0] target;
  logic [7:0] timer;
  logic [5:0] slot;
  logic [8:0] tally;
  logic [2:0] bit_index;
  logic       fine;
  logic       verify;
  logic [3:0] pushes;
  logic [3:0] quiet;
  logic       codes_valid;
  logic       fcw_pending;
  logic [1:0] misses;
  logic [1:0] restarts;

  logic [2:0] next_state;
  logic [2:0] next_target;
  logic       next_step;
  logic [7:0] next_timer;
  logic [5:0] next_slot;
  logic [8:0] next_tally;
  logic [2:0] next_bit;
  logic       next_fine;
  logic       next_verify;
  logic       next_valid;
  logic       next_pending;
  logic [1:0] next_misses;
  logic [1:0] next_restarts;
  logic       next_failed;
  logic       next_dead;
  logic       go_band;
  logic       go_dsar;
  logic       go_dcal;
  logic       go_idle;
  logic       fresh_start;
  logic       missed;

  logic       ringing;
  logic       missing;
  logic       at_end;
  logic       pushed;
  logic [8:0] total;
  logic [8:0] goal;
  logic       trial_done;
  logic       too_fast;
  logic       in_window;
  logic       acquiring;
  logic       waiting;
  logic [1:0] band_bit;

  assign en = state == BAND || state == DSAR || state == DCAL || state == TRACK;
  assign inject = state == DCAL || state == TRACK;
  assign acquiring = state == BAND || state == DSAR || state == DCAL;
  assign waiting = slot < TRIAL_SETTLE;
  assign leave = state == TRACK && next_state != TRACK;
  assign searching = next_state != TRACK && next_state != STANDBY;
  assign band_bit = bit_index[1:0];

  // Count ring edges over a trial
  // The first windows of a trial are dropped while VR follows the new code.
  // COUNT gives the edges after each window's clearing edge, which is K for
  // a ring on frequency, so 32 windows on frequency sum to 32 K. The search
  // aims 2 edges below that goal, near the middle of the injection's lock
  // range. Injection is accepted from 3 edges below the goal to the goal
  // itself, a window that lies inside the lock range at FCW 6, 7 and 8.
  assign goal = {1'b0, k, 5'd0};
  assign total = tally + 9'(count);
  assign trial_done = slot == TRIAL_LAST;
  assign too_fast = total + 9'd2 > goal;
  assign in_window = total + 9'd3 >= goal && total <= goal;

  // Push past the word's ends
  assign at_end = tune_top || tune_bottom;
  assign pushed = (tune_up && tune_top) || (tune_down && tune_bottom);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      pushes <= '0;
    end else if (state != TRACK || !at_end || pushes == PUSHES) begin
      pushes <= '0;
    end else if (pushed) begin
      pushes <= pushes + 4'd1;
    end
  end

  // Watch for a stopped ring
  // In TRACK a slot whose count never reached K has no edge K. In the
  // searches and DCAL a slow ring legitimately stays below K, so only a
  // window with no edge after its clear counts there. In DCAL and TRACK the
  // slot flop alternates, so a capture whose slot bit repeats had no strobe
  // and counts too. Windows are not watched while VR charges or settles,
  // that is in the first eight slots of a trial or of DCAL, because a ring
  // may start up to 80 ns after EN.
  always_comb begin
    if (state == TRACK) missing = count < {1'b0, k} || repeated;
    else if (state == DCAL) missing = count == 4'd0 || repeated;
    else missing = count == 4'd0;
  end
  assign ringing = (state == TRACK && !settling) || (acquiring && !waiting);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet <= '0;
    end else if (!ringing || !missing || quiet == QUIET_SLOTS || leave || next_state != state) begin
      quiet <= '0;
    end else begin
      quiet <= quiet + 4'd1;
    end
  end

  // Choose the next state
  always_comb begin
    next_state = state;
    next_target = target;
    next_step = step;
    next_timer = timer;
    next_slot = slot;
    next_tally = tally;
    next_bit = bit_index;
    next_fine = fine;
    next_verify = verify;
    next_valid = codes_valid;
    next_pending = fcw_pending;
    next_misses = misses;
    next_restarts = restarts;
    next_failed = acquire_failed;
    next_dead = ring_dead;
    go_band = 1'b0;
    go_dsar = 1'b0;
    go_dcal = 1'b0;
    go_idle = 1'b0;
    fresh_start = 1'b0;
    missed = 1'b0;
    start = 1'b0;
    resume = 1'b0;
    acquired = 1'b0;
    load_band = 1'b0;
    band_value = band;
    load_word = 1'b0;
    m_value = word_m;
    l_value = word_l;
    load_delay = 1'b0;
    dc_value = dc;
    df_value = df;
    no_band = 1'b0;
    ring_restart = 1'b0;

    if (restart && (standby || state == STANDBY)) begin
      // Hold a restart written in standby
      // EN must stay low until the exit, which then goes through BAND, or
      // through the rest of BIAS if standby was entered from there.
      next_state = STANDBY;
      next_step = 1'b0;
      if (state == STANDBY) begin
        if (target != BIAS) next_target = BAND;
      end else begin
        next_pending = 1'b0;
        next_target = state == BIAS ? BIAS : BAND;
      end
    end else if (restart) begin
      go_band = 1'b1;
      fresh_start = 1'b1;
    end else if (code_write) begin
      next_valid = 1'b0;
      if (state == STANDBY) begin
        next_target = IDLE;
      end else begin
        next_state = IDLE;
        next_step = 1'b0;
      end
    end else if (start_track && !standby && state != STANDBY) begin
      next_state = TRACK;
      next_step = 1'b1;
      next_valid = 1'b1;
      fresh_start = 1'b1;
      start = 1'b1;
    end else if (standby && state != STANDBY) begin
      next_state = STANDBY;
      next_step = 1'b0;
      next_pending = 1'b0;
      if (state == IDLE || state == BIAS) next_target = state;
      else if (state == TRACK && codes_valid) next_target = TRACK;
      else next_target = BAND;
    end else if (state == STANDBY && !standby) begin
      // Leave standby
      // Held codes go straight back to TRACK. An FCW change or a restart
      // written during standby is taken through BAND instead, as are codes
      // from before a lock.
      next_pending = 1'b0;
      if (target == TRACK && !fcw_pending) begin
        next_state = TRACK;
        next_step = 1'b1;
        fresh_start = 1'b1;
        resume = 1'b1;
      end else if (target == IDLE || target == BIAS) begin
        next_state = target;
      end else begin
        go_band = 1'b1;
        fresh_start = 1'b1;
      end
    end else if (state == STANDBY) begin
      if (fcw_change) next_pending = 1'b1;
    end else if (fcw_change && (acquiring || state == TRACK)) begin
      go_band = 1'b1;
      fresh_start = 1'b1;
    end else if (quiet == QUIET_SLOTS) begin
      // Restart a stopped ring
      // EN falls so that VR discharges, and BAND follows the short wait.
      // After three restarts in a row the ring is given up with EN low.
      next_step = 1'b0;
      next_valid = 1'b0;
      if (restarts == RING_RESTARTS) begin
        go_idle = 1'b1;
        next_dead = 1'b1;
      end else begin
        next_state = BIAS;
        next_timer = DISCHARGE_CYCLES;
        next_restarts = restarts + 2'd1;
        ring_restart = 1'b1;
      end
    end else begin
      case (state)
        BIAS: begin
          next_timer = timer - 8'd1;
          if (timer == 8'd1) go_band = 1'b1;
        end

        BAND: begin
          // Search the band by the edge count at mid-code
          next_slot = slot + 6'd1;
          if (slot >= TRIAL_SETTLE) next_tally = total;
          if (override_enable) begin
            go_dsar = 1'b1;
          end else if (trial_done) begin
            load_band = 1'b1;
            band_value = band;
            if (too_fast) band_value[band_bit] = 1'b0;
            if (bit_index == 3'd0) begin
              go_dsar = 1'b1;
            end else begin
              band_value[band_bit - 2'd1] = 1'b1;
              next_bit = bit_index - 3'd1;
              next_slot = '0;
              next_tally = '0;
            end
          end
        end

        DSAR: begin
          // Search M, then L, by the edge count
          next_slot = slot + 6'd1;
          if (slot >= TRIAL_SETTLE) next_tally = total;
          if (trial_done) begin
            next_slot = '0;
            next_tally = '0;
            if (verify) begin
              // Turn injection on only with the count in the lock window
              // A word at its end that still misses hops the band and
              // searches again. Band 0 and 7 raise the no-band flag. Every
              // miss counts, so a search that keeps missing ends after two
              // retries with EN low and a status bit.
              if (in_window) begin
                go_dcal = 1'b1;
              end else begin
                missed = 1'b1;
                if (tune_top && !too_fast) begin
                  if (band == 3'd7 || override_enable) begin
                    no_band = 1'b1;
                  end else begin
                    load_band = 1'b1;
                    band_value = band + 3'd1;
                  end
                end else if (tune_bottom && too_fast) begin
                  if (band == 3'd0 || override_enable) begin
                    no_band = 1'b1;
                  end else begin
                    load_band = 1'b1;
                    band_value = band - 3'd1;
                  end
                end
              end
            end else if (!fine) begin
              load_word = 1'b1;
              if (too_fast) m_value[bit_index] = 1'b0;
              if (bit_index == 3'd0) begin
                next_fine = 1'b1;
                next_bit = 3'd5;
              end else begin
                m_value[bit_index - 3'd1] = 1'b1;
                next_bit = bit_index - 3'd1;
              end
            end else begin
              load_word = 1'b1;
              if (too_fast) l_value[bit_index] = 1'b0;
              if (bit_index == 3'd0) begin
                next_verify = 1'b1;
              end else begin
                l_value[bit_index - 3'd1] = 1'b1;
                next_bit = bit_index - 3'd1;
              end
            end
          end
        end

        DCAL: begin
          // Search DC, then DF, one CAL decision a trial
          // Injection is already on, so the CAL slot sees the injected edge
          // and its decision is captured on the strobe. The decisions of
          // the first eight slots are dropped while VR settles under
          // injection. Only CAL captures count, one every second cycle,
          // and each CAL slot runs with the code loaded at the edge before
          // it. DC is searched with DF at 0, so T0 ends between
          // D(DC, 0) and D(DC + 1, 0), which DF covers wherever the fine
          // range spans a coarse step. A search from mid-code missed T0
          // wherever a coarse step was not 16 fine steps.
          if (waiting) begin
            next_slot = slot + 6'd1;
          end else if (cal_capture && !fine) begin
            load_delay = 1'b1;
            if (qc) dc_value[bit_index] = 1'b0;
            if (bit_index == 3'd0) begin
              next_fine = 1'b1;
              next_bit = 3'd4;
              df_value = 5'd16;
            end else begin
              dc_value[bit_index - 3'd1] = 1'b1;
              next_bit = bit_index - 3'd1;
            end
          end else if (cal_capture) begin
            load_delay = 1'b1;
            if (qc) df_value[bit_index] = 1'b0;
            if (bit_index == 3'd0) begin
              next_state = TRACK;
              next_step = 1'b1;
              acquired = 1'b1;
            end else begin
              df_value[bit_index - 3'd1] = 1'b1;
              next_bit = bit_index - 3'd1;
            end
          end
        end

        TRACK: begin
          if (locked) next_valid = 1'b1;
          if (slipped) begin
            go_dsar = 1'b1;
          end else if (pushes == PUSHES) begin
            // Hop a band at the word's end
            // The new band is searched afresh, so the word is never
            // re-centred and slewed.
            if (tune_top && band != 3'd7 && !override_enable) begin
              load_band = 1'b1;
              band_value = band + 3'd1;
              go_dsar = 1'b1;
            end else if (tune_bottom && band != 3'd0 && !override_enable) begin
              load_band = 1'b1;
              band_value = band - 3'd1;
              go_dsar = 1'b1;
            end else begin
              no_band = 1'b1;
            end
          end
        end

        default: ;
      endcase
    end

    // Retry a missed verify, or give up after two retries
    if (missed) begin
      if (misses == VERIFY_RETRIES) begin
        go_idle = 1'b1;
        next_failed = 1'b1;
        load_band = 1'b0;
        band_value = band;
      end else begin
        next_misses = misses + 2'd1;
        go_dsar = 1'b1;
      end
    end

    // Stop with EN low until a start or a restart
    if (go_idle) begin
      next_state = IDLE;
      next_step = 1'b0;
      next_valid = 1'b0;
    end

    // Begin a band search at mid-code
    // A search asked for by a command starts with fresh retry budgets.
    if (fresh_start) begin
      next_misses = '0;
      next_restarts = '0;
      next_failed = 1'b0;
      next_dead = 1'b0;
    end

    if (go_band) begin
      next_state = BAND;
      next_step = 1'b0;
      next_valid = 1'b0;
      next_pending = 1'b0;
      next_slot = '0;
      next_tally = '0;
      next_bit = 3'd2;
      load_band = 1'b1;
      band_value = BAND_MID;
      load_word = 1'b1;
      m_value = 5'd16;
      l_value = 6'd32;
      load_delay = 1'b1;
      dc_value = 5'd16;
      df_value = 5'd16;
    end

    // Begin a word search in the band
    if (go_dsar) begin
      next_state = DSAR;
      next_step = 1'b0;
      next_valid = 1'b0;
      next_slot = '0;
      next_tally = '0;
      next_bit = 3'd4;
      next_fine = 1'b0;
      next_verify = 1'b0;
      load_word = 1'b1;
      m_value = 5'd16;
      l_value = 6'd32;
    end

    // Begin the DCDL search with injection on
    // The count has passed, so the ring is alive and on frequency. STEP
    // rises here and stays high through TRACK, so the extractor alternates
    // its slots from now on.
    if (go_dcal) begin
      next_state = DCAL;
      next_step = 1'b1;
      next_slot = '0;
      next_misses = '0;
      next_restarts = '0;
      next_bit = 3'd4;
      next_fine = 1'b0;
      load_delay = 1'b1;
      dc_value = 5'd16;
      df_value = 5'd0;
    end
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      target <= IDLE;
      step <= 1'b0;
      timer <= BIAS_CYCLES;
      slot <= '0;
      tally <= '0;
      bit_index <= 3'd2;
      fine <= 1'b0;
      verify <= 1'b0;
      codes_valid <= 1'b0;
      fcw_pending <= 1'b0;
      misses <= '0;
      restarts <= '0;
      acquire_failed <= 1'b0;
      ring_dead <= 1'b0;
    end else begin
      state <= next_state;
      target <= next_target;
      step <= next_step;
      timer <= next_timer;
      slot <= next_slot;
      tally <= next_tally;
      bit_index <= next_bit;
      fine <= next_fine;
      verify <= next_verify;
      codes_valid <= next_valid;
      fcw_pending <= next_pending;
      misses <= next_misses;
      restarts <= next_restarts;
      acquire_failed <= next_failed;
      ring_dead <= next_dead;
    end
  end

endmodule
