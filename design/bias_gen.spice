* bias_gen: Croft-Hold bias generator. Mirrors the 10 uA ibias pin current to the unit bias nets vbn,
* vbp and vbref, and makes vbc from a cascoded constant-gm (beta-multiplier) loop on an rppd resistor.
* Ports: ibias (in, 10 uA sunk from the bench's PMOS mirror; rises towards vdd in power-down),
*        vbn  (out, gate of an NMOS diode unit W=2u L=1u at 10 uA; vss in PD),
*        vbp  (out, gate of a PMOS diode unit W=8u L=1u at 10 uA; vdd in PD),
*        vbc  (out, gate of an NMOS diode unit W=2u L=1u in the constant-gm loop, about 10 uA at tt 27 C; vss in PD),
*        vbref (out, gate of its own NMOS diode unit W=2u L=1u at 10 uA; vss in PD),
*        pda/pdab (analog power-down, high/low = off), vdd, vss.
* Budget (architecture, bias_gen row): <= 60 uA including ibias at tt; every bias within 1 % <= 250 ns after
* pda falls at every corner; PD current (vdd + ibias pin) target <= 0.1 uA at ff_hot; vbc unit gm within
* about 3 % over -20..85 C (R2). Interface units and PD levels: docs/interfaces.md, "Bias nets".
* Power-down: every static branch is cut by a minimum-length device (its higher Vth keeps leakage low) and
* every bias gate is tied to its off rail; the ibias pin itself is never tied, only the gate node behind its
* series cut-off (R7). Cut-offs sit on the drain side of the mirrors, where their small drop moves no
* current, except in the loop, where matched cut-offs sit at both PMOS sources and one below the resistor.
.subckt bias_gen ibias vbn vbp vbc vbref pda pdab vdd vss

* --- ibias input: pin -> series cut-off -> NMOS diode unit = vbn (10 uA, 1 branch) ---
XMK0  ibias pdab vbn  vss sg13_lv_nmos w=4u   l=0.13u ; pin cut-off: opens in PD so the bench mirror drops out; W=4u: 0.1 V drop at ss_cold, ~10 nA PD leak at ff_hot
XM0   vbn   vbn  vss  vss sg13_lv_nmos w=2u   l=1u    ; vbn reference unit (interfaces.md): W=2u L=1u diode at 10 uA
XMT0  vbn   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; PD tie of the gate node behind the cut-off (never the pin)

* --- vbp: NMOS unit from vbn pulls 10 uA out of the PMOS diode unit ---
* A plain copy at Vds = vbp ~0.67 V carried 7 % (tt) to 13 % (ff_hot) more than the vbn diode (DIBL at L=1u),
* so M1 is cascoded by M1C, whose gate vcn is one cascode-diode above a vbn-density diode (branch B):
* M1's drain then sits at vbn and M1 carries the pin current. At ss_cold vbp - vbn is only ~30 mV and M1C
* runs in triode; there the plain copy was already within 1 %.
XM1   n1    vbn  vss  vss sg13_lv_nmos w=2u   l=1u    ; unit copy of vbn: 10 uA into the vbp diode
XM1C  n1c   vcn  n1   vss sg13_lv_nmos w=16u  l=1u    ; cascode: holds n1 at vbn (same density and Vsb as MB2); wide for a small triode drop at ss_cold
XMK1  vbp   pdab n1c  vss sg13_lv_nmos w=8u   l=0.13u ; drain-side PD cut-off: W=8u so M1C and MK1 together drop little at ss_cold, where vbp - vbn is ~30 mV
XM2   vbp   vbp  vdd  vdd sg13_lv_pmos w=8u   l=1u    ; vbp reference unit (interfaces.md): W=8u L=1u diode at 10 uA
XMT2  vbp   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; PD tie of vbp to vdd

* --- vbref: own NMOS diode unit fed by a PMOS unit from vbp, so sc_cmfb kick-back on vbref misses vbn ---
* M3's drain would sit at vbref (Vsd ~0.78 V against the diode's 0.52 V at tt): +6 % (tt) to +12 % (ff_hot).
* M3C, a PMOS cascode in its own n-well, holds M3's drain at vbp: its gate vpg is one matched PMOS diode
* (MA2, own well, same density) below a vbp-density diode (branch A).
XM3   n3    vbp  vdd  vdd sg13_lv_pmos w=8u   l=1u    ; unit copy of vbp: 10 uA
XM3C  n3c   vpg  n3   n3  sg13_lv_pmos w=16u  l=1u    ; cascode, bulk = source (own well) so its Vsg matches MA2's
XMK3  n3c   pdab vbref vss sg13_lv_nmos w=4u  l=0.13u ; drain-side PD cut-off
XM4   vbref vbref vss vss sg13_lv_nmos w=2u   l=1u    ; vbref reference unit: W=2u L=1u diode at 10 uA
XMT4  vbref pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; PD tie of vbref to vss

