# Constraints of sg13g2_sdfbbp_1 at tt

Run tt-20261221T033252Z: tt, 1.2 V, 25 C, tau 281.7 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to CLK when !SCE

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.0 | Q, Q_N | 72.8 | Q_N | 35.8 | 16 | 10 |
| 0.0186 | 0.51636 | -71.9 | Q, Q_N | -46.6 | Q_N | 25.3 | 11 | 10 |
| 0.0186 | 1.263 | -142.9 | Q, Q_N | -119.2 | Q_N | 23.7 | 10 | 9 |
| 0.0186 | 2.5074 | -219.9 | Q, Q_N | -196.8 | Q_N | 23.1 | 10 | 9 |
| 0.51636 | 0.0186 | 181.7 | Q, Q_N | 222.4 | Q_N | 40.7 | 12 | 8 |
| 0.51636 | 0.51636 | 70.6 | Q, Q_N | 100.0 | Q_N | 29.4 | 11 | 10 |
| 0.51636 | 1.263 | -1.8 | Q, Q_N | 23.8 | Q_N | 25.6 | 11 | 10 |
| 0.51636 | 2.5074 | -77.7 | Q, Q_N | -54.3 | Q_N | 23.4 | 11 | 10 |
| 1.263 | 0.0186 | 284.0 | Q, Q_N | 332.5 | Q_N | 48.4 | 9 | 8 |
| 1.263 | 0.51636 | 171.3 | Q, Q_N | 207.6 | Q_N | 36.3 | 10 | 9 |
| 1.263 | 1.263 | 97.5 | Q, Q_N | 127.8 | Q_N | 30.3 | 11 | 9 |
| 1.263 | 2.5074 | 20.0 | Q, Q_N | 47.5 | Q_N | 27.5 | 11 | 10 |
| 2.5074 | 0.0186 | 390.8 | Q, Q_N | 454.6 | Q_N | 63.8 | 9 | 7 |
| 2.5074 | 0.51636 | 278.5 | Q, Q_N | 325.9 | Q_N | 47.3 | 9 | 8 |
| 2.5074 | 1.263 | 202.6 | Q, Q_N | 241.1 | Q_N | 38.5 | 10 | 8 |
| 2.5074 | 2.5074 | 125.0 | Q, Q_N | 158.6 | Q_N | 33.6 | 10 | 9 |

## Removal of RESET_B rising to CLK when !SCE

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.7 | Q, Q_N | -36.7 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | 72.2 | Q, Q_N | 72.2 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 1.263 | 143.7 | Q, Q_N | 143.7 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 220.7 | Q, Q_N | 220.7 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -180.9 | Q, Q_N | -180.9 | Q, Q_N | 0.0 | 12 | 0 |
| 0.51636 | 0.51636 | -70.3 | Q, Q_N | -70.3 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | 2.0 | Q, Q_N | 2.0 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | 78.0 | Q, Q_N | 78.0 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 0.0186 | -282.1 | Q, Q_N | -282.1 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -171.0 | Q, Q_N | -171.0 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 1.263 | -97.3 | Q, Q_N | -97.3 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | -20.0 | Q, Q_N | -20.0 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 0.0186 | -389.9 | Q, Q_N | -389.9 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.51636 | -277.7 | Q, Q_N | -277.7 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 1.263 | -201.8 | Q, Q_N | -201.8 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | -124.2 | Q, Q_N | -124.2 | Q, Q_N | 0.0 | 10 | 0 |

## Recovery of SET_B rising to CLK when !SCE

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -33.4 | Q, Q_N | 31.0 | Q_N | 64.4 | 16 | 10 |
| 0.0186 | 0.51636 | -159.9 | Q, Q_N | -109.3 | Q_N | 50.6 | 10 | 10 |
| 0.0186 | 1.263 | -241.3 | Q, Q_N | -203.3 | Q_N | 38.0 | 9 | 9 |
| 0.0186 | 2.5074 | -326.0 | Q, Q_N | -294.1 | Q_N | 31.9 | 9 | 8 |
| 0.51636 | 0.0186 | 51.9 | Q, Q_N | 175.2 | Q_N | 123.2 | 11 | 11 |
| 0.51636 | 0.51636 | -71.6 | Q, Q_N | 24.1 | Q_N | 95.7 | 11 | 12 |
| 0.51636 | 1.263 | -151.9 | Q, Q_N | -73.0 | Q_N | 78.9 | 10 | 12 |
| 0.51636 | 2.5074 | -234.4 | Q, Q_N | -166.8 | Q_N | 67.7 | 9 | 9 |
| 1.263 | 0.0186 | 111.9 | Q, Q_N | 488.2 | Q | 376.3 | 10 | 11 |
| 1.263 | 0.51636 | -12.4 | Q, Q_N | 250.5 | Q | 263.0 | 11 | 12 |
| 1.263 | 1.263 | -91.7 | Q, Q_N | 110.2 | Q | 201.9 | 11 | 11 |
| 1.263 | 2.5074 | -171.4 | Q, Q_N | -5.0 | Q | 166.4 | 10 | 12 |
| 2.5074 | 0.0186 | 185.1 | Q, Q_N | 1113.7 | Q | 928.6 | 10 | 12 |
| 2.5074 | 0.51636 | 62.1 | Q, Q_N | 772.9 | Q | 710.8 | 11 | 13 |
| 2.5074 | 1.263 | -17.1 | Q, Q_N | 563.8 | Q | 581.0 | 11 | 13 |
| 2.5074 | 2.5074 | -98.8 | Q, Q_N | 358.9 | Q | 457.7 | 11 | 12 |

