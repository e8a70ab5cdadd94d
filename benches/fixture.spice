.subckt wien_drv VDRV VSS IN OUT
Xa mid IN  VDRV VSS sg13g2_inv_1
Xb OUT mid VDRV VSS sg13g2_inv_1
.ends wien_drv

* trim code from the flops, bit i = floor(code/2^i) mod 2: each bit is one kit inverter, the
* flop's output stage, fed the bit's complement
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

* code stepping to code_to at t_step: one kit inverter a bit fed the bit's complement, as
* wien_code, so that both fixtures hold the same devices in the same order and a mismatch
* sample draws the same numbers for the IP in both
.subckt wien_code_step VDRV VSS C7 C6 C5 C4 C3 C2 C1 C0 code=0 code_to=0 t_step=1
V0 s0 VSS pwl(0 {vdd*(1-floor(code/1)+2*floor(code/2))} {t_step} {vdd*(1-floor(code/1)+2*floor(code/2))} {t_step+1n} {vdd*(1-floor(code_to/1)+2*floor(code_to/2))})
V1 s1 VSS pwl(0 {vdd*(1-floor(code/2)+2*floor(code/4))} {t_step} {vdd*(1-floor(code/2)+2*floor(code/4))} {t_step+1n} {vdd*(1-floor(code_to/2)+2*floor(code_to/4))})
V2 s2 VSS pwl(0 {vdd*(1-floor(code/4)+2*floor(code/8))} {t_step} {vdd*(1-floor(code/4)+2*floor(code/8))} {t_step+1n} {vdd*(1-floor(code_to/4)+2*floor(code_to/8))})
V3 s3 VSS pwl(0 {vdd*(1-floor(code/8)+2*floor(code/16))} {t_step} {vdd*(1-floor(code/8)+2*floor(code/16))} {t_step+1n} {vdd*(1-floor(code_to/8)+2*floor(code_to/16))})
V4 s4 VSS pwl(0 {vdd*(1-floor(code/16)+2*floor(code/32))} {t_step} {vdd*(1-floor(code/16)+2*floor(code/32))} {t_step+1n} {vdd*(1-floor(code_to/16)+2*floor(code_to/32))})
V5 s5 VSS pwl(0 {vdd*(1-floor(code/32)+2*floor(code/64))} {t_step} {vdd*(1-floor(code/32)+2*floor(code/64))} {t_step+1n} {vdd*(1-floor(code_to/32)+2*floor(code_to/64))})
V6 s6 VSS pwl(0 {vdd*(1-floor(code/64)+2*floor(code/128))} {t_step} {vdd*(1-floor(code/64)+2*floor(code/128))} {t_step+1n} {vdd*(1-floor(code_to/64)+2*floor(code_to/128))})
V7 s7 VSS pwl(0 {vdd*(1-floor(code/128)+2*floor(code/256))} {t_step} {vdd*(1-floor(code/128)+2*floor(code/256))} {t_step+1n} {vdd*(1-floor(code_to/128)+2*floor(code_to/256))})
X0 C0 s0 VDRV VSS sg13g2_inv_1
X1 C1 s1 VDRV VSS sg13g2_inv_1
X2 C2 s2 VDRV VSS sg13g2_inv_1
X3 C3 s3 VDRV VSS sg13g2_inv_1
X4 C4 s4 VDRV VSS sg13g2_inv_1
X5 C5 s5 VDRV VSS sg13g2_inv_1
X6 C6 s6 VDRV VSS sg13g2_inv_1
X7 C7 s7 VDRV VSS sg13g2_inv_1
.ends wien_code_step

* the IP with a code step
.subckt wien_bench_step VDD VDRV VSS EN_S CLK code=0 code_to=0 t_step=1
Xref VDD VSS ibias iref_cgm
Xen  VDRV VSS EN_S en wien_drv
Xcode VDRV VSS c7 c6 c5 c4 c3 c2 c1 c0 wien_code_step code={code} code_to={code_to} t_step={t_step}
Xdut VDD VSS en ibias c7 c6 c5 c4 c3 c2 c1 c0 CLK wien_top
Xload VDRV VSS CLK wien_clkload
.ends wien_bench_step
