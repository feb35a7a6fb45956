// gigtick analog core, real-number model
`timescale 1ps/1fs

module gt_model (
  input  logic       CLK1,
  input  logic       PD,
  input  logic       CALS,
  input  logic       CPATH,
  input  logic [7:1] CSEL,
  input  logic       OSC_EN,
  input  logic       INT_RST,
  output logic [7:1] Q,
  output logic       OSC_DIV
);

  // Q settles in the both-high window, well after CLK1 rises and before the next rise.
  localparam real Q_DELAY_PS = 1500.0;

  // ---------------------------------------------------------------- block parameters
  localparam int NPARAM = 61;
  string names [NPARAM];
  real   values[NPARAM];
  bit    given [NPARAM];

  initial begin
    names = '{"cint_ff", "inj_mv", "q0_mv", "leak_ff",
              "level_low_mv", "level_high_mv",
              "kup_low_ua", "kup_mid_ua", "kup_high_ua",
              "kdn_low_ua", "kdn_mid_ua", "kdn_high_ua",
              "thr1_mv", "thr2_mv", "thr3_mv", "thr4_mv", "thr5_mv", "thr6_mv", "thr7_mv",
              "os1_mv", "os2_mv", "os3_mv", "os4_mv", "os5_mv", "os6_mv", "os7_mv",
              "kick0_mv", "kick1_mv", "kick2_mv", "kick3_mv",
              "kick4_mv", "kick5_mv", "kick6_mv", "kick7_mv",
              "delta0_ps", "delta1_ps", "delta2_ps", "delta3_ps",
              "delta4_ps", "delta5_ps", "delta6_ps", "delta7_ps",
              "pa0_ps", "pa1_ps", "pa2_ps", "pa3_ps", "pa4_ps", "pa5_ps", "pa6_ps", "pa7_ps",
              "pb0_ps", "pb1_ps", "pb2_ps", "pb3_ps", "pb4_ps", "pb5_ps", "pb6_ps", "pb7_ps",
              "osc_stop", "level_mid_mv", "q_delay_ps"};
  end

  function automatic int param_index(input string name);
    for (int i = 0; i < NPARAM; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    int i;
    i = param_index(name);
    if (i < 0 || !given[i]) $fatal(1, "gt_model: parameter %s not given", name);
    return values[i];
  endfunction

  real skew = 0.0;     // T = t(CLK2) - t(CLK1), ps
  bit  stopped = 1'b0;
  bit  ready = 1'b0;

  // values used every cycle
  real cint, inj, q0, leak, q_delay;
  real level[3], kup[3], kdn[3];
  real thr[1:7], delta[0:7], kick[0:7], pa[0:7], pb[0:7];

  // Read the parameter file: one `name value` pair a line, # comments and blank lines allowed.
  task automatic read_params(input string file);
    int    fd, n, i;
    string line, name, extra;
    real   value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "gt_model: cannot open parameter file %s", file);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      n = $sscanf(line, "%s", name);
      if (n < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      extra = "";
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n != 2) $fatal(1, "gt_model: %s: unparsed line '%s'", file, line);
      i = param_index(name);
      if (i < 0) $fatal(1, "gt_model: %s: unknown parameter %s", file, name);
      values[i] = value;
      given[i] = 1'b1;
    end
    $fclose(fd);
  endtask

  initial begin
    string file;
    #0;
    if (!$value$plusargs("gt_params=%s", file)) $fatal(1, "gt_model: no +gt_params=FILE");
    read_params(file);
    cint    = p("cint_ff");
    inj     = p("inj_mv");
    q0      = p("q0_mv");
    leak    = p("leak_ff");
    q_delay = p("q_delay_ps");
    level[0] = p("level_low_mv");  level[1] = p("level_mid_mv");  level[2] = p("level_high_mv");
    kup[0]   = p("kup_low_ua");    kup[1]   = p("kup_mid_ua");    kup[2]   = p("kup_high_ua");
    kdn[0]   = p("kdn_low_ua");    kdn[1]   = p("kdn_mid_ua");    kdn[2]   = p("kdn_high_ua");
    for (int k = 1; k <= 7; k++) begin
      thr[k] = p($sformatf("thr%0d_mv", k)) + p($sformatf("os%0d_mv", k));
    end
    for (int d = 0; d <= 7; d++) begin
      delta[d] = p($sformatf("delta%0d_ps", d));
      kick[d]  = p($sformatf("kick%0d_mv", d));
      pa[d]    = p($sformatf("pa%0d_ps", d));
      pb[d]    = p($sformatf("pb%0d_ps", d));
    end
    if (!(cint > 0.0)) $fatal(1, "gt_model: cint_ff must be positive");
    if (!(level[0] < level[1] && level[1] < level[2]))
      $fatal(1, "gt_model: levels must rise low < mid < high");
    for (int d = 0; d <= 7; d++)
      if (!(pa[d] > 0.0 && pb[d] > 0.0)) $fatal(1, "gt_model: periods must be positive");
    if (p("osc_stop") != 0.0) stopped = 1'b1;
    ready = 1'b1;
  end

  // ---------------------------------------------------------------- skew and oscillator stop
  task set_skew_ps(input real ps);
    skew = ps;
  endtask

  task stop_oscillator();
    stopped = 1'b1;
  endtask

  // ---------------------------------------------------------------- loop, one event a cycle
  real        vint = 0.0;      // VINT - VREF, mV
  logic [7:1] sel  = '0;       // selects the line applies to this cycle's edges
  real        dt, q, kgain;

  function automatic int ones(input logic [7:1] b);
    ones = 0;
    for (int k = 1; k <= 7; k++) ones += b[k];
  endfunction

  // t(A7) - t(B7) at zero skew: Delta(0) plus the code step of every cell in path a
  function automatic real path_difference(input logic [7:1] b);
    path_difference = delta[0];
    for (int k = 1; k <= 7; k++)
      if (b[k]) path_difference += delta[k] - delta[k - 1];
  endfunction

  // pump gain at this VINT level, linear between the measured levels, held outside them
  function automatic real gain_at(input real v, input real low, input real mid, input real high);
    if (v <= level[0]) return low;
    if (v >= level[2]) return high;
    if (v <= level[1]) return low + (mid - low) * (v - level[0]) / (level[1] - level[0]);
    return mid + (high - mid) * (v - level[1]) / (level[2] - level[1]);
  endfunction

  function automatic logic [7:1] flash(input real v);
    for (int k = 1; k <= 7; k++) flash[k] = v > thr[k];
  endfunction

  always @(posedge CLK1 or posedge PD) begin : cycle
    logic [7:1] next;
    if (PD) begin
      vint = 0.0;
      sel = '0;
    end else if (ready && CALS) begin
      // PFD held reset and CKC off: the line takes CSEL, the integrator rests
      sel = CSEL;
    end else if (ready) begin

      // decide on VINT settled from the last cycle
      next = flash(vint);
      if (!INT_RST) vint += kick[ones(next)];

      // pump with the selects of this cycle, leak, zero-skew charge
      if (!INT_RST) begin
        dt = skew - path_difference(sel);
        if (dt >= 0.0) q = gain_at(vint, kup[0], kup[1], kup[2]) * dt;
        else           q = gain_at(vint, kdn[0], kdn[1], kdn[2]) * dt;
        q += leak * vint;
        vint += q / cint + q0;
      end

      // new selects; each one that rises injects one step down
      if (INT_RST) vint = 0.0;
      else         vint -= inj * (ones(next) - ones(sel));
      sel = next;
    end
  end

  // Q follows the latched selects in the both-high window; PD clears it at once
  always @(posedge CLK1) begin
    #(q_delay);
    if (!PD) Q = sel;
  end

  always @(PD)
    if (PD) Q = '0;

  // ---------------------------------------------------------------- oscillator
  wire osc_run = ready && CALS && OSC_EN && !PD && !stopped;
  int  osc_id = 0;

  function automatic real osc_period();
    int d;
    d = ones(CSEL);
    return CPATH ? pb[d] : pa[d];
  endfunction

  always @(osc_run) begin
    osc_id = osc_id + 1;
    OSC_DIV = 1'b0;
  end

  // OSC_DIV toggles every 8 laps; edges from absolute times, so rounding does not add up
  always begin : oscillator
    int      id;
    real     half;
    realtime t0;
    longint  m;
    OSC_DIV = 1'b0;
    wait (osc_run);
    id = osc_id;
    half = 8.0 * osc_period();
    t0 = $realtime;
    m = 0;
    while (osc_run && id == osc_id) begin
      m = m + 1;
      #(t0 + m * half - $realtime);
      if (osc_run && id == osc_id) OSC_DIV = ~OSC_DIV;
    end
  end

endmodule
