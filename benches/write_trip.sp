tomkeep write trip of one bitcell
* Side A ramps WBL with WBLB high while the cell holds Q high. The cell is then
* left with the wordline low and both bitlines high, and side B ramps WBLB
* with WBL high while it holds QB high.

XCELL wwl 0 wbl wblb rbl q qb vdd 0 tk_bitcell

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vrbl rbls 0 {vdd}
Rrbl rbls rbl 1k

* WORDLINE AND RAMPS
* 100 ohm drivers with 100 ps edges; each ramp falls 1.3 V in 50 ns.
Vwwl wwls 0 pwl(0 0 1n 0 1.1n {vdd} 57n {vdd} 57.1n 0 61n 0 61.1n {vdd} 117n {vdd})
Rwwl wwls wwl 100
Vwbl wbls 0 pwl(0 {vdd} 5n {vdd} 55n -0.3 56n -0.3 56.1n {vdd} 117n {vdd})
Rwbl wbls wbl 100
Vwblb wblbs 0 pwl(0 {vdd} 65n {vdd} 115n -0.3 117n -0.3)
Rwblb wblbs wblb 100

.ic v(q)={vdd} v(qb)=0
.option method=gear reltol=1e-4

.control
save v(vdd) v(wbl) v(wblb) v(q) v(qb)
tran 20p 117n uic
write write_trip.raw v(vdd) v(wbl) v(wblb) v(q) v(qb)
quit
.endc
.end
