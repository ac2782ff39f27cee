# Divider bench: every divided cycle over N = 20 to 27

The divider bench (`benches/divider_bench.py`, with the decks
`benches/divider_top.sp` and `benches/divider.sp`) counts each divided cycle
of the schematic divider for every N from 20 to 27, at the ring's top speed
and at 1.2 times it, and two cycles at N = 27 with a 0.2 GHz input. Every
block is its transistor schematic, and nothing is extracted.

## How the bench works

The bench runs two decks at each corner, both with the corner's header and
cells from signoff.

1. The first deck runs the ring and the bias block alone for 15 ns, band 7
   with vctrl at vdd, and takes the top speed over ring cycles 8 to 18. The
   ring's output carries 16 fF for the divider and buffer inputs and the
   wire, as in the vco bench.
2. The second deck gets that period as `top_period`. A clock source drives
   the divider through 100 Ohm and copies of the ring's two output
   inverters. Its first run goes through N = 20 to 27 at the top speed, then
   through N = 20 to 27 again at 1.2 times it. The divider's loads are those
   of the top level: the clock buffer into 0.5 pF, the detector's div input
   buffer, and the wire estimates. Its second run holds the source at
   0.2 GHz with N = 27.

The ratio bits change at the start of each window with 100 ps edges through
1 kOhm. The cycle in which they change is mixed, so counting starts at the
first divided rise at least 1 ns after the change, and the next two divided
cycles are counted. Each window is sized for the longest mixed cycle,
17 + (p_old | p_new) input cycles, plus 2 ns and the two counted cycles.

Each counted cycle is its length over the input period measured in the same
window, rounded. Counting input edges between divided edges would flip by one
wherever the divider's delay sits near a whole input period, so the deck prints
the rounding residue beside the count instead. A residue above a quarter
period, a window with fewer than three divided rises after its gap, or a
failed measure sets the count error of every row to 99, and any ngspice error
fails the bench.

The ring is in a deck of its own because its devices cost time at every point
even when powered down. The first form of the bench had all of it in one deck,
with the ring and bias block at 0 V and `bypass=1` after the first run, and
took 282 s of CPU at typical. Split in two, the same counts took 145 s.

## Results

Commands, each with its own output folder:

```
signoff sim signoff/sacpll.toml divider --corner typical --out build/work/divider/typ
signoff sim signoff/sacpll.toml divider --corner slow --out build/work/divider/slow
signoff sim signoff/sacpll.toml divider --corner fast --out build/work/divider/fast
signoff sim signoff/sacpll.toml divider --corner fast --at temp=125 --at vdd=1.71 --out build/work/divider/fast_hot_low
signoff sim signoff/sacpll.toml divider --corner slow --at temp=-40 --out build/work/divider/slow_cold
```

| Figure | typical | slow | fast | fast, 125 C, 1.71 V | slow, -40 C |
|---|---|---|---|---|---|
| f_top_ghz, ring top speed | 1.730 | 1.367 | 2.325 | 1.841 | 1.428 |
| ring_ibias_ua, over the same cycles | 9.96 | 10.45 | 15.84 | 14.54 | 7.13 |
| f_in_over_ghz, 1.2 times the top speed | 2.076 | 1.640 | 2.790 | 2.210 | 1.714 |
| f_in_low_ghz | 0.200 | 0.200 | 0.200 | 0.200 | 0.200 |
| cycles_top, cycles_over, cycles_low | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 |
| count_error_top, _over, _low | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| largest residue, top and over (input periods) | 0.0002, 0.0017 | 0.0001, 0.0002 | 0.0002, 0.0059 | 0.0003, 0.0018 | 0.0002, 0.0002 |
| div_power_mw, top speed, N = 25 | 0.399 | 0.295 | 0.581 | 0.403 | 0.287 |
| CPU (s) | 231 | 297 | 322 | 219 | 270 |

Every counted cycle read exactly N, so every row is met at the three corners
and both crossings. The slow and fast runs above were made before the rows
were written. They were repeated with the rows in place (`--out
build/work/divider/slow2` and `fast2`), which printed the same figures and
judged all three rows met, in 286 s and 312 s of CPU. The CPU times are the user times of `signoff sim`, with
two runs of this bench and up to four simulations of other benches on the
eight cores at once, and the slow and fast runs read about a quarter more than
the typical one partly for that reason.

At fast the bias block has not settled when the top speed is taken. A scratch
copy of run 1 lengthened to 60 ns gave 15.8 uA over ring cycles 8 to 18 and
11.8 uA 30 to 48 ns after enable, where the bias bench gives 10.2 uA settled.
The ring ran at 2.325 GHz over the first window and at 2.210 GHz over the
second, so at fast the divider was run about 5 % above the ring's later top
speed. At typical and slow the same probe put the two windows within 0.02 %.

## Time

The bench takes 220 to 320 s of CPU a corner in these runs, against about 90 s
for the deck it replaces (`runs/ci.md`). Run 2 holds about 1,250 input cycles
at 42 time points a cycle and takes most of it, run 3 about 10 %, run 1 a
few seconds. The minutes of the bench were set to 20.
