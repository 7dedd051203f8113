# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261221T134520Z: tt, 1.2 V, 25 C, tau 195.9 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE_N

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -35.4 | Q, from operating point | -0.2 | Q, from operating point | 35.2 | 24 | 21 |
| 0.0186 | 0.51636 | -146.4 | Q, from operating point | -121.0 | Q, from operating point | 25.3 | 20 | 16 |
| 0.0186 | 1.263 | -211.3 | Q, from operating point | -186.3 | Q, from operating point | 25.0 | 11 | 9 |
| 0.0186 | 2.5074 | -268.7 | Q, from capture | -241.9 | Q, from operating point | 26.8 | 10 | 10 |
| 0.51636 | 0.0186 | 37.7 | Q, from operating point | 52.6 | Q, from operating point | 14.9 | 20 | 14 |
| 0.51636 | 0.51636 | -71.4 | Q, from operating point | -55.8 | Q, from operating point | 15.6 | 13 | 14 |
| 0.51636 | 1.263 | -134.9 | Q, from operating point | -118.7 | Q, from operating point | 16.2 | 8 | 9 |
| 0.51636 | 2.5074 | -192.6 | Q, from operating point | -178.0 | Q, from operating point | 14.6 | 7 | 9 |
| 1.263 | 0.0186 | 86.6 | Q, from operating point | 97.5 | Q, from operating point | 10.9 | 15 | 12 |
| 1.263 | 0.51636 | -20.5 | Q, from operating point | -9.1 | Q, from operating point | 11.4 | 9 | 9 |
| 1.263 | 1.263 | -84.1 | Q, from operating point | -72.2 | Q, from operating point | 11.8 | 9 | 9 |
| 1.263 | 2.5074 | -141.7 | Q, from operating point | -129.7 | Q, from operating point | 12.0 | 8 | 10 |
| 2.5074 | 0.0186 | 145.0 | Q, from operating point | 154.1 | Q, from operating point | 9.1 | 9 | 9 |
| 2.5074 | 0.51636 | 38.4 | Q, from operating point | 49.1 | Q, from operating point | 10.7 | 9 | 9 |
| 2.5074 | 1.263 | -24.8 | Q, from operating point | -13.9 | Q, from operating point | 10.9 | 9 | 10 |
| 2.5074 | 2.5074 | -81.6 | Q, from operating point | -72.7 | Q, from operating point | 8.9 | 9 | 10 |

## Removal of RESET_B rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.7 | Q, from capture | 38.6 | Q, from capture | 0.9 | 24 | 12 |
| 0.0186 | 0.51636 | 148.3 | Q, from capture | 149.2 | Q, from capture | 0.9 | 20 | 4 |
| 0.0186 | 1.263 | 212.7 | Q, from capture | 213.6 | Q, from capture | 0.9 | 11 | 3 |
| 0.0186 | 2.5074 | 269.7 | Q, from capture | 271.9 | Q, from operating point | 2.2 | 10 | 5 |
| 0.51636 | 0.0186 | -34.6 | Q, from capture | -32.5 | Q, from capture | 2.1 | 20 | 6 |
| 0.51636 | 0.51636 | 73.9 | Q, from capture | 76.0 | Q, from capture | 2.1 | 13 | 6 |
| 0.51636 | 1.263 | 136.9 | Q, from capture | 139.0 | Q, from capture | 2.1 | 8 | 7 |
| 0.51636 | 2.5074 | 194.2 | Q, from capture | 196.7 | Q, from capture | 2.5 | 9 | 8 |
| 1.263 | 0.0186 | -82.0 | Q, from capture | -78.9 | Q, from capture | 3.1 | 13 | 6 |
| 1.263 | 0.51636 | 24.4 | Q, from capture | 27.3 | Q, from capture | 2.9 | 9 | 7 |
| 1.263 | 1.263 | 86.8 | Q, from capture | 90.4 | Q, from capture | 3.6 | 11 | 6 |
| 1.263 | 2.5074 | 143.9 | Q, from capture | 147.1 | Q, from capture | 3.2 | 8 | 8 |
| 2.5074 | 0.0186 | -139.3 | Q, from capture | -134.7 | Q, from capture | 4.6 | 9 | 7 |
| 2.5074 | 0.51636 | -33.7 | Q, from capture | -28.6 | Q, from capture | 5.1 | 9 | 7 |
| 2.5074 | 1.263 | 28.4 | Q, from capture | 33.9 | Q, from capture | 5.5 | 9 | 7 |
| 2.5074 | 2.5074 | 83.9 | Q, from capture | 89.3 | Q, from capture | 5.4 | 8 | 7 |

