# block/central

block/central is the central cells' use in a real block: inc8 and arb8 in one top, `central`,
with one SLEEP pin. `signoff run signoff/prstk.toml` takes its routed database and merged GDS
in its routed check.

## The design

| module | function | prstk cells | hd cells |
|---|---|---|---|
| inc8 | S = A + CI, with CO | 8 prstk_ha_1 in a ripple, COUT to the next bit's B; prstk_aoi21t_1 and prstk_maj3b_1 make CO | conb_1 for the low inputs, two inv_1 |
| arb8 | fixed priority, REQ[0] first, one-hot GNT, ANY | 7 prstk_pri2_1 for bits 1 to 7 in a ripple, BLKO to the next bit's BLKI; prstk_aoi21_1 for ANY | buf_1 for bit 0, nand2b_1 for ANY |
| central | both, and the SLEEP fan-out | none | buf_2 from the SLEEP pin, one buf_4 for each function |

CO skips bit 7's carry. prstk_aoi21t_1 with B1 low gives the complement of A7 & A6, and
prstk_maj3b_1 takes that inverted, bit 6's carry in and a low input, which gives the complement
of A7 & A6 & carry 6. Bit 7's COUT drives nothing.

Bit 0 of arb8 has nothing to block it, so GNT[0] is REQ[0] through buf_1, and REQ[0] is the
block input of bit 1. ANY skips the last two bits. prstk_aoi21_1 with A1 and A2 joined is a
NOR2 of REQ[7] and REQ[6], and nand2b_1 ORs its complement with bit 5's block out. Bit 7's BLKO
drives nothing.

| port | direction | width |
|---|---|---|
| A | input | 8 |
| CI | input | 1 |
| REQ | input | 8 |
| SLEEP | input | 1 |
| S | output | 8 |
| CO | output | 1 |
| GNT | output | 8 |
| ANY | output | 1 |

## The standby vector

| cell | standby vector | what holds it |
|---|---|---|
| prstk_ha_1 | A B = 00 | A = 0 and CI = 0, so every carry rests at 0 |
| prstk_aoi21t_1, prstk_maj3b_1 | 000 | A[7] = A[6] = 0, the tie low and carry 6 at 0 |
| prstk_pri2_1 | REQ BLKI = 01 | REQ[1] to REQ[7] at 0, REQ[0] at 1, so every BLKO rests at 1 |
| prstk_aoi21_1 | A1 A2 B1 = 000 | REQ[7] = REQ[6] = 0 |

The block's one valid standby vector is therefore A = 0, CI = 0 and REQ = 00000001. A tie low
on the first BLKI, or a first cell fed from anything that rests at 0, would leave no valid
vector, since prstk_pri2_1's vector needs BLKI = 1. prstk-ivc finds this vector (the figures below).

## Files

| file | what it is |
|---|---|
| central.v | the structural Verilog, modules inc8, arb8 and central |
| central_kit.v | the same block from kit cells only, for the leakage comparison |
| ../ref/central.v | the behavioural references, inc8_ref, arb8_ref and central_ref |
| netlist.tcl | Yosys: the flat netlist for OpenROAD and its JSON for prstk-ivc |
| prove.tcl, prove.sh | Yosys: each netlist equal to its reference by SAT, and each named cell needed |
| flow.tcl | OpenROAD: floorplan, taps, power, pins, placement, fill and routing |
| merge.py | KLayout: the routed DEF with the cells' GDS and the kit's, one GDS |
| asleep_tb.v, asleep.py | Icarus: the routed netlist asleep at the vector, then awake against the reference |

## Running it

`make block` builds every part under build/block/central/. It needs each prstk cell's LEF, GDS,
Verilog model and characterisation first.

| target | what it makes |
|---|---|
| `make block-prove` | the proof of central.v and of central_kit.v against the reference |
| build/block/central/vector.json | prstk-ivc's standby vector and the block's leakage there |
| build/block/central/kit_vector.json, kit_least.json | the kit-only block at that vector and at its own least |
| build/block/central/6_final.odb, .def, .v, .gds | the routed block and its merged GDS |
| build/block/central/odd_pair/result.txt | the odd row pair run: check_placement's report |
| build/block/central/asleep/passed | the asleep run passed |

Last, `make block` runs the ctest tests labelled characterised, which need the cells'
characterisation: the hand check of prstk-ivc's sum against ngspice on two prstk_pri2_1 in a
chain, asleep at REQ = 00 and the first BLKI = 1.

The proof reads each cell's function from the kit's Liberty and the committed prstk Liberty at
tt. It proves inc8, arb8 and central equal to their references for every input, SLEEP
included. Then it deletes each prstk cell in turn, holds its outputs at 0 and then at 1, and
requires one of the two proofs to fail, so that every prstk cell drives logic the reference
needs.

