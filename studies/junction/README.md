# Junction leakage of prstk_aoi21_1 after extraction

The tables under "Figures" were made by `make study-junction`, which runs `signoff extract` and then `prstk-char junction --extracted build/extracted --out build/studies/junction`. Each table of leakage, ratios and vectors is build/studies/junction/tables.md of the run named above it, copied unchanged. Run the command again rather than editing them.

## What the study measures

The study compares the standby leakage of prstk_aoi21_1 with that of sky130_fd_sc_hd__a21oi_1, both as `signoff extract` writes them. Their netlists carry each device's ad, as, pd and ps, so the drain and source junctions leak as the models say.

| cell | vectors (A1 A2 B1) | states |
|---|---|---|
| prstk_aoi21_1 | 000, 010, 100 (the footer vectors, which rest Y at 1) | asleep (SLEEP at VDD) and awake (SLEEP at 0 V) |
| sky130_fd_sc_hd__a21oi_1 | all eight | the cell has no sleep input |

Each vector is one instance with its own sources on every port except Y. VPWR and VPB sit at the corner's VDD, and VGND and VNB at 0 V. The leakage figure is the power that the VPWR and VPB sources deliver, from a `.op`. The corners are the [[corner]] tables of signoff/prstk.limits.toml, tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C). Every corner is one deck that holds all its instances, so ngspice loads the models once a corner.

At A1 A2 B1 = 000 at ss_100C_1v60, the study also lists every device's BSIM4 currents, for prstk_aoi21_1 asleep and for the kit cell. These are the channel current id, the drain and source junction currents ibd and ibs, the gate-induced drain and source leakage igidl and igisl, and the impact-ionisation current isub. The kit's models set igcmod and igbmod to 0, so they carry no gate current. ngspice reports these currents in the nfet sense, so a pfet's values are negated. id always flows from the effective drain to the effective source, and ibd and ibs are negative for a junction held in reverse.

A run fails, and writes no tables, when any of these holds.

- The device currents summed on a supply net differ from that net's source current by more than 2%. A net that carries less than 1e-5 of the cell's supply current is held to that share of the supply current instead. The kit cell at 000 needs this floor on VPB, whose source reports 0 A while its pfets' junctions, all at zero bias, sum to about 2e-18 A.
- The device currents into a net that no source feeds (Y and every inner net) sum to more than 2% of the current through that net, with the same floor. This check catches a terminal current booked to the wrong net, which the supply balance alone can miss.
- A device's currents, or any other name that the deck prints, are missing or printed twice, or a print line is garbled.
- ngspice reports an error, a warning or a failed step, exits with a nonzero status, runs at a temperature other than the corner's, or ran without the kit's compatibility mode (`ngbehavior=hsa`).
- Y does not rest within 10% of VDD of the value that the vector and the state call for, or the supplies deliver no power.

## How to run it

You need the sky130A kit under $PDK_ROOT, ngspice 45, `signoff` and the project's build. From the repository root, run this command.

    make study-junction JOBS=3

It builds the cell, extracts both cells and runs both decks, at most JOBS at a time. CI does not run this study, so its figures are those of the run named below. Each ngspice runs with one thread in its own folder under build/studies/junction/runs/. The run prints every vector's figure and the device tables as it goes, and writes these files to build/studies/junction/.

| file | what it holds |
|---|---|
| leakage.csv | every instance's figure in pW, and Y's voltage |
| summary.csv | for each corner and footer vector, the figures and ratios that the first two tables below give at 000 |
| devices.csv | the BSIM4 currents of each listed device, and the currents into its four terminals |
| balance.csv | each supply net's source current against the devices' sum, and the sum on each net without a source |
| nodes.csv | the voltage of every net of the listed instances |
| tables.md | the tables below |

## Figures

### Junction current by net, asleep at 000, ss_100C_1v60

The sum of |ibd| and |ibs| over the device ends on each net, in pA, from devices.csv of the two runs below. Supply nets are left out.

