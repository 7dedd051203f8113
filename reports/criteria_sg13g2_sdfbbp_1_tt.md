# Constraints of sg13g2_sdfbbp_1 at tt

Run tt-20261221T073851Z: tt, 1.2 V, 25 C, tau 281.7 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.1 | Q, Q_N, from operating point | 76.2 | Q_N, from operating point | 34.1 | 32 | 20 |
| 0.0186 | 0.51636 | -64.9 | Q, Q_N, from operating point | -42.1 | Q_N, from operating point | 22.8 | 22 | 20 |
| 0.0186 | 1.263 | -134.2 | Q, Q_N, from operating point | -113.3 | Q_N, from operating point | 20.9 | 20 | 18 |
| 0.0186 | 2.5074 | -209.0 | Q, Q_N, from operating point | -188.7 | Q_N, from operating point | 20.4 | 20 | 18 |
| 0.51636 | 0.0186 | 186.8 | Q, Q_N, from operating point | 224.2 | Q_N, from operating point | 37.4 | 24 | 16 |
| 0.51636 | 0.51636 | 77.9 | Q, Q_N, from operating point | 104.0 | Q_N, from operating point | 26.1 | 22 | 20 |
| 0.51636 | 1.263 | 6.4 | Q, Q_N, from operating point | 28.9 | Q_N, from operating point | 22.6 | 22 | 20 |
| 0.51636 | 2.5074 | -68.2 | Q, Q_N, from operating point | -47.6 | Q_N, from operating point | 20.6 | 22 | 20 |
| 1.263 | 0.0186 | 289.1 | Q, Q_N, from operating point | 334.2 | Q_N, from operating point | 45.1 | 18 | 16 |
| 1.263 | 0.51636 | 177.4 | Q, Q_N, from operating point | 210.5 | Q_N, from operating point | 33.0 | 20 | 18 |
| 1.263 | 1.263 | 105.7 | Q, Q_N, from operating point | 132.6 | Q_N, from operating point | 27.0 | 22 | 18 |
| 1.263 | 2.5074 | 29.2 | Q, Q_N, from operating point | 53.7 | Q_N, from operating point | 24.5 | 22 | 20 |
| 2.5074 | 0.0186 | 394.8 | Q, Q_N, from operating point | 454.6 | Q_N, from capture | 59.8 | 18 | 13 |
| 2.5074 | 0.51636 | 283.6 | Q, Q_N, from operating point | 326.5 | Q_N, from operating point | 42.9 | 18 | 16 |
| 2.5074 | 1.263 | 208.8 | Q, Q_N, from operating point | 242.9 | Q_N, from operating point | 34.1 | 20 | 16 |
| 2.5074 | 2.5074 | 132.3 | Q, Q_N, from operating point | 162.6 | Q_N, from operating point | 30.3 | 20 | 18 |

## Removal of RESET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.7 | Q, Q_N, from capture | -36.7 | Q, Q_N, from capture | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | 72.2 | Q, Q_N, from capture | 72.2 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | 143.7 | Q, Q_N, from capture | 143.7 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 2.5074 | 220.7 | Q, Q_N, from capture | 220.7 | Q, Q_N, from capture | 0.0 | 19 | 0 |
| 0.51636 | 0.0186 | -180.9 | Q, Q_N, from capture | -180.9 | Q, Q_N, from capture | 0.0 | 24 | 0 |
| 0.51636 | 0.51636 | -70.3 | Q, Q_N, from capture | -70.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 1.263 | 2.0 | Q, Q_N, from capture | 2.0 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 2.5074 | 78.2 | Q, Q_N, from capture | 78.2 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 0.0186 | -282.1 | Q, Q_N, from capture | -282.1 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 0.51636 | -171.0 | Q, Q_N, from capture | -171.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 1.263 | -97.3 | Q, Q_N, from capture | -97.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 2.5074 | -20.2 | Q, Q_N, from capture | -20.2 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 0.0186 | -389.9 | Q, Q_N, from capture | -389.9 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.51636 | -277.7 | Q, Q_N, from capture | -277.7 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 1.263 | -202.3 | Q, Q_N, from capture | -202.3 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 2.5074 | -124.2 | Q, Q_N, from capture | -124.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |

## Recovery of SET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -28.0 | Q, Q_N, from operating point | 36.7 | Q_N, from operating point | 64.6 | 32 | 20 |
| 0.0186 | 0.51636 | -156.7 | Q, Q_N, from operating point | -104.2 | Q_N, from operating point | 52.5 | 20 | 20 |
| 0.0186 | 1.263 | -240.3 | Q, Q_N, from operating point | -200.2 | Q_N, from operating point | 40.2 | 18 | 18 |
| 0.0186 | 2.5074 | -325.1 | Q, Q_N, from operating point | -292.1 | Q_N, from operating point | 33.0 | 18 | 16 |
| 0.51636 | 0.0186 | 62.0 | Q, Q_N, from operating point | 178.6 | Q_N, from operating point | 116.6 | 22 | 22 |
| 0.51636 | 0.51636 | -63.2 | Q, Q_N, from operating point | 31.7 | Q_N, from operating point | 94.9 | 22 | 24 |
| 0.51636 | 1.263 | -145.7 | Q, Q_N, from operating point | -65.1 | Q_N, from operating point | 80.6 | 20 | 24 |
| 0.51636 | 2.5074 | -230.4 | Q, Q_N, from operating point | -158.4 | Q_N, from operating point | 72.1 | 18 | 20 |
| 1.263 | 0.0186 | 120.3 | Q, Q_N, from operating point | 488.5 | Q_N, from capture | 368.2 | 20 | 22 |
| 1.263 | 0.51636 | -3.5 | Q, Q_N, from operating point | 252.9 | Q, from operating point | 256.4 | 22 | 24 |
| 1.263 | 1.263 | -85.2 | Q, Q_N, from operating point | 115.1 | Q, from operating point | 200.3 | 22 | 23 |
| 1.263 | 2.5074 | -168.8 | Q, Q_N, from operating point | 3.1 | Q, from operating point | 171.9 | 20 | 24 |
| 2.5074 | 0.0186 | 192.4 | Q, Q_N, from operating point | 1107.8 | Q, Q_N, from operating point | 915.4 | 20 | 24 |
| 2.5074 | 0.51636 | 70.5 | Q, Q_N, from operating point | 765.9 | Q, from operating point | 695.4 | 22 | 26 |
| 2.5074 | 1.263 | -9.6 | Q, Q_N, from operating point | 558.2 | Q, from operating point | 567.8 | 22 | 26 |
| 2.5074 | 2.5074 | -93.7 | Q, Q_N, from operating point | 365.1 | Q, from operating point | 458.8 | 22 | 24 |

