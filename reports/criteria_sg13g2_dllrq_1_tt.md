# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261221T070910Z: tt, 1.2 V, 25 C, tau 195.9 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE_N

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -35.4 | Q, from operating point | -0.2 | Q, from operating point | 35.2 | 30 | 18 |
| 0.0186 | 0.51636 | -146.4 | Q, from operating point | -121.1 | Q, from operating point | 25.3 | 24 | 18 |
| 0.0186 | 1.263 | -211.4 | Q, from operating point | -186.1 | Q, from operating point | 25.3 | 18 | 16 |
| 0.0186 | 2.5074 | -268.8 | Q, from operating point | -242.8 | Q, from operating point | 26.0 | 18 | 16 |
| 0.51636 | 0.0186 | 37.7 | Q, from operating point | 52.6 | Q, from operating point | 14.9 | 20 | 18 |
| 0.51636 | 0.51636 | -71.4 | Q, from operating point | -55.7 | Q, from operating point | 15.7 | 24 | 18 |
| 0.51636 | 1.263 | -134.9 | Q, from operating point | -118.8 | Q, from operating point | 16.1 | 20 | 18 |
| 0.51636 | 2.5074 | -193.0 | Q, from operating point | -177.7 | Q, from operating point | 15.3 | 18 | 16 |
| 1.263 | 0.0186 | 86.7 | Q, from operating point | 97.7 | Q, from operating point | 11.1 | 20 | 18 |
| 1.263 | 0.51636 | -20.9 | Q, from operating point | -9.0 | Q, from operating point | 11.9 | 24 | 18 |
| 1.263 | 1.263 | -84.0 | Q, from operating point | -72.5 | Q, from operating point | 11.5 | 20 | 18 |
| 1.263 | 2.5074 | -141.8 | Q, from operating point | -129.5 | Q, from operating point | 12.2 | 20 | 18 |
| 2.5074 | 0.0186 | 145.2 | Q, from operating point | 154.4 | Q, from operating point | 9.2 | 20 | 17 |
| 2.5074 | 0.51636 | 38.4 | Q, from operating point | 49.2 | Q, from operating point | 10.7 | 24 | 18 |
| 2.5074 | 1.263 | -24.7 | Q, from operating point | -14.0 | Q, from operating point | 10.7 | 20 | 18 |
| 2.5074 | 2.5074 | -81.3 | Q, from operating point | -72.5 | Q, from operating point | 8.8 | 20 | 16 |

## Removal of RESET_B rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.8 | Q, from capture | 38.9 | Q, from capture | 1.1 | 30 | 16 |
| 0.0186 | 0.51636 | 148.4 | Q, from capture | 149.5 | Q, from capture | 1.1 | 24 | 14 |
| 0.0186 | 1.263 | 212.6 | Q, from capture | 214.2 | Q, from capture | 1.5 | 18 | 13 |
| 0.0186 | 2.5074 | 269.9 | Q, from operating point | 271.5 | Q, from operating point | 1.5 | 18 | 13 |
| 0.51636 | 0.0186 | -34.5 | Q, from capture | -32.6 | Q, from capture | 1.9 | 20 | 15 |
| 0.51636 | 0.51636 | 73.8 | Q, from capture | 76.0 | Q, from capture | 2.3 | 24 | 15 |
| 0.51636 | 1.263 | 136.9 | Q, from capture | 139.2 | Q, from capture | 2.3 | 20 | 16 |
| 0.51636 | 2.5074 | 194.3 | Q, from capture | 196.6 | Q, from capture | 2.3 | 18 | 13 |
| 1.263 | 0.0186 | -82.0 | Q, from capture | -78.9 | Q, from capture | 3.1 | 20 | 15 |
| 1.263 | 0.51636 | 24.0 | Q, from capture | 27.5 | Q, from capture | 3.4 | 24 | 15 |
| 1.263 | 1.263 | 86.8 | Q, from capture | 90.2 | Q, from capture | 3.4 | 20 | 15 |
| 1.263 | 2.5074 | 143.4 | Q, from capture | 147.2 | Q, from capture | 3.8 | 20 | 14 |
| 2.5074 | 0.0186 | -139.4 | Q, from capture | -135.2 | Q, from capture | 4.2 | 20 | 16 |
| 2.5074 | 0.51636 | -33.8 | Q, from capture | -28.8 | Q, from capture | 5.0 | 24 | 15 |
| 2.5074 | 1.263 | 28.6 | Q, from capture | 33.6 | Q, from capture | 5.0 | 20 | 15 |
| 2.5074 | 2.5074 | 83.7 | Q, from capture | 89.4 | Q, from capture | 5.7 | 20 | 14 |

