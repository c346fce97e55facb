.subckt cs_stage o1p o1n voutp voutn vbn pda pdab vdd vss

* COMMON-SOURCE PMOS
XP1 voutp o1p vs vdd sg13_lv_pmos w=240u l=0.5u ng=60   ; gm2 3.4..3.9 mS over the corners (track loop, R4); 4u fingers:
*                                                         one wide finger carried less than its share
XP2 voutn o1n vs vdd sg13_lv_pmos w=240u l=0.5u ng=60
XPC vs pda vdd vdd sg13_lv_pmos w=240u l=0.2u ng=60     ; PD cut-off of both sources: halves the CS leakage at ff_hot; 6..8 mV drop

* CASCODED LOAD, 30 VBN UNITS A SIDE
XK1 voutp vcas nlp vss sg13_lv_nmos w=40u l=0.13u ng=20  ; minimum L: also the output's PD cut-off to vss
XK2 voutn vcas nln vss sg13_lv_nmos w=40u l=0.13u ng=20
XL1 nlp vbn vss vss sg13_lv_nmos w=60u l=1u ng=30         ; 30 fingers of the unit: the pair's mismatch is stored in track
XL2 nln vbn vss vss sg13_lv_nmos w=60u l=1u ng=30

* CASCODE BIAS
XB1 nb1 vbn nb1s vss sg13_lv_nmos w=2u l=1u
XB1C nb1s pdab vss vss sg13_lv_nmos w=1u l=0.13u
XB2 nb1 nb1 vdd vdd sg13_lv_pmos w=8u l=1u
XB3 vcas nb1 vdd vdd sg13_lv_pmos w=16u l=1u     ; two units: at 10 uA the load units sat 61 mV into triode (ff, 85 C, 1.08 V)
XB4 vcas vcas nb4s vss sg13_lv_nmos w=0.3u l=0.13u      ; minimum L tracks the cascodes' Vth
XB4C nb4s pdab vss vss sg13_lv_nmos w=1u l=0.13u

* POWER-DOWN
XQB nb1 pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XQC vcas pda vss vss sg13_lv_nmos w=1u l=0.13u

* MILLER COMPENSATION
XCC1 voutp zp cap_cmim w=52u l=52u      ; 4.1 pF: noise (R9) at a 35..38 MHz hold crossover
XCC2 voutn zn cap_cmim w=52u l=52u
XRZ1 zp o1p vss rppd w=2u l=4u          ; 550 ohm: 360 gave 59 deg in track, 810 flattened the loop at ss_cold
XRZ2 zn o1n vss rppd w=2u l=4u

* WIRE LOADS
XW1 voutp vss cparasitic c=12f   ; 80 um from the CS drains past the loads to Cc, 2 via stacks
XW2 voutn vss cparasitic c=12f   ; 80 um, 2 via stacks
XW3 o1p vss cparasitic c=16f     ; 120 um along the 60 CS gate fingers to Rz, 2 via stacks
XW4 o1n vss cparasitic c=16f     ; 120 um, 2 via stacks
XW5 zp vss cparasitic c=4f       ; 20 um from Rz to Cc, 1 via stack
XW6 zn vss cparasitic c=4f       ; 20 um, 1 via stack
XW7 vcas vss cparasitic c=8f     ; 40 um along the cascode gates, 2 via stacks
XW8 vbn vss cparasitic c=10f     ; 60 um along the load gates, 2 via stacks
XW9 pda vss cparasitic c=10f     ; 60 um along the cut-off gates, 2 via stacks
XW10 pdab vss cparasitic c=6f    ; 20 um, 2 via stacks
.ends cs_stage
