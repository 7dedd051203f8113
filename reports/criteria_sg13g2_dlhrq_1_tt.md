# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261221T070443Z: tt, 1.2 V, 25 C, tau 158.8 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.1 | Q, from operating point | -10.6 | Q, from operating point | 10.5 | 30 | 18 |
| 0.0186 | 0.51636 | -137.1 | Q, from operating point | -111.7 | Q, from capture | 25.4 | 22 | 18 |
| 0.0186 | 1.263 | -216.5 | Q, from operating point | -171.8 | Q, from operating point | 44.7 | 22 | 18 |
| 0.0186 | 2.5074 | -304.6 | Q, from operating point | -232.7 | Q, from capture | 71.9 | 20 | 20 |
| 0.51636 | 0.0186 | 59.5 | Q, from operating point | 72.8 | Q, from operating point | 13.3 | 22 | 18 |
| 0.51636 | 0.51636 | -61.5 | Q, from operating point | -45.6 | Q, from operating point | 15.8 | 24 | 18 |
| 0.51636 | 1.263 | -143.3 | Q, from operating point | -123.8 | Q, from operating point | 19.5 | 22 | 17 |
| 0.51636 | 2.5074 | -233.9 | Q, from operating point | -207.2 | Q, from operating point | 26.7 | 22 | 16 |
| 1.263 | 0.0186 | 112.8 | Q, from operating point | 124.6 | Q, from operating point | 11.8 | 20 | 17 |
| 1.263 | 0.51636 | -5.0 | Q, from operating point | 8.9 | Q, from operating point | 14.0 | 24 | 18 |
| 1.263 | 1.263 | -89.4 | Q, from operating point | -73.5 | Q, from operating point | 15.8 | 24 | 18 |
| 1.263 | 2.5074 | -181.2 | Q, from operating point | -161.3 | Q, from operating point | 19.8 | 22 | 16 |
| 2.5074 | 0.0186 | 176.7 | Q, from operating point | 186.6 | Q, from operating point | 9.9 | 18 | 15 |
| 2.5074 | 0.51636 | 60.7 | Q, from operating point | 73.1 | Q, from operating point | 12.4 | 24 | 18 |
| 2.5074 | 1.263 | -22.4 | Q, from operating point | -8.1 | Q, from operating point | 14.3 | 24 | 18 |
| 2.5074 | 2.5074 | -115.7 | Q, from operating point | -98.0 | Q, from operating point | 17.7 | 24 | 18 |

## Removal of RESET_B rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 22.1 | Q, from capture | 23.7 | Q, from capture | 1.6 | 30 | 16 |
| 0.0186 | 0.51636 | 138.7 | Q, from capture | 141.2 | Q, from capture | 2.5 | 22 | 12 |
| 0.0186 | 1.263 | 218.1 | Q, from capture | 221.8 | Q, from capture | 3.7 | 18 | 14 |
| 0.0186 | 2.5074 | 307.4 | Q, from capture | 312.4 | Q, from capture | 5.0 | 20 | 10 |
| 0.51636 | 0.0186 | -56.6 | Q, from capture | -53.9 | Q, from capture | 2.8 | 22 | 16 |
| 0.51636 | 0.51636 | 64.3 | Q, from capture | 68.0 | Q, from capture | 3.7 | 24 | 15 |
| 0.51636 | 1.263 | 146.2 | Q, from capture | 150.5 | Q, from capture | 4.3 | 22 | 12 |
| 0.51636 | 2.5074 | 237.3 | Q, from capture | 241.7 | Q, from capture | 4.3 | 22 | 14 |
| 1.263 | 0.0186 | -108.4 | Q, from capture | -104.7 | Q, from capture | 3.7 | 20 | 15 |
| 1.263 | 0.51636 | 9.1 | Q, from capture | 14.4 | Q, from capture | 5.3 | 24 | 16 |
| 1.263 | 1.263 | 93.4 | Q, from capture | 98.7 | Q, from capture | 5.3 | 24 | 14 |
| 1.263 | 2.5074 | 185.8 | Q, from capture | 191.4 | Q, from capture | 5.6 | 22 | 13 |
| 2.5074 | 0.0186 | -170.5 | Q, from capture | -164.3 | Q, from capture | 6.2 | 18 | 14 |
| 2.5074 | 0.51636 | -55.1 | Q, from capture | -47.7 | Q, from capture | 7.4 | 24 | 16 |
| 2.5074 | 1.263 | 28.0 | Q, from capture | 35.5 | Q, from capture | 7.4 | 24 | 16 |
| 2.5074 | 2.5074 | 121.7 | Q, from capture | 129.1 | Q, from capture | 7.4 | 24 | 14 |

