* startup: enable to the first full-swing clock edge
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU and a 4 ns largest step, as benches/tran.py (reasons there)
.option klu
.param code=0
* POWER-UP
* supplies ramp from 0, so the operating point is the unpowered circuit
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdrv vdrv 0 pwl(0 0 1u {vdd})
Ven en_s 0 pwl(0 0 6u 0 6.001u {vdd})
Xb vdd vdrv 0 en_s clk wien_bench code={code}
* power-up state with EN low: the clock buffer's latch open (gate low); see wien_clkbuf
.nodeset v(xb.xdut.xbuf.gate)=0
.control
set num_threads=1
save v(clk) v(xb.en) v(vdd)
set wr_singlescale
foreach c 0 128 255
  alterparam code=$c
  reset
  tran 4n 42u 0 4n
  wrdata start_c$c v(clk) v(xb.en) v(vdd)
end
.endc
.end
