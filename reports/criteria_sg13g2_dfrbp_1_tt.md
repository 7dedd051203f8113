# Constraints of sg13g2_dfrbp_1 at tt

Run tt-20261221T131544Z: tt, 1.2 V, 25 C, tau 180.9 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 102.1 | Q, Q_N, from operating point | 134.2 | Q_N, from operating point | 32.1 | 24 | 15 |
| 0.0186 | 0.51636 | 42.7 | Q, Q_N, from operating point | 57.7 | Q_N, from operating point | 15.0 | 20 | 12 |
| 0.0186 | 1.263 | 6.7 | Q, Q_N, from operating point | 15.4 | Q_N, from operating point | 8.8 | 13 | 13 |
| 0.0186 | 2.5074 | -31.5 | Q, Q_N, from operating point | -27.4 | Q_N, from operating point | 4.1 | 11 | 11 |
| 0.51636 | 0.0186 | 249.8 | Q, Q_N, from operating point | 287.5 | Q_N, from operating point | 37.8 | 20 | 9 |
| 0.51636 | 0.51636 | 184.8 | Q, Q_N, from operating point | 202.7 | Q_N, from operating point | 17.9 | 11 | 10 |
| 0.51636 | 1.263 | 146.6 | Q, Q_N, from operating point | 157.4 | Q_N, from operating point | 10.8 | 9 | 10 |
| 0.51636 | 2.5074 | 107.4 | Q, Q_N, from operating point | 112.4 | Q_N, from operating point | 4.9 | 11 | 9 |
| 1.263 | 0.0186 | 380.9 | Q, Q_N, from operating point | 434.1 | Q_N, from operating point | 53.3 | 9 | 12 |
| 1.263 | 0.51636 | 310.2 | Q, Q_N, from operating point | 336.4 | Q_N, from operating point | 26.2 | 8 | 11 |
| 1.263 | 1.263 | 271.3 | Q, Q_N, from operating point | 286.1 | Q_N, from operating point | 14.7 | 9 | 11 |
| 1.263 | 2.5074 | 230.0 | Q, Q_N, from operating point | 237.0 | Q_N, from operating point | 7.0 | 7 | 8 |
| 2.5074 | 0.0186 | 538.4 | Q, Q_N, from operating point | 615.4 | Q_N, from capture | 77.0 | 10 | 11 |
| 2.5074 | 0.51636 | 467.7 | Q, Q_N, from operating point | 506.2 | Q_N, from capture | 38.5 | 8 | 11 |
| 2.5074 | 1.263 | 427.4 | Q, Q_N, from capture | 448.5 | Q_N, from capture | 21.1 | 5 | 10 |
| 2.5074 | 2.5074 | 386.5 | Q, Q_N, from operating point | 396.9 | Q_N, from capture | 10.4 | 7 | 9 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -99.2 | Q, Q_N, from capture | -99.2 | Q, Q_N, from capture | 0.0 | 24 | 0 |
| 0.0186 | 0.51636 | -40.6 | Q, Q_N, from capture | -40.6 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -4.9 | Q, Q_N, from capture | -4.9 | Q, Q_N, from capture | 0.0 | 13 | 0 |
| 0.0186 | 2.5074 | 32.8 | Q, Q_N, from capture | 32.8 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 0.0186 | -245.5 | Q, Q_N, from capture | -245.5 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.51636 | -181.9 | Q, Q_N, from capture | -181.9 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 1.263 | -144.0 | Q, Q_N, from capture | -144.0 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 0.51636 | 2.5074 | -105.8 | Q, Q_N, from capture | -105.8 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 1.263 | 0.0186 | -377.1 | Q, Q_N, from capture | -377.1 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | -308.1 | Q, Q_N, from capture | -308.1 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -269.5 | Q, Q_N, from capture | -269.5 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 1.263 | 2.5074 | -228.7 | Q, Q_N, from capture | -228.7 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -534.0 | Q, Q_N, from capture | -534.0 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 2.5074 | 0.51636 | -464.9 | Q, Q_N, from capture | -464.9 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 1.263 | -425.4 | Q, Q_N, from capture | -425.4 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 2.5074 | -385.5 | Q, Q_N, from capture | -385.5 | Q, Q_N, from capture | 0.0 | 7 | 0 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.0 | Q, Q_N | 124.9 | Q_N | 31.0 | 15 | 10 |
| 0.0186 | 0.51636 | 32.8 | Q, Q_N | 47.8 | Q_N | 14.9 | 12 | 9 |
| 0.0186 | 1.263 | -2.8 | Q, Q_N | 5.9 | Q_N | 8.7 | 10 | 8 |
| 0.0186 | 2.5074 | -40.8 | Q, Q_N | -36.8 | Q_N | 4.0 | 9 | 7 |
| 0.51636 | 0.0186 | 248.0 | Q, Q_N | 286.0 | Q_N | 38.0 | 12 | 5 |
| 0.51636 | 0.51636 | 177.0 | Q, Q_N | 196.8 | Q_N | 19.8 | 8 | 5 |
| 0.51636 | 1.263 | 137.6 | Q, Q_N | 148.2 | Q_N | 10.6 | 7 | 6 |
| 0.51636 | 2.5074 | 96.7 | Q, Q_N | 102.2 | Q_N | 5.5 | 7 | 5 |
| 1.263 | 0.0186 | 370.8 | Q, Q_N | 428.1 | Q_N | 57.2 | 7 | 6 |
| 1.263 | 0.51636 | 291.1 | Q, Q_N | 320.5 | Q_N | 29.3 | 6 | 6 |
| 1.263 | 1.263 | 248.5 | Q, Q_N | 263.7 | Q_N | 15.2 | 6 | 6 |
| 1.263 | 2.5074 | 204.8 | Q, Q_N | 211.6 | Q_N | 6.8 | 5 | 6 |
| 2.5074 | 0.0186 | 488.7 | Q, Q_N | 576.9 | Q_N | 88.2 | 6 | 6 |
| 2.5074 | 0.51636 | 407.9 | Q, Q_N | 450.4 | Q_N | 42.5 | 6 | 7 |
| 2.5074 | 1.263 | 362.5 | Q, Q_N | 384.5 | Q_N | 22.0 | 5 | 6 |
| 2.5074 | 2.5074 | 320.3 | Q, Q_N | 327.5 | Q_N | 7.2 | 4 | 8 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 97.7 | Q, Q_N | 120.2 | Q_N | 22.5 | 15 | 9 |
| 0.0186 | 0.51636 | -23.7 | Q, Q_N | -5.4 | Q_N | 18.3 | 12 | 5 |
| 0.0186 | 1.263 | -101.2 | Q, Q_N | -83.5 | Q_N | 17.6 | 9 | 5 |
| 0.0186 | 2.5074 | -181.9 | Q, Q_N | -164.0 | Q_N | 17.9 | 6 | 4 |
| 0.51636 | 0.0186 | 275.0 | Q, Q_N | 298.4 | Q_N | 23.3 | 12 | 4 |
| 0.51636 | 0.51636 | 155.8 | Q, Q_N | 174.5 | Q_N | 18.7 | 8 | 5 |
| 0.51636 | 1.263 | 73.1 | Q, Q_N | 93.2 | Q_N | 20.1 | 8 | 5 |
| 0.51636 | 2.5074 | -11.7 | Q, Q_N | 8.6 | Q_N | 20.4 | 8 | 5 |
| 1.263 | 0.0186 | 425.4 | Q, Q_N | 455.5 | Q_N | 30.1 | 7 | 5 |
| 1.263 | 0.51636 | 311.4 | Q, Q_N | 331.8 | Q_N | 20.4 | 6 | 5 |
| 1.263 | 1.263 | 229.4 | Q, Q_N | 251.8 | Q_N | 22.4 | 6 | 4 |
| 1.263 | 2.5074 | 143.0 | Q, Q_N | 167.5 | Q, Q_N | 24.5 | 6 | 5 |
| 2.5074 | 0.0186 | 584.1 | Q, Q_N | 630.5 | Q_N | 46.4 | 7 | 6 |
| 2.5074 | 0.51636 | 479.4 | Q, Q_N | 500.4 | Q_N | 21.0 | 6 | 7 |
| 2.5074 | 1.263 | 401.4 | Q, Q_N | 423.6 | Q, Q_N | 22.2 | 5 | 5 |
| 2.5074 | 2.5074 | 317.0 | Q, Q_N | 343.3 | Q, Q_N | 26.2 | 5 | 5 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -69.6 | Q, Q_N | -38.7 | Q_N | 31.0 | 16 | 10 |
| 0.0186 | 0.51636 | -15.2 | Q, Q_N | 1.5 | Q_N | 16.7 | 12 | 9 |
| 0.0186 | 1.263 | 18.9 | Q, Q_N | 31.5 | Q | 12.5 | 10 | 8 |
| 0.0186 | 2.5074 | 55.6 | Q, Q_N | 66.2 | Q | 10.6 | 7 | 5 |
| 0.51636 | 0.0186 | -213.1 | Q, Q_N | -141.1 | Q_N | 72.0 | 12 | 8 |
| 0.51636 | 0.51636 | -153.7 | Q, Q_N | -132.0 | Q, Q_N | 21.7 | 8 | 9 |
| 0.51636 | 1.263 | -118.0 | Q, Q_N | -101.9 | Q, Q_N | 16.2 | 7 | 5 |
| 0.51636 | 2.5074 | -78.5 | Q, Q_N | -65.6 | Q | 12.9 | 7 | 8 |
| 1.263 | 0.0186 | -317.2 | Q, Q_N | -199.1 | Q_N | 118.1 | 7 | 7 |
| 1.263 | 0.51636 | -257.9 | Q, Q_N | -226.9 | Q_N | 30.9 | 5 | 7 |
| 1.263 | 1.263 | -222.9 | Q, Q_N | -202.6 | Q, Q_N | 20.3 | 4 | 5 |
| 1.263 | 2.5074 | -182.6 | Q, Q_N | -166.3 | Q, Q_N | 16.4 | 4 | 5 |
| 2.5074 | 0.0186 | -414.1 | Q, Q_N | -245.6 | Q_N | 168.5 | 7 | 7 |
| 2.5074 | 0.51636 | -364.6 | Q, Q_N | -315.6 | Q_N | 49.0 | 6 | 8 |
| 2.5074 | 1.263 | -328.1 | Q, Q_N | -302.4 | Q, Q_N | 25.7 | 3 | 8 |
| 2.5074 | 2.5074 | -291.7 | Q, Q_N | -271.2 | Q, Q_N | 20.5 | 6 | 5 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -52.7 | Q, Q_N | -17.6 | Q_N | 35.1 | 16 | 11 |
| 0.0186 | 0.51636 | 53.8 | Q, Q_N | 78.1 | Q_N | 24.2 | 12 | 9 |
| 0.0186 | 1.263 | 125.9 | Q, Q_N | 142.1 | Q_N | 16.2 | 9 | 8 |
| 0.0186 | 2.5074 | 202.8 | Q, Q_N | 212.8 | Q_N | 10.0 | 7 | 7 |
| 0.51636 | 0.0186 | -222.3 | Q, Q_N | -142.9 | Q_N | 79.4 | 12 | 9 |
| 0.51636 | 0.51636 | -113.3 | Q, Q_N | -77.6 | Q_N | 35.7 | 9 | 9 |
| 0.51636 | 1.263 | -38.6 | Q, Q_N | -16.2 | Q_N | 22.4 | 7 | 7 |
| 0.51636 | 2.5074 | 40.7 | Q, Q_N | 55.5 | Q_N | 14.8 | 7 | 5 |
| 1.263 | 0.0186 | -354.5 | Q, Q_N | -212.8 | Q_N | 141.7 | 7 | 8 |
| 1.263 | 0.51636 | -251.7 | Q, Q_N | -197.6 | Q_N | 54.1 | 6 | 8 |
| 1.263 | 1.263 | -179.0 | Q, Q_N | -147.9 | Q_N | 31.1 | 5 | 8 |
| 1.263 | 2.5074 | -100.3 | Q, Q_N | -81.5 | Q_N | 18.8 | 6 | 5 |
| 2.5074 | 0.0186 | -493.9 | Q, Q_N | -277.8 | Q_N | 216.1 | 6 | 7 |
| 2.5074 | 0.51636 | -400.8 | Q, Q_N | -323.3 | Q_N | 77.5 | 7 | 9 |
| 2.5074 | 1.263 | -332.0 | Q, Q_N | -291.9 | Q_N | 40.1 | 4 | 7 |
| 2.5074 | 2.5074 | -255.2 | Q, Q_N | -234.3 | Q_N | 20.9 | 5 | 8 |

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
| recovery rise RESET_B | 16 | 11.4 | 10.8 |
| removal rise RESET_B | 16 | 11.6 | 0.0 |
| setup rise D | 16 | 7.8 | 6.6 |
| setup fall D | 16 | 7.9 | 5.2 |
| hold rise D | 16 | 7.6 | 7.1 |
| hold fall D | 16 | 7.8 | 7.8 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

| kind | runs per entry |
|---|---|
| recovery | 22.1 |
| removal | 11.6 |
| setup | 13.8 |
| hold | 15.2 |
| all | 15.3 |
| min pulse width | 7.1 |
| CPU seconds per run | 0.90 |

The run made 1676 ngspice runs in 1579 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 25.0 CPU minutes on 4 workers.
