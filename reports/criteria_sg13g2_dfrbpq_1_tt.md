# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261221T065954Z: tt, 1.2 V, 25 C, tau 146.6 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 100.1 | Q, from operating point | 132.7 | Q, from operating point | 32.6 | 30 | 16 |
| 0.0186 | 0.51636 | 40.5 | Q, from operating point | 57.1 | Q, from operating point | 16.6 | 20 | 18 |
| 0.0186 | 1.263 | 4.7 | Q, from operating point | 15.3 | Q, from operating point | 10.6 | 20 | 18 |
| 0.0186 | 2.5074 | -33.6 | Q, from operating point | -28.5 | Q, from operating point | 5.2 | 20 | 18 |
| 0.51636 | 0.0186 | 247.8 | Q, from operating point | 285.6 | Q, from operating point | 37.8 | 22 | 18 |
| 0.51636 | 0.51636 | 183.1 | Q, from operating point | 202.0 | Q, from operating point | 18.9 | 18 | 16 |
| 0.51636 | 1.263 | 145.3 | Q, from operating point | 158.5 | Q, from operating point | 13.2 | 18 | 16 |
| 0.51636 | 2.5074 | 104.9 | Q, from operating point | 112.1 | Q, from operating point | 7.2 | 20 | 18 |
| 1.263 | 0.0186 | 377.2 | Q, from operating point | 429.9 | Q, from operating point | 52.7 | 20 | 18 |
| 1.263 | 0.51636 | 308.5 | Q, from operating point | 335.5 | Q, from capture | 27.1 | 16 | 14 |
| 1.263 | 1.263 | 269.5 | Q, from operating point | 286.7 | Q, from operating point | 17.2 | 16 | 14 |
| 1.263 | 2.5074 | 227.7 | Q, from operating point | 238.1 | Q, from operating point | 10.3 | 18 | 14 |
| 2.5074 | 0.0186 | 532.9 | Q, from operating point | 606.2 | Q, from operating point | 73.3 | 22 | 15 |
| 2.5074 | 0.51636 | 464.2 | Q, from operating point | 503.1 | Q, from operating point | 38.9 | 14 | 16 |
| 2.5074 | 1.263 | 424.1 | Q, from operating point | 449.3 | Q, from operating point | 25.2 | 16 | 14 |
| 2.5074 | 2.5074 | 384.1 | Q, from operating point | 398.9 | Q, from operating point | 14.9 | 16 | 14 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -97.1 | Q, from capture | -97.1 | Q, from capture | 0.0 | 30 | 0 |
| 0.0186 | 0.51636 | -38.4 | Q, from capture | -38.4 | Q, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -2.9 | Q, from capture | -2.9 | Q, from capture | 0.0 | 20 | 0 |
| 0.0186 | 2.5074 | 35.5 | Q, from capture | 35.5 | Q, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.0186 | -243.6 | Q, from capture | -243.6 | Q, from capture | 0.0 | 24 | 0 |
| 0.51636 | 0.51636 | -180.1 | Q, from capture | -180.1 | Q, from capture | 0.0 | 18 | 0 |
| 0.51636 | 1.263 | -142.3 | Q, from capture | -142.3 | Q, from capture | 0.0 | 18 | 0 |
| 0.51636 | 2.5074 | -102.8 | Q, from capture | -102.8 | Q, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.0186 | -374.2 | Q, from capture | -374.2 | Q, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.51636 | -306.6 | Q, from capture | -306.6 | Q, from capture | 0.0 | 16 | 0 |
| 1.263 | 1.263 | -267.7 | Q, from capture | -267.7 | Q, from capture | 0.0 | 16 | 0 |
| 1.263 | 2.5074 | -226.5 | Q, from capture | -226.5 | Q, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.0186 | -527.6 | Q, from capture | -527.6 | Q, from capture | 0.0 | 22 | 0 |
| 2.5074 | 0.51636 | -461.2 | Q, from capture | -461.2 | Q, from capture | 0.0 | 14 | 0 |
| 2.5074 | 1.263 | -422.3 | Q, from capture | -422.3 | Q, from capture | 0.0 | 16 | 0 |
| 2.5074 | 2.5074 | -382.2 | Q, from capture | -382.2 | Q, from capture | 0.0 | 16 | 0 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.6 | Q | 123.1 | Q | 31.5 | 15 | 8 |
| 0.0186 | 0.51636 | 31.2 | Q | 47.1 | Q | 15.9 | 11 | 10 |
| 0.0186 | 1.263 | -4.8 | Q | 5.7 | Q | 10.6 | 11 | 10 |
| 0.0186 | 2.5074 | -43.1 | Q | -37.8 | Q | 5.3 | 11 | 10 |
| 0.51636 | 0.0186 | 246.2 | Q | 284.0 | Q | 37.8 | 12 | 9 |
| 0.51636 | 0.51636 | 176.4 | Q | 196.4 | Q | 20.0 | 9 | 8 |
| 0.51636 | 1.263 | 135.7 | Q | 149.5 | Q | 13.7 | 9 | 8 |
| 0.51636 | 2.5074 | 93.9 | Q | 101.6 | Q | 7.7 | 10 | 9 |
| 1.263 | 0.0186 | 366.5 | Q | 423.7 | Q | 57.3 | 10 | 9 |
| 1.263 | 0.51636 | 288.6 | Q | 318.4 | Q | 29.8 | 10 | 7 |
| 1.263 | 1.263 | 246.2 | Q | 263.4 | Q | 17.2 | 8 | 7 |
| 1.263 | 2.5074 | 201.6 | Q | 210.7 | Q | 9.2 | 9 | 8 |
| 2.5074 | 0.0186 | 483.3 | Q | 570.3 | Q | 87.0 | 9 | 8 |
| 2.5074 | 0.51636 | 403.1 | Q | 447.8 | Q | 44.7 | 10 | 8 |
| 2.5074 | 1.263 | 359.6 | Q | 384.8 | Q | 25.2 | 8 | 7 |
| 2.5074 | 2.5074 | 314.9 | Q | 328.7 | Q | 13.7 | 8 | 7 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.6 | Q | 117.5 | Q | 22.9 | 15 | 8 |
| 0.0186 | 0.51636 | -26.0 | Q | -7.7 | Q | 18.3 | 13 | 10 |
| 0.0186 | 1.263 | -103.6 | Q | -85.6 | Q | 18.0 | 12 | 9 |
| 0.0186 | 2.5074 | -183.8 | Q | -166.0 | Q | 17.7 | 11 | 8 |
| 0.51636 | 0.0186 | 272.1 | Q | 296.2 | Q | 24.0 | 12 | 7 |
| 0.51636 | 0.51636 | 153.6 | Q | 173.1 | Q | 19.5 | 11 | 8 |
| 0.51636 | 1.263 | 71.7 | Q | 91.2 | Q | 19.5 | 12 | 9 |
| 0.51636 | 2.5074 | -13.6 | Q | 7.0 | Q | 20.6 | 13 | 10 |
| 1.263 | 0.0186 | 421.0 | Q | 449.6 | Q | 28.6 | 12 | 7 |
| 1.263 | 0.51636 | 307.6 | Q | 329.4 | Q | 21.8 | 10 | 7 |
| 1.263 | 1.263 | 226.3 | Q | 250.4 | Q | 24.0 | 11 | 7 |
| 1.263 | 2.5074 | 141.0 | Q | 165.1 | Q | 24.0 | 11 | 8 |
| 2.5074 | 0.0186 | 579.0 | Q | 620.2 | Q | 41.2 | 11 | 8 |
| 2.5074 | 0.51636 | 476.0 | Q | 496.6 | Q | 20.6 | 9 | 6 |
| 2.5074 | 1.263 | 398.1 | Q | 422.1 | Q | 24.0 | 10 | 7 |
| 2.5074 | 2.5074 | 314.5 | Q | 340.8 | Q | 26.3 | 10 | 7 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -71.7 | Q | -46.0 | Q | 25.8 | 15 | 10 |
| 0.0186 | 0.51636 | -17.2 | Q | -1.9 | Q | 15.3 | 11 | 10 |
| 0.0186 | 1.263 | 17.7 | Q | 29.2 | Q | 11.5 | 11 | 10 |
| 0.0186 | 2.5074 | 54.7 | Q | 64.1 | Q | 9.4 | 11 | 9 |
| 0.51636 | 0.0186 | -217.7 | Q | -163.3 | Q | 54.4 | 11 | 10 |
| 0.51636 | 0.51636 | -157.6 | Q | -137.6 | Q | 20.0 | 9 | 8 |
| 0.51636 | 1.263 | -119.8 | Q | -106.9 | Q | 12.9 | 9 | 9 |
| 0.51636 | 2.5074 | -79.8 | Q | -68.0 | Q | 11.7 | 10 | 9 |
| 1.263 | 0.0186 | -323.1 | Q | -230.3 | Q | 92.8 | 10 | 9 |
| 1.263 | 0.51636 | -262.4 | Q | -234.9 | Q | 27.5 | 8 | 7 |
| 1.263 | 1.263 | -225.2 | Q | -207.4 | Q | 17.7 | 9 | 7 |
| 1.263 | 2.5074 | -185.1 | Q | -170.2 | Q | 14.9 | 9 | 7 |
| 2.5074 | 0.0186 | -422.7 | Q | -285.3 | Q | 137.4 | 10 | 10 |
| 2.5074 | 0.51636 | -367.7 | Q | -326.5 | Q | 41.2 | 8 | 9 |
| 2.5074 | 1.263 | -331.1 | Q | -307.1 | Q | 24.0 | 8 | 7 |
| 2.5074 | 2.5074 | -293.3 | Q | -275.0 | Q | 18.3 | 8 | 6 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.4 | Q | -19.8 | Q | 37.6 | 16 | 12 |
| 0.0186 | 0.51636 | 50.5 | Q | 76.3 | Q | 25.8 | 13 | 9 |
| 0.0186 | 1.263 | 123.8 | Q | 143.3 | Q | 19.5 | 9 | 8 |
| 0.0186 | 2.5074 | 201.1 | Q | 216.0 | Q | 14.9 | 11 | 7 |
| 0.51636 | 0.0186 | -229.2 | Q | -151.9 | Q | 77.3 | 12 | 10 |
| 0.51636 | 0.51636 | -118.7 | Q | -81.2 | Q | 37.5 | 11 | 11 |
| 0.51636 | 1.263 | -42.7 | Q | -15.2 | Q | 27.5 | 13 | 10 |
| 0.51636 | 2.5074 | 37.8 | Q | 60.4 | Q | 22.6 | 13 | 9 |
| 1.263 | 0.0186 | -364.3 | Q | -227.5 | Q | 136.8 | 10 | 12 |
| 1.263 | 0.51636 | -259.0 | Q | -202.3 | Q | 56.7 | 10 | 10 |
| 1.263 | 1.263 | -185.7 | Q | -146.7 | Q | 38.9 | 9 | 10 |
| 1.263 | 2.5074 | -104.7 | Q | -75.7 | Q | 28.9 | 12 | 8 |
| 2.5074 | 0.0186 | -506.3 | Q | -299.0 | Q | 207.3 | 9 | 11 |
| 2.5074 | 0.51636 | -411.3 | Q | -330.0 | Q | 81.3 | 10 | 9 |
| 2.5074 | 1.263 | -340.3 | Q | -289.9 | Q | 50.4 | 8 | 9 |
| 2.5074 | 2.5074 | -263.5 | Q | -228.6 | Q | 34.9 | 10 | 8 |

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
| recovery rise RESET_B | 16 | 19.1 | 16.1 |
| removal rise RESET_B | 16 | 19.2 | 0.0 |
| setup rise D | 16 | 10.0 | 8.3 |
| setup fall D | 16 | 11.4 | 7.9 |
| hold rise D | 16 | 9.8 | 8.6 |
| hold fall D | 16 | 11.0 | 9.6 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.4 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 2240 ngspice runs (1 more came from the cache, and 0 cache entries could not be read and were rerun) in 26.9 CPU minutes on 6 workers.
