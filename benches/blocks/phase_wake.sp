phase_wake: phase_gen from a true power-down operating point, pd released at five clk phases and set again 720 ns later; PD current
.include design/wake_seq.spice
.include design/phase_gen.spice
.include design/flip_array.spice
.param tpd=1300n off=6n

* SOURCES
* clk rises at 5 ns + n 100 ns; pd high from t = 0 (no .ic), released at tpd + off, about 1, 21, 41, 61 and
* 81 ns after a rising clk edge for off = 6, 26, 46, 66, 86 ns, and set again 720 ns later (in track or hold)
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rclk clks clk 500
vpd  pd 0 pwl(0 {vdd} {tpd+off} {vdd} {tpd+off+1n} 0 {tpd+off+720n} 0 {tpd+off+721n} {vdd})

* LOADS: FLIP_ARRAY, THE OTHER BLOCKS' GATES, CROFT_HOLD'S WIRE
vcm  vcm 0 0.6
vinp vinp 0 0.7
vinn vinn 0 0.5
rop  voutp vcm 1k
ron  voutn vcm 1k
cxp  xp 0 0.3p
cxn  xn 0 0.3p
XPG clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vddl 0 phase_gen
XF  vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
ca1 p1e 0 50f
ca2 p1eb 0 50f
ca3 p2 0 50f
ca4 p2b 0 50f
ca5 pre 0 50f
ca6 preb 0 50f
ca7 pda 0 100f
ca8 pdab 0 100f
XW5 p1e 0 cparasitic c=32f
XW6 p1eb 0 cparasitic c=32f
XW7 p2 0 cparasitic c=32f
XW8 p2b 0 cparasitic c=32f
XW9 p1d 0 cparasitic c=12f
XW10 p1db 0 cparasitic c=12f
XW11 pre 0 cparasitic c=27f
XW12 preb 0 cparasitic c=27f
XW13 pda 0 cparasitic c=38f
XW14 pdab 0 cparasitic c=38f
.csparam vv={vdd}
.save v(pd) v(clk) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(pre) v(pda) i(vddl) i(vdd)
.control
* rshunt: 1 TOhm from every node to ground lets the .op of the reset flip-flops converge at ss_cold;
* it adds about 1 pA per node.
option method=gear reltol=1e-4 rshunt=1e12
let vh = 0.5*vv
let vn = 0.25*vv
let vp = 0.75*vv
let k = 0
foreach tp 1300n 200n 200n 200n 200n
  let k = k + 1
  if k = 1
    alterparam off=6n
  end
  if k = 2
    alterparam off=26n
  end
  if k = 3
    alterparam off=46n
  end
  if k = 4
    alterparam off=66n
  end
  if k = 5
    alterparam off=86n
  end
  alterparam tpd=$tp
  reset
  let ts = $tp + 900n
  tran 0.1n $&ts
  meas tran tr when v(pd)=$&vh fall=1
  meas tran tpda when v(pda)=$&vh fall=1
  meas tran tpre when v(pre)=$&vh fall=1
  meas tran tfs when v(clk)=$&vh fall=1 td=$&tpre
  meas tran tp2r when v(p2)=$&vh rise=1 td=$&tr
  meas tran tp2f when v(p2)=$&vh fall=1 td=$&tp2r
  meas tran tp1d when v(p1d)=$&vh rise=1 td=$&tr
  meas tran tp1dn when v(p1d)=$&vh fall=1 td=$&tp1d
  meas tran tp1d2 when v(p1d)=$&vh rise=1 td=$&tp2f
  meas tran tp1dn2 when v(p1d)=$&vh fall=1 td=$&tp1d2
* both conducting: NMOS gates above 25 % of vdd, PMOS gates below 75 %
  let ovn = (v(p2) gt vn) * (v(p1d) gt vn)
  let ovp = (v(p2b) lt vp) * (v(p1db) lt vp)
  meas tran ovn_t integ ovn from=0 to=$&ts
  meas tran ovp_t integ ovp from=0 to=$&ts
  let d_pda = (tpda - tr)*1e9
  let d_pre = (tpre - tr)*1e9
  let d_fs = (tfs - tr)*1e9
  let w_track1 = (tp1dn - tp1d)*1e9
  let w_hold1 = (tp2f - tp2r)*1e9
  let w_track2 = (tp1dn2 - tp1d2)*1e9
  let p2_before_pre = (tp2r - tpre)*1e9
  let ovn_ps = ovn_t*1e12
  let ovp_ps = ovp_t*1e12
  let tph = tr - 5.1n - 100n*floor((tr - 5.1n)/100n)
  let tph_ns = tph*1e9
  echo "case $&k: pd released $&tph_ns ns after a rising clk edge (clk pin at 50 %)"
  echo "  pda fall $&d_pda ns, pre fall $&d_pre ns, first sampling edge with pre low $&d_fs ns (budget ~550)"
  echo "  first track (p1d high) $&w_track1 ns, first hold $&w_hold1 ns, next track $&w_track2 ns, first p2 after pre fall by $&p2_before_pre ns"
  echo "  overlap time p2&p1d $&ovn_ps ps, p2b&p1db $&ovp_ps ps"
  let tent = tr + 700n
  meas tran te when v(pd)=$&vh rise=1 td=$&tent
  let tchk = te + 2n
  meas tran tpdar when v(pda)=$&vh rise=1 td=$&te
  meas tran tprer when v(pre)=$&vh rise=1 td=$&te
  meas tran mx1e max v(p1e) from=$&tchk to=$&ts
  meas tran mx1d max v(p1d) from=$&tchk to=$&ts
  meas tran mx2 max v(p2) from=$&tchk to=$&ts
  let d_pdar = (tpdar - te)*1e9
  let d_prer = (tprer - te)*1e9
  let vph = te - 5.1n - 100n*floor((te - 5.1n)/100n)
  let vph_ns = vph*1e9
  echo "  PD entry $&vph_ns ns after a rising clk edge: pd -> pda $&d_pdar ns, pd -> pre $&d_prer ns, highest p1e $&mx1e p1d $&mx1d p2 $&mx2 V from 2 ns on"
  if k = 1
    meas tran ipd avg i(vddl) from=0.3u to=1.3u
    let ipd_na = -ipd*1e9
    echo "PD current of phase_gen, clk running, mean 0.3..1.3 us (nA): $&ipd_na (budget 200)"
    meas tran ipdf avg i(vdd) from=0.3u to=1.3u
    let ipdf_na = -ipdf*1e9
    echo "PD current of flip_array (its vdd: PMOS wells), same window (nA): $&ipdf_na"
  end
end
.endc
.end