## Setup of D rising to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.0 | Q | 86.3 | Q | 11.4 | 16 | 9 |
| 0.0186 | 0.51636 | -35.4 | Q | -29.2 | Q | 6.2 | 12 | 7 |
| 0.0186 | 1.263 | -88.1 | Q | -82.3 | Q | 5.8 | 9 | 5 |
| 0.0186 | 2.5074 | -130.6 | Q | -121.3 | Q | 9.3 | 9 | 6 |
| 0.51636 | 0.0186 | 186.7 | Q | 193.2 | Q | 6.5 | 10 | 7 |
| 0.51636 | 0.51636 | 75.9 | Q | 79.9 | Q | 4.0 | 10 | 8 |
| 0.51636 | 1.263 | 19.2 | Q | 22.9 | Q | 3.7 | 8 | 5 |
| 0.51636 | 2.5074 | -24.8 | Q | -19.7 | Q | 5.1 | 7 | 7 |
| 1.263 | 0.0186 | 263.7 | Q | 268.9 | Q | 5.2 | 8 | 5 |
| 1.263 | 0.51636 | 151.0 | Q | 154.3 | Q | 3.3 | 5 | 4 |
| 1.263 | 1.263 | 91.9 | Q | 94.6 | Q | 2.7 | 6 | 5 |
| 1.263 | 2.5074 | 45.0 | Q | 48.2 | Q | 3.2 | 7 | 6 |
| 2.5074 | 0.0186 | 349.3 | Q | 353.5 | Q | 4.2 | 5 | 5 |
| 2.5074 | 0.51636 | 233.2 | Q | 235.4 | Q | 2.3 | 5 | 3 |
| 2.5074 | 1.263 | 171.0 | Q | 172.5 | Q | 1.4 | 5 | 4 |
| 2.5074 | 2.5074 | 120.5 | Q | 122.4 | Q | 1.9 | 6 | 4 |

## Setup of D falling to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.1 | Q | 90.1 | Q | 5.0 | 15 | 8 |
| 0.0186 | 0.51636 | 62.9 | Q | 97.3 | Q | 34.4 | 10 | 12 |
| 0.0186 | 1.263 | 62.2 | Q | 163.3 | Q | 101.1 | 10 | 9 |
| 0.0186 | 2.5074 | 72.4 | Q | 282.6 | Q | 210.1 | 9 | 9 |
| 0.51636 | 0.0186 | 190.7 | Q | 194.6 | Q | 3.9 | 10 | 4 |
| 0.51636 | 0.51636 | 166.2 | Q | 184.3 | Q | 18.1 | 8 | 7 |
| 0.51636 | 1.263 | 164.9 | Q | 220.1 | Q | 55.2 | 5 | 8 |
| 0.51636 | 2.5074 | 173.7 | Q | 294.9 | Q | 121.2 | 4 | 11 |
| 1.263 | 0.0186 | 253.5 | Q | 257.0 | Q | 3.5 | 8 | 5 |
| 1.263 | 0.51636 | 223.9 | Q | 235.6 | Q | 11.8 | 7 | 9 |
| 1.263 | 1.263 | 222.0 | Q | 259.7 | Q | 37.7 | 5 | 8 |
| 1.263 | 2.5074 | 231.5 | Q | 319.5 | Q | 88.0 | 4 | 6 |
| 2.5074 | 0.0186 | 312.7 | Q | 315.6 | Q | 2.9 | 6 | 5 |
| 2.5074 | 0.51636 | 279.3 | Q | 288.5 | Q | 9.2 | 5 | 4 |
| 2.5074 | 1.263 | 274.0 | Q | 302.1 | Q | 28.1 | 4 | 5 |
| 2.5074 | 2.5074 | 283.5 | Q | 345.6 | Q | 62.1 | 4 | 6 |

