// Reset test of wake_seq: from unknown inputs, every output is known once pd_n is low.
`timescale 1ns / 1ps

module reset_test;

  localparam real TCK = 100.0;   // clk period, ns
  localparam int  N_CK = 10;     // clk periods checked under reset

  // one instance with ck running, one with ck stopped high; every input x from time 0
  logic ck_run, pd_n_run, ck_stop, pd_n_stop;
  wire  aw_run, awb_run, run_run, runb_run;
  wire  aw_stop, awb_stop, run_stop, runb_stop;

  wake_seq u_run  (.ck(ck_run),  .pd_n(pd_n_run),  .aw(aw_run),  .awb(awb_run),  .run(run_run),  .runb(runb_run));
  wake_seq u_stop (.ck(ck_stop), .pd_n(pd_n_stop), .aw(aw_stop), .awb(awb_stop), .run(run_stop), .runb(runb_stop));

  // outputs seen x or z after reset, one bit each: aw awb run runb
  logic [3:0] bad_run = '0, bad_stop = '0;

  function automatic logic [3:0] unknown4(input logic a, input logic b, input logic c, input logic d);
    return {(a ^ a) !== 1'b0, (b ^ b) !== 1'b0, (c ^ c) !== 1'b0, (d ^ d) !== 1'b0};
  endfunction

  task automatic check(input string when);
    logic [3:0] u_r, u_s;
    u_r = unknown4(aw_run, awb_run, run_run, runb_run);
    u_s = unknown4(aw_stop, awb_stop, run_stop, runb_stop);
    if (u_r != 4'b0)
      $display("unknown %0.1f ns, ck running, %s: aw %b awb %b run %b runb %b", $realtime, when,
               aw_run, awb_run, run_run, runb_run);
    if (u_s != 4'b0)
      $display("unknown %0.1f ns, ck stopped high, %s: aw %b awb %b run %b runb %b", $realtime, when,
               aw_stop, awb_stop, run_stop, runb_stop);
    bad_run  = bad_run | u_r;
    bad_stop = bad_stop | u_s;
  endtask

  initial begin
    #(TCK);
    $display("before reset, inputs x: ck running aw %b awb %b run %b runb %b; ck stopped aw %b awb %b run %b runb %b",
             aw_run, awb_run, run_run, runb_run, aw_stop, awb_stop, run_stop, runb_stop);

    // CK RUNNING AND CK STOPPED HIGH, pd_n still x
    fork
      forever begin
        ck_run = 1'b1; #(TCK / 2);
        ck_run = 1'b0; #(TCK / 2);
      end
    join_none
    ck_stop = 1'b1;
    #(1.5 * TCK);

    // RESET: pd_n low, checked at once and after every ck edge
    pd_n_run = 1'b0;
    pd_n_stop = 1'b0;
    #0.1 check("just after pd_n fell");
    repeat (2 * N_CK) begin
      @(ck_run);
      #0.1 check("under reset");
    end

    $display("after reset: ck running aw %b awb %b run %b runb %b; ck stopped aw %b awb %b run %b runb %b",
             aw_run, awb_run, run_run, runb_run, aw_stop, awb_stop, run_stop, runb_stop);
    $display("unknown_outputs = %0d", $countones(bad_run) + $countones(bad_stop));
    $finish;
  end

endmodule
