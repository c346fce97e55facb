* Open-loop pfb_amp with its bias generator, shared by the dc_gain bench and the trim-code search
* (scripts/sweep_k.py). Every switched loop is closed at DC by elements that are open at AC (R3):
* - each input through 1 GH to its own-side output less half the wanted differential level v(lev), so
*   at DC the outputs sit at +-lev/2 about their common mode; the AC input comes through 1 F;
* - the sc_cmfb node ctl through 1 GH to its switched steady state, vbref + (output CM - vcm).
* Phases are static in .op/.ac (switches open, no preset, powered up) and switch in a transient.
* Sources vt0..vt5 (trim) and vlev are set by the calling deck.
.include benches/ibias.inc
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
* DC servo of the output level
bsp sp 0 v = v(voutp) - v(lev)/2
bsn sn 0 v = v(voutn) + v(lev)/2
lsp sp xp 1e9
lsn sn xn 1e9
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp xp 1
cacn acn xn 1
* DC closure of the common-mode loop at its switched steady state
bct cts 0 v = v(vbref) + 0.5*(v(voutp) + v(voutn)) - v(vcm)
lct cts xamp.ctl 1e9
* phases: static at DC, clocked at 10 MHz in a transient (p1e high 0..48 ns, p2 high 51..99 ns)
vp1e p1e 0 dc 0 pulse(0 {vdd} 0 0.2n 0.2n 48n 100n)
vp1eb p1eb 0 dc {vdd} pulse({vdd} 0 0 0.2n 0.2n 48n 100n)
vp2 p2 0 dc 0 pulse(0 {vdd} 51n 0.2n 0.2n 47.6n 100n)
vp2b p2b 0 dc {vdd} pulse({vdd} 0 51n 0.2n 0.2n 47.6n 100n)
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
