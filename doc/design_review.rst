==============================
prstk: the design review table
==============================

This table lists every finding of the design review of the plan, one row each. For each
finding it gives the failing case, its severity, the fix that the architecture makes (or
the reason there is none), and what covers it in the project now.

The design review has four parts, and the rows follow its order:

- the first round (B: budgets; O: ordinary operation; L: limits, errors and mode changes).
  O1 and B1 are one finding reached from two sides, and they share a row, as they do in the
  design review;
- the second round, S1 and S2: two cases found by reading the plan. Earlier versions of this
  table called them R2-1 and R2-2. Those ids are kept as aliases because the rows
  ``prstk-plan:review:R2-1`` and ``prstk-plan:review:R2-2`` of ``signoff/pending`` use them.
  Their full write-ups are the sections after the table;
- the third round, J1 to J7, on the first layout after extraction;
- the trial runs of the generator and the block flow, P1 to P3.

Severity, on one scale:

blocks sign-off
   As the plan stood, a check, a binding row or a fault entry of the sign-off fails, or a part
   that the sign-off needs cannot be built, placed or routed.
wrong figure
   A figure, or a check's verdict, is wrong or shows less than it claims. The sign-off
   could still pass.
cost or budget
   The plan works but spends CI time, leakage or delay beyond its budget, or beyond what
   the spending protects.

The fix column cites the sections of the architecture that carry each fix. The last column,
"covered now by", names one of these:

