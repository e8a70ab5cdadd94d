* wien_clkbuf: clock buffer with glitch-free gating and the held enable. Hand-written.
* IN is the comparator's output. A latch holds "gate": transparent to EN while IN is low,
* holding while IN is high.
*   CLK = IN AND gate     drives the microcontroller's clock tree and the calibration counter
*   ENH = EN OR gate      the held enable of the bias, the common-mode divider and the comparator
* EN falling while CLK is high: gate holds 1, CLK finishes its high phase, and when IN falls
* the latch opens, gate and ENH fall, the comparator is disabled and forces IN low: CLK stays
* low with no runt. EN rising: the disabled comparator holds IN low, so the latch is open and
* gate and ENH follow EN at once. At power-up with EN low, IN is low, the latch is open and
* gate = 0: no hidden state.
* Logic of short sg13_lv devices; the only static current is leakage; at 1 MHz the
* dynamic current is about C V f = (40 fF load + 25 fF inside) x 1.2 V x 1 MHz = 80 nA.
* Junction areas: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u); stacked inner nodes the same.
.subckt wien_clkbuf VDD VSS EN IN CLK ENH
* INB = not IN, the latch's second phase (minimum inverter)
XI1N  inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P  inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* latch input: clocked inverter EN -> gb, on while IN is low (P gate IN, N gate INB)
XL1P1 l1p EN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL1P2 gb  IN  l1p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL1N2 gb  inb l1n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL1N1 l1n EN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate = not gb
XI2N  gate gb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P  gate gb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* latch keeper: clocked inverter gate -> gb, on while IN is high (P gate INB, N gate IN);
* L = 0.25u keeps it weaker than the input path at the hand-over
XL2P1 l2p gate VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2P2 gb  inb  l2p VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2N2 gb  IN   l2n VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2N1 l2n gate VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CLKB = NAND(IN, gate): series NMOS doubled in width so both edges match
XN1N1 clkb IN   n1  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1N2 n1   gate VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1P1 clkb IN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1P2 clkb gate VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* CLK driver: about 40 fF of clock tree (four small inverters and wire), edges ~0.2 ns
XO1N  CLK clkb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO1P  CLK clkb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ENHB = NOR(EN, gate): series PMOS doubled in width
XR1P1 r1p  EN   VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XR1P2 enhb gate r1p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XR1N1 enhb EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1N2 enhb gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ENH driver: about 25 fF (enable wiring to three blocks and their switch gates)
XO2N  ENH enhb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P  ENH enhb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads (local routing, about 0.1 fF/um)
Cw_in   IN   VSS 1f   $ comparator output to the three gates here, about 10 um
Cw_gb   gb   VSS 0.5f $ latch node, about 5 um
Cw_gate gate VSS 1f   $ latch output to NAND and NOR, about 10 um
Cw_clkb clkb VSS 0.5f $ about 5 um
.ends wien_clkbuf
