# Datasheets of the prstk cells

Each CELL.md in this folder is one page about one cell, for you as a block designer. CELL.svg is the plot that the page shows. Both are copies of build/datasheets/ as `prstk-char datasheet` wrote them. Their first lines name the command, so run it again rather than editing them.

## How to make them

You need the library built and characterised (`make` and `make char`), the sizing study's points in studies/sizing/points.csv, and `signoff`. From the repository root, run these commands.

    make standby
    make datasheet

`make standby` runs the standby bench of each cell with `signoff sim signoff/prstk.toml standby_aoi21_1` (standby_aoi21t_1, standby_maj3b_1, standby_ha_1 and standby_pri2_1 for the others). The Makefile gives each cell's kit side, KIT_CELL, in the standby bench's argument form: one bare kit cell, or kit cells each with its pin map, such as `sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ,X=GNT`. `make datasheet` passes each of them as `--kit CELL=KIT` or `--kit CELL=KIT:PIN=NET,...`, one for each kit cell. A `--kit` without `CELL=` serves every cell that no other `--kit` names. `make datasheet` writes build/datasheets/CELL.md and CELL.svg for every cell, and the rail-end against output-end comparison, build/studies/rail_output/README.md. To take the bench's figures from a whole `signoff run signoff/prstk.toml` instead, run `prstk-char datasheet` with `--standby 'build/signoff/prstk/spec/{bench}'`. Copy the pages to this folder and the comparison to studies/rail_output/ when you mean to change the committed copies. `signoff run signoff/prstk.toml` then holds each copy equal to its build by the rebuilt check.

## What a page holds

| section | what it gives | where the figures come from |
|---|---|---|
| Function | each output awake and asleep, and the order in which a block puts the cell to sleep | the cell's recipe.toml, [function] and [standby], and for a cell of several stages the switches of build/cdl/CELL.cdl |
| Pins | each pin's direction, use and layers, and its capacitance at each corner | the cell's LEF in build/lef, and the JSON of `prstk-char measure` |
| Size | width, height, sites and area beside the kit cell, or beside each kit cell of the kit side and their sum | the cell's LEF, the kit's LEF and its technology LEF |
| Standby leakage | the cell asleep and awake at its standby vector, the kit side at the same vector, its mean and least over its vectors, every ratio | the standby bench's command.log in signoff's run folder of each corner |
| Vectors | for a cell of one stage the vectors that rest its output at 0, and for a cell of several stages every vector with its sleep devices and whether a chain can hold it | the vector sweep's studies/vectors/CELL.csv |
| Timing and energy | each arc's delay, output transition and supply energy at one point, a table for each output, with the kit cell that stands for that output | build/char/CORNER/CELL.json, and the kit cells' decks of this command |
| Leakage x delay | the leakage asleep times the slowest awake delay over every output, against the kit side | the two sections above |
| Rail end against output end | the cell beside its counterpart with the sleep devices at the other end of the stack, or a sentence that the library has none | the same runs of both cells |
| Sleep W against gate size | the sizing study's optimal sleep W at each gate size, at the rail end and at the output end | studies/sizing/points.csv |

Under each table the page names the file or run folder that holds its figures and the command that made it. A command is given without its worker count (`--jobs`), which changes no figure.

## Reading the figures

### Standby leakage

A figure is the power that VPWR and VPB deliver, in pW. Asleep is SLEEP at VDD with the inputs at the standby vector, and awake is SLEEP at 0 V at the same vector. A ratio under 1 means that the cell asleep leaks less than what it is set against. `signoff` judges the ratios by the rows of signoff/prstk.limits.toml, and a row that misses stands in signoff/pending. The two rows marked context come from the kit's Liberty, whose leakage was made with another model version (design review table, row L3), so no ratio uses them.

### Timing and energy

Every figure is at one point, an input transition of 0.1224745 ns and a load of 0.0060897 pF. These are the middle entries of the delay tables of sky130_fd_sc_hd__a21oi_1 in the kit's Liberty at tt_025C_1v80, whose grid `prstk-char measure` takes for every cell, and the same entries of the cell's own tables at both corners, whichever kit cell the page sets beside. A delay runs from the input's 50% to the output's 50%, and a transition from 20% to 80%. Where several side states make an arc, each delay and each transition is the slowest of them, taken apart, and the other pins column gives the levels of the side state slowest in delay, whose energy the tables carry. A wake-up arc starts asleep, with the other pins long at the levels of its side state and the floating output at its rest level. An input that moves shortly before SLEEP falls pushes that output past the rail, and the arc is then slower than its table.

The energy is what the supplies deliver over the edge, less their standing current, with the load's share included. A rising output draws the load's charge from VPWR. A falling one draws almost nothing, since the load discharges into VGND, and its figure can be slightly negative.

The kit delay column comes from the kit cell's extracted netlist, build/extracted/KIT.spice, driven by the same transient deck, thresholds, window and corner header that `prstk-char measure` uses for the prstk cells. Each arc starts from the same pin levels less SLEEP and moves the same input. The kit cell's output and function come from the kit's Liberty, so a kit cell of the other sense, sky130_fd_sc_hd__maj3_1 beside prstk_maj3b_1, takes the other output edge. Against the kit is the cell's delay over the kit cell's. The kit's Liberty delays are not set beside these, because they come from another model version.

