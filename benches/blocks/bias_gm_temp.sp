bias_gm_temp: gm of a W=2u L=1u NMOS unit at vbc (constant-gm loop) and at vbn (constant current) over -20, 27, 85 C
.include design/bias_gen.spice

vdd  vdd  0 {vdd}
.include benches/ibias.inc
vpda  pda  0 0
vpdab pdab 0 {vdd}

XBG ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
* gates and wire on each net elsewhere in croft_hold, vbref with the sc_cmfb refresh capacitors
cvbn  vbn  0 1.36p
cvbp  vbp  0 80f
cvbc  vbc  0 20f
cvbref vbref 0 250f

* mirrored units into 0.6 V: gm read from the device (PSP operating-point value)
XUC dc vbc 0 0 sg13_lv_nmos w=2u l=1u
vdc dc 0 0.6
XUN dn vbn 0 0 sg13_lv_nmos w=2u l=1u
vdn dn 0 0.6

.nodeset v(vbc)=0.42 v(vbn)=0.42 v(vbref)=0.42 v(vbp)=0.65

.control
foreach t -20 27 85
  option temp=$t
  op
  let gmc = @n.xuc.nsg13_lv_nmos[gm]
  let gmn = @n.xun.nsg13_lv_nmos[gm]
  let ic = -i(vdc)
  let inn = -i(vdn)
  echo "T = $t C"
  print gmc gmn ic inn v(vbc)
end
* the three .op plots are op1 (-20 C), op2 (27 C), op3 (85 C)
let dc_lo = 100*(op1.gmc/op2.gmc-1)
let dc_hi = 100*(op3.gmc/op2.gmc-1)
let dc_span = 100*(op3.gmc/op1.gmc-1)
let dn_span = 100*(op3.gmn/op1.gmn-1)
echo "vbc unit gm change vs 27 C, percent: -20 C, 85 C; span -20..85 C"
print dc_lo dc_hi dc_span
echo "vbn unit (constant current) gm span -20..85 C, percent"
print dn_span
.endc
.end
