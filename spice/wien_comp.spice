* wien_comp: two-stage continuous-time comparator with hysteresis. Hand-written.
* Squares the oscillator's sine (INP = SINE, about 0.18-0.27 V peak around vcm = 0.6 VDD,
* 0.6-1.7 MHz) against INN = vcm. OUT is high while INP > INN.
*
* Stage 1: NMOS pair M1/M2 in weak inversion, loaded by PMOS diodes M3/M4 and the
*   cross-coupled PMOS M5/M6, alpha = (W/L)5/(W/L)3 = 1.67. A side flips when its pair
*   current reaches alpha times the other's. In pure weak inversion the trip points would
*   be +-n Ut ln(alpha) = +-18 mV; the pair sits nearer moderate inversion and its tail
*   node moves, and the comparator bench reads a hysteresis of 14 mV at tt (13-15 mV at
*   slow_cold and fast_hot): small against the 0.36 V peak-to-peak sine, large against
*   ripple and the pair's own kickback.
* Stage 2: the PMOS M8/M9 copy the stage-1 diode currents (ratio k = 1) into the NMOS
*   mirror M10/M11: o2 is pulled up or down by the same current k It, so its edges are
*   symmetric (rise/fall delay skew under 1.5 ns at the three corners, 1 and 1.7 MHz);
*   one inverter gives OUT. Delay from the crossing to OUT about 45 ns, the same both ways.
* Bias: the tail is two repeated copies of the bias block's unit (sg13_lv_nmos 1u/4u from
*   NBIAS, 0.5 uA each at tt): It = 1 uA. Supply current, stage 1 plus stage 2 plus the
*   output inverter, read in the comparator bench: 1.6 uA at tt (0.8 uA at slow_cold and
*   2.7 uA at fast_hot, where the constant-gm IBIAS is about 0.28 and 0.83 uA).
* Enable: EN low opens the tail switch MEN (no current), pulls o2 high by MPEN, so OUT is
*   low; every gate is then tied to a diode, a rail or a port (no floating gate).
* Offset: pair 4u/0.8u, sigma(dVt) = 3.9 mV um / sqrt(3.2 um2) = 2.2 mV each, 3.1 mV for
*   the pair by the kit's rule; the loads (W/L = 0.4, moderate inversion) add less through
*   gm/I. A mismatch run of 30 comparators at tt read sigma = 2.3 mV.
* Input capacitance at INP: the pair device's gate, 3.2 um2 of oxide, seen in weak inversion
*   mostly as its depletion share plus the overlaps and the partly bootstrapped Cgs: about
*   13 fF, read in the comparator bench from the lag of INP behind its 100 kohm source
*   (11-14 fF over the corners). It counts in the SINE node's C_out (<= 30 fF).
* Junction areas: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
.subckt wien_comp VDD VSS EN INP INN NBIAS OUT
* tail: two unit copies of the bias diode (1 uA), and their enable switch (wide, short:
* under 1 mV drop at 1 uA)
XMTA  tail NBIAS sw  VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTB  tail NBIAS sw  VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN  sw   EN    VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: 3.2 um2 each for offset against input capacitance; W/L = 5 keeps 0.5 uA
* each in weak to moderate inversion
XM1   a INP tail VSS sg13_lv_nmos w=4u l=0.8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2   b INN tail VSS sg13_lv_nmos w=4u l=0.8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS diode loads: W/L = 0.4 (moderate inversion) lowers their share of the offset
XM3   a a VDD VDD sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM4   b b VDD VDD sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* cross-coupled positive feedback: alpha = 1.0/0.6 = 1.67 sets the hysteresis
XM5   b a VDD VDD sg13_lv_pmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6   a b VDD VDD sg13_lv_pmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stage 2: copies of the diode currents (k = 1) into an NMOS mirror
XM8   c  a VDD VDD sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9   o2 b VDD VDD sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM10  c  c VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11  o2 c VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* disable: o2 pulled high, so OUT is low
XMPEN o2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter: L = 0.25u limits the crossbar current while o2 slews
XMON  OUT o2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP  OUT o2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* estimated wire loads (local routing, about 0.1 fF/um)
Cw_a   a   VSS 1f   $ stage-1 node, about 10 um
Cw_b   b   VSS 1f   $ stage-1 node, about 10 um
Cw_o2  o2  VSS 1f   $ stage-2 output, about 10 um
Cw_out OUT VSS 1f   $ to the clock buffer's input, about 10 um
.ends wien_comp