## Removal of SET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.6 | Q, Q_N, from capture | 33.6 | Q, Q_N, from capture | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | 160.7 | Q, Q_N, from capture | 160.7 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 243.2 | Q, Q_N, from capture | 243.2 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.0186 | 2.5074 | 326.9 | Q, Q_N, from capture | 326.9 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.0186 | -51.9 | Q, Q_N, from capture | -51.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | 71.9 | Q, Q_N, from capture | 71.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 1.263 | 152.2 | Q, Q_N, from capture | 152.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 2.5074 | 234.7 | Q, Q_N, from capture | 234.7 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 0.0186 | -111.3 | Q, Q_N, from capture | -111.3 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.51636 | 11.9 | Q, Q_N, from capture | 11.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 1.263 | 91.4 | Q, Q_N, from capture | 91.4 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 2.5074 | 171.2 | Q, Q_N, from capture | 171.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.0186 | -184.5 | Q, Q_N, from capture | -184.5 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | -61.8 | Q, Q_N, from capture | -61.8 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 1.263 | 17.4 | Q, Q_N, from capture | 17.4 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 2.5074 | 99.4 | Q, Q_N, from capture | 99.4 | Q, Q_N, from capture | 0.0 | 22 | 0 |

## Recovery of RESET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.1 | Q, Q_N, from operating point | 76.2 | Q_N, from operating point | 34.1 | 32 | 20 |
| 0.0186 | 0.51636 | -64.9 | Q, Q_N, from operating point | -42.1 | Q_N, from operating point | 22.8 | 22 | 20 |
| 0.0186 | 1.263 | -134.2 | Q, Q_N, from operating point | -113.3 | Q_N, from operating point | 20.9 | 20 | 18 |
| 0.0186 | 2.5074 | -209.0 | Q, Q_N, from operating point | -188.7 | Q_N, from operating point | 20.4 | 20 | 18 |
| 0.51636 | 0.0186 | 186.8 | Q, Q_N, from operating point | 224.2 | Q_N, from operating point | 37.4 | 24 | 16 |
| 0.51636 | 0.51636 | 77.9 | Q, Q_N, from operating point | 104.0 | Q_N, from operating point | 26.1 | 22 | 20 |
| 0.51636 | 1.263 | 6.4 | Q, Q_N, from operating point | 28.9 | Q_N, from operating point | 22.6 | 22 | 20 |
| 0.51636 | 2.5074 | -68.2 | Q, Q_N, from operating point | -47.6 | Q_N, from operating point | 20.6 | 22 | 20 |
| 1.263 | 0.0186 | 289.1 | Q, Q_N, from operating point | 334.2 | Q_N, from operating point | 45.1 | 18 | 16 |
| 1.263 | 0.51636 | 177.4 | Q, Q_N, from operating point | 210.5 | Q_N, from operating point | 33.0 | 20 | 18 |
| 1.263 | 1.263 | 105.7 | Q, Q_N, from operating point | 132.6 | Q_N, from operating point | 27.0 | 22 | 18 |
| 1.263 | 2.5074 | 29.2 | Q, Q_N, from operating point | 53.7 | Q_N, from operating point | 24.5 | 22 | 20 |
| 2.5074 | 0.0186 | 394.8 | Q, Q_N, from operating point | 454.6 | Q_N, from capture | 59.8 | 18 | 13 |
| 2.5074 | 0.51636 | 283.6 | Q, Q_N, from operating point | 326.5 | Q_N, from operating point | 42.9 | 18 | 16 |
| 2.5074 | 1.263 | 208.8 | Q, Q_N, from operating point | 242.9 | Q_N, from operating point | 34.1 | 20 | 16 |
| 2.5074 | 2.5074 | 132.3 | Q, Q_N, from operating point | 162.6 | Q_N, from operating point | 30.3 | 20 | 18 |

## Removal of RESET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.7 | Q, Q_N, from capture | -36.7 | Q, Q_N, from capture | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | 72.2 | Q, Q_N, from capture | 72.2 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | 143.7 | Q, Q_N, from capture | 143.7 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 2.5074 | 220.7 | Q, Q_N, from capture | 220.7 | Q, Q_N, from capture | 0.0 | 19 | 0 |
| 0.51636 | 0.0186 | -180.9 | Q, Q_N, from capture | -180.9 | Q, Q_N, from capture | 0.0 | 24 | 0 |
| 0.51636 | 0.51636 | -70.3 | Q, Q_N, from capture | -70.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 1.263 | 2.0 | Q, Q_N, from capture | 2.0 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 2.5074 | 78.5 | Q, Q_N, from capture | 78.5 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 0.0186 | -282.1 | Q, Q_N, from capture | -282.1 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 0.51636 | -170.4 | Q, Q_N, from capture | -170.4 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 1.263 | -97.3 | Q, Q_N, from capture | -97.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 2.5074 | -19.7 | Q, Q_N, from capture | -19.7 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 0.0186 | -389.9 | Q, Q_N, from capture | -389.9 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.51636 | -277.7 | Q, Q_N, from capture | -277.7 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 1.263 | -201.8 | Q, Q_N, from capture | -201.8 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 2.5074 | -124.2 | Q, Q_N, from capture | -124.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |

