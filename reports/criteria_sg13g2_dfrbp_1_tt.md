# Constraints of sg13g2_dfrbp_1 at tt

Run tt-20261221T064746Z: tt, 1.2 V, 25 C, tau 180.9 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 102.1 | Q, Q_N, from operating point | 134.2 | Q_N, from operating point | 32.2 | 30 | 18 |
| 0.0186 | 0.51636 | 42.7 | Q, Q_N, from operating point | 57.9 | Q_N, from operating point | 15.2 | 20 | 17 |
| 0.0186 | 1.263 | 6.7 | Q, Q_N, from operating point | 15.5 | Q_N, from operating point | 8.8 | 20 | 18 |
| 0.0186 | 2.5074 | -31.5 | Q, Q_N, from operating point | -27.3 | Q_N, from operating point | 4.2 | 20 | 16 |
| 0.51636 | 0.0186 | 249.8 | Q, Q_N, from operating point | 287.9 | Q_N, from operating point | 38.2 | 22 | 13 |
| 0.51636 | 0.51636 | 184.8 | Q, Q_N, from operating point | 202.4 | Q_N, from operating point | 17.7 | 18 | 14 |
| 0.51636 | 1.263 | 146.6 | Q, Q_N, from operating point | 157.2 | Q_N, from operating point | 10.6 | 18 | 16 |
| 0.51636 | 2.5074 | 107.7 | Q, Q_N, from operating point | 112.3 | Q_N, from operating point | 4.6 | 20 | 17 |
| 1.263 | 0.0186 | 381.2 | Q, Q_N, from operating point | 434.9 | Q_N, from operating point | 53.7 | 20 | 18 |
| 1.263 | 0.51636 | 310.6 | Q, Q_N, from operating point | 337.0 | Q_N, from capture | 26.4 | 16 | 12 |
| 1.263 | 1.263 | 271.7 | Q, Q_N, from operating point | 286.1 | Q_N, from capture | 14.4 | 18 | 13 |
| 1.263 | 2.5074 | 230.0 | Q, Q_N, from operating point | 237.1 | Q_N, from operating point | 7.1 | 18 | 15 |
| 2.5074 | 0.0186 | 538.1 | Q, Q_N, from operating point | 615.4 | Q_N, from capture | 77.3 | 20 | 16 |
| 2.5074 | 0.51636 | 467.5 | Q, Q_N, from operating point | 506.6 | Q_N, from capture | 39.1 | 16 | 14 |
| 2.5074 | 1.263 | 426.5 | Q, Q_N, from operating point | 449.1 | Q_N, from operating point | 22.6 | 16 | 14 |
| 2.5074 | 2.5074 | 386.9 | Q, Q_N, from operating point | 396.8 | Q_N, from operating point | 9.9 | 16 | 12 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -99.1 | Q, Q_N, from capture | -99.1 | Q, Q_N, from capture | 0.0 | 30 | 0 |
| 0.0186 | 0.51636 | -40.5 | Q, Q_N, from capture | -40.5 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -5.1 | Q, Q_N, from capture | -5.1 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 2.5074 | 33.0 | Q, Q_N, from capture | 33.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.0186 | -246.1 | Q, Q_N, from capture | -246.1 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | -182.5 | Q, Q_N, from capture | -182.5 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 1.263 | -144.4 | Q, Q_N, from capture | -144.4 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 2.5074 | -105.8 | Q, Q_N, from capture | -105.8 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.0186 | -377.6 | Q, Q_N, from capture | -377.6 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.51636 | -308.3 | Q, Q_N, from capture | -308.3 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 1.263 | 1.263 | -269.4 | Q, Q_N, from capture | -269.4 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 2.5074 | -228.5 | Q, Q_N, from capture | -228.5 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.0186 | -534.5 | Q, Q_N, from capture | -534.5 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | -465.2 | Q, Q_N, from capture | -465.2 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 2.5074 | 1.263 | -425.4 | Q, Q_N, from operating point | -425.4 | Q, Q_N, from operating point | 0.0 | 16 | 0 |
| 2.5074 | 2.5074 | -384.6 | Q, Q_N, from capture | -384.6 | Q, Q_N, from capture | 0.0 | 16 | 0 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.0 | Q, Q_N | 125.1 | Q_N | 31.1 | 15 | 9 |
| 0.0186 | 0.51636 | 32.8 | Q, Q_N | 47.9 | Q_N | 15.0 | 11 | 10 |
| 0.0186 | 1.263 | -2.9 | Q, Q_N | 6.0 | Q_N | 8.8 | 11 | 10 |
| 0.0186 | 2.5074 | -40.8 | Q, Q_N | -36.8 | Q_N | 4.1 | 11 | 9 |
| 0.51636 | 0.0186 | 248.0 | Q, Q_N | 286.2 | Q_N | 38.2 | 11 | 7 |
| 0.51636 | 0.51636 | 177.4 | Q, Q_N | 197.2 | Q_N | 19.8 | 9 | 8 |
| 0.51636 | 1.263 | 137.1 | Q, Q_N | 148.4 | Q_N | 11.3 | 10 | 8 |
| 0.51636 | 2.5074 | 96.8 | Q, Q_N | 102.1 | Q_N | 5.3 | 10 | 9 |
| 1.263 | 0.0186 | 369.6 | Q, Q_N | 427.5 | Q_N | 58.0 | 10 | 8 |
| 1.263 | 0.51636 | 290.4 | Q, Q_N | 320.1 | Q_N | 29.7 | 8 | 6 |
| 1.263 | 1.263 | 248.0 | Q, Q_N | 262.9 | Q_N | 14.8 | 9 | 8 |
| 1.263 | 2.5074 | 204.2 | Q, Q_N | 211.3 | Q_N | 7.1 | 9 | 8 |
| 2.5074 | 0.0186 | 489.7 | Q, Q_N | 577.4 | Q_N | 87.6 | 10 | 8 |
| 2.5074 | 0.51636 | 407.8 | Q, Q_N | 450.2 | Q_N | 42.4 | 8 | 7 |
| 2.5074 | 1.263 | 362.5 | Q, Q_N | 383.7 | Q_N | 21.2 | 8 | 7 |
| 2.5074 | 2.5074 | 320.1 | Q, Q_N | 328.6 | Q_N | 8.5 | 8 | 6 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 97.7 | Q, Q_N | 120.3 | Q_N | 22.6 | 15 | 9 |
| 0.0186 | 0.51636 | -23.7 | Q, Q_N | -5.5 | Q_N | 18.2 | 13 | 10 |
| 0.0186 | 1.263 | -101.1 | Q, Q_N | -83.4 | Q_N | 17.7 | 10 | 9 |
| 0.0186 | 2.5074 | -182.4 | Q, Q_N | -164.0 | Q_N | 18.4 | 9 | 8 |
| 0.51636 | 0.0186 | 275.0 | Q, Q_N | 299.1 | Q_N | 24.0 | 11 | 7 |
| 0.51636 | 0.51636 | 155.6 | Q, Q_N | 174.7 | Q_N | 19.1 | 11 | 8 |
| 0.51636 | 1.263 | 73.3 | Q, Q_N | 93.1 | Q_N | 19.8 | 10 | 9 |
| 0.51636 | 2.5074 | -11.7 | Q, Q_N | 8.6 | Q_N | 20.3 | 11 | 10 |
| 1.263 | 0.0186 | 424.9 | Q, Q_N | 454.6 | Q_N | 29.7 | 10 | 7 |
| 1.263 | 0.51636 | 311.8 | Q, Q_N | 331.6 | Q, Q_N | 19.8 | 10 | 6 |
| 1.263 | 1.263 | 229.8 | Q, Q_N | 251.7 | Q_N | 21.9 | 9 | 8 |
| 1.263 | 2.5074 | 142.9 | Q, Q_N | 167.6 | Q_N | 24.7 | 9 | 8 |
| 2.5074 | 0.0186 | 583.2 | Q, Q_N | 631.2 | Q_N | 48.1 | 9 | 8 |
| 2.5074 | 0.51636 | 478.6 | Q, Q_N | 499.8 | Q, Q_N | 21.2 | 10 | 7 |
| 2.5074 | 1.263 | 400.8 | Q, Q_N | 424.9 | Q_N | 24.0 | 8 | 7 |
| 2.5074 | 2.5074 | 317.4 | Q, Q_N | 342.9 | Q, Q_N | 25.4 | 8 | 7 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -69.6 | Q, Q_N | -38.7 | Q_N | 30.9 | 16 | 10 |
| 0.0186 | 0.51636 | -15.2 | Q, Q_N | 1.6 | Q_N | 16.8 | 11 | 10 |
| 0.0186 | 1.263 | 19.0 | Q, Q_N | 31.4 | Q, Q_N | 12.4 | 11 | 10 |
| 0.0186 | 2.5074 | 55.4 | Q, Q_N | 66.2 | Q | 10.8 | 11 | 10 |
| 0.51636 | 0.0186 | -213.1 | Q, Q_N | -141.0 | Q_N | 72.1 | 11 | 11 |
| 0.51636 | 0.51636 | -153.7 | Q, Q_N | -131.5 | Q_N | 22.3 | 9 | 9 |
| 0.51636 | 1.263 | -118.1 | Q, Q_N | -101.8 | Q_N | 16.3 | 10 | 9 |
| 0.51636 | 2.5074 | -78.5 | Q, Q_N | -65.6 | Q | 12.9 | 10 | 10 |
| 1.263 | 0.0186 | -316.3 | Q, Q_N | -199.7 | Q_N | 116.6 | 10 | 10 |
| 1.263 | 0.51636 | -258.3 | Q, Q_N | -226.5 | Q_N | 31.8 | 9 | 7 |
| 1.263 | 1.263 | -223.0 | Q, Q_N | -202.5 | Q, Q_N | 20.5 | 9 | 8 |
| 1.263 | 2.5074 | -182.7 | Q, Q_N | -167.2 | Q, Q_N | 15.5 | 9 | 8 |
| 2.5074 | 0.0186 | -413.8 | Q, Q_N | -245.6 | Q_N | 168.2 | 10 | 12 |
| 2.5074 | 0.51636 | -364.4 | Q, Q_N | -314.9 | Q_N | 49.5 | 8 | 9 |
| 2.5074 | 1.263 | -327.6 | Q, Q_N | -302.2 | Q, Q_N | 25.4 | 8 | 7 |
| 2.5074 | 2.5074 | -290.9 | Q, Q_N | -272.5 | Q, Q_N | 18.4 | 8 | 8 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -52.7 | Q, Q_N | -17.5 | Q_N | 35.2 | 16 | 10 |
| 0.0186 | 0.51636 | 53.8 | Q, Q_N | 78.2 | Q_N | 24.4 | 13 | 9 |
| 0.0186 | 1.263 | 125.9 | Q, Q_N | 142.2 | Q_N | 16.3 | 10 | 8 |
| 0.0186 | 2.5074 | 203.0 | Q, Q_N | 212.9 | Q_N | 9.9 | 9 | 8 |
| 0.51636 | 0.0186 | -222.3 | Q, Q_N | -142.5 | Q_N | 79.9 | 11 | 10 |
| 0.51636 | 0.51636 | -113.5 | Q, Q_N | -77.4 | Q_N | 36.0 | 12 | 9 |
| 0.51636 | 1.263 | -38.7 | Q, Q_N | -16.1 | Q_N | 22.6 | 11 | 10 |
| 0.51636 | 2.5074 | 40.8 | Q, Q_N | 55.4 | Q_N | 14.7 | 11 | 10 |
| 1.263 | 0.0186 | -355.2 | Q, Q_N | -212.4 | Q_N | 142.8 | 10 | 12 |
| 1.263 | 0.51636 | -251.3 | Q, Q_N | -197.6 | Q_N | 53.7 | 11 | 10 |
| 1.263 | 1.263 | -179.2 | Q, Q_N | -147.4 | Q_N | 31.8 | 9 | 8 |
| 1.263 | 2.5074 | -100.0 | Q, Q_N | -81.3 | Q_N | 18.7 | 10 | 8 |
| 2.5074 | 0.0186 | -493.7 | Q, Q_N | -278.1 | Q_N | 215.6 | 10 | 12 |
| 2.5074 | 0.51636 | -400.4 | Q, Q_N | -322.7 | Q_N | 77.7 | 10 | 9 |
| 2.5074 | 1.263 | -332.6 | Q, Q_N | -291.6 | Q_N | 41.0 | 8 | 6 |
| 2.5074 | 2.5074 | -255.5 | Q, Q_N | -234.3 | Q_N | 21.2 | 9 | 8 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 108.7 | 66.0 | 108.7 | stored 0 | 23 |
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
| 0.0186 | 89.0 | 98.1 | 98.1 | CLK high | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 19.2 | 15.2 |
| removal rise RESET_B | 16 | 19.2 | 0.0 |
| setup rise D | 16 | 9.9 | 8.0 |
| setup fall D | 16 | 10.2 | 8.0 |
| hold rise D | 16 | 10.0 | 9.2 |
| hold fall D | 16 | 10.6 | 9.2 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 2268 ngspice runs (2 more came from the cache, and 0 cache entries could not be read and were rerun) in 35.2 CPU minutes on 6 workers.
