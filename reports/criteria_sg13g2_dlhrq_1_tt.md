# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261221T134042Z: tt, 1.2 V, 25 C, tau 158.8 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.1 | Q, from operating point | -10.6 | Q, from operating point | 10.6 | 24 | 11 |
| 0.0186 | 0.51636 | -137.1 | Q, from operating point | -111.8 | Q, from capture | 25.3 | 18 | 11 |
| 0.0186 | 1.263 | -216.0 | Q, from operating point | -172.0 | Q, from capture | 44.0 | 12 | 14 |
| 0.0186 | 2.5074 | -305.4 | Q, from operating point | -232.2 | Q, from capture | 73.3 | 7 | 13 |
| 0.51636 | 0.0186 | 59.5 | Q, from operating point | 73.0 | Q, from operating point | 13.5 | 20 | 11 |
| 0.51636 | 0.51636 | -61.5 | Q, from operating point | -45.8 | Q, from operating point | 15.7 | 13 | 12 |
| 0.51636 | 1.263 | -143.4 | Q, from operating point | -123.8 | Q, from operating point | 19.6 | 10 | 12 |
| 0.51636 | 2.5074 | -233.9 | Q, from operating point | -207.6 | Q, from operating point | 26.3 | 8 | 11 |
| 1.263 | 0.0186 | 112.8 | Q, from operating point | 124.7 | Q, from operating point | 11.9 | 14 | 10 |
| 1.263 | 0.51636 | -5.0 | Q, from operating point | 9.0 | Q, from operating point | 14.0 | 11 | 9 |
| 1.263 | 1.263 | -89.3 | Q, from operating point | -73.5 | Q, from operating point | 15.8 | 9 | 10 |
| 1.263 | 2.5074 | -181.3 | Q, from operating point | -161.5 | Q, from operating point | 19.8 | 8 | 9 |
| 2.5074 | 0.0186 | 176.8 | Q, from operating point | 186.8 | Q, from operating point | 10.0 | 9 | 9 |
| 2.5074 | 0.51636 | 60.7 | Q, from operating point | 73.1 | Q, from operating point | 12.4 | 11 | 8 |
| 2.5074 | 1.263 | -22.4 | Q, from operating point | -8.1 | Q, from operating point | 14.3 | 9 | 9 |
| 2.5074 | 2.5074 | -115.4 | Q, from operating point | -98.1 | Q, from operating point | 17.3 | 8 | 9 |

## Removal of RESET_B rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 22.1 | Q, from capture | 23.8 | Q, from capture | 1.7 | 24 | 11 |
| 0.0186 | 0.51636 | 138.7 | Q, from capture | 141.7 | Q, from operating point | 3.0 | 18 | 9 |
| 0.0186 | 1.263 | 218.2 | Q, from capture | 222.3 | Q, from operating point | 4.1 | 11 | 7 |
| 0.0186 | 2.5074 | 307.1 | Q, from capture | 312.4 | Q, from capture | 5.4 | 6 | 6 |
| 0.51636 | 0.0186 | -56.7 | Q, from capture | -54.0 | Q, from capture | 2.7 | 20 | 7 |
| 0.51636 | 0.51636 | 64.3 | Q, from capture | 68.3 | Q, from capture | 4.0 | 14 | 7 |
| 0.51636 | 1.263 | 146.2 | Q, from capture | 150.6 | Q, from capture | 4.4 | 8 | 7 |
| 0.51636 | 2.5074 | 237.0 | Q, from capture | 241.4 | Q, from capture | 4.4 | 8 | 7 |
| 1.263 | 0.0186 | -108.6 | Q, from capture | -104.9 | Q, from capture | 3.8 | 14 | 8 |
| 1.263 | 0.51636 | 9.0 | Q, from capture | 14.3 | Q, from capture | 5.3 | 12 | 8 |
| 1.263 | 1.263 | 93.3 | Q, from capture | 98.7 | Q, from capture | 5.4 | 9 | 8 |
| 1.263 | 2.5074 | 186.2 | Q, from capture | 191.2 | Q, from capture | 5.0 | 7 | 7 |
| 2.5074 | 0.0186 | -170.3 | Q, from capture | -164.4 | Q, from capture | 5.9 | 9 | 9 |
| 2.5074 | 0.51636 | -55.2 | Q, from capture | -47.9 | Q, from capture | 7.3 | 12 | 8 |
| 2.5074 | 1.263 | 28.1 | Q, from capture | 35.7 | Q, from capture | 7.6 | 9 | 8 |
| 2.5074 | 2.5074 | 121.3 | Q, from capture | 129.0 | Q, from capture | 7.7 | 9 | 8 |

