// Controller in a behavioural FTL

`timescale 1ns / 1ps

module botlock_loop_tb;

  localparam real T_REF = 10000.0;
  localparam real T_LOCK = 1250.0;
  localparam real K_DAC = 2.1e-3;
  localparam real VR_LAG = 0.32;
  localparam real K_DCDL = 3.0;
  localparam real T1_LIMIT = 15.0;
  localparam int FCW = 8;
  localparam int SETTLED = 64;

  logic       ref_clk = 1'b1;
  logic       rst_n = 1'b1;
  logic [2:0] addr = 3'd3;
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

  // Tie the count to K, the edges after each clear of an injected ring on
  // frequency, so the logic stays in TRACK
  wire  [3:0] count = {1'b0, k};

  int  passed = 0;
  int  failed = 0;
  int  lock_word = 528;
  real dcdl_offset;
  real noise_rms = 0.0;
  int  seed = 1;
  real worst;
  int  lock_cycle;
  int  lock_delay;

  botlock_ctrl dut (.*);

  always #5 ref_clk = !ref_clk;

  // Model the injected ring and the DCDL
  // Under injection one LSB of the DAC moves T0 by K_DAC of its value, about
  // 2.6 ps at 800 MHz, and VR follows the DAC with a lag of about 26 ns, so
  // it closes a third of the gap each reference cycle. One fine DCDL step
  // is 3 ps, and one coarse step is 12 to 35 fine steps, as the logic
  // bench's tt line, with codes above DC 8 repeating its last two steps.
  real supply = 0.0;

  // Give one coarse step in fine steps
  // Icarus takes no unpacked array parameter, so the table is a case.
  function automatic int coarse_step(input int code);
    case (code < 9 ? code : 7 + (code - 7) % 2)
      0: return 24;
      1: return 20;
      2: return 12;
      3: return 30;
      4: return 22;
      5: return 35;
      6: return 16;
      7: return 27;
      default: return 21;
    endcase
  endfunction

  // Place a coarse code in fine steps from code 0
  function automatic int place(input int dc_value);
    int total = 0;
    for (int code = 0; code < dc_value; code++) total += coarse_step(code);
    return total;
  endfunction

  // Split a delay in fine steps into the highest DC below it and DF
  function automatic int coarse_below(input int steps);
    int code = 0;
    while (code < 31 && place(code + 1) <= steps) code++;
    return code;
  endfunction

  function automatic int word();
    return 32 * int'(m) + int'(l);
  endfunction

  always @(negedge ref_clk) begin
    #0.5 supply = supply + VR_LAG * (word() - supply);
  end

  function automatic real period();
    return T_LOCK / (1.0 + K_DAC * (supply - lock_word));
  endfunction

  function automatic real delay();
    return dcdl_offset + K_DCDL * (place(int'(dc)) + int'(df));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real injected_period();
    return T_REF - (FCW - 1) * period();
  endfunction

  // Draw BBPD input noise in ps
  function automatic real noise();
    return noise_rms * $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // Model the extractor's slot flop and capture
  // The logic reads at each falling edge what the strobe of the cycle
  // before captured, and the flags of the cycle before. A TRACK decision
  // comes at the next injected edge, a CAL decision on edges 1 and 2 of a
  // cycle that starts with the slot flop at CAL.
  logic latch = 1'b0;
  logic slot = 1'b0;
  logic track_pending = 1'b0;
  logic capture_q = 1'b0;
  logic capture_t = 1'b0;
  logic flag_fast = 1'b0;
  logic flag_slow = 1'b0;

  always @(posedge ref_clk) begin
    qc <= capture_q;
    tc <= capture_t;
    fast <= flag_fast;
    slow <= flag_slow;
    if (track_pending) latch = T_REF + noise() < (FCW - 1) * period() + delay();
    flag_fast = (FCW + 1) * period() < T_REF;
    flag_slow = (FCW - 1) * period() > T_REF;
    if (!slot) latch = period() + noise() < delay();
    slot = step && !slot;
    track_pending = slot;
    capture_q = latch;
    capture_t = slot;
  end

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("loop: FAIL %0s at %0d ns", what, $time);
    end
  endtask

  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(posedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    #1;
    we = 1'b0;
    addr = 3'd3;
  endtask

  // Preload the codes and track
  // A word is split so that L sits in its upper half, as the seamless
  // decoder leaves it, and a DCDL delay in fine steps into the highest DC
  // below it and DF.
  task automatic run(input string name, input int start_word, input int delay_code, input int cycles);
    int   m_value;
    int   dc_value;
    real  error;
    logic was_locked;

    m_value = start_word < 32 ? 0 : (start_word - 32) / 32;
    dc_value = coarse_below(delay_code);
    $display("loop: %0s, word %0d against %0d at lock, DCDL at %0d fine steps (DC %0d)", name, start_word, lock_word, delay_code, dc_value);
    write(3'd4, 8'(4 * 32 + m_value));
    write(3'd5, 8'(start_word - 32 * m_value));
    write(3'd6, 8'(dc_value));
    write(3'd7, 8'(delay_code - place(dc_value)));
    write(3'd1, 8'h01);

    worst = 0.0;
    lock_cycle = -1;
    was_locked = 1'b0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge ref_clk);
      #1;
      error = injected_period() - period();
      if (cycle >= cycles - SETTLED && magnitude(error) > worst) worst = magnitude(error);
      if (locked && !was_locked) lock_cycle = cycle;
      was_locked = locked;
      if (cycle % 500 == 0 || cycle == cycles - 1)
        $display("loop: cycle %0d word %0d T0 %0.1f ps T1-T0 %0.1f ps DCDL %0.1f ps locked %0d",
                 cycle, word(), period(), error, delay(), locked);
    end
    $display("loop: %0s, worst |T1-T0| %0.1f ps over the last %0d cycles, lock at cycle %0d",
             name, worst, SETTLED, lock_cycle);
  endtask

  logic [7:0] status;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    lock_delay = place(16) + 16;
    dcdl_offset = T_LOCK - K_DCDL * lock_delay;

    // Lock from a frequency and a delay offset
    supply = lock_word + 6;
    run("offset start", lock_word + 6, lock_delay - 28, 1200);
    check(worst <= T1_LIMIT, "offset start settles within 15 ps");
    check(locked === 1'b1 && lock_cycle >= 0, "offset start locks");
    run("offset start below", lock_word - 6, lock_delay + 28, 1200);
    check(worst <= T1_LIMIT, "offset start below settles within 15 ps");
    check(locked === 1'b1, "offset start below locks");

    // Lock with 3 ps rms of BBPD noise
    noise_rms = 3.0;
    run("offset start with 3 ps noise", lock_word + 6, lock_delay - 28, 1200);
    check(worst <= T1_LIMIT, "noisy start settles within 15 ps");
    check(locked === 1'b1, "noisy start locks");
    noise_rms = 0.0;

    // Pull a ring 15 % fast through FAST
    run("ring 15 % fast", lock_word + 70, lock_delay, 5000);
    check(worst <= T1_LIMIT, "fast ring settles within 15 ps");
    check(locked === 1'b1, "fast ring locks");

    // Pull a ring 14 % slow through SLOW
    run("ring 14 % slow", lock_word - 67, lock_delay, 5000);
    check(worst <= T1_LIMIT, "slow ring settles within 15 ps");
    check(locked === 1'b1, "slow ring locks");

    // Fail to calibrate a DCDL that cannot reach T0
    dcdl_offset = T_LOCK - K_DCDL * (place(31) + 31) - 30.0;
    run("DCDL short by 30 ps", lock_word, place(30) + 16, 1200);
    addr = 3'd3;
    #1 status = rdata;
    check(dc === 5'd31 && df === 5'd31, "short DCDL ends at its top code");
    check(status[4] === 1'b1, "short DCDL sets DCDL-at-end");
    check(locked === 1'b0 && lock_cycle < 0, "short DCDL never locks");

    $display("loop: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "loop: self-check failed");
    $finish;
  end

endmodule
