pd: power-down current with the clock running, every pin and each leaf block (fast corner, 85 C)
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc

* STIMULUS
vinp_src vinp_src 0 0.8
vinn_src vinn_src 0 0.4
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vpd pd 0 {vdd}

* LEAVES ON THEIR OWN SUPPLIES
* A second copy of croft_hold, wired leaf by leaf as the croft_hold and pfb_amp levels wire them, so that
* each leaf's vdd, and its share of the ibias, vcm and input pins, has a source of its own. Its pins see the
* same sources through the same impedances; the ibias pin has a second output of the bench mirror.
vdpg vdpg 0 {vdd}
vdbg vdbg 0 {vdd}
vdfa vdfa 0 {vdd}
vdpf vdpf 0 {vdd}
vdcs vdcs 0 {vdd}
vdcm vdcm 0 {vdd}
xmbo2 ibm2 ibr vddb vddb sg13_lv_pmos w=8u l=1u
rib2 ibm2 ibp2 2k
vib2 ibp2 bibias 0
rcm2 vcm_s bvcm_m 1k
vicmfa bvcm_m bvcm_fa 0
vicmcm bvcm_m bvcm_cm 0
rinp2 vinp_src bvinp_m 500
vinp2 bvinp_m bvinp 0
rinn2 vinn_src bvinn_m 500
vinn2 bvinn_m bvinn 0
rclk2 clk_src bclk 500
xbpg bclk pd bp1e bp1eb bp1d bp1db bp2 bp2b bpre bpreb bpda bpdab vdpg 0 phase_gen
xbbg bibias bvbn bvbp bvbc bvbref bpda bpdab vdbg 0 bias_gen
xbfa bvinp bvinn bxp bxn bvoutp bvoutn bvcm_fa bp1e bp1eb bp1d bp1db bp2 bp2b bpda bpdab vdfa 0 flip_array
xbpf bxp bxn bo1p bo1n bctl t0 t1 t2 t3 t4 t5 bvbn bvbp bvbc bpda bpdab vdpf 0 pfa_stage
xbcs bo1p bo1n bvoutp bvoutn bvbn bpre bpreb vdcs 0 cs_stage
xbcm bvoutp bvoutn bctl bvcm_cm bvbref bp1e bp1eb bp2 bp2b bpre bpreb bpda bpdab vdcm 0 sc_cmfb
cbl_p bvoutp 0 2p
cbl_n bvoutn 0 2p

* SEQUENCING LOGIC ALONE
* the routed wake_seq held as phase_gen holds it in power-down (ck high, pd_n low), on a supply of its own
vdws vdws 0 {vdd}
vwck wck 0 {vdd}
xws wck 0 waw wawb wrun wrunb vdws 0 wake_seq

