* two fingers of one PMOS, a MIM capacitor and a poly resistor as Magic writes them for cs_stage, a capacitor,
* and the tie of a floating node that the extraction adds
.subckt stage o1p voutp zp vdd vss
X0 voutp o1p vdd vdd sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=0.5u
X1 vdd o1p voutp vdd sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=0.5u
X30 voutp zp cap_cmim l=60.2u w=60.2u
X70 zp o1p vss rppd l=4.65u w=3.6u b=0
C0 voutp vss 2.1f
Rfloat0 net_46_4_124_17 0 1e15
.ends stage
