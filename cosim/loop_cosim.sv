// Botlock logic for d_cosim

`timescale 1ns / 1ps

module loop_cosim (
  input  wire [5:0]  logic_in,
  output wire [29:0] logic_out
);

  localparam int WRITES = 6;

  wire       ref_clk = logic_in[5];
  wire       rst_n = logic_in[4];
  wire       qc = logic_in[3];
  wire       tc = logic_in[2];
  wire       fast = logic_in[1];
  wire       slow = logic_in[0];

  wire [7:0] rdata;
  wire       step;
  wire [2:0] k;
  wire [2:0] band;
  wire [4:0] m;
  wire [5:0] l;
  wire [4:0] dc;
  wire [4:0] df;
  wire       en;
  wire       inject;
  wire       locked;

  reg  [2:0] write_addr [WRITES];
  reg  [7:0] write_data [WRITES];
  reg  [2:0] index;
  wire       we = index < WRITES;
  wire [2:0] addr = we ? write_addr[index] : 3'd3;
  wire [7:0] wdata = we ? write_data[index] : 8'd0;

  integer    preload_file;
  integer    codes_file;
  string     preload_name;
  string     codes_name;
  integer    value [7];
  integer    items;
  real       edge_time;

  // Tie the extractor's count to K
  // The analog top gives no count yet. K is what an injected ring on
  // frequency reads, so the loop stays in TRACK as before. A search after
  // leaving TRACK would read exactly 32 K and mean nothing.
  botlock_ctrl ctrl (
    .ref_clk, .rst_n, .addr, .wdata, .we, .rdata,
    .qc, .tc, .fast, .slow,
    .step, .k, .band, .m, .l, .dc, .df, .en, .locked,
    .count({1'b0, k}), .inject
  );

  // Map the vector to the instance's net list
  // The Icarus shim gives the first net of a list the vector's MSB, and the
  // loop deck lists every field LSB first.
  assign logic_out = {step, k[0], k[1], k[2], band[0], band[1], band[2],
                      m[0], m[1], m[2], m[3], m[4],
                      l[0], l[1], l[2], l[3], l[4], l[5],
                      dc[0], dc[1], dc[2], dc[3], dc[4],
                      df[0], df[1], df[2], df[3], df[4], en, inject};

  // Read the preload
  // The file holds one hex value a line: band, M, L, DC, DF, FCW and an
  // optional gain G, which defaults to 3.
  initial begin
    if (!$value$plusargs("preload:%s", preload_name)) preload_name = "preload.txt";
    if (!$value$plusargs("codes:%s", codes_name)) codes_name = "logic_codes.txt";
    value[6] = 3;
    preload_file = $fopen(preload_name, "r");
    if (preload_file == 0) $fatal(1, "loop_cosim: cannot open %0s", preload_name);
    for (int i = 0; i < 7; i++) begin
      items = $fscanf(preload_file, "%h", value[i]);
      if (items != 1 && i < 6) $fatal(1, "loop_cosim: %0s has %0d of 6 values", preload_name, i);
    end
    $fclose(preload_file);
    if (value[0] > 7 || value[1] > 31 || value[2] > 63 || value[3] > 31 || value[4] > 31 || value[6] > 3)
      $fatal(1, "loop_cosim: %0s holds a code out of range", preload_name);
    $display("loop_cosim: preload band %0d M %0d L %0d DC %0d DF %0d FCW %0d gain %0d",
             value[0], value[1], value[2], value[3], value[4], value[5], value[6]);

    // List the bus writes
    write_addr[0] = 3'd4; write_data[0] = {value[0][2:0], value[1][4:0]};
    write_addr[1] = 3'd5; write_data[1] = {2'd0, value[2][5:0]};
    write_addr[2] = 3'd6; write_data[2] = {3'd0, value[3][4:0]};
    write_addr[3] = 3'd7; write_data[3] = {3'd0, value[4][4:0]};
    write_addr[4] = 3'd0; write_data[4] = {2'd0, value[6][1:0], value[5][3:0]};
    write_addr[5] = 3'd1; write_data[5] = 8'd1;

    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0) $fatal(1, "loop_cosim: cannot write %0s", codes_name);
    $fdisplay(codes_file, "# time_s step band m l dc df");
  end

  // Write the preload through the register bus
  always @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= 3'd0;
    end else if (we) begin
      index <= index + 3'd1;
      if (index == WRITES - 1) $display("loop_cosim: TRACK from %0.1f ns", $realtime);
    end
  end

  // Report the lock flag
  always @(locked) begin
    if (rst_n === 1'b1) $display("loop_cosim: lock flag %0d at %0.1f ns", locked, $realtime);
  end

  // Report an exit from TRACK
  // With the count tied to K, the run is void from here on.
  reg        tracking = 1'b0;

  always @(negedge ref_clk) begin
    #0.1;
    if (rst_n === 1'b1 && ctrl.state == 3'd1) begin
      tracking <= 1'b1;
    end else if (rst_n === 1'b1 && tracking) begin
      tracking <= 1'b0;
      $display("loop_cosim: the logic left TRACK at %0.1f ns, the count is tied to K and the run is void", $realtime);
    end
  end

  // Log the codes after each falling edge
  always @(negedge ref_clk) begin
    if (rst_n) begin
      edge_time = $realtime * 1e-9;
      $fstrobe(codes_file, "%.6e %0d %0d %0d %0d %0d %0d", edge_time, step, band, m, l, dc, df);
      $fflush(codes_file);
    end
  end

endmodule
