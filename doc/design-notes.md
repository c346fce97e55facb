# Croft-Hold design notes

Each design failure met on the way, with its cause and fix, and the run that showed it. Figures in a
note are from the run named in its heading.

## Whole circuit and benches

### Open-loop benches: each .op took 5 to 20 s (benches/dc_gain.sp, tt, 27 C, 1.2 V, 2026-12-24)
Cause: with the common-mode loop closed at DC through the 1 GH servo, Newton's first try and both gmin
steppings fail on every operating point; only source stepping (or a transient op) converges.
Fix: `.options gminsteps=0` in the open-loop decks (straight to source stepping, about 2 s an operating
point), and no separate `op` before each `ac` in the trim-code search (the `ac` computes its own).

### The dc_gain bench spent 50 minutes on one supply point (benches/dc_gain.sp, tt, 27 C, 1.08 V, 2026-12-24)
Cause: with `itl1=20` source stepping failed at 1.08 V and every point fell back to ngspice's transient
op, which crawls through the 1 GH servo. Fix: `itl1=100` (scratch deck, same point: 0.7 s, the same
operating point as the default options). Still open: at -20 C some operating points are not found at all;
the transient op then lands on a state whose inputs are not at the servo's value (amplifier inputs at
0.09 V, outputs at 0.33 V). The dc_gain bench now checks each operating point (servo within 1 mV,
output common mode within 0.1 V of vcm) and counts a failed one as latching, so it can only fail the row;
the trim-code search has no such check yet (pending list).

### The output common mode sat at 1.1 V through the wake preset (benches/hold.sp, tt, 2026-12-24)
Seen: cm_err_mv 42.7 at the end of the stretched hold; a scratch run of the same deck printed the output
common mode at 1.085 V at 300 ns with pre high, and a 30 % per-cycle decay after pre fell.
Cause: cs_stage was powered up with pda, before pre fell; with ctl held at vbref the common-mode loop is
open, o1 runs to its low rail and the output stage overpowers the preset ties (about 2 kOhm), so the sense
capacitors were charged at 1.1 V - vbref instead of vcm - vbref, and only the switched refresh (a third
of the error a cycle) brought it back. Fix: cs_stage's power-down ports are driven by pre/preb in
pfb_amp, so the output stage is off while the ties hold the outputs. Same bench: cm_err_mv 0.69, hold
error 0.00045 % (signoff sim hold, tt, 2026-12-24 about 23:05 UTC, code 32 of the first-cut amplifier).

