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
* each run stops 12 periods of its code's slowest clock (slow_cold: 1.06, 0.56 and 0.38 MHz)
* after EN and a 2 us start-up: the post-processor needs 10 rising edges, the last 8 regular
alterparam code=0
reset
tran 4n 20u 0 4n
wrdata start_c0 v(clk) v(xb.en) v(vdd)
alterparam code=128
reset
tran 4n 30u 0 4n
wrdata start_c128 v(clk) v(xb.en) v(vdd)
alterparam code=255
reset
tran 4n 40u 0 4n
wrdata start_c255 v(clk) v(xb.en) v(vdd)
.endc
.end
