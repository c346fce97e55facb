.subckt phase_gen clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss

* POWER-DOWN INPUT AND CLOCK GATE
Xipd   pdn  pd pd    vdd vss sg13g2_nor2_1    ; pdn high = running allowed; also the flip-flops' reset
Xcg    cg   pd clk   vdd vss sg13g2_nor2_2    ; static low in PD; clk on the lower PMOS, so it draws nothing
*                                               there; _2: its pull-up is on the sampling path (-55 ps ss_cold)
Xck    ck   cg       vdd vss sg13g2_inv_1     ; held high in PD: a release with clk high makes no clock edge

* SYNCHRONISER AND WAKE COUNT, K = 3
Xseq   ck pdn aw awb run runb vdd vss wake_seq   ; rtl/wake_seq.sv as routed by the stock flow

* NON-OVERLAP LATCH, NAND FORM
Xtrk   trk  cg run p2         vdd vss sg13g2_a21oi_1   ; trk = (clk | !run) & !p2; cg (switching) on the top NMOS
Xm1    m1   p2b trk aw pdn    vdd vss sg13g2_nand4_1   ; p1 request: waits for p2 and p2b open; pdn direct, no runt p1
Xp1e   p1e  m1 m1             vdd vss sg13g2_nor2_2    ; tied two-input drivers: a series pair off in PD (2.6 nA
Xm1b   m1b  m1 m1             vdd vss sg13g2_nor2_1    ;   against 18.6 nA for inv_4 at ff_hot, R12)
Xp1eb  p1eb m1b m1b           vdd vss sg13g2_nand2_2
Xp1ex  p1ex m1b m1b           vdd vss sg13g2_nand2_1   ; light copy of p1eb: the skew chain skips the reset
*                                                        switches' slow edge (0.35 ns at ss_cold, 0.14 at ff_hot)
Xd1    d1   p1ex              vdd vss sg13g2_dlygate4sd3_1 ; p1e -> p1d skew 0.33..0.55 ns; long devices spread
*                                                        less over corners than loaded edges
Xp1d   p1d  d1 d1             vdd vss sg13g2_nor2_2
Xd1b   d1b  d1 d1             vdd vss sg13g2_nor2_1
Xp1db  p1db d1b d1b           vdd vss sg13g2_nand2_2
Xd2    f1a  p1db              vdd vss sg13g2_dlygate4sd3_1 ; p1d -> p2 non-overlap >= 0.5 ns (10 %/90 %), 0.52 ns
Xd3    f1   f1a               vdd vss sg13g2_dlygate4sd2_1 ;   at ff_hot
Xg     g    ck runb pd        vdd vss sg13g2_nor3_1    ; hold allowed; pd direct, no runt hold on PD entry
Xm2    m2   f1 g              vdd vss sg13g2_nand2_2   ; f1, the last to arrive, on the top NMOS
Xp2    p2   m2                vdd vss sg13g2_inv_4     ; plain inverter on the clk -> p2 path: 2.44 ns at ss_cold
*                                                        (budget 2.5 ns), for 19 nA of PD leakage at ff_hot
Xq2    q2   m2 m2             vdd vss sg13g2_nor2_1    ; p2b closes a gate after p2 rises: p1db -> p2b 0.68 ns at
Xp2b   p2b  q2 q2             vdd vss sg13g2_nand2_2   ;   ff_hot (0.49 from f1 and g directly)

* ANALOG POWER-DOWN AND PRESET
Xpda   pda  aw aw       vdd vss sg13g2_nand2_2
Xpdab  pdab awb awb     vdd vss sg13g2_nor2_2
Xpre   pre  run run     vdd vss sg13g2_nand2_2
Xpreb  preb runb runb   vdd vss sg13g2_nor2_2

* WIRE LOADS
XW1 p1e vss cparasitic c=4f      ; 20 um from the driver to the block edge, 1 via stack
XW2 p1eb vss cparasitic c=4f     ; 20 um, 1 via stack
XW3 p1d vss cparasitic c=4f      ; 20 um, 1 via stack
XW4 p1db vss cparasitic c=4f     ; 20 um, 1 via stack
XW5 p2 vss cparasitic c=4f       ; 20 um, 1 via stack
XW6 p2b vss cparasitic c=4f      ; 20 um, 1 via stack
XW7 pre vss cparasitic c=4f      ; 20 um, 1 via stack
XW8 preb vss cparasitic c=4f     ; 20 um, 1 via stack
XW9 pda vss cparasitic c=4f      ; 20 um, 1 via stack
XW10 pdab vss cparasitic c=4f    ; 20 um, 1 via stack
XW11 m1 vss cparasitic c=3f      ; 10 um in the latch, 1 via stack
XW12 m2 vss cparasitic c=3f      ; 10 um, 1 via stack
XW13 trk vss cparasitic c=3f     ; 10 um, 1 via stack
XW14 f1 vss cparasitic c=3f      ; 10 um, 1 via stack
XW15 cg vss cparasitic c=3f      ; 10 um, 1 via stack
XW16 ck vss cparasitic c=5f      ; 30 um to the five flip-flops, 1 via stack
XW17 p1ex vss cparasitic c=3f    ; 10 um, 1 via stack
XW18 q2 vss cparasitic c=3f      ; 10 um, 1 via stack
.ends phase_gen
