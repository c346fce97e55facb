gain_split: DC gain of each stage and the first stage's g_r with and without the boost, corner's code, nine output levels
.include design/pfb_amp.spice
.include design/trim_codes.spice
.include benches/ibias.inc
.include benches/openloop.inc
.csparam code={trim_code}
.csparam vddc={vdd}

* BOOST OFF
* closed, the switch ties vbc to vss: M2's tail is off and g_r is G0 = go1 + go2
sbc vbc 0 bcc 0 sbcm
vbcc bcc 0 dc 0
.model sbcm sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

.control
set noaskquit
* transient op alone, as in the dc_gain bench (Croft-Hold design notes, "Whole circuit and benches")
optran 0 0 0 1n 1u 0
let c = code
let b0 = vddc*(floor(c/1)-2*floor(c/2))
let b1 = vddc*(floor(c/2)-2*floor(c/4))
let b2 = vddc*(floor(c/4)-2*floor(c/8))
let b3 = vddc*(floor(c/8)-2*floor(c/16))
let b4 = vddc*(floor(c/16)-2*floor(c/32))
let b5 = vddc*(floor(c/32)-2*floor(c/64))
alter vt0 dc = $&b0
alter vt1 dc = $&b1
alter vt2 dc = $&b2
alter vt3 dc = $&b3
alter vt4 dc = $&b4
alter vt5 dc = $&b5
echo "code $&c; per level: the operating point, side p (o1p, voutp), conductances in uS; then the .ac at 1 Hz"
foreach boost 1 0
  if $boost = 1
    alter vbcc dc = 0
  else
    alter vbcc dc = 1
  end
  foreach lev -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
    alter vlev dc = $lev
    op
    let bad = (abs(v(xp) - v(voutp) + $lev/2) gt 1e-3) | (abs(v(xn) - v(voutn) - $lev/2) gt 1e-3)
    if bad gt 0
      echo "boost $boost level $lev V: servo missed, operating point not found"
    end
*   first stage, side p: M1 units of xn (drain c1p), their cascodes, loads, M2 into o1p
    let gm1 = @n.xamp.xpfa.xm1b1.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xm1b2.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xm1b3.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xm1b4.nsg13_lv_nmos[gm]
    let gd1 = @n.xamp.xpfa.xm1b1.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xm1b2.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xm1b3.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xm1b4.nsg13_lv_nmos[gds]
    let gdq = @n.xamp.xpfa.xq1b1.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xq1b2.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xq1b3.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xq1b4.nsg13_lv_nmos[gds]
    let gmq = @n.xamp.xpfa.xq1b1.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xq1b2.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xq1b3.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xq1b4.nsg13_lv_nmos[gm]
    let gmbq = @n.xamp.xpfa.xq1b1.nsg13_lv_nmos[gmb] + @n.xamp.xpfa.xq1b2.nsg13_lv_nmos[gmb] + @n.xamp.xpfa.xq1b3.nsg13_lv_nmos[gmb] + @n.xamp.xpfa.xq1b4.nsg13_lv_nmos[gmb]
    let gc1 = 1e6*gd1*gdq/(gmq + gmbq)
    let gld = 1e6*(@n.xamp.xpfa.xcp1.nsg13_lv_pmos[gds] + @n.xamp.xpfa.xcp2.nsg13_lv_pmos[gds] + @n.xamp.xpfa.xcp3.nsg13_lv_pmos[gds])
    let gm2 = 1e6*(@n.xamp.xpfa.xm2a1.nsg13_lv_nmos[gm] + @n.xamp.xpfa.xm2a2.nsg13_lv_nmos[gm])
    let gd2 = 1e6*(@n.xamp.xpfa.xm2a1.nsg13_lv_nmos[gds] + @n.xamp.xpfa.xm2a2.nsg13_lv_nmos[gds])
    let g0 = gld + gd2 + gc1
    let gm1u = 1e6*gm1
    let i2 = 1e6*@n.xamp.xpfa.xt201.nsg13_lv_nmos[ids]
    let ldh = 1000*(v(vdd) - v(xamp.o1p) - @n.xamp.xpfa.xcp1.nsg13_lv_pmos[vdss])
    let m2h = 1000*(v(xamp.o1p) - v(xamp.xpfa.s2) - @n.xamp.xpfa.xm2a1.nsg13_lv_nmos[vdss])
    let m1h = 1000*(v(xamp.xpfa.c1p) - v(xamp.xpfa.s1) - @n.xamp.xpfa.xm1b1.nsg13_lv_nmos[vdss])
    let q1h = 1000*(v(xamp.o1p) - v(xamp.xpfa.c1p) - @n.xamp.xpfa.xq1b1.nsg13_lv_nmos[vdss])
