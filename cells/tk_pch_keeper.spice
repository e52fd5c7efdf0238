.subckt tk_pch_keeper RBL PCHB SNS KB2 KB1 KB0 VDD VSS

* PRECHARGE
* Restores a fully discharged 30 fF bitline in well under a nanosecond at slow.
XPC RBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* KEEPER UNITS
* A unit is a long KB-gated device on the VDD side in series with a minimum
* SNS-gated device on the bitline side, so that neither SNS nor RBL carries the
* long gate. The 6 um length holds code 7 near a fifth of the read current at
* sf and -20 C. Units are repeated, never multiplied, so that each draws its own
* mismatch and the weights stay 1, 2 and 4.
XK0L K0 KB0 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK0S RBL SNS K0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XK1AL K1A KB1 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK1AS RBL SNS K1A VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK1BL K1B KB1 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK1BS RBL SNS K1B VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XK2AL K2A KB2 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2AS RBL SNS K2A VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2BL K2B KB2 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2BS RBL SNS K2B VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2CL K2C KB2 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2CS RBL SNS K2C VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2DL K2D KB2 VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2DS RBL SNS K2D VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tk_pch_keeper
