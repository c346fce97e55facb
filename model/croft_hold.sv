// Real-number model of Croft-Hold: track with the offset stored, sample, a three-pole, one-zero hold loop with a slew
// limit.
`timescale 1ns / 1ps

module croft_hold (
  input  logic clk,     // high = track, falling edge = sampling instant
  input  logic pd,      // high = power-down, asynchronous
  input  real  vinp,
  input  real  vinn,
  input  real  vcm,
  output real  voutp,
  output real  voutn,
  output logic p1e,     // phases, for the benches: track (reset closed), hold (flip closed)
  output logic p2,
  output logic bias_ok  // the bias has settled since the last wake
);

  // PARAMETERS (plusargs; the defaults are the tt figures of the model bench, signoff sim model --corner tt,
  // 2026-12-25 10:03 UTC)
  real a0     = 2.658e4;   // open-loop differential DC gain
  real beta   = 0.974;     // feedback factor in hold
  real wc     = 2.581e8;   // hold-loop crossover, rad/s: fitted to the hold configuration's large step
  real wp2    = 1.389e9;   // hold-loop second pole, rad/s: fitted with wc
  real wp3    = 1.0e10;    // hold-loop third pole, rad/s, and
  real wz     = 1.0e10;    //   zero (the output stage's nulling resistor), both fitted with wc; wz = wp3 leaves
                           //   the two-pole loop, as these defaults do
  real sr     = 4.26e7;    // differential slew rate, V/s
  real ff     = 0.0867;    // share of the hold's step fed through to the output at once
  real wt     = 2.581e8;   // track (unity-gain reset) loop, rad/s
  real vos    = 0.0;       // differential output offset after the reset's cancellation, V
  real td_p1e = 0.474;     // clk pin fall to p1e fall (sampling instant), ns
  real td_p2  = 1.690;     // clk pin fall to p2 rise (hold starts), ns
  real td_r   = 0.367;     // clk pin rise to p2 fall; p1e rises td_r later, ns
  real t_bias = 250.0;     // wake: bias settled this long after aw rises, ns
  real rsrc   = 500.0;     // input source resistance per side, ohm
  real ron0   = 279.9;     // input switch resistance at vcm, ohm: ron = ron0 + ron1*u + ron2*u^2,
  real ron1   = 258.1;     //   u = the side's input level less vcm, V
  real ron2   = -1185.3;
  real cs     = 2.0e-12;   // sampling capacitor per side, F
  real noise  = 0.0;       // rms of the sampled noise, differential, V
  integer seed = 1;
  real dt     = 0.05;      // integration step, ns

  initial begin
    void'($value$plusargs("a0=%f", a0));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("wc=%f", wc));
    void'($value$plusargs("wp2=%f", wp2));
    void'($value$plusargs("wp3=%f", wp3));
    void'($value$plusargs("wz=%f", wz));
    void'($value$plusargs("sr=%f", sr));
    void'($value$plusargs("ff=%f", ff));
    void'($value$plusargs("wt=%f", wt));
    void'($value$plusargs("vos=%f", vos));
    void'($value$plusargs("td_p1e=%f", td_p1e));
    void'($value$plusargs("td_p2=%f", td_p2));
    void'($value$plusargs("td_r=%f", td_r));
    void'($value$plusargs("t_bias=%f", t_bias));
    void'($value$plusargs("rsrc=%f", rsrc));
    void'($value$plusargs("ron0=%f", ron0));
    void'($value$plusargs("ron1=%f", ron1));
    void'($value$plusargs("ron2=%f", ron2));
    void'($value$plusargs("cs=%f", cs));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("dt=%f", dt));
  end

  // SEQUENCING: the RTL itself, behind phase_gen's clock gate (held high in power-down)
  logic ck, aw, awb, run, runb;
  assign ck = pd | clk;
  wake_seq u_seq (.ck(ck), .pd_n(!pd), .aw(aw), .awb(awb), .run(run), .runb(runb));

  realtime t_aw;
  always @(posedge aw) t_aw = $realtime;

  // PHASES: non-overlapping, each edge after its delay from the clk pin; pd cuts both at once. The
  // delays are inertial: a request that turns back within its delay makes no edge (no runt, nothing late)
  wire trk_req  = aw && !pd && (clk || !run);
  wire hold_req = run && !pd && !clk;
  integer n_trk = 0, n_hold = 0;   // requests so far: a later one cancels a pending edge
  initial begin p1e = 1'b0; p2 = 1'b0; end
  task automatic p1e_edge(input logic v, input integer n);
    #(v ? 2.0 * td_r : td_p1e);
    if (n == n_trk) p1e = v;
  endtask
  task automatic p2_edge(input logic v, input integer n);
    #(v ? td_p2 : td_r);
    if (n == n_hold) p2 = v;
  endtask
  always @(trk_req) begin
    n_trk = n_trk + 1;
    fork p1e_edge(trk_req === 1'b1, n_trk); join_none
  end
  always @(hold_req) begin
    n_hold = n_hold + 1;
    fork p2_edge(hold_req === 1'b1, n_hold); join_none
  end

  // SAMPLING NETWORK: each bottom plate follows its input through rsrc + ron(level) into cs
  real vbp, vbn;      // bottom plates, each side
  real vs;            // held differential input, sampled when p1e falls
  function automatic real tau_s(input real v);
    real u, ron;
    u = v - vcm;
    ron = ron0 + ron1 * u + ron2 * u * u;
    if (ron < 0.0) ron = 0.0;   // the fit holds over the input range only (0.4 to 0.8 V)
    return (rsrc + ron) * cs;
  endfunction

  always @(negedge p1e) if (!pd) vs = vbp - vbn + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;

  // HOLD LOOP: L(s) = a0*beta*(1 + s/wz) / ((1 + s/w1)(1 + s/wp2)(1 + s/wp3)), w1 = wc/(a0*beta). The dominant
  // node a (a' = w1*(a0*beta*(vs - vo) - a)) slews at sr at most; b follows it through wp2 (b' = wp2*(a - b)); the
  // output follows b and, through the zero, b's slope (vo' = wp3*(b + b'/wz - vo)). With x = (a, b, vo) each step is
  // exact: unclipped, x(t+h) = xs + F*(x(t) - xs), F = exp(M*h), xs the steady state; slewing (a' = +-sr),
  // x(t+h) = Fs*x(t) +- sr*gs, Fs = exp(Ms*h), gs what a unit ramp of a adds in one step.
  real a, b, vo;      // dominant node, second-pole node and differential output, V
  real w1, h, ds, ramp, vss_a, da, db, dv, a_n, b_n;
  real m [0:3][0:3];  // the matrix whose exponential expm() takes: M*h (or Ms*h) with the ramp's column
  real ex [0:3][0:3]; // exp(m)
  real f [0:2][0:2];  // F, linear
  real fs [0:2][0:2]; // Fs, slewing
  real gs [0:2];
  initial begin vbp = 0.0; vbn = 0.0; vs = 0.0; a = 0.0; b = 0.0; vo = 0.0; end

  // ex = exp(m): m halved until its row norm is below 0.05, 12 Taylor terms, squared back
  task automatic expm();
    real p [0:3][0:3];
    real t [0:3][0:3];
    real u [0:3][0:3];
    real nrm, rs, acc;
    integer i, j, k, n, s;
    nrm = 0.0;
    for (i = 0; i < 4; i++) begin
      rs = 0.0;
      for (j = 0; j < 4; j++) rs = rs + ((m[i][j] < 0.0) ? -m[i][j] : m[i][j]);
      if (rs > nrm) nrm = rs;
    end
    s = 0;
    while (nrm > 0.05) begin nrm = nrm / 2.0; s++; end
    for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) begin
      p[i][j] = m[i][j] / (2.0 ** s);
      ex[i][j] = (i == j) ? 1.0 : 0.0;
      t[i][j] = ex[i][j];
    end
    for (n = 1; n <= 12; n++) begin
      for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) begin
        acc = 0.0;
        for (k = 0; k < 4; k++) acc = acc + t[i][k] * p[k][j];
        u[i][j] = acc / n;
      end
      for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) begin t[i][j] = u[i][j]; ex[i][j] = ex[i][j] + u[i][j]; end
    end
    repeat (s) begin
      for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) begin
        acc = 0.0;
        for (k = 0; k < 4; k++) acc = acc + ex[i][k] * ex[k][j];
        u[i][j] = acc;
      end
      for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) ex[i][j] = u[i][j];
    end
  endtask

  // rows b and vo of M*h, shared by the linear and the slewing matrix
  task automatic rows_b_vo();
    integer j;
    for (j = 0; j < 4; j++) begin m[1][j] = 0.0; m[2][j] = 0.0; m[3][j] = 0.0; end
    m[1][0] = wp2 * h;                    m[1][1] = -wp2 * h;                 // b' = wp2*(a - b)
    m[2][0] = wp3 * wp2 / wz * h;         m[2][1] = wp3 * (1.0 - wp2 / wz) * h;
    m[2][2] = -wp3 * h;                                                     // vo' = wp3*(b + b'/wz - vo)
  endtask

  initial begin : loop_matrices
    integer i, j;
    #0;
    h   = dt * 1.0e-9;
    w1  = wc / (a0 * beta);
    rows_b_vo();                          // linear: a' = -w1*a - wc*vo (+ the input, in xs)
    m[0][0] = -w1 * h;  m[0][1] = 0.0;  m[0][2] = -wc * h;  m[0][3] = 0.0;
    expm();
    for (i = 0; i < 3; i++) for (j = 0; j < 3; j++) f[i][j] = ex[i][j];
    rows_b_vo();                          // slewing: a' = 1 through the constant fourth state
    m[0][0] = 0.0;  m[0][1] = 0.0;  m[0][2] = 0.0;  m[0][3] = h;
    expm();
    for (i = 0; i < 3; i++) begin
      for (j = 0; j < 3; j++) fs[i][j] = ex[i][j];
      gs[i] = ex[i][3];
    end
  end

  // hold starts: the flip's charge sharing feeds part of the step straight to the output (and b behind it)
  always @(posedge p2) if (bias_ok && !pd) begin
    vo = vo + ff * (vs - vo);
    b  = b + ff * (vs - b);
  end

  initial bias_ok = 1'b0;
  always begin
    #(dt);
    bias_ok = aw && ($realtime - t_aw >= t_bias);
    vbp = vinp + (vbp - vinp) * $exp(-h / tau_s(vinp));
    vbn = vinn + (vbn - vinn) * $exp(-h / tau_s(vinn));
    if (pd) begin
      a  = 0.0;               // outputs and top plates tied to vcm
      b  = 0.0;
      vo = 0.0;
      vs = 0.0;
    end else if (p2 && bias_ok) begin
      ds = w1 * (a0 * beta * (vs - vo) - a);
      if (ds > sr || ds < -sr) begin
        ramp = (ds > 0.0) ? sr : -sr;   // slewing: a ramps, b and vo follow it
        a_n = fs[0][0] * a + fs[0][1] * b + fs[0][2] * vo + ramp * gs[0];
        b_n = fs[1][0] * a + fs[1][1] * b + fs[1][2] * vo + ramp * gs[1];
        vo  = fs[2][0] * a + fs[2][1] * b + fs[2][2] * vo + ramp * gs[2];
      end else begin
        vss_a = a0 * beta * vs / (1.0 + a0 * beta);   // steady state: a = b = vo = vss_a
        da = a - vss_a;  db = b - vss_a;  dv = vo - vss_a;
        a_n = vss_a + f[0][0] * da + f[0][1] * db + f[0][2] * dv;
        b_n = vss_a + f[1][0] * da + f[1][1] * db + f[1][2] * dv;
        vo  = vss_a + f[2][0] * da + f[2][1] * db + f[2][2] * dv;
      end
      a = a_n;
      b = b_n;
    end else if (p1e && bias_ok) begin
      vo = vo * $exp(-wt * h);  // unity-gain reset: back to vcm, the offset stored on the top plates
      a  = vo;
      b  = vo;
    end
  end

  assign voutp = vcm + (pd ? 0.0 : 0.5 * (vo + vos));
  assign voutn = vcm - (pd ? 0.0 : 0.5 * (vo + vos));

endmodule
