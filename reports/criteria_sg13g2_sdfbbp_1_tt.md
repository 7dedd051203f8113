# Constraints of sg13g2_sdfbbp_1 at tt

Run tt-20261221T142022Z: tt, 1.2 V, 25 C, tau 281.7 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.1 | Q, Q_N, from operating point | 76.3 | Q_N, from operating point | 34.2 | 26 | 16 |
| 0.0186 | 0.51636 | -64.9 | Q, Q_N, from operating point | -42.0 | Q_N, from operating point | 22.9 | 22 | 14 |
| 0.0186 | 1.263 | -134.4 | Q, Q_N, from operating point | -113.4 | Q_N, from operating point | 21.0 | 14 | 10 |
| 0.0186 | 2.5074 | -209.0 | Q, Q_N, from operating point | -188.4 | Q_N, from operating point | 20.5 | 10 | 9 |
| 0.51636 | 0.0186 | 186.8 | Q, Q_N, from operating point | 224.9 | Q_N, from operating point | 38.1 | 20 | 9 |
| 0.51636 | 0.51636 | 77.9 | Q, Q_N, from operating point | 104.2 | Q_N, from operating point | 26.4 | 15 | 10 |
| 0.51636 | 1.263 | 6.4 | Q, Q_N, from operating point | 28.7 | Q_N, from operating point | 22.3 | 10 | 11 |
| 0.51636 | 2.5074 | -68.1 | Q, Q_N, from operating point | -47.4 | Q_N, from operating point | 20.7 | 10 | 10 |
| 1.263 | 0.0186 | 288.6 | Q, Q_N, from operating point | 333.8 | Q_N, from operating point | 45.1 | 10 | 9 |
| 1.263 | 0.51636 | 177.3 | Q, Q_N, from operating point | 210.3 | Q_N, from operating point | 33.1 | 9 | 10 |
| 1.263 | 1.263 | 105.8 | Q, Q_N, from operating point | 132.1 | Q_N, from operating point | 26.3 | 10 | 12 |
| 1.263 | 2.5074 | 29.4 | Q, Q_N, from operating point | 53.6 | Q_N, from operating point | 24.2 | 10 | 12 |
| 2.5074 | 0.0186 | 394.2 | Q, Q_N, from operating point | 454.5 | Q_N, from operating point | 60.3 | 10 | 11 |
| 2.5074 | 0.51636 | 283.9 | Q, Q_N, from operating point | 327.1 | Q_N, from operating point | 43.1 | 8 | 9 |
| 2.5074 | 1.263 | 208.6 | Q, Q_N, from operating point | 243.2 | Q_N, from operating point | 34.6 | 10 | 10 |
| 2.5074 | 2.5074 | 132.7 | Q, Q_N, from operating point | 162.6 | Q_N, from operating point | 29.9 | 10 | 9 |

## Removal of RESET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.9 | Q, Q_N, from capture | -36.9 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 72.3 | Q, Q_N, from capture | 72.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | 143.5 | Q, Q_N, from capture | 143.5 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.0186 | 2.5074 | 220.6 | Q, Q_N, from capture | 220.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -181.0 | Q, Q_N, from capture | -181.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.51636 | -70.4 | Q, Q_N, from capture | -70.4 | Q, Q_N, from capture | 0.0 | 15 | 0 |
| 0.51636 | 1.263 | 1.9 | Q, Q_N, from capture | 1.9 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | 78.3 | Q, Q_N, from capture | 78.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -283.1 | Q, Q_N, from capture | -283.1 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 1.263 | 0.51636 | -170.4 | Q, Q_N, from capture | -170.4 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -97.2 | Q, Q_N, from capture | -97.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 2.5074 | -20.2 | Q, Q_N, from capture | -20.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -389.3 | Q, Q_N, from capture | -389.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -278.1 | Q, Q_N, from capture | -278.1 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 1.263 | -202.0 | Q, Q_N, from capture | -202.0 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -124.5 | Q, Q_N, from capture | -124.5 | Q, Q_N, from capture | 0.0 | 9 | 0 |

## Recovery of SET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -28.0 | Q, Q_N, from operating point | 36.7 | Q_N, from operating point | 64.6 | 26 | 13 |
| 0.0186 | 0.51636 | -156.7 | Q, Q_N, from operating point | -104.2 | Q_N, from operating point | 52.5 | 20 | 11 |
| 0.0186 | 1.263 | -239.7 | Q, Q_N, from operating point | -200.2 | Q_N, from operating point | 39.5 | 12 | 11 |
| 0.0186 | 2.5074 | -325.6 | Q, Q_N, from operating point | -291.4 | Q_N, from operating point | 34.2 | 10 | 10 |
| 0.51636 | 0.0186 | 62.0 | Q, Q_N, from operating point | 178.4 | Q_N, from operating point | 116.4 | 22 | 16 |
| 0.51636 | 0.51636 | -63.2 | Q, Q_N, from operating point | 31.5 | Q_N, from operating point | 94.7 | 16 | 13 |
| 0.51636 | 1.263 | -145.7 | Q, Q_N, from operating point | -64.9 | Q_N, from operating point | 80.9 | 11 | 11 |
| 0.51636 | 2.5074 | -230.6 | Q, Q_N, from operating point | -158.3 | Q_N, from operating point | 72.4 | 8 | 10 |
| 1.263 | 0.0186 | 120.2 | Q, Q_N, from operating point | 488.6 | Q_N, from capture | 368.4 | 15 | 16 |
| 1.263 | 0.51636 | -3.6 | Q, Q_N, from operating point | 253.8 | Q, from operating point | 257.5 | 11 | 15 |
| 1.263 | 1.263 | -85.2 | Q, Q_N, from operating point | 115.1 | Q, from operating point | 200.3 | 10 | 12 |
| 1.263 | 2.5074 | -169.1 | Q, Q_N, from operating point | 3.2 | Q, from operating point | 172.3 | 11 | 12 |
| 2.5074 | 0.0186 | 192.8 | Q, Q_N, from operating point | 1107.3 | Q, Q_N, from operating point | 914.5 | 11 | 14 |
| 2.5074 | 0.51636 | 70.5 | Q, Q_N, from operating point | 764.8 | Q, from operating point | 694.2 | 11 | 11 |
| 2.5074 | 1.263 | -9.7 | Q, Q_N, from operating point | 558.3 | Q, from operating point | 567.9 | 10 | 12 |
| 2.5074 | 2.5074 | -93.9 | Q, Q_N, from operating point | 365.7 | Q, from operating point | 459.5 | 10 | 12 |

