loop: hold-loop phase margin at the chosen code (and the track loop's, R4)
* pfb_amp + flip_array + bias_gen with static phases: hold (p2 closed) first, then track (p1e, p1d closed).
* The loop is broken differentially at the amplifier inputs, between the flip array's top plates (yp, yn)
* and the amplifier's inputs (xp, xn), by Middlebrook's double injection (a voltage run and a current
* run, T = (Tv*Ti - 1)/(Tv + Ti + 2)), which keeps the loading of both sides. Switched loops are closed at
* DC by elements open at AC (R3): each output through 1 GH to its own reset input, the sc_cmfb node ctl
* through 1 GH to vbref + (output CM - vcm). Figure: pm_deg (hold). Track margin and both crossovers are
* printed as text.
.include design/pfb_amp.spice
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/trim.inc
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500
xbias ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
xfa vinp vinn yp yn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd 0 flip_array
xamp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd 0 pfb_amp
clp voutp 0 2p
cln voutn 0 2p
* the break: v(x) = v(y) + vinj; current injected into x
vinjp xp yp dc 0 ac 0.5
vinjn xn yn dc 0 ac 0.5 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0 180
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
.csparam vddc={vdd}
.options gminsteps=0 itl1=100
.control
set noaskquit
setplot new
set res = $curplot
let pm_hold = -999
let pm_track = -999
* k = 0: hold (the figure), k = 1: track
foreach k 0 1
  if $k eq 1
    alter vp2 dc = 0
    alter vp2b dc = $&vddc
    alter vp1e dc = $&vddc
    alter vp1eb dc = 0
    alter vp1d dc = $&vddc
    alter vp1db dc = 0
  end
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  ac dec 40 1e3 2e9
  let vxd = v(xp) - v(xn)
  let vyd = v(yp) - v(yn)
  set pv = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 0.5
  alter iinjn acmag = 0.5
  ac dec 40 1e3 2e9
  let iyd = i(vinjp) - i(vinjn)
  let tv = -{$pv}.vyd / {$pv}.vxd
  let ti = iyd / (1 - iyd)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  let a0 = tdb[0]
  set pc = $curplot
  setplot $res
  let fc = {$pc}.fc
  let pm = 180 + {$pc}.phc
  let a0 = {$pc}.a0
  set lab = hold
  if $k eq 1
    set lab = track
  end
  echo "$lab loop: low-frequency loop gain $&a0 dB, crossover $&fc Hz, phase margin $&pm deg"
  if $k eq 0
    let pm_hold = pm
  else
    let pm_track = pm
  end
  destroy $pv
  destroy $pc
end
echo "track loop margin (own check, R4: at least 60 deg): $&pm_track deg"
echo "pm_deg = $&pm_hold"
.endc
.end
