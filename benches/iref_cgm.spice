.subckt iref_cgm VDD VSS IOUT
* NMOS PAIR, K = 8
* w/l = 5: weak inversion at 0.5 uA
XMN1  ng  ng  VSS VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2a n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2b n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2c n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2d n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2e n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2f n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2g n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN2h n2d ng  src VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
* cascodes: equal Vds against DIBL (7 % -> 1 % over supply)
XMC1  ngc ngc ng  VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMC2  pg  ngc n2d VSS sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
* Rref 118.9 kohm at tt, 92.8 rhigh + 26.1 rppd
XRH src rm  VSS rhigh w=0.5u l=28.86u
XRP rm  VSS VSS rppd  w=0.5u l=51.1u
* PMOS MIRROR 1:1:1
* l=4u: output resistance, IOUT sits at 0.24-0.38 V
XMP1 ngc  pg VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 pg   pg VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP3 IOUT pg VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* START-UP
* MS2 at minimum length leaks least; MS3 stack about 20 nA at tt
XMS1 pg  st  ng  VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMS2 st  ngc VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMS3a st  VSS s1  VDD sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMS3b s1  VSS s2  VDD sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMS3c s2  VSS s3  VDD sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMS3d s3  VSS s4  VDD sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=0.9u pd=0.9u
XMS3e s4  VSS VDD VDD sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=0.9u pd=0.9u
.ends iref_cgm
