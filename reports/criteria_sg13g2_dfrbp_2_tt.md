# Constraints of sg13g2_dfrbp_2 at tt

Run tt-20261221T224348Z: tt, 1.2 V, 25 C, tau 221.2 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 103.3 | Q, Q_N, from operating point | 134.1 | Q_N, from operating point | 30.9 | 24 | 14 | 0.629 ps/ps | 2.5 |
| 0.0186 | 0.51636 | 43.7 | Q, Q_N, from operating point | 58.1 | Q_N, from operating point | 14.4 | 20 | 12 | 1.96 ps/ps | 1.6 |
| 0.0186 | 1.263 | 8.7 | Q, Q_N, from operating point | 16.8 | Q_N, from operating point | 8.1 | 14 | 12 | 3.79 ps/ps | 1.1 |
| 0.0186 | 2.5074 | -29.4 | Q, Q_N, from operating point | -25.3 | Q_N, from operating point | 4.1 | 11 | 12 | 8.91 ps/ps | 0.6 |
| 0.51636 | 0.0186 | 251.9 | Q, Q_N, from operating point | 288.4 | Q_N, from operating point | 36.6 | 18 | 10 | 0.567 ps/ps | 2.8 |
| 0.51636 | 0.51636 | 184.5 | Q, Q_N, from operating point | 202.5 | Q_N, from operating point | 18.0 | 11 | 10 | 1.56 ps/ps | 2.0 |
| 0.51636 | 1.263 | 148.0 | Q, Q_N, from operating point | 157.4 | Q_N, from operating point | 9.4 | 10 | 9 | 2.99 ps/ps | 1.4 |
| 0.51636 | 2.5074 | 109.1 | Q, Q_N, from operating point | 113.8 | Q_N, from operating point | 4.8 | 10 | 9 | 7.53 ps/ps | 0.7 |
| 1.263 | 0.0186 | 386.4 | Q, Q_N, from operating point | 437.6 | Q_N, from operating point | 51.2 | 9 | 10 | 0.435 ps/ps | 3.6 |
| 1.263 | 0.51636 | 310.8 | Q, Q_N, from capture | 337.1 | Q_N, from operating point | 26.3 | 10 | 9 | 1.11 ps/ps | 2.8 |
| 1.263 | 1.263 | 270.9 | Q, Q_N, from operating point | 284.9 | Q_N, from operating point | 14.0 | 11 | 11 | 2.03 ps/ps | 2.1 |
| 1.263 | 2.5074 | 230.5 | Q, Q_N, from operating point | 237.1 | Q_N, from operating point | 6.6 | 7 | 11 | 4.93 ps/ps | 1.1 |
| 2.5074 | 0.0186 | 543.0 | Q, Q_N, from capture | 620.4 | Q_N, from operating point | 77.4 | 9 | 11 | 0.296 ps/ps | 5.3 |
| 2.5074 | 0.51636 | 468.8 | Q, Q_N, from operating point | 508.5 | Q_N, from operating point | 39.6 | 10 | 10 | 0.738 ps/ps | 4.2 |
| 2.5074 | 1.263 | 426.5 | Q, Q_N, from operating point | 448.0 | Q_N, from operating point | 21.5 | 6 | 10 | 1.27 ps/ps | 3.3 |
| 2.5074 | 2.5074 | 384.9 | Q, Q_N, from operating point | 395.0 | Q_N, from operating point | 10.1 | 6 | 9 | 3.03 ps/ps | 1.8 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -100.2 | Q, Q_N, from capture | -100.2 | Q, Q_N, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -41.9 | Q, Q_N, from capture | -41.9 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -7.2 | Q, Q_N, from capture | -7.2 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 30.9 | Q, Q_N, from capture | 30.9 | Q, Q_N, from capture | 0.0 | 11 | 8 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -248.8 | Q, Q_N, from capture | -248.8 | Q, Q_N, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -181.9 | Q, Q_N, from capture | -181.9 | Q, Q_N, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | -145.4 | Q, Q_N, from capture | -145.4 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -106.7 | Q, Q_N, from capture | -106.7 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -381.6 | Q, Q_N, from capture | -381.6 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -308.4 | Q, Q_N, from capture | -308.4 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -269.1 | Q, Q_N, from capture | -269.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -229.2 | Q, Q_N, from capture | -229.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -539.6 | Q, Q_N, from capture | -539.6 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -465.3 | Q, Q_N, from capture | -465.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -424.4 | Q, Q_N, from capture | -424.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -382.7 | Q, Q_N, from capture | -382.7 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.2 | Q, Q_N | 125.4 | Q_N | 30.1 | 15 | 8 | 0.656 ps/ps | 2.4 |
| 0.0186 | 0.51636 | 34.5 | Q, Q_N | 48.8 | Q_N | 14.2 | 13 | 12 | 1.94 ps/ps | 1.6, solved 1.4 |
| 0.0186 | 1.263 | -0.6 | Q, Q_N | 7.6 | Q_N | 8.2 | 11 | 13 | 3.69 ps/ps | 1.1, solved 1.0 |
| 0.0186 | 2.5074 | -38.6 | Q, Q_N | -34.6 | Q_N | 4.0 | 9 | 7 | 8.43 ps/ps | 0.6 |
| 0.51636 | 0.0186 | 251.6 | Q, Q_N | 287.8 | Q_N | 36.2 | 10 | 4 | 0.571 ps/ps | 2.8 |
| 0.51636 | 0.51636 | 177.1 | Q, Q_N | 196.6 | Q_N | 19.5 | 8 | 5 | 1.43 ps/ps | 2.1 |
| 0.51636 | 1.263 | 137.7 | Q, Q_N | 148.2 | Q_N | 10.5 | 8 | 6 | 2.64 ps/ps | 1.6 |
| 0.51636 | 2.5074 | 97.6 | Q, Q_N | 102.6 | Q_N | 4.9 | 8 | 6 | 6.87 ps/ps | 0.8 |
| 1.263 | 0.0186 | 374.3 | Q, Q_N | 429.3 | Q_N | 55.0 | 7 | 6 | 0.402 ps/ps | 3.9 |
| 1.263 | 0.51636 | 290.3 | Q, Q_N | 320.0 | Q_N | 29.8 | 7 | 6 | 0.919 ps/ps | 3.4 |
| 1.263 | 1.263 | 246.1 | Q, Q_N | 261.7 | Q_N | 15.6 | 6 | 6 | 1.74 ps/ps | 2.4 |
| 1.263 | 2.5074 | 203.1 | Q, Q_N | 210.0 | Q_N | 7.0 | 6 | 6 | 4.48 ps/ps | 1.2 |
| 2.5074 | 0.0186 | 494.4 | Q, Q_N | 578.9 | Q_N | 84.5 | 6 | 6 | 0.256 ps/ps | 6.2 |
| 2.5074 | 0.51636 | 407.5 | Q, Q_N | 452.9 | Q_N | 45.4 | 6 | 6 | 0.626 ps/ps | 4.9 |
| 2.5074 | 1.263 | 362.1 | Q, Q_N | 383.3 | Q_N | 21.2 | 5 | 7 | 1.23 ps/ps | 3.4 |
| 2.5074 | 2.5074 | 316.4 | Q, Q_N | 325.1 | Q_N | 8.7 | 5 | 6 | 3.45 ps/ps | 1.6 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 100.2 | Q, Q_N | 122.4 | Q_N | 22.2 | 15 | 7 | 1.19 ps/ps | 1.1 |
| 0.0186 | 0.51636 | -23.3 | Q, Q_N | -5.0 | Q_N | 18.3 | 13 | 12 | 1.79 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 1.263 | -102.3 | Q, Q_N | -84.6 | Q_N | 17.7 | 9 | 5 | 1.91 ps/ps | 2.0 |
| 0.0186 | 2.5074 | -183.3 | Q, Q_N | -165.6 | Q_N | 17.7 | 6 | 4 | 1.96 ps/ps | 2.5 |
| 0.51636 | 0.0186 | 278.1 | Q, Q_N | 301.6 | Q_N | 23.5 | 12 | 4 | 0.961 ps/ps | 1.4 |
| 0.51636 | 0.51636 | 155.6 | Q, Q_N | 174.8 | Q_N | 19.2 | 9 | 5 | 1.89 ps/ps | 1.5 |
| 0.51636 | 1.263 | 72.0 | Q, Q_N | 92.0 | Q_N | 20.0 | 7 | 5 | 1.81 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -13.4 | Q, Q_N | 7.7 | Q_N | 21.0 | 7 | 12 | 1.89 ps/ps | 2.5, solved 2.4, ill-conditioned |
| 1.263 | 0.0186 | 427.9 | Q, Q_N | 459.1 | Q_N | 31.2 | 7 | 6 | 0.513 ps/ps | 2.7 |
| 1.263 | 0.51636 | 311.4 | Q, Q_N | 332.4 | Q_N | 21.0 | 7 | 6 | 1.78 ps/ps | 1.6 |
| 1.263 | 1.263 | 229.0 | Q, Q_N | 250.8 | Q_N | 21.8 | 5 | 4 | 1.77 ps/ps | 2.1 |
| 1.263 | 2.5074 | 141.4 | Q, Q_N | 166.3 | Q_N | 24.9 | 6 | 5 | 1.73 ps/ps | 2.8 |
| 2.5074 | 0.0186 | 586.5 | Q, Q_N | 635.3 | Q_N | 48.8 | 7 | 6 | 0.27 ps/ps | 5.1 |
| 2.5074 | 0.51636 | 480.3 | Q, Q_N | 500.9 | Q_N | 20.5 | 6 | 7 | 1.57 ps/ps | 1.8 |
| 2.5074 | 1.263 | 400.2 | Q, Q_N | 424.1 | Q_N | 23.9 | 5 | 5 | 1.72 ps/ps | 2.2 |
| 2.5074 | 2.5074 | 315.1 | Q, Q_N | 342.1 | Q_N | 27.0 | 5 | 4 | 1.69 ps/ps | 2.8 |

