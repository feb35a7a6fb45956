// gt_conv: conversion logic of gigtick, CLK1 domain (250 MHz).
//
// Counts the flash code Q[7:1] over back-to-back 48-cycle frames and forms
//   RAW  = sum_k n_k                          (0 .. 336)
//   WORD = 2 * sum_k d_k * n_k - 48 * sum_k d_k  (= sum_n sum_k (2 b_k[n] - 1) d_k)
// with d_k from a CLK1 shadow copy of the calibration registers.
// One count of d_k is Tref / (16 * 2^14) = 0.038 ps of period (Tref = 10 ns), and
// d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)] is about 2 tau_k, so
//   skew = WORD * Tref / (2 * 16 * 2^14 * 48).
//
// Wake sequence. PD (asynchronous) and RST_N assert a two-flop reset synchroniser pd_s that
// holds the whole conversion domain in reset; the calibration request, a shadow load or the
// synchroniser restart the sequence:
//   - INT_RST high until the 32nd CLK1 rise after PD (or RST_N) falls: the synchroniser's 2
//     cycles + WAKE_HOLD = 30 counted cycles; INT_RST changes on the falling CLK1 edge;
//   - SETTLE = 17 more Q samples are dropped, so the first counted decision is made in the
//     cycle that starts 16.5 cycles after INT_RST falls (frames start >= 16 cycles after);
//   - then 48-cycle frames back to back; each word comes out 15 cycles after its frame ends
//     (a serial multiply-accumulate, 3 bits of n_k a cycle), with VALID = 1 and FRAME toggled.
// PD resets the conversion domain (counters, VALID, WORD, RAW, FRAME) but neither the shadow
// d_k nor the load handshake: only RST_N sets the shadow back to the nominal DK_NOM.
//
// Calibration interface (sequencer in the REFCLK domain, not part of this file):
//   CAL_REQ    level, high for the whole calibration; synchronised here. CALS follows it on
//              a falling CLK1 edge (inside the both-high window of the delay paths); CAL_ACK
//              is CALS as applied. While CAL_REQ or CALS is high, conversion is held
//              (INT_RST = 1, VALID = 0); on exit the wake sequence runs again.
//   SEQ_CSEL, SEQ_CPATH, SEQ_OSC_EN   the sequencer's settings, synchronised here and passed
//              to CSEL, CPATH, OSC_EN only while CALS; the sequencer keeps them steady for
//              >= 3 CLK1 cycles before it raises SEQ_OSC_EN. OSC_EN rises at the earliest one
//              cycle after CALS and falls at the latest one cycle before CALS falls.
//              Idle values (no calibration): CALS = 0, CSEL = 0, CPATH = 0, OSC_EN = 0.
//   DK_REQ / DK_ACK  4-phase load handshake: the sequencer holds DK_IN steady, raises DK_REQ,
//              waits for DK_ACK, lowers DK_REQ, waits for DK_ACK low. The shadow is copied on
//              the synchronised rising DK_REQ (DK_ACK rises with the copy). A load outside
//              calibration restarts the wake sequence, so no word mixes old and new d_k.
//   DK_IN      {d_7, ..., d_1}, 16 bits each (d_k of 1 to 65535; about 2464 at tt).
`timescale 1ps/1ps

module gt_conv (
  input  logic               CLK1,
  input  logic               RST_N,
  input  logic               PD,
  input  logic [7:1]         Q,
  // calibration sequencer
  input  logic               CAL_REQ,
  output logic               CAL_ACK,
  input  logic [7:1]         SEQ_CSEL,
  input  logic               SEQ_CPATH,
  input  logic               SEQ_OSC_EN,
  input  logic               DK_REQ,
  input  logic [7*16-1:0]    DK_IN,
  output logic               DK_ACK,
  // to the analog core
  output logic               INT_RST,
  output logic               CALS,
  output logic [7:1]         CSEL,
  output logic               CPATH,
  output logic               OSC_EN,
  // macro outputs
  output logic               VALID,
  output logic               FRAME,
  output logic signed [23:0] WORD,
  output logic [8:0]         RAW
);

  // Nominal d_k after RST_N: 2 * 47 ps in counts of 10 ns / 2^18 = 38.1 fs,
  // 94 ps / 38.147 fs = 2464.2 -> 2464.
  localparam logic [15:0] DK_NOM    = 16'd2464;
  localparam int          WAKE_HOLD = 30;  // + 2 synchroniser cycles = 32 CLK1 cycles
  localparam int          SETTLE    = 17;  // dropped samples after INT_RST release
  localparam int          NFRAME    = 48;  // cycles a frame
  localparam int          WRUN      = WAKE_HOLD + SETTLE;

  // ---------------------------------------------------------------- PD synchroniser
  // Asserted at once by PD or RST_N, released on the second CLK1 rise.
  logic pd_m, pd_s;
  wire  pd_arst = PD | ~RST_N;
  always_ff @(posedge CLK1 or posedge pd_arst)
    if (pd_arst) {pd_s, pd_m} <= 2'b11;
    else         {pd_s, pd_m} <= {pd_m, 1'b0};

  // ---------------------------------------------------------------- d_k shadow and load
  // Reset by RST_N only: PD keeps the calibrated registers.
  logic [7*16-1:0] dk;
  logic            dkreq_m, dkreq_s, dkreq_q;
  wire             load = dkreq_s & ~dkreq_q;
  always_ff @(posedge CLK1 or negedge RST_N)
    if (!RST_N) begin
      dk <= {7{DK_NOM}};
      {dkreq_q, dkreq_s, dkreq_m} <= 3'b000;
    end else begin
      {dkreq_q, dkreq_s, dkreq_m} <= {dkreq_s, dkreq_m, DK_REQ};
      if (load) dk <= DK_IN;
    end
  assign DK_ACK = dkreq_q;

  // ---------------------------------------------------------------- calibration inputs
  logic       cal_m, cal_s, oscen_m, oscen_s, cpath_m, cpath_s;
  logic [7:1] csel_m, csel_s;
  always_ff @(posedge CLK1 or posedge pd_s)
    if (pd_s) begin
      {cal_s, cal_m, oscen_s, oscen_m, cpath_s, cpath_m} <= '0;
      {csel_s, csel_m} <= '0;
    end else begin
      {cal_s, cal_m}     <= {cal_m, CAL_REQ};
      {oscen_s, oscen_m} <= {oscen_m, SEQ_OSC_EN};
      {cpath_s, cpath_m} <= {cpath_m, SEQ_CPATH};
      {csel_s, csel_m}   <= {csel_m, SEQ_CSEL};
    end

  // ---------------------------------------------------------------- wake and frames
  // hold restarts the wake sequence (calibration, or a shadow load outside it).
  wire hold = cal_s | CALS | load;

  logic [5:0]      wcnt;     // cycles since the hold ended, saturates at WRUN
  logic [5:0]      fcnt;     // sample index in the frame, 0 .. 47
  logic [5:0]      n [1:7];  // per-bit counters of the frame being counted
  logic [5:0]      nl [1:7]; // counts of the last finished frame
  logic [3:0]      mstep;    // multiply-accumulate step, 0 .. 13
  logic            mbusy, mdone;
  logic [24:0]     acc;      // sum d_k n_k, <= 7 * 65535 * 48
  logic [18:0]     sumd;     // sum d_k,    <= 7 * 65535
  logic [8:0]      rawacc;   // sum n_k,    <= 336

  wire running = (wcnt == WRUN[5:0]);

  // One step: d_k times three bits of n_k (k = mstep / 2, low bits first).
  wire [2:0]  mk    = mstep[3:1];
  wire [15:0] dsel  = dk[16*mk +: 16];
  wire [5:0]  nsel  = nl[mk + 3'd1];
  wire [2:0]  part  = mstep[0] ? nsel[5:3] : nsel[2:0];
  wire [18:0] prod  = dsel * part;
  wire [21:0] prods = mstep[0] ? {prod, 3'b000} : {3'b000, prod};

  // Word from the sums; saturated to 24 bits signed (|WORD| <= 48 sum d_k fits for
  // sum d_k < 174762, i.e. d_k up to about 24900 each).
  wire signed [26:0] wfull = $signed({1'b0, acc, 1'b0}) -
                             $signed({3'b000, sumd, 5'b00000}) -
                             $signed({4'b0000, sumd, 4'b0000});
  wire signed [23:0] wsat  = (wfull >  27'sd8388607) ? 24'sh7fffff :
                             (wfull < -27'sd8388608) ? 24'sh800000 : wfull[23:0];

  always_ff @(posedge CLK1 or posedge pd_s)
    if (pd_s) begin
      wcnt <= '0; fcnt <= '0;
      for (int k = 1; k <= 7; k++) begin n[k] <= '0; nl[k] <= '0; end
      mstep <= '0; mbusy <= 1'b0; mdone <= 1'b0;
      acc <= '0; sumd <= '0; rawacc <= '0;
      VALID <= 1'b0; FRAME <= 1'b0; WORD <= '0; RAW <= '0;
    end else if (hold) begin
      wcnt <= '0; fcnt <= '0;
      for (int k = 1; k <= 7; k++) begin n[k] <= '0; nl[k] <= '0; end
      mstep <= '0; mbusy <= 1'b0; mdone <= 1'b0;
      acc <= '0; sumd <= '0; rawacc <= '0;
      VALID <= 1'b0; FRAME <= 1'b0; WORD <= '0; RAW <= '0;
    end else begin
      if (!running) wcnt <= wcnt + 6'd1;

      // Multiply-accumulate over the finished frame, then the word.
      if (mbusy) begin
        acc    <= acc + {3'b000, prods};
        if (!mstep[0]) begin
          sumd   <= sumd + {3'b000, dsel};
          rawacc <= rawacc + {3'b000, nsel};
        end
        if (mstep == 4'd13) begin mbusy <= 1'b0; mdone <= 1'b1; end
        else                       mstep <= mstep + 4'd1;
      end
      // Count: sample Q on every CLK1 rise once running; a finished frame starts the
      // multiply-accumulate (idle by then: it takes 15 of the 48 cycles).
      if (running) begin
        fcnt <= (fcnt == NFRAME[5:0] - 6'd1) ? 6'd0 : fcnt + 6'd1;
        for (int k = 1; k <= 7; k++)
          if (fcnt == 6'd0) n[k] <= {5'b0, Q[k]};
          else              n[k] <= n[k] + {5'b0, Q[k]};
        if (fcnt == NFRAME[5:0] - 6'd1) begin
          for (int k = 1; k <= 7; k++) nl[k] <= n[k] + {5'b0, Q[k]};
          mbusy <= 1'b1; mstep <= '0; acc <= '0; sumd <= '0; rawacc <= '0;
        end
      end

      if (mdone) begin
        mdone <= 1'b0;
        WORD  <= wsat;
        RAW   <= rawacc;
        FRAME <= ~FRAME;
        VALID <= 1'b1;
      end
    end

  // ---------------------------------------------------------------- analog-facing outputs
  // Changed on the falling CLK1 edge: the middle of the high phase, when both delay paths are
  // high and the steering muxes may switch without passing a spurious edge.
  always_ff @(negedge CLK1 or posedge pd_s)
    if (pd_s) begin
      INT_RST <= 1'b1; CALS <= 1'b0; OSC_EN <= 1'b0; CPATH <= 1'b0; CSEL <= '0;
    end else begin
      INT_RST <= (wcnt < WAKE_HOLD[5:0]) | hold;
      CALS    <= cal_s | OSC_EN;              // falls only after OSC_EN has fallen
      OSC_EN  <= cal_s & CALS & oscen_s;      // rises only after CALS has risen
      CPATH   <= cal_s & cpath_s;
      CSEL    <= cal_s ? csel_s : 7'b0;
    end
  assign CAL_ACK = CALS;

endmodule
