// gigtick calibration sequencer
`timescale 1ps/1ps

module gt_cal #(
  // Twice the longest slow_cold window: Pa(7) is about 2.46 ns there on the schematic, so a
  // window of 16 * 2^14 laps lasts about 0.65 ms against 2^17 REFCLK cycles (1.31 ms).
  parameter int WATCHDOG = 131072
) (
  input  logic            REFCLK,     // gated by PD in the top
  input  logic            RST_N,
  input  logic            PD,
  input  logic            CAL_START,
  output logic            CAL_DONE,
  // OSC_DIV domain
  input  logic            OSC_DIV,
  input  logic            OSC_EN,     // as applied to the core
  // to the conversion logic
  output logic            CAL_REQ,
  input  logic            CAL_ACK,
  output logic [7:1]      SEQ_CSEL,
  output logic            SEQ_CPATH,
  output logic            SEQ_OSC_EN,
  output logic            DK_REQ,
  input  logic            DK_ACK,
  output logic [7*16-1:0] DK_OUT
);

  localparam int NWIN  = 14;   // window of 2^14 prescaled periods
  localparam int RBITS = 17;   // reciprocal count, up to the watchdog
  localparam int ABITS = 19;   // d_k while it is built, signed
  localparam int LOW_CYCLES    = 8;   // OSC_EN low before the settings change
  localparam int SELECT_CYCLES = 8;   // settings steady before OSC_EN rises

  // ---------------------------------------------------------------- OSC_DIV domain
  // OSC_DIV stops while OSC_EN is low or in power-down, so its flops are reset asynchronously
  // then; the reset is released on OSC_DIV itself.
  wire  window_clear = ~OSC_EN | PD | ~RST_N;
  logic window_reset_m, window_reset;
  always_ff @(posedge OSC_DIV or posedge window_clear)
    if (window_clear) {window_reset, window_reset_m} <= 2'b11;
    else              {window_reset, window_reset_m} <= {window_reset_m, 1'b0};

  // count the window
  logic [NWIN-1:0] window_count;
  wire             window_end = &window_count;
  always_ff @(posedge OSC_DIV or posedge window_reset)
    if (window_reset) window_count <= '0;
    else              window_count <= window_count + 1'b1;

  // request a timestamp at each window end, 4-phase
  logic window_req, window_ack_m, window_ack_s;
  logic window_ack;
  always_ff @(posedge OSC_DIV or posedge window_reset)
    if (window_reset) begin
      {window_ack_s, window_ack_m} <= 2'b00;
      window_req <= 1'b0;
    end else begin
      {window_ack_s, window_ack_m} <= {window_ack_m, window_ack};
      if (window_ack_s)    window_req <= 1'b0;
      else if (window_end) window_req <= 1'b1;
    end

  // ---------------------------------------------------------------- REFCLK domain reset
  // PD resets the sequencer at once and keeps CAL_DONE; RST_N clears both.
  wire  seq_clear = PD | ~RST_N;
  logic seq_reset_m, seq_reset;
  always_ff @(posedge REFCLK or posedge seq_clear)
    if (seq_clear) {seq_reset, seq_reset_m} <= 2'b11;
    else           {seq_reset, seq_reset_m} <= {seq_reset_m, 1'b0};

  // ---------------------------------------------------------------- synchronisers
  // The CAL_START chain resets high, so only a rising edge seen while awake starts a pass.
  logic [2:0] start_sync;
  logic [1:0] req_sync, cal_ack_sync, dk_ack_sync;
  always_ff @(posedge REFCLK or posedge seq_reset)
    if (seq_reset) begin
      start_sync <= 3'b111;
      {req_sync, cal_ack_sync, dk_ack_sync} <= '0;
    end else begin
      start_sync   <= {start_sync[1:0], CAL_START};
      req_sync     <= {req_sync[0], window_req};
      cal_ack_sync <= {cal_ack_sync[0], CAL_ACK};
      dk_ack_sync  <= {dk_ack_sync[0], DK_ACK};
    end
  wire start      = start_sync[1] & ~start_sync[2];
  wire req_seen   = req_sync[1];
  wire cal_acked  = cal_ack_sync[1];
  wire dk_acked   = dk_ack_sync[1];

  // answer the window requests
  wire window_event = req_seen & ~window_ack;
  always_ff @(posedge REFCLK or posedge seq_reset)
    if (seq_reset) window_ack <= 1'b0;
    else           window_ack <= req_seen;

  // ---------------------------------------------------------------- sequence
  typedef enum logic [2:0] {IDLE, ENTER, LOW, SELECT, MEASURE, LOAD, UNLOAD, LEAVE} state_t;
  state_t state;

  logic [3:0]       setting;        // 0..7: Pa(setting), 8..15: Pb(setting - 8)
  logic [3:0]       timer;
  logic             measuring;      // the first window of this setting is over
  logic [RBITS-1:0] elapsed;        // REFCLK cycles since the setting or the last window end
  logic [RBITS-1:0] previous;       // R of the setting before
  logic             passed;         // the pass completed and every d_k is in range
  logic signed [ABITS-1:0] dk [1:7];

  wire [2:0] cells     = setting[2:0];
  wire       watchdog  = (elapsed == RBITS'(WATCHDOG - 1));
  wire [RBITS:0] step  = {1'b0, elapsed} - {1'b0, previous};   // R - previous R, signed

  function automatic logic [7:1] thermometer(input logic [2:0] n);
    for (int k = 1; k <= 7; k++) thermometer[k] = (k <= n);
  endfunction

  // d_k in range of the 16-bit registers
  logic in_range;
  always_comb begin
    in_range = 1'b1;
    for (int k = 1; k <= 7; k++)
      if (dk[k] < 0 || dk[k] > 65535) in_range = 1'b0;
  end

  always_ff @(posedge REFCLK or posedge seq_reset)
    if (seq_reset) begin
      state <= IDLE;
      {CAL_REQ, SEQ_OSC_EN, SEQ_CPATH, DK_REQ} <= '0;
      SEQ_CSEL <= '0;
      {setting, timer, measuring, elapsed, previous, passed} <= '0;
      for (int k = 1; k <= 7; k++) dk[k] <= '0;
    end else begin
      timer <= timer + 4'd1;
      case (state)

        // wait for CAL_START
        IDLE: if (start) begin
          CAL_REQ <= 1'b1;
          setting <= '0;
          passed  <= 1'b0;
          state   <= ENTER;
        end

        // conversion held
        ENTER: if (cal_acked) begin
          timer <= '0;
          state <= LOW;
        end

        // oscillator off, then the new setting
        LOW: if (timer == 4'(LOW_CYCLES - 1)) begin
          SEQ_CSEL  <= thermometer(cells);
          SEQ_CPATH <= setting[3];
          timer     <= '0;
          state     <= SELECT;
        end

        SELECT: if (timer == 4'(SELECT_CYCLES - 1)) begin
          SEQ_OSC_EN <= 1'b1;
          measuring  <= 1'b0;
          elapsed    <= '0;
          state      <= MEASURE;
        end

        // discard the first window, count REFCLK cycles over the second
        MEASURE: begin
          elapsed <= elapsed + 1'b1;
          if (window_event) begin
            elapsed   <= RBITS'(1);
            measuring <= 1'b1;
            if (measuring) begin
              previous   <= elapsed;
              SEQ_OSC_EN <= 1'b0;
              timer      <= '0;
              if (cells != 3'd0 && !setting[3])
                dk[cells] <= ABITS'(signed'(step));
              else if (cells != 3'd0)
                dk[cells] <= dk[cells] - ABITS'(signed'(step));
              setting <= setting + 4'd1;
              if (setting == 4'd15) state <= LOAD;
              else                  state <= LOW;
            end
          end else if (watchdog) begin
            SEQ_OSC_EN <= 1'b0;
            CAL_REQ    <= 1'b0;
            state      <= LEAVE;
          end
        end

        // hand d_k to the conversion shadow while conversion is still held
        LOAD: begin
          SEQ_CSEL  <= '0;
          SEQ_CPATH <= 1'b0;
          if (!in_range) begin
            CAL_REQ <= 1'b0;
            state   <= LEAVE;
          end else begin
            DK_REQ <= 1'b1;
            if (dk_acked) begin
              DK_REQ <= 1'b0;
              state  <= UNLOAD;
            end
          end
        end

        UNLOAD: if (!dk_acked) begin
          passed  <= 1'b1;
          CAL_REQ <= 1'b0;
          state   <= LEAVE;
        end

        // back to conversion
        LEAVE: if (!cal_acked) state <= IDLE;

        default: state <= IDLE;
      endcase
    end

  // ---------------------------------------------------------------- flag and registers out
  // CAL_DONE falls when a pass starts and rises when its d_k are in the shadow. An abort
  // leaves it low; PD alone keeps it.
  always_ff @(posedge REFCLK or negedge RST_N)
    if (!RST_N) CAL_DONE <= 1'b0;
    else if (!seq_reset) begin
      if (state == IDLE && start)                 CAL_DONE <= 1'b0;
      else if (state == LEAVE && passed && !cal_acked) CAL_DONE <= 1'b1;
    end

  assign DK_OUT = {dk[7][15:0], dk[6][15:0], dk[5][15:0], dk[4][15:0],
                   dk[3][15:0], dk[2][15:0], dk[1][15:0]};

endmodule
