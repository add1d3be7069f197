// Counts, states, causes and word helpers shared by the Hutqal logic.
package hutqal_pkg;

  // WAKE-UP COUNTS (word clocks of 9.70 ns)
  localparam int PRESET_CYCLES  = 32;
  localparam int SETTLE_CYCLES  = 240;   // cal asserted, so dcoc settles as the trim sees it
  localparam int DCOC_CYCLES    = 310;   // dcoc settling after cal release, 3 us
  localparam int TIMEOUT_CYCLES = 2062;  // 20 us from leaving WAIT
  localparam int WAIT_WORDS     = 4;     // after codes, cal or force change
  localparam int CAL_WORDS      = 16;
  localparam int COARSE_WORDS   = 2;
  localparam int CONFIRM_WORDS  = 16;    // every PRBS7 position in both phases

  // TRIM AND H1 SEARCH
  localparam int CAL_ONES_LIMIT = 64;    // of 128 decisions a phase
  localparam int TRIM_LIMIT     = 34;    // 108 mV at 3.2 mV a step
  localparam int H1_LIMIT       = 80;    // a multiple of COARSE_STEP
  localparam int COARSE_STEP    = 4;
  localparam int EDGE_STEPS     = 4;     // fine steps outward from each edge

  // PRBS7 CHECKER
  localparam int RELOCK_ERRORS  = 4;     // a word with more errors drops the lock

  // STATES AND CAUSES (STATUS fields)
  typedef enum logic [3:0] {
    ST_WAIT   = 4'd0,
    ST_PRESET = 4'd1,
    ST_SETTLE = 4'd2,
    ST_CAL    = 4'd3,
    ST_H1     = 4'd4,
    ST_READY  = 4'd5,
    ST_FAIL   = 4'd6,
    ST_DCOC   = 4'd7
  } state_t;

  typedef enum logic [3:0] {
    CAUSE_NONE       = 4'd0,
    CAUSE_TRIM_RANGE = 4'd1,
    CAUSE_TRIM_RAIL  = 4'd2,
    CAUSE_NO_H1      = 4'd3,
    CAUSE_OVERFLOW   = 4'd4,
    CAUSE_CLOCK_LOST = 4'd5,
    CAUSE_TIMEOUT    = 4'd6
  } cause_t;

  // REGISTER ADDRESSES
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_H1     = 3'd2;
  localparam logic [2:0] ADDR_TRIM0  = 3'd3;
  localparam logic [2:0] ADDR_TRIM1  = 3'd4;
  localparam logic [2:0] ADDR_TRIM2  = 3'd5;
  localparam logic [2:0] ADDR_TRIM3  = 3'd6;
  localparam logic [2:0] ADDR_ERRORS = 3'd7;

  // WORD AND LINE ORDER
  // Line bit 2i sits in word[i] (ck0 half) and line bit 2i+1 in word[8+i] (ck180 half).
  function automatic logic [15:0] line_from_word(logic [15:0] word);
    logic [15:0] line;
    for (int i = 0; i < 8; i++) begin
      line[2*i]   = word[i];
      line[2*i+1] = word[8+i];
    end
    return line;
  endfunction

  function automatic logic [15:0] word_from_line(logic [15:0] line);
    logic [15:0] word;
    for (int i = 0; i < 8; i++) begin
      word[i]   = line[2*i];
      word[8+i] = line[2*i+1];
    end
    return word;
  endfunction

  // PRBS7, x^7 + x^6 + 1
  // The register holds the last seven line bits with the newest in bit 0.
  function automatic logic [15:0] prbs7_line(logic [6:0] state);
    logic [15:0] line;
    logic [6:0]  shift;
    shift = state;
    for (int j = 0; j < 16; j++) begin
      line[j] = shift[6] ^ shift[5];
      shift   = {shift[5:0], line[j]};
    end
    return line;
  endfunction

  // The last seven line bits of a word, line[15:9], become the next register.
  function automatic logic [6:0] prbs7_state(logic [6:0] tail);
    return {tail[0], tail[1], tail[2], tail[3], tail[4], tail[5], tail[6]};
  endfunction

  // THRESHOLD CODES
  // A code trim + h1 or trim - h1 is formed in 9 bits. It fits the DAC when bits 8
  // and 7 agree, and it is never written otherwise. The search limits keep every sum
  // within 114 codes, so only manual overrides can fail this check.
  function automatic logic [8:0] code_sum(logic [7:0] trim, logic [7:0] h1, logic subtract);
    logic [8:0] wide_trim;
    logic [8:0] wide_h1;
    wide_trim = {trim[7], trim};
    wide_h1   = {h1[7], h1};
    return subtract ? wide_trim - wide_h1 : wide_trim + wide_h1;
  endfunction

endpackage
