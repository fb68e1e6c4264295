# Standby vectors of the prstk cells

CELL.md and CELL.csv in this folder are build/studies/vectors/ of the runs named under "Figures", copied unchanged. Their first line names the command that wrote them. Run the command again rather than editing them.

## What the sweep does

`prstk-char sweep` chooses the standby vector of one cell, the input vector that the cell holds while it sleeps. It simulates every vector asleep (SLEEP at VDD) and awake (SLEEP at 0 V) at tt_025C_1v80 and ss_100C_1v60, the corners of signoff/prstk.limits.toml.

Each vector calls for a sleep variant. A stage output that rests at 1 gets an nfet footer under it, and one that rests at 0 gets a pfet header over it. The outputs rest at the recipe's [function], and the core's switch-level values give the stage outputs that are not outputs. Where both exist they must agree.

The sweep works in two passes.

| step | netlist | what it does |
|---|---|---|
| pass 1 | prstk-stack's schematic for each vector, W and L only | simulates every vector and ranks the vectors the cell may take |
| pass 2 | prstk-place's netlist with ad, as, pd and ps (`--spice --no-route`) | places the leading variant, and any other whose least sum lies within 15% of the least, for its first vector by the rule; simulates every vector of each placed variant and chooses |
| confirmation | the built cell's extracted netlist, build/extracted/CELL.spice | simulates every vector of the chosen variant |

Vectors that call for the same variant share one schematic and one placement. prstk-stack must write the same devices for all of them.

### Which vectors the cell may take

This release is footer-side. A single-stage cell may take only the vectors that rest its output at 1. The tables print the other vectors' figures beside, as the figures of the next release's header cells. A multi-stage cell may take every vector.

A cell with [chain] pins may take only the vectors that a chain of itself can hold. At such a vector each chained output rests at the value that the vector gives the input it drives in the next cell.

### The vector rule

The figure that ranks a vector is the sum of its asleep figures at tt and ss, in pW. The least sum wins. Vectors whose sums lie within 1% of the least are ties. A tie goes to the vector with the lower tt figure, and an equal tt figure goes to the lower binary index, with the first input as the most significant bit.

### The confirmation

On the extracted netlist, the chosen vector's ss figure must lie within 15% of its placed ss figure. No vector of the chosen variant may sum more than 15% lower than the chosen vector. Smaller differences are ties that the rule has already decided.

### How a figure is simulated

Each deck holds one variant at one corner. Every vector and state is an instance with its own source on every port except the outputs. VPWR and VPB sit at the corner's VDD and VGND and VNB at 0 V. The figure is the power that the VPWR and VPB sources deliver in a `.op`, with gmin 1e-15. Each ngspice runs with one thread in its own folder, and a pool of workers runs the decks.

## How to run it

You need the sky130A kit under $PDK_ROOT, ngspice 45, `signoff`, the project's build, prstk-stack and prstk-place with `--vector` and `--spice`. From the repository root, run this command.

    make study-vectors JOBS=2

For each cell of the build, the target extracts the cell and its kit counterpart (KIT_CELL in the Makefile: sky130_fd_sc_hd__a21oi_1 for both AOI21 cells, sky130_fd_sc_hd__maj3_1 for prstk_maj3b_1, sky130_fd_sc_hd__ha_1 for prstk_ha_1) with `signoff extract`, then runs the sweep. A cell whose counterpart is several kit cells, prstk_pri2_1, is swept without a kit cell. It writes build/studies/vectors/CELL.csv and CELL.md, and keeps each step's files under build/studies/vectors/CELL/. SWEEP_CELLS on the make line names fewer cells. SWEEP_CORE, SWEEP_STACK and SWEEP_PLACE put another core or program in place of cells/CELL/core.cdl, prstk-stack and prstk-place.

