sndr_tran: 64 held samples of a coherent 4.84 MHz sine (bin 31 of 64), 0.8 Vpp differential, 10 MS/s, 2 pF per side
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc

* STIMULUS
* fin = 31/64 of 10 MS/s: 31 is odd and coprime with 64, so the 64 samples take 64 distinct phases
.param fin={31/64*10e6}
* each side 0.6 V +- 0.2 V, opposite in sign
vinp_src vinp_src 0 sin(0.6 0.2 {fin})
vinn_src vinn_src 0 sin(0.6 -0.2 {fin})
* clk: 100 ns period, high (track) first; falls at 50 ns + k 100 ns, k = 0 .. wake+63
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
* power-down released at 30 ns as in the hold bench; the first `wake` periods are the lead-in, the 64
* falls from 50 ns + wake 100 ns are the record, the last read 45 ns later (scripts/sndr.py reads `wake`
* here and gives the model the same lead-in)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)
* wake = 7: fall 7 is the first whose hold is read after the release plus the longest wake-up of the
* corners that run this record (694.6 ns at ss_cold; CI run of 49e6532), at 795 ns against 725 ns
.param wake=7
* 0.5 ns steps: with the gate-boosted switches the record at ss_cold gives 84.01 dB against 85.39 dB in
* 0.25 ns steps (by hand on the sndr bench's deck, 2026-12-26 00:40 to 00:55 UTC); single-thread time at
* ss_cold 500 s of CPU (571 s in 0.25 ns steps; budget 600 s); scripts/sndr.py --tran-step runs another step
.param tran_step=0.5n
.csparam tstep={tran_step}
.csparam tstop={(wake+64)*100n}

.options method=gear reltol=1e-4
.save v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
.control
set noaskquit
* operating point: ngspice's transient op alone, as in the hold bench (Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran $&tstep $&tstop
write sndr_tran.raw v(clk) v(voutp) v(voutn) v(vinp_src) v(vinn_src)
.endc
.end
