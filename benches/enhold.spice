* enhold: EN falling while the oscillator has stopped
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4
* KLU and a 4 ns largest step, as benches/tran.py (reasons there)
.option klu
* the held enables start low, as at power-up with EN low
.nodeset v(xa.xbuf.gate)=0 v(xb.xbuf.gate)=0

* SUPPLIES
* they ramp from 0 in 0.5 us: the operating point is the unpowered circuit
Vdda vdda 0 pwl(0 0 0.5u {vdd})
Vddb vddb 0 pwl(0 0 0.5u {vdd})
Vref vref 0 pwl(0 0 0.5u {vdd})
Vdrv vdrv 0 pwl(0 0 0.5u {vdd})

* EN FROM THE MICROCONTROLLER
Voff off 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrst rstb 0 pwl(0 0 0.5u 0 0.501u {vdd})
Vrck rck0 0 pwl(0 0 10u 0 10.001u {vdd})
Xrck vdrv 0 rck0 rck wien_drv
Xf   q qn rck vdrv rstb vdrv 0 sg13g2_dfrbp_1
Xn   ens q off vdrv 0 sg13g2_nor2_1
Xena vdrv 0 ens ena wien_drv
Xenb vdrv 0 ens enb wien_drv
Xcda vdrv 0 a7 a6 a5 a4 a3 a2 a1 a0 wien_code code=128
Xcdb vdrv 0 b7 b6 b5 b4 b3 b2 b1 b0 wien_code code=128

* CASE 1: IBIAS OPEN
Xa   vdda 0 ena nobias a7 a6 a5 a4 a3 a2 a1 a0 clka wien_top
Xla  vdrv 0 clka wien_clkload

* CASE 2: STALL
* the chip's bias generator on its own supply; Vpin reads the IBIAS pin's current
Xref vref 0 iout iref_cgm
Vpin iout ibias 0
Xb   vddb 0 enb ibias b7 b6 b5 b4 b3 b2 b1 b0 clkb wien_top
Xlb  vdrv 0 clkb wien_clkload
Vpu  pu 0 pwl(0 0 5u 0 5.1u {vdd})
XRpu pu xb.sine 0 rhigh w=0.5u l=31u

.control
set num_threads=1
save v(vdda) v(ena) v(enb) v(xa.enh) v(xb.enh) v(clka) v(clkb) v(xa.sine) v(xa.vcm) v(xb.sine)
+ v(xb.vcm) v(xa.cmp) v(xb.cmp) vdda#branch vddb#branch vpin#branch
tran 4n 32u 0 4n
let h = vecmax(v(vdda))/2
foreach k 1 2
  if $k = 1
    let en = v(ena)
    let ek = v(xa.enh)
    let ck = v(clka)
    let sd = v(xa.sine) - v(xa.vcm)
    let ov = v(xa.cmp)
    let id = -vdda#branch
  else
    let en = v(enb)
    let ek = v(xb.enh)
    let ck = v(clkb)
    let sd = v(xb.sine) - v(xb.vcm)
    let ov = v(xb.cmp)
    let id = -vddb#branch + vpin#branch
  end
  meas tran ten_f when en=h fall=1 td=2u
  meas tran tenh_f when ek=h fall=1 td=2u
  meas tran sine_v find sd when en=h fall=1 td=2u
  meas tran in_v find ov when en=h fall=1 td=2u
  meas tran iavg avg id from=25u to=32u
  let tc = tenh_f + 1u
  meas tran clkmax max ck from=tc to=32u
  let sine_mv = sine_v*1e3
  let in_mv = in_v*1e3
  let enh_fall_us = (tenh_f - ten_f)*1e6
  let idd_na = iavg*1e9
  let clk_mv = clkmax*1e3
  echo "sine_mv_$k = $&sine_mv"
  echo "in_mv_$k = $&in_mv"
  echo "enh_fall_us_$k = $&enh_fall_us"
  echo "idd_na_$k = $&idd_na"
  echo "clk_mv_$k = $&clk_mv"
  if $k = 1
    let fall_worst = enh_fall_us
    let idd_worst = idd_na
  else
    if enh_fall_us > fall_worst
      let fall_worst = enh_fall_us
    end
    if idd_na > idd_worst
      let idd_worst = idd_na
    end
  end
end
echo "enh_fall_us = $&fall_worst"
echo "idd_na = $&idd_worst"
.endc
.end