## Recovery of SET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -28.3 | Q, Q_N, from operating point | 36.7 | Q_N, from operating point | 64.9 | 32 | 20 |
| 0.0186 | 0.51636 | -156.4 | Q, Q_N, from operating point | -104.2 | Q_N, from operating point | 52.3 | 20 | 20 |
| 0.0186 | 1.263 | -240.1 | Q, Q_N, from operating point | -200.5 | Q_N, from operating point | 39.6 | 18 | 18 |
| 0.0186 | 2.5074 | -324.8 | Q, Q_N, from operating point | -291.8 | Q_N, from operating point | 33.0 | 18 | 16 |
| 0.51636 | 0.0186 | 62.0 | Q, Q_N, from operating point | 178.6 | Q_N, from operating point | 116.6 | 22 | 22 |
| 0.51636 | 0.51636 | -63.2 | Q, Q_N, from operating point | 31.7 | Q_N, from operating point | 94.9 | 22 | 24 |
| 0.51636 | 1.263 | -145.7 | Q, Q_N, from operating point | -65.1 | Q_N, from operating point | 80.6 | 20 | 24 |
| 0.51636 | 2.5074 | -230.4 | Q, Q_N, from operating point | -158.4 | Q_N, from operating point | 72.1 | 18 | 20 |
| 1.263 | 0.0186 | 120.3 | Q, Q_N, from operating point | 488.5 | Q_N, from capture | 368.2 | 20 | 22 |
| 1.263 | 0.51636 | -3.5 | Q, Q_N, from operating point | 252.9 | Q, from operating point | 256.4 | 22 | 24 |
| 1.263 | 1.263 | -85.2 | Q, Q_N, from operating point | 115.6 | Q, from operating point | 200.8 | 22 | 23 |
| 1.263 | 2.5074 | -168.8 | Q, Q_N, from operating point | 3.4 | Q, from operating point | 172.2 | 20 | 24 |
| 2.5074 | 0.0186 | 192.3 | Q, Q_N, from operating point | 1109.0 | Q, Q_N, from capture | 916.7 | 20 | 24 |
| 2.5074 | 0.51636 | 70.5 | Q, Q_N, from operating point | 766.3 | Q, from capture | 695.8 | 22 | 26 |
| 2.5074 | 1.263 | -9.6 | Q, Q_N, from operating point | 558.2 | Q, from operating point | 567.8 | 22 | 26 |
| 2.5074 | 2.5074 | -93.7 | Q, Q_N, from operating point | 365.1 | Q, from operating point | 458.8 | 22 | 24 |

## Removal of SET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.6 | Q, Q_N, from capture | 33.6 | Q, Q_N, from capture | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | 160.7 | Q, Q_N, from capture | 160.7 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 243.2 | Q, Q_N, from capture | 243.2 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.0186 | 2.5074 | 326.9 | Q, Q_N, from capture | 326.9 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.0186 | -51.9 | Q, Q_N, from capture | -51.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | 71.9 | Q, Q_N, from capture | 71.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 1.263 | 152.2 | Q, Q_N, from capture | 152.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 2.5074 | 235.8 | Q, Q_N, from capture | 235.8 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 0.0186 | -111.3 | Q, Q_N, from capture | -111.3 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.51636 | 11.9 | Q, Q_N, from capture | 11.9 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 1.263 | 91.1 | Q, Q_N, from capture | 91.1 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 1.263 | 2.5074 | 171.4 | Q, Q_N, from capture | 171.4 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.0186 | -184.5 | Q, Q_N, from capture | -184.5 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | -61.8 | Q, Q_N, from capture | -61.8 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 1.263 | 17.4 | Q, Q_N, from capture | 17.4 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 2.5074 | 2.5074 | 99.1 | Q, Q_N, from capture | 99.1 | Q, Q_N, from capture | 0.0 | 22 | 0 |

## Setup of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 106.0 | Q, Q_N | 135.1 | Q_N | 29.2 | 16 | 9 |
| 0.0186 | 0.51636 | 46.8 | Q, Q_N | 55.1 | Q_N | 8.3 | 12 | 10 |
| 0.0186 | 1.263 | 12.7 | Q, Q_N | 18.5 | Q_N | 5.8 | 12 | 11 |
| 0.0186 | 2.5074 | -22.7 | Q, Q_N | -18.6 | Q_N | 4.1 | 12 | 11 |
| 0.51636 | 0.0186 | 263.3 | Q, Q_N | 293.0 | Q_N | 29.7 | 11 | 8 |
| 0.51636 | 0.51636 | 199.0 | Q, Q_N | 208.3 | Q_N | 9.4 | 10 | 9 |
| 0.51636 | 1.263 | 163.8 | Q, Q_N | 169.8 | Q_N | 6.1 | 10 | 8 |
| 0.51636 | 2.5074 | 124.7 | Q, Q_N | 129.6 | Q_N | 5.0 | 10 | 9 |
| 1.263 | 0.0186 | 393.2 | Q, Q_N | 427.3 | Q_N | 34.1 | 9 | 8 |
| 1.263 | 0.51636 | 324.9 | Q, Q_N | 338.2 | Q_N | 13.2 | 9 | 8 |
| 1.263 | 1.263 | 286.4 | Q, Q_N | 294.1 | Q_N | 7.7 | 9 | 8 |
| 1.263 | 2.5074 | 249.0 | Q, Q_N | 254.5 | Q_N | 5.5 | 9 | 8 |
| 2.5074 | 0.0186 | 531.8 | Q, Q_N | 573.6 | Q_N | 41.8 | 8 | 7 |
| 2.5074 | 0.51636 | 463.6 | Q, Q_N | 479.0 | Q_N | 15.4 | 8 | 7 |
| 2.5074 | 1.263 | 425.1 | Q, Q_N | 433.9 | Q_N | 8.8 | 9 | 8 |
| 2.5074 | 2.5074 | 387.7 | Q, Q_N | 393.2 | Q, Q_N | 5.5 | 9 | 8 |

