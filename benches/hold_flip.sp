hold_flip: hold settling 45 ns into hold with the drawn flip_array extracted, 10 MS/s, 0.8 Vpp differential, 2 pF per side
.include build/extracted/pfa_stage.merged.spice
.include build/extracted/cs_stage.merged.spice
.include design/sc_cmfb.spice
.include design/bias_gen.spice
.include design/wake_seq.spice
.include design/phase_gen.spice
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc
.include benches/hold.inc
.end
