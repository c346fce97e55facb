loop_cs: hold-loop phase margin at the chosen code with the drawn cs_stage extracted; also the track and common-mode loops
* signoff supplies cs_stage alone (extracted); the other leaves come from here, the other drawn blocks as their
* merged extractions (make extract)
.include build/extracted/pfa_stage.merged.spice
.include design/sc_cmfb.spice
.include design/bias_gen.spice
.include build/extracted/flip_array.merged.spice
.include benches/loop.inc
.end