## Setup of D rising to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.1 | Q | 95.1 | Q | 4.0 | 15 | 9 |
| 0.0186 | 0.51636 | 56.3 | Q | 88.3 | Q | 31.9 | 11 | 8 |
| 0.0186 | 1.263 | 35.1 | Q | 134.9 | Q | 99.9 | 11 | 10 |
| 0.0186 | 2.5074 | 11.2 | Q | 219.0 | Q | 207.8 | 11 | 12 |
| 0.51636 | 0.0186 | 202.7 | Q | 205.8 | Q | 3.1 | 11 | 8 |
| 0.51636 | 0.51636 | 164.3 | Q | 180.4 | Q | 16.1 | 9 | 8 |
| 0.51636 | 1.263 | 145.0 | Q | 197.7 | Q | 52.7 | 9 | 10 |
| 0.51636 | 2.5074 | 119.9 | Q | 240.8 | Q | 120.9 | 10 | 12 |
| 1.263 | 0.0186 | 279.6 | Q | 282.1 | Q | 2.5 | 8 | 6 |
| 1.263 | 0.51636 | 236.2 | Q | 245.5 | Q | 9.3 | 9 | 8 |
| 1.263 | 1.263 | 215.7 | Q | 251.7 | Q | 36.0 | 9 | 7 |
| 1.263 | 2.5074 | 192.2 | Q | 276.5 | Q | 84.3 | 9 | 9 |
| 2.5074 | 0.0186 | 364.0 | Q | 365.2 | Q | 1.2 | 10 | 6 |
| 2.5074 | 0.51636 | 315.6 | Q | 321.8 | Q | 6.2 | 8 | 7 |
| 2.5074 | 1.263 | 292.0 | Q | 315.6 | Q | 23.6 | 8 | 6 |
| 2.5074 | 2.5074 | 268.4 | Q | 328.0 | Q | 59.5 | 8 | 9 |

## Setup of D falling to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.5 | Q | 57.5 | Q | 11.9 | 16 | 10 |
| 0.0186 | 0.51636 | -74.2 | Q | -68.0 | Q | 6.2 | 12 | 9 |
| 0.0186 | 1.263 | -146.1 | Q | -138.0 | Q | 8.1 | 9 | 8 |
| 0.0186 | 2.5074 | -223.0 | Q | -209.4 | Q | 13.6 | 9 | 8 |
| 0.51636 | 0.0186 | 152.2 | Q | 159.7 | Q | 7.4 | 11 | 8 |
| 0.51636 | 0.51636 | 27.2 | Q | 31.7 | Q | 4.5 | 13 | 10 |
| 0.51636 | 1.263 | -48.0 | Q | -42.8 | Q | 5.1 | 11 | 10 |
| 0.51636 | 2.5074 | -124.9 | Q | -118.4 | Q | 6.5 | 9 | 8 |
| 1.263 | 0.0186 | 216.1 | Q | 222.9 | Q | 6.8 | 9 | 8 |
| 1.263 | 0.51636 | 86.5 | Q | 89.9 | Q | 3.4 | 12 | 9 |
| 1.263 | 1.263 | 7.9 | Q | 11.7 | Q | 3.9 | 11 | 10 |
| 1.263 | 2.5074 | -73.1 | Q | -67.2 | Q | 5.9 | 12 | 9 |
| 2.5074 | 0.0186 | 278.1 | Q | 284.3 | Q | 6.2 | 8 | 6 |
| 2.5074 | 0.51636 | 142.3 | Q | 145.4 | Q | 3.1 | 11 | 8 |
| 2.5074 | 1.263 | 60.4 | Q | 63.8 | Q | 3.4 | 13 | 8 |
| 2.5074 | 2.5074 | -23.2 | Q | -19.3 | Q | 3.9 | 13 | 10 |

