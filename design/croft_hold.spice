* croft_hold: fully differential flip-around sample-and-hold, the whole IP (Croft-Hold architecture,
* "Block diagram"). A level: it holds no devices of its own, only the four blocks and pfb_amp.
* Ports: vinp vinn (CM = vcm, +-0.2 V each), voutp voutn (2 pF per side outside), vcm (0.6 V), ibias (10 uA
* sunk), clk (10 MHz, high = track, falling edge = sampling instant), pd (high = power-down, asynchronous),
* t0..t5 (static k-network trim code, t0 = LSB), vdd, vss.
* Needs design/pfb_amp.spice (the amplifier level) included beside it.
.subckt croft_hold vinp vinn voutp voutn vcm ibias clk pd t0 t1 t2 t3 t4 t5 vdd vss
* phase generation: non-overlapping track/hold phases, pd synchronised to clk, wake count, preset
xpg clk pd p1e p1eb p1d p1db p2 p2b pre preb pda pdab vdd vss phase_gen
* biases: mirrors of ibias, constant-gm leg for the M2 tail, vbref; pin cut-off and tie-offs in power-down
xbg ibias vbn vbp vbc vbref pda pdab vdd vss bias_gen
* sampling and flip capacitors (2 pF per side) with their transmission-gate switches
xfa vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab vdd vss flip_array
* the amplifier: positive-feedback first stage with its k-network, Miller second stage, SC CMFB
xamp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss pfb_amp
.ends croft_hold
