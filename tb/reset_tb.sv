// Reset test of the byte logic: no output bit may be x or z once reset has been asserted.
`timescale 1ps/1ps

module reset_tb;

  localparam int LANES = 8;
  localparam int SEED  = 20261;

  logic                 clk = 1'b0, clk_tx = 1'b0, clk_rx = 1'b0, rst_n = 1'b0;
  logic [LANES*16-1:0]  tx_data, rx_data = '0;
  logic [2:0]           slew_code, boost_code, trim_code;
  logic [3:0]           duty_code;
  logic [6:0]           delay_code;
  logic [LANES*36-1:0]  thr_code;
  logic                 zq_hi = 1'b0, dhi = 1'b0;
  logic [7:0]           reg_addr = '0;
  logic                 reg_write = 1'b0;
  logic [31:0]          reg_wdata = '0, reg_rdata;
  logic                 train_busy, train_done;
  int                   seed = SEED;
  int                   passed = 0, failed = 0;

  savrel_byte #(.LANES(LANES)) dut (.*);

  // CLOCKS
  always #4000 clk = ~clk;
  always #2000 clk_tx = ~clk_tx;
  initial begin
    #1300;
    forever #2000 clk_rx = ~clk_rx;
  end

  // RANDOM INPUTS
  always @(posedge clk_rx)
    for (int n = 0; n < LANES / 2; n++) rx_data[32*n +: 32] <= $urandom(seed);

  always @(posedge clk) zq_hi <= $urandom(seed) % 2;
  always @(posedge clk) dhi <= $urandom(seed) % 2;

  // CHECKS
  task automatic check(input string name, input logic known);
    if (known) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 10) $display("%0t ps: %s has an x or z bit", $time, name);
    end
  endtask

  always @(negedge clk) begin
    check("tx_data", !$isunknown(tx_data));
    check("codes", !$isunknown({slew_code, boost_code, trim_code, duty_code, delay_code, thr_code}));
    check("reg_rdata", !$isunknown(reg_rdata));
    check("train", !$isunknown({train_busy, train_done}));
  end

  always @(negedge clk_tx) check("tx_data", !$isunknown(tx_data));

  // REGISTER ACCESS
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    repeat (10) @(posedge clk);
    #1700 rst_n = 1'b1;

    // short waits and time-outs so that every step runs within the test
    write_register(8'h08, 32'd2);
    write_register(8'h09, 32'd2);
    for (int step = 0; step < 8; step++) write_register(8'h10 + 8'(step), 32'd60);
    write_register(8'h00, 32'h1);
    repeat (600) @(posedge clk);

    // a resume from the codes just stored
    write_register(8'h00, 32'h5);
    repeat (600) @(posedge clk);

    // random register traffic, starts included
    repeat (1500) begin
      @(negedge clk);
      reg_addr  = 8'($urandom(seed));
      reg_wdata = $urandom(seed);
      reg_write = $urandom(seed) % 8 == 0;
    end
    reg_write = 1'b0;

    // reset again, off every clock edge
    #2300 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #900 rst_n = 1'b1;
    repeat (300) @(posedge clk);

    if (failed != 0) $fatal(1, "%0d passed, %0d failed", passed, failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
