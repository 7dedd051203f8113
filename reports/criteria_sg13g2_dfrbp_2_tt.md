# Constraints of sg13g2_dfrbp_2 at tt

Run tt-20261221T065434Z: tt, 1.2 V, 25 C, tau 221.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 103.7 | Q, Q_N, from operating point | 133.9 | Q_N, from operating point | 30.2 | 30 | 18 |
| 0.0186 | 0.51636 | 44.1 | Q, Q_N, from operating point | 58.3 | Q_N, from operating point | 14.2 | 20 | 18 |
| 0.0186 | 1.263 | 8.3 | Q, Q_N, from operating point | 16.9 | Q_N, from operating point | 8.6 | 20 | 17 |
| 0.0186 | 2.5074 | -29.7 | Q, Q_N, from operating point | -25.4 | Q_N, from operating point | 4.3 | 20 | 16 |
| 0.51636 | 0.0186 | 251.3 | Q, Q_N, from operating point | 287.6 | Q_N, from operating point | 36.3 | 22 | 16 |
| 0.51636 | 0.51636 | 185.7 | Q, Q_N, from operating point | 203.8 | Q_N, from operating point | 18.1 | 18 | 16 |
| 0.51636 | 1.263 | 148.1 | Q, Q_N, from operating point | 158.1 | Q_N, from operating point | 9.9 | 20 | 17 |
| 0.51636 | 2.5074 | 109.3 | Q, Q_N, from operating point | 114.0 | Q_N, from operating point | 4.7 | 20 | 17 |
| 1.263 | 0.0186 | 382.6 | Q, Q_N, from operating point | 434.4 | Q_N, from operating point | 51.8 | 20 | 14 |
| 1.263 | 0.51636 | 311.8 | Q, Q_N, from operating point | 337.7 | Q_N, from operating point | 25.9 | 18 | 16 |
| 1.263 | 1.263 | 272.9 | Q, Q_N, from operating point | 286.6 | Q_N, from capture | 13.7 | 18 | 16 |
| 1.263 | 2.5074 | 231.5 | Q, Q_N, from operating point | 239.2 | Q_N, from operating point | 7.8 | 18 | 14 |
| 2.5074 | 0.0186 | 539.7 | Q, Q_N, from operating point | 617.4 | Q_N, from operating point | 77.7 | 20 | 18 |
| 2.5074 | 0.51636 | 469.7 | Q, Q_N, from capture | 507.7 | Q_N, from capture | 38.0 | 16 | 14 |
| 2.5074 | 1.263 | 429.2 | Q, Q_N, from operating point | 449.0 | Q_N, from capture | 19.8 | 16 | 13 |
| 2.5074 | 2.5074 | 388.5 | Q, Q_N, from capture | 398.1 | Q_N, from operating point | 9.6 | 16 | 13 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -100.5 | Q, Q_N, from capture | -100.5 | Q, Q_N, from capture | 0.0 | 30 | 0 |
| 0.0186 | 0.51636 | -41.8 | Q, Q_N, from capture | -41.8 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -6.9 | Q, Q_N, from capture | -6.9 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 2.5074 | 31.1 | Q, Q_N, from capture | 31.1 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 0.0186 | -247.3 | Q, Q_N, from capture | -247.3 | Q, Q_N, from capture | 0.0 | 22 | 0 |
| 0.51636 | 0.51636 | -184.3 | Q, Q_N, from capture | -184.3 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 1.263 | -146.3 | Q, Q_N, from capture | -146.3 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.51636 | 2.5074 | -107.0 | Q, Q_N, from capture | -107.0 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.0186 | -378.6 | Q, Q_N, from capture | -378.6 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 1.263 | 0.51636 | -310.4 | Q, Q_N, from capture | -310.4 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 1.263 | -271.5 | Q, Q_N, from capture | -271.5 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 1.263 | 2.5074 | -230.9 | Q, Q_N, from capture | -230.9 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 2.5074 | 0.0186 | -537.4 | Q, Q_N, from capture | -537.4 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 2.5074 | 0.51636 | -468.4 | Q, Q_N, from capture | -468.4 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 2.5074 | 1.263 | -426.9 | Q, Q_N, from capture | -426.9 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 2.5074 | 2.5074 | -385.5 | Q, Q_N, from capture | -385.5 | Q, Q_N, from capture | 0.0 | 16 | 0 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.2 | Q, Q_N | 124.5 | Q_N | 29.4 | 15 | 9 |
| 0.0186 | 0.51636 | 34.1 | Q, Q_N | 48.3 | Q_N | 14.2 | 12 | 10 |
| 0.0186 | 1.263 | -1.2 | Q, Q_N | 6.8 | Q_N | 8.0 | 12 | 11 |
| 0.0186 | 2.5074 | -39.3 | Q, Q_N | -35.5 | Q_N | 3.8 | 12 | 11 |
| 0.51636 | 0.0186 | 249.7 | Q, Q_N | 285.1 | Q_N | 35.4 | 11 | 8 |
| 0.51636 | 0.51636 | 178.1 | Q, Q_N | 197.1 | Q_N | 19.0 | 9 | 8 |
| 0.51636 | 1.263 | 138.8 | Q, Q_N | 149.6 | Q_N | 10.8 | 10 | 9 |
| 0.51636 | 2.5074 | 98.2 | Q, Q_N | 103.4 | Q_N | 5.2 | 10 | 9 |
| 1.263 | 0.0186 | 372.3 | Q, Q_N | 427.6 | Q_N | 55.3 | 10 | 7 |
| 1.263 | 0.51636 | 292.0 | Q, Q_N | 319.7 | Q_N | 27.6 | 9 | 8 |
| 1.263 | 1.263 | 249.7 | Q, Q_N | 262.7 | Q_N | 13.0 | 9 | 8 |
| 1.263 | 2.5074 | 204.8 | Q, Q_N | 211.7 | Q_N | 6.9 | 9 | 7 |
| 2.5074 | 0.0186 | 493.2 | Q, Q_N | 576.1 | Q_N | 82.9 | 10 | 9 |
| 2.5074 | 0.51636 | 410.3 | Q, Q_N | 451.8 | Q_N | 41.4 | 8 | 6 |
| 2.5074 | 1.263 | 365.4 | Q, Q_N | 384.4 | Q_N | 19.0 | 8 | 6 |
| 2.5074 | 2.5074 | 322.3 | Q, Q_N | 330.0 | Q_N | 7.8 | 9 | 8 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.6 | Q, Q_N | 121.2 | Q_N | 21.6 | 15 | 9 |
| 0.0186 | 0.51636 | -22.5 | Q, Q_N | -4.7 | Q_N | 17.8 | 14 | 11 |
| 0.0186 | 1.263 | -100.2 | Q, Q_N | -83.0 | Q_N | 17.3 | 10 | 10 |
| 0.0186 | 2.5074 | -180.5 | Q, Q_N | -162.8 | Q_N | 17.7 | 9 | 9 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 300.0 | Q_N | 23.3 | 11 | 8 |
| 0.51636 | 0.51636 | 156.6 | Q, Q_N | 175.6 | Q_N | 19.0 | 12 | 8 |
| 0.51636 | 1.263 | 73.7 | Q, Q_N | 94.0 | Q_N | 20.3 | 11 | 8 |
| 0.51636 | 2.5074 | -10.5 | Q, Q_N | 10.1 | Q_N | 20.6 | 12 | 11 |
| 1.263 | 0.0186 | 426.9 | Q, Q_N | 456.3 | Q_N | 29.4 | 10 | 7 |
| 1.263 | 0.51636 | 312.9 | Q, Q_N | 332.8 | Q_N | 19.9 | 11 | 8 |
| 1.263 | 1.263 | 230.9 | Q, Q_N | 253.3 | Q_N | 22.4 | 9 | 8 |
| 1.263 | 2.5074 | 143.7 | Q, Q_N | 167.4 | Q_N | 23.7 | 10 | 9 |
| 2.5074 | 0.0186 | 585.8 | Q, Q_N | 634.1 | Q_N | 48.4 | 10 | 7 |
| 2.5074 | 0.51636 | 482.2 | Q, Q_N | 501.2 | Q, Q_N | 19.0 | 8 | 6 |
| 2.5074 | 1.263 | 404.4 | Q, Q_N | 425.2 | Q, Q_N | 20.7 | 8 | 7 |
| 2.5074 | 2.5074 | 319.8 | Q, Q_N | 344.0 | Q, Q_N | 24.2 | 9 | 8 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.4 | Q, Q_N | -36.2 | Q_N | 32.2 | 16 | 11 |
| 0.0186 | 0.51636 | -14.1 | Q, Q_N | 3.2 | Q_N | 17.3 | 12 | 11 |
| 0.0186 | 1.263 | 19.8 | Q, Q_N | 32.4 | Q_N | 12.6 | 12 | 11 |
| 0.0186 | 2.5074 | 56.3 | Q, Q_N | 67.1 | Q, Q_N | 10.8 | 11 | 10 |
| 0.51636 | 0.0186 | -210.8 | Q, Q_N | -133.6 | Q_N | 77.3 | 11 | 11 |
| 0.51636 | 0.51636 | -152.1 | Q, Q_N | -128.4 | Q_N | 23.7 | 10 | 8 |
| 0.51636 | 1.263 | -116.7 | Q, Q_N | -100.3 | Q_N | 16.4 | 10 | 9 |
| 0.51636 | 2.5074 | -77.2 | Q, Q_N | -63.4 | Q_N | 13.8 | 11 | 10 |
| 1.263 | 0.0186 | -312.7 | Q, Q_N | -188.4 | Q_N | 124.3 | 9 | 10 |
| 1.263 | 0.51636 | -256.6 | Q, Q_N | -220.3 | Q_N | 36.3 | 9 | 8 |
| 1.263 | 1.263 | -220.3 | Q, Q_N | -199.6 | Q_N | 20.7 | 9 | 7 |
| 1.263 | 2.5074 | -180.6 | Q, Q_N | -164.6 | Q, Q_N | 16.0 | 9 | 8 |
| 2.5074 | 0.0186 | -407.7 | Q, Q_N | -230.7 | Q_N | 177.0 | 8 | 12 |
| 2.5074 | 0.51636 | -359.4 | Q, Q_N | -308.4 | Q_N | 50.9 | 8 | 8 |
| 2.5074 | 1.263 | -326.5 | Q, Q_N | -297.2 | Q_N | 29.4 | 9 | 8 |
| 2.5074 | 2.5074 | -291.1 | Q, Q_N | -269.6 | Q, Q_N | 21.6 | 9 | 8 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -50.0 | Q, Q_N | -17.1 | Q_N | 32.9 | 16 | 11 |
| 0.0186 | 0.51636 | 55.7 | Q, Q_N | 78.6 | Q_N | 22.9 | 11 | 10 |
| 0.0186 | 1.263 | 127.8 | Q, Q_N | 142.1 | Q_N | 14.2 | 10 | 9 |
| 0.0186 | 2.5074 | 202.9 | Q, Q_N | 211.6 | Q_N | 8.6 | 9 | 7 |
| 0.51636 | 0.0186 | -217.6 | Q, Q_N | -141.6 | Q_N | 76.0 | 11 | 11 |
| 0.51636 | 0.51636 | -110.5 | Q, Q_N | -76.2 | Q_N | 34.3 | 10 | 10 |
| 0.51636 | 1.263 | -36.3 | Q, Q_N | -15.5 | Q_N | 20.8 | 12 | 11 |
| 0.51636 | 2.5074 | 42.3 | Q, Q_N | 54.4 | Q_N | 12.1 | 12 | 10 |
| 1.263 | 0.0186 | -347.1 | Q, Q_N | -210.6 | Q_N | 136.4 | 10 | 10 |
| 1.263 | 0.51636 | -246.9 | Q, Q_N | -194.2 | Q_N | 52.7 | 9 | 8 |
| 1.263 | 1.263 | -174.4 | Q, Q_N | -145.9 | Q_N | 28.5 | 9 | 9 |
| 1.263 | 2.5074 | -96.2 | Q, Q_N | -81.6 | Q_N | 14.7 | 10 | 10 |
| 2.5074 | 0.0186 | -483.5 | Q, Q_N | -276.3 | Q_N | 207.2 | 10 | 12 |
| 2.5074 | 0.51636 | -393.7 | Q, Q_N | -318.6 | Q_N | 75.1 | 8 | 10 |
| 2.5074 | 1.263 | -326.4 | Q, Q_N | -290.1 | Q_N | 36.3 | 9 | 8 |
| 2.5074 | 2.5074 | -252.1 | Q, Q_N | -231.4 | Q_N | 20.7 | 9 | 8 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 126.4 | 74.8 | 126.4 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 109.1 | 129.9 | 129.9 | stored 1 | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 98.8 | 99.6 | 99.6 | CLK high | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 19.5 | 15.8 |
| removal rise RESET_B | 16 | 19.5 | 0.0 |
| setup rise D | 16 | 10.2 | 8.4 |
| setup fall D | 16 | 10.6 | 8.4 |
| hold rise D | 16 | 10.2 | 9.4 |
| hold fall D | 16 | 10.3 | 9.6 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 2316 ngspice runs (2 more came from the cache, and 0 cache entries could not be read and were rerun) in 34.2 CPU minutes on 6 workers.
