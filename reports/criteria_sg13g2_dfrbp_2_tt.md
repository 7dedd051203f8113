# Constraints of sg13g2_dfrbp_2 at tt

Run tt-20261221T025124Z: tt, 1.2 V, 25 C, tau 221.0 ps. Pass-fail is every output ending at the level that the constrained edge should give (recovery, setup and hold) or at the level it held (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery, setup and hold) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 101.0 | Q, Q_N | 133.4 | Q_N | 32.4 | 15 | 9 |
| 0.0186 | 0.51636 | 42.3 | Q, Q_N | 57.0 | Q_N | 14.7 | 10 | 9 |
| 0.0186 | 1.263 | 7.3 | Q, Q_N | 15.1 | Q_N | 7.8 | 10 | 8 |
| 0.0186 | 2.5074 | -30.7 | Q, Q_N | -26.4 | Q_N | 4.3 | 10 | 8 |
| 0.51636 | 0.0186 | 248.6 | Q, Q_N | 286.6 | Q_N | 38.0 | 11 | 8 |
| 0.51636 | 0.51636 | 184.7 | Q, Q_N | 202.0 | Q_N | 17.3 | 9 | 8 |
| 0.51636 | 1.263 | 146.3 | Q, Q_N | 156.7 | Q_N | 10.4 | 10 | 9 |
| 0.51636 | 2.5074 | 107.5 | Q, Q_N | 111.4 | Q_N | 3.9 | 10 | 8 |
| 1.263 | 0.0186 | 379.9 | Q, Q_N | 435.1 | Q_N | 55.3 | 10 | 7 |
| 1.263 | 0.51636 | 311.7 | Q, Q_N | 337.6 | Q_N | 25.9 | 9 | 8 |
| 1.263 | 1.263 | 272.8 | Q, Q_N | 286.6 | Q_N | 13.8 | 9 | 8 |
| 1.263 | 2.5074 | 231.4 | Q, Q_N | 238.3 | Q_N | 6.9 | 9 | 7 |
| 2.5074 | 0.0186 | 538.8 | Q, Q_N | 618.2 | Q_N | 79.4 | 10 | 9 |
| 2.5074 | 0.51636 | 469.7 | Q, Q_N | 507.7 | Q_N | 38.0 | 8 | 7 |
| 2.5074 | 1.263 | 428.2 | Q, Q_N | 449.0 | Q_N | 20.7 | 8 | 6 |
| 2.5074 | 2.5074 | 388.5 | Q, Q_N | 398.9 | Q_N | 10.4 | 8 | 7 |

## Removal of RESET_B rising to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -100.5 | Q, Q_N | -100.5 | Q, Q_N | 0.0 | 15 | 0 |
| 0.0186 | 0.51636 | -41.8 | Q, Q_N | -41.8 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | -6.9 | Q, Q_N | -6.9 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 31.1 | Q, Q_N | 31.1 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -247.3 | Q, Q_N | -247.3 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -184.3 | Q, Q_N | -184.3 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | -145.9 | Q, Q_N | -145.9 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 2.5074 | -107.0 | Q, Q_N | -107.0 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -378.6 | Q, Q_N | -378.6 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | -310.4 | Q, Q_N | -310.4 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 1.263 | -271.5 | Q, Q_N | -271.5 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | -230.9 | Q, Q_N | -230.9 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -537.4 | Q, Q_N | -537.4 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -468.4 | Q, Q_N | -468.4 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 1.263 | -426.9 | Q, Q_N | -426.9 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -385.5 | Q, Q_N | -385.5 | Q, Q_N | 0.0 | 8 | 0 |

