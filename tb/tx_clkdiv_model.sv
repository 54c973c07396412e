`timescale 1ps / 1ps

module tx_clkdiv_model #(
  parameter int RISE_AFTER = 1,
  parameter int DELAY_PS   = 150
) (
  input  logic ck,
  input  logic rst_n,
  output logic ld,
  output logic ck200
);

  int edges = 0;
  int early_releases = 0;

  initial begin
    ld    = 1'b0;
    ck200 = 1'b0;
  end

  always @(negedge rst_n) begin
    edges = 0;
    ld    <= #DELAY_PS 1'b0;
    ck200 <= #DELAY_PS 1'b0;
  end

  // the divider's reset must be released while ck is low
  always @(posedge rst_n)
    if (ck !== 1'b0)
      early_releases++;

  // edges counted from 1 after the release
  always @(posedge ck)
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      ck200 <= #DELAY_PS ((edges - RISE_AFTER + 4) % 4) < 2;
      ld    <= #DELAY_PS (edges % 4) == 3;
    end

endmodule
