* pfa_stage: positive-feedback first stage of pfb_amp with its trimmed k-network and power-down.
* Ports: xp xn (inputs, CM = vcm 0.6 V), o1p o1n (outputs to cs_stage, o1p - o1n = +A1 (xp - xn)),
*   ctl (sc_cmfb control, = vbref at balance), t0..t5 (static CMOS trim, binary, t = vdd: device in),
*   vbn vbp vbc (bias gates of the 10 uA units of docs/interfaces.md), pda/pdab (high/low = off), vdd, vss.
* Budget (architecture, pfa_stage row): <= 300 uA with k-network; gm1 >= 1.2 mS per side at ss_cold;
*   unboosted gm1/(go1 + go2) >= 30; first divider V_EB >= 0.25 V at ss_cold 1.08 V; k-network and
*   M2-gate bandwidth >= 20 MHz at ss_cold.
* Per side g_r = go1 + go2 - k*gm2 (two-stage paper, eq. 1). k = k1*k2*k3 from three geometric-ratio
*   dividers (N, P, N); trim d0..d5 sits beside the first divider's bottom (triode) device, so a higher
*   code gives a larger bottom beta, a smaller theta and a smaller k (as in the paper).
* Kit fact that shapes it: sg13_lv NMOS gm/gds is only about 25..40 at L = 1..4 um and Vds = 0.4..0.6 V,
*   and M1's conductance moved with its Vds, which follows vdd (o1 = vdd - Vsg of the CS stage): with M1
*   plain, go1 + go2 was about gm1/15 and fell about 20 % from 1.2 to 1.32 V, so the latching code moved by
*   20 codes over supply and no one code held 70 dB at tt (docs/design-notes.md). M1 is therefore
*   cascoded (its Vds held by a diode on its own source node), the first stage gives about 44 dB at 27 C,
*   1.2 V (scratch run, code 32; 37 dB at 85 C, 1.08 V), and the boost is kept small (M2 tail 7.5 uA): it adds 2..5 dB where the gain is lowest
*   (85 C, 1.08 V) and cannot latch where it is strongest (-20 C, 1.32 V) at the chosen code.
* Currents (tt, estimated from the unit currents, not measured per branch): tail1 188 + cascode bias 10 (into s1) + tail2 7 + CMFB branch 30 + 2 x (31 + 7.5 + 8)
*   chains = 328 uA (over the 300 uA budget: divider 1 follows o1, 0.55..0.94 V over the corners).
.subckt pfa_stage xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss

*** input pair M1 and its tail (20 vbn units = 200 uA nominal, 188 uA at Vds = 0.26 V; 10 uA of it is the
*** cascode-bias diode's, so about 89 uA per side)
* W = 80u in 2u fingers, L = 1u: weak inversion, gm1 about 1.5 mS per side; L = 1u per the gain rule
* (longer L buys little gm/gds here and costs input capacitance).
XM1P c1n xp s1 vss sg13_lv_nmos w=80u l=1u ng=40   ; xp drains (through its cascode) into o1n (docs/interfaces.md)
XM1N c1p xn s1 vss sg13_lv_nmos w=80u l=1u ng=40   ; xn drains (through its cascode) into o1p
* cascodes of M1: W = 40u L = 0.5u in 2u fingers, weak inversion; gate vk = s1 + Vgs(XKD), so M1's Vds
* (vk - Vgs(cascode) - s1, about 0.15 V) follows neither vdd nor the input common mode. At 85 C, 1.08 V
* o1 is 0.64 V, s1 0.29 V: 0.35 V for both devices. A 1u/2u diode left M1 0.23 V and the cascode
* 0.12 V (-0.7 dB at 85 C, 1.08 V); a 2u/1u diode left M1 0.07 V (-10 dB); 1u/1.2u is between.
XQ1N o1n vk c1n vss sg13_lv_nmos w=40u l=0.5u ng=20   ; cascode of XM1P
XQ1P o1p vk c1p vss sg13_lv_nmos w=40u l=0.5u ng=20   ; cascode of XM1N
XKS vk vbp vdd vdd sg13_lv_pmos w=8u l=1u             ; one PMOS unit (10 uA) into the diode; off in PD (vbp at vdd)
XKD vk vk s1 vss sg13_lv_nmos w=1u l=1.2u             ; cascode-bias diode on M1's source node
XKZ vk pda vss vss sg13_lv_nmos w=0.5u l=0.13u        ; PD: cascode gates to vss
XTC1 s1 pdab nt1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; PD cut-off of tail1, minimum L; wide: < 10 mV drop
XT101 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 1 of 20: separate instances, own mismatch draw
XT102 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 2
XT103 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 3
XT104 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 4
XT105 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 5
XT106 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 6
XT107 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 7
XT108 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 8
XT109 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 9
XT110 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 10
XT111 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 11
XT112 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 12
XT113 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 13
XT114 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 14
XT115 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 15
XT116 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 16
XT117 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 17
XT118 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 18
XT119 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 19
XT120 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 20

*** cross-coupled pair M2 (negative conductance) and its own tail (3/4 of a vbc unit, constant gm, R2)
* W = 72u L = 1.5u: deep weak inversion for gm2 per uA (gm2 = I/(n Ut), about 0.1 mS at 3.7 uA) ; at so little current its
* Vgs is low and its own gds small beside the loads', so M2 needs no cascode; L = 1.5u keeps its gate
* capacitance on divider 3 at 0.42 pF (the M2-gate pole).
XM2P o1p ga s2 vss sg13_lv_nmos w=72u l=1.5u ng=36   ; into o1p, gate from the chain whose input is o1n
XM2N o1n gb s2 vss sg13_lv_nmos w=72u l=1.5u ng=36   ; into o1n, gate from the chain whose input is o1p
XTC2 s2 pdab nt2 vss sg13_lv_nmos w=10u l=0.13u ng=5   ; PD cut-off of tail2, minimum L
XT201 nt2 vbc vss vss sg13_lv_nmos w=1.5u l=1u   ; tail2: 3/4 of a vbc unit (W = 1.5u of 2u, about 7.5 uA); a full unit
*   latched at -20 C, 1.32 V for codes 6..54 (tt); half a unit gave 1.5..2 dB less at 85 C, 1.08 V

*** PMOS current-source loads: 3 units per side from the CMFB diode (about 30 uA each at ctl = vbref),
* 90 uA per side against tail1/2 + tail2/2 - 5 = 89 + 3.5 uA, so ctl sits a few mV above vbref (the
* output CM error of the SC CMFB). The fixed vbp load and the replica loads of the first cut are gone:
* with tail2 at 7.5 uA there is little to track. With ctl low the loads fall to zero, below the tails:
* o1 is pulled down and the CS stage turns on, so the state with outputs and inputs near 0 V (R5) is
* not stable.
XCP1 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 1 of 3
XCP2 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 2
XCP3 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 3
XCN1 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 1 of 3
XCN2 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 2
XCN3 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 3

*** CMFB branch: ctl on three NMOS vbref units (30 uA at ctl = vbref) into one PMOS diode unit,
* mirrored x3 into each side. The extra inversion makes the CM loop negative: ctl up -> loads source
* more -> o1 up -> PMOS CS conducts less -> output CM down.
XCD1 pc pc vdd vdd sg13_lv_pmos w=8u l=1u       ; CMFB diode, one PMOS unit (30 uA)
XCC pc pdab nc vss sg13_lv_nmos w=2u l=0.13u    ; PD cut-off, minimum L
XCS1 nc ctl vss vss sg13_lv_nmos w=2u l=1u      ; ctl unit 1 of 3 (vbref unit: 10 uA at ctl = vbref)
XCS2 nc ctl vss vss sg13_lv_nmos w=2u l=1u      ; ctl unit 2
XCS3 nc ctl vss vss sg13_lv_nmos w=2u l=1u      ; ctl unit 3

*** k-network, chain A: input o1n, output ga (gate of M2P). Chain B is the same: o1p -> gb (M2N).
* Divider 1 (N): top W = 2u L = 1u in saturation; bottom in triode = 14 fingers of 0.15u/5u plus trim
*   d0..d5 = 1, 2, .. 32 fingers of 0.15u/5u (minimum width and long L: a small beta step per finger
*   for the least gate area on o1). One finger moves g_r by about 0.01 G0 near the balanced code;
*   codes 0..63 span g_r = -0.27..+0.28 G0 at tt. V_EB = 0.27 V at ss_cold 1.08 V; its current
*   follows o1 (8.6 uA ss_cold, 31 uA tt, 56 uA ff_hot).
* Divider 2 (P): bottom W = 0.25u L = 0.5u (triode, source vdd), top W = 0.5u L = 0.5u (body = its
*   source, no body effect); L = 0.5u for a higher |Vth|, so the output stays near vdd (headroom for
*   divider 3); k2 = 0.40, 7.5 uA.
* Divider 3 (N): top W = 10u L = 1u, bottom W = 0.2u L = 2u: theta near 0.99, k3 = 0.77, output (M2
*   gate) 0.50 V at ss_cold; 5..8 uA so that the M2-gate pole (0.42 pF) sits above 150 MHz.
* Whole chain k = 0.11 (tt, code 27); -3 dB above 160 MHz (amp_knet bench).
XKA1C ka1 pda vdd vdd sg13_lv_pmos w=2u l=0.13u          ; PD cut-off, divider 1 A
XKA1T ka1 o1n n1a vss sg13_lv_nmos w=2u l=1u             ; divider 1 A top (saturation)
XKA1B n1a o1n sba vss sg13_lv_nmos w=2.1u l=5u ng=14     ; divider 1 A bottom (triode), 14 fingers
XDA0 n1a o1n da0 vss sg13_lv_nmos w=0.15u l=5u           ; trim d0 A: 1 finger
XDA1 n1a o1n da1 vss sg13_lv_nmos w=0.3u l=5u ng=2       ; trim d1 A: 2 fingers
XDA2 n1a o1n da2 vss sg13_lv_nmos w=0.6u l=5u ng=4       ; trim d2 A: 4 fingers
XDA3 n1a o1n da3 vss sg13_lv_nmos w=1.2u l=5u ng=8       ; trim d3 A: 8 fingers
XDA4 n1a o1n da4 vss sg13_lv_nmos w=2.4u l=5u ng=16      ; trim d4 A: 16 fingers
XDA5 n1a o1n da5 vss sg13_lv_nmos w=4.8u l=5u ng=32      ; trim d5 A: 32 fingers
XSA0 da0 t0 sba vss sg13_lv_nmos w=0.3u l=0.13u          ; trim switch 0 A: Ron about 1 % of its finger
XSA1 da1 t1 sba vss sg13_lv_nmos w=0.6u l=0.13u ng=2     ; trim switch 1 A: width scales with the device
XSA2 da2 t2 sba vss sg13_lv_nmos w=1.2u l=0.13u ng=4     ; trim switch 2 A
XSA3 da3 t3 sba vss sg13_lv_nmos w=2.4u l=0.13u ng=8     ; trim switch 3 A
XSA4 da4 t4 sba vss sg13_lv_nmos w=4.8u l=0.13u ng=16    ; trim switch 4 A
XSA5 da5 t5 sba vss sg13_lv_nmos w=9.6u l=0.13u ng=32    ; trim switch 5 A
XKASC sba pdab vss vss sg13_lv_nmos w=3u l=0.13u ng=2    ; PD cut-off of the triode bank (about 1 mV drop)
XQNA n1a pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; PD: n1 to vdd, so the bank's channel rises with its gate
XQPA p2a pda vss vss sg13_lv_nmos w=0.5u l=0.13u         ; PD: p2 to vss (divider 3 gates low)
XKA2B p2a n1a vdd vdd sg13_lv_pmos w=0.25u l=0.5u        ; divider 2 A bottom (triode)
XKA2T ka2 n1a p2a p2a sg13_lv_pmos w=0.5u l=0.5u         ; divider 2 A top (saturation), body = source
XKA2C ka2 pdab vss vss sg13_lv_nmos w=1u l=0.13u         ; PD cut-off, divider 2 A
XKA3C ka3 pda vdd vdd sg13_lv_pmos w=2u l=0.13u          ; PD cut-off, divider 3 A
XKA3T ka3 p2a ga vss sg13_lv_nmos w=10u l=1u             ; divider 3 A top (saturation)
XKA3B ga p2a vss vss sg13_lv_nmos w=0.2u l=2u            ; divider 3 A bottom (triode)

XKB1C kb1 pda vdd vdd sg13_lv_pmos w=2u l=0.13u          ; PD cut-off, divider 1 B
XKB1T kb1 o1p n1b vss sg13_lv_nmos w=2u l=1u             ; divider 1 B top
XKB1B n1b o1p sbb vss sg13_lv_nmos w=2.1u l=5u ng=14     ; divider 1 B bottom
XDB0 n1b o1p db0 vss sg13_lv_nmos w=0.15u l=5u           ; trim d0 B
XDB1 n1b o1p db1 vss sg13_lv_nmos w=0.3u l=5u ng=2       ; trim d1 B
XDB2 n1b o1p db2 vss sg13_lv_nmos w=0.6u l=5u ng=4       ; trim d2 B
XDB3 n1b o1p db3 vss sg13_lv_nmos w=1.2u l=5u ng=8       ; trim d3 B
XDB4 n1b o1p db4 vss sg13_lv_nmos w=2.4u l=5u ng=16      ; trim d4 B
XDB5 n1b o1p db5 vss sg13_lv_nmos w=4.8u l=5u ng=32      ; trim d5 B
XSB0 db0 t0 sbb vss sg13_lv_nmos w=0.3u l=0.13u          ; trim switch 0 B
XSB1 db1 t1 sbb vss sg13_lv_nmos w=0.6u l=0.13u ng=2     ; trim switch 1 B
XSB2 db2 t2 sbb vss sg13_lv_nmos w=1.2u l=0.13u ng=4     ; trim switch 2 B
XSB3 db3 t3 sbb vss sg13_lv_nmos w=2.4u l=0.13u ng=8     ; trim switch 3 B
XSB4 db4 t4 sbb vss sg13_lv_nmos w=4.8u l=0.13u ng=16    ; trim switch 4 B
XSB5 db5 t5 sbb vss sg13_lv_nmos w=9.6u l=0.13u ng=32    ; trim switch 5 B
XKBSC sbb pdab vss vss sg13_lv_nmos w=3u l=0.13u ng=2    ; PD cut-off of the triode bank
XQNB n1b pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; PD: n1 to vdd
XQPB p2b pda vss vss sg13_lv_nmos w=0.5u l=0.13u         ; PD: p2 to vss
XKB2B p2b n1b vdd vdd sg13_lv_pmos w=0.25u l=0.5u        ; divider 2 B bottom
XKB2T kb2 n1b p2b p2b sg13_lv_pmos w=0.5u l=0.5u         ; divider 2 B top, body = source
XKB2C kb2 pdab vss vss sg13_lv_nmos w=1u l=0.13u         ; PD cut-off, divider 2 B
XKB3C kb3 pda vdd vdd sg13_lv_pmos w=2u l=0.13u          ; PD cut-off, divider 3 B
XKB3T kb3 p2b gb vss sg13_lv_nmos w=10u l=1u             ; divider 3 B top
XKB3B gb p2b vss vss sg13_lv_nmos w=0.2u l=2u            ; divider 3 B bottom

*** power-down clamps (R13): o1 to vdd (PMOS CS off), M2 gates to vss, the diode gate to vdd.
* In PD the divider-1 bank's gates sit at vdd (o1): its source cut-off and the n1 tie keep its channel
* near vdd too, since gate tunnelling through the 60 um2 bank at 1.32 V, 85 C drew 0.5 uA per side.
XQO1 o1p pdab vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clamp o1p to vdd in PD
XQO2 o1n pdab vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clamp o1n to vdd in PD
XQG1 ga pda vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clamp M2 gate A to vss in PD
XQG2 gb pda vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clamp M2 gate B to vss in PD
XQC pc pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; CMFB diode gate to vdd in PD
.ends pfa_stage