## Setup of D rising to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.0 | Q | 86.1 | Q | 11.1 | 16 | 9 |
| 0.0186 | 0.51636 | -35.4 | Q | -29.3 | Q | 6.1 | 13 | 10 |
| 0.0186 | 1.263 | -88.2 | Q | -82.5 | Q | 5.7 | 10 | 9 |
| 0.0186 | 2.5074 | -130.7 | Q | -121.1 | Q | 9.6 | 10 | 9 |
| 0.51636 | 0.0186 | 186.7 | Q | 193.6 | Q | 6.9 | 11 | 8 |
| 0.51636 | 0.51636 | 75.9 | Q | 80.1 | Q | 4.2 | 13 | 9 |
| 0.51636 | 1.263 | 19.3 | Q | 22.9 | Q | 3.6 | 11 | 10 |
| 0.51636 | 2.5074 | -24.7 | Q | -19.7 | Q | 5.0 | 11 | 10 |
| 1.263 | 0.0186 | 264.0 | Q | 268.6 | Q | 4.6 | 9 | 8 |
| 1.263 | 0.51636 | 150.7 | Q | 154.6 | Q | 3.8 | 12 | 7 |
| 1.263 | 1.263 | 91.8 | Q | 94.5 | Q | 2.7 | 10 | 9 |
| 1.263 | 2.5074 | 44.9 | Q | 48.2 | Q | 3.3 | 11 | 10 |
| 2.5074 | 0.0186 | 349.7 | Q | 352.7 | Q | 3.1 | 8 | 6 |
| 2.5074 | 0.51636 | 233.4 | Q | 235.7 | Q | 2.3 | 11 | 7 |
| 2.5074 | 1.263 | 170.6 | Q | 172.9 | Q | 2.3 | 9 | 7 |
| 2.5074 | 2.5074 | 120.9 | Q | 122.4 | Q | 1.5 | 10 | 8 |

## Setup of D falling to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.1 | Q | 90.1 | Q | 5.0 | 15 | 9 |
| 0.0186 | 0.51636 | 62.9 | Q | 97.7 | Q | 34.8 | 11 | 9 |
| 0.0186 | 1.263 | 62.2 | Q | 163.2 | Q | 101.0 | 11 | 10 |
| 0.0186 | 2.5074 | 72.3 | Q | 282.0 | Q | 209.7 | 11 | 12 |
| 0.51636 | 0.0186 | 190.7 | Q | 194.5 | Q | 3.8 | 11 | 7 |
| 0.51636 | 0.51636 | 166.2 | Q | 183.1 | Q | 16.8 | 9 | 7 |
| 0.51636 | 1.263 | 165.5 | Q | 220.6 | Q | 55.1 | 9 | 10 |
| 0.51636 | 2.5074 | 173.9 | Q | 294.8 | Q | 120.9 | 9 | 10 |
| 1.263 | 0.0186 | 253.5 | Q | 256.5 | Q | 3.1 | 9 | 7 |
| 1.263 | 0.51636 | 224.4 | Q | 235.9 | Q | 11.5 | 9 | 8 |
| 1.263 | 1.263 | 222.1 | Q | 260.3 | Q | 38.3 | 9 | 8 |
| 1.263 | 2.5074 | 231.3 | Q | 320.0 | Q | 88.8 | 9 | 9 |
| 2.5074 | 0.0186 | 313.1 | Q | 316.2 | Q | 3.1 | 8 | 7 |
| 2.5074 | 0.51636 | 279.5 | Q | 288.7 | Q | 9.2 | 9 | 7 |
| 2.5074 | 1.263 | 274.1 | Q | 302.4 | Q | 28.3 | 9 | 8 |
| 2.5074 | 2.5074 | 283.3 | Q | 346.1 | Q | 62.7 | 9 | 9 |

