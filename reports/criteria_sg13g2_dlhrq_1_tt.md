# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261221T025818Z: tt, 1.2 V, 25 C, tau 158.8 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to GATE

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -21.5 | Q | -12.5 | Q | 9.0 | 15 | 9 |
| 0.0186 | 0.51636 | -137.4 | Q | -113.9 | Q | 23.6 | 11 | 9 |
| 0.0186 | 1.263 | -216.8 | Q | -173.4 | Q | 43.4 | 11 | 8 |
| 0.0186 | 2.5074 | -306.1 | Q | -234.2 | Q | 71.9 | 10 | 10 |
| 0.51636 | 0.0186 | 57.3 | Q | 69.4 | Q | 12.1 | 10 | 9 |
| 0.51636 | 0.51636 | -63.3 | Q | -49.1 | Q | 14.3 | 12 | 9 |
| 0.51636 | 1.263 | -144.6 | Q | -127.2 | Q | 17.4 | 11 | 8 |
| 0.51636 | 2.5074 | -235.7 | Q | -210.3 | Q | 25.4 | 11 | 8 |
| 1.263 | 0.0186 | 109.7 | Q | 119.3 | Q | 9.6 | 10 | 9 |
| 1.263 | 0.51636 | -7.8 | Q | 4.6 | Q | 12.4 | 12 | 9 |
| 1.263 | 1.263 | -92.2 | Q | -77.9 | Q | 14.3 | 12 | 9 |
| 1.263 | 2.5074 | -184.0 | Q | -164.7 | Q | 19.2 | 11 | 8 |
| 2.5074 | 0.0186 | 172.3 | Q | 180.4 | Q | 8.1 | 9 | 8 |
| 2.5074 | 0.51636 | 56.7 | Q | 67.2 | Q | 10.5 | 12 | 9 |
| 2.5074 | 1.263 | -26.4 | Q | -13.1 | Q | 13.3 | 12 | 9 |
| 2.5074 | 2.5074 | -119.8 | Q | -103.6 | Q | 16.1 | 12 | 9 |

## Removal of RESET_B rising to GATE

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 21.8 | Q | 24.0 | Q | 2.2 | 15 | 8 |
| 0.0186 | 0.51636 | 138.4 | Q | 141.5 | Q | 3.1 | 11 | 6 |
| 0.0186 | 1.263 | 217.8 | Q | 222.1 | Q | 4.3 | 9 | 7 |
| 0.0186 | 2.5074 | 307.1 | Q | 312.0 | Q | 5.0 | 10 | 5 |
| 0.51636 | 0.0186 | -57.3 | Q | -53.6 | Q | 3.7 | 10 | 8 |
| 0.51636 | 0.51636 | 63.3 | Q | 68.3 | Q | 5.0 | 12 | 8 |
| 0.51636 | 1.263 | 145.2 | Q | 150.8 | Q | 5.6 | 11 | 6 |
| 0.51636 | 2.5074 | 236.4 | Q | 242.0 | Q | 5.6 | 11 | 7 |
| 1.263 | 0.0186 | -109.4 | Q | -104.4 | Q | 5.0 | 10 | 7 |
| 1.263 | 0.51636 | 8.1 | Q | 14.7 | Q | 6.5 | 12 | 8 |
| 1.263 | 1.263 | 92.5 | Q | 99.0 | Q | 6.5 | 12 | 7 |
| 1.263 | 2.5074 | 184.9 | Q | 191.7 | Q | 6.8 | 11 | 6 |
| 2.5074 | 0.0186 | -171.4 | Q | -164.0 | Q | 7.4 | 9 | 7 |
| 2.5074 | 0.51636 | -56.4 | Q | -47.4 | Q | 9.0 | 12 | 8 |
| 2.5074 | 1.263 | 26.8 | Q | 35.7 | Q | 9.0 | 12 | 8 |
| 2.5074 | 2.5074 | 120.1 | Q | 129.4 | Q | 9.3 | 12 | 7 |

