// gigtick conversion logic
`timescale 1ps/1ps

module gt_conv #(
  parameter int WAKE_HOLD = 30   // + 2 synchroniser cycles = 32 CLK1 cycles
) (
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

  logic [5:0] wake_count;    // cycles since the hold ended, saturates at WRUN
  logic [5:0] sample_index;  // sample in the frame, 0 .. 47
  wire running = (wake_count == WRUN[5:0]);

  // Sums of d_k for the word's offset, one add a stage. The d_k are steady between loads and
  // a load restarts the wake sequence, so acc_start settles 5 cycles after a load, long
  // before the first frame starts.
  logic [3:0][16:0] dk_pair;      // d_1+d_2, d_3+d_4, d_5+d_6, d_7
  logic [1:0][17:0] dk_quad;
  logic [18:0]      dk_sum;
  logic [24:0]      word_offset;  // 24 sum d_k, half the word's offset
  logic [24:0]      acc_start;    // -24 sum d_k
  always_ff @(posedge CLK1 or posedge pd_s)
    if (pd_s) begin
      dk_pair <= '0; dk_quad <= '0; dk_sum <= '0; word_offset <= '0; acc_start <= '0;
    end else begin
      for (int i = 0; i < 3; i++)
        dk_pair[i] <= {1'b0, dk[32*i +: 16]} + {1'b0, dk[32*i+16 +: 16]};
      dk_pair[3] <= {1'b0, dk[96 +: 16]};
      dk_quad[0] <= {1'b0, dk_pair[0]} + {1'b0, dk_pair[1]};
      dk_quad[1] <= {1'b0, dk_pair[2]} + {1'b0, dk_pair[3]};
      dk_sum     <= {1'b0, dk_quad[0]} + {1'b0, dk_quad[1]};
      word_offset <= {2'b00, dk_sum, 4'b0000} + {3'b000, dk_sum, 3'b000};
      acc_start   <= ~word_offset + 25'd1;
    end

  // Pipeline: sample Q, sum the selected d_k in pairs, pairs of pairs and the step sum,
  // accumulate, word. A word leaves 5 cycles after the last sample of its frame.
  logic [7:1]       sample;
  logic             sample_valid, sample_first, sample_last;
  logic [3:0][16:0] pair_sum;     // as dk_pair, over the bits set in one sample
  logic [2:0]       pair_ones;
  logic             pair_valid, pair_first, pair_last;
  logic [1:0][17:0] quad_sum;
  logic [2:0]       quad_ones;
  logic             quad_valid, quad_first, quad_last;
  logic [18:0]      step_sum;
  logic [2:0]       step_ones;
  logic             step_valid, step_first, step_last;
  logic [24:0]      acc;          // sum d_k n_k - 24 sum d_k, signed, |acc| <= 24 * 7 * 65535
  logic [8:0]       ones;         // sum n_k, <= 336
  logic             acc_last;
  logic [7:1][15:0] picked;       // d_k where the sample's bit k is set
  logic [2:0]       sample_ones;

  always_comb begin
    sample_ones = '0;
    for (int k = 1; k <= 7; k++) begin
      picked[k] = sample[k] ? dk[16*(k-1) +: 16] : 16'd0;
      sample_ones += {2'b00, sample[k]};
    end
  end
  // Word = 2 (sum d_k n_k - 24 sum d_k), saturated to 24 bits signed.
  wire signed [25:0] word_full = $signed({acc, 1'b0});
  wire signed [23:0] word_sat  = (word_full >  26'sd8388607) ? 24'sh7fffff :
                                 (word_full < -26'sd8388608) ? 24'sh800000 : word_full[23:0];

  always_ff @(posedge CLK1 or posedge pd_s)
    if (pd_s) begin
      wake_count <= '0; sample_index <= '0;
      {sample, sample_valid, sample_first, sample_last} <= '0;
      {pair_sum, pair_ones, pair_valid, pair_first, pair_last} <= '0;
      {quad_sum, quad_ones, quad_valid, quad_first, quad_last} <= '0;
      {step_sum, step_ones, step_valid, step_first, step_last} <= '0;
      {acc, ones, acc_last} <= '0;
      VALID <= 1'b0; FRAME <= 1'b0; WORD <= '0; RAW <= '0;
    end else if (hold) begin
      wake_count <= '0; sample_index <= '0;
      {sample, sample_valid, sample_first, sample_last} <= '0;
      {pair_sum, pair_ones, pair_valid, pair_first, pair_last} <= '0;
      {quad_sum, quad_ones, quad_valid, quad_first, quad_last} <= '0;
      {step_sum, step_ones, step_valid, step_first, step_last} <= '0;
      {acc, ones, acc_last} <= '0;
      VALID <= 1'b0; FRAME <= 1'b0; WORD <= '0; RAW <= '0;
    end else begin
      if (!running) wake_count <= wake_count + 6'd1;

      // sample Q on every CLK1 rise once running
      sample_valid <= running;
      sample       <= Q;
      sample_first <= running && sample_index == 6'd0;
      sample_last  <= running && sample_index == NFRAME[5:0] - 6'd1;
      if (running)
        sample_index <= (sample_index == NFRAME[5:0] - 6'd1) ? 6'd0 : sample_index + 6'd1;

      // add the selected d_k in pairs
      {pair_valid, pair_first, pair_last} <= {sample_valid, sample_first, sample_last};
      for (int i = 0; i < 3; i++)
        pair_sum[i] <= {1'b0, picked[2*i+1]} + {1'b0, picked[2*i+2]};
      pair_sum[3] <= {1'b0, picked[7]};
      pair_ones   <= sample_ones;

      // add the pairs in pairs
      {quad_valid, quad_first, quad_last} <= {pair_valid, pair_first, pair_last};
      quad_sum[0] <= {1'b0, pair_sum[0]} + {1'b0, pair_sum[1]};
      quad_sum[1] <= {1'b0, pair_sum[2]} + {1'b0, pair_sum[3]};
      quad_ones   <= pair_ones;

      // step sum
      {step_valid, step_first, step_last} <= {quad_valid, quad_first, quad_last};
      step_sum  <= {1'b0, quad_sum[0]} + {1'b0, quad_sum[1]};
      step_ones <= quad_ones;

      // Accumulate over the frame from -24 sum d_k. The offset is taken here rather than in the
      // word, because a subtract and the saturation after it do not fit one cycle at slow.
      acc_last <= step_valid && step_last;
      if (step_valid) begin
        acc  <= (step_first ? acc_start : acc) + {6'b0, step_sum};
        ones <= (step_first ? 9'd0  : ones) + {6'b0, step_ones};
      end

      // word of the finished frame
      if (acc_last) begin
        WORD  <= word_sat;
        RAW   <= ones;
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
      INT_RST <= (wake_count < WAKE_HOLD[5:0]) | hold;
      CALS    <= cal_s | OSC_EN;              // falls only after OSC_EN has fallen
      OSC_EN  <= cal_s & CALS & oscen_s;      // rises only after CALS has risen
      CPATH   <= cal_s & cpath_s;
      CSEL    <= cal_s ? csel_s : 7'b0;
    end
  assign CAL_ACK = CALS;

endmodule