| net | before (28655b5) | after (split footer, 8 sites) |
|---|---|---|
| Y | 2.326 | 0.919 |
| sleep_b | 1.055 | 1.055 |
| sleep_n | 1.517 | 0.000 |
| sb_mid | 0.625 | 0.625 |
| a1_n | 0.623 | 0.598 |
| sleep_nb | 0.000 | 0.580 |
| sleep_na | 0.000 | 0.147 |
| pu | 0.000 | 0.000 |

Before, Y was drawn as two end regions, and sleep_n, the single footer's inner node, was contacted twice. After, Y, a1_n, sleep_na and sleep_nb are each one region shared by two gates and carry no contact. sb_mid is one shared region in both layouts. SLEEP_B keeps its end region at the always-on pfet's drain.

### Design attempts at ss_100C_1v60, asleep at 000

| layout | sites | pW | / kit at 000 (7.406) | / kit mean (6.439) | run |
|---|---|---|---|---|---|
| one footer, W 0.65 (commit 28655b5) | 5 | 10.23 | 1.382 | 1.590 | the first run below |
| footer split per branch, W 0.65 each, least width | 7 | 9.337 | 1.261 | 1.450 | `make study-junction` on the 7-site placement of this issue's generator, Sun Dec 20 06:34:22 UTC 2026 |
| footer split per branch, W 0.65 each, sb_mid shared | 8 | 6.972 | 0.941 | 1.083 | the second run below |

At 7 sites the two remote licons of the AOI21 strip take the columns that the SLEEP_B driver's pfets need side by side, so sb_mid is two end regions. The recipe of prstk_aoi21_1 therefore asks for 8 sites. Footers of W 0.42 um, which the architecture models at 5.87 pW, cannot share diffusion with the W 0.65 um AOI21 nfets at the generator's gate pitch, and were not drawn.

### Before: the layout of commit 28655b5

The run was made on commit 28655b5 with this study's sources not yet committed, on Sun Dec 20 04:48:56 UTC 2026, with `make study-junction JOBS=3`.

#### Leakage at A1 A2 B1 = 000

| figure, pW | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| prstk_aoi21_1 asleep at 000 | 0.1846 | 10.23 |
| prstk_aoi21_1 awake at 000 | 0.2874 | 11.31 |
| sky130_fd_sc_hd__a21oi_1 at 000 | 0.2279 | 7.406 |
| sky130_fd_sc_hd__a21oi_1 mean over vectors | 1.510 | 6.439 |
| sky130_fd_sc_hd__a21oi_1 least (vector) | 0.2273 (110) | 3.691 (111) |

#### Ratios at A1 A2 B1 = 000

| ratio | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| ratio_awake (asleep / awake) | 0.642 | 0.905 |
| ratio_kit_same (asleep / kit at the same vector) | 0.810 | 1.382 |
| ratio_kit_mean (asleep / kit mean) | 0.122 | 1.590 |
| ratio_kit_least (asleep / kit least) | 0.812 | 2.773 |

#### Every vector, pW

| cell | A1 A2 B1 | state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| prstk_aoi21_1 | 000 | asleep | 0.1846 | 10.23 |
| prstk_aoi21_1 | 000 | awake | 0.2874 | 11.31 |
| prstk_aoi21_1 | 010 | asleep | 0.1858 | 10.64 |
| prstk_aoi21_1 | 010 | awake | 0.4745 | 14.43 |
| prstk_aoi21_1 | 100 | asleep | 0.1911 | 11.48 |
| prstk_aoi21_1 | 100 | awake | 0.4320 | 14.76 |
| sky130_fd_sc_hd__a21oi_1 | 000 | - | 0.2279 | 7.406 |
| sky130_fd_sc_hd__a21oi_1 | 001 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 010 | - | 0.4149 | 10.49 |
| sky130_fd_sc_hd__a21oi_1 | 011 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 100 | - | 0.3725 | 10.90 |
| sky130_fd_sc_hd__a21oi_1 | 101 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 110 | - | 0.2273 | 7.601 |
| sky130_fd_sc_hd__a21oi_1 | 111 | - | 2.705 | 3.691 |

#### Devices of prstk_aoi21_1 at 000 asleep, ss_100C_1v60 (pA, ngspice's nfet sense)

