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
*   so go1 + go2 is about gm1/15 here (the 30 of the plan is not reached) and the boost carries more.
* Currents (tt, measured): tail1 150 + tail2 85 + replica 10 + CMFB branch 28 + 2 x (31 + 7.5 + 8)
*   chains = 366 uA (over the 300 uA budget: divider 1 follows o1, 0.55..0.94 V over the corners).
.subckt pfa_stage xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss

*** input pair M1 and its tail (16 vbn units = 160 uA nominal, 150 uA at Vds = 0.26 V)
* W = 80u in 2u fingers, L = 1u: weak inversion, gm1 = 1.37 mS (tt) / 1.49 mS (ss_cold) per side at
* 75 uA; L = 1u per the gain rule (longer L buys little gm/gds here and costs input capacitance).
XM1P o1n xp s1 vss sg13_lv_nmos w=80u l=1u ng=40   ; xp drains into o1n (docs/interfaces.md)
XM1N o1p xn s1 vss sg13_lv_nmos w=80u l=1u ng=40   ; xn drains into o1p
XTC1 s1 pdab nt1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; PD cut-off of tail1, minimum L; wide: < 10 mV drop
XT101 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u   ; tail1 unit 1 of 16: separate instances, own mismatch draw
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

*** cross-coupled pair M2 (negative conductance) and its own tail (9 vbc units, constant gm, R2)
* W = 72u L = 1.5u: weak inversion for gm2 per uA (0.80 mS at 42 uA, tt) and a low Vgs under the
* k-network's DC level (M2 source 0.13 V at ss_cold); L = 1.5u trades M2's own gds (part of G0)
* against gate capacitance on divider 3 (0.42 pF, which sets the M2-gate pole).
XM2P o1p ga s2 vss sg13_lv_nmos w=72u l=1.5u ng=36   ; into o1p, gate from the chain whose input is o1n
XM2N o1n gb s2 vss sg13_lv_nmos w=72u l=1.5u ng=36   ; into o1n, gate from the chain whose input is o1p
XTC2 s2 pdab nt2 vss sg13_lv_nmos w=10u l=0.13u ng=5   ; PD cut-off of tail2, minimum L
XT201 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 1 of 9
XT202 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 2
XT203 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 3
XT204 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 4
XT205 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 5
XT206 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 6
XT207 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 7
XT208 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 8
XT209 nt2 vbc vss vss sg13_lv_nmos w=2u l=1u   ; tail2 unit 9

*** PMOS current-source loads, about 120 uA per side = tail1/2 + tail2/2; PMOS unit W = 8u L = 1u
* 1 fixed unit from vbp (10 uA) + 2 replica units carrying one vbc unit's current each (20 uA, tracks
* tail2 over temperature) + 3 units from the CMFB diode (about 30 uA each). With ctl low the loads
* (30 uA) are below M2's half tail (42 uA): o1 is pulled down and the CS stage turns on, so the state
* with outputs and inputs near 0 V (R5) is not stable; with a larger vbp share the output CM collapsed
* at preset release at ss_cold (docs/design-notes.md).
XLP1 o1p vbp vdd vdd sg13_lv_pmos w=8u l=1u   ; fixed load o1p
XLN1 o1n vbp vdd vdd sg13_lv_pmos w=8u l=1u   ; fixed load o1n
XRP1 o1p pr vdd vdd sg13_lv_pmos w=8u l=1u    ; replica load o1p, unit 1 of 2
XRP2 o1p pr vdd vdd sg13_lv_pmos w=8u l=1u    ; replica load o1p, unit 2
XRN1 o1n pr vdd vdd sg13_lv_pmos w=8u l=1u    ; replica load o1n, unit 1 of 2
XRN2 o1n pr vdd vdd sg13_lv_pmos w=8u l=1u    ; replica load o1n, unit 2
XCP1 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 1 of 3
XCP2 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 2
XCP3 o1p pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1p, unit 3
XCN1 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 1 of 3
XCN2 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 2
XCN3 o1n pc vdd vdd sg13_lv_pmos w=8u l=1u    ; CMFB load o1n, unit 3

*** replica branch: one vbc unit into a PMOS diode unit (10 uA), mirrored x2 into each side
XRD pr pr vdd vdd sg13_lv_pmos w=8u l=1u        ; replica diode, one PMOS unit
XRC pr pdab nr vss sg13_lv_nmos w=1u l=0.13u    ; PD cut-off, minimum L
XRS nr vbc vss vss sg13_lv_nmos w=2u l=1u       ; one vbc unit: 10 uA that tracks tail2's units

*** CMFB branch: ctl on three NMOS vbref units (30 uA at ctl = vbref) into one PMOS diode unit,
* mirrored x3 into each side. The extra inversion makes the CM loop negative: ctl up -> loads source
* more -> o1 up -> PMOS CS conducts less -> output CM down. gm_eff = 0.3 mS x 6 = 1.8 mS, so the
* tails' 6 % shortfall (their Vds is 0.26 V against 0.42 V in the bias diodes) puts ctl only
* 3..7 mV below vbref over the corners (= the output CM error of the SC CMFB).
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

*** power-down clamps (R13): o1 to vdd (PMOS CS off), M2 gates to vss, diode gates to vdd.
* In PD the divider-1 bank's gates sit at vdd (o1): its source cut-off and the n1 tie keep its channel
* near vdd too, since gate tunnelling through the 60 um2 bank at 1.32 V, 85 C drew 0.5 uA per side.
XQO1 o1p pdab vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clamp o1p to vdd in PD
XQO2 o1n pdab vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clamp o1n to vdd in PD
XQG1 ga pda vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clamp M2 gate A to vss in PD
XQG2 gb pda vss vss sg13_lv_nmos w=0.5u l=0.13u   ; clamp M2 gate B to vss in PD
XQR pr pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; replica diode gate to vdd in PD
XQC pc pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; CMFB diode gate to vdd in PD
.ends pfa_stage
