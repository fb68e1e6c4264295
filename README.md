# prstk

Double-height SKY130 (sky130A) standard cells whose stack carries a leakage-control sleep
transistor, for sky130_fd_sc_hd blocks that idle most of the time. What the library is and
what it is held to: the specification; how it is built: the architecture.

## Cells

| cell | function | sleep devices | standby vector | sites | area, um2 |
|---|---|---|---|---|---|
| prstk_aoi21_1 | Y = !((A1 & A2) \| B1) | nfet_01v8 W 0.65 um, one a branch, at the rail end | A1 A2 B1 = 000 | 8 | 20.02 |
| prstk_aoi21t_1 | Y = !((A1 & A2) \| B1) | nfet_01v8 W 0.42 um, one between Y and the pull-down | A1 A2 B1 = 000 | 7 | 17.52 |
| prstk_maj3b_1 | Y = !((A & B) \| (A & C) \| (B & C)) | nfet_01v8 W 0.42 um, one between Y and the pull-down | A B C = 000 | 10 | 25.02 |
| prstk_ha_1 | COUT = A & B, SUM = A ^ B | at the rail end, nfet_01v8 W 0.65 um under n1 and n2, pfet_01v8_hvt W 1 um over COUT and SUM | A B = 00 | 12 | 30.03 |
| prstk_pri2_1 | GNT = REQ & !BLKI, BLKO = REQ \| BLKI | at the rail end, nfet_01v8 W 0.65 um under rn and BLKO, pfet_01v8_hvt W 1 um over GNT and ob | REQ BLKI = 01 | 14 | 35.03 |

Each cell has the kit's pins and an active-high SLEEP pin. Asleep, the inputs must hold the
standby vector. The cells that the specification names and that are not built yet stand in
signoff/pending.

## Set-up on a fresh machine

    make         # builds the library: every cell's views under build/
    make test    # ctest (the project's own tests), the build, the characterisation
                 # (make char), the standby runs and the datasheets (make standby datasheet),
                 # the pin-access run, then `signoff run signoff/prstk.toml`

`.ci/run` does both after installing what they use (Debian packages and the project venv,
.venv, with the pinned z3-solver wheel from requirements.txt).

## Tools the project needs

- `signoff`, the installed sign-off command. It judges build/ against signoff/prstk.toml.
  Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
  stands in signoff/pending; it is not a sign-off.
- Magic 8.3 with the sky130A tech, ngspice 45, and the sky130A kit under $PDK_ROOT.
- OpenROAD 26Q2 (`openroad`) and python3, for the pin-access run.
- cmake, g++ (C++17), Catch2 3, toml++, nlohmann-json, fmt and CLI11 (Debian packages);
  libz3 and its headers come from the z3-solver wheel in .venv only: a missing libz3 fails
  the build.

## Data flow (built so far)

    cells/CELL/core.cdl     the gate without sleep devices, written by hand
    cells/CELL/recipe.toml  function, stage outputs, sleep plan, standby vector, least width
      | prstk-stack       the sleep devices and the SLEEP_B driver for the standby vector
      |                   -> build/cdl/CELL.cdl, the LVS schematic
      | prstk-place       z3 placement (folding, row, order, flip, diffusion sharing, poly
      |                   licons): least width in sites first, then the junction current of
      |                   the diffusion that rests reverse-biased at the standby vector; a
      |                   negotiated router on li1 and met1 that keeps two access points a pin
      |                   -> build/mag/CELL.mag, build/studies/placement/CELL.txt
      | tech/mag2gds.tcl  Magic -> build/gds/CELL.gds
      | tech/lef.tcl      Magic -> build/lef/CELL.lef
      | signoff extract   -> build/extracted/CELL.spice, the netlist that is characterised
      | prstk-char measure  -> build/char/CORNER/CELL.json
      | prstk-char liberty  -> build/lib/prstk_CORNER.lib, build/verilog/CELL.v
      | prstk-char datasheet  the JSON, the standby bench's runs of signoff sim and the sizing
      |                   study's points -> build/datasheets/CELL.md and CELL.svg,
      |                   build/studies/rail_output/README.md
      v
    signoff run signoff/prstk.toml

prstk-stack finds each stage of the core (a channel-connected group of devices and the one net
it drives) and the value its output rests at with the inputs at the standby vector. An output
that rests at 1 gets an nfet_01v8 sleep device in its pull-down, gated by SLEEP_B. One that
rests at 0 gets a pfet_01v8_hvt in its pull-up, gated by SLEEP. The recipe's [sleep] place puts
the device at the rail end or the output end of the stack, and [sleep] split gives each
parallel branch its own. A cell with an nfet sleep device also gets the SLEEP_B driver. Give
`--vector` to build the cell for another vector than the recipe's. The names read as follows.