## Setup of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.2 | Q, Q_N | 125.0 | Q_N | 29.8 | 15 | 9 |
| 0.0186 | 0.51636 | 34.0 | Q, Q_N | 48.4 | Q_N | 14.5 | 12 | 10 |
| 0.0186 | 1.263 | -1.2 | Q, Q_N | 6.9 | Q_N | 8.1 | 12 | 11 |
| 0.0186 | 2.5074 | -39.3 | Q, Q_N | -35.4 | Q_N | 3.9 | 12 | 11 |
| 0.51636 | 0.0186 | 249.7 | Q, Q_N | 286.0 | Q_N | 36.3 | 11 | 8 |
| 0.51636 | 0.51636 | 178.1 | Q, Q_N | 197.1 | Q_N | 19.0 | 9 | 8 |
| 0.51636 | 1.263 | 139.6 | Q, Q_N | 149.6 | Q_N | 9.9 | 10 | 9 |
| 0.51636 | 2.5074 | 97.8 | Q, Q_N | 103.0 | Q_N | 5.2 | 10 | 9 |
| 1.263 | 0.0186 | 372.3 | Q, Q_N | 427.6 | Q_N | 55.3 | 10 | 7 |
| 1.263 | 0.51636 | 292.0 | Q, Q_N | 320.5 | Q_N | 28.5 | 9 | 8 |
| 1.263 | 1.263 | 249.7 | Q, Q_N | 262.7 | Q_N | 13.0 | 9 | 8 |
| 1.263 | 2.5074 | 204.8 | Q, Q_N | 211.7 | Q_N | 6.9 | 9 | 7 |
| 2.5074 | 0.0186 | 491.5 | Q, Q_N | 577.8 | Q_N | 86.3 | 10 | 9 |
| 2.5074 | 0.51636 | 412.1 | Q, Q_N | 451.8 | Q_N | 39.7 | 8 | 7 |
| 2.5074 | 1.263 | 365.4 | Q, Q_N | 384.4 | Q_N | 19.0 | 8 | 6 |
| 2.5074 | 2.5074 | 322.3 | Q, Q_N | 330.0 | Q_N | 7.8 | 9 | 8 |

## Setup of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.6 | Q, Q_N | 121.7 | Q_N | 22.0 | 15 | 9 |
| 0.0186 | 0.51636 | -22.5 | Q, Q_N | -4.7 | Q_N | 17.8 | 14 | 11 |
| 0.0186 | 1.263 | -100.2 | Q, Q_N | -82.8 | Q_N | 17.5 | 10 | 10 |
| 0.0186 | 2.5074 | -180.5 | Q, Q_N | -163.3 | Q_N | 17.3 | 9 | 9 |
| 0.51636 | 0.0186 | 276.7 | Q, Q_N | 300.0 | Q_N | 23.3 | 11 | 8 |
| 0.51636 | 0.51636 | 156.6 | Q, Q_N | 175.6 | Q_N | 19.0 | 12 | 8 |
| 0.51636 | 1.263 | 73.7 | Q, Q_N | 94.0 | Q_N | 20.3 | 11 | 8 |
| 0.51636 | 2.5074 | -10.5 | Q, Q_N | 10.3 | Q_N | 20.8 | 12 | 11 |
| 1.263 | 0.0186 | 426.9 | Q, Q_N | 458.0 | Q_N | 31.1 | 10 | 7 |
| 1.263 | 0.51636 | 312.9 | Q, Q_N | 332.8 | Q_N | 19.9 | 11 | 8 |
| 1.263 | 1.263 | 230.9 | Q, Q_N | 253.3 | Q_N | 22.4 | 9 | 8 |
| 1.263 | 2.5074 | 143.7 | Q, Q_N | 167.4 | Q_N | 23.7 | 10 | 9 |
| 2.5074 | 0.0186 | 585.8 | Q, Q_N | 634.1 | Q_N | 48.4 | 10 | 7 |
| 2.5074 | 0.51636 | 482.2 | Q, Q_N | 501.2 | Q, Q_N | 19.0 | 8 | 6 |
| 2.5074 | 1.263 | 404.4 | Q, Q_N | 425.2 | Q, Q_N | 20.7 | 8 | 7 |
| 2.5074 | 2.5074 | 319.8 | Q, Q_N | 344.0 | Q, Q_N | 24.2 | 9 | 8 |