- a ctest test, by its name in the sources (``tools/tests/*.cpp``, ``tools/CMakeLists.txt``);
- a check of the sign-off run ``signoff run signoff/prstk.toml`` (``drc``, ``abutment``,
  ``lvs``, ``pex``, ``lef``, ``original``, ``rebuilt``, ``faults``, ...), or one of its fault
  entries in ``signoff/prstk.toml``, whose patch is under ``tests/faults/``;
- a run, together with the deck that made it;
- a row of ``signoff/pending``, by its key, saying that the finding is not covered yet. Keys
  of the form ``prstk:CHECK`` are the sign-off's own items. Keys that start with
  ``prstk-plan:`` are the project's own parts, rows, faults and tests that are not built yet;
- "no pending row yet", where a finding is still open and no row of ``signoff/pending``
  names it.

What this version of the table stands on: prstk_aoi21_1 and prstk_aoi21t_1 are built.
prstk-stack makes each schematic from a core written by hand and the cell's recipe.
prstk_aoi21_1 has one sleep nfet of W 0.65 um at the rail end of each branch, in 8 sites.
prstk_aoi21t_1 has one sleep nfet of W 0.42 um between Y and the pull-down, the sizing
study's choice, in 7 sites. Both carry the SLEEP_B driver of the architecture, section 1.
prstk-place lays them out, after least width by the junction current of diffusion that rests
reverse-biased, and Magic writes their GDS and LEF. prstk-char's junction study, vector sweep,
sizing study with its driver sweep, characterisation, Liberty, Verilog and datasheets exist,
with the standby bench, the pin-access run and the placement benchmark. prstk-ivc and the
sources of block/central exist. Not built yet: the other cells and any routed block. In
``signoff run signoff/prstk.toml`` on commit
aa78b7e the checks ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef``, ``original``,
``rebuilt``, ``faults``, ``logic``, ``liberty`` and ``arcs`` pass. ``spec`` is open on one
row, ``prstk:spec:aoi21_1_ratio_kit_mean``, and ``routed``, which needs a block not built yet,
is a row of ``signoff/pending``.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 7 14 20 8 24 27

   * - id
     - finding
     - failing case
     - severity
     - fix in the plan, or why none
     - covered now by
   * - B3
     - The leakage floor in the first plan came from ngspice's gmin, not from the devices.
     - At the default gmin of 1e-12 S, every reverse-biased junction at 1.8 V gets 1.8 pA.
       sky130_fd_sc_hd__a21oi_1 at 000 reads 6.82 pW with it and 0.287 pW with gmin 1e-15.
       The kit's Liberty gives 0.343 pW.
     - wrong figure
     - ``gmin=1e-15`` in every deck and in the sign-off's ``[spice] options``. A test holds
       each leakage figure within 1% between gmin 1e-15 and 1e-16. A hand check against the
       kit's Liberty at one state. (Section 1.)
     - ``[spice] options = "gmin=1e-15"`` in ``signoff/prstk.limits.toml``, and in every deck
       of prstk-char. The 1% test, ``ngspice: every figure of the footer variant moves under
       1% from gmin 1e-15 to 1e-16``, fails at tt_025C_1v80 (1.7% to 4.8% on the schematic,
       up to 9.0% placed) and holds at ss; it stands as a listed miss,
       ``prstk-plan:test:gmin_1pct``. The hand check against the kit's Liberty: the test
       ``ngspice: sky130_fd_sc_hd__a21oi_1 at 000 by the sweep against its Liberty at
       tt`` (0.2279 pW against 0.3427 pW at tt).
   * - O1, B1
     - In a footer cell, the SLEEP_B inverter inside the cell leaks more at tt than the whole
       kit cell.
     - prstk_aoi21_1 asleep at 000, tt, schematic: 4.20 pW. About 4 pW of it is the
       inverter's off pfet_01v8_hvt (gate-induced drain leakage). The kit cell leaks
       0.29 pW at 000 and 1.55 pW on average. ratio_awake is 11.6.
     - blocks sign-off
     - A SLEEP_B driver whose pull-up is the switching pfet over an always-on pfet (gate on
       VGND). Asleep at tt it leaks 0.20 pW instead of 4.07 pW, and the AOI21 asleep at 000
       then reads 0.325 pW (rail end). The rows stay binding. (Sections 1, 2, 6.)
     - The driver is in prstk_aoi21_1's schematic (``MPSW``, ``MPON``, ``MNDRV``), and the
       sign-off's ``lvs`` check holds the layout to it. The standby bench of the sign-off's
       ``spec`` check measures the cell asleep at 000 on its extracted netlist. ratio_awake
       is met at both corners (0.660 at tt, 0.769 at ss). ratio_kit_mean misses at ss:
       ``prstk:spec:aoi21_1_ratio_kit_mean``.
   * - O2
     - The routed block needed cells that CI built only after the block.
     - The block used prstk_slpbuf_4 and prstk_lod4_1 in stage 1, before they had a LEF or
       a Liberty. The block does not link, and ``routed`` fails.
     - blocks sign-off
     - Two stages with two configurations: the central cells with block/central, then all
       cells with block/full. (Sections 6, 7, 8.)
     - ``signoff/prstk.toml`` is the stage 1 configuration: the five central cells and
       block/central, whose ``routed`` check passes with every central cell. Not built yet:
       ``prstk-plan:block:full`` and ``prstk-plan:ci:stage2``.
   * - O3
     - Rebuilt views overwrote the committed ones, so ``[[rebuilt]]`` compared a file with
       itself.
     - CI wrote ``lef/prstk_aoi21_1.lef`` in place, so a stale commit always passed.
     - wrong figure
     - Every build output goes under ``build/``, and the sign-off judges ``build/``.
       ``[[rebuilt]]`` pairs each committed copy with its ``build/`` copy. (Section 4.)
     - The sign-off's ``rebuilt`` check, with three pairs: ``layout/*.mag`` against
       ``build/mag/*.mag``, ``lef/prstk_aoi21_1.lef`` against
       ``build/lef/prstk_aoi21_1.lef``, and ``cells/prstk_aoi21_1/prstk_aoi21_1.cdl``
       against ``build/cdl/prstk_aoi21_1.cdl``, and the Liberty of each corner and the
       Verilog model against ``build/lib`` and ``build/verilog``.
   * - O4
     - The vector rule would have given prstk_aoi21_1 a pfet header and no footer.
     - The least-leakage vector of the AOI21 core awake is a B1 = 1 vector (Y = 0) at tt,
       and 111 at ss. The footer fault then has nothing to short.
     - blocks sign-off
     - This release is footer-side. A single-stage cell takes the least vector among those
       that rest its output at 1. "Least" is the least sum of the tt and ss figures in pW;
       ties go to the lower tt figure, then the lower index. (Section 3.)
     - prstk_aoi21_1 has its nfet footers (``MNSA``, ``MNSB``). The fault entry
       ``short_footer_lvs`` (``tests/faults/short_footer.patch``) fails
       ``lvs:prstk_aoi21_1`` in the sign-off's ``faults`` check. The rule: prstk-char sweep
       (studies/vectors chooses 000 for prstk_aoi21_1) and its tests of the vector rule and
       the footer-side filter in tools/tests/test_sweep.cpp.
   * - O5
     - Tapless cells without body ports fail LVS on every cell.
     - Magic extracts the pfet bodies on an unlabelled nwell net, so a CDL with its bodies on
       VPWR does not match.
     - blocks sign-off
     - VPB and VNB ports, as the kit has them, in the CDL, the .mag labels, the LEF pins,
       the Liberty pg_pins and the Verilog. (Section 2.)
     - The sign-off's ``lvs`` and ``lef`` checks on prstk_aoi21_1 hold the CDL, .mag and
       LEF. Its ``liberty`` and ``logic`` checks hold the Liberty pg_pins and the Verilog
       ports.
   * - L1
     - The Verilog X rule fails the sign-off's logic check.
     - prstk_aoi21_1 asleep at 100: the Liberty gives Y = 1 and the Verilog gives x. The
       check fails any step where the model gives x and the Liberty gives a level.
     - blocks sign-off
     - Try ``x_function`` with ``three_state``, and ``legal = "!SLEEP | standby"``, on
       prstk_aoi21_1. Keep the one that keeps every check whole, and give the reason in this
       document. (Section 3.)
     - Encoding (b) is kept: ``legal = "!SLEEP | (!A1 & !A2 & !B1)"`` in the ``[[cell]]``
       entry of prstk_aoi21_1 in ``signoff/prstk.toml``. Both encodings were run with
       ``signoff run signoff/prstk.toml --only logic,liberty,arcs`` on the same tables of
       ``prstk-char measure``, at both corners. Under (a), Y had
       ``x_function : "SLEEP & !(!A1&!A2&!B1)"`` and ``three_state : "SLEEP & ((A1&A2)|B1)"``,
       the wake-up arc was a ``three_state_enable`` arc, and Y's capacitance with its driver
       off was a stand-in figure, not a measured one. Logic compared 33 steps, and logic,
       liberty and arcs passed. Under (b), logic compared 28 steps, and the three checks
       passed too. (b) is kept because it is the block's protocol written down, it leaves Y a
       plain combinational output for every tool that reads the Liberty, and it needs no
       capacitance of Y with its driver off. In neither run did the arcs check simulate the
       wake-up arc. It notes "not simulated, since no allowed input sequence shows them": (a)
       makes every asleep state off the standby vector x, which hides the floating Y, and (b)
       forbids those states. The arc (SLEEP falling while Y floats, at the slowest of the five
       states where Y falls on waking) is in the Liberty, and
       ``prstk-plan:tool:arcs_wakeup`` says what stands in for its second simulation.

       Under (b), a cell of several stages asleep off its standby vector is never held there
       by the block, and you cannot rely on it. Its inner stages float where their cut side
       would drive them, and the gates they drive settle wherever leakage takes them. So
       prstk-char measure gives the leakage of every state awake, and asleep only of the
       states where no gate inside the cell floats. For prstk_ha_1 and prstk_pri2_1 that is
       the standby vector alone. The JSON lists each state left out with the nets that float
       in it. Such a cell gets no wake-up arc, since at its standby vector every output
       already rests at its awake level. A single-stage cell keeps every state, since asleep
       only its output floats. The tests ``leakage states: every state awake, and asleep only
       where no gate floats`` and ``switch levels: a header-side output asleep is driven 0
       where its pull-down conducts, and floats elsewhere`` cover it.
   * - L2
     - The footer-short fault barely moves leakage at tt.
     - At 000 and tt, under the old gmin: 14.04 pW built against 14.13 pW shorted, a window of
       0.6%. At ss 100 C: 9.98 pW against 14.08 pW.
     - blocks sign-off
     - The sleep-leakage row binds at ss_100C_1v60 only, with its reason. Its max lies
       between the built and the shorted figure. The lvs entry catches the short at every
       corner. (Section 6; the corners were changed by J7.)
     - The lvs entry: fault ``short_footer_lvs`` fails ``lvs:prstk_aoi21_1``. J3 replaced
       the single sleep-leakage row by one at each corner, each with its own fault entry.
   * - L3
     - A ratio against the kit's Liberty compares two model versions, not two designs.
     - For a21oi_1, cell_leakage_power is 2055 pW at ss in the Liberty, against 3.45 pW by
       ngspice (gmin 1e-15) at ss 100 C.
     - wrong figure
     - Every kit figure comes from ngspice on the kit cell's ``signoff extract`` netlist,
       with the same deck, corner and gmin. The Liberty is printed as context only.
       (Section 6.)
     - The standby bench names sky130_fd_sc_hd__a21oi_1 beside the cell, so signoff extracts
       both in one run and simulates both in one deck a corner. The kit's Liberty figure at
       000 and its cell_leakage_power are printed as context. ratio_kit_same is met (0.828
       at tt, 0.941 at ss). ratio_kit_mean misses at ss (1.083): ``prstk:spec:aoi21_1_ratio_kit_mean``.
       The stretch row ratio_kit_least misses at ss (1.889).
   * - L4
     - A cell's standby vector may be unreachable in the block, so outputs float into hd
       gates.
     - In arb8 (a chain of prstk_pri2_1 with BLKI tied 0), every stage can hold only
       (0, 0). A cell held off its vector floats its output while asleep.
     - blocks sign-off
     - prstk-ivc searches the block's inputs for the least total leakage with no floating
       output, and fails naming the cells in conflict (since S2: each cell with a sleep
       device holds its own vector exactly). An asleep gate-level run fails on any X or Z
       net. (Sections 5, 7.)
     - prstk-ivc and its tests in tools/tests/test_ivc.cpp: the least vector in both orders of
       the figures, a block with no valid vector, 25 inputs refused. The asleep gate-level run
       (block/central/asleep.py) and its check's test ``block: the asleep check passes a clean
       run and an x at SLEEP's fall, ...``. On block/central (``make block``), prstk-ivc finds
       the one valid vector, A = 0, CI = 0, REQ = 00000001, and the asleep run at it passes
       with no signal x or z (block/central/README.md, section "The standby vector"). The chain
       case: ``prstk-plan:review:R2-1``.
   * - L5
     - The cells' own site gets no hd neighbours in the abutment check and no tap in the
       cell DRC.
     - For SITE prstk_dbl, the check adds kit neighbours only for unithd or CoreSite, and
       it has no default tap.
     - wrong figure
     - ``library.abuts`` names hd cells, and ``library.tap`` names
       sky130_fd_sc_hd__tapvpwrvgnd_1. One prstk cell is tried on an odd row pair in the
       block flow. (Sections 6, 7.)
     - ``library.tap`` and ``library.abuts`` in ``signoff/prstk.toml``. The sign-off's
       ``drc`` check (the cell between sky130_fd_sc_hd__tapvpwrvgnd_1 taps) and
       ``abutment`` check (hd neighbours) on prstk_aoi21_1. The odd row pair: the run on
       block/central in `The odd row pair in OpenROAD`_, which ``make block`` repeats.
   * - B2
     - Characterisation alone took about 55 of the 60 minutes on 2 cores.
     - 74 arcs a corner x 49 points x two corners: 2,188 device-arcs a corner at 0.028 s a
       device-transient, about 110 core-minutes.
     - cost or budget
     - 5 x 5 grids, with points added only where the bend check asks. Side states at one
       point, one deck per arc, and stage times printed against a 2-core table.
       (Sections 5, 8.)
     - ``.ci/run`` prints the minutes of each built stage against the budget table of the
       architecture, section 8, and flags a stage over its 2-core figure. ``make test`` runs
       the stage "characterisation" (``make char``): one deck an arc, 5 x 5 grids at the
       kit's indices, side states searched at the middle of the grid.
   * - B4
     - A fault in the Liberty writer re-ran the whole characterisation in the fault's copy.
     - A ``when`` patch forces ``prstk-char`` to measure 10 cells at 2 corners again, about
       110 core-minutes more.
     - cost or budget
     - ``measure`` writes JSON, and ``liberty`` only formats it. Each fault's ``build`` is
       limited to its own cell and stage, and ``fails`` is narrowed to CHECK:ITEM.
       (Sections 5, 6.)
     - The two fault entries, ``short_footer_lvs`` and ``swap_a1_b1``, each rebuild only the
       tools and prstk_aoi21_1's layout, and each expects only ``lvs:prstk_aoi21_1`` to fail.
       ``prstk-char measure`` writes build/char/CORNER/CELL.json, and ``prstk-char liberty``
       only formats it. The fault ``wrong_when`` patches the Liberty writer alone, reruns
       ``prstk-char liberty`` on the JSON in the copy, and fails ``arcs:prstk_aoi21_1``.
   * - S1 (R2-1)
     - A chain of prstk_pri2_1 may have no standby state, because each cell's vector is
       chosen on its own.
     - Two prstk_pri2_1 at REQ=1 BLKI=0, the first with BLKI tied 0, asleep: some output is
       undriven in each of the four request patterns (dV/dI 9.4e11 to 1.0e12 ohm;
       schematic, tt). See `S1 (R2-1): a prstk_pri2_1 chain and its standby vector`_.
     - blocks sign-off
     - A chained cell takes its vector from those that a chain of itself can hold. Forcing
       gates are a last resort (J6). (Section 3.)
     - The case: the deck ``studies/review/case1_pri2_chain.sp`` and its result
       ``studies/review/case1_pri2_chain.txt`` (not run by CI). The chain rule in the sweep
       and its test with a holdable and an unholdable vector (tools/tests/test_sweep.cpp).
       The sweep chose 01 for prstk_pri2_1, and arb8 feeds its first BLKI from REQ[0], so
       every prstk_pri2_1 holds 01 with no forcing gate (block/central/README.md). The
       forcing gates themselves: ``prstk-plan:review:R2-1``.
   * - S2 (R2-2)
     - prstk-ivc accepted block vectors at which the Verilog model drives X.
     - prstk_aoi21_1 held at 010 asleep: Y is driven to 1, so the old rule accepts the
       vector, but the model gives X. See `S2 (R2-2): prstk-ivc against the Verilog model`_.
     - blocks sign-off
     - A block vector is valid only when every prstk cell with a sleep device holds its own
       vector exactly. (Sections 3, 5.)
     - prstk-ivc (tools/ivc) accepts a block vector only where every prstk cell with a sleep
       device holds its own vector. The test ``ivc: prstk_aoi21_1 held at 010 asleep is
       refused, and at 000 accepted``. The asleep run of block/central in Icarus
       (block/central/asleep.py) passes at prstk-ivc's vector.
   * - J1
     - At ss_100C_1v60 the landed cell leaks more than the kit cell. The cause is junction
       leakage of diffusion that rests reverse-biased, which schematic netlists do not
       carry.
     - prstk_aoi21_1 as landed (5 sites), extracted, asleep at 000: 10.23 pW, against the
       kit's 7.41 pW at 000 and 6.46 pW on average (ratios 1.38 and 1.58). The footer's inner
       node sits 20 mV above VGND, so there is no stack effect. tt passes (0.185 pW).
     - blocks sign-off
     - After width, the placer minimises the reverse-biased junction current. Every leakage
       choice runs on netlists with diffusion geometry. (Sections 1, 3, 4, 5.)
     - prstk-place's junction objective (first after width, from the coefficients of
       ``tech/sky130.toml``) and its test ``junction objective: the reverse-biased net gets
       the shared region, in both orders``. The junction study (studies/junction) on the built
       cell: 6.972 pW at ss against the kit's 7.406 pW at 000 and 6.439 pW mean. Still missed:
       ``prstk:spec:aoi21_1_ratio_kit_mean``.
   * - J2
     - The first repair's figures could not be drawn, and the single-footer cell that can be
       drawn still misses the kit's average at ss.
     - The inner node of one footer joins three device ends, so it is contacted twice:
       7.22 pW, 1.12 times the kit's average.
     - blocks sign-off
     - Split the footer by branch, 2 x 0.42 um, with each inner node uncontacted: 5.87 pW
       (0.91 of the average, 0.79 of the kit at 000) and 0.173 pW at tt. prstk-stack makes
       this change to the schematic. (Section 1.)
     - prstk_aoi21_1 has the split footer, W 0.65 um a branch (W 0.42 um footers cannot share
       diffusion with the W 0.65 um AOI21 nfets at the generator's gate pitch). Its figure:
       the junction study, 6.972 pW at ss (1.08 of the kit's mean), with its three attempts in
       ``prstk:spec:aoi21_1_ratio_kit_mean``. prstk-stack generates it; its test
       ``stack: the AOI21 core gives each of its four schematics`` holds each variant to a
       schematic written by hand.
   * - J3
     - A check of the placer's geometry netlist by area alone cannot see perimeter, which
       moves leakage as much as area does.
     - The same areas with other perimeter conventions: 5.89 pW (-42%) and 12.20 pW (+19%),
       against 10.23 pW.
     - wrong figure
     - Use Magic's convention. On every build, per net, area and perimeter less gate widths
       must lie within 5% of ``signoff extract``. pd or ps below W is an error.
       (Section 5.)
     - prstk-place writes build/place/CELL.spice in Magic's convention, and prstk-geomcheck
       holds it within 5% of ``signoff extract`` per net on every build (``make all``;
       prstk_aoi21_1 agrees exactly). The tests ``geometry check: a perimeter 6% off or an
       area 6% off fails, 4% passes`` and ``geometry: the placed netlist of prstk_aoi21_1's
       placement has Magic's shares``.
   * - J4
     - The junction figures of the change were averages over shapes, and "p about twice n"
       had the wrong form.
     - p-diffusion leaks by its side edge only. Halving the driver's p area moves
       10.234 pW to 10.229 pW; halving its side edge gives 8.91 pW.
     - wrong figure
     - Three coefficients at ss: n 3.0 pA/um2 of area and 0.65 pA/um of edge, p 1.1 pA/um
       of edge. The objective is in pA. (Sections 1, 5; section 5 still reads "p-diffusion
       weighted about twice n-diffusion".)
     - The three coefficients stand in ``tech/sky130.toml`` ([junction]), with p-diffusion
       area at zero, and prstk-place's objective is in fA. The test ``a missing rule in the
       rule file is an error`` refuses a missing coefficient.
   * - J5
     - The confirmation on the extracted netlist, as first written, fails every build.
     - Asleep, the least vector over all vectors is 111, where Y floats; awake it is 001.
       Among footer vectors, 000 leads 010 by only 3.9%, inside the agreement bound.
     - blocks sign-off
     - Two fixed passes: rank without geometry, place the leading variant, rank again.
       Confirm only within the built variant, and treat differences inside 15% as ties.
       (Section 3.)
     - prstk-char sweep ranks on prstk-stack's schematics, places the leading variant,
       ranks again, and confirms on the extracted netlist within 15%; for prstk_aoi21_1 the
       placed and extracted figures at 000 agree to four digits at ss (studies/vectors). The
       hand check against a direct .op: the test ``ngspice: the sweep's least against a direct
       .op at that vector`` in tools/tests/test_sweep.cpp.
   * - J6
     - Forcing gates cost more than the cells they protect.
     - arb8 at REQ=1 BLKI=0 needs 7 gates. A forced sky130_fd_sc_hd__nor2b_1 leaks 4.25 pW
       at tt, so about 30 pW in all against 1.6 pW for eight cells, and adds about 160 ps a
       hop at ss.
     - cost or budget
     - Chain-holdable vectors come first. prstk-ivc runs on the Yosys netlist before the
       flow. Gates go only where no valid vector exists, and their cost is counted.
       (Section 3.)
     - The chain-holdable vector: prstk-char sweep keeps a chained cell's vector to those a
       chain of itself holds (tests ``chain: ...`` in tools/tests/test_sweep.cpp). block/central
       needs no forcing gate: its chains of prstk_ha_1 and prstk_pri2_1 hold 00 and 01. The
       forcing gates: ``prstk-plan:review:R2-1``.
   * - J7
     - L2's reason for a sleep-leakage row at ss only no longer holds after extraction.
     - On the landed cell, the footer short moves tt from 0.185 pW to 0.385 pW and ss from
       10.23 pW to 12.42 pW.
     - wrong figure
     - The row binds at both corners where the window allows. With a split footer, the short
       goes in B1's branch (5.87 pW to 9.60 pW at ss). (Section 6.)
     - The lvs entry ``short_footer_lvs`` shorts the footer of B1's branch (net sleep_nb
       drawn on VGND) and fails ``lvs:prstk_aoi21_1``. The sleep-leakage rows leak_sleep_tt
       (max 0.27 pW) and leak_sleep_ss (max 8.4 pW) bind at both corners. The standby bench
       measures 0.1887 and 6.972 pW built, 0.3758 and 10.08 pW with the short. The faults
       ``short_footer_leak_tt`` and ``short_footer_leak_ss`` each fail their row.
   * - P1
     - The block router cannot reach the cell's inputs.
     - OpenROAD 26Q2, four prstk_aoi21_1 among hd cells on hybrid rows: DRT-0073 "No access
       point" for A1, A2, B1 and SLEEP, in R0 and MX. The cell's met1 runs over its li1 pins
       (A1 at y 4.115 to 4.445 um, under met1 at 4.35 to 4.49 um).
     - blocks sign-off
     - Wiring on li1 where it can, and met1 off every signal pin. Two access points per pin
       on the met1 grid. A pin-access run of every cell in R0 and MX in CI.
       (Sections 5, 7.)
     - prstk-place keeps two access points a signal pin clear of other nets' met1 and counts
       them in its report; the test ``pin access: met1 of another net over a pin's points
       leaves it short``. The pin-access run (block/pinaccess, ``make pinaccess`` in CI):
       prstk_aoi21_1 routes in R0 and MX with no violation, and the tests ``pinaccess: the
       check passes a clean log and fails each broken one`` and ``pinaccess: prstk_aoi21_1
       routes, and met1 over an input fails the run``. block/central routes with no violation
       and no unrouted net (``make block``).
   * - P2
     - The placer does not finish the larger central cells.
     - Time to the first offer is 1.4, 6.1, 88 and 466 s for 8, 10, 14 and 17 devices. The
       14- and 17-device cells were stopped at 20 minutes. A half adder of 22 or 24 devices
       has no placement within the fixed 8 gate columns a row.
     - blocks sign-off
     - Refusals go back to z3 as constraints on their cause, and the model carries track
       capacity. The width grows with the cell, from a counted lower bound. A committed
       placement benchmark. (Section 5.)
     - The placement benchmark (studies/placement/benchmark.md, ``make bench-place``):
       NAND2, majority gate, priority cell and half adder each route within their rlimit, in
       0 to 35 s on one core. The tests ``a refusal's cause forbids its placement and not its
       mirror image, in both orders``, ``a router refusal's cause holds the fingers and licons
       around its nets only, in both orders``, ``the rlimit bounds the whole run, and a run
       that it cuts short is an error`` and ``a cell that routes at no width up to the limit is an
       error, not a layout``. The library cells themselves:
       ``prstk-plan:cell:prstk_maj3b_1``, ``prstk-plan:cell:prstk_ha_1`` and
       ``prstk-plan:cell:prstk_pri2_1``.
   * - P3
     - pdngen puts the followpin rails of hybrid rows on the wrong net, and says nothing.
     - 3 of 11 met1 rails are on VPWR where VGND belongs. Detailed routing is clean, and
       check_power_grid names only taps.
     - blocks sign-off
     - Remove the prstk_dbl rows around pdngen and create them again. The sign-off's routed
       LVS judges the rails. (Section 7.)
     - block/central/flow.tcl takes the prstk_dbl rows out around pdngen and makes them again.
       block/central passes the sign-off's routed check: LVS of the merged GDS matches 378
       devices, and Magic and KLayout DRC find no violation.
   * - ha_1 SUM
     - prstk_ha_1's SUM stage took COUT as an input.
     - COUT on one B pin: A to SUM fall 30% over its table.
     - wrong figure
     - SUM inverts an XNOR of n1, A and B.
     - Rows ``ha_1_sum_cout_pin``, ``ha_1_sum_cout_max``.
   * - side states
     - Each table took the side state slowest in delay mid-grid.
     - prstk_ha_1 A to SUM fall, 1.5 ns: 24% over its table.
     - wrong figure
     - Each entry the slowest side state, delay and transition apart.
     - Row ``side_states``.

The ctest tests that exist hold the architecture, not a finding. The CDL reader's
``W 0.41 um is refused, naming the device`` and prstk-place's
``prstk-place: a device of W 0.41 um fails`` hold the 0.42 um floor of section 1. The
placer's width, seed and rlimit tests hold section 5.


S1 (R2-1): a prstk_pri2_1 chain and its standby vector
======================================================

Case
----

The first plan's sweep chose each cell's vector on its own. Suppose prstk_pri2_1
(GNT = REQ & !BLKI, BLKO = REQ | BLKI) gets REQ=1 BLKI=0. Then both outputs rest at 1, and
both pull-downs are cut while asleep. In arb8 (a chain of prstk_pri2_1 whose first BLKI is
tied 0), no request pattern then drives every output.

Simulation
----------

The deck is ``studies/review/case1_pri2_chain.sp``, and its result is
``studies/review/case1_pri2_chain.txt``. CI does not run it.

- The circuit: two prstk_pri2_1 stages in a chain, with the first BLKI tied to VGND.
  Schematic level, ngspice 45, tt, 25 C, 1.80 V, gmin 1e-15.
- Each stage: RN = !REQ, GNT = !(RN | BLKI), OB = !(REQ | BLKI), BLKO = !OB. nfet_01v8
  W 0.65, pfet_01v8_hvt W 1.0, L 0.15.
- A sleep nfet_01v8 footer (W 0.65, gate SLEEP_B) sits at the rail end of GNT and of BLKO,
  the outputs that rest at 1. RN and OB rest at 0 and carry no sleep device in this deck.
- Awake (SLEEP_B = 1.8 V), all four patterns give the function.
- Asleep (SLEEP_B = 0), each pattern gets a .op, then ±1 pA and ±10 pA into each output in
  turn.

.. list-table:: Asleep, per request pattern
   :header-rows: 1

   * - REQ0 REQ1
     - undriven outputs (logic value)
     - .op voltage
   * - 1 0
     - gnt1 (0)
     - 0.394 V
   * - 0 0
     - gnt0, blko0, gnt1, blko1 (all 0)
     - 0.430, 0.433, 0.032, 0.433 V
   * - 1 1
     - gnt1 (0)
     - 0.395 V
   * - 0 1
     - gnt0, blko0 (0)
     - 0.430, 0.433 V

- Undriven outputs show dV/dI of 9.4e11 to 1.0e12 ohm. Going from -10 pA to +10 pA moves
  them from -0.16 V to +2.02 V, past both rails.
- Driven outputs show dV/dI of 4.2e3 to 1.1e4 ohm. ±10 pA moves them by about 0.1 uV,
  below the printed precision.
- At 01, gnt1 reads 1.8 V only because the undriven blko0 settles at 0.43 V.

Reasoning, not simulated:

- Any arb8 pattern puts its first two cells at one of these four patterns; the rest of the
  chain only loads blko1 with gates. So every arb8 pattern leaves some output undriven.
- A first cell whose BLKI is tied 0 cannot hold a vector with BLKI=1. Only REQ=0 BLKI=0
  holds in every cell, with all requests at 0.

Not simulated: the vectors other than REQ=1 BLKI=0, the pfet headers that the technique
would put on RN and OB (they can only cut more nodes), extracted cells, and ss. prstk_pri2_1
is not built, so the sweep has not chosen its vector yet. The case holds for the vector it
assumes.

Rule
----

The architecture, section 3, handles this case first in the vector choice. A chained cell
takes its vector from those that a chain of itself can hold, so prstk_pri2_1 at REQ=0
BLKI=0 needs no forcing gate. The chaining check below is the last resort that the third
round keeps (J6). It runs after ``prstk-char sweep`` has written the vectors into
``recipe.toml``, and before prstk-stack and layout.

- For each block, the check reads the structural Verilog (Yosys JSON), with the ties and the
  nets between prstk cells as wired. It searches the block's primary inputs for an
  assignment under which every prstk cell with a sleep device holds its own standby vector
  exactly (the rule of S2).
- Where none exists, it names each cell input that a tie or another cell holds off the
  vector. Before each such input it puts an hd gate controlled by SLEEP, which passes the
  input while awake and forces the vector's value while asleep:
  sky130_fd_sc_hd__or2_1 with SLEEP to force a 1, and sky130_fd_sc_hd__and2b_1 with
  A_N = SLEEP to force a 0. A tie that must change while asleep becomes SLEEP or its
  inverse.
- The check then runs again and must find an assignment. An empty set is an error naming
  the cells.
- The forcing gates' leakage counts in the block's standby leakage, and their delay counts
  in its timing. The third round found them costly: arb8 at REQ=1 BLKI=0 needs seven, one
  on each BLKO to BLKI link; a forced sky130_fd_sc_hd__nor2b_1 leaks 4.25 pW at tt, and a
  gate adds about 160 ps a hop at ss (J6).
- The block is proved against ``block/ref`` with SLEEP = 0.

Tests
-----

- arb8 at REQ=0 BLKI=0 needs no gate.
- arb8 at REQ=1 BLKI=0 needs seven.
- A garbled recipe fails.

Status
------

The case holds at REQ=1 BLKI=0 (the deck above: schematic, tt, 25 C). The vector sweep chose
REQ=0 BLKI=1 for prstk_pri2_1, which a chain holds, since BLKO then rests at 1. arb8 makes bit 0
from an hd buffer and feeds REQ[0] to the first BLKI, so at REQ = 00000001 every prstk_pri2_1
holds its vector with no forcing gate, and prstk-ivc finds that vector. prstk-ivc fails a block
with no valid vector, naming the cells and the cell inputs to force, but adds no forcing gate.
The pending row is ``prstk-plan:review:R2-1``.


S2 (R2-2): prstk-ivc against the Verilog model
==============================================

Case
----

The first plan had prstk-ivc accept a block vector whenever no prstk output floats. The
Verilog model, however, drives X while asleep unless the inputs hold the standby vector
(the architecture, section 3). Take prstk_aoi21_1 with standby vector A1 A2 B1 = 000, held
at 010 while asleep. The pull-up conducts and Y is driven to 1, so prstk-ivc accepts the
vector. The model gives X, and the asleep gate-level run (the architecture, section 7)
fails.

Simulation
----------

None serves. The case is two written rules that disagree: one in a program (prstk-ivc) and
one in a Verilog model, and neither is built. A transistor run of prstk_aoi21_1 at 010
asleep would only show that Y is driven to 1, which both rules take as given. The
disagreement shows only in an asleep gate-level run of a block, and no block exists.
Nothing was simulated for this case.

Rule
----

This is the rule for prstk-ivc, that is, what counts as a valid standby state of the block.

- prstk-ivc accepts a block vector only when every prstk cell with a sleep device holds its
  own standby vector (from its ``recipe.toml``) exactly at its inputs. An output that happens
  to be driven off that vector does not make the vector valid.
- Cells without a sleep device (prstk_slpbuf_4) and hd cells may take any value.
- Among the accepted vectors, the one with the least total leakage wins. An empty set is an
  error naming the cells in conflict, and the chaining check of S1 then adds forcing gates.
- The architecture, sections 3 and 5, states this rule. The Liberty encoding
  ``legal = "!SLEEP | (standby vector)"`` (L1) says the same.

Tests
-----

- A block that holds prstk_aoi21_1 at 010 asleep is refused, and at 000 it is accepted.
- Unequal leakages are given in both orders.
- An empty set names the cells.

Status
------

prstk-ivc applies the rule, and its test holds prstk_aoi21_1 at 010 refused and at 000
accepted. The asleep run of block/central at prstk-ivc's vector passes.


The odd row pair in OpenROAD
============================

Design review L5 asks that one prstk cell be tried on an odd row pair, to see detailed
placement refuse it. block/central/flow.tcl does this when FLOW_ODD_PAIR names an instance. It
places the block as usual, then moves that instance to the first place on an odd row pair
where it overlaps no other cell, and runs ``check_placement -verbose``.

The run
-------

- OpenROAD 26Q2, flow.tcl with FLOW_ODD_PAIR=arb.any_nor, two threads, on cores 6 and 7:
  ``make block`` on the sources of commit d2d1686 (branch h-block2).
- The netlist is block/central itself, with every central cell as built on that commit.
- arb.any_nor is the prstk_aoi21_1 that makes ANY.

The result
----------

- The core: 39.10 x 43.52 um, eight row pairs, for 589.32 um2 of cells.
- Placed: arb.any_nor at (35.88, 13.60) um, on an even row pair. check_placement passed.
- Moved: to (1.38, 5.44) um, the lowest odd row pair, where no other cell lies.
- check_placement: ``[WARNING DPL-0004] Placed in rows check failed (1).`` naming arb.any_nor,
  then ``[ERROR DPL-0033] detailed placement checks failed.`` No other check failed.

``make block`` repeats the run into build/block/central/odd_pair/result.txt, and fails unless
DPL-0004 names arb.any_nor. An earlier run of the same flow on a stand-in of block/central,
with sky130_fd_sc_hd__ha_1 in place of prstk_ha_1 and prstk_pri2_1, gave the same refusal.
