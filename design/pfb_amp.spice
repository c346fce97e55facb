.subckt pfb_amp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss

* BLOCKS
XPFA xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss pfa_stage
XCS  o1p o1n voutp voutn vbn pre preb vdd vss cs_stage   ; off through the whole preset: run from pda, it overpowered the
*                                                          preset ties and the output CM sat at 1.1 V when pre fell
XCM  voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss sc_cmfb

* WIRE LOADS BETWEEN THE BLOCKS
XW1 o1p vss cparasitic c=8f      ; 40 um from pfa_stage to cs_stage, 2 via stacks
XW2 o1n vss cparasitic c=8f      ; 40 um, 2 via stacks
XW3 ctl vss cparasitic c=14f     ; 100 um from sc_cmfb back to pfa_stage, 2 via stacks
XW4 voutp vss cparasitic c=7f    ; 30 um from cs_stage to sc_cmfb, 2 via stacks
XW5 voutn vss cparasitic c=7f    ; 30 um, 2 via stacks
.ends pfb_amp
