module tx_serialise #(
  parameter int PINS = 9
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                word_valid,
  input  logic [16*PINS-1:0]  words,

  input  logic                ck800,
  input  logic                clk200,
  output logic                div_rst_n,

  output logic [4*PINS-1:0]   even,
  output logic [4*PINS-1:0]   odd,
  output logic [3:0]          dqs_t_even,
  output logic [3:0]          dqs_t_odd,
  output logic [3:0]          dqs_c_even,
  output logic [3:0]          dqs_c_odd,
  output logic                oe
);

  // reset into the ck800 domain
  // every ck800 flop runs on the falling edge and every path between them has
  // at most one gate, which is all that a sky130hd flop leaves of 1.25 ns at
  // the slow corner
  logic reset_meta, reset_ck800, reset_ck800_n;

  always_ff @(negedge ck800 or negedge rst_n)
    if (!rst_n)
      reset_meta <= 1'b0;
    else
      reset_meta <= 1'b1;

  always_ff @(negedge ck800) begin
    reset_ck800   <= reset_meta;
    reset_ck800_n <= !reset_meta;
  end

  // divider release
  // clk is sampled at its port, half a ck800 period from its edges, so no
  // path crosses the clk tree. rose is set when clk rose between samples 6
  // and 5, and the falling edge two after the mark is 8n+0.5, where the
  // divider leaves reset.
  // released holds the release in both polarities, so that each update is a
  // single inverting gate.
  logic [6:1] clk_samples;
  logic       rose, mark, mark_n;
  logic       released, released_n;

  always_ff @(negedge ck800) begin
    clk_samples <= {clk_samples[5:1], clk};
    rose        <= clk_samples[5] && !clk_samples[6];
    mark        <= rose;
    mark_n      <= !rose;
    released    <= !((released_n && mark_n) || reset_ck800_n);
    released_n  <= !((released || mark) && reset_ck800);
  end

  always_ff @(negedge ck800 or negedge rst_n)
    if (!rst_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= released;

  // reset of the clk200 flops
  // clk200 starts one ck800 period after the release, and its flops leave
  // reset two clk200 edges later through this synchroniser, so the release
  // of the divider needs no recovery time against the first clk200 edge
  logic serial_meta, serial_n;

  always_ff @(posedge clk200 or negedge div_rst_n)
    if (!div_rst_n) begin
      serial_meta <= 1'b0;
      serial_n    <= 1'b0;
    end else begin
      serial_meta <= 1'b1;
      serial_n    <= serial_meta;
    end

  // 16:8 on clk200
  // with clk edges on ck800 edge 8n, clk200 rises after 8n+1, where clk is
  // high, and 8n+5, where it is low. take is clk as sampled at the edge
  // before, so the word is taken only at 8n+5, where it has been stable for
  // five ck800 periods (a multicycle path from clk), and the half order does
  // not depend on how many clk200 edges the reset let through
  logic               take;
  logic [16*PINS-1:0] held;
  logic               held_valid;
  logic               last_valid;
  logic               last_active;

  logic [8*PINS-1:0]  half;
  logic               next_valid;
  logic               active;

  for (genvar p = 0; p < PINS; p++) begin : g_half
    assign half[8*p +: 8] = take ? held[16*p + 8 +: 8] : held[16*p +: 8];
  end

  assign next_valid = take ? word_valid : held_valid;

  // a half on either side of the data carries the strobe preamble and postamble
  assign active = held_valid || last_valid || next_valid;

  always_ff @(posedge clk200 or negedge serial_n)
    if (!serial_n) begin
      take        <= 1'b0;
      held        <= '0;
      held_valid  <= 1'b0;
      last_valid  <= 1'b0;
      last_active <= 1'b0;
      even        <= '0;
      odd         <= '0;
      dqs_t_even  <= '0;
      dqs_t_odd   <= '0;
      dqs_c_even  <= '1;
      dqs_c_odd   <= '1;
      oe          <= 1'b0;
    end else begin
      take <= clk;
      if (take) begin
        held       <= words;
        held_valid <= word_valid;
      end

      for (int p = 0; p < PINS; p++)
        for (int j = 0; j < 4; j++) begin
          even[4*p + j] <= held_valid && half[8*p + 2*j];
          odd[4*p + j]  <= held_valid && half[8*p + 2*j + 1];
        end

      // the strobe toggles with de high and do low, and parks with DQS_t low
      dqs_t_even <= {4{active}};
      dqs_t_odd  <= '0;
      dqs_c_even <= {4{!active}};
      dqs_c_odd  <= '1;

      // oe covers the tail of the half before, which is still leaving the pad
      last_valid  <= held_valid;
      last_active <= active;
      oe          <= active || last_active;
    end

endmodule
