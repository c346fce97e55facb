* released from power-down at 30 ns, clocked for 1.1 us, then the last hold stretched to 2.25 us: the
* post step reads the error 45 ns after the clk pin's last fall against the stretched end
* input: +0.4 V differential in odd periods, -0.4 V in even ones; the last sample (clk fall at 1150 ns)
* takes +0.4 V after a -0.4 V sample
vinp_src vinp_src 0 pulse(0.4 0.8 110n 1n 1n 99n 200n)
vinn_src vinn_src 0 pulse(0.8 0.4 110n 1n 1n 99n 200n)
* clk: 100 ns period, high (track) first; the 12th fall at 1150 ns starts the stretched hold
vclk clk_src 0 pwl(0 0 0.2n {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0
+ 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0
+ 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0
+ 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0
+ 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 900n 0 900.2n {vdd} 950n {vdd} 950.2n 0
+ 1000n 0 1000.2n {vdd} 1050n {vdd} 1050.2n 0 1100n 0 1100.2n {vdd} 1150n {vdd} 1150.2n 0)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
.options method=gear reltol=1e-4
.save v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src) v(vcm) v(xch.xamp.ctl)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 0.25n 2.25u
let cm_t = 0.5*(v(voutp) + v(voutn))
meas tran vocm find cm_t at=2.25u
meas tran vcmn find v(vcm) at=2.25u
let cm_err = 1000*abs(vocm - vcmn)
write hold.raw v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
echo "output common mode at the end of the stretched hold: $&vocm V against vcm $&vcmn V"
echo "cm_err_mv = $&cm_err"
.endc
