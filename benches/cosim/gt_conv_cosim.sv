// gt_conv co-simulation top
`timescale 1ps/1ps

// Ports are the d_cosim vectors, most significant bit first. INT_RST leaves inverted because
// d_cosim outputs start at 0: the operating point then sees INT_RST = 1, the reset state.
module gt_conv_cosim #(
  parameter int WAKE_HOLD = 30
) (
  input  logic       CLK1,
  input  logic       PD,
  input  logic [7:1] Q,
  output logic       INT_RST_N,
  output logic       CALS,
  output logic [7:1] CSEL,
  output logic       CPATH,
  output logic       OSC_EN
);
  logic              RST_N;
  logic              DK_REQ = 1'b0;
  logic [7*16-1:0]   DK_IN = '0;
  wire               DK_ACK, CAL_ACK, VALID, FRAME, INT_RST;
  wire signed [23:0] WORD;
  wire [8:0]         RAW;

  gt_conv #(.WAKE_HOLD(WAKE_HOLD)) dut (
    .CLK1, .RST_N, .PD, .Q,
    .CAL_REQ(1'b0), .CAL_ACK, .SEQ_CSEL(7'b0), .SEQ_CPATH(1'b0), .SEQ_OSC_EN(1'b0),
    .DK_REQ, .DK_IN, .DK_ACK,
    .INT_RST, .CALS, .CSEL, .CPATH, .OSC_EN,
    .VALID, .FRAME, .WORD, .RAW
  );
  assign INT_RST_N = ~INT_RST;

  int    fd, ndk, v;
  string fname;

  initial begin
    RST_N = 1'b0;                       // x -> 0: the reset edge at time 0
    if (!$value$plusargs("frames:%s", fname)) fname = "gt_frames.txt";
    fd = $fopen(fname, "w");
    if (fd == 0) $fatal(1, "gt_conv_cosim: cannot open the frame file %s", fname);
    ndk = 0;
    for (int k = 1; k <= 7; k++)
      if ($value$plusargs($sformatf("dk%0d:%%d", k), v)) begin
        if (v < 1 || v > 65535) $fatal(1, "gt_conv_cosim: +dk%0d:%0d out of 1..65535", k, v);
        DK_IN[16*(k-1) +: 16] = v[15:0];
        ndk++;
      end
    if (ndk != 0 && ndk != 7) $fatal(1, "gt_conv_cosim: %0d of the 7 +dkN given", ndk);
    #100 RST_N = 1'b1;
    if (ndk == 7) begin
      DK_REQ = 1'b1; wait (DK_ACK === 1'b1);
      DK_REQ = 1'b0; wait (DK_ACK === 1'b0);
    end
    $fwrite(fd, "# gt_conv frames\n# dk");
    for (int k = 1; k <= 7; k++) $fwrite(fd, " %0d", dut.dk[16*(k-1) +: 16]);
    $fwrite(fd, "\n# t_ps start_ps valid frame raw word\n");
    $fflush(fd);
    $display("gt_conv_cosim: d_k %s loaded at %0t ps", ndk ? "from +dkN" : "nominal", $time);
  end

  // Frame start times: the rise that takes a frame's first sample, and that of the last
  // finished frame (its word comes 5 cycles after its end, before the next frame ends).
  time t_rise, t_start, t_done;
  logic frame_q = 1'b0, valid_q = 1'b0;
  always @(posedge CLK1) begin
    t_rise = $time;
    if (dut.running && dut.sample_index == 6'd0)  t_start = $time;
    if (dut.running && dut.sample_index == 6'd47) t_done  = t_start;
  end

  // Outputs are read on the falling edge, after the rise's updates have settled.
  always @(negedge CLK1) begin
    if (VALID === 1'b1 && FRAME !== frame_q) begin
      $fwrite(fd, "%0d %0d %0d %0d %0d %0d\n", t_rise, t_done, VALID, FRAME, RAW, WORD);
      $fflush(fd);
      $display("gt_conv_cosim: frame t=%0dps valid=%0d raw=%0d word=%0d", t_rise, VALID, RAW, WORD);
    end else if (valid_q && VALID !== 1'b1) begin
      $fwrite(fd, "%0d 0 %0d %0d %0d %0d\n", t_rise, VALID, FRAME, RAW, WORD);
      $fflush(fd);
    end
    frame_q = FRAME;
    valid_q = VALID;
  end
endmodule
