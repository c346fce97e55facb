# Croft-Hold datasheet

Croft-Hold is a fully differential flip-around sample-and-hold for the shared 12-bit column readout of an
image sensor, built on IHP SG13G2 `sg13_lv` devices from one 1.2 V supply. It samples a 0.8 Vpp
differential input at 10 MS/s onto 2 pF per side and holds it on the next stage's 2 pF per side. The
output settles to within 0.05 % of full scale of its final value 45 ns into hold. The IP powers down between
rows and settles to that accuracy again within 1 µs of the release of power-down.

The amplifier is a two-stage Miller amplifier. Its first stage is a cascoded NMOS pair with PMOS current
loads, and a cross-coupled pair cancels part of that stage's output conductance. The cross-coupled pair
is driven through a geometric-ratio MOS attenuator (the k-network) whose first divider is set by six
static trim pins, so each process corner gets its own code. The first stage with its k-network, the output
stage and the sampling array with its switches are drawn in common-centroid form, and every figure on
this page is simulated with the three blocks' extracted netlists unless the table says otherwise.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog blocks and the logic |
| vinp, vinn | input | common mode at vcm, each side ±0.2 V | sampled at the falling edge of clk; common-mode range in the integration notes |
| voutp, voutn | output | common mode at vcm, each side ±0.2 V | voutp − voutn is the sampled vinp − vinn; drives 2 pF per side |
| vcm | input | 0.6 V | reference for the top plates, the outputs and the common-mode loop |
| ibias | input | 10 µA sunk | bias reference; rises towards vdd in power-down |
| clk | input | 10 MHz, 50 % duty | high = track, falling edge = sampling instant |
| pd | input | high = power-down | asynchronous entry; the release takes effect at a rising edge of clk |
| t0 to t5 | input | static CMOS levels | binary trim code of the k-network, t0 the least significant bit |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −20 to 85 °C |
| sample rate | 10 MS/s, clk at 50 % duty |
| input | 0.8 Vpp differential about vcm, source of 500 Ω per side |
| load | 2 pF per side, always connected |
| vcm | 0.6 V through up to 1 kΩ |
| ibias | 10 µA from a PMOS mirror output (L ≥ 1 µm) with up to 2 kΩ in series |

The process corners we sign off are tt (1.2 V, 27 °C), ss_cold (ss devices, 1.08 V, −20 °C, slow
resistors and capacitors) and ff_hot (ff devices, 1.32 V, 85 °C, fast resistors and capacitors). The DC gain
and the trim code's neighbours are judged at all nine combinations of −20, 27 and 85 °C with 1.08, 1.2
and 1.32 V at each process. Since the trim code follows the transistor corner alone, the DC gain is also
judged with passives of the other extreme, at −20, 27 and 85 °C: tt and ss devices with fast passives at
1.32 V, and tt and ff devices with slow passives at 1.08 V.

## How it works

In track (clk high) each input charges its 2 pF sampling capacitor's bottom plate while the amplifier is
in unity-gain reset, so the top plates sit at vcm plus the amplifier's offset and the offset is stored.
At the falling edge of clk the reset opens first (the sampling instant), the input switches open about
half a nanosecond later, and the flip switches then put each bottom plate on its output. The amplifier
settles the output to the sampled input with the stored offset cancelled. The non-overlap of the phases
comes from a latch of kit standard cells, so it holds at every corner.

Each input switch is a transmission gate whose NMOS gate is boosted to its own source plus the supply by a
0.5 pF capacitor, which is charged while the switch is off and in power-down. At the start of a track
the gate first goes to vdd, as in a plain switch, while the bottom plate follows the input. A few
nanoseconds later the capacitor lifts the gate with the input, so the switch's resistance hardly moves
with the level. At the sampling instant the capacitor's bottom plate returns to vss, and the gate goes
to vss when the input switches open.

A switched-capacitor common-mode loop keeps the output common mode at vcm. In power-down every static
branch is cut, the outputs and the top plates are tied to vcm, and the clock is gated at the first gate.

## Results