## Removal of SET_B rising to CLK when !SCE

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.6 | Q, Q_N | 33.6 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | 160.7 | Q, Q_N | 160.7 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | 243.2 | Q, Q_N | 243.2 | Q, Q_N | 0.0 | 9 | 0 |
| 0.0186 | 2.5074 | 326.9 | Q, Q_N | 326.9 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -51.6 | Q, Q_N | -51.6 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | 71.9 | Q, Q_N | 71.9 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | 152.2 | Q, Q_N | 152.2 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | 235.8 | Q, Q_N | 235.8 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -111.6 | Q, Q_N | -111.6 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | 12.7 | Q, Q_N | 12.7 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 1.263 | 91.9 | Q, Q_N | 91.9 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | 171.7 | Q, Q_N | 171.7 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -184.8 | Q, Q_N | -184.8 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -61.8 | Q, Q_N | -61.8 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 1.263 | 17.4 | Q, Q_N | 17.4 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 2.5074 | 99.1 | Q, Q_N | 99.1 | Q, Q_N | 0.0 | 11 | 0 |

## Recovery of RESET_B rising to CLK when SCE

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.0 | Q, Q_N | 73.1 | Q_N | 36.0 | 16 | 10 |
| 0.0186 | 0.51636 | -71.9 | Q, Q_N | -46.9 | Q_N | 25.0 | 11 | 10 |
| 0.0186 | 1.263 | -142.9 | Q, Q_N | -119.8 | Q_N | 23.1 | 10 | 9 |
| 0.0186 | 2.5074 | -219.9 | Q, Q_N | -196.2 | Q_N | 23.7 | 10 | 9 |
| 0.51636 | 0.0186 | 181.7 | Q, Q_N | 222.4 | Q_N | 40.7 | 12 | 8 |
| 0.51636 | 0.51636 | 70.6 | Q, Q_N | 100.0 | Q_N | 29.4 | 11 | 10 |
| 0.51636 | 1.263 | -1.8 | Q, Q_N | 24.1 | Q_N | 25.9 | 11 | 10 |
| 0.51636 | 2.5074 | -78.0 | Q, Q_N | -54.0 | Q_N | 23.9 | 11 | 10 |
| 1.263 | 0.0186 | 284.0 | Q, Q_N | 333.6 | Q_N | 49.5 | 9 | 8 |
| 1.263 | 0.51636 | 171.3 | Q, Q_N | 207.0 | Q_N | 35.8 | 10 | 9 |
| 1.263 | 1.263 | 97.3 | Q, Q_N | 128.1 | Q_N | 30.8 | 11 | 9 |
| 1.263 | 2.5074 | 20.0 | Q, Q_N | 47.5 | Q_N | 27.5 | 11 | 10 |
| 2.5074 | 0.0186 | 390.8 | Q, Q_N | 454.6 | Q_N | 63.8 | 9 | 7 |
| 2.5074 | 0.51636 | 278.5 | Q, Q_N | 325.9 | Q_N | 47.3 | 9 | 8 |
| 2.5074 | 1.263 | 202.6 | Q, Q_N | 241.1 | Q_N | 38.5 | 10 | 8 |
| 2.5074 | 2.5074 | 125.0 | Q, Q_N | 158.6 | Q_N | 33.6 | 10 | 9 |

## Removal of RESET_B rising to CLK when SCE

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.7 | Q, Q_N | -36.7 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | 72.2 | Q, Q_N | 72.2 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 1.263 | 143.7 | Q, Q_N | 143.7 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 220.7 | Q, Q_N | 220.7 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -180.9 | Q, Q_N | -180.9 | Q, Q_N | 0.0 | 12 | 0 |
| 0.51636 | 0.51636 | -70.3 | Q, Q_N | -70.3 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | 2.0 | Q, Q_N | 2.0 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | 78.2 | Q, Q_N | 78.2 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 0.0186 | -282.1 | Q, Q_N | -282.1 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -170.4 | Q, Q_N | -170.4 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 1.263 | -97.0 | Q, Q_N | -97.0 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | -19.7 | Q, Q_N | -19.7 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 0.0186 | -389.9 | Q, Q_N | -389.9 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.51636 | -277.7 | Q, Q_N | -277.7 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 1.263 | -202.3 | Q, Q_N | -202.3 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | -124.2 | Q, Q_N | -124.2 | Q, Q_N | 0.0 | 10 | 0 |

## Recovery of SET_B rising to CLK when SCE

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -33.6 | Q, Q_N | 31.0 | Q_N | 64.6 | 16 | 10 |
| 0.0186 | 0.51636 | -160.2 | Q, Q_N | -109.3 | Q_N | 50.9 | 10 | 10 |
| 0.0186 | 1.263 | -241.6 | Q, Q_N | -203.6 | Q_N | 38.0 | 9 | 9 |
| 0.0186 | 2.5074 | -326.3 | Q, Q_N | -293.3 | Q_N | 33.0 | 9 | 8 |
| 0.51636 | 0.0186 | 52.2 | Q, Q_N | 175.4 | Q_N | 123.2 | 11 | 11 |
| 0.51636 | 0.51636 | -71.6 | Q, Q_N | 24.1 | Q_N | 95.7 | 11 | 12 |
| 0.51636 | 1.263 | -151.4 | Q, Q_N | -72.4 | Q_N | 78.9 | 10 | 12 |
| 0.51636 | 2.5074 | -233.9 | Q, Q_N | -166.8 | Q_N | 67.1 | 9 | 9 |
| 1.263 | 0.0186 | 112.2 | Q, Q_N | 488.5 | Q | 376.3 | 10 | 11 |
| 1.263 | 0.51636 | -12.2 | Q, Q_N | 251.9 | Q | 264.1 | 11 | 12 |
| 1.263 | 1.263 | -91.4 | Q, Q_N | 109.1 | Q | 200.5 | 11 | 12 |
| 1.263 | 2.5074 | -171.2 | Q, Q_N | -6.4 | Q | 164.8 | 10 | 12 |
| 2.5074 | 0.0186 | 184.8 | Q, Q_N | 1113.4 | Q | 928.6 | 10 | 12 |
| 2.5074 | 0.51636 | 62.1 | Q, Q_N | 772.9 | Q | 710.8 | 11 | 13 |
| 2.5074 | 1.263 | -17.1 | Q, Q_N | 563.8 | Q | 581.0 | 11 | 13 |
| 2.5074 | 2.5074 | -98.8 | Q, Q_N | 358.9 | Q | 457.7 | 11 | 12 |

