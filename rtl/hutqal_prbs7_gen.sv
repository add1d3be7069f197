// Sixteen-bit parallel PRBS7 generator in deserialiser word order.
module hutqal_prbs7_gen
  import hutqal_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  output logic [15:0] word,
  output logic [6:0]  state
);

  logic [15:0] line;

  assign line = prbs7_line(state);
  assign word = word_from_line(line);

  // All ones is the bench source's own seed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= 7'h7f;
    else        state <= load ? seed : prbs7_state(line[15:9]);
  end

endmodule
