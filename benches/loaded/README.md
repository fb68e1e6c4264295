# The loaded-output bench

The characteriser times each arc with every other output of the cell at a light load of 0.5 fF. In a block, the other output drives the next cell. The loaded-output bench times one output's arcs again with the other output carrying such a load, and sets each against its table in the corner's Liberty. It takes the cell and its two outputs as its arguments, `benches/loaded/loaded.sh CELL OUTPUT LOADED_OUTPUT`, and runs `prstk-char loaded`. `signoff` runs it once at each corner.

| bench | cell | timed output | loaded output |
|---|---|---|---|
| loaded_ha_1 | prstk_ha_1 | SUM | COUT |

## What the bench simulates

The bench takes every awake arc of the timed output, with every side state that makes it, at the middle point of the Liberty's grid (input slew 0.1224745 ns, load 0.0060897 pF). Each input is a straight ramp, as in the characterisation. It runs one ngspice deck for each load on the other output.

| load | value |
|---|---|
| pin | the capacitance of the input that the recipe's [chain] feeds from the loaded output, which for prstk_ha_1 is B of the next bit |
| max | the loaded output's max_capacitance |

The netlist is the one that `signoff extract` wrote in the same run, in `$SIGNOFF_NETLIST`, and the models are those of `$SIGNOFF_HEADER`. The Liberty is build/lib/prstk_CORNER.lib, and the bench fails when it is missing.

## Figures

For each arc, the delay and the transition are the slowest over the arc's side states, each taken apart. The error of a figure is its distance from the table entry as a share of the larger of 5% of the entry and 2 ps, so an error up to 1 holds.

| name | what it is |
|---|---|
| ARC_table_delay_ps, ARC_table_transition_ps | the Liberty's entries at the middle point |
| OUTPUT_LOAD_pf | the load on the other output, such as cout_pin_pf |
| ARC_LOAD_delay_ps, ARC_LOAD_transition_ps | the slowest side state's figure at that load |
| ARC_LOAD_delay_error, ARC_LOAD_transition_error | their errors against the table |
| error_LOAD | the greatest error over the arcs, delay and transition |

The rows ha_1_sum_cout_pin and ha_1_sum_cout_max of signoff/prstk.toml hold error_pin and error_max to at most 1 at both corners.

## How to run it

From the repository root, after `make char`, print every figure at both corners with this command.

    signoff sim signoff/prstk.toml loaded_ha_1

`prstk-char loaded --load PF` adds a load of its own. The test tests/loaded/second_simulation.sh runs the bench with COUT at the characteriser's 0.5 fF on build/extracted, where every arc must give back its table within 5% or 2 ps.