## Removal of SET_B rising to CLK when SCE

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.9 | Q, Q_N | 33.9 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | 160.5 | Q, Q_N | 160.5 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | 243.0 | Q, Q_N | 243.0 | Q, Q_N | 0.0 | 9 | 0 |
| 0.0186 | 2.5074 | 326.6 | Q, Q_N | 326.6 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -51.9 | Q, Q_N | -51.9 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | 71.9 | Q, Q_N | 71.9 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | 152.2 | Q, Q_N | 152.2 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | 235.8 | Q, Q_N | 235.8 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -111.3 | Q, Q_N | -111.3 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | 12.5 | Q, Q_N | 12.5 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 1.263 | 91.7 | Q, Q_N | 91.7 | Q, Q_N | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | 171.5 | Q, Q_N | 171.5 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -184.5 | Q, Q_N | -184.5 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -61.8 | Q, Q_N | -61.8 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 1.263 | 17.4 | Q, Q_N | 17.4 | Q, Q_N | 0.0 | 11 | 0 |
| 2.5074 | 2.5074 | 99.1 | Q, Q_N | 99.1 | Q, Q_N | 0.0 | 11 | 0 |

## Setup of D rising to CLK when !SCE

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 105.7 | Q, Q_N | 135.4 | Q_N | 29.7 | 16 | 9 |
| 0.0186 | 0.51636 | 46.8 | Q, Q_N | 55.4 | Q_N | 8.5 | 12 | 10 |
| 0.0186 | 1.263 | 12.7 | Q, Q_N | 18.6 | Q_N | 5.9 | 12 | 11 |
| 0.0186 | 2.5074 | -22.9 | Q, Q_N | -18.6 | Q_N | 4.3 | 12 | 11 |
| 0.51636 | 0.0186 | 263.0 | Q, Q_N | 293.9 | Q_N | 30.8 | 11 | 8 |
| 0.51636 | 0.51636 | 198.1 | Q, Q_N | 208.0 | Q_N | 9.9 | 10 | 9 |
| 0.51636 | 1.263 | 163.5 | Q, Q_N | 169.5 | Q_N | 6.1 | 10 | 9 |
| 0.51636 | 2.5074 | 125.0 | Q, Q_N | 129.9 | Q_N | 5.0 | 10 | 9 |
| 1.263 | 0.0186 | 394.0 | Q, Q_N | 428.1 | Q_N | 34.1 | 9 | 8 |
| 1.263 | 0.51636 | 325.8 | Q, Q_N | 337.9 | Q_N | 12.1 | 9 | 8 |
| 1.263 | 1.263 | 286.2 | Q, Q_N | 293.9 | Q_N | 7.7 | 9 | 7 |
| 1.263 | 2.5074 | 248.7 | Q, Q_N | 254.2 | Q, Q_N | 5.5 | 9 | 8 |
| 2.5074 | 0.0186 | 532.6 | Q, Q_N | 572.2 | Q_N | 39.6 | 8 | 7 |
| 2.5074 | 0.51636 | 464.4 | Q, Q_N | 479.8 | Q_N | 15.4 | 8 | 7 |
| 2.5074 | 1.263 | 424.8 | Q, Q_N | 434.7 | Q_N | 9.9 | 9 | 8 |
| 2.5074 | 2.5074 | 387.4 | Q, Q_N | 394.0 | Q_N | 6.6 | 9 | 8 |

## Setup of D falling to CLK when !SCE

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 123.8 | Q, Q_N | 180.5 | Q_N | 56.7 | 15 | 9 |
| 0.0186 | 0.51636 | -0.8 | Q, Q_N | 49.5 | Q_N | 50.3 | 12 | 11 |
| 0.0186 | 1.263 | -80.3 | Q, Q_N | -27.8 | Q_N | 52.5 | 11 | 11 |
| 0.0186 | 2.5074 | -160.1 | Q, Q_N | -91.9 | Q_N | 68.2 | 10 | 10 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 332.9 | Q_N | 56.1 | 11 | 8 |
| 0.51636 | 0.51636 | 155.7 | Q, Q_N | 203.0 | Q_N | 47.3 | 10 | 9 |
| 0.51636 | 1.263 | 74.3 | Q, Q_N | 122.7 | Q_N | 48.4 | 11 | 9 |
| 0.51636 | 2.5074 | -8.8 | Q, Q_N | 57.5 | Q_N | 66.3 | 12 | 10 |
| 1.263 | 0.0186 | 400.0 | Q, Q_N | 459.4 | Q_N | 59.4 | 9 | 7 |
| 1.263 | 0.51636 | 284.4 | Q, Q_N | 332.9 | Q_N | 48.4 | 9 | 8 |
| 1.263 | 1.263 | 203.6 | Q, Q_N | 249.8 | Q_N | 46.2 | 10 | 8 |
| 1.263 | 2.5074 | 121.6 | Q, Q_N | 179.4 | Q_N | 57.8 | 10 | 9 |
| 2.5074 | 0.0186 | 525.4 | Q, Q_N | 589.2 | Q_N | 63.8 | 8 | 7 |
| 2.5074 | 0.51636 | 414.3 | Q, Q_N | 464.9 | Q_N | 50.6 | 9 | 7 |
| 2.5074 | 1.263 | 337.3 | Q, Q_N | 382.4 | Q_N | 45.1 | 9 | 8 |
| 2.5074 | 2.5074 | 256.9 | Q, Q_N | 309.7 | Q_N | 52.8 | 9 | 8 |

