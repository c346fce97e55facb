flip_boost: the gate-boosted input switches, ron against level, peak device voltages, gate droop and turn-off margin
.include design/wake_seq.spice
.include design/phase_gen.spice
.include design/flip_array.spice

* A: PHASE_GEN DRIVING FLIP_ARRAY, 10 MS/S AFTER A FAST WAKE
* clk at 50 MHz until 200 ns so that the wake count is spent early, then 100 ns periods (repeated from
* 200 ns); each bottom plate starts its track 0.4 V from its input (E5): p side input 0.8 V and held
* output 0.4 V, n side the reverse
vdd  vdd  0 {vdd}
vclk clks 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0
+ 50n 0 50.2n {vdd} 60n {vdd} 60.2n 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0 90n 0 90.2n {vdd}
+ 100n {vdd} 100.2n 0 110n 0 110.2n {vdd} 120n {vdd} 120.2n 0 130n 0 130.2n {vdd} 140n {vdd} 140.2n 0
+ 150n 0 150.2n {vdd} 160n {vdd} 160.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 190n 0 190.2n {vdd}
+ 200n {vdd} 250n {vdd} 250.2n 0 299.8n 0 300n {vdd}) r=200n
rclk clks clk 500
vpd  pd 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vcm  vcm 0 0.6
vinps vinps 0 0.8
rinp vinps vinp 500
vinns vinns 0 0.4
rinn vinns vinn 500
vop  voutp 0 0.4
von  voutn 0 0.8
cxp  xp 0 0.3p
cxn  xn 0 0.3p
rxp  xp vcm 10k
rxn  xn vcm 10k
XPG clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd 0 phase_gen
XFA vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
* the other blocks' gates and croft_hold's wire on the phase lines (as benches/blocks/phase_tran.sp)
ca1 p1e 0 50f
ca2 p1eb 0 50f
ca3 p2 0 50f
ca4 p2b 0 50f
ca5 pre 0 50f
ca6 preb 0 50f
ca7 pda 0 100f
ca8 pdab 0 100f
XW5 p1e 0 cparasitic c=32f
XW6 p1eb 0 cparasitic c=32f
XW7 p2 0 cparasitic c=32f
XW8 p2b 0 cparasitic c=32f
XW9 p1d 0 cparasitic c=12f
XW10 p1db 0 cparasitic c=12f
XW13 pda 0 cparasitic c=38f
XW14 pdab 0 cparasitic c=38f

* B: RON AGAINST LEVEL AND THE LONG TRACK
* charged for 50 ns, then p1e and p1d high for 450 ns (the wake preset's long track); p2 held closed, so
* input -> bottom plate -> output is one path with 2 mV across it; nine levels of 40 ns from 100 ns
* (0.4 to 0.8 V), then back to 0.4 V for the droop
vlev lb 0 pwl(0 0.4 140n 0.4 140.1n 0.45 180n 0.45 180.1n 0.5 220n 0.5 220.1n 0.55 260n 0.55 260.1n 0.6
+ 300n 0.6 300.1n 0.65 340n 0.65 340.1n 0.7 380n 0.7 380.1n 0.75 420n 0.75 420.1n 0.8 460n 0.8 460.1n 0.4)
vbinp binp lb 2m
vbinn binn lb 2m
vbop  bop lb 0
vbon  bon lb 0
vbxp  bxp lb 0
vbxn  bxn lb 0
vbp1e  bp1e  0 pwl(0 0 50n 0 50.2n {vdd})
vbp1eb bp1eb 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vbp1d  bp1d  0 pwl(0 0 51n 0 51.2n {vdd})
vbp1db bp1db 0 pwl(0 {vdd} 51n {vdd} 51.2n 0)
vbp2   bp2   0 {vdd}
vbp2b  bp2b  0 0
vbpda  bpda  0 0
vbpdab bpdab 0 {vdd}
XFB binp binn bxp bxn bop bon vcm bp1e bp1eb bp1d bp1db bp2 bp2b bpda bpdab vdd 0 flip_array

* C: THE INPUT NMOS ALONE, ITS CONSTANT-CURRENT THRESHOLD (100 NA * W/L) WITH ITS SOURCE AT 0.4 V
vtg tg 0 pwl(0 0 500n {vdd})
vtd td 0 0.45
vts ts 0 0.4
XVT td tg ts 0 sg13_lv_nmos w=8u l=0.13u ng=4

.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(clk) v(p1e) v(p1d) v(p1db) v(p2) v(p2b) v(p1eb) v(vinp) v(vinn) v(voutp) v(voutn) v(xp) v(xn) v(vcm)
+ v(pda) v(pdab) v(xfa.bpp) v(xfa.bpn) v(xfa.gp) v(xfa.gn) v(xfa.yp) v(xfa.yn) v(xfa.xpb) v(xfa.xnb)
+ v(xfa.qp) v(xfa.qn) v(xfa.kp) v(xfa.kn) v(xfa.da) v(xfa.dc) v(xfa.dr) v(xfa.dcb) v(xfa.dl) v(xfa.na) v(xfa.nbst) v(xfa.bst) v(xfa.bstb)
+ v(binp) v(binn) v(bop) v(bon) v(xfb.bpp) v(xfb.bpn) v(xfb.gp) v(xfb.gn) v(xfb.xpb) v(xfb.xnb)
+ i(vbop) i(vbon) v(tg) i(vtd)
.csparam vv={vdd}
.control
set noaskquit
* operating point: the transient op alone, 0.3 us in 1 ns steps (everything is static in power-down);
* rshunt (1 TOhm from every node) as in phase_tran. Newton and the transient op that follows it failed at
* ss_cold with the 500 ohm sources. 0.1 ns steps: every figure within 0.001 V, 0.1 ns and 0.1 ohm of
* 0.05 ns steps at ss_cold, 54 s of CPU against 96 s (by hand, 2026-12-26 01:27 to 01:31 UTC)
optran 0 0 0 1n 0.3u 0
tran 0.1n 500n
write flip_boost.raw
.endc
.end
