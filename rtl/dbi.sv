module dbi #(
  parameter int PINS = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 encode,
  input  logic                 in_valid,
  input  logic [16*PINS-1:0]   in_data,
  input  logic [15:0]          in_dbi,
  output logic                 out_valid,
  output logic [16*PINS-1:0]   out_data,
  output logic [15:0]          out_dbi,

  input  logic                 decode,
  input  logic [16*PINS-1:0]   read_data,
  input  logic [15:0]          read_dbi,
  output logic [16*PINS-1:0]   decoded
);

  // the toggle thresholds below are written out for the eight DQ lanes
  if (PINS != 8) begin : g_pins_check
    $error("dbi is written for eight lanes");
  end

  // at least k of four bits set, for k = 1 to 4
  function automatic logic [4:1] at_least(input logic [3:0] bits);
    at_least[1] = |bits;
    at_least[2] = (bits[0] && bits[1]) || (bits[2] && bits[3]) ||
                  ((bits[0] || bits[1]) && (bits[2] || bits[3]));
    at_least[3] = (bits[0] && bits[1] && (bits[2] || bits[3])) ||
                  (bits[2] && bits[3] && (bits[0] || bits[1]));
    at_least[4] = &bits;
  endfunction

  // DBI-AC inverts a bit time when more than four of its eight lanes would
  // toggle (at least five), and a bit time after an inverted one when fewer
  // than four would (at most three). The counts are compared as two halves
  // of four, which is shallower than an adder.
  function automatic logic [1:0] toggle_limits(input logic [7:0] toggles);
    logic [4:0] low, high;
    logic       five_or_more, four_or_more;
    low          = {at_least(toggles[3:0]), 1'b1};
    high         = {at_least(toggles[7:4]), 1'b1};
    five_or_more = (low[1] && high[4]) || (low[2] && high[3]) ||
                   (low[3] && high[2]) || (low[4] && high[1]);
    four_or_more = high[4] || (low[1] && high[3]) || (low[2] && high[2]) ||
                   (low[3] && high[1]) || low[4];
    return {five_or_more, !four_or_more};
  endfunction

  // bit times across the pins, bit 0 first
  logic [PINS-1:0] bytes [16];

  for (genvar i = 0; i < 16; i++) begin : g_gather
    for (genvar p = 0; p < PINS; p++) begin : g_pin
      assign bytes[i][p] = in_data[16*p + i];
    end
  end

  // the bus carries zeros between words, and the last bit time of a word
  // continues into the next
  logic [PINS-1:0] last_sent;

  // toggle counts against the raw bit time before, in parallel, so that only
  // a one-bit recurrence runs through the word
  logic [15:0] flip_kept, flip_inverted;
  logic [15:0] invert;

  for (genvar i = 0; i < 16; i++) begin : g_count
    logic [PINS-1:0] previous;

    if (i == 0) begin : g_first
      assign previous = last_sent;
    end else begin : g_rest
      assign previous = bytes[i-1];
    end

    assign {flip_kept[i], flip_inverted[i]} = toggle_limits(bytes[i] ^ previous);
  end

  // a bit time after an inverted one toggles on the lanes that do not change,
  // so each bit time maps the invert bit before it to its own. The maps are
  // composed in a prefix tree of four levels rather than a chain of sixteen
  // muxes; level l holds, for bit time i, the map from the invert bit before
  // bit time i - 2^l + 1 (or before bit time 0) to invert[i].
  // kept, so that synthesis keeps the tree and does not fold it back into
  // the shorter chain
  (* keep *) logic [4:0][15:0] after_kept;
  (* keep *) logic [4:0][15:0] after_inverted;

  assign after_kept[0]     = flip_kept;
  assign after_inverted[0] = flip_inverted;

  for (genvar level = 0; level < 4; level++) begin : g_prefix
    for (genvar i = 0; i < 16; i++) begin : g_time
      if (i < (1 << level)) begin : g_done
        assign after_kept[level+1][i]     = after_kept[level][i];
        assign after_inverted[level+1][i] = after_inverted[level][i];
      end else begin : g_compose
        localparam int EARLIER = i - (1 << level);
        assign after_kept[level+1][i] = after_kept[level][EARLIER] ?
                                        after_inverted[level][i] : after_kept[level][i];
        assign after_inverted[level+1][i] = after_inverted[level][EARLIER] ?
                                            after_inverted[level][i] : after_kept[level][i];
      end
    end
  end

  // the bus before bit time 0 is last_sent as it was sent
  assign invert = after_kept[4];

  // encode register
  // the word and the last bit time are held as received, with the invert bits
  // and whether they apply, and the inversion is applied after the register,
  // where the write word has its multicycle path to the 16:8 stage
  logic [16*PINS-1:0] held_data;
  logic [PINS-1:0]    last_raw;
  logic               last_inverted;
  logic               encoded;

  assign last_sent = last_raw ^ {PINS{last_inverted}};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_valid     <= 1'b0;
      held_data     <= '0;
      out_dbi       <= '0;
      encoded       <= 1'b0;
      last_raw      <= '0;
      last_inverted <= 1'b0;
    end else begin
      out_valid <= in_valid;
      if (!in_valid) begin
        held_data     <= '0;
        out_dbi       <= '0;
        encoded       <= 1'b0;
        last_raw      <= '0;
        last_inverted <= 1'b0;
      end else begin
        held_data     <= in_data;
        out_dbi       <= encode ? invert : in_dbi;
        encoded       <= encode;
        last_raw      <= bytes[15];
        last_inverted <= encode && invert[15];
      end
    end

  for (genvar i = 0; i < 16; i++) begin : g_apply
    for (genvar p = 0; p < PINS; p++) begin : g_pin
      assign out_data[16*p + i] = held_data[16*p + i] ^ (encoded && out_dbi[i]);
    end
  end

  // decode
  for (genvar p = 0; p < PINS; p++) begin : g_decode
    assign decoded[16*p +: 16] = read_data[16*p +: 16] ^ (read_dbi & {16{decode}});
  end

endmodule
