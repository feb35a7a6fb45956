// gt_model linearity sweep
`timescale 1ps/1fs

module model_sweep;
  localparam real PERIOD_PS = 4000.0;
  localparam int  NFRAME = 48;
  localparam int  WAKE = 32;      // INT_RST cycles after PD release, as the logic holds it
  localparam int  DROP = 17;      // samples the logic drops after INT_RST release

  logic       CLK1 = 1'b0, PD = 1'b1, CALS = 1'b0, CPATH = 1'b0, OSC_EN = 1'b0, INT_RST = 1'b1;
  logic [7:1] CSEL = '0;
  wire  [7:1] Q;
  wire        OSC_DIV;

  gt_model dut (.CLK1, .PD, .CALS, .CPATH, .CSEL, .OSC_EN, .INT_RST, .Q, .OSC_DIV);

  always #(PERIOD_PS / 2) CLK1 = ~CLK1;

  int    from_ps, to_ps, step_ps, settle, frames, fd, count[1:7];
  string out;

  // wait n CLK1 rises, sampling nothing
  task automatic cycles(input int n);
    repeat (n) @(posedge CLK1);
  endtask

  initial begin
    if (!$value$plusargs("from=%d", from_ps)) from_ps = -200;
    if (!$value$plusargs("to=%d", to_ps)) to_ps = 200;
    if (!$value$plusargs("step=%d", step_ps)) step_ps = 1;
    if (!$value$plusargs("settle=%d", settle)) settle = 96;
    if (!$value$plusargs("frames=%d", frames)) frames = 64;
    if (!$value$plusargs("out=%s", out)) out = "model_sweep.txt";
    if (step_ps < 1 || to_ps < from_ps || frames < 1 || settle < 0)
      $fatal(1, "model_sweep: bad sweep %0d..%0d step %0d, %0d frames", from_ps, to_ps, step_ps, frames);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_sweep: cannot open %s", out);
    $fwrite(fd, "# gt_model sweep\n# frames %0d settle %0d\n# skew_ps frame n1 n2 n3 n4 n5 n6 n7\n",
            frames, settle);

    // wake as the logic does it: PD release, INT_RST held, samples dropped
    dut.set_skew_ps(from_ps);
    cycles(4);
    @(negedge CLK1) PD = 1'b0;
    cycles(WAKE);
    @(negedge CLK1) INT_RST = 1'b0;
    cycles(DROP);

    // each skew: settle, then whole frames of sampled codes
    for (int skew = from_ps; skew <= to_ps; skew += step_ps) begin
      @(negedge CLK1) dut.set_skew_ps(skew);
      cycles(settle);
      for (int f = 0; f < frames; f++) begin
        for (int k = 1; k <= 7; k++) count[k] = 0;
        repeat (NFRAME) begin
          @(posedge CLK1);
          for (int k = 1; k <= 7; k++) count[k] += Q[k];
        end
        $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d\n", skew, f,
                count[1], count[2], count[3], count[4], count[5], count[6], count[7]);
      end
      if ((skew - from_ps) % (50 * step_ps) == 0) $display("model_sweep: %0d ps done", skew);
    end
    $fclose(fd);
    $display("model_sweep: done");
    $finish;
  end
endmodule
