* croft_hold in hold without phase_gen, the amplifier's loops broken at the top plates (differential) and
* at ctl (common mode), every switch static; shared by the loop bench and the model's block runs
* (scripts/model_params.py). The calling deck includes benches/ibias.inc and benches/trim.inc and sets
* dstep, a differential step at the break 60 ns into a transient (0 for .op and .ac): the transient first
* settles from the .op, whose 1 GH closures it cannot hold (2.9 mV of output drift at tt, 11 mV at ff_hot).

* SUPPLY, VCM, INPUTS
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CROFT_HOLD WITHOUT PHASE_GEN, PFB_AMP OPENED AT CTL
* The blocks and wire loads of the croft_hold and pfb_amp levels, repeated here so that ctl can be split
* into the sc_cmfb side (ctls) and the pfa_stage side (ctlg) for the common-mode injection; keep them
* equal to the levels.
xbias ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
xfa vinp vinn yp yn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
XPFA xp xn o1p o1n ctlg t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd 0 pfa_stage
XCS o1p o1n voutp voutn vbn pre preb vdd 0 cs_stage
XCM voutp voutn ctls vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 sc_cmfb

* WIRE LOADS OF THE LEVELS (pfb_amp XW1..XW5; croft_hold XW1..XW4 and XW15..XW19, the phase lines left out)
XWA1 o1p 0 cparasitic c=8f
XWA2 o1n 0 cparasitic c=8f
XWA3 ctls 0 cparasitic c=14f
XWA4 voutp 0 cparasitic c=7f
XWA5 voutn 0 cparasitic c=7f
XWH1 xp 0 cparasitic c=10f
XWH2 xn 0 cparasitic c=10f
XWH3 voutp 0 cparasitic c=29f
XWH4 voutn 0 cparasitic c=29f
XWH15 vbn 0 cparasitic c=19f
XWH16 vbp 0 cparasitic c=8f
XWH17 vbc 0 cparasitic c=8f
XWH18 vbref 0 cparasitic c=17f
XWH19 vcm 0 cparasitic c=24f

* LOAD
clp voutp 0 2p
cln voutn 0 2p

* DIFFERENTIAL BREAK: TOP PLATES (yp, yn) TO AMPLIFIER INPUTS (xp, xn)
vinjp xp yp dc 0 ac 0 pulse(0 {dstep/2} 60n 10p 10p 1 2)
vinjn xn yn dc 0 ac 0 180 pulse(0 {-dstep/2} 60n 10p 10p 1 2)
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0 180

* COMMON-MODE BREAK: SENSE NODE (ctls) TO THE CMFB GATE (ctlg)
vinjc ctlg ctls dc 0 ac 0
iinjc 0 ctlg dc 0 ac 0

* DC CLOSURES, OPEN AT AC (R3)
lrp voutp xp 1e9
lrn voutn xn 1e9
bct cts 0 v = v(vbref) + 0.5*(v(voutp) + v(voutn)) - v(vcm)
lct cts ctls 1e9

* PHASES: HOLD
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
