loop: phase margins at the chosen code, hold and track differential loops and the hold common-mode loop
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/trim.inc

* SUPPLY, VCM, INPUTS
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CROFT_HOLD WITHOUT PHASE_GEN, PFB_AMP OPENED AT CTL
* The blocks and wire loads of the croft_hold and pfb_amp levels, repeated here so that ctl can be split
* into the sc_cmfb side (ctls) and the pfa_stage side (ctlg) for the common-mode injection; keep them
* equal to the levels.
xbias ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
xfa vinp vinn yp yn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
XPFA xp xn o1p o1n ctlg t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd 0 pfa_stage
XCS o1p o1n voutp voutn vbn pre preb vdd 0 cs_stage
XCM voutp voutn ctls vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 sc_cmfb

* WIRE LOADS OF THE LEVELS (pfb_amp XW1..XW5; croft_hold XW1..XW4 and XW15..XW19, the phase lines left out)
XWA1 o1p 0 cparasitic c=8f
XWA2 o1n 0 cparasitic c=8f
XWA3 ctls 0 cparasitic c=14f
XWA4 voutp 0 cparasitic c=7f
XWA5 voutn 0 cparasitic c=7f
XWH1 xp 0 cparasitic c=10f
XWH2 xn 0 cparasitic c=10f
XWH3 voutp 0 cparasitic c=29f
XWH4 voutn 0 cparasitic c=29f
XWH15 vbn 0 cparasitic c=19f
XWH16 vbp 0 cparasitic c=8f
XWH17 vbc 0 cparasitic c=8f
XWH18 vbref 0 cparasitic c=17f
XWH19 vcm 0 cparasitic c=24f

* LOAD
clp voutp 0 2p
cln voutn 0 2p

* DIFFERENTIAL BREAK: TOP PLATES (yp, yn) TO AMPLIFIER INPUTS (xp, xn)
vinjp xp yp dc 0 ac 0
vinjn xn yn dc 0 ac 0 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0 180

* COMMON-MODE BREAK: SENSE NODE (ctls) TO THE CMFB GATE (ctlg)
vinjc ctlg ctls dc 0 ac 0
iinjc 0 ctlg dc 0 ac 0

* DC CLOSURES, OPEN AT AC (R3)
lrp voutp xp 1e9
lrn voutn xn 1e9
bct cts 0 v = v(vbref) + 0.5*(v(voutp) + v(voutn)) - v(vcm)
lct cts ctls 1e9

* PHASES: HOLD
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

.csparam vddc={vdd}
.options gminsteps=0 itl1=100
.control
set noaskquit
setplot new
set res = $curplot
let pm_hold = -999
let pm_track = -999
let pm_cm = -999
* k = 0: hold, differential (the figure pm_deg); k = 1: hold, common mode; k = 2: track, differential
foreach k 0 1 2
  set lab = hold
  set vsrc = ( vinjp vinjn )
  set isrc = ( iinjp iinjn )
  set amp = 0.5
  if $k eq 1
    set lab = common-mode
    set vsrc = ( vinjc )
    set isrc = ( iinjc )
    set amp = 1
  end
  if $k eq 2
    set lab = track
    alter vp2 dc = 0
    alter vp2b dc = $&vddc
    alter vp1e dc = $&vddc
    alter vp1eb dc = 0
    alter vp1d dc = $&vddc
    alter vp1db dc = 0
  end
* voltage injection, then current injection
  foreach s $vsrc
    alter $s acmag = $amp
  end
  ac dec 40 1e3 2e9
  if $k eq 1
    let vx = v(ctlg)
    let vy = v(ctls)
  else
    let vx = v(xp) - v(xn)
    let vy = v(yp) - v(yn)
  end
  set pv = $curplot
  foreach s $vsrc
    alter $s acmag = 0
  end
  foreach s $isrc
    alter $s acmag = $amp
  end
  ac dec 40 1e3 2e9
  if $k eq 1
    let iy = i(vinjc)
  else
    let iy = i(vinjp) - i(vinjn)
  end
  foreach s $isrc
    alter $s acmag = 0
  end
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -{$pv}.vy / {$pv}.vx
  let ti = iy / (1 - iy)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let lf = log10(real(frequency))
  let a0 = tdb[0]
  let re0 = real(t[0])
* A negative loop gain at 1 kHz is an open-loop RHP pole, not a wrong sign: in hold the output common mode
* also returns through the flip capacitors to the input pair, a regenerative inner loop. The closed loop is
* then stable only with the gain above 0 dB at low frequency and the phase read from -180 deg.
  if tph[0] gt 90
    let tph = tph - 360
  end
  let rhp = 0
  if re0 lt 0
    let rhp = 1
  end
* every downward 0 dB crossing, the least margin of them; none: no figure
  let nc = 0
  let fc = 0
  let pm = 999
  let n = length(tdb)
  let j = 1
  while j < n
    if tdb[j] le 0
      if tdb[j-1] gt 0
        let r = tdb[j-1]/(tdb[j-1] - tdb[j])
        let pmj = 180 + tph[j-1] + r*(tph[j] - tph[j-1])
        if pmj lt pm
          let pm = pmj
          let fc = 10^(lf[j-1] + r*(lf[j] - lf[j-1]))
        end
        let nc = nc + 1
      end
    end
    let j = j + 1
  end
  if nc eq 0
    let pm = -999
  end
  if rhp eq 1
    if a0 le 0
      let pm = -999
    end
  end
  set pc = $curplot
  setplot $res
  let pmc = {$pc}.pm
  let fcc = {$pc}.fc
  let a0c = {$pc}.a0
  let ncc = {$pc}.nc
  let rhpc = {$pc}.rhp
  echo "$lab loop: gain at 1 kHz $&a0c dB, crossover $&fcc Hz, phase margin $&pmc deg, $&ncc crossing(s)"
  if rhpc eq 1
    echo "$lab loop: negative at 1 kHz, an open-loop RHP pole; low-frequency gain margin $&a0c dB"
  end
  if ncc eq 0
    echo "$lab loop: no 0 dB crossing from 1 kHz to 2 GHz, no margin"
  end
  if $k eq 0
    let pm_hold = pmc
  end
  if $k eq 1
    let pm_cm = pmc
  end
  if $k eq 2
    let pm_track = pmc
  end
  destroy $pv
  destroy $pc
end
if pm_hold gt -999
  echo "pm_deg = $&pm_hold"
end
if pm_track gt -999
  echo "pm_track_deg = $&pm_track"
end
if pm_cm gt -999
  echo "pm_cm_deg = $&pm_cm"
end
.endc
.end
