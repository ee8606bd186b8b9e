wrdata records of two vectors for the lofit tests
V1 a 0 sin(0 1 10meg)
V2 b 0 sin(0.5 0.25 20meg 0 0 90)
R1 a 0 1k
R2 b 0 1k
.control
tran 1n 200n
wrdata lofit_plain.txt v(a) v(b)
set wr_vecnames
wrdata lofit_named.txt v(a) v(b)
.endc
.end
