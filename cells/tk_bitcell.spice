.subckt tk_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS

* STORAGE LATCH
* Minimum-width pull-ups at twice the minimum length stay weak enough for the
* pass gate to win (20 uA against 82 uA for the pass gate at typical, devices.csv).
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Pull-downs at 0.18 um length hold the low node under 0.15 V while the wordline is
* high with both bitlines at VDD, and keep the hold lobes near 0.35 V at 1.0 V.
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.18u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.18u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* WRITE PORT
XPG1 WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* READ STACK
* 0.3 um devices give about 25 uA in series at slow and cold; the off access
* device leaks 0.53 nA at fast (devices.csv), the same as a 0.15 um one.
XRA RBL RWL RS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD RS Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tk_bitcell
