tomkeep column read bitline discharge at keeper code 7
* Row 15 reads a 1 against the strongest keeper while the other fifteen
* cells also hold 1, the data that leaks most through their off access
* devices. The figure runs from RWL15 at VDD/2 to RBL at VDD/2.

Vdd vdd 0 {vdd}

* COLUMN AND LOADS
XCOL rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ pchb kb2 kb1 kb0 le wd wen wck wckb q vdd 0 tk_column
XLQ ql q vdd 0 sg13g2_inv_1

* SOURCES
* 100 ps edges through 100 ohm; every wordline but RWL15 stays low.
Rrwl15 rwl15s rwl15 100
Vrwl15 rwl15s 0 pwl(0 0 3n 0 3.1n {vdd})
Rlow lows low 100
Vlow lows 0 0
Rhigh highs high 100
Vhigh highs 0 {vdd}
Rrwl14 low rwl14 1
Rrwl13 low rwl13 1
Rrwl12 low rwl12 1
Rrwl11 low rwl11 1
Rrwl10 low rwl10 1
Rrwl9 low rwl9 1
Rrwl8 low rwl8 1
Rrwl7 low rwl7 1
Rrwl6 low rwl6 1
Rrwl5 low rwl5 1
Rrwl4 low rwl4 1
Rrwl3 low rwl3 1
Rrwl2 low rwl2 1
Rrwl1 low rwl1 1
Rrwl0 low rwl0 1
Rwwl15 low wwl15 1
Rwwl14 low wwl14 1
Rwwl13 low wwl13 1
Rwwl12 low wwl12 1
Rwwl11 low wwl11 1
Rwwl10 low wwl10 1
Rwwl9 low wwl9 1
Rwwl8 low wwl8 1
Rwwl7 low wwl7 1
Rwwl6 low wwl6 1
Rwwl5 low wwl5 1
Rwwl4 low wwl4 1
Rwwl3 low wwl3 1
Rwwl2 low wwl2 1
Rwwl1 low wwl1 1
Rwwl0 low wwl0 1
* Precharge ends at 2 ns; code 7 holds every KB low; no write, both latches closed.
Rpchb pchbs pchb 100
Vpchb pchbs 0 pwl(0 0 2n 0 2.1n {vdd})
Rkb2 low kb2 1
Rkb1 low kb1 1
Rkb0 low kb0 1
Rle low le 1
Rwd low wd 1
Rwen low wen 1
Rwck low wck 1
Rwckb high wckb 1

* DATA
.ic v(xcol.s0)={vdd} v(xcol.s1)={vdd} v(xcol.s2)={vdd} v(xcol.s3)={vdd}
.ic v(xcol.s4)={vdd} v(xcol.s5)={vdd} v(xcol.s6)={vdd} v(xcol.s7)={vdd}
.ic v(xcol.s8)={vdd} v(xcol.s9)={vdd} v(xcol.s10)={vdd} v(xcol.s11)={vdd}
.ic v(xcol.s12)={vdd} v(xcol.s13)={vdd} v(xcol.s14)={vdd} v(xcol.s15)={vdd}
.ic v(xcol.sb0)=0 v(xcol.sb1)=0 v(xcol.sb2)=0 v(xcol.sb3)=0
.ic v(xcol.sb4)=0 v(xcol.sb5)=0 v(xcol.sb6)=0 v(xcol.sb7)=0
.ic v(xcol.sb8)=0 v(xcol.sb9)=0 v(xcol.sb10)=0 v(xcol.sb11)=0
.ic v(xcol.sb12)=0 v(xcol.sb13)=0 v(xcol.sb14)=0 v(xcol.sb15)=0

.option method=gear reltol=1e-4

.meas tran rbl_s trig v(rwl15) val={vdd/2} rise=1 targ v(xcol.rbl) val={vdd/2} fall=1
.meas tran rbl_discharge_ns param='rbl_s*1e9'

.control
save v(rwl15) v(xcol.rbl)
tran 10p 6n
quit
.endc
.end
