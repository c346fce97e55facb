// Self-checking bench of the power-down sequencing around the Croft-Hold real-number model.
`timescale 1ns / 1ps

module tb_wake_seq;

  localparam real T       = 100.0;   // clk period, ns (10 MS/s), high = track
  localparam real VCM     = 0.6;
  localparam int  K       = 3;       // wake count of the plan (Croft-Hold architecture, "Phases")
  localparam real T_BIAS  = 250.0;   // bias budget: least preset, ns
  localparam real T_READ  = 45.0;    // hold read after the clk pin's fall, ns
  localparam real T_ROW   = 1000.0;  // wake row: release to the end of the first good hold, ns
  localparam real TOL     = 400e-6;  // 0.05 % of 0.8 V, differential
  localparam real T_FEW   = 5.0;     // a phase falls within this after entry; a shorter pulse is a runt, ns

  logic clk, pd;
  real  vinp = VCM, vinn = VCM, vcm = VCM;
  real  voutp, voutn;
  logic p1e, p2, bias_ok;

  croft_hold dut (.clk(clk), .pd(pd), .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn),
                  .p1e(p1e), .p2(p2), .bias_ok(bias_ok));

  // the sequencing RTL inside the model
  wire aw = dut.aw, awb = dut.awb, run = dut.run, runb = dut.runb;

  int failures = 0;
  task automatic fail(input string why);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, why);
  endtask

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // true also for a NaN: a comparison with NaN is false
  function automatic bit off_by(input real x, input real lim);
    return !(absr(x) <= lim);
  endfunction

  // CLOCK AND INPUT: a differential step per period, 10 ns into track, over the 0.8 Vpp range
  initial forever begin
    clk = 1'b1; #(T / 2);
    clk = 1'b0; #(T / 2);
  end

  function automatic real level(input int n);
    case (n % 4)
      0: return 0.4;
      1: return -0.4;
      2: return 0.2;
      default: return -0.3;
    endcase
  endfunction

  int n_rise = 0;
  realtime t_rise = -1.0e6;
  always @(posedge clk) begin
    n_rise++;
    t_rise = $realtime;
  end

  always @(posedge clk) begin
    #10.0;
    vinp = VCM + 0.5 * level(n_rise);
    vinn = VCM - 0.5 * level(n_rise);
  end

  // RELEASE AND ENTRY: what each check needs to know of the last of each
  realtime t_rel = -1.0e6, t_entry = -1.0e6, t_aw = -1.0e6, t_run = -1.0e6;
  int n_rel = 0, n_aw = 0, rel_id = 0, entry_id = 0, n_holds = 0;
  bit waking = 0, aw_seen = 0, run_seen = 0, first_hold_seen = 0, first_hold_done = 0;

  // the whole wake within the row: a good first hold has ended 1 us after release
  task automatic watch_row(input int rid, input int eid);
    #(T_ROW + 0.5);
    if (rel_id == rid && entry_id == eid && !first_hold_done) begin
      if (!aw_seen) fail("aw did not rise within 1 us of release");
      else if (!run_seen) fail("run did not rise within 1 us of release");
      else if (!first_hold_seen) fail("no hold within 1 us of release");
    end
  endtask

  always @(negedge pd) if ($realtime > 0.0) begin
    t_rel = $realtime;
    n_rel = n_rise;
    rel_id++;
    waking = 1;
    {aw_seen, run_seen, first_hold_seen, first_hold_done} = '0;
    fork watch_row(rel_id, entry_id); join_none
  end

  always @(posedge pd) begin
    t_entry = $realtime;
    entry_id++;
    waking = 0;
  end

  // WAKE: aw on the first or second rising edge after release, run K edges later, preset >= bias budget
  always @(posedge aw) begin
    if (!waking) fail("aw rose with no release before it");
    else begin
      if (n_rise - n_rel < 1 || n_rise - n_rel > 2)
        fail($sformatf("aw rose on rising clk edge %0d after release, not the first or second", n_rise - n_rel));
      if ($realtime != t_rise) fail("aw rose off a rising clk edge");
      t_aw = $realtime;
      n_aw = n_rise;
      aw_seen = 1;
    end
  end

  always @(posedge run) begin
    if (!waking || !aw_seen) fail("run rose with no aw before it since release");
    else begin
      if (n_rise - n_aw != K)
        fail($sformatf("run rose %0d rising clk edges after aw, not %0d", n_rise - n_aw, K));
      if ($realtime - t_aw < T_BIAS)
        fail($sformatf("preset lasted %0.1f ns, under the %0.0f ns bias budget", $realtime - t_aw, T_BIAS));
      t_run = $realtime;
      run_seen = 1;
    end
  end

  // PHASES: never together, no runt, nothing rises in power-down, no hold before run or bias
  realtime t_p1e_r = -1.0e6, t_p1e_f = -1.0e6, t_p2_r = -1.0e6, t_p2_f = -1.0e6;

  always @(p1e or p2)
    if (p1e === 1'b1 && p2 === 1'b1) fail("p1e and p2 high together");

  always @(p2 or run or pd)
    if (p2 === 1'b1 && pd === 1'b0 && run !== 1'b1) fail("p2 high with run low: a hold before run");

  always @(posedge p1e) begin
    if (pd !== 1'b0) fail("p1e rose in power-down");
    if ($realtime - t_p1e_f < T_FEW) fail($sformatf("p1e low for only %0.3f ns (runt)", $realtime - t_p1e_f));
    t_p1e_r = $realtime;
  end

  always @(posedge p2) begin
    if (pd !== 1'b0) fail("p2 rose in power-down");
    if (run !== 1'b1) fail("p2 rose before run");
    if (bias_ok !== 1'b1) fail("p2 rose before the bias settled");
    if ($realtime - t_p2_f < T_FEW) fail($sformatf("p2 low for only %0.3f ns (runt)", $realtime - t_p2_f));
    t_p2_r = $realtime;
  end

  // Entry is asynchronous and must end a phase within T_FEW, so a pulse that began before entry and is
  // cut by it may be short: it is printed, not counted; any other short pulse is a runt.
  task automatic pulse_end(input string name, input realtime t_r);
    real w;
    w = $realtime - t_r;
    if (w < T_FEW) begin
      if (pd === 1'b1 && t_r < t_entry && $realtime - t_entry <= T_FEW)
        $display("note %0.3f ns: %s pulse of %0.3f ns cut by pd entry", $realtime, name, w);
      else fail($sformatf("%s pulse of only %0.3f ns (runt)", name, w));
    end
  endtask

  always @(negedge p1e) begin
    pulse_end("p1e", t_p1e_r);
    t_p1e_f = $realtime;
  end

  always @(negedge p2) begin
    pulse_end("p2", t_p2_r);
    t_p2_f = $realtime;
  end

  // UNKNOWNS AND COMPLEMENTS, just after each clk edge (Icarus 13's $isunknown of a concatenation is
  // true for known bits: the xor reduction is x or z for any unknown bit)
  always @(clk) if ($realtime > 0.0) begin
    #0.01;
    if ((^{p1e, p2, bias_ok, aw, awb, run, runb}) === 1'bx)
      fail($sformatf("unknown: p1e %b p2 %b bias_ok %b aw %b awb %b run %b runb %b",
                     p1e, p2, bias_ok, aw, awb, run, runb));
    else if (awb !== ~aw || runb !== ~run) fail("awb or runb not the complement of aw or run");
  end

  // POWER-DOWN STATE: phases, aw and run low, outputs at vcm, T_FEW after entry and at each clk fall
  task automatic pd_state(input string when);
    if (p1e !== 1'b0) fail({"p1e not low ", when});
    if (p2 !== 1'b0) fail({"p2 not low ", when});
    if (aw !== 1'b0) fail({"aw not low ", when});
    if (run !== 1'b0) fail({"run not low ", when});
    if (off_by(voutp - vcm, 1e-6) || off_by(voutn - vcm, 1e-6))
      fail($sformatf("outputs %0.6f and %0.6f V, not at vcm, %s", voutp, voutn, when));
  endtask

  always @(posedge pd) begin
    #(T_FEW);
    if (pd === 1'b1) pd_state("a few ns after entry");
  end

  always @(negedge clk)
    if (pd === 1'b1 && $realtime - t_entry >= T_FEW) pd_state("in power-down");

  // HOLDS: each read 45 ns after its clk fall against the input at the fall; the first after release also
  // ends within the row
  always @(negedge clk) if (pd === 1'b0 && run === 1'b1) begin : hold_read
    real vin, err;
    realtime tf;
    int eid;
    bit first;
    vin = vinp - vinn;
    tf = $realtime;
    eid = entry_id;
    first = !first_hold_seen;
    first_hold_seen = 1;
    #(T_READ);
    if (entry_id == eid) begin
      n_holds++;
      err = (voutp - voutn) - vin;
      if (p2 !== 1'b1) fail("p2 not high 45 ns into the hold");
      if (off_by(err, TOL))
        fail($sformatf("hold %0.1f uV off its input %0.3f V 45 ns after the clk fall%s", err * 1e6, vin,
                       first ? " (first hold after release)" : ""));
      if (first) begin
        #(T / 2 - T_READ + T_FEW);
        if (entry_id == eid) begin
          if (p2 !== 1'b0 || t_p2_f < tf) fail("no p2 pulse that ends the first hold after release");
          else if (t_p2_f - t_rel > T_ROW)
            fail($sformatf("first hold after release ended %0.1f ns after release", t_p2_f - t_rel));
          else begin
            first_hold_done = 1;
            $display({"release at clk phase %5.1f ns: aw on rising edge %0d, preset %0.1f ns, first hold read ",
                      "%0.1f ns and ended %0.1f ns after release, error %0.1f uV"},
                     t_rel - T * $floor(t_rel / T), n_aw - n_rel, t_run - t_aw, tf + T_READ - t_rel,
                     t_p2_f - t_rel, err * 1e6);
          end
        end
      end
    end
  end

  // SCHEDULE
  task automatic awake(input int periods);
    repeat (periods) @(posedge clk);
  endtask

  // power-down of whole periods, released at a phase after a rising clk edge
  task automatic pd_periods(input int periods, input real phase);
    repeat (periods) @(posedge clk);
    #(phase) pd = 1'b0;
  endtask

  task automatic enter_mid_hold();
    @(negedge clk);
    #(T / 4) pd = 1'b1;
  endtask

  function automatic real rel_phase(input int i);
    case (i)
      20: return 0.1;
      21: return 49.9;
      22: return 50.1;
      23: return 99.9;
      default: return 2.5 + 5.0 * i;
    endcase
  endfunction

  // short power-down: entry phase after a rising edge, and length (under one period)
  function automatic real short_entry(input int i);
    case (i)
      0: return 25.0;   // mid-track
      1: return 75.0;   // mid-hold
      2: return 0.5;    // around the rising edge
      3: return 1.5;
      4: return 2.5;
      5: return 49.5;   // around the falling edge
      6: return 50.5;
      7: return 51.5;
      8: return 53.0;
      default: return 99.5;
    endcase
  endfunction

  function automatic real short_len(input int i);
    case (i)
      0: return 30.0;
      1: return 60.0;
      2: return 90.0;
      3: return 45.0;
      4: return 95.0;
      5: return 20.0;
      6: return 70.0;
      7: return 85.0;
      8: return 40.0;
      default: return 10.0;
    endcase
  endfunction

  int i;
  initial begin
    pd = 1'b1;   // from x at time 0: the registers reset

    // release at every clk phase after 2 us of power-down; entry mid-hold
    for (i = 0; i < 24; i++) begin
      pd_periods(20, rel_phase(i));
      awake(12);
      enter_mid_hold();
    end

    // long power-down, 10 us, released in track and in hold
    pd_periods(100, 37.5);
    awake(12);
    enter_mid_hold();
    pd_periods(100, 80.0);
    awake(12);

    // short power-down, under one period, entered at phases around each clk edge
    for (i = 0; i < 10; i++) begin
      @(posedge clk);
      #(short_entry(i)) pd = 1'b1;
      #(short_len(i)) pd = 1'b0;
      awake(12);
    end

    awake(2);
    $display("checked %0d releases, %0d entries, %0d holds", rel_id, entry_id, n_holds);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
