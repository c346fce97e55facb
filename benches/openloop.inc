* Open-loop pfb_amp with its bias generator, shared by the dc_gain bench and the trim-code search
* (scripts/sweep_k.py). Every switched loop is closed at DC (R3), here by ideal sources that hold at AC too:
* - each input is driven by its own-side output less half the wanted differential level v(lev) (a
*   B-source of zero output impedance), so the outputs sit at +-lev/2 about their common mode; the AC
*   stimulus is a differential source in series with those drives (Middlebrook's voltage injection into
*   a gate, where it is exact): with 1 V injected, the amplifier's gain is A = 1/(v(xp) - v(xn)) - 1,
*   positive when it amplifies and negative when the first stage latches;
* - the sc_cmfb node ctl is driven to its switched steady state, vbref + (output CM - vcm), through a
*   switch that is closed for .op and .ac and opens 10 ns into a transient, where the clocked sc_cmfb
*   takes over (the .op-against-transient print, R3).
* The first cut closed both loops through 1 GH inductors and took the AC input through 1 F; at -20 C
* ngspice's operating point then failed and its transient fallback could not move the nodes behind the
* inductors (Croft-Hold design notes, "Whole circuit and benches").
* Sources vt0..vt5 (trim) and vlev are set by the calling deck, which also includes benches/ibias.inc
* (the ibias pin's source) before this file.
* straight to source stepping: gmin stepping fails on every operating point of this loop (design notes)
* and gear integration for ngspice's transient-op fallback, which with the default method stopped on
* 'timestep too small' at some points (scratch deck, tt, 27 C, code 11 at +0.3 V)
.options gminsteps=0 itl1=100 method=gear
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
xbias ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
xamp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
clp voutp 0 2p
cln voutn 0 2p
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vlev lev 0 0
* servo of the output level, with the AC injection in series
bsp sp 0 v = v(voutp) - v(lev)/2
bsn sn 0 v = v(voutn) + v(lev)/2
vinjp xp sp dc 0 ac 0.5
vinjn xn sn dc 0 ac -0.5
* the common-mode loop at its switched steady state (switch closed at DC and AC, open in a transient)
bct cts 0 v = v(vbref) + 0.5*(v(voutp) + v(voutn)) - v(vcm)
vctsw ctsw 0 dc 1 pulse(1 0 10n 1n 1n 1 2)
sct cts xamp.ctl ctsw 0 sctl
.model sctl sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
* phases: static at DC, clocked at 10 MHz in a transient (p1e high 0..48 ns, p2 high 51..99 ns)
vp1e p1e 0 dc 0 pulse(0 {vdd} 0 0.2n 0.2n 48n 100n)
vp1eb p1eb 0 dc {vdd} pulse({vdd} 0 0 0.2n 0.2n 48n 100n)
vp2 p2 0 dc 0 pulse(0 {vdd} 51n 0.2n 0.2n 47.6n 100n)
vp2b p2b 0 dc {vdd} pulse({vdd} 0 51n 0.2n 0.2n 47.6n 100n)
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
