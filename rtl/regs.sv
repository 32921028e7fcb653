// Register block of the byte logic.
module regs #(parameter int LANES = 8) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [7:0]            reg_addr,
  input  logic                  reg_write,
  input  logic [31:0]           reg_wdata,
  output logic [31:0]           reg_rdata,

  // CONTROL AND CODES
  output logic                  start,
  output logic                  resume,         // with start: begin from the stored codes
  output logic                  channel,        // 0 long, 1 short
  output logic [2:0]            pattern,
  output logic                  clear,
  output logic [2:0]            slew_code,
  output logic [2:0]            lowest_slew,
  output logic [2:0]            boost_code,
  output logic [2:0]            trim_code,
  output logic [3:0]            duty_code,
  output logic [6:0]            delay_code,
  output logic [LANES*36-1:0]   thresholds,
  output logic [LANES*8-1:0]    align,          // lane l: [3:0] slip, [5:4] pairing, [7:6] word delay
  output logic [15:0]           settle,
  output logic [15:0]           dwell,
  output logic [31:0]           user_word,
  output logic [LANES-1:0]      lane_enable,
  output logic [8*16-1:0]       timeouts,

  // TRAINING
  input  logic                  busy,
  input  logic                  done,
  input  logic [7:0]            timed_out,
  input  logic                  resume_fallback,
  input  logic [3:0]            step,
  input  logic [LANES-1:0]      threshold_fallback,
  input  logic [LANES-1:0]      align_fallback,
  input  logic [31:0]           train_clocks,
  input  logic [8*16-1:0]       step_clocks,
  input  logic                  commit_trim,
  input  logic                  commit_duty,
  input  logic                  commit_delay,
  input  logic                  commit_slew,
  input  logic [LANES-1:0]      commit_thresholds,
  input  logic [LANES-1:0]      commit_align,
  input  logic [2:0]            train_trim,
  input  logic [3:0]            train_duty,
  input  logic [2:0]            train_slew,
  input  logic [6:0]            train_delay,
  input  logic [LANES*36-1:0]   train_thresholds,
  input  logic [LANES*8-1:0]    train_align,

  // CHECKERS
  input  logic                  count_word,
  input  logic [LANES*96-1:0]   errors,         // lane l, slicer s: [(6l+s)*16 +: 16]
  input  logic [LANES*16-1:0]   word_errors,
  input  logic [LANES*32-1:0]   rx_words
);

  // steps 8 down to 1
  localparam logic [8*16-1:0] TIMEOUT_DEFAULTS = {16'd512, 16'd1024, 16'd2048, 16'd5120, 16'd2048,
                                                  16'd2048, 16'd128, 16'd512};

  // CHANNEL SETS
  logic [10:0]          channel_long, channel_short;
  logic [6:0]           delay_long, delay_short;
  logic [LANES*36-1:0]  thresholds_long, thresholds_short;

  logic [31:0]          words;
  logic [LANES*32-1:0]  captured;
  logic                 write_control;
  logic [17:0]          threshold_write;

  // BUS REGISTER
  // Writes other than CONTROL land one clock later and reads return one clock later, so that the
  // decode starts from a register and not from the bus's input budget.
  logic                 bus_write;
  logic [7:0]           bus_addr;
  logic [31:0]          bus_wdata;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bus_write <= 1'b0;
      bus_addr  <= '0;
      bus_wdata <= '0;
    end else begin
      bus_write <= reg_write && reg_addr != 8'h00;
      bus_addr  <= reg_addr;
      bus_wdata <= reg_wdata;
    end

  assign write_control   = reg_write && reg_addr == 8'h00;
  assign threshold_write = {bus_wdata[21:16], bus_wdata[13:8], bus_wdata[5:0]};
  assign slew_code       = channel ? channel_short[2:0] : channel_long[2:0];
  assign lowest_slew     = channel ? channel_short[6:4] : channel_long[6:4];
  assign boost_code      = channel ? channel_short[10:8] : channel_long[10:8];
  assign delay_code      = channel ? delay_short : delay_long;
  assign thresholds      = channel ? thresholds_short : thresholds_long;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b0;
      resume        <= 1'b0;
      clear         <= 1'b0;
      channel       <= 1'b0;
      pattern       <= 3'd0;
      channel_long  <= 11'h400;
      channel_short <= 11'h400;
      trim_code     <= 3'd4;
      duty_code     <= 4'd8;
      delay_long    <= 7'd64;
      delay_short   <= 7'd64;
      settle        <= 16'd26;
      dwell         <= 16'd16;
      user_word     <= '0;
      lane_enable   <= '1;
      timeouts      <= TIMEOUT_DEFAULTS;
      for (int n = 0; n < LANES * 2; n++) begin
        thresholds_long[18*n +: 18]  <= {6'd57, 6'd32, 6'd7};
        thresholds_short[18*n +: 18] <= {6'd57, 6'd32, 6'd7};
      end
      align         <= '0;
    end else begin
      start  <= write_control && reg_wdata[0] && !busy;
      resume <= write_control && reg_wdata[0] && reg_wdata[2] && !busy;
      clear  <= write_control && reg_wdata[8];

      // The channel is held while training runs, so that its commits land in one set.
      if (write_control && !busy) channel <= reg_wdata[1];
      if (write_control)          pattern <= reg_wdata[6:4];

      if (bus_write)
        case (bus_addr)
          8'h04: channel_long       <= {bus_wdata[10:8], 1'b0, bus_wdata[6:4], 1'b0, bus_wdata[2:0]};
          8'h05: channel_short      <= {bus_wdata[10:8], 1'b0, bus_wdata[6:4], 1'b0, bus_wdata[2:0]};
          8'h06: trim_code          <= bus_wdata[2:0];
          8'h07: if (channel) delay_short <= bus_wdata[6:0];
                 else         delay_long  <= bus_wdata[6:0];
          8'h08: settle             <= bus_wdata[15:0];
          8'h09: dwell              <= bus_wdata[15:0];
          8'h0A: user_word          <= bus_wdata;
          8'h0C: lane_enable        <= bus_wdata[LANES-1:0];
          8'h0D: duty_code          <= bus_wdata[3:0];
          default: ;
        endcase

      if (bus_write && bus_addr[7:3] == 5'b0001_0)
        timeouts[16*bus_addr[2:0] +: 16] <= bus_wdata[15:0];
      if (bus_write && bus_addr[7:4] == 4'h2 && bus_addr[3:1] < LANES) begin
        if (channel) thresholds_short[18*bus_addr[3:0] +: 18] <= threshold_write;
        else         thresholds_long[18*bus_addr[3:0] +: 18]  <= threshold_write;
      end
      if (bus_write && bus_addr[7:3] == 5'b0011_0 && bus_addr[2:0] < LANES)
        align[8*bus_addr[2:0] +: 8] <= {bus_wdata[9:8], bus_wdata[5:0]};

      // trained codes
      if (commit_trim)  trim_code  <= train_trim;
      if (commit_duty)  duty_code  <= train_duty;
      if (commit_delay && !channel) delay_long  <= train_delay;
      if (commit_delay && channel)  delay_short <= train_delay;
      if (commit_slew && !channel)  channel_long[2:0]  <= train_slew;
      if (commit_slew && channel)   channel_short[2:0] <= train_slew;
      if (commit_thresholds != '0 || commit_align != '0)
        for (int l = 0; l < LANES; l++) begin
          if (commit_thresholds[l] && !channel) thresholds_long[36*l +: 36]  <= train_thresholds[36*l +: 36];
          if (commit_thresholds[l] && channel)  thresholds_short[36*l +: 36] <= train_thresholds[36*l +: 36];
          if (commit_align[l])                  align[8*l +: 8]              <= train_align[8*l +: 8];
        end
    end

  // WORD COUNT AND CAPTURE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      words    <= '0;
      captured <= '0;
    end else begin
      if (clear)                           words <= '0;
      else if (count_word && ~&words)      words <= words + 32'd1;
      if (write_control && reg_wdata[9])   captured <= rx_words;
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      casez (bus_addr)
        8'h00: reg_rdata <= {25'd0, pattern, 2'd0, channel, 1'b0};
        8'h01: reg_rdata <= {16'd0, step, 1'b0, resume_fallback, timed_out, done, busy};
        8'h02: reg_rdata <= {16'd0, 8'(align_fallback), 8'(threshold_fallback)};
        8'h03: reg_rdata <= train_clocks;
        8'h04: reg_rdata <= {21'd0, channel_long};
        8'h05: reg_rdata <= {21'd0, channel_short};
        8'h06: reg_rdata <= {29'd0, trim_code};
        8'h07: reg_rdata <= {25'd0, delay_code};
        8'h08: reg_rdata <= {16'd0, settle};
        8'h09: reg_rdata <= {16'd0, dwell};
        8'h0A: reg_rdata <= user_word;
        8'h0B: reg_rdata <= words;
        8'h0C: reg_rdata <= {24'd0, 8'(lane_enable)};
        8'h0D: reg_rdata <= {28'd0, duty_code};
        8'b0001_0???: reg_rdata <= {16'd0, timeouts[16*bus_addr[2:0] +: 16]};
        8'b0001_1???: reg_rdata <= {16'd0, step_clocks[16*bus_addr[2:0] +: 16]};
        8'b0010_????:
          if (bus_addr[3:1] < LANES)
            reg_rdata <= {10'd0, thresholds[18*bus_addr[3:0]+12 +: 6], 2'd0,
                          thresholds[18*bus_addr[3:0]+6 +: 6], 2'd0, thresholds[18*bus_addr[3:0] +: 6]};
        8'b0011_0???:
          if (bus_addr[2:0] < LANES)
            reg_rdata <= {22'd0, align[8*bus_addr[2:0]+6 +: 2], 2'd0, align[8*bus_addr[2:0] +: 6]};
        8'b0011_1???:
          if (bus_addr[2:0] < LANES) reg_rdata <= captured[32*bus_addr[2:0] +: 32];
        8'b01??_????:
          if (bus_addr[5:3] < LANES && bus_addr[2:0] < 3'd6)
            reg_rdata <= {16'd0, errors[16*(6*bus_addr[5:3] + bus_addr[2:0]) +: 16]};
          else if (bus_addr[5:3] < LANES && bus_addr[2:0] == 3'd6)
            reg_rdata <= {16'd0, word_errors[16*bus_addr[5:3] +: 16]};
        default: ;
      endcase
    end

endmodule
