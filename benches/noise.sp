noise: sampled noise estimate, .noise of the track and hold configurations plus kT/C (stretch row)
* pfb_amp + flip_array + bias_gen with static phases, as in the loop bench. The estimate (R9):
*   noise^2 = 2kT/Cs (bottom-plate sampling of the input, Cs = 2 pF per side)
*           + the differential output noise integrated in track (sampled onto Cs when p1e opens)
*           + the differential output noise integrated in hold (what the next stage samples).
* Each part is printed; noise_uvrms is the root of their sum. KLU is not used (it breaks .noise).
.include design/pfb_amp.spice
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/trim.inc
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vinp_src vinp_src 0 dc 0.6 ac 1
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500
xbias ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
xfa vinp vinn yp yn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
xamp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
clp voutp 0 2p
cln voutn 0 2p
* the flip array's top plates are the amplifier's inputs
vjp xp yp 0
vjn xn yn 0
* DC closures (open at AC)
lrp voutp xp 1e9
lrn voutn xn 1e9
bct cts 0 v = v(vbref) + 0.5*(v(voutp) + v(voutn)) - v(vcm)
lct cts xamp.ctl 1e9
* phases: hold first
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
btk tk 0 v = temper
* straight to source stepping: gmin stepping fails on every operating point of this loop (design notes)
.options gminsteps=0 itl1=100
.csparam vddc={vdd}
.control
set noaskquit
setplot new
set res = $curplot
op
let tkel = v(tk) + 273.15
set opp = $curplot
setplot $res
let tkel = {$opp}.tkel
let kt2c = 2*1.380649e-23*tkel/2e-12
noise v(voutp,voutn) vinp_src dec 20 1e3 1e10 1000
set np = $curplot
* integrated noise by device, read by the post script
write noise_hold.raw
setplot $res
let n_hold = {$np}.onoise_total^2
destroy $np
alter vp2 dc = 0
alter vp2b dc = $&vddc
alter vp1e dc = $&vddc
alter vp1eb dc = 0
alter vp1d dc = $&vddc
alter vp1db dc = 0
noise v(voutp,voutn) vinp_src dec 20 1e3 1e10 1000
set np = $curplot
write noise_track.raw
setplot $res
let n_track = {$np}.onoise_total^2
destroy $np
* The top plates' noise in track, printed beside the estimate and not in it: the charge frozen at the
* sampling instant follows the top plates, which the reset switch's own noise also reaches.
noise v(xp,xn) vinp_src dec 20 1e3 1e10
set np = $curplot
setplot $res
let p_trx = {$np}.onoise_total*1e6
echo "track noise at the top plates (not in the estimate): $&p_trx uVrms"
let total = sqrt(kt2c + n_track + n_hold)*1e6
let p_kt = sqrt(kt2c)*1e6
let p_tr = sqrt(n_track)*1e6
let p_ho = sqrt(n_hold)*1e6
echo "parts (uVrms): 2kT/Cs $&p_kt, track (sampled) $&p_tr, hold $&p_ho"
echo "noise_uvrms = $&total"
.endc
.end
