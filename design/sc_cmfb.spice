.subckt sc_cmfb voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss

* SENSE CAPACITORS
XCSP voutp ctl cap_cmim w=11.5u l=11.5u   ; 0.2 pF: small beside 2 pF, large beside ctl's 30 fF
XCSN voutn ctl cap_cmim w=11.5u l=11.5u
XCT ctl vss cap_cmim w=20u l=20u           ; 0.6 pF: the hold CM loop had 51.5 deg at ff_hot without it, the track
*                                            one 54.0 deg at 0.4 pF beside Cr 0.4 pF

* REFRESH CAPACITORS
XCRP rpa rpb cap_cmim w=16.3u l=16.3u     ; 0.4 pF = 2 Csense: two thirds of a CM error removed a cycle
XCRN rna rnb cap_cmim w=16.3u l=16.3u     ; (0.1 pF left 16 mV of the wake's CM excursion at ss_cold)

* SHARE (P1E)
XS1N voutp p1e rpa vss sg13_lv_nmos w=0.5u l=0.13u
XS1P voutp p1eb rpa vdd sg13_lv_pmos w=1u l=0.13u
XS2N voutn p1e rna vss sg13_lv_nmos w=0.5u l=0.13u
XS2P voutn p1eb rna vdd sg13_lv_pmos w=1u l=0.13u
XS3 ctl p1e rpb vss sg13_lv_nmos w=0.5u l=0.13u      ; NMOS alone: ctl sits near 0.45 V
XS4 ctl p1e rnb vss sg13_lv_nmos w=0.5u l=0.13u

* RECHARGE (P2)
XR1N rpa p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XR1P rpa p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
XR2N rna p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XR2P rna p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
XR3 rpb p2 vbref vss sg13_lv_nmos w=0.5u l=0.13u
XR4 rnb p2 vbref vss sg13_lv_nmos w=0.5u l=0.13u

* PRESET: REFRESH CAPACITORS ACROSS VCM AND VBREF
XE1N rpa pre vcm vss sg13_lv_nmos w=0.5u l=0.13u
XE1P rpa preb vcm vdd sg13_lv_pmos w=1u l=0.13u
XE2N rna pre vcm vss sg13_lv_nmos w=0.5u l=0.13u
XE2P rna preb vcm vdd sg13_lv_pmos w=1u l=0.13u
XE3 rpb pre vbref vss sg13_lv_nmos w=0.5u l=0.13u
XE4 rnb pre vbref vss sg13_lv_nmos w=0.5u l=0.13u

* PRESET: CTL TO VBREF, OUTPUTS TO VCM
XP0 ctl pre vbref vss sg13_lv_nmos w=1u l=0.13u
XP1N voutp pre vcm vss sg13_lv_nmos w=8u l=0.13u     ; wide: holds the outputs at vcm against o1 through Cc while the bias
*                                                        settles (2u/4u: at ss_cold the output CM fell to 0.3 V after pre and stuck)
XP1P voutp preb vcm vdd sg13_lv_pmos w=16u l=0.13u
XP2N voutn pre vcm vss sg13_lv_nmos w=8u l=0.13u
XP2P voutn preb vcm vdd sg13_lv_pmos w=16u l=0.13u

* WIRE LOADS
XW1 voutp vss cparasitic c=6f    ; 40 um to the sense, share and preset switches, 1 via stack
XW2 voutn vss cparasitic c=6f    ; 40 um, 1 via stack
XW3 ctl vss cparasitic c=7f      ; 30 um between the sense caps and the ctl switches, 2 via stacks
XW4 rpb vss cparasitic c=3f      ; 10 um, 1 via stack
XW5 rnb vss cparasitic c=3f      ; 10 um, 1 via stack
XW6 p1e vss cparasitic c=6f      ; 40 um along three switch gates, 1 via stack
XW7 p2 vss cparasitic c=6f       ; 40 um, 1 via stack
XW8 pre vss cparasitic c=8f      ; 60 um along seven switch gates, 1 via stack
XW9 p1eb vss cparasitic c=4f     ; 20 um, 1 via stack
XW10 p2b vss cparasitic c=4f     ; 20 um, 1 via stack
XW11 preb vss cparasitic c=6f    ; 40 um, 1 via stack
.ends sc_cmfb
