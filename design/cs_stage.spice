* cs_stage: second stage of pfb_amp, PMOS common source per side with a cascoded NMOS current-source
*   load, Miller compensation Cc with nulling resistor Rz, power-down.
* Ports: o1p o1n (from pfa_stage, about vdd - 0.5 V), voutp voutn (CM = vcm 0.6 V, each +-0.2 V, 2 pF +
*   flip array per side), vbn (gate of the 10 uA NMOS unit W = 2u L = 1u), pda/pdab (high/low = off), vdd, vss.
*   o1p drives voutp, o1n drives voutn (inverting).
* Budget (architecture, cs_stage row): <= 2 x 400 uA; gm2 >= 2.8 mS per side at ss_cold (track loop,
*   4.5 pF per output, R4/R10); gain >= 34 dB over vcm +- 0.2 V at 1.08 V; Cc about 4 pF per side (R9).
* The plain unit load has gds/I of about 0.35 /V (NMOS L = 1 um here), which caps a simple CS stage
* near 30 dB; a minimum-length cascode on the load lifts its output resistance about 5x. The cascode is
* also the minimum-length PD cut-off between each output and vss (its gate is tied to vss in PD).
.subckt cs_stage o1p o1n voutp voutn vbn pda pdab vdd vss

*** common-source PMOS, about 260 uA per side (the 300 uA load minus its Vds shortfall)
* W = 240u in 60 fingers of 4u (a single wide PMOS finger in this kit carries less than its share),
* L = 0.5u: gm2 = 3.7 mS tt, 3.9 mS ss_cold, 3.4 mS ff_hot (>= 2.8 mS); weak-moderate inversion keeps
* Vsd,sat low for vout = 0.8 V at 1.08 V; gate 0.55..0.94 V over the corners (o1 level).
XP1 voutp o1p vs vdd sg13_lv_pmos w=240u l=0.5u ng=60   ; CS p
XP2 voutn o1n vs vdd sg13_lv_pmos w=240u l=0.5u ng=60   ; CS n
XPC vs pda vdd vdd sg13_lv_pmos w=240u l=0.2u ng=60   ; PD cut-off of both CS sources: the stack halves the
*   CS leakage at ff_hot (Vgs = 0: 60 nA per side alone, 31 nA stacked); L = 0.2u leaks less than 0.13u;
*   520 uA through it drops 6..8 mV (tt, ss_cold, ff_hot); vs is a differential virtual ground

*** cascoded NMOS load: 30 vbn units per side (300 uA), drawn as 30 fingers of the unit W = 2u L = 1u
* (one instance per side: the fingers are the units; mismatch of the pair is offset, stored in track)
XK1 voutp vcas nlp vss sg13_lv_nmos w=40u l=0.13u ng=20   ; cascode + PD cut-off p, minimum L
XK2 voutn vcas nln vss sg13_lv_nmos w=40u l=0.13u ng=20   ; cascode + PD cut-off n
XL1 nlp vbn vss vss sg13_lv_nmos w=60u l=1u ng=30         ; load p, 30 units
XL2 nln vbn vss vss sg13_lv_nmos w=60u l=1u ng=30         ; load n, 30 units

*** cascode bias vcas (0.68 V tt, 0.75 V ss_cold, 0.60 V ff_hot): one vbn unit into a PMOS diode, mirrored 1:1 into an NMOS
* diode of minimum L (tracks the cascode's threshold), W = 0.3u so that Vgs(diode) - Vgs(cascode)
* leaves about 0.14 V on the load units.
XB1 nb1 vbn nb1s vss sg13_lv_nmos w=2u l=1u    ; vbn unit, 10 uA
XB1C nb1s pdab vss vss sg13_lv_nmos w=1u l=0.13u ; PD cut-off, minimum L
XB2 nb1 nb1 vdd vdd sg13_lv_pmos w=8u l=1u      ; PMOS diode, one PMOS unit
XB3 vcas nb1 vdd vdd sg13_lv_pmos w=8u l=1u     ; PMOS mirror, 10 uA into the vcas diode
XB4 vcas vcas nb4s vss sg13_lv_nmos w=0.3u l=0.13u ; vcas diode
XB4C nb4s pdab vss vss sg13_lv_nmos w=1u l=0.13u   ; PD cut-off, minimum L
XQB nb1 pdab vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; PD: PMOS diode gate to vdd
XQC vcas pda vss vss sg13_lv_nmos w=1u l=0.13u     ; PD: cascode gates to vss (opens the outputs)

*** Miller compensation: output - Cc - Rz - o1
* Cc = 4.1 pF (52u x 52u cap_cmim, 1.5 fF/um2): noise (R9); hold crossover gm1*beta/Cc = 35..38 MHz.
* Rz = 550 ohm tt (rppd w = 2u l = 4u; 600 ohm at res_wcs): about 2/gm2, a left-half-plane zero near
*   the crossover. 360 ohm gave 59 deg in track; 810 ohm flattened the loop near crossover at ss_cold
*   (0.052 % settling error at 45 ns); 550 ohm: track 61..76 deg, settling <= 0.015 %.
XCC1 voutp zp cap_cmim w=52u l=52u       ; Cc p
XCC2 voutn zn cap_cmim w=52u l=52u       ; Cc n
XRZ1 zp o1p vss rppd w=2u l=4u          ; Rz p
XRZ2 zn o1n vss rppd w=2u l=4u          ; Rz n
.ends cs_stage