## Removal of SET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.8 | Q, Q_N, from capture | 33.8 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 160.8 | Q, Q_N, from capture | 160.8 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 243.3 | Q, Q_N, from capture | 243.3 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 0.0186 | 2.5074 | 326.9 | Q, Q_N, from operating point | 326.9 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -51.8 | Q, Q_N, from capture | -51.8 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | 71.9 | Q, Q_N, from capture | 71.9 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 0.51636 | 1.263 | 152.2 | Q, Q_N, from capture | 152.2 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | 234.8 | Q, Q_N, from capture | 234.8 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -111.6 | Q, Q_N, from capture | -111.6 | Q, Q_N, from capture | 0.0 | 15 | 0 |
| 1.263 | 0.51636 | 12.2 | Q, Q_N, from capture | 12.2 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 1.263 | 91.5 | Q, Q_N, from capture | 91.5 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 2.5074 | 171.3 | Q, Q_N, from capture | 171.3 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 2.5074 | 0.0186 | -184.5 | Q, Q_N, from capture | -184.5 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 2.5074 | 0.51636 | -62.8 | Q, Q_N, from capture | -62.8 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 2.5074 | 1.263 | 17.3 | Q, Q_N, from capture | 17.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | 99.2 | Q, Q_N, from capture | 99.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |

## Recovery of RESET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.1 | Q, Q_N, from operating point | 76.3 | Q_N, from operating point | 34.2 | 26 | 15 |
| 0.0186 | 0.51636 | -64.9 | Q, Q_N, from operating point | -42.1 | Q_N, from operating point | 22.7 | 22 | 14 |
| 0.0186 | 1.263 | -134.4 | Q, Q_N, from operating point | -113.4 | Q_N, from operating point | 21.0 | 14 | 10 |
| 0.0186 | 2.5074 | -209.0 | Q, Q_N, from operating point | -188.4 | Q_N, from operating point | 20.5 | 10 | 9 |
| 0.51636 | 0.0186 | 186.8 | Q, Q_N, from operating point | 224.9 | Q_N, from operating point | 38.1 | 20 | 9 |
| 0.51636 | 0.51636 | 77.9 | Q, Q_N, from operating point | 104.2 | Q_N, from operating point | 26.3 | 15 | 10 |
| 0.51636 | 1.263 | 6.4 | Q, Q_N, from operating point | 28.7 | Q_N, from operating point | 22.3 | 10 | 11 |
| 0.51636 | 2.5074 | -68.1 | Q, Q_N, from operating point | -47.4 | Q_N, from operating point | 20.7 | 10 | 10 |
| 1.263 | 0.0186 | 288.6 | Q, Q_N, from operating point | 333.8 | Q_N, from operating point | 45.2 | 10 | 9 |
| 1.263 | 0.51636 | 177.3 | Q, Q_N, from operating point | 210.3 | Q_N, from operating point | 33.0 | 9 | 10 |
| 1.263 | 1.263 | 105.8 | Q, Q_N, from operating point | 132.1 | Q_N, from operating point | 26.3 | 10 | 12 |
| 1.263 | 2.5074 | 29.4 | Q, Q_N, from operating point | 53.6 | Q_N, from operating point | 24.2 | 10 | 12 |
| 2.5074 | 0.0186 | 395.3 | Q, Q_N, from operating point | 454.5 | Q_N, from operating point | 59.2 | 10 | 12 |
| 2.5074 | 0.51636 | 284.0 | Q, Q_N, from operating point | 327.1 | Q_N, from operating point | 43.2 | 8 | 10 |
| 2.5074 | 1.263 | 208.6 | Q, Q_N, from operating point | 243.2 | Q_N, from operating point | 34.6 | 10 | 10 |
| 2.5074 | 2.5074 | 132.7 | Q, Q_N, from operating point | 162.6 | Q_N, from operating point | 29.9 | 10 | 9 |

## Removal of RESET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.9 | Q, Q_N, from capture | -36.9 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 72.3 | Q, Q_N, from capture | 72.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.0186 | 1.263 | 143.5 | Q, Q_N, from capture | 143.5 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.0186 | 2.5074 | 220.6 | Q, Q_N, from capture | 220.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -181.0 | Q, Q_N, from capture | -181.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.51636 | -70.4 | Q, Q_N, from capture | -70.4 | Q, Q_N, from capture | 0.0 | 15 | 0 |
| 0.51636 | 1.263 | 2.3 | Q, Q_N, from capture | 2.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | 78.3 | Q, Q_N, from capture | 78.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -283.1 | Q, Q_N, from capture | -283.1 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 1.263 | 0.51636 | -170.4 | Q, Q_N, from capture | -170.4 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -97.2 | Q, Q_N, from capture | -97.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 2.5074 | -19.6 | Q, Q_N, from capture | -19.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -389.3 | Q, Q_N, from capture | -389.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -278.1 | Q, Q_N, from capture | -278.1 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 1.263 | -202.0 | Q, Q_N, from capture | -202.0 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -124.4 | Q, Q_N, from capture | -124.4 | Q, Q_N, from capture | 0.0 | 10 | 0 |

