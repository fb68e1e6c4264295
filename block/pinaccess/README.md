# Pin-access run

The pin-access run asks OpenROAD's detailed router whether it can reach every signal pin of a prstk cell. Each cell is routed twice, once in R0 and once in MX, in a small block of sky130_fd_sc_hd cells on hybrid rows. A run fails on any pin without an access point and on any violation that detailed routing leaves.

## The block

flow.tcl builds the block from the cell's LEF alone, so a new cell needs no edit here.

| part | what the flow makes |
|---|---|
| rows | `initialize_floorplan -site unithd -additional_sites prstk_dbl`, four unithd rows and two prstk_dbl rows, core at y = 2.72 um; `make_tracks` from the kit's tech LEF |
| cell | instance `prstk` on the prstk_dbl row of the run's orientation, where detailed placement would put it: R0 on the lower row pair, MX on the upper one |
| drivers | one sky130_fd_sc_hd__buf_1 (`drive_PIN`) whose X drives each signal input, SLEEP included, abutting the cell left and right, two to a column |
| loads | one sky130_fd_sc_hd__inv_1 (`load_PIN`) whose A loads each signal output, in the other row pair, over or under the cell |
| netlist | structural Verilog, block.v in the run folder, one net a signal pin |
| routing | `check_placement`, `global_route` and `detailed_route` on met1 to met5, one thread, OpenROAD's default iteration limit |

The flow reads the kit's tech LEF and cell LEF, the project's site LEF and the cell's LEF. It leaves power out, so no net is routed to VPWR or VGND. The cells' own met1 rails still stand in the block as the router's obstructions.

## Running it

You need OpenROAD 26Q2 (`openroad`), python3 and the sky130A kit under $PDK_ROOT. From the repository root, run this command.

    make pinaccess JOBS=2

It builds each cell's LEF if needed and runs every cell of the Makefile's CELLS in R0 and MX, at most JOBS runs at a time. Each run prints its verdict, and the command ends with one line a run. It exits nonzero when any run fails. A run that passed is not run again until its LEF or the flow changes. `make test` runs it as its "blocks" stage.

To run one cell in one orientation, give run.sh the cell, the orientation, a LEF and a run folder.

    block/pinaccess/run.sh prstk_aoi21_1 MX build/lef/prstk_aoi21_1.lef build/block/pinaccess/prstk_aoi21_1/MX

The run empties its folder first. These files are left in it.

| file | content |
|---|---|
| openroad.log | OpenROAD's output, with the flow's own `pinaccess:` lines |
| openroad.status | OpenROAD's exit status |
| drc.rpt | the violations left by detailed routing, from `detailed_route -output_drc` |
| block.v, block.def | the netlist and the routed block |
| verdict.txt | what check.py printed |
| passed | written by make when the run passed |

## What fails a run

check.py reads the cell's LEF, the log, the exit status and the DRC report. Any of these fails the run.

- DRT-0073 ("No access point") anywhere in the log, as an error or a warning. OpenROAD stops at the first pin without access, so the verdict names one pin a run.
- Any `[ERROR ...]` line from any tool, or a Tcl `Error:` line.
- A nonzero exit status, or one that is missing or not a number.
- Violations left in the last count of detailed routing, or in `detailed_route`'s own count.
- Any marker in the DRC report, or a line of it that the check does not read.
- A net without wires, a net of fewer than two pins, or fewer or more nets than signal pins.
- A pin that pin access counts without access (`#stdCellPinNoAp`, `#macroNoAp`).
- A missing or unreadable part of the log: the flow's lines, pin access's summary, the end of detailed routing and its violation count. A flow line that does not parse and a log that is not text fail too.
- A log of another cell or orientation, or one that lacks a signal pin of the LEF.

The check prints, for each signal pin, the number of access points that OpenROAD kept and how many of them lie on a met1 track. It also prints the violation count of each routing iteration and the flow's time. These figures do not decide the verdict. OpenROAD counts access points off the met1 tracks too, such as the middle of a pin, so its count is not the generator's. The check holds the number of access points in the block against pin access's summary of valid points, so that a pin cannot be missed. Pin access counts a point with both planar and via access under both headings, so the block's number must lie between the greater count and the sum of the two.

## Tests

ctest runs two tests from tools/CMakeLists.txt.

| test | what it holds |
|---|---|
| tests/pinaccess/test_check.sh | check.py passes the log of a clean run (tests/cases/pinaccess/clean.out), and a copy with 4 planar points beside its 43 via points, and fails the log of a run stopped by DRT-0073 (no_access_point.out). It also fails copies of the clean log with one violation left, one DRC marker, an unrouted net, DRT-0073 as a warning, another DRT error, a pin without access, an access point table under the greater count or over the sum of planar and via points, garbled or missing lines, a truncated, empty, missing or binary log, a bad exit status, a missing or garbled DRC report, the other orientation and an extra signal pin in the LEF. |
| tests/pinaccess/test_blocked_pin.py | OpenROAD routes the committed LEF of prstk_aoi21_1 in R0. A copy with a met1 obstruction over the first signal input, grown by 0.1 um on each side, stops with DRT-0073 for that pin in R0 and in MX. |

The blocked-pin test takes the committed LEF rather than build/lef, because ctest runs before the layout is built. The `rebuilt` check of the sign-off holds the committed LEF equal to the built one.
