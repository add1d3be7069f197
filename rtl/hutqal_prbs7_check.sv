// PRBS7 checker that locks its own generator on the received line bits.
module hutqal_prbs7_check
  import hutqal_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic [15:0] word,
  output logic [4:0]  errors
);

  logic [15:0] expected;
  logic [6:0]  expected_state;
  logic [15:0] received_line;
  logic [4:0]  mismatches;
  logic        locked;
  logic        lock_next;

  hutqal_prbs7_gen generator (
    .clk   (clk),
    .rst_n (rst_n),
    .load  (!lock_next),
    .seed  (prbs7_state(received_line[15:9])),
    .word  (expected),
    .state (expected_state)
  );

  assign received_line = line_from_word(word);
  assign mismatches    = 5'($countones(line_from_word(expected) ^ received_line));

  // An all-zero seed would predict zeros for ever, so its word counts as wholly wrong.
  assign errors    = (expected_state == 7'd0) ? 5'd16 : mismatches;
  assign lock_next = !hold && (locked ? errors <= 5'(RELOCK_ERRORS) : errors == 5'd0);

  // LOCK
  // Unlocked, every word seeds the generator, so the next word is checked against
  // the seven line bits before it. Locked, the generator runs free. Hold keeps it
  // unlocked while the slicers carry no PRBS7, so each search starts a fresh lock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) locked <= 1'b0;
    else        locked <= lock_next;
  end

endmodule