1 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.4 | Q, Q_N | -36.1 | Q_N | 32.3 | 16 | 16 | 0.439 ps/ps | 3.1, solved 2.8, ill-conditioned |
| 0.0186 | 0.51636 | -14.5 | Q, Q_N | 2.5 | Q_N | 17.1 | 11 | 15 | 1.42 ps/ps | 2.0, solved 1.8 |
| 0.0186 | 1.263 | 19.2 | Q, Q_N | 31.9 | Q_N | 12.7 | 11 | 14 | 2.06 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 2.5074 | 55.6 | Q, Q_N | 66.6 | Q, Q_N | 11.0 | 7 | 10 | 2.77 ps/ps | 2.0, solved 1.8 |
| 0.51636 | 0.0186 | -212.7 | Q, Q_N | -136.0 | Q_N | 76.6 | 10 | 13 | 0.175 ps/ps | 7.8, solved 7.7, ill-conditioned |
| 0.51636 | 0.51636 | -150.6 | Q, Q_N | -126.5 | Q_N | 24.1 | 9 | 8 | 0.925 ps/ps | 3.1 |
| 0.51636 | 1.263 | -114.3 | Q, Q_N | -98.3 | Q_N | 16.0 | 7 | 4 | 1.58 ps/ps | 2.4 |
| 0.51636 | 2.5074 | -77.3 | Q, Q_N | -63.8 | Q, Q_N | 13.5 | 7 | 10 | 2.26 ps/ps | 2.4, solved 2.2 |
| 1.263 | 0.0186 | -314.8 | Q, Q_N | -190.2 | Q_N | 124.6 | 8 | 14 | 0.122 ps/ps | 11.2, solved 10.6, ill-conditioned |
| 1.263 | 0.51636 | -252.7 | Q, Q_N | -218.2 | Q_N | 34.6 | 6 | 7 | 0.618 ps/ps | 4.6 |
| 1.263 | 1.263 | -215.2 | Q, Q_N | -193.4 | Q_N | 21.7 | 5 | 4 | 1.08 ps/ps | 3.5 |
| 1.263 | 2.5074 | -176.8 | Q, Q_N | -159.9 | Q, Q_N | 17.0 | 4 | 5 | 1.7 ps/ps | 3.2 |
| 2.5074 | 0.0186 | -410.0 | Q, Q_N | -231.0 | Q_N | 179.0 | 7 | 13 | 0.0911 ps/ps | 15.0, solved 14.3, ill-conditioned |
| 2.5074 | 0.51636 | -355.1 | Q, Q_N | -303.2 | Q_N | 51.9 | 5 | 15 | 0.329 ps/ps | 8.6, solved 7.9 |
| 2.5074 | 1.263 | -320.0 | Q, Q_N | -290.0 | Q_N | 30.0 | 4 | 6 | 0.783 ps/ps | 4.9 |
| 2.5074 | 2.5074 | -282.7 | Q, Q_N | -260.1 | Q, Q_N | 22.6 | 4 | 5 | 1.3 ps/ps | 4.2 |

