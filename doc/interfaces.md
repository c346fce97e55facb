# Croft-Hold block interfaces

The ports and bias conventions that the six leaf blocks share. Levels and budgets are those of the
Croft-Hold architecture ("Top-level ports", "Blocks and budgets"); this page fixes the names and the
bias units so that each block can be built and tested alone.

## Sign conventions
- `pfb_amp`: inputs `xp xn`, outputs `voutp voutn`, with voutp − voutn = −A·(xp − xn). So `xp` is the
  input whose own-side output `voutp` is inverting: the flip capacitor on `xp` closes onto `voutp`,
  and the track reset ties `voutp` to `xp` (each output to its opposite-sense input).
- `pfa_stage`: the input device gated by `xp` has its drain on `o1n`; the one gated by `xn` drains
  into `o1p`. So o1p − o1n = +A1·(xp − xn). `cs_stage` inverts: `o1p` drives `voutp`, `o1n` drives `voutn`.
- The cross-coupled M2 pair: the device draining into `o1p` takes its gate from the k-network chain
  whose input is `o1n`, and vice versa (negative conductance −k·gm2 per side).
- Flip array: the capacitor whose top plate is `xp` samples `vinp` in track and flips onto `voutp` in
  hold, so voutp − voutn = vinp − vinn (sampled).

## Bias nets (voltages from `bias_gen`)
Each bias is the gate voltage of one reference unit in `bias_gen`; a block mirrors it with the same
unit (same L, W in whole units, separate instances), so its current is n × the unit current.

| net | reference unit in bias_gen | unit current | in power-down |
|---|---|---|---|
| `vbn` | sg13_lv_nmos W = 2 µm, L = 1 µm, diode | 10 µA (from the ibias pin) | tied to vss |
| `vbp` | sg13_lv_pmos W = 8 µm, L = 1 µm, diode | 10 µA (from the ibias pin) | tied to vdd |
| `vbc` | sg13_lv_nmos W = 2 µm, L = 1 µm, diode of a constant-gm loop | ≈ 10 µA at tt, 27 C | tied to vss |
| `vbref` | sg13_lv_nmos W = 2 µm, L = 1 µm, diode (own branch) | 10 µA (from the ibias pin) | tied to vss |

## Control nets (from `phase_gen`, full-swing CMOS, each with its complement `..b`)
| net | high means |
|---|---|
| `pda` / `pdab` | analog power-down (every static branch cut, ties applied) |
| `p1e` / `p1eb` | early track phase: unity-gain reset switches closed (opens first at the falling clk edge) |
| `p1d` / `p1db` | delayed track phase: input switches closed (opens ≈ 0.5 ns after p1e) |
| `p2` / `p2b` | hold phase: flip switches closed (≥ 0.5 ns after p1d opens) |
| `pre` / `preb` | common-mode preset: high throughout power-down and for the K wake cycles after it; sc_cmfb ties `ctl` to `vbref` and both outputs to `vcm` |

## Subcircuit lines
```
.subckt pfa_stage xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss
.subckt cs_stage  o1p o1n voutp voutn vbn pda pdab vdd vss
.subckt sc_cmfb   voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss
.subckt pfb_amp   xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss
.subckt bias_gen  ibias vbn vbp vbc vbref pda pdab vdd vss
.subckt flip_array vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss
.subckt phase_gen clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss
.subckt croft_hold vinp vinn voutp voutn vcm ibias clk pd t0 t1 t2 t3 t4 t5 vdd vss
```
`ctl` is the sc_cmfb output; `pfa_stage` takes it on an NMOS gate whose current a PMOS diode mirrors
into part of the first-stage loads, so that the common-mode loop through both stages is negative
(second review, case 1). The sc_cmfb refresh level `vbref` is that NMOS's gate bias.

## Power-down ties (nothing floats)
- `flip_array`, while `pda`: top plates `xp xn`, both bottom plates and both outputs tied to `vcm`;
  every phase switch open (phase_gen holds p1e, p1d, p2 low).
- `sc_cmfb`, while `pre` (which covers power-down): `ctl` to `vbref`, outputs to `vcm`, refresh
  capacitors across `vcm`/`vbref`.
- `bias_gen`, while `pda`: the ibias pin's series cut-off open, every bias tied to its off rail.
- `cs_stage`, while `pre` (its `pda/pdab` ports are wired to `pre/preb` in `pfb_amp`): off through the
  whole preset, so the preset ties hold the outputs at `vcm` while the sense capacitors charge.
- `pfa_stage` while `pda` and `cs_stage` while `pre`: every static branch cut by a minimum-length device, `o1p o1n`
  clamped to vdd, the M2 gates to vss; a minimum-length cut-off between each output and vss.