## Setup of D rising to GATE

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 91.4 | Q | 93.9 | Q | 2.5 | 15 | 9 |
| 0.0186 | 0.51636 | 56.7 | Q | 88.6 | Q | 31.9 | 11 | 8 |
| 0.0186 | 1.263 | 35.4 | Q | 136.5 | Q | 101.1 | 11 | 10 |
| 0.0186 | 2.5074 | 11.4 | Q | 224.7 | Q | 213.3 | 11 | 12 |
| 0.51636 | 0.0186 | 203.0 | Q | 204.3 | Q | 1.2 | 11 | 8 |
| 0.51636 | 0.51636 | 164.6 | Q | 179.5 | Q | 14.9 | 9 | 8 |
| 0.51636 | 1.263 | 145.3 | Q | 198.1 | Q | 52.7 | 9 | 10 |
| 0.51636 | 2.5074 | 120.5 | Q | 242.1 | Q | 121.6 | 10 | 12 |
| 1.263 | 0.0186 | 279.9 | Q | 281.2 | Q | 1.2 | 8 | 6 |
| 1.263 | 0.51636 | 236.5 | Q | 244.6 | Q | 8.1 | 9 | 8 |
| 1.263 | 1.263 | 216.1 | Q | 250.8 | Q | 34.7 | 9 | 7 |
| 1.263 | 2.5074 | 192.5 | Q | 276.8 | Q | 84.3 | 9 | 9 |
| 2.5074 | 0.0186 | 364.3 | Q | 364.3 | Q | 0.0 | 10 | 1 |
| 2.5074 | 0.51636 | 315.9 | Q | 320.9 | Q | 5.0 | 8 | 6 |
| 2.5074 | 1.263 | 292.3 | Q | 314.7 | Q | 22.3 | 8 | 7 |
| 2.5074 | 2.5074 | 268.8 | Q | 327.1 | Q | 58.3 | 8 | 9 |

## Setup of D falling to GATE

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.5 | Q | 56.4 | Q | 10.9 | 16 | 10 |
| 0.0186 | 0.51636 | -74.2 | Q | -68.3 | Q | 5.9 | 12 | 9 |
| 0.0186 | 1.263 | -146.1 | Q | -138.0 | Q | 8.1 | 9 | 8 |
| 0.0186 | 2.5074 | -223.0 | Q | -208.7 | Q | 14.3 | 9 | 8 |
| 0.51636 | 0.0186 | 152.2 | Q | 159.0 | Q | 6.8 | 11 | 8 |
| 0.51636 | 0.51636 | 27.4 | Q | 31.1 | Q | 3.7 | 13 | 10 |
| 0.51636 | 1.263 | -47.7 | Q | -43.2 | Q | 4.5 | 11 | 10 |
| 0.51636 | 2.5074 | -125.2 | Q | -118.7 | Q | 6.5 | 9 | 9 |
| 1.263 | 0.0186 | 216.1 | Q | 222.3 | Q | 6.2 | 9 | 7 |
| 1.263 | 0.51636 | 86.5 | Q | 89.6 | Q | 3.1 | 12 | 9 |
| 1.263 | 1.263 | 8.2 | Q | 11.1 | Q | 2.9 | 11 | 10 |
| 1.263 | 2.5074 | -72.8 | Q | -67.5 | Q | 5.3 | 12 | 9 |
| 2.5074 | 0.0186 | 278.1 | Q | 283.1 | Q | 5.0 | 8 | 7 |
| 2.5074 | 0.51636 | 142.3 | Q | 145.4 | Q | 3.1 | 11 | 8 |
| 2.5074 | 1.263 | 60.6 | Q | 63.1 | Q | 2.5 | 13 | 9 |
| 2.5074 | 2.5074 | -23.2 | Q | -19.7 | Q | 3.4 | 13 | 10 |

