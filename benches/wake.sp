wake: power-down release to the first hold within 0.05 % of 0.8 V, five clk phases and two forced starts
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc

.param trel_ns=300 force=0 vstart_frac=0
.csparam vddc={vdd}

* STIMULUS
* +0.4 V differential throughout, so every hold has the same steady value; pd high from t = 0 (a true
* power-down operating point, no .ic) and released at trel_ns
vinp_src vinp_src 0 0.8
vinn_src vinn_src 0 0.4
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vpd pd 0 pwl(0 {vdd} {trel_ns*1n} {vdd} {trel_ns*1n+1n} 0)

* FORCED STARTS (R5)
* bench switches that hold the outputs at vstart until the release (only when force = 1)
vfrc frc 0 pwl(0 {force} {trel_ns*1n} {force} {trel_ns*1n+0.1n} 0)
vst vst 0 {vstart_frac*vdd}
sfp voutp vst frc 0 sforce
sfn voutn vst frc 0 sforce
.model sforce sw(vt=0.5 vh=0.01 ron=10 roff=1e12)

.options method=gear reltol=1e-4
.save v(pd) v(clk) v(voutp) v(voutn) v(vcm) v(xch.vbn) v(xch.vbp) v(xch.vbc) v(xch.vbref) v(xch.p2) v(xch.p1d) v(xch.p1e) v(xch.pre) v(xch.pda)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
* pd released 0, 20, 40, 60, 80 ns after a clk rising edge (clk rises at 300 ns): wake_ph<ns>.raw
foreach trel 300 320 340 360 380
  alterparam trel_ns=$trel
  alterparam force=0
  reset
  tran 1n 1.75u
  write wake_ph{$trel}.raw v(pd) v(clk) v(voutp) v(voutn) v(vcm) v(xch.vbn) v(xch.vbp) v(xch.vbc) v(xch.vbref) v(xch.p2) v(xch.p1d) v(xch.p1e) v(xch.pre) v(xch.pda)
  destroy all
end
* outputs forced to 0 V (wake_out0.raw) and to vdd (wake_out1.raw) until the release at 330 ns
foreach vs 0 1
  alterparam trel_ns=330
  alterparam force=1
  alterparam vstart_frac=$vs
  reset
  tran 1n 1.75u
  write wake_out{$vs}.raw v(pd) v(clk) v(voutp) v(voutn) v(vcm) v(xch.vbn) v(xch.vbp) v(xch.vbc) v(xch.vbref) v(xch.p2) v(xch.p1d) v(xch.p1e) v(xch.pre) v(xch.pda)
  destroy all
end
.endc
.end
