// gigtick logic reset test
`timescale 1ps/1ps

module test_logic_reset;
  logic CLK1 = 1'b0, REFCLK = 1'b0, RST_N, PD = 1'b0, CAL_START = 1'b0, OSC_DIV = 1'b0;
  logic [7:1] Q;
  wire  CAL_DONE, VALID, FRAME, CALS, CPATH, OSC_EN, INT_RST;
  wire  signed [23:0] WORD;
  wire  [8:0] RAW;
  wire  [7:1] CSEL;

  gigtick_logic dut (.*);

  always #2000 CLK1 = ~CLK1;
  initial begin
    #1234;
    forever #5000 REFCLK = ~REFCLK;
  end

  // every output bit, in one vector
  wire [50:0] outputs = {CAL_DONE, WORD, RAW, VALID, FRAME, CALS, CSEL, CPATH, OSC_EN, INT_RST};

  // Count each output bit that is ever x or z once RST_N has been asserted.
  logic [50:0] unknown = '0;
  bit          armed = 1'b0;

  task automatic look(input string when);
    logic [50:0] now;
    for (int i = 0; i < 51; i++) now[i] = (outputs[i] === 1'bx || outputs[i] === 1'bz);
    if (now & ~unknown) $display("test_logic_reset: unknown outputs %b %s", now, when);
    unknown |= now;
  endtask

  always @(outputs) if (armed) begin
    #0;
    look("on a change");
  end

  initial begin
    // Q is unknown until the analog core has run a cycle
    Q = 'x;
    #10;
    $display("test_logic_reset: RST_N asserted with no clock edge yet");
    RST_N = 1'b0;
    #1;
    armed = 1'b1;
    look("in reset, before any clock edge");
    repeat (8) @(posedge CLK1);
    look("in reset, clocks running");

    $display("test_logic_reset: RST_N released");
    #300 RST_N = 1'b1;
    repeat (4) @(posedge CLK1);
    Q = 7'b0001111;
    repeat (200) begin
      @(negedge CLK1);
      #10 look("after release");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