## Recovery of SET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -28.3 | Q, Q_N, from operating point | 36.6 | Q_N, from operating point | 64.9 | 26 | 13 |
| 0.0186 | 0.51636 | -156.4 | Q, Q_N, from operating point | -104.0 | Q_N, from operating point | 52.5 | 20 | 10 |
| 0.0186 | 1.263 | -240.2 | Q, Q_N, from operating point | -200.2 | Q_N, from operating point | 40.0 | 12 | 11 |
| 0.0186 | 2.5074 | -325.5 | Q, Q_N, from operating point | -291.4 | Q_N, from operating point | 34.1 | 9 | 10 |
| 0.51636 | 0.0186 | 62.0 | Q, Q_N, from operating point | 178.4 | Q_N, from operating point | 116.4 | 22 | 16 |
| 0.51636 | 0.51636 | -63.2 | Q, Q_N, from operating point | 31.5 | Q_N, from operating point | 94.7 | 16 | 13 |
| 0.51636 | 1.263 | -145.8 | Q, Q_N, from operating point | -64.8 | Q_N, from operating point | 81.0 | 11 | 10 |
| 0.51636 | 2.5074 | -231.1 | Q, Q_N, from operating point | -158.3 | Q_N, from operating point | 72.8 | 8 | 10 |
| 1.263 | 0.0186 | 120.4 | Q, Q_N, from operating point | 488.5 | Q_N, from capture | 368.1 | 16 | 16 |
| 1.263 | 0.51636 | -3.7 | Q, Q_N, from operating point | 252.8 | Q, from operating point | 256.5 | 11 | 16 |
| 1.263 | 1.263 | -85.1 | Q, Q_N, from operating point | 115.1 | Q, from operating point | 200.3 | 10 | 14 |
| 1.263 | 2.5074 | -168.7 | Q, Q_N, from operating point | 3.3 | Q, from operating point | 172.1 | 10 | 12 |
| 2.5074 | 0.0186 | 192.7 | Q, Q_N, from operating point | 1107.3 | Q, Q_N, from operating point | 914.7 | 11 | 14 |
| 2.5074 | 0.51636 | 70.4 | Q, Q_N, from operating point | 764.5 | Q, from operating point | 694.1 | 11 | 10 |
| 2.5074 | 1.263 | -9.6 | Q, Q_N, from operating point | 558.2 | Q, from operating point | 567.8 | 10 | 11 |
| 2.5074 | 2.5074 | -93.9 | Q, Q_N, from operating point | 365.7 | Q, from operating point | 459.5 | 10 | 12 |

## Removal of SET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.8 | Q, Q_N, from capture | 33.8 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 160.9 | Q, Q_N, from capture | 160.9 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 243.3 | Q, Q_N, from capture | 243.3 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 0.0186 | 2.5074 | 327.2 | Q, Q_N, from operating point | 327.2 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.51636 | 0.0186 | -51.8 | Q, Q_N, from capture | -51.8 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | 71.8 | Q, Q_N, from capture | 71.8 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 0.51636 | 1.263 | 152.1 | Q, Q_N, from capture | 152.1 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | 234.8 | Q, Q_N, from capture | 234.8 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -111.7 | Q, Q_N, from capture | -111.7 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 1.263 | 0.51636 | 12.6 | Q, Q_N, from capture | 12.6 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 1.263 | 91.2 | Q, Q_N, from capture | 91.2 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 1.263 | 2.5074 | 171.6 | Q, Q_N, from capture | 171.6 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -184.1 | Q, Q_N, from capture | -184.1 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 2.5074 | 0.51636 | -62.0 | Q, Q_N, from capture | -62.0 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 2.5074 | 1.263 | 17.4 | Q, Q_N, from capture | 17.4 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | 99.2 | Q, Q_N, from capture | 99.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |

## Setup of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 106.0 | Q, Q_N | 135.0 | Q_N | 29.0 | 16 | 8 |
| 0.0186 | 0.51636 | 46.8 | Q, Q_N | 55.1 | Q_N | 8.2 | 11 | 11 |
| 0.0186 | 1.263 | 12.7 | Q, Q_N | 18.5 | Q_N | 5.8 | 11 | 9 |
| 0.0186 | 2.5074 | -22.9 | Q, Q_N | -18.7 | Q_N | 4.2 | 9 | 7 |
| 0.51636 | 0.0186 | 263.3 | Q, Q_N | 292.3 | Q_N | 29.0 | 10 | 4 |
| 0.51636 | 0.51636 | 198.7 | Q, Q_N | 208.4 | Q_N | 9.7 | 9 | 6 |
| 0.51636 | 1.263 | 163.9 | Q, Q_N | 169.4 | Q_N | 5.6 | 6 | 5 |
| 0.51636 | 2.5074 | 124.8 | Q, Q_N | 129.6 | Q_N | 4.8 | 6 | 5 |
| 1.263 | 0.0186 | 393.8 | Q, Q_N | 427.9 | Q_N | 34.1 | 8 | 5 |
| 1.263 | 0.51636 | 325.0 | Q, Q_N | 337.8 | Q_N | 12.8 | 5 | 4 |
| 1.263 | 1.263 | 286.0 | Q, Q_N | 294.1 | Q_N | 8.1 | 5 | 5 |
| 1.263 | 2.5074 | 249.0 | Q, Q_N | 253.8 | Q_N | 4.8 | 5 | 4 |
| 2.5074 | 0.0186 | 531.2 | Q, Q_N | 572.2 | Q_N | 40.9 | 6 | 4 |
| 2.5074 | 0.51636 | 462.5 | Q, Q_N | 478.4 | Q_N | 15.9 | 5 | 4 |
| 2.5074 | 1.263 | 425.6 | Q, Q_N | 434.9 | Q_N | 9.4 | 4 | 5 |
| 2.5074 | 2.5074 | 388.6 | Q, Q_N | 394.0 | Q_N | 5.4 | 4 | 5 |