.options method=gear reltol=1e-4
.save i(vdd) i(vib) i(vicm) i(vinpm) i(vinnm) v(ibias) i(vdpg) i(vdbg) i(vdfa) i(vdpf) i(vdcs) i(vdcm)
+ i(vib2) i(vicmfa) i(vicmcm) i(vinp2) i(vinn2) i(vdws)
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 1 ns steps from the supplies at full value);
* Newton, gmin and source stepping failed at ss_cold and then left the fallback unable to start
* (signoff run 1, 2026-12-25; Croft-Hold design notes)
optran 0 0 0 1n 1u 0
tran 1n 2.2u
* measures print nothing (only the figure is printed as name = value); a failed one keeps its sentinel
let ivdd = 1e30
let iib = 1e30
let icm = 1e30
let iinp = 1e30
let iinn = 1e30
let vpin = 1e30
let ipg = 1e30
let ibg = 1e30
let ifa = 1e30
let ipf = 1e30
let ics = 1e30
let icmf = 1e30
let iib2 = 1e30
let icmfa = 1e30
let icmcm = 1e30
let iinp2 = 1e30
let iinn2 = 1e30
let iws = 1e30
* mean over the last 1 us; sources deliver -i(v) into a pin, series sources carry i(v) into it
meas tran ivdd avg i(vdd) from=1.2u to=2.2u > /dev/null
meas tran iib avg i(vib) from=1.2u to=2.2u > /dev/null
meas tran icm avg i(vicm) from=1.2u to=2.2u > /dev/null
meas tran iinp avg i(vinpm) from=1.2u to=2.2u > /dev/null
meas tran iinn avg i(vinnm) from=1.2u to=2.2u > /dev/null
meas tran vpin avg v(ibias) from=1.2u to=2.2u > /dev/null
meas tran ipg avg i(vdpg) from=1.2u to=2.2u > /dev/null
meas tran ibg avg i(vdbg) from=1.2u to=2.2u > /dev/null
meas tran ifa avg i(vdfa) from=1.2u to=2.2u > /dev/null
meas tran ipf avg i(vdpf) from=1.2u to=2.2u > /dev/null
meas tran ics avg i(vdcs) from=1.2u to=2.2u > /dev/null
meas tran icmf avg i(vdcm) from=1.2u to=2.2u > /dev/null
meas tran iib2 avg i(vib2) from=1.2u to=2.2u > /dev/null
meas tran icmfa avg i(vicmfa) from=1.2u to=2.2u > /dev/null
meas tran icmcm avg i(vicmcm) from=1.2u to=2.2u > /dev/null
meas tran iinp2 avg i(vinp2) from=1.2u to=2.2u > /dev/null
meas tran iinn2 avg i(vinn2) from=1.2u to=2.2u > /dev/null
meas tran iws avg i(vdws) from=1.2u to=2.2u > /dev/null
let i_vdd = -ivdd*1e6
let i_ib = iib*1e6
let i_cm = icm*1e6
let i_inp = iinp*1e6
let i_inn = iinn*1e6
let ipd = i_vdd + i_ib
let ipd_all = (i_vdd gt 0)*i_vdd + (i_ib gt 0)*i_ib + (i_cm gt 0)*i_cm + (i_inp gt 0)*i_inp + (i_inn gt 0)*i_inn
let l_pg = -ipg*1e6
let l_bg = -ibg*1e6
let l_fa = -ifa*1e6
let l_pf = -ipf*1e6
let l_cs = -ics*1e6
let l_cm = -icmf*1e6
let l_bgib = iib2*1e6
let l_facm = icmfa*1e6
let l_cmcm = icmcm*1e6
let l_fain = (iinp2 + iinn2)*1e6
let l_vdd = l_pg + l_bg + l_fa + l_pf + l_cs + l_cm
echo "currents into the pins in power-down (uA): vdd $&i_vdd, ibias $&i_ib, vcm $&i_cm, vinp $&i_inp, vinn $&i_inn"
echo "ibias pin voltage in power-down: $&vpin V"
echo "I(vdd) + I(ibias), R7: $&ipd uA"
echo "leaf currents into vdd in power-down (uA): phase_gen $&l_pg, bias_gen $&l_bg, flip_array $&l_fa, pfa_stage $&l_pf, cs_stage $&l_cs, sc_cmfb $&l_cm"
echo "leaf currents from the other pins (uA): bias_gen from ibias $&l_bgib, flip_array from vcm $&l_facm and from the inputs $&l_fain, sc_cmfb from vcm $&l_cmcm"
echo "the leaves' vdd currents add up to $&l_vdd uA, against $&i_vdd uA into croft_hold's vdd pin"
let l_an = ipd_all - l_pg
echo "shares (target 0.2 uA each): logic (phase_gen) $&l_pg uA, analog (the other leaves and the pins) $&l_an uA"
let l_ws = -iws*1e6
if iws eq 1e30
  echo "the sequencing logic's measure failed"
else
  echo "sequencing logic alone (routed wake_seq, every instance) in power-down: $&l_ws uA of the logic's 0.2 uA share"
end
let nfail = (ivdd eq 1e30) + (iib eq 1e30) + (icm eq 1e30) + (iinp eq 1e30) + (iinn eq 1e30)
if nfail eq 0
  echo "ipd_all_ua = $&ipd_all"
else
  echo "a pin current measure failed: no figure"
end
.endc
.end
