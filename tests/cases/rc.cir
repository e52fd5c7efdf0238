* rc divider for the raw reader tests, raw files generated from it by tests/cases/make_cases.py
.param rload=1k
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out {rload}
r2 out 0 1k
c1 out 0 1p

.control
set num_threads=1
set filetype=binary
set appendwrite

dc v1 0 1 0.25
write rc.raw v(in) v(out)

alterparam rload=3k
reset
dc v1 0 1 0.25
write rc.raw v(in) v(out)

tran 0.1n 5n
write rc.raw v(in) v(out)
quit
.endc
.end
