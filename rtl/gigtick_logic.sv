// gigtick logic top
`timescale 1ps/1ps

module gigtick_logic (
  input  logic               CLK1,
  input  logic               REFCLK,
  input  logic               RST_N,
  input  logic               PD,
  input  logic               CAL_START,
  output logic               CAL_DONE,
  output logic signed [23:0] WORD,
  output logic [8:0]         RAW,
  output logic               VALID,
  output logic               FRAME,
  // analog core
  input  logic [7:1]         Q,
  input  logic               OSC_DIV,
  output logic               CALS,
  output logic [7:1]         CSEL,
  output logic               CPATH,
  output logic               OSC_EN,
  output logic               INT_RST
);

  // gate the clocks in power-down
  // The enables are latched while each clock is low, so a PD edge never cuts a pulse short.
  // Every flop behind the gate is also reset by PD, so an enable latched near a rising
  // edge does no harm.
  logic clk1_enable, refclk_enable;
  always_latch if (!CLK1)   clk1_enable   = ~PD;
  always_latch if (!REFCLK) refclk_enable = ~PD;
  wire clk1_gated   = CLK1 & clk1_enable;
  wire refclk_gated = REFCLK & refclk_enable;

  // sequencer to conversion
  logic             cal_req, cal_ack, seq_cpath, seq_osc_en, dk_req, dk_ack;
  logic [7:1]       seq_csel;
  logic [7*16-1:0]  dk;

  gt_cal u_cal (
    .REFCLK     (refclk_gated),
    .RST_N, .PD, .CAL_START, .CAL_DONE,
    .OSC_DIV, .OSC_EN,
    .CAL_REQ    (cal_req),
    .CAL_ACK    (cal_ack),
    .SEQ_CSEL   (seq_csel),
    .SEQ_CPATH  (seq_cpath),
    .SEQ_OSC_EN (seq_osc_en),
    .DK_REQ     (dk_req),
    .DK_ACK     (dk_ack),
    .DK_OUT     (dk)
  );

  gt_conv u_conv (
    .CLK1       (clk1_gated),
    .RST_N, .PD, .Q,
    .CAL_REQ    (cal_req),
    .CAL_ACK    (cal_ack),
    .SEQ_CSEL   (seq_csel),
    .SEQ_CPATH  (seq_cpath),
    .SEQ_OSC_EN (seq_osc_en),
    .DK_REQ     (dk_req),
    .DK_IN      (dk),
    .DK_ACK     (dk_ack),
    .INT_RST, .CALS, .CSEL, .CPATH, .OSC_EN,
    .VALID, .FRAME, .WORD, .RAW
  );

endmodule
