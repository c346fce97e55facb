power: active power at 10 MS/s, input moving, typical corner
* croft_hold released from power-down at 30 ns; after the wake (about 600 ns) it runs 10 periods, from
* 700 ns to 1.7 us, with the differential input alternating between -0.4 and +0.4 V each period.
* p_active_mw = vdd x mean(I(vdd) + I(ibias)) over those 10 periods.
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc
vinp_src vinp_src 0 pulse(0.4 0.8 10n 1n 1n 99n 200n)
vinn_src vinn_src 0 pulse(0.8 0.4 10n 1n 1n 99n 200n)
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
.csparam vddc={vdd}
.options method=gear reltol=1e-4
.save i(vdd) i(vib)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 1n 1.7u
meas tran ivdd avg i(vdd) from=0.7u to=1.7u
meas tran iib avg i(vib) from=0.7u to=1.7u
let i_vdd = -ivdd*1e6
let i_ib = iib*1e6
let p = vddc*(i_vdd + i_ib)*1e-3
echo "mean currents over 10 periods (uA): vdd $&i_vdd, ibias $&i_ib"
echo "p_active_mw = $&p"
.endc
.end
