.subckt bias_gen ibias vbn vbp vbc vbref pda pdab vdd vss

* IBIAS PIN AND VBN
XMK0  ibias pdab vbn  vss sg13_lv_nmos w=4u   l=0.13u ; pin cut-off: opens in PD so the bench mirror drops out (R7); 0.1 V drop at ss_cold
XM0   vbn   vbn  vss  vss sg13_lv_nmos w=2u   l=1u
XMT0  vbn   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; ties the gate node behind the cut-off, never the pin

* VBP
XM1   n1    vbn  vss  vss sg13_lv_nmos w=2u   l=1u
XM1C  n1c   vcn  n1   vss sg13_lv_nmos w=16u  l=1u    ; cascode holds n1 at vbn: a plain copy fed 7..13 % too much (DIBL); wide for ss_cold
XMK1  vbp   pdab n1c  vss sg13_lv_nmos w=8u   l=0.13u ; wide: vbp - vbn is only 30 mV at ss_cold
XM2   vbp   vbp  vdd  vdd sg13_lv_pmos w=8u   l=1u
XMT2  vbp   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u

* VBREF, OWN DIODE SO THAT SC_CMFB KICKS MISS VBN
XM3   n3    vbp  vdd  vdd sg13_lv_pmos w=8u   l=1u
XM3C  n3c   vpg  n3   n3  sg13_lv_pmos w=16u  l=1u    ; cascode in its own well: holds n3 at vbp (+6..12 % without it)
XMK3  n3c   pdab vbref vss sg13_lv_nmos w=4u  l=0.13u
XM4   vbref vbref vss vss sg13_lv_nmos w=2u   l=1u
XMT4  vbref pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* CASCODE GATE BIASES, 2.5 UA EACH
XMA1  na1   na1  vdd  vdd sg13_lv_pmos w=2u   l=1u    ; quarter vbp unit: same source-gate drop as vbp
XMA2  vpg   vpg  na1  na1 sg13_lv_pmos w=4u   l=1u    ; quarter of M3C, own well
XMKA  vpg   pdab na3  vss sg13_lv_nmos w=1u   l=0.13u
XMA3  na3   vbn  vss  vss sg13_lv_nmos w=0.5u l=1u    ; quarter unit; in triode at ss_cold, harmless
XMTA  vpg   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
XMKB  sb    pda  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
XMB1  vcn   na1  sb   vdd sg13_lv_pmos w=2u   l=1u    ; copy of MA1, not of vbp: fed from vbp it deadlocked at ss_cold
XMB2  vcn   vcn  nb2  vss sg13_lv_nmos w=4u   l=1u    ; quarter of M1C
XMB3  nb2   nb2  vss  vss sg13_lv_nmos w=0.5u l=1u    ; quarter vbn unit: nb2 = vbn
XMTB  vcn   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* CONSTANT-GM LOOP FOR VBC (R2)
XMK5  s5    pda  vdd  vdd sg13_lv_pmos w=4u   l=0.13u ; matched to MK7 so the mirror ratio holds
XMK7  s7    pda  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
XM5   vpc   vpc  s5   vdd sg13_lv_pmos w=16u  l=2u    ; L = 2u: vdd moves M7's Vsd
XM7   vcas  vpc  s7   vdd sg13_lv_pmos w=16u  l=2u
XM9   vcas  vcas vbc  vss sg13_lv_nmos w=8u   l=1u    ; wide for a low Vgs at 1.08 V
XM8   vbc   vbc  vss  vss sg13_lv_nmos w=2u   l=1u
XM10  vpc   vcas n6   vss sg13_lv_nmos w=8u   l=1u    ; holds n6 near vbc: gm moved +-3.4 % over supply without it
XM6a  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ; K = 4 side at L = 0.7u: its Vth difference cancels the
XM6b  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ;   loop's temperature drift (8.7 % at L = 1u, 2.7 % now)
XM6c  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u
XM6d  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u
XR1   ns    nr   vss  rppd w=1u l=36u                 ; about 9.4 kohm: gm8 near 0.1 mS, 10 uA at tt 27 C
XMK6  nr    pdab vss  vss sg13_lv_nmos w=8u   l=0.13u ; below R1: blocks the tie -> M10 -> M6 leak; under 1 % of R1
XMT5  vpc   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
XMT9  vcas  pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u
XMT8  vbc   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* START-UP KICK
XMS4  nst   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; arms the kick in PD
XMS5  nst   vss  vdd  vdd sg13_lv_pmos w=0.15u l=10u  ; weak, always on: arms it too when the supply rises with pd low
XMS1  vpc   nst  nsc  vss sg13_lv_nmos w=1u   l=0.13u ; swings vpc in a few ns (0.5u/2u took 40 ns at ss_cold)
XMS2  nst   vbc  nsc  vss sg13_lv_nmos w=1u   l=1u    ; L = 1u: conducts at vbc 0.4 V at every corner
XMS3  nsc   pdab vss  vss sg13_lv_nmos w=1u   l=0.13u

* WIRE LOADS
XW1 vbn vss cparasitic c=4f      ; 20 um to the block edge, 1 via stack
XW2 vbp vss cparasitic c=4f      ; 20 um, 1 via stack
XW3 vbc vss cparasitic c=6f      ; 40 um through the loop to the edge, 1 via stack
XW4 vbref vss cparasitic c=4f    ; 20 um, 1 via stack
XW5 vpc vss cparasitic c=5f      ; 30 um across the loop mirror, 1 via stack
XW6 vcas vss cparasitic c=5f     ; 30 um, 1 via stack
XW7 pda vss cparasitic c=8f      ; 60 um along the cut-offs and ties, 1 via stack
XW8 pdab vss cparasitic c=8f     ; 60 um, 1 via stack
.ends bias_gen
