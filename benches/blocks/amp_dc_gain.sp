amp_dc_gain: pfb_amp open-loop DC gain (1 Hz, with sign) against trim code and output level, ideal biases
* Method (architecture bench table, R3): each output is tied to its reset input (voutp -> xp,
* voutn -> xn) through 1 GH, with a series DC source that sets the differential output level vod;
* ctl is tied through 1 GH to a DC servo that puts the output CM at vcm (its switched steady state).
* Both are open at 1 Hz, where the gain is taken: A = -(voutp - voutn)/(xp - xn); A < 0 = latching.
.include design/pfa_stage.spice
.include design/cs_stage.spice
.include design/sc_cmfb.spice
.include design/pfb_amp.spice
.param vod=0
vdd vdd 0 {vdd}
* bias_gen stand-ins: an ideal 10 uA into one diode unit of docs/interfaces.md for each bias
ibn vdd vbn 10u
XBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
ibc vdd vbc 10u
XBC vbc vbc 0 0 sg13_lv_nmos w=2u l=1u
ibr vdd vbref 10u
XBR vbref vbref 0 0 sg13_lv_nmos w=2u l=1u
ibp vbp 0 10u
XBP vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
vcm vcm 0 0.6
* phases static in hold: refresh caps on vcm/vbref, ctl sees only the sense caps; no preset, no PD
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
XA xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
cl1 voutp 0 2p
cl2 voutn 0 2p
* output servo, open at AC: at DC xp - xn = (voutp - voutn) - vod (each output to its reset input,
* differential part), input CM held at vcm (so the inputs-off state of R5 is not a DC solution here)
vlev lev 0 dc {vod}
bsp sp 0 v = v(vcm) + (v(voutp) - v(voutn) - v(lev))/2
lsp sp xp 1G
bsn sn 0 v = v(vcm) - (v(voutp) - v(voutn) - v(lev))/2
lsn sn xn 1G
* ctl servo, open at AC: ctl = vbref + 100 (vout_cm - vcm) at DC
bct cts 0 v = max(0, min(v(vdd), v(vbref) + 100*((v(voutp)+v(voutn))/2 - v(vcm))))
* start from the working state (outputs at 0 V with the inputs off is also a DC solution, R5)
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xp)=0.6 v(xn)=0.6 v(xa.o1p)=0.7 v(xa.o1n)=0.7 v(xa.ctl)=0.42
lct cts xa.ctl 1G
* differential AC drive of the inputs through 1 F (0.16 ohm at 1 Hz against 6.3 Gohm)
vap ap 0 dc 0 ac 0.5
can ap xp 1
van an 0 dc 0 ac -0.5
cbn an xn 1
.csparam vddc={vdd}
.options gmin=1e-15 reltol=1e-5
.control
set noaskquit
setplot const
* codes and differential output levels swept (all 64 codes, 9 levels from -0.4 to +0.4 V)
let cl = vector(64)
let vl = (vector(9) - 4) * 0.1
let nc = length(cl)
let nl = length(vl)
let k = 0
while k < nc
  let ci = cl[k]
  let b0 = floor(ci/1) - 2*floor(ci/2)
  let b1 = floor(ci/2) - 2*floor(ci/4)
  let b2 = floor(ci/4) - 2*floor(ci/8)
  let b3 = floor(ci/8) - 2*floor(ci/16)
  let b4 = floor(ci/16) - 2*floor(ci/32)
  let b5 = floor(ci/32) - 2*floor(ci/64)
  alter vt0 dc = $&b0 * $&vddc
  alter vt1 dc = $&b1 * $&vddc
  alter vt2 dc = $&b2 * $&vddc
  alter vt3 dc = $&b3 * $&vddc
  alter vt4 dc = $&b4 * $&vddc
  alter vt5 dc = $&b5 * $&vddc
  let li = 0
  while li < nl
    let vv = vl[li]
    alter vlev dc = $&vv
    op
    let vocm = (v(voutp)+v(voutn))/2
    let vo1 = (v(xa.o1p)+v(xa.o1n))/2
    let vctl = v(xa.ctl) - v(vbref)
    let vodm = v(voutp)-v(voutn)
    let ga = v(xa.xpfa.ga)
    let ss2 = v(xa.xpfa.s2)
    let ns1 = v(xa.xpfa.n1a)
    let idd = -i(vdd)
    let gm1 = @n.xa.xpfa.xm1p.nsg13_lv_nmos[gm]
    let gz = @n.xa.xpfa.xm1p.nsg13_lv_nmos[gds] + @n.xa.xpfa.xm2n.nsg13_lv_nmos[gds] + @n.xa.xpfa.xln1.nsg13_lv_pmos[gds] + 2*@n.xa.xpfa.xrn1.nsg13_lv_pmos[gds] + 3*@n.xa.xpfa.xcn1.nsg13_lv_pmos[gds]
    echo "opv code=$&ci vod=$&vodm gm1=$&gm1 g0=$&gz cm=$&vocm o1=$&vo1 dctl=$&vctl ga=$&ga s2=$&ss2 n1=$&ns1 idd=$&idd"
    ac lin 1 1 1
    let g = -real((v(voutp)-v(voutn))/(v(xp)-v(xn)))
    let gdb = 20*log10(abs(g))
    let a1 = real((v(xa.o1p)-v(xa.o1n))/(v(xp)-v(xn)))
    echo "acv g=$&g gdb=$&gdb a1=$&a1"
    destroy all
    let li = li + 1
  end
  let k = k + 1
end
.endc
.end