| option of `prstk-char sweep` | what it gives |
|---|---|
| `--cell`, `--recipe`, `--core` | the cell, its recipe.toml and its core.cdl |
| `--stack`, `--place` | the prstk-stack and prstk-place programs |
| `--extracted` | the folder of the extracted netlists, build/extracted by default |
| `--kit` | a kit cell to sweep beside, from its extracted netlist |
| `--kit-liberty` | the Liberty that gives the kit cell's outputs and functions, the kit's at tt_025C_1v80 by default |
| `--write-recipe` | writes the chosen vector into the `vector = "..."` line of the recipe's [standby] table and changes no other byte |
| `--jobs` | the number of ngspice workers |

Without `--write-recipe` the sweep says when the recipe holds another vector than the one it chooses.

## What fails a run

A failed run writes no tables and leaves the recipe as it was. A run fails when any of these holds.

- prstk-stack or prstk-place exits with a status other than 0, or cannot be run.
- A schematic has other ports than the inputs, SLEEP, VGND, VNB, VPB, VPWR and the outputs in that order, or an output does not rest asleep at its vector's value (switch level).
- Two vectors of one variant get different schematics.
- A placed or extracted netlist holds another total W for some model and gate net than the variant's schematic.
- A print line is garbled, missing or given twice, or ngspice reports an error, a warning or a failed step.
- An output lies more than 10% of VDD from its vector's value in the simulation, or the supplies deliver no power.
- The core and the recipe's function disagree, or no vector is both footer-side and holdable by a chain.
- The confirmation fails.

## Figures

### The run

The copies in this folder come from the run of Sun Dec 20 08:06:09 UTC 2026, on the work tree committed with them, with `make study-vectors JOBS=3` on this machine. It used cells/prstk_aoi21_1/core.cdl, prstk-stack and prstk-place as built.

The recipe asks for a footer split per branch. At the vectors that rest Y at 0 the variant is a header over the pull-up, whose two branches share B1's pfet, so the split does not fit: prstk-stack refuses it, and the sweep asks it again with `--unsplit`, one header a stage, and says so in its output.

### The result

The sweep chose 000, as the recipe holds. The footer vectors asleep, and the kit cell at the same vectors, in pW:

| A1 A2 B1 | schematic tt | schematic ss | placed tt | placed ss | extracted tt | extracted ss | kit tt | kit ss |
|---|---|---|---|---|---|---|---|---|
| 000 | 0.3232 | 1.183 | 0.1889 | 6.972 | 0.1889 | 6.972 | 0.2279 | 7.406 |
| 010 | 0.3450 | 1.477 | 0.1975 | 7.574 | 0.1972 | 7.574 | 0.4149 | 10.49 |
| 100 | 0.3649 | 1.468 | 0.2024 | 8.394 | 0.2025 | 8.394 | 0.3724 | 10.90 |

Every vector, awake and asleep at each pass, is in prstk_aoi21_1.md. On the schematic netlists the header variant leaks least (0.5402 pW summed at 001), which is why this release's footer-side rule decides, not the least over all vectors. The placer's netlist gives the extracted figures to within 0.2% at tt and to four digits at ss.

| step | seconds |
|---|---|
| pass 1, 8 prstk-stack runs and 4 decks | 12.1 |
| pass 2, 1 placement and 2 decks | 7.8 |
| extracted netlist and kit cell, 4 decks | 12.3 |

### prstk_maj3b_1

prstk_maj3b_1.csv and prstk_maj3b_1.md come from `make study-vectors SWEEP_CELLS=prstk_maj3b_1 JOBS=2` on the work tree of commit a3a5a37, with one output-end footer of W 0.42 um. The kit cell's inputs are the cell's, A B C, and its output X gives the majority itself, so the sweep reads X and its function from the kit's Liberty and checks X at each vector.

The sweep chose 000, as the recipe holds. The four footer vectors lie within 0.3% of each other on the placed netlist, a tie that goes to the lowest tt figure, 000's. The footer vectors asleep, and the kit cell at the same vectors, in pW:

