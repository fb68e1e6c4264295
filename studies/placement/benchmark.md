# Placement benchmark of prstk-place

The table under "This run" is build/studies/placement/benchmark.md of `make bench-place`, copied unchanged; run the command again rather than editing it. The cells are the placement benchmark cases tests/cases/place/bench_*.cdl, each written in the project's CDL form with its sleep devices and the SLEEP_B driver of the architecture, section 1. They are test cases for the generator, not cells of the library.

## How to run it

    make bench-place

Each case runs alone, one after the other, on core 0, with prstk-place's default seed and limits (rlimit 600,000,000 for the run, 60,000,000 for one width). The reports go to build/studies/placement/bench/. The seconds depend on the machine and its load; the counts do not, and they are what a test may hold.

## This run

Made on Sun Dec 20 17:02:22 UTC 2026 on the work tree committed with this report, on a machine of this kind (8 cores of an AMD EPYC). The run used the commands of `make bench-place` with core 6 in place of core 0, the cases one at a time.

| cell | devices | counted bound, sites | sites | placements offered | refused | z3 conflicts | z3 decisions | rlimit used | seconds |
|---|---|---|---|---|---|---|---|---|---|
| bench_ha | 21 | 10 | 12 | 1 | 0 | 72335 | 176746 | 75325154 | 27 |
| bench_maj3 | 14 | 6 | 10 | 8 | 7 | 30110 | 59690 | 70146027 | 28 |
| bench_nand2 | 8 | 4 | 5 | 1 | 0 | 290 | 1080 | 689718 | 0 |
| bench_pri2 | 19 | 9 | 11 | 2 | 1 | 117262 | 253868 | 79249201 | 35 |

"refused" counts the placements that the router turned down before the one that routed. The z3 counts are summed over every solve of the run.

## Widths against a count by hand

| cell | counted bound | by hand | generator |
|---|---|---|---|
| bench_nand2 | 4 sites (5 gate columns against the licons that two rows hold) | 4 gate columns, 5 sites | 5 sites |
| bench_maj3 | 6 sites | 8 gate columns, 9 sites | 10 sites |

The NAND2 by hand: its three nfets in series (A, B and the footer) and its two pfets fit one row in three columns, and the SLEEP_B driver fits the other row in two. SLEEP_B then has to cross the rows. The one contact column that both pfet strips leave free is the one beside the footer's licon, which a licon at the 430 nm gate pitch must bar. So a fourth column is needed, and z3 proves three columns infeasible in every row assignment it tries.

The majority gate by hand: its nfets form one strip of six gates, the footer, B, A, C, A and B, along the Euler path VGND, sleep_n, n1, Y, n2, sleep_n, n2 of the pull-down. At the 430 nm gate pitch at most three neighbouring licons fit one channel, so three of the six gate lines run on to licons in the other row's channel. Those lines keep the driver's two pfets at least a column away, which gives eight gate columns. z3 proves seven infeasible with the core in one row, and the router turned down seven placements of eight columns (nets that stayed in conflict, and one SLEEP_B contact that it could not reach), so the generator's cell has nine.

## Before: the first generator

The design review's trial runs (its last table) placed four cells written in the same form with the generator of commit 28655b5, one core each, on a shared machine. Those CDL files were not kept. The NAND2 and the majority gate have the device counts of the cases above; the priority cell had 17 devices against the case's 19, and the half adder 19, 22 or 24 against the case's 21.

| cell | devices | first placement offered | result |
|---|---|---|---|
| NAND2 | 8 | 1.4 s | 5 sites after 10 offers, 22 s |
| majority gate | 14 | 88 s | stopped at 20 minutes |
| 2-request priority cell | 17 | 466 s | stopped at 20 minutes |
| half adder | 19, 22, 24 | none | stopped at 20 minutes, or no placement |
