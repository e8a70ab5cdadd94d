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
* An oscillator that stops with IN high (SINE above vcm: no IBIAS, or a stall) would keep the
* latch holding and ENH high with EN low. A timer started by EN falling releases the latch
* after about 4 us at tt, so ENH always falls. It is an rhigh and cap_cmim R C like the
* oscillator's own, so it tracks the longest normal high phase (1.4 us at slow_cold, code
* 255) over the corners and never cuts one short.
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
XL2N1 l2n gate l3n VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the timer cuts the keeper's pull-down, so the release below has nothing to fight
XL2N3 l3n done_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* latch release: with EN low and the timer run out, gb is pulled high and gate, CLK and ENH
* fall. EN rising turns it off at once, before the timer has reset.
XK1   k1  EN     VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2   gb  done_b k1  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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

* TIMER
* EN low closes XTP and releases XTR: "timer" charges through 3.6 Mohm into 2 pF (R C =
* 7.3 us at tt) and done_b falls as it passes the threshold inverter's trip point. EN high
* empties it in about 10 ns. Neither state has a DC path. XTP at l=0.5u and XTR at minimum
* length leak least.
XTP   top   EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTR   timer EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10 x 112 um of rhigh w=0.5u at 3.24 kohm/um: 3.6 Mohm
XRT1  top r1    VSS rhigh w=0.5u l=112u
XRT2  r1  r2    VSS rhigh w=0.5u l=112u
XRT3  r2  r3    VSS rhigh w=0.5u l=112u
XRT4  r3  r4    VSS rhigh w=0.5u l=112u
XRT5  r4  r5    VSS rhigh w=0.5u l=112u
XRT6  r5  r6    VSS rhigh w=0.5u l=112u
XRT7  r6  r7    VSS rhigh w=0.5u l=112u
XRT8  r7  r8    VSS rhigh w=0.5u l=112u
XRT9  r8  r9    VSS rhigh w=0.5u l=112u
XRT10 r9  timer VSS rhigh w=0.5u l=112u
* 36.5 um square: 2.0 pF
XCT   timer VSS cap_cmim w=36.5u l=36.5u
* once run out, XTF lifts "timer" to VDD, so the R C's charging current (tens of nA for
* several time constants) stops at once and the threshold inverter's slow crossing is cut short
XTF   timer done_b k1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* threshold inverter: l=2u limits its crossbar current while "timer" ramps slowly
XT1N  t1 timer VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1P  t1 timer VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* two inverters square the edge; the devices that are off during power-down (XT2N, XT3P)
* take the length at which they leak least
XT2N  t2 t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2P  t2 t1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT3N  done_b t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT3P  done_b t2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads (local routing, about 0.1 fF/um)
Cw_in   IN   VSS 1f   $ comparator output to the three gates here, about 10 um
Cw_gb   gb   VSS 0.5f $ latch node, about 5 um
Cw_gate gate VSS 1f   $ latch output to NAND and NOR, about 10 um
Cw_clkb clkb VSS 0.5f $ about 5 um
Cw_done done_b VSS 1f $ timer to the latch, about 10 um
.ends wien_clkbuf