## Setup of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 123.8 | Q, Q_N | 179.7 | Q_N | 55.9 | 15 | 9 |
| 0.0186 | 0.51636 | -0.8 | Q, Q_N | 48.5 | Q_N | 49.3 | 13 | 6 |
| 0.0186 | 1.263 | -80.4 | Q, Q_N | -29.5 | Q_N | 50.9 | 10 | 6 |
| 0.0186 | 2.5074 | -159.9 | Q, Q_N | -94.1 | Q_N | 65.8 | 7 | 7 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 332.1 | Q_N | 55.3 | 10 | 5 |
| 0.51636 | 0.51636 | 155.4 | Q, Q_N | 202.3 | Q_N | 46.9 | 9 | 5 |
| 0.51636 | 1.263 | 74.4 | Q, Q_N | 121.1 | Q_N | 46.7 | 7 | 6 |
| 0.51636 | 2.5074 | -8.8 | Q, Q_N | 55.4 | Q_N | 64.2 | 7 | 7 |
| 1.263 | 0.0186 | 399.7 | Q, Q_N | 459.4 | Q_N | 59.7 | 8 | 5 |
| 1.263 | 0.51636 | 284.2 | Q, Q_N | 332.3 | Q_N | 48.1 | 5 | 5 |
| 1.263 | 1.263 | 204.0 | Q, Q_N | 248.4 | Q_N | 44.5 | 5 | 5 |
| 1.263 | 2.5074 | 121.1 | Q, Q_N | 176.7 | Q_N | 55.5 | 6 | 6 |
| 2.5074 | 0.0186 | 524.7 | Q, Q_N | 589.9 | Q_N | 65.2 | 6 | 5 |
| 2.5074 | 0.51636 | 414.9 | Q, Q_N | 463.7 | Q_N | 48.8 | 5 | 5 |
| 2.5074 | 1.263 | 338.0 | Q, Q_N | 381.5 | Q_N | 43.5 | 4 | 5 |
| 2.5074 | 2.5074 | 257.6 | Q, Q_N | 308.4 | Q_N | 50.8 | 5 | 5 |

## Hold of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.3 | Q, Q_N | -87.6 | Q_N | 14.7 | 16 | 10 |
| 0.0186 | 0.51636 | -41.9 | Q, Q_N | -34.8 | Q_N | 7.2 | 11 | 9 |
| 0.0186 | 1.263 | -5.4 | Q, Q_N | -1.1 | Q_N | 4.3 | 11 | 8 |
| 0.0186 | 2.5074 | 33.4 | Q, Q_N | 36.0 | Q_N | 2.6 | 8 | 7 |
| 0.51636 | 0.0186 | -258.6 | Q, Q_N | -238.4 | Q_N | 20.2 | 10 | 6 |
| 0.51636 | 0.51636 | -193.2 | Q, Q_N | -183.9 | Q_N | 9.4 | 9 | 6 |
| 0.51636 | 1.263 | -154.8 | Q, Q_N | -149.8 | Q_N | 5.0 | 6 | 5 |
| 0.51636 | 2.5074 | -114.7 | Q, Q_N | -111.6 | Q_N | 3.1 | 6 | 5 |
| 1.263 | 0.0186 | -387.1 | Q, Q_N | -355.7 | Q_N | 31.4 | 8 | 6 |
| 1.263 | 0.51636 | -318.1 | Q, Q_N | -306.8 | Q_N | 11.3 | 5 | 7 |
| 1.263 | 1.263 | -277.8 | Q, Q_N | -271.3 | Q_N | 6.5 | 5 | 5 |
| 1.263 | 2.5074 | -238.6 | Q, Q_N | -234.4 | Q_N | 4.2 | 4 | 5 |
| 2.5074 | 0.0186 | -523.0 | Q, Q_N | -478.7 | Q_N | 44.3 | 6 | 7 |
| 2.5074 | 0.51636 | -456.2 | Q, Q_N | -438.9 | Q_N | 17.3 | 4 | 8 |
| 2.5074 | 1.263 | -417.0 | Q, Q_N | -408.5 | Q, Q_N | 8.5 | 4 | 5 |
| 2.5074 | 2.5074 | -377.8 | Q, Q_N | -372.3 | Q_N | 5.5 | 3 | 5 |

## Hold of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -115.9 | Q, Q_N | -97.9 | Q_N | 18.0 | 15 | 10 |
| 0.0186 | 0.51636 | 5.8 | Q, Q_N | 16.9 | Q_N | 11.1 | 13 | 8 |
| 0.0186 | 1.263 | 83.1 | Q, Q_N | 92.2 | Q_N | 9.1 | 10 | 4 |
| 0.0186 | 2.5074 | 161.5 | Q, Q_N | 168.5 | Q_N | 7.0 | 7 | 6 |
| 0.51636 | 0.0186 | -267.7 | Q, Q_N | -246.6 | Q_N | 21.1 | 10 | 5 |
| 0.51636 | 0.51636 | -149.3 | Q, Q_N | -135.4 | Q_N | 13.9 | 9 | 5 |
| 0.51636 | 1.263 | -71.0 | Q, Q_N | -59.8 | Q_N | 11.2 | 7 | 5 |
| 0.51636 | 2.5074 | 11.9 | Q, Q_N | 21.4 | Q_N | 9.5 | 9 | 7 |
| 1.263 | 0.0186 | -389.9 | Q, Q_N | -360.2 | Q_N | 29.7 | 8 | 6 |
| 1.263 | 0.51636 | -277.3 | Q, Q_N | -257.5 | Q_N | 19.8 | 5 | 5 |
| 1.263 | 1.263 | -198.1 | Q, Q_N | -182.0 | Q_N | 16.1 | 5 | 5 |
| 1.263 | 2.5074 | -116.1 | Q, Q_N | -102.1 | Q_N | 13.9 | 6 | 5 |
| 2.5074 | 0.0186 | -514.1 | Q, Q_N | -472.9 | Q_N | 41.1 | 6 | 6 |
| 2.5074 | 0.51636 | -406.0 | Q, Q_N | -379.9 | Q_N | 26.0 | 5 | 4 |
| 2.5074 | 1.263 | -330.1 | Q, Q_N | -308.3 | Q_N | 21.8 | 4 | 5 |
| 2.5074 | 2.5074 | -249.7 | Q, Q_N | -233.0 | Q_N | 16.7 | 5 | 4 |