## Setup of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 123.8 | Q, Q_N | 179.9 | Q_N | 56.1 | 15 | 9 |
| 0.0186 | 0.51636 | -0.8 | Q, Q_N | 48.6 | Q_N | 49.4 | 12 | 11 |
| 0.0186 | 1.263 | -80.3 | Q, Q_N | -29.6 | Q_N | 50.8 | 11 | 11 |
| 0.0186 | 2.5074 | -160.1 | Q, Q_N | -94.1 | Q_N | 66.0 | 10 | 10 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 332.9 | Q_N | 56.1 | 11 | 8 |
| 0.51636 | 0.51636 | 155.7 | Q, Q_N | 201.9 | Q_N | 46.2 | 10 | 9 |
| 0.51636 | 1.263 | 74.3 | Q, Q_N | 121.0 | Q_N | 46.8 | 11 | 9 |
| 0.51636 | 2.5074 | -8.8 | Q, Q_N | 55.6 | Q_N | 64.4 | 12 | 10 |
| 1.263 | 0.0186 | 400.0 | Q, Q_N | 459.4 | Q_N | 59.4 | 9 | 7 |
| 1.263 | 0.51636 | 284.4 | Q, Q_N | 331.8 | Q_N | 47.3 | 9 | 8 |
| 1.263 | 1.263 | 203.6 | Q, Q_N | 248.7 | Q_N | 45.1 | 10 | 8 |
| 1.263 | 2.5074 | 121.6 | Q, Q_N | 176.6 | Q_N | 55.0 | 10 | 9 |
| 2.5074 | 0.0186 | 525.4 | Q, Q_N | 589.2 | Q_N | 63.8 | 8 | 7 |
| 2.5074 | 0.51636 | 414.3 | Q, Q_N | 462.7 | Q_N | 48.4 | 9 | 7 |
| 2.5074 | 1.263 | 337.3 | Q, Q_N | 381.3 | Q_N | 44.0 | 9 | 8 |
| 2.5074 | 2.5074 | 258.0 | Q, Q_N | 307.5 | Q_N | 49.5 | 9 | 8 |

## Hold of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.3 | Q, Q_N | -87.7 | Q_N | 14.6 | 16 | 10 |
| 0.0186 | 0.51636 | -41.9 | Q, Q_N | -34.8 | Q_N | 7.2 | 12 | 11 |
| 0.0186 | 1.263 | -5.4 | Q, Q_N | -1.1 | Q_N | 4.3 | 12 | 11 |
| 0.0186 | 2.5074 | 33.4 | Q, Q_N | 36.0 | Q_N | 2.6 | 12 | 11 |
| 0.51636 | 0.0186 | -258.6 | Q, Q_N | -238.8 | Q_N | 19.8 | 11 | 8 |
| 0.51636 | 0.51636 | -193.6 | Q, Q_N | -184.3 | Q_N | 9.4 | 10 | 9 |
| 0.51636 | 1.263 | -155.1 | Q, Q_N | -149.6 | Q_N | 5.5 | 10 | 8 |
| 0.51636 | 2.5074 | -114.4 | Q, Q_N | -111.1 | Q_N | 3.3 | 10 | 8 |
| 1.263 | 0.0186 | -387.3 | Q, Q_N | -355.4 | Q_N | 31.9 | 9 | 8 |
| 1.263 | 0.51636 | -318.0 | Q, Q_N | -305.9 | Q_N | 12.1 | 9 | 8 |
| 1.263 | 1.263 | -277.3 | Q, Q_N | -271.8 | Q, Q_N | 5.5 | 9 | 8 |
| 1.263 | 2.5074 | -237.7 | Q, Q_N | -234.4 | Q, Q_N | 3.3 | 9 | 8 |
| 2.5074 | 0.0186 | -523.7 | Q, Q_N | -477.5 | Q_N | 46.2 | 8 | 7 |
| 2.5074 | 0.51636 | -455.5 | Q, Q_N | -437.9 | Q_N | 17.6 | 8 | 8 |
| 2.5074 | 1.263 | -417.0 | Q, Q_N | -408.2 | Q, Q_N | 8.8 | 9 | 8 |
| 2.5074 | 2.5074 | -377.4 | Q, Q_N | -373.0 | Q, Q_N | 4.4 | 9 | 8 |

## Hold of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -115.9 | Q, Q_N | -97.7 | Q_N | 18.2 | 15 | 10 |
| 0.0186 | 0.51636 | 5.8 | Q, Q_N | 17.0 | Q_N | 11.1 | 12 | 11 |
| 0.0186 | 1.263 | 83.1 | Q, Q_N | 92.2 | Q_N | 9.1 | 11 | 10 |
| 0.0186 | 2.5074 | 161.3 | Q, Q_N | 168.4 | Q_N | 7.2 | 10 | 9 |
| 0.51636 | 0.0186 | -267.7 | Q, Q_N | -246.8 | Q_N | 20.9 | 11 | 8 |
| 0.51636 | 0.51636 | -149.4 | Q, Q_N | -135.7 | Q_N | 13.8 | 10 | 9 |
| 0.51636 | 1.263 | -71.3 | Q, Q_N | -59.8 | Q_N | 11.6 | 11 | 10 |
| 0.51636 | 2.5074 | 11.9 | Q, Q_N | 21.4 | Q_N | 9.5 | 12 | 11 |
| 1.263 | 0.0186 | -389.9 | Q, Q_N | -361.2 | Q_N | 28.6 | 9 | 8 |
| 1.263 | 0.51636 | -276.5 | Q, Q_N | -256.7 | Q_N | 19.8 | 9 | 8 |
| 1.263 | 1.263 | -198.4 | Q, Q_N | -182.5 | Q_N | 16.0 | 10 | 9 |
| 1.263 | 2.5074 | -115.9 | Q, Q_N | -102.1 | Q_N | 13.8 | 10 | 10 |
| 2.5074 | 0.0186 | -513.1 | Q, Q_N | -473.5 | Q_N | 39.6 | 8 | 6 |
| 2.5074 | 0.51636 | -405.3 | Q, Q_N | -380.0 | Q_N | 25.3 | 9 | 8 |
| 2.5074 | 1.263 | -329.3 | Q, Q_N | -308.4 | Q_N | 20.9 | 9 | 8 |
| 2.5074 | 2.5074 | -249.0 | Q, Q_N | -232.5 | Q_N | 16.5 | 9 | 8 |