| device | model | W um | d | g | s | b | vds V | id | ibd | ibs | igidl | igisl | isub |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| X0 | pfet_01v8_hvt | 0.42 | VPWR | SLEEP | sb_mid | VPB | -1.2247 | 0.0578 | 0.0000 | -0.3124 | 0.0000 | 0.0119 | 0.0000 |
| X1 | pfet_01v8_hvt | 1 | pu | A1 | Y | VPB | 0.0000 | 2.3237 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X2 | pfet_01v8_hvt | 1 | Y | A2 | pu | VPB | 0.0000 | 2.3237 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X3 | nfet_01v8 | 0.65 | VGND | sleep_b | sleep_n | VNB | -0.0206 | 0.1809 | 0.0000 | -0.5055 | 0.0000 | 0.0000 | 0.0000 |
| X4 | nfet_01v8 | 0.65 | Y | A1 | a1_n | VNB | 1.5527 | 0.7429 | -1.1632 | -0.3113 | 0.0000 | 0.0000 | 0.0003 |
| X5 | nfet_01v8 | 0.65 | a1_n | A2 | sleep_n | VNB | 0.0267 | 0.1204 | -0.3113 | -0.5055 | 0.0000 | 0.0000 | 0.0000 |
| X6 | nfet_01v8 | 0.42 | sleep_b | SLEEP | VGND | VNB | 0.0000 | 1.7491 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X7 | pfet_01v8_hvt | 1 | VPWR | B1 | pu | VPB | 0.0000 | 4.6474 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X8 | pfet_01v8_hvt | 0.42 | sb_mid | VGND | sleep_b | VPB | -0.3753 | 0.6945 | -0.3124 | -1.0547 | 0.0000 | 0.0000 | 0.0000 |
| X9 | nfet_01v8 | 0.65 | sleep_n | B1 | Y | VNB | -1.5794 | 1.5771 | -0.5055 | -1.1632 | 0.0000 | 0.0000 | 0.0008 |

#### Supply balance

| supply | source delivers, pA | devices draw, pA | deviation |
|---|---|---|---|
| VPWR | 4.7053 | 4.7053 | -0.000% |
| VPB | 1.6914 | 1.6913 | -0.006% |
| VGND | -1.9300 | -1.9300 | -0.000% |
| VNB | -4.4666 | -4.4666 | +0.000% |

#### Nets without a source

| net | through it, pA | into the devices, pA | share |
|---|---|---|---|
| Y | 4.6475 | 0.0000 | +0.000% |
| sb_mid | 0.3821 | 0.0000 | -0.000% |
| pu | 4.6474 | 0.0000 | -0.000% |
| sleep_b | 1.7491 | 0.0000 | +0.000% |
| sleep_n | 1.0716 | 0.0000 | +0.000% |
| a1_n | 0.4317 | 0.0000 | -0.000% |

#### Node voltages

| net | V |
|---|---|
| A1 | 0.0000 |
| A2 | 0.0000 |
| B1 | 0.0000 |
| SLEEP | 1.6000 |
| VGND | 0.0000 |
| VNB | 0.0000 |
| VPB | 1.6000 |
| VPWR | 1.6000 |
| Y | 1.6000 |
| sb_mid | 0.3753 |
| pu | 1.6000 |
| sleep_b | 0.0000 |
| sleep_n | 0.0206 |
| a1_n | 0.0473 |

#### Devices of sky130_fd_sc_hd__a21oi_1 at 000, ss_100C_1v60 (pA, ngspice's nfet sense)

| device | model | W um | d | g | s | b | vds V | id | ibd | ibs | igidl | igisl | isub |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.65 | a_199_47 | A1 | Y | VNB | -1.5592 | 0.8918 | -0.3018 | -0.4597 | 0.0000 | 0.0000 | 0.0004 |
| X1 | pfet_01v8_hvt | 1 | a_113_297 | A2 | VPWR | VPB | 0.0000 | 2.3142 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X2 | nfet_01v8 | 0.65 | Y | B1 | VGND | VNB | 1.6000 | 2.8153 | -0.4597 | 0.0000 | 0.0000 | 0.0000 | 0.0015 |
| X3 | pfet_01v8_hvt | 1 | VPWR | A1 | a_113_297 | VPB | 0.0000 | 2.3142 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X4 | pfet_01v8_hvt | 1 | a_113_297 | B1 | Y | VPB | 0.0000 | 4.6285 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X5 | nfet_01v8 | 0.65 | VGND | A2 | a_199_47 | VNB | -0.0408 | 0.2882 | 0.0000 | -0.3018 | 0.0000 | 0.0000 | 0.0000 |

