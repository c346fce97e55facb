dc_gain: open-loop differential DC gain over a 0.8 Vpp output at the corner's trim code and its neighbours
* pfb_amp open loop (benches/openloop.inc): output level set by a servo, gain from .ac at 1 Hz with its
* sign (voltage injection), at nine differential output levels -0.4..+0.4 V, for codes c-1, c, c+1 (c from
* design/trim_codes.spice). A code latches where the sign of its gain flips (g_r lt 0).
* Figures: gain_min_db, the least gain of code c over the levels, in dB (a level where c latches is
* printed as the negative of its gain in dB, so it fails the row); neighbours_latching, how many of
* c-1 and c+1 latch at any level. An operating point that misses its servo (input not at its output
* less the level by 1 mV) or whose output CM is 0.1 V off vcm is not an answer: it is counted as
* latching (ngspice's transient op can land there after source stepping fails). Also prints the .op against a settled transient at level 0 (R3).
.include design/pfb_amp.spice
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/openloop.inc
* sc_cmfb's refresh-capacitor plates held at their p2 values (rpa, rna at vcm; rpb, rnb at vbref) through
* switches closed for every .op and .ac, as ctl is held in benches/openloop.inc, and opened for the
* transient below. With p1e, p2 and pre low only off switches touch the plates: the transient op left
* them where the supply step put them, still drifting, and at ss_cold, 85 C, 1.08 V it stopped on NaN
* (Croft-Hold design notes). Buffered copies, so that charging the plates does not pull on vbref.
* Node names of design/sc_cmfb.spice: if sc_cmfb is drawn, check them in its extraction.
bpla pla 0 v = v(vcm)
bplb plb 0 v = v(vbref)
vplsw plsw 0 dc 1
spla xamp.xcm.rpa pla plsw 0 sctl
splna xamp.xcm.rna pla plsw 0 sctl
splb xamp.xcm.rpb plb plsw 0 sctl
splnb xamp.xcm.rnb plb plsw 0 sctl
.csparam code={trim_code}
.csparam vddc={vdd}
btk tk 0 v = temper
.control
set noaskquit
* operating point: ngspice's transient op alone (1 us in 5 ns steps from the supplies at full value,
* every node starting at 0 on each op); Newton, gmin and source stepping failed at ss_cold and then left
* the fallback unable to start (signoff run 1, 2026-12-25); 10 ns steps stopped at tt, -20 C, 1.32 V on
* the resized output stage, 5 ns steps at ss_cold, 85 C, 1.08 V with the plates above floating (Croft-Hold
* design notes)
optran 0 0 0 5n 1u 0
setplot new
set res = $curplot
let gmin_c = 1e30
let nlatch = 0
foreach dc -1 0 1
  let c = code + $dc
  let b0 = vddc*(floor(c/1)-2*floor(c/2))
  let b1 = vddc*(floor(c/2)-2*floor(c/4))
  let b2 = vddc*(floor(c/4)-2*floor(c/8))
  let b3 = vddc*(floor(c/8)-2*floor(c/16))
  let b4 = vddc*(floor(c/16)-2*floor(c/32))
  let b5 = vddc*(floor(c/32)-2*floor(c/64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  let latched = 0
  foreach lev -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
    alter vlev dc = $lev
    op
    let vod = v(voutp) - v(voutn)
    let vocm = 0.5*(v(voutp) + v(voutn))
    let levv = $lev
    let res_p = abs(v(xp) - v(voutp) + levv/2)
    let res_n = abs(v(xn) - v(voutn) - levv/2)
    let bad = (res_p gt 1e-3) | (res_n gt 1e-3) | (abs(vocm - v(vcm)) gt 0.1)
    if bad gt 0
*     one retry with gmin stepping and more iterations, kept for this point's ac
      destroy $curplot
      option gminsteps=20 itl1=300
      op
      let vod = v(voutp) - v(voutn)
      let vocm = 0.5*(v(voutp) + v(voutn))
      let levv = $lev
      let res_p = abs(v(xp) - v(voutp) + levv/2)
      let res_n = abs(v(xn) - v(voutn) - levv/2)
      let bad = (res_p gt 1e-3) | (res_n gt 1e-3) | (abs(vocm - v(vcm)) gt 0.1)
    end
    set opp = $curplot
    ac lin 1 1 1
    let g = real(1/(v(xp) - v(xn)) - 1)
    set acp = $curplot
    setplot $res
    let g = {$acp}.g
    let gdb = 20*log10(abs(g))
    let vod = {$opp}.vod
    let vocm = {$opp}.vocm
    let bad = {$opp}.bad
    echo "code $&c level $lev V: output $&vod V, CM $&vocm V, gain $&g ($&gdb dB)"
    if bad gt 0
      echo "code $&c level $lev V: operating point not found (the servo or the common mode is off); counted as latching"
      let g = -1
    end
    if g lt 0
      let latched = 1
      let gdb = -abs(gdb)
    end
    if $dc = 0
      if gdb lt gmin_c
        let gmin_c = gdb
      end
    end
    destroy $opp
    destroy $acp
    option gminsteps=0 itl1=100
  end
  if $dc ne 0
    let nlatch = nlatch + latched
  end
  if latched gt 0
    echo "code $&c latches"
  end
end
* R3: the .op of code c at level 0 beside a settled transient with the sc_cmfb switching; run at the
* nominal point (27 C, 1.2 V) only, where the code is chosen
let c = code
let b0 = vddc*(floor(c/1)-2*floor(c/2))
let b1 = vddc*(floor(c/2)-2*floor(c/4))
let b2 = vddc*(floor(c/4)-2*floor(c/8))
let b3 = vddc*(floor(c/8)-2*floor(c/16))
let b4 = vddc*(floor(c/16)-2*floor(c/32))
let b5 = vddc*(floor(c/32)-2*floor(c/64))
alter vt0 dc = $&b0
alter vt1 dc = $&b1
alter vt2 dc = $&b2
alter vt3 dc = $&b3
alter vt4 dc = $&b4
alter vt5 dc = $&b5
alter vlev dc = 0
op
let op_cm = 0.5*(v(voutp) + v(voutn))
let op_o1 = 0.5*(v(xamp.o1p) + v(xamp.o1n))
let op_ctl = v(xamp.ctl)
let nominal = (abs(v(tk) - 27) lt 0.5) & (abs(vddc - 1.2) lt 0.01)
echo ".op at code $&c, level 0: output CM $&op_cm V, o1 CM $&op_o1 V, ctl $&op_ctl V"
if nominal gt 0
*   the plates' switches open from the start, so the transient begins as before they were added
  alter vplsw dc = 0
  tran 1n 2u
  let cm_t = 0.5*(v(voutp) + v(voutn))
  let o1_t = 0.5*(v(xamp.o1p) + v(xamp.o1n))
  meas tran tr_cm avg cm_t from=1.8u to=2u
  meas tran tr_o1 avg o1_t from=1.8u to=2u
  meas tran tr_ctl avg v(xamp.ctl) from=1.8u to=2u
  echo "transient, sc_cmfb switching, mean over 1.8..2 us: output CM $&tr_cm V, o1 CM $&tr_o1 V, ctl $&tr_ctl V"
else
  echo "transient against .op: run at 27 C, 1.2 V only"
end
setplot $res
echo "gain_min_db = $&gmin_c"
echo "neighbours_latching = $&nlatch"
.endc
.end
