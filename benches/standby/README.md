# The standby bench

The standby bench measures the leakage of a prstk cell asleep at its standby vector, and sets it against the cell awake and against its kit counterpart. It takes the cell's name and its kit side as its arguments, `benches/standby/standby.sh CELL KIT_SIDE`. `signoff` runs it as one command bench a cell, named standby_ and the cell's name without its prefix, once at each corner.

| bench | cell | kit side |
|---|---|---|
| standby_aoi21_1 | prstk_aoi21_1 | sky130_fd_sc_hd__a21oi_1 |
| standby_aoi21t_1 | prstk_aoi21t_1 | sky130_fd_sc_hd__a21oi_1 |
| standby_maj3b_1 | prstk_maj3b_1 | sky130_fd_sc_hd__maj3_1 |
| standby_ha_1 | prstk_ha_1 | sky130_fd_sc_hd__ha_1 |
| standby_pri2_1 | prstk_pri2_1 | sky130_fd_sc_hd__and2b_1 with A_N on BLKI, B on REQ and X as GNT, beside sky130_fd_sc_hd__or2_1 with A on REQ, B on BLKI and X as BLKO |

The rows of signoff/prstk.limits.toml judge its figures, each row with the cell's name in front (aoi21_1_ratio_awake).

## The kit side

The kit side is one kit cell of the same input names, or one or more kit cells with a pin map each.

A bare kit cell name, such as `sky130_fd_sc_hd__ha_1`, takes the cell's inputs by name. Its inputs must be the cell's inputs. Its outputs keep their own names and functions, so sky130_fd_sc_hd__maj3_1's X is held to the majority, which prstk_maj3b_1's Y inverts.

A mapped kit cell is written as the kit cell's name, a colon and one PIN=NET entry for each of its pins, separated by commas.

    benches/standby/standby.sh prstk_pri2_1 sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ,X=GNT sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO

Each kit input takes the level of the cell input that it is mapped onto. Each kit output stands for the cell output that it is mapped onto, and its Liberty function under the map must give that output's levels at every vector. Together the kit cells' outputs must stand for every output of the cell, each once. A bare kit cell stands alone, so with more than one kit cell each needs its map.

The kit figures at a vector are the sum over the kit cells at that vector. The mean and the least are taken over those sums.

## What the bench simulates

Each corner is one ngspice deck with one `.op`. Every instance has its own sources on every port except its outputs, so the supply currents of one instance are its own.

| instance | cell | inputs | SLEEP |
|---|---|---|---|
| sleep | CELL | the standby vector | VDD |
| awake | CELL | the standby vector | 0 V |
| kit000 to kit111 | the one kit cell | each vector | the cell has none |
| kit00_1 to kit11_2 | each of several kit cells, numbered in the order given | each vector, through the map | the cell has none |

The standby vector and the input order come from `[standby] vector` and `inputs` of cells/CELL/recipe.toml. VPWR and VPB sit at the corner's VDD, and VGND and VNB at 0 V.

The cell's outputs and their functions come from `outputs` and [function] of the recipe. Each kit cell's outputs and functions come from the kit's Liberty of the corner. The bench evaluates every function at each vector and checks that every output of every instance rests there.

A figure is the power that the VPWR and VPB sources deliver, in pW. The deck prints each instance's supply currents and voltages, so that the figure uses the voltages that the deck applied.

## Where the netlists come from

The bench entry names the cell and its kit cells in its `cell` list. `signoff` then extracts every layout in the same run, the cell's from build/gds and the kit cells' from the kit, and writes the netlists into the file that `$SIGNOFF_NETLIST` names. The deck includes that file and `$SIGNOFF_HEADER`, which holds the corner's models, temperature, `vdd` and `gmin=1e-15`. Under a fault, the cell's netlist is extracted from the patched layout.

`make` also writes each kit cell's netlist to build/extracted, such as build/extracted/sky130_fd_sc_hd__a21oi_1.spice, with `signoff extract`, for the hand checks below.

## Figures

