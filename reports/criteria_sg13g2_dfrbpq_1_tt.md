# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261221T025528Z: tt, 1.2 V, 25 C, tau 146.6 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 97.4 | Q | 131.7 | Q | 34.4 | 15 | 8 |
| 0.0186 | 0.51636 | 39.0 | Q | 55.6 | Q | 16.6 | 10 | 9 |
| 0.0186 | 1.263 | 3.2 | Q | 14.0 | Q | 10.9 | 10 | 9 |
| 0.0186 | 2.5074 | -35.2 | Q | -29.5 | Q | 5.7 | 10 | 9 |
| 0.51636 | 0.0186 | 243.9 | Q | 284.0 | Q | 40.1 | 10 | 9 |
| 0.51636 | 0.51636 | 180.9 | Q | 201.0 | Q | 20.0 | 9 | 8 |
| 0.51636 | 1.263 | 142.6 | Q | 155.8 | Q | 13.2 | 9 | 8 |
| 0.51636 | 2.5074 | 103.1 | Q | 110.5 | Q | 7.4 | 10 | 9 |
| 1.263 | 0.0186 | 374.5 | Q | 429.4 | Q | 55.0 | 10 | 9 |
| 1.263 | 0.51636 | 306.9 | Q | 335.5 | Q | 28.6 | 8 | 7 |
| 1.263 | 1.263 | 268.0 | Q | 286.3 | Q | 18.3 | 8 | 7 |
| 1.263 | 2.5074 | 227.3 | Q | 237.6 | Q | 10.3 | 9 | 7 |
| 2.5074 | 0.0186 | 530.2 | Q | 608.1 | Q | 77.9 | 11 | 8 |
| 2.5074 | 0.51636 | 463.8 | Q | 502.7 | Q | 38.9 | 7 | 8 |
| 2.5074 | 1.263 | 423.7 | Q | 450.0 | Q | 26.3 | 8 | 7 |
| 2.5074 | 2.5074 | 382.5 | Q | 399.7 | Q | 17.2 | 8 | 7 |

## Removal of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -97.1 | Q | -97.1 | Q | 0.0 | 15 | 0 |
| 0.0186 | 0.51636 | -38.7 | Q | -38.7 | Q | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | -2.9 | Q | -2.9 | Q | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 35.5 | Q | 35.5 | Q | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -242.5 | Q | -242.5 | Q | 0.0 | 10 | 0 |
| 0.51636 | 0.51636 | -180.1 | Q | -180.1 | Q | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | -142.3 | Q | -142.3 | Q | 0.0 | 9 | 0 |
| 0.51636 | 2.5074 | -102.8 | Q | -102.8 | Q | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -374.2 | Q | -374.2 | Q | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | -306.6 | Q | -306.6 | Q | 0.0 | 8 | 0 |
| 1.263 | 1.263 | -266.5 | Q | -266.5 | Q | 0.0 | 8 | 0 |
| 1.263 | 2.5074 | -226.5 | Q | -226.5 | Q | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -527.6 | Q | -527.6 | Q | 0.0 | 11 | 0 |
| 2.5074 | 0.51636 | -461.2 | Q | -461.2 | Q | 0.0 | 7 | 0 |
| 2.5074 | 1.263 | -422.3 | Q | -422.3 | Q | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -382.2 | Q | -382.2 | Q | 0.0 | 8 | 0 |

## Setup of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.6 | Q | 123.7 | Q | 32.1 | 15 | 8 |
| 0.0186 | 0.51636 | 31.2 | Q | 47.4 | Q | 16.2 | 11 | 10 |
| 0.0186 | 1.263 | -4.8 | Q | 6.0 | Q | 10.9 | 11 | 10 |
| 0.0186 | 2.5074 | -43.1 | Q | -37.5 | Q | 5.6 | 11 | 10 |
| 0.51636 | 0.0186 | 246.2 | Q | 285.2 | Q | 38.9 | 12 | 9 |
| 0.51636 | 0.51636 | 175.8 | Q | 197.0 | Q | 21.2 | 9 | 8 |
| 0.51636 | 1.263 | 135.7 | Q | 149.5 | Q | 13.7 | 9 | 8 |
| 0.51636 | 2.5074 | 94.2 | Q | 101.6 | Q | 7.4 | 10 | 9 |
| 1.263 | 0.0186 | 366.5 | Q | 424.9 | Q | 58.4 | 10 | 9 |
| 1.263 | 0.51636 | 288.6 | Q | 318.4 | Q | 29.8 | 10 | 7 |
| 1.263 | 1.263 | 246.2 | Q | 264.5 | Q | 18.3 | 8 | 7 |
| 1.263 | 2.5074 | 201.6 | Q | 211.3 | Q | 9.7 | 9 | 8 |
| 2.5074 | 0.0186 | 483.3 | Q | 570.3 | Q | 87.0 | 9 | 8 |
| 2.5074 | 0.51636 | 403.1 | Q | 447.8 | Q | 44.7 | 10 | 8 |
| 2.5074 | 1.263 | 359.6 | Q | 384.8 | Q | 25.2 | 8 | 7 |
| 2.5074 | 2.5074 | 314.9 | Q | 328.7 | Q | 13.7 | 8 | 7 |

