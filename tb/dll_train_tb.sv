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

  function automatic string strip_comment(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#")
        return text.substr(0, i - 1);
    return text;
  endfunction

  function automatic bit is_blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_curve(input string path);
    int    fd, count, line_number, code;
    real   delay1, delay2;
    string line, body, extra;
    bit    seen [32];

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open curve file %s", path);

    for (int i = 0; i < 32; i++)
      seen[i] = 1'b0;
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      body = strip_comment(line);
      if (is_blank(body))
        continue;

      count = $sscanf(body, "%d %f %f %s", code, delay1, delay2, extra);
      if (count != 3)
        $fatal(1, "curve file line %0d: expected 'code stage1_ps stage2_ps'", line_number);
      if (code < 0 || code > 31)
        $fatal(1, "curve file line %0d: code %0d outside 0 to 31", line_number, code);
      if (seen[code])
        $fatal(1, "curve file line %0d: code %0d given twice", line_number, code);
      if (!(delay1 > 0.0) || !(delay2 > 0.0))
        $fatal(1, "curve file line %0d: delays must be positive", line_number);
      seen[code]      = 1'b1;
      stage1_ps[code] = delay1;
      stage2_ps[code] = delay2;
    end
    $fclose(fd);

    for (int i = 0; i < 32; i++)
      if (!seen[i])
        $fatal(1, "curve file %s has no line for code %0d", path, i);
  endtask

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
