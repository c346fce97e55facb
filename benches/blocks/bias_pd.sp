bias_pd: bias_gen power-down current, I(vdd) and I(ibias) apart, per branch, pin voltage; 2.5 us in PD
.include design/bias_gen.spice

vdd  vdd  0 {vdd}
* its reference keeps running in PD, so the pin is pulled towards vdd once the cut-off opens
.include benches/ibias.inc
* power-down throughout
vpda  pda  0 {vdd}
vpdab pdab 0 0

XBG ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
* gates and wire on each net elsewhere in croft_hold, vbref with the sc_cmfb refresh capacitors
cvbn  vbn  0 1.36p
cvbp  vbp  0 80f
cvbc  vbc  0 20f
cvbref vbref 0 250f

.options method=gear reltol=1e-4
.save v(ibias) v(vbn) v(vbp) v(vbc) v(vbref) i(vdd) i(vib)
* per-branch currents: the device that closes each static branch
.save @n.xbg.xmk0.nsg13_lv_nmos[ids] @n.xbg.xmk1.nsg13_lv_nmos[ids] @n.xbg.xmk3.nsg13_lv_nmos[ids]
.save @n.xbg.xmka.nsg13_lv_nmos[ids] @n.xbg.xmkb.nsg13_lv_pmos[ids] @n.xbg.xmk5.nsg13_lv_pmos[ids]
.save @n.xbg.xmk7.nsg13_lv_pmos[ids] @n.xbg.xmk6.nsg13_lv_nmos[ids] @n.xbg.xms3.nsg13_lv_nmos[ids]

.control
tran 2n 2.5u
let ivdd = -i(vdd)
let ipin = i(vib)
meas tran ivdd_mean avg ivdd from=1.5u to=2.5u
meas tran ipin_mean avg ipin from=1.5u to=2.5u
meas tran vpin find v(ibias) at=2.5u
let itot = ivdd_mean + ipin_mean
echo "PD over the last 1 us (mean): I(vdd), I(ibias pin), total; pin voltage"
print ivdd_mean ipin_mean itot vpin
echo "PD per branch at 2.5 us (current through the cut-off closing each branch, A)"
meas tran b_pin   find @n.xbg.xmk0.nsg13_lv_nmos[ids] at=2.5u
meas tran b_vbp   find @n.xbg.xmk1.nsg13_lv_nmos[ids] at=2.5u
meas tran b_vbref find @n.xbg.xmk3.nsg13_lv_nmos[ids] at=2.5u
meas tran b_casa  find @n.xbg.xmka.nsg13_lv_nmos[ids] at=2.5u
meas tran b_casb  find @n.xbg.xmkb.nsg13_lv_pmos[ids] at=2.5u
meas tran b_loopk find @n.xbg.xmk5.nsg13_lv_pmos[ids] at=2.5u
meas tran b_loopd find @n.xbg.xmk7.nsg13_lv_pmos[ids] at=2.5u
meas tran b_loopr find @n.xbg.xmk6.nsg13_lv_nmos[ids] at=2.5u
meas tran b_start find @n.xbg.xms3.nsg13_lv_nmos[ids] at=2.5u
echo "  pin cut-off MK0 (the ibias pin), vbp branch MK1, vbref branch MK3 (A, magnitude)"
print abs(b_pin) abs(b_vbp) abs(b_vbref)
echo "  cascode-bias branches: A (MKA), B (MKB)"
print abs(b_casa) abs(b_casb)
echo "  constant-gm loop: K side MK5, diode side MK7, below R1 MK6; start-up MS3"
print abs(b_loopk) abs(b_loopd) abs(b_loopr) abs(b_start)
let b_sum = abs(b_pin)+abs(b_vbp)+abs(b_vbref)+abs(b_casa)+abs(b_casb)+abs(b_loopk)+abs(b_loopd)+abs(b_loopr)+abs(b_start)
echo "  sum of the branches listed, and the rest (junctions, gates, ties)"
let b_rest = ivdd_mean + ipin_mean - b_sum
print b_sum b_rest
echo "PD bias levels at 2.5 us"
meas tran pd_vbn   find v(vbn)   at=2.5u
meas tran pd_vbp   find v(vbp)   at=2.5u
meas tran pd_vbc   find v(vbc)   at=2.5u
meas tran pd_vbref find v(vbref) at=2.5u
.endc
.end
