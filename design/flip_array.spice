* flip_array: flip-around sampling capacitors and their transmission-gate switches, both sides.
* Ports: vinp vinn (inputs, vcm +-0.2 V), xp xn (top plates = amplifier inputs), voutp voutn (amplifier
* outputs, vcm +-0.2 V), vcm (0.6 V), p1e/p1eb (early track: unity-gain reset), p1d/p1db (delayed track:
* input onto bottom plate), p2/p2b (hold: bottom plate onto output), pda/pdab (power-down), vdd, vss.
* Track: vinp -> bpp (p1d), voutp -> xp (p1e). Hold: voutp -> bpp (p2), so voutp - voutn = vinp - vinn.
* PD (pda high): xp xn, both bottom plates and both outputs tied to vcm; phase_gen holds every phase low.
* Budget (architecture, flip_array row; R12): Ron at ss_cold (1.08 V, -20 C) over 0.4..0.8 V:
* input (p1d) <= 1 kOhm, flip (p2) <= 1 kOhm, reset (p1e) <= 500 Ohm; Cs = 2 pF per side.
* Switch lengths (single-device Ron sweep at ss_cold, 1 um wide): mid-rail, where a TG is weakest, the NMOS
* sees Vgs = 0.48 V; its threshold falls with length, and L = 0.4 um gives the least gate area per
* conductance (at 0.6 V: 1.6 MOhm.um at 0.13 um, 40 kOhm.um at 0.4 um). The PMOS does best at L = 0.2 um.
* Widths are the least gate area that meets each budget with about 8 % margin (flip_ron.sp, ss_cold:
* 917 / 917 / 458 Ohm); gate area sets both the drive current in phase_gen and the charge injected onto
* x (the offset's cause), so the switches are no larger than that.
.subckt flip_array vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss

* ---- sampling capacitors: 4 cap_cmim units of 18.2 x 18.2 um per side (1.5 fF/um2 -> 0.50 pF each,
* 2.0 pF per side at the typical corner). PLUS is the Metal-top plate, with the smaller parasitic to the
* substrate: it faces the amplifier input (x). Separate instances: each unit draws its own mismatch.
XCP1 xp bpp cap_cmim w=18.2u l=18.2u
XCP2 xp bpp cap_cmim w=18.2u l=18.2u
XCP3 xp bpp cap_cmim w=18.2u l=18.2u
XCP4 xp bpp cap_cmim w=18.2u l=18.2u
XCN1 xn bpn cap_cmim w=18.2u l=18.2u
XCN2 xn bpn cap_cmim w=18.2u l=18.2u
XCN3 xn bpn cap_cmim w=18.2u l=18.2u
XCN4 xn bpn cap_cmim w=18.2u l=18.2u

* ---- input switches (p1d): vin -> bottom plate; 1 kOhm budget, worst 0.92 kOhm (mid-rail, ss_cold)
XMIPN vinp p1d  bpp vss sg13_lv_nmos w=14u l=0.4u ng=4   ; 3.5 um fingers; carries the low half of the range
XMIPP vinp p1db bpp vdd sg13_lv_pmos w=24u l=0.2u ng=6   ; 4 um fingers; carries the high half
XMINN vinn p1d  bpn vss sg13_lv_nmos w=14u l=0.4u ng=4   ; n side: same sizes, own instances
XMINP vinn p1db bpn vdd sg13_lv_pmos w=24u l=0.2u ng=6

* ---- flip switches (p2): output -> bottom plate in hold; 1 kOhm budget, same sizes as the input switch
XMFPN voutp p2  bpp vss sg13_lv_nmos w=14u l=0.4u ng=4
XMFPP voutp p2b bpp vdd sg13_lv_pmos w=24u l=0.2u ng=6
XMFNN voutn p2  bpn vss sg13_lv_nmos w=14u l=0.4u ng=4
XMFNP voutn p2b bpn vdd sg13_lv_pmos w=24u l=0.2u ng=6

* ---- unity-gain reset switches (p1e): each output to its opposite-sense input (voutp -> xp);
* 500 Ohm budget, so twice the input switch. Its opening is the sampling instant; its channel charge,
* about half onto x, is the offset's cause: NMOS and PMOS gate areas are close (11.2 vs 9.6 um2), so at
* vcm their opposite charges largely cancel.
XMRPN voutp p1e  xp vss sg13_lv_nmos w=28u l=0.4u ng=8
XMRPP voutp p1eb xp vdd sg13_lv_pmos w=48u l=0.2u ng=12
XMRNN voutn p1e  xn vss sg13_lv_nmos w=28u l=0.4u ng=8
XMRNP voutn p1eb xn vdd sg13_lv_pmos w=48u l=0.2u ng=12

* ---- power-down ties to vcm (pda high). Top and bottom plate of a capacitor reach vcm through two ties
* in series (tau = 2 Ron Cs), so theirs are twice the outputs' (flip_pd.sp, ss_cold: every node within
* 1 mV of vcm within 110 ns from 0.4 to 0.6 V away). Small against the phase switches: they add little
* junction capacitance to x, and in hold they see only x - vcm across them.
XTXPN xp    pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTXPP xp    pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTXNN xn    pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTXNP xn    pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTBPN bpp   pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTBPP bpp   pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTBNN bpn   pda  vcm vss sg13_lv_nmos w=4u l=0.4u
XTBNP bpn   pdab vcm vdd sg13_lv_pmos w=4u l=0.2u
XTOPN voutp pda  vcm vss sg13_lv_nmos w=2u l=0.4u    ; outputs: one tie each, 2 pF load, 1 mV in ~0.1 us
XTOPP voutp pdab vcm vdd sg13_lv_pmos w=2u l=0.2u
XTONN voutn pda  vcm vss sg13_lv_nmos w=2u l=0.4u
XTONP voutn pdab vcm vdd sg13_lv_pmos w=2u l=0.2u
.ends flip_array
