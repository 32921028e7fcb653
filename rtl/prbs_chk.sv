// Self-synchronising PRBS7 checker of one lane, with every error charged to the slicer that made it.
module prbs_chk
  import savrel_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              fifo_valid,    // a word is read this cycle, valid follows it
  input  logic [31:0]       fifo_word,     // {later clk_rx word, earlier clk_rx word}
  input  logic              valid,
  input  logic              check_msb,
  input  logic              check_lsb,
  input  logic              count_enable,
  input  logic              clear,
  input  logic [31:0]       word,          // aligned word
  input  logic [1:0]        word_check,    // 0 none, 1 user word, 2 marker flags
  input  logic [31:0]       user_word,
  input  logic              marker_reference,
  output logic              marker_seen,
  output logic [95:0]       errors,        // slicer s in [16s +: 16]
  output logic [71:0]       balance,       // slicer s in [12s +: 12], false ones minus false zeros
  output logic [15:0]       word_errors
);
  // STREAMS: 0 even MSB, 1 even LSB, 2 odd MSB, 3 odd LSB, oldest bit first
  logic [31:0] bits_1, mismatch_1, zero_run_1;  // previous word, stream n in [8n +: 8]
  logic [27:0] history;
  logic [1:0]  primed;

  // LOCATED ERRORS, one word per slicer
  logic [23:0] charged_count;   // slicer s in [4s +: 4]
  logic [29:0] charged_sign;    // slicer s in [5s +: 5], false ones minus false zeros
  logic        primed_word;

  assign marker_seen = word == MARKER;

  // The checker runs one cycle ahead of valid on the FIFO's output word, and its per-slicer counts
  // are registered, so the counters take each word in the same cycle as a checker on rx_gear's
  // registered copy would. The word is checked with blocking temporaries inside the clocked block,
  // so that the event simulator evaluates it once an edge and not at every change of its inputs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_1        <= '0;
      history       <= '0;
      mismatch_1    <= '0;
      zero_run_1    <= '0;
      primed        <= '0;
      primed_word   <= 1'b0;
      charged_count <= '0;
      charged_sign  <= '0;
    end else begin : locate
      logic [7:0]  bits [4];
      logic [7:0]  previous [4];
      logic [7:0]  mismatch [4];
      logic [7:0]  zero_run [4];
      logic [7:0]  located [4];
      logic [7:0]  charged [6];
      logic [7:0]  charged_ones [6];
      logic [14:0] window;
      logic [15:0] flags;
      logic [4:0]  total, biased;
      logic        not_zero;

      bits[0] = {fifo_word[19:16], fifo_word[3:0]};
      bits[1] = {fifo_word[23:20], fifo_word[7:4]};
      bits[2] = {fifo_word[27:24], fifo_word[11:8]};
      bits[3] = {fifo_word[31:28], fifo_word[15:12]};
      {previous[3], previous[2], previous[1], previous[0]} = bits_1;

      // Every phase is checked on its own: PRBS7 decimated by two is the same m-sequence, so the
      // recurrence holds whatever the word alignment and the odd/even pairing. A wrong bit fails
      // the recurrence at its own place and six and seven bits later, so a bit of the previous
      // word is taken as wrong only where all three fail. This keeps the errors of one slicer
      // from being charged to the slicer that decided the later symbols.
      for (int stream = 0; stream < 4; stream++) begin
        window = {bits[stream], history[7*stream +: 7]};
        mismatch[stream] = window[14:7] ^ window[8:1] ^ window[7:0];
        zero_run[stream] = ~(window[14:7] | window[13:6] | window[12:5] | window[11:4]
                             | window[10:3] | window[9:2] | window[8:1]);
        flags = {mismatch[stream], mismatch_1[8*stream +: 8]};
        located[stream] = (flags[7:0] & flags[13:6] & flags[14:7]) | zero_run_1[8*stream +: 8];
      end

      // charge to slicers
      for (int phase = 0; phase < 2; phase++) begin
        charged[3*phase+1] = located[2*phase];
        charged[3*phase+2] = located[2*phase+1] & previous[2*phase];
        charged[3*phase]   = located[2*phase+1] & ~previous[2*phase];
        charged_ones[3*phase+1] = charged[3*phase+1] & previous[2*phase];
        charged_ones[3*phase+2] = charged[3*phase+2] & previous[2*phase+1];
        charged_ones[3*phase]   = charged[3*phase] & previous[2*phase+1];
      end

      // The balance step (false ones minus false zeros) is taken as one count of 16 bits, the false
      // ones and the bits that are not false zeros, less 8, which saves a subtraction in this clock.
      for (int slicer = 0; slicer < 6; slicer++) begin
        total  = '0;
        biased = '0;
        for (int b = 0; b < 8; b++) begin
          not_zero = !charged[slicer][b] || charged_ones[slicer][b];
          total    = total + 5'(charged[slicer][b]);
          biased   = biased + 5'(charged_ones[slicer][b]) + 5'(not_zero);
        end
        charged_count[4*slicer +: 4] <= 4'(total);
        charged_sign[5*slicer +: 5]  <= biased - 5'd8;
      end
      primed_word <= primed == 2'd3;

      if (fifo_valid) begin
        bits_1     <= {bits[3], bits[2], bits[1], bits[0]};
        mismatch_1 <= {mismatch[3], mismatch[2], mismatch[1], mismatch[0]};
        zero_run_1 <= {zero_run[3], zero_run[2], zero_run[1], zero_run[0]};
        history    <= {bits[3][7:1], bits[2][7:1], bits[1][7:1], bits[0][7:1]};
        if (primed != 2'd3) primed <= primed + 2'd1;
      end
    end

  // COUNTERS
  // A slicer whose plane is not under test keeps its counts. The plane select comes from the
  // pattern behind the busy select, so it is applied as an enable after the adders.
  logic [5:0] slicer_counts;

  always_comb
    for (int slicer = 0; slicer < 6; slicer++)
      slicer_counts[slicer] = valid && count_enable && primed_word
                              && (slicer == 1 || slicer == 4 ? check_msb : check_lsb);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors  <= '0;
      balance <= '0;
    end else begin : count
      logic [16:0] sum;
      logic [12:0] step;

      for (int slicer = 0; slicer < 6; slicer++) begin
        sum  = {1'b0, errors[16*slicer +: 16]} + 17'(charged_count[4*slicer +: 4]);
        step = {balance[12*slicer+11], balance[12*slicer +: 12]}
             + {{8{charged_sign[5*slicer+4]}}, charged_sign[5*slicer +: 5]};
        if (clear) begin
          errors[16*slicer +: 16]  <= '0;
          balance[12*slicer +: 12] <= '0;
        end else if (slicer_counts[slicer]) begin
          errors[16*slicer +: 16]  <= sum[16] ? 16'hFFFF : sum[15:0];
          balance[12*slicer +: 12] <= step[12] != step[11] ? {step[12], {11{~step[12]}}} : step[11:0];
        end
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_errors <= '0;
    end else if (clear) begin
      word_errors <= '0;
    end else if (valid && count_enable && primed_word) begin : compare
      logic word_wrong;
      word_wrong = word_check == 2'd1 ? word != user_word
                 : word_check == 2'd2 ? marker_seen != marker_reference
                 : 1'b0;
      if (word_wrong && word_errors != 16'hFFFF) word_errors <= word_errors + 16'd1;
    end
endmodule