## Setup of D rising to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.1 | Q | 95.3 | Q | 4.2 | 15 | 9 |
| 0.0186 | 0.51636 | 56.3 | Q | 88.4 | Q | 32.1 | 10 | 11 |
| 0.0186 | 1.263 | 35.1 | Q | 134.9 | Q | 99.8 | 10 | 9 |
| 0.0186 | 2.5074 | 11.2 | Q | 219.3 | Q | 208.1 | 7 | 10 |
| 0.51636 | 0.0186 | 202.7 | Q | 205.7 | Q | 3.0 | 10 | 4 |
| 0.51636 | 0.51636 | 164.3 | Q | 180.3 | Q | 16.0 | 8 | 7 |
| 0.51636 | 1.263 | 144.9 | Q | 197.8 | Q | 52.9 | 6 | 8 |
| 0.51636 | 2.5074 | 119.9 | Q | 240.4 | Q | 120.5 | 6 | 9 |
| 1.263 | 0.0186 | 280.4 | Q | 282.3 | Q | 1.9 | 7 | 5 |
| 1.263 | 0.51636 | 236.4 | Q | 245.6 | Q | 9.3 | 5 | 7 |
| 1.263 | 1.263 | 216.1 | Q | 249.8 | Q | 33.7 | 5 | 8 |
| 1.263 | 2.5074 | 192.1 | Q | 276.5 | Q | 84.5 | 4 | 5 |
| 2.5074 | 0.0186 | 363.9 | Q | 365.3 | Q | 1.4 | 5 | 3 |
| 2.5074 | 0.51636 | 315.3 | Q | 321.8 | Q | 6.6 | 5 | 4 |
| 2.5074 | 1.263 | 292.2 | Q | 316.0 | Q | 23.8 | 5 | 6 |
| 2.5074 | 2.5074 | 269.3 | Q | 328.2 | Q | 58.9 | 4 | 6 |

## Setup of D falling to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.5 | Q | 57.5 | Q | 12.0 | 16 | 8 |
| 0.0186 | 0.51636 | -74.2 | Q | -67.8 | Q | 6.3 | 13 | 7 |
| 0.0186 | 1.263 | -146.3 | Q | -138.0 | Q | 8.3 | 8 | 5 |
| 0.0186 | 2.5074 | -223.3 | Q | -208.9 | Q | 14.4 | 7 | 6 |
| 0.51636 | 0.0186 | 152.2 | Q | 159.5 | Q | 7.3 | 10 | 7 |
| 0.51636 | 0.51636 | 27.2 | Q | 31.7 | Q | 4.4 | 10 | 7 |
| 0.51636 | 1.263 | -47.9 | Q | -42.9 | Q | 5.0 | 8 | 6 |
| 0.51636 | 2.5074 | -124.8 | Q | -118.1 | Q | 6.7 | 6 | 7 |
| 1.263 | 0.0186 | 215.9 | Q | 222.8 | Q | 6.9 | 8 | 5 |
| 1.263 | 0.51636 | 86.3 | Q | 90.1 | Q | 3.8 | 7 | 5 |
| 1.263 | 1.263 | 7.9 | Q | 11.8 | Q | 3.9 | 8 | 5 |
| 1.263 | 2.5074 | -73.0 | Q | -67.3 | Q | 5.7 | 7 | 4 |
| 2.5074 | 0.0186 | 277.6 | Q | 284.1 | Q | 6.5 | 6 | 5 |
| 2.5074 | 0.51636 | 142.5 | Q | 145.5 | Q | 3.0 | 6 | 5 |
| 2.5074 | 1.263 | 60.6 | Q | 63.8 | Q | 3.2 | 7 | 4 |
| 2.5074 | 2.5074 | -23.2 | Q | -19.3 | Q | 3.9 | 8 | 8 |

