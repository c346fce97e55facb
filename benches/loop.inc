* The loop bench's circuit and control, included by benches/loop.sp and benches/loop_cs.sp
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/trim.inc

.param dstep=0
.include benches/hold_loop.inc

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
  write loop_{$lab}.raw t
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
