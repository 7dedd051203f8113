# Constraints of sg13g2_dfrbp_1 at tt

Run tt-20261221T224346Z: tt, 1.2 V, 25 C, tau 181.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 101.8 | Q, Q_N, from operating point | 134.6 | Q_N, from operating point | 32.8 | 24 | 15 | 0.605 ps/ps | 2.5 |
| 0.0186 | 0.51636 | 42.4 | Q, Q_N, from operating point | 57.5 | Q_N, from operating point | 15.2 | 20 | 12 | 1.85 ps/ps | 1.6 |
| 0.0186 | 1.263 | 7.4 | Q, Q_N, from operating point | 15.9 | Q_N, from operating point | 8.5 | 14 | 11 | 3.18 ps/ps | 1.3 |
| 0.0186 | 2.5074 | -30.7 | Q, Q_N, from operating point | -26.4 | Q_N, from operating point | 4.3 | 11 | 12 | 7.44 ps/ps | 0.7 |
| 0.51636 | 0.0186 | 250.3 | Q, Q_N, from operating point | 289.0 | Q_N, from operating point | 38.7 | 20 | 10 | 0.546 ps/ps | 2.7 |
| 0.51636 | 0.51636 | 183.1 | Q, Q_N, from operating point | 201.9 | Q_N, from operating point | 18.8 | 11 | 10 | 1.5 ps/ps | 2.0 |
| 0.51636 | 1.263 | 146.2 | Q, Q_N, from operating point | 156.8 | Q_N, from operating point | 10.6 | 9 | 10 | 2.58 ps/ps | 1.6 |
| 0.51636 | 2.5074 | 107.5 | Q, Q_N, from operating point | 112.6 | Q_N, from operating point | 5.1 | 9 | 9 | 6.45 ps/ps | 0.8 |
| 1.263 | 0.0186 | 383.3 | Q, Q_N, from operating point | 435.9 | Q_N, from operating point | 52.6 | 9 | 11 | 0.425 ps/ps | 3.5 |
| 1.263 | 0.51636 | 308.4 | Q, Q_N, from operating point | 336.0 | Q_N, from operating point | 27.6 | 8 | 9 | 1.07 ps/ps | 2.8 |
| 1.263 | 1.263 | 268.5 | Q, Q_N, from operating point | 284.1 | Q_N, from operating point | 15.6 | 8 | 9 | 1.77 ps/ps | 2.3 |
| 1.263 | 2.5074 | 229.1 | Q, Q_N, from operating point | 236.4 | Q_N, from operating point | 7.3 | 8 | 10 | 3.89 ps/ps | 1.4 |
| 2.5074 | 0.0186 | 539.8 | Q, Q_N, from operating point | 618.2 | Q_N, from operating point | 78.3 | 9 | 11 | 0.29 ps/ps | 5.2 |
| 2.5074 | 0.51636 | 464.9 | Q, Q_N, from operating point | 505.9 | Q_N, from operating point | 41.0 | 7 | 11 | 0.743 ps/ps | 4.0 |
| 2.5074 | 1.263 | 423.6 | Q, Q_N, from operating point | 446.7 | Q_N, from operating point | 23.2 | 6 | 9 | 1.2 ps/ps | 3.4 |
| 2.5074 | 2.5074 | 382.4 | Q, Q_N, from operating point | 394.3 | Q_N, from operating point | 11.8 | 6 | 9 | 2.31 ps/ps | 2.3 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -98.9 | Q, Q_N, from capture | -98.9 | Q, Q_N, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -40.6 | Q, Q_N, from capture | -40.6 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -5.9 | Q, Q_N, from capture | -5.9 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 32.2 | Q, Q_N, from capture | 32.2 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -246.7 | Q, Q_N, from capture | -246.7 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -179.7 | Q, Q_N, from capture | -179.7 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | -143.5 | Q, Q_N, from capture | -143.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -105.2 | Q, Q_N, from capture | -105.2 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -378.4 | Q, Q_N, from capture | -378.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -306.5 | Q, Q_N, from capture | -306.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -267.5 | Q, Q_N, from capture | -267.5 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -227.1 | Q, Q_N, from capture | -227.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -536.1 | Q, Q_N, from capture | -536.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -461.9 | Q, Q_N, from capture | -461.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -421.6 | Q, Q_N, from capture | -421.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -381.1 | Q, Q_N, from capture | -381.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.0 | Q, Q_N | 125.9 | Q_N | 31.8 | 15 | 10 | 0.629 ps/ps | 2.4 |
| 0.0186 | 0.51636 | 33.4 | Q, Q_N | 48.2 | Q_N | 14.8 | 12 | 12 | 1.81 ps/ps | 1.7, solved 1.4 |
| 0.0186 | 1.263 | -1.9 | Q, Q_N | 6.7 | Q_N | 8.7 | 10 | 14 | 3.22 ps/ps | 1.3, solved 1.2 |
| 0.0186 | 2.5074 | -40.0 | Q, Q_N | -35.6 | Q_N | 4.4 | 9 | 7 | 7.89 ps/ps | 0.7 |
| 0.51636 | 0.0186 | 250.3 | Q, Q_N | 288.0 | Q_N | 37.7 | 12 | 5 | 0.537 ps/ps | 2.8 |
| 0.51636 | 0.51636 | 175.5 | Q, Q_N | 195.9 | Q_N | 20.4 | 8 | 5 | 1.33 ps/ps | 2.3 |
| 0.51636 | 1.263 | 136.2 | Q, Q_N | 147.4 | Q_N | 11.1 | 8 | 6 | 2.37 ps/ps | 1.7 |
| 0.51636 | 2.5074 | 96.1 | Q, Q_N | 101.5 | Q_N | 5.3 | 8 | 6 | 5.74 ps/ps | 0.9 |
| 1.263 | 0.0186 | 371.8 | Q, Q_N | 429.1 | Q_N | 57.3 | 7 | 6 | 0.382 ps/ps | 3.9 |
| 1.263 | 0.51636 | 287.3 | Q, Q_N | 318.8 | Q_N | 31.4 | 7 | 6 | 0.89 ps/ps | 3.4 |
| 1.263 | 1.263 | 244.4 | Q, Q_N | 260.7 | Q_N | 16.4 | 6 | 6 | 1.53 ps/ps | 2.7 |
| 1.263 | 2.5074 | 201.3 | Q, Q_N | 208.6 | Q_N | 7.3 | 5 | 6 | 3.85 ps/ps | 1.4 |
| 2.5074 | 0.0186 | 490.5 | Q, Q_N | 578.2 | Q_N | 87.7 | 6 | 6 | 0.244 ps/ps | 6.1 |
| 2.5074 | 0.51636 | 404.5 | Q, Q_N | 451.4 | Q_N | 46.8 | 6 | 6 | 0.599 ps/ps | 5.0 |
| 2.5074 | 1.263 | 358.6 | Q, Q_N | 382.9 | Q_N | 24.2 | 5 | 6 | 1.05 ps/ps | 3.9 |
| 2.5074 | 2.5074 | 313.1 | Q, Q_N | 324.5 | Q_N | 11.4 | 5 | 6 | 2.62 ps/ps | 2.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 98.1 | Q, Q_N | 121.3 | Q_N | 23.2 | 15 | 9 | 1.21 ps/ps | 1.1 |
| 0.0186 | 0.51636 | -24.6 | Q, Q_N | -5.9 | Q_N | 18.7 | 12 | 10 | 1.78 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 1.263 | -103.3 | Q, Q_N | -85.4 | Q_N | 17.9 | 9 | 5 | 1.88 ps/ps | 2.0 |
| 0.0186 | 2.5074 | -184.1 | Q, Q_N | -166.5 | Q_N | 17.6 | 6 | 5 | 2.07 ps/ps | 2.3 |
| 0.51636 | 0.0186 | 276.3 | Q, Q_N | 300.2 | Q_N | 23.9 | 12 | 4 | 0.977 ps/ps | 1.4 |
| 0.51636 | 0.51636 | 154.3 | Q, Q_N | 173.7 | Q_N | 19.4 | 8 | 4 | 1.9 ps/ps | 1.5 |
| 0.51636 | 1.263 | 70.7 | Q, Q_N | 91.1 | Q_N | 20.4 | 9 | 5 | 1.85 ps/ps | 2.0 |
| 0.51636 | 2.5074 | -14.3 | Q, Q_N | 6.7 | Q_N | 20.9 | 7 | 12 | 1.96 ps/ps | 2.4, solved 2.4, ill-conditioned |
| 1.263 | 0.0186 | 425.8 | Q, Q_N | 456.6 | Q_N | 30.9 | 7 | 5 | 0.567 ps/ps | 2.4 |
| 1.263 | 0.51636 | 309.9 | Q, Q_N | 330.4 | Q_N | 20.6 | 6 | 6 | 1.84 ps/ps | 1.5 |
| 1.263 | 1.263 | 226.9 | Q, Q_N | 249.7 | Q, Q_N | 22.8 | 6 | 4 | 1.89 ps/ps | 2.2 |
| 1.263 | 2.5074 | 139.9 | Q, Q_N | 165.1 | Q_N | 25.2 | 6 | 5 | 1.75 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 584.2 | Q, Q_N | 632.1 | Q_N | 47.9 | 7 | 6 | 0.293 ps/ps | 4.6 |
| 2.5074 | 0.51636 | 476.8 | Q, Q_N | 499.3 | Q_N | 22.5 | 6 | 7 | 1.55 ps/ps | 1.8 |
| 2.5074 | 1.263 | 398.7 | Q, Q_N | 422.7 | Q, Q_N | 24.0 | 5 | 5 | 1.82 ps/ps | 2.3 |
| 2.5074 | 2.5074 | 314.0 | Q, Q_N | 340.4 | Q, Q_N | 26.3 | 5 | 4 | 1.77 ps/ps | 2.9 |