## Hold of D rising to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.1 | Q, Q_N | -35.8 | Q_N | 32.4 | 16 | 11 |
| 0.0186 | 0.51636 | -14.1 | Q, Q_N | 3.0 | Q_N | 17.1 | 12 | 11 |
| 0.0186 | 1.263 | 19.8 | Q, Q_N | 32.6 | Q_N | 12.7 | 12 | 11 |
| 0.0186 | 2.5074 | 56.3 | Q, Q_N | 67.3 | Q | 11.0 | 11 | 10 |
| 0.51636 | 0.0186 | -210.6 | Q, Q_N | -132.0 | Q_N | 78.6 | 11 | 11 |
| 0.51636 | 0.51636 | -152.3 | Q, Q_N | -128.2 | Q_N | 24.2 | 10 | 9 |
| 0.51636 | 1.263 | -116.5 | Q, Q_N | -100.1 | Q_N | 16.4 | 10 | 9 |
| 0.51636 | 2.5074 | -77.2 | Q, Q_N | -63.4 | Q | 13.8 | 11 | 10 |
| 1.263 | 0.0186 | -312.5 | Q, Q_N | -186.4 | Q_N | 126.1 | 9 | 10 |
| 1.263 | 0.51636 | -256.4 | Q, Q_N | -221.0 | Q_N | 35.4 | 9 | 8 |
| 1.263 | 1.263 | -220.1 | Q, Q_N | -199.4 | Q_N | 20.7 | 9 | 7 |
| 1.263 | 2.5074 | -180.4 | Q, Q_N | -164.4 | Q, Q_N | 16.0 | 9 | 8 |
| 2.5074 | 0.0186 | -407.5 | Q, Q_N | -227.0 | Q_N | 180.5 | 8 | 12 |
| 2.5074 | 0.51636 | -359.1 | Q, Q_N | -309.0 | Q_N | 50.1 | 8 | 8 |
| 2.5074 | 1.263 | -326.3 | Q, Q_N | -297.0 | Q_N | 29.4 | 9 | 8 |
| 2.5074 | 2.5074 | -290.9 | Q, Q_N | -269.3 | Q, Q_N | 21.6 | 9 | 8 |

## Hold of D falling to CLK

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -50.0 | Q, Q_N | -16.9 | Q_N | 33.1 | 16 | 11 |
| 0.0186 | 0.51636 | 55.9 | Q, Q_N | 79.3 | Q_N | 23.3 | 11 | 10 |
| 0.0186 | 1.263 | 127.6 | Q, Q_N | 142.3 | Q_N | 14.7 | 10 | 9 |
| 0.0186 | 2.5074 | 203.6 | Q, Q_N | 211.4 | Q_N | 7.8 | 9 | 7 |
| 0.51636 | 0.0186 | -217.6 | Q, Q_N | -140.7 | Q_N | 76.8 | 11 | 11 |
| 0.51636 | 0.51636 | -110.5 | Q, Q_N | -75.7 | Q_N | 34.8 | 10 | 10 |
| 0.51636 | 1.263 | -36.3 | Q, Q_N | -15.3 | Q_N | 21.0 | 12 | 11 |
| 0.51636 | 2.5074 | 42.2 | Q, Q_N | 55.0 | Q_N | 12.7 | 12 | 10 |
| 1.263 | 0.0186 | -347.1 | Q, Q_N | -208.1 | Q_N | 139.0 | 10 | 10 |
| 1.263 | 0.51636 | -246.9 | Q, Q_N | -193.4 | Q_N | 53.5 | 9 | 8 |
| 1.263 | 1.263 | -174.4 | Q, Q_N | -145.5 | Q_N | 28.9 | 9 | 9 |
| 1.263 | 2.5074 | -96.2 | Q, Q_N | -81.1 | Q_N | 15.1 | 10 | 10 |
| 2.5074 | 0.0186 | -483.5 | Q, Q_N | -272.0 | Q_N | 211.5 | 10 | 12 |
| 2.5074 | 0.51636 | -393.7 | Q, Q_N | -317.7 | Q_N | 76.0 | 8 | 10 |
| 2.5074 | 1.263 | -326.4 | Q, Q_N | -288.4 | Q_N | 38.0 | 9 | 8 |
| 2.5074 | 2.5074 | -252.1 | Q, Q_N | -231.4 | Q_N | 20.7 | 9 | 8 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 126.8 | 75.3 | 126.8 | stored 0 | 23 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 108.7 | 129.9 | 129.9 | stored 1 | 22 |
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
| recovery rise RESET_B | 16 | 9.8 | 7.9 |
| removal rise RESET_B | 16 | 9.8 | 0.0 |
| setup rise D | 16 | 10.2 | 8.4 |
| setup fall D | 16 | 10.6 | 8.4 |
| hold rise D | 16 | 10.2 | 9.4 |
| hold fall D | 16 | 10.3 | 9.6 |
| pulse high CLK | 8 | 3.6 | |
| pulse low CLK | 8 | 3.5 | |
| pulse low RESET_B | 8 | 3.5 | |

The run made 1882 ngspice runs (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 24.0 CPU minutes on 6 workers.
