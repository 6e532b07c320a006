RC step response for the raw reader tests
* -----------------------------------------------------------------------------
* rc.sp  RC step deck for the raw reader tests
* -----------------------------------------------------------------------------

.subckt rcpair in out
r1 in mid 500
r2 mid out 500
c1 out 0 1n
.ends

v1 in 0 pulse(0 1 0 1n 1n 1 2)
x1 in out rcpair

.control
set num_threads=1
tran 20n 5u
write rc.raw v(in) x1.mid v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(in) x1.mid v(out) v1#branch
.endc
.end
