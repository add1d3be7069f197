// Register block on the simple synchronous bus.
module hutqal_regs
  import hutqal_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] bus_wdata,  // bits 15:8 are reserved
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] bus_rdata,
  input  state_t      state,
  input  cause_t      cause,
  input  logic        link_ready,
  input  logic        ck_present,
  input  logic [7:0]  h1,
  input  logic [7:0]  trim_ep,
  input  logic [7:0]  trim_en,
  input  logic [7:0]  trim_op,
  input  logic [7:0]  trim_on,
  input  logic [4:0]  word_errors,
  output logic        start,
  output logic        manual,
  output logic [1:0]  force_en_override,
  output logic [1:0]  force_val_override,
  output logic [7:0]  h1_override,
  output logic [7:0]  trim_ep_override,
  output logic [7:0]  trim_en_override,
  output logic [7:0]  trim_op_override,
  output logic [7:0]  trim_on_override
);

  logic [15:0] errors;
  logic [16:0] errors_sum;
  logic [15:0] read_value;
  logic [15:0] h1_read;
  logic [15:0] trim_ep_read;
  logic [15:0] trim_en_read;
  logic [15:0] trim_op_read;
  logic [15:0] trim_on_read;

  assign errors_sum = {1'b0, errors} + 17'(word_errors);

  // CONTROL AND OVERRIDES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start              <= 1'b0;
      manual             <= 1'b0;
      force_en_override  <= 2'b00;
      force_val_override <= 2'b00;
      h1_override        <= '0;
      trim_ep_override   <= '0;
      trim_en_override   <= '0;
      trim_op_override   <= '0;
      trim_on_override   <= '0;
    end else begin
      start <= bus_write && bus_addr == ADDR_CTRL && bus_wdata[0];

      if (bus_write) begin
        case (bus_addr)
          ADDR_CTRL: begin
            manual             <= bus_wdata[1];
            force_en_override  <= bus_wdata[3:2];
            force_val_override <= bus_wdata[5:4];
          end
          ADDR_H1:    h1_override      <= bus_wdata[7:0];
          ADDR_TRIM0: trim_ep_override <= bus_wdata[7:0];
          ADDR_TRIM1: trim_en_override <= bus_wdata[7:0];
          ADDR_TRIM2: trim_op_override <= bus_wdata[7:0];
          ADDR_TRIM3: trim_on_override <= bus_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // ERROR COUNT
  // The count runs in READY only, saturates, and any write clears it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) errors <= '0;
    else if (bus_write && bus_addr == ADDR_ERRORS) errors <= '0;
    else if (state == ST_READY) errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
  end

  // READ
  // Signed values read sign-extended.
  assign h1_read      = {{8{h1[7]}}, h1};
  assign trim_ep_read = {{8{trim_ep[7]}}, trim_ep};
  assign trim_en_read = {{8{trim_en[7]}}, trim_en};
  assign trim_op_read = {{8{trim_op[7]}}, trim_op};
  assign trim_on_read = {{8{trim_on[7]}}, trim_on};

  always_comb begin
    case (bus_addr)
      ADDR_CTRL:   read_value = {10'd0, force_val_override, force_en_override, manual, 1'b0};
      ADDR_STATUS: read_value = {4'd0, cause, 2'd0, ck_present, link_ready, state};
      ADDR_H1:     read_value = h1_read;
      ADDR_TRIM0:  read_value = trim_ep_read;
      ADDR_TRIM1:  read_value = trim_en_read;
      ADDR_TRIM2:  read_value = trim_op_read;
      ADDR_TRIM3:  read_value = trim_on_read;
      ADDR_ERRORS: read_value = errors;
      default:     read_value = '0;
    endcase
  end

  // Read data is registered, so it answers the address of the cycle before.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bus_rdata <= '0;
    else        bus_rdata <= read_value;
  end

endmodule