The table gives each row of the specification and the project's own rows with its limit and the worst
figure at each corner. The first three figure columns are from the sign-off runs, and the netlist column
names the blocks those runs simulated from their layouts' extraction (pfa_stage, cs_stage and flip_array
in the whole circuit's run); the other blocks are schematics with estimated wire loads. The next three
are from the same benches with every block a schematic. The model column gives the model's own settling
error 45 ns into hold (tt / ss_cold / ff_hot). Rows marked pending are listed with their reasons in
`signoff/pending`. The logic rows have no analog corner and are shown under tt.

<!-- results:begin -->
<!-- generated by scripts/datasheet_table.py from the CI run on a clean clone of 074809c with the shared documents beside it (HOME empty, bash .ci/run: make test with signoff run signoff/croft_hold.toml and the runs signoff/pfa_core.toml, cs_core.toml, flip_core.toml and gain_crossings.toml one after another beside it, 2026-12-27 02:43:39 to 04:06:21 UTC, 82.7 minutes, with lowest-priority plot, schematic and mismatch runs beside it throughout; every configuration's values.csv equal to the CI run on 0d137fe, 01:24:23 to 02:31:37 UTC; trim codes tt 46, ss 41, ff 51) and signoff sim signoff/croft_hold.toml with every block a schematic (--schematic) on the design of 0d137fe: dc_gain hold loop wake pd power transfer startup sweepk noise at the three corners, 2026-12-27 01:24:48 to 02:34:20 UTC; boost at the three corners (the plot run boost_pvt), 03:54:11 to 03:58:44 UTC; offset at tt with 30 seeds, 02:34:20 to 03:41:06 UTC; lowest priority, beside the CI runs -->
Sign-off run: the CI run on a clean clone of 074809c with the shared documents beside it (HOME empty, bash .ci/run: make test with signoff run signoff/croft_hold.toml and the runs signoff/pfa_core.toml, cs_core.toml, flip_core.toml and gain_crossings.toml one after another beside it, 2026-12-27 02:43:39 to 04:06:21 UTC, 82.7 minutes, with lowest-priority plot, schematic and mismatch runs beside it throughout; every configuration's values.csv equal to the CI run on 0d137fe, 01:24:23 to 02:31:37 UTC; trim codes tt 46, ss 41, ff 51). Schematic: signoff sim signoff/croft_hold.toml with every block a schematic (--schematic) on the design of 0d137fe: dc_gain hold loop wake pd power transfer startup sweepk noise at the three corners, 2026-12-27 01:24:48 to 02:34:20 UTC; boost at the three corners (the plot run boost_pvt), 03:54:11 to 03:58:44 UTC; offset at tt with 30 seeds, 02:34:20 to 03:41:06 UTC; lowest priority, beside the CI runs.

| row | limit | tt | ss_cold | ff_hot | netlist | tt (sch.) | ss_cold (sch.) | ff_hot (sch.) | model | status |
|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | ≥ 70 dB | 75.1 | 75.18 | 75 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 75.05 | 75.14 | 74.91 | – | met on the schematic |
| code_neighbours | ≤ 0 codes | 0 | 0 | 0 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0 | 0 | 0 | – | met on the schematic |
| hold_settling | ≤ 0.05 % of 0.8 V | 0.0003587 | 0.001632 | 0.004547 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 5.514e-05 | 0.00315 | 0.00237 | 0.000229 / 0.00139 / 0.00425 | met on the schematic |
| phase_margin | ≥ 55 deg | 71.54 | 71.15 | 68.91 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 72.49 | 72.88 | 69.65 | – | met on the schematic |
| wake_up | ≤ 1000 ns | 594.6 | 594.6 | 594.6 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 594.6 | 594.6 | 594.6 | – | met on the schematic |
| pd_current | ≤ 1 uA | – | – | 0.5527 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.01384 | 0.001749 | 0.5536 | – | met on the schematic |
| active_power | ≤ 2.6 mW | 1.775 | – | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 1.766 | 1.387 | 2.197 | – | met on the schematic |
| output_offset | ≤ 4 mV | 0.0835 | – | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.08254 | – | – | – | met on the schematic |
| model_agreement | ≤ 0.01 % of 0.8 V | 0.001757 | 0.006244 | 0.004937 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | – | – | – | – | met on the schematic |
| sample_accuracy | ≤ 0.05 % of 0.8 V | 0.001885 | – | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.001208 | 0.03091 | 0.007294 | – | met on the schematic |
| track_phase_margin | ≥ 55 deg | 65.23 | 68.78 | 59.26 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 66.3 | 70.78 | 60.19 | – | met on the schematic |
| cm_phase_margin | ≥ 55 deg | 69.13 | 70.48 | 67.41 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 69.09 | 70.36 | 67.43 | – | met on the schematic |
| bias_startup | ≤ 1000 ns | 30.85 | 61.45 | 14.89 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 30.85 | 61.45 | 14.89 | – | met on the schematic |
| logic_bench | ≤ 0 checks | 0 | – | – | no netlist: RTL, model and flow (command bench) | – | – | – | – | met |
| logic_reset | ≤ 0 outputs | 0 | – | – | no netlist: RTL, model and flow (command bench) | – | – | – | – | met |
| logic_route | ≤ 0 violations | 0 | – | – | no netlist: RTL, model and flow (command bench) | – | – | – | – | met |
| logic_slack_slow | ≥ 0 ns | 0.2875 | – | – | no netlist: RTL, model and flow (command bench) | – | – | – | – | met |
| logic_slack_fast | ≥ 0 ns | 0.1091 | – | – | no netlist: RTL, model and flow (command bench) | – | – | – | – | met |
| sampled_noise | ≤ 120 uVrms | 139.7 | 133.4 | 175.2 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 139.8 | 133.2 | 176 | – | stretch; missed on the schematic (stretch) |
| model_sndr | ≥ 66 dB | 66.2 | 66.58 | 64.23 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | – | – | – | – | stretch; missed on the schematic (stretch) |
| cm_loop | ≤ 10 mV | 0.8055 | 2.446 | 2.111 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 1.341 | 3.22 | 2.84 | – | met on the schematic |
| input_ron | ≤ 300 ohm | 106 | 147.7 | 94.94 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 101.8 | 138.1 | 92.83 | – | met on the schematic |
| input_delta_r | ≤ 12 ohm | 1.133 | 2.491 | 0.69 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 1.12 | 2.386 | 0.686 | – | met on the schematic |
| switch_stress | ≤ 1.32 V | 1.423 | 1.434 | 1.379 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 1.286 | 1.203 | 1.405 | – | pending |
| boost_margin | ≥ 0.3 ns | 0.6213 | 0.8786 | 0.5052 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.6352 | 0.902 | 0.5098 | – | met on the schematic |
| boost_droop | ≤ 10 % | 0.018 | 0.0024 | 0.3048 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.0207 | 0.0027 | 0.3324 | – | met on the schematic |
| tran_sndr | ≥ 70 dB | 92.96 | 75.37 | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | – | – | – | – | met on the schematic |
| trim_margin | ≥ 0 steps | 0.5232 | 0.6978 | 1.12 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | -0.7191 | -1.391 | 0.8197 | – | met on the schematic |
| gr_step | ≤ 0.015 G0 | 0.01205 | 0.01098 | 0.01301 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged), flip_array (fingers merged); other blocks schematic | 0.01204 | 0.01097 | 0.01299 | – | met on the schematic |
| hold_settling (pfa_core) | ≤ 0.05 % of 0.8 V | 0.0004181 | 0.001523 | 0.005354 | extracted: pfa_stage (as extracted), cs_stage (fingers merged, the bench's include), flip_array (fingers merged, the bench's include); other blocks schematic | – | – | – | – | met |
| phase_margin (cs_core) | ≥ 55 deg | 71.32 | 70.92 | 68.74 | extracted: pfa_stage (fingers merged, the bench's include), cs_stage (as extracted), flip_array (fingers merged, the bench's include); other blocks schematic | – | – | – | – | met |
| hold_settling (flip_core) | ≤ 0.05 % of 0.8 V | 0.0002998 | 0.00167 | 0.004705 | extracted: pfa_stage (fingers merged, the bench's include), cs_stage (fingers merged, the bench's include), flip_array (as extracted); other blocks schematic | – | – | – | – | met |
| dc_gain_rc_bcs (gain_crossings) | ≥ 70 dB | 87.95 | 90.31 | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged); other blocks schematic | – | – | – | – | met on the schematic |
| code_neighbours_rc_bcs (gain_crossings) | ≤ 0 codes | 0 | 0 | – | extracted: pfa_stage (fingers merged), cs_stage (fingers merged); other blocks schematic | – | – | – | – | met on the schematic |
| dc_gain_rc_wcs (gain_crossings) | ≥ 70 dB | 74.71 | – | 74.01 | extracted: pfa_stage (fingers merged), cs_stage (fingers merged); other blocks schematic | – | – | – | – | met on the schematic |
<!-- results:end -->

