* ==============================================================================
* point.sp: known answer of a transient's operating point
* ==============================================================================
* Operating point of a transient, b held by .ic at 0.2 V where the divider
* alone gives 0.5 V, the inductor's current among the variables.
v1 a 0 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
l1 a c 1u
r4 c 0 3k
x1 a d sub
.subckt sub p q
rr p q 1k
cq q 0 1p
.ends
.ic v(b)=0.2
.control
set num_threads=1
tran 1p 1p
set filetype=ascii
write point.raw
.endc
.end
