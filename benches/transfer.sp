transfer: held value 45 ns into hold against the sampled input, nine levels over +-0.4 V differential, 10 MS/s
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc

* STIMULUS
* pd released at 30 ns; the staircase starts after 1 us, past the wake-up row's 1 us: one level a period,
* -0.4 V to +0.4 V differential in 0.1 V steps, each changing 10 ns into track (clk falls at 1050 to 1850 ns)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vinp_src vinp_src 0 pwl(0 0.4 1110n 0.4 1111n 0.45 1210n 0.45 1211n 0.5 1310n 0.5 1311n 0.55
+ 1410n 0.55 1411n 0.6 1510n 0.6 1511n 0.65 1610n 0.65 1611n 0.7 1710n 0.7 1711n 0.75 1810n 0.75 1811n 0.8)
vinn_src vinn_src 0 pwl(0 0.8 1110n 0.8 1111n 0.75 1210n 0.75 1211n 0.7 1310n 0.7 1311n 0.65
+ 1410n 0.65 1411n 0.6 1510n 0.6 1511n 0.55 1610n 0.55 1611n 0.5 1710n 0.5 1711n 0.45 1810n 0.45 1811n 0.4)

.options method=gear reltol=1e-4
.save v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 0.25n 1.9u
write transfer.raw v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
.endc
.end
