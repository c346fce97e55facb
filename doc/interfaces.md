# Croft-Hold ports and interfaces

This page gives, once, the ports, levels, units and budgets that the block files and benches rely on.
The block files under `design/` carry only the reasons for their sizes. Budgets are the Croft-Hold
architecture's ("Blocks and budgets"); figures measured against them are in the design notes and the
README's results table, each with its run.

## How the blocks connect

`croft_hold` holds `phase_gen`, `bias_gen`, `flip_array` and the amplifier level `pfb_amp`, which holds
`pfa_stage`, `cs_stage` and `sc_cmfb`. Both levels carry the wire loads of the nets between their blocks.
pfa_stage, cs_stage and flip_array are drawn: the whole circuit simulates their extracted netlists.
The leaves are not included by the levels: signoff supplies them, and a deck run by hand includes them
before the levels.

```
.subckt croft_hold vinp vinn voutp voutn vcm ibias clk pd t0 t1 t2 t3 t4 t5 vdd vss
.subckt pfb_amp   xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss
.subckt pfa_stage xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss
.subckt cs_stage  o1p o1n voutp voutn vbn pda pdab vdd vss
.subckt sc_cmfb   voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss
.subckt bias_gen  ibias vbn vbp vbc vbref pda pdab vdd vss
.subckt flip_array vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss
.subckt phase_gen clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss
```

## Top-level ports (`croft_hold`)

| port | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vinp, vinn | in | CM = vcm, each ±0.2 V | sampled on the clk pin's falling edge |
| voutp, voutn | out | CM = vcm, each ±0.2 V | 2 pF per side outside; voutp − voutn = sampled vinp − vinn |
| vcm | in | 0.6 V | reference for the top plates, the outputs and the CMFB |
| ibias | in | 10 µA sunk | rises towards vdd in power-down (its series cut-off opens) |
| clk | in | 10 MHz, 50 % | high = track, falling edge = sampling instant |
| pd | in | high = power-down | asynchronous; its release takes effect at a clk rising edge |
| t0..t5 | in | static CMOS | binary k-network trim code, t0 = LSB; the committed code of each process is in `design/trim_codes.spice` |

## Block ports

| block | port | level or meaning |
|---|---|---|
| pfa_stage | xp, xn | inputs, CM = vcm; xp drains (through its cascode) into o1n |
| | o1p, o1n | outputs to cs_stage, about vdd − 0.5 V (0.55 to 0.94 V over the corners); o1p − o1n = +A1 (xp − xn) |
| | ctl | CMFB control, about vbref at balance, on three NMOS vbref units mirrored into the loads |
| | t0..t5 | trim: t = vdd puts that bit's devices in the first divider's bottom bank |
| | vbn, vbp, vbc | bias gates (units below) |
| cs_stage | o1p, o1n | gates of the PMOS common-source devices; o1p drives voutp |
| | voutp, voutn | outputs, CM = vcm, 2 pF and the flip array per side |
| | pda, pdab | wired to pre, preb in pfb_amp: off through the whole preset |
| sc_cmfb | ctl | output to pfa_stage; ctl = vout CM − vcm + vbref with the sense capacitors at vcm − vbref |
| | p1e, p2, pre | share in track, recharge in hold, preset in power-down and wake |
| bias_gen | ibias | the pin, 10 µA sunk |
| | vbn, vbp, vbc, vbref | bias gates (units below) |
| flip_array | xp, xn | top plates = amplifier inputs |
| | p1d, p2, p1e | input onto the bottom plate, bottom plate onto the output, unity-gain reset; p1e's fall also starts the input switches' de-boost, p1d's rise their bootstrap's delay |
| phase_gen | all outputs | full swing, each with its complement |

## Bias nets

Each bias is the gate voltage of one reference unit in `bias_gen`; a block mirrors it with the same unit
(same L, W in whole units, separate instances), so its current is n times the unit current.

| net | reference unit | unit current | in power-down |
|---|---|---|---|
| vbn | sg13_lv_nmos W = 2 µm, L = 1 µm, diode | 10 µA from the ibias pin | tied to vss |
| vbp | sg13_lv_pmos W = 8 µm, L = 1 µm, diode | 10 µA from the ibias pin | tied to vdd |
| vbc | sg13_lv_nmos W = 2 µm, L = 1 µm, diode of the constant-gm loop | about 10 µA at tt, 27 C | tied to vss |
| vbref | sg13_lv_nmos W = 2 µm, L = 1 µm, diode of its own | 10 µA from the ibias pin | tied to vss |

