* three fingers of one NMOS (drain and source alternating), one lone PMOS, two capacitors
.subckt core a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=1u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
Cw0 a b 3.0e-15
C1 g vss 1.5f
.ends core