1 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -69.9 | Q, Q_N | -39.1 | Q_N | 30.8 | 16 | 16 | 0.432 ps/ps | 3.1, solved 2.5, ill-conditioned |
| 0.0186 | 0.51636 | -15.6 | Q, Q_N | 0.7 | Q_N | 16.3 | 12 | 15 | 1.49 ps/ps | 1.9, solved 1.7 |
| 0.0186 | 1.263 | 18.3 | Q, Q_N | 30.5 | Q_N | 12.2 | 10 | 14 | 2.23 ps/ps | 1.7, solved 1.6 |
| 0.0186 | 2.5074 | 54.8 | Q, Q_N | 65.4 | Q | 10.6 | 7 | 10 | 2.93 ps/ps | 1.8, solved 1.7 |
| 0.51636 | 0.0186 | -215.5 | Q, Q_N | -143.1 | Q_N | 72.4 | 12 | 13 | 0.165 ps/ps | 8.2, solved 7.7, ill-conditioned |
| 0.51636 | 0.51636 | -152.1 | Q, Q_N | -129.1 | Q_N | 22.9 | 8 | 6 | 1.03 ps/ps | 2.7 |
| 0.51636 | 1.263 | -115.9 | Q, Q_N | -99.9 | Q, Q_N | 16.0 | 7 | 5 | 1.75 ps/ps | 2.4 |
| 0.51636 | 2.5074 | -78.0 | Q, Q_N | -65.2 | Q | 12.8 | 7 | 10 | 2.37 ps/ps | 2.2, solved 2.1 |
| 1.263 | 0.0186 | -318.4 | Q, Q_N | -200.4 | Q_N | 118.0 | 7 | 14 | 0.121 ps/ps | 11.2, solved 10.4, ill-conditioned |
| 1.263 | 0.51636 | -254.9 | Q, Q_N | -222.1 | Q_N | 32.8 | 6 | 7 | 0.681 ps/ps | 4.1 |
| 1.263 | 1.263 | -217.0 | Q, Q_N | -195.6 | Q, Q_N | 21.4 | 5 | 4 | 1.27 ps/ps | 3.3 |
| 1.263 | 2.5074 | -178.2 | Q, Q_N | -161.6 | Q, Q_N | 16.6 | 4 | 5 | 1.79 ps/ps | 2.9 |
| 2.5074 | 0.0186 | -415.2 | Q, Q_N | -245.0 | Q_N | 170.2 | 7 | 13 | 0.0876 ps/ps | 15.4, solved 14.0, ill-conditioned |
| 2.5074 | 0.51636 | -357.5 | Q, Q_N | -309.8 | Q_N | 47.6 | 5 | 8 | 0.392 ps/ps | 7.2 |
| 2.5074 | 1.263 | -321.8 | Q, Q_N | -293.4 | Q_N | 28.4 | 4 | 6 | 0.854 ps/ps | 4.4 |
| 2.5074 | 2.5074 | -284.1 | Q, Q_N | -262.3 | Q, Q_N | 21.7 | 4 | 5 | 1.37 ps/ps | 3.8 |