| name | what it is |
|---|---|
| MNS, MPS | the nfet or pfet sleep device of a stage |
| MNSA, MNSB | one sleep device a branch, lettered after the branch's gate nets (A1 and A2 give A) |
| sleep_n, sleep_na | the net between the sleep device and the rest of the stack |
| MNS_Y, sleep_n_Y | in a cell of several stages, the stage output follows |
| MPSW, MPON, MPSW2, MNDRV, sb_mid | the SLEEP_B driver |

The recipe's [sleep] driver chooses the SLEEP_B driver's form. Every form pulls SLEEP_B down
through MNDRV, gated by SLEEP. [sleep] driver_w gives the W of MNDRV, and driver_pfet_w that of
the driver's pfets, which take driver_w when it is absent. A recipe that gives driver_pfet_w for
a cell without an nfet sleep device is refused.

| driver | pull-up of SLEEP_B |
|---|---|
| always_on (default) | MPSW from VPWR to sb_mid, gated by SLEEP, over MPON from sb_mid to SLEEP_B, gated by VGND |
| inverter | MPSW from VPWR to SLEEP_B, gated by SLEEP |
| two_switching | MPSW from VPWR to sb_mid over MPSW2 from sb_mid to SLEEP_B, both gated by SLEEP |

The driver bench in benches/driver simulates each form alone, asleep at tt.

prstk-stack refuses a core with a floating gate, a stage with no path to its rail, stages that
differ from the recipe's [stages] outputs, and a split where two branches share a device. The
message names the fault.

prstk-place folds a device into the least count of fingers that fit its row, or one more, each
at least 420 nm wide on Magic's 5 nm grid, and offers only a count whose fingers add up to the
device's W (2.0 um takes four fingers of 500 nm, never three of 665 nm). prstk-place tries
widths upward from a bound it counts before z3 starts, or from the recipe's [layout] min_sites
where that is larger. z3's seed is 0, or the recipe's [layout] seed, and `--seed` stands in place
of either. At each width it
first tries the cell's diffusion groups in their most even row assignments, then lets z3 choose
the rows. A placement that the router refuses goes back to z3 as the local configuration that
caused it. Every z3 call of a run draws on one rlimit (a count), of which one width may use a
share; a width that z3 does not decide within its share is skipped and named in the report.
The report gives the sites, the counted bound, the junction current, each pin's access points
and z3's counts. `make bench-place` runs the placement benchmark of tests/cases/place/bench_*.cdl,
whose report is studies/placement/benchmark.md.

Magic 8.3.629 warns "Mask-hint property number of values is not divisible by four" once for
every rectangle of a mask hint it reads from a .mag, the kit's own cells too, although it keeps
every value. The .mag files keep Magic's own form of the hints, so that a plain Magic load
paints them. tech/magic_load.tcl loads a copy without them and sets them itself, so the
project's Magic steps run without the warning.

`make study-junction` extracts prstk_aoi21_1 and sky130_fd_sc_hd__a21oi_1 with `signoff extract`
and runs `prstk-char junction` (tools/char), which sweeps both over their vectors at both corners
with ngspice into build/studies/junction/. Its report is studies/junction/README.md.

`make study-vectors` runs `prstk-char sweep` on every cell, which chooses the cell's standby
vector in two passes: prstk-stack's schematic of every vector, then the leading sleep variant
placed by prstk-place, confirmed on the built cell's extracted netlist, every vector at both
corners, with the kit counterpart beside. It fails when the recipe holds another vector. Its
guide and its last run are in studies/vectors.

`make study-sizing` runs `prstk-char size`, the sleep nfet's W against gate size. For each gate
size of prstk_aoi21_1's core (every W times the size) it writes a recipe a sleep W, at the rail
end and the output end, split and single, and has prstk-stack build and prstk-place place each
variant without routing, `JOBS` at a time. ngspice then simulates every placed netlist at
tt_025C_1v80, ss_100C_1v60 and ss_n40C_1v60: leakage asleep and awake at the standby vector,
every awake arc at the middle point of the kit cell's delay tables, the wake-up arc and SLEEP_B's
rise. The optimum of each group is the narrowest W within 1% of the least leakage x worst delay.
At the smallest gate it sweeps again between each optimum's neighbours and fails unless the
fine optimum lies within one coarse step. A sleep W that prstk-place cannot fold into fingers
that add up to it is refused before anything runs, and a point that does not place or simulate
fails the run.
It takes about an hour on 4 cores, so `make test` does not run it. The committed copy of
build/studies/sizing/ (points.csv, README.md and sizing.svg) is in studies/sizing, and `make
datasheet` reads its points.csv.