### No one trim code held 70 dB over supply at tt (benches/dc_gain.sp and scratch code sweeps, tt, 2026-12-24)
Seen (first-cut pfa_stage, M1 plain, M2 tail 90 uA): the first latching code at 27 C moved from below 16
(1.08 V) to 21 (1.2 V) and 41 (1.32 V); at 85 C, 1.08 V even code 16 gave only 67.8 dB. dc_gain at tt,
code 32: 78.1 dB at 27 C, 1.2 V but 61.9 dB at 85 C, 1.08 V, and latching points at 1.32 V.
Cause: go1 + go2 follows M1's Vds, which follows vdd (o1 = vdd - Vsg of the CS stage while M1's source
sits at vcm - Vgs): unboosted gain 57.5 / 59.6 / 61.3 dB at 1.08 / 1.2 / 1.32 V, so the boost that cancels
G0 at one supply latches at another (the plan's drift budget is +-0.05 G0; this was about +-0.25 G0).
Fix (attempt 1 of the gain row): M1 cascoded, its cascode gate a diode on M1's own source node; M2's
tail cut from 9 units to 3/4 of a unit so that the boost stays below G0 everywhere; loads rebalanced.
Scratch sweeps, tt, 0 V output: unboosted (M2 gates tied) 73 to 77 dB at 27 C; with the boost no
latching code over 6..62 at any of the nine points; the least gain, at 85 C and 1.08 V, 76.1 dB at code 0
down to 71.4 dB at code 60. The M2 cascode first tried sat in triode at 85 C, 1.08 V (its source is at
s2, 0.1 V above s1) and was dropped: at 7.5 uA M2's own gds is small beside the loads'.
Result (CI run on a clean clone, 2026-12-25 01:56 to 02:23 UTC): dc_gain least 71.49 dB at tt (code 18),
73.41 dB at ss_cold (code 10), 68.64 dB at ff_hot (code 26, 85 C, 1.08 V). ff_hot stays on the pending
list: a stronger boost there latches the fast die at -20 C and 1.32 V (attempt 1 of 3 on that row).


### Operating points failed at ss_cold and at -20 C (signoff run 1, 2026-12-25 00:50 UTC)
Seen: hold, wake and the trim-code search at ss_cold, and dc_gain at tt, -20 C, 1.2 V, stopped on
"Transient op failed, timestep too small"; a failed run gives no figure. Cause: Newton, gmin stepping
and source stepping all fail on this circuit at the cold corner (the phase generator's flip-flops, the
bias loop and the common-mode loop), and ngspice's transient fallback then starts from their wreck.
Fix: `optran 0 0 0 1n 1u 0` in the decks that compute their operating point this way: the transient op
alone, 1 us in 1 ns steps (a scratch copy of the ss_cold hold deck: outputs at 0.6000001 V in power-down
after 1 us, 0.6056 V after 200 ns; the same dc_gain point then gave 88.96 dB, as at tt in run 1's other
points). The loop and noise benches keep Newton: their 1 GH closures would freeze a transient op.

### The open-loop servo through 1 GH could not be solved at -20 C (scratch decks, tt, 2026-12-25)
Cause: ngspice's fallback transient op cannot move the nodes behind 1 GH inductors and a 1 F input
capacitor, so where Newton failed the servo was never satisfied (inputs at 0.09 V). Fix:
benches/openloop.inc drives each input from its output through a B-source and injects the AC in series
(Middlebrook voltage injection into a gate, A = 1/v(xp, xn) - 1); ctl's servo goes through a switch that
opens 10 ns into a transient. At -20 C, 1.2 V the same point then gave A = 1.96e4 with the servo met.

### Benches printed nothing for their second case (benches/loop.sp, wake.sp, noise.sp, offset.sp, tt)
Causes: `if $cfg = hold` compares against a vector named hold (none), so the track case of the loop
bench and every case but the first of the wake bench were skipped; `wake_$case.raw` reads a variable
named `case.raw`; the noise source had no AC value; `v(a,b)` is not a vector inside `meas`. Fixes:
numeric loop indices, `{$var}` in file names, `ac 1` on the noise input, the differences made with `let`.
The wake post step now fails if any of the seven cases wrote no raw file.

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

### bias_gen: the constant-gm loop never started when the supply came up with pd low (sweep-k, ss_cold, 27 C, 2026-12-25)
Seen: the trim code moved the gain by nothing at ss (78.4 dB at every code); the operating point had
vbc = 0.16 V and M2's tail off. Cause: the start-up kick is a one-shot armed only in power-down (MS4
precharges the kick gate); a circuit whose operating point is a transient from 0 V with pd already low
(as an IP powered up with pd low would be) starts with the kick gate at 0 V and stays in the loop's
zero-current state. Fix: MS5, a weak always-on PMOS (0.15u/10u) that keeps the kick gate armed while
vbc is low; MS2 overrides it once the loop runs (same scratch deck: vbc = 0.45 V, M2's source at 0.35 V).

### Bench artefact: I(vdd) rang +-1.8 uA point to point at ff_hot with every node still (benches/blocks/bias_pd.sp)
Cause: the trapezoidal method. Fix: method=gear, reltol=1e-4 in the benches; .op and transient totals agree.

## Amplifier blocks, flip array and phase generator (first cut)

The notes below come from the block benches they name (benches/blocks/), run on the first-cut blocks.

### cs_stage: the track loop had 59 deg with Rz = 360 ohm, and 810 ohm left 0.052 % at 45 ns (first-cut block benches amp_loop and amp_settle, since deleted; ss_cold)
Cause: the nulling zero too low, then too high, against a crossover of 35 to 38 MHz. Fix: Rz = 550 ohm (rppd
2u x 4u): track margin 61 to 76 deg, settling error at most 0.015 % over the corners in the block bench.

### cs_stage: one wide PMOS finger carried less than its share (first-cut block bench amp_dc_gain, since deleted)
Cause: a single 240 um finger. Fix: 60 fingers of 4 um. The power-down cut-off in series with both CS
sources (L = 0.2 um) halves their leakage at ff_hot (31 nA stacked against 60 nA alone).

### phase_gen: the drivers leaked in power-down (benches/blocks/phase_wake.sp, ff_hot)
Cause: single-stack kit inverters leak 18.6 nA each at ff_hot with pd high. Fix: two-input gates with
both inputs tied, so that their off devices are a series pair in power-down (nor2_2: 2.6 nA); only p2
keeps an inv_4 on the clk-to-p2 path (2.2 ns at ss_cold against the 2.5 ns budget, before the wire loads).

### flip_array: a minimum-length NMOS switch needed 40 times the area at mid-rail (benches/blocks/flip_ron.sp, ss_cold)
Cause: at 0.6 V and 1.08 V the NMOS sees 0.48 V of gate drive and the short device's threshold is high.
Fix: NMOS L = 0.4 um, PMOS L = 0.2 um, widths at the least gate area that meets each Ron budget with
about 8 % margin (917 / 917 / 458 ohm at ss_cold).

## Wire loads, drawn core and corners (this round)

### The hold common-mode loop had 51.5 deg at ff_hot (signoff sim loop, ff_hot, extracted core, 2026-12-25 05:08 UTC)
The loop bench now breaks the common-mode loop at ctl in hold. Its gain at 1 kHz is about -19 (25 dB):
in hold the output common mode also comes back through the flip capacitors to the input pair, an inner
loop that is regenerative, so the open loop has a right-half-plane pole and the margin is read from
-180 deg (the bench prints the low-frequency gain margin, 21 to 23 dB). The crossover of 24.6 MHz left
51.5 deg at ff_hot (56.1 tt, 61.4 ss_cold). Fix: 0.2 pF (cap_cmim) from ctl to vss in sc_cmfb, which
lowers the loop's gain without moving its switched steady state (ctl is still for the refresh). Same
bench after the fix (2026-12-25 05:41 UTC): 57.8 / 61.5 / 65.6 deg at ff_hot / tt / ss_cold, crossover
17.7 to 18.3 MHz; hold margins 71.1 / 76.9 / 78.7 deg, track 58.7 / 65.6 / 71.6 deg.

### The extracted core made every transient three times slower (signoff sim hold --corner tt, 2026-12-25 05:16 UTC)
Magic writes each finger of the core as its own transistor: 564 instances against the schematic's 130,
and the hold bench took 4 min 10 s against 1 min 26 s on the schematic. A dc_gain point (27 operating
points by transient op) went from about 1.5 min to over 10 min. Fix: the models run simulates the
extraction with its parallel fingers merged into their devices (layout/merge_fingers.py, `make
extract`): widths, junction areas and perimeters summed, ng the number of fingers, every capacitor kept.
The hold bench then took 2 min 17 s on the same loaded machine and gave the same settling error to
0.3 uV (3.7e-5 against 2.5e-5 % of 0.8 V). The drawn core's own configuration judges the unmerged
extraction.

### Layout: shorts at the axis, off-grid vias, a dummy on s1 (signoff run signoff/pfa_core.toml --only drc,lvs, 2026-12-25 04:45 to 04:50 UTC)
LVS found vbn, vbc and pdab shorted, and o1p to o1n: the gate contacts of mirrored neighbours overlapped at
the axis. Each device now keeps contact room on both sides. DRC found vias and wires off the 5 nm grid,
and wide Metal2 shapes where two wires of one net ran too close: positions are snapped and wires of a
net spaced 0.56 um apart. A dummy in the lower M1 row had its drain on s1: it is tied to vss like the
others.

### Planted fault: the first divider's PD cut-off on pdab is not caught (signoff sim pd --corner ff_hot on a patched copy, 2026-12-25 05:05 UTC)
With XKA1C and XKB1C driven by pdab the power-down current stayed at 0.363 uA, as without the fault.
Cause: the divider has a second cut-off, at the source of its triode bank, and n1 is tied to vdd in
power-down, so the top device carries nothing whatever its cut-off does. The design keeps both; the
fault stays in as a listed miss, and a second fault puts the bank's cut-off on the wrong phase, which
the pd bench catches (300.7 uA at ff_hot).

### Wake: the bias nets left their 1 % band late because of switching kicks (signoff sim wake, tt, ss_cold, ff_hot, 2026-12-25 04:58 to 05:35 UTC)
The last exits of vbref (1320 to 1400 ns after release at tt) are p2 edges coupling through sc_cmfb's
switches onto vbref: 11 to 13 mV for about 0.5 ns at every clk edge; with vbref of sc_cmfb tied to an
ideal source they vanish. Those of vbn (458 to 537 ns) come when pre falls and cs_stage turns on: vbn
drops 33 mV (40 mV at ff_hot) and is back within 33 to 41 ns, before the first sampling edge. bias_gen
alone settles from power-down in 58 to 119 ns at every corner (benches/blocks/bias_wake.sp). The wake
post step now reads each bias 1 ns before each clk edge, where the switches are quiet: vbn, vbp and vbc
are within 1 % 98 ns after pda falls at every corner, vbref 148 ns at tt, 198 ns at ss_cold and 398 ns
at ff_hot, where it is still 1.1 % off 48 ns after pre falls (the ideal-vbref run leaves that unchanged:
it comes through the bias chain from cs_stage's turn-on). The wake row is met (595 / 695 / 595 ns).

### Layout: p/n pairs of the core differed by up to 9 % in wiring capacitance (layout/pair_caps.py on signoff's extraction, 2026-12-25 05:04 UTC)
The devices were mirrored about the axis but each net's trunk took the first free place on its own, so
the pairs saw different neighbours: ga/gb 5.5 %, sba/sbb 7.3 %, the trim nets up to 9.3 %. An ABBA quad
mirrored about the axis maps A onto A, so xp and xn could never be twins either. Fix: M1, its cascodes and
M2 as AB over BA in two rows (still common centroid), every row reading the same from both ends with A and
B exchanged, and every wire drawn together with its mirror image on the twin net; twins that cross the axis
swap lanes there, with a free lane between them. Twin trunks on neighbouring lanes had raised o1n-o1p to
96.6 fF; the free lane brought it to 33 fF. Same print on the final layout (05:38 UTC): worst pair 0.61 %
(ka1/kb1), o1n/o1p 0.04 %, xp/xn 0.17 %; signoff run signoff/pfa_core.toml PASS (05:39 to 05:45 UTC).

### phase_gen: clk to p2 2.57 ns at ss_cold and p1db to p2b 0.49 ns at ff_hot with the wire loads (benches/blocks/phase_tran.sp, 2026-12-25 05:30 to 05:43 UTC)
Cause: the p1e-to-p1d skew chain started at p1eb itself, whose slow edge under the reset switches' gates
spreads 2.4 times from ss_cold to ff_hot, and p2b fell a gate before p2 rose. Fix: the skew chain starts
at a lightly loaded copy of p1eb through a dlygate4sd3, and p2b comes from m2 through one more gate.
Same bench (05:59 to 06:11 UTC): clk to p2 1.69 / 2.44 / 1.32 ns at tt / ss_cold / ff_hot, falling-edge
gaps at least 0.52 ns (p1d to p2) and 0.68 ns (p1db to p2b), power-down current 189.5 nA at ff_hot
(phase_wake). p2b now closes 0.3 ns later (3.15 ns after clk at ss_cold); the hold row, read 45 ns after
clk, is unmoved (0.000298 % at ss_cold, wake 594.6 ns; signoff sim hold and wake, 06:06 to 06:14 UTC).

### Crossing corners: the output common mode 15.8 mV off vcm at ff, 85 C, 1.08 V (signoff sim benches/crossings.toml hold --corner ff_hot_lv, 2026-12-25 06:20 UTC)
The block benches at the four crossings (ss -20 C 1.32 V; ff 85 C 1.08 V; ff with wcs passives; ss with
bcs passives) stayed within their budgets (Ron at most 917 / 458 ohm, bias within 1 % in at most 119 ns,
first divider V_EB at least 0.264 V, clk to p2 at most 2.39 ns). The hold bench at ff_hot_lv settles
(0.00083 %) and its margins hold (71.6 / 59.6 / 59.5 deg), but cm_err is 15.8 mV against the own row's
10 mV: ctl sits 12 mV above vbref in every period, and a switched-capacitor CMFB of this kind passes
that difference straight to the output common mode. vbref's diode does not run at the drain voltage of
the ctl units, whose current the loads need at low supply. With the first stage's loads widened (gain
attempt 3) the same run gave 11.9 mV (08:00 UTC), and 1.1 / 0.8 / 2.8 mV at tt / ss_cold / ff_hot. Not
mended in this round: listed in the pending list with its figure. The k-network's gain at these
crossings rises with frequency (about 5 dB above its 1 kHz value at its peak, +2.8 dB at 20 MHz at ss
with bcs passives) instead of falling (amp_knet): its bandwidth budget is met in that sense only.

### dc_gain at 85 C, 1.08 V: cs_stage's load units in triode (signoff sim dc_gain, nine points of tt, ss_cold and ff_hot, 2026-12-25 04:58 to 05:21 UTC; attempt 2 of 3 on the gain row)
Seen (benches/gain_split.sp, ff, 85 C, 1.08 V, code 26): the first stage's gain is flat over the swing
(37.4 dB), while cs_stage gave 33.2 dB at 0 V and 31.2 dB at +-0.4 V, below its 34 dB budget at every
process. The boost removed only 23 % of G0 there (g_r/G0 = 0.77), against 88 % at ff, -20 C, 1.32 V.
Cause: the load units sat 61 mV into triode, because 10 uA in the minimum-length vcas diode leaves too
little of its Vgs above the wider cascode's; the cascoded load (43.5 uS a side) conducted more than the
CS PMOS (37.6 uS). Fix: two PMOS units (20 uA) into the vcas diode. The load units are 12 mV above Vdsat
there, the load falls to 15.4 uS and cs_stage gives 36.2 dB at 0 V and 33.7 dB at +-0.4 V. Least gain
over the nine points with the codes 18 / 10 / 26: 73.86 / 75.35 / 71.52 dB (tt / ss_cold / ff_hot, all at
85 C, 1.08 V), no neighbour latching. Active power 1.161 mW at tt (signoff sim power, 05:55 UTC).

### dc_gain at 85 C: pfa_stage's PMOS loads at the edge of saturation (signoff sim dc_gain and make sweep-k on a copy with the change, 2026-12-25 05:00 to 07:22 UTC; attempt 3 of 3 on the gain row)
Seen (benches/gain_split.sp, ff, 0 V output): G0 rose from 16.5 uS at -20 C to 24.4 uS at 85 C (1.08 V),
11.4 to 19.6 uS of it in the three PMOS loads of a side at the same current; at 85 C, 1.08 V they were
only 82 mV above Vdsat, so the code that cannot latch at -20 C, 1.32 V could not cancel enough of G0 at
85 C. Fix: loads and CMFB diode W = 16u (L = 1u, the mirror ratio kept): 157 mV above Vdsat, 12.5 uS, G0
18.4 uS at 85 C, 1.08 V. The doubled gate area on pc cost the common-mode loop 6 deg at ff_hot (53.1),
so ctl's capacitor to vss went from 0.2 to 0.4 pF: 57.5 deg (signoff sim loop --corner ff_hot, 06:25 UTC).
The search now measures the mismatch sigma at the code it picks: the step shrinks from 0.022 G0 at code
0 to 0.005 G0 at code 62, so sigma in steps at the candidate nearest latching had understated it at the
chosen code, and the committed ff code 26 failed the margin with its own sigma (-1.19 steps).
Codes searched again (make sweep-k): ff 29 (sigma 3.02 steps, margin 10.72 against 10.05, 06:17 to 06:35
UTC); dc_gain at ff_hot's nine points with code 29: least 75.04 dB (85 C, 1.08 V), no neighbour latching
(06:35 to 06:41 UTC).

### Trim margin failed in CI with the codes searched on the schematic (signoff run signoff/croft_hold.toml, 2026-12-25 07:19 to 07:50 UTC)
trim_margin was -2.09 / -1.85 / -3.17 steps at tt / ss_cold / ff_hot with the codes 16 / 6 / 29. Every
nominal figure equalled the search's to the printed digit; only the mismatch sigma differed: the 12 fixed
seeds on the extraction (one mismatch draw per merged device) gave 4.30 steps at the ff code against 3.02
on the schematic's pieces. With 12 seeds a sigma is known to about 20 %. Fix: the codes are searched on
the netlist that CI judges (make sweep-k runs through the same configuration): ff 32 (sigma 4.44 steps,
margin 14.59 against 14.31; 07:54 to 08:09 UTC). The ss search stopped on a transient operating point that
failed at code 15, 27 C, 1.32 V, -0.4 V (timestep too small); the ss code was then taken from the rule's
check (sweep_k.py --check) run on codes 8, 9 and 10. A search that runs such a deck once more with 2 ns
steps (a change to sweep_k.py committed in the next round, with its CI run) chose the same ss code 8
(sigma 3.14 steps, margin excess 0.53; 08:49 to 09:03 UTC).

### Mismatch: the output common mode of one seed 14.6 mV off vcm (make mc's hold bench, 30 seeds at tt, 2026-12-25 07:40 to 08:19 UTC)
Settling held on every seed (worst 0.000588 % of 0.8 V). The common mode at the end of the stretched hold
ranged 0.17 to 14.6 mV off vcm (sigma 4.0 mV): the same ctl-against-vbref offset as at the low-supply
crossing, now from the mismatch of the ctl units, the CMFB diode and the loads. Not mended in this round.

## Model, logic and flow (this round)

### The model settled faster than the transistors, 0.037 % apart at the crossing (signoff sim model --corner tt, 2026-12-25 09:40 UTC)
The first model took its loop from a 2 mV step at the break of the hold configuration (benches/hold_loop.inc)
and its slew rate from the steepest slope of a large one. The steepest slope was the step's capacitive
feedthrough (185 V/us within 0.2 ns), not the slew (43 V/us), so the model left its slew 4 ns early and
was 295 uV off at t* (the time the transistor error last crosses 400 uV, 26.2 ns). Fix: the slew rate is the
mean slope from 20 % to 50 % of the output's change, and the feedthrough (about 9 % of the step within
0.3 ns) is a parameter of its own, applied when p2 closes. Then 111 uV at t*.