## Noise

The sampled noise is an estimate from the noise bench (row sampled_noise, a stretch row: at most
120 µVrms at every corner). ngspice has no periodic noise analysis, so the bench holds the phases static
and runs two small-signal noise analyses of the amplifier with the flip array and the bias generator: one
in hold (flip switches on) and one in track (reset and input switches on). Each integrates the
differential output noise from 1 kHz to 10 GHz. The estimate adds, in power, 2kT/Cs for the input
sampled onto 2 pF a side, the track part (what the capacitors store at the sampling instant) and the hold
part (what the next stage samples).

What the estimate leaves out, and which way each goes:
- The phases are added as if independent. The amplifier's noise below about the sampling rate (flicker,
  the leakage noise of the switches at the top plates) is stored in track and cancelled in hold, as its
  offset is, but the estimate counts it twice. High.
- The hold part runs to 10 GHz. A next stage that samples through its own switch sees less of it. High.
- The track part is read at the outputs. The charge the capacitors keep follows the top plates, where the
  input pair's gate noise and the reset switch's own noise also arrive, and there the same phase reads
  more. The bench prints that reading beside the estimate, not in it. Low.
- No mismatch, one operating point (the outputs at vcm), and no noise of the phase generator's edges
  (jitter). Either way.

How the noise is spent. Past the loop's crossover Cc ties each first-stage output to its output, so the
output stage works as a diode and its noise integrates to about kT over its output node's capacitance,
whatever its gm. A 3.5 pF capacitor between the outputs (differential only, so the common-mode loop does
not see it) raises that capacitance, and the stage runs at 0.5 mA a side to keep the second pole where
the track loop needs it. The first stage's part goes as kT/(beta Cc), so Cc is 5.5 pF. Further cuts cost
more than the power row allows: see the design notes ("Sampled noise").

