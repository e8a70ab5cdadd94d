* wien_bias: bias input of the Wien oscillator. Hand-written.
* IBIAS (0.5 uA nominal at tt, a constant-gm current from the chip's bias generator) flows
* into the IBIAS pin and through an EN-driven transmission gate into a diode-connected unit
* NMOS; its gate NBIAS feeds the core's tail mirror and the comparator's mirror, which use the
* same unit device. EN (the held enable) high = on. EN low: the transmission gate opens, so
* the pin draws only leakage (the generator's output saturates), and NBIAS is pulled to VSS.
.subckt wien_bias VDD VSS EN IBIAS NBIAS
* Unit mirror device: w=1u l=4u, long for matching and output resistance. Fed by the
* benches' constant-gm reference it sits at Vgs = 0.31 V (tt, 0.50 uA), 0.35 V (slow_cold,
* 0.28 uA), 0.29 V (fast_hot, 0.83 uA); at a fixed 0.5 uA, 0.38 V at slow_cold.
XMU NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Series transmission gate, IBIAS pin to the diode. The pin sits at the diode's Vgs
* (0.24-0.38 V), where the NMOS half carries it (Vgs >= 0.7 V); the PMOS half covers a pin
* pulled high. Off, the pin sits at VDD over NBIAS = VSS: sizes for leakage, as sg13_lv_nmos
* leaks least at minimum length (1.9 nA/um at fast_hot against 13 nA/um at l=0.5u) and
* sg13_lv_pmos at l=0.5u (0.33 nA/um against 4.3 at minimum). On drop at 0.5 uA: a few mV.
XMNT IBIAS EN   NBIAS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMPT IBIAS EN_B NBIAS VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* NBIAS pull-down while disabled: the mirrors' gates never float.
XMND NBIAS EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* EN inverter, sized for leakage as above (it drives two gates).
XMPI EN_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMNI EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Estimated wire loads (about 0.1 fF/um):
Cw_enb  EN_B  VSS 2f   $ inverter to two gates
Cw_nb   NBIAS VSS 2f   $ inside the block; the run to the core is in the top level
.ends wien_bias
