// TX gearbox of the byte: one 32-bit core word to two 16-bit words at 250 MHz.
module tx_gear #(parameter int LANES = 8) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [LANES*32-1:0]   words,
  input  logic                  clk_tx,
  input  logic                  rst_tx_n,
  output logic [LANES*16-1:0]   tx_data   // lane l: [16l+k] MSB of slot k, [16l+8+k] LSB of slot k
);

  logic                core_toggle;
  logic                toggle_seen, toggle_last;
  logic                load;
  logic [LANES*16-1:0] second_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) core_toggle <= 1'b0;
    else        core_toggle <= ~core_toggle;

  // toggle_seen takes core_toggle at every rising edge of clk_tx. At the edge that it shares with
  // clk it keeps the old value, which the hold check at that edge covers, so a new word is seen
  // one clk_tx period after clk launches it. load is set in the period after that and takes the
  // first half of the next word at the end of it, a whole clk_tx period after clk launches that
  // word, and every flop of this crossing has a whole period.
  always_ff @(posedge clk_tx or negedge rst_tx_n)
    if (!rst_tx_n) begin
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      load        <= 1'b0;
    end else begin
      toggle_seen <= core_toggle;
      toggle_last <= toggle_seen;
      load        <= toggle_seen ^ toggle_last;
    end

  always_ff @(posedge clk_tx or negedge rst_tx_n)
    if (!rst_tx_n) begin
      tx_data     <= '0;
      second_half <= '0;
    end else if (load) begin
      for (int l = 0; l < LANES; l++) begin
        tx_data[16*l +: 16]     <= {words[32*l+16 +: 8], words[32*l +: 8]};
        second_half[16*l +: 16] <= {words[32*l+24 +: 8], words[32*l+8 +: 8]};
      end
    end else begin
      tx_data <= second_half;
    end

endmodule
