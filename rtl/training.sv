module training #(
  parameter int SETTLE         = 4,
  parameter int SAMPLES        = 5,
  parameter int STROBE_WAIT    = 32,
  parameter int STROBE_CHANGES = 3,
  parameter int TIMEOUT        = 1000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,

  input  logic        pd_early,
  input  logic        rx_ck200,
  output logic        gate,
  output logic [4:0]  code1,
  output logic [4:0]  code2,

  output logic        busy,
  output logic        locked,
  output logic [2:0]  status,
  output logic [15:0] clocks
);

  localparam logic [2:0] STATUS_BUSY        = 3'd0;
  localparam logic [2:0] STATUS_LOCKED      = 3'd1;
  localparam logic [2:0] STATUS_NO_STROBE   = 3'd2;
  localparam logic [2:0] STATUS_LATE_AT_0   = 3'd3;
  localparam logic [2:0] STATUS_EARLY_AT_31 = 3'd4;
  localparam logic [2:0] STATUS_NO_SETTLE   = 3'd5;
  localparam logic [2:0] STATUS_TIMEOUT     = 3'd6;

  localparam int TICKS       = SETTLE + SAMPLES;
  localparam int TICK_BITS   = $clog2(TICKS + 1);
  localparam int COUNT_BITS  = $clog2(SAMPLES + 1);
  localparam int WAIT_BITS   = $clog2(STROBE_WAIT + 1);
  localparam int CHANGE_BITS = $clog2(STROBE_CHANGES + 1);

  typedef enum logic [2:0] {OPEN, STROBE, SEARCH, CHECK_LOW, CHECK_HIGH, DONE} state_t;

  // strobe activity
  // rx_ck200 runs only while the gate is open and the strobe toggles; bit 2 of
  // a counter on it changes every 20 ns, slow enough to count on clk
  logic [2:0] strobe_count;

  always_ff @(posedge rx_ck200 or negedge rst_n)
    if (!rst_n)
      strobe_count <= '0;
    else
      strobe_count <= strobe_count + 3'd1;

  logic strobe_meta, strobe_sync, strobe_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_meta <= 1'b0;
      strobe_sync <= 1'b0;
      strobe_last <= 1'b0;
    end else begin
      strobe_meta <= strobe_count[2];
      strobe_sync <= strobe_meta;
      strobe_last <= strobe_sync;
    end

  // detector synchroniser for the checks
  logic pd_meta, pd_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_meta <= 1'b0;
      pd_sync <= 1'b0;
    end else begin
      pd_meta <= pd_early;
      pd_sync <= pd_meta;
    end

  // lock loop
  logic       lock_enable;
  logic [4:0] lock_code1, lock_code2;
  logic       lock_locked, lock_fail;
  logic [1:0] lock_reason;
  logic [15:0] lock_clocks_unused;

  dll_lock #(.SETTLE(SETTLE), .SAMPLES(SAMPLES)) lock_loop (
    .clk,
    .rst_n,
    .enable      (lock_enable),
    .pd_early,
    .code1       (lock_code1),
    .code2       (lock_code2),
    .locked      (lock_locked),
    .fail        (lock_fail),
    .fail_reason (lock_reason),
    .lock_clocks (lock_clocks_unused)
  );

  // sequence
  state_t                 state;
  logic [WAIT_BITS-1:0]   wait_count;
  logic [CHANGE_BITS-1:0] changes;
  logic [TICK_BITS-1:0]   tick;
  logic [COUNT_BITS-1:0]  early_count;
  logic [4:0]             held_code, check_code;
  logic                   decide, early;

  assign decide = tick == TICK_BITS'(TICKS - 1);
  assign early  = (early_count + COUNT_BITS'(pd_sync)) > COUNT_BITS'(SAMPLES / 2);

  assign code1 = (state == CHECK_LOW || state == CHECK_HIGH) ? check_code : lock_code1;
  assign code2 = (state == CHECK_LOW || state == CHECK_HIGH) ? check_code : lock_code2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= OPEN;
      gate        <= 1'b0;
      lock_enable <= 1'b0;
      wait_count  <= '0;
      changes     <= '0;
      tick        <= '0;
      early_count <= '0;
      held_code   <= '0;
      check_code  <= '0;
      busy        <= 1'b1;
      locked      <= 1'b0;
      status      <= STATUS_BUSY;
      clocks      <= '0;
    end else if (start) begin
      state       <= OPEN;
      gate        <= 1'b0;
      lock_enable <= 1'b0;
      wait_count  <= '0;
      changes     <= '0;
      tick        <= '0;
      early_count <= '0;
      busy        <= 1'b1;
      locked      <= 1'b0;
      status      <= STATUS_BUSY;
      clocks      <= '0;
    end else if (busy) begin
      clocks <= clocks + 16'd1;

      case (state)
        OPEN: begin
          state <= STROBE;
          gate  <= 1'b1;
        end

        STROBE: begin
          wait_count <= wait_count + WAIT_BITS'(1);
          if (strobe_sync != strobe_last)
            changes <= changes + CHANGE_BITS'(1);
          if (changes == CHANGE_BITS'(STROBE_CHANGES)) begin
            state       <= SEARCH;
            gate        <= 1'b0;
            lock_enable <= 1'b1;
          end else if (wait_count == WAIT_BITS'(STROBE_WAIT)) begin
            state  <= DONE;
            gate   <= 1'b0;
            busy   <= 1'b0;
            status <= STATUS_NO_STROBE;
          end
        end

        SEARCH:
          if (lock_fail) begin
            state  <= DONE;
            busy   <= 1'b0;
            status <= lock_reason == 2'd1 ? STATUS_LATE_AT_0 : STATUS_EARLY_AT_31;
          end else if (lock_locked) begin
            state       <= CHECK_LOW;
            held_code   <= lock_code1;
            check_code  <= lock_code1 > 5'd1 ? lock_code1 - 5'd2 : 5'd0;
            tick        <= '0;
            early_count <= '0;
          end

        // the held code is within half a step of the half period, so the
        // detector is checked two codes either side of it, where its answer
        // cannot be lost in its own offset
        CHECK_LOW, CHECK_HIGH:
          if (!decide) begin
            tick <= tick + TICK_BITS'(1);
            if (tick >= TICK_BITS'(SETTLE) && pd_sync)
              early_count <= early_count + COUNT_BITS'(1);
          end else begin
            tick        <= '0;
            early_count <= '0;
            if (state == CHECK_LOW && early) begin
              state      <= CHECK_HIGH;
              check_code <= held_code < 5'd30 ? held_code + 5'd2 : 5'd31;
            end else if (state == CHECK_HIGH && !early) begin
              state  <= DONE;
              busy   <= 1'b0;
              locked <= 1'b1;
              status <= STATUS_LOCKED;
            end else begin
              state  <= DONE;
              busy   <= 1'b0;
              status <= STATUS_NO_SETTLE;
            end
          end

        default: ;
      endcase

      // the time-out overrides whatever the last clock decided
      if (clocks == 16'(TIMEOUT - 1)) begin
        state       <= DONE;
        gate        <= 1'b0;
        lock_enable <= 1'b0;
        busy        <= 1'b0;
        locked      <= 1'b0;
        status      <= STATUS_TIMEOUT;
      end
    end

endmodule
