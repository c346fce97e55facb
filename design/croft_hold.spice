.subckt croft_hold vinp vinn voutp voutn vcm ibias clk pd t0 t1 t2 t3 t4 t5 vdd vss

* BLOCKS
xpg clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss phase_gen
xbg ibias vbn vbp vbc vbref pda pdab vdd vss bias_gen
xfa vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss flip_array
xamp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss pfb_amp

* WIRE LOADS BETWEEN THE BLOCKS
XW1 xp vss cparasitic c=10f      ; 60 um from the flip array to pfa_stage, 2 via stacks
XW2 xn vss cparasitic c=10f      ; 60 um, 2 via stacks
XW3 voutp vss cparasitic c=29f   ; 250 um from the amplifier back to the flip array, 2 via stacks
XW4 voutn vss cparasitic c=29f   ; 250 um, 2 via stacks
XW5 p1e vss cparasitic c=32f     ; 100 um to the flip array and 200 um on to sc_cmfb, 3 via stacks
XW6 p1eb vss cparasitic c=32f    ; 300 um, 3 via stacks
XW7 p2 vss cparasitic c=32f      ; 300 um, 3 via stacks
XW8 p2b vss cparasitic c=32f     ; 300 um, 3 via stacks
XW9 p1d vss cparasitic c=12f     ; 100 um to the flip array, 1 via stack
XW10 p1db vss cparasitic c=12f   ; 100 um, 1 via stack
XW11 pre vss cparasitic c=27f    ; 250 um to sc_cmfb and cs_stage, 1 via stack
XW12 preb vss cparasitic c=27f   ; 250 um, 1 via stack
XW13 pda vss cparasitic c=38f    ; 300 um to every block, 4 via stacks
XW14 pdab vss cparasitic c=38f   ; 300 um, 4 via stacks
XW15 vbn vss cparasitic c=19f    ; 150 um to pfa_stage and cs_stage, 2 via stacks
XW16 vbp vss cparasitic c=8f     ; 60 um to pfa_stage, 1 via stack
XW17 vbc vss cparasitic c=8f     ; 60 um to pfa_stage, 1 via stack
XW18 vbref vss cparasitic c=17f  ; 150 um to sc_cmfb, 1 via stack
XW19 vcm vss cparasitic c=24f    ; 200 um from the pin to the flip array and sc_cmfb, 2 via stacks
XW20 clk vss cparasitic c=7f     ; 50 um from the pin to phase_gen, 1 via stack
XW21 pd vss cparasitic c=7f      ; 50 um, 1 via stack
XW22 ibias vss cparasitic c=7f   ; 50 um from the pin to bias_gen, 1 via stack
XW23 vinp vss cparasitic c=5f    ; 30 um from the pin to the flip array, 1 via stack
XW24 vinn vss cparasitic c=5f    ; 30 um, 1 via stack
.ends croft_hold
