module rx_deserialise (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gate,

  input  logic        rx_ck200,
  input  logic [3:0]  q0,
  input  logic [3:0]  q90,
  input  logic [3:0]  q180,
  input  logic [3:0]  q270,

  output logic        word_valid,
  output logic        first_word,
  output logic        last_word,
  output logic [15:0] a,
  output logic [16:0] b,
  output logic        overflow
);

  localparam logic [1:0] FLUSH_WAIT = 2'd3;

  function automatic logic [7:0] interleave(input logic [3:0] even, input logic [3:0] odd);
    for (int j = 0; j < 4; j++) begin
      interleave[2*j]   = even[j];
      interleave[2*j+1] = odd[j];
    end
  endfunction

  function automatic logic [2:0] to_gray(input logic [2:0] count);
    return count ^ (count >> 1);
  endfunction

  // frame samples in bit order
  logic [7:0] frame_a, frame_b;

  assign frame_a = interleave(q90, q270);
  assign frame_b = interleave(q0, q180);

  // framing on rx_ck200
  // the gate clears the framing flops asynchronously, and it only rises while the
  // strobe is parked, so the release never meets an rx_ck200 edge
  logic clear_n;
  logic started;
  logic preamble_seen;
  logic half_full;
  logic [7:0] half_a, half_b;
  logic write;

  assign clear_n = rst_n & gate;

  // frames are taken on the falling edge, half a word clock after the 0-degree
  // frame loads, when the other three deserialisers have loaded theirs as well
  // (a falling edge counts only after a rising edge inside the gate)
  always_ff @(posedge rx_ck200 or negedge clear_n)
    if (!clear_n)
      started <= 1'b0;
    else
      started <= 1'b1;

  // started is read only by preamble_seen, so the half-period path from the
  // rising edge is one flop to one flop. started stays set while
  // preamble_seen is, so preamble_seen simply follows it.
  always_ff @(negedge rx_ck200 or negedge clear_n)
    if (!clear_n)
      preamble_seen <= 1'b0;
    else
      preamble_seen <= started;

  always_ff @(negedge rx_ck200 or negedge clear_n)
    if (!clear_n) begin
      half_full <= 1'b0;
      half_a    <= '0;
      half_b    <= '0;
    end else if (preamble_seen) begin
      half_full <= !half_full;
      if (!half_full) begin
        half_a <= frame_a;
        half_b <= frame_b;
      end
    end

  assign write = preamble_seen && half_full;

  // fifo write side
  logic [31:0] fifo_words [4];
  logic [2:0]  write_count, write_gray;
  logic [2:0]  read_count, read_gray;
  logic [2:0]  read_gray_meta, read_gray_rx;
  logic        full;
  logic        overflow_rx;

  assign full = write_gray == {~read_gray_rx[2:1], read_gray_rx[0]};

  always_ff @(negedge rx_ck200 or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 4; i++)
        fifo_words[i] <= '0;
      write_count    <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_rx   <= '0;
      overflow_rx    <= 1'b0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_rx   <= read_gray_meta;
      if (write) begin
        if (full)
          overflow_rx <= 1'b1;
        else begin
          fifo_words[write_count[1:0]] <= {frame_a, half_a, frame_b, half_b};
          write_count <= write_count + 3'd1;
          write_gray  <= to_gray(write_count + 3'd1);
        end
      end
    end

  // fifo read side
  logic [2:0]  write_gray_meta, write_gray_clk;
  logic        overflow_meta, overflow_clk;
  logic        empty;
  logic [31:0] read_word;

  assign empty     = read_gray == write_gray_clk;
  assign read_word = fifo_words[read_count[1:0]];
  assign overflow  = overflow_clk;

  // look-ahead for the last word
  // the postamble sample comes from the static register through a plain synchroniser
  // and is used only once the gate has been shut for FLUSH_WAIT cycles
  logic tail_meta, tail_clk;
  logic [1:0] idle_count;

  // word held for its look-ahead sample
  logic        held_valid, held_first, burst_start;
  logic [15:0] held_a, held_b;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_count      <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_clk  <= '0;
      overflow_meta   <= 1'b0;
      overflow_clk    <= 1'b0;
      tail_meta       <= 1'b0;
      tail_clk        <= 1'b0;
      idle_count      <= '0;
      held_valid      <= 1'b0;
      held_first      <= 1'b0;
      held_a          <= '0;
      held_b          <= '0;
      burst_start     <= 1'b1;
      word_valid      <= 1'b0;
      first_word      <= 1'b0;
      last_word       <= 1'b0;
      a               <= '0;
      b               <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_clk  <= write_gray_meta;
      overflow_meta   <= overflow_rx;
      overflow_clk    <= overflow_meta;
      tail_meta       <= q0[0];
      tail_clk        <= tail_meta;

      if (gate)
        idle_count <= '0;
      else if (idle_count != FLUSH_WAIT)
        idle_count <= idle_count + 2'd1;

      word_valid <= 1'b0;
      first_word <= 1'b0;
      last_word  <= 1'b0;

      if (!empty) begin
        read_count  <= read_count + 3'd1;
        read_gray   <= to_gray(read_count + 3'd1);
        held_valid  <= 1'b1;
        held_first  <= burst_start;
        held_a      <= read_word[31:16];
        held_b      <= read_word[15:0];
        burst_start <= 1'b0;
        if (held_valid) begin
          word_valid <= 1'b1;
          first_word <= held_first;
          a          <= held_a;
          b          <= {read_word[0], held_b};
        end
      end else if (held_valid && idle_count == FLUSH_WAIT) begin
        held_valid  <= 1'b0;
        burst_start <= 1'b1;
        word_valid  <= 1'b1;
        first_word  <= held_first;
        last_word   <= 1'b1;
        a           <= held_a;
        b           <= {tail_clk, held_b};
      end
    end

endmodule
