wrdata format capture for the measurement tests
V1 a 0 sin(0 0.35 1g)
R1 a b 1k
C1 b 0 1p
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata short.txt v(a) v(b) i(V1)
.endc
.end