The bench also lists each phase's largest contributors. At tt, in the CI run on a clean clone of 0d137fe
(2026-12-27 01:24:23 to 02:31:37 UTC, the three blocks extracted), the estimate is 139.74 µVrms: 2kT/Cs
64.37, track 82.25 and hold 92.83 µVrms (133.42 at ss_cold, 175.18 at ff_hot: the stretch row is missed at
every corner). Each row below is one device of a matched pair, and the pair gives twice its share.

| contributor (one of a pair) | hold, µVrms | share | track, µVrms | share | largest sources |
|---|---|---|---|---|---|
| pfa_stage PMOS load (48u/1u) | 30.00 | 10.4 % | 25.60 | 9.7 % | channel 74 to 75 %, induced gate 17 to 18 % |
| cs_stage PMOS common source (432u/0.5u) | 28.75 | 9.6 % | 27.31 | 11.0 % | channel 82 to 83 %, induced gate 16 % |
| pfa_stage input device M1 (80u/1u) | 27.61 | 8.8 % | 23.45 | 8.1 % | channel 69 to 73 %, induced gate 16 to 22 % |
| cs_stage zero resistor Rz (rppd, 354 Ω) | 24.22 | 6.8 % | 22.89 | 7.7 % | body 95 % |
| cs_stage NMOS load (108u/1u) | 18.66 | 4.0 % | 17.73 | 4.7 % | channel 79 %, induced gate 20 % |
| k-network PMOS (0.25u/0.5u) | 15.40 | 2.8 % | 12.14 | 2.2 % | flicker 64 to 69 % |
| by block: pfa_stage / cs_stage / flip_array | 66.59 / 59.44 / 25.52 | 51.5 / 41.0 / 7.6 % | 56.03 / 56.38 / 20.43 | 46.4 / 47.0 / 6.2 % | |

