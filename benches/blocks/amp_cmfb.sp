amp_cmfb: pfb_amp common-mode loop, SC CMFB at 10 MHz, output CM released 100 mV off vcm
* Same flip-around circuit and phases as amp_settle.sp, input differential zero (both inputs at vcm).
* At 320 ns (after the preset is released at 300 ns) a 1.3 V step through 40 fF puts 52 fC on ctl: the sense
* capacitors (2 x 0.2 pF) then hold a charge error worth about 100 mV of output CM, which only the
* switched refresh (Cr to vcm/vbref in hold, shared in track) can remove (second review case 1).
* Prints the output CM at the end of each hold and the time after which it stays within 10 mV of vcm.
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
vpda pda 0 0
vpdab pdab 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
* phases (unit levels, scaled to vdd below); 0.1 ns edges
vu1e u1e 0 pwl(0n 1 350n 1 350.1n 0 400.2n 0 400.3n 1 450n 1 450.1n 0 500.2n 0 500.3n 1 550n 1 550.1n 0 600.2n 0 600.3n 1 650n 1 650.1n 0 700.2n 0 700.3n 1 750n 1 750.1n 0 800.2n 0 800.3n 1 850n 1 850.1n 0 900.2n 0 900.3n 1 950n 1 950.1n 0 1000.2n 0 1000.3n 1 1050n 1 1050.1n 0)
vu1d u1d 0 pwl(0n 1 350.5n 1 350.6n 0 400.2n 0 400.3n 1 450.5n 1 450.6n 0 500.2n 0 500.3n 1 550.5n 1 550.6n 0 600.2n 0 600.3n 1 650.5n 1 650.6n 0 700.2n 0 700.3n 1 750.5n 1 750.6n 0 800.2n 0 800.3n 1 850.5n 1 850.6n 0 900.2n 0 900.3n 1 950.5n 1 950.6n 0 1000.2n 0 1000.3n 1 1050.5n 1 1050.6n 0)
vu2 u2 0 pwl(0n 0 351n 0 351.1n 1 399.5n 1 399.6n 0 451n 0 451.1n 1 499.5n 1 499.6n 0 551n 0 551.1n 1 599.5n 1 599.6n 0 651n 0 651.1n 1 699.5n 1 699.6n 0 751n 0 751.1n 1 799.5n 1 799.6n 0 851n 0 851.1n 1 899.5n 1 899.6n 0 951n 0 951.1n 1 999.5n 1 999.6n 0 1051n 0 1051.1n 1)
vupre upre 0 pwl(0 1 300n 1 300.1n 0)
vsgn sgn 0 pwl(0n 0 0.1n 0 0.2n 1 100.1n 1 100.2n -1 200.1n -1 200.2n 1 300.1n 1 300.2n -1 400.1n -1 400.2n 1 500.1n 1 500.2n -1 600.1n -1 600.2n 1 700.1n 1 700.2n -1 800.1n -1 800.2n 1 900.1n 1 900.2n -1 1000.1n -1 1000.2n 1)
bp1e p1e 0 v = v(vdd)*v(u1e)
bp1eb p1eb 0 v = v(vdd)*(1-v(u1e))
bp2 p2 0 v = v(vdd)*v(u2)
bp2b p2b 0 v = v(vdd)*(1-v(u2))
bpre pre 0 v = v(vdd)*v(upre)
bpreb preb 0 v = v(vdd)*(1-v(upre))
bvip vinp 0 v = v(vcm)
bvin vinn 0 v = v(vcm)
vkick kick 0 pwl(0 0 320n 0 320.5n -1.3)
ckick kick xa.ctl 40f
.model swm sw vt=0.5 vh=0 ron=10 roff=1e12
XA xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
cl1 voutp 0 2p
cl2 voutn 0 2p
* flip array, ideal switches
cs1 bp xp 2p
cs2 bn xn 2p
cp1 xp 0 0.35p
cp2 xn 0 0.35p
s1d bp vinp u1d 0 swm
s2d bn vinn u1d 0 swm
s1e voutp xp u1e 0 swm
s2e voutn xn u1e 0 swm
s1f bp voutp u2 0 swm
s2f bn voutn u2 0 swm
* top plates to vcm during preset (flip_array's PD tie)
s1p xp vcm upre 0 swm
s2p xn vcm upre 0 swm
.options method=gear reltol=1e-4
.ic v(voutp)=0.6 v(voutn)=0.6 v(xp)=0.6 v(xn)=0.6
.control
save voutp voutn xa.ctl vbref vcm xa.o1p
tran 0.05n 2.2u 0 0.05n uic
let vocm = (v(voutp)+v(voutn))/2 - v(vcm)
let vod = v(voutp)-v(voutn)
meas tran cm4 find vocm at=495n
meas tran cm5 find vocm at=595n
meas tran cm6 find vocm at=695n
meas tran cm7 find vocm at=795n
meas tran cm8 find vocm at=895n
meas tran cm9 find vocm at=995n
meas tran cm10 find vocm at=1095n
meas tran cm20 find vocm at=2190n
meas tran cmpk max vocm from=320n to=2190n
meas tran tin when vocm=0.01 fall=last
echo "output CM - vcm at 95 ns of each cycle: 4 $&cm4, 5 $&cm5, 6 $&cm6, 7 $&cm7, 8 $&cm8, 9 $&cm9, 10 $&cm10, end (2.19 us) $&cm20 V"
echo "largest CM error after release $&cmpk V; last downward crossing of +10 mV at $&tin s (release at 300 ns)"
wrdata /tmp/croft/runs/amp/cmfb.txt vocm vod v(xa.ctl)
.endc
.end
