// Power-down sequencing of Croft-Hold: pd synchroniser, wake count, run and preset.
module wake_seq #(
  parameter int K = 3  // clk periods of preset between bias on and the first track (Croft-Hold architecture, "Phases")
) (
  input  logic ck,    // clk behind phase_gen's clock gate, held high in power-down
  input  logic pd_n,  // not pd: low enters power-down at once and resets every register
  output logic aw,    // awake: the bias generator runs (pda falls)
  output logic awb,
  output logic run,   // the phase clock-gate enable: track and hold run, the preset opens
  output logic runb
);

  // Release is synchronised to a rising edge of ck; entry is asynchronous.
  logic s1;
  always_ff @(posedge ck or negedge pd_n)
    if (!pd_n) {aw, s1} <= '0;
    else       {aw, s1} <= {s1, 1'b1};

  // Wake count: K rising edges with aw high before run, the bias settling under preset.
  logic [K-1:0] cnt;
  always_ff @(posedge ck or negedge pd_n)
    if (!pd_n) cnt <= '0;
    else begin
      cnt[0] <= aw;
      for (int i = 1; i < K; i++) cnt[i] <= cnt[i-1];
    end

  assign run  = cnt[K-1];
  assign awb  = ~aw;
  assign runb = ~run;

endmodule
