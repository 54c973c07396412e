module phase_picker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic        first_word,
  input  logic [15:0] a,
  input  logic [16:0] b,
  output logic        out_valid,
  output logic [15:0] data,
  output logic [31:0] pick
);

  localparam logic [1:0] FRAME_NONE  = 2'd0;
  localparam logic [1:0] FRAME_LATE  = 2'd1;
  localparam logic [1:0] FRAME_EARLY = 2'd2;

  localparam logic [1:0] PICK_EARLY_B = 2'd0;
  localparam logic [1:0] PICK_A       = 2'd1;
  localparam logic [1:0] PICK_LATE_B  = 2'd2;

  // burst state
  logic [1:0] frame_q;
  logic       hold_b_q;
  logic [1:0] last_a_q;

  logic [1:0] frame_in;
  logic       hold_b_in;

  assign frame_in  = first_word ? FRAME_NONE : frame_q;
  assign hold_b_in = first_word ? 1'b0 : hold_b_q;

  // a_ext[j] is A(j-2), so the previous word supplies A(-2) and A(-1)
  logic [17:0] a_ext;

  assign a_ext = {a, last_a_q};

  // edges that end a single-bit run, and single-sample runs at B
  logic [15:0] late_edge, early_edge;
  logic [15:0] b_single;

  for (genvar i = 0; i < 16; i++) begin : g_bit
    logic edge_here;
    logic single_before;
    logic edge_usable;

    assign edge_here = a_ext[i+1] != a_ext[i+2];

    // the edge into bit 0 of a first word ends the idle level, a long run, and
    // with A(-1) unknown bit 0 only counts as single when B(-1) differs from A(0)
    if (i == 0) begin : g_first
      assign single_before = a_ext[0] != a_ext[1];
      assign edge_usable   = !first_word;
    end else if (i == 1) begin : g_second
      assign single_before = first_word ? b[0] != a[0] : a_ext[1] != a_ext[2];
      assign edge_usable   = 1'b1;
    end else begin : g_rest
      assign single_before = a_ext[i] != a_ext[i+1];
      assign edge_usable   = 1'b1;
    end

    assign late_edge[i]  = edge_usable && edge_here && single_before && b[i] == a_ext[i+1];
    assign early_edge[i] = edge_usable && edge_here && single_before && b[i] == a_ext[i+2];

    // B(i-1) against A(i-1) and A(i). B(15) is never tested because A(16) is
    // not in the word, and B(-1) of a first word is skipped because A(-1) is not
    // part of the burst.
    assign b_single[i] = edge_usable && b[i] != a_ext[i+1] && b[i] != a_ext[i+2];
  end

  // framing and spread evidence for this word
  logic       seen_late, seen_early;
  logic       a_in_spread;
  logic       frame_conflict;
  logic [1:0] frame_word;

  assign seen_late   = |late_edge;
  assign seen_early  = |early_edge;
  assign a_in_spread = hold_b_in || |b_single;

  always_comb begin
    frame_conflict = 1'b0;
    frame_word     = frame_in;
    if (frame_in == FRAME_NONE) begin
      if (seen_late && seen_early)
        frame_conflict = 1'b1;
      else if (seen_late)
        frame_word = FRAME_LATE;
      else if (seen_early)
        frame_word = FRAME_EARLY;
    end

    // a single-sample run at B comes from a lagging edge, so it implies late framing
    if (frame_word == FRAME_NONE && a_in_spread && !frame_conflict)
      frame_word = FRAME_LATE;
  end

  // data from A until A is shown in the spread, then from the framed B
  logic [15:0] framed_b;
  logic        take_b;
  logic [15:0] word_data;
  logic [1:0]  word_code;

  assign framed_b  = (frame_word == FRAME_EARLY) ? b[15:0] : b[16:1];
  assign take_b    = frame_word != FRAME_NONE && a_in_spread;
  assign word_data = take_b ? framed_b : a;

  // the code names the sample that decides, so it stays on A while B only agrees
  assign word_code = !take_b                   ? PICK_A :
                     frame_word == FRAME_EARLY ? PICK_EARLY_B : PICK_LATE_B;

  // output and state registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      out_valid <= 1'b0;
      data      <= '0;
      pick      <= {16{PICK_A}};
      frame_q   <= FRAME_NONE;
      hold_b_q  <= 1'b0;
      last_a_q  <= '0;
    end else begin
      out_valid <= word_valid;
      if (word_valid) begin
        data     <= word_data;
        pick     <= {16{word_code}};
        frame_q  <= frame_word;
        hold_b_q <= a_in_spread;
        last_a_q <= a[15:14];
      end
    end
  end

endmodule