## Setup of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 134.0 | Q, Q_N | 163.2 | Q_N | 29.2 | 15 | 8 |
| 0.0186 | 0.51636 | 74.8 | Q, Q_N | 83.1 | Q_N | 8.3 | 10 | 10 |
| 0.0186 | 1.263 | 41.1 | Q, Q_N | 47.0 | Q_N | 5.9 | 11 | 8 |
| 0.0186 | 2.5074 | 5.1 | Q, Q_N | 9.6 | Q_N | 4.4 | 9 | 7 |
| 0.51636 | 0.0186 | 297.9 | Q, Q_N | 326.6 | Q_N | 28.7 | 10 | 5 |
| 0.51636 | 0.51636 | 236.6 | Q, Q_N | 245.3 | Q_N | 8.7 | 8 | 4 |
| 0.51636 | 1.263 | 201.2 | Q, Q_N | 206.6 | Q_N | 5.4 | 5 | 6 |
| 0.51636 | 2.5074 | 163.8 | Q, Q_N | 167.8 | Q, Q_N | 4.0 | 5 | 4 |
| 1.263 | 0.0186 | 447.2 | Q, Q_N | 479.1 | Q_N | 31.9 | 7 | 5 |
| 1.263 | 0.51636 | 382.6 | Q, Q_N | 393.3 | Q_N | 10.7 | 4 | 5 |
| 1.263 | 1.263 | 347.2 | Q, Q_N | 354.1 | Q_N | 6.9 | 4 | 5 |
| 1.263 | 2.5074 | 310.6 | Q, Q_N | 314.2 | Q, Q_N | 3.5 | 4 | 5 |
| 2.5074 | 0.0186 | 612.2 | Q, Q_N | 649.4 | Q_N | 37.2 | 7 | 5 |
| 2.5074 | 0.51636 | 550.3 | Q, Q_N | 563.2 | Q_N | 12.9 | 3 | 4 |
| 2.5074 | 1.263 | 512.7 | Q, Q_N | 520.9 | Q_N | 8.2 | 3 | 5 |
| 2.5074 | 2.5074 | 476.2 | Q, Q_N | 481.0 | Q, Q_N | 4.8 | 3 | 3 |

## Setup of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 157.7 | Q, Q_N | 213.7 | Q_N | 55.9 | 15 | 8 |
| 0.0186 | 0.51636 | 33.2 | Q, Q_N | 82.3 | Q_N | 49.0 | 13 | 6 |
| 0.0186 | 1.263 | -45.8 | Q, Q_N | 5.0 | Q_N | 50.8 | 11 | 7 |
| 0.0186 | 2.5074 | -124.6 | Q, Q_N | -60.2 | Q_N | 64.5 | 7 | 6 |
| 0.51636 | 0.0186 | 303.0 | Q, Q_N | 358.9 | Q_N | 55.9 | 10 | 4 |
| 0.51636 | 0.51636 | 181.2 | Q, Q_N | 228.3 | Q_N | 47.0 | 9 | 5 |
| 0.51636 | 1.263 | 101.1 | Q, Q_N | 148.9 | Q_N | 47.8 | 6 | 5 |
| 0.51636 | 2.5074 | 19.0 | Q, Q_N | 84.4 | Q_N | 65.4 | 7 | 6 |
| 1.263 | 0.0186 | 429.4 | Q, Q_N | 488.5 | Q_N | 59.1 | 8 | 5 |
| 1.263 | 0.51636 | 311.8 | Q, Q_N | 358.2 | Q_N | 46.4 | 4 | 5 |
| 1.263 | 1.263 | 233.0 | Q, Q_N | 277.1 | Q_N | 44.1 | 5 | 5 |
| 1.263 | 2.5074 | 150.9 | Q, Q_N | 208.3 | Q_N | 57.4 | 5 | 5 |
| 2.5074 | 0.0186 | 561.7 | Q, Q_N | 625.2 | Q_N | 63.6 | 7 | 5 |
| 2.5074 | 0.51636 | 450.9 | Q, Q_N | 498.1 | Q_N | 47.2 | 4 | 5 |
| 2.5074 | 1.263 | 372.2 | Q, Q_N | 415.2 | Q_N | 43.0 | 4 | 5 |
| 2.5074 | 2.5074 | 294.2 | Q, Q_N | 343.1 | Q_N | 48.9 | 4 | 5 |

## Hold of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -124.9 | Q, Q_N | -109.1 | Q_N | 15.9 | 15 | 9 |
| 0.0186 | 0.51636 | -65.5 | Q, Q_N | -58.2 | Q_N | 7.3 | 10 | 7 |
| 0.0186 | 1.263 | -30.5 | Q, Q_N | -25.7 | Q_N | 4.8 | 11 | 7 |
| 0.0186 | 2.5074 | 7.9 | Q, Q_N | 10.5 | Q_N | 2.7 | 8 | 7 |
| 0.51636 | 0.0186 | -283.4 | Q, Q_N | -263.0 | Q_N | 20.4 | 10 | 6 |
| 0.51636 | 0.51636 | -221.8 | Q, Q_N | -213.1 | Q_N | 8.6 | 8 | 8 |
| 0.51636 | 1.263 | -185.1 | Q, Q_N | -179.8 | Q, Q_N | 5.3 | 5 | 6 |
| 0.51636 | 2.5074 | -146.7 | Q, Q_N | -143.1 | Q_N | 3.6 | 5 | 4 |
| 1.263 | 0.0186 | -425.6 | Q, Q_N | -395.3 | Q_N | 30.2 | 8 | 6 |
| 1.263 | 0.51636 | -365.0 | Q, Q_N | -352.3 | Q_N | 12.7 | 4 | 6 |
| 1.263 | 1.263 | -326.7 | Q, Q_N | -319.9 | Q_N | 6.8 | 4 | 4 |
| 1.263 | 2.5074 | -288.4 | Q, Q_N | -285.0 | Q, Q_N | 3.4 | 4 | 4 |
| 2.5074 | 0.0186 | -584.9 | Q, Q_N | -542.1 | Q_N | 42.8 | 7 | 6 |
| 2.5074 | 0.51636 | -527.6 | Q, Q_N | -509.6 | Q_N | 18.0 | 5 | 6 |
| 2.5074 | 1.263 | -491.0 | Q, Q_N | -481.6 | Q_N | 9.4 | 3 | 5 |
| 2.5074 | 2.5074 | -454.3 | Q, Q_N | -449.0 | Q_N | 5.3 | 3 | 5 |

