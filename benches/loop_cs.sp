loop_cs: hold-loop phase margin at the chosen code with the drawn cs_stage extracted; also the track and common-mode loops
* signoff supplies cs_stage alone (extracted); the other leaves come from here, pfa_stage as its merged extraction
.include build/extracted/pfa_stage.merged.spice
.include design/sc_cmfb.spice
.include design/bias_gen.spice
.include design/flip_array.spice
.include benches/loop.inc
.end
