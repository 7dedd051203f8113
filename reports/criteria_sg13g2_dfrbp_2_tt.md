# Constraints of sg13g2_dfrbp_2 at tt

Run tt-20261221T132709Z: tt, 1.2 V, 25 C, tau 221.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 103.7 | Q, Q_N, from operating point | 134.0 | Q_N, from operating point | 30.3 | 24 | 13 |
| 0.0186 | 0.51636 | 44.1 | Q, Q_N, from operating point | 58.1 | Q_N, from operating point | 14.0 | 20 | 12 |
| 0.0186 | 1.263 | 8.2 | Q, Q_N, from operating point | 16.5 | Q_N, from operating point | 8.2 | 13 | 12 |
| 0.0186 | 2.5074 | -29.6 | Q, Q_N, from operating point | -25.5 | Q_N, from operating point | 4.1 | 11 | 11 |
| 0.51636 | 0.0186 | 251.3 | Q, Q_N, from operating point | 287.2 | Q_N, from operating point | 35.9 | 18 | 10 |
| 0.51636 | 0.51636 | 185.7 | Q, Q_N, from operating point | 203.8 | Q_N, from operating point | 18.1 | 12 | 10 |
| 0.51636 | 1.263 | 148.3 | Q, Q_N, from operating point | 157.9 | Q_N, from operating point | 9.6 | 10 | 11 |
| 0.51636 | 2.5074 | 109.0 | Q, Q_N, from operating point | 113.8 | Q_N, from operating point | 4.8 | 10 | 10 |
| 1.263 | 0.0186 | 383.5 | Q, Q_N, from operating point | 434.3 | Q_N, from operating point | 50.9 | 9 | 11 |
| 1.263 | 0.51636 | 312.3 | Q, Q_N, from capture | 337.7 | Q_N, from operating point | 25.4 | 9 | 11 |
| 1.263 | 1.263 | 272.9 | Q, Q_N, from operating point | 286.4 | Q_N, from capture | 13.5 | 9 | 10 |
| 1.263 | 2.5074 | 231.4 | Q, Q_N, from operating point | 239.3 | Q_N, from operating point | 8.0 | 7 | 10 |
| 2.5074 | 0.0186 | 540.7 | Q, Q_N, from operating point | 618.0 | Q_N, from operating point | 77.4 | 10 | 11 |
| 2.5074 | 0.51636 | 471.1 | Q, Q_N, from capture | 508.0 | Q_N, from capture | 36.9 | 9 | 13 |
| 2.5074 | 1.263 | 428.6 | Q, Q_N, from operating point | 448.7 | Q_N, from capture | 20.1 | 8 | 10 |
| 2.5074 | 2.5074 | 388.6 | Q, Q_N, from operating point | 397.8 | Q_N, from operating point | 9.2 | 6 | 11 |

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -100.6 | Q, Q_N, from capture | -100.6 | Q, Q_N, from capture | 0.0 | 24 | 0 |
| 0.0186 | 0.51636 | -41.9 | Q, Q_N, from capture | -41.9 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -6.9 | Q, Q_N, from capture | -6.9 | Q, Q_N, from capture | 0.0 | 13 | 0 |
| 0.0186 | 2.5074 | 31.4 | Q, Q_N, from capture | 31.4 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 0.0186 | -247.4 | Q, Q_N, from capture | -247.4 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | -183.5 | Q, Q_N, from capture | -183.5 | Q, Q_N, from capture | 0.0 | 13 | 0 |
| 0.51636 | 1.263 | -146.6 | Q, Q_N, from capture | -146.6 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | -106.9 | Q, Q_N, from capture | -106.9 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -379.7 | Q, Q_N, from capture | -379.7 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 0.51636 | -310.9 | Q, Q_N, from capture | -310.0 | Q_N, from capture | 0.9 | 8 | 7 |
| 1.263 | 1.263 | -271.5 | Q, Q_N, from capture | -271.5 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 1.263 | 2.5074 | -230.8 | Q, Q_N, from capture | -230.8 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 0.0186 | -536.6 | Q, Q_N, from capture | -536.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -467.8 | Q, Q_N, from capture | -467.8 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 1.263 | -427.8 | Q, Q_N, from capture | -427.8 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 2.5074 | 2.5074 | -386.5 | Q, Q_N, from operating point | -385.5 | Q_N, from capture | 1.0 | 6 | 6 |

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.2 | Q, Q_N | 124.5 | Q_N | 29.3 | 15 | 8 |
| 0.0186 | 0.51636 | 34.1 | Q, Q_N | 48.4 | Q_N | 14.3 | 13 | 7 |
| 0.0186 | 1.263 | -1.2 | Q, Q_N | 6.8 | Q_N | 8.0 | 11 | 7 |
| 0.0186 | 2.5074 | -39.3 | Q, Q_N | -35.5 | Q_N | 3.8 | 9 | 7 |
| 0.51636 | 0.0186 | 249.7 | Q, Q_N | 284.9 | Q_N | 35.2 | 10 | 4 |
| 0.51636 | 0.51636 | 178.3 | Q, Q_N | 197.2 | Q_N | 18.9 | 8 | 5 |
| 0.51636 | 1.263 | 139.1 | Q, Q_N | 149.5 | Q_N | 10.4 | 7 | 4 |
| 0.51636 | 2.5074 | 98.3 | Q, Q_N | 103.2 | Q_N | 4.9 | 7 | 6 |
| 1.263 | 0.0186 | 372.9 | Q, Q_N | 427.4 | Q_N | 54.5 | 7 | 6 |
| 1.263 | 0.51636 | 292.3 | Q, Q_N | 320.1 | Q_N | 27.8 | 6 | 7 |
| 1.263 | 1.263 | 249.8 | Q, Q_N | 263.0 | Q_N | 13.2 | 6 | 7 |
| 1.263 | 2.5074 | 205.1 | Q, Q_N | 211.3 | Q_N | 6.2 | 5 | 4 |
| 2.5074 | 0.0186 | 493.1 | Q, Q_N | 577.6 | Q_N | 84.5 | 6 | 6 |
| 2.5074 | 0.51636 | 411.4 | Q, Q_N | 450.8 | Q_N | 39.5 | 6 | 9 |
| 2.5074 | 1.263 | 364.9 | Q, Q_N | 384.2 | Q_N | 19.3 | 5 | 6 |
| 2.5074 | 2.5074 | 322.2 | Q, Q_N | 329.3 | Q_N | 7.1 | 5 | 8 |

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.6 | Q, Q_N | 121.3 | Q_N | 21.6 | 15 | 7 |
| 0.0186 | 0.51636 | -22.5 | Q, Q_N | -4.7 | Q_N | 17.8 | 13 | 6 |
| 0.0186 | 1.263 | -100.7 | Q, Q_N | -82.9 | Q_N | 17.8 | 9 | 4 |
| 0.0186 | 2.5074 | -180.7 | Q, Q_N | -163.1 | Q_N | 17.5 | 6 | 5 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 299.8 | Q_N | 23.1 | 12 | 5 |
| 0.51636 | 0.51636 | 156.6 | Q, Q_N | 175.3 | Q_N | 18.7 | 9 | 5 |
| 0.51636 | 1.263 | 73.9 | Q, Q_N | 93.9 | Q_N | 20.0 | 8 | 6 |
| 0.51636 | 2.5074 | -10.5 | Q, Q_N | 10.1 | Q_N | 20.7 | 8 | 5 |
| 1.263 | 0.0186 | 425.8 | Q, Q_N | 457.4 | Q_N | 31.6 | 7 | 6 |
| 1.263 | 0.51636 | 313.3 | Q, Q_N | 333.6 | Q_N | 20.3 | 6 | 6 |
| 1.263 | 1.263 | 230.6 | Q, Q_N | 253.1 | Q_N | 22.5 | 5 | 4 |
| 1.263 | 2.5074 | 145.1 | Q, Q_N | 167.7 | Q_N | 22.7 | 6 | 5 |
| 2.5074 | 0.0186 | 585.2 | Q, Q_N | 634.7 | Q_N | 49.5 | 7 | 6 |
| 2.5074 | 0.51636 | 481.2 | Q, Q_N | 501.8 | Q_N | 20.6 | 5 | 7 |
| 2.5074 | 1.263 | 403.1 | Q, Q_N | 425.2 | Q, Q_N | 22.1 | 5 | 5 |
| 2.5074 | 2.5074 | 319.8 | Q, Q_N | 344.5 | Q, Q_N | 24.7 | 5 | 5 |

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.4 | Q, Q_N | -36.2 | Q_N | 32.2 | 16 | 10 |
| 0.0186 | 0.51636 | -14.1 | Q, Q_N | 3.2 | Q_N | 17.2 | 11 | 9 |
| 0.0186 | 1.263 | 19.8 | Q, Q_N | 32.5 | Q_N | 12.7 | 11 | 8 |
| 0.0186 | 2.5074 | 56.3 | Q, Q_N | 67.2 | Q, Q_N | 10.9 | 7 | 5 |
| 0.51636 | 0.0186 | -210.8 | Q, Q_N | -133.7 | Q_N | 77.2 | 10 | 6 |
| 0.51636 | 0.51636 | -152.2 | Q, Q_N | -128.4 | Q_N | 23.8 | 9 | 9 |
| 0.51636 | 1.263 | -116.7 | Q, Q_N | -100.6 | Q, Q_N | 16.1 | 6 | 6 |
| 0.51636 | 2.5074 | -77.2 | Q, Q_N | -63.5 | Q, Q_N | 13.7 | 6 | 5 |
| 1.263 | 0.0186 | -312.6 | Q, Q_N | -188.1 | Q_N | 124.5 | 8 | 7 |
| 1.263 | 0.51636 | -256.1 | Q, Q_N | -220.6 | Q_N | 35.5 | 5 | 7 |
| 1.263 | 1.263 | -219.5 | Q, Q_N | -198.5 | Q_N | 21.0 | 4 | 7 |
| 1.263 | 2.5074 | -181.1 | Q, Q_N | -164.3 | Q, Q_N | 16.9 | 5 | 5 |
| 2.5074 | 0.0186 | -408.6 | Q, Q_N | -229.9 | Q_N | 178.6 | 8 | 7 |
| 2.5074 | 0.51636 | -360.2 | Q, Q_N | -308.6 | Q_N | 51.6 | 6 | 8 |
| 2.5074 | 1.263 | -326.9 | Q, Q_N | -297.2 | Q_N | 29.7 | 4 | 5 |
| 2.5074 | 2.5074 | -291.0 | Q, Q_N | -269.1 | Q, Q_N | 21.9 | 4 | 5 |

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -50.0 | Q, Q_N | -17.0 | Q_N | 33.0 | 16 | 10 |
| 0.0186 | 0.51636 | 55.7 | Q, Q_N | 78.5 | Q_N | 22.8 | 12 | 9 |
| 0.0186 | 1.263 | 127.6 | Q, Q_N | 142.0 | Q_N | 14.4 | 9 | 8 |
| 0.0186 | 2.5074 | 203.1 | Q, Q_N | 212.2 | Q_N | 9.1 | 6 | 6 |
| 0.51636 | 0.0186 | -217.6 | Q, Q_N | -141.8 | Q_N | 75.8 | 12 | 10 |
| 0.51636 | 0.51636 | -110.5 | Q, Q_N | -76.1 | Q_N | 34.3 | 9 | 9 |
| 0.51636 | 1.263 | -36.3 | Q, Q_N | -15.5 | Q_N | 20.8 | 6 | 5 |
| 0.51636 | 2.5074 | 42.4 | Q, Q_N | 54.3 | Q_N | 11.9 | 7 | 8 |
| 1.263 | 0.0186 | -348.0 | Q, Q_N | -211.0 | Q_N | 136.9 | 7 | 10 |
| 1.263 | 0.51636 | -247.4 | Q, Q_N | -194.5 | Q_N | 52.9 | 6 | 9 |
| 1.263 | 1.263 | -174.3 | Q, Q_N | -145.8 | Q_N | 28.6 | 5 | 6 |
| 1.263 | 2.5074 | -96.5 | Q, Q_N | -81.6 | Q_N | 14.9 | 6 | 8 |
| 2.5074 | 0.0186 | -483.8 | Q, Q_N | -276.6 | Q_N | 207.2 | 6 | 8 |
| 2.5074 | 0.51636 | -392.9 | Q, Q_N | -318.4 | Q_N | 74.5 | 6 | 7 |
| 2.5074 | 1.263 | -326.7 | Q, Q_N | -290.3 | Q_N | 36.4 | 6 | 8 |
| 2.5074 | 2.5074 | -252.2 | Q, Q_N | -234.1 | Q_N | 18.1 | 5 | 5 |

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
| recovery rise RESET_B | 16 | 11.6 | 11.0 |
| removal rise RESET_B | 16 | 11.6 | 0.8 |
| setup rise D | 16 | 7.9 | 6.3 |
| setup fall D | 16 | 7.9 | 5.4 |
| hold rise D | 16 | 7.5 | 6.8 |
| hold fall D | 16 | 7.8 | 7.9 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

| kind | runs per entry |
|---|---|
| recovery | 22.6 |
| removal | 12.4 |
| setup | 13.8 |
| hold | 15.0 |
| all | 15.4 |
| min pulse width | 7.1 |
| CPU seconds per run | 0.95 |

The run made 1689 ngspice runs in 1592 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 26.7 CPU minutes on 4 workers.
