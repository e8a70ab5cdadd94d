.subckt wien_ota VDD VSS NBIAS INP INN OUT
* OUT is the drain of the INN device, so OUT follows INP

* TAIL
* six copies of wien_bias's unit (1u/4u): 3 uA at IBIAS = 0.5 uA, drawn as one row
* sharing diffusions between a dummy at each end
XMT1 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMT2 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMT3 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMT4 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMT5 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMT6 tail NBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.19p ad=0.19p ps=1.38u pd=1.38u

* PAIR
* w/l = 16 keeps 1.5 uA each in weak inversion; 16 um2 each for sigma(Vos) near 1 mV
* four 4u fingers a side, drawn AABBBBAA
XM1A dm  INP tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM1B dm  INP tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM1C dm  INP tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM1D dm  INP tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM2A OUT INN tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM2B OUT INN tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM2C OUT INN tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u
XM2D OUT INN tail VSS sg13_lv_nmos w=4u l=1u as=0.76p ad=0.76p ps=4.38u pd=4.38u

* MIRROR
* small, so its pole (gate capacitance on 1/gm) stays well above 1.7 MHz
* two 1.5u fingers a side, drawn ABBA
XM3A dm  dm VDD VDD sg13_lv_pmos w=1.5u l=2u as=0.285p ad=0.285p ps=1.88u pd=1.88u
XM3B dm  dm VDD VDD sg13_lv_pmos w=1.5u l=2u as=0.285p ad=0.285p ps=1.88u pd=1.88u
XM4A OUT dm VDD VDD sg13_lv_pmos w=1.5u l=2u as=0.285p ad=0.285p ps=1.88u pd=1.88u
XM4B OUT dm VDD VDD sg13_lv_pmos w=1.5u l=2u as=0.285p ad=0.285p ps=1.88u pd=1.88u
.ends wien_ota
