.subckt pfa_stage xp xn o1p o1n ctl t0 t1 t2 t3 t4 t5 vbn vbp vbc pda pdab vdd vss

* INPUT PAIR M1 (common centroid, 4 + 4 units of 10 fingers)
XM1A1 c1n xp s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1A2 c1n xp s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1A3 c1n xp s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1A4 c1n xp s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1B1 c1p xn s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1B2 c1p xn s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1B3 c1p xn s1 vss sg13_lv_nmos w=20u l=1u ng=10
XM1B4 c1p xn s1 vss sg13_lv_nmos w=20u l=1u ng=10

* CASCODES OF M1 (one unit above or below each M1 unit)
XQ1A1 o1n vk c1n vss sg13_lv_nmos w=10u l=0.5u ng=5   ; weak inversion: leaves M1 about 0.15 V
XQ1A2 o1n vk c1n vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1A3 o1n vk c1n vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1A4 o1n vk c1n vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1B1 o1p vk c1p vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1B2 o1p vk c1p vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1B3 o1p vk c1p vss sg13_lv_nmos w=10u l=0.5u ng=5
XQ1B4 o1p vk c1p vss sg13_lv_nmos w=10u l=0.5u ng=5
XKS vk vbp vdd vdd sg13_lv_pmos w=8u l=1u           ; one vbp unit into the diode
XKD vk vk s1 vss sg13_lv_nmos w=1u l=1.2u           ; on M1's source: M1's Vds follows neither vdd nor the input CM
XKZ vk pda vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAIL OF M1 (20 vbn units)
XTC1 s1 pdab nt1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; wide: under 10 mV drop
XT101 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT102 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT103 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT104 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT105 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT106 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT107 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT108 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT109 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT110 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT111 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT112 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT113 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT114 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT115 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT116 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT117 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT118 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT119 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u
XT120 nt1 vbn vss vss sg13_lv_nmos w=2u l=1u

* CROSS-COUPLED PAIR M2 (2 + 2 units, its tail between the halves)
XM2A1 o1p ga s2 vss sg13_lv_nmos w=36u l=1.5u ng=18   ; deep weak inversion; L = 1.5u keeps the M2-gate pole above 150 MHz
XM2A2 o1p ga s2 vss sg13_lv_nmos w=36u l=1.5u ng=18
XM2B1 o1n gb s2 vss sg13_lv_nmos w=36u l=1.5u ng=18
XM2B2 o1n gb s2 vss sg13_lv_nmos w=36u l=1.5u ng=18
XTC2 s2 pdab nt2 vss sg13_lv_nmos w=10u l=0.13u ng=5
XT201 nt2 vbc vss vss sg13_lv_nmos w=1.5u l=1u      ; 3/4 of a vbc unit: a full one latched at -20 C, 1.32 V

* LOADS AND CMFB MIRROR (3 + 3 units from one diode unit)
XCP1 o1p pc vdd vdd sg13_lv_pmos w=16u l=1u        ; 16u: 150 mV above Vdsat at 85 C, 1.08 V (8u: 80 mV, gds 1.6x)
XCP2 o1p pc vdd vdd sg13_lv_pmos w=16u l=1u
XCP3 o1p pc vdd vdd sg13_lv_pmos w=16u l=1u
XCN1 o1n pc vdd vdd sg13_lv_pmos w=16u l=1u
XCN2 o1n pc vdd vdd sg13_lv_pmos w=16u l=1u
XCN3 o1n pc vdd vdd sg13_lv_pmos w=16u l=1u
XCD1 pc pc vdd vdd sg13_lv_pmos w=16u l=1u
XCC pc pdab nc vss sg13_lv_nmos w=2u l=0.13u
XCS1 nc ctl vss vss sg13_lv_nmos w=2u l=1u          ; three vbref units: the extra inversion makes the CM loop negative
XCS2 nc ctl vss vss sg13_lv_nmos w=2u l=1u
XCS3 nc ctl vss vss sg13_lv_nmos w=2u l=1u

* K-NETWORK, CHAIN A (o1n to ga)
XKA1C ka1 pda vdd vdd sg13_lv_pmos w=2u l=0.13u
XKA1T ka1 o1n n1a vss sg13_lv_nmos w=3.4u l=1u   ; 2u x 24/14: scaled with the bank, k1 unchanged
XKA1B1 n1a o1n sba vss sg13_lv_nmos w=1.2u l=5u ng=8   ; triode bottom, 24 fingers in three units
XKA1B2 n1a o1n sba vss sg13_lv_nmos w=1.2u l=5u ng=8
XKA1B3 n1a o1n sba vss sg13_lv_nmos w=1.2u l=5u ng=8
XKASC sba pdab vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XQNA n1a pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; n1 to vdd in PD: the bank's gate leaks at 1.32 V, 85 C
XQPA p2a pda vss vss sg13_lv_nmos w=0.5u l=0.13u
XKA2B p2a n1a vdd vdd sg13_lv_pmos w=0.25u l=0.5u   ; L = 0.5u: higher |Vth| keeps p2 near vdd
XKA2T ka2 n1a p2a p2a sg13_lv_pmos w=0.5u l=0.5u    ; own n-well: body = source
XKA2C ka2 pdab vss vss sg13_lv_nmos w=1u l=0.13u
XKA3C ka3 pda vdd vdd sg13_lv_pmos w=2u l=0.13u
XKA3T ka3 p2a ga vss sg13_lv_nmos w=10u l=1u
XKA3B ga p2a vss vss sg13_lv_nmos w=0.2u l=2u       ; theta near 0.99, k3 = 0.77

