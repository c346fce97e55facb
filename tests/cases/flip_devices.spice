* written by hand for tests/test_boost.py: a flip_array-like subcircuit with a continued device line,
* a comment, a capacitor and a wire load that the device parse must skip
.subckt other a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
.ends other
.subckt flip_array vin g bp vdd vss
XSW vin g bp vss sg13_lv_nmos w=8u l=0.13u ng=4   ; the switch
XCB y x cap_cmim w=18.2u l=18.2u
XB5 g q y y
+ sg13_lv_pmos w=2u l=0.13u
XW1 g vss cparasitic c=3f
.ends flip_array