| name | what it is |
|---|---|
| leak_sleep_pw | the cell asleep at the standby vector |
| leak_awake_pw | the cell awake at the same vector |
| leak_kit_pw | the kit side at the same vector |
| leak_kit_mean_pw | the kit side's mean over the vectors |
| leak_kit_least_pw | the kit side's least over the vectors |
| ratio_awake | leak_sleep_pw / leak_awake_pw |
| ratio_kit_same | leak_sleep_pw / leak_kit_pw |
| ratio_kit_mean | leak_sleep_pw / leak_kit_mean_pw |
| ratio_kit_least | leak_sleep_pw / leak_kit_least_pw |
| leak_kit_VECTOR_pw | the kit side at each vector |
| leak_kit_KIT_VECTOR_pw | with several kit cells, each one at each vector, KIT being its name without sky130_fd_sc_hd__ |
| lib_kit_same_pw | the kit's Liberty at the standby vector, summed over the kit cells, for context |
| lib_kit_cell_leakage_pw | the kit's Liberty cell_leakage_power, summed over the kit cells, for context |

The bench also prints a line `* kit least at VECTOR`, which `signoff` does not read as a figure. No row binds the per-vector and Liberty figures. The kit's Liberty comes from an older model version (at ss_100C_1v60 its cell_leakage_power is 2055 pW), so it serves as context only.

## How to run it

From the repository root, after `make`, print every figure at both corners with this command.

    signoff sim signoff/prstk.toml standby_aoi21_1

To judge the rows and the faults that plant the footer short, run this command.

    signoff run signoff/prstk.toml --only spec,faults

Each corner's deck and its ngspice log, standby.sp and standby.log, stay in the run folder that `signoff` names.

## When the bench fails

The bench exits with status 1, and `signoff` records no figure, when any of these holds.

- `$SIGNOFF_NETLIST` holds no `.subckt` of either cell, or a signoff variable is not set.
- The recipe has no standby vector, or its vector does not fit its inputs.
- The recipe lacks the function of an output, or the kit's Liberty gives a kit cell no output or an output without a function.
- A bare kit cell's inputs are not the cell's, or a bare kit cell stands beside another.
- A map entry is not PIN=NET, names a pin that the kit cell lacks or names a pin twice, a kit pin has no entry, an input is mapped onto a net that is not an input of the cell or an output onto one that is not an output, a kit output's function differs from the output it stands for, or an output of the cell has no kit output or two.
- ngspice exits with an error, its log reports an error or a warning, it ran at another temperature than the corner's, or it ran without the kit's compatibility mode (`ngbehavior=hsa`).
- A printed name is missing, printed twice or garbled.
- An instance's supplies sit off the corner's VDD, deliver no power, or its output rests more than a tenth of VDD away from the level that its function gives at the vector.
- The kit's Liberty of the corner is missing, or it lacks the cell, its unit, its cell_leakage_power or one of the eight states.

## Rows and results

The figures of prstk_aoi21_1 come from `signoff run signoff/prstk.toml` on commit a71eb74 (8 sites, one sleep nfet of W 0.65 um a branch at the rail end). Those of prstk_aoi21t_1 come from `signoff run signoff/prstk.toml` on commit aa78b7e (7 sites, one sleep nfet of W 0.42 um between Y and the pull-down).

| row | limit | prstk_aoi21_1 tt | prstk_aoi21_1 ss | prstk_aoi21t_1 tt | prstk_aoi21t_1 ss | verdict |
|---|---|---|---|---|---|---|
| ratio_awake | at most 1 | 0.660 | 0.769 | 0.750 | 0.428 | met |
| ratio_kit_same | at most 1 | 0.828 | 0.941 | 0.778 | 0.605 | met |
| ratio_kit_mean | at most 1 | 0.125 | 1.083 | 0.117 | 0.696 | prstk_aoi21_1 misses at ss, a row of signoff/pending |
| ratio_kit_least | at most 1, stretch | 0.830 | 1.889 | 0.780 | 1.214 | missed at ss, gates nothing |
| leak_sleep_tt | at most 0.27 pW (prstk_aoi21_1) and 0.26 pW (prstk_aoi21t_1), tt only | 0.1887 pW | | 0.1772 pW | | met |
| leak_sleep_ss | at most 8.4 pW (prstk_aoi21_1) and 6.8 pW (prstk_aoi21t_1), ss only | | 6.972 pW | | 4.481 pW | met |