4 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -49.9 | Q, Q_N | -17.4 | Q_N | 32.5 | 16 | 16 | 0.963 ps/ps | 1.6, solved 1.6 |
| 0.0186 | 0.51636 | 57.5 | Q, Q_N | 79.9 | Q_N | 22.4 | 12 | 14 | 1.43 ps/ps | 2.1, solved 2.0 |
| 0.0186 | 1.263 | 130.1 | Q, Q_N | 144.1 | Q_N | 14.1 | 9 | 8 | 2.09 ps/ps | 2.0 |
| 0.0186 | 2.5074 | 205.9 | Q, Q_N | 214.0 | Q_N | 8.2 | 7 | 7 | 3.45 ps/ps | 1.6 |
| 0.51636 | 0.0186 | -219.2 | Q, Q_N | -145.3 | Q_N | 73.9 | 12 | 15 | 0.255 ps/ps | 6.2, solved 5.6 |
| 0.51636 | 0.51636 | -108.8 | Q, Q_N | -73.9 | Q_N | 34.9 | 9 | 15 | 0.779 ps/ps | 3.9, solved 3.5 |
| 0.51636 | 1.263 | -33.8 | Q, Q_N | -13.0 | Q_N | 20.8 | 7 | 14 | 1.42 ps/ps | 3.0, solved 2.7, ill-conditioned |
| 0.51636 | 2.5074 | 45.4 | Q, Q_N | 57.3 | Q_N | 11.8 | 7 | 12 | 2.27 ps/ps | 2.4, solved 2.1 |
| 1.263 | 0.0186 | -349.1 | Q, Q_N | -214.0 | Q_N | 135.1 | 7 | 14 | 0.149 ps/ps | 10.6, solved 10.0 |
| 1.263 | 0.51636 | -244.8 | Q, Q_N | -192.6 | Q_N | 52.2 | 7 | 15 | 0.537 ps/ps | 5.7, solved 5.6 |
| 1.263 | 1.263 | -171.3 | Q, Q_N | -142.8 | Q_N | 28.5 | 5 | 13 | 0.93 ps/ps | 4.5, solved 3.8 |
| 1.263 | 2.5074 | -93.2 | Q, Q_N | -77.4 | Q_N | 15.8 | 6 | 10 | 1.8 ps/ps | 3.0, solved 2.7 |
| 2.5074 | 0.0186 | -484.5 | Q, Q_N | -279.2 | Q_N | 205.2 | 6 | 13 | 0.0978 ps/ps | 16.1, solved 14.6, ill-conditioned |
| 2.5074 | 0.51636 | -390.3 | Q, Q_N | -315.9 | Q_N | 74.4 | 7 | 14 | 0.374 ps/ps | 8.2, solved 7.8 |
| 2.5074 | 1.263 | -321.4 | Q, Q_N | -284.5 | Q_N | 36.8 | 4 | 8 | 0.729 ps/ps | 5.7 |
| 2.5074 | 2.5074 | -247.3 | Q, Q_N | -228.0 | Q_N | 19.3 | 5 | 5 | 1.54 ps/ps | 3.5 |

