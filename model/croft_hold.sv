// Real-number model of Croft-Hold: track with the offset stored, sample, a two-pole hold loop with a slew limit.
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

  // HOLD LOOP: L(s) = a0*beta / ((1 + s/w1)(1 + s/wp2)), w1 = wc/(a0*beta); the dominant node a
  // (a' = w1*(a0*beta*(vs - vo) - a)) slews at sr at most; the output follows it through wp2
  // (vo' = wp2*(a - vo)). Unclipped, the step is exact: x(t+h) = xs + F*(x(t) - xs), F = exp(M*h).
  real a, vo;         // dominant node and differential output, V
  real w1, h, m11, m12, m21, m22, f11, f12, f21, f22, vss_a, e2, ds, ramp;
  real t11, t12, t21, t22, u11, u12, u21, u22;
  initial begin vbp = 0.0; vbn = 0.0; vs = 0.0; a = 0.0; vo = 0.0; end

  // exp(M*h) of the 2x2 hold matrix, by its Taylor series (|M*h| is about 0.1)
  task automatic expm();
    integer k;
    f11 = 1.0; f12 = 0.0; f21 = 0.0; f22 = 1.0;
    t11 = 1.0; t12 = 0.0; t21 = 0.0; t22 = 1.0;
    for (k = 1; k <= 16; k++) begin
      u11 = (t11 * m11 + t12 * m21) * h / k;  u12 = (t11 * m12 + t12 * m22) * h / k;
      u21 = (t21 * m11 + t22 * m21) * h / k;  u22 = (t21 * m12 + t22 * m22) * h / k;
      t11 = u11; t12 = u12; t21 = u21; t22 = u22;
      f11 = f11 + t11; f12 = f12 + t12; f21 = f21 + t21; f22 = f22 + t22;
    end
  endtask

  initial begin
    #0;
    h   = dt * 1.0e-9;
    w1  = wc / (a0 * beta);
    m11 = -w1;  m12 = -wc;
    m21 = wp2;  m22 = -wp2;
    expm();
    e2  = $exp(-wp2 * h);
  end

  // hold starts: the flip's charge sharing feeds part of the step straight to the output
  always @(posedge p2) if (bias_ok && !pd) vo = vo + ff * (vs - vo);

  initial bias_ok = 1'b0;
  always begin
    #(dt);
    bias_ok = aw && ($realtime - t_aw >= t_bias);
    vbp = vinp + (vbp - vinp) * $exp(-h / tau_s(vinp));
    vbn = vinn + (vbn - vinn) * $exp(-h / tau_s(vinn));
    if (pd) begin
      a  = 0.0;               // outputs and top plates tied to vcm
      vo = 0.0;
      vs = 0.0;
    end else if (p2 && bias_ok) begin
      ds = w1 * (a0 * beta * (vs - vo) - a);
      if (ds > sr || ds < -sr) begin
        ramp = (ds > 0.0) ? sr : -sr;   // slewing: a ramps, vo follows through wp2
        vo = a + ramp * h - ramp / wp2 + (vo - a + ramp / wp2) * e2;
        a  = a + ramp * h;
      end else begin
        vss_a = a0 * beta * vs / (1.0 + a0 * beta);   // steady state: a = vo = vss_a
        ds = f11 * (a - vss_a) + f12 * (vo - vss_a);
        vo = vss_a + f21 * (a - vss_a) + f22 * (vo - vss_a);
        a  = vss_a + ds;
      end
    end else if (p1e && bias_ok) begin
      vo = vo * $exp(-wt * h);  // unity-gain reset: back to vcm, the offset stored on the top plates
      a  = vo;
    end
  end

  assign voutp = vcm + (pd ? 0.0 : 0.5 * (vo + vos));
  assign voutn = vcm - (pd ? 0.0 : 0.5 * (vo + vos));

endmodule