## Setup of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 134.0 | Q, Q_N | 163.1 | Q_N | 29.2 | 15 | 9 |
| 0.0186 | 0.51636 | 74.8 | Q, Q_N | 83.1 | Q_N | 8.3 | 11 | 10 |
| 0.0186 | 1.263 | 41.1 | Q, Q_N | 47.0 | Q_N | 5.9 | 12 | 11 |
| 0.0186 | 2.5074 | 5.2 | Q, Q_N | 9.6 | Q_N | 4.4 | 12 | 11 |
| 0.51636 | 0.0186 | 297.9 | Q, Q_N | 326.5 | Q_N | 28.6 | 11 | 8 |
| 0.51636 | 0.51636 | 236.3 | Q, Q_N | 245.1 | Q_N | 8.8 | 9 | 7 |
| 0.51636 | 1.263 | 201.1 | Q, Q_N | 206.6 | Q_N | 5.5 | 10 | 8 |
| 0.51636 | 2.5074 | 163.7 | Q, Q_N | 168.6 | Q_N | 5.0 | 10 | 9 |
| 1.263 | 0.0186 | 447.6 | Q, Q_N | 478.4 | Q_N | 30.8 | 10 | 7 |
| 1.263 | 0.51636 | 382.6 | Q, Q_N | 392.5 | Q_N | 9.9 | 9 | 8 |
| 1.263 | 1.263 | 347.4 | Q, Q_N | 354.0 | Q_N | 6.6 | 9 | 7 |
| 1.263 | 2.5074 | 310.0 | Q, Q_N | 314.4 | Q, Q_N | 4.4 | 9 | 7 |
| 2.5074 | 0.0186 | 612.6 | Q, Q_N | 650.0 | Q_N | 37.4 | 10 | 7 |
| 2.5074 | 0.51636 | 548.8 | Q, Q_N | 564.2 | Q_N | 15.4 | 8 | 7 |
| 2.5074 | 1.263 | 513.6 | Q, Q_N | 520.2 | Q, Q_N | 6.6 | 8 | 6 |
| 2.5074 | 2.5074 | 476.2 | Q, Q_N | 482.8 | Q_N | 6.6 | 8 | 7 |

## Setup of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 157.7 | Q, Q_N | 213.8 | Q_N | 56.1 | 15 | 9 |
| 0.0186 | 0.51636 | 33.2 | Q, Q_N | 82.5 | Q_N | 49.2 | 12 | 10 |
| 0.0186 | 1.263 | -45.8 | Q, Q_N | 4.9 | Q_N | 50.8 | 12 | 11 |
| 0.0186 | 2.5074 | -124.5 | Q, Q_N | -59.6 | Q_N | 64.9 | 10 | 10 |
| 0.51636 | 0.0186 | 303.0 | Q, Q_N | 359.1 | Q_N | 56.1 | 11 | 8 |
| 0.51636 | 0.51636 | 181.4 | Q, Q_N | 228.7 | Q_N | 47.3 | 10 | 8 |
| 0.51636 | 1.263 | 101.3 | Q, Q_N | 148.6 | Q_N | 47.3 | 11 | 9 |
| 0.51636 | 2.5074 | 19.1 | Q, Q_N | 84.5 | Q_N | 65.5 | 12 | 10 |
| 1.263 | 0.0186 | 428.4 | Q, Q_N | 487.8 | Q_N | 59.4 | 9 | 7 |
| 1.263 | 0.51636 | 310.7 | Q, Q_N | 358.0 | Q_N | 47.3 | 9 | 7 |
| 1.263 | 1.263 | 233.6 | Q, Q_N | 276.5 | Q_N | 42.9 | 9 | 8 |
| 1.263 | 2.5074 | 151.1 | Q, Q_N | 208.3 | Q_N | 57.2 | 10 | 9 |
| 2.5074 | 0.0186 | 562.6 | Q, Q_N | 624.2 | Q_N | 61.6 | 8 | 7 |
| 2.5074 | 0.51636 | 450.4 | Q, Q_N | 498.8 | Q_N | 48.4 | 8 | 7 |
| 2.5074 | 1.263 | 372.3 | Q, Q_N | 415.2 | Q_N | 42.9 | 9 | 8 |
| 2.5074 | 2.5074 | 294.2 | Q, Q_N | 342.6 | Q_N | 48.4 | 9 | 8 |