#### Supply balance

| supply | source delivers, pA | devices draw, pA | deviation |
|---|---|---|---|
| VPWR | 4.6285 | 4.6285 | +0.000% |
| VPB | 0.0000 | 0.0000 | - (held to the floor) |
| VGND | -3.1035 | -3.1035 | +0.000% |
| VNB | -1.5250 | -1.5250 | -0.000% |

#### Nets without a source

| net | through it, pA | into the devices, pA | share |
|---|---|---|---|
| Y | 4.6285 | 0.0000 | -0.000% |
| a_199_47 | 0.5900 | 0.0000 | -0.000% |
| a_113_297 | 4.6285 | 0.0000 | -0.000% |

#### Node voltages

| net | V |
|---|---|
| A1 | 0.0000 |
| A2 | 0.0000 |
| B1 | 0.0000 |
| VGND | 0.0000 |
| VNB | 0.0000 |
| VPB | 1.6000 |
| VPWR | 1.6000 |
| Y | 1.6000 |
| a_199_47 | 0.0408 |
| a_113_297 | 1.6000 |

#### Decks

| deck | instances | seconds |
|---|---|---|
| tt_025C_1v80 | 14 | 4.9 |
| ss_100C_1v60 | 14 | 4.9 |

#### Against the architecture

The architecture, section 1 ("After extraction"), gives figures of a review run on the same commit. This run agrees with every one of them to the digits printed there, except for two figures of the kit cell at ss_100C_1v60.

| figure at ss_100C_1v60, pW | architecture | this run |
|---|---|---|
| sky130_fd_sc_hd__a21oi_1 mean over vectors | 6.46 | 6.439 |
| sky130_fd_sc_hd__a21oi_1 least (vector) | 3.72 (111) | 3.691 (111) |

The difference lies in the vectors that rest Y at 0, where the pull-up pfets are off. Those pfet_01v8_hvt devices are 1.00 um wide, which is the edge between two model bins of the kit (0.55 to 1.00 um and 1.00 to 3.00 um). This study uses the kit's ngspice settings (`ngbehavior=hsa`), as `signoff` does, and ngspice then takes the wider bin. Without a compatibility mode it takes the narrower bin. Both decks of this run, run again without the compatibility mode, give 3.716 pW at 111 and a mean of 6.455 pW at ss_100C_1v60. Every prstk_aoi21_1 figure and every figure at tt_025C_1v80 agree between the two modes within 0.01%. At the footer vectors the pull-up pfets conduct. The remaining 0.08% between 6.455 and 6.46 pW is not explained.

#### Reading the device table

Asleep at 000 at ss_100C_1v60, the node sleep_n between the footer X3 and the stack rests above VGND. The three device ends on it, X3's and X5's sources and X9's drain, pass 1.52 pA into the body through their junctions, while the footer's channel passes 0.18 pA to VGND. So the junctions on sleep_n, not the footer, set the current of the stack. Y's n-diffusion, shared by X4's drain and X9's source, leaks through both junctions. The SLEEP_B driver's pfet X8 leaks mainly through its source junction on sleep_b. Gate-induced leakage is small at this corner, and only X0 shows any.

### After: the split footer at 8 sites

The run was made on the work tree that this report is committed with, on Sun Dec 20 07:38:10 UTC 2026, with `make study-junction` on 8 cores.

#### Leakage at A1 A2 B1 = 000

