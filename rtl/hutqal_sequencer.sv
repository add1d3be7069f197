// Wake-up sequencer from detector preset to link ready.
module hutqal_sequencer
  import hutqal_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck_present,
  input  logic        start,
  input  logic        manual,
  input  logic [1:0]  force_en_override,
  input  logic [1:0]  force_val_override,
  input  logic [7:0]  h1_override,
  input  logic [7:0]  trim_ep_override,
  input  logic [7:0]  trim_en_override,
  input  logic [7:0]  trim_op_override,
  input  logic [7:0]  trim_on_override,
  input  logic [15:0] word,
  input  logic [4:0]  word_errors,
  output state_t      state,
  output cause_t      cause,
  output logic        preset,
  output logic        cal,
  output logic [1:0]  force_en,
  output logic [1:0]  force_val,
  output logic        link_ready,
  output logic [7:0]  code_ep,
  output logic [7:0]  code_en,
  output logic [7:0]  code_op,
  output logic [7:0]  code_on,
  output logic [7:0]  trim_ep,
  output logic [7:0]  trim_en,
  output logic [7:0]  trim_op,
  output logic [7:0]  trim_on,
  output logic [7:0]  h1
);

  typedef enum logic [2:0] {
    H1_COARSE,
    H1_WINDOW,
    H1_LOW_INWARD,
    H1_LOW_OUTWARD,
    H1_HIGH_INWARD,
    H1_HIGH_OUTWARD,
    H1_CENTRE
  } h1_phase_t;

  localparam int LONGEST_WAIT = (DCOC_CYCLES > SETTLE_CYCLES) ? DCOC_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_BITS   = $clog2(LONGEST_WAIT);
  localparam int WAKE_BITS    = $clog2(TIMEOUT_CYCLES);

  localparam logic signed [7:0] TRIM_MAX    = 8'(TRIM_LIMIT);
  localparam logic signed [7:0] H1_MAX      = 8'(H1_LIMIT);
  localparam logic signed [7:0] COARSE_SIZE = 8'(COARSE_STEP);
  localparam logic [7:0]        CODE_MIN    = 8'h80;
  localparam logic [7:0]        CODE_MAX    = 8'h7f;

  state_t state_next;
  cause_t cause_next;

  logic        manual_run;   // mode taken when WAIT is left
  logic [WAKE_BITS-1:0]  wake_cycles;
  logic [COUNT_BITS-1:0] count;

  // TRIAL COUNTERS
  logic [4:0]  judge_words;
  logic        judging;
  logic        trial_done;
  logic [3:0]  word_ones_even;
  logic [3:0]  word_ones_odd;
  logic [7:0]  ones_even;
  logic [7:0]  ones_odd;
  logic [7:0]  ones_even_total;
  logic [7:0]  ones_odd_total;
  logic        trial_failed;
  logic        trial_passed;

  // TRIM SEARCH
  logic        cal_running;
  logic        cal_step_done;
  logic [2:0]  cal_bit;
  logic        cal_group_b;
  logic        cal_group_b_next;
  logic        cal_complete;
  logic [7:0]  trial_even;    // offset binary, code + 128
  logic [7:0]  trial_odd;
  logic [7:0]  bit_mask;
  logic [7:0]  decided_even;
  logic [7:0]  decided_odd;
  logic [7:0]  next_even;
  logic [7:0]  next_odd;
  logic        trim_railed;
  logic        trim_wide;

  // H1 SEARCH
  h1_phase_t         h1_phase;
  logic              h1_trial;     // a code is written and judged, else one is picked
  logic signed [7:0] candidate;
  logic signed [7:0] run_start;
  logic signed [7:0] best_start;
  logic signed [7:0] best_end;
  logic              best_valid;
  logic              last_passed;
  logic              skipped;      // a coarse code was never written for overflow
  logic signed [7:0] pass_low;
  logic signed [7:0] edge_low;
  logic signed [7:0] edge_high;
  logic [2:0]        edge_count;
  logic signed [8:0] edge_sum;
  logic signed [7:0] centre;
  logic signed [7:0] code_candidate;
  logic              outward;
  logic              outside;
  logic              h1_step_done;
  logic              pick;
  logic              pick_skip;
  logic              pick_outside;
  logic              pick_reuse;
  logic              pick_overflow;
  logic              pick_write;
  logic              window_empty;
  logic              inward_exhausted;
  logic              centre_failed;
  logic              h1_found;
  logic signed [7:0] start_of_run;
  logic              run_is_best;

  // CODE SUMS
  // The manual load in PRESET and the h1 search each have their own adders, so no select
  // sits between the search's candidate and the codes that it writes.
  logic [8:0] sum_ep;
  logic [8:0] sum_en;
  logic [8:0] sum_op;
  logic [8:0] sum_on;
  logic       sums_fit;
  logic [8:0] manual_ep;
  logic [8:0] manual_en;
  logic [8:0] manual_op;
  logic [8:0] manual_on;
  logic       manual_fit;

  assign sum_ep   = code_sum(trim_ep, code_candidate, 1'b0);
  assign sum_en   = code_sum(trim_en, code_candidate, 1'b1);
  assign sum_op   = code_sum(trim_op, code_candidate, 1'b0);
  assign sum_on   = code_sum(trim_on, code_candidate, 1'b1);
  assign sums_fit = sum_ep[8] == sum_ep[7] && sum_en[8] == sum_en[7] && sum_op[8] == sum_op[7] && sum_on[8] == sum_on[7];

  assign manual_ep  = code_sum(trim_ep_override, h1_override, 1'b0);
  assign manual_en  = code_sum(trim_en_override, h1_override, 1'b1);
  assign manual_op  = code_sum(trim_op_override, h1_override, 1'b0);
  assign manual_on  = code_sum(trim_on_override, h1_override, 1'b1);
  assign manual_fit = manual_ep[8] == manual_ep[7] && manual_en[8] == manual_en[7]
                   && manual_op[8] == manual_op[7] && manual_on[8] == manual_on[7];

  // WORD JUDGEMENT
  assign judge_words = (state == ST_CAL) ? 5'(CAL_WORDS)
                     : (h1_phase == H1_COARSE) ? 5'(COARSE_WORDS) : 5'(CONFIRM_WORDS);
  assign judging     = count >= COUNT_BITS'(WAIT_WORDS);
  assign trial_done  = count == COUNT_BITS'(WAIT_WORDS) + COUNT_BITS'(judge_words) - COUNT_BITS'(1);

  assign word_ones_even  = 4'($countones(word[7:0]));
  assign word_ones_odd   = 4'($countones(word[15:8]));
  assign ones_even_total = ones_even + 8'(word_ones_even);
  assign ones_odd_total  = ones_odd + 8'(word_ones_odd);
  assign trial_passed    = !trial_failed && word_errors == 5'd0;

  // TRIM SEARCH STEP
  // A trial bit is kept when more than half the decisions are ones, because the
  // threshold then lies below the slicer's offset and must rise.
  assign cal_running   = state == ST_CAL && !cal_complete;
  assign cal_step_done = cal_running && trial_done;
  assign bit_mask      = 8'd1 << cal_bit;
  assign decided_even  = (ones_even_total > 8'(CAL_ONES_LIMIT)) ? trial_even : trial_even & ~bit_mask;
  assign decided_odd   = (ones_odd_total > 8'(CAL_ONES_LIMIT)) ? trial_odd : trial_odd & ~bit_mask;
  assign next_even     = (cal_bit == 3'd0) ? decided_even : decided_even | (bit_mask >> 1);
  assign next_odd      = (cal_bit == 3'd0) ? decided_odd : decided_odd | (bit_mask >> 1);

  assign cal_group_b_next = (state_next == ST_CAL) && (cal_group_b || (cal_step_done && cal_bit == 3'd0));

  assign trim_railed = trim_ep == CODE_MIN || trim_ep == CODE_MAX || trim_en == CODE_MIN || trim_en == CODE_MAX
                    || trim_op == CODE_MIN || trim_op == CODE_MAX || trim_on == CODE_MIN || trim_on == CODE_MAX;
  assign trim_wide   = $signed(trim_ep) > TRIM_MAX || $signed(trim_ep) < -TRIM_MAX
                    || $signed(trim_en) > TRIM_MAX || $signed(trim_en) < -TRIM_MAX
                    || $signed(trim_op) > TRIM_MAX || $signed(trim_op) < -TRIM_MAX
                    || $signed(trim_on) > TRIM_MAX || $signed(trim_on) < -TRIM_MAX;

  // H1 SEARCH STEP
  assign edge_sum       = 9'(edge_low) + 9'(edge_high);
  assign centre         = 8'(edge_sum >>> 1);
  assign code_candidate = (h1_phase == H1_CENTRE) ? centre : candidate;
  assign outward        = h1_phase == H1_LOW_OUTWARD || h1_phase == H1_HIGH_OUTWARD;
  assign outside        = candidate > H1_MAX || candidate < -H1_MAX;

  assign pick          = state == ST_H1 && !h1_trial && h1_phase != H1_WINDOW;
  assign pick_skip     = pick && h1_phase == H1_COARSE && !sums_fit;
  assign pick_outside  = pick && outward && outside;
  assign pick_reuse    = pick && h1_phase == H1_HIGH_INWARD && candidate == pass_low;
  assign pick_overflow = pick && h1_phase != H1_COARSE && !pick_outside && !pick_reuse && !sums_fit;
  assign pick_write    = pick && !pick_outside && !pick_reuse && sums_fit;

  assign h1_step_done     = state == ST_H1 && h1_trial && trial_done;
  assign window_empty     = state == ST_H1 && h1_phase == H1_WINDOW && !best_valid;
  assign inward_exhausted = h1_step_done && !trial_passed && h1_phase == H1_LOW_INWARD && candidate == best_end;
  assign centre_failed    = h1_step_done && !trial_passed && h1_phase == H1_CENTRE;
  assign h1_found         = h1_step_done && trial_passed && h1_phase == H1_CENTRE;

  assign start_of_run = last_passed ? run_start : candidate;
  assign run_is_best  = !best_valid || 9'(candidate) - 9'(start_of_run) > 9'(best_end) - 9'(best_start);

  // STATE
  // Manual mode skips CAL and H1 but keeps SETTLE and DCOC, so the loop has
  // settled after cal release before link ready rises on the override codes.
  always_comb begin
    state_next = state;
    cause_next = cause;

    case (state)
      ST_WAIT:
        if (ck_present) state_next = ST_PRESET;

      ST_PRESET:
        if (count == COUNT_BITS'(PRESET_CYCLES - 1)) begin
          if (manual_run && !manual_fit) begin
            state_next = ST_FAIL;
            cause_next = CAUSE_OVERFLOW;
          end else begin
            state_next = ST_SETTLE;
          end
        end

      ST_SETTLE:
        if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
          if (manual_run) state_next = ST_DCOC;
          else            state_next = ST_CAL;
        end

      ST_CAL:
        if (cal_complete) begin
          if (trim_railed) begin
            state_next = ST_FAIL;
            cause_next = CAUSE_TRIM_RAIL;
          end else if (trim_wide) begin
            state_next = ST_FAIL;
            cause_next = CAUSE_TRIM_RANGE;
          end else begin
            state_next = ST_DCOC;
          end
        end

      ST_DCOC:
        if (count == COUNT_BITS'(DCOC_CYCLES - 1)) begin
          if (manual_run) state_next = ST_READY;
          else            state_next = ST_H1;
        end

      ST_H1:
        if (window_empty || inward_exhausted) begin
          state_next = ST_FAIL;
          if (skipped) cause_next = CAUSE_OVERFLOW;
          else         cause_next = CAUSE_NO_H1;
        end else if (pick_overflow) begin
          state_next = ST_FAIL;
          cause_next = CAUSE_OVERFLOW;
        end else if (centre_failed) begin
          state_next = ST_FAIL;
          cause_next = CAUSE_NO_H1;
        end else if (h1_found) begin
          state_next = ST_READY;
        end

      default: ;
    endcase

    if (wake_cycles == WAKE_BITS'(TIMEOUT_CYCLES - 1) && state_next != ST_READY && state_next != ST_FAIL) begin
      state_next = ST_FAIL;
      cause_next = CAUSE_TIMEOUT;
    end

    // A lost clock ends every state. FAIL keeps its own cause.
    if (state != ST_WAIT && !ck_present) begin
      state_next = ST_WAIT;
      if (state != ST_FAIL) cause_next = CAUSE_CLOCK_LOST;
    end

    if (start) state_next = ST_WAIT;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= ST_WAIT;
      cause       <= CAUSE_NONE;
      manual_run  <= 1'b0;
      wake_cycles <= '0;
      count       <= '0;
    end else begin
      state <= state_next;
      cause <= cause_next;

      if (state == ST_WAIT) manual_run <= manual;

      if (state == ST_WAIT) wake_cycles <= '0;
      else if (state != ST_READY && state != ST_FAIL) wake_cycles <= wake_cycles + WAKE_BITS'(1);

      // In H1 the count rests at zero while a code is picked rather than on the write
      // itself, which keeps the code adders off the counter's path. No trial is judged then.
      if (state_next != state || cal_step_done || (state == ST_H1 && !h1_trial)) count <= '0;
      else count <= count + COUNT_BITS'(1);
    end
  end

  // OUTPUTS
  // cal is held from the first cycle of SETTLE to the end of CAL, so the dcoc loop
  // settles in the state that the trim search sees. DCOC then waits with cal low
  // while the loop settles again on live data.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset     <= 1'b0;
      cal        <= 1'b0;
      force_en   <= 2'b00;
      force_val  <= 2'b00;
      link_ready <= 1'b0;
    end else begin
      preset     <= state_next == ST_PRESET;
      cal        <= state_next == ST_SETTLE || state_next == ST_CAL;
      link_ready <= state_next == ST_READY;

      if (state_next == ST_CAL) begin
        force_en  <= 2'b11;
        force_val <= cal_group_b_next ? 2'b00 : 2'b11;
      end else if (state_next == ST_READY && manual_run) begin
        force_en  <= force_en_override;
        force_val <= force_val_override;
      end else begin
        force_en  <= 2'b00;
        force_val <= 2'b00;
      end
    end
  end

  // TRIAL ACCUMULATORS
  // Words in the wait after a change clear the sums, so every trial starts from zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_even    <= '0;
      ones_odd     <= '0;
      trial_failed <= 1'b0;
    end else if (!judging) begin
      ones_even    <= '0;
      ones_odd     <= '0;
      trial_failed <= 1'b0;
    end else begin
      ones_even    <= ones_even_total;
      ones_odd     <= ones_odd_total;
      trial_failed <= !trial_passed;
    end
  end

  // TRIMS, H1 AND CODES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_ep <= '0;
      trim_en <= '0;
      trim_op <= '0;
      trim_on <= '0;
      h1      <= '0;
      code_ep <= '0;
      code_en <= '0;
      code_op <= '0;
      code_on <= '0;
    end else if (state == ST_PRESET && manual_run && state_next == ST_SETTLE) begin
      trim_ep <= trim_ep_override;
      trim_en <= trim_en_override;
      trim_op <= trim_op_override;
      trim_on <= trim_on_override;
      h1      <= h1_override;
      code_ep <= manual_ep[7:0];
      code_en <= manual_en[7:0];
      code_op <= manual_op[7:0];
      code_on <= manual_on[7:0];
    end else if (state == ST_PRESET) begin
      trim_ep <= '0;
      trim_en <= '0;
      trim_op <= '0;
      trim_on <= '0;
      h1      <= '0;
      code_ep <= '0;
      code_en <= '0;
      code_op <= '0;
      code_on <= '0;
    end else if (cal_step_done) begin
      if (cal_group_b) begin
        trim_en <= {~next_even[7], next_even[6:0]};
        trim_on <= {~next_odd[7], next_odd[6:0]};
        code_en <= {~next_even[7], next_even[6:0]};
        code_on <= {~next_odd[7], next_odd[6:0]};
      end else begin
        trim_ep <= {~next_even[7], next_even[6:0]};
        trim_op <= {~next_odd[7], next_odd[6:0]};
        code_ep <= {~next_even[7], next_even[6:0]};
        code_op <= {~next_odd[7], next_odd[6:0]};
      end
    end else if (pick_write) begin
      h1      <= code_candidate;
      code_ep <= sum_ep[7:0];
      code_en <= sum_en[7:0];
      code_op <= sum_op[7:0];
      code_on <= sum_on[7:0];
    end
  end

  // TRIM SEARCH
  // Both phases search side by side, slicers a first and then slicers b. Each
  // search starts from code 0, which PRESET leaves on every slicer.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_bit      <= 3'd7;
      cal_group_b  <= 1'b0;
      cal_complete <= 1'b0;
      trial_even   <= 8'h80;
      trial_odd    <= 8'h80;
    end else if (state != ST_CAL) begin
      cal_bit      <= 3'd7;
      cal_group_b  <= 1'b0;
      cal_complete <= 1'b0;
      trial_even   <= 8'h80;
      trial_odd    <= 8'h80;
    end else if (cal_step_done) begin
      cal_bit     <= cal_bit - 3'd1;
      cal_group_b <= cal_group_b_next;
      if (cal_bit != 3'd0) begin
        trial_even <= next_even;
        trial_odd  <= next_odd;
      end else begin
        trial_even   <= 8'h80;
        trial_odd    <= 8'h80;
        cal_complete <= cal_group_b;
      end
    end
  end

  // H1 SEARCH
  // A signed coarse sweep finds the longest run of clean codes. Each edge is then
  // found in steps of one code, every code confirmed over 16 words, and the centre
  // of the two edges is confirmed last.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      h1_phase    <= H1_COARSE;
      h1_trial    <= 1'b0;
      candidate   <= -H1_MAX;
      run_start   <= '0;
      best_start  <= '0;
      best_end    <= '0;
      best_valid  <= 1'b0;
      last_passed <= 1'b0;
      skipped     <= 1'b0;
      pass_low    <= '0;
      edge_low    <= '0;
      edge_high   <= '0;
      edge_count  <= '0;
    end else if (state != ST_H1) begin
      h1_phase    <= H1_COARSE;
      h1_trial    <= 1'b0;
      candidate   <= -H1_MAX;
      best_valid  <= 1'b0;
      last_passed <= 1'b0;
      skipped     <= 1'b0;
    end else if (pick_write) begin
      h1_trial <= 1'b1;
    end else if (pick_skip) begin
      skipped     <= 1'b1;
      last_passed <= 1'b0;
      if (candidate == H1_MAX) h1_phase <= H1_WINDOW;
      else candidate <= candidate + COARSE_SIZE;
    end else if (pick_outside) begin
      if (h1_phase == H1_LOW_OUTWARD) begin
        h1_phase  <= H1_HIGH_INWARD;
        candidate <= best_end;
      end else begin
        h1_phase <= H1_CENTRE;
      end
    end else if (pick_reuse) begin
      edge_high  <= candidate;
      edge_count <= '0;
      h1_phase   <= H1_HIGH_OUTWARD;
      candidate  <= candidate + 8'sd1;
    end else if (h1_phase == H1_WINDOW) begin
      h1_phase  <= H1_LOW_INWARD;
      candidate <= best_start;
    end else if (h1_step_done) begin
      h1_trial <= 1'b0;

      case (h1_phase)
        H1_COARSE: begin
          last_passed <= trial_passed;
          if (trial_passed) begin
            run_start <= start_of_run;
            if (run_is_best) begin
              best_start <= start_of_run;
              best_end   <= candidate;
              best_valid <= 1'b1;
            end
          end
          if (candidate == H1_MAX) h1_phase <= H1_WINDOW;
          else candidate <= candidate + COARSE_SIZE;
        end

        H1_LOW_INWARD:
          if (trial_passed) begin
            pass_low   <= candidate;
            edge_low   <= candidate;
            edge_count <= '0;
            h1_phase   <= H1_LOW_OUTWARD;
            candidate  <= candidate - 8'sd1;
          end else begin
            candidate <= candidate + COARSE_SIZE;
          end

        H1_LOW_OUTWARD:
          if (trial_passed && edge_count != 3'(EDGE_STEPS - 1)) begin
            edge_low   <= candidate;
            edge_count <= edge_count + 3'd1;
            candidate  <= candidate - 8'sd1;
          end else begin
            if (trial_passed) edge_low <= candidate;
            h1_phase  <= H1_HIGH_INWARD;
            candidate <= best_end;
          end

        H1_HIGH_INWARD:
          if (trial_passed) begin
            edge_high  <= candidate;
            edge_count <= '0;
            h1_phase   <= H1_HIGH_OUTWARD;
            candidate  <= candidate + 8'sd1;
          end else begin
            candidate <= candidate - COARSE_SIZE;
          end

        H1_HIGH_OUTWARD:
          if (trial_passed && edge_count != 3'(EDGE_STEPS - 1)) begin
            edge_high  <= candidate;
            edge_count <= edge_count + 3'd1;
            candidate  <= candidate + 8'sd1;
          end else begin
            if (trial_passed) edge_high <= candidate;
            h1_phase <= H1_CENTRE;
          end

        default: ;
      endcase
    end
  end

endmodule
