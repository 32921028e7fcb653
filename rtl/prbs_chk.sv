// Self-synchronising PRBS7 checker of one lane, with every error charged to the slicer that made it.
module prbs_chk
  import savrel_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              valid,
  input  logic [31:0]       raw,           // {later clk_rx word, earlier clk_rx word}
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

  assign marker_seen = word == MARKER;

  // The word is checked with blocking temporaries inside the clocked block, so that the event
  // simulator evaluates it once an edge and not at every change of its inputs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_1      <= '0;
      history     <= '0;
      mismatch_1  <= '0;
      zero_run_1  <= '0;
      primed      <= '0;
      errors      <= '0;
      balance     <= '0;
      word_errors <= '0;
    end else begin : check
      logic [7:0]  bits [4];
      logic [7:0]  previous [4];
      logic [7:0]  mismatch [4];
      logic [7:0]  zero_run [4];
      logic [7:0]  located [4];
      logic [7:0]  charged [6];
      logic [7:0]  charged_ones [6];
      logic [14:0] window;
      logic [15:0] flags;
      logic [7:0]  group;
      logic [4:0]  up, total;
      logic [16:0] sum;
      logic [12:0] step;
      logic        word_wrong;

      bits[0] = {raw[19:16], raw[3:0]};
      bits[1] = {raw[23:20], raw[7:4]};
      bits[2] = {raw[27:24], raw[11:8]};
      bits[3] = {raw[31:28], raw[15:12]};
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
        charged[3*phase+1] = located[2*phase] & {8{check_msb}};
        charged[3*phase+2] = located[2*phase+1] & previous[2*phase] & {8{check_lsb}};
        charged[3*phase]   = located[2*phase+1] & ~previous[2*phase] & {8{check_lsb}};
        charged_ones[3*phase+1] = charged[3*phase+1] & previous[2*phase];
        charged_ones[3*phase+2] = charged[3*phase+2] & previous[2*phase+1];
        charged_ones[3*phase]   = charged[3*phase] & previous[2*phase+1];
      end

      word_wrong = word_check == 2'd1 ? word != user_word
                 : word_check == 2'd2 ? marker_seen != marker_reference
                 : 1'b0;

      if (valid) begin
        bits_1     <= {bits[3], bits[2], bits[1], bits[0]};
        mismatch_1 <= {mismatch[3], mismatch[2], mismatch[1], mismatch[0]};
        zero_run_1 <= {zero_run[3], zero_run[2], zero_run[1], zero_run[0]};
        history    <= {bits[3][7:1], bits[2][7:1], bits[1][7:1], bits[0][7:1]};
        if (primed != 2'd3) primed <= primed + 2'd1;
      end

      // COUNTERS
      if (clear) begin
        errors      <= '0;
        balance     <= '0;
        word_errors <= '0;
      end else if (valid && count_enable && primed == 2'd3) begin
        for (int slicer = 0; slicer < 6; slicer++) if (charged[slicer] != 8'd0) begin
          group = charged_ones[slicer];
          up    = 5'(group[0]) + 5'(group[1]) + 5'(group[2]) + 5'(group[3])
                + 5'(group[4]) + 5'(group[5]) + 5'(group[6]) + 5'(group[7]);
          group = charged[slicer];
          total = 5'(group[0]) + 5'(group[1]) + 5'(group[2]) + 5'(group[3])
                + 5'(group[4]) + 5'(group[5]) + 5'(group[6]) + 5'(group[7]);
          sum   = {1'b0, errors[16*slicer +: 16]} + 17'(total);
          errors[16*slicer +: 16] <= sum[16] ? 16'hFFFF : sum[15:0];
          step  = {balance[12*slicer+11], balance[12*slicer +: 12]} + 13'(up) + 13'(up) - 13'(total);
          balance[12*slicer +: 12] <= step[12] != step[11] ? {step[12], {11{~step[12]}}} : step[11:0];
        end
        if (word_wrong && word_errors != 16'hFFFF) word_errors <= word_errors + 16'd1;
      end
    end
endmodule