* --- cascode gate biases, 2.5 uA each (quarter-width devices at the units' current density) ---
* branch A: vpg = vdd - Vsg(unit) - Vsg(M3C), current set by a quarter copy of vbn
XMA1  na1   na1  vdd  vdd sg13_lv_pmos w=2u   l=1u    ; quarter vbp unit as a diode: its source-gate drop equals vbp's
XMA2  vpg   vpg  na1  na1 sg13_lv_pmos w=4u   l=1u    ; quarter of M3C, own well: vpg = na1 - Vsg(M3C)
XMKA  vpg   pdab na3  vss sg13_lv_nmos w=1u   l=0.13u ; PD cut-off
XMA3  na3   vbn  vss  vss sg13_lv_nmos w=0.5u l=1u    ; 2.5 uA sink (quarter unit width); at ss_cold it runs in triode, harmless
XMTA  vpg   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; PD tie: M3C off
* branch B: vcn = Vgs(vbn density) + Vgs(M1C), current mirrored from branch A's diode MA1, not from vbp:
* fed from vbp it deadlocked (vbp starts at vdd -> no vcn -> M1C off -> vbp stays at vdd; ss_cold never woke)
XMKB  sb    pda  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ; PD cut-off (source side: MB1 is only a current source)
XMB1  vcn   na1  sb   vdd sg13_lv_pmos w=2u   l=1u    ; 2.5 uA source, copy of MA1 (which depends on vbn only)
XMB2  vcn   vcn  nb2  vss sg13_lv_nmos w=4u   l=1u    ; quarter of M1C as a diode
XMB3  nb2   nb2  vss  vss sg13_lv_nmos w=0.5u l=1u    ; quarter vbn unit as a diode: nb2 = vbn
XMTB  vcn   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; PD tie: M1C off

* --- constant-gm loop: vbc diode (M8) against four K-side devices (M6a..d) on rppd R1 ---
* gm8 ~ 2(1 - 1/sqrt(K))/R with K = 4 in strong inversion. A plain loop of L=1u devices lost 8.7 % of gm
* from -20 to 85 C at tt (moderate inversion, body effect, R's +170 ppm/K, DIBL of the K side). Hence:
* - M10 cascodes the K side, its gate one diode (M9, same size and current) above vbc, so the K side's
*   drain sits near vbc whatever vdd is (DIBL moved gm +-3.4 % over 1.08..1.32 V without it);
* - the K side is drawn at L=0.7u: its higher Vth than the L=1u diode adds a Vth difference to the loop
*   equation whose temperature slope cancels the rest (bias_gm_temp: span -20..85 C within 3 % at every corner).
XMK5  s5    pda  vdd  vdd sg13_lv_pmos w=4u   l=0.13u ; PD cut-off, K-side PMOS source; matched to MK7 so the mirror ratio holds
XMK7  s7    pda  vdd  vdd sg13_lv_pmos w=4u   l=0.13u ; PD cut-off, diode-side PMOS source
XM5   vpc   vpc  s5   vdd sg13_lv_pmos w=16u  l=2u    ; loop mirror diode: L=2u for output resistance (vdd moves M7's Vsd)
XM7   vcas  vpc  s7   vdd sg13_lv_pmos w=16u  l=2u    ; loop mirror output, 1:1
XM9   vcas  vcas vbc  vss sg13_lv_nmos w=8u   l=1u    ; cascode-bias diode stacked on vbc: wide for low Vgs (headroom at 1.08 V)
XM8   vbc   vbc  vss  vss sg13_lv_nmos w=2u   l=1u    ; vbc reference unit: W=2u L=1u diode inside the loop
XM10  vpc   vcas n6   vss sg13_lv_nmos w=8u   l=1u    ; K-side cascode, same size and current as M9: holds n6 near vbc
XM6a  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ; K-side unit 1 of 4 (separate instances, own mismatch draw)
XM6b  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ; K-side unit 2
XM6c  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ; K-side unit 3
XM6d  n6    vbc  ns   vss sg13_lv_nmos w=2u   l=0.7u  ; K-side unit 4
XR1   ns    nr   vss  rppd w=1u l=36u                 ; loop resistor, sets gm8 ~0.1 mS: M8 carries 10.0 uA at tt 27 C
XMK6  nr    pdab vss  vss sg13_lv_nmos w=8u   l=0.13u ; PD cut-off below R1 (blocks the vpc tie -> M10 -> M6 leak); ~76 ohm at tt, < 1 % of R1 (~9.4 kohm)
XMT5  vpc   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; PD tie of the loop PMOS gates to vdd
XMT9  vcas  pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; PD tie of the cascode gate to vss
XMT8  vbc   pda  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; PD tie of vbc to vss

* --- loop start-up: one-shot kick, no static current after it ---
* In PD MS4 precharges nst to vdd. When pda falls, MS3 closes and MS1 pulls vpc down, so the loop leaves its
* zero-current state; once vbc rises MS2 discharges nst and MS1 turns off. MS5, a weak always-on pull-up,
* keeps the kick armed while active: without it a supply that comes up with pd already low never kicked
* (nst started at 0 V), and the loop stayed at vbc = 0.16 V (open-loop benches at ss, 27 C, whose
* operating point is a transient from 0 V; docs/design-notes.md). Active, MS5 and MS2 draw about 0.1 uA;
* in PD MS3 cuts that path.
XMS4  nst   pdab vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; precharge of the kick gate in PD
XMS5  nst   vss  vdd  vdd sg13_lv_pmos w=0.15u l=10u  ; weak always-on pull-up of the kick gate (MS2 overrides it once vbc is up)
XMS1  vpc   nst  nsc  vss sg13_lv_nmos w=1u   l=0.13u ; kick device: swings vpc (~0.5 pF of M5/M7 gate) in a few ns (W=0.5u L=2u took 40 ns at ss_cold); min L: off-leak 1.3 nA at ff_hot, 21 nA at L=0.5u
XMS2  nst   vbc  nsc  vss sg13_lv_nmos w=1u   l=1u    ; sense: L=1u (long-channel Vth ~0.2 V) so it conducts at vbc ~0.4 V at every corner
XMS3  nsc   pdab vss  vss sg13_lv_nmos w=1u   l=0.13u ; PD cut-off of the start-up branch
.ends bias_gen
