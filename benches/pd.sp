pd: power-down current with the clock running, fast corner at 85 C
* croft_hold held in power-down (pd high from t = 0) for 2.2 us with clk running at 10 MHz and the inputs at
* vcm +- 0.2 V. Mean currents over the last 1 us. ipd_ua is the architecture's definition, the current into
* vdd and ibias together (R7: I(ibias) printed apart); ipd_all_ua is the sum of the positive currents into
* every pin, vcm, vinp and vinn included (second review, case 3).
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc
vinp_src vinp_src 0 0.8
vinn_src vinn_src 0 0.4
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vpd pd 0 {vdd}
.options method=gear reltol=1e-4
.save i(vdd) i(vib) i(vicm) i(vinpm) i(vinnm) v(ibias)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 1n 2.2u
meas tran ivdd avg i(vdd) from=1.2u to=2.2u
meas tran iib avg i(vib) from=1.2u to=2.2u
meas tran icm avg i(vicm) from=1.2u to=2.2u
meas tran iinp avg i(vinpm) from=1.2u to=2.2u
meas tran iinn avg i(vinnm) from=1.2u to=2.2u
meas tran vpin avg v(ibias) from=1.2u to=2.2u
* the source vdd delivers -i(vdd) into the pin; vib, vicm, vinpm, vinnm carry the pin currents into the IP
let i_vdd = -ivdd*1e6
let i_ib = iib*1e6
let i_cm = icm*1e6
let i_inp = iinp*1e6
let i_inn = iinn*1e6
let ipd = i_vdd + i_ib
let ipd_all = (i_vdd gt 0)*i_vdd + (i_ib gt 0)*i_ib + (i_cm gt 0)*i_cm + (i_inp gt 0)*i_inp + (i_inn gt 0)*i_inn
echo "currents into the pins in power-down (uA): vdd $&i_vdd, ibias $&i_ib, vcm $&i_cm, vinp $&i_inp, vinn $&i_inn"
echo "ibias pin voltage in power-down: $&vpin V"
echo "ipd_ua = $&ipd"
echo "ipd_all_ua = $&ipd_all"
.endc
.end
