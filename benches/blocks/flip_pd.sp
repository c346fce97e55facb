flip_pd: flip_array in power-down, every phase low: outputs (from 0 and 1 V) and top plates (from 0.2 and 1 V) to vcm
.include design/flip_array.spice

* SUPPLIES, INPUTS AND LOADS
* loads as in croft_hold: 2 pF per output, 0.3 pF of amplifier input on each top plate
vdd  vdd 0 {vdd}
vcm  vcms 0 0.6
rcm  vcms vcm 1k
vinp vinp 0 0.8
vinn vinn 0 0.4
clp  voutp 0 2p
cln  voutn 0 2p
cxp  xp 0 0.3p
cxn  xn 0 0.3p

* POWER-DOWN: PDA HIGH, EVERY PHASE LOW
vp1e  p1e  0 0
vp1eb p1eb 0 {vdd}
vp1d  p1d  0 0
vp1db p1db 0 {vdd}
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vpda  pda  0 {vdd}
vpdab pdab 0 0
XF vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
.ic v(voutp)=0 v(voutn)=1.0 v(xp)=0.2 v(xn)=1.0
.control
tran 0.1n 200n
let dop = v(voutp) - v(vcm)
let don = v(voutn) - v(vcm)
let dxp = v(xp) - v(vcm)
let dxn = v(xn) - v(vcm)
let dbp = v(xf.bpp) - v(vcm)
let dbn = v(xf.bpn) - v(vcm)
meas tran top when dop=-1m cross=last
meas tran ton when don=1m cross=last
meas tran txp when dxp=-1m cross=last
meas tran txn when dxn=1m cross=last
let e_op = dop[length(dop)-1]*1e3
let e_on = don[length(don)-1]*1e3
let e_xp = dxp[length(dxp)-1]*1e3
let e_xn = dxn[length(dxn)-1]*1e3
let e_bp = dbp[length(dbp)-1]*1e3
let e_bn = dbn[length(dbn)-1]*1e3
let t_op = top*1e9
let t_on = ton*1e9
let t_xp = txp*1e9
let t_xn = txn*1e9
echo "PD: node - vcm at 200 ns (mV): voutp $&e_op voutn $&e_on xp $&e_xp xn $&e_xn bpp $&e_bp bpn $&e_bn"
echo "PD: time to within 1 mV of vcm (ns): voutp $&t_op voutn $&t_on xp $&t_xp xn $&t_xn"
.endc
.end
