# prstk review table

One row per finding of the design review and per case of the second review.
"What covers it now" names the test or run that covers the row, or the pending row that says it is not covered yet.
Pending keys prstk:CHECK:ITEM are `signoff`'s own items; prstk-plan:... keys are the project's own rows of signoff/pending.
The sign-off run named below is `signoff run signoff/prstk.toml` (stage 1, kind cells, kit sky130; corners tt_025C_1v80 and ss_100C_1v60).
The table names what stands once prstk_aoi21_1, its drawn checks (drc, abutment, lvs, pex, lef, original) and the skeleton are built; no other cell and no block is built, nor prstk-stack, prstk-char or prstk-ivc.
In `.ci/run` on a fresh clone of that state, the sign-off run ended SIGNOFF OPEN: drc, abutment, lvs, pex, lef, original, rebuilt and faults passed; routed, logic, liberty and arcs failed, each a row of signoff/pending.

| id | finding | what covers it now | status |
|---|---|---|---|
| B3 | leakage floor was ngspice's gmin | `[spice] options = "gmin=1e-15"` in signoff/prstk.limits.toml; gmin=1e-15 in studies/review/case1_pri2_chain.sp; the 1% test: prstk-plan:test:gmin_1pct; the check against the kit's Liberty at one state: prstk-plan:test:hand:leak_kit_liberty | option in place; tests pending |
| O1, B1 | in-cell SLEEP_B inverter leaks more than the kit cell | leakage rows prstk-plan:spec:ratio_awake, prstk-plan:spec:ratio_kit_mean, prstk-plan:spec:ratio_kit_same (bench not built) | pending |
| O2 | block needed cells built after it | signoff/prstk.toml holds stage 1 (central cells; prstk_aoi21_1 so far); prstk-plan:block:central; prstk-plan:block:full; prstk-plan:ci:stage2 | stage 1 configuration in place; rest pending |
| O3 | `[[rebuilt]]` compared a file with itself | signoff's rebuilt check: layout/*.mag against build/mag/*.mag, lef/ against build/lef/; CDL, Liberty and Verilog pairs come with prstk-plan:prstk-stack and prstk-plan:prstk-char:liberty | covered for .mag and LEF |
| O4 | vector rule gave prstk_aoi21_1 a header, no footer | prstk_aoi21_1 has its nfet footer: tests/faults/short_footer.patch fails lvs (signoff's faults check); the rule itself: prstk-plan:prstk-char:sweep, prstk-plan:test:vector_rule | footer in place; rule pending |
| O5 | tapless cells without body ports fail LVS | VPB and VNB in CDL, .mag and LEF: signoff's lvs and lef checks on prstk_aoi21_1; Liberty pg_pins and Verilog ports: prstk-plan:prstk-char:liberty | covered for CDL, .mag, LEF |
| L1 | Verilog X rule fails signoff's logic check | the two encodings are tried on prstk_aoi21_1 with the Liberty writer: prstk-plan:prstk-char:liberty | pending |
| L2 | footer short barely moves tt leakage | tests/faults/short_footer.patch fails lvs at every corner; sleep-leakage row at ss_100C_1v60: prstk-plan:spec:leak_sleep; its fault entry: prstk-plan:fault:short_footer_leak | lvs entry covered; leakage entry pending |
| L3 | ratio against the kit's Liberty compares model versions | kit figures by ngspice on the kit cell's extracted netlist, in the bench of prstk-plan:spec:ratio_kit_same, prstk-plan:spec:ratio_kit_mean, prstk-plan:spec:ratio_kit_least | pending |
| L4 | standby vector unreachable in the block | prstk-plan:prstk-ivc; the asleep gate-level run in prstk-plan:block:central; the chaining check: prstk-plan:review:R2-1 | pending |
| L5 | own site gets no hd neighbours and no tap | `library.tap` and `library.abuts` in signoff/prstk.toml: signoff's drc (cell between sky130_fd_sc_hd__tapvpwrvgnd_1 taps) and abutment (hd neighbours) checks on prstk_aoi21_1; the odd row pair: prstk-plan:block:central | covered for the cell; block part pending |
| B2 | characterisation took about 55 of 60 minutes | prstk-plan:prstk-char:measure (5 x 5 grids, counts); stage times against the 2-core table: prstk-plan:ci:budget | pending |
| B4 | Liberty writer fault re-ran characterisation | measure writes JSON, liberty only formats: prstk-plan:prstk-char:measure, prstk-plan:prstk-char:liberty; the fault: prstk-plan:fault:wrong_when | pending |
| R2-1 | prstk_pri2_1 chain cannot hold its vector asleep | studies/review/case1_pri2_chain.sp (schematic, tt): the case holds at vector REQ=1 BLKI=0; the chaining check: prstk-plan:review:R2-1 | not built yet |
| R2-2 | prstk-ivc accepts block vectors where the Verilog model drives X | rule below; prstk-plan:review:R2-2, prstk-plan:prstk-ivc | not built yet |

The CDL reader's test "W 0.41 um is refused, naming the device" (ctest, tools/tests) holds the 0.42 um floor of the architecture, section 1; it is not a review row.

## R2-1: a prstk_pri2_1 chain and its standby vector

Case, in short: the sweep chooses each cell's vector alone.
If prstk_pri2_1 (GNT = REQ & !BLKI, BLKO = REQ | BLKI) gets REQ=1 BLKI=0, both outputs rest at 1 and both pull-downs are cut asleep.
In arb8 (a ripple of prstk_pri2_1, first BLKI tied 0) no request pattern then drives every output.

Simulation: studies/review/case1_pri2_chain.sp, result in studies/review/case1_pri2_chain.txt.
Two prstk_pri2_1 stages in a chain, first BLKI tied to VGND, schematic level, ngspice 45, tt, 25 C, 1.80 V, gmin 1e-15.
Each stage: RN = !REQ, GNT = !(RN | BLKI), OB = !(REQ | BLKI), BLKO = !OB; nfet_01v8 W 0.65, pfet_01v8_hvt W 1.0, L 0.15.
A sleep nfet_01v8 footer W 0.65, gate SLEEP_B, at the rail end of GNT and of BLKO (the outputs that rest at 1); RN and OB rest at 0 and carry no sleep device in this deck.
Awake (SLEEP_B = 1.8 V), all four patterns give the function.
Asleep (SLEEP_B = 0), a .op per pattern, then ±1 pA and ±10 pA into each output in turn:

| REQ0 REQ1 | undriven outputs (logic value) | .op voltage |
|---|---|---|
| 1 0 | gnt1 (0) | 0.394 V |
| 0 0 | gnt0, blko0, gnt1, blko1 (all 0) | 0.430, 0.433, 0.032, 0.433 V |
| 1 1 | gnt1 (0) | 0.395 V |
| 0 1 | gnt0, blko0 (0) | 0.430, 0.433 V |

Undriven outputs: dV/dI 9.4e11 to 1.0e12 ohm; -10 pA to +10 pA moves them from -0.16 V to +2.02 V, past both rails.
Driven outputs: dV/dI 4.2e3 to 1.1e4 ohm; ±10 pA moves them by about 0.1 uV, below the printed precision.
At 01, gnt1 reads 1.8 V only because the undriven blko0 settles at 0.43 V.
By reading: any arb8 pattern puts its first two cells at one of these four patterns (the rest of the chain only loads blko1 with gates), so every arb8 pattern leaves an output undriven.
By reading: a vector with BLKI=1 cannot be held by a first cell whose BLKI is tied 0; only REQ=0 BLKI=0 holds in every cell (all requests 0).
Not simulated: the vectors other than REQ=1 BLKI=0; the pfet headers that the technique would put on RN and OB (they can only cut more nodes); extracted cells; ss.
The sweep is not built, so prstk_pri2_1's vector is not known yet; the case holds for the vector it assumes.

Rule, for the description of the chaining check (after prstk-char sweep writes the vectors into recipe.toml, before prstk-stack and layout):
For each block, the check reads the structural Verilog (Yosys JSON), with ties and the nets between prstk cells as wired, and searches the block's primary inputs for an assignment under which every prstk cell with a sleep device holds its own standby vector exactly (the rule of R2-2).
Where none exists, it names each cell input that a tie or another cell holds off the vector, and puts before that input an hd gate controlled by SLEEP that passes the input awake and forces the vector's value asleep: sky130_fd_sc_hd__or2_1 with SLEEP to force a 1, sky130_fd_sc_hd__and2b_1 with A_N = SLEEP to force a 0; a tie that must change asleep becomes SLEEP or its inverse.
The check then runs again and must find an assignment; an empty set is an error naming the cells.
The forcing gates' leakage counts in the block's standby leakage and their delay in its timing (arb8 at REQ=1 BLKI=0: one gate on each of the seven BLKO to BLKI links).
The block's proof against block/ref is made with SLEEP = 0.
Tests: arb8 at REQ=0 BLKI=0 needs no gate; arb8 at REQ=1 BLKI=0 needs seven; a garbled recipe fails.

## R2-2: prstk-ivc against the Verilog model

Case, in short: prstk-ivc accepts a block vector when no prstk output floats (the architecture, section 5).
The Verilog model drives X asleep unless the inputs hold the standby vector (the architecture, section 3).
prstk_aoi21_1 with standby vector A1 A2 B1 = 000, held at 010 asleep: the pull-up conducts, Y is driven to 1, prstk-ivc accepts, the model gives X, and the asleep gate-level run (the architecture, section 7) fails.

Simulation: none serves. The case is two written rules that disagree, in a program (prstk-ivc) and a Verilog model that are not built.
A transistor run of prstk_aoi21_1 at 010 asleep would show only that Y is driven to 1, which both rules take as given; the disagreement shows only in an asleep gate-level run of a block, and no block exists.
Nothing was simulated for this case.

Rule, for the description of prstk-ivc (a valid standby state of the block):
prstk-ivc accepts a block vector only when every prstk cell with a sleep device holds its own standby vector (from its recipe.toml) exactly at its inputs; an output that happens to be driven off that vector does not make the vector valid.
Cells without a sleep device (prstk_slpbuf_4) and hd cells may take any value.
Among the accepted vectors, the least total leakage wins; an empty set is an error naming the cells in conflict, and the chaining check of R2-1 then adds forcing gates.
The same rule is to replace "a vector where no output floats" in the architecture, sections 3 and 5 (not changed here); the Liberty encoding (b) `legal = "!SLEEP | (standby vector)"` says the same.
Tests: a block that holds prstk_aoi21_1 at 010 asleep is refused and at 000 accepted; unequal leakages in both orders; an empty set names the cells.

## Resolution

1. not built yet: the case holds at REQ=1 BLKI=0 (studies/review/case1_pri2_chain.sp, tt, 25 C); prstk_pri2_1, the sweep, prstk-ivc and block/central are not built; the chaining check's rule is above; listed as prstk-plan:review:R2-1.
2. not built yet: the case holds by reading the architecture, sections 3, 5 and 7; no simulation serves; prstk-ivc's rule is above; listed as prstk-plan:review:R2-2.
