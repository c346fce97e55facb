flip_cap: flip_array sampling capacitance per side and the gate charge each control net asks of phase_gen
.include design/flip_array.spice

* SUPPLIES AND SIGNALS
* Cs: p1d closed, x held at vcm by a source; a 0.2 V input step moves Cs * 0.2 V into that source
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vinp vinp 0 pwl(0 0.5 1n 0.5 1.1n 0.7)
vinn vinn 0 pwl(0 0.7 1n 0.7 1.1n 0.5)
vxp xp 0 0.6
vxn xn 0 0.6
vop voutp 0 0.65
von voutn 0 0.55

* CONTROL NETS
* track states first (p1d closed), then each net pulsed 0 -> vdd -> 0 in its own 10 ns slot; the charge
* drawn on the rising edge over vdd is the capacitance phase_gen drives
vp1d  p1d  0 pwl(0 {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd})
vp1db p1db 0 pwl(0 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
vp1e  p1e  0 pwl(0 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0)
vp1eb p1eb 0 pwl(0 {vdd} 80n {vdd} 80.2n 0 90n 0 90.2n {vdd})
vp2   p2   0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0)
vp2b  p2b  0 pwl(0 {vdd} 120n {vdd} 120.2n 0 130n 0 130.2n {vdd})
vpda  pda  0 pwl(0 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0)
vpdab pdab 0 pwl(0 {vdd} 160n {vdd} 160.2n 0 170n 0 170.2n {vdd})
XF vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
.csparam vv={vdd}
.control
tran 10p 180n
meas tran qcs integ i(vxp) from=0.9n to=15n
let cs_p = abs(qcs)/0.2
meas tran q1d  integ i(vp1d)  from=29n to=39n
meas tran q1db integ i(vp1db) from=39n to=49n
meas tran q1e  integ i(vp1e)  from=59n to=69n
meas tran q1eb integ i(vp1eb) from=79n to=89n
meas tran q2   integ i(vp2)   from=99n to=109n
meas tran q2b  integ i(vp2b)  from=119n to=129n
meas tran qpda integ i(vpda)  from=139n to=149n
meas tran qpdab integ i(vpdab) from=159n to=169n
let c1d=abs(q1d)/vv
let c1db=abs(q1db)/vv
let c1e=abs(q1e)/vv
let c1eb=abs(q1eb)/vv
let c2=abs(q2)/vv
let c2b=abs(q2b)/vv
let cpda=abs(qpda)/vv
let cpdab=abs(qpdab)/vv
echo "Cs per side (F): $&cs_p"
echo "gate load (F): p1d $&c1d p1db $&c1db p1e $&c1e p1eb $&c1eb p2 $&c2 p2b $&c2b pda $&cpda pdab $&cpdab"
.endc
.end