## Hold of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -147.0 | Q, Q_N | -127.2 | Q_N | 19.8 | 15 | 9 |
| 0.0186 | 0.51636 | -27.0 | Q, Q_N | -14.6 | Q_N | 12.5 | 13 | 10 |
| 0.0186 | 1.263 | 48.9 | Q, Q_N | 58.6 | Q_N | 9.7 | 11 | 6 |
| 0.0186 | 2.5074 | 126.0 | Q, Q_N | 133.6 | Q_N | 7.6 | 7 | 6 |
| 0.51636 | 0.0186 | -287.8 | Q, Q_N | -266.1 | Q_N | 21.7 | 10 | 5 |
| 0.51636 | 0.51636 | -171.7 | Q, Q_N | -158.3 | Q_N | 13.5 | 9 | 5 |
| 0.51636 | 1.263 | -94.6 | Q, Q_N | -83.6 | Q_N | 11.0 | 7 | 4 |
| 0.51636 | 2.5074 | -15.9 | Q, Q_N | -6.2 | Q_N | 9.7 | 7 | 5 |
| 1.263 | 0.0186 | -411.1 | Q, Q_N | -382.2 | Q_N | 29.0 | 8 | 6 |
| 1.263 | 0.51636 | -299.9 | Q, Q_N | -282.3 | Q_N | 17.6 | 5 | 4 |
| 1.263 | 1.263 | -223.7 | Q, Q_N | -211.6 | Q_N | 12.2 | 5 | 5 |
| 1.263 | 2.5074 | -145.4 | Q, Q_N | -134.2 | Q_N | 11.2 | 5 | 4 |
| 2.5074 | 0.0186 | -543.1 | Q, Q_N | -505.0 | Q_N | 38.1 | 7 | 6 |
| 2.5074 | 0.51636 | -436.2 | Q, Q_N | -413.8 | Q_N | 22.4 | 4 | 4 |
| 2.5074 | 1.263 | -362.0 | Q, Q_N | -344.1 | Q_N | 17.9 | 5 | 4 |
| 2.5074 | 2.5074 | -286.3 | Q, Q_N | -271.0 | Q_N | 15.3 | 4 | 5 |

## Setup of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 162.8 | Q, Q_N, selecting 0 | 219.1 | Q_N, selecting 0 | 56.3 | 24 | 18 |
| 0.0186 | 0.51636 | 56.2 | Q, Q_N, selecting 1 | 88.2 | Q_N, selecting 0 | 32.0 | 23 | 15 |
| 0.0186 | 1.263 | 22.7 | Q, Q_N, selecting 1 | 28.6 | Q_N, selecting 1 | 5.9 | 23 | 14 |
| 0.0186 | 2.5074 | -12.9 | Q, Q_N, selecting 1 | -8.6 | Q_N, selecting 1 | 4.3 | 19 | 17 |
| 0.51636 | 0.0186 | 283.8 | Q, Q_N, selecting 1 | 323.6 | Q_N, selecting 0 | 39.8 | 18 | 8 |
| 0.51636 | 0.51636 | 219.7 | Q, Q_N, selecting 1 | 229.0 | Q_N, selecting 1 | 9.3 | 18 | 10 |
| 0.51636 | 1.263 | 182.2 | Q, Q_N, selecting 1 | 189.0 | Q_N, selecting 1 | 6.8 | 14 | 13 |
| 0.51636 | 2.5074 | 144.8 | Q, Q_N, selecting 1 | 150.3 | Q_N, selecting 1 | 5.5 | 15 | 14 |
| 1.263 | 0.0186 | 428.6 | Q, Q_N, selecting 1 | 461.5 | Q_N, selecting 1 | 32.9 | 16 | 9 |
| 1.263 | 0.51636 | 359.9 | Q, Q_N, selecting 1 | 371.6 | Q_N, selecting 1 | 11.7 | 12 | 9 |
| 1.263 | 1.263 | 320.2 | Q, Q_N, selecting 1 | 328.2 | Q_N, selecting 1 | 7.9 | 12 | 13 |
| 1.263 | 2.5074 | 281.3 | Q, Q_N, selecting 1 | 287.3 | Q_N, selecting 1 | 6.0 | 15 | 15 |
| 2.5074 | 0.0186 | 580.4 | Q, Q_N, selecting 1 | 621.2 | Q_N, selecting 1 | 40.8 | 12 | 9 |
| 2.5074 | 0.51636 | 513.7 | Q, Q_N, selecting 1 | 529.8 | Q_N, selecting 1 | 16.1 | 12 | 11 |
| 2.5074 | 1.263 | 474.6 | Q, Q_N, selecting 1 | 483.9 | Q_N, selecting 1 | 9.3 | 13 | 13 |
| 2.5074 | 2.5074 | 436.3 | Q, Q_N, selecting 1 | 442.1 | Q, Q_N, selecting 1 | 5.7 | 13 | 13 |

