* The bench side of croft_hold's ports (Croft-Hold architecture, "Top-level ports"), for the benches that
* hold the whole circuit: vdd, vcm (0.6 V through 1 kOhm), ibias (benches/ibias.inc), trim pins from the
* committed code, 2 pF on each output, inputs through 500 Ohm, clk through 500 Ohm, and the IP itself.
* The calling deck defines the sources vinp_src, vinn_src and clk_src, and drives the pd pin itself.
.include benches/ibias.inc
.include benches/trim.inc
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm_m 1k
vicm vcm_m vcm 0
rinp vinp_src vinp_m 500
vinpm vinp_m vinp 0
rinn vinn_src vinn_m 500
vinnm vinn_m vinn 0
rclk clk_src clk 500
cl_p voutp 0 2p
cl_n voutn 0 2p
xch vinp vinn voutp voutn vcm ibias clk pd t0 t1 t2 t3 t4 t5 vdd 0 croft_hold
