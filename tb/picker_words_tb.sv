`timescale 1ns / 1ps

module picker_words_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_valid = 1'b0;
  logic        first_word = 1'b0;
  logic [15:0] a = '0;
  logic [16:0] b = '0;
  logic        out_valid;
  logic [15:0] data;
  logic [31:0] pick;

  always #5 clk = ~clk;

  phase_picker picker (.clk, .rst_n, .word_valid, .first_word, .a, .b, .out_valid, .data, .pick);

  int out_fd = 0;
  int words_out = 0;

  always @(posedge clk)
    if (rst_n && out_valid) begin
      $fwrite(out_fd, "%04h %08h\n", data, pick);
      words_out++;
    end

  // one line a word: first_word (0 or 1), a and b in hex; a blank line ends a burst
  initial begin
    string in_path, out_path, line;
    int    in_fd, count, first, line_number, words_in;
    logic [15:0] a_word;
    logic [16:0] b_word;
    string extra;

    if (!$value$plusargs("words=%s", in_path))
      $fatal(1, "no words file given (+words=PATH)");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no output file given (+out=PATH)");
    in_fd = $fopen(in_path, "r");
    if (in_fd == 0)
      $fatal(1, "cannot open words file %s", in_path);
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0)
      $fatal(1, "cannot write %s", out_path);

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    line_number = 0;
    words_in = 0;
    while (!$feof(in_fd)) begin
      line = "";
      if ($fgets(line, in_fd) == 0)
        break;
      line_number++;
      count = $sscanf(line, "%d %h %h %s", first, a_word, b_word, extra);
      if (count <= 0) begin
        @(negedge clk) word_valid = 1'b0;
        repeat (2) @(posedge clk);
        continue;
      end
      if (count != 3 || (first != 0 && first != 1))
        $fatal(1, "words file line %0d: expected 'first a b'", line_number);
      @(negedge clk);
      word_valid = 1'b1;
      first_word = first[0];
      a = a_word;
      b = b_word;
      words_in++;
    end
    @(negedge clk) word_valid = 1'b0;
    repeat (4) @(posedge clk);
    $fclose(in_fd);
    $fclose(out_fd);
    if (words_out != words_in)
      $fatal(1, "%0d words in, %0d out", words_in, words_out);
    $display("words = %0d", words_out);
    $finish(0);
  end

endmodule