2 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 126.5 | 74.4 | 126.5 | stored 0 | 23 |
| 0.05 | 130.4 | 84.2 | 130.4 | stored 0 | 22 |
| 0.06 | 132.5 | 100.0 slew-limited | 132.5 | stored 0 | 11 |
| 0.075 | 136.4 | 125.0 slew-limited | 136.4 | stored 0 | 11 |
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
| 0.0186 | 109.2 | 129.5 | 129.5 | stored 1 | 22 |
| 0.05 | 113.1 | 128.4 | 128.4 | stored 1 | 19 |
| 0.06 | 116.5 | 128.8 | 128.8 | stored 1 | 20 |
| 0.075 | 125.0 slew-limited | 130.6 | 130.6 | stored 1 | 11 |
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
| 0.0186 | 98.8 | 100.5 | 100.5 | CLK high | 22 |
| 0.05 | 108.3 | 123.9 | 123.9 | CLK high | 20 |
| 0.06 | 113.1 | 132.1 | 132.1 | CLK high | 20 |
| 0.075 | 125.0 slew-limited | 144.2 | 144.2 | CLK high | 11 |
| 0.085 | 141.7 slew-limited | 152.8 | 152.8 | CLK high | 11 |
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
| recovery rise RESET_B | 16 | 0 | 0 | 5.3 at (3, 0) |
| removal rise RESET_B | 16 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D | 16 | 2 | 0 | 6.2 at (3, 0) |
| setup fall D | 16 | 2 | 1 | 5.1 at (3, 0) |
| hold rise D | 16 | 9 | 4 | 14.3 at (3, 0) |
| hold fall D | 16 | 12 | 2 | 14.6 at (3, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.6 | 10.6 |
| removal rise RESET_B | 16 | 11.6 | 0.5 |
| setup rise D | 16 | 8.1 | 6.9 |
| setup fall D | 16 | 7.9 | 6.1 |
| hold rise D | 16 | 7.6 | 9.9 |
| hold fall D | 16 | 7.9 | 12.1 |
| pulse high CLK | 22 | 3.7 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 4.4 | |

| kind | runs per entry |
|---|---|
| recovery | 22.2 |
| removal | 12.1 |
| setup | 14.5 |
| hold | 18.7 |
| all | 16.8 |
| min pulse width | 8.0 |
| CPU seconds per run | 0.68 |

The run made 0 ngspice runs in 0 processes (1998 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T220640Z, 1998 ngspice runs in 22.6 CPU minutes.
