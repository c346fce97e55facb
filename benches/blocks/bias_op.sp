bias_op: bias_gen operating point, unit currents into 0.6 V, total current; settled transient beside the .op
.include design/bias_gen.spice

* block supply: I(vdd) is the block's own current
vdd  vdd  0 {vdd}
.include benches/ibias.inc
* power-down controls: the .op takes the dc value (active); the transient starts in PD and releases at 100 ns
vpda  pda  0 dc 0      pwl(0 {vdd} 100n {vdd} 101n 0)
vpdab pdab 0 dc {vdd}  pwl(0 0 100n 0 101n {vdd})

XBG ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen

* gates and wire on each net elsewhere in croft_hold, vbref with the sc_cmfb refresh capacitors
cvbn  vbn  0 1.36p
cvbp  vbp  0 80f
cvbc  vbc  0 20f
cvbref vbref 0 250f

* unit copies into 0.6 V, each on its own source so I(vdd) stays the block's
XUN dn vbn   0 0 sg13_lv_nmos w=2u l=1u
vdn dn 0 0.6
XUR dr vbref 0 0 sg13_lv_nmos w=2u l=1u
vdr dr 0 0.6
XUC dc vbc   0 0 sg13_lv_nmos w=2u l=1u
vdc dc 0 0.6
vddu vddu 0 {vdd}
XUP dp vbp vddu vddu sg13_lv_pmos w=8u l=1u
vdp dp 0 0.6

* gear: with the default trapezoidal rule I(vdd) rang by +-1.8 uA point to point at ff_hot (node voltages still)
.options method=gear reltol=1e-4
.nodeset v(vbc)=0.42 v(vbn)=0.42 v(vbref)=0.42 v(vbp)=0.65

.control
* settled transient: power-down for 100 ns, release, settle for 2.4 us
tran 1n 2.5u
let tot_tr = -i(vdd) + i(vib)
meas tran vbn_tr   find v(vbn)   at=2.5u
meas tran vbp_tr   find v(vbp)   at=2.5u
meas tran vbc_tr   find v(vbc)   at=2.5u
meas tran vbref_tr find v(vbref) at=2.5u
meas tran itot_tr  avg  tot_tr   from=2.0u to=2.5u
* active .op (controls at their dc values)
op
let i_un = -i(vdn)
let i_ur = -i(vdr)
let i_uc = -i(vdc)
let i_up = i(vdp)
let i_vdd = -i(vdd)
let i_pin = i(vib)
let i_tot = i_vdd + i_pin
echo "bias_op .op (active)"
print v(vbn) v(vbp) v(vbc) v(vbref) v(ibias)
print i_un i_up i_uc i_ur
print i_vdd i_pin i_tot
echo "reference diode currents inside bias_gen (vbn, vbp, vbc, vbref units)"
print @n.xbg.xm0.nsg13_lv_nmos[ids] @n.xbg.xm2.nsg13_lv_pmos[ids] @n.xbg.xm8.nsg13_lv_nmos[ids] @n.xbg.xm4.nsg13_lv_nmos[ids]
echo "settled transient at 2.5 us (same circuit, released from PD at 100 ns)"
print vbn_tr vbp_tr vbc_tr vbref_tr itot_tr
.endc
.end
