# Test inputs

`wrdata_pairs.txt`, `wrdata_named.txt` and `wrdata_single.txt` are generated:
`ngspice -b rc_step.cir` in this folder writes them. The other `wrdata_*`
files are edited copies of them (emptied, truncated, a letter in a number, a
shifted time column). The `vco_bands*.log` and `values_*.csv` files are
written by hand in the form that the ring bench and signoff print.