`prstk-char size` takes another cell with `--cell`. Its awake arcs come from the recipe's
functions: every input to every output it switches, each side state its own column of points.csv,
named as a1_fall or b1_01_rise (a_sum_0_rise where the cell has several outputs). Give the cell's
kit cells with `--kit`, named as in its KIT_ line of the Makefile without their pin maps, since
their delay tables give the point. `--splits single` sweeps only one sleep device a stage, for a
cell whose stack cannot be split. In a cell of several stages the pfet sleep devices keep the
recipe's pfet_w times the gate size, and only the nfet ones are swept. `make study-sizing-maj3b`
runs prstk_maj3b_1 at gate 1x in about a quarter of an hour on 2 cores, and its committed copy is
in studies/sizing/prstk_maj3b_1.

`make study-drivers` runs `prstk-char size --drivers`, which holds prstk_aoi21_1's sleep nfets as
the recipe gives them at gate 1x and sweeps the SLEEP_B driver instead: each form of [sleep]
driver at pfet W 0.42, 0.55, 0.84 and 1.0 um, with MNDRV at driver_w. It takes the same figures
at the same three corners and writes drivers.csv and drivers.md, whose tables give each point
and the form of least leakage asleep at each corner against the recipe's driver. The target runs
it twice, once placed from the narrowest width as the sizing study places, and once from the
recipe's 8 sites into min_sites_8/. Both committed copies are in studies/sizing.

`make char` characterises every cell at tt_025C_1v80 and ss_100C_1v60 on the netlist of
`signoff extract`. `prstk-char measure` runs one ngspice deck an arc in a pool of workers
(JOBS, one thread each), over a 5 x 5 grid of input slew and output load taken from the kit's
sky130_fd_sc_hd__a21oi_1 tables. Where several side states make an arc, it runs every one of them
over the whole grid, and each delay entry and each transition entry is the slowest of them, taken
apart, since a table without `when` stands for every side state. The energy tables are those of
the side state slowest in delay at the middle of the grid. A search deck runs every side state
again at that point, and the run fails unless the table's delay and transition there agree with
its slowest within 5% or 2 ps. It also measures each input's capacitance,
SLEEP's internal energy and the leakage of every state of the inputs and SLEEP, and writes
every figure with the deck that made it to build/char/CORNER/CELL.json. `prstk-char liberty`
only formats those files, so a change to the Liberty or Verilog writer rebuilds in seconds.
The Verilog model gives x asleep unless the inputs hold the standby vector. Each cell's
sign-off entry states the same protocol as `legal`, for the reason given in the design review
table, row L1.

The standby bench, benches/standby/standby.sh, runs inside `signoff run` once a cell and
corner. It simulates the cell asleep and awake at its standby vector and the kit counterpart
at every vector in one deck, on netlists from the same `signoff extract` run, and prints the
figures and ratios that the spec rows of signoff/prstk.limits.toml judge. Its guide is the
README in benches/standby.

The loaded-output bench, benches/loaded/loaded.sh, also runs inside `signoff run`. It times
SUM of prstk_ha_1 again with COUT loaded as a block loads it, on one B pin of the next bit and at
COUT's max_capacitance, and sets each arc against its table. Its guide is the README in
benches/loaded.

The side-state bench, benches/sides/sides.sh, also runs inside `signoff run`. It times the table
points listed in benches/sides/points.txt in every side state of their arcs, and sets the slowest
delay and the slowest transition against the tables. Its guide is the README in benches/sides.

`make standby` runs the standby bench of every cell with `signoff sim signoff/prstk.toml
standby_aoi21_1` (standby_aoi21t_1, standby_maj3b_1, standby_ha_1 and standby_pri2_1 for the
others), and `make datasheet`
then runs `prstk-char datasheet`.
It writes one page a cell, build/datasheets/CELL.md with its plot CELL.svg, and the comparison
of the rail-end and output-end cells, build/studies/rail_output/README.md. The program formats
figures that other runs made: the JSON of `prstk-char measure`, the bench's command.log in each
of signoff's run folders, and the sizing study's points in studies/sizing/points.csv. The one
simulation it runs is each cell's kit side (KIT_CELL in the Makefile, in the standby bench's
argument form) on its extracted netlists at one point, with the decks of `prstk-char measure`, so
that each arc has the figure of the kit cell that stands for its output beside it. The target
fails with a plain message when a bench's run folder is missing or older than the cell's GDS,
and the program fails naming any file that it lacks, the points file among them. Every figure
on a page names the file or run folder and the command that made it. The guide to reading a
page is the README in doc/datasheets.