## Hold of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -124.9 | Q, Q_N | -109.2 | Q_N | 15.7 | 15 | 10 |
| 0.0186 | 0.51636 | -65.5 | Q, Q_N | -58.1 | Q_N | 7.4 | 11 | 10 |
| 0.0186 | 1.263 | -30.4 | Q, Q_N | -25.8 | Q_N | 4.7 | 12 | 11 |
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

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -147.0 | Q, Q_N | -127.2 | Q_N | 19.8 | 15 | 9 |
| 0.0186 | 0.51636 | -27.0 | Q, Q_N | -14.5 | Q_N | 12.5 | 12 | 11 |
| 0.0186 | 1.263 | 48.9 | Q, Q_N | 58.5 | Q_N | 9.6 | 12 | 10 |
| 0.0186 | 2.5074 | 125.9 | Q, Q_N | 133.6 | Q_N | 7.7 | 10 | 9 |
| 0.51636 | 0.0186 | -287.8 | Q, Q_N | -265.8 | Q_N | 22.0 | 11 | 8 |
| 0.51636 | 0.51636 | -171.7 | Q, Q_N | -158.5 | Q_N | 13.2 | 10 | 9 |
| 0.51636 | 1.263 | -94.4 | Q, Q_N | -83.7 | Q_N | 10.7 | 11 | 9 |
| 0.51636 | 2.5074 | -15.9 | Q, Q_N | -6.0 | Q_N | 9.9 | 12 | 11 |
| 1.263 | 0.0186 | -411.0 | Q, Q_N | -382.4 | Q_N | 28.6 | 9 | 7 |
| 1.263 | 0.51636 | -299.9 | Q, Q_N | -282.3 | Q_N | 17.6 | 9 | 8 |
| 1.263 | 1.263 | -224.0 | Q, Q_N | -210.2 | Q_N | 13.8 | 9 | 9 |
| 1.263 | 2.5074 | -145.3 | Q, Q_N | -134.3 | Q_N | 11.0 | 10 | 9 |
| 2.5074 | 0.0186 | -543.1 | Q, Q_N | -505.7 | Q_N | 37.4 | 8 | 7 |
| 2.5074 | 0.51636 | -436.4 | Q, Q_N | -414.3 | Q_N | 22.0 | 9 | 8 |
| 2.5074 | 1.263 | -361.5 | Q, Q_N | -343.9 | Q_N | 17.6 | 9 | 7 |
| 2.5074 | 2.5074 | -286.7 | Q, Q_N | -271.3 | Q_N | 15.4 | 9 | 7 |

## Setup of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 162.8 | Q, Q_N, selecting 0 | 219.5 | Q_N, selecting 0 | 56.7 | 30 | 18 |
| 0.0186 | 0.51636 | 56.2 | Q, Q_N, selecting 1 | 88.1 | Q_N, selecting 0 | 31.9 | 23 | 20 |
| 0.0186 | 1.263 | 22.8 | Q, Q_N, selecting 1 | 28.5 | Q_N, selecting 1 | 5.8 | 24 | 22 |
| 0.0186 | 2.5074 | -12.9 | Q, Q_N, selecting 1 | -8.6 | Q_N, selecting 1 | 4.3 | 22 | 22 |
| 0.51636 | 0.0186 | 284.2 | Q, Q_N, selecting 1 | 323.4 | Q_N, selecting 0 | 39.2 | 20 | 16 |
| 0.51636 | 0.51636 | 219.3 | Q, Q_N, selecting 1 | 229.2 | Q_N, selecting 1 | 9.9 | 20 | 17 |
| 0.51636 | 1.263 | 181.9 | Q, Q_N, selecting 1 | 189.1 | Q_N, selecting 1 | 7.2 | 21 | 18 |
| 0.51636 | 2.5074 | 145.0 | Q, Q_N, selecting 1 | 150.0 | Q_N, selecting 1 | 5.0 | 22 | 20 |
| 1.263 | 0.0186 | 427.3 | Q, Q_N, selecting 1 | 462.5 | Q_N, selecting 1 | 35.2 | 20 | 14 |
| 1.263 | 0.51636 | 360.1 | Q, Q_N, selecting 1 | 371.2 | Q_N, selecting 1 | 11.0 | 19 | 16 |
| 1.263 | 1.263 | 320.5 | Q, Q_N, selecting 1 | 328.2 | Q_N, selecting 1 | 7.7 | 19 | 16 |
| 1.263 | 2.5074 | 282.0 | Q, Q_N, selecting 1 | 287.5 | Q_N, selecting 1 | 5.5 | 20 | 17 |
| 2.5074 | 0.0186 | 581.3 | Q, Q_N, selecting 1 | 620.9 | Q_N, selecting 1 | 39.6 | 19 | 14 |
| 2.5074 | 0.51636 | 515.3 | Q, Q_N, selecting 1 | 528.5 | Q, Q_N, selecting 1 | 13.2 | 17 | 15 |
| 2.5074 | 1.263 | 475.7 | Q, Q_N, selecting 1 | 484.5 | Q, Q_N, selecting 1 | 8.8 | 17 | 14 |
| 2.5074 | 2.5074 | 436.1 | Q, Q_N, selecting 1 | 442.7 | Q, Q_N, selecting 1 | 6.6 | 19 | 15 |

## Setup of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 138.5 | Q, Q_N, selecting 1 | 182.7 | Q_N, selecting 0 | 44.2 | 30 | 18 |
| 0.0186 | 0.51636 | 79.4 | Q, Q_N, selecting 1 | 87.9 | Q_N, selecting 1 | 8.5 | 23 | 21 |
| 0.0186 | 1.263 | 45.1 | Q, Q_N, selecting 1 | 50.9 | Q_N, selecting 1 | 5.8 | 23 | 22 |
| 0.0186 | 2.5074 | 8.8 | Q, Q_N, selecting 1 | 13.1 | Q_N, selecting 1 | 4.3 | 22 | 21 |
| 0.51636 | 0.0186 | 262.0 | Q, Q_N, selecting 0 | 318.1 | Q_N, selecting 0 | 56.1 | 18 | 15 |
| 0.51636 | 0.51636 | 184.7 | Q, Q_N, selecting 1 | 193.0 | Q_N, selecting 1 | 8.3 | 20 | 17 |
| 0.51636 | 1.263 | 150.0 | Q, Q_N, selecting 1 | 156.1 | Q_N, selecting 1 | 6.1 | 21 | 19 |
| 0.51636 | 2.5074 | 113.2 | Q, Q_N, selecting 1 | 117.6 | Q_N, selecting 1 | 4.4 | 22 | 20 |
| 1.263 | 0.0186 | 368.7 | Q, Q_N, selecting 0 | 428.1 | Q_N, selecting 0 | 59.4 | 18 | 16 |
| 1.263 | 0.51636 | 252.1 | Q, Q_N, selecting 0 | 298.3 | Q_N, selecting 0 | 46.2 | 18 | 15 |
| 1.263 | 1.263 | 211.7 | Q, Q_N, selecting 1 | 217.7 | Q_N, selecting 1 | 6.1 | 20 | 18 |
| 1.263 | 2.5074 | 175.4 | Q, Q_N, selecting 1 | 179.8 | Q_N, selecting 1 | 4.4 | 21 | 18 |
| 2.5074 | 0.0186 | 478.7 | Q, Q_N, selecting 0 | 542.5 | Q_N, selecting 0 | 63.8 | 17 | 15 |
| 2.5074 | 0.51636 | 367.6 | Q, Q_N, selecting 0 | 416.0 | Q_N, selecting 0 | 48.4 | 18 | 16 |
| 2.5074 | 1.263 | 289.5 | Q, Q_N, selecting 0 | 333.5 | Q_N, selecting 0 | 44.0 | 18 | 16 |
| 2.5074 | 2.5074 | 236.4 | Q, Q_N, selecting 1 | 261.4 | Q_N, selecting 0 | 25.0 | 19 | 16 |

