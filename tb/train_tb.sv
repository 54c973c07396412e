`timescale 1ps / 1ps

module train_tb #(
  parameter int TIMEOUT = 1000
);

  localparam int  CLK_HALF    = 5000;
  localparam int  WCK_HALF    = 2500;
  localparam int  MAX_CLOCKS  = 4000;
  localparam real HALF_PERIOD = 625.0;

  real stage1_ps [32];
  real stage2_ps [32];

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        pd_early = 1'b0;
  logic        rx_ck200 = 1'b0;
  logic        gate;
  logic [4:0]  code1, code2;
  logic        busy, locked;
  logic [2:0]  status;
  logic [15:0] clocks;

  always #CLK_HALF clk = ~clk;

  training #(.TIMEOUT(TIMEOUT)) trainer (
    .clk, .rst_n, .start, .pd_early, .rx_ck200, .gate, .code1, .code2,
    .busy, .locked, .status, .clocks
  );

  // detector model
  real    offset_ps = 0.0;
  real    sigma_ps = 0.0;
  int     seed = 1;
  string  stuck = "none";
  string  sense = "normal";
  string  strobe = "on";
  int     sigma_centi;
  bit     use_decisions = 1'b0;

  always @(negedge clk) begin
    real noise_ps;
    noise_ps = 0.0;
    if (sigma_centi > 0)
      noise_ps = $dist_normal(seed, 0, sigma_centi) / 100.0;
    if (stuck == "early")
      pd_early <= 1'b1;
    else if (stuck == "late")
      pd_early <= 1'b0;
    else if (use_decisions)
      pd_early <= decision_early(code1, code2) ^ (sense == "inverted");
    else
      pd_early <= (stage1_ps[code1] + stage2_ps[code2] + noise_ps < HALF_PERIOD + offset_ps)
                  ^ (sense == "inverted");
  end

  // the deserialiser word clock runs while the gate is open and the strobe toggles
  initial begin
    #(CLK_HALF / 3);
    forever begin
      #WCK_HALF;
      if (gate && strobe == "on")
        rx_ck200 = ~rx_ck200;
      else
        rx_ck200 = 1'b0;
    end
  end

  // code trace, one line a clock while training runs
  int trace_file = 0;
  int cycles = 0;

  always @(negedge clk)
    if (trace_file != 0 && rst_n && busy)
      $fwrite(trace_file, "%0d %0d %0d %0d\n", cycles, code1, code2, pd_early);

  `include "curve_reader.svh"
  `include "decision_reader.svh"

  function automatic string status_name(input logic [2:0] value);
    case (value)
      3'd0:    return "still busy";
      3'd1:    return "locked";
      3'd2:    return "no strobe";
      3'd3:    return "late at code 0";
      3'd4:    return "early at code 31";
      3'd5:    return "no settle";
      3'd6:    return "time-out";
      default: return "unknown status";
    endcase
  endfunction

  initial begin
    string curve_path;
    string decisions_path;
    string trace_path;

    // a decision table from the transistors takes the place of the curve and the detector model
    if ($value$plusargs("decisions=%s", decisions_path)) begin
      read_decisions(decisions_path);
      use_decisions = 1'b1;
    end else if ($value$plusargs("curve=%s", curve_path))
      read_curve(curve_path);
    else
      $fatal(1, "no curve or decision file given (+curve=PATH or +decisions=PATH)");

    void'($value$plusargs("pd_offset_ps=%f", offset_ps));
    void'($value$plusargs("pd_sigma_ps=%f", sigma_ps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("stuck=%s", stuck));
    void'($value$plusargs("strobe=%s", strobe));
    void'($value$plusargs("sense=%s", sense));
    if (stuck != "none" && stuck != "early" && stuck != "late")
      $fatal(1, "+stuck must be none, early or late, not '%s'", stuck);
    if (sense != "normal" && sense != "inverted")
      $fatal(1, "+sense must be normal or inverted, not '%s'", sense);
    if (strobe != "on" && strobe != "off")
      $fatal(1, "+strobe must be on or off, not '%s'", strobe);
    if (sigma_ps < 0.0)
      $fatal(1, "+pd_sigma_ps must not be negative");
    sigma_centi = $rtoi(sigma_ps * 100.0 + 0.5);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "cannot write the trace file '%s'", trace_path);
      $fwrite(trace_file, "# clock code1 code2 pd_early\n");
    end

    #(CLK_HALF);
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(CLK_HALF) rst_n = 1'b1;

    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (busy && cycles < MAX_CLOCKS);
    if (busy)
      $fatal(1, "training still busy after %0d clocks", MAX_CLOCKS);
    #1;
    if (trace_file != 0)
      $fclose(trace_file);

    $display("training ended: %s", status_name(status));
    $display("train_clocks = %0d", clocks);
    $display("train_locked = %0d", locked);
    $display("train_status = %0d", status);
    $display("dll_code1 = %0d", code1);
    $display("dll_code2 = %0d", code2);
    $finish(0);
  end

endmodule
