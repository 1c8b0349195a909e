// Fractional FTL integrator

module botlock_integrator (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [1:0] gear,
  input  logic       clear,
  input  logic       up,
  input  logic       down,
  output logic       carry,
  output logic       borrow,
  output logic [2:0] fraction
);

  logic [3:0] stride;
  logic [3:0] raised;
  logic [3:0] lowered;

  // Step in eighths of an LSB
  // Gear 0 moves one whole LSB a decision, and each gear above halves it.
  assign stride = 4'd8 >> gear;
  assign raised = {1'b0, fraction} + stride;
  assign lowered = {1'b0, fraction} - stride;

  assign carry = up && raised[3];
  assign borrow = down && lowered[3];

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fraction <= '0;
    end else if (clear) begin
      fraction <= '0;
    end else if (up) begin
      fraction <= raised[2:0];
    end else if (down) begin
      fraction <= lowered[2:0];
    end
  end

endmodule
