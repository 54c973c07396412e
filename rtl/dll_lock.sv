module dll_lock #(
  parameter int SETTLE  = 4,
  parameter int SAMPLES = 5
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        pd_early,

  output logic [4:0]  code1,
  output logic [4:0]  code2,
  output logic        locked,
  output logic        fail,
  output logic [1:0]  fail_reason,
  output logic [15:0] lock_clocks
);

  localparam logic [1:0] REASON_NONE        = 2'd0;
  localparam logic [1:0] REASON_LATE_AT_0   = 2'd1;
  localparam logic [1:0] REASON_EARLY_AT_31 = 2'd2;

  localparam int TICKS      = SETTLE + SAMPLES;
  localparam int TICK_BITS  = $clog2(TICKS + 1);
  localparam int COUNT_BITS = $clog2(SAMPLES + 1);

  typedef enum logic [1:0] {SEARCH, SPLIT, HOLD} state_t;

  // detector synchroniser
  logic pd_meta, pd_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_meta <= 1'b0;
      pd_sync <= 1'b0;
    end else begin
      pd_meta <= pd_early;
      pd_sync <= pd_meta;
    end

  // majority vote
  // a decision skips SETTLE cycles after a code change, to cover the synchroniser
  // and the stage settling, and then counts SAMPLES detector samples
  logic [TICK_BITS-1:0]  tick;
  logic [COUNT_BITS-1:0] early_count;
  logic                  decide, early;

  assign decide = tick == TICK_BITS'(TICKS - 1);
  assign early  = (early_count + COUNT_BITS'(pd_sync)) > COUNT_BITS'(SAMPLES / 2);

  // search, split and hold
  state_t state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= SEARCH;
      tick        <= '0;
      early_count <= '0;
      code1       <= '0;
      code2       <= '0;
      locked      <= 1'b0;
      fail        <= 1'b0;
      fail_reason <= REASON_NONE;
      lock_clocks <= '0;
    end else if (!enable) begin
      state       <= SEARCH;
      tick        <= '0;
      early_count <= '0;
      code1       <= '0;
      code2       <= '0;
      locked      <= 1'b0;
      fail        <= 1'b0;
      fail_reason <= REASON_NONE;
      lock_clocks <= '0;
    end else if (state != HOLD) begin
      if (lock_clocks != '1)
        lock_clocks <= lock_clocks + 16'd1;

      if (!decide) begin
        tick <= tick + TICK_BITS'(1);
        if (tick >= TICK_BITS'(SETTLE) && pd_sync)
          early_count <= early_count + COUNT_BITS'(1);
      end else begin
        tick        <= '0;
        early_count <= '0;
        case (state)
          SEARCH:
            if (early) begin
              if (code1 == 5'd31) begin
                state       <= HOLD;
                fail        <= 1'b1;
                fail_reason <= REASON_EARLY_AT_31;
              end else begin
                code1 <= code1 + 5'd1;
                code2 <= code2 + 5'd1;
              end
            end else begin
              if (code1 == 5'd0) begin
                state       <= HOLD;
                fail        <= 1'b1;
                fail_reason <= REASON_LATE_AT_0;
              end else begin
                state <= SPLIT;
                code1 <= code1 - 5'd1;
              end
            end

          // with stage 1 on the last early code and stage 2 on the first late code,
          // early means the midpoint lies before half a period and the upper code is nearer
          SPLIT: begin
            state  <= HOLD;
            locked <= 1'b1;
            if (early)
              code1 <= code2;
            else
              code2 <= code1;
          end

          default: ;
        endcase
      end
    end

endmodule
