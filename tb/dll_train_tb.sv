`timescale 1ps / 1ps

module dll_train_tb;

  localparam int  CLK_HALF    = 5000;
  localparam int  MAX_CYCLES  = 100000;
  localparam real HALF_PERIOD = 625.0;

  real stage1_ps [32];
  real stage2_ps [32];

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd_early = 1'b0;
  logic [4:0]  code1, code2;
  logic        locked, fail;
  logic [1:0]  fail_reason;
  logic [15:0] lock_clocks;

  always #CLK_HALF clk = ~clk;

  dll_lock lock_loop (
    .clk, .rst_n,
    .enable (1'b1),
    .pd_early,
    .code1, .code2, .locked, .fail, .fail_reason, .lock_clocks
  );

  // detector, once per clk and away from the sampling edge
  always @(negedge clk)
    pd_early <= (stage1_ps[code1] + stage2_ps[code2]) < HALF_PERIOD;

  `include "curve_reader.svh"

  initial begin
    string curve_path;
    int    cycles;

    if (!$value$plusargs("curve=%s", curve_path))
      $fatal(1, "no curve file given (+curve=PATH)");
    read_curve(curve_path);

    #(CLK_HALF);
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(CLK_HALF) rst_n = 1'b1;

    cycles = 0;
    while (!locked && !fail && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (!locked && !fail)
      $fatal(1, "dll_lock neither locked nor failed in %0d cycles", MAX_CYCLES);
    #1;

    if (fail)
      $display("calibration failed: %s",
               fail_reason == 2'd1 ? "late at code 0" :
               fail_reason == 2'd2 ? "early at code 31" : "unknown reason");
    $display("dll_code1 = %0d", code1);
    $display("dll_code2 = %0d", code2);
    $display("dll_locked = %0d", locked);
    $display("dll_clocks = %0d", lock_clocks);
    $finish(0);
  end

endmodule