## Hold of D rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -74.8 | Q | -73.8 | Q | 1.0 | 16 | 9 |
| 0.0186 | 0.51636 | 35.6 | Q | 36.4 | Q | 0.8 | 12 | 4 |
| 0.0186 | 1.263 | 88.3 | Q | 89.1 | Q | 0.8 | 9 | 2 |
| 0.0186 | 2.5074 | 130.8 | Q | 131.6 | Q | 0.8 | 9 | 2 |
| 0.51636 | 0.0186 | -186.5 | Q | -185.5 | Q | 1.0 | 10 | 2 |
| 0.51636 | 0.51636 | -75.7 | Q | -75.0 | Q | 0.8 | 10 | 4 |
| 0.51636 | 1.263 | -19.0 | Q | -18.4 | Q | 0.6 | 8 | 3 |
| 0.51636 | 2.5074 | 24.9 | Q | 25.8 | Q | 1.0 | 7 | 3 |
| 1.263 | 0.0186 | -263.5 | Q | -262.5 | Q | 1.0 | 8 | 1 |
| 1.263 | 0.51636 | -150.8 | Q | -149.7 | Q | 1.1 | 5 | 4 |
| 1.263 | 1.263 | -91.7 | Q | -90.5 | Q | 1.2 | 6 | 4 |
| 1.263 | 2.5074 | -44.8 | Q | -43.9 | Q | 0.9 | 7 | 5 |
| 2.5074 | 0.0186 | -348.2 | Q | -347.2 | Q | 1.0 | 5 | 1 |
| 2.5074 | 0.51636 | -232.1 | Q | -230.9 | Q | 1.1 | 5 | 1 |
| 2.5074 | 1.263 | -170.0 | Q | -168.8 | Q | 1.2 | 5 | 2 |
| 2.5074 | 2.5074 | -120.4 | Q | -119.2 | Q | 1.2 | 6 | 4 |

## Hold of D falling to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.7 | Q | -84.0 | Q | 0.8 | 15 | 8 |
| 0.0186 | 0.51636 | -62.9 | Q | -61.1 | Q | 1.9 | 10 | 6 |
| 0.0186 | 1.263 | -61.9 | Q | -59.6 | Q | 2.3 | 10 | 4 |
| 0.0186 | 2.5074 | -72.2 | Q | -69.9 | Q | 2.3 | 9 | 3 |
| 0.51636 | 0.0186 | -190.3 | Q | -189.6 | Q | 0.8 | 10 | 1 |
| 0.51636 | 0.51636 | -165.4 | Q | -163.6 | Q | 1.9 | 8 | 3 |
| 0.51636 | 1.263 | -164.4 | Q | -162.1 | Q | 2.3 | 5 | 3 |
| 0.51636 | 2.5074 | -173.2 | Q | -170.9 | Q | 2.3 | 4 | 3 |
| 1.263 | 0.0186 | -253.1 | Q | -251.7 | Q | 1.4 | 8 | 4 |
| 1.263 | 0.51636 | -223.6 | Q | -220.6 | Q | 3.0 | 5 | 4 |
| 1.263 | 1.263 | -221.1 | Q | -218.7 | Q | 2.4 | 5 | 3 |
| 1.263 | 2.5074 | -230.7 | Q | -228.3 | Q | 2.4 | 4 | 3 |
| 2.5074 | 0.0186 | -312.3 | Q | -310.9 | Q | 1.4 | 6 | 1 |
| 2.5074 | 0.51636 | -278.0 | Q | -275.0 | Q | 3.0 | 5 | 3 |
| 2.5074 | 1.263 | -273.2 | Q | -270.8 | Q | 2.4 | 5 | 2 |
| 2.5074 | 2.5074 | -281.8 | Q | -279.4 | Q | 2.4 | 4 | 2 |

## Minimum pulse width of GATE_N low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE_N slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 94.5 | 82.3 | 94.5 | stored 0 | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | GATE_N high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 77.3 | 77.3 | GATE_N high | 11 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE_N high | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE_N high | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE_N high | 1 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.9 | 11.2 |
| removal rise RESET_B | 16 | 11.9 | 6.6 |
| setup rise D | 16 | 8.0 | 5.6 |
| setup fall D | 16 | 7.1 | 7.2 |
| hold rise D | 16 | 8.0 | 3.2 |
| hold fall D | 16 | 7.1 | 3.3 |
| pulse low GATE_N | 8 | 3.5 | |
| pulse low RESET_B | 4 | 3.5 | |

| kind | runs per entry |
|---|---|
| recovery | 23.1 |
| removal | 18.6 |
| setup | 14.0 |
| hold | 10.8 |
| all | 15.2 |
| min pulse width | 5.2 |
| CPU seconds per run | 0.59 |

The run made 1565 ngspice runs in 1498 processes (1 more came from the cache, and 0 cache entries could not be read and were rerun) in 15.4 CPU minutes on 4 workers.
