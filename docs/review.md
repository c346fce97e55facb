# Croft-Hold review table

The faults found in the plan (Croft-Hold design review, R1 to R13) and the second review's cases, each
with the bench or test that shows it, its figure at the typical corner and its status. Figures are from
the CI run on a clean clone of 56d6315 (`bash .ci/run`, whose `signoff run signoff/croft_hold.toml` ran 2026-12-25 01:56 to 02:23 UTC with trim codes tt 18, ss 10, ff 26; a second CI run on f2822aa, 02:31 to 02:58 UTC, gave the same results table) unless another run is named; "met" means the bench's figure meets the review's rule at tt, which is
not a sign-off (only SIGNOFF PASS is). The second review's cases that held are also entered, in the
project's words, in "Second design review of the plan: cases that held" (doc).

| id | fault in the plan | how it is shown | figure at tt | status |
|---|---|---|---|---|
| R1 | M2's current and the first stage's common mode set by nothing | pfa_stage: M2 a source-coupled pair with its own tail, PMOS loads driven by the CMFB; dc_gain bench prints the .op output and o1 common mode at every point | .op at code 18, 27 C, 1.2 V: output CM 0.6005 V, o1 CM 0.7329 V | built; dc_gain row met at tt and ss_cold, missed at ff_hot |
| R2 | one code cannot hold over -20..85 C | M2 tail from bias_gen's constant-gm leg; dc_gain and code_neighbours at the nine supply and temperature points of every corner; sweep-k prints g_r in trim steps at each point | dc_gain least 71.49 dB at tt (85 C, 1.08 V), 73.41 at ss_cold, 68.64 at ff_hot | met at tt and ss_cold; ff_hot on the pending list |
| R3 | .op/.ac benches with nodes that have no DC path | benches/openloop.inc closes the output level and ctl at DC; dc_gain prints the .op against a settled transient with the sc_cmfb switching; loop and noise close the reset loops through 1 GH | output CM .op 0.6005 V against 0.6018 V in the transient, ctl 0.42109 against 0.42115 V | built |
| R4 | the track loop is the least stable; ringing sampled into hold | loop bench prints the track margin beside the hold margin; hold bench prints track accuracy | hold 79.0 deg at 43 MHz, track 68.0 deg at 47 MHz; track accuracy -53.0 uV | met (own check: track >= 60 deg) |
| R5 | power-down state of the CM loop contradictory; slow CM recovery | PD ties to vcm, preset for K = 3 cycles with cs_stage off; wake bench from a power-down operating point, outputs forced to 0 V and vdd | first good hold 515 to 595 ns after release over five clk phases; 565 ns with the outputs forced to 0 V and to vdd; wake_ns 594.6 at all three corners; wake.py also prints the last time each bias net leaves its 1 % band: vbn 458 to 537 ns, vbref 1320 to 1400 ns, output CM 1330 to 1410 ns after release | wake row met; the bias figures exceed the plan's 250 ns bias budget and are not explained yet (pending list) |
| R6 | the code beside latching is chosen; mismatch pushes it over | sweep-k rule with 1 step + 3 sigma (12 fixed seeds); offset bench prints a latch flag per seed | tt code 18: margin 11.69 steps against 1 + 3 sigma = 10.50 (sigma 3.17 steps, 12 seeds); offset bench: 0 of 30 seeds latched | met at tt |
| R7 | the ibias pin grounded in PD | bias_gen series cut-off at the pin; pd bench prints I(ibias) apart from I(vdd) | I(ibias) 0.0105 uA at ff_hot in power-down, pin at 1.32 V | met |
| R8 | a runt phase when pd is released into a running clock | phase_gen synchroniser and wake count; wake bench releases pd at five clk phases and prints the p2/p1d overlap | p2/p1d overlap 0.00 ns in every wake case | met at tt |
| R9 | noise budget over 120 uVrms with Cc = 1.5 pF | Cc = 4.1 pF; noise bench prints the kT/C, track and hold parts | 2kT/Cs 64, track 119, hold 136 uVrms; total 191.8 uVrms | stretch row missed: pending list |
| R10 | settling needs PM >= 65 deg and crossover >= 40 MHz at ss_cold | loop and hold benches at every corner | phase margin 79.0 deg (81.3 ss_cold, 72.9 ff_hot); settling error 6.3e-5 % at 45 ns | met at tt |
| R11 | a slow tail below the k-network's bandwidth | hold bench: error at 45 ns against the stretched end; the boost is now small (first stage cascoded), so the tail is too | error against the stretched end: 0.0104 % at 30 ns, 6e-5 % at 45 ns | met at tt |
| R12 | switch Ron against drive current and PD leakage | flip_array Ron budgets (benches/blocks/flip_ron.sp, first cut); phase_gen drivers as stacked gates; pd bench | pd_current 0.324 uA at ff_hot; Ron 917 / 917 / 458 ohm at ss_cold (block bench, first cut) | met (pd at ff_hot) |
| R13 | power-down does not reach the k-network | pfa_stage cut-offs in every divider branch, clamps on o1 and the M2 gates; pd bench at ff_hot | pd_current 0.324 uA, pd_all_pins 0.363 uA at ff_hot (pin currents; per-branch currents only in the block benches amp_pd and bias_pd, first cut) | met |
| case 1 | CM loop of the wrong sign runs to a rail | ctl drives NMOS units mirrored by a PMOS diode into the loads; own row cm_loop (hold bench) | cm_loop 4.80 mV at tt (1.34 ss_cold, 7.11 ff_hot) | already handled; row met at tt |
| case 2 | trim rule ignores 3 sigma of mismatch | sweep-k rejects codes below 1 step + 3 sigma at any point; own rows trim_margin, trim_code_committed | trim_margin 1.19 steps above 1 + 3 sigma at tt (0.72 ss_cold, 0.13 ff_hot) | fixed |
| case 3 | PD current leaves out the vcm pin | pd bench sums positive currents into every pin; own row pd_all_pins; output-to-vss path through a minimum-length cascode off in PD | pd_all_pins 0.363 uA at ff_hot (vcm pin 0.040 uA) | fixed |
