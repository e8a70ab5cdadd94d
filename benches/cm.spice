* cm: wien_cm under the core's signal current
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
Vdd  vdd 0 {vdd}
Vblk vdd vddb 0                       $ the block's supply current
* EN: 1 ns edges at 2 us (up) and 42 us (down), through two inverters
Ven ena 0 PWL(0 0 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0)
Xi1 enb ena vdd 0 sg13g2_inv_1
Xi2 en  enb vdd 0 sg13g2_inv_1
Xdut vddb 0 en vcm wien_cm
Cw_vcm vcm 0 15f                      $ wire to the core and the comparator (as in the top level)
* CORE'S RETURNS
* RL and the Wien network at a mid code, SN at VCM + 0.3 V sin from 22 us
XRL vcm sn 0 rhigh w=0.5u l=62u
XRS sn xa 0 rhigh w=0.5u l=62u
XCS xa xx cap_cmim w=20u l=20u
XRP xx vcm 0 rhigh w=0.5u l=62u
XCP xx vcm cap_cmim w=20u l=20u
Cxx xx 0 40f                          $ X's pair gate and the arms' bottom plates
Bsn sn 0 V = v(vcm) + 0.3*sin(2*3.14159265*1e6*(time-22e-6))*(time > 22e-6)*(time < 41e-6)
.control
save v(vcm) v(en) v(vdd) i(vblk)
tran 5n 50u
meas tran ioff1 avg i(vblk) from=1.5u to=1.95u
meas tran ioff2 avg i(vblk) from=48u to=50u
meas tran vfin avg v(vcm) from=18u to=21u
meas tran idd avg i(vblk) from=18u to=21u
meas tran vmean avg v(vcm) from=30u to=40u
meas tran vmax max v(vcm) from=30u to=40u
meas tran vmin min v(vcm) from=30u to=40u
meas tran vddv avg v(vdd) from=1u to=2u
let vhalf = 0.5*vddv
meas tran ten when v(en)=vhalf rise=1
let verr = abs(v(vcm)-vfin) - 0.01*vfin
let verr5 = abs(v(vcm)-vfin) - 0.05*vfin
meas tran tset when verr=0 fall=last from=2u to=21u
meas tran tset5 when verr5=0 fall=last from=2u to=21u
let vcm_ratio = vmean/vddv
let vcm_ratio_dc = vfin/vddv
let vcm_ripple_mv = (vmax-vmin)*1e3
let t_settle_us = (tset-ten)*1e6
let t_settle5_us = (tset5-ten)*1e6
let idd_ua = idd*1e6
let ioff_na = max(abs(ioff1),abs(ioff2))*1e9
let ioff_start_na = ioff1*1e9
let ioff_end_na = ioff2*1e9
echo "vcm_ratio = $&vcm_ratio"
echo "vcm_ratio_dc = $&vcm_ratio_dc"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "t_settle_us = $&t_settle_us"
echo "t_settle5_us = $&t_settle5_us"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
echo "ioff_start_na = $&ioff_start_na"
echo "ioff_end_na = $&ioff_end_na"
.endc
.end
