Croft-Hold review table
=======================

This is the project's one review table. It holds every fault found in the plan: the first design review
(R1 to R13), the second review's three cases, the review of the plan's additions (D1 to D5), and the
review of its third additions (E1 to E5) with T1, P1 and H1 from the review of the landed circuit. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Figures are from the CI run on a clean clone of 49e6532 (bash .ci/run with an empty HOME, 2026-12-25 21:17:23 to 21:47:13 UTC; trim codes tt 28, ss 10, ff 51; croft_hold SIGNOFF OPEN, pfa_core SIGNOFF PASS; every figure equal to the CI run on 1adbe5a of 18:02 UTC) unless another run is named; the rows E1 to T1 name their own runs, and R5, case 1, E1, E4 and E5 add figures with the three blocks drawn and extracted (the CI run on a clean clone of 5a25a53, 2026-12-26 12:37:00 to 13:24:18 UTC). A figure that meets a row is not a sign-off: only a
last line of SIGNOFF PASS is.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - M2's gates and current come only from the k-network; the first stage's current and output common
       mode are set by nothing
     - high
     - M2 is a source-coupled pair with its own tail from the constant-gm leg; PMOS loads driven by the
       CMFB through an NMOS mirror, so the common-mode loop runs through both stages
     - rows dc_gain and code_neighbours at the nine supply and temperature points of every corner; the
       dc_gain bench prints the output and o1 common mode of each operating point: the row met at every point, least gain 75.10 / 75.18 / 75.00 dB at tt / ss_cold / ff_hot (the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51)
   * - R2
     - one code cannot hold over -20 to 85 C; the first divider leaves strong inversion at ss, 1.08 V
     - high
     - constant-gm tail for M2; M1 cascoded; cs_stage's load cascode biased with twice the current and the
       first stage's PMOS loads doubled in width (gain-row attempts 2 and 3, design notes); first divider
       V_EB at least 0.25 V
     - dc_gain: least 75.10 / 75.18 / 75.00 dB (tt / ss_cold / ff_hot, the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51), no neighbour latching at any of the 27 points, nor with fast passives at 1.32 V (configuration gain_crossings, least 87.95 dB, same run); benches/gain_split.sp prints each stage's gain and g_r with and without the boost
       (design notes); amp_knet block bench: V_EB 0.2647 V at ss_cold (signoff sim benches/crossings.toml
       amp_knet --schematic, 2026-12-25 16:10 UTC)
   * - R3
     - .op and .ac benches have nodes with no DC path
     - high
     - servo by B-sources and a ctl servo that opens in a transient (open-loop benches); 1 GH closures in
       the loop and noise benches
     - the dc_gain bench prints its .op against a settled transient at 27 C, 1.2 V: printed at 27 C, 1.2 V of each corner (dc_gain bench log)
   * - R4
     - the track loop is the least stable; ringing at the sampling instant is sampled into the hold
     - high
     - gm2 set for the track load (3.4 to 3.9 mS), Rz 550 ohm
     - row track_phase_margin: 65.71 / 72.04 / 58.55 deg (tt / ss_cold / ff_hot); the hold bench prints the held value against the input at the
       sampling instant
   * - R5
     - power-down state of the common-mode loop contradictory; slow common-mode recovery; a stuck state
       with the outputs near a rail
     - high
     - ties to vcm in power-down, preset for K = 3 cycles with cs_stage off; the preset ties 8u / 16u (at
       2u / 4u, with the blocks drawn, the output common mode stuck near 0.3 V after the preset at ss_cold:
       wake_up 964.6 ns, design notes)
     - row wake_up from a true power-down operating point at five clk phases and with the outputs forced
       to 0 V and to vdd, every corner: 594.6 / 594.6 / 594.6 ns (tt / ss_cold / ff_hot, the CI run on a clean clone of 5a25a53, 2026-12-26 12:37:00 to 13:24:18 UTC)
   * - R6
     - the code beside latching is chosen; mismatch pushes a die over the edge
     - high
     - the code rule with one step plus three sigma, sigma measured at the chosen code; the offset bench
       flags a latched seed and keeps it
     - row trim_margin (sweep-k's check of the committed code) and the offset row at 30 seeds: trim_margin 0.5232 / 0.6978 / 1.12 steps, judged with fast and slow passives too; offset sigma 0.0835 mV over 30 seeds (the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51)
   * - R7
     - the ibias pin grounded in power-down
     - medium
     - series cut-off at the pin; only the gate node behind it is tied
     - the pd bench prints I(ibias) apart: pd_current 0.3956 uA at ff_hot, I(ibias) printed apart in the pd bench log (0.0105 uA)
   * - R8
     - pd released into a running clock makes a runt phase
     - high
     - pd synchronised to a clk rising edge and qualified by the wake count (rtl/wake_seq.sv, routed by the
       stock flow); non-overlap from cross-coupled gates
     - the wake bench at five release phases; phase_wake block bench (no overlap, no runt phase at
       ff_hot, 06:01 UTC); the logic bench around the model: release at 24 instants of the period, entry
       mid-hold, short and long power-down, logic_bench 0 failures; with the wake count of one 144 (tt, 2026-12-25 09:50 UTC); planted fault wake_count_one caught by logic_bench
   * - R9
     - noise budget over 120 uVrms with Cc = 1.5 pF
     - medium
     - Cc = 4.1 pF
     - the noise bench (stretch row sampled_noise): 197.5 / 197.1 / 226.8 uVrms against 120 (stretch row missed, pending list)
   * - R10
     - settling needs a margin of 65 deg and a crossover of 40 MHz at ss_cold
     - high
     - gm2 and Rz as in R4; Cc 4.1 pF
     - rows phase_margin and hold_settling at every corner: phase margin 77.07 / 79.13 / 71.09 deg; hold settling 9.172e-06 / 0.0009861 / 9.43e-05 % of 0.8 V
   * - R11
     - a slow tail below the k-network's bandwidth
     - medium
     - a small boost (most of the gain is unboosted); k-network bandwidth above 20 MHz
     - the hold bench prints the error at 20 to 300 ns into hold; amp_knet at the three corners and the four
       crossings: k within 1.63 dB of its 1 kHz value at 20 MHz (it peaks up to about 4 dB above it higher up;
       signoff sim benches/crossings.toml amp_knet, 2026-12-25 15:32 and 16:10 UTC)
   * - R12
     - switch Ron against drive current and power-down leakage
     - medium
     - Ron budgets per switch; drivers as stacked two-input gates
     - flip_ron block bench (917 / 917 / 458 ohm at ss_cold); the pd bench's per-leaf print: pd_current 0.3956 uA at ff_hot; phase_gen 0.208 uA, 4 % over its 0.2 uA budget (design notes)
   * - R13
     - power-down does not reach the k-network
     - high
     - cut-offs in every divider branch, clamps on o1 and the M2 gates
     - the pd bench's per-leaf print; planted fault pd_bank_pda (the bank cut-off on the wrong phase) is
       caught by pd_current; pd_divider_pdab is not caught by pd_current, a listed miss (a second cut-off
       masks it in power-down), and the same patch is caught by dc_gain (fault pd_divider_pdab_run: the
       divider has no supply while the IP runs)
   * - case 1
     - a common-mode loop with two inversions runs to a rail
     - high
     - ctl drives NMOS units whose current a PMOS diode mirrors into the loads (three inversions)
     - own row cm_loop; row cm_phase_margin: cm_loop 0.806 / 2.446 / 2.111 mV, cm_phase_margin 69.13 / 70.48 / 67.41 deg
       (the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51; sc_cmfb's Cr 0.4 pF and Ct 0.6 pF since the blocks were drawn, design notes)
   * - case 2
     - the trim rule ignores three sigma of mismatch
     - high
     - one step plus three sigma at every point, sigma at the chosen code
     - own row trim_margin: 0.5232 / 0.6978 / 1.12 steps above one step plus three sigma (the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51)
   * - case 3
     - the power-down current leaves out the vcm pin
     - medium
     - the pd bench sums the positive currents into every pin; the locked pd_current row now reads that sum
     - row pd_current at ff_hot: 0.3956 uA
   * - D1
     - model agreement read at 15 and 20 ns cannot be met; at 45 ns alone any model passes
     - high
     - both runs timed from the clk pin's falling edge; clk-to-p2 delay from a phase_gen run; the figure at
       45 ns and where the transistor error last crosses 0.05 %; the model's loop fitted to a step of the
       hold's own size at the break (a small step does not settle like the hold: design notes)
     - row model_agreement at every corner (the model bench): settle_diff_pct 0.006353 / 0.008618 / 0.003695 % at tt / ss_cold / ff_hot; with Rz shorted the model refitted to the faulty blocks agrees to 0.00049 %, the design's
       model against the faulty transistors misses by 0.0506 % (design notes)
   * - D2
     - decap fill cells leak in power-down
     - medium
     - FILL_CELLS of the kit's fill cells without devices; no port buffers; the routed netlist, every
       instance, in the transistor benches (design/wake_seq.spice)
     - the pd bench at ff_hot with the routed netlist: pd_current 0.3956 uA; the routed logic alone 0.113 uA of its 0.2 uA share, no decap cell in the
       netlist (signoff sim pd --corner ff_hot, 2026-12-25 10:20 UTC)
   * - D3
     - common centroid splits devices into pieces the schematic does not have
     - medium
     - pfa_stage written in the pieces the layout draws, dummies as explicit devices
     - LVS of the core (signoff/pfa_core.toml) and the planted fault m1_finger_swap, caught by LVS:
       LVS match; hold settling on the unmerged extraction 2.329e-05 / 0.001053 / 7.38e-05 % (pfa_core)
   * - D4
     - a reversed-trim-bits fault cannot fail the gain rows
     - low
     - that fault dropped; the circuit faults are the PD cut-off on the wrong phase and Rz shorted; sweep-k
       prints the largest g_r step between adjacent codes
     - own row gr_step: 0.01205 / 0.01098 / 0.013 G0 at tt / ss_cold / ff_hot against 0.015, met with attempt 3 (the first divider's bank in 24 fingers in
       place of 14; attempts 1 and 2 in the design notes); fault rz_shorted caught by phase_margin
   * - D5
     - bias start-up counted from the supply's 90 % point measures the ramp
     - medium
     - counted from the end of the ramp, worst over 0.1, 1 and 10 us
     - row bias_startup at every corner: 30.85 / 61.45 / 14.89 ns
   * - E1
     - a flatness budget on the switch's max/min lets the even part of its resistance, which sets the
       third harmonic near Nyquist, reach 39 ohm (-64.5 dBc)
     - high
     - each input NMOS gate-boosted to its source plus vdd by a 0.5 pF cap_cmim; the budget is the even
       part dR at most 12 ohm at every corner, from a quadratic fit over 0.4 to 0.8 V
     - own rows input_delta_r and input_ron (boost bench, CI run on a clean clone of 72210ea, 2026-12-26 01:41 to 02:14 UTC): dR 1.13 / 2.434 / 0.69 ohm, ron at most 103.0 / 141.1 / 93.41 ohm at tt / ss_cold / ff_hot;
       row tran_sndr: 90.68 / 84.01 dB at tt / ss_cold (37.28 dB at ss_cold on the plain gates of 4791b05, design notes);
       with the blocks drawn dR 1.133 / 2.491 / 0.69 ohm, ron at most 106.0 / 147.7 / 94.94 ohm, tran_sndr 92.96 / 75.37 dB
       (the CI run on a clean clone of 0d137fe, 2026-12-27 01:24:23 to 02:31:37 UTC, codes tt 46, ss 41, ff 51)
   * - E2
     - the noise factor was taken at tt; ff_hot needs about five times less amplifier noise power
     - medium
     - the noise bench lists each phase's contributors; at ff_hot the amplifier's part fell from 214 to
       156.5 uVrms (2.6 times less power still needed): the output stage's part by a 3.5 pF capacitor
       between the outputs with the stage scaled by 1.8 (its noise is kT over its output capacitance, not
       set by gm2), the first stage's by Cc 5.5 pF; three recorded attempts (design notes, "Sampled
       noise"); the row stays pending
     - noise bench at every corner (CI run on a clean clone of 523f197, 2026-12-26 06:14 to 06:54 UTC):
       139.82 / 133.63 / 171.73 uVrms at tt / ss_cold / ff_hot against 199.6 / 199.9 / 227.0 before; parts
       at ff_hot 2kT/Cs 70.3, track 99.0, hold 121.4 uVrms; pfa_stage now half of each phase
   * - E3
     - Cc scaled with gm1 costs beta and slewing; the power row is not closed at F = 5
     - medium
     - Cc raised alone to 5.5 pF, with gm1 and beta unchanged: the hold crosses 0.05 % at 34.3 ns at
       ss_cold (7 to 10 pF crossed at 43 to 75 ns); the first stage's current raised 1.5 times at M1's
       fixed gate area gave no less noise (attempt 3, not merged); active power 1.745 mW at tt against the
       2.2 mW target; cs_stage's capacitors 9,600 um2. Missed: the output now slews for 8 ns at ss_cold
       against the plan's 4 ns (3.5 ns before, by the same print on b7aaed6's hold run), at the first stage's current over Cc; with Cc at 4.1 pF the
       output common mode ended 7 to 24 mV off vcm at ss_cold (scratch runs, design notes)
     - the hold bench's crossing and slewing prints (CI run on a clean clone of 523f197): crossing 31.2 /
       34.3 / 32.3 ns, slewing 6.75 / 8.0 / 5.5 ns at tt / ss_cold / ff_hot; rows active_power,
       hold_settling, track_phase_margin 65.6 / 70.5 / 59.5 deg and cm_phase_margin 68.2 / 70.0 / 66.1 deg
       in the same run; Cc at 4.1 pF: scratch runs, 2026-12-26 05:04 to 05:20 UTC
   * - E4
     - CI near its 30 minutes; new benches and a second transistor record do not fit, and the record's
       0.5 ns step was checked only at 61 dB
     - medium
     - single-thread budgets a bench: the boost bench 54 s of CPU at ss_cold (60 s budget; by hand, 2026-12-26 01:27 to 01:31 UTC; the other corners not timed alone); the record at
       ss_cold 500 s of CPU in 0.5 ns steps (600 s budget), its lead-in cut from 10 to 7 periods; the step checked once;
       cs_core's loop bench 16 / 30 / 16 s of CPU at tt / ss_cold / ff_hot (120 s budget; 2026-12-26 09:37:38 to
       09:38:08 UTC) and flip_core's hold bench 152 / 156 / 151 s (300 s budget; 09:40:49 to 09:43:27 UTC, before the
       reset switches' copies were added), each corner alone on one thread. Missed: CI's aim of about 30 minutes
     - the step check at ss_cold by hand on the sndr bench's deck (2026-12-26 00:40 to 00:55 UTC): 84.01 dB in
       0.5 ns steps against 85.39 dB in 0.25 ns, near 84 dB, since no record of this design lands near 72 dB;
       CI's length: 33.1 minutes on a clean clone of 72210ea (01:41:06 to 02:14:14 UTC) against 29.8 before, 36.5 on
       4a127b0 with the resized output stage, and 47.3 minutes with the three blocks drawn (the CI run on a clean clone of 5a25a53, 2026-12-26 12:37:00 to 13:24:18 UTC, with
       lowest-priority runs beside it from 13:08 UTC): croft_hold's spec check 1783 s, its faults check 952 s, the wake
       bench the longest path (945 to 1019 s a corner); 47.6 minutes alone on a clean clone of 5110fc7 (13:50:02 to
       14:37:37 UTC), the same figures; not measured between the two blocks' landing (design notes)
   * - E5
     - a gate boosted at the start of a track sees 1.6 V to a drain that still holds the last output
     - high
     - the gate goes to vdd first, as a plain switch, and is boosted 3.4 to 9.2 ns later; the bottom plate of
       the bootstrap returns to vss at p1e's fall, before the gate goes to vss at p1d's fall
     - own row switch_stress (boost bench, CI run on a clean clone of 72210ea, 2026-12-26 01:41 to 02:14 UTC): 1.283 / 1.256 / 1.389 V at tt / ss_cold / ff_hot, missed at
       ff_hot after four attempts (pending list: rail overshoots of p1d and a 64 mV lag of the gate, no
       longer the boost); with flip_array drawn 1.423 / 1.434 / 1.379 V, missed at every corner (the CI run on a clean clone of 5a25a53, 2026-12-26 12:37:00 to 13:24:18 UTC):
       its extracted delays let kp fall about 0.15 ns before the bootstrap's bottom plate leaves the input
       (XBG1P's drain-source at tt and ss_cold; pending list, design notes); own rows boost_margin 0.621 / 0.879 /
       0.505 ns and boost_droop 0.018 / 0.0024 / 0.30 % in the same run
   * - T1
     - nothing measures how far the input common mode may stray from vcm
     - medium
     - the transfer staircase with the input common mode 0.1 V above and below vcm (make icm, benches/transfer_cm.sp);
       the datasheet states the range
     - make icm's command with the three blocks drawn and the codes tt 46, ss 41 (2026-12-27 03:41 to 04:21 UTC): held
       value within 0.0103 % of 0.8 V at tt and ff_hot and 0.046 % at ss_cold (0.039 % with the codes tt 28, ss 10; 0.0092 % at worst before the
       blocks were drawn); output common mode 45 ns into hold up to 30.9 mV off vcm (ss_cold, +0.1 V), so about
       vcm - 70 mV to vcm + 30 mV keeps it within 10 mV (a linear estimate; pending list, input_cm_range)
   * - P1
     - codes chosen with each process's own passives; tt and ss latch with fast passives at 1.32 V
     - medium
     - the search and its check also judge fast and slow passives: codes tt 46, ss 41
     - gain_crossings and trim_margin, in CI
   * - H1
     - at slow devices, 1.08 V, 85 C the held value depends on the previous sample; after a wake the first hold
       at slow corners sits at the band's edge
     - low
     - none: the datasheet states both
     - not covered by a bench
