hold: hold settling error 45 ns into hold, 10 MS/s, 0.8 Vpp differential input alternating each period, 2 pF per side
.include design/pfb_amp.spice
.include design/croft_hold.spice
.include design/trim_codes.spice
.include benches/ports.inc
.include benches/hold.inc
.end
