rc step into a 1 pF load (source of the wrdata test cases)
v1 in 0 pulse(0 1.8 1n 0.2n 0.2n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 12n
linearize v(in) v(out)
wrdata wrdata_pairs.txt v(in) v(out)
set wr_vecnames
wrdata wrdata_named.txt v(in) v(out)
set wr_singlescale
wrdata wrdata_single.txt v(in) v(out)
.endc
.end
