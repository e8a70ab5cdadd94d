* vsens: frequency at the tt calibration code at 0.9 and 1.1 vdd
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU and a 4 ns largest step, as benches/tran.py (reasons there)
.option klu
.param code=93 vnom={vdd} vs=1.0
Vdd vdd 0 pwl(0 0 1u {vnom*vs})
Vdrv vdrv 0 pwl(0 0 1u {vnom*vs})
Ven en_s 0 pwl(0 0 6u 0 6.001u {vnom*vs})
Xb vdd vdrv 0 en_s clk wien_bench code={code}
* power-up state with EN low: the clock buffer's latch open (gate low); see wien_clkbuf
.nodeset v(xb.xdut.xbuf.gate)=0
.control
set num_threads=1
save v(clk) v(vdd)
foreach s 0.9 1.1 1.0
  alterparam vs=$s
  reset
  tran 4n 61u 0 4n
  let hv = 0.5 * vecmax(v(vdd))
  set h = $&hv
  meas tran ta when v(clk)=$h rise=1 td=36u
  meas tran tb when v(clk)=$h rise=21 td=36u
  let f = 20 / (tb - ta) / 1e6
  if $s = 0.9
    set flo = $&f
  end
  if $s = 1.1
    set fhi = $&f
  end
  if $s = 1.0
    set fnom = $&f
  end
end
echo "f_lo_mhz = $flo"
echo "f_hi_mhz = $fhi"
echo "f_nom_mhz = $fnom"
let df_pct = 100 * abs($fhi - $flo) / $fnom
echo "df_pct = $&df_pct"
.endc
.end