| figure, pW | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| prstk_aoi21_1 asleep at 000 | 0.1887 | 6.972 |
| prstk_aoi21_1 awake at 000 | 0.2860 | 9.063 |
| sky130_fd_sc_hd__a21oi_1 at 000 | 0.2279 | 7.406 |
| sky130_fd_sc_hd__a21oi_1 mean over vectors | 1.510 | 6.439 |
| sky130_fd_sc_hd__a21oi_1 least (vector) | 0.2273 (110) | 3.691 (111) |

#### Ratios at A1 A2 B1 = 000

| ratio | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| ratio_awake (asleep / awake) | 0.660 | 0.769 |
| ratio_kit_same (asleep / kit at the same vector) | 0.828 | 0.941 |
| ratio_kit_mean (asleep / kit mean) | 0.125 | 1.083 |
| ratio_kit_least (asleep / kit least) | 0.830 | 1.889 |

#### Every vector, pW

| cell | A1 A2 B1 | state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| prstk_aoi21_1 | 000 | asleep | 0.1887 | 6.972 |
| prstk_aoi21_1 | 000 | awake | 0.2860 | 9.063 |
| prstk_aoi21_1 | 010 | asleep | 0.1972 | 7.574 |
| prstk_aoi21_1 | 010 | awake | 0.4730 | 12.18 |
| prstk_aoi21_1 | 100 | asleep | 0.2022 | 8.394 |
| prstk_aoi21_1 | 100 | awake | 0.4305 | 12.51 |
| sky130_fd_sc_hd__a21oi_1 | 000 | - | 0.2279 | 7.406 |
| sky130_fd_sc_hd__a21oi_1 | 001 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 010 | - | 0.4149 | 10.49 |
| sky130_fd_sc_hd__a21oi_1 | 011 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 100 | - | 0.3725 | 10.90 |
| sky130_fd_sc_hd__a21oi_1 | 101 | - | 2.711 | 3.809 |
| sky130_fd_sc_hd__a21oi_1 | 110 | - | 0.2273 | 7.601 |
| sky130_fd_sc_hd__a21oi_1 | 111 | - | 2.705 | 3.691 |

#### Devices of prstk_aoi21_1 at 000 asleep, ss_100C_1v60 (pA, ngspice's nfet sense)

| device | model | W um | d | g | s | b | vds V | id | ibd | ibs | igidl | igisl | isub |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.65 | Y | A1 | a1_n | VNB | 1.5561 | 0.8170 | -0.4597 | -0.2989 | 0.0000 | 0.0000 | 0.0003 |
| X1 | pfet_01v8_hvt | 1 | VPWR | B1 | pu | VPB | 0.0000 | 2.6082 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X2 | pfet_01v8_hvt | 0.42 | sb_mid | SLEEP | VPWR | VPB | 1.2247 | 0.0578 | -0.3124 | 0.0000 | 0.0119 | 0.0000 | 0.0000 |
| X3 | nfet_01v8 | 0.65 | sleep_na | sleep_b | VGND | VNB | 0.0072 | 0.0728 | -0.0733 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X4 | nfet_01v8 | 0.42 | sleep_b | SLEEP | VGND | VNB | 0.0000 | 1.7491 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X5 | pfet_01v8_hvt | 1 | Y | A2 | pu | VPB | 0.0000 | 1.3041 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X6 | pfet_01v8_hvt | 0.42 | sleep_b | VGND | sb_mid | VPB | 0.3753 | 0.6945 | -1.0547 | -0.3124 | 0.0000 | 0.0000 | 0.0000 |
| X7 | nfet_01v8 | 0.65 | sleep_nb | B1 | Y | VNB | -1.5584 | 0.8712 | -0.2899 | -0.4597 | 0.0000 | 0.0000 | 0.0004 |
| X8 | pfet_01v8_hvt | 1 | pu | A1 | Y | VPB | 0.0000 | 1.3041 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X9 | nfet_01v8 | 0.65 | a1_n | A2 | sleep_na | VNB | 0.0367 | 0.2193 | -0.2989 | -0.0733 | 0.0000 | 0.0000 | 0.0000 |
| X10 | nfet_01v8 | 0.65 | VGND | sleep_b | sleep_nb | VNB | -0.0416 | 0.2914 | 0.0000 | -0.2899 | 0.0000 | 0.0000 | 0.0000 |

