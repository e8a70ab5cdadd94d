* startup: enable to the first full-swing clock edge, the worst of codes 0, 128 and 255.
* EN rises at 1 us (from a flop, through the fixture's inverters) with everything off before.
* The deck writes start_c<code>.txt (time, CLK, EN, VDD); benches/startup_post.py finds the
* first rising CLK edge from which every period is within 2% of the settled one and every
* high phase 40-60% of its period, and prints t_us from EN crossing VDD/2 to that edge.
* ngspice's devices are silent in transient: the oscillation starts from the EN kick alone,
* so this is the deterministic start-up, not one from noise.
.include $ROOT/spice/wien_top.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param code=0
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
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
  tran 2n 45u 0 2n
  wrdata start_c$c.txt v(clk) v(xb.en) v(vdd)
end
.endc
.end
