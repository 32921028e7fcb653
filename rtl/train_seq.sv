// Training sequencer of the byte, full or resumed from the stored codes.
module train_seq
  import savrel_pkg::*;
#(parameter int LANES = 8) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  resume,         // with start: begin from the stored codes
  input  logic                  zq_hi,
  input  logic                  dhi,
  input  logic                  valid,

  // REGISTERS
  input  logic [2:0]            reg_trim,
  input  logic [3:0]            reg_duty,
  input  logic [6:0]            reg_delay,
  input  logic [2:0]            reg_slew,
  input  logic [2:0]            lowest_slew,
  input  logic [LANES*36-1:0]   reg_thresholds,
  input  logic [LANES*8-1:0]    reg_align,
  input  logic [15:0]           settle,
  input  logic [15:0]           dwell,
  input  logic [8*16-1:0]       timeouts,
  input  logic [LANES-1:0]      lane_enable,

  // CHECKERS
  input  logic [LANES*96-1:0]   errors,         // lane l, slicer s: [(6l+s)*16 +: 16]
  input  logic [LANES*72-1:0]   balance,        // lane l, slicer s: [(6l+s)*12 +: 12]
  input  logic [LANES*16-1:0]   marker_hits,
  output logic                  counter_clear,
  output logic                  count_enable,

  // WORKING CODES
  output logic [2:0]            pattern,
  output logic [2:0]            trim,
  output logic [3:0]            duty,
  output logic [6:0]            delay,
  output logic [2:0]            slew,
  output logic [LANES*36-1:0]   thresholds,
  output logic [LANES*8-1:0]    align,          // lane l: [3:0] slip, [5:4] pairing, [7:6] word delay

  // RESULTS
  output logic                  busy,
  output logic                  done,
  output logic [7:0]            timed_out,
  output logic                  resume_fallback,
  output logic [3:0]            step,
  output logic [LANES-1:0]      threshold_fallback,
  output logic [LANES-1:0]      align_fallback,
  output logic [31:0]           train_clocks,
  output logic [8*16-1:0]       step_clocks,
  output logic                  commit_trim,
  output logic                  commit_duty,
  output logic                  commit_delay,
  output logic                  commit_slew,
  output logic [LANES-1:0]      commit_thresholds,
  output logic [LANES-1:0]      commit_align
);

  localparam int SEARCHERS = 2 * LANES;  // one slicer of a kind in each lane and phase

  localparam logic [3:0] STEP_TERM   = 4'd1;
  localparam logic [3:0] STEP_DUTY   = 4'd2;
  localparam logic [3:0] STEP_COARSE = 4'd3;
  localparam logic [3:0] STEP_START  = 4'd4;
  localparam logic [3:0] STEP_SLEW   = 4'd5;
  localparam logic [3:0] STEP_REFINE = 4'd6;
  localparam logic [3:0] STEP_FINE   = 4'd7;
  localparam logic [3:0] STEP_ALIGN  = 4'd8;

  // dhi is valid 16 ns (two clocks) after a duty code change and then crosses the two-flop
  // synchroniser. Six clocks of wait read it 40 ns after the change.
  localparam logic [15:0] DUTY_WAIT = 16'd6;

  // A step of 8 codes is as wide as the closed gap between outer-pattern windows at typical,
  // so the scan could hop the gap and join two windows.
  localparam logic [6:0] COARSE_STEP = 7'd4;
  localparam logic [6:0] COARSE_LAST = 7'd124;
  localparam logic [5:0] MIDDLE_SLICERS = 6'b010010;

  // A resume searches only this far from the stored codes. The delay span reaches about the
  // middle of the gap between windows at typical (44 codes a UI, windows of the middle slicers
  // 23 to 27 codes wide), and the threshold span is twice the widest half eye seen there.
  localparam logic [6:0] RESUME_DELAY_SPAN     = 7'd20;
  localparam logic [5:0] RESUME_THRESHOLD_SPAN = 6'd16;
  localparam logic [2:0] RESUME_LAST_HALVING   = 3'd3;   // four halvings cover the span

  typedef enum logic [4:0] {
    IDLE, STEP_BEGIN, STEP_END, FINISH, MEASURE,
    TERM_SET, TERM_EVAL,
    DUTY_SET, DUTY_HOLD, DUTY_EVAL,
    COARSE_SET, COARSE_EVAL, COARSE_END,
    THRESHOLD_PASS, THRESHOLD_SET, THRESHOLD_EVAL,
    WINDOW_SET, EDGE_CENTRE, EDGE_SET, EDGE_EVAL, EDGE_DONE, SLEW_END,
    ALIGN_SET, ALIGN_WATCH, ALIGN_PICK,
    CHECK_SET, CHECK_EVAL, RESTART
  } state_t;

  typedef enum logic [1:0] {SETTLING, COUNTING, FLUSHING} measure_t;

  state_t    state, after_measure;
  measure_t  measure_phase;
  logic      measure_errors;     // count errors after the settle wait
  logic [15:0] wait_count, settle_left, words_left;
  logic [15:0] step_count;
  logic        settled, last_word;
  logic [15:0] steps_left;         // clocks of the step before its time-out
  logic [31:0] total_count;
  logic [5:0]  scored;
  logic        resuming;

  // SYNCHRONISERS
  logic zq_1, zq_sync, zq_last;
  logic dhi_1, dhi_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {zq_1, zq_sync, dhi_1, dhi_sync} <= '0;
    else        {zq_1, zq_sync, dhi_1, dhi_sync} <= {zq_hi, zq_1, dhi, dhi_1};

  // THRESHOLD SEARCHERS
  // A slicer whose errors are mostly false ones sits too low, mostly false zeros too high.
  logic [1:0]                pass_index;
  logic [1:0]                kind;              // 0 bottom, 1 middle, 2 top
  logic                      upper_search;
  logic [2:0]                iteration;
  logic [SEARCHERS*6-1:0]    search_low, search_high, search_middle, lower_edge, original;
  logic [SEARCHERS*6-1:0]    middle, original_floor, original_ceiling;
  logic [SEARCHERS-1:0]      window_at_middle, window_at_high;
  logic [SEARCHERS-1:0]      predicate;

  assign kind = pass_index == 2'd0 ? 2'd1 : pass_index == 2'd1 ? 2'd2 : 2'd0;

  function automatic logic threshold_predicate(input logic [15:0] count, input logic [11:0] sign,
                                               input logic upper);
    logic too_low;
    too_low = count != 16'd0 && $signed(sign) > 12'sd0;
    return upper ? count != 16'd0 && !too_low : !too_low;
  endfunction

  always_comb
    for (int i = 0; i < SEARCHERS; i++)
      search_middle[6*i +: 6] = 6'((7'(search_low[6*i +: 6]) + 7'(search_high[6*i +: 6])) >> 1);

  // RESUME RANGES
  function automatic logic [5:0] span_floor(input logic [5:0] stored);
    return stored > RESUME_THRESHOLD_SPAN ? stored - RESUME_THRESHOLD_SPAN : 6'd0;
  endfunction

  function automatic logic [5:0] span_ceiling(input logic [5:0] stored);
    return stored < 6'd63 - RESUME_THRESHOLD_SPAN ? stored + RESUME_THRESHOLD_SPAN : 6'd63;
  endfunction

  // A narrowed search never measures its end codes, so an edge found next to one of them is not
  // taken as closed. Codes 0 and 63 count as closed, as in the full search.
  function automatic logic edges_inside(input logic [5:0] lower, input logic [5:0] upper,
                                        input logic [5:0] floor_code, input logic [5:0] ceiling_code);
    return (floor_code == 6'd0 || lower > floor_code + 6'd1)
           && (ceiling_code == 6'd63 || upper < ceiling_code);
  endfunction

  function automatic logic closed_window(input logic [5:0] lower, input logic [5:0] upper,
                                         input logic [5:0] floor_code, input logic [5:0] ceiling_code,
                                         input logic narrowed);
    return upper > lower && (!narrowed || edges_inside(lower, upper, floor_code, ceiling_code));
  endfunction

  // PASS CHECK
  // The counters are read once, in the cycle after the dwell, when they have stopped.
  logic all_pass;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      all_pass  <= 1'b0;
      predicate <= '0;
    end else if (state == MEASURE && measure_phase == FLUSHING) begin
      all_pass <= 1'b1;
      for (int l = 0; l < LANES; l++)
        for (int s = 0; s < 6; s++)
          if (lane_enable[l] && scored[s] && errors[16*(6*l+s) +: 16] != 16'd0) all_pass <= 1'b0;
      for (int i = 0; i < SEARCHERS; i++)
        predicate[i] <= threshold_predicate(errors[16*(3*i + kind) +: 16],
                                            balance[12*(3*i + kind) +: 12], upper_search);
    end

  // STROBE WINDOW
  logic [6:0] scan, run_start, best_low, best_high, best_width;
  logic       seen_fail, in_run, run_closed, found;
  logic [6:0] window_low_fail, window_high_fail, centre;
  logic [6:0] delay_low, delay_high, edge_lower, edge_upper;
  logic       centre_pass;
  logic       window_open, wider;   // judged in EDGE_SET for EDGE_DONE
  logic [6:0] window_width;
  logic [2:0] slew_try, best_slew;
  logic [6:0] best_centre;
  logic [1:0] check_point;
  logic [6:0] check_low, check_high;

  assign check_low  = reg_delay > RESUME_DELAY_SPAN ? reg_delay - RESUME_DELAY_SPAN : 7'd0;
  assign check_high = reg_delay < 7'd127 - RESUME_DELAY_SPAN ? reg_delay + RESUME_DELAY_SPAN : 7'd127;

  // TERMINATION, DUTY AND ALIGNMENT
  logic [2:0]       term_code;
  logic [3:0]       duty_found, duty_bit;
  logic [1:0]       pairing_try;
  logic [3:0]       watched;
  logic [2:0]       word_index, target;
  logic [LANES-1:0] locked;
  logic [LANES*3-1:0] marker_phase;
  logic             target_fits;

  function automatic logic [3:0] first_hit(input logic [15:0] hits);
    first_hit = '0;
    for (int s = 15; s >= 0; s--) if (hits[s]) first_hit = 4'(s);
  endfunction

  always_comb begin
    target_fits = 1'b1;
    for (int l = 0; l < LANES; l++)
      if (lane_enable[l] && locked[l] && 3'(target - marker_phase[3*l +: 3]) > 3'd3) target_fits = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_index <= '0;
    else if (valid) word_index <= word_index + 3'd1;

  // MEASUREMENT STROBES
  assign counter_clear = state == MEASURE && measure_phase == SETTLING && settled && measure_errors;
  assign count_enable  = state == MEASURE && measure_phase == COUNTING;

  // SETTLE, DWELL AND TIME-OUT COUNTERS
  // Each counts down from its register, which is read when the wait, the dwell or the step starts,
  // so that the sequence and the checkers' clear act on a zero test and not on a comparison. The
  // threshold window at either end of the last halving is judged while the errors are counted,
  // because its bounds stay still from THRESHOLD_SET to THRESHOLD_EVAL.
  logic [2:0]  limit_index;
  logic        setting, step_starts;

  assign setting = state == TERM_SET || state == DUTY_SET || state == COARSE_SET || state == THRESHOLD_SET
                   || state == WINDOW_SET || state == EDGE_SET || state == CHECK_SET || state == ALIGN_SET;

  assign settled   = settle_left == '0;
  assign last_word = words_left[15:1] == '0;

  always_comb begin
    step_starts = state == STEP_END || state == RESTART || (state == IDLE && start);
    limit_index = state == STEP_END ? 3'(step)
                : state == RESTART  ? 3'(STEP_COARSE - 4'd1)
                :                     3'(STEP_TERM - 4'd1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wait_count  <= '0;
      settle_left <= '0;
      words_left  <= '0;
      steps_left  <= '0;
      middle      <= '0;
      window_at_middle <= '0;
      window_at_high   <= '0;
    end else begin
      if (state == DUTY_HOLD)    wait_count <= wait_count + 16'd1;
      else if (state == DUTY_SET) wait_count <= '0;

      if (setting)
        settle_left <= settle;
      else if (state == MEASURE && measure_phase == SETTLING && !settled)
        settle_left <= settle_left - 16'd1;

      if (state == MEASURE && measure_phase == SETTLING && settled)
        words_left <= dwell;
      else if (state == MEASURE && measure_phase == COUNTING && valid && words_left != '0)
        words_left <= words_left - 16'd1;

      middle      <= search_middle;
      if (step_starts)
        steps_left <= timeouts[16*limit_index +: 16];
      else if (busy && state != FINISH && steps_left != '0)
        steps_left <= steps_left - 16'd1;
      for (int i = 0; i < SEARCHERS; i++) begin
        window_at_middle[i] <= closed_window(lower_edge[6*i +: 6], middle[6*i +: 6], original_floor[6*i +: 6],
                                             original_ceiling[6*i +: 6], resuming);
        window_at_high[i]   <= closed_window(lower_edge[6*i +: 6], search_high[6*i +: 6],
                                             original_floor[6*i +: 6], original_ceiling[6*i +: 6], resuming);
      end
    end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      after_measure      <= IDLE;
      measure_phase      <= SETTLING;
      measure_errors     <= 1'b0;
      step_count         <= '0;
      total_count        <= '0;
      scored             <= '0;
      busy               <= 1'b0;
      done               <= 1'b0;
      timed_out          <= '0;
      resume_fallback    <= 1'b0;
      resuming           <= 1'b0;
      check_point        <= '0;
      step               <= '0;
      threshold_fallback <= '0;
      align_fallback     <= '0;
      train_clocks       <= '0;
      step_clocks        <= '0;
      commit_trim        <= 1'b0;
      commit_duty        <= 1'b0;
      commit_delay       <= 1'b0;
      commit_slew        <= 1'b0;
      commit_thresholds  <= '0;
      commit_align       <= '0;
      pattern            <= PATTERN_PRBS;
      trim               <= 3'd4;
      duty               <= 4'd8;
      delay              <= 7'd64;
      slew               <= '0;
      thresholds         <= '0;
      align              <= '0;
      zq_last            <= 1'b0;
      term_code          <= '0;
      duty_found         <= '0;
      duty_bit           <= '0;
      pass_index         <= '0;
      upper_search       <= 1'b0;
      iteration          <= '0;
      search_low         <= '0;
      search_high        <= '0;
      lower_edge         <= '0;
      original           <= '0;
      original_floor     <= '0;
      original_ceiling   <= '0;
      scan               <= '0;
      run_start          <= '0;
      best_low           <= '0;
      best_high          <= '0;
      best_width         <= '0;
      seen_fail          <= 1'b0;
      in_run             <= 1'b0;
      run_closed         <= 1'b0;
      found              <= 1'b0;
      window_low_fail    <= '0;
      window_high_fail   <= 7'd127;
      centre             <= '0;
      delay_low          <= '0;
      delay_high         <= '0;
      edge_lower         <= '0;
      edge_upper         <= '0;
      centre_pass        <= 1'b0;
      window_open        <= 1'b0;
      wider              <= 1'b0;
      window_width       <= '0;
      slew_try           <= '0;
      best_slew          <= '0;
      best_centre        <= '0;
      pairing_try        <= '0;
      watched            <= '0;
      target             <= '0;
      locked             <= '0;
      marker_phase       <= '0;
    end else begin
      commit_trim       <= 1'b0;
      commit_duty       <= 1'b0;
      commit_delay      <= 1'b0;
      commit_slew       <= 1'b0;
      commit_thresholds <= '0;
      commit_align      <= '0;
      if (busy) total_count <= total_count + 32'd1;

      case (state)
        // The working codes follow the registers while idle, so that they drive the outputs at
        // all times.
        IDLE: begin
          trim       <= reg_trim;
          duty       <= reg_duty;
          delay      <= reg_delay;
          slew       <= reg_slew;
          thresholds <= reg_thresholds;
          align      <= reg_align;
          if (start) begin
            busy               <= 1'b1;
            done               <= 1'b0;
            timed_out          <= '0;
            resuming           <= resume;
            resume_fallback    <= 1'b0;
            threshold_fallback <= '0;
            align_fallback     <= '0;
            total_count        <= '0;
            step_count         <= '0;
            step               <= STEP_TERM;
            window_low_fail    <= '0;
            window_high_fail   <= 7'd127;
            locked             <= '0;
            state              <= STEP_BEGIN;
          end
        end

        // STEP CONTROL
        STEP_BEGIN: begin
          trim       <= reg_trim;
          duty       <= reg_duty;
          delay      <= reg_delay;
          slew       <= reg_slew;
          thresholds <= reg_thresholds;
          align      <= reg_align;
          case (step)
            STEP_TERM: begin
              pattern   <= PATTERN_PRBS;
              term_code <= '0;
              state     <= TERM_SET;
            end
            STEP_DUTY: begin
              duty_found <= '0;
              duty_bit   <= 4'b1000;
              state      <= DUTY_SET;
            end
            STEP_COARSE:
              if (resuming && reg_slew < lowest_slew) begin
                state <= RESTART;
              end else if (resuming) begin
                pattern     <= PATTERN_PRBS;
                check_point <= '0;
                state       <= CHECK_SET;
              end else begin
                pattern    <= PATTERN_OUTER;
                scored     <= MIDDLE_SLICERS;
                scan       <= '0;
                seen_fail  <= 1'b0;
                in_run     <= 1'b0;
                found      <= 1'b0;
                best_width <= '0;
                state      <= COARSE_SET;
              end
            // A resume skips the threshold start and keeps the stored slew code, which its check
            // has just passed.
            STEP_START, STEP_SLEW:
              if (resuming) begin
                state <= STEP_END;
              end else if (step == STEP_START) begin
                pass_index <= '0;
                state      <= THRESHOLD_PASS;
              end else begin
                // Top and bottom still carry the ISI bias of the restricted patterns here, so the
                // window is judged on the middle slicers alone.
                pattern    <= PATTERN_PRBS;
                scored     <= MIDDLE_SLICERS;
                slew_try   <= lowest_slew;
                centre     <= reg_delay;
                found      <= 1'b0;
                best_width <= '0;
                state      <= WINDOW_SET;
              end
            STEP_REFINE: begin
              pass_index <= '0;
              state      <= THRESHOLD_PASS;
            end
            STEP_FINE: begin
              pattern  <= PATTERN_PRBS;
              scored   <= '1;
              slew_try <= reg_slew;
              centre   <= reg_delay;
              state    <= WINDOW_SET;
            end
            default: begin
              pattern     <= PATTERN_MARKER;
              pairing_try <= '0;
              locked      <= '0;
              state       <= ALIGN_SET;
            end
          endcase
        end

        STEP_END: begin
          step_clocks[16*(step-4'd1) +: 16] <= step_count;
          step_count <= '0;
          if (step == STEP_ALIGN) begin
            state <= FINISH;
          end else begin
            step  <= step + 4'd1;
            state <= STEP_BEGIN;
          end
        end

        FINISH: begin
          busy           <= 1'b0;
          done           <= 1'b1;
          train_clocks   <= total_count;
          align_fallback <= lane_enable & ~locked;
          step           <= '0;
          state          <= IDLE;
        end

        // SETTLE, THEN COUNT ERRORS OVER THE DWELL
        MEASURE:
          case (measure_phase)
            SETTLING:
              if (settled) begin
                measure_phase <= COUNTING;
                if (!measure_errors) state <= after_measure;
              end
            COUNTING:
              if (valid && last_word) measure_phase <= FLUSHING;
            default:
              state <= after_measure;
          endcase

        // 1. TERMINATION
        TERM_SET: begin
          trim           <= term_code;
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b0;
          after_measure  <= TERM_EVAL;
        end

        // rx_term falls with the code, so a comparator that stays high over the whole sweep
        // asks for code 7 and one that stays low for code 0. That end code is committed and
        // the step's status bit is set as for a time-out.
        TERM_EVAL:
          if (term_code != 3'd0 && zq_sync != zq_last) begin
            trim        <= zq_sync ? term_code - 3'd1 : term_code;
            commit_trim <= 1'b1;
            state       <= STEP_END;
          end else if (term_code == 3'd7) begin
            trim         <= zq_sync ? 3'd7 : 3'd0;
            commit_trim  <= 1'b1;
            timed_out[0] <= 1'b1;
            state        <= STEP_END;
          end else begin
            zq_last   <= zq_sync;
            term_code <= term_code + 3'd1;
            state     <= TERM_SET;
          end

        // 2. CLOCK DUTY
        // Binary search for the highest code at which clk's high time is not over half a
        // period, then one more reading at that code. The search ending at code 0 with dhi
        // high, or at code 15 with dhi low, sets the step's status bit.
        DUTY_SET: begin
          duty       <= duty_found | duty_bit;
          state      <= DUTY_HOLD;
        end

        DUTY_HOLD:
          if (wait_count + 16'd1 >= DUTY_WAIT) state <= DUTY_EVAL;

        DUTY_EVAL:
          if (duty_bit != '0) begin
            if (!dhi_sync) duty_found <= duty_found | duty_bit;
            duty_bit <= duty_bit >> 1;
            state    <= DUTY_SET;
          end else begin
            if ((duty_found == 4'd0 && dhi_sync) || (duty_found == 4'd15 && !dhi_sync))
              timed_out[1] <= 1'b1;
            commit_duty <= 1'b1;
            state       <= STEP_END;
          end

        // 3. STROBE COARSE SEARCH
        COARSE_SET: begin
          delay          <= scan;
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b1;
          after_measure  <= COARSE_EVAL;
        end

        COARSE_EVAL: begin
          if (all_pass) begin
            if (!in_run) begin
              in_run     <= 1'b1;
              run_start  <= scan;
              run_closed <= seen_fail;
            end
          end else begin
            if (in_run && run_closed && scan - run_start > best_width) begin
              found      <= 1'b1;
              best_width <= scan - run_start;
              best_low   <= run_start;
              best_high  <= scan - COARSE_STEP;
            end
            in_run    <= 1'b0;
            seen_fail <= 1'b1;
          end
          if (scan == COARSE_LAST) begin
            state <= COARSE_END;
          end else begin
            scan  <= scan + COARSE_STEP;
            state <= COARSE_SET;
          end
        end

        COARSE_END:
          if (found) begin
            delay            <= 7'((8'(best_low) + 8'(best_high)) >> 1);
            commit_delay     <= 1'b1;
            window_low_fail  <= best_low - COARSE_STEP;
            window_high_fail <= best_high + COARSE_STEP;
            state            <= STEP_END;
          end else begin
            state <= STEP_BEGIN;
          end

        // 4 AND 6. THRESHOLD START AND REFINE, ONE KIND OF SLICER A PASS
        THRESHOLD_PASS: begin
          if (step == STEP_START)
            pattern <= pass_index == 2'd0 ? PATTERN_INNER
                     : pass_index == 2'd1 ? PATTERN_UPPER : PATTERN_LOWER;
          else
            pattern <= PATTERN_PRBS;
          upper_search <= 1'b0;
          iteration    <= '0;
          for (int i = 0; i < SEARCHERS; i++) begin
            search_low[6*i +: 6]  <= resuming ? span_floor(thresholds[6*(3*i + kind) +: 6]) : 6'd0;
            search_high[6*i +: 6] <= resuming ? thresholds[6*(3*i + kind) +: 6] : 6'd63;
            original[6*i +: 6]    <= thresholds[6*(3*i + kind) +: 6];
            original_floor[6*i +: 6]   <= span_floor(thresholds[6*(3*i + kind) +: 6]);
            original_ceiling[6*i +: 6] <= span_ceiling(thresholds[6*(3*i + kind) +: 6]);
          end
          state <= THRESHOLD_SET;
        end

        THRESHOLD_SET: begin
          for (int i = 0; i < SEARCHERS; i++)
            thresholds[6*(3*i + kind) +: 6] <= search_middle[6*i +: 6];
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b1;
          after_measure  <= THRESHOLD_EVAL;
        end

        // The search bounds have not moved since THRESHOLD_SET, so the registered middle is the one
        // that was measured.
        THRESHOLD_EVAL: begin
          iteration <= iteration + 3'd1;
          state     <= THRESHOLD_SET;
          for (int i = 0; i < SEARCHERS; i++)
            if (predicate[i]) search_high[6*i +: 6] <= middle[6*i +: 6];
            else              search_low[6*i +: 6]  <= middle[6*i +: 6];

          // six halvings cover the 64 codes
          if (iteration == (resuming ? RESUME_LAST_HALVING : 3'd5)) begin
            iteration <= '0;
            if (!upper_search) begin
              upper_search <= 1'b1;
              for (int i = 0; i < SEARCHERS; i++) begin
                lower_edge[6*i +: 6]  <= predicate[i] ? middle[6*i +: 6] : search_high[6*i +: 6];
                search_low[6*i +: 6]  <= resuming ? original[6*i +: 6] : 6'd0;
                search_high[6*i +: 6] <= resuming ? original_ceiling[6*i +: 6] : 6'd63;
              end
            end else begin
              logic open_window;
              open_window = 1'b0;
              for (int i = 0; i < SEARCHERS; i++) begin
                logic [5:0] upper_edge;
                upper_edge = predicate[i] ? middle[6*i +: 6] : search_high[6*i +: 6];
                if (lane_enable[i/2] && (predicate[i] ? window_at_middle[i] : window_at_high[i])) begin
                  thresholds[6*(3*i + kind) +: 6] <=
                    6'((7'(lower_edge[6*i +: 6]) + 7'(upper_edge) - 7'd1) >> 1);
                end else begin
                  thresholds[6*(3*i + kind) +: 6] <= original[6*i +: 6];
                  if (lane_enable[i/2] && resuming)  open_window = 1'b1;
                  else if (lane_enable[i/2])         threshold_fallback[i/2] <= 1'b1;
                end
              end
              if (open_window) begin
                state <= RESTART;
              end else if (pass_index == 2'd2) begin
                commit_thresholds <= lane_enable;
                state             <= STEP_END;
              end else begin
                pass_index <= pass_index + 2'd1;
                state      <= THRESHOLD_PASS;
              end
            end
          end
        end

        // 5 AND 7. STROBE WINDOW AT ONE SLEW CODE
        WINDOW_SET: begin
          slew           <= slew_try;
          delay          <= centre;
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b1;
          after_measure  <= EDGE_CENTRE;
        end

        EDGE_CENTRE: begin
          centre_pass  <= all_pass;
          upper_search <= 1'b0;
          delay_low    <= window_low_fail;
          delay_high   <= centre;
          if (all_pass) state <= EDGE_SET;
          else          state <= EDGE_DONE;
        end

        EDGE_SET:
          if (8'(delay_high) <= 8'(delay_low) + 8'd1) begin
            if (!upper_search) begin
              edge_lower   <= delay_high;
              upper_search <= 1'b1;
              delay_low    <= centre;
              delay_high   <= window_high_fail;
            end else begin
              edge_upper   <= delay_high;
              window_width <= delay_high - edge_lower;
              window_open  <= delay_high > edge_lower;
              wider        <= 7'(delay_high - edge_lower) > best_width;
              state        <= EDGE_DONE;
            end
          end else begin
            delay          <= 7'((8'(delay_low) + 8'(delay_high)) >> 1);
            state          <= MEASURE;
            measure_phase  <= SETTLING;
            measure_errors <= 1'b1;
            after_measure  <= EDGE_EVAL;
          end

        EDGE_EVAL: begin
          if (upper_search ? !all_pass : all_pass) delay_high <= delay;
          else                                     delay_low  <= delay;
          state <= EDGE_SET;
        end

        EDGE_DONE:
          if (step == STEP_SLEW) begin
            if (centre_pass && wider) begin
              found       <= 1'b1;
              best_width  <= window_width;
              best_slew   <= slew_try;
              best_centre <= 7'((8'(edge_lower) + 8'(edge_upper) - 8'd1) >> 1);
            end
            if (slew_try == 3'd7) begin
              state <= SLEW_END;
            end else begin
              slew_try <= slew_try + 3'd1;
              state    <= WINDOW_SET;
            end
          end else if (centre_pass && window_open) begin
            delay        <= 7'((8'(edge_lower) + 8'(edge_upper) - 8'd1) >> 1);
            commit_delay <= 1'b1;
            state        <= STEP_END;
          end else if (resuming) begin
            state <= RESTART;
          end else begin
            state <= STEP_BEGIN;
          end

        SLEW_END:
          if (found) begin
            slew         <= best_slew;
            delay        <= best_centre;
            commit_slew  <= 1'b1;
            commit_delay <= 1'b1;
            state        <= STEP_END;
          end else begin
            state <= STEP_BEGIN;
          end

        // 3. RESUME CHECK
        // The stored codes must pass on full PRBS with every slicer, and the middle slicers
        // must fail a span either side of the stored delay, which then bounds the strobe search.
        CHECK_SET: begin
          delay          <= check_point == 2'd0 ? reg_delay : check_point == 2'd1 ? check_low : check_high;
          scored         <= check_point == 2'd0 ? 6'b111111 : MIDDLE_SLICERS;
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b1;
          after_measure  <= CHECK_EVAL;
        end

        CHECK_EVAL:
          if (all_pass != (check_point == 2'd0)) begin
            state <= RESTART;
          end else if (check_point == 2'd2) begin
            window_low_fail  <= check_low;
            window_high_fail <= check_high;
            state            <= STEP_END;
          end else begin
            check_point <= check_point + 2'd1;
            state       <= CHECK_SET;
          end

        // FALL BACK TO THE FULL TRAINING
        // Step 3 starts again with its whole time-out. Codes that the resume has committed only
        // give the full steps their start, because those search their whole ranges.
        RESTART: begin
          resuming         <= 1'b0;
          resume_fallback  <= 1'b1;
          step             <= STEP_COARSE;
          step_count       <= '0;
          window_low_fail  <= '0;
          window_high_fail <= 7'd127;
          state            <= STEP_BEGIN;
        end

        // 8. WORD ALIGNMENT ON THE MARKER
        ALIGN_SET: begin
          for (int l = 0; l < LANES; l++)
            if (!locked[l]) align[8*l+4 +: 2] <= pairing_try;
          watched        <= '0;
          state          <= MEASURE;
          measure_phase  <= SETTLING;
          measure_errors <= 1'b0;
          after_measure  <= ALIGN_WATCH;
        end

        ALIGN_WATCH:
          if (valid) begin
            watched <= watched + 4'd1;
            for (int l = 0; l < LANES; l++)
              if (lane_enable[l] && !locked[l] && |marker_hits[16*l +: 16]) begin
                locked[l]              <= 1'b1;
                align[8*l +: 4]        <= first_hit(marker_hits[16*l +: 16]);
                marker_phase[3*l +: 3] <= word_index;
              end
            // the marker comes every eighth word
            if (watched == 4'd8) begin
              if (pairing_try == 2'd2) begin
                target <= '0;
                state  <= ALIGN_PICK;
              end else begin
                pairing_try <= pairing_try + 2'd1;
                state       <= ALIGN_SET;
              end
            end
          end

        // A lane without a marker after the last pairing keeps its registers and is named in
        // FALLBACK, and the lanes that locked are committed without it. Only a byte in which
        // no lane locked tries again.
        ALIGN_PICK:
          if ((lane_enable & locked) == '0) begin
            state <= STEP_BEGIN;
          end else if (target_fits) begin
            for (int l = 0; l < LANES; l++)
              align[8*l+6 +: 2] <= 2'(target - marker_phase[3*l +: 3]);
            commit_align <= lane_enable & locked;
            state        <= STEP_END;
          end else if (target == 3'd7) begin
            state <= STEP_BEGIN;
          end else begin
            target <= target + 3'd1;
          end

        default:
          state <= IDLE;
      endcase

      // TIME-OUT
      if (busy && state != STEP_END && state != FINISH && state != RESTART) begin
        step_count <= step_count + 16'd1;
        if (steps_left == '0) begin
          timed_out[step-4'd1] <= 1'b1;
          commit_trim          <= 1'b0;
          commit_duty          <= 1'b0;
          commit_delay         <= 1'b0;
          commit_slew          <= 1'b0;
          commit_thresholds    <= '0;
          commit_align         <= '0;
          if (step == STEP_ALIGN) locked <= '0;
          state                <= STEP_END;
        end
      end
    end

endmodule