#### Supply balance

| supply | source delivers, pA | devices draw, pA | deviation |
|---|---|---|---|
| VPWR | 2.6661 | 2.6661 | +0.000% |
| VPB | 1.6915 | 1.6913 | -0.008% |
| VGND | -2.1133 | -2.1133 | -0.000% |
| VNB | -2.2441 | -2.2441 | -0.000% |

#### Nets without a source

| net | through it, pA | into the devices, pA | share |
|---|---|---|---|
| Y | 2.6082 | 0.0000 | +0.000% |
| a1_n | 0.5182 | 0.0000 | +0.000% |
| pu | 2.6082 | 0.0000 | -0.000% |
| sb_mid | 0.3821 | 0.0000 | -0.000% |
| sleep_na | 0.1461 | 0.0000 | -0.000% |
| sleep_b | 1.7491 | 0.0000 | +0.000% |
| sleep_nb | 0.5813 | 0.0000 | -0.000% |

#### Node voltages

| net | V |
|---|---|
| A1 | 0.0000 |
| A2 | 0.0000 |
| B1 | 0.0000 |
| SLEEP | 1.6000 |
| VGND | 0.0000 |
| VNB | 0.0000 |
| VPB | 1.6000 |
| VPWR | 1.6000 |
| Y | 1.6000 |
| a1_n | 0.0439 |
| pu | 1.6000 |
| sb_mid | 0.3753 |
| sleep_na | 0.0072 |
| sleep_b | 0.0000 |
| sleep_nb | 0.0416 |

#### Devices of sky130_fd_sc_hd__a21oi_1 at 000, ss_100C_1v60 (pA, ngspice's nfet sense)

| device | model | W um | d | g | s | b | vds V | id | ibd | ibs | igidl | igisl | isub |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.65 | a_199_47 | A1 | Y | VNB | -1.5592 | 0.8918 | -0.3018 | -0.4597 | 0.0000 | 0.0000 | 0.0004 |
| X1 | pfet_01v8_hvt | 1 | a_113_297 | A2 | VPWR | VPB | 0.0000 | 2.3142 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X2 | nfet_01v8 | 0.65 | Y | B1 | VGND | VNB | 1.6000 | 2.8153 | -0.4597 | 0.0000 | 0.0000 | 0.0000 | 0.0015 |
| X3 | pfet_01v8_hvt | 1 | VPWR | A1 | a_113_297 | VPB | 0.0000 | 2.3142 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X4 | pfet_01v8_hvt | 1 | a_113_297 | B1 | Y | VPB | 0.0000 | 4.6285 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| X5 | nfet_01v8 | 0.65 | VGND | A2 | a_199_47 | VNB | -0.0408 | 0.2882 | 0.0000 | -0.3018 | 0.0000 | 0.0000 | 0.0000 |

#### Supply balance

| supply | source delivers, pA | devices draw, pA | deviation |
|---|---|---|---|
| VPWR | 4.6285 | 4.6285 | +0.000% |
| VPB | 0.0000 | 0.0000 | +116.921% (held to the floor) |
| VGND | -3.1035 | -3.1035 | +0.000% |
| VNB | -1.5250 | -1.5250 | -0.000% |

#### Nets without a source

| net | through it, pA | into the devices, pA | share |
|---|---|---|---|
| Y | 4.6285 | 0.0000 | -0.000% |
| a_199_47 | 0.5900 | 0.0000 | -0.000% |
| a_113_297 | 4.6285 | 0.0000 | -0.000% |

#### Node voltages

| net | V |
|---|---|
| A1 | 0.0000 |
| A2 | 0.0000 |
| B1 | 0.0000 |
| VGND | 0.0000 |
| VNB | 0.0000 |
| VPB | 1.6000 |
| VPWR | 1.6000 |
| Y | 1.6000 |
| a_199_47 | 0.0408 |
| a_113_297 | 1.6000 |

#### Decks

| deck | instances | seconds |
|---|---|---|
| tt_025C_1v80 | 14 | 5.7 |
| ss_100C_1v60 | 14 | 7.3 |