## Hold of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -111.4 | Q, Q_N, selecting 1 | -96.0 | Q_N, selecting 1 | 15.4 | 31 | 19 |
| 0.0186 | 0.51636 | -33.7 | Q, Q_N, selecting 0 | -21.6 | Q_N, selecting 0 | 12.1 | 24 | 22 |
| 0.0186 | 1.263 | 43.7 | Q, Q_N, selecting 0 | 52.8 | Q_N, selecting 0 | 9.1 | 24 | 22 |
| 0.0186 | 2.5074 | 121.9 | Q, Q_N, selecting 0 | 129.0 | Q_N, selecting 0 | 7.2 | 22 | 20 |
| 0.51636 | 0.0186 | -258.8 | Q, Q_N, selecting 0 | -240.1 | Q_N, selecting 0 | 18.7 | 20 | 15 |
| 0.51636 | 0.51636 | -138.4 | Q, Q_N, selecting 0 | -126.8 | Q_N, selecting 0 | 11.6 | 20 | 18 |
| 0.51636 | 1.263 | -60.8 | Q, Q_N, selecting 0 | -52.0 | Q_N, selecting 0 | 8.8 | 21 | 19 |
| 0.51636 | 2.5074 | 17.5 | Q, Q_N, selecting 0 | 25.2 | Q_N, selecting 0 | 7.7 | 22 | 19 |
| 1.263 | 0.0186 | -333.7 | Q, Q_N, selecting 0 | -315.0 | Q_N, selecting 0 | 18.7 | 20 | 16 |
| 1.263 | 0.51636 | -213.2 | Q, Q_N, selecting 0 | -200.5 | Q_N, selecting 0 | 12.7 | 19 | 17 |
| 1.263 | 1.263 | -135.1 | Q, Q_N, selecting 0 | -125.7 | Q_N, selecting 0 | 9.4 | 19 | 16 |
| 1.263 | 2.5074 | -55.6 | Q, Q_N, selecting 0 | -48.3 | Q_N, selecting 0 | 7.3 | 20 | 19 |
| 2.5074 | 0.0186 | -418.4 | Q, Q_N, selecting 0 | -399.7 | Q_N, selecting 0 | 18.7 | 19 | 15 |
| 2.5074 | 0.51636 | -300.7 | Q, Q_N, selecting 0 | -288.6 | Q_N, selecting 0 | 12.1 | 17 | 15 |
| 2.5074 | 1.263 | -221.4 | Q, Q_N, selecting 0 | -211.5 | Q_N, selecting 0 | 9.9 | 17 | 15 |
| 2.5074 | 2.5074 | -142.8 | Q, Q_N, selecting 0 | -135.1 | Q_N, selecting 0 | 7.7 | 19 | 17 |

## Hold of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -117.0 | Q, Q_N, selecting 0 | -99.1 | Q_N, selecting 0 | 17.9 | 30 | 19 |
| 0.0186 | 0.51636 | 4.4 | Q, Q_N, selecting 0 | 15.6 | Q_N, selecting 0 | 11.1 | 23 | 21 |
| 0.0186 | 1.263 | 81.5 | Q, Q_N, selecting 0 | 90.3 | Q_N, selecting 0 | 8.8 | 23 | 21 |
| 0.0186 | 2.5074 | 159.6 | Q, Q_N, selecting 0 | 166.7 | Q_N, selecting 0 | 7.2 | 22 | 20 |
| 0.51636 | 0.0186 | -237.9 | Q, Q_N, selecting 1 | -222.5 | Q_N, selecting 1 | 15.4 | 18 | 16 |
| 0.51636 | 0.51636 | -131.3 | Q, Q_N, selecting 0 | -117.0 | Q_N, selecting 0 | 14.3 | 20 | 17 |
| 0.51636 | 1.263 | -51.8 | Q, Q_N, selecting 0 | -41.6 | Q_N, selecting 0 | 10.2 | 22 | 20 |
| 0.51636 | 2.5074 | 28.9 | Q, Q_N, selecting 0 | 37.9 | Q_N, selecting 0 | 8.9 | 23 | 21 |
| 1.263 | 0.0186 | -298.5 | Q, Q_N, selecting 1 | -283.0 | Q_N, selecting 1 | 15.4 | 18 | 16 |
| 1.263 | 0.51636 | -236.8 | Q, Q_N, selecting 1 | -225.9 | Q_N, selecting 0 | 10.9 | 18 | 14 |
| 1.263 | 1.263 | -165.4 | Q, Q_N, selecting 0 | -150.0 | Q_N, selecting 0 | 15.4 | 20 | 18 |
| 1.263 | 2.5074 | -84.3 | Q, Q_N, selecting 0 | -72.2 | Q_N, selecting 0 | 12.1 | 21 | 18 |
| 2.5074 | 0.0186 | -359.0 | Q, Q_N, selecting 1 | -342.5 | Q_N, selecting 1 | 16.5 | 17 | 15 |
| 2.5074 | 0.51636 | -298.5 | Q, Q_N, selecting 1 | -291.8 | Q_N, selecting 1 | 6.6 | 18 | 16 |
| 2.5074 | 1.263 | -259.9 | Q, Q_N, selecting 1 | -256.6 | Q, Q_N, selecting 1 | 3.3 | 18 | 16 |
| 2.5074 | 2.5074 | -202.3 | Q, Q_N, selecting 0 | -186.3 | Q_N, selecting 0 | 16.0 | 19 | 17 |

