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
vector, since prstk_pri2_1 rests at BLKI = 1.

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

The asleep run sets the vector, raises SLEEP after 20 ns and holds it for 100 ns, then lowers
it before the inputs move. It fails on any signal of the routed netlist that is x or z while
SLEEP is high, and on any output that differs from the reference awake, over 64 random input
steps.

## Figures

The kit-only block at its least vector, all zeros, from the leakage tables of `prstk-ivc
leakage` (ngspice on each kit cell's `signoff extract` netlist, gmin 1e-15). Run:
`make build/block/central/kit_least.json` on cores 6 and 7, on the sources of commit c7e2f63.
The search tried all 131,072 vectors.

| kit cell | count | tt_025C_1v80, pW | ss_100C_1v60, pW |
|---|---|---|---|
| sky130_fd_sc_hd__ha_1 | 8 | 44.19 | 108.73 |
| sky130_fd_sc_hd__and2b_1 | 8 | 22.56 | 64.67 |
| sky130_fd_sc_hd__or2_1 | 7 | 19.79 | 38.51 |
| sky130_fd_sc_hd__a21oi_1 | 2 | 0.456 | 14.81 |
| sky130_fd_sc_hd__maj3_1 | 1 | 2.736 | 7.176 |
| sky130_fd_sc_hd__inv_1 | 2 | 5.422 | 7.582 |
| sky130_fd_sc_hd__conb_1 | 2 | 0 | 0 |
| block | 30 | 95.15 | 241.48 |

sky130_fd_sc_hd__conb_1 is two resistors of poly and draws nothing in ngspice.

Not run yet: the prstk block's vector and leakage, its routing, the odd row pair run on it and
the asleep run. prstk_ha_1 and prstk_pri2_1 have no layout, Liberty or characterisation yet, so
`make block` stops at them. signoff/pending holds the rows.
