tomkeep hold noise margin of one bitcell
* A 1 ohm path forces one storage node from 0 to VDD while the other
* path is 1 Tohm; alterparam swaps them, so both halves of the same mismatch
* sample are swept in one run.

XCELL 0 0 wbl wblb rbl q qb vdd 0 tk_bitcell

* SUPPLY AND BITLINES
Vdd vdd 0 {vdd}
Vbl bls 0 {vdd}
Rwbl bls wbl 1k
Rwblb bls wblb 1k
Rrbl bls rbl 1k

* FORCING
.param force_q=1
Vfrac frac 0 0
Bforce force 0 v=v(frac)*v(vdd)
Rq force q {force_q ? 1 : 1e12}
Rqb force qb {force_q ? 1e12 : 1}

.control
save v(vdd) v(q) v(qb)
set appendwrite
dc vfrac 0 1 0.002
write hold_snm.raw v(q) v(qb)
alterparam force_q=0
reset
dc vfrac 0 1 0.002
write hold_snm.raw v(q) v(qb)
quit
.endc
.end
