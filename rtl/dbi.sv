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

  localparam int TOGGLE_LIMIT = PINS / 2;

  function automatic logic [3:0] popcount(input logic [PINS-1:0] bits);
    logic [3:0] total;
    total = '0;
    for (int p = 0; p < PINS; p++)
      total = total + 4'(bits[p]);
    return total;
  endfunction

  // DBI-AC inverts a bit time when more than half of its lanes would toggle
  function automatic logic too_many(input logic [3:0] toggles);
    return toggles > 4'(TOGGLE_LIMIT);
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
    logic [3:0]      changes;

    if (i == 0) begin : g_first
      assign previous = last_sent;
    end else begin : g_rest
      assign previous = bytes[i-1];
    end

    assign changes          = popcount(bytes[i] ^ previous);
    assign flip_kept[i]     = too_many(changes);
    assign flip_inverted[i] = too_many(4'(PINS) - changes);
  end

  // a bit time after an inverted one toggles on the lanes that do not change
  assign invert[0] = flip_kept[0];

  for (genvar i = 1; i < 16; i++) begin : g_chain
    assign invert[i] = invert[i-1] ? flip_inverted[i] : flip_kept[i];
  end

  logic [16*PINS-1:0] encoded;

  for (genvar i = 0; i < 16; i++) begin : g_apply
    for (genvar p = 0; p < PINS; p++) begin : g_pin
      assign encoded[16*p + i] = bytes[i][p] ^ invert[i];
    end
  end

  // encode register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_valid <= 1'b0;
      out_data  <= '0;
      out_dbi   <= '0;
      last_sent <= '0;
    end else begin
      out_valid <= in_valid;
      if (!in_valid) begin
        out_data  <= '0;
        out_dbi   <= '0;
        last_sent <= '0;
      end else if (encode) begin
        out_data  <= encoded;
        out_dbi   <= invert;
        last_sent <= bytes[15] ^ {PINS{invert[15]}};
      end else begin
        out_data  <= in_data;
        out_dbi   <= in_dbi;
        last_sent <= bytes[15];
      end
    end

  // decode
  for (genvar p = 0; p < PINS; p++) begin : g_decode
    assign decoded[16*p +: 16] = read_data[16*p +: 16] ^ (read_dbi & {16{decode}});
  end

endmodule
