module prbs7 #(
  parameter int         WIDTH = 16,
  parameter logic [6:0] SEED  = 7'h7f
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,

  input  logic             gen_advance,
  output logic [WIDTH-1:0] gen_data,

  input  logic             check_valid,
  input  logic [WIDTH-1:0] check_data,
  output logic [19:0]      error_count,
  output logic [19:0]      bit_count
);

  localparam logic [19:0] COUNT_MAX = '1;

  // next WIDTH bits of x^7 + x^6 + 1 and the state after them
  function automatic logic [WIDTH+6:0] run_lfsr(input logic [6:0] state);
    logic [6:0]       shift;
    logic [WIDTH-1:0] bits;
    shift = state;
    for (int i = 0; i < WIDTH; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return {bits, shift};
  endfunction

  // the upper twelve bits take only the carry of the lower eight, so the add
  // never ripples through all twenty bits in one clock
  function automatic logic [19:0] add_saturate(input logic [19:0] count, input logic [4:0] step);
    logic [8:0]  low;
    logic [11:0] high;
    low  = {1'b0, count[7:0]} + 9'(step);
    high = count[19:8] + 12'd1;
    if (low[8] && count[19:8] == '1)
      return COUNT_MAX;
    return {low[8] ? high : count[19:8], low[7:0]};
  endfunction

  function automatic logic [4:0] popcount(input logic [WIDTH-1:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < WIDTH; i++)
      total = total + 5'(bits[i]);
    return total;
  endfunction

  // generator
  logic [6:0]       gen_state;
  logic [WIDTH+6:0] gen_next;

  assign gen_next = run_lfsr(gen_state);
  assign gen_data = gen_next[WIDTH+6:7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      gen_state <= SEED;
    else if (restart)
      gen_state <= SEED;
    else if (gen_advance)
      gen_state <= gen_next[6:0];

  // checker
  logic [6:0]       check_state;
  logic [WIDTH+6:0] check_next;
  logic [WIDTH-1:0] expected;

  assign check_next = run_lfsr(check_state);
  assign expected   = check_next[WIDTH+6:7];

  // word mismatches are counted a clock before they are added
  logic [4:0] word_errors;
  logic       word_counted;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      check_state  <= SEED;
      word_errors  <= '0;
      word_counted <= 1'b0;
    end else if (restart) begin
      check_state  <= SEED;
      word_errors  <= '0;
      word_counted <= 1'b0;
    end else begin
      word_counted <= check_valid;
      if (check_valid) begin
        check_state <= check_next[6:0];
        word_errors <= popcount(check_data ^ expected);
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_count <= '0;
      bit_count   <= '0;
    end else if (restart) begin
      error_count <= '0;
      bit_count   <= '0;
    end else if (word_counted) begin
      error_count <= add_saturate(error_count, word_errors);
      bit_count   <= add_saturate(bit_count, 5'(WIDTH));
    end

endmodule
