.subckt tk_sense_timer TWL PCHB KB2 KB1 KB0 TSNS VDD VSS

* MARGIN
* TRBL carries 2(1 + r) = 3.5 column loads against two stacks and two keepers,
* so it reaches the sense trip 1 + r = 1.75 times later than a nominal cell.
* r must cover the latest of 256 cells at 5 sigma plus the lowest sense trip
* of sixteen columns at 3.4 sigma (all sixteen inside with a chance of 0.995).
* read_spread at ss, 1.0 V and -20 C (three mismatch samples) gives a time to
* the trip that spreads by 7.5% a stack at code 7 (6.7% at code 1), and trips
* that spread by 14.3 mV a column inverter and 7.3 mV a copy, against a swing
* of 481 mV. A cell against the timer's two stacks, 1.75 times slower, spreads
* by sqrt(1 + 1.75^2 / 2) = 1.59 times one stack, 59% at 5 sigma. The trips
* spread by sqrt(14.3^2 + (1.75 x 7.3)^2) = 19.1 mV, 13.6% at 3.4 sigma. That
* asks for r = 0.72 at ss code 7, the worst case (0.69 at sf), and the row
* timer_margin holds it under the 0.75 built here.

* READ STACKS
* Two copies of the cell's stack, on the timer's own read wordline.
XRA1 TRBL TWL TS1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD1 TS1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRA2 TRBL TWL TS2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD2 TS2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PRECHARGE AND KEEPERS
* Each keeper copy brings its own 0.6 um precharge device; XPC adds the rest
* of 3.5 x 0.6 um, so TRBL precharges as fast as a column's RBL.
XK1 TRBL PCHB TSNS KB2 KB1 KB0 VDD VSS tk_pch_keeper
XK2 TRBL PCHB TSNS KB2 KB1 KB0 VDD VSS tk_pch_keeper
XPC TRBL PCHB VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* SENSE INVERTER COPY
* Four column sense inverters in parallel: the same trip with half the mismatch.
XS1P TSNS TRBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS1N TSNS TRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2P TSNS TRBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS2N TSNS TRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3P TSNS TRBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS3N TSNS TRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4P TSNS TRBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS4N TSNS TRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DUMMY JUNCTIONS
* 3.5 x 16 read-access drains, less the two stacks': unselected access
* devices, gate and source at VSS. Each of the six stands for nine cell
* devices, with their summed width, drain area and drain perimeter, so that
* the junction and overlap charge follow the column's at every bias. They are
* off, so their own mismatch moves only their leakage.
XJ1 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u
XJ2 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u
XJ3 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u
XJ4 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u
XJ5 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u
XJ6 TRBL VSS VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=11.52u pd=11.52u

* LOAD
* Estimate: TRBL runs the array's height like a column's RBL, whose drawn
* wire extracts at 12.17 fF.
CTRBL TRBL VSS 12.17f
* The rest of 3.5 column wires at 11.45 fF each (28.6 fF), and about 12 fF
* for the share of 3.5 keepers and sense inverters that two keepers and four
* inverters leave out and for the drawn junctions, which extract larger than
* the schematic's: 41 fF of the kit's MIM. The present 12.17 fF a column
* wire asks for 42.4 fF, about 5.26 um square.
XCM TRBL VSS cap_cmim w=5.2u l=5.2u
.ends tk_sense_timer
