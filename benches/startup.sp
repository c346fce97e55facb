startup: bias_gen enabled, supply ramped from 0 V in 0.1, 1 and 10 us; bias nets into their 1 % band after the ramp
.include benches/ibias.inc

.param tramp_ns=100 ref=0

* SUPPLY AND POWER-DOWN
* pd low: pda at vss and pdab on the supply, as phase_gen drives them. The reference case (ref = 1) instead
* wakes from power-down with the supply already up, pd released at 200 ns: its end values are the ones a
* ramp must reach, so that a loop left off by a kick that never armed cannot pass by staying still.
vdd vdd 0 pwl(0 {ref*vdd} {tramp_ns*1n} {vdd})
vpda pda 0 pwl(0 {ref*vdd} 200n {ref*vdd} 201n 0)
bpdab pdab 0 v = v(vdd) - v(pda)

* BIAS_GEN AND THE GATES IT DRIVES
* loads: the gates on each net elsewhere in croft_hold (8.2 fF/um2 NMOS, 8.9 fF/um2 PMOS in saturation, tt)
* plus the level's wire; vbref also carries the two sc_cmfb refresh capacitors
xbg ibias vbn vbp vbc vbref pda pdab vdd 0 bias_gen
cvbn vbn 0 1.36p
cvbp vbp 0 80f
cvbc vbc 0 20f
cvbref vbref 0 250f

.options method=gear reltol=1e-4
.save v(vdd) v(pda) v(vbn) v(vbp) v(vbc) v(vbref)
.control
set noaskquit
alterparam ref=1
reset
tran 1n 5u
write startup_ref.raw v(vdd) v(pda) v(vbn) v(vbp) v(vbc) v(vbref)
destroy all
alterparam ref=0
* each ramp, then 5 us at the full supply
foreach tr 100 1000 10000
  alterparam tramp_ns=$tr
  reset
  let tstop = ($tr + 5000)*1e-9
  tran 1n $&tstop
  write startup_ramp{$tr}.raw v(vdd) v(pda) v(vbn) v(vbp) v(vbc) v(vbref)
  destroy all
end
.endc
.end
