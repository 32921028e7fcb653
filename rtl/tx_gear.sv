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
  logic                toggle_seen;
  logic                word_seen;
  logic                load;
  logic [LANES*16-1:0] second_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) core_toggle <= 1'b0;
    else        core_toggle <= ~core_toggle;

  // The phase is taken on the falling edge of clk_tx, away from the clk edge, so that no flop
  // samples a clk-domain signal on an edge that it shares with clk. word_seen is high from the
  // falling edge after a new word for one clk_tx period. load takes its complement at every rising
  // edge, which makes it high in the period that ends with the first half of the word, so the wide
  // load enable starts from a rising-edge flop and has a whole clk_tx period.
  always_ff @(negedge clk_tx or negedge rst_tx_n)
    if (!rst_tx_n) begin
      toggle_seen <= 1'b0;
      word_seen   <= 1'b0;
    end else begin
      toggle_seen <= core_toggle;
      word_seen   <= core_toggle ^ toggle_seen;
    end

  always_ff @(posedge clk_tx or negedge rst_tx_n)
    if (!rst_tx_n) load <= 1'b0;
    else           load <= ~word_seen;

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
