amp_loop: pfb_amp loop gain, hold (beta ~0.85, 2 pF flip + 0.35 pF + 2 pF load) and track (unity reset, 4.5 pF)
* Loop broken at each amplifier output with Middlebrook's double injection, differential: a series
* source between the amp output (a) and the network (n) and a current injected at n, in two AC runs;
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(a)/v(n), Ti = i(into a)/i(into network).
* DC (R3): hold top plates tied to their reset level through 1 GH; ctl through 1 GH to its CM servo.
* Ideal switches (flip Ron left out: first cut). Trim code from .param code.
.include design/pfa_stage.spice
.include design/cs_stage.spice
.include design/sc_cmfb.spice
.include design/pfb_amp.spice
.param code={process_id == 1 ? 13 : 25}
* trim code per process (first cut, from amp_dc_gain at 27 C): tt 25, ss 13, ff 25
vdd vdd 0 {vdd}
ibn vdd vbn 10u
XBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
ibc vdd vbc 10u
XBC vbc vbc 0 0 sg13_lv_nmos w=2u l=1u
ibr vdd vbref 10u
XBR vbref vbref 0 0 sg13_lv_nmos w=2u l=1u
ibp vbp 0 10u
XBP vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
vcm vcm 0 0.6
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}

*** hold configuration
XH hxp hxn hap han vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
vhip hnp hap dc 0 ac 0
vhin hnn han dc 0 ac 0
ihip 0 hnp dc 0 ac 0
ihin 0 hnn dc 0 ac 0
chl1 hnp 0 2p
chl2 hnn 0 2p
chf1 hnp hxp 2p
chf2 hnn hxn 2p
chp1 hxp 0 0.35p
chp2 hxn 0 0.35p
bhsp hsp 0 v = v(vcm) + (v(hnp) - v(hnn))/2
lhsp hsp hxp 1G
bhsn hsn 0 v = v(vcm) - (v(hnp) - v(hnn))/2
lhsn hsn hxn 1G
bhct hcts 0 v = max(0, min(v(vdd), v(vbref) + 100*((v(hap)+v(han))/2 - v(vcm))))
lhct hcts xh.ctl 1G

*** track configuration: each output tied to its reset input, 2 pF load + 2 pF Cs (bottom plate on the
*** input source) + 0.35 pF per side
XT txp txn tap tan vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
vtip tnp tap dc 0 ac 0
vtin tnn tan dc 0 ac 0
itip 0 tnp dc 0 ac 0
itin 0 tnn dc 0 ac 0
* the reset wire is 1 F (a short above 1 Hz); DC through 1 GH to the differential reset level with the
* input CM at vcm, which keeps the inputs-off state (outputs at 0 V, R5) out of the DC solution
crp tnp txp 1
crn tnn txn 1
btsp tsp 0 v = v(vcm) + (v(tnp) - v(tnn))/2
ltsp tsp txp 1G
btsn tsn 0 v = v(vcm) - (v(tnp) - v(tnn))/2
ltsn tsn txn 1G
ctl1 tnp 0 2p
ctl2 tnn 0 2p
cts1 txp 0 2p
cts2 txn 0 2p
ctp1 txp 0 0.35p
ctp2 txn 0 0.35p
btct tcts 0 v = max(0, min(v(vdd), v(vbref) + 100*((v(tap)+v(tan))/2 - v(vcm))))
ltct tcts xt.ctl 1G
.options gmin=1e-15 reltol=1e-5
.control
set noaskquit
op
echo "op: hold out cm $&v(hap) $&v(han), track out $&v(tap) $&v(tan), ctl-vbref $&v(xh.ctl) $&v(vbref)"
* run 1: voltage injection
alter vhip acmag = 0.5
alter vhin acmag = -0.5
alter vtip acmag = 0.5
alter vtin acmag = -0.5
ac dec 40 100 10G
let tvh = -(v(hap)-v(han))/(v(hnp)-v(hnn))
let tvt = -(v(tap)-v(tan))/(v(tnp)-v(tnn))
* run 2: current injection
alter vhip acmag = 0
alter vhin acmag = 0
alter vtip acmag = 0
alter vtin acmag = 0
alter ihip acmag = 0.5
alter ihin acmag = -0.5
alter itip acmag = 0.5
alter itin acmag = -0.5
ac dec 40 100 10G
* i(v..) flows from n through the source into the amp output; the rest of the injected current
* goes into the network
let iyh = i(vhip) - i(vhin)
let ixh = 1 - iyh
let iyt = i(vtip) - i(vtin)
let ixt = 1 - iyt
let tih = iyh/ixh
let tit = iyt/ixt
let th = (ac1.tvh*tih - 1)/(ac1.tvh + tih + 2)
let tt = (ac1.tvt*tit - 1)/(ac1.tvt + tit + 2)
let thdb = db(th)
let ttdb = db(tt)
let thph = 180/pi*cph(th)
let ttph = 180/pi*cph(tt)
meas ac fch when thdb=0
meas ac pmh find thph at=fch
meas ac fct when ttdb=0
meas ac pmt find ttph at=fct
meas ac tdch find thdb at=100
let pm_h = 180 + pmh
let pm_t = 180 + pmt
echo "hold: T(100 Hz) = $&tdch dB, crossover = $&fch Hz, phase margin = $&pm_h deg"
echo "track: crossover = $&fct Hz, phase margin = $&pm_t deg"
wrdata /tmp/croft/runs/amp/loop_t.txt thdb thph ttdb ttph
.endc
.end