| figure, pW | prstk_aoi21_1 tt | prstk_aoi21_1 ss | prstk_aoi21t_1 tt | prstk_aoi21t_1 ss |
|---|---|---|---|---|
| leak_awake_pw | 0.2860 | 9.063 | 0.2363 | 10.47 |
| leak_kit_pw | 0.2279 | 7.406 | 0.2279 | 7.406 |
| leak_kit_mean_pw | 1.510 | 6.439 | 1.510 | 6.439 |
| leak_kit_least_pw (vector) | 0.2274 (110) | 3.691 (111) | 0.2274 (110) | 3.691 (111) |
| lib_kit_same_pw | 0.3427 | 654.8 | 0.3427 | 654.8 |
| lib_kit_cell_leakage_pw | 1.652 | 2055 | 1.652 | 2055 |

Asleep at 000, both cells cut the pull-down with off nfets whose gates sit at 0 V, so what sets the difference at ss_100C_1v60 is the reverse-biased junction area on Y and the inner nodes. prstk_aoi21t_1's single footer leaves Y with one nfet drain, where prstk_aoi21_1's Y faces the A1 and B1 nfets.

Each sleep-leakage row holds one corner, because a cell leaks 25 to 37 times more at ss_100C_1v60 than at tt_025C_1v80. Its max lies near the geometric mean of the built figure and the figure with a footer shorted.

| cell | patch | shorted tt | shorted ss | faults |
|---|---|---|---|---|
| prstk_aoi21_1 | tests/faults/short_footer.patch, sleep_nb drawn on VGND | 0.3758 pW | 10.08 pW | short_footer_leak_tt, short_footer_leak_ss |
| prstk_aoi21t_1 | tests/faults/short_footer_channel.patch, the footer's channel drawn as diffusion | 0.3836 pW | 10.17 pW | short_footer_t_leak_tt, short_footer_t_leak_ss |

The shorted figures of prstk_aoi21_1 come from `signoff run signoff/prstk.toml --only spec,faults` on commit a3a1ed9, and those of prstk_aoi21t_1 from `signoff sim signoff/prstk.toml standby_aoi21t_1` on a copy of commit aa78b7e built with its patch.

### prstk_maj3b_1

The figures of prstk_maj3b_1 (10 sites, one sleep nfet of W 0.42 um between Y and the pull-down) come from `BENCH_CELL=prstk_maj3b_1 BENCH_KIT=sky130_fd_sc_hd__maj3_1 tests/standby/run_bench.sh CORNER FOLDER` on the build of commit a3a5a37, whose extracted netlists `signoff run` extracts again from the same layout.

| row | limit | tt | ss | verdict |
|---|---|---|---|---|
| ratio_awake | at most 1 | 1.497 | 0.485 | missed at tt, a row of signoff/pending |
| ratio_kit_same | at most 1 | 0.0637 | 0.625 | met |
| ratio_kit_mean | at most 1 | 0.0285 | 0.435 | met |
| ratio_kit_least | at most 1, stretch | 0.0637 | 0.625 | met |
| leak_sleep_tt | at most 0.191 pW, tt only | 0.1743 pW | | met |
| leak_sleep_ss | at most 5.96 pW, ss only | | 4.482 pW | met |

| figure, pW | tt | ss |
|---|---|---|
| leak_awake_pw | 0.1164 | 9.231 |
| leak_kit_pw | 2.736 | 7.176 |
| leak_kit_mean_pw | 6.125 | 10.29 |
| leak_kit_least_pw (vector) | 2.736 (000) | 7.176 (000) |
| lib_kit_same_pw | 2.625 | 3104 |
| lib_kit_cell_leakage_pw | 2.090 | 3674 |