### Leakage x delay

The product of the leakage asleep and the slowest awake delay at the point, in pW x ps, is the figure that the sizing study minimises. The slowest arc is taken over every output. The kit side's product takes its leakage at the cell's standby vector and its own slowest arc.

### Cells of several outputs

Each output has its own arc tables. The output that an arc measures carries the point's load, and each other output carries the load that `prstk-char measure` gives them, other_outputs_load_pf of the JSON. A bare kit cell of several outputs, sky130_fd_sc_hd__ha_1 beside prstk_ha_1, sets each of its outputs beside the cell's output of the same name. A kit side of mapped kit cells, sky130_fd_sc_hd__and2b_1 for GNT beside sky130_fd_sc_hd__or2_1 for BLKO of prstk_pri2_1, sets each output beside the kit cell whose output the map puts on it. That kit cell takes the cell's start levels through its map, and the input that the arc moves drives the kit pins mapped onto it. Such a kit side is no one counterpart of the cell, so its ratios are marked context, and its size and leakage are the sums over its kit cells.

A cell of several stages has a sleep nfet under each stage that rests at 1 and a sleep pfet over each stage that rests at 0. Asleep off its standby vector a stage can float and leave a gate inside the cell floating. The function table gives each such vector's levels and the gates that float there, and `prstk-char measure` takes no wake-up arc and no leakage asleep there. The sizing study has points for one stage with nfet sleep devices only, so the page of such a cell says that it has no sizing point and sets its sleep nfet W beside the study's optima for reference.

### Rail end against output end

The lower column names the cell of the lower figure, or says alike where the two lie within 1% of the lower one. The rail-end against output-end comparison in studies/rail_output gives every arc at both corners and a paragraph on what the figures show.

### Sleep W against gate size

The plot has one panel a corner. Each mark is the optimal W of the sleep devices at one gate size, circles at the rail end and squares at the output end. The open diamond is the cell as built. The optimum is the narrowest W whose leakage x slowest awake delay lies within 1% of the least, and each table entry gives that W in um with its product in pW x ps. The page reads the study's points of the cell's own configuration, split or single. The study places one core, prstk_aoi21_1's unless its command names another. A page of a cell of another function says so, and sets the cell's W beside that core's optima.

## What fails a run

`make datasheet` stops with a plain message when a bench's run folder is missing or older than the cell's GDS. `prstk-char datasheet` writes nothing and exits with status 1 when any of these holds.

- A file that it reads is missing: the sizing study's points, a JSON of `prstk-char measure`, a command.log, a LEF, the kit's Liberty or LEF, or the kit cell's extracted netlist.
- A JSON lacks a field, holds a value of the wrong kind, or has no index entry within 0.1% of the point.
- A command.log holds a line that is neither the bench's own nor "name = number", a figure twice or garbled, or lacks one. It names another cell, kit cell, corner or vector than the page needs.
- The points file lacks a column, holds a garbled value or a W twice in one group, or lacks a gate size, place or corner that the page shows.
- The kit's Liberty has delay tables of differing or even indices, or other thresholds than 50% and 20% to 80%.
- A JSON lists an output twice, lacks an output of the recipe, has an arc of an output that it does not list, or an output without an awake arc.
- A cell has two counterparts of its function at the other end, or no `--kit` gives it a kit side.
- A bare kit cell's inputs are not the cell's, it stands beside another kit cell, or it lacks an output of the cell's name where the cell has several.
- A mapped kit cell's map lacks an entry for one of its pins, maps a pin onto a pin that the cell lacks, or puts two kit outputs on one output. An output of the cell has no kit output, or its kit output's function under the map differs from its own. The bench's command.log does not take the same kit cells, or the same kit output for each output.
- An arc does not move the kit output that stands for its output.
- ngspice fails on the kit cell's decks, or a meas line is missing or garbled.

## Tests

ctest runs the Catch2 tests tagged [datasheet] in tools/tests/test_datasheet.cpp on the cases in tests/cases/datasheet. Each reader fails on a missing file, a missing field and a garbled value. The cases ha.json and pri2.json are cells of two outputs: the tests check that each output's arcs reach the page's kit arcs on the kit output of the same name or through the map, that a missing map entry, a pin off the cell, an output taken twice or left out and another function fail, and that an output missing from the JSON fails. The slowest arc is tried across two outputs with unequal delays in both orders. The slowest arc, the sizing optimum, the comparison, each cell's kit cell and its counterpart are each tried with values in both orders, and the optimum with a product just inside and just past 1%. The plot and the table are checked on a points file written for the tests.

A hand check runs the kit cell's decks at tt_025C_1v80 on its extracted netlist and sets each delay beside the kit's Liberty at the point, within 30%. The Liberty comes from another model version and does not state B1's side pins, so the two are not held closer. At this point the Liberty's rise is about twice its fall or more (195 against 98 ps for A1 to Y), so a swapped edge or a factor of 2 lies outside the band. A second hand check runs sky130_fd_sc_hd__and2b_1 through prstk_pri2_1's map on the two GNT arcs of pri2.json and holds each delay to the Liberty within 30%.
