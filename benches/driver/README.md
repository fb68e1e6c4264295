# SLEEP_B driver bench

Each deck here holds one form of the SLEEP_B driver alone, with its devices as prstk-stack
writes them and every W 0.42 um. SLEEP sits at VDD, so the driver is asleep. The deck takes the
kit's combined models at tt, 25 C, 1.8 V, with gmin 1e-15, and prints the power drawn from VPWR
and VPB, the power sunk into VGND and VNB, and the voltages on SLEEP_B and sb_mid.

| deck | form |
|---|---|
| inverter.spice | MPSW and MNDRV |
| always_on.spice | MPSW over MPON, whose gate is tied to VGND, and MNDRV |
| two_switching.spice | MPSW over MPSW2, both gated by SLEEP, and MNDRV |

## Running it

The ctest test "ngspice: the driver forms asleep at tt within a factor of 1.5 of section 1's
figures" runs the three decks, one ngspice at a time with one thread, and prints each figure.
To run one deck by hand, copy it to a folder of its own with the kit's ngspice settings
(libs.tech/ngspice/spinit) as .spiceinit, and run `ngspice -b` on it there. PDK_ROOT must be set.

A second test holds the device lines of each deck equal to the driver that prstk-stack gives
prstk_aoi21_1 in that form.

## Results

The figures come from that ctest test's run on ngspice 45, at the commit that added the bench.

| form | pW | sb_mid, V | prstk architecture, section 1, pW |
|---|---|---|---|
| inverter | 4.073 | | 4.07 |
| always_on | 0.2018 | 0.408 | 0.20 |
| two_switching | 4.072 | 1.797 | none at tt |

The test holds each figure within a factor of 1.5 of the architecture's, whose figures come
from the combined models too. The two_switching form is held against the plain inverter's
figure. Asleep, sb_mid follows VPWR, so MPSW2 sees the plain inverter's gate-to-drain voltage
and leaks as much. The test also holds SLEEP_B under 10 mV, sb_mid between 0.3 and 0.6 V in the
always_on form and between 1.7 and 1.8 V in the two_switching form.

The decks use libs.tech/combined, as every other deck of the project does. With the .lib line
changed to libs.tech/ngspice/sky130.lib.spice, one run of each deck while the bench was written
gave 4.63, 0.272 and 4.62 pW. Those models also make ngspice warn "m=xx on .subckt line will
override multiplier m hierarchy", which the project's ngspice runner refuses.
