* GATES
.subckt tk_decoder_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tk_decoder_inv

.subckt tk_decoder_and2 A B Y VDD VSS
XPA N A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB N B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA N A M VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNB M B VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* Each predecoded line drives eight row gates and its wire (about 25 fF).
XPO Y N VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNO Y N VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends tk_decoder_and2

* One row: a NAND3 of two predecoded lines and a phase, then the wordline driver.
.subckt tk_decoder_wordline PA PB PH WL VDD VSS
XPA N PA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB N PB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP N PH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNP N PH M1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA M1 PA M2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB M2 PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* A wordline carries sixteen read-access or thirty-two pass gates and about
* 8 fF of wire, near 20 fF in all: some 0.15 ns at slow from this driver.
XPO WL N VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNO WL N VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends tk_decoder_wordline

.subckt tk_decoder_row PA PB RD_PH WR_PH RWL WWL VDD VSS
XR PA PB RD_PH RWL VDD VSS tk_decoder_wordline
XW PA PB WR_PH WWL VDD VSS tk_decoder_wordline
.ends tk_decoder_row

.subckt tk_decoder A3 A2 A1 A0 PCHB RD_PH WR_PH
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ VDD VSS

* ADDRESS LATCHES, TRANSPARENT WHILE PCHB IS LOW
XPCH PCHB PCH VDD VSS tk_decoder_inv
XL0 A0 PCH PCHB AL0 AQB0 VDD VSS tk_latch
XL1 A1 PCH PCHB AL1 AQB1 VDD VSS tk_latch
XL2 A2 PCH PCHB AL2 AQB2 VDD VSS tk_latch
XL3 A3 PCH PCHB AL3 AQB3 VDD VSS tk_latch
XB0 AL0 AB0 VDD VSS tk_decoder_inv
XB1 AL1 AB1 VDD VSS tk_decoder_inv
XB2 AL2 AB2 VDD VSS tk_decoder_inv
XB3 AL3 AB3 VDD VSS tk_decoder_inv

* PREDECODERS
XP00 AB1 AB0 P00 VDD VSS tk_decoder_and2
XP01 AB1 AL0 P01 VDD VSS tk_decoder_and2
XP02 AL1 AB0 P02 VDD VSS tk_decoder_and2
XP03 AL1 AL0 P03 VDD VSS tk_decoder_and2
XP10 AB3 AB2 P10 VDD VSS tk_decoder_and2
XP11 AB3 AL2 P11 VDD VSS tk_decoder_and2
XP12 AL3 AB2 P12 VDD VSS tk_decoder_and2
XP13 AL3 AL2 P13 VDD VSS tk_decoder_and2

* ROWS
XR0 P00 P10 RD_PH WR_PH RWL0 WWL0 VDD VSS tk_decoder_row
XR1 P01 P10 RD_PH WR_PH RWL1 WWL1 VDD VSS tk_decoder_row
XR2 P02 P10 RD_PH WR_PH RWL2 WWL2 VDD VSS tk_decoder_row
XR3 P03 P10 RD_PH WR_PH RWL3 WWL3 VDD VSS tk_decoder_row
XR4 P00 P11 RD_PH WR_PH RWL4 WWL4 VDD VSS tk_decoder_row
XR5 P01 P11 RD_PH WR_PH RWL5 WWL5 VDD VSS tk_decoder_row
XR6 P02 P11 RD_PH WR_PH RWL6 WWL6 VDD VSS tk_decoder_row
XR7 P03 P11 RD_PH WR_PH RWL7 WWL7 VDD VSS tk_decoder_row
XR8 P00 P12 RD_PH WR_PH RWL8 WWL8 VDD VSS tk_decoder_row
XR9 P01 P12 RD_PH WR_PH RWL9 WWL9 VDD VSS tk_decoder_row
XR10 P02 P12 RD_PH WR_PH RWL10 WWL10 VDD VSS tk_decoder_row
XR11 P03 P12 RD_PH WR_PH RWL11 WWL11 VDD VSS tk_decoder_row
XR12 P00 P13 RD_PH WR_PH RWL12 WWL12 VDD VSS tk_decoder_row
XR13 P01 P13 RD_PH WR_PH RWL13 WWL13 VDD VSS tk_decoder_row
XR14 P02 P13 RD_PH WR_PH RWL14 WWL14 VDD VSS tk_decoder_row
XR15 P03 P13 RD_PH WR_PH RWL15 WWL15 VDD VSS tk_decoder_row

* WIRE ESTIMATES
* Predecoded lines run the height of the array, about 35 um of Metal2 at
* 0.2 fF/um: 7 fF each.
CP00 P00 VSS 7f
CP01 P01 VSS 7f
CP02 P02 VSS 7f
CP03 P03 VSS 7f
CP10 P10 VSS 7f
CP11 P11 VSS 7f
CP12 P12 VSS 7f
CP13 P13 VSS 7f
.ends tk_decoder
