* comp: the comparator on a sine through 100 kohm and a slow triangle
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/iref_cgm.spice
.option method=gear reltol=1e-4
* held enable starts low, as at power-up; without it no operating point at slow_cold
.nodeset v(xbuf.gate)=0
.param vcmn = {0.6*vdd}
Vdd  vdd  0 {vdd}
Vc   vddc 0 {vdd}
Vb   vddb 0 {vdd}
Vh   vddh 0 {vdd}
* EN: rises at 0.2 us, through two kit inverters
Ven  en0 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
Xe1  en1 en0 vdd 0 sg13g2_inv_1
Xe2  en  en1 vdd 0 sg13g2_inv_1
* bias reference and blocks
Xref vdd 0 ibias iref_cgm
Xbias vdd 0 enh ibias nbias wien_bias
Xcm  vdd 0 enh vcm wien_cm
* sine through 100 kohm, starting downwards so that INP < INN and the held enable starts low
Vsin sg 0 sin({vcmn} 0.2 1meg 0 0 180)
Rs   sg inp 100k
* device under test and its load
Xdut vddc 0 enh inp vcm nbias out wien_comp
Xbuf vddb 0 en out clk enh wien_clkbuf
Xl1  y1 clk vdd 0 sg13g2_inv_1
Xl2  y2 clk vdd 0 sg13g2_inv_1
Xl3  y3 clk vdd 0 sg13g2_inv_1
Xl4  y4 clk vdd 0 sg13g2_inv_1
Cl   clk 0 20f
* wire loads as in the top level
Cw_sine inp 0 5f
Cw_vcm  vcm 0 15f
Cw_nb   nbias 0 10f
* trip points: second comparator on a triangle around vcm, through 100 kohm
Vtri tg vcm pwl(0 -50m 4u -50m 24u 50m 44u -50m)
Rt   tg inh 100k
Xhys vddh 0 enh inh vcm nbias outh wien_comp
Xbh  vddh 0 en outh clkh enhh wien_clkbuf
.control
set num_threads=1
save v(vdd) v(sg) v(inp) v(vcm) v(out) v(clk) v(inh) v(outh) i(vc) i(vb)
tran 0.5n 44u 0 1n
let vdd2 = v(vdd)[0]/2
let d = v(inp) - v(vcm)
meas tran tin_r when d=0 rise=1 td=7.75u
meas tran tout_r when v(out)=vdd2 rise=1 td=7.75u
meas tran tin_f when d=0 fall=1 td=7.75u
meas tran tout_f when v(out)=vdd2 fall=1 td=7.75u
let delay_rise_ns = (tout_r - tin_r)*1e9
let delay_fall_ns = (tout_f - tin_f)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns
meas tran r1 when v(out)=vdd2 rise=1 td=11.2u
meas tran f1 when v(out)=vdd2 fall=1 td=11.2u
meas tran r2 when v(out)=vdd2 rise=5 td=11.2u
meas tran th when v(out)=vdd2 rise=1 td=11.2u
let per = (r2 - r1)/4
meas tran hi1 trig v(out) val=vdd2 rise=1 td=11.2u targ v(out) val=vdd2 fall=1 td=11.2u
let duty_pct = 100*hi1/per
meas tran chi trig v(clk) val=vdd2 rise=1 td=11.2u targ v(clk) val=vdd2 fall=1 td=11.2u
let duty_clk_pct = 100*chi/per
let v6 = v(vdd)[0]*0.6
meas tran tsg_r when v(sg)=v6 rise=1 td=7.75u
meas tran tip_r when v(inp)=v6 rise=1 td=7.75u
meas tran tsg_f when v(sg)=v6 fall=1 td=7.75u
meas tran tip_f when v(inp)=v6 fall=1 td=7.75u
let cin_ff = (tip_r - tsg_r + tip_f - tsg_f)/2/100e3*1e15 - 5
meas tran ioff avg i(vc) from=0.1u to=0.19u
meas tran voff max v(out) from=0.05u to=0.19u
let idd_off_na = -ioff*1e9
let out_off_mv = voff*1e3
meas tran ic avg i(vc) from=10u to=20u
meas tran ib avg i(vb) from=10u to=20u
let idd_ua = -ic*1e6
let ibuf_ua = -ib*1e6
let dh = v(inh) - v(vcm)
meas tran tup when v(outh)=vdd2 rise=1 td=5u
meas tran tdn when v(outh)=vdd2 fall=1 td=24u
meas tran vup find dh at=tup
meas tran vdn find dh at=tdn
let hyst_mv = (vup - vdn)*1e3
let trip_mid_mv = (vup + vdn)*500
echo "idd_ua = $&idd_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "skew_ns = $&skew_ns"
echo "duty_pct = $&duty_pct"
echo "duty_clk_pct = $&duty_clk_pct"
echo "hyst_mv = $&hyst_mv"
echo "cin_ff = $&cin_ff"
echo "idd_off_na = $&idd_off_na"
echo "out_off_mv = $&out_off_mv"
echo "trip_mid_mv = $&trip_mid_mv"
.endc
.end
