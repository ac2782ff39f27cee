# Logic through the OpenROAD flow

`make flow` runs `python -m flow.run`. It writes `config.mk`, the SDC, a
post-CTS hook and a pre-route hook into `build/flow/`, then runs the kit's
stock OpenROAD flow scripts on `rtl/` (top `sacpll_logic`, platform
sky130hd, one thread) from
synthesis through detailed routing and the flow's final report. Yosys reads
the RTL with read_slang (`SYNTH_HDL_FRONTEND = slang`). The flow repairs at
the slow and fast corners together (`CORNERS = slow fast`). After it, OpenSTA
times the routed design once for each corner, with that corner's Liberty
alone, parasitics extracted by OpenRCX and a 5 % derate, early and late, on
cells and nets. The figures come from the detailed router's log, those two
OpenSTA reports and the final report.

The run below was made as `signoff sim signoff/sacpll.toml flow --out
build/work/flowspeed/sim1` on commit b2e140e with the working tree's changes
(the RTL changes described below, and this folder's files), on the shared
8-core machine with other simulations running. It took 10 min 37 s of
wall time and 10 min 39 s of CPU (`/usr/bin/time` over the whole command),
against 28 min 37 s of CPU for the first routed run. The bench allows 50
minutes, which covers the same run on a machine three times slower.

## Run time

Most of the time goes to the detailed router, in two parts. Finding the pins'
access points took about 6 min of CPU for 209 unique cell placements, and the
stock flow did it twice, once in global routing and again in detailed
routing. Then each of the router's first iterations costs 1.5 to 3 min of
CPU, mostly in its maze search, and with the cells abutting it needed four
of them to clear the first iteration's thousand or so met1 shorts and spacing
errors, plus a fifth, cheap one. About half of the router's time went to
glibc's malloc and free. The changes below brought the CPU down without
touching the derate, the clocks, the corners or the router's iteration limit
(64).

| Change | Why |
|---|---|
| Detailed routing reuses the access points that global routing stored (`-no_pin_access`) | global routing keeps them current while it repairs, so finding them again gains nothing. A pre-route hook checks that every signal pin has one, and finds them all again if not |
| A free site each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT = 1) | met1 has room at the pins, so pin access is cheaper and the router needs one iteration fewer |
| OpenROAD runs with jemalloc (`LD_PRELOAD`) | the same pin access took 212 s of CPU instead of 350 s |
| One thread | CPU time counts, and two threads cost 5 to 10 % more of it |
| No timing repair after the clock tree | the repair after global routing finds the same misses, mostly from the prescaler clocks' latency mixing the two corners in one session, and the first one took 60 s |

Lowering PLACE_DENSITY to 0.45 without the padding, with the other changes
(run into `build/work/flowspeed/tB`), left the first iteration's violations
about the same (1056) and took 16 min 40 s of CPU.

| Step | CPU before (s) | CPU now (s) |
|---|---|---|
| Global placement | 39 | 16 |
| Clock tree | 113 | 16 |
| Global routing, pin access included | 390 | 143 |
| Detailed routing | 1031 | 346 |
| Everything else, OpenSTA included | 144 | 119 |
| Total | 1717 | 639 |

The router's violations after each iteration were 849, 279, 195 and 0. A
run of the same settings into `build/work/flowspeed/tC` gave the same routed
database and figures.

## Constraints

| Clock | Source | Period (ns) | Why |
|---|---|---|---|
| ref_clk | port | 25.0 | 40 MHz reference |
| div4 | port | 1.653 | 605 MHz, the ring's top while counting (doc/logic.rst) |
| div | port | 6.612 | the same ring divided by N = 16, as during calibration |
| div4_half | first toggle stage | 3.306 | div4 / 2, rising edges |
| div4_quarter | second toggle stage | 6.612 | div4 / 4, falling edges of the first |
| div4_eighth | third toggle stage | 13.224 | div4 / 8, falling edges of the second, clocks the 7-bit count |

The three prescaler clocks are created once the clock tree is built, because
the tree builder stops on a clock generated at a register's output. ref_clk
and the divided clocks are asynchronous groups. Every crossing goes through a
two-flop synchroniser (window, busy, Gray count, lost) except the count bits,
which are read only after busy has fallen, and the watchdog's clears, which
act from the reference level. APB inputs and reset arrive 0 to 5 ns (20 %)
after ref_clk, and outputs leave the same budget.