## Hold of D rising to GATE

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -91.1 | Q | -88.3 | Q | 2.8 | 15 | 8 |
| 0.0186 | 0.51636 | -56.5 | Q | -53.2 | Q | 3.3 | 11 | 9 |
| 0.0186 | 1.263 | -35.2 | Q | -31.5 | Q | 3.7 | 11 | 8 |
| 0.0186 | 2.5074 | -11.2 | Q | -7.8 | Q | 3.4 | 11 | 9 |
| 0.51636 | 0.0186 | -202.7 | Q | -200.2 | Q | 2.5 | 11 | 6 |
| 0.51636 | 0.51636 | -164.3 | Q | -161.1 | Q | 3.1 | 9 | 7 |
| 0.51636 | 1.263 | -144.4 | Q | -140.7 | Q | 3.7 | 9 | 6 |
| 0.51636 | 2.5074 | -120.2 | Q | -116.8 | Q | 3.4 | 10 | 8 |
| 1.263 | 0.0186 | -279.6 | Q | -275.9 | Q | 3.7 | 8 | 5 |
| 1.263 | 0.51636 | -235.6 | Q | -232.5 | Q | 3.1 | 9 | 7 |
| 1.263 | 1.263 | -215.7 | Q | -212.0 | Q | 3.7 | 9 | 6 |
| 1.263 | 2.5074 | -192.2 | Q | -188.4 | Q | 3.7 | 9 | 7 |
| 2.5074 | 0.0186 | -362.7 | Q | -360.2 | Q | 2.5 | 10 | 5 |
| 2.5074 | 0.51636 | -314.3 | Q | -310.6 | Q | 3.7 | 8 | 6 |
| 2.5074 | 1.263 | -292.0 | Q | -288.3 | Q | 3.7 | 8 | 5 |
| 2.5074 | 2.5074 | -268.4 | Q | -264.7 | Q | 3.7 | 8 | 6 |

## Hold of D falling to GATE

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -45.4 | Q | -45.2 | Q | 0.2 | 16 | 9 |
| 0.0186 | 0.51636 | 74.3 | Q | 74.6 | Q | 0.3 | 12 | 7 |
| 0.0186 | 1.263 | 146.9 | Q | 147.5 | Q | 0.6 | 9 | 6 |
| 0.0186 | 2.5074 | 223.8 | Q | 224.4 | Q | 0.6 | 9 | 7 |
| 0.51636 | 0.0186 | -151.4 | Q | -151.4 | Q | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -27.2 | Q | -26.9 | Q | 0.3 | 13 | 8 |
| 0.51636 | 1.263 | 47.8 | Q | 48.3 | Q | 0.5 | 11 | 9 |
| 0.51636 | 2.5074 | 125.3 | Q | 126.0 | Q | 0.6 | 9 | 7 |
| 1.263 | 0.0186 | -215.9 | Q | -215.3 | Q | 0.6 | 9 | 6 |
| 1.263 | 0.51636 | -86.3 | Q | -85.7 | Q | 0.6 | 12 | 7 |
| 1.263 | 1.263 | -8.0 | Q | -6.9 | Q | 1.1 | 11 | 9 |
| 1.263 | 2.5074 | 73.2 | Q | 73.9 | Q | 0.6 | 12 | 7 |
| 2.5074 | 0.0186 | -276.7 | Q | -276.7 | Q | 0.0 | 8 | 0 |
| 2.5074 | 0.51636 | -141.5 | Q | -140.9 | Q | 0.6 | 11 | 7 |
| 2.5074 | 1.263 | -60.4 | Q | -59.8 | Q | 0.6 | 13 | 9 |
| 2.5074 | 2.5074 | 23.3 | Q | 24.1 | Q | 0.8 | 13 | 8 |

## Minimum pulse width of GATE high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 75.3 | 55.5 | 75.3 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | GATE low (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 76.9 | 76.9 | GATE low | 11 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE low | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE low | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE low | 1 |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.3 | 8.8 |
| removal rise RESET_B | 16 | 11.2 | 7.1 |
| setup rise D | 16 | 9.8 | 8.1 |
| setup fall D | 16 | 11.2 | 8.8 |
| hold rise D | 16 | 9.8 | 6.8 |
| hold fall D | 16 | 11.2 | 6.6 |
| pulse high GATE | 8 | 3.6 | |
| pulse low RESET_B | 4 | 3.5 | |

The run made 1868 ngspice runs (7 more came from the cache, and 0 cache entries could not be read and were rerun) in 15.0 CPU minutes on 6 workers.
