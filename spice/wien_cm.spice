* wien_cm: common-mode reference of the Wien oscillator, VCM = 0.60 VDD.
* Hand-written. An rhigh divider of five equal units (two above VCM, three below), cut at
* both ends by EN (the held enable, active high); VCM decoupled by cap_cmim. With EN low
* VCM is held at VSS by an NMOS driven from EN through an inverter, and only leakage flows.
* The decoupling is split between VSS and a buffered EN, so that EN's edge sets VCM near
* its final value at once (see below).
* Budgets (the architecture, section Blocks): <= 1.2 uA at tt, VCM settled within the start-up
* budget at slow_cold; VCM returns the OTA's signal current (RL and the shunt arm), so R_th ~ 240 kohm.
.subckt wien_cm VDD VSS EN VCM
* Switches, about 1.7 kohm (PMOS) and 1 kohm (NMOS) on, |Vgs| = VDD: under 0.3 % of the
* 1 Mohm divider. The ratio error (0.4 Ron_n - 0.6 Ron_p) / R_total is about -0.06 %:
* the NMOS is kept narrow so that it offsets part of the PMOS's share. The PMOS holds VDD
* when off: l=0.5u cuts its leakage 10x against minimum length (sg13_lv_pmos, fast_hot).
XMPS top EN_B VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ EN-cut at the top
XMNS bot EN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ EN-cut at the bottom (Vds = 0 when off)
* Divider: rhigh units w=0.5u l=62.5u, about 201.7 kohm each at tt (measured on the kit:
* 3.238 kohm/um at w=0.5u). Top 2 units = 403 kohm, bottom 3 units = 605 kohm:
* 1.009 Mohm total (1.19 uA at 1.2 V), R_th = 242 kohm. Equal units keep the ratio 3/5.
XRT1 top t1  VSS rhigh w=0.5u l=62.5u
XRT2 t1  VCM VSS rhigh w=0.5u l=62.5u
XRB1 VCM b1  VSS rhigh w=0.5u l=62.5u
XRB2 b1  b2  VSS rhigh w=0.5u l=62.5u
XRB3 b2  bot VSS rhigh w=0.5u l=62.5u
* Decoupling, split 2:3 between VSS and EN_H (a buffered EN, at VDD while enabled): twenty
* cap_cmim units of 71.55u x 71.55u (7.7 pF each), 154 pF in all, so that VCM is an AC
* ground for the loop, whose signal current (RL and the shunt arm) returns through it: 4.8 pF
* compressed the trim range by 2.6 %, and 38.5 pF and 77 pF still compressed it on the
* extracted core (design notes, the drawn core). While disabled both plates of every unit
* sit at VSS; when EN rises, EN_H lifts the twelve upper units' plates by VDD and puts VCM
* at once at 3/5 VDD, the divider's own ratio, so the divider (R_th C = 37 us) only trims
* the small rest.
XCL1 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL2 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL3 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL4 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL5 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL6 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL7 VCM VSS  cap_cmim w=71.55u l=71.55u
XCL8 VCM VSS  cap_cmim w=71.55u l=71.55u
XCH1 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH2 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH3 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH4 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH5 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH6 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH7 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH8 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH9 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH10 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH11 VCM EN_H cap_cmim w=71.55u l=71.55u
XCH12 VCM EN_H cap_cmim w=71.55u l=71.55u
* EN_H driver: 92 pF through about 5 kohm (PMOS w=2u) is a 0.5 us edge. Its on-resistance
* is in series with the upper units at 1 MHz (1.7 kohm): the arms are tuned with this
* driver, and a 4u one lowers f(0) by 0.27 % (design notes, the drawn core). l=0.5u for the
* PMOS and minimum length for the NMOS keep the off leakage low (see the EN inverter).
XMPH EN_H EN_B VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMNL EN_H EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* EN inverter, sized for leakage (it drives two gates): sg13_lv_nmos leaks least at minimum
* length (1.9 nA/um at fast_hot against 13 nA/um at l=0.5u), sg13_lv_pmos at l=0.5u.
XMPI EN_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMNI EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Hold VCM at VSS while disabled (no floating node); about 10 kohm on, 154 pF in 1.5 us.
XMNH VCM EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Estimated wire loads (about 0.1 fF/um):
Cw_enb EN_B VSS 2f   $ inverter to four gates, about 20 um
Cw_enh EN_H VSS 30f  $ driver to the twelve upper cmim units, about 300 um
Cw_top top  VSS 1f   $ switch to the divider
Cw_bot bot  VSS 1f
.ends wien_cm
