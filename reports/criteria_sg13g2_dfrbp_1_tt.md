# Constraints of sg13g2_dfrbp_1 at tt

Run tt-20261221T024654Z: tt, 1.2 V, 25 C, tau 180.9 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.5 | Q, Q_N | 133.8 | Q_N | 34.3 | 15 | 9 |
| 0.0186 | 0.51636 | 40.8 | Q, Q_N | 56.0 | Q_N | 15.2 | 10 | 9 |
| 0.0186 | 1.263 | 5.1 | Q, Q_N | 14.0 | Q_N | 8.8 | 10 | 9 |
| 0.0186 | 2.5074 | -32.7 | Q, Q_N | -28.8 | Q_N | 3.9 | 10 | 9 |
| 0.51636 | 0.0186 | 247.2 | Q, Q_N | 286.8 | Q_N | 39.6 | 11 | 7 |
| 0.51636 | 0.51636 | 182.9 | Q, Q_N | 201.3 | Q_N | 18.4 | 9 | 8 |
| 0.51636 | 1.263 | 144.7 | Q, Q_N | 155.3 | Q_N | 10.6 | 9 | 8 |
| 0.51636 | 2.5074 | 106.9 | Q, Q_N | 111.5 | Q_N | 4.6 | 10 | 9 |
| 1.263 | 0.0186 | 378.7 | Q, Q_N | 433.8 | Q_N | 55.1 | 10 | 9 |
| 1.263 | 0.51636 | 309.4 | Q, Q_N | 336.3 | Q_N | 26.9 | 8 | 7 |
| 1.263 | 1.263 | 270.5 | Q, Q_N | 286.1 | Q_N | 15.5 | 9 | 7 |
| 1.263 | 2.5074 | 229.5 | Q, Q_N | 236.6 | Q_N | 7.1 | 9 | 7 |
| 2.5074 | 0.0186 | 535.5 | Q, Q_N | 617.5 | Q_N | 82.0 | 10 | 8 |
| 2.5074 | 0.51636 | 466.3 | Q, Q_N | 505.9 | Q_N | 39.6 | 8 | 7 |
| 2.5074 | 1.263 | 426.7 | Q, Q_N | 449.3 | Q_N | 22.6 | 8 | 7 |
| 2.5074 | 2.5074 | 387.1 | Q, Q_N | 397.0 | Q_N | 9.9 | 8 | 7 |

## Removal of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -99.1 | Q, Q_N | -99.1 | Q, Q_N | 0.0 | 15 | 0 |
| 0.0186 | 0.51636 | -40.5 | Q, Q_N | -40.5 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | -4.8 | Q, Q_N | -4.8 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 33.0 | Q, Q_N | 33.0 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -246.1 | Q, Q_N | -246.1 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -182.5 | Q, Q_N | -182.5 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | -144.4 | Q, Q_N | -144.4 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 2.5074 | -106.5 | Q, Q_N | -106.5 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -377.6 | Q, Q_N | -377.6 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | -308.3 | Q, Q_N | -308.3 | Q, Q_N | 0.0 | 8 | 0 |
| 1.263 | 1.263 | -269.4 | Q, Q_N | -269.4 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | -228.5 | Q, Q_N | -228.5 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -534.5 | Q, Q_N | -534.5 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -465.2 | Q, Q_N | -465.2 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 1.263 | -425.6 | Q, Q_N | -425.6 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -384.6 | Q, Q_N | -384.6 | Q, Q_N | 0.0 | 8 | 0 |

