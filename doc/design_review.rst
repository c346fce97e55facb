Second design review of the plan: cases that held
==================================================

Cases from the second review of the Croft-Hold plan (found by reading the plan and the specification),
each checked here by the shortest run that shows it. The project's full review table, R1 to R13 and
these cases with their benches and figures, is the Croft-Hold review table (docs, "Review").

Case 1: a common-mode loop with two inversions runs to a rail
--------------------------------------------------------------
Held for the plan as written: with ctl driving the first-stage PMOS loads directly, a rise of the output
common mode lowers the load current, o1 falls, the PMOS common-source stage conducts more and the
output rises further. The built pfa_stage already has the third inversion the case asks for: ctl drives
three NMOS units whose current a PMOS diode mirrors into the loads, and vbref is the gate bias of those
units (cut in power-down with the branch). The project's own row ``cm_loop`` measures the output common
mode at the end of the stretched hold with the switched-capacitor CMFB running (a loop of the wrong sign
would rail it).

Case 2: the trim rule ignores the three-sigma mismatch margin
--------------------------------------------------------------
Held: picking the highest least gain selects the code beside latching. The trim-code search now runs
the open-loop amplifier with twelve fixed mismatch seeds at 27 C and 1.2 V, expresses the spread of g_r
in trim steps, and rejects every code whose nominal g_r is below one step plus three sigma at any of the
nine supply and temperature points (at 27 C and 1.2 V over nine output levels for the codes nearest
latching, at the other points over -0.4, 0 and +0.4 V), before it ranks by gain. Own rows: ``trim_margin`` (the chosen code's
margin less one step and three sigma) and ``trim_code_committed``.

Case 3: the power-down current leaves out the vcm pin
-----------------------------------------------------
Held for the definition: a sum of I(vdd) and I(ibias) misses current drawn from vcm through the
power-down ties and the output-stage loads. The pd bench sums the positive currents into every pin (vdd,
ibias, vcm, vinp, vinn) and prints it apart; own row ``pd_all_pins``. Each output reaches vss only through
the cs_stage cascode, a minimum-length device whose gate is tied to vss in power-down.
