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

The runs below were made on 2026-12-21 through `signoff sim`, from the
working tree just before commit 3a44ecd, whose bench files are the same,
each with its own output folder:

```
signoff sim signoff/sacpll.toml divider --corner typical --out build/work/me/divcmd
signoff sim signoff/sacpll.toml divider --corner slow --out build/work/me/divcmd_slow
signoff sim signoff/sacpll.toml divider --corner fast --out build/work/me/divcmd_fast
signoff sim signoff/sacpll.toml divider --corner fast --at temp=125 --at vdd=1.71 --out build/work/me/divcmd_fast_hot_low
signoff sim signoff/sacpll.toml divider --corner slow --at temp=-40 --out build/work/me/divcmd_slow_cold
```

| Figure | typical | slow | fast | fast, 125 C, 1.71 V | slow, -40 C |
|---|---|---|---|---|---|
| f_top_ghz, ring top speed | 1.730 | 1.366 | 2.163 | 1.841 | 1.428 |
| ring_ibias_ua, over the same cycles | 9.97 | 10.46 | 10.16 | 14.54 | 7.12 |
| f_in_over_ghz, 1.2 times the top speed | 2.076 | 1.639 | 2.596 | 2.209 | 1.714 |
| f_in_low_ghz | 0.200 | 0.200 | 0.200 | 0.200 | 0.200 |
| cycles_top, cycles_over, cycles_low | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 | 16, 16, 2 |
| count_error_top, _over, _low | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| largest residue, top and over (input periods) | 0.0002, 0.0017 | 0.0002, 0.0002 | 0.0004, 0.0021 | 0.0001, 0.0015 | 0.0041, 0.0069 |
| div_power_mw, top speed, N = 25 | 0.399 | 0.295 | 0.541 | 0.403 | 0.284 |
| bench_cpu_s (ngspice, both decks) | 144 | 183 | 203 | 203 | 245 |

Every counted cycle read exactly N, so every row is met at the three corners
and both crossings. The vco_top bench, whose ring drives the real divider and
clock buffer from a 10 uA stand-in for the bias block, read 2.161 GHz at fast
in the same session (`--out build/work/me/vtop_fast`), against 2.163 GHz
here. The CPU times were read with four to fourteen other simulations on the
eight cores, so they compare only roughly with runs/ci.md.

The first form of the bench, with the ring and bias block in the same deck
and `bypass=1`, also counted exactly N everywhere, but its bias block read
15.8 uA at fast instead of 10.2 uA, and its top speed 2.325 GHz. That form
was dropped (doc/design_failures.rst, "Bypass upset the bias block in the
divider bench").