## Hold of D rising to CLK when !SCE

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.3 | Q, Q_N | -87.2 | Q_N | 15.1 | 16 | 10 |
| 0.0186 | 0.51636 | -41.9 | Q, Q_N | -34.5 | Q_N | 7.4 | 12 | 11 |
| 0.0186 | 1.263 | -5.4 | Q, Q_N | -1.0 | Q_N | 4.4 | 12 | 11 |
| 0.0186 | 2.5074 | 32.9 | Q, Q_N | 36.0 | Q_N | 3.2 | 12 | 11 |
| 0.51636 | 0.0186 | -258.6 | Q, Q_N | -238.8 | Q_N | 19.8 | 11 | 8 |
| 0.51636 | 0.51636 | -193.6 | Q, Q_N | -184.3 | Q_N | 9.4 | 10 | 9 |
| 0.51636 | 1.263 | -155.7 | Q, Q_N | -149.6 | Q_N | 6.1 | 10 | 8 |
| 0.51636 | 2.5074 | -114.4 | Q, Q_N | -111.1 | Q_N | 3.3 | 10 | 8 |
| 1.263 | 0.0186 | -387.3 | Q, Q_N | -355.4 | Q_N | 31.9 | 9 | 8 |
| 1.263 | 0.51636 | -318.0 | Q, Q_N | -305.9 | Q_N | 12.1 | 9 | 8 |
| 1.263 | 1.263 | -277.3 | Q, Q_N | -271.8 | Q, Q_N | 5.5 | 9 | 8 |
| 1.263 | 2.5074 | -237.7 | Q, Q_N | -234.4 | Q, Q_N | 3.3 | 9 | 8 |
| 2.5074 | 0.0186 | -523.7 | Q, Q_N | -477.5 | Q_N | 46.2 | 8 | 7 |
| 2.5074 | 0.51636 | -455.5 | Q, Q_N | -437.9 | Q_N | 17.6 | 8 | 8 |
| 2.5074 | 1.263 | -415.9 | Q, Q_N | -407.1 | Q_N | 8.8 | 9 | 8 |
| 2.5074 | 2.5074 | -377.4 | Q, Q_N | -373.0 | Q, Q_N | 4.4 | 9 | 8 |

## Hold of D falling to CLK when !SCE

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -115.9 | Q, Q_N | -97.5 | Q_N | 18.4 | 15 | 10 |
| 0.0186 | 0.51636 | 5.4 | Q, Q_N | 17.5 | Q_N | 12.1 | 12 | 11 |
| 0.0186 | 1.263 | 83.3 | Q, Q_N | 92.3 | Q_N | 9.1 | 11 | 10 |
| 0.0186 | 2.5074 | 161.4 | Q, Q_N | 168.0 | Q_N | 6.6 | 10 | 9 |
| 0.51636 | 0.0186 | -266.6 | Q, Q_N | -245.7 | Q_N | 20.9 | 11 | 8 |
| 0.51636 | 0.51636 | -149.4 | Q, Q_N | -135.1 | Q_N | 14.3 | 10 | 9 |
| 0.51636 | 1.263 | -71.0 | Q, Q_N | -59.5 | Q_N | 11.6 | 11 | 10 |
| 0.51636 | 2.5074 | 11.8 | Q, Q_N | 21.4 | Q_N | 9.6 | 12 | 11 |
| 1.263 | 0.0186 | -389.9 | Q, Q_N | -360.1 | Q_N | 29.7 | 9 | 7 |
| 1.263 | 0.51636 | -276.5 | Q, Q_N | -256.7 | Q_N | 19.8 | 9 | 8 |
| 1.263 | 1.263 | -198.4 | Q, Q_N | -181.9 | Q_N | 16.5 | 10 | 9 |
| 1.263 | 2.5074 | -115.9 | Q, Q_N | -102.1 | Q_N | 13.8 | 10 | 10 |
| 2.5074 | 0.0186 | -513.1 | Q, Q_N | -471.3 | Q_N | 41.8 | 8 | 6 |
| 2.5074 | 0.51636 | -405.3 | Q, Q_N | -380.0 | Q_N | 25.3 | 9 | 8 |
| 2.5074 | 1.263 | -329.3 | Q, Q_N | -308.4 | Q_N | 20.9 | 9 | 8 |
| 2.5074 | 2.5074 | -249.0 | Q, Q_N | -232.5 | Q_N | 16.5 | 9 | 8 |

## Setup of SCD rising to CLK when SCE

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 134.0 | Q, Q_N | 163.7 | Q_N | 29.7 | 15 | 9 |
| 0.0186 | 0.51636 | 74.8 | Q, Q_N | 83.4 | Q_N | 8.5 | 11 | 10 |
| 0.0186 | 1.263 | 41.1 | Q, Q_N | 47.2 | Q_N | 6.1 | 12 | 11 |
| 0.0186 | 2.5074 | 5.2 | Q, Q_N | 9.6 | Q_N | 4.4 | 12 | 11 |
| 0.51636 | 0.0186 | 297.9 | Q, Q_N | 327.6 | Q_N | 29.7 | 11 | 8 |
| 0.51636 | 0.51636 | 236.3 | Q, Q_N | 245.1 | Q, Q_N | 8.8 | 9 | 7 |
| 0.51636 | 1.263 | 201.1 | Q, Q_N | 206.6 | Q_N | 5.5 | 10 | 8 |
| 0.51636 | 2.5074 | 163.7 | Q, Q_N | 168.6 | Q_N | 5.0 | 10 | 9 |
| 1.263 | 0.0186 | 447.6 | Q, Q_N | 480.6 | Q_N | 33.0 | 10 | 7 |
| 1.263 | 0.51636 | 382.6 | Q, Q_N | 392.5 | Q_N | 9.9 | 9 | 8 |
| 1.263 | 1.263 | 347.4 | Q, Q_N | 354.0 | Q_N | 6.6 | 9 | 7 |
| 1.263 | 2.5074 | 310.0 | Q, Q_N | 315.5 | Q_N | 5.5 | 9 | 8 |
| 2.5074 | 0.0186 | 612.6 | Q, Q_N | 650.0 | Q_N | 37.4 | 10 | 7 |
| 2.5074 | 0.51636 | 548.8 | Q, Q_N | 564.2 | Q_N | 15.4 | 8 | 7 |
| 2.5074 | 1.263 | 513.6 | Q, Q_N | 520.2 | Q, Q_N | 6.6 | 8 | 6 |
| 2.5074 | 2.5074 | 476.2 | Q, Q_N | 482.8 | Q_N | 6.6 | 8 | 7 |

