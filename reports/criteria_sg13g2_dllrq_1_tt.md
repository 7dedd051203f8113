# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261221T030118Z: tt, 1.2 V, 25 C, tau 195.9 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to GATE_N

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -37.0 | Q | -11.7 | Q | 25.3 | 15 | 9 |
| 0.0186 | 0.51636 | -147.6 | Q | -126.9 | Q | 20.7 | 12 | 9 |
| 0.0186 | 1.263 | -211.8 | Q | -191.2 | Q | 20.7 | 9 | 8 |
| 0.0186 | 2.5074 | -268.5 | Q | -244.7 | Q | 23.7 | 9 | 8 |
| 0.51636 | 0.0186 | 35.3 | Q | 47.9 | Q | 12.6 | 10 | 9 |
| 0.51636 | 0.51636 | -73.3 | Q | -59.9 | Q | 13.4 | 12 | 9 |
| 0.51636 | 1.263 | -136.1 | Q | -122.3 | Q | 13.8 | 10 | 8 |
| 0.51636 | 2.5074 | -192.7 | Q | -179.7 | Q | 13.0 | 9 | 8 |
| 1.263 | 0.0186 | 82.8 | Q | 92.7 | Q | 9.9 | 10 | 9 |
| 1.263 | 0.51636 | -23.6 | Q | -13.3 | Q | 10.3 | 12 | 9 |
| 1.263 | 1.263 | -86.0 | Q | -76.0 | Q | 9.9 | 10 | 9 |
| 1.263 | 2.5074 | -142.6 | Q | -132.6 | Q | 9.9 | 10 | 9 |
| 2.5074 | 0.0186 | 140.9 | Q | 148.2 | Q | 7.3 | 10 | 9 |
| 2.5074 | 0.51636 | 34.9 | Q | 44.1 | Q | 9.2 | 12 | 9 |
| 2.5074 | 1.263 | -27.4 | Q | -18.2 | Q | 9.2 | 10 | 9 |
| 2.5074 | 2.5074 | -82.5 | Q | -75.6 | Q | 6.9 | 10 | 8 |

## Removal of RESET_B rising to GATE_N

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.4 | Q | 38.9 | Q | 1.5 | 15 | 8 |
| 0.0186 | 0.51636 | 148.0 | Q | 149.5 | Q | 1.5 | 12 | 7 |
| 0.0186 | 1.263 | 212.2 | Q | 213.8 | Q | 1.5 | 9 | 7 |
| 0.0186 | 2.5074 | 268.9 | Q | 271.2 | Q | 2.3 | 9 | 6 |
| 0.51636 | 0.0186 | -34.9 | Q | -32.2 | Q | 2.7 | 10 | 8 |
| 0.51636 | 0.51636 | 73.7 | Q | 76.4 | Q | 2.7 | 12 | 7 |
| 0.51636 | 1.263 | 136.5 | Q | 139.2 | Q | 2.7 | 10 | 7 |
| 0.51636 | 2.5074 | 193.9 | Q | 196.9 | Q | 3.1 | 9 | 7 |
| 1.263 | 0.0186 | -82.4 | Q | -78.9 | Q | 3.4 | 10 | 8 |
| 1.263 | 0.51636 | 23.6 | Q | 27.4 | Q | 3.8 | 12 | 8 |
| 1.263 | 1.263 | 86.4 | Q | 90.6 | Q | 4.2 | 10 | 7 |
| 1.263 | 2.5074 | 143.0 | Q | 147.2 | Q | 4.2 | 10 | 7 |
| 2.5074 | 0.0186 | -140.5 | Q | -134.4 | Q | 6.1 | 10 | 7 |
| 2.5074 | 0.51636 | -34.5 | Q | -28.4 | Q | 6.1 | 12 | 8 |
| 2.5074 | 1.263 | 27.8 | Q | 33.9 | Q | 6.1 | 10 | 8 |
| 2.5074 | 2.5074 | 82.9 | Q | 89.8 | Q | 6.9 | 10 | 7 |