*   second stage, side p: CS PMOS, cascode and load unit headroom
    let gmcs = 1e6*@n.xamp.xcs.xp1.nsg13_lv_pmos[gm]
    let gdcs = 1e6*@n.xamp.xcs.xp1.nsg13_lv_pmos[gds]
    let gk = 1e6*@n.xamp.xcs.xl1.nsg13_lv_nmos[gds]*@n.xamp.xcs.xk1.nsg13_lv_nmos[gds]/(@n.xamp.xcs.xk1.nsg13_lv_nmos[gm] + @n.xamp.xcs.xk1.nsg13_lv_nmos[gmb])
    let csh = 1000*(v(vdd) - v(voutp) - @n.xamp.xcs.xp1.nsg13_lv_pmos[vdss])
    let kh = 1000*(v(voutp) - v(xamp.xcs.nlp) - @n.xamp.xcs.xk1.nsg13_lv_nmos[vdss])
    let lh = 1000*(v(xamp.xcs.nlp) - @n.xamp.xcs.xl1.nsg13_lv_nmos[vdss])
    let o1p = v(xamp.o1p)
    let vop = v(voutp)
    let n1 = v(xamp.xpfa.n1b)
    let p2 = v(xamp.xpfa.p2b)
    let ga = v(xamp.xpfa.ga)
    echo "boost $boost level $lev V, op: o1p $&o1p V, voutp $&vop V; gm1 $&gm1u, gm2 $&gm2 uS (tail2 $&i2 uA)"
    echo "  G0 parts: loads $&gld, M2 gds $&gd2, cascoded M1 $&gc1 (sum $&g0) uS"
    echo "  above Vdsat (mV): loads $&ldh, M2 $&m2h, M1 $&m1h, M1 cascode $&q1h"
    echo "  cs_stage: gm $&gmcs, gds $&gdcs, cascoded load $&gk uS; above Vdsat (mV): CS $&csh, cascode $&kh, load unit $&lh"
    echo "  k-network levels: n1 $&n1, p2 $&p2, ga $&ga V"
    set gm1s = "$&gm1u"
    set gm2s = "$&gm2"
    ac lin 1 1 1
    let xd = v(xp) - v(xn)
    let od = v(xamp.o1p) - v(xamp.o1n)
    let vd = v(voutp) - v(voutn)
    let gd = v(xamp.xpfa.ga) - v(xamp.xpfa.gb)
    let a = real(-vd/xd)
    let a1 = real(od/xd)
    let a2 = real(-vd/od)
    let k = real(gd/(v(xamp.o1n) - v(xamp.o1p)))
    let k1 = real((v(xamp.xpfa.n1a) - v(xamp.xpfa.n1b))/(v(xamp.o1n) - v(xamp.o1p)))
    let k2 = real((v(xamp.xpfa.p2a) - v(xamp.xpfa.p2b))/(v(xamp.xpfa.n1a) - v(xamp.xpfa.n1b)))
    let k3 = real(gd/(v(xamp.xpfa.p2a) - v(xamp.xpfa.p2b)))
    let adb = 20*log10(abs(a))
    let a1db = 20*log10(abs(a1))
    let a2db = 20*log10(abs(a2))
    let gru = $gm1s/a1
    let kgm2 = k*$gm2s
    echo "boost $boost level $lev V, ac: A $&adb dB, A1 $&a1db dB, A2 $&a2db dB, g_r = gm1/A1 $&gru uS, k $&k ($&k1 $&k2 $&k3), k gm2 $&kgm2 uS"
    destroy all
  end
end
.endc
.end
