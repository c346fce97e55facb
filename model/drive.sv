// Stimulus for the Croft-Hold model as the transistor benches drive the circuit: the hold step or a coherent sine.
`timescale 1ns / 1ps

module drive;

  localparam real T = 100.0;       // clk period, ns (10 MS/s)
  localparam real VCM = 0.6;

  logic clk = 1'b0, pd = 1'b1;
  real vinp = VCM, vinn = VCM, vcm = VCM;
  real voutp, voutn;
  logic p1e, p2, bias_ok;

  croft_hold dut (.clk(clk), .pd(pd), .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn),
                  .p1e(p1e), .p2(p2), .bias_ok(bias_ok));

  string mode, out;
  integer fd, n, m, k, i, wake;
  real amp, fin, t0, t_end, t_fall;

  // the hold bench (benches/hold.inc): pd released at 30 ns; clk high first, 12 periods; inputs step
  // between -0.4 and +0.4 V differential at 110 ns and every 100 ns; the 12th fall (1150 ns) is held to 2250 ns
  task automatic hold_step();
    fork
      begin
        #30.5 pd = 1'b0;
      end
      begin
        #110.0;
        forever begin
          vinp = 0.8; vinn = 0.4; #100.0;
          vinp = 0.4; vinn = 0.8; #100.0;
        end
      end
    join_none
    vinp = 0.4; vinn = 0.8;
    for (k = 0; k < 12; k++) begin
      clk = 1'b1; #50.0;
      clk = 1'b0; t_fall = $realtime;
      if (k < 11) #50.0;
    end
    // record of the stretched hold: the differential output every 0.1 ns, then its end value
    for (i = 0; i <= 11000; i++) begin
      $fdisplay(fd, "%.4f %.9e", $realtime - t_fall, voutp - voutn);
      #0.1;
    end
    $fdisplay(fd, "end %.4f %.9e", $realtime - t_fall, voutp - voutn);
  endtask

  // a coherent sine of bin m in n samples near Nyquist: pd released, `wake` periods, then n samples,
  // each held value read 45 ns after its clk fall together with the input at the fall; `wake` is the
  // transistor deck's lead-in (benches/sndr_tran.sp), given by the caller so that the records line up
  task automatic sine();
    real vin_fall;
    if (wake < 0) begin
      $display("drive: mode sine needs +wake=<clk periods before the record>");
      $fatal(1);
    end
    fin = m / (n * T);             // cycles per ns
    fork
      begin
        #30.5 pd = 1'b0;
      end
      forever begin
        vinp = VCM + 0.5 * amp * $sin(6.283185307179586 * fin * $realtime);
        vinn = 2.0 * VCM - vinp;
        #0.05;
      end
    join_none
    for (k = 0; k < wake + n; k++) begin
      clk = 1'b1; #50.0;
      clk = 1'b0; vin_fall = vinp - vinn;
      #45.0;
      if (k >= wake) $fdisplay(fd, "%0d %.9e %.9e", k - wake, vin_fall, voutp - voutn);
      #5.0;
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "hold";
    if (!$value$plusargs("out=%s", out)) out = "model.out";
    if (!$value$plusargs("n=%d", n)) n = 4096;
    if (!$value$plusargs("m=%d", m)) m = 2047;
    if (!$value$plusargs("amp=%f", amp)) amp = 0.4;
    if (!$value$plusargs("wake=%d", wake)) wake = -1;
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("drive: cannot open %s", out);
      $fatal(1);
    end
    if (mode == "hold") hold_step();
    else if (mode == "sine") sine();
    else begin
      $display("drive: unknown mode %s", mode);
      $fatal(1);
    end
    $fclose(fd);
    $finish;
  end

endmodule