## Setup of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 138.7 | Q, Q_N, selecting 1 | 182.4 | Q_N, selecting 0 | 43.7 | 24 | 17 |
| 0.0186 | 0.51636 | 79.3 | Q, Q_N, selecting 1 | 87.8 | Q_N, selecting 1 | 8.5 | 23 | 15 |
| 0.0186 | 1.263 | 45.0 | Q, Q_N, selecting 1 | 50.8 | Q_N, selecting 1 | 5.8 | 22 | 15 |
| 0.0186 | 2.5074 | 8.8 | Q, Q_N, selecting 1 | 13.0 | Q_N, selecting 1 | 4.2 | 19 | 17 |
| 0.51636 | 0.0186 | 262.0 | Q, Q_N, selecting 0 | 317.8 | Q_N, selecting 0 | 55.8 | 18 | 9 |
| 0.51636 | 0.51636 | 184.9 | Q, Q_N, selecting 1 | 192.8 | Q_N, selecting 1 | 7.9 | 18 | 11 |
| 0.51636 | 1.263 | 150.2 | Q, Q_N, selecting 1 | 156.1 | Q_N, selecting 1 | 5.8 | 16 | 12 |
| 0.51636 | 2.5074 | 113.2 | Q, Q_N, selecting 1 | 117.7 | Q_N, selecting 1 | 4.5 | 17 | 14 |
| 1.263 | 0.0186 | 368.3 | Q, Q_N, selecting 0 | 428.6 | Q_N, selecting 0 | 60.3 | 16 | 10 |
| 1.263 | 0.51636 | 251.1 | Q, Q_N, selecting 0 | 298.5 | Q_N, selecting 0 | 47.4 | 15 | 12 |
| 1.263 | 1.263 | 211.8 | Q, Q_N, selecting 1 | 218.0 | Q_N, selecting 1 | 6.2 | 14 | 11 |
| 1.263 | 2.5074 | 175.1 | Q, Q_N, selecting 1 | 179.9 | Q_N, selecting 1 | 4.8 | 15 | 14 |
| 2.5074 | 0.0186 | 478.2 | Q, Q_N, selecting 0 | 542.7 | Q_N, selecting 0 | 64.5 | 14 | 10 |
| 2.5074 | 0.51636 | 367.8 | Q, Q_N, selecting 0 | 416.1 | Q_N, selecting 0 | 48.3 | 14 | 13 |
| 2.5074 | 1.263 | 289.7 | Q, Q_N, selecting 0 | 332.9 | Q_N, selecting 0 | 43.3 | 13 | 11 |
| 2.5074 | 2.5074 | 236.4 | Q, Q_N, selecting 1 | 261.9 | Q_N, selecting 0 | 25.6 | 14 | 14 |

## Hold of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -111.4 | Q, Q_N, selecting 1 | -95.8 | Q_N, selecting 1 | 15.6 | 24 | 14 |
| 0.0186 | 0.51636 | -33.7 | Q, Q_N, selecting 0 | -21.6 | Q_N, selecting 0 | 12.1 | 24 | 14 |
| 0.0186 | 1.263 | 43.8 | Q, Q_N, selecting 0 | 52.8 | Q_N, selecting 0 | 9.0 | 23 | 13 |
| 0.0186 | 2.5074 | 121.2 | Q, Q_N, selecting 0 | 128.9 | Q_N, selecting 0 | 7.7 | 18 | 9 |
| 0.51636 | 0.0186 | -258.8 | Q, Q_N, selecting 0 | -240.0 | Q_N, selecting 0 | 18.8 | 18 | 10 |
| 0.51636 | 0.51636 | -138.8 | Q, Q_N, selecting 0 | -126.9 | Q_N, selecting 0 | 11.9 | 18 | 11 |
| 0.51636 | 1.263 | -60.7 | Q, Q_N, selecting 0 | -51.8 | Q_N, selecting 0 | 8.9 | 14 | 8 |
| 0.51636 | 2.5074 | 17.3 | Q, Q_N, selecting 0 | 25.1 | Q_N, selecting 0 | 7.8 | 15 | 9 |
| 1.263 | 0.0186 | -333.8 | Q, Q_N, selecting 0 | -315.0 | Q_N, selecting 0 | 18.8 | 16 | 10 |
| 1.263 | 0.51636 | -213.2 | Q, Q_N, selecting 0 | -200.5 | Q_N, selecting 0 | 12.7 | 12 | 11 |
| 1.263 | 1.263 | -135.1 | Q, Q_N, selecting 0 | -125.6 | Q_N, selecting 0 | 9.6 | 12 | 10 |
| 1.263 | 2.5074 | -55.7 | Q, Q_N, selecting 0 | -48.2 | Q_N, selecting 0 | 7.5 | 15 | 10 |
| 2.5074 | 0.0186 | -418.8 | Q, Q_N, selecting 0 | -400.0 | Q_N, selecting 0 | 18.8 | 12 | 10 |
| 2.5074 | 0.51636 | -299.7 | Q, Q_N, selecting 0 | -288.4 | Q_N, selecting 0 | 11.3 | 12 | 11 |
| 2.5074 | 1.263 | -221.1 | Q, Q_N, selecting 0 | -211.7 | Q_N, selecting 0 | 9.4 | 11 | 12 |
| 2.5074 | 2.5074 | -142.7 | Q, Q_N, selecting 0 | -135.4 | Q_N, selecting 0 | 7.4 | 13 | 8 |

## Hold of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -117.0 | Q, Q_N, selecting 0 | -99.0 | Q_N, selecting 0 | 18.0 | 24 | 14 |
| 0.0186 | 0.51636 | 4.4 | Q, Q_N, selecting 0 | 15.6 | Q_N, selecting 0 | 11.2 | 23 | 16 |
| 0.0186 | 1.263 | 81.3 | Q, Q_N, selecting 0 | 90.2 | Q_N, selecting 0 | 8.9 | 22 | 10 |
| 0.0186 | 2.5074 | 159.7 | Q, Q_N, selecting 0 | 166.6 | Q_N, selecting 0 | 6.9 | 18 | 10 |
| 0.51636 | 0.0186 | -236.9 | Q, Q_N, selecting 1 | -222.8 | Q_N, selecting 1 | 14.1 | 18 | 10 |
| 0.51636 | 0.51636 | -131.5 | Q, Q_N, selecting 0 | -117.9 | Q_N, selecting 0 | 13.5 | 18 | 10 |
| 0.51636 | 1.263 | -51.7 | Q, Q_N, selecting 0 | -41.6 | Q_N, selecting 0 | 10.1 | 17 | 12 |
| 0.51636 | 2.5074 | 28.9 | Q, Q_N, selecting 0 | 37.9 | Q_N, selecting 0 | 9.0 | 17 | 12 |
| 1.263 | 0.0186 | -298.6 | Q, Q_N, selecting 1 | -282.8 | Q_N, selecting 1 | 15.8 | 16 | 12 |
| 1.263 | 0.51636 | -237.0 | Q, Q_N, selecting 1 | -225.7 | Q_N, selecting 0 | 11.4 | 14 | 9 |
| 1.263 | 1.263 | -165.4 | Q, Q_N, selecting 0 | -150.0 | Q_N, selecting 0 | 15.3 | 14 | 9 |
| 1.263 | 2.5074 | -84.1 | Q, Q_N, selecting 0 | -72.2 | Q_N, selecting 0 | 11.8 | 15 | 10 |
| 2.5074 | 0.0186 | -358.9 | Q, Q_N, selecting 1 | -342.6 | Q_N, selecting 1 | 16.4 | 14 | 13 |
| 2.5074 | 0.51636 | -299.0 | Q, Q_N, selecting 1 | -292.3 | Q_N, selecting 1 | 6.6 | 15 | 9 |
| 2.5074 | 1.263 | -260.4 | Q, Q_N, selecting 1 | -256.0 | Q_N, selecting 1 | 4.4 | 14 | 10 |
| 2.5074 | 2.5074 | -202.1 | Q, Q_N, selecting 0 | -186.3 | Q_N, selecting 0 | 15.8 | 14 | 10 |

