* clkgate: the clock buffer's gating, alone and in the whole IP
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4
* KLU, as benches/tran.py; the largest step stays 2 ns (below)
.option klu
* the held enables start low, as at power-up with EN low
.nodeset v(xt3.xdut.xbuf.gate)=0 v(xt4.xdut.xbuf.gate)=0
* supplies ramp from 0 in 0.5 us: the operating point is the unpowered circuit
Vdd  vdd  0 pwl(0 0 0.5u {vdd})
V1   vdd1 0 pwl(0 0 0.5u {vdd})
V2   vdd2 0 pwl(0 0 0.5u {vdd})
Vin  in0 0 pulse({vdd} 0 1u 1n 1n 0.499u 1u)
Xi   in in0 vdd 0 sg13g2_inv_1
Ve1  e10 0 pwl(0 {vdd} 2.75u {vdd} 2.751u 0 5.02u 0 5.021u {vdd} 8.75u {vdd} 8.751u 0)
Ve2  e20 0 pwl(0 {vdd} 2.75u {vdd} 2.751u 0 5.75u 0 5.751u {vdd} 9.25u {vdd} 9.251u 0)
Xe1  en1 e10 vdd 0 sg13g2_inv_1
Xe2  en2 e20 vdd 0 sg13g2_inv_1
X1   vdd1 0 en1 in clk1 enh1 wien_clkbuf
X2   vdd2 0 en2 in clk2 enh2 wien_clkbuf
Xa1  ya1 clk1 vdd 0 sg13g2_inv_1
Xa2  ya2 clk1 vdd 0 sg13g2_inv_1
Xa3  ya3 clk1 vdd 0 sg13g2_inv_1
Xa4  ya4 clk1 vdd 0 sg13g2_inv_1
Ca   clk1 0 20f
Cea  enh1 0 25f
Xb1  yb1 clk2 vdd 0 sg13g2_inv_1
Xb2  yb2 clk2 vdd 0 sg13g2_inv_1
Xb3  yb3 clk2 vdd 0 sg13g2_inv_1
Xb4  yb4 clk2 vdd 0 sg13g2_inv_1
Cb   clk2 0 20f
Ceb  enh2 0 25f
* the whole IP, EN from a flop of the microcontroller (cases 3 and 4)
Vdrv vdrv 0 pwl(0 0 0.5u {vdd})
Voff off 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
* the flops clear EN at the first CLK edge after 12 us (11 us after EN; start-up takes under
* 1.5 us), their reset sets it again at 18.25 us, and the run ends 13.7 us after that
Vreq req 0 pwl(0 0 12u 0 12.001u {vdd})
* reset edges of 5 ns between the square's edges; coincident or 1 ns edges stalled slow_cold
Vrst rstb 0 pwl(0 0 0.5u 0 0.505u {vdd} 18.25u {vdd} 18.255u 0 18.45u 0 18.455u {vdd})
Xf3  q3 qn3 clk3 req rstb vdrv 0 sg13g2_dfrbp_1
Xn3  ens3 q3 off vdrv 0 sg13g2_nor2_1
Xt3  vdd vdrv 0 ens3 clk3 wien_bench code=128
Xi4  clkb4 clk4 vdrv 0 sg13g2_inv_1
Xf4  q4 qn4 clkb4 req rstb vdrv 0 sg13g2_dfrbp_1
Xn4  ens4 q4 off vdrv 0 sg13g2_nor2_1
Xt4  vdd vdrv 0 ens4 clk4 wien_bench code=128
.control
set num_threads=1
save v(vdd) v(in) v(en1) v(en2) v(clk1) v(clk2) v(enh1) v(enh2) i(v1) v(clk3) v(clk4) v(xt3.en) v(xt4.en) v(xt3.xdut.enh) v(xt4.xdut.enh)
* step at most 2 ns: 5 ns stopped at a comparator edge (timestep too small), and at 4 ns
* the flops of cases 3 and 4 never cleared EN
tran 0.2n 32u 0 2n
let h = vecmax(v(vdd))/2
* rising CLK edges of one case, counted between two times (sample by sample)
let tv = time
let n = length(tv)
foreach k 1 2
  if $k = 1
    let ck = v(clk1)
    let ek = v(enh1)
    let en = v(en1)
  else
    let ck = v(clk2)
    let ek = v(enh2)
    let en = v(en2)
  end
  meas tran ten_r when en=h rise=1
  meas tran tenh_f when ek=h fall=1
  meas tran ten_r2 when en=h rise=2
  let te = tenh_f + 2n
  meas tran tlast_f when ck=h fall=last from=0 to=te
  meas tran tlast_r when ck=h rise=last from=0 to=tlast_f
  meas tran tfirst_r when ck=h rise=1 from=ten_r2 to=11u
  meas tran tfirst_f when ck=h fall=1 from=tfirst_r to=11u
  let last_high_ns = (tlast_f - tlast_r)*1e9
  let enh_low_after_ns = (tenh_f - tlast_f)*1e9
  let first_high_ns = (tfirst_f - tfirst_r)*1e9
  let first_delay_ns = (tfirst_r - ten_r2)*1e9
  let nb = 0
  let na = 0
  let non = 0
  let i = 1
  while i < n
    if ck[i] > h
      if ck[i-1] <= h
        if tv[i] < ten_r
          let nb = nb + 1
        end
        if tv[i] > ten_r
          if tv[i] < tenh_f
            let non = non + 1
          end
        end
        if tv[i] > tenh_f
          if tv[i] < ten_r2
            let na = na + 1
          end
        end
      end
    end
    let i = i + 1
  end
  echo "clk_pulses_before_$k = $&nb"
  echo "clk_pulses_on_$k = $&non"
  echo "last_high_ns_$k = $&last_high_ns"
  echo "enh_low_after_ns_$k = $&enh_low_after_ns"
  echo "clk_pulses_after_$k = $&na"
  echo "first_high_ns_$k = $&first_high_ns"
  echo "first_delay_ns_$k = $&first_delay_ns"
