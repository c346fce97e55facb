offset: output offset with zero differential input, one mismatch sample, typical corner
* croft_hold released from power-down at 30 ns, both inputs at vcm, clocked at 10 MHz; the held
* differential output 45 ns into the hold that starts at 950 ns (clk fall) is the output offset of this
* sample. signoff runs it for 30 fixed seeds and takes sigma. A seed whose first stage latched stays in the
* statistic; it is flagged (R6): latched when |v(o1p) - v(o1n)| exceeds 0.1 V or the held output 0.2 V.
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
.options method=gear reltol=1e-4
.save v(voutp) v(voutn) v(xch.xamp.o1p) v(xch.xamp.o1n)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 0.5n 1u
let vdiff = v(voutp) - v(voutn)
let vo1diff = v(xch.xamp.o1p) - v(xch.xamp.o1n)
meas tran vos find vdiff at=995n
meas tran vo1 find vo1diff at=995n
let vos_mv = vos*1e3
let latched = (abs(vo1) gt 0.1) | (abs(vos) gt 0.2)
echo "first stage output difference $&vo1 V; latched flag $&latched"
echo "vos_mv = $&vos_mv"
.endc
.end