## Setup of SCD falling to CLK when SCE

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 157.7 | Q, Q_N | 214.4 | Q_N | 56.7 | 15 | 9 |
| 0.0186 | 0.51636 | 33.2 | Q, Q_N | 83.3 | Q_N | 50.1 | 12 | 10 |
| 0.0186 | 1.263 | -45.8 | Q, Q_N | 6.6 | Q_N | 52.4 | 12 | 11 |
| 0.0186 | 2.5074 | -124.5 | Q, Q_N | -57.7 | Q_N | 66.8 | 10 | 10 |
| 0.51636 | 0.0186 | 303.0 | Q, Q_N | 360.2 | Q_N | 57.2 | 11 | 8 |
| 0.51636 | 0.51636 | 181.4 | Q, Q_N | 228.7 | Q_N | 47.3 | 10 | 8 |
| 0.51636 | 1.263 | 101.3 | Q, Q_N | 150.3 | Q_N | 49.0 | 11 | 9 |
| 0.51636 | 2.5074 | 19.1 | Q, Q_N | 86.7 | Q_N | 67.7 | 12 | 10 |
| 1.263 | 0.0186 | 428.4 | Q, Q_N | 490.0 | Q_N | 61.6 | 9 | 7 |
| 1.263 | 0.51636 | 310.7 | Q, Q_N | 359.1 | Q_N | 48.4 | 9 | 7 |
| 1.263 | 1.263 | 233.6 | Q, Q_N | 277.6 | Q_N | 44.0 | 9 | 8 |
| 1.263 | 2.5074 | 151.1 | Q, Q_N | 210.0 | Q_N | 58.9 | 10 | 9 |
| 2.5074 | 0.0186 | 562.6 | Q, Q_N | 626.4 | Q_N | 63.8 | 8 | 7 |
| 2.5074 | 0.51636 | 450.4 | Q, Q_N | 498.8 | Q_N | 48.4 | 8 | 7 |
| 2.5074 | 1.263 | 372.3 | Q, Q_N | 416.3 | Q_N | 44.0 | 9 | 8 |
| 2.5074 | 2.5074 | 294.2 | Q, Q_N | 344.8 | Q_N | 50.6 | 9 | 8 |

## Hold of SCD rising to CLK when SCE

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -124.9 | Q, Q_N | -109.0 | Q_N | 16.0 | 15 | 10 |
| 0.0186 | 0.51636 | -65.5 | Q, Q_N | -58.1 | Q_N | 7.4 | 11 | 10 |
| 0.0186 | 1.263 | -30.4 | Q, Q_N | -25.6 | Q_N | 4.8 | 12 | 11 |
| 0.0186 | 2.5074 | 7.8 | Q, Q_N | 10.5 | Q_N | 2.8 | 12 | 11 |
| 0.51636 | 0.0186 | -283.4 | Q, Q_N | -262.5 | Q_N | 20.9 | 11 | 7 |
| 0.51636 | 0.51636 | -221.8 | Q, Q_N | -213.0 | Q_N | 8.8 | 9 | 8 |
| 0.51636 | 1.263 | -184.9 | Q, Q_N | -179.4 | Q_N | 5.5 | 10 | 9 |
| 0.51636 | 2.5074 | -146.9 | Q, Q_N | -143.1 | Q_N | 3.9 | 10 | 9 |
| 1.263 | 0.0186 | -425.3 | Q, Q_N | -395.6 | Q_N | 29.7 | 11 | 8 |
| 1.263 | 0.51636 | -364.8 | Q, Q_N | -352.7 | Q_N | 12.1 | 9 | 8 |
| 1.263 | 1.263 | -326.3 | Q, Q_N | -319.7 | Q_N | 6.6 | 9 | 8 |
| 1.263 | 2.5074 | -288.9 | Q, Q_N | -284.5 | Q_N | 4.4 | 9 | 7 |
| 2.5074 | 0.0186 | -583.7 | Q, Q_N | -541.9 | Q_N | 41.8 | 10 | 7 |
| 2.5074 | 0.51636 | -526.5 | Q, Q_N | -511.1 | Q_N | 15.4 | 8 | 7 |
| 2.5074 | 1.263 | -491.3 | Q, Q_N | -480.3 | Q_N | 11.0 | 8 | 6 |
| 2.5074 | 2.5074 | -453.9 | Q, Q_N | -449.5 | Q, Q_N | 4.4 | 8 | 6 |

