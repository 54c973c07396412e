`timescale 1ps / 1ps

module lane_rx_tb;

  localparam int MAX_FRAMES    = 4096;
  localparam int MAX_BURSTS    = 256;
  localparam int MAX_WORDS     = MAX_FRAMES / 2;
  localparam int CLK_HALF      = 5000;
  localparam int DRAIN_CYCLES  = 64;

  // frame timing inside one rx_ck200 period
  localparam int WCK_RISE      = 150;
  localparam int Q90_LOAD      = 312;
  localparam int Q180_LOAD     = 625;
  localparam int Q270_LOAD     = 937;
  localparam int WCK_FALL      = 2650;
  localparam int FRAME_PERIOD  = 5000;

  // words file contents
  logic [3:0] frame_q0   [MAX_FRAMES];
  logic [3:0] frame_q90  [MAX_FRAMES];
  logic [3:0] frame_q180 [MAX_FRAMES];
  logic [3:0] frame_q270 [MAX_FRAMES];
  int         burst_id     [MAX_BURSTS];
  int         burst_start  [MAX_BURSTS];
  int         burst_frames [MAX_BURSTS];
  int         word_burst   [MAX_WORDS];
  int         word_index   [MAX_WORDS];
  int         frame_total, burst_total, word_total;

  // dut signals
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        gate;
  logic        rx_ck200 = 1'b0;
  logic [3:0]  q0 = '0, q90 = '0, q180 = '0, q270 = '0;
  logic        word_valid, first_word, last_word, overflow;
  logic [15:0] a;
  logic [16:0] b;
  logic        out_valid;
  logic [15:0] data;
  logic [31:0] pick;
  logic [15:0] unused_gen;
  logic [19:0] error_count, bit_count;

  always #CLK_HALF clk = ~clk;

  rx_deserialise deserialiser (
    .clk, .rst_n, .gate, .rx_ck200, .q0, .q90, .q180, .q270,
    .word_valid, .first_word, .last_word, .a, .b, .overflow
  );

  phase_picker picker (
    .clk, .rst_n, .word_valid, .first_word, .a, .b,
    .out_valid, .data, .pick
  );

  prbs7 #(.WIDTH(16)) prbs_checker (
    .clk, .rst_n,
    .restart     (1'b0),
    .gen_advance (1'b0),
    .gen_data    (unused_gen),
    .check_valid (out_valid),
    .check_data  (data),
    .error_count,
    .bit_count
  );

  // file parsing
  function automatic logic [3:0] parse_frame(input string text, input int line_number);
    logic [3:0] frame;
    if (text.len() != 4)
      $fatal(1, "words file line %0d: sample field '%s' is not 4 characters", line_number, text);
    for (int i = 0; i < 4; i++) begin
      if (text[i] == "0")
        frame[i] = 1'b0;
      else if (text[i] == "1")
        frame[i] = 1'b1;
      else
        $fatal(1, "words file line %0d: sample field '%s' is not 0 and 1", line_number, text);
    end
    return frame;
  endfunction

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

  task automatic read_words(input string path);
    int    fd, count, line_number, burst, frame, last_burst;
    string line, body, t0, t90, t180, t270, extra;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open words file %s", path);

    frame_total = 0;
    burst_total = 0;
    line_number = 0;
    last_burst  = -1;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      body = strip_comment(line);
      if (is_blank(body))
        continue;

      count = $sscanf(body, "%d %d %s %s %s %s %s", burst, frame, t0, t90, t180, t270, extra);
      if (count != 6)
        $fatal(1, "words file line %0d: expected 'burst frame q0 q90 q180 q270'", line_number);

      if (burst != last_burst) begin
        if (burst_total > 0 && burst <= last_burst)
          $fatal(1, "words file line %0d: burst %0d out of order", line_number, burst);
        if (burst_total == MAX_BURSTS)
          $fatal(1, "words file line %0d: more than %0d bursts", line_number, MAX_BURSTS);
        burst_id[burst_total]     = burst;
        burst_start[burst_total]  = frame_total;
        burst_frames[burst_total] = 0;
        burst_total++;
        last_burst = burst;
      end
      if (frame != burst_frames[burst_total-1])
        $fatal(1, "words file line %0d: frame %0d where %0d was due", line_number, frame,
               burst_frames[burst_total-1]);
      if (frame_total == MAX_FRAMES)
        $fatal(1, "words file line %0d: more than %0d frames", line_number, MAX_FRAMES);

      frame_q0[frame_total]   = parse_frame(t0, line_number);
      frame_q90[frame_total]  = parse_frame(t90, line_number);
      frame_q180[frame_total] = parse_frame(t180, line_number);
      frame_q270[frame_total] = parse_frame(t270, line_number);
      frame_total++;
      burst_frames[burst_total-1]++;
    end
    $fclose(fd);

    if (burst_total == 0)
      $fatal(1, "words file %s holds no frames", path);

    // preamble, an even number of data frames, postamble
    word_total = 0;
    for (int k = 0; k < burst_total; k++) begin
      if (burst_frames[k] < 4 || burst_frames[k] % 2 != 0)
        $fatal(1, "words file: burst %0d has %0d frames, not preamble + whole words + postamble",
               burst_id[k], burst_frames[k]);
      for (int w = 0; w < (burst_frames[k] - 2) / 2; w++) begin
        word_burst[word_total] = burst_id[k];
        word_index[word_total] = w;
        word_total++;
      end
    end
  endtask

  // one burst as the deserialisers deliver it
  task automatic run_burst(input int k);
    int first, last;
    first = burst_start[k];
    last  = first + burst_frames[k] - 1;

    @(posedge clk);
    #1 gate = 1'b1;
    repeat (3) @(posedge clk);

    // strobe phase against clk differs from burst to burst
    #(1370 + 2930 * k % 10000);

    for (int n = first; n <= last; n++) begin
      q0 = frame_q0[n];
      #(WCK_RISE) rx_ck200 = 1'b1;
      #(Q90_LOAD - WCK_RISE) q90 = frame_q90[n];
      #(Q180_LOAD - Q90_LOAD) q180 = frame_q180[n];
      #(Q270_LOAD - Q180_LOAD) q270 = frame_q270[n];
      if (n != last) begin
        #(WCK_FALL - Q270_LOAD) rx_ck200 = 1'b0;
        #(FRAME_PERIOD - WCK_FALL);
      end
    end

    // the divider stops with rx_ck200 high until the gate resets it
    repeat (2) @(posedge clk);
    #1 gate = 1'b0;
    #200 rx_ck200 = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  // received words
  int          picks_fd = 0;
  int          words_seen = 0;
  logic [6:0]  sent_state = 7'h7f;

  always @(posedge clk) begin
    if (rst_n && out_valid) begin
      if (words_seen >= word_total)
        $fatal(1, "picker delivered more than the %0d words sent", word_total);
      for (int i = 0; i < 16; i++) begin
        logic sent;
        sent       = sent_state[6] ^ sent_state[5];
        sent_state = {sent_state[5:0], sent};
        if (picks_fd != 0)
          $fwrite(picks_fd, "%0d %0d %0d %0d %0d\n", word_burst[words_seen],
                  16 * word_index[words_seen] + i, sent, data[i], pick[2*i +: 2]);
      end
      words_seen++;
    end
  end

  initial begin
    string words_path, picks_path;

    if (!$value$plusargs("words=%s", words_path))
      $fatal(1, "no words file given (+words=PATH)");
    read_words(words_path);

    if ($value$plusargs("picks=%s", picks_path)) begin
      picks_fd = $fopen(picks_path, "w");
      if (picks_fd == 0)
        $fatal(1, "cannot write picks file %s", picks_path);
    end

    #(CLK_HALF);
    rst_n = 1'b0;
    gate  = 1'b0;
    repeat (4) @(posedge clk);
    #(CLK_HALF) rst_n = 1'b1;
    repeat (4) @(posedge clk);

    for (int k = 0; k < burst_total; k++)
      run_burst(k);

    for (int i = 0; i < DRAIN_CYCLES && words_seen < word_total; i++)
      @(posedge clk);
    repeat (4) @(posedge clk);

    if (picks_fd != 0)
      $fclose(picks_fd);

    if (bit_count == 0) begin
      $display("bits = 0");
      $fatal(1, "no bits reached the checker");
    end
    $display("errors = %0d", error_count);
    $display("bits = %0d", bit_count);

    if (overflow)
      $fatal(1, "deserialiser fifo overflowed");
    if (words_seen != word_total)
      $fatal(1, "%0d of %0d words reached the checker", words_seen, word_total);
    $finish(0);
  end

endmodule
