* phase_gen: clock phases, power-down synchroniser and wake count for Croft-Hold; sg13g2 standard cells only
* (the cells come from the kit's sg13g2_stdcell.spice, supplied by the sign-off tool; not included here).
* Ports: clk (10 MHz, 50 %, high = track, falling edge = sampling instant), pd (high = power-down, async),
* outputs p1e/p1eb p1d/p1db p2/p2b pre/preb pda/pdab (full-swing, each with its complement), vdd, vss.
* Phases: at the falling clk edge p1e opens first (sampling instant); p1d follows through one delay cell
* started by p1eb (0.38 ns tt, 0.27 ff_hot, 0.61 ss_cold); p2 closes only after p1db has risen plus two
* delay cells (p1d fall -> p2 rise >= 0.58 ns at every corner); at the rising edge p2 opens first and
* p1e/p1d close only after both p2 and p2b have opened. The order comes from a NAND latch whose two halves
* each wait for the other's driven outputs (cross-coupled gates with delay in the loop), not from open
* delay chains.
* Power-down: clk is gated at its first gate (nor2 with pd); pd forces both phase requests off at once
* through gates it reaches directly (p1e p1d p2 low, pda pre high) and resets the flip-flops asynchronously.
* Wake (R5, R8): pd's release reaches the analog side only at a clk rising edge: two flip-flops (s1, aw)
* make the synchroniser, aw high ends pda and starts track (p1e p1d high, p2 low); three more flip-flops
* (a thermometer counter) count K = 3 rising edges, then run rises and pre falls, with clk high, so the
* first period after wake is always a full track. Worst pd release to first sampling edge with pre low:
* 2 + 3 cycles + half a period = 550 ns.
* Budget (architecture, phase_gen row; R12): clk pin to p2 closing <= 2.5 ns worst corner, <= 100 uA at
* 10 MHz with the flip_array load, <= 0.2 uA in PD at ff_hot with clk running.
* Leakage (ff_hot, per cell in PD): the five flip-flops take 98 nA, the three delay cells 26 nA; so the
* drivers are two-input gates with both inputs tied, chosen so that in PD their off devices are a series
* pair (nor2 for outputs low in PD, nand2 for outputs high): the in-cell stack is the minimum-length
* footer/header of R12 (nor2_2: 2.6 nA against 18.6 nA for inv_4). Their fast edge is the one that opens
* a switch (p1e, p1d fall; p1eb, p1db rise); their slow edge closes it, where there is time. p2's closing
* edge is on the clk -> p2 path, so p2 alone has a plain inverter (inv_4, 18.6 nA).
.subckt phase_gen clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss

* ---- power-down input and clock gate
Xipd   pdn  pd pd    vdd vss sg13g2_nor2_1    ; pdn high = running allowed; also the flip-flops' reset
Xcg    cg   pd clk   vdd vss sg13g2_nor2_2    ; first gate: cg = !(clk | pd), static low in PD; clk on the
*                                               lower PMOS, so with pd's PMOS off its toggling draws nothing;
*                                               _2: its series pull-up is on the sampling path (-55 ps ss_cold)
Xck    ck   cg       vdd vss sg13g2_inv_1     ; gated clock: follows clk, held high in PD, so a release
*                                               while clk is high makes no clock edge (s1 waits for a real one)
Xone   one           vdd vss sg13g2_tiehi

* ---- synchroniser (s1 may go metastable; aw is clean one cycle later) and K = 3 wake counter
Xs1    s1        ck one pdn vdd vss sg13g2_dfrbpq_1
Xs2    aw  awb   ck s1  pdn vdd vss sg13g2_dfrbp_1    ; aw: awake, bias on (pda low)
Xk1    k1        ck aw  pdn vdd vss sg13g2_dfrbpq_1   ; wake cycle 1
Xk2    k2        ck k1  pdn vdd vss sg13g2_dfrbpq_1   ; wake cycle 2
Xk3    run runb  ck k2  pdn vdd vss sg13g2_dfrbp_1    ; wake cycle 3: run, pre released

* ---- non-overlap latch (NAND form): each half's request waits for the other half's last driven output.
* clk | !run: track while clk is high, and always during the wake count.
* The input that arrives last sits on each nand4's top NMOS (pin A); static enables at the bottom.
Xtrk   trk  cg run p2         vdd vss sg13g2_a21oi_1   ; trk = (clk | !run) & !p2; cg on A1 (top NMOS): it
*                                                        switches, run is static
Xm1    m1   p2b trk aw pdn    vdd vss sg13g2_nand4_1   ; low = p1 on: track requested, p2 and p2b both open,
*                                                        awake, not PD (pdn direct: no runt p1 on PD entry)
Xp1e   p1e  m1 m1             vdd vss sg13g2_nor2_2    ; p1e falls first: strong pull-down (2.96 um)
Xm1b   m1b  m1 m1             vdd vss sg13g2_nor2_1
Xp1eb  p1eb m1b m1b           vdd vss sg13g2_nand2_2   ; p1eb rises next: strong pull-up (4.48 um)
Xd1    d1   p1eb              vdd vss sg13g2_dlygate4sd2_1 ; p1e -> p1d skew, started by p1eb (the later of
*                                                        the pair); long devices inside (0.18/0.25 um)
Xp1d   p1d  d1 d1             vdd vss sg13g2_nor2_2
Xd1b   d1b  d1 d1             vdd vss sg13g2_nor2_1
Xp1db  p1db d1b d1b           vdd vss sg13g2_nand2_2
Xd2    f1a  p1db              vdd vss sg13g2_dlygate4sd3_1 ; p1d -> p2 non-overlap, started by p1db (the later
Xd3    f1   f1a               vdd vss sg13g2_dlygate4sd2_1 ;   of the p1d pair): sd3 + sd2 give >= 0.5 ns at
*                                                        ff_hot; their long devices (L = 0.5 / 0.25 um) spread
*                                                        less over corners than inverters (ss/ff 1.6 against 2.2)
Xg     g    ck runb pd        vdd vss sg13g2_nor3_1    ; hold allowed: clk low, running, not PD (pd pin direct,
*                                                        so no runt hold on PD entry); settles ~1 ns before f1
Xm2    m2   f1 g              vdd vss sg13g2_nand2_2   ; low = p2 on; f1 (last to arrive) on the top NMOS
Xp2    p2   m2                vdd vss sg13g2_inv_4     ; p2 closing edge sets the clk -> p2 delay: a plain inverter
*                                                        (4.48 um pull-up); its PMOS leaks 19 nA in PD at ff_hot,
*                                                        the price of 2.2 ns at ss_cold
Xp2b   p2b  f1 g              vdd vss sg13g2_nand2_2   ; p2b = m2 logically: its own gate, one stage earlier than p2

* ---- analog power-down and common-mode preset
Xpda   pda  aw aw       vdd vss sg13g2_nand2_2    ; high in PD (aw low): stacked NMOS off
Xpdab  pdab awb awb     vdd vss sg13g2_nor2_2     ; low in PD (awb high): stacked PMOS off
Xpre   pre  run run     vdd vss sg13g2_nand2_2    ; high in PD and for the K wake cycles
Xpreb  preb runb runb   vdd vss sg13g2_nor2_2
.ends phase_gen