## Hold of SCD falling to CLK when SCE

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -147.0 | Q, Q_N | -126.6 | Q_N | 20.4 | 15 | 9 |
| 0.0186 | 0.51636 | -26.9 | Q, Q_N | -14.1 | Q_N | 12.8 | 12 | 11 |
| 0.0186 | 1.263 | 48.6 | Q, Q_N | 58.8 | Q_N | 10.2 | 12 | 10 |
| 0.0186 | 2.5074 | 126.2 | Q, Q_N | 133.9 | Q_N | 7.7 | 10 | 9 |
| 0.51636 | 0.0186 | -287.8 | Q, Q_N | -265.8 | Q_N | 22.0 | 11 | 8 |
| 0.51636 | 0.51636 | -171.7 | Q, Q_N | -158.0 | Q_N | 13.8 | 10 | 9 |
| 0.51636 | 1.263 | -94.7 | Q, Q_N | -83.4 | Q_N | 11.3 | 11 | 9 |
| 0.51636 | 2.5074 | -15.4 | Q, Q_N | -5.7 | Q_N | 9.6 | 12 | 11 |
| 1.263 | 0.0186 | -411.0 | Q, Q_N | -382.4 | Q_N | 28.6 | 9 | 7 |
| 1.263 | 0.51636 | -299.9 | Q, Q_N | -282.3 | Q_N | 17.6 | 9 | 8 |
| 1.263 | 1.263 | -224.0 | Q, Q_N | -210.8 | Q_N | 13.2 | 9 | 8 |
| 1.263 | 2.5074 | -145.3 | Q, Q_N | -133.8 | Q_N | 11.6 | 10 | 9 |
| 2.5074 | 0.0186 | -543.1 | Q, Q_N | -503.5 | Q_N | 39.6 | 8 | 7 |
| 2.5074 | 0.51636 | -436.4 | Q, Q_N | -413.2 | Q_N | 23.1 | 9 | 8 |
| 2.5074 | 1.263 | -361.5 | Q, Q_N | -343.9 | Q_N | 17.6 | 9 | 7 |
| 2.5074 | 2.5074 | -286.7 | Q, Q_N | -271.3 | Q_N | 15.4 | 9 | 7 |

## Setup of SCE rising to CLK

Each entry is the larger of the two levels that the scan enable's edge selects, and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 162.8 | Q, Q_N, selecting 0 | 220.0 | Q_N, selecting 0 | 57.2 | 30 | 18 |
| 0.0186 | 0.51636 | 56.1 | Q, Q_N, selecting 1 | 88.9 | Q_N, selecting 0 | 32.9 | 23 | 20 |
| 0.0186 | 1.263 | 22.8 | Q, Q_N, selecting 1 | 28.7 | Q_N, selecting 1 | 5.9 | 24 | 22 |
| 0.0186 | 2.5074 | -12.8 | Q, Q_N, selecting 1 | -8.6 | Q_N, selecting 1 | 4.3 | 22 | 22 |
| 0.51636 | 0.0186 | 284.2 | Q, Q_N, selecting 1 | 324.5 | Q_N, selecting 0 | 40.3 | 20 | 16 |
| 0.51636 | 0.51636 | 219.3 | Q, Q_N, selecting 1 | 229.2 | Q_N, selecting 1 | 9.9 | 20 | 17 |
| 0.51636 | 1.263 | 181.9 | Q, Q_N, selecting 1 | 189.1 | Q_N, selecting 1 | 7.2 | 21 | 18 |
| 0.51636 | 2.5074 | 145.0 | Q, Q_N, selecting 1 | 150.0 | Q_N, selecting 1 | 5.0 | 22 | 20 |
| 1.263 | 0.0186 | 427.3 | Q, Q_N, selecting 1 | 462.5 | Q_N, selecting 1 | 35.2 | 20 | 14 |
| 1.263 | 0.51636 | 359.0 | Q, Q_N, selecting 1 | 371.2 | Q_N, selecting 1 | 12.1 | 21 | 16 |
| 1.263 | 1.263 | 320.5 | Q, Q_N, selecting 1 | 328.2 | Q_N, selecting 1 | 7.7 | 19 | 17 |
| 1.263 | 2.5074 | 282.0 | Q, Q_N, selecting 1 | 287.5 | Q_N, selecting 1 | 5.5 | 20 | 17 |
| 2.5074 | 0.0186 | 581.3 | Q, Q_N, selecting 1 | 620.9 | Q_N, selecting 1 | 39.6 | 19 | 14 |
| 2.5074 | 0.51636 | 515.3 | Q, Q_N, selecting 1 | 528.5 | Q, Q_N, selecting 1 | 13.2 | 19 | 15 |
| 2.5074 | 1.263 | 475.7 | Q, Q_N, selecting 1 | 484.5 | Q, Q_N, selecting 1 | 8.8 | 17 | 14 |
| 2.5074 | 2.5074 | 436.1 | Q, Q_N, selecting 1 | 442.7 | Q, Q_N, selecting 1 | 6.6 | 19 | 15 |

## Setup of SCE falling to CLK

Each entry is the larger of the two levels that the scan enable's edge selects, and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 138.5 | Q, Q_N, selecting 1 | 183.3 | Q_N, selecting 0 | 44.8 | 30 | 18 |
| 0.0186 | 0.51636 | 79.4 | Q, Q_N, selecting 1 | 87.9 | Q_N, selecting 1 | 8.5 | 23 | 21 |
| 0.0186 | 1.263 | 45.1 | Q, Q_N, selecting 1 | 51.0 | Q_N, selecting 1 | 5.9 | 23 | 22 |
| 0.0186 | 2.5074 | 8.8 | Q, Q_N, selecting 1 | 13.1 | Q_N, selecting 1 | 4.3 | 22 | 21 |
| 0.51636 | 0.0186 | 262.0 | Q, Q_N, selecting 0 | 319.2 | Q_N, selecting 0 | 57.2 | 18 | 15 |
| 0.51636 | 0.51636 | 184.4 | Q, Q_N, selecting 1 | 192.6 | Q_N, selecting 1 | 8.3 | 20 | 18 |
| 0.51636 | 1.263 | 150.3 | Q, Q_N, selecting 1 | 156.3 | Q_N, selecting 1 | 6.1 | 21 | 18 |
| 0.51636 | 2.5074 | 112.9 | Q, Q_N, selecting 1 | 117.8 | Q_N, selecting 1 | 5.0 | 22 | 20 |
| 1.263 | 0.0186 | 368.7 | Q, Q_N, selecting 0 | 429.2 | Q_N, selecting 0 | 60.5 | 18 | 16 |
| 1.263 | 0.51636 | 252.1 | Q, Q_N, selecting 0 | 299.4 | Q_N, selecting 0 | 47.3 | 18 | 15 |
| 1.263 | 1.263 | 211.9 | Q, Q_N, selecting 1 | 218.5 | Q_N, selecting 0 | 6.6 | 20 | 18 |
| 1.263 | 2.5074 | 175.0 | Q, Q_N, selecting 1 | 179.4 | Q, Q_N, selecting 1 | 4.4 | 21 | 18 |
| 2.5074 | 0.0186 | 478.7 | Q, Q_N, selecting 0 | 542.5 | Q_N, selecting 0 | 63.8 | 17 | 15 |
| 2.5074 | 0.51636 | 367.6 | Q, Q_N, selecting 0 | 417.1 | Q_N, selecting 0 | 49.5 | 20 | 16 |
| 2.5074 | 1.263 | 289.5 | Q, Q_N, selecting 0 | 334.6 | Q_N, selecting 0 | 45.1 | 18 | 16 |
| 2.5074 | 2.5074 | 236.7 | Q, Q_N, selecting 1 | 263.6 | Q_N, selecting 0 | 27.0 | 19 | 16 |

