.subckt tk_code_driver CODE KB VDD VSS

* INPUT STAGE
XP1 N1 CODE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 N1 CODE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 N2 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* KEEPER GATE DRIVER
* The heaviest line, bit 2 across sixteen columns and the sense timer, carries
* 72 long keeper gates (about 0.7 pF) and 48 fF of the drawn columns' wire,
* which this stage settles in about 1 ns at slow.
XP3 KB N2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN3 KB N2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tk_code_driver