## Hold of D rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -74.8 | Q | -73.8 | Q | 1.0 | 16 | 9 |
| 0.0186 | 0.51636 | 35.6 | Q | 36.4 | Q | 0.8 | 13 | 8 |
| 0.0186 | 1.263 | 88.4 | Q | 89.2 | Q | 0.8 | 10 | 7 |
| 0.0186 | 2.5074 | 130.9 | Q | 131.6 | Q | 0.8 | 10 | 8 |
| 0.51636 | 0.0186 | -186.5 | Q | -185.0 | Q | 1.5 | 11 | 6 |
| 0.51636 | 0.51636 | -75.7 | Q | -75.0 | Q | 0.8 | 13 | 9 |
| 0.51636 | 1.263 | -19.1 | Q | -18.3 | Q | 0.8 | 11 | 8 |
| 0.51636 | 2.5074 | 24.9 | Q | 25.8 | Q | 1.0 | 11 | 9 |
| 1.263 | 0.0186 | -263.0 | Q | -262.3 | Q | 0.8 | 9 | 7 |
| 1.263 | 0.51636 | -150.5 | Q | -149.8 | Q | 0.8 | 12 | 7 |
| 1.263 | 1.263 | -91.6 | Q | -90.5 | Q | 1.1 | 10 | 7 |
| 1.263 | 2.5074 | -44.7 | Q | -43.8 | Q | 1.0 | 11 | 9 |
| 2.5074 | 0.0186 | -348.7 | Q | -347.2 | Q | 1.5 | 8 | 5 |
| 2.5074 | 0.51636 | -232.4 | Q | -231.6 | Q | 0.8 | 11 | 6 |
| 2.5074 | 1.263 | -170.4 | Q | -168.9 | Q | 1.5 | 9 | 6 |
| 2.5074 | 2.5074 | -120.3 | Q | -119.2 | Q | 1.1 | 10 | 8 |

## Hold of D falling to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.7 | Q | -84.0 | Q | 0.8 | 15 | 8 |
| 0.0186 | 0.51636 | -62.9 | Q | -61.0 | Q | 1.9 | 11 | 9 |
| 0.0186 | 1.263 | -62.0 | Q | -59.7 | Q | 2.3 | 11 | 9 |
| 0.0186 | 2.5074 | -72.1 | Q | -69.8 | Q | 2.3 | 11 | 9 |
| 0.51636 | 0.0186 | -190.3 | Q | -189.6 | Q | 0.8 | 11 | 7 |
| 0.51636 | 0.51636 | -165.1 | Q | -163.5 | Q | 1.5 | 9 | 6 |
| 0.51636 | 1.263 | -164.3 | Q | -162.0 | Q | 2.3 | 9 | 6 |
| 0.51636 | 2.5074 | -173.5 | Q | -170.4 | Q | 3.1 | 9 | 7 |
| 1.263 | 0.0186 | -253.1 | Q | -251.5 | Q | 1.5 | 9 | 7 |
| 1.263 | 0.51636 | -223.2 | Q | -220.9 | Q | 2.3 | 9 | 7 |
| 1.263 | 1.263 | -221.7 | Q | -218.6 | Q | 3.1 | 9 | 6 |
| 1.263 | 2.5074 | -230.9 | Q | -228.6 | Q | 2.3 | 9 | 7 |
| 2.5074 | 0.0186 | -311.2 | Q | -311.2 | Q | 0.0 | 8 | 0 |
| 2.5074 | 0.51636 | -278.3 | Q | -276.0 | Q | 2.3 | 9 | 7 |
| 2.5074 | 1.263 | -273.7 | Q | -270.7 | Q | 3.1 | 9 | 6 |
| 2.5074 | 2.5074 | -282.1 | Q | -279.8 | Q | 2.3 | 9 | 6 |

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
| recovery rise RESET_B | 16 | 21.2 | 17.4 |
| removal rise RESET_B | 16 | 21.2 | 14.6 |
| setup rise D | 16 | 10.9 | 8.5 |
| setup fall D | 16 | 9.8 | 8.6 |
| hold rise D | 16 | 10.9 | 7.4 |
| hold fall D | 16 | 9.8 | 6.7 |
| pulse low GATE_N | 8 | 3.5 | |
| pulse low RESET_B | 4 | 3.5 | |

The run made 2451 ngspice runs (10 more came from the cache, and 0 cache entries could not be read and were rerun) in 22.0 CPU minutes on 6 workers.
