* pfb_amp: the Croft-Hold amplifier = pfa_stage + cs_stage + sc_cmfb. No devices of its own.
* Ports: xp xn (inputs), voutp voutn (outputs, voutp - voutn = -A (xp - xn)), vcm, t0..t5 (trim code),
*   vbn vbp vbc vbref (bias gates, docs/interfaces.md), p1e/p1eb p2/p2b pre/preb (phases), pda/pdab, vdd, vss.
* Sign: xp -> o1n (pfa_stage) -> voutn (cs_stage): xp raises voutn and lowers voutp.
* The leaves (pfa_stage, cs_stage, sc_cmfb) are not included here: signoff supplies the leaf
* netlists, and a bench run by hand includes them before this file.
.subckt pfb_amp xp xn voutp voutn vcm t0 t1 t2 t3 t4 t5 vbn vbp vbc vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss
XPFA xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss pfa_stage
* cs_stage is held off by pre (which covers power-down and the K wake cycles), not by pda: with the output
* stage off, the preset ties hold both outputs at vcm while ctl sits at vbref, so the sense capacitors start
* with vcm - vbref. Driven by pda, the running output stage overpowered the ties and the output common mode
* sat at 1.1 V when pre fell (hold bench, tt; docs/design-notes.md).
XCS  o1p o1n voutp voutn vbn pre preb vdd vss cs_stage
XCM  voutp voutn ctl vcm vbref p1e p1eb p2 p2b pre preb pda pdab vdd vss sc_cmfb
.ends pfb_amp
