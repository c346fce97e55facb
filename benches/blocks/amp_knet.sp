amp_knet: k-network gain and bandwidth (o1 to the M2 gates, differential) at the committed code, ideal biases, hold
.include design/pfa_stage.spice
.include design/cs_stage.spice
.include design/sc_cmfb.spice
.include design/pfb_amp.spice
.include design/trim_codes.spice
.param vod=0
.param code={trim_code}

* SUPPLY AND BIASES
vdd vdd 0 {vdd}
* bias_gen stand-ins: an ideal 10 uA into one diode unit of each bias net
ibn vdd vbn 10u
XBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
ibc vdd vbc 10u
XBC vbc vbc 0 0 sg13_lv_nmos w=2u l=1u
ibr vdd vbref 10u
XBR vbref vbref 0 0 sg13_lv_nmos w=2u l=1u
ibp vbp 0 10u
XBP vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
vcm vcm 0 0.6

* PHASES AND TRIM
* phases static in hold: refresh caps on vcm/vbref, ctl sees only the sense caps; no preset, no PD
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

* AMPLIFIER, SERVOS (OPEN AT AC) AND AC DRIVE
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
* R11: k-network and M2-gate bandwidth at least 20 MHz at ss_cold
op
echo "divider DC levels: o1 $&v(xa.o1n) n1 $&v(xa.xpfa.n1a) p2 $&v(xa.xpfa.p2a) M2 gate $&v(xa.xpfa.ga) M2 source $&v(xa.xpfa.s2)"
echo "divider currents (A): div1 $&@n.xa.xpfa.xka1t.nsg13_lv_nmos[ids] div2 $&@n.xa.xpfa.xka2t.nsg13_lv_pmos[ids] div3 $&@n.xa.xpfa.xka3t.nsg13_lv_nmos[ids]"
let veb1 = v(xa.o1n) - v(xa.xpfa.sba) - @n.xa.xpfa.xka1b1.nsg13_lv_nmos[vth]
echo "first divider V_EB, Vgs - Vth of its bottom device (at least 0.25 V at ss_cold, 1.08 V): $&veb1 V"
ac dec 40 1k 10G
let k = (v(xa.xpfa.ga)-v(xa.xpfa.gb))/(v(xa.o1n)-v(xa.o1p))
let k1 = (v(xa.xpfa.n1a)-v(xa.xpfa.n1b))/(v(xa.o1n)-v(xa.o1p))
let k2 = (v(xa.xpfa.p2a)-v(xa.xpfa.p2b))/(v(xa.xpfa.n1a)-v(xa.xpfa.n1b))
let k3 = (v(xa.xpfa.ga)-v(xa.xpfa.gb))/(v(xa.xpfa.p2a)-v(xa.xpfa.p2b))
let kdb = db(k)
meas ac k0 find kdb at=1k > /dev/null
let kl = k0 - 3
* a failed measure keeps its sentinel: k never 3 dB below its 1 kHz value up to 10 GHz
let f3db = 1e99
meas ac f3db when kdb=kl fall=1 > /dev/null
meas ac kmax max kdb > /dev/null
meas ac k20m find kdb at=20e6 > /dev/null
let k0l = 10^(k0/20)
let k1l = mag(k1[0])
let k2l = mag(k2[0])
let k3l = mag(k3[0])
echo "k at 1 kHz = $&k0l (k1 $&k1l, k2 $&k2l, k3 $&k3l); peak $&kmax dB against $&k0 dB"
let k20rel = k20m - k0
echo "k at 20 MHz against its 1 kHz value: $&k20rel dB (R11: within 3 dB at ss_cold)"
if f3db lt 1e99
  echo "k falls 3 dB below its 1 kHz value at $&f3db Hz"
else
  echo "k does not fall 3 dB below its 1 kHz value up to 10 GHz"
end
.endc
.end
