// Top of the Hutqal logic on word_clk.
module hutqal_logic
  import hutqal_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck_present,
  input  logic [15:0] word,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        preset,
  output logic        cal,
  output logic [1:0]  force_en,
  output logic [1:0]  force_val,
  output logic [7:0]  code_ep,
  output logic [7:0]  code_en,
  output logic [7:0]  code_op,
  output logic [7:0]  code_on,
  output logic        link_ready
);

  logic        reset_n;
  logic        clock_present;
  logic [15:0] word_held;
  logic [4:0]  word_errors;

  state_t      state;
  cause_t      cause;
  logic        start;
  logic        manual;
  logic [1:0]  force_en_override;
  logic [1:0]  force_val_override;
  logic [7:0]  h1;
  logic [7:0]  trim_ep;
  logic [7:0]  trim_en;
  logic [7:0]  trim_op;
  logic [7:0]  trim_on;
  logic [7:0]  h1_override;
  logic [7:0]  trim_ep_override;
  logic [7:0]  trim_en_override;
  logic [7:0]  trim_op_override;
  logic [7:0]  trim_on_override;

  // RESET AND CLOCK PRESENCE
  // Reset asserts at once and releases two word clocks later.
  hutqal_sync reset_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  hutqal_sync clock_sync (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (ck_present),
    .q     (clock_present)
  );

  // WORD
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) word_held <= '0;
    else          word_held <= word;
  end

  hutqal_prbs7_check prbs_check (
    .clk    (clk),
    .rst_n  (reset_n),
    .hold   (state != ST_H1 && state != ST_READY),
    .word   (word_held),
    .errors (word_errors)
  );

  // SEQUENCER
  hutqal_sequencer sequencer (
    .clk                (clk),
    .rst_n              (reset_n),
    .ck_present         (clock_present),
    .start              (start),
    .manual             (manual),
    .force_en_override  (force_en_override),
    .force_val_override (force_val_override),
    .h1_override        (h1_override),
    .trim_ep_override   (trim_ep_override),
    .trim_en_override   (trim_en_override),
    .trim_op_override   (trim_op_override),
    .trim_on_override   (trim_on_override),
    .word               (word_held),
    .word_errors        (word_errors),
    .state              (state),
    .cause              (cause),
    .preset             (preset),
    .cal                (cal),
    .force_en           (force_en),
    .force_val          (force_val),
    .link_ready         (link_ready),
    .code_ep            (code_ep),
    .code_en            (code_en),
    .code_op            (code_op),
    .code_on            (code_on),
    .trim_ep            (trim_ep),
    .trim_en            (trim_en),
    .trim_op            (trim_op),
    .trim_on            (trim_on),
    .h1                 (h1)
  );

  // REGISTERS
  hutqal_regs registers (
    .clk                (clk),
    .rst_n              (reset_n),
    .bus_write          (bus_write),
    .bus_addr           (bus_addr),
    .bus_wdata          (bus_wdata),
    .bus_rdata          (bus_rdata),
    .state              (state),
    .cause              (cause),
    .link_ready         (link_ready),
    .ck_present         (clock_present),
    .h1                 (h1),
    .trim_ep            (trim_ep),
    .trim_en            (trim_en),
    .trim_op            (trim_op),
    .trim_on            (trim_on),
    .word_errors        (word_errors),
    .start              (start),
    .manual             (manual),
    .force_en_override  (force_en_override),
    .force_val_override (force_val_override),
    .h1_override        (h1_override),
    .trim_ep_override   (trim_ep_override),
    .trim_en_override   (trim_en_override),
    .trim_op_override   (trim_op_override),
    .trim_on_override   (trim_on_override)
  );

endmodule