## Hold of SCE rising to CLK

Each entry is the larger of the two levels that the scan enable's edge selects, and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -111.4 | Q, Q_N, selecting 1 | -95.4 | Q_N, selecting 1 | 16.0 | 31 | 19 |
| 0.0186 | 0.51636 | -33.4 | Q, Q_N, selecting 0 | -21.3 | Q_N, selecting 0 | 12.1 | 24 | 22 |
| 0.0186 | 1.263 | 43.9 | Q, Q_N, selecting 0 | 53.0 | Q_N, selecting 0 | 9.1 | 24 | 22 |
| 0.0186 | 2.5074 | 121.5 | Q, Q_N, selecting 0 | 128.6 | Q_N, selecting 0 | 7.2 | 22 | 20 |
| 0.51636 | 0.0186 | -260.0 | Q, Q_N, selecting 0 | -240.1 | Q_N, selecting 0 | 19.8 | 20 | 14 |
| 0.51636 | 0.51636 | -138.9 | Q, Q_N, selecting 0 | -126.8 | Q_N, selecting 0 | 12.1 | 20 | 18 |
| 0.51636 | 1.263 | -60.8 | Q, Q_N, selecting 0 | -51.2 | Q_N, selecting 0 | 9.6 | 21 | 19 |
| 0.51636 | 2.5074 | 17.5 | Q, Q_N, selecting 0 | 25.2 | Q_N, selecting 0 | 7.7 | 22 | 19 |
| 1.263 | 0.0186 | -333.7 | Q, Q_N, selecting 0 | -313.9 | Q_N, selecting 0 | 19.8 | 20 | 16 |
| 1.263 | 0.51636 | -213.2 | Q, Q_N, selecting 0 | -200.5 | Q_N, selecting 0 | 12.7 | 19 | 16 |
| 1.263 | 1.263 | -135.1 | Q, Q_N, selecting 0 | -125.7 | Q_N, selecting 0 | 9.4 | 19 | 16 |
| 1.263 | 2.5074 | -55.6 | Q, Q_N, selecting 0 | -48.0 | Q_N, selecting 0 | 7.6 | 20 | 19 |
| 2.5074 | 0.0186 | -418.4 | Q, Q_N, selecting 0 | -398.6 | Q_N, selecting 0 | 19.8 | 19 | 15 |
| 2.5074 | 0.51636 | -300.7 | Q, Q_N, selecting 0 | -287.5 | Q_N, selecting 0 | 13.2 | 17 | 14 |
| 2.5074 | 1.263 | -221.4 | Q, Q_N, selecting 0 | -212.1 | Q_N, selecting 0 | 9.4 | 17 | 15 |
| 2.5074 | 2.5074 | -142.8 | Q, Q_N, selecting 0 | -135.1 | Q_N, selecting 0 | 7.7 | 19 | 17 |

## Hold of SCE falling to CLK

Each entry is the larger of the two levels that the scan enable's edge selects, and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -117.0 | Q, Q_N, selecting 0 | -98.6 | Q_N, selecting 0 | 18.4 | 30 | 19 |
| 0.0186 | 0.51636 | 4.4 | Q, Q_N, selecting 0 | 15.8 | Q_N, selecting 0 | 11.4 | 23 | 21 |
| 0.0186 | 1.263 | 81.5 | Q, Q_N, selecting 0 | 90.5 | Q_N, selecting 0 | 9.1 | 23 | 21 |
| 0.0186 | 2.5074 | 159.6 | Q, Q_N, selecting 0 | 166.7 | Q_N, selecting 0 | 7.2 | 22 | 20 |
| 0.51636 | 0.0186 | -237.9 | Q, Q_N, selecting 1 | -222.5 | Q_N, selecting 1 | 15.4 | 18 | 16 |
| 0.51636 | 0.51636 | -131.2 | Q, Q_N, selecting 0 | -117.5 | Q_N, selecting 0 | 13.8 | 20 | 17 |
| 0.51636 | 1.263 | -51.7 | Q, Q_N, selecting 0 | -41.5 | Q_N, selecting 0 | 10.2 | 22 | 20 |
| 0.51636 | 2.5074 | 28.9 | Q, Q_N, selecting 0 | 38.1 | Q_N, selecting 0 | 9.2 | 23 | 21 |
| 1.263 | 0.0186 | -298.5 | Q, Q_N, selecting 1 | -283.0 | Q_N, selecting 1 | 15.4 | 18 | 16 |
| 1.263 | 0.51636 | -236.8 | Q, Q_N, selecting 1 | -225.8 | Q_N, selecting 0 | 11.0 | 18 | 14 |
| 1.263 | 1.263 | -165.3 | Q, Q_N, selecting 0 | -149.9 | Q_N, selecting 0 | 15.4 | 20 | 18 |
| 1.263 | 2.5074 | -84.2 | Q, Q_N, selecting 0 | -72.1 | Q_N, selecting 0 | 12.1 | 21 | 18 |
| 2.5074 | 0.0186 | -359.0 | Q, Q_N, selecting 1 | -342.5 | Q_N, selecting 1 | 16.5 | 17 | 15 |
| 2.5074 | 0.51636 | -298.5 | Q, Q_N, selecting 1 | -291.8 | Q_N, selecting 1 | 6.6 | 18 | 15 |
| 2.5074 | 1.263 | -259.9 | Q, Q_N, selecting 1 | -256.6 | Q, Q_N, selecting 1 | 3.3 | 18 | 16 |
| 2.5074 | 2.5074 | -202.2 | Q, Q_N, selecting 0 | -186.2 | Q_N, selecting 0 | 16.0 | 19 | 17 |