## Control nets from `phase_gen`

| net | high means |
|---|---|
| pda / pdab | analog power-down: every static branch cut, ties applied |
| p1e / p1eb | early track: the unity-gain reset switches closed; opens first at the falling clk edge |
| p1d / p1db | delayed track: the input switches closed; opens 0.33 to 0.55 ns after p1e |
| p2 / p2b | hold: the flip switches closed; closes at least 0.5 ns after p1d opens |
| pre / preb | common-mode preset: high through power-down and the three wake cycles after it |

The order of the phases comes from a NAND latch whose two halves each wait for the other's driven
outputs, not from open delay chains. At the rising clk edge p2 opens first, and p1e and p1d close only
after both p2 and p2b have opened. In power-down clk is gated at the first gate and pd forces every phase
off through gates it reaches directly. The release of pd reaches the analog side only at a clk rising
edge: two flip-flops synchronise it, `aw` ends pda and starts track, and three more count K = 3 rising
edges before `run` rises and pre falls with clk high, so the first period after a wake is a full track.
The worst time from the release to the first sampling edge with pre low is 550 ns.

## Power-down ties

Nothing floats in power-down.
- flip_array, while pda: top plates, bottom plates and both outputs tied to vcm; every phase switch open;
  each bootstrap capacitor charged across the supply and each boosted gate held at vss (p1d low).
- sc_cmfb, while pre: ctl to vbref, outputs to vcm, refresh capacitors across vcm and vbref.
- bias_gen, while pda: the ibias pin's series cut-off open, every bias tied to its off rail; the pin itself
  is never tied, only the gate node behind the cut-off (R7).
- cs_stage, while pre: both sources cut; the load cascodes, of minimum length, open each output from vss.
- pfa_stage, while pda: every static branch cut by a minimum-length device (the k-network too, R13),
  o1p and o1n clamped to vdd, the M2 gates to vss.

## Budgets

| block | budget (architecture) |
|---|---|
| pfa_stage | ≤ 300 µA with the k-network; gm1 ≥ 1.2 mS a side at ss_cold; unboosted gm1/(go1 + go2) ≥ 30; first divider V_EB ≥ 0.25 V at ss_cold, 1.08 V; k-network and M2-gate bandwidth ≥ 20 MHz at ss_cold |
| cs_stage | ≤ 2 × 400 µA; gm2 ≥ 2.8 mS a side at ss_cold; gain ≥ 34 dB over vcm ± 0.2 V at 1.08 V; Cc about 4 pF a side |
| sc_cmfb | no static current; output CM within 10 mV of vcm |
| bias_gen | ≤ 60 µA including ibias; every bias within 1 % at most 250 ns after release |
| flip_array | Ron over 0.4 to 0.8 V: input ≤ 300 Ω with its even part ΔR ≤ 12 Ω at every corner (E1), flip ≤ 1 kΩ and reset ≤ 500 Ω at ss_cold; no device voltage above 1.32 V (E5); the boosted gate below threshold ≥ 0.3 ns before p2 closes; Cs = 2 pF a side |
| phase_gen | clk pin to p2 closing ≤ 2.5 ns; ≤ 100 µA average; ≤ 0.2 µA in power-down at ff_hot |

cs_stage now runs at 0.47 to 0.53 mA a side with Cc 5.5 pF and a 3.5 pF capacitor between its outputs,
over the budget's 2 × 400 µA and 4 pF: the sampled-noise resize spent the power row's room on it, within
the 2.2 mW design target at tt (Croft-Hold architecture, "Noise (the stretch row)"; design notes,
"Sampled noise").

## Wire loads

Each undrawn block carries, on the nets that leave it and on its inner nets on a gain or feedback path,
one kit `cparasitic` to vss of 0.1 fF per µm of the net's estimated length plus 2 fF per via stack, with
the length in the comment (Croft-Hold architecture, "Wire loads"). The lengths come from this floorplan:
the flip array on the left, pfa_stage in the middle with bias_gen below it, cs_stage and sc_cmfb on the
right, phase_gen below the flip array. A drawn block has no estimated wire loads: its extracted netlist
carries its own.
