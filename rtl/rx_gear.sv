// RX gearbox of the byte: demux words to aligned core words through a Gray-pointer FIFO.
module rx_gear
  import savrel_pkg::*;
#(parameter int LANES = 8) (
  input  logic                  clk_rx,
  input  logic                  rst_rx_n,
  input  logic [LANES*16-1:0]   rx_data,      // lane l: [16l+n] = demux pin q n
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [LANES*4-1:0]    slip,
  input  logic [LANES*2-1:0]    pairing,      // 0 same word, 1 odd lags, 2 odd leads
  input  logic [LANES*2-1:0]    word_delay,
  input  logic                  search,       // look for the marker at every slip
  output logic                  fifo_valid,   // fifo_word is read this cycle, valid follows it
  output logic [LANES*32-1:0]   fifo_word,    // lane l: {later clk_rx word, earlier clk_rx word}
  output logic                  valid,
  output logic [LANES*32-1:0]   word,         // aligned word, symbol k: MSB in bit k, LSB in bit 16+k
  output logic [LANES*16-1:0]   marker_hits   // lane l, slip s: the marker is in the window at slip s
);

  localparam int DEPTH = 8;

  logic [3:0] read_bin, read_gray;

  // WRITE SIDE, clk_rx
  logic [LANES*32-1:0] memory [DEPTH];
  logic [LANES*16-1:0] first_word;
  logic [LANES*32-1:0] pair_word;
  logic                second;
  logic [3:0]          write_bin, write_gray;
  logic [3:0]          read_gray_rx1, read_gray_rx2;
  logic [3:0]          write_next, write_bin_next;
  logic                full, full_next;
  logic [DEPTH-1:0]    write_row;         // storage row written in this clk_rx cycle

  always_comb
    for (int l = 0; l < LANES; l++)
      pair_word[32*l +: 32] = {rx_data[16*l +: 16], first_word[16*l +: 16]};

  // full and the row enables are registered from the pointers' next values, so the storage's write
  // enables start at a flop. The synchronised read pointer is then a clock older, which can only
  // make the FIFO look fuller.
  assign write_bin_next = second && !full ? write_bin + 4'd1 : write_bin;
  assign write_next     = write_bin_next ^ (write_bin_next >> 1);
  assign full_next      = write_next == {~read_gray_rx2[3:2], read_gray_rx2[1:0]};

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      second        <= 1'b0;
      first_word    <= '0;
      write_bin     <= '0;
      write_gray    <= '0;
      read_gray_rx1 <= '0;
      read_gray_rx2 <= '0;
      full          <= 1'b0;
      write_row     <= '0;
    end else begin
      second        <= ~second;
      read_gray_rx1 <= read_gray;
      read_gray_rx2 <= read_gray_rx1;
      full          <= full_next;
      for (int row = 0; row < DEPTH; row++)
        write_row[row] <= !second && !full_next && write_bin_next[2:0] == row;
      if (!second) begin
        first_word <= rx_data;
      end else if (!full) begin
        write_bin  <= write_bin + 4'd1;
        write_gray <= (write_bin + 4'd1) ^ ((write_bin + 4'd1) >> 1);
      end
    end

  always_ff @(posedge clk_rx)
    for (int row = 0; row < DEPTH; row++)
      if (write_row[row]) memory[row] <= pair_word;

  // READ SIDE, clk
  logic [3:0]          write_gray_1, write_gray_2, write_level_bin;
  logic [3:0]          level;
  logic                started, empty, read;

  assign write_level_bin = write_gray_2 ^ (write_gray_2 >> 1) ^ (write_gray_2 >> 2) ^ (write_gray_2 >> 3);
  assign level = write_level_bin - read_bin;
  assign empty = read_gray == write_gray_2;
  assign read  = started && !empty;

  // Reading starts at three words so that the strobe phase can move either way without a slip.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_gray_1 <= '0;
      write_gray_2 <= '0;
      read_bin     <= '0;
      read_gray    <= '0;
      started      <= 1'b0;
      fifo_valid   <= 1'b0;
      valid        <= 1'b0;
    end else begin
      write_gray_1 <= write_gray;
      write_gray_2 <= write_gray_1;
      if (level >= 4'd3) started <= 1'b1;
      fifo_valid <= read;
      valid      <= fifo_valid;
      if (read) begin
        read_bin  <= read_bin + 4'd1;
        read_gray <= (read_bin + 4'd1) ^ ((read_bin + 4'd1) >> 1);
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    fifo_word <= '0;
    else if (read) fifo_word <= memory[read_bin[2:0]];

  // PAIRING AND SLIP, per lane
  // even MSB, even LSB, odd MSB and odd LSB bytes, oldest bit first
  function automatic logic [31:0] planes(input logic [31:0] pair);
    return {pair[19:16], pair[3:0], pair[23:20], pair[7:4],
            pair[27:24], pair[11:8], pair[31:28], pair[15:12]};
  endfunction

  // bit k to bit 2k
  function automatic logic [31:0] spread(input logic [15:0] half);
    logic [31:0] bits;
    bits = {16'd0, half};
    bits = (bits | (bits << 8)) & 32'h00FF_00FF;
    bits = (bits | (bits << 4)) & 32'h0F0F_0F0F;
    bits = (bits | (bits << 2)) & 32'h3333_3333;
    bits = (bits | (bits << 1)) & 32'h5555_5555;
    return bits;
  endfunction

  for (genvar l = 0; l < LANES; l++) begin : lane
    logic [31:0] past_1, past_2;   // the two words before
    logic [95:0] delayed;          // aligned words one to three words back

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        past_1                 <= '0;
        past_2                 <= '0;
        delayed                <= '0;
        word[32*l +: 32]       <= '0;
        marker_hits[16*l +: 16] <= '0;
      end else if (fifo_valid) begin : align_word
        logic [31:0] current, previous, oldest;
        logic [23:0] even_msb, even_lsb, odd_msb, odd_lsb;
        logic [31:0] stream_msb, stream_lsb, aligned;
        logic [4:0]  even_offset, odd_offset;

        current  = planes(fifo_word[32*l +: 32]);
        previous = planes(past_1);
        oldest   = planes(past_2);
        even_msb = {current[31:24], previous[31:24], oldest[31:24]};
        even_lsb = {current[23:16], previous[23:16], oldest[23:16]};
        odd_msb  = {current[15:8], previous[15:8], oldest[15:8]};
        odd_lsb  = {current[7:0], previous[7:0], oldest[7:0]};

        // A lagging odd phase is met by delaying the even symbols by one clk_rx word.
        even_offset = pairing[2*l +: 2] == 2'd1 ? 5'd4 : 5'd8;
        odd_offset  = pairing[2*l +: 2] == 2'd2 ? 5'd4 : 5'd8;
        stream_msb = spread(16'(even_msb >> even_offset)) | (spread(16'(odd_msb >> odd_offset)) << 1);
        stream_lsb = spread(16'(even_lsb >> even_offset)) | (spread(16'(odd_lsb >> odd_offset)) << 1);
        aligned    = {16'(stream_lsb >> slip[4*l +: 4]), 16'(stream_msb >> slip[4*l +: 4])};

        if (search)
          for (int s = 0; s < 16; s++)
            marker_hits[16*l + s] <= {stream_lsb[s +: 16], stream_msb[s +: 16]} == MARKER;
        else
          marker_hits[16*l +: 16] <= '0;

        case (word_delay[2*l +: 2])
          2'd0:    word[32*l +: 32] <= aligned;
          2'd1:    word[32*l +: 32] <= delayed[31:0];
          2'd2:    word[32*l +: 32] <= delayed[63:32];
          default: word[32*l +: 32] <= delayed[95:64];
        endcase
        delayed <= {delayed[63:0], aligned};
        past_1  <= fifo_word[32*l +: 32];
        past_2  <= past_1;
      end
  end

endmodule
