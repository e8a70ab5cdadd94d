* clock: the whole oscillator at the tt calibration code
.include $ROOT/spice/wien_top.spice
.include $ROOT/spice/wien_core.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU and a 4 ns largest step, as benches/tran.py (reasons there)
.option klu
.param code=93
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
save v(clk) v(vdd) v(xb.xdut.sine) v(xb.xdut.vcm)
* 43 us: the slowest clock read, code 93 at -40 C in make drift (0.83 MHz), ends its window by 41.5 us
tran 4n 43u 0 4n
let hv = 0.5 * vecmax(v(vdd))
set h = $&hv
meas tran ta when v(clk)=$h rise=1 td=26u
meas tran tb when v(clk)=$h rise=13 td=26u
meas tran vhi avg v(clk) from=$&ta to=$&tb
meas tran vtop max v(clk) from=$&ta to=$&tb
meas tran smax max v(xb.xdut.sine) from=$&ta to=$&tb
meas tran smin min v(xb.xdut.sine) from=$&ta to=$&tb
let f_mhz = 12e-6 / (tb - ta)
let duty_pct = 100 * vhi / vtop
let amp_mv = 500 * (smax - smin)
echo "f_mhz = $&f_mhz"
echo "duty_pct = $&duty_pct"
echo "amp_mv = $&amp_mv"
set t_a = $&ta
set t_b = $&tb
linearize v(xb.xdut.sine) v(xb.xdut.vcm)
let tt = time
let m = (tt ge $t_a) * (tt lt $t_b)
let x = (v(xb.xdut.sine) - v(xb.xdut.vcm)) * m
let wt = 2 * pi * 12 * (tt - $t_a) / ($t_b - $t_a)
let n = mean(m)
let h1 = sqrt(mean(x * cos(wt))^2 + mean(x * sin(wt))^2)
let h2 = sqrt(mean(x * cos(2 * wt))^2 + mean(x * sin(2 * wt))^2)
let h3 = sqrt(mean(x * cos(3 * wt))^2 + mean(x * sin(3 * wt))^2)
let h4 = sqrt(mean(x * cos(4 * wt))^2 + mean(x * sin(4 * wt))^2)
let h5 = sqrt(mean(x * cos(5 * wt))^2 + mean(x * sin(5 * wt))^2)
let thd_pct = 100 * sqrt(h2^2 + h3^2 + h4^2 + h5^2) / h1
echo "thd_pct = $&thd_pct"
.endc
.end