The flow sizes a square core for 35% of the cells' area, in whole row pairs, and taps every
14 um. It takes the prstk_dbl rows out around pdngen (the README's section on rows and power).
pdngen draws followpin rails on met1 and straps on met4 at a pitch of 13.6 um. Pins go on met2
and met3, routing on met1 to met4. The flow fails on any violation left by detailed routing and
on any signal net without a wire. With FLOW_ODD_PAIR set to an instance, it moves that
instance to the first free place on an odd row pair, and stops after check_placement.

The merge reads the routed DEF with each LEF by its absolute path, empties every cell, and
reads the cells' GDS over them. It fails on a cell that no LEF declares or no GDS draws.

The asleep run sets the vector, raises SLEEP after 20 ns and holds it for 100 ns, then lowers
it before the inputs move. It fails on any signal of the routed netlist that is x or z while
SLEEP is high, and on any output that differs from the reference awake, over 64 random input
steps.

## Figures

Every figure below is from `make block JOBS=8` on eight cores, on commit 1e1a1bf, after `make
tools all char`.

### The routed block

| figure | value |
|---|---|
| cells of the netlist | 26: 18 prstk cells and 8 hd cells |
| prstk cells | 8 prstk_ha_1, 7 prstk_pri2_1, one each of prstk_aoi21_1, prstk_aoi21t_1 and prstk_maj3b_1 |
| hd cells | 2 inv_1, 2 buf_4, one each of buf_1, buf_2, nand2b_1 and conb_1 |
| cell area | 589.32 um2, of which the prstk cells take 548.03 um2 |
| core | 39.10 x 43.52 um, 1701.63 um2, 8 row pairs |
| die | 41.86 x 48.96 um, 2049.47 um2 |
| taps and fill | 18 tapvpwrvgnd_1, 164 fill cells |
| detailed routing | 0 violations, 0 signal nets without a wire |
| OpenROAD's run | 4.0 s on 8 threads |

`signoff run signoff/prstk.toml --only routed -v` on the merged GDS passes 8 of 8 items. LVS
matches 378 devices, and Magic and KLayout DRC find no violation, with prstk and hd cells
abutting. It reads 208 instances.

The odd row pair run moves arb.any_nor from (35.88, 13.60) um to (1.38, 5.44) um, the lowest
odd row pair. check_placement reports `[WARNING DPL-0004] Placed in rows check failed (1).`
naming arb.any_nor, then DPL-0033.

### The standby vector

prstk-ivc searched all 131,072 vectors of the 17 inputs and found the one valid vector, A = 0,
CI = 0 and REQ = 00000001. The asleep run at that vector passes, with 786 signals checked from
SLEEP's rise at 40 ns to its fall at 140 ns and no mismatch awake over 64 random steps.

### Standby leakage against the kit-only block

The sums of each cell's table value, prstk-ivc on build/block/central/central.json and on the
kit-only block built from central_kit.v. A prstk cell's table is from `prstk-char measure` on
its extracted netlist, and a kit cell's from `prstk-ivc leakage` on its `signoff extract`
netlist, both by ngspice with gmin 1e-15.

| block | vector | tt_025C_1v80, pW | ss_100C_1v60, pW |
|---|---|---|---|
| prstk block, asleep | A = 0, CI = 0, REQ = 00000001 | 89.12 | 374.91 |
| kit-only block | the same | 130.12 | 263.44 |
| kit-only block | its least, all zeros | 95.03 | 235.73 |

At tt the prstk block leaks 0.68 times the kit-only block at the same vector and 0.94 times
its least. At ss_100C_1v60 it leaks 1.42 and 1.59 times as much. The table below shows where.

| part of the prstk block | count | tt, pW | ss, pW | kit counterpart at the same vector, tt, pW | ss, pW |
|---|---|---|---|---|---|
| prstk_ha_1 against ha_1 | 8 | 44.85 | 150.64 | 44.19 | 108.73 |
| prstk_pri2_1 against and2b_1 and or2_1 | 7 | 21.21 | 121.67 | 73.01 | 112.83 |
| prstk_aoi21_1, prstk_aoi21t_1 against two a21oi_1 | 2 | 0.366 | 11.45 | 0.456 | 14.81 |
| prstk_maj3b_1 and its inv_1 against maj3_1 | 2 | 2.885 | 8.27 | 2.736 | 7.18 |
| SLEEP fan-out, buf_2 and two buf_4 | 3 | 10.08 | 62.99 | none | none |
| hd cells in both blocks, buf_1, nand2b_1, inv_1 and conb_1 | 4 | 9.73 | 19.89 | 9.73 | 19.89 |

The kit-only block has bit 1 to bit 6's or2_1 and bit 1 to bit 7's and2b_1. prstk_ha_1 asleep
leaks 18.83 pW at ss_100C_1v60 against 13.59 pW for ha_1 at 00, and the SLEEP fan-out, which
the kit-only block does not need, adds 63 pW there.

sky130_fd_sc_hd__conb_1 is two resistors of poly and draws nothing in ngspice.

The hand check holds the sums to a second simulation. For two prstk_pri2_1 in a chain, asleep
at REQ = 00 and the first BLKI = 1, prstk-ivc sums the tables and ngspice runs both extracted
cells in one deck.

| corner | prstk-ivc's sum, pW | ngspice on the chain, pW | difference |
|---|---|---|---|
| tt_025C_1v80 | 6.061 | 6.063 | -0.04% |
| ss_100C_1v60 | 34.763 | 34.763 | 0.00% |

The test fails outside 5%.