## Setup of D rising to GATE_N

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.2 | Q | 85.1 | Q | 9.9 | 16 | 9 |
| 0.0186 | 0.51636 | -35.4 | Q | -30.0 | Q | 5.4 | 13 | 10 |
| 0.0186 | 1.263 | -87.8 | Q | -82.8 | Q | 5.0 | 10 | 9 |
| 0.0186 | 2.5074 | -130.3 | Q | -121.1 | Q | 9.2 | 10 | 9 |
| 0.51636 | 0.0186 | 186.9 | Q | 192.2 | Q | 5.4 | 11 | 8 |
| 0.51636 | 0.51636 | 76.1 | Q | 79.2 | Q | 3.1 | 13 | 9 |
| 0.51636 | 1.263 | 19.3 | Q | 22.6 | Q | 3.3 | 11 | 10 |
| 0.51636 | 2.5074 | -24.7 | Q | -20.1 | Q | 4.6 | 11 | 10 |
| 1.263 | 0.0186 | 264.2 | Q | 268.0 | Q | 3.8 | 9 | 8 |
| 1.263 | 0.51636 | 150.9 | Q | 153.2 | Q | 2.3 | 12 | 7 |
| 1.263 | 1.263 | 92.0 | Q | 93.9 | Q | 1.9 | 10 | 9 |
| 1.263 | 2.5074 | 45.1 | Q | 47.6 | Q | 2.5 | 11 | 10 |
| 2.5074 | 0.0186 | 349.9 | Q | 352.9 | Q | 3.1 | 8 | 6 |
| 2.5074 | 0.51636 | 233.6 | Q | 235.1 | Q | 1.5 | 11 | 7 |
| 2.5074 | 1.263 | 170.8 | Q | 172.4 | Q | 1.5 | 9 | 7 |
| 2.5074 | 2.5074 | 120.7 | Q | 122.2 | Q | 1.5 | 10 | 8 |

## Setup of D falling to GATE_N

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.1 | Q | 88.9 | Q | 3.8 | 15 | 9 |
| 0.0186 | 0.51636 | 63.1 | Q | 97.9 | Q | 34.8 | 11 | 9 |
| 0.0186 | 1.263 | 62.4 | Q | 164.9 | Q | 102.5 | 11 | 10 |
| 0.0186 | 2.5074 | 72.5 | Q | 286.7 | Q | 214.3 | 11 | 12 |
| 0.51636 | 0.0186 | 190.7 | Q | 193.8 | Q | 3.1 | 11 | 7 |
| 0.51636 | 0.51636 | 166.2 | Q | 183.8 | Q | 17.6 | 9 | 7 |
| 0.51636 | 1.263 | 165.5 | Q | 220.6 | Q | 55.1 | 9 | 10 |
| 0.51636 | 2.5074 | 173.9 | Q | 298.6 | Q | 124.7 | 9 | 10 |
| 1.263 | 0.0186 | 253.5 | Q | 255.8 | Q | 2.3 | 9 | 7 |
| 1.263 | 0.51636 | 224.4 | Q | 235.9 | Q | 11.5 | 9 | 8 |
| 1.263 | 1.263 | 222.1 | Q | 259.6 | Q | 37.5 | 9 | 8 |
| 1.263 | 2.5074 | 232.0 | Q | 320.8 | Q | 88.8 | 9 | 9 |
| 2.5074 | 0.0186 | 313.1 | Q | 316.2 | Q | 3.1 | 8 | 7 |
| 2.5074 | 0.51636 | 279.5 | Q | 287.1 | Q | 7.7 | 9 | 7 |
| 2.5074 | 1.263 | 274.1 | Q | 301.7 | Q | 27.5 | 9 | 8 |
| 2.5074 | 2.5074 | 283.3 | Q | 346.1 | Q | 62.7 | 9 | 9 |

