flip_ron: flip_array flip and reset switch on-resistance over 0.4..0.8 V, every phase switch closed, 1 to 2 mV across each
.include design/flip_array.spice

* The gate-boosted input switches need their bootstrap charged by a clock, which a DC sweep has not:
* benches/blocks/flip_boost.sp measures them. Here the input switch only closes the DC path of the flip
* switch, whose resistance is read from the bottom plate.

* SUPPLIES AND THE SWEPT LEVEL
* vin -> bottom plate -> vout is one DC path (input and flip switch in series, split at the bottom plate)
* and x -> vout the other (reset switch)
vdd vdd 0 {vdd}
vlev lev 0 0.6
vinp vinp lev 2m
vinn vinn lev 2m
vop  voutp lev 0
von  voutn lev 0
vxp  xp lev 1m
vxn  xn lev 1m
vcm  vcm 0 0.6

* CONTROLS: EVERY PHASE SWITCH CLOSED, POWER-DOWN TIES OPEN
vp1e  p1e  0 {vdd}
vp1eb p1eb 0 0
vp1d  p1d  0 {vdd}
vp1db p1db 0 0
vp2   p2   0 {vdd}
vp2b  p2b  0 0
vpda  pda  0 0
vpdab pdab 0 {vdd}
XF vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
.control
* budget at ss_cold (R12): flip 1 kOhm, reset 500 Ohm
dc vlev 0.4 0.8 0.005
let rfl_p  = (v(xf.bpp) - v(voutp)) / abs(i(vinp))
let rrs_p  = 1m / abs(i(vxp))
let rfl_n  = (v(xf.bpn) - v(voutn)) / abs(i(vinn))
let rrs_n  = 1m / abs(i(vxn))
meas dc rfl_p_max  max rfl_p
meas dc rrs_p_max  max rrs_p
meas dc rfl_n_max  max rfl_n
meas dc rrs_n_max  max rrs_n
echo "worst Ron over 0.4..0.8 V (Ohm): flip  p $&rfl_p_max n $&rfl_n_max (budget 1000)"
echo "worst Ron over 0.4..0.8 V (Ohm): reset p $&rrs_p_max n $&rrs_n_max (budget 500)"
let a0 = rfl_p[0]
let a1 = rfl_p[40]
let a2 = rfl_p[80]
let b0 = rrs_p[0]
let b1 = rrs_p[40]
let b2 = rrs_p[80]
echo "Ron at 0.4 / 0.6 / 0.8 V (Ohm): flip $&a0 $&a1 $&a2; reset $&b0 $&b1 $&b2"
.endc
.end