At the top plates the track phase reads 141.50 µVrms at tt (143.59 at ss_cold, 154.81 at ff_hot) in the
same run, against 82.25 at the outputs.

## Trimming

Each process corner has one k-network code, committed in `design/trim_codes.spice` and applied to the
trim pins as a static code. `make sweep-k CORNER=tt|ss|ff` finds it. It simulates the DC gain of every
code at 27 °C and 1.2 V, then keeps the codes that neither latch nor border a latching code and whose
neighbours stay non-latching at all nine supply and temperature points. Of those it takes the one with
the highest least gain, with a margin of one trim step plus three sigma of mismatch at every point. The
sign-off run checks the committed code's neighbours and margin rather than repeating the whole search.

The code follows the transistor corner alone, while the boost also follows the poly resistor of the bias
generator, which sets the current of the cross-coupled pair. Fast passives give the most boost, so the
search and the sign-off check judge each code at the nine points with fast and with slow passives too.
A higher code gives less boost. Where the gain is least, at 1.08 V and 85 °C, the boost adds only a few
dB, so the codes chosen this way still meet the DC gain row at every point (results table).

| process | code | t5..t0 |
|---|---|---|
| tt | 46 | 101110 |
| ss | 41 | 101001 |
| ff | 51 | 110011 |

The trim pins must be static while the IP runs. A code chosen for one process corner is not valid at
another, and codes 0 and 63 are never chosen.

## Power-down and wake-up

The current in power-down is the sum of the positive currents into every pin, measured with clk still
running at the pin. The clock is gated inside, and the ibias pin's series cut-off opens so that the
bench's bias mirror drops out.

After pd falls, two registers synchronise the release to rising edges of clk. The bias generator starts
on the second rising edge, and a preset then holds the outputs and the common-mode loop at vcm for three
more clock periods while the bias settles. The first period after the preset is always a full track, so
the first good hold comes six or seven periods after the release. At slow corners the first hold after
the preset lies at the edge of the 0.05 % band. The sequencing logic is the RTL
`rtl/wake_seq.sv`, taken through the kit's stock OpenROAD flow; the transistor benches run its routed
netlist, every instance of it.

| event | when |
|---|---|
| bias on (pda falls) | second rising edge of clk after pd falls |
| preset released, track starts | three rising edges later |
| first hold within 0.05 % | the wake_up row of the results table |
| power-down entry | asynchronous: the phases stop and the ties close as pd rises |

## Integration notes

- Drive each input from at most 500 Ω. The gate-boosted input switches add 95 to 148 Ω over the swing
  and the corners, and their resistance's even part over the swing is under 2.5 Ω (row input_delta_r). A
  full-scale 4.84 MHz input then gives an SNDR of the whole circuit without noise of 93.0 dB at tt and
  75.4 dB at ss_cold (row tran_sndr, the CI run on 0d137fe), so near Nyquist the sampled noise, not the
  distortion, sets the SNDR.
- Keep the input common mode at vcm. With it 0.1 V above or below vcm the held value stays within
  0.0103 % of 0.8 V at tt and ff_hot and within 0.046 % at ss_cold (inputs below vcm). The output common
  mode 45 ns into hold, however, moves by up to 0.31 V per volt of the input's offset (ss_cold, inputs above
  vcm; 0.13 to 0.21 V/V otherwise), against 0.8 to 2.4 mV with the inputs at vcm (make icm's command on
  this design, 2026-12-27 03:41 to 04:21 UTC, and the hold bench of the CI run on 0d137fe; design notes). Scaled linearly
  from those runs, the output common mode stays within the 10 mV of the common-mode row for an input
  common mode from about vcm − 70 mV to vcm + 30 mV. That range is an estimate and was not simulated at its
  ends.
