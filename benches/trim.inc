* Trim pins t0..t5 (static CMOS levels) from the committed code of this process corner
* (design/trim_codes.spice, parameter trim_code, selected by process_id).
vt0 t0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vt1 t1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt2 t2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt3 t3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vt4 t4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vt5 t5 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
