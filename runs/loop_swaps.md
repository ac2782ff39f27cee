# Loop closed on behavioural blocks, then swapped to transistors

Typical corner, N = 25, band 4, trim code 30, vctrl preset at the ring's
measured lock point, reference 3 ns behind the first divided edge. Each stage
was run by `benches/loop_swaps.sh` on the header and cells of a
`signoff sim signoff/sacpll.toml loop --corner typical` run folder. The
filter (sacpll_lf) is the kit-device netlist in every stage. These cells
carried an earlier revision of the detector's output stage (sacpll_pfd); the
stages were not run again after that revision. The whole transistor loop on
those cells was recorded in `loop_typical.md`, which commit 95d4520 removed
when the loop bench took its two-run form (`loop.md`). The whole loop on
transistors is now `make loop-full`, recorded in `loop_full.md`.

Figures are from the schematic. Behavioural blocks draw no supply current, so
power covers the transistor blocks only.

| Transistor blocks | Behavioural blocks | locked | phase error (ps) | step error (%) | settled at (us) | ngspice CPU (s) | points per ns |
|---|---|---|---|---|---|---|---|
| none | bias, pfd, cp, vco, div, buf | 1 | 6.5 | 2.9 | 4.5 | 186 | 83.8 |
| pfd | bias, cp, vco, div, buf | 1 | 1.5 | 2.7 | 5.5 | 357 | 83.1 |
| pfd, cp, bias | vco, div, buf | 1 | 12.4 | 7.7 | 5.5 | 649 | 83.1 |
| pfd, cp, bias, div, buf | vco | 1 | 26.1 | 12.5 | 6.0 | 2411 | 100.6 |

The behavioural ring (an XSPICE d_osc on the measured curve of band 4) makes
breakpoints at every edge, so its stages take more points per nanosecond than
the transistor ring does.