| A B C | schematic tt | schematic ss | placed tt | placed ss | extracted tt | extracted ss | kit tt | kit ss |
|---|---|---|---|---|---|---|---|---|
| 000 | 0.2542 | 0.3342 | 0.1746 | 4.482 | 0.1744 | 4.482 | 2.736 | 7.176 |
| 001 | 0.2621 | 0.3474 | 0.1838 | 4.485 | 0.1836 | 4.485 | 2.827 | 8.063 |
| 010 | 0.2554 | 0.3439 | 0.1806 | 4.482 | 0.1804 | 4.482 | 2.820 | 8.893 |
| 100 | 0.2590 | 0.3446 | 0.1805 | 4.484 | 0.1802 | 4.484 | 2.835 | 7.232 |

### prstk_ha_1 and prstk_pri2_1

prstk_pri2_1.csv and prstk_pri2_1.md come from `make study-vectors SWEEP_CELLS="prstk_ha_1 prstk_pri2_1" JOBS=2` on the work tree of commit 3ff6787, and prstk_ha_1.csv and prstk_ha_1.md from `make study-vectors SWEEP_CELLS=prstk_ha_1 JOBS=8` on commit 1e1a1bf. Both cells have footers of W 0.65 um and headers of W 1 um at the rail end of every stage. Both cells have two stages an output, so every vector may be taken, and [chain] leaves out the vectors that a chain of the cell cannot hold (01 of prstk_ha_1, 10 of prstk_pri2_1).

prstk_ha_1 is swept beside sky130_fd_sc_hd__ha_1, which has the same inputs and both outputs, COUT and SUM. prstk_pri2_1 has no one kit counterpart, so it is swept without a kit cell. The standby bench sets sky130_fd_sc_hd__and2b_1 and sky130_fd_sc_hd__or2_1 beside it and sums the two.

The sweep chose 00 for prstk_ha_1, as the recipe holds, and 01 for prstk_pri2_1, where the recipe held 00. The recipe of prstk_pri2_1 now holds 01, and its layout was placed again for that variant. The vectors a chain can hold, asleep, in pW, with "-" where the step did not simulate the vector:

| cell | vector | schematic tt | schematic ss | placed tt | placed ss | extracted tt | extracted ss |
|---|---|---|---|---|---|---|---|
| prstk_ha_1 | 00 | 5.838 | 2.492 | 5.607 | 18.83 | 5.606 | 18.83 |
| prstk_ha_1 | 10 | 8.543 | 3.139 | - | - | - | - |
| prstk_ha_1 | 11 | 8.584 | 3.158 | - | - | - | - |
| prstk_pri2_1 | 00 | 5.818 | 2.753 | - | - | - | - |
| prstk_pri2_1 | 01 | 3.230 | 2.253 | 3.031 | 17.38 | 3.031 | 17.38 |
| prstk_pri2_1 | 11 | 5.894 | 2.220 | - | - | - | - |

At 01 prstk_pri2_1 rests BLKO at 1 and only GNT at 0, so one output fewer sits under a pfet whose gate rests at 1, and the cell leaks about half as much at tt. The 00 cell of commit d2e879d, extracted and run through the standby bench, leaks 5.613 pW at tt and 18.59 pW at ss, a sum of 24.20 pW against 20.41 pW at 01. The 01 variant routes at 14 sites, three more than the 00 variant.

### gmin at tt

The test "ngspice: every figure of the footer variant moves under 1% from gmin 1e-15 to 1e-16" fails at tt_025C_1v80. On the footer schematic the tt figures moved by -1.7% to -4.8% and the ss figures by less than 1%. The placed decks of this study, with gmin 1e-16 in place of 1e-15 and nothing else changed, moved by -1.9% to -9.0% at tt (000 asleep from 0.1889 to 0.1759 pW) and by less than 0.2% at ss. The tt figures are therefore not settled to the 1% of the tie band.