* K-NETWORK, CHAIN B (o1p to gb)
XKB1C kb1 pda vdd vdd sg13_lv_pmos w=2u l=0.13u
XKB1T kb1 o1p n1b vss sg13_lv_nmos w=3.4u l=1u
XKB1B1 n1b o1p sbb vss sg13_lv_nmos w=1.2u l=5u ng=8
XKB1B2 n1b o1p sbb vss sg13_lv_nmos w=1.2u l=5u ng=8
XKB1B3 n1b o1p sbb vss sg13_lv_nmos w=1.2u l=5u ng=8
XKBSC sbb pdab vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XQNB n1b pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XQPB p2b pda vss vss sg13_lv_nmos w=0.5u l=0.13u
XKB2B p2b n1b vdd vdd sg13_lv_pmos w=0.25u l=0.5u
XKB2T kb2 n1b p2b p2b sg13_lv_pmos w=0.5u l=0.5u
XKB2C kb2 pdab vss vss sg13_lv_nmos w=1u l=0.13u
XKB3C kb3 pda vdd vdd sg13_lv_pmos w=2u l=0.13u
XKB3T kb3 p2b gb vss sg13_lv_nmos w=10u l=1u
XKB3B gb p2b vss vss sg13_lv_nmos w=0.2u l=2u

* TRIM BANKS (binary, in 0.15u/5u fingers; 8-finger units)
XDA0 n1a o1n da0 vss sg13_lv_nmos w=0.15u l=5u      ; minimum width, long L: a small step per finger
XDB0 n1b o1p db0 vss sg13_lv_nmos w=0.15u l=5u
XDA1 n1a o1n da1 vss sg13_lv_nmos w=0.3u l=5u ng=2
XDB1 n1b o1p db1 vss sg13_lv_nmos w=0.3u l=5u ng=2
XDA2 n1a o1n da2 vss sg13_lv_nmos w=0.6u l=5u ng=4
XDB2 n1b o1p db2 vss sg13_lv_nmos w=0.6u l=5u ng=4
XDA3 n1a o1n da3 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB3 n1b o1p db3 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA4A n1a o1n da4 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB4A n1b o1p db4 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA4B n1a o1n da4 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB4B n1b o1p db4 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA5A n1a o1n da5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB5A n1b o1p db5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA5B n1a o1n da5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB5B n1b o1p db5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA5C n1a o1n da5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB5C n1b o1p db5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDA5D n1a o1n da5 vss sg13_lv_nmos w=1.2u l=5u ng=8
XDB5D n1b o1p db5 vss sg13_lv_nmos w=1.2u l=5u ng=8

* TRIM SWITCHES (width scales with the bit; Ron about 1 % of its fingers)
XSA0 da0 t0 sba vss sg13_lv_nmos w=0.3u l=0.13u
XSB0 db0 t0 sbb vss sg13_lv_nmos w=0.3u l=0.13u
XSA1 da1 t1 sba vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XSB1 db1 t1 sbb vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XSA2 da2 t2 sba vss sg13_lv_nmos w=1.2u l=0.13u ng=4
XSB2 db2 t2 sbb vss sg13_lv_nmos w=1.2u l=0.13u ng=4
XSA3 da3 t3 sba vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XSB3 db3 t3 sbb vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XSA4 da4 t4 sba vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XSB4 db4 t4 sbb vss sg13_lv_nmos w=4.8u l=0.13u ng=16
XSA5 da5 t5 sba vss sg13_lv_nmos w=9.6u l=0.13u ng=32
XSB5 db5 t5 sbb vss sg13_lv_nmos w=9.6u l=0.13u ng=32

* POWER-DOWN CLAMPS
XQO1 o1p pdab vdd vdd sg13_lv_pmos w=1u l=0.13u
XQO2 o1n pdab vdd vdd sg13_lv_pmos w=1u l=0.13u
XQG1 ga pda vss vss sg13_lv_nmos w=0.5u l=0.13u
XQG2 gb pda vss vss sg13_lv_nmos w=0.5u l=0.13u
XQC pc pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* DUMMIES (all terminals on one rail)
XX1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u        ; cascode rows
XX2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u
XX3 vss vss vss vss sg13_lv_nmos w=2u l=0.5u
XX4 vss vss vss vss sg13_lv_nmos w=2u l=0.5u
XX5 vss vss vss vss sg13_lv_nmos w=2u l=1u          ; M1 rows
XX6 vss vss vss vss sg13_lv_nmos w=2u l=1u
XX7 vss vss vss vss sg13_lv_nmos w=2u l=1u
XX8 vss vss vss vss sg13_lv_nmos w=2u l=1u
XX9 vss vss vss vss sg13_lv_nmos w=2u l=1u          ; tail row
XX10 vss vss vss vss sg13_lv_nmos w=2u l=1u
XX11 vss vss vss vss sg13_lv_nmos w=2u l=1.5u       ; M2 rows
XX12 vss vss vss vss sg13_lv_nmos w=2u l=1.5u
XX14 vss vss vss vss sg13_lv_nmos w=2u l=1.5u
XX15 vss vss vss vss sg13_lv_nmos w=2u l=1.5u
XX13 vdd vdd vdd vdd sg13_lv_pmos w=16u l=1u         ; load row
XX16 vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; twin of XQC across the axis
.ends pfa_stage