## Hold of D rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -90.7 | Q | -88.6 | Q | 2.2 | 15 | 8 |
| 0.0186 | 0.51636 | -56.2 | Q | -53.5 | Q | 2.6 | 11 | 9 |
| 0.0186 | 1.263 | -34.9 | Q | -31.8 | Q | 3.1 | 11 | 9 |
| 0.0186 | 2.5074 | -11.0 | Q | -7.9 | Q | 3.1 | 11 | 9 |
| 0.51636 | 0.0186 | -202.4 | Q | -200.5 | Q | 1.9 | 11 | 6 |
| 0.51636 | 0.51636 | -163.9 | Q | -161.4 | Q | 2.5 | 9 | 6 |
| 0.51636 | 1.263 | -144.1 | Q | -141.0 | Q | 3.1 | 9 | 6 |
| 0.51636 | 2.5074 | -119.9 | Q | -116.8 | Q | 3.1 | 10 | 8 |
| 1.263 | 0.0186 | -279.3 | Q | -276.8 | Q | 2.5 | 8 | 5 |
| 1.263 | 0.51636 | -235.9 | Q | -232.8 | Q | 3.1 | 9 | 7 |
| 1.263 | 1.263 | -215.4 | Q | -212.3 | Q | 3.1 | 9 | 7 |
| 1.263 | 2.5074 | -191.8 | Q | -188.7 | Q | 3.1 | 9 | 7 |
| 2.5074 | 0.0186 | -362.4 | Q | -359.9 | Q | 2.5 | 10 | 5 |
| 2.5074 | 0.51636 | -314.0 | Q | -311.5 | Q | 2.5 | 8 | 5 |
| 2.5074 | 1.263 | -291.7 | Q | -288.0 | Q | 3.7 | 8 | 5 |
| 2.5074 | 2.5074 | -268.1 | Q | -265.6 | Q | 2.5 | 8 | 5 |

## Hold of D falling to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -45.4 | Q | -45.2 | Q | 0.2 | 16 | 9 |
| 0.0186 | 0.51636 | 74.3 | Q | 74.6 | Q | 0.3 | 12 | 7 |
| 0.0186 | 1.263 | 146.9 | Q | 147.5 | Q | 0.6 | 9 | 6 |
| 0.0186 | 2.5074 | 223.8 | Q | 224.4 | Q | 0.6 | 9 | 7 |
| 0.51636 | 0.0186 | -151.4 | Q | -151.4 | Q | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -27.1 | Q | -27.1 | Q | 0.0 | 13 | 0 |
| 0.51636 | 1.263 | 48.1 | Q | 48.7 | Q | 0.6 | 11 | 8 |
| 0.51636 | 2.5074 | 125.7 | Q | 126.3 | Q | 0.6 | 9 | 7 |
| 1.263 | 0.0186 | -215.3 | Q | -215.3 | Q | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -86.0 | Q | -85.7 | Q | 0.3 | 12 | 8 |
| 1.263 | 1.263 | -7.7 | Q | -7.2 | Q | 0.5 | 11 | 9 |
| 1.263 | 2.5074 | 73.2 | Q | 73.9 | Q | 0.6 | 12 | 7 |
| 2.5074 | 0.0186 | -277.3 | Q | -276.1 | Q | 1.2 | 8 | 5 |
| 2.5074 | 0.51636 | -141.5 | Q | -140.9 | Q | 0.6 | 11 | 6 |
| 2.5074 | 1.263 | -60.4 | Q | -59.8 | Q | 0.6 | 13 | 9 |
| 2.5074 | 2.5074 | 23.3 | Q | 24.1 | Q | 0.8 | 13 | 8 |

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
| recovery rise RESET_B | 16 | 22.8 | 17.6 |
| removal rise RESET_B | 16 | 22.5 | 14.2 |
| setup rise D | 16 | 9.8 | 8.4 |
| setup fall D | 16 | 11.2 | 8.7 |
| hold rise D | 16 | 9.8 | 6.7 |
| hold fall D | 16 | 11.2 | 6.0 |
| pulse high GATE | 8 | 3.6 | |
| pulse low RESET_B | 4 | 3.5 | |

The run made 2479 ngspice runs (6 more came from the cache, and 0 cache entries could not be read and were rerun) in 23.4 CPU minutes on 6 workers.
