* sc_cmfb: switched-capacitor common-mode feedback of pfb_amp, with the preset used in power-down and wake.
* Ports: voutp voutn (amp outputs, CM = vcm), ctl (to pfa_stage's CMFB NMOS gate, = vbref at balance),
*   vcm (0.6 V), vbref (gate of the 10 uA vbref unit), p1e/p1eb (track: refresh caps shared with the
*   sense caps), p2/p2b (hold: refresh caps recharged to vcm/vbref), pre/preb (preset: ctl to vbref,
*   outputs to vcm, refresh caps across vcm/vbref), pda/pdab (not used inside: pre is high throughout
*   power-down), vdd, vss.
* Budget (architecture, sc_cmfb row): no static current; output CM within 10 mV of vcm.
* Steady state: the sense caps hold vcm - vbref, so ctl = vout_cm - vcm + vbref; the amp's CM gain
* puts ctl where the load currents balance (ctl*), so the output CM error is ctl* - vbref.
* Cr = Cs/2: one share removes a third of a CM error per cycle (architecture, phases).
.subckt sc_cmfb voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss

*** sense capacitors, 0.2 pF each (11.5u x 11.5u cap_cmim): small beside the 2 pF load, large beside
*** the about 30 fF of ctl's gate load so ctl follows the output CM at about 0.9
XCSP voutp ctl cap_cmim w=11.5u l=11.5u   ; Csense p
XCSN voutn ctl cap_cmim w=11.5u l=11.5u   ; Csense n

*** refresh capacitors, 0.1 pF each (8.2u x 8.2u): Cr = Cs/2
XCRP rpa rpb cap_cmim w=8.2u l=8.2u       ; Crefresh p (rpa output side, rpb ctl side)
XCRN rna rnb cap_cmim w=8.2u l=8.2u       ; Crefresh n

*** share (p1e): output side through TGs (vout spans 0.4..0.8 V), ctl side through NMOS (ctl about 0.45 V)
XS1N voutp p1e rpa vss sg13_lv_nmos w=0.5u l=0.13u   ; share TG p, NMOS half
XS1P voutp p1eb rpa vdd sg13_lv_pmos w=1u l=0.13u    ; share TG p, PMOS half
XS2N voutn p1e rna vss sg13_lv_nmos w=0.5u l=0.13u   ; share TG n, NMOS half
XS2P voutn p1eb rna vdd sg13_lv_pmos w=1u l=0.13u    ; share TG n, PMOS half
XS3 ctl p1e rpb vss sg13_lv_nmos w=0.5u l=0.13u      ; share p, ctl side
XS4 ctl p1e rnb vss sg13_lv_nmos w=0.5u l=0.13u      ; share n, ctl side

*** recharge (p2), and the same again on pre so the refresh caps sit across vcm/vbref in preset/PD
XR1N rpa p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u      ; recharge TG p to vcm, NMOS half
XR1P rpa p2b vcm vdd sg13_lv_pmos w=1u l=0.13u       ; recharge TG p to vcm, PMOS half
XR2N rna p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u      ; recharge TG n to vcm, NMOS half
XR2P rna p2b vcm vdd sg13_lv_pmos w=1u l=0.13u       ; recharge TG n to vcm, PMOS half
XR3 rpb p2 vbref vss sg13_lv_nmos w=0.5u l=0.13u     ; recharge p, ctl side to vbref
XR4 rnb p2 vbref vss sg13_lv_nmos w=0.5u l=0.13u     ; recharge n, ctl side to vbref
XE1N rpa pre vcm vss sg13_lv_nmos w=0.5u l=0.13u     ; preset: Cr p to vcm, NMOS half
XE1P rpa preb vcm vdd sg13_lv_pmos w=1u l=0.13u      ; preset: Cr p to vcm, PMOS half
XE2N rna pre vcm vss sg13_lv_nmos w=0.5u l=0.13u     ; preset: Cr n to vcm, NMOS half
XE2P rna preb vcm vdd sg13_lv_pmos w=1u l=0.13u      ; preset: Cr n to vcm, PMOS half
XE3 rpb pre vbref vss sg13_lv_nmos w=0.5u l=0.13u    ; preset: Cr p to vbref
XE4 rnb pre vbref vss sg13_lv_nmos w=0.5u l=0.13u    ; preset: Cr n to vbref

*** preset of the loop itself: ctl to vbref, both outputs to vcm (the sense caps then hold vcm - vbref)
XP0 ctl pre vbref vss sg13_lv_nmos w=1u l=0.13u      ; ctl to vbref
XP1N voutp pre vcm vss sg13_lv_nmos w=2u l=0.13u     ; voutp to vcm, NMOS half (wide: holds the output
XP1P voutp preb vcm vdd sg13_lv_pmos w=4u l=0.13u    ;   against the amp while bias settles in wake)
XP2N voutn pre vcm vss sg13_lv_nmos w=2u l=0.13u     ; voutn to vcm, NMOS half
XP2P voutn preb vcm vdd sg13_lv_pmos w=4u l=0.13u    ; voutn to vcm, PMOS half
.ends sc_cmfb