## Hold of D rising to GATE_N

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -75.0 | Q | -73.6 | Q | 1.3 | 16 | 9 |
| 0.0186 | 0.51636 | 35.6 | Q | 36.4 | Q | 0.8 | 13 | 8 |
| 0.0186 | 1.263 | 88.4 | Q | 89.2 | Q | 0.8 | 10 | 7 |
| 0.0186 | 2.5074 | 130.9 | Q | 132.0 | Q | 1.1 | 10 | 8 |
| 0.51636 | 0.0186 | -186.7 | Q | -185.2 | Q | 1.5 | 11 | 6 |
| 0.51636 | 0.51636 | -75.9 | Q | -75.0 | Q | 1.0 | 13 | 8 |
| 0.51636 | 1.263 | -19.1 | Q | -18.3 | Q | 0.8 | 11 | 9 |
| 0.51636 | 2.5074 | 24.9 | Q | 25.8 | Q | 1.0 | 11 | 9 |
| 1.263 | 0.0186 | -263.2 | Q | -262.4 | Q | 0.8 | 9 | 7 |
| 1.263 | 0.51636 | -150.7 | Q | -149.6 | Q | 1.1 | 12 | 7 |
| 1.263 | 1.263 | -91.8 | Q | -90.7 | Q | 1.1 | 10 | 7 |
| 1.263 | 2.5074 | -44.9 | Q | -43.8 | Q | 1.1 | 11 | 9 |
| 2.5074 | 0.0186 | -348.9 | Q | -347.4 | Q | 1.5 | 8 | 5 |
| 2.5074 | 0.51636 | -232.6 | Q | -231.1 | Q | 1.5 | 11 | 6 |
| 2.5074 | 1.263 | -170.6 | Q | -168.3 | Q | 2.3 | 9 | 6 |
| 2.5074 | 2.5074 | -120.5 | Q | -119.0 | Q | 1.5 | 10 | 8 |

## Hold of D falling to GATE_N

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.7 | Q | -83.6 | Q | 1.1 | 15 | 8 |
| 0.0186 | 0.51636 | -62.9 | Q | -60.6 | Q | 2.3 | 11 | 9 |
| 0.0186 | 1.263 | -62.1 | Q | -59.3 | Q | 2.9 | 11 | 9 |
| 0.0186 | 2.5074 | -72.3 | Q | -69.6 | Q | 2.7 | 11 | 9 |
| 0.51636 | 0.0186 | -190.3 | Q | -188.8 | Q | 1.5 | 11 | 7 |
| 0.51636 | 0.51636 | -165.1 | Q | -162.8 | Q | 2.3 | 9 | 6 |
| 0.51636 | 1.263 | -164.3 | Q | -162.0 | Q | 2.3 | 9 | 6 |
| 0.51636 | 2.5074 | -173.5 | Q | -170.4 | Q | 3.1 | 9 | 7 |
| 1.263 | 0.0186 | -253.1 | Q | -251.5 | Q | 1.5 | 9 | 7 |
| 1.263 | 0.51636 | -223.2 | Q | -220.9 | Q | 2.3 | 9 | 7 |
| 1.263 | 1.263 | -221.7 | Q | -218.6 | Q | 3.1 | 9 | 6 |
| 1.263 | 2.5074 | -230.9 | Q | -227.8 | Q | 3.1 | 9 | 7 |
| 2.5074 | 0.0186 | -311.2 | Q | -309.7 | Q | 1.5 | 8 | 5 |
| 2.5074 | 0.51636 | -278.3 | Q | -276.0 | Q | 2.3 | 9 | 7 |
| 2.5074 | 1.263 | -273.7 | Q | -270.7 | Q | 3.1 | 9 | 6 |
| 2.5074 | 2.5074 | -282.1 | Q | -279.1 | Q | 3.1 | 9 | 6 |

## Minimum pulse width of GATE_N low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE_N slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 94.9 | 82.3 | 94.9 | stored 0 | 22 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | GATE_N high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 76.9 | 76.9 | GATE_N high | 11 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE_N high | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE_N high | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE_N high | 1 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 10.6 | 8.7 |
| removal rise RESET_B | 16 | 10.6 | 7.3 |
| setup rise D | 16 | 10.9 | 8.5 |
| setup fall D | 16 | 9.8 | 8.6 |
| hold rise D | 16 | 10.9 | 7.4 |
| hold fall D | 16 | 9.8 | 7.0 |
| pulse low GATE_N | 8 | 3.5 | |
| pulse low RESET_B | 4 | 3.5 | |

The run made 1859 ngspice runs (11 more came from the cache, and 0 cache entries could not be read and were rerun) in 16.3 CPU minutes on 6 workers.
