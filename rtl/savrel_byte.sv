// Byte logic of the Savrel data slice: eight PAM4 lanes and one forwarded strobe.
module savrel_byte
  import savrel_pkg::*;
#(parameter int LANES = 8) (
  input  logic                   clk,        // 125 MHz core clock
  input  logic                   rst_n,
  input  logic                   clk_tx,     // 250 MHz, rising edges aligned with clk
  input  logic                   clk_rx,     // 250 MHz RX word clock, any phase
  output logic [LANES*16-1:0]    tx_data,
  input  logic [LANES*16-1:0]    rx_data,
  output logic [2:0]             slew_code,
  output logic [2:0]             boost_code,
  output logic [2:0]             trim_code,
  output logic [3:0]             duty_code,
  output logic [6:0]             delay_code,
  output logic [LANES*36-1:0]    thr_code,
  input  logic                   zq_hi,
  input  logic                   dhi,
  input  logic [7:0]             reg_addr,
  input  logic                   reg_write,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,
  output logic                   train_busy,
  output logic                   train_done
);

  // RESETS
  logic rst_core_n, rst_tx_n, rst_rx_n;

  reset_sync core_reset (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_core_n));
  reset_sync tx_reset   (.clk(clk_tx), .rst_n(rst_n), .rst_sync_n(rst_tx_n));
  reset_sync rx_reset   (.clk(clk_rx), .rst_n(rst_n), .rst_sync_n(rst_rx_n));

  // REGISTERS
  logic                  start, resume, channel, clear;
  logic [2:0]            reg_pattern, reg_slew, lowest_slew, reg_trim;
  logic [3:0]            reg_duty;
  logic [6:0]            reg_delay;
  logic [LANES*36-1:0]   reg_thresholds;
  logic [LANES*8-1:0]    reg_align;
  logic [15:0]           settle, dwell;
  logic [31:0]           user_word;
  logic [LANES-1:0]      lane_enable;
  logic [8*16-1:0]       timeouts;

  // TRAINING
  logic                  done;
  logic [7:0]            timed_out;
  logic                  resume_fallback;
  logic [3:0]            step;
  logic [LANES-1:0]      threshold_fallback, align_fallback;
  logic [31:0]           train_clocks;
  logic [8*16-1:0]       step_clocks;
  logic                  commit_trim, commit_duty, commit_delay, commit_slew;
  logic [LANES-1:0]      commit_thresholds, commit_align;
  logic [2:0]            train_pattern, train_trim, train_slew;
  logic [3:0]            train_duty;
  logic [6:0]            train_delay;
  logic [LANES*36-1:0]   train_thresholds;
  logic [LANES*8-1:0]    train_align;
  logic                  train_clear, train_count;

  // DATA PATH
  logic [2:0]            pattern;
  logic [LANES*8-1:0]    align;
  logic [LANES*32-1:0]   tx_words, fifo_word, rx_words;
  logic                  fifo_valid, valid;
  logic [LANES*16-1:0]   marker_hits;
  logic [LANES*96-1:0]   errors;
  logic [LANES*72-1:0]   balance;
  logic [LANES*16-1:0]   word_errors;
  logic [LANES-1:0]      marker_seen;
  logic                  check_msb, check_lsb, counter_clear, count_enable;
  logic [1:0]            word_check;
  logic [2:0]            marker_count;
  logic [LANES*4-1:0]    slip;
  logic [LANES*2-1:0]    pairing, word_delay;
  logic                  marker_search;

  regs #(.LANES(LANES)) registers (
    .clk(clk), .rst_n(rst_core_n),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .start(start), .resume(resume), .channel(channel), .pattern(reg_pattern), .clear(clear),
    .slew_code(reg_slew), .lowest_slew(lowest_slew), .boost_code(boost_code), .trim_code(reg_trim),
    .duty_code(reg_duty), .delay_code(reg_delay), .thresholds(reg_thresholds), .align(reg_align),
    .settle(settle), .dwell(dwell), .user_word(user_word), .lane_enable(lane_enable),
    .timeouts(timeouts),
    .busy(train_busy), .done(done), .timed_out(timed_out), .resume_fallback(resume_fallback),
    .step(step), .threshold_fallback(threshold_fallback), .align_fallback(align_fallback),
    .train_clocks(train_clocks), .step_clocks(step_clocks),
    .commit_trim(commit_trim), .commit_duty(commit_duty), .commit_delay(commit_delay),
    .commit_slew(commit_slew), .commit_thresholds(commit_thresholds), .commit_align(commit_align),
    .train_trim(train_trim), .train_duty(train_duty), .train_slew(train_slew), .train_delay(train_delay),
    .train_thresholds(train_thresholds), .train_align(train_align),
    .count_word(valid && count_enable), .errors(errors), .word_errors(word_errors),
    .rx_words(rx_words)
  );

  train_seq #(.LANES(LANES)) sequencer (
    .clk(clk), .rst_n(rst_core_n), .start(start), .resume(resume),
    .zq_hi(zq_hi), .dhi(dhi), .valid(valid),
    .reg_trim(reg_trim), .reg_duty(reg_duty), .reg_delay(reg_delay), .reg_slew(reg_slew), .lowest_slew(lowest_slew),
    .reg_thresholds(reg_thresholds), .reg_align(reg_align),
    .settle(settle), .dwell(dwell), .timeouts(timeouts), .lane_enable(lane_enable),
    .errors(errors), .balance(balance), .marker_hits(marker_hits),
    .counter_clear(train_clear), .count_enable(train_count),
    .pattern(train_pattern), .trim(train_trim), .duty(train_duty), .delay(train_delay),
    .slew(train_slew),
    .thresholds(train_thresholds), .align(train_align),
    .busy(train_busy), .done(done), .timed_out(timed_out), .resume_fallback(resume_fallback),
    .step(step), .threshold_fallback(threshold_fallback), .align_fallback(align_fallback),
    .train_clocks(train_clocks), .step_clocks(step_clocks),
    .commit_trim(commit_trim), .commit_duty(commit_duty), .commit_delay(commit_delay),
    .commit_slew(commit_slew), .commit_thresholds(commit_thresholds), .commit_align(commit_align)
  );

  assign train_done = done;

  // CODES
  // The sequencer's working codes drive the outputs, and follow the registers while it is idle.
  // The pattern switches at once, because the checkers score by it.
  assign pattern    = train_busy ? train_pattern : reg_pattern;
  assign slew_code  = train_slew;
  assign trim_code  = train_trim;
  assign duty_code  = train_duty;
  assign delay_code = train_delay;
  assign thr_code   = train_thresholds;
  assign align      = train_align;

  always_comb
    for (int l = 0; l < LANES; l++) begin
      slip[4*l +: 4]       = align[8*l +: 4];
      pairing[2*l +: 2]    = align[8*l+4 +: 2];
      word_delay[2*l +: 2] = align[8*l+6 +: 2];
    end

  // TX
  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) marker_count <= '0;
    else             marker_count <= marker_count + 3'd1;

  for (genvar l = 0; l < LANES; l++) begin : transmit
    prbs_gen generator (
      .clk(clk), .rst_n(rst_core_n), .pattern(pattern), .user_word(user_word),
      .marker_slot(marker_count == 3'd0), .word(tx_words[32*l +: 32])
    );
  end

  tx_gear #(.LANES(LANES)) transmit_gear (
    .clk(clk), .rst_n(rst_core_n), .words(tx_words),
    .clk_tx(clk_tx), .rst_tx_n(rst_tx_n), .tx_data(tx_data)
  );

  // RX
  assign marker_search = pattern == PATTERN_MARKER;

  rx_gear #(.LANES(LANES)) receive_gear (
    .clk_rx(clk_rx), .rst_rx_n(rst_rx_n), .rx_data(rx_data),
    .clk(clk), .rst_n(rst_core_n),
    .slip(slip), .pairing(pairing), .word_delay(word_delay), .search(marker_search),
    .fifo_valid(fifo_valid), .fifo_word(fifo_word), .valid(valid), .word(rx_words), .marker_hits(marker_hits)
  );

  assign check_msb     = pattern == PATTERN_PRBS || pattern == PATTERN_OUTER || pattern == PATTERN_INNER
                         || pattern == 3'd7;
  assign check_lsb     = pattern == PATTERN_PRBS || pattern == PATTERN_UPPER || pattern == PATTERN_LOWER
                         || pattern == 3'd7;
  assign word_check    = pattern == PATTERN_USER ? 2'd1 : pattern == PATTERN_MARKER ? 2'd2 : 2'd0;
  assign counter_clear = clear || train_clear;
  assign count_enable  = train_busy ? train_count : 1'b1;

  for (genvar l = 0; l < LANES; l++) begin : check
    prbs_chk lane_checker (
      .clk(clk), .rst_n(rst_core_n), .fifo_valid(fifo_valid), .fifo_word(fifo_word[32*l +: 32]), .valid(valid),
      .check_msb(check_msb), .check_lsb(check_lsb),
      .count_enable(count_enable), .clear(counter_clear),
      .word(rx_words[32*l +: 32]), .word_check(word_check), .user_word(user_word),
      .marker_reference(marker_seen[0]), .marker_seen(marker_seen[l]),
      .errors(errors[96*l +: 96]), .balance(balance[72*l +: 72]),
      .word_errors(word_errors[16*l +: 16])
    );
  end

endmodule
