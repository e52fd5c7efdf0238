tomkeep write trip of one bitcell
* One DC sweep with the wordline high. Its first point holds WBLB below ground,
* which writes Q high. WBLB then returns to VDD and WBL falls from VDD to
* -0.3 V (side A), WBL returns, and WBLB falls the same way (side B). Each
* point starts from the one before, so the cell stays on its branch until the
* branch ends, and both sides see the same mismatch sample.

XCELL wwl 0 wbl wblb rbl q qb vdd 0 tk_bitcell

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vrbl rbls 0 {vdd}
Rrbl rbls rbl 1k
Vwwl wwls 0 {vdd}
Rwwl wwls wwl 100

* BITLINE DRIVERS
* The sweep runs in volts of bitline. pwl() extrapolates past its last point,
* so each driver ends on a flat segment.
.param low=-0.3 gap=0.1 span={vdd - low}
.csparam stop={2 * (gap + span)}
Vsweep sweep 0 0
Bwbl wbls 0 v=pwl(v(sweep), 0, {vdd}, {gap}, {vdd}, {gap + span}, {low}, {2 * gap + span}, {vdd}, {2 * (gap + span)}, {vdd})
Rwbl wbls wbl 100
Bwblb wblbs 0 v=pwl(v(sweep), 0, {low}, {gap}, {vdd}, {2 * gap + span}, {vdd}, {2 * (gap + span)}, {low})
Rwblb wblbs wblb 100

.option method=gear reltol=1e-4

.control
save v(vdd) v(wbls) v(wblbs) v(wbl) v(wblb) v(q) v(qb)
dc vsweep 0 $&stop 1m
write write_trip.raw v(vdd) v(wbls) v(wblbs) v(wbl) v(wblb) v(q) v(qb)
quit
.endc
.end