## Non seq setup of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 107.7 | Q, Q_N, from operating point | 107.7 | Q, Q_N, from operating point | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | 100.0 | Q, Q_N, from operating point | 100.0 | Q, Q_N, from operating point | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | 111.5 | Q, Q_N, from operating point | 111.5 | Q, Q_N, from operating point | 0.0 | 21 | 0 |
| 0.0186 | 2.5074 | 123.1 | Q, Q_N, from operating point | 123.1 | Q, Q_N, from operating point | 0.0 | 21 | 0 |
| 0.51636 | 0.0186 | 251.8 | Q, Q_N, from operating point | 251.8 | Q, Q_N, from operating point | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | 200.1 | Q, Q_N, from operating point | 200.1 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.51636 | 1.263 | 191.3 | Q, Q_N, from operating point | 191.3 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.51636 | 2.5074 | 193.5 | Q, Q_N, from operating point | 193.5 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 1.263 | 0.0186 | 378.4 | Q, Q_N, from operating point | 378.4 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 1.263 | 0.51636 | 305.7 | Q, Q_N, from operating point | 305.7 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 1.263 | 1.263 | 280.4 | Q, Q_N, from operating point | 280.4 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 1.263 | 2.5074 | 265.0 | Q, Q_N, from operating point | 265.0 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 2.5074 | 0.0186 | 521.4 | Q, Q_N, from operating point | 521.4 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | 436.7 | Q, Q_N, from operating point | 436.7 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 2.5074 | 1.263 | 400.4 | Q, Q_N, from operating point | 400.4 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 2.5074 | 2.5074 | 376.2 | Q, Q_N, from operating point | 376.2 | Q, Q_N, from operating point | 0.0 | 18 | 0 |

## Non seq hold of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -103.7 | Q, Q_N, from capture | -103.7 | Q, Q_N, from capture | 0.0 | 32 | 0 |
| 0.0186 | 0.51636 | -92.2 | Q, Q_N, from capture | -92.2 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | -99.9 | Q, Q_N, from capture | -99.9 | Q, Q_N, from capture | 0.0 | 21 | 0 |
| 0.0186 | 2.5074 | -108.1 | Q, Q_N, from capture | -108.1 | Q, Q_N, from capture | 0.0 | 21 | 0 |
| 0.51636 | 0.0186 | -245.7 | Q, Q_N, from capture | -245.7 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | -195.6 | Q, Q_N, from capture | -195.6 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 1.263 | -185.2 | Q, Q_N, from capture | -185.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 2.5074 | -184.6 | Q, Q_N, from capture | -184.6 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.0186 | -373.3 | Q, Q_N, from capture | -373.3 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 0.51636 | -300.7 | Q, Q_N, from capture | -300.7 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 1.263 | -276.5 | Q, Q_N, from capture | -276.5 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 2.5074 | -262.2 | Q, Q_N, from capture | -262.2 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.0186 | -516.3 | Q, Q_N, from capture | -516.3 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | -433.8 | Q, Q_N, from capture | -433.8 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 1.263 | -397.5 | Q, Q_N, from capture | -397.5 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 2.5074 | -374.8 | Q, Q_N, from operating point | -374.8 | Q, Q_N, from operating point | 0.0 | 18 | 0 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 78.3 | 94.5 | 94.5 | stored 1 | 24 |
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
| 0.0186 | 147.6 | 130.6 | 147.6 | CLK low | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Minimum pulse width of SET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| SET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 92.6 | 69.2 | 92.6 | CLK low | 24 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Clock-to-output in the scan modes

The two scan modes differ by at most 0.3 ps (Q rising_edge rise transition at 1, 0), 0.14 times the accuracy bound there, so the library writes one rising_edge group with the slower of the two at every entry.

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B when !SCE | 16 | 21.4 | 17.9 |
| removal rise RESET_B when !SCE | 16 | 21.3 | 0.0 |
| recovery rise SET_B when !SCE | 16 | 21.2 | 22.3 |
| removal rise SET_B when !SCE | 16 | 21.2 | 0.0 |
| recovery rise RESET_B when SCE | 16 | 21.4 | 17.9 |
| removal rise RESET_B when SCE | 16 | 21.3 | 0.0 |
| recovery rise SET_B when SCE | 16 | 21.2 | 22.3 |
| removal rise SET_B when SCE | 16 | 21.2 | 0.0 |
| setup rise D when !SCE | 16 | 10.2 | 8.6 |
| setup fall D when !SCE | 16 | 10.3 | 8.7 |
| hold rise D when !SCE | 16 | 10.2 | 8.7 |
| hold fall D when !SCE | 16 | 10.3 | 8.9 |
| setup rise SCD when SCE | 16 | 10.1 | 8.1 |
| setup fall SCD when SCE | 16 | 10.2 | 8.5 |
| hold rise SCD when SCE | 16 | 10.1 | 8.2 |
| hold fall SCD when SCE | 16 | 10.3 | 8.6 |
| setup rise SCE | 16 | 20.8 | 17.1 |
| setup fall SCE | 16 | 20.5 | 17.7 |
| hold rise SCE | 16 | 20.9 | 17.8 |
| hold fall SCE | 16 | 20.6 | 17.8 |
| non_seq_setup rise SET_B | 16 | 20.2 | 0.0 |
| non_seq_hold rise SET_B | 16 | 20.2 | 0.0 |
| pulse high CLK | 8 | 3.8 | |
| pulse low CLK | 8 | 3.6 | |
| pulse low RESET_B | 8 | 3.5 | |
| pulse low SET_B | 8 | 3.8 | |

The run made 9854 ngspice runs (11 more came from the cache, and 0 cache entries could not be read and were rerun) in 161.2 CPU minutes on 6 workers.
