.subckt flip_array vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss

* SAMPLING CAPACITORS, 4 UNITS A SIDE
XCP1 xp bpp cap_cmim w=18.2u l=18.2u   ; 0.5 pF each; the top plate (PLUS, less substrate capacitance) faces x
XCP2 xp bpp cap_cmim w=18.2u l=18.2u
XCP3 xp bpp cap_cmim w=18.2u l=18.2u
XCP4 xp bpp cap_cmim w=18.2u l=18.2u
XCN1 xn bpn cap_cmim w=18.2u l=18.2u
XCN2 xn bpn cap_cmim w=18.2u l=18.2u
XCN3 xn bpn cap_cmim w=18.2u l=18.2u
XCN4 xn bpn cap_cmim w=18.2u l=18.2u

* INPUT SWITCHES (P1D)
XMIPN vinp p1d  bpp vss sg13_lv_nmos w=14u l=0.4u ng=4   ; L = 0.4u: at mid-rail the short NMOS needs 40x the area
XMIPP vinp p1db bpp vdd sg13_lv_pmos w=24u l=0.2u ng=6   ; least gate area for 1 kohm at ss_cold (917 ohm)
XMINN vinn p1d  bpn vss sg13_lv_nmos w=14u l=0.4u ng=4
XMINP vinn p1db bpn vdd sg13_lv_pmos w=24u l=0.2u ng=6

* FLIP SWITCHES (P2)
XMFPN voutp p2  bpp vss sg13_lv_nmos w=14u l=0.4u ng=4
XMFPP voutp p2b bpp vdd sg13_lv_pmos w=24u l=0.2u ng=6
XMFNN voutn p2  bpn vss sg13_lv_nmos w=14u l=0.4u ng=4
XMFNP voutn p2b bpn vdd sg13_lv_pmos w=24u l=0.2u ng=6

* RESET SWITCHES (P1E), EACH OUTPUT TO ITS OPPOSITE-SENSE INPUT
XMRPN voutp p1e  xp vss sg13_lv_nmos w=28u l=0.4u ng=8   ; 500 ohm; NMOS and PMOS gate areas close, so their
XMRPP voutp p1eb xp vdd sg13_lv_pmos w=48u l=0.2u ng=12  ;   charges largely cancel at vcm
XMRNN voutn p1e  xn vss sg13_lv_nmos w=28u l=0.4u ng=8
XMRNP voutn p1eb xn vdd sg13_lv_pmos w=48u l=0.2u ng=12

* POWER-DOWN TIES TO VCM
XTXPN xp    pda  vcm vss sg13_lv_nmos w=4u l=0.4u        ; plates: two ties in series, so twice the outputs'
XTXPP xp    pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTXNN xn    pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTXNP xn    pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTBPN bpp   pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTBPP bpp   pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTBNN bpn   pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTBNP bpn   pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTOPN voutp pda  vcm vss sg13_lv_nmos w=2u l=0.4u
XTOPP voutp pdab vcm vdd sg13_lv_pmos w=2u l=0.2u
XTONN voutn pda  vcm vss sg13_lv_nmos w=2u l=0.4u
XTONP voutn pdab vcm vdd sg13_lv_pmos w=2u l=0.2u

* WIRE LOADS
XW1 xp vss cparasitic c=5f       ; 30 um from the top plates to the reset switch and the edge, 1 via stack
XW2 xn vss cparasitic c=5f       ; 30 um, 1 via stack
XW3 bpp vss cparasitic c=8f      ; 40 um across the capacitor row to the switches, 2 via stacks
XW4 bpn vss cparasitic c=8f      ; 40 um, 2 via stacks
XW5 voutp vss cparasitic c=8f    ; 60 um along the flip and reset switches, 1 via stack
XW6 voutn vss cparasitic c=8f    ; 60 um, 1 via stack
XW7 vinp vss cparasitic c=4f     ; 20 um, 1 via stack
XW8 vinn vss cparasitic c=4f     ; 20 um, 1 via stack
XW9 p1e vss cparasitic c=10f     ; 80 um along both reset switches, 1 via stack
XW10 p1eb vss cparasitic c=10f   ; 80 um, 1 via stack
XW11 p1d vss cparasitic c=10f    ; 80 um, 1 via stack
XW12 p1db vss cparasitic c=10f   ; 80 um, 1 via stack
XW13 p2 vss cparasitic c=10f     ; 80 um, 1 via stack
XW14 p2b vss cparasitic c=10f    ; 80 um, 1 via stack
XW15 vcm vss cparasitic c=12f    ; 100 um along the ties, 1 via stack
XW16 pda vss cparasitic c=12f    ; 100 um, 1 via stack
XW17 pdab vss cparasitic c=12f   ; 100 um, 1 via stack
.ends flip_array
