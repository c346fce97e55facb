.subckt cs_stage o1p o1n voutp voutn vbn pda pdab vdd vss

* COMMON-SOURCE PMOS
XP1 voutp o1p vs vdd sg13_lv_pmos w=432u l=0.5u ng=108  ; gm2 6.5..7.3 mS over the corners: keeps the track loop's
*                                                         second pole with Cd on the outputs (noise); 4u fingers:
*                                                         one wide finger carried less than its share
XP2 voutn o1n vs vdd sg13_lv_pmos w=432u l=0.5u ng=108
XPC vs pda vdd vdd sg13_lv_pmos w=432u l=0.2u ng=108    ; PD cut-off of both sources: halves the CS leakage at ff_hot; 6..8 mV drop

* CASCODED LOAD, 54 VBN UNITS A SIDE (0.47..0.53 mA)
XK1 voutp vcas nlp vss sg13_lv_nmos w=72u l=0.13u ng=36  ; minimum L: also the output's PD cut-off to vss
XK2 voutn vcas nln vss sg13_lv_nmos w=72u l=0.13u ng=36
XL1 nlp vbn vss vss sg13_lv_nmos w=108u l=1u ng=54        ; 54 fingers of the unit: the pair's mismatch is stored in track
XL2 nln vbn vss vss sg13_lv_nmos w=108u l=1u ng=54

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
XCC1 voutp zp cap_cmim w=60.2u l=60.2u  ; 5.5 pF: the first stage's noise; 7 pF left the hold 0.1 % off at 45 ns (ss_cold)
XCC2 voutn zn cap_cmim w=60.2u l=60.2u
XRZ1 zp o1p vss rppd w=3.6u l=4.65u     ; 354 ohm: more adds noise and slows the hold (ss_cold), less costs track phase (ff_hot)
XRZ2 zn o1n vss rppd w=3.6u l=4.65u

* DIFFERENTIAL LOAD, 3.5 PF
* The output stage's noise integrates to about kT/C of its output node whatever gm2 is. Between the
* outputs Cd weighs as 7 pF a side in the differential mode alone, so the common-mode loop does not see it.
* Two halves in opposite directions: each plate's parasitic falls on both outputs alike.
XCD1 voutp voutn cap_cmim w=34.2u l=34.2u
XCD2 voutn voutp cap_cmim w=34.2u l=34.2u
.ends cs_stage
