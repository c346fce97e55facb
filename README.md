# Croft-Hold

Croft-Hold is a fully differential flip-around sample-and-hold IP for the shared 12-bit column readout of an
image sensor, on IHP SG13G2 `sg13_lv` devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It samples a 0.8 Vpp
differential input at 10 MS/s onto 2 pF per side and holds it on a 2 pF load per side to 0.05 %, 45 ns into
hold; it powers down between rows and is holding again within 1 us of wake-up. Its amplifier is a two-stage
Miller amplifier whose first stage (a cascoded NMOS pair) has its output conductance partly cancelled by
positive feedback: a cross-coupled pair, driven through a trimmed geometric-ratio MOS attenuator (the
k-network, six static trim pins), adds the last few dB of DC gain where the first stage is weakest.

```
 clk ──► phase_gen (kit cells) ── p1e p1d p2 (+bars), pre ─────────────┬──────────────┐
  pd ──►  pd sync to clk rise, 3-cycle wake count, clk gated in PD      │              │
                                                                         ▼              ▼
 vinp ─► ┌──────────── flip_array ──────────────┐ xp,xn ┌─ pfa_stage ───────┐ o1 ┌─ cs_stage ─┐ voutp
 vinn ─► │ Cs = 2 pF/side (cap_cmim), TG:       │──────►│ casc. NMOS pair,  │───►│ PMOS CS,   │──┬─► 2 pF
         │ vin→bp (p1d), vout→bp (p2),          │◄──────│ PMOS loads, M2    │    │ NMOS load, │ voutn
         │ reset out→x (p1e); PD: ties to vcm   │ vout  │ cross-coupled +   │    │ Miller RC  │──┤─► 2 pF
         └──────────────────────────────────────┘       │ k-net, trim[5:0]  │◄── ctl ── sc_cmfb ◄─┘
 ibias ─► bias_gen (pin cut-off, PD ties, start-up, constant-gm leg) ─► vbn vbp vbc vbref
   vcm ─────────────────────────────────────────────────────────────────────► sc_cmfb, flip_array
```

## Results

From the sign-off run named in the table's first line (`signoff run signoff/croft_hold.toml`, all corners:
tt 1.2 V 27 C; ss_cold ss 1.08 V -20 C; ff_hot ff 1.32 V 85 C). Worst figure at each corner; "pending" rows
are listed in `signoff/pending` with their reason, and are not signed off.

<!-- results:begin -->
<!-- results:end -->

## Set up and test

```
bash .ci/run          # installs what it uses, prints signoff/pending, then runs: make test
make test             # pytest, then signoff run signoff/croft_hold.toml
```

The project needs `signoff`, the sign-off command of this machine (`signoff help`), with ngspice 45 and the
IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list, and is not a sign-off.

Other commands: `make sim` (the whole circuit at typical, the hold bench), `make sweep-k CORNER=tt|ss|ff`
(the trim-code search; writes `design/trim_codes.spice`), `make corners` (the sign-off run), `make mc` (the
offset row's 30 fixed seeds).

## Layout of the repository

- `design/`: one block a file (`pfa_stage`, `cs_stage`, `sc_cmfb`, `bias_gen`, `flip_array`, `phase_gen`),
  the levels `pfb_amp` and `croft_hold`, and the generated `trim_codes.spice`.
- `benches/`: one plain ngspice deck a row (`dc_gain`, `hold`, `loop`, `wake`, `pd`, `power`, `offset`,
  `noise`), shared includes, and `benches/blocks/` for the block benches.
- `scripts/`: product code: the trim-code search (`sweep_k.py`), the settling and wake measures (`settle.py`,
  `wake.py`), the raw-file reader, the results table's generator.
- `tests/`: pytest; `tests/cases/` holds the inputs the project writes.
- `signoff/`: the configuration, the equal copy of the locked limits, the pending list.
- `docs/`: block interfaces, the review table (`docs/review.md`), design notes; `doc/design_review.rst`:
  the second review's cases that held for the plan.
