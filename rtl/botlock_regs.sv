// Control and status registers

module botlock_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [6:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic [2:0] state,
  input  logic       locked,
  input  logic       lost,
  input  logic       no_band,
  input  logic       dcdl_end,
  input  logic       dac_end,
  input  logic       ring_restart,
  input  logic       acquire_failed,
  input  logic       ring_dead,
  input  logic       dcdl_search,
  input  logic [2:0] band,
  input  logic [4:0] m,
  input  logic [5:0] l,
  input  logic [4:0] dc,
  input  logic [4:0] df,
  output logic [3:0] fcw,
  output logic [1:0] gain,
  output logic       standby,
  output logic       override_enable,
  output logic [2:0] override_band,
  output logic       start_track,
  output logic       restart,
  output logic       fcw_change,
  output logic       write_band_m,
  output logic       write_l,
  output logic       write_dc,
  output logic       write_df
);

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_COMMAND = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_BAND_M = 3'd4;
  localparam logic [2:0] ADDR_L = 3'd5;
  localparam logic [2:0] ADDR_DC = 3'd6;
  localparam logic [2:0] ADDR_DF = 3'd7;

  logic loss_sticky;
  logic no_band_sticky;
  logic bad_fcw_sticky;
  logic fcw_valid;
  logic [1:0] restarts;

  assign fcw_valid = wdata[3:0] == 4'd6 || wdata[3:0] == 4'd7 || wdata[3:0] == 4'd8;

  // Decode write strobes
  assign start_track = we && addr == ADDR_COMMAND && wdata[0];
  assign restart = we && addr == ADDR_COMMAND && wdata[1];
  assign write_band_m = we && addr == ADDR_BAND_M;
  assign write_l = we && addr == ADDR_L;
  assign write_dc = we && addr == ADDR_DC;
  assign write_df = we && addr == ADDR_DF;
  assign fcw_change = we && addr == ADDR_CTRL && fcw_valid && wdata[3:0] != fcw;

  // Write control fields
  // An FCW outside 6 to 8 is refused and flagged, while the rest of the
  // same write still takes effect.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fcw <= 4'd8;
      gain <= 2'd3;
      standby <= 1'b0;
      override_enable <= 1'b0;
      override_band <= 3'd4;
    end else if (we) begin
      if (addr == ADDR_CTRL) begin
        if (fcw_valid) fcw <= wdata[3:0];
        gain <= wdata[5:4];
        standby <= wdata[6];
      end
      if (addr == ADDR_BAND) begin
        override_band <= wdata[2:0];
        override_enable <= wdata[3];
      end
    end
  end

  // Hold sticky flags until written with ones
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_sticky <= 1'b0;
      no_band_sticky <= 1'b0;
      bad_fcw_sticky <= 1'b0;
    end else begin
      if (lost) begin
        loss_sticky <= 1'b1;
      end else if (we && addr == ADDR_STATUS && wdata[1]) begin
        loss_sticky <= 1'b0;
      end

      if (no_band) begin
        no_band_sticky <= 1'b1;
      end else if (we && addr == ADDR_STATUS && wdata[2]) begin
        no_band_sticky <= 1'b0;
      end

      if (we && addr == ADDR_CTRL && !fcw_valid) begin
        bad_fcw_sticky <= 1'b1;
      end else if (we && addr == ADDR_STATUS && wdata[3]) begin
        bad_fcw_sticky <= 1'b0;
      end
    end
  end

  // Count ring restarts, saturating
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      restarts <= '0;
    end else if (ring_restart && restarts != 2'd3) begin
      restarts <= restarts + 2'd1;
    end else if (we && addr == ADDR_STATUS && wdata[6]) begin
      restarts <= '0;
    end
  end

  // Read back
  always_comb begin
    case (addr)
      ADDR_CTRL: rdata = {1'b0, standby, gain, fcw};
      ADDR_COMMAND: rdata = {2'd0, dcdl_search, ring_dead, acquire_failed, state};
      ADDR_BAND: rdata = {4'd0, override_enable, override_band};
      ADDR_STATUS: rdata = {restarts, dac_end, dcdl_end, bad_fcw_sticky, no_band_sticky, loss_sticky, locked};
      ADDR_BAND_M: rdata = {band, m};
      ADDR_L: rdata = {2'd0, l};
      ADDR_DC: rdata = {3'd0, dc};
      default: rdata = {3'd0, df};
    endcase
  end

endmodule