4 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -52.7 | Q, Q_N | -17.6 | Q_N | 35.1 | 16 | 16 | 0.904 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 0.51636 | 55.5 | Q, Q_N | 79.1 | Q_N | 23.6 | 12 | 14 | 1.35 ps/ps | 2.2, solved 2.1 |
| 0.0186 | 1.263 | 128.3 | Q, Q_N | 143.7 | Q_N | 15.4 | 9 | 8 | 1.94 ps/ps | 2.1 |
| 0.0186 | 2.5074 | 204.7 | Q, Q_N | 214.2 | Q_N | 9.5 | 7 | 7 | 2.68 ps/ps | 2.0 |
| 0.51636 | 0.0186 | -223.2 | Q, Q_N | -145.8 | Q_N | 77.3 | 12 | 15 | 0.225 ps/ps | 6.7, solved 5.8 |
| 0.51636 | 0.51636 | -111.8 | Q, Q_N | -75.4 | Q_N | 36.4 | 9 | 15 | 0.787 ps/ps | 3.8, solved 3.5 |
| 0.51636 | 1.263 | -36.2 | Q, Q_N | -13.7 | Q_N | 22.5 | 7 | 12 | 1.2 ps/ps | 3.4, solved 3.0, ill-conditioned |
| 0.51636 | 2.5074 | 43.4 | Q, Q_N | 57.3 | Q_N | 13.8 | 7 | 11 | 1.83 ps/ps | 2.9, solved 2.6 |
| 1.263 | 0.0186 | -354.5 | Q, Q_N | -215.3 | Q_N | 139.2 | 7 | 14 | 0.134 ps/ps | 11.2, solved 10.2 |
| 1.263 | 0.51636 | -249.5 | Q, Q_N | -195.0 | Q_N | 54.5 | 7 | 15 | 0.52 ps/ps | 5.8, solved 5.8 |
| 1.263 | 1.263 | -175.5 | Q, Q_N | -143.6 | Q_N | 31.9 | 5 | 12 | 0.826 ps/ps | 5.0, solved 4.9 |
| 1.263 | 2.5074 | -96.3 | Q, Q_N | -77.8 | Q_N | 18.5 | 6 | 12 | 1.37 ps/ps | 3.9, solved 3.4 |
| 2.5074 | 0.0186 | -493.9 | Q, Q_N | -281.3 | Q_N | 212.6 | 6 | 13 | 0.0916 ps/ps | 16.4, solved 14.9, ill-conditioned |
| 2.5074 | 0.51636 | -397.3 | Q, Q_N | -319.6 | Q_N | 77.7 | 5 | 14 | 0.361 ps/ps | 8.3, solved 8.0 |
| 2.5074 | 1.263 | -328.0 | Q, Q_N | -286.9 | Q_N | 41.1 | 4 | 8 | 0.667 ps/ps | 6.2 |
| 2.5074 | 2.5074 | -252.0 | Q, Q_N | -229.4 | Q_N | 22.6 | 5 | 4 | 1.24 ps/ps | 4.3 |

