// gigtick logic bench around the core model
`timescale 1ps/1fs

module test_logic;
  localparam real TCLK1 = 4000.0;
  localparam real TREF  = 10000.0;
  localparam int  DK_NOM = 2464;
  localparam int  WINDOW = 16384;
  localparam real COUNT_PS = TREF / (16.0 * WINDOW);     // one count of R or d_k, 38.1 fs
  localparam real WORD_PS  = COUNT_PS / (2.0 * 48.0);    // one count of WORD

  logic CLK1 = 1'b0, REFCLK = 1'b0, RST_N, PD = 1'b0, CAL_START = 1'b0;
  wire  CAL_DONE, VALID, FRAME, CALS, CPATH, OSC_EN, INT_RST, OSC_DIV;
  wire  signed [23:0] WORD;
  wire  [8:0] RAW;
  wire  [7:1] Q, CSEL;

  gigtick_logic dut (.*);
  gt_model core (.CLK1, .PD, .CALS, .CPATH, .CSEL, .OSC_EN, .INT_RST, .Q, .OSC_DIV);

  always #(TCLK1 / 2) CLK1 = ~CLK1;

  // REFCLK is not related to CLK1, so its edges are offset from the CLK1 grid.
  initial begin
    #1234;
    forever #(TREF / 2) REFCLK = ~REFCLK;
  end

  // ---------------------------------------------------------------- checks
  int failures = 0;

  task automatic check(input bit ok, input string name);
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.3f us)", name, $realtime / 1e6);
    end
  endtask

  // ---------------------------------------------------------------- oscillator periods
  real pa[0:7], pb[0:7], dk_expected[1:7];

  task automatic read_periods;
    string file, line, name;
    int    fd, n, found;
    real   value;
    if (!$value$plusargs("gt_params=%s", file)) $fatal(1, "test_logic: no +gt_params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "test_logic: cannot open %s", file);
    found = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) continue;
      for (int d = 0; d <= 7; d++) begin
        if (name == $sformatf("pa%0d_ps", d)) begin pa[d] = value; found++; end
        if (name == $sformatf("pb%0d_ps", d)) begin pb[d] = value; found++; end
      end
    end
    $fclose(fd);
    if (found != 16) $fatal(1, "test_logic: %s gives %0d of the 16 periods", file, found);
    for (int k = 1; k <= 7; k++)
      dk_expected[k] = ((pa[k] - pa[k - 1]) + (pb[k - 1] - pb[k])) / COUNT_PS;
  endtask

  function automatic int dk(input int k);
    return dut.u_conv.dk[16 * (k - 1) +: 16];
  endfunction

  // ---------------------------------------------------------------- codes and words
  // The conversion logic samples Q on each CLK1 rise; a word leaves on the fifth rise after
  // the last sample of its frame, so the word seen at rise r covers rises r - 52 .. r - 5.
  int         rise = 0;
  logic [7:1] codes [0:63];
  int         words = 0;            // words seen since the bench last cleared the count
  int         release_rise = 0;     // last rise with INT_RST high
  int         skew_rise = 0;        // rise of the last skew change
  real        skew_ps = 0.0;
  real        reading_ps;
  bit         frame_seen = 1'b0;

  task automatic set_skew(input real ps);
    skew_ps = ps;
    skew_rise = rise;
    core.set_skew_ps(ps);
  endtask

  always @(posedge CLK1) begin : word_monitor
    int expected_word, expected_raw, first;
    rise++;
    codes[rise % 64] = Q;
    if (INT_RST !== 1'b0) release_rise = rise;
    #100;
    check(!(CALS === 1'b1 && VALID !== 1'b0), "VALID low during calibration");
    check(!(CALS === 1'b1 && INT_RST !== 1'b1), "INT_RST high during calibration");
    if (VALID === 1'b1 && FRAME !== frame_seen) begin
      words++;
      first = rise - 52;
      expected_word = 0;
      expected_raw = 0;
      for (int i = first; i < first + 48; i++)
        for (int k = 1; k <= 7; k++) begin
          expected_word += codes[i % 64][k] ? dk(k) : -dk(k);
          expected_raw  += codes[i % 64][k];
        end
      check(WORD === expected_word && RAW === expected_raw,
            $sformatf("word from the sampled codes (WORD %0d RAW %0d, expected %0d %0d)",
                      WORD, RAW, expected_word, expected_raw));
      check(first > release_rise + 16, "frame starts 16 cycles after INT_RST release");
      reading_ps = WORD * WORD_PS;
      $display("test_logic: word at %0.3f us: WORD %0d RAW %0d, %0.2f ps at %0.1f ps",
               $realtime / 1e6, WORD, RAW, reading_ps, skew_ps);
      if (first > skew_rise + 16)
        check(reading_ps > skew_ps - 4.0 && reading_ps < skew_ps + 4.0,
              $sformatf("reading within 4 ps of the skew (%0.2f ps at %0.1f ps)", reading_ps, skew_ps));
    end
    frame_seen = FRAME;
  end

  // wait for n new words, bounded by 200 CLK1 cycles a word
  task automatic wait_words(input int n, input string name);
    int start;
    start = words;
    for (int i = 0; i < 200 * n && words < start + n; i++) @(posedge CLK1);
    check(words >= start + n, {name, ": words arrive"});
  endtask

  // ---------------------------------------------------------------- calibration settings
  // Each setting must hold CSEL and CPATH while OSC_EN is high and run the discarded and the
  // measured window, 2 * 2^14 OSC_DIV periods from OSC_EN rising, plus the few periods that
  // the handshakes and synchronisers take before OSC_EN falls.
  int   setting = 0;                // settings started since CALS rose
  int   osc_rises = 0;
  bit   osc_started = 1'b0;
  bit   stop_expected = 1'b0;

  always @(posedge CALS) setting = 0;

  function automatic logic [7:1] thermometer(input int n);
    for (int k = 1; k <= 7; k++) thermometer[k] = (k <= n);
  endfunction

  always @(posedge OSC_EN) begin
    osc_rises = 0;
    osc_started = 1'b1;
    check(CALS === 1'b1, "OSC_EN only under CALS");
    check(CSEL === thermometer(setting % 8) && CPATH === (setting >= 8),
          $sformatf("setting %0d applied (CSEL %b CPATH %b)", setting, CSEL, CPATH));
    setting++;
  end

  always @(CSEL or CPATH)
    check(OSC_EN !== 1'b1, "CSEL and CPATH steady while OSC_EN is high");

  always @(posedge OSC_DIV) if (OSC_EN) osc_rises++;

  always @(negedge OSC_EN)
    if (osc_started && !PD && !stop_expected)
      check(osc_rises >= 2 * WINDOW && osc_rises <= 2 * WINDOW + 8,
            $sformatf("two whole windows a setting (%0d OSC_DIV periods)", osc_rises));

  // ---------------------------------------------------------------- power-down
  // Behind the clock gates nothing may toggle while PD is high.
  always @(posedge dut.clk1_gated or posedge dut.refclk_gated)
    if (PD === 1'b1 && $realtime > 0) check(1'b0, "clocks gated in power-down");

  // ---------------------------------------------------------------- sequences
  task automatic pulse_cal_start;
    @(negedge REFCLK) CAL_START = 1'b1;
    repeat (4) @(negedge REFCLK);
    CAL_START = 1'b0;
  endtask

  // wait for CAL_DONE, at most 20 ms of REFCLK
  task automatic wait_cal_done(input string name);
    for (int i = 0; i < 2_000_000 && CAL_DONE !== 1'b1; i++) @(posedge REFCLK);
    check(CAL_DONE === 1'b1, {name, ": CAL_DONE"});
  endtask

  // wait for setting n to start, at most 1.2 ms a setting
  task automatic wait_setting(input int n);
    for (int i = 0; i < 1000 && CALS !== 1'b1; i++) @(posedge REFCLK);
    for (int i = 0; i < 120_000 * n && setting < n; i++) @(posedge REFCLK);
    check(setting == n, $sformatf("setting %0d starts", n));
    @(posedge REFCLK);
  endtask

  // the registers in use against the nominal ones or those of the last calibration
  int saved[1:7];

  task automatic check_registers(input bit nominal, input string name);
    int kept;
    for (int k = 1; k <= 7; k++) begin
      kept = nominal ? DK_NOM : saved[k];
      check(dk(k) == kept, $sformatf("%s: d%0d kept (%0d, was %0d)", name, k, dk(k), kept));
    end
  endtask

  realtime t0;

  initial begin
    read_periods();
    $display("test_logic: expected d_k %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f",
             dk_expected[1], dk_expected[2], dk_expected[3], dk_expected[4],
             dk_expected[5], dk_expected[6], dk_expected[7]);

    // reset and conversion on the nominal registers
    $display("test_logic: reset, conversion on nominal d_k");
    RST_N = 1'b0;
    set_skew(100.0);
    #20000 RST_N = 1'b1;
    check(CAL_DONE === 1'b0, "CAL_DONE low after RST_N");
    check_registers(1'b1, "after RST_N");
    wait_words(3, "nominal d_k");

    // calibration, then conversion on the new registers
    $display("test_logic: calibration");
    pulse_cal_start();
    for (int i = 0; i < 1000 && CALS !== 1'b1; i++) @(posedge REFCLK);
    check(CALS === 1'b1 && CAL_DONE === 1'b0, "CALS high and CAL_DONE low while calibrating");
    wait_cal_done("first calibration");
    check(setting == 16, $sformatf("sixteen settings (%0d)", setting));
    for (int k = 1; k <= 7; k++) begin
      saved[k] = dk(k);
      check(dk(k) > dk_expected[k] - 4.0 && dk(k) < dk_expected[k] + 4.0,
            $sformatf("d%0d from the periods (%0d, expected %0.1f)", k, dk(k), dk_expected[k]));
    end
    $display("test_logic: d_k %0d %0d %0d %0d %0d %0d %0d",
             dk(1), dk(2), dk(3), dk(4), dk(5), dk(6), dk(7));
    words = 0;
    wait_words(2, "after calibration");
    set_skew(-150.0);
    wait_words(3, "-150 ps");
    set_skew(150.0);
    wait_words(3, "+150 ps");

    // power-down in the middle of a frame
    $display("test_logic: PD in a frame");
    for (int i = 0; i < 100 && FRAME === frame_seen; i++) @(posedge CLK1);
    repeat (20) @(posedge CLK1);
    #700 PD = 1'b1;
    #1;
    check(VALID === 1'b0 && INT_RST === 1'b1 && CALS === 1'b0 && OSC_EN === 1'b0,
          "PD in a frame: outputs held at once");
    #2_000_000 PD = 1'b0;
    check_registers(1'b0, "PD in a frame");
    check(CAL_DONE === 1'b1, "PD keeps CAL_DONE");
    set_skew(-50.0);
    wait_words(3, "reading after PD");

    // power-down in the middle of a calibration window
    $display("test_logic: PD in a calibration window");
    pulse_cal_start();
    wait_setting(3);
    // off the REFCLK and CLK1 edges
    #650_003_217;
    PD = 1'b1;
    #1;
    check(OSC_EN === 1'b0 && CALS === 1'b0, "PD in a window: oscillator off at once");
    #5_000_000;
    check(dut.u_cal.window_count == 0, "window counter clear in power-down");
    check_registers(1'b0, "PD in a window");
    check(CAL_DONE === 1'b0, "PD in a window: CAL_DONE stays low");
    PD = 1'b0;
    wait_words(3, "reading after PD in a window");
    check_registers(1'b0, "after PD in a window");

    // a cell that shortens path a: d_4 would be negative, so the pass is discarded
    $display("test_logic: a pass with d_4 out of range");
    core.pa[4] = core.pa[3] - 60.0;
    pulse_cal_start();
    wait_setting(1);
    for (int i = 0; i < 2_000_000 && CALS !== 1'b0; i++) @(posedge REFCLK);
    repeat (8) @(posedge REFCLK);   // CAL_DONE would follow CALS by the synchroniser
    check(CALS === 1'b0 && setting == 16, $sformatf("d_4 out of range: whole pass (%0d settings)", setting));
    check(CAL_DONE === 1'b0, "d_4 out of range: CAL_DONE stays low");
    check_registers(1'b0, "d_4 out of range");
    core.pa[4] = pa[4];
    wait_words(3, "reading after the discarded pass");

    // a stopped oscillator: the watchdog aborts and the registers stay
    $display("test_logic: stopped oscillator");
    pulse_cal_start();
    wait_setting(4);
    #100_000_000;
    stop_expected = 1'b1;
    core.stop_oscillator();
    t0 = $realtime;
    $display("test_logic: oscillator stopped at %0.3f us in setting %0d", t0 / 1e6, setting);
    for (int i = 0; i < 200_000 && CALS !== 1'b0; i++) @(posedge REFCLK);
    $display("test_logic: calibration ended %0.3f us later", ($realtime - t0) / 1e6);
    check($realtime - t0 < (131072 + 100) * TREF,
          $sformatf("watchdog within 2^17 REFCLK cycles (%0.3f ms)", ($realtime - t0) / 1e9));
    repeat (8) @(posedge REFCLK);
    check(CALS === 1'b0, "watchdog ends the calibration");
    check(CAL_DONE === 1'b0, "watchdog: CAL_DONE stays low");
    check_registers(1'b0, "watchdog");
    wait_words(3, "reading after the watchdog");

    // RST_N restores the nominal registers
    $display("test_logic: RST_N");
    @(posedge CLK1);
    #300 RST_N = 1'b0;
    #1;
    check(VALID === 1'b0 && INT_RST === 1'b1 && CAL_DONE === 1'b0, "RST_N: outputs reset");
    check_registers(1'b1, "RST_N");
    #20000 RST_N = 1'b1;
    wait_words(2, "after RST_N");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