### A small step at the break does not settle like the hold (model bench, tt / ss_cold / ff_hot, 2026-12-25 09:46 to 10:02 UTC)
The loop fitted to the small step decays with a time constant of 2.4 to 2.6 ns where the hold decays with
2.9 ns at tt, 3.9 ns against 3.5 ns at ss_cold, and at ff_hot the small step overshoots 0.1 % where the hold
overshoots 0.12 %. A step of the hold's own size at the break decays like the hold (the error ratio from 20 to
25 ns 5.69 against 5.65 at tt, 3.6 against 3.6 at ss_cold): the first stage's internal nodes move with the
slew, and the linear loop does not see that. Two bench faults hid this at first: the transient started from
a transient operating point, which cannot act through the 1 GH closures (output common mode 0.92 V at tt,
1.04 V at ss_cold), and the output still drifted 3 to 11 mV in the first 20 ns after the .op. Fix: the step
deck takes its .op by Newton with the loop bench's options (with reltol = 1e-4 source stepping failed at
ss_cold), the step comes 60 ns into the transient, a read of the common mode at the start fails the run, and
wc and wp2 are fitted to the large step with the model's own hold equations (slew, feedthrough) over the
error from 5 % down to 0.05 % of the step, weighted by the error's size so that an overshoot counts.
Result (model bench, 10:03 to 10:09 UTC): settle_diff_pct 0.0053 / 0.0084 / 0.0045 % at tt / ss_cold /
ff_hot against 0.01.

### The hold's start at p2's 90 % point did not help (offline model runs on the bench's block outputs, 2026-12-25 10:10 UTC)
At tt the model's slew starts about 0.5 ns before the transistors'. Timing the hold from the flip switches
fully driven (p2 at 90 %, p2b at 10 % of the supply: 2.51 / 3.72 / 1.97 ns against 1.69 / 2.44 / 1.32 ns
at the 50 % point) gave 77 / 66 / 24 uV at t* against 43 / 67 / 36 uV: worse at tt. The model keeps the
50 % point, the plan's clk-to-p2 delay.

### The model raised a phase in power-down after an entry near a clk edge (logic bench, tt, 2026-12-25 09:49 UTC)
The bench counted 15 failures, all from short power-downs entered 0.5 to 1.5 ns after a clk edge: p1e
rose 2 ns after the edge and stayed high in power-down; once p2 did, and on the wake p1e and p2 were high
together (the R8 case of vin shorted into vout). The model's phase delays were transport delays, so an edge
scheduled before the entry still landed after it. Fix: inertial delays (a newer request cancels a pending
edge); the bench then counts 0 failures, and 144 with the planted wake count of one.