Awake at 000, every path of the mirror pull-down from Y to VGND already holds two off nfets, so the footer adds little to the stack at tt, while the SLEEP_B driver asleep adds its own leakage. So the cell asleep leaks more than awake at tt. At ss_100C_1v60 the junctions on Y decide, and the footer leaves Y one nfet drain of W 0.42 um where the core has the A and C nfets.

The sleep-leakage rows use tests/faults/short_footer_channel.patch, which draws the channel of every sleep nfet as diffusion. A copy of commit a3a5a37 built with it leaks 0.2100 pW at tt and 7.914 pW at ss (`signoff sim signoff/prstk.toml standby_maj3b_1` in that copy), and the faults short_footer_maj3b_leak_tt and short_footer_maj3b_leak_ss hold the rows to it.

### prstk_ha_1 and prstk_pri2_1

The figures of prstk_ha_1 (12 sites, at 00) and prstk_pri2_1 (14 sites, at 01) come from `tests/standby/run_bench.sh CORNER FOLDER` on the build of commit 3ff6787, with BENCH_CELL and BENCH_KIT set as the bench entries set them. `signoff run signoff/prstk.toml --only spec,faults,drc,lvs` on the same commit gives the same ratios. Each cell has a footer of W 0.65 um under each stage that rests at 1 and a header of W 1 um over each stage that rests at 0, all at the rail end.

| row | limit | prstk_ha_1 tt | prstk_ha_1 ss | prstk_pri2_1 tt | prstk_pri2_1 ss | verdict |
|---|---|---|---|---|---|---|
| ratio_awake | at most 1 | 0.948 | 0.800 | 0.915 | 0.765 | met |
| ratio_kit_same | at most 1 for prstk_ha_1, context for prstk_pri2_1 | 1.015 | 1.370 | 0.275 | 0.996 | prstk_ha_1 misses at both corners, a row of signoff/pending |
| ratio_kit_mean | at most 1 for prstk_ha_1, context for prstk_pri2_1 | 0.643 | 1.236 | 0.332 | 1.008 | prstk_ha_1 misses at ss, a row of signoff/pending |
| ratio_kit_least | at most 1, stretch, for prstk_ha_1; context for prstk_pri2_1 | 1.015 | 1.370 | 0.537 | 1.279 | gates nothing |
| leak_sleep_tt | at most 5.80 pW (prstk_ha_1) and 3.12 pW (prstk_pri2_1), tt only | 5.606 pW | | 3.031 pW | | met |
| leak_sleep_ss | at most 21.1 pW (prstk_ha_1) and 18.9 pW (prstk_pri2_1), ss only | | 18.62 pW | | 17.38 pW | met |

| figure, pW | prstk_ha_1 tt | prstk_ha_1 ss | prstk_pri2_1 tt | prstk_pri2_1 ss |
|---|---|---|---|---|
| leak_awake_pw | 5.916 | 23.26 | 3.311 | 22.71 |
| leak_kit_pw | 5.524 | 13.59 | 11.04 | 17.45 |
| leak_kit_mean_pw | 8.720 | 15.06 | 9.128 | 17.24 |
| leak_kit_least_pw (vector) | 5.524 (00) | 13.59 (00) | 5.647 (00) | 13.58 (00) |
| lib_kit_same_pw | 11.57 | 10938 | 7.791 | 12251 |
| lib_kit_cell_leakage_pw | 7.815 | 9259 | 7.149 | 10073 |

The kit side of prstk_pri2_1 is sky130_fd_sc_hd__and2b_1 for GNT beside sky130_fd_sc_hd__or2_1 for BLKO, so its kit ratios are context and its rows without a bar. Each kit cell's own figures are printed too.

| figure, pW | 00 tt | 01 tt | 10 tt | 11 tt | 00 ss | 01 ss | 10 ss | 11 ss |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2b_1 | 2.820 | 6.775 | 8.377 | 6.825 | 8.083 | 8.163 | 11.38 | 8.189 |
| sky130_fd_sc_hd__or2_1 | 2.827 | 4.264 | 0.3639 | 4.261 | 5.501 | 9.282 | 9.089 | 9.267 |