| Corner | Liberty | OpenRCX scaling |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | R and C x 1.11 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | R and C x 0.89 |

These are the kit's nearest hd libraries to the project's corners (1.71 V and
125 C, 1.89 V and -40 C). The slow one is at a lower supply and a lower
temperature than the project's slow corner. OpenRCX has one rule set for
sky130hd, so the corners scale it by the kit's spread of about 11 %.

## Results

| Figure | Run above (b2e140e) | Sign-off run of 0db937d |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 0.261 | 0.261 |
| hold_slack_slow_ns | 0.303 | 0.549 |
| setup_slack_fast_ns | 1.238 | 1.238 |
| hold_slack_fast_ns | 0.066 | 0.130 |
| Standard cells, taps and fillers left out | 2487 | not printed |
| Design area, taps included (um2) | 24367 | 24315 |
| Core utilization | 47 % | not printed |

The second column is the flow bench of the sign-off run of commit 0db937d
(`.ci/run` on a clean clone, 2026-12-21). Its hold slacks differ from the
first run's. The RTL and the flow script were both committed, with further
changes, in 29dddf6 after the first run, and which change moved the hold
slacks was not traced. `runs/signoff_values.md` holds the figures of the
latest sign-off run.

Every flow row was met. The worst setup path at the slow corner is the first
toggle stage at 605 MHz, and the worst hold path at both corners is an APB
address bit into a band override register. The reference domain's worst setup
slack is 3.33 ns at slow. The router's last iteration left no violation and
its DRC report is empty. Global routing found two antenna violations and
fixed them with jumpers, and the antenna checks after that and after detailed
routing found none. OpenSTA's
check_setup found no unclocked register and no unconstrained endpoint.

## RTL changes

The first run, on the committed RTL, was stopped after clock tree synthesis
and timed at the slow corner with placement parasitics and the 5 % derate.
Two paths failed:

| Path | Slack (ns) | Change |
|---|---|---|
| band decision into the sequencer, ref_clk | -2.44 | both bands' 10 % checks formed beside the ratio comparison |
| 8-bit count at div4 / 4 | -0.18 | a third ripple stage, and a 7-bit count at div4 / 8 |

In `sacpll_logic.sv` the kept band's count used to be chosen first, and its
distance from the target, times ten, then compared with the target. Now both
bands' distances are checked at once and the ratio comparison selects the
result, so the logic is the same and the path is shorter. In
`sacpll_counter.sv` a third toggle stage, clocked by the second one's falling
edge, feeds a 7-bit count. The ripple bits are still the low bits of the
10-bit count, and the count still saturates at 1023. After both changes,
`make lint` was clean, `make reset-test` printed `unknown_outputs = 0`, and
`make logic-bench` printed `failures = 0` and `checks = 747`.

The flow's repair, with both corners in one session, reports misses that
the single-corner OpenSTA runs do not see. In the first routed run the
repair after the clock tree reported setup misses of up to 6.2 ns and hold
misses of up to 3.0 ns, which global routing's repair, in a new session on
the same constraints, did not see. Now that global routing repairs alone, it
finds 181 hold endpoints and one setup endpoint failing, and inserts 25
hold buffers. The cause was not
established. A two-corner OpenSTA session on the same database showed the
prescaler clocks' latency taken from both corners on one path, which
`signoff help closing` lists as a trap of multi-corner sessions. The hold
buffers stay in the design. The figures above come from the single-corner
OpenSTA runs.

## Lock detector's span registers

The lock detector gained two 4-bit registers and their compares (the count
difference's lowest and highest value in the window). At 40 % core
utilisation the flow's die then grew just enough that the pins on its right
edge sat against a VSS shape on met3: the detailed router of the `.ci/run`
on commit 2257d79 held 32 metal-spacing violations there, all at
x = 232.4 um, from its fourth to its sixth iteration, and the run was
stopped. At 38 % (`make flow` on commit 4a02f87, 12 min 43 s of wall time
beside a sign-off run, 11 min 23 s of CPU) it routed clean:

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 0.261 |
| hold_slack_slow_ns | 0.566 |
| setup_slack_fast_ns | 1.238 |
| hold_slack_fast_ns | 0.117 |
| Cells | 2599 |
| Design area (um2) | 24953 |

