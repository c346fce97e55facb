amp_pd: pfb_amp power-down current with pda high, bias_gen's PD ties, preset on, run at ff_hot
* Biases as bias_gen holds them in PD (vbn, vbc, vbref at vss, vbp at vdd); inputs tied to vcm (flip_array's
* PD tie); pre high (outputs and ctl tied by sc_cmfb); phases low; trim code static.
* Total: mean I(vdd) and I(vcm) over the last 1 us of a 2 us transient; branches from the PD .op.
.include design/pfa_stage.spice
.include design/cs_stage.spice
.include design/sc_cmfb.spice
.include design/pfb_amp.spice
.param code={process_id == 1 ? 13 : 25}
* trim code per process (first cut, from amp_dc_gain at 27 C): tt 25, ss 13, ff 25
vdd vdd 0 {vdd}
vbn vbn 0 0
vbc vbc 0 0
vbr vbref 0 0
vbp vbp 0 {vdd}
vcm vcm 0 0.6
vxp xp 0 0.6
vxn xn 0 0.6
vpda pda 0 {vdd}
vpdab pdab 0 0
vpre pre 0 {vdd}
vpreb preb 0 0
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
XA xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
cl1 voutp 0 2p
cl2 voutn 0 2p
.options method=gear reltol=1e-4
.control
op
echo "PD .op: o1p $&v(xa.o1p) ga $&v(xa.xpfa.ga) n1a $&v(xa.xpfa.n1a) p2a $&v(xa.xpfa.p2a) ctl $&v(xa.ctl) vcas $&v(xa.xcs.vcas) voutp $&v(voutp)"
echo "branch currents (A, drain current of the PD device or branch element):"
echo "  tail1 cut-off      $&@n.xa.xpfa.xtc1.nsg13_lv_nmos[ids]"
echo "  tail2 cut-off      $&@n.xa.xpfa.xtc2.nsg13_lv_nmos[ids]"
echo "  replica cut-off    $&@n.xa.xpfa.xrc.nsg13_lv_nmos[ids]"
echo "  CMFB cut-off       $&@n.xa.xpfa.xcc.nsg13_lv_nmos[ids]"
echo "  div1 A cut-off     $&@n.xa.xpfa.xka1c.nsg13_lv_pmos[ids]"
echo "  div1 A bank cut-off $&@n.xa.xpfa.xkasc.nsg13_lv_nmos[ids]"
echo "  div1 B bank cut-off $&@n.xa.xpfa.xkbsc.nsg13_lv_nmos[ids]"
echo "  o1p clamp          $&@n.xa.xpfa.xqo1.nsg13_lv_pmos[ids]"
echo "  o1n clamp          $&@n.xa.xpfa.xqo2.nsg13_lv_pmos[ids]"
echo "  div1 B cut-off     $&@n.xa.xpfa.xkb1c.nsg13_lv_pmos[ids]"
echo "  div2 A cut-off     $&@n.xa.xpfa.xka2c.nsg13_lv_nmos[ids]"
echo "  div2 B cut-off     $&@n.xa.xpfa.xkb2c.nsg13_lv_nmos[ids]"
echo "  div3 A cut-off     $&@n.xa.xpfa.xka3c.nsg13_lv_pmos[ids]"
echo "  div3 B cut-off     $&@n.xa.xpfa.xkb3c.nsg13_lv_pmos[ids]"
echo "  CS source cut-off  $&@n.xa.xcs.xpc.nsg13_lv_pmos[ids]"
echo "  CS p (PMOS)        $&@n.xa.xcs.xp1.nsg13_lv_pmos[ids]"
echo "  CS n (PMOS)        $&@n.xa.xcs.xp2.nsg13_lv_pmos[ids]"
echo "  cascode p cut-off  $&@n.xa.xcs.xk1.nsg13_lv_nmos[ids]"
echo "  cascode n cut-off  $&@n.xa.xcs.xk2.nsg13_lv_nmos[ids]"
echo "  vcas branch 1      $&@n.xa.xcs.xb1c.nsg13_lv_nmos[ids]"
echo "  vcas branch 2      $&@n.xa.xcs.xb4c.nsg13_lv_nmos[ids]"
echo "  I(vdd) op          $&i(vdd)"
echo "  I(vcm) op          $&i(vcm)"
tran 1n 2u
meas tran idd avg i(vdd) from=1u to=2u
meas tran icm avg i(vcm) from=1u to=2u
let ipd_ua = -idd*1e6
let icm_ua = -icm*1e6
echo "PD current into vdd (transient, mean 1..2 us) = $&ipd_ua uA; out of the vcm source = $&icm_ua uA"
.endc
.end
