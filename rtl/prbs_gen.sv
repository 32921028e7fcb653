// TX word generator of one lane: PRBS7 on each bit plane and the training patterns.
module prbs_gen
  import savrel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  pattern,
  input  logic [31:0] user_word,
  input  logic        marker_slot,  // this word carries the marker
  output logic [31:0] word          // symbol k: MSB in bit k, LSB in bit 16+k, symbol 0 first
);

  logic [6:0] msb_state, lsb_state;   // last seven bits, oldest in bit 0

  // Sixteen more bits of x^7 + x^6 + 1, each the XOR of the bits seven and six places before it.
  // Three vector steps replace a loop of sixteen.
  function automatic logic [22:0] extend(input logic [6:0] state);
    logic [22:0] bits;
    bits[6:0]   = state;
    bits[12:7]  = bits[5:0] ^ bits[6:1];
    bits[18:13] = bits[11:6] ^ bits[12:7];
    bits[22:19] = bits[15:12] ^ bits[16:13];
    return bits;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      msb_state <= PRBS_STATE_MSB;
      lsb_state <= PRBS_STATE_LSB;
      word      <= '0;
    end else begin : generate_word
      logic [22:0] msb_run, lsb_run;
      logic [15:0] msb_bits, lsb_bits;

      msb_run   = extend(msb_state);
      lsb_run   = extend(lsb_state);
      msb_bits  = msb_run[22:7];
      lsb_bits  = lsb_run[22:7];
      msb_state <= msb_run[22:16];
      lsb_state <= lsb_run[22:16];

      case (pattern)
        PATTERN_OUTER:  word <= {msb_bits, msb_bits};
        PATTERN_INNER:  word <= {~msb_bits, msb_bits};
        PATTERN_UPPER:  word <= {lsb_bits, 16'hFFFF};
        PATTERN_LOWER:  word <= {lsb_bits, 16'h0000};
        PATTERN_USER:   word <= user_word;
        PATTERN_MARKER: word <= marker_slot ? MARKER : {lsb_bits, msb_bits};
        default:        word <= {lsb_bits, msb_bits};
      endcase
    end

endmodule
