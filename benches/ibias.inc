* The bench's ibias source (Croft-Hold architecture, "Top-level ports"): 10 uA into a PMOS diode,
* mirrored 1:1 by a sg13_lv_pmos of L = 1 um from its own supply, through 2 kOhm, into the ibias pin.
* The bench supply vddb is apart from the IP's vdd so that I(vdd) is the IP's alone.
vddb vddb 0 {vdd}
iref ibr 0 10u
xmbr ibr ibr vddb vddb sg13_lv_pmos w=8u l=1u
xmbo ibm ibr vddb vddb sg13_lv_pmos w=8u l=1u
rib ibm ibp 2k
vib ibp ibias 0