At 00 both outputs of prstk_ha_1 rest at 0, each under a pfet whose gate rests at 1. At 01 only GNT of prstk_pri2_1 does, and BLKO rests at 1 over an off nfet with its footer.

The sleep-leakage rows use tests/faults/short_footer_one.patch, which draws the channel of one footer as diffusion. In prstk_ha_1 it is the footer under n2, whose pull-down is two parallel nfets, and which guards more leakage than the footer under n1's two series nfets. In prstk_pri2_1 at 01 the footers under rn and under BLKO each guard one off nfet of W 0.65 um, and shorting either gives the same figure to five digits, so the patch takes rn's. Each shorted figure below is the bench on the cell's extracted netlist with the footer's inner net joined to VGND, which is what the patch draws. The faults short_footer_ha_leak_tt, short_footer_ha_leak_ss, short_footer_pri2_leak_tt and short_footer_pri2_leak_ss hold the rows to it.

| cell | footer shorted | built tt | shorted tt | built ss | shorted ss |
|---|---|---|---|---|---|
| prstk_ha_1 | under n2 (sleep_n_n2) | 5.606 pW | 5.993 pW | 18.62 pW | 23.93 pW |
| prstk_ha_1 | under n1 (sleep_n_n1), not used | 5.606 pW | 5.613 pW | 18.62 pW | 18.70 pW |
| prstk_pri2_1 | under rn (sleep_n_rn) | 3.031 pW | 3.218 pW | 17.38 pW | 20.49 pW |
| prstk_pri2_1 | under BLKO (sleep_n_blko), not used | 3.031 pW | 3.218 pW | 17.38 pW | 20.49 pW |

A short of a header moves neither cell by more than 1.5% at either corner.

## Hand checks

ctest runs these checks on the netlists in build/extracted, outside `signoff`, with tests/standby/run_bench.sh. That script gives the bench a header and a start-up file of its own, with the corners and options of signoff/prstk.limits.toml.

| check | bound | result of the run above |
|---|---|---|
| leak_sleep_pw of prstk_aoi21_1 against the mean supply power of a transient that puts the cell to sleep and holds it 100 ms, averaged over the last 50 ms (tests/cases/standby/transient.sp) | within 3% | -0.25% at tt, -0.03% at ss |
| leak_kit_pw against lib_kit_same_pw at tt, sky130_fd_sc_hd__a21oi_1 beside prstk_aoi21_1 | inside a factor of 2, a factor of exactly 2 fails | ratio 0.665 |
| the same, sky130_fd_sc_hd__maj3_1 beside prstk_maj3b_1 | inside a factor of 2, a factor of exactly 2 fails | ratio 1.042 (build of commit a3a5a37) |
| each vector's kit figure of prstk_pri2_1, the pair's sum, against sky130_fd_sc_hd__and2b_1 and sky130_fd_sc_hd__or2_1 each simulated alone in a deck of tests/standby/kit_sum.sh, whose pins are written out in that script apart from the bench's map | within 0.1% | under 0.01% at every vector at tt and ss (build of commit 3ff6787) |

The check against the kit's Liberty is made at the standby vector and not at the kit's least state. At tt the least state by ngspice is 110, 0.2% under 000, and there the Liberty gives 2.709 pW against 0.2274 pW simulated. The Liberty's figures for 110 and 111 match the simulated figures for 111 and 110, on the extracted netlist and on the kit's schematic netlist alike.

tests/standby/parse.sh tries every reader of the bench on cases in tests/cases/standby and on the kit's Liberty, with a case just past each bound and the least vector in both orders. tests/standby/test_bench.sh runs the bench on a netlist without the kit cell, on a kit netlist that ngspice cannot simulate, without its inputs, against a kit cell of other inputs, on prstk_ha_1 with a recipe whose SUM rests off its function, and on prstk_pri2_1 with each kind of pin map that does not fit, and each run must fail. parse.sh also reads a log of prstk_pri2_1 beside its kit pair, with each output just inside and just past its bound and the least sum in both orders.
