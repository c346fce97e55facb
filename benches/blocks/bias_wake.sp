bias_wake: bias_gen wake from a true power-down state; time for each bias to stay within 1 % of its final value
.include design/bias_gen.spice

vdd  vdd  0 {vdd}
.include benches/ibias.inc
* PD from t = 0 (operating point taken in PD, no .ic), released at 500 ns with a 1 ns edge
vpda  pda  0 pwl(0 {vdd} 500n {vdd} 501n 0)
vpdab pdab 0 pwl(0 0 500n 0 501n {vdd})

XBG ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
* gates and wire on each net elsewhere in croft_hold, vbref with the sc_cmfb refresh capacitors
cvbn  vbn  0 1.36p
cvbp  vbp  0 80f
cvbc  vbc  0 20f
cvbref vbref 0 250f

.options method=gear reltol=1e-4
.save v(ibias) v(vbn) v(vbp) v(vbc) v(vbref) i(vdd) i(vib) v(xbg.nst) @n.xbg.xms1.nsg13_lv_nmos[ids]

.control
tran 0.2n 3.5u 0 0.2n
* final values: 3 us after release
meas tran fvbn   find v(vbn)   at=3.5u
meas tran fvbp   find v(vbp)   at=3.5u
meas tran fvbc   find v(vbc)   at=3.5u
meas tran fvbref find v(vbref) at=3.5u
* error against a 1 % band (brief) and against a 1 mV band (about 1 % of a unit's current, gm/I ~ 10 /V)
let e_vbn   = abs(v(vbn)-fvbn)     - 0.01*fvbn
let e_vbp   = abs(v(vbp)-fvbp)     - 0.01*fvbp
let e_vbc   = abs(v(vbc)-fvbc)     - 0.01*fvbc
let e_vbref = abs(v(vbref)-fvbref) - 0.01*fvbref
let m_vbn   = abs(v(vbn)-fvbn)     - 1m
let m_vbp   = abs(v(vbp)-fvbp)     - 1m
let m_vbc   = abs(v(vbc)-fvbc)     - 1m
let m_vbref = abs(v(vbref)-fvbref) - 1m
* the last time each error leaves its band (each starts outside it: PD levels are vss or vdd)
meas tran x_vbn   when e_vbn=0   cross=last
meas tran x_vbp   when e_vbp=0   cross=last
meas tran x_vbc   when e_vbc=0   cross=last
meas tran x_vbref when e_vbref=0 cross=last
meas tran y_vbn   when m_vbn=0   cross=last
meas tran y_vbp   when m_vbp=0   cross=last
meas tran y_vbc   when m_vbc=0   cross=last
meas tran y_vbref when m_vbref=0 cross=last
let t1_vbn   = x_vbn   - 501n
let t1_vbp   = x_vbp   - 501n
let t1_vbc   = x_vbc   - 501n
let t1_vbref = x_vbref - 501n
let tm_vbn   = y_vbn   - 501n
let tm_vbp   = y_vbp   - 501n
let tm_vbc   = y_vbc   - 501n
let tm_vbref = y_vbref - 501n
echo "final values (3 us after release)"
print fvbn fvbp fvbc fvbref
echo "settling time after pda falls (end of the 1 ns edge), 1 % band"
print t1_vbn t1_vbp t1_vbc t1_vbref
echo "settling time after pda falls, 1 mV band"
print tm_vbn tm_vbp tm_vbc tm_vbref
* the start-up turns itself off: its kick gate nst back at vss and the kick device's current at the end
meas tran ivdd_end avg i(vdd) from=3.0u to=3.5u
meas tran v_nst find v(xbg.nst) at=3.5u
meas tran i_kick find @n.xbg.xms1.nsg13_lv_nmos[ids] at=3.5u
meas tran i_kick_pk max @n.xbg.xms1.nsg13_lv_nmos[ids] from=500n to=3.5u
let ivdd_act = -ivdd_end
echo "active I(vdd) 3.0..3.5 us, start-up gate voltage and kick current at 3.5 us, peak kick current"
print ivdd_act v_nst i_kick i_kick_pk
.endc
.end