### The routed logic added 0.11 uA of power-down current (signoff sim pd --corner ff_hot, 2026-12-25 09:59 to 10:20 UTC)
With the flow's first settings (port buffers, a hold margin of 0.1 ns) the routed wake_seq carried five
port buffers and four hold delay cells, 13.9 nA each at ff_hot, and pd_current rose to 0.483 uA with
0.211 uA from the logic alone. Without port buffers (the ports meet phase_gen's own cells) and with a hold
margin of 0.05 ns it was 0.399 uA, phase_gen 0.2215 uA. The clock tree then held three buf_2 and a dummy
load, and the flow drew awb and runb with inv_2: with buf_1 as the only tree buffer, no dummy load and inv_1
for the inverters, pd_current is 0.386 uA, the logic alone 0.113 uA of its 0.2 uA share, and phase_gen as a
whole 0.208 uA, 4 % over its 0.2 uA budget (the hand-placed drivers, 0.095 uA, are unchanged). Not mended
further: the row (1 uA) holds with room. The platform's power grid also sets the die, 97 um for 270 um2
of logic: its TopMetal straps need a core of at least 54 um.

### With Rz shorted the model follows the fault, and the design's model does not (model.py on a patched copy, tt, 2026-12-25 11:30 to 11:50 UTC)
With the planted Rz = 0 the hold rings (23.9 mV at 20 ns, -135 uV at 45 ns, t* 39.0 ns). The model bench
on that copy fits a loop of 63 MHz with a second pole at 63 MHz (complex poles) from the faulty block runs
and agrees with the ringing to 0.00049 % (it was 0.0053 % on the design). The model with the design's
parameters against the faulty transistors is 0.0506 % apart at t* (offline run on the same outputs), five
times the row: a wrong loop in the model fails the row, while a model fitted to the circuit at hand moves
with it. The first step run stopped on "timestep too small" at the bench's ibias mirror; the step runs now
retry with 1 ps steps. Under the machine's load that retry took the run past signoff's 30-minute limit, so
the figure comes from scripts/model.py run by hand with the same header and netlist.

### Wake: the preset releases at 501 ns and loads vcm (signoff sim wake --corner tt, 2026-12-25 11:19 to 11:29 UTC)
pre falls 501 ns after the release, against the plan's 350 ns budget: two synchroniser edges and three
wake edges of a 100 ns clock reach 500 ns when the release comes just after a rising edge. The wake count
stays at three (the bias needs 250 ns) and the first good hold comes at
595 ns, inside the 1 us row. About 100 ns after pda falls the vcm pin sags from 0.600 to 0.495 V through the
bench's 1 kOhm (about 105 uA into the IP) while the preset ties the outputs and the sense capacitors to it.
Not mended in this round; the datasheet's integration notes give it.

### gr_step, attempt 2: weaker trim fingers, on a copy (make sweep-k on a copy with the change, 2026-12-25 11:12 to 12:20 UTC)
The largest g_r step sits between codes 0 and 1 because one 0.15u/5u trim finger added to the 14-finger
bottom bank is the largest relative change (0.0204 / 0.0186 / 0.0220 G0 against 0.015). On a copy, the
d0..d5 fingers were drawn at L = 8u, so that a step is about 5/8 of before while the 63-finger bank still
spans the three processes. The full searches on that copy's extraction gave step_max_g0 0.0129 G0 at tt
(code 26, margin excess 0.21 steps), 0.0116 G0 at ss_cold (code 10, 0.35 steps) and 0.0140 G0 at ff_hot
(code 48, 0.94 steps): the row is met at the three corners. The change is not merged in this round: it moves
every code and adds about 60 % more gate area on o1 (the fingers' gates), so the loop, settling, offset and
wake rows must all be rerun with it, and the plots and the datasheet with them.

### gr_step, attempt 3: a wider bottom bank, merged (make sweep-k on a copy with the change, 2026-12-25 13:56 to 14:36 UTC; signoff sim on this tree, 15:21 onwards)
Attempt 2 met the row but added about 60 % gate area on o1 and grew the drawn core from 11071 to 15303 um2
(signoff run signoff/pfa_core.toml on that copy, 10:33 UTC). Attempt 3 keeps the 0.15u/5u trim fingers and
makes the finger they add to a smaller share of the bank instead: the triode bottom of the first divider is
24 fingers in three units (1.2u/5u, ng = 8) in place of 14 in two, its top device is scaled with it (2u to
3.4u, so k1 is unchanged) and the bank's PD switch is 5u wide. On a copy with this change the full searches
on its extraction gave codes 28 / 10 / 51 at tt / ss_cold / ff_hot, step_max_g0 0.01205 / 0.01098 / 0.0130
G0 (met) and margin excess 0.907 / 0.566 / 0.0193 steps (met; thin at ff_hot, where the five highest codes
latch); dc_gain over the nine points 76.13 / 77.08 / 74.92 dB least (14:16 to 14:42 UTC). The drawn core is
11320 um2, 2 % over the one before, with DRC, LVS and hold settling passed (signoff run
signoff/pfa_core.toml, 15:21 to 15:25 UTC on this tree: hold 2.33e-05 to 0.00105 % of 0.8 V). Merged with
its codes; every row is rerun on it in the CI run the README names.

### The first divider's cut-off on pdab is seen by dc_gain (signoff sim dc_gain --corner tt on a patched copy, 2026-12-25 15:21 to 15:30 UTC)
The slip that power-down cannot show (above) turns the divider's supply off while the IP runs: the top
device carries nothing, n1 falls to the bank's source and the k-network no longer follows o1, so the boost
goes. dc_gain at tt falls from 76.13 to 69.18 dB least (85 C, 1.08 V; at 27 C, 1.2 V from 87.72 to 75.97 dB;
the figures without the fault from the copy's runs of 14:16 to 14:21 UTC): the row fails. A second fault entry with the same patch is judged by dc_gain; the entry
judged by pd_current stays in as a listed miss.

### The noise bench's track operating point fails on the schematic at tt (signoff sim noise --schematic, 2026-12-25 15:55 UTC)
With the 24-finger first divider and pfa_stage as a schematic, the noise bench at tt finds the hold
configuration's operating point (source stepping, then the transient op) but not the track one: source
stepping fails and the transient op stops on "timestep too small", so the schematic column has no tt
figure (ss_cold 196.06, ff_hot 225.81 uVrms; the same again on 1adbe5a, signoff sim noise --schematic, 18:54 UTC). The same bench on the extracted core, which the row judges,
converges at tt (197.49 uVrms, signoff sim noise --corner tt, 15:56 UTC). Tried by hand on that run's deck:
100 source steps (the hold operating point then fails as well), a transient op of 10 ps steps over 50 ns
(.optran), and gmin stepping for the track analysis alone; none converges. Not mended: the sign-off
configuration is not affected.

### The model's step runs stopped at ss_cold on the bench's ibias node (CI run on a clean clone of 6c2c09c, 2026-12-25 16:15 UTC)
With the 24-finger first divider the model bench's small-step run at ss_cold stopped on "timestep too
small" at t = 0 on ibp, the bench's ibias node between 2 kOhm and a zero-volt source, with no capacitance;
the 1 ps retry stopped there too, so model_agreement and model_sndr had no ss_cold figure and the spec
check failed. Tried by hand on that deck: the trapezoidal method and more iterations a time point stop the
same way; a 1 TOhm shunt from every node (rshunt, 0.6 pA a node) or gmin 1e-11 run through. The step runs
now try a third time with the shunt (scripts/model_params.py); at ss_cold both steps take it, and the row
gives 0.00862 % (signoff sim model sndr --corner ss_cold, 16:57 to 16:59 UTC).

### The model's SNDR at ss_cold is 40.8 dB (signoff run signoff/croft_hold.toml, sndr bench, 2026-12-25 12:03 to 13:01 UTC)
At ss_cold the model's third harmonic near Nyquist is -40.8 dBc against -62.9 dBc at tt and -76.7 dBc at
ff_hot. Its cause in the model is the input switch: the block run gives 914 ohm at 0.6 V and about 300 ohm
at 0.4 and 0.8 V (a fit of 913.7 + 154.6 u - 15180 u^2 ohm), so with the 500 ohm source the bottom plate's
time constant moves from 2.8 to 1.6 ns over the swing, and at 4.9 MHz its lag moves with the level. At tt
the model's linearity is within 2 dB of the transistors' on the same 64-sample record (62.9 against 61.1
dB); no transistor record was run at ss_cold. The stretch row stays missed; a transmission gate whose
resistance is flat over the swing (wider PMOS, or a bootstrapped NMOS switch) is the fix to try.

### CI took 66 minutes against the issue's 30 (CI run on a clean clone of 1adbe5a, 2026-12-25 18:02:57 to 19:08:54 UTC)
The croft_hold spec check took 1398 s, its faults check 2236 s, and pfa_core about 4 minutes. The faults
check is one fault long: pd_divider_pdab_run reruns dc_gain at all 27 points (18:27 to 19:05 UTC), and
a dc_gain point spends nearly all of its time in 28 transient operating points of 1000 steps each (84 s
a point with one thread, by hand on the run's ff_hot, 85 C, 1.08 V deck; signoff runs ngspice with one
thread). Eight ngspice runs at once slow each other far more than eight plain CPU loops do: the same deck
took 110 to 230 s with seven others beside it, where a Python loop of 1.7 s alone took 1.7 to 2.4 s with
seven others (by hand, between 21:08 and 21:17 UTC). So each run's own work, not how many run at once, sets CI's length. Fix: dc_gain and sweep-k take their transient operating points in 10 ns steps (1 us, as
before): 19 s a point. Checked by hand on the decks of that CI run: dc_gain at all 27 points, and at the
27 points of the pd_divider_pdab_run fault, prints the same least gain and neighbour count to the printed
digit; the 56 sweep-k decks of tt and ff_hot print the same gains to five digits (two differ in the sixth).
The same step was tried on the single-operating-point benches and kept out: the pd bench's transient op
fails at ff_hot (1.32 V, 85 C) in 10 ns steps, and those benches gain a few seconds at most.
With that change CI took 35 minutes (CI run on a clean clone of 349a030, 2026-12-25 19:48:50 to 20:24:05
UTC: spec check 1215 s, faults 570 s, every figure of both configurations equal to the run on 1adbe5a).
The spec check then ended on the sndr bench at tt (20:00 to 20:10 UTC), whose 64-sample transistor
record ran in 0.25 ns steps; in 0.5 ns steps that record gives 61.05 dB against 61.04 dB (by hand on
that run's deck, 335 s alone), and the bench now takes those. The wake bench in 2 ns steps was tried and
kept out: wake_ns stays 594.6 ns at tt, but the held value moves by 20 uV (400.00 to 399.98 mV), a
twentieth of the band the row judges. The faults check stays about nine minutes: signoff runs the
dc_gain fault's 27 points two at a time, and a coarser operating-point step (50 ns) saves only 10 to 15 %
a point.
The sndr bench in 0.5 ns steps brought CI to 31.8 minutes (CI run on a clean clone of 3753482, 20:36:06 to
21:07:52 UTC: spec check 1049 s, ending on the sndr bench at tt, 20:46 to 20:55 UTC; faults 561 s; the
same figures). The drawn core's sign-off run then went beside the whole circuit's in `make test`, since
the faults check keeps only two simulations going: CI took 29.8 minutes (CI run on a clean clone of
49e6532, 21:17:23 to 21:47:13 UTC: pfa_core ended within the first minutes with its spec check at 362 s,
the whole circuit's spec check 1133 s and faults 568 s; the same figures again).

## Gate-boosted input switches (this round)

### The transistor record at ss_cold gave 37.3 dB on the plain transmission gates (signoff sim sndr --corner ss_cold, 2026-12-26 00:01 to 00:07 UTC, the switches of 4791b05)
The first 64-sample noiseless record at ss_cold gave an SNDR of 37.28 dB, with the third harmonic at
-37.81 dBc and the fifth at -47.07 dBc. The model on the same record gave 40.87 dB. Cause: the input
transmission gates read 914 ohm at mid-rail against about 300 ohm at the ends of the swing, so the bottom
plate's time constant moves with the level (Croft-Hold architecture, "Sampling switches"). Fix: the
boosted switch below.

### tran_sndr, attempt 1: the input NMOS boosted to its source plus the supply, met (signoff run signoff/croft_hold.toml on this tree, 2026-12-26 00:37 to 01:05 UTC; signoff sim sndr at tt and ss_cold, 00:25 to 01:02 UTC)
Each input gate stays a transmission gate. Its NMOS (8u/0.13u) has its gate boosted by a 0.5 pF cap_cmim
that is charged to vdd while the switch is off. A small PMOS (2u/0.13u) stays on p1db. When p1d rises the
gate goes to vdd first, through the capacitor's top-plate switch XB5. bst rises 3.4 to 9.2 ns later
(ff_hot to ss_cold, an rhigh-cmim delay), and then the capacitor's bottom plate goes to the input. When p1e
falls the bottom plate returns to vss, so the gate drops to about vdd. When p1d falls the gate goes to vss.
- Ron is 93 to 141 ohm over 0.4 to 0.8 V, and its even part dR is 0.69 / 1.13 / 2.44 ohm at ff_hot / tt /
  ss_cold (boost bench).
- The record gives 90.68 dB at tt and 84.01 dB at ss_cold, where the model on the same record gives 88.62 dB.
- Step check, once, at ss_cold, on copies of the sndr bench's deck run by hand side by side from 00:40 to
  00:55 UTC. In 0.25 ns steps the record gives 85.39 dB against 84.01 dB in 0.5 ns steps, so the 0.5 ns
  step reads 1.4 dB low at this level.
- That check ran near 84 dB, not the plan's 72 dB, because no record of this design lands there. A floor
  at 84 dB would move a 72 dB figure by about 0.3 dB.
- Single-thread time at ss_cold: 500 s of CPU in 0.5 ns steps (807 s wall with the sign-off run beside
  it), and 571 s in 0.25 ns steps. The budget is 600 s.
- The lead-in is 7 periods. The first record fall at 750 ns comes after the release plus the wake row's
  worst figure.

### switch_stress: four attempts at the 1.32 V rule (scratch decks and signoff sim of benches/blocks/flip_boost.sp, 2026-12-25 23:45 to 2026-12-26 00:20 UTC; the sign-off run of 00:37 UTC)
1. Gate to vss in one step when p1d falls. The capacitor's top plate was still at the input plus vdd
   while the gate fell, which put 1.60 V across XB3 and XB5 at ff_hot (ideal phases).
2. The bottom plate to vss from p1e's fall first, so that the gate follows to vdd, then the gate to vss
   at p1d. With a fast bottom plate the gate lagged it, putting 1.55 V gate-to-bottom on XBQX. A slow
   bottom plate was still at the input when p1d fell at ss_cold, putting 1.495 V on XBG1.
3. A fast bottom plate and a 4 um XB5. The NAND got p1e at its foot, so its inner node floats high and not
   below vss. The delay's slow node was buffered. This left 1.498 V at ff_hot on the delay's inner node,
   and 1.407 V once the delay became an rhigh-cmim RC.
4. q pulled down slowly (XBQ1 0.3u/1.5u), so the gate's rise at track start no longer pulls the bottom
   plate below vss. The bottom plate's pull-down is 1.5 um, and k is held at vdd by a 2 um PMOS in track.
   This gave 1.3895 V at ff_hot, 1.2846 V at tt and 1.2548 V at ss_cold (sign-off run).
What remains at ff_hot:
- p1d overshoots the supply by 69 mV just before it falls. phase_gen's nor2_2 driver lost its old load,
  the NMOS switch gates. A nor2_1 driver made it 1.416 V, by hand.
- XBQXP has 1.384 V gate-to-bottom as the bottom plate falls.
- The delay inverter's output reaches 1.378 V.
The row stays pending with its best figure.

### Operating points at ss_cold failed with the boosted switches (signoff sim of the boost bench before 00:20 UTC; the sndr bench's model_phase run, 2026-12-26 00:28 UTC)
With phase_gen beside the new flip_array and 500 ohm sources, Newton, gmin and source stepping and then
the transient op all failed at ss_cold, with every node of phase_gen at NaN. By hand on the boost deck,
1 ohm sources, removing rshunt, or the transient op alone (optran) each converged. Fix: `optran 0 0 0
1n 1u 0` in flip_boost.sp and phase_tran.sp. phase_tran at ss_cold with it: clk to p2 2.395 ns, p1d to p2
gap 0.989 ns (signoff sim benches/crossings.toml phase_tran --schematic, 00:35 UTC).

### The model's step runs stopped at ff_hot (signoff run on this tree, model bench, 2026-12-26 00:51 UTC)
All three tries (10 ps, 1 ps, the 1 TOhm shunt) stopped at the first time point on the bench's ibias
mirror (ibr, ibm), so model_agreement and model_sndr had no ff_hot figure. By hand on the shunt deck,
gmin 1e-11 stopped the same way (01:06 UTC). rshunt 1e10, or rshunt 1e12 with reltol 1e-4, ran through. A fourth try
with the shunt and reltol 1e-4 now follows. At ff_hot both steps take it, and model_agreement is
0.00090 % (signoff sim model --corner ff_hot, 01:07 to 01:14 UTC).

### The power-down current rose by 87 nA (signoff run on this tree, pd bench, ff_hot)
pd_current is 0.483 uA against 0.396 uA before. flip_array draws 81 nA from vdd in power-down, against
1.8 nA for the plain gates (an .op of the block alone at ff_hot, by hand). The leak comes from
minimum-length devices with the full supply across them: XB5 and XBGK, and the delay chain.
- With L = 0.2 um on XB5, XBGK and the delay inverters it was 46 nA, by hand. Not merged: XB5's length
  slows the gate's follow at the de-boost, which the stress row is tight on.
- The row holds (1 uA). The analog share of the plan is missed: 0.272 uA against its 0.2 uA target.

### The input common mode 0.1 V off vcm moves the output common mode up to 41 mV (make icm, 2026-12-26 01:07 to 01:14 UTC; review finding T1)
The held value stays within 0.0092 % of 0.8 V at every corner. The output common mode 45 ns into hold
ends 17.1 / 10.9 mV (tt), 41.1 / 13.2 mV (ss_cold) and 9.95 / 11.9 mV (ff_hot) off vcm for an input common
mode 0.1 V above / below vcm. At vcm it is 1.3 mV at tt and 3.1 mV at ss_cold (signoff sim transfer on
the switches of 4791b05, 2026-12-26, before 00:30 UTC).
Cause: in hold the flipped capacitors carry the input's common-mode shift to the first stage's inputs,
and the switched-capacitor loop's gain (about 25 dB) leaves part of it at the output. The datasheet's pin
table states the measured range. More common-mode loop gain is not built (pending list).

### CI took 33.1 minutes with the switches' bench and the second transistor record (CI run on a clean clone of 72210ea, 2026-12-26 01:41:06 to 02:14:14 UTC)
The croft_hold spec check took 1349 s against 1133 s on 49e6532, its faults check 554 s, and pfa_core's
spec check 348 s beside them. The additions are the boost bench at three corners (54 s of CPU at ss_cold,
by hand) and the noiseless record at ss_cold (500 s of CPU in 0.5 ns steps, by hand). Every binding row
holds at every corner. croft_hold ended SIGNOFF OPEN, its open items only the pending list's
switch_stress and the listed fault miss, and pfa_core ended SIGNOFF PASS.
wake_up is now 594.6 ns at every corner, where it was 694.6 ns at ss_cold before. We did not look into
the cause.
The CI run on a clean clone of 9d8a3e0 (02:19:54 to 02:53:21 UTC, 33.5 minutes; that commit adds only
comments and documents to 72210ea) gave every figure of both configurations equal (values.csv compared
with diff).

### dc_gain on the schematic core stopped at two points (signoff sim dc_gain --schematic, 2026-12-26 01:07 to 01:31 UTC)
With pfa_stage as a schematic, the transient operating point (1 us in 10 ns steps since 349a030) stopped
on "timestep too small" at ff_hot, -20 C, 1.2 V and at ff_hot, 27 C, 1.08 V. The other 25 points
converged, and the least gain there was 74.92 dB (ff_hot, 85 C, 1.08 V). The row judges the extracted core, where all 27
points converge (the CI run above), and the dc_gain bench has no flip_array in it, so the new switches
do not bear on this. Not mended: the datasheet leaves the schematic cells of dc_gain and code_neighbours
empty, and names the two points.

## Sampled noise (this round)

Scratch runs below are `signoff sim signoff/croft_hold.toml` (noise and loop at ff_hot, noise at tt, hold
at ss_cold, power at ff_hot) on copies of b7aaed6 with only the blocks named changed, on the extracted
core unless "schematic core" is said; "crossing" is the last time the hold's error is above 0.05 % of
0.8 V at ss_cold, read from the hold bench's raw file (45 ns is the row; the plan asks for 35 ns).

### The noise bench's contributors: the output stage held 63 % (signoff sim noise --corner tt, b7aaed6 with the contributors of 5e585c8, 2026-12-26 04:13 UTC)
In hold (141.0 uVrms) cs_stage gave 63.2 % of the output noise power: its PMOS pair 31.9 %, the two
zero resistors Rz 17.7 % (ngspice's rppd body noise), its NMOS loads 13.4 %. pfa_stage gave 30.3 %: the
PMOS loads 12.9 %, M1 10.5 %. flip_array gave 6.6 %, mostly the flip switches. Track (125.8 uVrms) was
alike. The noise was flat at about 9 nV/rtHz from 1 MHz to 100 MHz and fell above 150 MHz, well past the
loop's 35 MHz crossover: past the crossover Cc ties o1 to the output, the output stage works as a diode,
and its noise integrates to about kT/C of the output node, whatever gm2 is. The zero resistor's part
goes as Rz * gm2 times the same kT/C.

### sampled_noise, attempt 1: the output stage scaled, with a capacitor between the outputs (scratch runs, 2026-12-26 04:16 to 04:26 UTC)
- cs_stage scaled by 2 (both PMOS, the loads, the cascodes, Rz / 2), nothing else: 200.7 / 197.0 / 228.3
  uVrms at tt / ss_cold / ff_hot against 199.6 / 199.9 / 227.0. The margins rose (track 64.6 deg at
  ff_hot), the noise did not: the output stage's noise is set by its node capacitance, not by gm2.
- Then a cap_cmim pair between the outputs (Cd; differential only, so the common-mode loop does not see
  it), with the stage scaled by k to hold the second pole: 48 points, k 1.5 / 2 / 2.5, Cd 0 to 3 pF, Rz's
  length 2.5 to 6.5 um. The noise followed Cd and hardly k (Cd 2 pF: 157.2 / 157.3 / 157.3 uVrms at tt for
  k 1.5 / 2 / 2.5 with the shortest Rz); k and Rz set the track loop's margin at ff_hot. Best with the
  track margin at ff_hot above 58.5 deg: k 2.5, Cd 2 pF, 162.1 uVrms at tt and 194.1 at ff_hot (track
  59.3 deg), with 2.74 mW at ff_hot. Still the first stage's part (74 uVrms in hold at tt with Cd 2 pF) was
  as large as all the output stage's.

### sampled_noise, attempt 2: Cc raised with the first stage as it is, merged (scratch runs, 2026-12-26 04:25 to 04:47 UTC; signoff sim on 2b8108d's parts, 04:56 to 05:00 UTC)
The first stage's part goes as kT/Cc. With gm1 unchanged a larger Cc lowers the crossover:
- Cc 7 to 10 pF with Cd 3 to 6 pF and k 1.8 or 2 (six points with the hold run): 116.3 to 135.6 uVrms at
  tt, 146.3 to 166.2 at ff_hot, but the hold crossed 0.05 % at 43 to 75 ns at ss_cold, and five of the six
  missed the row at 45 ns (0.104 to 1.31 %).
- Cc 4.6 to 5.8 pF, Cd 3 to 4.5 pF, Rz 4 to 5.5 um long, k 1.8 (20 points): the crossing moved between 27 and
  42 ns, not monotonically with any one size.
Merged: k 1.8 (432 um PMOS, 54 load units, 0.47 to 0.53 mA a side), Cd 3.5 pF, Cc 5.5 pF, Rz 354 ohm
(3.6/4.65 um; 343 ohm left the track margin at ff_hot at 59.02 deg, under the 59.09 of the CI run on b7aaed6). On this
tree: 139.82 / 171.73 uVrms at tt / ff_hot (133.63 at ss_cold in the CI run), crossing 34.3 ns, phase margins at ff_hot 68.7 (hold), 59.5
(track), 66.1 (common mode) deg. The sign-off run's figures are in the results table.

### sampled_noise, attempt 3: the first stage's current raised 1.5 times, not merged (scratch runs on the schematic core, 2026-12-26 04:48 to 04:52 UTC)
The tail from 20 to 30 units, with M1's cascodes, M2's tail, the PMOS loads and their CMFB units 1.5
times wider. M1 kept its gate area, since beta is at 0.8 (review finding E3), and M2 its width (its gate
pole). On the schematic core, against the merged design on the same core (139.2 / 171.3 uVrms at tt /
ff_hot, crossing 33.8 ns): 144.4 / 179.1 uVrms with Cc 5.5 pF, and 137.4 / 170.3 with Cc 7.1 pF, which
crossed at 37.4 ns. The output common mode sat 45 to 79 mV off vcm in hold at ss_cold. Cause: M1 already
runs near weak inversion (gm/ID about 17 /V), so 1.5 times the current gives about 1.3 times gm1, while
the loads' gm grows 1.5 times, so the loads' share grows. Not merged.
The tail alone raised (26 and 30 units, nothing else; schematic core, Cc 5.5 pF, 2026-12-26 05:20 to
05:23 UTC), to win back the slew rate: 139.7 / 169.0 and 140.6 / 168.8 uVrms at tt / ff_hot, slewing 5.75
and 5.0 ns, but the output common mode 34 and 55 mV off vcm in hold at ss_cold and the track margin at
ff_hot 57.2 and 55.8 deg: the loads' current comes through the CMFB's ctl units, which run out of range.
Not merged.

### The slewing budget: Cc 5.5 pF kept (scratch runs, 2026-12-26 05:04 to 05:20 UTC; the hold's slewing print of 828908e)
The merged design slews for 8.0 ns at ss_cold against the plan's 4 ns (3.5 ns on b7aaed6): the slope
holds at the first stage's current over Cc, 26.7 V/us, where cs_stage's sink would allow more. With Cc
back at 4.1 pF the slewing fell to 3.5 to 6.75 ns, but the output common mode ended 7 to 20 mV (k 1.8, Cd
1.5 to 3 pF) and 22 to 24 mV (k 2.4, Cd 2 to 3 pF) off vcm 45 ns into hold at ss_cold, against the own
cm_loop row's 10 mV, and the noise rose to 153 to 177 uVrms at tt. Kept: Cc 5.5 pF, with the slewing
budget missed and written in the review table (E3). The hold still crosses 0.05 % at 34.3 ns at ss_cold.

### Where the noise row stands after three attempts
At ff_hot the estimate is 171.7 uVrms: 2kT/Cs 70.3, track 99.0, hold 121.3 uVrms. pfa_stage now gives 55 %
of each phase (90 uVrms in hold), cs_stage 30 to 40 %, flip_array 15 % in hold, most of it the reset
PMOS's leakage noise and the flip switches. 120 uVrms needs the amplifier's part to fall from 156.5 to
about 97 uVrms, 2.6 times less power. The output stage's part goes as kT over its output capacitance at a
fixed second pole, so halving it again means twice Cd and twice gm2: another 1 mA, over the power row.
The first stage's part goes as kT/(beta * Cc) at a fixed crossover, so Cc must grow with gm1; at M1's
current density gm1 grows only with M1's gate area, which lowers beta below 0.8, and a larger Cc also
needs more sink current in cs_stage to slew. The row stays pending with its best figure.

### Crossing corners again on the resized output stage (make crossings on 828908e, 2026-12-26 05:23 to 05:43 UTC; loop at ff_hot_lv by hand, 05:49 UTC)
The block benches at the four crossings stayed within their budgets: Ron at most 917 / 458 ohm (flip /
reset, ss with bcs passives), every bias within 1 % in at most 137 ns (ss with bcs passives), clk to p2
at most 2.30 ns. The k-network bench still finds no 3 dB point (its gain rises with frequency, as before).
Hold and loop: at ss_cold_hv 0.0015 % at 45 ns, cm_err 6.26 mV, margins 76.8 / 74.0 / 69.5 deg (hold /
track / common mode); at ff_hot_lv 0.0063 %, cm_err 11.71 mV against the own row's 10 (11.88 mV before:
pending list, crossing_cm_loop), margins 68.1 / 60.5 / 66.3 deg. The make target stopped at that missed
row and never ran the loop bench at ff_hot_lv. Fix: it now runs every bench and fails at the end if any
run failed.

### dc_gain stopped at one of 27 points on the resized output stage (signoff sim dc_gain at the nine points of three corners, 828908e, 2026-12-26 05:46 to 05:53 UTC)
At tt, -20 C, 1.32 V the transient operating point of code 27 (the chosen code's lower neighbour) at
-0.2 V output stopped on "timestep too small" at node ibr, and the retry with gmin stepping failed too;
an ngspice error voids the run, so the row had no figure there. The same point in 5 ns steps, in 20 ns
steps over 2 us, or with reltol 1e-4 converged, each by hand on that run's deck (99.79 dB). Over the 27
points on scratch copies of this tree (05:57 to 06:02 UTC): 5 ns steps over 1 us converged at all 27
(least gain 74.91 dB, ff_hot, 85 C, 1.08 V), 20 ns steps over 2 us stopped at ss_cold, -20 C, 1.2 V. Fix:
the dc_gain bench takes its operating points in 5 ns steps. The trim search keeps 10 ns steps; its
decks run a point that stops once more with other steps.

### pytest failed on a clean clone: the noise cases' raw files were never committed (CI run on a clean clone of cbf43cd, 2026-12-26 06:07 to 06:14 UTC)
Seven tests of the contributors' script failed with "raw file ... is missing". The generated run folders
under tests/cases/ hold raw files, and .gitignore keeps every *.raw out except those directly in
tests/cases/, so the working tree passed and the clone did not. Fix: .gitignore lets tests/cases/*/*.raw
in, and the files are committed.

### The planted fault rz_shorted no longer applied (CI run on a clean clone of 523f197, 2026-12-26 06:14:39 to 06:54:10 UTC)
The faults check stopped with "1 out of 1 hunk FAILED": the patch was written against the old compensation
lines. Fix: the patch remade against the resized cs_stage, doing the same (Cc straight to o1, Rz and its
wire loads gone). On a patched copy (signoff sim loop at the three corners, 06:56 UTC) phase_margin reads
54.17 / 51.66 / 54.64 deg and track_phase_margin 46.0 / 46.3 / 43.7 deg at tt / ss_cold / ff_hot, both
under 55, so the fault is caught. The rest of that run: croft_hold's spec check ended open with
switch_stress alone (pending), its other faults as before, and pfa_core ended SIGNOFF PASS.

### The resize in the sign-off run (CI run on a clean clone of 523f197, 2026-12-26 06:14:39 to 06:54:10 UTC; the same design as 7112b82)
Every binding row met at every corner; the figures, tt / ss_cold / ff_hot:
- dc_gain least 76.12 / 77.08 / 74.91 dB, no neighbour latching; trim_margin 0.96 / 0.57 / 0.26 steps
  (0.019 at ff_hot before);
- hold_settling 2.3e-4 / 7.1e-4 / 3.3e-3 % (2.9e-5 / 8.3e-4 / 8.8e-5 before): the hold now rings once near
  28 ns; crossing 31.2 / 34.3 / 32.3 ns, slewing 6.75 / 8.0 / 5.5 ns;
- phase margins: hold 71.8 / 72.5 / 68.7, track 65.6 / 70.5 / 59.5 (59.09 at ff_hot before), common mode
  68.2 / 70.0 / 66.1 deg (57.22 at ff_hot before);
- active power 1.745 mW at tt (1.210 before), pd_current 0.553 uA at ff_hot (0.483 before: the wider
  cs_stage leaks more, so the analog share of the plan's power-down target is missed by more);
- wake_up 594.6 / 664.6 / 594.6 ns: at ss_cold the case whose outputs start at 0 V gets its first good
  hold one period later than before;
- model_agreement 0.0016 / 0.0045 / 0.0094 % against 0.01 (0.00096 / 0.0035 / 0.0009 before): at ff_hot
  the model's two poles and slew limit follow the ringing hold less well, and this is now the thinnest
  margin of the binding rows;
- tran_sndr 94.97 / 80.83 dB (90.68 / 84.01 before), the third harmonic at ss_cold -82.0 dBc;
- offset sigma 0.099 mV, sample accuracy 0.0023 %, cm_loop 1.25 / 2.05 / 3.06 mV.
The stretch rows: sampled_noise 139.82 / 133.63 / 171.73 uVrms, model_sndr 66.19 / 66.57 / 64.40 dB (met
at tt and ss_cold). The faults check stopped on rz_shorted's patch (entry above). pfa_stage keeps its
sizes (attempt 3 was not merged), so layout/pfa_stage.py draws the same core and its extraction stands;
pfa_core ended SIGNOFF PASS in the same run.

### Mismatch: 4 of 30 seeds leave the output common mode over 10 mV off vcm (make mc's runs on 7112b82, 2026-12-26 06:57 to 07:26 UTC)
The hold bench at 30 fixed seeds at tt: settling error at most 0.00077 % at 45 ns, but the output common
mode at the end of the stretched hold is 1.15 to 14.81 mV off vcm (sigma 3.63 mV), over the own cm_loop
row's 10 mV for 4 seeds (13.34 mV at worst on 6c2c09c's design). The row is judged at the nominal die
(1.25 mV at tt). Not looked into in this round, and not mended; the crossing entry above names one way
the same row is missed (ctl against vbref), which was not checked on these seeds.

### CI took 36.5 minutes with the resized output stage (CI run on a clean clone of 4a127b0, 2026-12-26 07:55:53 to 08:32:22 UTC, alone on the machine)
croft_hold's spec check took 1380 s (1349 s on 72210ea), its faults check 724 s, and pfa_core's spec check
370 s beside them; 33.1 to 34.6 minutes before. rc 0: croft_hold ended SIGNOFF OPEN with only the pending
switch_stress and the listed fault miss open, pfa_core SIGNOFF PASS, and croft_hold's values.csv equals
that of the run on 7112b82 (compared with diff). The commits after 4a127b0 change only these notes.

## Drawn output stage and sampling array (this round)

### cs_stage drawn: three first-cut faults (signoff run signoff/cs_core.toml on the working tree, 2026-12-26 09:20 to 09:38 UTC)
- DRC V2.b, 3 errors: Metal2 straps of one net from the rows above and below landed 0.26 um apart, each with
  its own Via2. Fix: one via and a Metal2 bridge between the two straps.
- LVS, the bias PMOS well on a net of its own: the Metal1 from the well's tie ring to the vdd column stopped
  short of the ring. Fix: the Metal1 reaches the ring.
- LVS, XK 36 um a side against the schematic's 72 um: the cascode units were drawn with two fingers instead of
  four. Fix: four-finger units (9 a side).
With these mended, cs_core ended SIGNOFF PASS: phase margin 71.77 / 72.56 / 68.65 deg at tt / ss_cold /
ff_hot with cs_stage extracted (72.75 / 73.69 / 69.54 with every block a schematic; 71.95 / 72.74 / 68.79
with pfa_stage extracted and cs_stage a schematic without wire loads), 128.6 x 192.1 um (24708 um2, 0.04
mm2 allowed), 1221 fF of wiring. The loop bench took 16 / 30 / 16 s of CPU a corner (budget 120 s).
The p/n pairs' wiring (layout/pair_caps.py on the extraction): o1 0.69 %, vout 0.67 %, z 0.00 %, the
cascode nodes nlp/nln 3.44 % apart.

### The planted fault rz_shorted would not reach the drawn stage (reading of the patch, 2026-12-26 09:35 UTC)
With cs_stage simulated from its extraction, a patch of the schematic alone changes nothing that the rows
simulate, and the old patch no longer applied (it removed the wire loads XW5/XW6, which the drawn stage has
lost). Fix: the patch shorts Rz in both the schematic and layout/cs_stage.py (the resistor's two pins joined
on Metal1, no resistor), with `build = "make extract"`. On a patched copy (signoff sim loop at tt and
ff_hot, 2026-12-26 09:38 UTC) phase_margin read 54.24 / 54.69 deg and track_phase_margin 46.12 / 43.79 deg,
under 55: caught.

### flip_array drawn: first-cut faults (the helper's signoff runs of signoff/flip_core.toml, 2026-12-26 before 09:56 UTC)
- LVS, bpn, gn and vinn open, and DRC V3.c1, 3 errors: the n side's Metal4 links landed on lanes that the p
  side's twins held. Fix: a twin pair shares a lane only where the p net stays left of the axis and the n
  net right of it; otherwise each takes a lane of its own.
- The bottom plates' wiring 12.5 % apart (bpp against bpn, layout/pair_caps.py). Fix: each bottom-plate net
  on Metal4 columns of its own, and the array channel's lanes in a fixed order, vss between bpp and bpn:
  0.8 % apart.
With these mended, flip_core ended SIGNOFF PASS (hold 0.000213 / 0.000668 / 0.00389 % at tt / ss_cold /
ff_hot with the array extracted, 0.000186 / 0.000454 / 0.00301 % with it a schematic), 124.6 x 181.2 um
(22582 um2), 629.9 fF of wiring. Left as found: vinp/vinn 7.2 % apart (the input lines, before the
switches), and gp/gn carries 14.3 fF of wiring against the 3 fF the boost's schematic load had assumed;
the boost bench was not run on the extracted array.

### The held value 0.15 % low: the reset switches' finger metal in parallel with Cs (signoff sim transfer --corner tt on f03a362 with its extraction, 2026-12-26 10:14 to 10:17 UTC)
sample_accuracy read 0.153 % of 0.8 V (limit 0.05) with flip_array extracted. The extraction couples xp to
voutp (and xn to voutn) by 6.3 fF, nearly all the Metal1 of the reset switches' interleaved source and
drain fingers. In hold that capacitance lies beside Cs in the feedback path but held no charge in track
(the switch shorted it), so the held value is Cs / (Cs + 6.3 fF), 0.31 % of itself low. Fix: a drawn copy
of each reset switch, gate tied off, from xp to voutn (and xn to voutp), beside the real ones: it couples
6.15 fF the other way, and in the differential mode the two cancel. sample_accuracy 0.0019 % (signoff sim
transfer --corner tt on the working tree, 10:10 to 10:13 UTC); flip_core SIGNOFF PASS with the copies
(signoff run, 10:04 to 10:08 UTC): hold 5.36e-5 / 0.000506 / 0.00464 %, 22657 um2.

### cm_loop 16.2 mV at ss_cold with the three blocks drawn (signoff sim hold --corner ss_cold on the working tree, 2026-12-26 10:05 to 10:07 UTC)
With cs_stage a schematic the row read 1.55 mV at ss_cold; with cs_stage (and then flip_array) extracted,
16.9 and 16.2 mV. A trace of the same deck (10:08 to 10:10 UTC): cs_stage is off through the wake's
preset, the first stage's outputs sit split (0.5 and 1.05 V), and the weak preset ties do not hold the
outputs at vcm at ss_cold (output CM 0.50 to 0.69 V). When pre falls the output stage turns on against
that split, the output CM overshoots to 0.75 V and then to 0.29 V, ctl follows it down to 0.28 V, and the output CM
stays near 0.33 V through the first hold. The SC CMFB then removes
a third of the CM error each cycle (Cr 0.1 pF against Csense 0.2 pF), and 6.5 cycles remain before the
stretched hold. Tried on that deck, changing one part each (10:10 to 10:23 UTC, ss_cold, cm_err_mv):
- Cr 0.2 pF: 5.37. Cr 0.3 pF: 3.66. Cr 0.4 pF: 0.55.
- preset ties 4 times wider (8u / 16u): 7.11; with Cr 0.2 pF as well: 7.30. The excursion's path is
  sensitive, and wider ties did not shorten it.
- Cr 0.4 pF with ctl's capacitor Ct 0.6 pF: 0.94; with Ct 0.8 pF: 4.55.
A wider Cr also lies in parallel with Csense in track and raises the track CM loop's gain: its phase margin
at ff_hot (the loop bench's common-mode injection with the track switches set, by hand) read 60.3 / 57.8 /
55.7 / 54.0 deg at Cr 0.1 / 0.2 / 0.3 / 0.4 pF, 55.6 deg with Ct 0.6 pF and 56.9 deg with Ct 0.8 pF. No row
judges the track CM loop; 55 deg is the floor the other loops keep. Fix: Cr 0.4 pF and Ct 0.6 pF. On the
working tree with all three blocks extracted (signoff sim hold and loop at the three corners, 10:19 to
10:24 UTC): cm_loop 0.83 / 0.94 / 2.11 mV, hold 3.15e-5 / 0.000804 / 0.00448 %, phase_margin 71.83 /
71.69 / 68.94 deg, track_phase_margin 65.57 / 69.44 / 59.28 deg, cm_phase_margin 69.19 / 70.59 / 67.42 deg.

### wake_up 964.6 ns and tran_sndr 35.1 dB at ss_cold: the output common mode stuck near 0.3 V after the preset (CI run on a clean clone of 38daf8b, 2026-12-26 10:24:52 to 11:26:05 UTC)
With the three blocks extracted, the first hold that settles after the release of power-down came at
964.6 ns at ss_cold (594.6 ns at tt and ff_hot; limit 1000 ns), and the transistor record's first sample
(750 ns, after its 7-period lead-in) was 46 mV off, the rest within 12.6 mV of a smooth phase error:
tran_sndr 35.14 dB against 70. The record's trace: the output CM sits at 0.30 to 0.33 V from 530 to
740 ns, with the held differential output near zero. Traces of the hold bench at ss_cold (10:08 to 11:34
UTC) show how it gets there. During the preset cs_stage is off, the first stage's outputs wander (both to
0.06 V, or split 0.2 / 1.0 V) and pull the outputs through Cc, which the 2u / 4u preset ties do not hold at
vcm (0.38 to 0.69 V); when pre falls the output stage turns on from there, the output CM overshoots to
0.95 V, ctl drives the first stage's loads hard, and the output CM falls to 0.3 V. There the top plates
sit at the output in track and lower in hold, the input pair at -20 C is nearly off, and the CM loop has no
gain until the SC refresh has moved ctl over several cycles. Tried on the hold deck at ss_cold (cm_err_mv,
and whether the output CM stuck):
- an equaliser across o1p and o1n while pre (1u / 2u): 19.90, stuck; 10u / 20u: 44.14, stuck (the
  cross-coupled pair holds o1 apart against the small one).
- preset ties 4 times wider (8u / 16u): 2.43, not stuck: the output CM overshoots to 1.08 V and comes back
  without falling under 0.57 V; 8 times (16u / 32u): 3.25, not stuck; 4 times with the 10u / 20u
  equaliser: 2.29, not stuck.
Fix: the preset ties 8u / 16u. On the working tree (signoff sim wake hold at the three corners, 11:27 to
11:38 UTC): wake_up 594.6 ns at every corner, cm_loop 0.82 / 2.43 / 2.11 mV, hold 4.7e-5 / 0.00088 /
0.0045 %.

### model_agreement missed at ff_hot with the blocks extracted: the hold loop is not two-pole there (CI run on a clean clone of 38daf8b, model bench 10:46 to 10:53 UTC; step runs by hand and offline fits, 2026-12-26 11:10 to 11:40 UTC)
Seen: 0.0013 / 0.0062 / 0.0119 % of 0.8 V at tt / ss_cold / ff_hot (0.0094 at ff_hot before cs_stage and
flip_array were drawn). At t* = 33.34 ns the transistors' error was 400 uV and the model's 304.8 uV. The
two-pole fit to the large step (the small step gives beta only) left an rms misfit of 0.055 of the error at
ff_hot (0.017 / 0.012 at tt / ss_cold): the fitted loop undershoots more at 21 ns (-0.97 % of the step
against the block run's -0.93 %) and settles sooner after it (-0.124 % against -0.139 % at 31 ns).
Cause: at ff_hot the large step settles like a loop with a further pole and a zero apart from each other,
as a Miller output stage with a nulling resistor has (the second pole, Rz's zero, Rz's pole with o1); at tt
the zero sits on a pole and the loop is two-pole. The extraction adds no singularity of its own: step runs at
ff_hot on copies of the CI run's netlist with one part of cs_stage's extraction removed at a time (zp/zn to
substrate, the o1-to-vout wiring, the devices' junction areas) gave a two-pole misfit of 0.054 / 0.060 /
0.055, and with cs_stage and flip_array both schematics 0.045. The shape was there before and the margin thin
(0.0094 %); the drawn blocks moved the response enough to miss. Also seen, not the cause: at ff_hot the step
bench's output keeps drifting after the step, linearly, by 5.2e-7 of the step a ns (both step sizes alike;
the hold bench shows no such drift). Taking the settled value as a line through the last 50 ns left the
two-pole figure at 0.0107 % (offline, on the CI run's records). The drift's source was not traced.
Fix: the model's hold loop has a third pole and a zero, a0 beta (1 + s/wz) / ((1 + s/w1)(1 + s/wp2)(1 +
s/wp3)), fitted with wc and wp2 to the same large step (Levenberg-Marquardt from the 12 best points of a
coarse grid, wp2, wp3 and wz between wc and 100 wc). With wz on wp3 it is the old loop (the same hold
record in Icarus at the tt defaults), and with wz on wp2 the old loop with wp3 as its second pole. Fits: rms 0.0017 / 0.0086 / 0.0022 (wz on wp2 at tt; 82 MHz, 206 MHz, zero at 106 MHz at ss_cold;
71 MHz, 1.19 GHz, zero at 269 MHz at ff_hot). model_agreement 0.00151 / 0.00657 / 0.00499 % (signoff sim
model --corner tt,ss_cold,ff_hot, 11:44:19 to 11:53:58 UTC); at t* the model gives 387.9 / -347.5 / 360.1 uV
against the transistors' +-400 uV. What is left is the block run's own distance from the hold bench: the
large step's record, moved by td_p2, reads 387.0 / -344.6 / 352.2 uV at the same t* (offline, on the CI
run's records): a model that followed the block run exactly would be 13 / 55 / 48 uV off.

### dc_gain stopped at one of 27 points with the three blocks extracted: sc_cmfb's refresh plates floated (CI run, ss_cold, 85 C, 1.08 V; scratch decks 2026-12-26 11:20 to 12:31 UTC; signoff sim dc_gain 12:31:49 to 12:34:05 UTC)
Seen: code 9 at -0.1 V stopped on "Transient op failed, timestep too small ... trouble with node ibr" with
every node NaN; the gmin retry and the point's .ac stopped the same way. ibr is only the first node in
ngspice's list, which is why a clamp there, `rshunt=1e12` and 1e9-ohm floating-node ties did not help; the
p2 source's dc value set high did nothing either, as the transient op takes each source's value at t = 0
(the pulse's low level). Each op starts from every node at 0, whatever ran before (repeated ops and ops
after an .ac give the same result), and Newton's method diverges even from a settled op (nodes at -183 V),
so neither continuation from the last level nor a DC sweep of the level is available. On the failing deck
the op ended correctly at 300 to 495 ns and stopped at 500 ns and longer, in a settled circuit; 1, 4 or
6 ns steps, or trapezoidal integration, converged. The only nodes still moving there were sc_cmfb's
refresh-capacitor plates rpa, rna, rpb, rnb (7 uV per 5 ns, at 0.3 V): with p1e, p2 and pre low only off
switches touch them. Cause: the floating plates leave the transient op without a settled state, and the
step at which that ends in NaN moves with the step size and method, so the earlier fixes by step only moved
the stop. Fix: the dc_gain bench holds the plates at their p2 values (rpa, rna at vcm; rpb, rnb at vbref,
buffered) through ideal switches, closed for every .op and .ac and open for the R3 transient, as ctl is
held. (p2 itself held high also converged, but at ss_cold, -20 C, 1.08 V the weak p2 switches had not
charged the plates in 1 us: output CM 13 uV and gain 0.0006 dB off a 3 us op.) 27 points in each of four
settings (5 ns over 1 us, 4 ns over 1 us, 10 ns over 1 us, 20 ns over 2 us): the old bench stopped at 3 of
108 (5 ns: ss_cold, 85 C, 1.08 V; 4 ns: ss_cold, 27 C, 1.32 V; 10 ns: tt, 85 C, 1.2 V), the new one at none.
signoff sim dc_gain at the 27 points: every run ends, least gain 76.179 / 77.111 / 74.996 dB at tt /
ss_cold / ff_hot (all at 85 C, 1.08 V), no neighbour latching; the 728 levels that converged in the CI run
print the same gains but for the last digit at three (1e-5), the failed level gives 79.7713 dB (as its
mirror at +0.1 V), and every other line is unchanged. CPU time about 34 s a deck before and after. Not
traced: where in ngspice the NaN is born. The plates are named inside design/sc_cmfb.spice: a drawn
sc_cmfb must keep the names rpa, rna, rpb, rnb (check them in its extraction).

### CI on the three drawn blocks, first run: red on three rows (CI run on a clean clone of 38daf8b, 2026-12-26 10:24:52 to 11:26:05 UTC, 61.2 minutes, with the schematic and plot runs of the same design beside it for the first 50 minutes)
croft_hold ended SIGNOFF FAIL: dc_gain had no value at one of 27 points, model_agreement read 0.0119 % at
ff_hot and tran_sndr 35.14 dB at ss_cold (entries above), and the faults check's pd_divider_pdab_run could
not judge, since dc_gain failed without the fault too. pfa_core, cs_core and flip_core ended SIGNOFF PASS;
cs_core's spec check took 103 s and flip_core's 350 s on the loaded machine. The length is no measure of
CI: the machine ran up to 32 processes on 8 cores. The schematic and plot runs were stopped and not used.

### switch_stress now over 1.32 V at every corner: kp pulled down before the bootstrap's bottom plate falls (boost bench of the CI run on a clean clone of 38daf8b, 2026-12-26 10:24 to 11:26 UTC)
The row (pending after four recorded attempts, missed at ff_hot only before the array was drawn) read
1.4228 / 1.4342 / 1.3788 V at tt / ss_cold / ff_hot. The peak at tt and ss_cold is XBG1P's drain-source
(gp to kp, 1.423 V at tt): at the end of track bst falls only 0.25 ns after p1e with the extracted
array's wiring, p1db rises and XBG2P pulls kp to 0.48 V while the bootstrap capacitor's bottom plate xpb
is still at the input (0.77 V), so gp is still boosted to 1.88 V. By the plan the bottom plate returns to
vss at p1e's fall, before the gate goes to vss at p1d's fall; the drawn array's delays break that order by
about 0.15 ns. Not mended in this round (the row stays pending with these figures); a fifth attempt would
delay kp's pull-down or quicken bst and xpb's discharge, each redrawn in layout/flip_array.py.

### Mismatch on the three drawn blocks: 3 of 30 seeds leave the output common mode over 10 mV off vcm (make mc's command on a clone of fd7689e, 2026-12-26 11:38:43 to 12:11:54 UTC, beside other runs)
Over the 30 fixed seeds at tt: settling error at most 0.00069 % at 45 ns, output offset sigma 0.0835 mV,
output common mode at the end of the stretched hold 0.03 to 12.06 mV off vcm (sigma 3.21 mV; 10.74,
11.43 and 12.06 mV over the own cm_loop row's 10 mV; 4 of 30 and sigma 3.63 mV before). The row is judged
at the nominal die. Not mended: the cause named for the crossing miss (ctl against vbref) was not checked on
these seeds.

### CI took 47.3 minutes with the three blocks drawn (CI run on a clean clone of 5a25a53, 2026-12-26 12:37:00 to 13:24:18 UTC; lowest-priority schematic and plot runs beside it from 13:08 UTC)
rc 0: croft_hold ended SIGNOFF OPEN with only the pending switch_stress and the listed fault miss
pd_divider_pdab open; pfa_core, cs_core and flip_core ended SIGNOFF PASS. croft_hold's spec check took
1783 s (1380 s on 4a127b0 with pfa_stage alone drawn) and its faults check 952 s (724 s); beside them
pfa_core's spec check 433 s (370 s), cs_core's 43 s and flip_core's 264 s. Within croft_hold's spec check
the wake bench ran 945 to 1019 s a corner from 12:41 UTC and set the path, then sndr 312 to 654 s from
12:57 UTC; the hold bench 191 to 218 s. This is over the plan's aim of about 30 minutes (36.5 minutes on
4a127b0): the extracted output stage and array slow every transient of the whole circuit. CI's length was
not measured between the two blocks' landing (1dfd09d and f03a362, 16 minutes apart); the first CI run
after both, on 38daf8b, ran on a loaded machine (61.2 minutes, entry above). Not mended in this round: the
wake bench's five phase cases at three corners are the first thing to shorten. The commits after 5a25a53
change only documents, the plots and their script, and the reasons (not the keys) of the pending list.
A second CI run, alone on the machine, on a clean clone of 5110fc7 (2026-12-26 13:50:02 to 14:37:37 UTC):
47.6 minutes, rc 0, the same last lines, every configuration's values.csv equal to the run on 5a25a53
(compared with diff); croft_hold's spec check 1790 s, its faults check 950 s.

### The input's edges reach the held output through the drawn array, about 0.01 % of 0.8 V (hold plot from signoff sim hold --corner tt on a clone of 5a25a53, 2026-12-26 13:08 to 13:25 UTC; layout/pair_caps.py on the extraction of 10:05 UTC)
In the hold bench's stretched last hold the input source steps at 1210 ns, 60 ns after the sampling
edge, with every input switch open. With flip_array extracted the held error jumps to about 0.01 % of
0.8 V there and decays over 20 ns; with the array a schematic the same edge moves it by under 0.0001 %.
The extraction's couplings are not mirrored at the inputs: vinn to voutn 1.31 fF against vinp to voutp
0.095 fF (and vinp to voutn 0.036 fF against vinn to voutp 1.25 fF), so an input step puts a differential
charge on the outputs; vinp and vinn also carry 21.08 and 19.66 fF of wiring (7 % apart). The rows read
the error at 45 ns and are not affected; an input that changes while the IP holds (the next column's
pixel) would be. Not mended in this round: the input lanes of layout/flip_array.py are to be mirrored,
or shielded from the output lanes.

## Trim codes over the passives spread

### The tt and ss codes latched with fast passives at 1.32 V (signoff run signoff/gain_crossings.toml on 412ed01's design, 2026-12-27 00:47:56 to 00:49:47 UTC)
Seen: with bcs resistors, capacitors and HBT at 1.32 V the dc_gain bench gave -99.1 / -98.7 / -108.7 dB
(latching, printed negative) at -20 / 27 / 85 C with the ss code 10, and -119.8 dB at -20 C with the tt
code 28, both neighbours latching at each of those points. With wcs passives at 1.08 V the gain held (least
74.0 dB, ff, 85 C). The specification's corners run each process with its own passives only, and the
crossing corner ss_rc_bcs sits at 1.08 V, where the margin is wide.
Cause: M2's tail is a copy of the constant-gm loop's current, which its rppd sets, while the loads and M1,
which set G0, run from ibias. At ss, 1.32 V, -20 C (benches/gain_split.sp, signoff sim
benches/crossings.toml gain_split --schematic --at vdd=1.32 at ss_cold_hv and ss_rc_bcs, 00:36 to 00:39
UTC) the tail carried 6.17 uA with bcs passives against 4.48 uA with wcs (rppd 10 % low, current up
38 %), and k gm2 less M2's gds rose from 9.4 to 12.6 uS against 11.1 uS of the loads and M1: the boost
moved by about 0.3 G0, against the plan's window of about 0.15 G0 for g_r at one code. The search had
chosen each code with its own passives, next to the edge of latching.
Fix: the search and its CI check judge each code and its neighbours at the nine points with the corner's
own passives and again with bcs and with wcs ones (scripts/sweep_k.py, Runner.far); the rule, the
objective and the mismatch margin are as before. A higher code gives less boost, and where the gain is
least it buys little: scratch runs of the search's decks on the extraction (00:44 to 00:47 UTC) gave 77.1
dB at code 10 and 74.6 dB at code 58 at ss, wcs, 1.08 V, 85 C, while codes above 28 no longer latch with
bcs passives at 1.32 V. The full searches (signoff sim signoff/croft_hold.toml sweepk -D sweepk_mode= at the
three corners, 00:50:34 to 01:18:12 UTC) chose tt 46, ss 41 and ff 51 (ff unchanged; its binding point is
its own bcs corner at -20 C, 1.32 V). The same configuration then met every row: least 87.9 dB with fast
passives at 1.32 V, no neighbour latching, and 74.0 dB with slow passives at 1.08 V (signoff run
signoff/gain_crossings.toml, 01:21:49 to 01:23:14 UTC). No circuit changed, so no block was redrawn.

### The new codes in the sign-off run (CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, 67.2 minutes with lowest-priority plot and schematic runs beside it throughout)
Every configuration ended as before: croft_hold SIGNOFF OPEN on the pending switch_stress and the listed
fault miss pd_divider_pdab alone, pfa_core, cs_core and flip_core SIGNOFF PASS, and gain_crossings SIGNOFF
PASS (least 87.95 dB with fast passives at 1.32 V, 74.01 dB with slow ones at 1.08 V). With less boost at
tt and ss the least DC gain over the 27 points is 75.10 / 75.18 / 75.00 dB (76.18 / 77.11 / 75.00 with the
codes 28 / 10), and hold settling at 45 ns rose from 4.7e-5 to 3.6e-4 % at tt and from 0.00088 to 0.0016 %
at ss_cold, against 0.05 %. The listed misses moved by less than a tenth: sampled noise 139.74 / 133.42 /
175.18 uVrms (139.64 / 133.41 / 175.18), model SNDR and switch stress unchanged. trim_margin, now judged
with fast and slow passives too, is 0.52 / 0.70 / 1.12 steps. croft_hold's spec check took 2612 s and its
faults check 1272 s (1783 and 952 s on 5a25a53, with fewer runs beside it).

### trim_margin below zero at tt and ss_cold on the every-block-schematic run (signoff sim signoff/croft_hold.toml sweepk --schematic at the three corners on 0d137fe's design, 2026-12-27 01:24 to 02:34 UTC)
The check gave -0.72 / -1.39 / +0.82 steps at tt / ss_cold / ff_hot, against 0.52 / 0.70 / 1.12 on the
merged extraction in the CI run. The codes' least g_r in steps is the same on both netlists (18.70 / 17.86
against 18.61 / 17.84); the 12-seed sigma is not: 6.14 / 6.09 steps on the schematic's pieces against
5.70 / 5.38 on the extraction, where the merged devices take one mismatch draw each. The search picks the
code with the most gain that passes, so its margin is thin by design, and 12 seeds give sigma to about
20 %. The codes stay as the search on the netlist that CI judges chose them; the schematic's figures are on
the pending list (trim_margin_schematic).

### The input common-mode runs with the new codes (make icm's command on this design, 2026-12-27 03:41 to 04:21 UTC)
The output common mode 45 ns into hold with the input common mode 0.1 V above / below vcm is the same to
0.1 mV as with the codes tt 28, ss 10 (30.9 / 13.7 mV at ss_cold, 21.2 / 12.5 mV at tt), so the range of
the pending row input_cm_range is unchanged. The held error at ss_cold rose from 0.0277 / 0.0390 % to
0.0338 / 0.0461 % of 0.8 V. With code 41 the boost at ss is smaller (least DC gain 75.2 against 77.1 dB);
how that reaches the held error was not analysed. It stays inside 0.05 % at 0.1 V off vcm, outside the estimated
range of vcm - 70 mV to vcm + 30 mV that the datasheet gives.

### CI's length with the passives spread in the trim check (CI runs on clean clones of 0d137fe and 074809c, 2026-12-27)
The run on 0d137fe took 67.2 minutes (01:24:23 to 02:31:37 UTC) and the one on 074809c 82.7 minutes
(02:43:39 to 04:06:21 UTC), both with lowest-priority plot, schematic and mismatch runs beside them
throughout; croft_hold's spec check took 2612 and 3257 s, its faults check 1272 and 1536 s. Both are
under CI's 120 minutes and over the plan's aim of about 30 (review row E4). The sweepk check now runs the
nine points again with each other passives corner (26 runs of three codes at tt, 17 at ss_cold and
ff_hot, against 8), and gain_crossings adds 12 dc_gain runs (186 s in the run on 074809c). A run alone on
the machine was not finished when this note was written.