## Setup of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.0 | Q, Q_N | 125.8 | Q_N | 31.8 | 15 | 9 |
| 0.0186 | 0.51636 | 33.0 | Q, Q_N | 48.2 | Q_N | 15.2 | 11 | 10 |
| 0.0186 | 1.263 | -2.7 | Q, Q_N | 6.0 | Q_N | 8.7 | 11 | 10 |
| 0.0186 | 2.5074 | -40.8 | Q, Q_N | -36.8 | Q_N | 4.1 | 11 | 9 |
| 0.51636 | 0.0186 | 248.0 | Q, Q_N | 287.6 | Q_N | 39.6 | 11 | 7 |
| 0.51636 | 0.51636 | 177.4 | Q, Q_N | 197.2 | Q_N | 19.8 | 9 | 8 |
| 0.51636 | 1.263 | 137.8 | Q, Q_N | 149.1 | Q_N | 11.3 | 10 | 7 |
| 0.51636 | 2.5074 | 96.8 | Q, Q_N | 102.4 | Q_N | 5.7 | 10 | 9 |
| 1.263 | 0.0186 | 371.0 | Q, Q_N | 429.0 | Q_N | 58.0 | 10 | 9 |
| 1.263 | 0.51636 | 290.4 | Q, Q_N | 320.1 | Q_N | 29.7 | 8 | 7 |
| 1.263 | 1.263 | 248.0 | Q, Q_N | 262.9 | Q_N | 14.8 | 9 | 8 |
| 1.263 | 2.5074 | 204.2 | Q, Q_N | 211.3 | Q_N | 7.1 | 9 | 8 |
| 2.5074 | 0.0186 | 489.7 | Q, Q_N | 577.4 | Q_N | 87.6 | 10 | 8 |
| 2.5074 | 0.51636 | 407.8 | Q, Q_N | 451.6 | Q_N | 43.8 | 8 | 7 |
| 2.5074 | 1.263 | 362.5 | Q, Q_N | 385.1 | Q_N | 22.6 | 8 | 7 |
| 2.5074 | 2.5074 | 320.1 | Q, Q_N | 328.6 | Q_N | 8.5 | 8 | 6 |

## Setup of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 97.7 | Q, Q_N | 120.3 | Q_N | 22.6 | 15 | 9 |
| 0.0186 | 0.51636 | -23.7 | Q, Q_N | -5.5 | Q_N | 18.2 | 13 | 10 |
| 0.0186 | 1.263 | -101.1 | Q, Q_N | -83.4 | Q_N | 17.7 | 10 | 9 |
| 0.0186 | 2.5074 | -182.4 | Q, Q_N | -164.0 | Q, Q_N | 18.4 | 9 | 8 |
| 0.51636 | 0.0186 | 275.0 | Q, Q_N | 299.1 | Q_N | 24.0 | 11 | 7 |
| 0.51636 | 0.51636 | 154.9 | Q, Q_N | 174.0 | Q, Q_N | 19.1 | 11 | 8 |
| 0.51636 | 1.263 | 73.3 | Q, Q_N | 93.1 | Q_N | 19.8 | 10 | 9 |
| 0.51636 | 2.5074 | -11.7 | Q, Q_N | 8.6 | Q_N | 20.3 | 11 | 10 |
| 1.263 | 0.0186 | 424.9 | Q, Q_N | 456.0 | Q_N | 31.1 | 10 | 7 |
| 1.263 | 0.51636 | 311.8 | Q, Q_N | 331.6 | Q, Q_N | 19.8 | 10 | 6 |
| 1.263 | 1.263 | 229.8 | Q, Q_N | 251.7 | Q | 21.9 | 9 | 8 |
| 1.263 | 2.5074 | 142.9 | Q, Q_N | 167.6 | Q | 24.7 | 9 | 8 |
| 2.5074 | 0.0186 | 583.2 | Q, Q_N | 631.2 | Q_N | 48.1 | 9 | 8 |
| 2.5074 | 0.51636 | 478.6 | Q, Q_N | 499.8 | Q, Q_N | 21.2 | 10 | 7 |
| 2.5074 | 1.263 | 400.8 | Q, Q_N | 423.5 | Q, Q_N | 22.6 | 8 | 7 |
| 2.5074 | 2.5074 | 317.4 | Q, Q_N | 342.9 | Q, Q_N | 25.4 | 8 | 7 |

