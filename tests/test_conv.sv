// gt_conv self-checking bench
`timescale 1ps/1ps

module test_conv;
  localparam int TCK = 4000;
  logic CLK1 = 0, PD = 0;
  logic RST_N;                      // x -> 0 at time 0: the reset edge
  logic [7:1] Q = '0;
  logic CAL_REQ = 0, SEQ_CPATH = 0, SEQ_OSC_EN = 0, DK_REQ = 0;
  logic [7:1] SEQ_CSEL = '0;
  logic [7*16-1:0] DK_IN = '0;
  wire CAL_ACK, DK_ACK, INT_RST, CALS, CPATH, OSC_EN, VALID, FRAME;
  wire [7:1] CSEL;
  wire signed [23:0] WORD;
  wire [8:0] RAW;

  gt_conv dut (.*);

  always #(TCK/2) CLK1 = ~CLK1;

  int fails = 0;
  int rise = 0;                     // CLK1 rises since the last release (PD, RST_N or CAL)
  bit loaded = 0;                   // the d_k in use: nominal 2464, or loaded dval(k)
  int code [0:1023];                // code (0..7) applied before each rise, by rise index
  logic rnd_codes = 0;
  int fixed_code = 5;

  task automatic check(input bit ok, input string what);
    if (!ok) begin fails++; $display("FAIL at %0t ps: %s", $time, what); end
  endtask

  // Q: a thermometer code, changed 1.6 ns after each rise as the flash does.
  always @(posedge CLK1) begin
    rise++;
    #1600;
    code[rise + 1] = rnd_codes ? $urandom_range(0, 7) : fixed_code;
    for (int k = 1; k <= 7; k++) Q[k] = (k <= code[rise + 1]);
  end

  function automatic int dval(input int k);   // unequal d_k loaded by the handshake
    return 2350 + 50 * k;
  endfunction

  // Expected word of the frame whose samples are rises first .. first+47.
  task automatic expect_frame(input int first, output int w, output int r);
    w = 0; r = 0;
    for (int i = first; i < first + 48; i++)
      for (int k = 1; k <= 7; k++) begin
        w += ((k <= code[i]) ? 1 : -1) * (loaded ? dval(k) : 2464);
        r += (k <= code[i]);
      end
  endtask

  // Waits for nwords words after a release and checks their timing and values.
  // Words m0 .. m0+nwords-1 after the release (word m from rises 50+48m .. 97+48m, out at
  // rise 102+48m); m0 = 0 also checks the wake sequence. Outputs are read 10 ps after the
  // falling edge that follows each rise.
  task automatic run_words(input int nwords, input string tag, input int m0 = 0);
    int w, r, f0;
    bit fr;
    while (m0 == 0 && rise < 33) begin
      @(negedge CLK1); #10;
      check(INT_RST === (rise < 32), $sformatf("%s: INT_RST=%b after rise %0d", tag, INT_RST, rise));
      check(VALID === 1'b0, {tag, ": VALID high in the wake sequence"});
    end
    for (int m = m0; m < m0 + nwords; m++) begin
      fr = FRAME;
      while (rise < 101 + 48 * m) begin
        @(negedge CLK1); #10;
        check(VALID === (m > 0) && FRAME === fr, $sformatf("%s: word early at rise %0d", tag, rise));
      end
      @(negedge CLK1); #10;   // rise 102 + 48 m
      f0 = 50 + 48 * m;
      expect_frame(f0, w, r);
      check(VALID === 1'b1 && FRAME === ~fr, $sformatf("%s: no word at rise %0d", tag, rise));
      check(WORD === w && RAW === r,
            $sformatf("%s: word %0d: WORD=%0d RAW=%0d, expected %0d %0d", tag, m, WORD, RAW, w, r));
    end
  endtask

  task automatic load_dk;
    for (int k = 1; k <= 7; k++) DK_IN[16*(k-1) +: 16] = dval(k);
    DK_REQ = 1; wait (DK_ACK === 1'b1);
    rise = 2;                       // the copy restarts the wake: its rise counts as the 2nd
    DK_REQ = 0; wait (DK_ACK === 1'b0);
    loaded = 1;
  endtask

  initial begin
    // Reset: no unknown output.
    RST_N = 0;
    #100;
    check(^{CAL_ACK, DK_ACK, INT_RST, CALS, CSEL, CPATH, OSC_EN, VALID, FRAME, WORD, RAW} !== 1'bx,
          "unknown output in reset");
    @(posedge CLK1); #100 RST_N = 1; rise = 0; loaded = 0;
    run_words(2, "nominal d, code 5");
    check(WORD === 48 * 3 * 2464, "code 5 with nominal d is not 354816");

    // Unequal d_k by the handshake; the load restarts the wake sequence.
    load_dk();
    run_words(1, "loaded d, code 5");
    check(WORD === 343200 && RAW === 240, "code 5 with the loaded d is not 343200, 240");
    rnd_codes = 1;
    run_words(4, "loaded d, random codes", 1);

    // PD pulse in the middle of a frame: the wake restarts, the loaded d_k stay.
    repeat (20) @(posedge CLK1);
    #300 PD = 1;
    #1 check(INT_RST === 1'b1 && VALID === 1'b0 && CALS === 1'b0, "PD: INT_RST low or VALID high");
    #50000 PD = 0; rise = 0;
    run_words(3, "after PD, random codes");

    // Calibration: conversion held, CALS then OSC_EN, OSC_EN falls before CALS.
    SEQ_CSEL = 7'b0000111; SEQ_CPATH = 1;
    @(posedge CLK1); #300 CAL_REQ = 1; SEQ_OSC_EN = 1;   // a sequencer in a hurry
    @(posedge CALS); #10 check(OSC_EN === 0, "CAL: OSC_EN rose with CALS");
    repeat (4) @(negedge CLK1);
    #10 check(CALS === 1 && CAL_ACK === 1 && INT_RST === 1 && VALID === 0 && OSC_EN === 1,
              "CAL: CALS, OSC_EN, INT_RST or VALID wrong");
    check(CSEL === 7'b0000111 && CPATH === 1, "CAL: CSEL or CPATH not passed");
    CAL_REQ = 0;
    fork
      begin @(negedge OSC_EN); #10 check(CALS === 1, "CAL exit: CALS fell with OSC_EN"); end
      begin repeat (6) @(negedge CLK1); end
    join
    SEQ_OSC_EN = 0;
    #10 check(CALS === 0 && OSC_EN === 0 && CSEL === 0 && CPATH === 0, "CAL exit: outputs not idle");
    // The wake after the CAL exit: 32 cycles of INT_RST from the synchronised exit.
    wait (INT_RST === 1'b0);
    check(VALID === 0, "CAL exit: VALID high");

    // RST_N: back to the nominal d_k.
    @(posedge CLK1); #300 RST_N = 0; rnd_codes = 0;
    #1 check(DK_ACK === 0 && INT_RST === 1 && VALID === 0 && WORD === 0, "RST_N: outputs not reset");
    @(posedge CLK1); #100 RST_N = 1; rise = 0; loaded = 0;
    run_words(1, "after RST_N, code 5");
    check(WORD === 354816, "RST_N did not restore the nominal d");

    $display("test_conv failures = %0d", fails);
    if (fails) $fatal(1, "test_conv failed");
    $finish;
  end

  initial begin #5ms; $fatal(1, "test_conv: timeout"); end
endmodule