`make pinaccess` routes every cell with OpenROAD in R0 and in MX, among sky130_fd_sc_hd cells
on hybrid rows, one run folder each under build/block/pinaccess/. A run fails on a pin that
the router cannot reach and on any violation left. The guide to the run, what fails it and
its tests is the README in block/pinaccess.

Committed copies of build outputs: cells/CELL/CELL.cdl, layout/CELL.mag, lef/CELL.lef,
lib/prstk_CORNER.lib, verilog/CELL.v, doc/datasheets/CELL.md and CELL.svg, and
studies/rail_output/README.md;
signoff's rebuilt check holds them equal to build/. lef/prstk_site.lef (SITE prstk_dbl,
0.46 x 5.44 um) and tech/sky130.toml (the generator's rule numbers, each with its rule name in
the kit's design rule manual) are written directly, not generated.

What is not built yet, and every unmet figure, stands in signoff/pending.
doc/design_review.rst is the design review table: a row for each finding of the design
review, with the test, check or run that covers it, or the pending row that says it is not
covered yet.

## Using the cells in a block

### The standby protocol

A prstk cell sleeps only at its standby vector. Asleep anywhere else, an output whose stack is
cut floats, and the Verilog model gives x. A block therefore sleeps and wakes in this order.

1. Set the block's inputs to its standby vector, and let them settle.
2. Raise SLEEP.
3. To wake, lower SLEEP first, and let the wake-up arc settle.
4. Release the inputs.

The block's standby vector is the one at which every prstk cell with a sleep device holds its
own vector exactly. A cell whose output happens to be driven off that vector does not count.
hd cells and cells without a sleep device take any value. `prstk-ivc vector` finds the vector
of least standby leakage on the block's Yosys netlist, before place and route.

    build/tools/prstk-ivc vector --netlist build/block/central/central.json --recipes cells \
      --tables build/char --tables build/char/kit \
      --liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
      --report build/block/central/vector.json

It tries every vector of the block's primary inputs and refuses a block of more than 24. The
block's SLEEP pin is held high. Each cell's leakage comes from its table in the first folder
that holds it. A prstk cell's table is the one `prstk-char measure` writes, and an hd cell's is
the one `prstk-ivc leakage` writes by ngspice on its `signoff extract` netlist. The least sum
of the tt_025C_1v80 and ss_100C_1v60 figures wins, and sums within 1% are ties, decided as for a
cell's vector. With `--at BITS` it judges one vector instead. Where no vector is valid, it fails
and names the cells off their vectors and each cell input that a SLEEP-controlled forcing gate
would have to set.

Fan SLEEP out through hd buffers. Feed a chained cell from its own kind, COUT of prstk_ha_1 to B
of the next bit and BLKO of prstk_pri2_1 to BLKI of the next, so that the chain holds the
vector of each cell. The first cell of a chain needs its chained input at its vector's value
too. prstk_ha_1's vector is A B = 00, so a tie low on the first B serves. prstk_pri2_1's vector is
REQ BLKI = 01, so a tie low on the first BLKI leaves no valid vector. Feed it from a signal
that can rest at 1 instead. block/central makes GNT[0] from an hd buffer and feeds REQ[0] to
BLKI of bit 1, so its vector has REQ[0] = 1.

### Rows and power in OpenROAD

A prstk cell stands on two unithd rows. Make the rows with the cells' own site as an extra site.

    initialize_floorplan -site unithd -additional_sites prstk_dbl ...

Each prstk_dbl row starts on an even unithd row, with VGND below and VPWR in the middle, as
the cells need. Leave out `-row_parity`, which drops or misplaces a prstk_dbl row.

pdngen has a trap here. It lays the followpin rails of a prstk_dbl row as if the row were a
single one, and puts some met1 rails on the wrong net. Neither detailed routing nor
check_power_grid reports it. Take the prstk_dbl rows out before pdngen and make them again
after it, before placement.

    foreach row [$block getRows] {
      if {[[$row getSite] getName] ne "prstk_dbl"} continue
      lappend saved [list [$row getName] [$row getSite] [$row getOrigin] [$row getOrient] \
                       [$row getDirection] [$row getSiteCount] [$row getSpacing]]
      odb::dbRow_destroy $row
    }
    pdngen
    foreach entry $saved {
      lassign $entry name site origin orient direction count spacing
      odb::dbRow_create $block $name $site [lindex $origin 0] [lindex $origin 1] $orient $direction $count $spacing
    }

Tap the rows with sky130_fd_sc_hd__tapvpwrvgnd_1, since the cells have no taps. Detailed
placement keeps prstk cells on even row pairs, and check_placement reports DPL-0004 for one
moved to an odd pair. `signoff`'s routed check, LVS of the merged GDS, judges the rails.

block/central/flow.tcl does all of this for block/central, and block/central/README.md
describes the block.
