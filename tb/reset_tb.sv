// Reset test of the test sequencer: outputs after power-up and after a reset in the middle of a test.
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 26;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PERIOD = 1'b0;
  logic        START = 1'b0;
  logic [7:0]  LEVELS = 'x;
  logic [11:0] CONVERSIONS = 'x;
  logic        LEVEL_READY = 1'b0;
  logic        DOUT = 1'bx;
  wire         LEVEL_REQ;
  wire  [7:0]  LEVEL;
  wire         INJ;
  wire         ISTEP;
  wire  [11:0] COUNT;
  wire         COUNT_VALID;
  wire         BUSY;
  wire         DONE;

  test_sequencer dut (
      .CLK(CLK), .RST_N(RST_N), .PERIOD(PERIOD), .START(START), .LEVELS(LEVELS),
      .CONVERSIONS(CONVERSIONS), .LEVEL_REQ(LEVEL_REQ), .LEVEL(LEVEL), .LEVEL_READY(LEVEL_READY),
      .INJ(INJ), .ISTEP(ISTEP), .DOUT(DOUT), .COUNT(COUNT), .COUNT_VALID(COUNT_VALID), .BUSY(BUSY),
      .DONE(DONE)
  );

  wire [OUTPUT_BITS-1:0] outputs = {LEVEL_REQ, LEVEL, INJ, ISTEP, COUNT, COUNT_VALID, BUSY, DONE};

  int unknown_outputs = 0;
  int high_outputs = 0;

  task automatic check(input string moment);
    int unknown, high;
    unknown = 0;
    high = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
      if (outputs[i] === 1'b1) high++;
    end
    $display("%s: outputs %b, %0d unknown, %0d high", moment, outputs, unknown, high);
    unknown_outputs += unknown;
    high_outputs += high;
  endtask

  always begin
    #10 CLK = 1'b0;
    #10 CLK = 1'b1;
  end

  always @(posedge CLK) PERIOD <= $time % 1000 == 0;

  // a tester that answers every request after 150 ns
  always @(LEVEL_REQ) LEVEL_READY <= #150 LEVEL_REQ;

  initial begin
    // power-up: DOUT, LEVELS and CONVERSIONS unknown, the bus running
    #2017.3 check("power-up reset");
    RST_N = 1'b1;
    repeat (5) @(posedge CLK);
    #1 check("5 cycles after release");

    // a reset while the channel is injecting
    LEVELS = 8'd2;
    CONVERSIONS = 12'd6;
    DOUT = 1'b1;
    START = 1'b1;
    wait (ISTEP === 1'b1);
    #237.9 $display("before the second reset: outputs %b", outputs);
    RST_N = 1'b0;
    #0.1 check("reset during a test");
    START = 1'b0;
    DOUT = 1'bx;
    #1500 RST_N = 1'b1;
    repeat (5) @(posedge CLK);
    #1 check("5 cycles after the second release");

    $display("high_outputs = %0d", high_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // no figure on a time-out, so the run fails
  initial begin
    #100000 $display("time-out: ISTEP never rose");
    $finish;
  end

endmodule
