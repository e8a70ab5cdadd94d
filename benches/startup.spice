* startup: enable to the first full-swing clock edge, the worst of codes 0, 128 and 255.
* EN rises at 6 us (from a flop, through the fixture's inverters) with everything off before,
* after the supplies have ramped from 0 in 1 us and the bias reference has started.
* The deck writes start_c<code> (time, CLK, EN, VDD); benches/startup_post.py finds the
* first rising CLK edge from which every period is within 2% of the settled one and every
* high phase 40-60% of its period, and prints t_us from EN crossing VDD/2 to that edge.
* ngspice's devices are silent in transient: the oscillation starts from the EN kick alone,
* so this is the deterministic start-up, not one from noise.
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param code=0
* Power-up: the supplies ramp from 0 in 1 us (the operating point is the unpowered circuit,
* which has one solution), the bias reference starts, and EN rises at 6 us.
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
  tran 2n 42u 0 2n
  wrdata start_c$c v(clk) v(xb.en) v(vdd)
end
.endc
.end
