# Croft-Hold design notes

Each design failure met on the way, with its cause and fix, and the run that showed it. Block notes
were written from the block benches named in each heading; figures in them are from those runs.

## Whole circuit and benches

### Open-loop benches: each .op took 5 to 20 s (benches/dc_gain.sp, tt, 27 C, 1.2 V, 2026-12-24)
Cause: with the common-mode loop closed at DC through the 1 GH servo, Newton's first try and both gmin
steppings fail on every operating point; only source stepping (or a transient op) converges.
Fix: `.options gminsteps=0 itl1=20` in the trim-code search's decks (straight to source stepping, about 2 s
an operating point), and no separate `op` before each `ac` (which computes its own). Still open: at
-20 C and 1.08 V source stepping fails too, the transient op lands on a railed state, and the gains read
there are not the amplifier's (see the pending list).

### Hold bench took 9.7 minutes (benches/hold.sp, tt)
Cause: `tran 50p` makes 50 ps the largest time step, so 45,000 points for 2.25 us.
Fix: `tran 0.25n`: 2.9 minutes, and the error 45 ns into hold moved from 0.00969 % to 0.00964 % of
0.8 V (at `tran 1n`, 0.00876 %: too coarse for this figure; kept for the wake, power and power-down benches,
whose figures are not read against tens of microvolts).

### Control-language comparisons printed nothing (benches, every corner)
Cause: in an ngspice `let`, `<` and `>` are taken as redirections. Fix: `lt` and `gt` throughout.

### Bench accumulators vanished between analyses (benches/dc_gain.sp)
Cause: `let` writes into the current plot, which each `op` or `ac` replaces. Fix: a results plot made with
`setplot new`; each analysis's values are copied into it by plot name, then the analysis plot is destroyed.

## bias_gen

### bias_gen: a plain beta-multiplier drifted 8.7 % in gm over -20..85 C (run: benches/blocks/bias_gm_temp.sp precursor, scratch deck, tt, 2026-12-24)
Cause: moderate inversion, body effect, the rppd's +170 ppm/K and the K side's short-channel threshold shift.
Fix: the K side cascoded and drawn at L = 0.7 um, whose threshold difference against the L = 1 um diode cancels the drift; now within 2.7 % at every corner (benches/blocks/bias_gm_temp.sp).

### bias_gen: the loop's gm followed the supply, +-3.4 % over 1.08..1.32 V (scratch deck, tt)
Cause: the K side's drain followed vdd. Fix: a cascode (M10) biased by a diode stacked on vbc; now -1.6 / +1.2 %.

### bias_gen: reference diodes fed 7 to 13 % too much current (benches/blocks/bias_op.sp, tt and ff_hot)
Cause: the copies feeding the vbp and vbref diodes ran at another Vds than their diodes.
Fix: cascodes with matched-density bias branches; now within +1.6 / -2.9 %.

### bias_gen: never woke at ss_cold (benches/blocks/bias_wake.sp, ss_cold)
Cause: a cascode-bias branch's current source was gated by vbp, which starts at vdd, so vbp never came down.
Fix: that branch is fed from a branch that depends on vbn only; wake now 125 ns at worst.

### bias_gen: the start-up kick took 40 ns, vbc settled at 181 ns at ss_cold (benches/blocks/bias_wake.sp)
Cause: a weak kick device (W = 0.5 um, L = 2 um). Fix: W = 1 um, L = 0.13 um; vbc at 75 ns, and its off-state leak at ff_hot fell from 21 nA to 1.3 nA.

### Bench artefact: I(vdd) rang +-1.8 uA point to point at ff_hot with every node still (benches/blocks/bias_pd.sp)
Cause: the trapezoidal method. Fix: method=gear, reltol=1e-4 in the benches; .op and transient totals agree.