- The held value lies within 0.05 % of full scale of the input at the three corners we sign off, but not
  at slow devices with 1.08 V and 85 °C, where it also depends on the previous sample because the reset in
  track leaves part of the previous held value.
- Load each output with 2 pF. The hold loop's margins are judged with that load and with the flip
  capacitors, so a heavier load lowers them.
- Take vcm from a low-impedance 0.6 V reference. It feeds the top-plate reset, the output ties and the
  common-mode loop. Around the end of the preset after a wake the IP draws up to about 0.12 mA from it for
  about 200 ns: the bench's 1 kΩ source then sags by up to 0.12 V (wake bench at tt, case ph300, signoff
  sim wake --corner tt on this design, 2026-12-27 04:00 to 04:21 UTC), which a vcm shared by many columns
  must absorb.
- Sink 10 µA at ibias from a mirror. The pin rises towards vdd in power-down, so the mirror must tolerate
  that.
- The trim code is a process-corner setting (see "Trimming"). Tie the pins to static levels.
- Release pd at any point of the clock. The IP synchronises it, and its first hold comes after the wake
  sequence above. A short power-down runs the whole wake sequence again.

## Layout

Three blocks are drawn from the kit's device cells by one script each (`make layout`), each symmetric
about a vertical axis; their extracted netlists (capacitance only, parallel fingers merged) stand in
for their schematics in every row. The rest (bias_gen, sc_cmfb, phase_gen and the routed sequencing
logic) are schematics with estimated wire loads.

| block | drawn as | size (µm) | area (µm²) |
|---|---|---|---|
| pfa_stage | the input pair in common centroid, its cascodes, loads, cross-coupled pair and k-network | 109.6 × 103.3 | 11320 |
| cs_stage | the two common-source PMOS interdigitated in one n-well, the cascoded loads beneath, Cc and Rz of each side mirrored | 128.6 × 192.1 | 24708 |
| flip_array | the 4 + 4 Cs units in one common-centroid array ringed by dummies, the switches and the bootstraps beneath, mirrored | 124.6 × 181.8 | 22657 |

The sizes are printed by the drawing scripts (`make layout` on the design of fd7689e); the plots are
`doc/pfa_stage_layout.png`, `doc/cs_stage_layout.png` and `doc/flip_array_layout.png`. In the sampling
array, an off copy of each reset switch runs from one side's top plates to the other side's output: the
reset switches' own finger metal couples each top plate to its output by 6.3 fF, which in hold lies beside
Cs, and the copy's equal coupling to the other output cancels it in the differential mode (design notes).

## The model

`model/croft_hold.sv` is a real-number SystemVerilog model for system simulation (Icarus, `-g2012`). It
contains the sequencing RTL itself, so its wake-up and power-down behave as the circuit's do. In track the
output resets to vcm and each bottom plate follows its input through the source resistance and the input
switch's level-dependent resistance. The held value is taken when the reset opens, plus a seeded sample
of the sampled noise. In hold the output follows a loop of three poles and one zero with a slew limit and
an initial feedthrough:

    L(s) = a0 beta (1 + s/wz) / ((1 + s/w1) (1 + s/wp2) (1 + s/wp3)),   w1 = wc / (a0 beta)
    a' = w1 (a0 beta (vs - vo) - a), at most sr in size;   b' = wp2 (a - b);   vo' = wp3 (b + b'/wz - vo)

The dominant node a slews; b and the output vo follow it through two upper poles and a zero, which stand
for the Miller output stage's second pole, its nulling resistor's zero and that resistor's pole with the
first stage's output. With wz equal to wp2 or wp3 the pair cancels and the loop is two-pole, as the fit
finds at tt; at ss_cold and ff_hot the three lie apart (design notes).