2 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 108.4 | 65.8 | 108.4 | stored 0 | 23 |
| 0.05 | 113.4 | 83.3 slew-limited | 113.4 | stored 0 | 11 |
| 0.06 | 116.2 | 100.0 slew-limited | 116.2 | stored 0 | 11 |
| 0.075 | 125.0 slew-limited | 125.0 slew-limited | 125.0 | stored 0, stored 1 | 2 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 107.4 | 127.5 | 127.5 | stored 1 | 22 |
| 0.05 | 112.0 | 126.8 | 126.8 | stored 1 | 19 |
| 0.06 | 115.5 | 127.2 | 127.2 | stored 1 | 20 |
| 0.075 | 125.0 slew-limited | 129.3 | 129.3 | stored 1 | 11 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 89.3 | 98.9 | 98.9 | CLK high | 22 |
| 0.05 | 101.4 | 122.6 | 122.6 | CLK high | 20 |
| 0.06 | 107.4 | 130.7 | 130.7 | CLK high | 20 |
| 0.075 | 125.0 slew-limited | 143.4 | 143.4 | CLK high | 10 |
| 0.085 | 141.7 slew-limited | 151.2 | 151.2 | CLK high | 10 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | CLK low, CLK high | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | CLK low, CLK high | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | CLK low, CLK high | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Conditioning of the margin entries

An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated from the slope of the measure across the final bracket, and an entry whose estimate comes within half its bound is searched again with the limit moved, which gives the move directly.

| table | entries | searched again | ill-conditioned | largest move (ps) at |
|---|---|---|---|---|
| recovery rise RESET_B | 16 | 0 | 0 | 5.2 at (3, 0) |
| removal rise RESET_B | 16 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D | 16 | 2 | 0 | 6.1 at (3, 0) |
| setup fall D | 16 | 2 | 1 | 4.6 at (3, 0) |
| hold rise D | 16 | 8 | 4 | 14.0 at (3, 0) |
| hold fall D | 16 | 12 | 2 | 14.9 at (3, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.2 | 10.5 |
| removal rise RESET_B | 16 | 11.9 | 0.0 |
| setup rise D | 16 | 8.1 | 7.1 |
| setup fall D | 16 | 7.9 | 6.0 |
| hold rise D | 16 | 7.6 | 9.4 |
| hold fall D | 16 | 7.8 | 11.9 |
| pulse high CLK | 22 | 2.8 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 4.3 | |

| kind | runs per entry |
|---|---|
| recovery | 21.7 |
| removal | 11.9 |
| setup | 14.5 |
| hold | 18.3 |
| all | 16.5 |
| min pulse width | 7.3 |
| CPU seconds per run | 0.64 |

The run made 0 ngspice runs in 0 processes (1953 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T220205Z, 1953 ngspice runs in 20.8 CPU minutes.