## Setup of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.6 | Q | 117.5 | Q | 22.9 | 15 | 8 |
| 0.0186 | 0.51636 | -26.0 | Q | -7.7 | Q | 18.3 | 13 | 10 |
| 0.0186 | 1.263 | -103.6 | Q | -85.6 | Q | 18.0 | 12 | 9 |
| 0.0186 | 2.5074 | -183.8 | Q | -165.4 | Q | 18.3 | 11 | 8 |
| 0.51636 | 0.0186 | 272.1 | Q | 296.2 | Q | 24.0 | 12 | 7 |
| 0.51636 | 0.51636 | 153.6 | Q | 173.1 | Q | 19.5 | 11 | 8 |
| 0.51636 | 1.263 | 71.7 | Q | 91.2 | Q | 19.5 | 12 | 9 |
| 0.51636 | 2.5074 | -13.6 | Q | 7.5 | Q | 21.0 | 13 | 10 |
| 1.263 | 0.0186 | 421.0 | Q | 449.6 | Q | 28.6 | 12 | 7 |
| 1.263 | 0.51636 | 307.6 | Q | 329.4 | Q | 21.8 | 10 | 7 |
| 1.263 | 1.263 | 226.3 | Q | 250.4 | Q | 24.0 | 11 | 7 |
| 1.263 | 2.5074 | 141.0 | Q | 165.6 | Q | 24.6 | 11 | 8 |
| 2.5074 | 0.0186 | 579.0 | Q | 620.2 | Q | 41.2 | 11 | 8 |
| 2.5074 | 0.51636 | 476.0 | Q | 496.6 | Q | 20.6 | 9 | 6 |
| 2.5074 | 1.263 | 398.1 | Q | 422.1 | Q | 24.0 | 10 | 7 |
| 2.5074 | 2.5074 | 314.5 | Q | 340.8 | Q | 26.3 | 10 | 7 |

## Hold of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -71.7 | Q | -45.4 | Q | 26.3 | 15 | 10 |
| 0.0186 | 0.51636 | -16.9 | Q | -1.6 | Q | 15.3 | 11 | 10 |
| 0.0186 | 1.263 | 17.7 | Q | 29.3 | Q | 11.6 | 11 | 10 |
| 0.0186 | 2.5074 | 54.7 | Q | 64.1 | Q | 9.4 | 11 | 9 |
| 0.51636 | 0.0186 | -217.7 | Q | -162.2 | Q | 55.5 | 11 | 10 |
| 0.51636 | 0.51636 | -157.6 | Q | -137.6 | Q | 20.0 | 9 | 8 |
| 0.51636 | 1.263 | -120.4 | Q | -106.9 | Q | 13.5 | 9 | 9 |
| 0.51636 | 2.5074 | -79.8 | Q | -67.7 | Q | 12.0 | 10 | 9 |
| 1.263 | 0.0186 | -323.1 | Q | -229.2 | Q | 93.9 | 10 | 9 |
| 1.263 | 0.51636 | -262.4 | Q | -234.9 | Q | 27.5 | 8 | 7 |
| 1.263 | 1.263 | -225.2 | Q | -207.4 | Q | 17.7 | 9 | 7 |
| 1.263 | 2.5074 | -184.5 | Q | -170.2 | Q | 14.3 | 9 | 7 |
| 2.5074 | 0.0186 | -422.7 | Q | -283.0 | Q | 139.7 | 10 | 11 |
| 2.5074 | 0.51636 | -367.7 | Q | -326.5 | Q | 41.2 | 8 | 9 |
| 2.5074 | 1.263 | -331.1 | Q | -307.1 | Q | 24.0 | 8 | 7 |
| 2.5074 | 2.5074 | -293.3 | Q | -273.8 | Q | 19.5 | 8 | 7 |

## Hold of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.6 | Q | -19.6 | Q | 37.9 | 16 | 12 |
| 0.0186 | 0.51636 | 50.5 | Q | 76.3 | Q | 25.8 | 13 | 9 |
| 0.0186 | 1.263 | 123.8 | Q | 143.3 | Q | 19.5 | 9 | 8 |
| 0.0186 | 2.5074 | 201.1 | Q | 216.0 | Q | 14.9 | 11 | 7 |
| 0.51636 | 0.0186 | -229.3 | Q | -149.8 | Q | 79.6 | 12 | 10 |
| 0.51636 | 0.51636 | -118.8 | Q | -81.0 | Q | 37.8 | 11 | 11 |
| 0.51636 | 1.263 | -43.0 | Q | -14.6 | Q | 28.3 | 13 | 10 |
| 0.51636 | 2.5074 | 37.8 | Q | 60.9 | Q | 23.2 | 13 | 9 |
| 1.263 | 0.0186 | -364.5 | Q | -224.8 | Q | 139.7 | 10 | 12 |
| 1.263 | 0.51636 | -259.1 | Q | -201.9 | Q | 57.3 | 10 | 10 |
| 1.263 | 1.263 | -185.8 | Q | -145.7 | Q | 40.1 | 9 | 10 |
| 1.263 | 2.5074 | -104.5 | Q | -75.0 | Q | 29.5 | 12 | 8 |
| 2.5074 | 0.0186 | -506.4 | Q | -295.8 | Q | 210.7 | 9 | 11 |
| 2.5074 | 0.51636 | -411.4 | Q | -329.0 | Q | 82.4 | 10 | 9 |
| 2.5074 | 1.263 | -340.4 | Q | -288.9 | Q | 51.5 | 8 | 9 |
| 2.5074 | 2.5074 | -263.7 | Q | -227.6 | Q | 36.1 | 10 | 8 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 81.4 | 56.6 | 81.4 | stored 0 | 23 |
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
| recovery rise RESET_B | 16 | 9.5 | 8.1 |
| removal rise RESET_B | 16 | 9.5 | 0.0 |
| setup rise D | 16 | 10.0 | 8.3 |
| setup fall D | 16 | 11.4 | 7.9 |
| hold rise D | 16 | 9.8 | 8.7 |
| hold fall D | 16 | 11.0 | 9.6 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.4 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 1806 ngspice runs (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 21.5 CPU minutes on 6 workers.
