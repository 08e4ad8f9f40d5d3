wrdata sample for the reader test
v1 a 0 pulse(0 0.7 10p 20p 20p 80p 200p)
r1 a b 1k
c1 b 0 20f
vmeter a c 0
r2 c 0 2k
.control
set wr_singlescale
set wr_vecnames
tran 10p 0.2n
wrdata wrdata_rc.dat v(a) b i(vmeter)
.endc
.end
