# Sign-off run and bench CPU

`.ci/run` ran on a clean clone of commit fb169a4 on 2026-12-21 (UTC), with an
empty HOME and CI=true, on the 8-core machine with nothing else running. It
exited 0 after 797 s: the Python environment, `make lint`, pytest (226
passed), then `signoff run` on both configurations. `signoff/sacpll.toml`
ended SIGNOFF OPEN (spec 33 of 41 items passed in 618 s, every failure on the
pending list; lock passed; the logic fault was caught, 108 s), and
`signoff/sacpll_cp.toml` ended SIGNOFF OPEN (the pump is not drawn yet).

The CPU below was read while the run went on, by sampling every process's
user and system time in /proc every 2 s and summing by the run folder the
process worked in. A process that lived under 2 s is missed, so the pump's
short runs read low. Python's own time in the command benches is included.

| Bench | typical (s) | slow (s) | fast (s) | sum (s) | limit a run (min) |
|---|---|---|---|---|---|
| vco | 73 | 67 | 85 | 224 | 30 |
| vco_drift | 151 | 132 | 141 | 423 | 30 |
| vco_top | 91 | 95 | 69 | 255 | 30 |
| pump, three corners and 20 samples | 0.3 | 2 | 2 | 27 | 30 |
| bias, with the 125 C and 1.71 V run of each corner | 7 | 7 | 8 | 22 | 30 |
| digital | 19 | 20 | 22 | 61 | 15 |
| divider | 50 | 52 | 52 | 154 | 10 |
| loop | 475 | 462 | 535 | 1472 | 45 |
| model (jitter at slow) | 212 | 287 | 206 | 705 | 30 |
| logic (one run) | 140 | | | 140 | 12 |
| reset (one run) | under 2 | | | under 2 | 30 |
| pump, `signoff/sacpll_cp.toml` | 1.4 | 1.3 | 1.3 | 4 | 30 |
| logic fault, in a copy | 106 | | | 106 | 12 |

The benches take 3,488 s of CPU (58 minutes), and 59.9 minutes with the
fault, against the 90-minute budget. On a 2-core machine twice as slow, with
one bench a core, that is about 60 minutes of wall time for the sign-off. The
longest single run is the loop bench at fast (535 s), and every bench's limit
is at least three times its longest run here.

A second `.ci/run`, on a clean clone of commit c88debd (only the README and
these records changed since fb169a4), exited 0 after 997 s with the same
verdicts and the same figures; its spec check took 793 s.

A third `.ci/run`, on a clean clone of commit fc69a9b (the jitter estimate
takes calibration's pump code), exited 0 after 1173 s with the same verdicts;
jitter at slow read 79.123 ps again, and the spec check took 947 s.
