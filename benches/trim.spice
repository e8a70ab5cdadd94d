* trim: frequency against code of the whole oscillator (wien_top), at one corner.
* EN and CODE bits reach wien_top through kit inverters; IBIAS comes from the bench's
* constant-gm reference; CLK drives a kit inverter. For each code the supply ramps from 0
* in 1 us, the oscillator starts from EN rising at 6 us (the EN kick; the transient has no
* noise), and the CLK frequency is averaged over the whole periods between the first rising edge after settling and the
* last one (16 periods at tt; fewer at slow_cold, where the run is sized by the tt law).
* Prints f_mhz_<code> per code, f_top_mhz (code 0), f_bottom_mhz (code 255), the carry
* steps step_<a>_<b>_pct and step_pct, the largest of them.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/spice/wien_top.spice
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
* supply ramped from 0 in 1 us (the operating point is the unpowered circuit); EN at 6 us
Vdd VDD 0 pwl(0 0 1u {vdd})
* EN: the inverter's input falls at 6 us, so EN rises with a real edge
Ven enb 0 pwl(0 {vdd} 6u {vdd} 6.02u 0)
XIen en enb VDD 0 sg13g2_inv_1
Vc0 c0b 0 {vdd*(1-b0)}
Vc1 c1b 0 {vdd*(1-b1)}
Vc2 c2b 0 {vdd*(1-b2)}
Vc3 c3b 0 {vdd*(1-b3)}
Vc4 c4b 0 {vdd*(1-b4)}
Vc5 c5b 0 {vdd*(1-b5)}
Vc6 c6b 0 {vdd*(1-b6)}
Vc7 c7b 0 {vdd*(1-b7)}
XI0 code0 c0b VDD 0 sg13g2_inv_1
XI1 code1 c1b VDD 0 sg13g2_inv_1
XI2 code2 c2b VDD 0 sg13g2_inv_1
XI3 code3 c3b VDD 0 sg13g2_inv_1
XI4 code4 c4b VDD 0 sg13g2_inv_1
XI5 code5 c5b VDD 0 sg13g2_inv_1
XI6 code6 c6b VDD 0 sg13g2_inv_1
XI7 code7 c7b VDD 0 sg13g2_inv_1
Xref VDD 0 ibias iref_cgm
Xtop VDD 0 en ibias code7 code6 code5 code4 code3 code2 code1 code0 clk wien_top
* CLK's load: a kit inverter
XIl clkb clk VDD 0 sg13g2_inv_1
.option method=gear reltol=1e-4
.save v(clk)
.control
let codes = vector(16)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 64
let codes[13] = 127
let codes[14] = 128
let codes[15] = 255
let fr = vector(16)
let ncodes = length(codes)
let k = 0
while k < ncodes
  let code = codes[k]
  let i = 0
  while i < 8
    let b = floor(code / 2^i) - 2 * floor(code / 2^(i+1))
    alterparam b{$&i} = $&b
    let i = i + 1
  end
  reset
  * expected period from the tt law, only to size the run: EN at 6 us, settle 8 us + 6 periods, then 16
  let tper = (1 + 0.0069 * code) / 1.65e6
  let tdel = 14e-6 + 6 * tper
  let tstop = tdel + 17.5 * tper
  tran 2n $&tstop
  meas tran t1 when v(clk)=0.6 rise=1 td=$&tdel
  meas tran t1b when v(clk)=0.6 rise=2 td=$&tdel
  meas tran t2 when v(clk)=0.6 rise=LAST
  * whole periods between the first and the last rising edge (16 at tt)
  let np = floor((t2 - t1) / (t1b - t1) + 0.5)
  let fr[k] = np / (t2 - t1) / 1e6
  let fk = fr[k]
  echo "f_mhz_$&code = $&fk"
  destroy all
  let k = k + 1
end
let ftop = fr[0]
let fbot = fr[15]
echo "f_top_mhz = $&ftop"
echo "f_bottom_mhz = $&fbot"
* carry steps a -> b: f(a)/f(b) - 1, in percent
let smax = 0
let st = 100 * (fr[0] / fr[1] - 1)
echo "step_0_1_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[1] / fr[2] - 1)
echo "step_1_2_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[3] / fr[4] - 1)
echo "step_3_4_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[5] / fr[6] - 1)
echo "step_7_8_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[7] / fr[8] - 1)
echo "step_15_16_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[9] / fr[10] - 1)
echo "step_31_32_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[11] / fr[12] - 1)
echo "step_63_64_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
let st = 100 * (fr[13] / fr[14] - 1)
echo "step_127_128_pct = $&st"
if abs(st) > smax
  let smax = abs(st)
end
echo "step_pct = $&smax"
.endc
.end
