module regs #(
  parameter int PINS = 9
) (
  input  logic                clk,
  input  logic                rst_n,

  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr,

  output logic                dbi_write,
  output logic                dbi_read,
  output logic                prbs_write,
  output logic                prbs_check,
  output logic                train_start,
  output logic                prbs_restart,

  input  logic [2:0]          train_status,
  input  logic                train_busy,
  input  logic                train_locked,
  input  logic [15:0]         train_clocks,
  input  logic                overflow,
  input  logic [4:0]          code1,
  input  logic [4:0]          code2,
  input  logic [19:0]         bit_count,
  input  logic [20*PINS-1:0]  error_count,
  input  logic [32*PINS-1:0]  pick
);

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_COMMAND = 8'h04;
  localparam logic [7:0] ADDR_STATUS  = 8'h08;
  localparam logic [7:0] ADDR_DLL     = 8'h0c;
  localparam logic [7:0] ADDR_BITS    = 8'h10;
  localparam logic [7:0] ADDR_ERRORS  = 8'h20;
  localparam logic [7:0] ADDR_PICK    = 8'h60;

  assign pready = 1'b1;

  // read decode
  logic [5:0]  word;
  logic [31:0] read_value;
  logic        mapped;

  assign word = paddr[7:2];

  always_comb begin
    read_value = '0;
    mapped     = 1'b1;
    case (paddr & 8'hfc)
      ADDR_CONTROL: read_value = {28'd0, prbs_check, prbs_write, dbi_read, dbi_write};
      ADDR_COMMAND: read_value = '0;
      ADDR_STATUS:  read_value = {train_clocks, 10'd0, overflow, train_locked, train_busy, train_status};
      ADDR_DLL:     read_value = {19'd0, code2, 3'd0, code1};
      ADDR_BITS:    read_value = {12'd0, bit_count};
      default: begin
        mapped = 1'b0;
        for (int p = 0; p < PINS; p++) begin
          if (word == ADDR_ERRORS[7:2] + 6'(p)) begin
            read_value = {12'd0, error_count[20*p +: 20]};
            mapped     = 1'b1;
          end
          if (word == ADDR_PICK[7:2] + 6'(p)) begin
            read_value = pick[32*p +: 32];
            mapped     = 1'b1;
          end
        end
      end
    endcase
  end

  // read data and error are registered in the setup phase and held through
  // the access phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (psel && !penable) begin
      prdata  <= pwrite ? 32'd0 : read_value;
      pslverr <= !mapped;
    end

  // control and commands
  logic write;

  assign write = psel && penable && pwrite;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dbi_write    <= 1'b0;
      dbi_read     <= 1'b0;
      prbs_write   <= 1'b0;
      prbs_check   <= 1'b0;
      train_start  <= 1'b0;
      prbs_restart <= 1'b0;
    end else begin
      train_start  <= 1'b0;
      prbs_restart <= 1'b0;
      if (write && (paddr & 8'hfc) == ADDR_CONTROL) begin
        dbi_write  <= pwdata[0];
        dbi_read   <= pwdata[1];
        prbs_write <= pwdata[2];
        prbs_check <= pwdata[3];
      end
      if (write && (paddr & 8'hfc) == ADDR_COMMAND) begin
        train_start  <= pwdata[0];
        prbs_restart <= pwdata[1];
      end
    end

endmodule
