`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int CYCLES = 3000;
  localparam int BIN_CHANGE = 2000;
  localparam int SECOND_RESET = 2600;
  localparam int PORTS = 17;

  logic ref_clk;
  logic rst_n;
  logic [2:0] speed_bin;
  logic fll_sign;
  logic duty_sign;
  logic [2:0] win;
  logic early;
  logic late;

  logic [3:0] band;
  logic [2:0] band_range;
  logic hold;
  logic fll_en;
  logic fll_rst;
  logic trim_en;
  logic cp_en;
  logic div_rst;
  logic fll_div_rst;
  logic fll_strobe;
  logic band_fast;
  logic [7:0] trim;
  logic [5:0] icp;
  logic [4:0] n;
  logic [5:0] dcc_code;
  logic lock;
  logic cal_err;

  pll_ctrl dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .speed_bin(speed_bin),
    .fll_sign(fll_sign),
    .duty_sign(duty_sign),
    .win(win),
    .early(early),
    .late(late),
    .band(band),
    .band_range(band_range),
    .hold(hold),
    .fll_en(fll_en),
    .fll_rst(fll_rst),
    .trim_en(trim_en),
    .cp_en(cp_en),
    .div_rst(div_rst),
    .fll_div_rst(fll_div_rst),
    .fll_strobe(fll_strobe),
    .band_fast(band_fast),
    .trim(trim),
    .icp(icp),
    .n(n),
    .dcc_code(dcc_code),
    .lock(lock),
    .cal_err(cal_err)
  );

  logic [PORTS-1:0] unknown;
  logic [7:0] pattern;
  int checks;
  int unknown_count;
  logic lock_seen;

  always #2 ref_clk = ~ref_clk;

  // a fixed sign pattern, one step for each strobe, answered between edges as a latch would
  always @(negedge ref_clk) begin
    if (fll_strobe === 1'b1) begin
      pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      // the pick's band 0 read answers slow so that the sequence runs on to lock
      fll_sign <= ((band == 4'd0) && (n == 5'd13)) ? 1'b1 : pattern[0];
    end
  end

  // an x or z bit makes a port's reduction unknown
  task automatic check_outputs;
    if ((^band) === 1'bx) unknown[0] = 1'b1;
    if ((^band_range) === 1'bx) unknown[1] = 1'b1;
    if ((^hold) === 1'bx) unknown[2] = 1'b1;
    if ((^fll_en) === 1'bx) unknown[3] = 1'b1;
    if ((^fll_rst) === 1'bx) unknown[4] = 1'b1;
    if ((^trim_en) === 1'bx) unknown[5] = 1'b1;
    if ((^cp_en) === 1'bx) unknown[6] = 1'b1;
    if ((^div_rst) === 1'bx) unknown[7] = 1'b1;
    if ((^fll_div_rst) === 1'bx) unknown[8] = 1'b1;
    if ((^fll_strobe) === 1'bx) unknown[9] = 1'b1;
    if ((^band_fast) === 1'bx) unknown[10] = 1'b1;
    if ((^trim) === 1'bx) unknown[11] = 1'b1;
    if ((^icp) === 1'bx) unknown[12] = 1'b1;
    if ((^n) === 1'bx) unknown[13] = 1'b1;
    if ((^dcc_code) === 1'bx) unknown[14] = 1'b1;
    if ((^lock) === 1'bx) unknown[15] = 1'b1;
    if ((^cal_err) === 1'bx) unknown[16] = 1'b1;
    if (lock === 1'b1) lock_seen = 1'b1;
    checks = checks + 1;
  endtask

  task automatic report;
    if (unknown[0]) $display("unknown output: band");
    if (unknown[1]) $display("unknown output: band_range");
    if (unknown[2]) $display("unknown output: hold");
    if (unknown[3]) $display("unknown output: fll_en");
    if (unknown[4]) $display("unknown output: fll_rst");
    if (unknown[5]) $display("unknown output: trim_en");
    if (unknown[6]) $display("unknown output: cp_en");
    if (unknown[7]) $display("unknown output: div_rst");
    if (unknown[8]) $display("unknown output: fll_div_rst");
    if (unknown[9]) $display("unknown output: fll_strobe");
    if (unknown[10]) $display("unknown output: band_fast");
    if (unknown[11]) $display("unknown output: trim");
    if (unknown[12]) $display("unknown output: icp");
    if (unknown[13]) $display("unknown output: n");
    if (unknown[14]) $display("unknown output: dcc_code");
    if (unknown[15]) $display("unknown output: lock");
    if (unknown[16]) $display("unknown output: cal_err");
    unknown_count = 0;
    for (int k = 0; k < PORTS; k++) begin
      if (unknown[k]) unknown_count = unknown_count + 1;
    end
    $display("checks = %0d", checks);
    $display("lock_seen = %0d", lock_seen);
    $display("unknown_outputs = %0d", unknown_count);
  endtask

  initial begin
    unknown = '0;
    checks = 0;
    lock_seen = 1'b0;
    pattern = 8'hb4;
    ref_clk = 1'b0;
    speed_bin = 3'd3;
    fll_sign = 1'b0;
    duty_sign = 1'b0;
    win = 3'b010;
    early = 1'b0;
    late = 1'b0;
    rst_n = 1'b1;

    // reset asserted between edges, every input driven
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge ref_clk);
    check_outputs();
    #1 rst_n = 1'b1;
    #0.1 check_outputs();

    // every cycle after the release, between edges
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge ref_clk);
      check_outputs();
      if (cycle == BIN_CHANGE) begin
        speed_bin = 3'd5;
      end
      if (cycle == SECOND_RESET) begin
        #0.5 rst_n = 1'b0;
        #0.1 check_outputs();
        repeat (2) @(negedge ref_clk);
        check_outputs();
        #1 rst_n = 1'b1;
        #0.1 check_outputs();
      end
    end

    report();
    $finish;
  end

endmodule
