// Constants shared by the byte logic.
package savrel_pkg;

  // TX PATTERNS
  localparam logic [2:0] PATTERN_PRBS   = 3'd0;
  localparam logic [2:0] PATTERN_OUTER  = 3'd1;  // +-3
  localparam logic [2:0] PATTERN_INNER  = 3'd2;  // +-1
  localparam logic [2:0] PATTERN_UPPER  = 3'd3;  // +1, +3
  localparam logic [2:0] PATTERN_LOWER  = 3'd4;  // -3, -1
  localparam logic [2:0] PATTERN_USER   = 3'd5;
  localparam logic [2:0] PATTERN_MARKER = 3'd6;

  // The marker matches at one slip and one pairing only, over the whole marker pattern.
  localparam logic [31:0] MARKER = 32'h5A33_F0CA;

  // PRBS7 seeds 0x7F and 0x0E, here with the oldest bit in bit 0
  localparam logic [6:0] PRBS_STATE_MSB = 7'h7F;
  localparam logic [6:0] PRBS_STATE_LSB = 7'h38;

endpackage
