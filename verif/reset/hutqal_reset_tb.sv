// Reset testbench: every output of hutqal_logic must be 0 or 1 after reset.
`timescale 1ns / 1ps

module hutqal_reset_tb;

  localparam real HALF_PERIOD   = 4.8485;  // 103.125 MHz word clock
  localparam int  RESET_CYCLES  = 4;
  localparam int  UNKNOWN_CYCLES = 16;
  localparam int  RANDOM_CYCLES = 12000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        ck_present;
  logic [15:0] word;
  logic        bus_write;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata;

  wire  [15:0] bus_rdata;
  wire         preset;
  wire         cal;
  wire  [1:0]  force_en;
  wire  [1:0]  force_val;
  wire  [7:0]  code_ep;
  wire  [7:0]  code_en;
  wire  [7:0]  code_op;
  wire  [7:0]  code_on;
  wire         link_ready;

  hutqal_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .ck_present (ck_present),
    .word       (word),
    .bus_write  (bus_write),
    .bus_addr   (bus_addr),
    .bus_wdata  (bus_wdata),
    .bus_rdata  (bus_rdata),
    .preset     (preset),
    .cal        (cal),
    .force_en   (force_en),
    .force_val  (force_val),
    .code_ep    (code_ep),
    .code_en    (code_en),
    .code_op    (code_op),
    .code_on    (code_on),
    .link_ready (link_ready)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // OUTPUT CHECK
  // Each output bit that is ever X or Z in a checked cycle is counted once.
  localparam int OUTPUT_BITS = 55;

  wire [OUTPUT_BITS-1:0] outputs = {bus_rdata, preset, cal, force_en, force_val,
                                    code_ep, code_en, code_op, code_on, link_ready};

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int checked_cycles = 0;
  int seed;

  function automatic string output_name(int index);
    if (index >= 39) return $sformatf("bus_rdata[%0d]", index - 39);
    if (index == 38) return "preset";
    if (index == 37) return "cal";
    if (index >= 35) return $sformatf("force_en[%0d]", index - 35);
    if (index >= 33) return $sformatf("force_val[%0d]", index - 33);
    if (index >= 25) return $sformatf("code_ep[%0d]", index - 25);
    if (index >= 17) return $sformatf("code_en[%0d]", index - 17);
    if (index >= 9)  return $sformatf("code_op[%0d]", index - 9);
    if (index >= 1)  return $sformatf("code_on[%0d]", index - 1);
    return "link_ready";
  endfunction

  task automatic check_outputs(string step);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown_seen[i]) $display("unknown: %s is %b in %s at %0t", output_name(i), outputs[i], step, $time);
        unknown_seen[i] = 1'b1;
      end
    end
    checked_cycles++;
  endtask

  // RANDOM INPUTS
  // The clock stays present for long runs so that wake-up reaches its later steps,
  // and bus writes are rare so that manual mode, start and overrides all occur.
  // In cal each word bit compares a random level with its slicer's code, so the
  // trim search ends near code 0 and wake-up goes on to the h1 search.
  function automatic logic slicer(logic [7:0] code);
    return $signed(8'($urandom)) > $signed(code);
  endfunction

  task automatic random_inputs();
    if ($urandom % 1500 == 0) ck_present = ~ck_present;
    word = 16'($urandom);
    if (cal === 1'b1) begin
      for (int i = 0; i < 8; i++) begin
        word[i]     = slicer(force_val[0] ? code_ep : code_en);
        word[8 + i] = slicer(force_val[1] ? code_op : code_on);
      end
    end
    bus_write = ($urandom % 300) == 0;
    bus_addr  = 3'($urandom);
    bus_wdata = 16'($urandom);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed= given");
    void'($urandom(seed));

    // POWER-UP, EVERY INPUT UNKNOWN
    rst_n      = 1'bx;
    ck_present = 1'bx;
    word       = 'x;
    bus_write  = 1'bx;
    bus_addr   = 'x;
    bus_wdata  = 'x;
    repeat (2) @(negedge clk);

    // RESET ASSERTED, OTHER INPUTS UNKNOWN
    #1.3 rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_outputs("reset with unknown inputs");
    end

    // RESET RELEASED, CLOCK PRESENCE AND WORD UNKNOWN, BUS IDLE
    bus_write = 1'b0;
    bus_addr  = 3'd0;
    rst_n     = 1'b1;
    repeat (UNKNOWN_CYCLES) begin
      @(negedge clk);
      check_outputs("unknown ck_present and word");
    end

    // RANDOM INPUTS, WITH A SECOND RESET HALFWAY OFF THE CLOCK EDGES
    ck_present = 1'b1;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      random_inputs();
      if (cycle == RANDOM_CYCLES / 2) begin
        #2.1 rst_n = 1'b0;
        #7.0 rst_n = 1'b1;
      end
      @(negedge clk);
      check_outputs("random inputs");
    end

    $display("reset summary: checked_cycles = %0d, unknown_outputs = %0d", checked_cycles, $countones(unknown_seen));
    $finish;
  end

endmodule
