.subckt wien_drv VDRV VSS IN OUT
Xa mid IN  VDRV VSS sg13g2_inv_1
Xb OUT mid VDRV VSS sg13g2_inv_1
.ends wien_drv

* trim code from the flops, bit i = floor(code/2^i) mod 2: a held code needs no edge, so each
* bit is one kit inverter, the flop's output stage, fed the bit's complement
.subckt wien_code VDRV VSS C7 C6 C5 C4 C3 C2 C1 C0 code=0
V0 s0 VSS {vdd*(1-floor(code/1)+2*floor(code/2))}
V1 s1 VSS {vdd*(1-floor(code/2)+2*floor(code/4))}
V2 s2 VSS {vdd*(1-floor(code/4)+2*floor(code/8))}
V3 s3 VSS {vdd*(1-floor(code/8)+2*floor(code/16))}
V4 s4 VSS {vdd*(1-floor(code/16)+2*floor(code/32))}
V5 s5 VSS {vdd*(1-floor(code/32)+2*floor(code/64))}
V6 s6 VSS {vdd*(1-floor(code/64)+2*floor(code/128))}
V7 s7 VSS {vdd*(1-floor(code/128)+2*floor(code/256))}
X0 C0 s0 VDRV VSS sg13g2_inv_1
X1 C1 s1 VDRV VSS sg13g2_inv_1
X2 C2 s2 VDRV VSS sg13g2_inv_1
X3 C3 s3 VDRV VSS sg13g2_inv_1
X4 C4 s4 VDRV VSS sg13g2_inv_1
X5 C5 s5 VDRV VSS sg13g2_inv_1
X6 C6 s6 VDRV VSS sg13g2_inv_1
X7 C7 s7 VDRV VSS sg13g2_inv_1
.ends wien_code

* CLK's load: counter clock pin, clock tree's first buffer, 200 um of wire
.subckt wien_clkload VDRV VSS CLK
Xa ya CLK VDRV VSS sg13g2_inv_1
Xb yb CLK VDRV VSS sg13g2_inv_1
Cw CLK VSS 20f
.ends wien_clkload

* the IP in its surroundings
.subckt wien_bench VDD VDRV VSS EN_S CLK code=0
Xref VDD VSS ibias iref_cgm
Xen  VDRV VSS EN_S en wien_drv
Xcode VDRV VSS c7 c6 c5 c4 c3 c2 c1 c0 wien_code code={code}
Xdut VDD VSS en ibias c7 c6 c5 c4 c3 c2 c1 c0 CLK wien_top
Xload VDRV VSS CLK wien_clkload
.ends wien_bench

* code stepping to code_to at t_step, each bit through two kit inverters as EN, so that CODE's
* edge comes from a real one
.subckt wien_code_step VDRV VSS C7 C6 C5 C4 C3 C2 C1 C0 code=0 code_to=0 t_step=1
V0 s0 VSS pwl(0 {vdd*(floor(code/1)-2*floor(code/2))} {t_step} {vdd*(floor(code/1)-2*floor(code/2))} {t_step+1n} {vdd*(floor(code_to/1)-2*floor(code_to/2))})
V1 s1 VSS pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {t_step} {vdd*(floor(code/2)-2*floor(code/4))} {t_step+1n} {vdd*(floor(code_to/2)-2*floor(code_to/4))})
V2 s2 VSS pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {t_step} {vdd*(floor(code/4)-2*floor(code/8))} {t_step+1n} {vdd*(floor(code_to/4)-2*floor(code_to/8))})
V3 s3 VSS pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} {t_step} {vdd*(floor(code/8)-2*floor(code/16))} {t_step+1n} {vdd*(floor(code_to/8)-2*floor(code_to/16))})
V4 s4 VSS pwl(0 {vdd*(floor(code/16)-2*floor(code/32))} {t_step} {vdd*(floor(code/16)-2*floor(code/32))} {t_step+1n} {vdd*(floor(code_to/16)-2*floor(code_to/32))})
V5 s5 VSS pwl(0 {vdd*(floor(code/32)-2*floor(code/64))} {t_step} {vdd*(floor(code/32)-2*floor(code/64))} {t_step+1n} {vdd*(floor(code_to/32)-2*floor(code_to/64))})
V6 s6 VSS pwl(0 {vdd*(floor(code/64)-2*floor(code/128))} {t_step} {vdd*(floor(code/64)-2*floor(code/128))} {t_step+1n} {vdd*(floor(code_to/64)-2*floor(code_to/128))})
V7 s7 VSS pwl(0 {vdd*(floor(code/128)-2*floor(code/256))} {t_step} {vdd*(floor(code/128)-2*floor(code/256))} {t_step+1n} {vdd*(floor(code_to/128)-2*floor(code_to/256))})
X0 VDRV VSS s0 C0 wien_drv
X1 VDRV VSS s1 C1 wien_drv
X2 VDRV VSS s2 C2 wien_drv
X3 VDRV VSS s3 C3 wien_drv
X4 VDRV VSS s4 C4 wien_drv
X5 VDRV VSS s5 C5 wien_drv
X6 VDRV VSS s6 C6 wien_drv
X7 VDRV VSS s7 C7 wien_drv
.ends wien_code_step

* the IP with a code step
.subckt wien_bench_step VDD VDRV VSS EN_S CLK code=0 code_to=0 t_step=1
Xref VDD VSS ibias iref_cgm
Xen  VDRV VSS EN_S en wien_drv
Xcode VDRV VSS c7 c6 c5 c4 c3 c2 c1 c0 wien_code_step code={code} code_to={code_to} t_step={t_step}
Xdut VDD VSS en ibias c7 c6 c5 c4 c3 c2 c1 c0 CLK wien_top
Xload VDRV VSS CLK wien_clkload
.ends wien_bench_step
