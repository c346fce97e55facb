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

* INPUT SWITCHES (P1D): TRANSMISSION GATES, THE NMOS GATE BOOSTED
* (Croft-Hold architecture, "Sampling switches"). Off and in power-down: each CB charged to vdd, the gate
* g at vss. p1d rises: the gate to vdd through XB5 (a plain switch while the bottom plate follows the
* input). bst rises a few ns later: the capacitor's bottom goes to the input and the gate to the input + vdd.
* p1e falls (sampling): the bottom back to vss, the gate to vdd. p1d falls: the gate to vss.
XMIPN vinp gp bpp vss sg13_lv_nmos w=8u l=0.13u ng=4   ; gate at its source + vdd: flat ron, 141 ohm at most (ss_cold)
XMIPP vinp p1db bpp vdd sg13_lv_pmos w=2u l=0.13u          ; small: its ron curves with the level (dR)
XCBP yp xpb cap_cmim w=18.2u l=18.2u        ; 0.5 pF: the gate sits 0.89 to 0.92 vdd over its source; bottom plate on xpb
XB3P yp gp vdd yp sg13_lv_pmos w=1u l=0.13u     ; charges the capacitor to vdd while the gate is low
XB5P gp qp yp yp sg13_lv_pmos w=4u l=0.13u      ; capacitor top to the gate; its gate q follows xpb
XBQ1P qp p1d xpb vss sg13_lv_nmos w=0.3u l=1.5u   ; q low at p1d: the gate to vdd first (E5), slowly: xpb dips less
XBQXP qp gp xpb vss sg13_lv_nmos w=0.5u l=0.13u    ; q follows xpb above vdd - Vth, where XBQ1 opens
XBQPP qp p1d vdd vdd sg13_lv_pmos w=2u l=0.13u     ; q high while off: XB5 open; beats XBQX at p1d's fall
XB1NP vinp bst xpb vss sg13_lv_nmos w=2u l=0.13u   ; the capacitor's bottom to the input: boost
XB1PP vinp nbst xpb vdd sg13_lv_pmos w=2u l=0.13u  ; opens first when p1e falls, then XB1N, then XB4 closes
XB4P xpb bstb vss vss sg13_lv_nmos w=1.5u l=0.13u  ; bottom to vss at p1e's fall: the gate follows it down to vdd
XBG1P gp vdd kp vss sg13_lv_nmos w=4u l=0.13u     ; cascode: no device sees the boosted gate's full swing
XBG2P kp p1db vss vss sg13_lv_nmos w=4u l=0.13u    ; gate to vss when p1d falls, from vdd since p1e's fall
XBGKP kp p1db vdd vdd sg13_lv_pmos w=2u l=0.13u   ; holds k at vdd in track: XBG1 sees g - vdd
XMINN vinn gn bpn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMINP vinn p1db bpn vdd sg13_lv_pmos w=2u l=0.13u
XCBN yn xnb cap_cmim w=18.2u l=18.2u
XB3N yn gn vdd yn sg13_lv_pmos w=1u l=0.13u
XB5N gn qn yn yn sg13_lv_pmos w=4u l=0.13u
XBQ1N qn p1d xnb vss sg13_lv_nmos w=0.3u l=1.5u
XBQXN qn gn xnb vss sg13_lv_nmos w=0.5u l=0.13u
XBQPN qn p1d vdd vdd sg13_lv_pmos w=2u l=0.13u
XB1NN vinn bst xnb vss sg13_lv_nmos w=2u l=0.13u
XB1PN vinn nbst xnb vdd sg13_lv_pmos w=2u l=0.13u
XB4N xnb bstb vss vss sg13_lv_nmos w=1.5u l=0.13u
XBG1N gn vdd kn vss sg13_lv_nmos w=4u l=0.13u
XBG2N kn p1db vss vss sg13_lv_nmos w=4u l=0.13u
XBGKN kn p1db vdd vdd sg13_lv_pmos w=2u l=0.13u

* BOOST TIMING: BST = P1E AND P1D DELAYED (RISES A FEW NS AFTER P1D, FALLS WITH P1E)
XDA1 da p1d vss vss sg13_lv_nmos w=0.5u l=0.13u
XDA2 da p1d vdd vdd sg13_lv_pmos w=1u l=0.13u
XDB1 dr da vss vss sg13_lv_nmos w=0.5u l=0.13u
XDB2 dr da vdd vdd sg13_lv_pmos w=1u l=0.13u
XDR  dr dc vss rhigh w=0.5u l=20u              ; about 60 kohm into XDC: a few ns, both edges
XDC  dc vss cap_cmim w=8u l=8u                 ; 96 fF
XDD1 dcb dc vss vss sg13_lv_nmos w=0.5u l=0.13u    ; two inverters: the slow node sees no gate but theirs
XDD2 dcb dc vdd vdd sg13_lv_pmos w=1u l=0.13u
XDE1 dl dcb vss vss sg13_lv_nmos w=0.5u l=0.13u
XDE2 dl dcb vdd vdd sg13_lv_pmos w=1u l=0.13u
XNA1 nbst dl na vss sg13_lv_nmos w=1u l=0.13u     ; p1e below: na floats high, not below vss
XNA2 na p1e vss vss sg13_lv_nmos w=1u l=0.13u
XNA3 nbst p1e vdd vdd sg13_lv_pmos w=1u l=0.13u
XNA4 nbst dl vdd vdd sg13_lv_pmos w=1u l=0.13u
XNB1 bst nbst vss vss sg13_lv_nmos w=1u l=0.13u
XNB2 bst nbst vdd vdd sg13_lv_pmos w=2u l=0.13u
XNC1 bstb bst vss vss sg13_lv_nmos w=1u l=0.13u
XNC2 bstb bst vdd vdd sg13_lv_pmos w=2u l=0.13u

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

* NEUTRALISING REPLICAS OF THE RESET SWITCHES, ALWAYS OFF, EACH FROM ONE SIDE'S PLATES TO THE OTHER SIDE'S OUTPUT
* The reset switches' finger metal couples xp to voutp by 6.3 fF (extracted), in parallel with Cs in hold:
* the held value came out low by that ratio, 0.31 %. A drawn copy of each switch, off, couples xp to voutn by as much
* (6.15 fF extracted), so in the differential mode the two cancel (Croft-Hold design notes)
XMXPN voutn vss  xp vss sg13_lv_nmos w=28u l=0.4u ng=8   ; XMRPN's copy, gate tied off
XMXPP voutn vdd  xp vdd sg13_lv_pmos w=48u l=0.2u ng=12  ; XMRPP's copy
XMXNN voutp vss  xn vss sg13_lv_nmos w=28u l=0.4u ng=8   ; XMRNN's copy, xn to voutp
XMXNP voutp vdd  xn vdd sg13_lv_pmos w=48u l=0.2u ng=12  ; XMRNP's copy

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

.ends flip_array
