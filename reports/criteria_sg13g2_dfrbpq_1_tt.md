# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261221T133501Z: tt, 1.2 V, 25 C, tau 146.6 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 100.1 | Q, from operating point | 132.5 | Q, from operating point | 32.5 | 24 | 14 |
| 0.0186 | 0.51636 | 40.5 | Q, from operating point | 57.1 | Q, from operating point | 16.5 | 20 | 12 |
| 0.0186 | 1.263 | 4.5 | Q, from operating point | 15.1 | Q, from operating point | 10.6 | 14 | 13 |
| 0.0186 | 2.5074 | -33.6 | Q, from operating point | -28.3 | Q, from operating point | 5.3 | 11 | 12 |
| 0.51636 | 0.0186 | 247.8 | Q, from operating point | 285.6 | Q, from operating point | 37.8 | 18 | 9 |
| 0.51636 | 0.51636 | 183.1 | Q, from operating point | 202.4 | Q, from operating point | 19.4 | 12 | 10 |
| 0.51636 | 1.263 | 145.1 | Q, from operating point | 158.3 | Q, from operating point | 13.2 | 10 | 10 |
| 0.51636 | 2.5074 | 105.3 | Q, from operating point | 112.1 | Q, from operating point | 6.9 | 10 | 9 |
| 1.263 | 0.0186 | 376.9 | Q, from operating point | 430.6 | Q, from operating point | 53.6 | 10 | 11 |
| 1.263 | 0.51636 | 308.4 | Q, from operating point | 335.6 | Q, from operating point | 27.3 | 8 | 11 |
| 1.263 | 1.263 | 269.5 | Q, from operating point | 285.9 | Q, from operating point | 16.4 | 8 | 11 |
| 1.263 | 2.5074 | 227.7 | Q, from operating point | 237.3 | Q, from operating point | 9.7 | 8 | 9 |
| 2.5074 | 0.0186 | 533.3 | Q, from operating point | 606.5 | Q, from capture | 73.2 | 10 | 12 |
| 2.5074 | 0.51636 | 464.8 | Q, from operating point | 502.7 | Q, from capture | 37.9 | 7 | 10 |
| 2.5074 | 1.263 | 423.9 | Q, from operating point | 449.6 | Q, from capture | 25.7 | 6 | 10 |
| 2.5074 | 2.5074 | 383.1 | Q, from operating point | 399.2 | Q, from operating point | 16.2 | 7 | 9 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -96.9 | Q, from capture | -96.9 | Q, from capture | 0.0 | 24 | 0 |
| 0.0186 | 0.51636 | -38.5 | Q, from capture | -38.5 | Q, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -3.1 | Q, from capture | -3.1 | Q, from capture | 0.0 | 14 | 0 |
| 0.0186 | 2.5074 | 35.5 | Q, from capture | 35.5 | Q, from capture | 0.0 | 11 | 0 |
| 0.51636 | 0.0186 | -243.5 | Q, from capture | -243.5 | Q, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | -179.9 | Q, from capture | -179.9 | Q, from capture | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | -142.2 | Q, from capture | -142.2 | Q, from capture | 0.0 | 9 | 0 |
| 0.51636 | 2.5074 | -102.5 | Q, from capture | -102.5 | Q, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -373.0 | Q, from capture | -373.0 | Q, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -305.8 | Q, from capture | -305.8 | Q, from capture | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -267.6 | Q, from capture | -267.6 | Q, from capture | 0.0 | 8 | 0 |
| 1.263 | 2.5074 | -226.7 | Q, from capture | -226.7 | Q, from capture | 0.0 | 7 | 0 |
| 2.5074 | 0.0186 | -528.5 | Q, from capture | -528.5 | Q, from capture | 0.0 | 9 | 0 |
| 2.5074 | 0.51636 | -460.9 | Q, from capture | -460.9 | Q, from capture | 0.0 | 7 | 0 |
| 2.5074 | 1.263 | -422.0 | Q, from operating point | -422.0 | Q, from operating point | 0.0 | 7 | 0 |
| 2.5074 | 2.5074 | -381.8 | Q, from capture | -381.8 | Q, from capture | 0.0 | 6 | 0 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.6 | Q | 123.1 | Q | 31.4 | 15 | 9 |
| 0.0186 | 0.51636 | 31.2 | Q | 47.2 | Q | 16.0 | 12 | 7 |
| 0.0186 | 1.263 | -4.8 | Q | 5.8 | Q | 10.6 | 10 | 9 |
| 0.0186 | 2.5074 | -43.0 | Q | -37.8 | Q | 5.3 | 8 | 9 |
| 0.51636 | 0.0186 | 246.2 | Q | 284.5 | Q | 38.3 | 11 | 5 |
| 0.51636 | 0.51636 | 176.1 | Q | 196.8 | Q | 20.7 | 8 | 5 |
| 0.51636 | 1.263 | 135.8 | Q | 149.1 | Q | 13.3 | 7 | 5 |
| 0.51636 | 2.5074 | 94.1 | Q | 101.4 | Q | 7.4 | 7 | 5 |
| 1.263 | 0.0186 | 366.4 | Q | 424.4 | Q | 58.0 | 7 | 6 |
| 1.263 | 0.51636 | 287.8 | Q | 318.7 | Q | 30.9 | 6 | 6 |
| 1.263 | 1.263 | 245.3 | Q | 263.7 | Q | 18.4 | 6 | 6 |
| 1.263 | 2.5074 | 202.0 | Q | 210.7 | Q | 8.7 | 6 | 8 |
| 2.5074 | 0.0186 | 483.9 | Q | 570.4 | Q | 86.5 | 6 | 6 |
| 2.5074 | 0.51636 | 404.1 | Q | 447.2 | Q | 43.1 | 6 | 8 |
| 2.5074 | 1.263 | 359.5 | Q | 385.3 | Q | 25.8 | 5 | 4 |
| 2.5074 | 2.5074 | 314.8 | Q | 328.1 | Q | 13.3 | 4 | 4 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.6 | Q | 117.1 | Q | 22.4 | 15 | 10 |
| 0.0186 | 0.51636 | -26.0 | Q | -7.7 | Q | 18.3 | 14 | 5 |
| 0.0186 | 1.263 | -103.4 | Q | -85.6 | Q | 17.8 | 9 | 5 |
| 0.0186 | 2.5074 | -183.8 | Q | -166.0 | Q | 17.8 | 6 | 4 |
| 0.51636 | 0.0186 | 272.1 | Q | 295.7 | Q | 23.5 | 11 | 4 |
| 0.51636 | 0.51636 | 153.2 | Q | 172.6 | Q | 19.4 | 8 | 4 |
| 0.51636 | 1.263 | 71.7 | Q | 91.1 | Q | 19.4 | 8 | 5 |
| 0.51636 | 2.5074 | -13.6 | Q | 6.6 | Q | 20.1 | 7 | 6 |
| 1.263 | 0.0186 | 420.9 | Q | 449.1 | Q | 28.2 | 7 | 4 |
| 1.263 | 0.51636 | 307.9 | Q | 329.5 | Q | 21.6 | 6 | 5 |
| 1.263 | 1.263 | 226.4 | Q | 249.8 | Q | 23.4 | 5 | 5 |
| 1.263 | 2.5074 | 140.7 | Q | 165.3 | Q | 24.7 | 6 | 4 |
| 2.5074 | 0.0186 | 580.1 | Q | 620.4 | Q | 40.2 | 7 | 6 |
| 2.5074 | 0.51636 | 474.9 | Q | 497.1 | Q | 22.2 | 4 | 7 |
| 2.5074 | 1.263 | 397.5 | Q | 421.5 | Q | 24.0 | 5 | 4 |
| 2.5074 | 2.5074 | 313.8 | Q | 340.7 | Q | 26.9 | 5 | 4 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -71.7 | Q | -45.9 | Q | 25.8 | 15 | 10 |
| 0.0186 | 0.51636 | -17.2 | Q | -1.9 | Q | 15.3 | 12 | 9 |
| 0.0186 | 1.263 | 17.8 | Q | 29.2 | Q | 11.4 | 10 | 8 |
| 0.0186 | 2.5074 | 54.6 | Q | 64.1 | Q | 9.5 | 7 | 5 |
| 0.51636 | 0.0186 | -217.7 | Q | -163.7 | Q | 54.1 | 12 | 9 |
| 0.51636 | 0.51636 | -157.5 | Q | -137.6 | Q | 19.9 | 8 | 7 |
| 0.51636 | 1.263 | -121.4 | Q | -107.0 | Q | 14.5 | 7 | 5 |
| 0.51636 | 2.5074 | -79.7 | Q | -67.8 | Q | 11.9 | 7 | 5 |
| 1.263 | 0.0186 | -322.8 | Q | -230.2 | Q | 92.6 | 7 | 8 |
| 1.263 | 0.51636 | -261.8 | Q | -235.1 | Q | 26.7 | 6 | 7 |
| 1.263 | 1.263 | -224.7 | Q | -207.7 | Q | 17.0 | 3 | 5 |
| 1.263 | 2.5074 | -184.6 | Q | -170.4 | Q | 14.2 | 4 | 5 |
| 2.5074 | 0.0186 | -423.1 | Q | -285.1 | Q | 138.0 | 6 | 7 |
| 2.5074 | 0.51636 | -366.9 | Q | -326.8 | Q | 40.1 | 4 | 7 |
| 2.5074 | 1.263 | -332.0 | Q | -307.6 | Q | 24.4 | 5 | 5 |
| 2.5074 | 2.5074 | -292.8 | Q | -274.7 | Q | 18.1 | 4 | 4 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.4 | Q | -19.9 | Q | 37.5 | 16 | 6 |
| 0.0186 | 0.51636 | 50.5 | Q | 76.2 | Q | 25.7 | 12 | 8 |
| 0.0186 | 1.263 | 123.9 | Q | 143.5 | Q | 19.6 | 8 | 6 |
| 0.0186 | 2.5074 | 201.2 | Q | 216.3 | Q | 15.2 | 6 | 6 |
| 0.51636 | 0.0186 | -229.2 | Q | -151.9 | Q | 77.3 | 11 | 10 |
| 0.51636 | 0.51636 | -119.0 | Q | -81.0 | Q | 38.0 | 8 | 8 |
| 0.51636 | 1.263 | -42.7 | Q | -15.2 | Q | 27.5 | 7 | 6 |
| 0.51636 | 2.5074 | 37.8 | Q | 60.2 | Q | 22.5 | 7 | 5 |
| 1.263 | 0.0186 | -364.8 | Q | -227.3 | Q | 137.5 | 7 | 8 |
| 1.263 | 0.51636 | -259.1 | Q | -202.5 | Q | 56.6 | 6 | 7 |
| 1.263 | 1.263 | -185.7 | Q | -146.6 | Q | 39.1 | 5 | 6 |
| 1.263 | 2.5074 | -104.6 | Q | -75.7 | Q | 28.9 | 6 | 6 |
| 2.5074 | 0.0186 | -506.5 | Q | -299.6 | Q | 207.0 | 6 | 7 |
| 2.5074 | 0.51636 | -411.2 | Q | -330.3 | Q | 80.9 | 6 | 9 |
| 2.5074 | 1.263 | -340.7 | Q | -290.4 | Q | 50.2 | 4 | 6 |
| 2.5074 | 2.5074 | -263.1 | Q | -228.4 | Q | 34.7 | 5 | 5 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 81.4 | 56.8 | 81.4 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 105.4 | 124.9 | 124.9 | stored 1 | 21 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 76.5 | 95.7 | 95.7 | CLK high | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.4 | 10.8 |
| removal rise RESET_B | 16 | 11.1 | 0.0 |
| setup rise D | 16 | 7.8 | 6.4 |
| setup fall D | 16 | 7.7 | 5.1 |
| hold rise D | 16 | 7.3 | 6.6 |
| hold fall D | 16 | 7.5 | 6.8 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.4 | |
| pulse low RESET_B | 8 | 3.5 | |

| kind | runs per entry |
|---|---|
| recovery | 22.2 |
| removal | 11.1 |
| setup | 13.5 |
| hold | 14.1 |
| all | 14.8 |
| min pulse width | 7.0 |
| CPU seconds per run | 0.70 |

The run made 1562 ngspice runs in 1465 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 18.3 CPU minutes on 4 workers.