## Hold of D rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -90.7 | Q | -88.6 | Q | 2.2 | 15 | 8 |
| 0.0186 | 0.51636 | -56.2 | Q | -53.5 | Q | 2.7 | 10 | 4 |
| 0.0186 | 1.263 | -34.9 | Q | -31.8 | Q | 3.1 | 10 | 4 |
| 0.0186 | 2.5074 | -10.9 | Q | -8.0 | Q | 3.0 | 7 | 4 |
| 0.51636 | 0.0186 | -202.4 | Q | -200.2 | Q | 2.2 | 10 | 4 |
| 0.51636 | 0.51636 | -164.1 | Q | -161.4 | Q | 2.7 | 8 | 3 |
| 0.51636 | 1.263 | -144.2 | Q | -141.1 | Q | 3.1 | 6 | 4 |
| 0.51636 | 2.5074 | -119.6 | Q | -116.6 | Q | 3.0 | 6 | 3 |
| 1.263 | 0.0186 | -278.8 | Q | -276.7 | Q | 2.2 | 7 | 2 |
| 1.263 | 0.51636 | -235.9 | Q | -232.6 | Q | 3.3 | 5 | 4 |
| 1.263 | 1.263 | -215.1 | Q | -211.4 | Q | 3.7 | 5 | 3 |
| 1.263 | 2.5074 | -191.9 | Q | -188.3 | Q | 3.5 | 4 | 3 |
| 2.5074 | 0.0186 | -363.1 | Q | -360.0 | Q | 3.1 | 3 | 4 |
| 2.5074 | 0.51636 | -313.9 | Q | -311.2 | Q | 2.6 | 5 | 3 |
| 2.5074 | 1.263 | -291.2 | Q | -288.1 | Q | 3.1 | 5 | 3 |
| 2.5074 | 2.5074 | -267.2 | Q | -265.6 | Q | 1.6 | 4 | 3 |

## Hold of D falling to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -45.4 | Q | -45.2 | Q | 0.2 | 16 | 9 |
| 0.0186 | 0.51636 | 74.3 | Q | 74.9 | Q | 0.5 | 13 | 3 |
| 0.0186 | 1.263 | 147.1 | Q | 147.1 | Q | 0.0 | 8 | 0 |
| 0.0186 | 2.5074 | 223.7 | Q | 224.3 | Q | 0.6 | 7 | 7 |
| 0.51636 | 0.0186 | -151.4 | Q | -151.4 | Q | 0.0 | 10 | 0 |
| 0.51636 | 0.51636 | -27.1 | Q | -27.1 | Q | 0.0 | 10 | 0 |
| 0.51636 | 1.263 | 48.2 | Q | 48.6 | Q | 0.5 | 8 | 9 |
| 0.51636 | 2.5074 | 125.7 | Q | 126.2 | Q | 0.5 | 6 | 2 |
| 1.263 | 0.0186 | -215.3 | Q | -215.3 | Q | 0.0 | 8 | 0 |
| 1.263 | 0.51636 | -86.0 | Q | -85.7 | Q | 0.3 | 7 | 8 |
| 1.263 | 1.263 | -7.7 | Q | -7.2 | Q | 0.6 | 8 | 3 |
| 1.263 | 2.5074 | 73.2 | Q | 73.9 | Q | 0.7 | 7 | 2 |
| 2.5074 | 0.0186 | -276.6 | Q | -276.6 | Q | 0.0 | 6 | 0 |
| 2.5074 | 0.51636 | -141.3 | Q | -141.3 | Q | 0.0 | 6 | 0 |
| 2.5074 | 1.263 | -60.1 | Q | -59.9 | Q | 0.3 | 7 | 1 |
| 2.5074 | 2.5074 | 23.3 | Q | 24.1 | Q | 0.7 | 8 | 3 |

## Minimum pulse width of GATE high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 75.0 | 55.5 | 75.0 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | GATE low (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 77.5 | 77.5 | GATE low | 11 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE low | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE low | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE low | 1 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.9 | 10.5 |
| removal rise RESET_B | 16 | 11.9 | 7.8 |
| setup rise D | 16 | 7.0 | 6.9 |
| setup fall D | 16 | 8.4 | 5.9 |
| hold rise D | 16 | 6.9 | 3.7 |
| hold fall D | 16 | 8.4 | 2.9 |
| pulse high GATE | 8 | 3.6 | |
| pulse low RESET_B | 4 | 3.5 | |

| kind | runs per entry |
|---|---|
| recovery | 22.4 |
| removal | 19.7 |
| setup | 14.1 |
| hold | 11.0 |
| all | 15.4 |
| min pulse width | 5.4 |
| CPU seconds per run | 0.56 |

The run made 1584 ngspice runs in 1517 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 14.8 CPU minutes on 4 workers.
