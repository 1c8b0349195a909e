// DCDL code with seam search

module botlock_delay_code (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       load_coarse,
  input  logic       load_fine,
  input  logic [4:0] coarse_value,
  input  logic [4:0] fine_value,
  input  logic       cancel,
  input  logic [4:0] stride,
  input  logic       up,
  input  logic       down,
  output logic [4:0] coarse,
  output logic [4:0] fine,
  output logic       at_top,
  output logic       at_bottom,
  output logic       searching,
  output logic       clamped
);

  localparam logic [4:0] COARSE_RESET = 5'd16;
  localparam logic [4:0] FINE_RESET = 5'd16;
  localparam logic [4:0] FINE_MAX = 5'd31;
  localparam logic [4:0] SEARCH_START = 5'd16;

  logic [2:0] bit_index;
  logic       past_top;
  logic       past_bottom;
  logic       single;

  assign at_top = &coarse && &fine;
  assign at_bottom = ~|coarse && ~|fine;
  assign single = stride == 5'd1;
  assign past_top = fine > FINE_MAX - stride;
  assign past_bottom = fine < stride;

  // Flag a wide step stopped at an end of DF
  assign clamped = !searching && !load_coarse && !load_fine &&
                   ((up && past_top && !single) || (down && past_bottom && !single));

  // Step DF by the stride, and search DF again after a seam
  // One coarse step is 12 to 35 fine steps, never a fixed number, so a step
  // of DC cannot re-enter DF at an equivalent code. A single step past an
  // end of DF moves DC that way and finds DF by a binary search on the next
  // five decisions, one bit a decision from the top. A wider step stops at
  // the end. The codes of DC and DF saturate at their ends.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= COARSE_RESET;
      fine <= FINE_RESET;
      searching <= 1'b0;
      bit_index <= '0;
    end else if (load_coarse || load_fine) begin
      if (load_coarse) coarse <= coarse_value;
      if (load_fine) fine <= fine_value;
      searching <= 1'b0;
    end else if (cancel) begin
      searching <= 1'b0;
    end else if (searching) begin
      if (up || down) begin
        if (down) fine[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          searching <= 1'b0;
        end else begin
          fine[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end
    end else if (up && !at_top) begin
      if (!past_top) begin
        fine <= fine + stride;
      end else if (!single || &coarse) begin
        fine <= FINE_MAX;
      end else begin
        coarse <= coarse + 5'd1;
        fine <= SEARCH_START;
        searching <= 1'b1;
        bit_index <= 3'd4;
      end
    end else if (down && !at_bottom) begin
      if (!past_bottom) begin
        fine <= fine - stride;
      end else if (!single || ~|coarse) begin
        fine <= '0;
      end else begin
        coarse <= coarse - 5'd1;
        fine <= SEARCH_START;
        searching <= 1'b1;
        bit_index <= 3'd4;
      end
    end
  end

endmodule
