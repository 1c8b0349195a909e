// FTL lock detector

module botlock_lock_detect (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic clear,
  input  logic decision,
  input  logic up,
  input  logic at_end,
  input  logic slip,
  output logic locked,
  output logic lost
);

  localparam int QUIET = 8;
  localparam int WILD = 24;

  logic [4:0] count;
  logic signed [6:0] balance;
  logic signed [6:0] next_balance;
  logic [6:0] magnitude;
  logic window_done;
  logic quiet_before;
  logic quiet;
  logic wild;
  logic [1:0] slips;
  logic broken;

  // Judge each window of 32 decisions
  assign next_balance = up ? balance + 7'sd1 : balance - 7'sd1;
  assign magnitude = next_balance < 0 ? -next_balance : next_balance;
  assign window_done = decision && &count;
  assign quiet = magnitude <= 7'(QUIET) && slips == '0 && !slip;
  assign wild = magnitude >= 7'(WILD);

  // Count windows that the injection did not hold
  // An injected ring inside the lock range gives exactly K edges after each
  // clear. Out of the range FAST and the BBPD can stay quiet for long (the
  // extractor's dead zone), so a second count other than K within one
  // window of decisions drops the lock.
  assign broken = slip && slips != '0;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      slips <= '0;
    end else if (clear || window_done) begin
      slips <= '0;
    end else if (slip && slips != 2'd2) begin
      slips <= slips + 2'd1;
    end
  end

  // Count ups less downs over the window
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      balance <= '0;
    end else if (clear || window_done) begin
      count <= '0;
      balance <= '0;
    end else if (decision) begin
      count <= count + 1'b1;
      balance <= next_balance;
    end
  end

  // Lock on two quiet windows in a row
  // A code at either end of its range holds the flag low, because the loop
  // can no longer correct in one direction there.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet_before <= 1'b0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (clear) begin
        quiet_before <= 1'b0;
        locked <= 1'b0;
      end else if (locked && (at_end || broken || (window_done && wild))) begin
        quiet_before <= 1'b0;
        locked <= 1'b0;
        lost <= 1'b1;
      end else if (window_done) begin
        quiet_before <= quiet;
        if (quiet && quiet_before && !at_end) locked <= 1'b1;
      end
    end
  end

endmodule
