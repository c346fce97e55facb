transfer_cm: held value and output common mode 45 ns into hold, nine levels over +-0.4 V differential, input common mode vcm + 0.1 V and vcm - 0.1 V, 10 MS/s
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc

.param icm=0.6

* STIMULUS
* as benches/transfer.sp: pd released at 30 ns; one level a period from 1.1 us, -0.4 V to +0.4 V
* differential in 0.1 V steps, each changing 10 ns into track (clk falls at 1050 to 1850 ns);
* each input is the input common mode plus or minus half the differential level
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vicm_src icm_n 0 {icm}
vinp_src vinp_src icm_n pwl(0 -0.2 1110n -0.2 1111n -0.15 1210n -0.15 1211n -0.1 1310n -0.1 1311n -0.05
+ 1410n -0.05 1411n 0 1510n 0 1511n 0.05 1610n 0.05 1611n 0.1 1710n 0.1 1711n 0.15 1810n 0.15 1811n 0.2)
vinn_src vinn_src icm_n pwl(0 0.2 1110n 0.2 1111n 0.15 1210n 0.15 1211n 0.1 1310n 0.1 1311n 0.05
+ 1410n 0.05 1411n 0 1510n 0 1511n -0.05 1610n -0.05 1611n -0.1 1710n -0.1 1711n -0.15 1810n -0.15 1811n -0.2)

.options method=gear reltol=1e-4
.save v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
* input common mode vcm + 0.1 V
alterparam icm=0.7
reset
tran 0.25n 1.9u
write transfer_cm_hi.raw v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
destroy all
* input common mode vcm - 0.1 V
alterparam icm=0.5
reset
tran 0.25n 1.9u
write transfer_cm_lo.raw v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
destroy all
.endc
.end