end
let lo = vecmax(v(vdd))*0.1
let hi = vecmax(v(vdd))*0.9
foreach k 3 4
  if $k = 3
    let ck = v(clk3)
    let ek = v(xt3.xdut.enh)
    let en = v(xt3.en)
  else
    let ck = v(clk4)
    let ek = v(xt4.xdut.enh)
    let en = v(xt4.en)
  end
  meas tran ten_f when en=h fall=1 td=2u
  meas tran tenh_f when ek=h fall=1 td=2u
  meas tran ten_r2 when en=h rise=1 td=17u
  let te = tenh_f + 2n
  meas tran tlast_f when ck=h fall=last from=0 to=te
  meas tran tlast_r when ck=h rise=last from=0 to=tlast_f
  let tp = tlast_r - 10n
  meas tran tprev_f when ck=h fall=last from=0 to=tp
  meas tran tprev_r when ck=h rise=last from=0 to=tprev_f
  meas tran tre when ck=hi rise=1 from=ten_r2 to=32u
  let last_high_ns = (tlast_f - tlast_r)*1e9
  let prev_high_ns = (tprev_f - tprev_r)*1e9
  let en_fall_in_high_ns = (ten_f - tlast_r)*1e9
  let enh_low_after_ns = (tenh_f - tlast_f)*1e9
  let restart_us = (tre - ten_r2)*1e6
  let na = 0
  let n10 = 0
  let n90 = 0
  let wmin = 1
  let tr = 0
  let i = 1
  while i < n
    if ck[i] > h
      if ck[i-1] <= h
        let tr = tv[i]
        if tv[i] > te
          if tv[i] < ten_r2
            let na = na + 1
          end
        end
      end
    end
    if ck[i] <= h
      if ck[i-1] > h
        if tr > ten_r2
          if tv[i] - tr < wmin
            let wmin = tv[i] - tr
          end
        end
      end
    end
    * runts are counted once the supplies are up (from 1 us; they ramp until 0.5 us)
    if tv[i] > 1u
      if ck[i] > lo
        if ck[i-1] <= lo
          let n10 = n10 + 1
        end
      end
      if ck[i] > hi
        if ck[i-1] <= hi
          let n90 = n90 + 1
        end
      end
    end
    let i = i + 1
  end
  let runts = n10 - n90
  let min_high_after_ns = wmin*1e9
  echo "en_fall_in_high_ns_$k = $&en_fall_in_high_ns"
  echo "prev_high_ns_$k = $&prev_high_ns"
  echo "last_high_ns_$k = $&last_high_ns"
  echo "enh_low_after_ns_$k = $&enh_low_after_ns"
  echo "clk_pulses_after_$k = $&na"
  echo "restart_us_$k = $&restart_us"
  echo "min_high_after_ns_$k = $&min_high_after_ns"
  echo "runts_$k = $&runts"
end
meas tran ib avg i(v1) from=3u to=5u
let ibuf_ua = -ib*1e6
echo "ibuf_ua = $&ibuf_ua"
.endc
.end