## Hold of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -69.5 | Q, Q_N | -38.9 | Q_N | 30.6 | 16 | 10 |
| 0.0186 | 0.51636 | -15.2 | Q, Q_N | 1.6 | Q | 16.8 | 11 | 10 |
| 0.0186 | 1.263 | 19.1 | Q, Q_N | 32.0 | Q | 12.9 | 11 | 10 |
| 0.0186 | 2.5074 | 55.6 | Q, Q_N | 66.6 | Q | 11.0 | 11 | 10 |
| 0.51636 | 0.0186 | -213.6 | Q, Q_N | -140.5 | Q_N | 73.1 | 11 | 11 |
| 0.51636 | 0.51636 | -155.0 | Q, Q_N | -132.0 | Q | 23.0 | 9 | 9 |
| 0.51636 | 1.263 | -118.2 | Q, Q_N | -102.0 | Q | 16.3 | 10 | 9 |
| 0.51636 | 2.5074 | -78.7 | Q, Q_N | -65.4 | Q, Q_N | 13.3 | 10 | 10 |
| 1.263 | 0.0186 | -316.8 | Q, Q_N | -199.5 | Q_N | 117.3 | 10 | 10 |
| 1.263 | 0.51636 | -258.9 | Q, Q_N | -227.1 | Q, Q_N | 31.8 | 9 | 7 |
| 1.263 | 1.263 | -222.8 | Q, Q_N | -201.6 | Q | 21.2 | 9 | 8 |
| 1.263 | 2.5074 | -182.5 | Q, Q_N | -165.6 | Q | 17.0 | 9 | 8 |
| 2.5074 | 0.0186 | -414.3 | Q, Q_N | -245.4 | Q_N | 168.9 | 10 | 12 |
| 2.5074 | 0.51636 | -363.5 | Q, Q_N | -315.4 | Q | 48.1 | 8 | 9 |
| 2.5074 | 1.263 | -328.1 | Q, Q_N | -299.9 | Q | 28.3 | 8 | 7 |
| 2.5074 | 2.5074 | -291.4 | Q, Q_N | -270.9 | Q | 20.5 | 8 | 8 |

## Hold of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -52.7 | Q, Q_N | -17.0 | Q_N | 35.7 | 16 | 10 |
| 0.0186 | 0.51636 | 53.5 | Q, Q_N | 77.9 | Q_N | 24.4 | 13 | 9 |
| 0.0186 | 1.263 | 125.9 | Q, Q_N | 142.2 | Q_N | 16.3 | 10 | 8 |
| 0.0186 | 2.5074 | 203.0 | Q, Q_N | 213.6 | Q_N | 10.6 | 9 | 8 |
| 0.51636 | 0.0186 | -222.3 | Q, Q_N | -141.0 | Q_N | 81.3 | 11 | 11 |
| 0.51636 | 0.51636 | -113.5 | Q, Q_N | -77.1 | Q_N | 36.4 | 12 | 9 |
| 0.51636 | 1.263 | -38.7 | Q, Q_N | -15.4 | Q_N | 23.3 | 11 | 10 |
| 0.51636 | 2.5074 | 40.8 | Q, Q_N | 56.7 | Q_N | 15.9 | 11 | 10 |
| 1.263 | 0.0186 | -355.2 | Q, Q_N | -208.9 | Q_N | 146.3 | 10 | 12 |
| 1.263 | 0.51636 | -251.3 | Q, Q_N | -197.6 | Q_N | 53.7 | 11 | 10 |
| 1.263 | 1.263 | -179.2 | Q, Q_N | -146.7 | Q_N | 32.5 | 9 | 8 |
| 1.263 | 2.5074 | -100.0 | Q, Q_N | -80.3 | Q_N | 19.8 | 10 | 8 |
| 2.5074 | 0.0186 | -493.7 | Q, Q_N | -273.2 | Q_N | 220.5 | 10 | 12 |
| 2.5074 | 0.51636 | -400.4 | Q, Q_N | -321.3 | Q_N | 79.2 | 10 | 9 |
| 2.5074 | 1.263 | -332.6 | Q, Q_N | -290.2 | Q_N | 42.4 | 8 | 6 |
| 2.5074 | 2.5074 | -255.5 | Q, Q_N | -232.2 | Q_N | 23.3 | 9 | 8 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 109.4 | 66.5 | 109.4 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 107.7 | 127.8 | 127.8 | stored 1 | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 89.3 | 98.1 | 98.1 | CLK high | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 9.6 | 7.9 |
| removal rise RESET_B | 16 | 9.6 | 0.0 |
| setup rise D | 16 | 9.9 | 8.1 |
| setup fall D | 16 | 10.2 | 8.0 |
| hold rise D | 16 | 10.0 | 9.2 |
| hold fall D | 16 | 10.6 | 9.2 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 1843 ngspice runs (6 more came from the cache, and 0 cache entries could not be read and were rerun) in 21.9 CPU minutes on 6 workers.