| parameter | meaning | from which block run |
|---|---|---|
| a0 | open-loop DC gain | pfb_amp open loop at the committed code, 0 V output |
| beta | feedback factor in hold | a 2 mV step at the break of the hold configuration |
| wc, wp2, wp3, wz | crossover, second and third poles and the zero of the hold loop | fitted together to a step of the hold's own size at the break, with the slew limit, over the error from 5 % to 0.05 % (wp2, wp3 and wz between wc and 100 wc) |
| sr, ff | slew rate and feedthrough | the same large step |
| td_p1e, td_p2, td_r | clk to sampling instant, clk to hold, clk rise to end of hold | phase_gen with its loads |
| ron0, ron1, ron2 | input switch resistance against level | the gate-boosted input switch at nine levels over 0.4 to 0.8 V (the boost bench), fitted |
| noise | rms of the sampled noise | the noise bench's estimate |
| t_bias | bias settling after wake | the plan's 250 ns budget |

`make model CORNER=tt|ss|ff` runs those block simulations at the corner, the model and the transistor
hold bench on the same stimulus, and prints the larger difference in settling error at 45 ns and at the
time the transistor error last crosses 0.05 % of 0.8 V (row model_agreement). `make sndr` runs the model
on a 4096-sample coherent sine near Nyquist with its noise (stretch row model_sndr). At tt and ss_cold the
same bench also runs a noiseless 64-sample transistor record of the whole circuit (row tran_sndr) with the
model on the same record beside it. The model's
parameters are fitted to the hold step, never to the hold bench that the row compares with. Its loop does
not reproduce the small-signal loop gain, whose crossover the loop bench gives.

## The sequencing logic

The RTL is synthesised, placed and routed by the kit's stock OpenROAD flow (`make flow`, `flow/`) with the
slow and fast Liberty corners and a 5 % derate. Its fill cells have no devices, since decap cells leak
through their gate oxide in power-down. The routed design has five registers, three clock buffers, two
inverters and a tie cell. The flow's route violations and its worst slack at each corner are the logic
rows of the results table. `design/wake_seq.spice` is the routed netlist typed out by `flow/to_spice.py`,
and the flow bench fails when a new run differs from it.

## Plots

The plots are made by `doc/plots/make_plots.py` from the runs that `doc/plots/captions.md` names.

| plot | file |
|---|---|
| DC gain against trim code at 27 °C, each process | `doc/plots/gain_vs_code.png` |
| DC gain against output level at the chosen code | `doc/plots/gain_vs_level.png` |
| hold settling, schematic, extracted blocks and model | `doc/plots/hold_settling.png` |
| hold and track loop gain | `doc/plots/loop_gain.png` |
| wake-up with the bias nets | `doc/plots/wake.png` |
| output offset over 30 mismatch seeds | `doc/plots/offset_histogram.png` |
| input switch resistance against level, and one period of the bootstrap | `doc/plots/boost.png` |
| the drawn first stage | `doc/pfa_stage_layout.png` |
| the drawn output stage | `doc/cs_stage_layout.png` |
| the drawn sampling array | `doc/flip_array_layout.png` |

## Open items

The rows still pending, each with its reason and best figure, are printed by CI from `signoff/pending`.
At the time of the run named in the results table they are the following:
- the two stretch rows. The sampled noise is missed at every corner (about 133 to 175 µVrms against
  120; see "Noise"). The model's SNDR, which that noise limits, meets the 66 dB at tt and ss_cold and
  misses it at ff_hot (64.2 dB).
- the switch stress row, missed at every corner with the drawn array (1.38 to 1.43 V against 1.32 V);
- the output common mode's range against the input common mode (see the integration notes);
- the common-mode row at one crossing corner;
- the planted fault on the first divider's power-down cut-off, which the power-down row does not catch
  (the dc_gain row catches it);
- the trim margin on the every-block-schematic run at tt and ss_cold, where the mismatch sigma of the
  schematic's pieces is larger than on the extraction that the sign-off run judges;
- the full trim search, which runs outside CI (run on this design with the rule over the passives
  spread: it chose the codes above).
