// Tuning word dither

module botlock_dither (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       hold,
  input  logic [2:0] fraction,
  input  logic [4:0] word_m,
  input  logic [5:0] word_l,
  output logic [4:0] m,
  output logic [5:0] l
);

  logic [2:0] residue;
  logic [3:0] sum;
  logic       extra;

  // Carry the fraction as a first-order sigma-delta
  // The DAC gets one extra LSB in fraction/8 of the reference cycles, and
  // VR's decoupling averages it, because under injection one whole LSB moves
  // T1 - T0 by several times the static budget.
  assign sum = {1'b0, residue} + {1'b0, fraction};
  assign extra = sum[3];

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
    end else if (clear) begin
      residue <= '0;
    end else if (!hold) begin
      residue <= sum[2:0];
    end
  end

  // Add the extra LSB across the seam
  always_comb begin
    m = word_m;
    l = word_l;
    if (extra && !(&word_m && &word_l)) begin
      if (&word_l) begin
        m = word_m + 1'b1;
        l = 6'd32;
      end else begin
        l = word_l + 1'b1;
      end
    end
  end

endmodule
