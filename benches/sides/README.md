# The side-state bench

A timing table without `when` stands for every side state that makes its arc, so each of its entries must hold for the slowest of them. The side-state bench times listed points of the tables in every side state of their arcs and sets the slowest delay and the slowest transition, each taken apart, against the table entries of the corner's Liberty. It takes a points file as its argument, `benches/sides/sides.sh POINTS_FILE`, and runs `prstk-char sides`. `signoff` runs it once at each corner as the bench sides, on benches/sides/points.txt.

## The points

A points file holds one point a line.

    CELL RELATED OUTPUT rise|fall SLEW_NS LOAD_PF

The edge is the output's. The slew and the load must be entries of the table's index, and `*` in place of either stands for every entry. A `#` starts a comment.

| file | what it lists | run by |
|---|---|---|
| benches/sides/points.txt | 19 points of the central cells: for each table that lay farthest from its slowest side state on commit 3e355b0, that point, and the light-load or slow-slew point of each arc whose side states part most there | `signoff run signoff/prstk.toml`, row side_states |
| benches/sides/grid.txt | every arc of the central cells that has several side states, at all 25 points of its tables | by hand, below |

## What the bench simulates

For each point, the bench runs every side state of the arc, the pins other than the moving one held at the levels of that state. Each input is a straight ramp, as in the characterisation, and every other output carries the first load of the index, 0.5 fF, as the characteriser loads it. The points of one cell go into one ngspice deck, and a wake-up arc, whose output starts floating, into one of its own. The netlists are those that `signoff extract` wrote in the same run, in `$SIGNOFF_NETLIST`, and the models those of `$SIGNOFF_HEADER`. The Liberty is build/lib/prstk_CORNER.lib, and the bench fails when it is missing.

## Figures

The error of a figure is its distance from the table entry as a share of the larger of 5% of the entry and 2 ps, so an error up to 1 holds.

| name | what it is |
|---|---|
| pN_sK_delay_ps, pN_sK_transition_ps | point N in side state K, whose pins a comment line above gives |
| pN_delay_ps, pN_transition_ps | the slowest side state's figures, each taken apart |
| pN_table_delay_ps, pN_table_transition_ps | the Liberty's entries |
| pN_delay_error, pN_transition_error | their errors |
| error | the greatest error over the points |

The row side_states of signoff/prstk.toml holds error to at most 1 at both corners.

## How to run it

From the repository root, after `make char`, print every figure at both corners with this command.

    signoff sim signoff/prstk.toml sides

To run the whole grid at one corner, give the bench grid.txt and the cells' extracted netlists in one file.

    cat build/extracted/prstk_aoi21_1.spice build/extracted/prstk_aoi21t_1.spice \
      build/extracted/prstk_maj3b_1.spice build/extracted/prstk_ha_1.spice > build/sides/cells.spice
    build/tools/prstk-char sides --points benches/sides/grid.txt --corner tt_025C_1v80 \
      --netlist build/sides/cells.spice --liberty build/lib/prstk_tt_025C_1v80.lib --out build/sides/tt --jobs 4

The test tests/sides/second_simulation.sh runs the bench at the middle of the grid of every arc of several side states of prstk_aoi21_1, prstk_maj3b_1 and prstk_ha_1, where each side state must give back the delay and the transition of `prstk-char measure`'s search deck within 5% or 2 ps, and the slowest must hold against the table.

## Last runs

The whole grid, 425 points at each corner, with the models of `prstk-char measure` in place of signoff's header:

| Liberty | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| tables of the side state slowest in delay at the middle of the grid, commit 3e355b0 | 13 delay or transition tables miss, greatest error 17.2 (prstk_ha_1 A to SUM fall transition at 1.5 ns, 2.6 fF) | 10 tables miss, greatest error 16.4 |
| each entry the slowest side state's, commit 36d3dba | no table misses, greatest error 0.0001 | no table misses, greatest error 0.0001 |