## Non seq setup of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 107.7 | Q, Q_N, from operating point | 107.7 | Q, Q_N, from operating point | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 100.0 | Q, Q_N, from operating point | 100.0 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 111.7 | Q, Q_N, from operating point | 111.7 | Q, Q_N, from operating point | 0.0 | 16 | 0 |
| 0.0186 | 2.5074 | 122.8 | Q, Q_N, from operating point | 122.8 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 0.0186 | 251.8 | Q, Q_N, from operating point | 251.8 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | 200.1 | Q, Q_N, from operating point | 200.1 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 1.263 | 191.2 | Q, Q_N, from operating point | 191.2 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 2.5074 | 193.2 | Q, Q_N, from operating point | 193.2 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 1.263 | 0.0186 | 378.6 | Q, Q_N, from operating point | 378.6 | Q, Q_N, from operating point | 0.0 | 12 | 0 |
| 1.263 | 0.51636 | 304.8 | Q, Q_N, from operating point | 304.8 | Q, Q_N, from operating point | 0.0 | 12 | 0 |
| 1.263 | 1.263 | 280.8 | Q, Q_N, from operating point | 280.8 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | 264.8 | Q, Q_N, from operating point | 264.8 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 2.5074 | 0.0186 | 522.3 | Q, Q_N, from operating point | 522.3 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | 438.3 | Q, Q_N, from operating point | 438.3 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 2.5074 | 1.263 | 400.1 | Q, Q_N, from capture | 400.1 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | 375.8 | Q, Q_N, from capture | 375.8 | Q, Q_N, from capture | 0.0 | 11 | 0 |

## Non seq hold of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -103.8 | Q, Q_N, from capture | -103.8 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | -92.0 | Q, Q_N, from capture | -92.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -99.8 | Q, Q_N, from capture | -99.8 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 0.0186 | 2.5074 | -108.0 | Q, Q_N, from capture | -108.0 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 0.0186 | -245.8 | Q, Q_N, from capture | -245.8 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | -195.8 | Q, Q_N, from capture | -195.8 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 1.263 | -185.5 | Q, Q_N, from capture | -185.5 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 2.5074 | -185.5 | Q, Q_N, from capture | -185.5 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 1.263 | 0.0186 | -373.9 | Q, Q_N, from capture | -373.9 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 0.51636 | -300.5 | Q, Q_N, from capture | -300.5 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 1.263 | -276.9 | Q, Q_N, from capture | -276.9 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | -262.0 | Q, Q_N, from capture | -262.0 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -517.6 | Q, Q_N, from capture | -517.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -434.0 | Q, Q_N, from capture | -434.0 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 1.263 | -397.3 | Q, Q_N, from capture | -397.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | -375.0 | Q, Q_N, from capture | -375.0 | Q, Q_N, from capture | 0.0 | 10 | 0 |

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
| recovery rise RESET_B when !SCE | 16 | 12.8 | 10.7 |
| removal rise RESET_B when !SCE | 16 | 12.7 | 0.0 |
| recovery rise SET_B when !SCE | 16 | 13.4 | 12.4 |
| removal rise SET_B when !SCE | 16 | 13.4 | 0.0 |
| recovery rise RESET_B when SCE | 16 | 12.8 | 10.8 |
| removal rise RESET_B when SCE | 16 | 12.8 | 0.0 |
| recovery rise SET_B when SCE | 16 | 13.3 | 12.4 |
| removal rise SET_B when SCE | 16 | 13.4 | 0.0 |
| setup rise D when !SCE | 16 | 7.5 | 5.7 |
| setup fall D when !SCE | 16 | 7.6 | 5.8 |
| hold rise D when !SCE | 16 | 7.2 | 6.5 |
| hold fall D when !SCE | 16 | 7.8 | 5.6 |
| setup rise SCD when SCE | 16 | 6.8 | 5.6 |
| setup fall SCD when SCE | 16 | 7.4 | 5.4 |
| hold rise SCD when SCE | 16 | 6.9 | 6.0 |
| hold fall SCD when SCE | 16 | 7.6 | 5.5 |
| setup rise SCE | 16 | 16.2 | 12.6 |
| setup fall SCE | 16 | 17.0 | 12.8 |
| hold rise SCE | 16 | 16.1 | 10.6 |
| hold fall SCE | 16 | 17.1 | 11.0 |
| non_seq_setup rise SET_B | 16 | 13.9 | 0.0 |
| non_seq_hold rise SET_B | 16 | 13.7 | 0.0 |
| pulse high CLK | 8 | 3.8 | |
| pulse low CLK | 8 | 3.6 | |
| pulse low RESET_B | 8 | 3.5 | |
| pulse low SET_B | 8 | 3.8 | |

| kind | runs per entry |
|---|---|
| recovery | 24.6 |
| removal | 13.1 |
| setup | 18.4 |
| hold | 18.0 |
| non seq setup | 13.9 |
| non seq hold | 13.7 |
| all | 18.0 |
| min pulse width | 7.3 |
| CPU seconds per run | 1.11 |

The run made 6704 ngspice runs in 6314 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 124.5 CPU minutes on 4 workers.
