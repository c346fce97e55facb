phase_tran: phase_gen with flip_array load at 10 MHz: non-overlap times, clk pin to p2 delay, supply current
.include design/wake_seq.spice
.include design/phase_gen.spice
.include design/flip_array.spice

* SOURCES AS THE TOP-LEVEL PORTS; PD RELEASED AT 30 NS
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rclk clks clk 500
vpd  pd 0 pwl(0 {vdd} 30n {vdd} 31n 0)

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
* sc_cmfb's switches 50 fF on p1e p1eb p2 p2b pre preb, the PD cut-offs 100 fF on pda pdab
ca1 p1e 0 50f
ca2 p1eb 0 50f
ca3 p2 0 50f
ca4 p2b 0 50f
ca5 pre 0 50f
ca6 preb 0 50f
ca7 pda 0 100f
ca8 pdab 0 100f
* the phase lines' wire in croft_hold (XW5..XW14)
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
.save v(clk) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(pre) v(pda) i(vddl)
.control
* rshunt: 1 TOhm from every node to ground lets the .op of the reset flip-flops converge at ss_cold
* (gmin and source stepping fail there); it adds about 1 pA per node.
option method=gear reltol=1e-4 rshunt=1e12
* the transient op alone: with the gate-boosted input switches Newton and the transient op after it failed
* at ss_cold (model_phase of the sndr bench, 2026-12-26)
optran 0 0 0 1n 1u 0
tran 0.1n 2.05u
let vh = 0.5*vv
let v10 = 0.1*vv
let v90 = 0.9*vv
* falling clk edge at 1.0552 us (sampling), rising edge at 1.1052 us; crossings at vdd/2, and the stricter
* gaps: an NMOS gate leaving 10 % of vdd against the other reaching it (90 % for the PMOS gates)
meas tran tclkf when v(clk)=$&vh fall=1 td=1.0u
meas tran t1ef  when v(p1e)=$&vh fall=1 td=1.0u
meas tran t1dff when v(p1d)=$&vh fall=1 td=1.0u
meas tran t2r   when v(p2)=$&vh rise=1 td=1.0u
meas tran t1ebr when v(p1eb)=$&vh rise=1 td=1.0u
meas tran t1dbr when v(p1db)=$&vh rise=1 td=1.0u
meas tran t2bf  when v(p2b)=$&vh fall=1 td=1.0u
meas tran g1d   when v(p1d)=$&v10 fall=1 td=1.0u
meas tran g2    when v(p2)=$&v10 rise=1 td=1.0u
meas tran g1db  when v(p1db)=$&v90 rise=1 td=1.0u
meas tran g2b   when v(p2b)=$&v90 fall=1 td=1.0u
meas tran tclkr when v(clk)=$&vh rise=1 td=1.06u
meas tran t2f   when v(p2)=$&vh fall=1 td=1.06u
meas tran t1er  when v(p1e)=$&vh rise=1 td=1.06u
meas tran t1dr  when v(p1d)=$&vh rise=1 td=1.06u
meas tran t2bR  when v(p2b)=$&vh rise=1 td=1.06u
meas tran t1ebf when v(p1eb)=$&vh fall=1 td=1.06u
meas tran h2    when v(p2)=$&v10 fall=1 td=1.06u
meas tran h1e   when v(p1e)=$&v10 rise=1 td=1.06u
meas tran h1d   when v(p1d)=$&v10 rise=1 td=1.06u
meas tran h2b   when v(p2b)=$&v90 rise=1 td=1.06u
meas tran h1eb  when v(p1eb)=$&v90 fall=1 td=1.06u
meas tran iavg  avg i(vddl) from=1.0u to=2.0u
let ns = 1e9
let ov_e_d   = (t1dff - t1ef)*ns
let ov_d_2   = (t2r - t1dff)*ns
let ov_db_2b = (t2bf - t1dbr)*ns
let gap_d_2  = (g2 - g1d)*ns
let gap_db_2b = (g2b - g1db)*ns
let clk_p2   = (t2r - tclkf)*ns
let clk_p1e  = (t1ef - tclkf)*ns
let skew_e   = (t1ebr - t1ef)*ns
let ov_2_1e  = (t1er - t2f)*ns
let ov_2_1d  = (t1dr - t2f)*ns
let gap_2_1  = (h1e - h2)*ns
let gap_2b_1eb = (h1eb - h2b)*ns
let clkr_p2f = (t2f - tclkr)*ns
let i_ua = -iavg*1e6
echo "falling edge (ns): clk->p1e $&clk_p1e, p1e fall -> p1d fall $&ov_e_d, p1d fall -> p2 rise $&ov_d_2, p1db rise -> p2b fall $&ov_db_2b"
echo "falling edge gaps (ns, 10 %/90 %): p1d -> p2 $&gap_d_2, p1db -> p2b $&gap_db_2b; p1e/p1eb skew $&skew_e"
echo "clk pin fall -> p2 rise (ns): $&clk_p2 (budget 2.5)"
echo "rising edge (ns): clk->p2 fall $&clkr_p2f, p2 fall -> p1e rise $&ov_2_1e, p2 fall -> p1d rise $&ov_2_1d, gaps p2->p1e $&gap_2_1 p2b->p1eb $&gap_2b_1eb"
echo "phase_gen average supply current 1.0..2.0 us (uA): $&i_ua (budget 100)"
.endc
.end