## Non seq setup of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 103.7 | Q, Q_N | 103.7 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | 92.2 | Q, Q_N | 92.2 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 1.263 | 100.2 | Q, Q_N | 100.2 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 2.5074 | 108.4 | Q, Q_N | 108.4 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.0186 | 246.8 | Q, Q_N | 246.8 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | 195.6 | Q, Q_N | 195.6 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 1.263 | 186.3 | Q, Q_N | 186.3 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | 186.3 | Q, Q_N | 186.3 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | 375.5 | Q, Q_N | 375.5 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | 301.8 | Q, Q_N | 301.8 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 1.263 | 278.7 | Q, Q_N | 278.7 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | 264.4 | Q, Q_N | 264.4 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | 520.7 | Q, Q_N | 520.7 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | 436.0 | Q, Q_N | 436.0 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 1.263 | 400.8 | Q, Q_N | 400.8 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 2.5074 | 378.8 | Q, Q_N | 378.8 | Q, Q_N | 0.0 | 9 | 0 |

## Non seq hold of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -103.4 | Q, Q_N | -103.4 | Q, Q_N | 0.0 | 16 | 0 |
| 0.0186 | 0.51636 | -91.9 | Q, Q_N | -91.9 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 1.263 | -99.9 | Q, Q_N | -99.9 | Q, Q_N | 0.0 | 11 | 0 |
| 0.0186 | 2.5074 | -108.1 | Q, Q_N | -108.1 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.0186 | -246.5 | Q, Q_N | -246.5 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -194.8 | Q, Q_N | -194.8 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 1.263 | -186.0 | Q, Q_N | -186.0 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | -185.4 | Q, Q_N | -185.4 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -374.1 | Q, Q_N | -374.1 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -301.5 | Q, Q_N | -301.5 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -277.3 | Q, Q_N | -277.3 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | -263.0 | Q, Q_N | -263.0 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -519.4 | Q, Q_N | -519.4 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -434.6 | Q, Q_N | -434.6 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 1.263 | -399.4 | Q, Q_N | -399.4 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 2.5074 | -377.4 | Q, Q_N | -377.4 | Q, Q_N | 0.0 | 9 | 0 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 78.3 | 95.1 | 95.1 | stored 1 | 24 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 101.1 | 126.7 | 126.7 | stored 1 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 147.1 | 130.6 | 147.1 | CLK low | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Minimum pulse width of SET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| SET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 92.3 | 69.2 | 92.3 | CLK low | 24 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Clock-to-output in the scan modes

The two scan modes differ by at most 0.3 ps (Q rising_edge rise transition at 1, 0), 0.14 times the accuracy bound there, so the library writes one rising_edge group with the slower of the two at every entry.

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B when !SCE | 16 | 10.7 | 9.0 |
| removal rise RESET_B when !SCE | 16 | 10.6 | 0.0 |
| recovery rise SET_B when !SCE | 16 | 10.6 | 11.1 |
| removal rise SET_B when !SCE | 16 | 10.6 | 0.0 |
| recovery rise RESET_B when SCE | 16 | 10.7 | 9.0 |
| removal rise RESET_B when SCE | 16 | 10.6 | 0.0 |
| recovery rise SET_B when SCE | 16 | 10.6 | 11.1 |
| removal rise SET_B when SCE | 16 | 10.6 | 0.0 |
| setup rise D when !SCE | 16 | 10.2 | 8.6 |
| setup fall D when !SCE | 16 | 10.3 | 8.7 |
| hold rise D when !SCE | 16 | 10.2 | 8.7 |
| hold fall D when !SCE | 16 | 10.3 | 8.9 |
| setup rise SCD when SCE | 16 | 10.1 | 8.1 |
| setup fall SCD when SCE | 16 | 10.2 | 8.5 |
| hold rise SCD when SCE | 16 | 10.1 | 8.2 |
| hold fall SCD when SCE | 16 | 10.3 | 8.6 |
| setup rise SCE | 16 | 21.0 | 17.2 |
| setup fall SCE | 16 | 20.6 | 17.7 |
| hold rise SCE | 16 | 20.9 | 17.6 |
| hold fall SCE | 16 | 20.6 | 17.8 |
| non_seq_setup rise SET_B | 16 | 10.2 | 0.0 |
| non_seq_hold rise SET_B | 16 | 10.2 | 0.0 |
| pulse high CLK | 8 | 3.8 | |
| pulse low CLK | 8 | 3.6 | |
| pulse low RESET_B | 8 | 3.5 | |
| pulse low SET_B | 8 | 3.8 | |

The run made 7526 ngspice runs (14 more came from the cache, and 0 cache entries could not be read and were rerun) in 116.6 CPU minutes on 2 workers.
