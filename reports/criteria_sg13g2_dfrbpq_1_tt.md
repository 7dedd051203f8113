# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261222T161332Z: tt, 1.2 V, 25 C, tau 146.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.7 | Q, from operating point | 132.8 | Q, from operating point | 33.1 | 24 | 14 | 0.659 ps/ps | 2.4 |
| 0.0186 | 0.11 | 76.8 | Q, from operating point | 100.2 | Q, from operating point | 23.4 | 18 | 14 | 1.02 ps/ps | 2.0 |
| 0.0186 | 0.33 | 53.5 | Q, from operating point | 71.8 | Q, from operating point | 18.3 | 13 | 11 | 1.58 ps/ps | 1.7 |
| 0.0186 | 0.51636 | 40.6 | Q, from operating point | 56.8 | Q, from operating point | 16.1 | 10 | 9 | 1.81 ps/ps | 1.7 |
| 0.0186 | 0.8 | 24.9 | Q, from operating point | 38.8 | Q, from operating point | 13.9 | 9 | 10 | 1.98 ps/ps | 1.8 |
| 0.0186 | 1.263 | 4.9 | Q, from operating point | 15.7 | Q, from operating point | 10.8 | 7 | 11 | 2.33 ps/ps | 1.8 |
| 0.0186 | 1.85 | -14.9 | Q, from operating point | -7.4 | Q, from operating point | 7.5 | 7 | 12 | 3.53 ps/ps | 1.4 |
| 0.0186 | 2.5074 | -33.0 | Q, from operating point | -27.2 | Q, from operating point | 5.8 | 7 | 11 | 4.75 ps/ps | 1.1 |
| 0.33 | 0.0186 | 202.6 | Q, from operating point | 237.8 | Q, from operating point | 35.2 | 18 | 10 | 0.642 ps/ps | 2.5 |
| 0.33 | 0.11 | 178.0 | Q, from operating point | 204.6 | Q, from operating point | 26.6 | 11 | 10 | 0.918 ps/ps | 2.2 |
| 0.33 | 0.33 | 152.1 | Q, from operating point | 172.6 | Q, from operating point | 20.4 | 8 | 10 | 1.43 ps/ps | 1.9 |
| 0.33 | 0.51636 | 138.2 | Q, from operating point | 156.2 | Q, from operating point | 18.0 | 8 | 10 | 1.66 ps/ps | 1.9 |
| 0.33 | 0.8 | 122.5 | Q, from operating point | 137.5 | Q, from operating point | 14.9 | 8 | 9 | 1.83 ps/ps | 2.0 |
| 0.33 | 1.263 | 102.2 | Q, from operating point | 113.6 | Q, from operating point | 11.4 | 8 | 10 | 2.18 ps/ps | 1.9 |
| 0.33 | 1.85 | 82.0 | Q, from operating point | 90.1 | Q, from operating point | 8.1 | 8 | 8 | 3.13 ps/ps | 1.5 |
| 0.33 | 2.5074 | 63.6 | Q, from operating point | 69.6 | Q, from operating point | 6.0 | 7 | 9 | 4.48 ps/ps | 1.2 |
| 0.51636 | 0.0186 | 247.9 | Q, from operating point | 286.7 | Q, from operating point | 38.8 | 9 | 9 | 0.597 ps/ps | 2.7 |
| 0.51636 | 0.11 | 222.5 | Q, from operating point | 252.3 | Q, from operating point | 29.8 | 7 | 9 | 0.841 ps/ps | 2.4 |
| 0.51636 | 0.33 | 194.9 | Q, from operating point | 218.0 | Q, from operating point | 23.1 | 6 | 10 | 1.25 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 180.9 | Q, from operating point | 200.8 | Q, from operating point | 19.8 | 7 | 9 | 1.48 ps/ps | 2.1 |
| 0.51636 | 0.8 | 164.2 | Q, from operating point | 180.6 | Q, from operating point | 16.4 | 6 | 10 | 1.64 ps/ps | 2.2 |
| 0.51636 | 1.263 | 143.8 | Q, from operating point | 156.4 | Q, from operating point | 12.5 | 6 | 10 | 1.93 ps/ps | 2.2 |
| 0.51636 | 1.85 | 123.7 | Q, from operating point | 132.7 | Q, from operating point | 9.0 | 7 | 9 | 2.73 ps/ps | 1.8 |
| 0.51636 | 2.5074 | 105.3 | Q, from operating point | 111.8 | Q, from operating point | 6.5 | 6 | 9 | 3.95 ps/ps | 1.4 |
| 1.263 | 0.0186 | 379.6 | Q, from operating point | 432.0 | Q, from operating point | 52.4 | 9 | 10 | 0.483 ps/ps | 3.3 |
| 1.263 | 0.11 | 351.6 | Q, from operating point | 395.0 | Q, from operating point | 43.4 | 7 | 9 | 0.632 ps/ps | 3.2 |
| 1.263 | 0.33 | 321.4 | Q, from operating point | 354.5 | Q, from operating point | 33.1 | 6 | 9 | 0.938 ps/ps | 2.9 |
| 1.263 | 0.51636 | 305.0 | Q, from capture | 333.9 | Q, from operating point | 28.9 | 6 | 10 | 1.13 ps/ps | 2.8 |
| 1.263 | 0.8 | 287.4 | Q, from capture | 311.4 | Q, from operating point | 24.0 | 6 | 10 | 1.27 ps/ps | 2.8 |
| 1.263 | 1.263 | 265.9 | Q, from operating point | 284.2 | Q, from operating point | 18.3 | 8 | 10 | 1.42 ps/ps | 3.0 |
| 1.263 | 1.85 | 244.7 | Q, from capture | 258.3 | Q, from operating point | 13.6 | 5 | 10 | 1.72 ps/ps | 2.8 |
| 1.263 | 2.5074 | 226.3 | Q, from operating point | 235.7 | Q, from operating point | 9.5 | 8 | 8 | 2.5 ps/ps | 2.1 |
| 2.5074 | 0.0186 | 534.9 | Q, from operating point | 607.4 | Q, from operating point | 72.5 | 8 | 11 | 0.357 ps/ps | 4.5 |
| 2.5074 | 0.11 | 506.8 | Q, from operating point | 569.5 | Q, from capture | 62.7 | 5 | 10 | 0.464 ps/ps | 4.4 |
| 2.5074 | 0.33 | 476.7 | Q, from operating point | 524.1 | Q, from operating point | 47.4 | 6 | 9 | 0.684 ps/ps | 4.0 |
| 2.5074 | 0.51636 | 460.6 | Q, from capture | 501.0 | Q, from operating point | 40.4 | 5 | 10 | 0.826 ps/ps | 3.8 |
| 2.5074 | 0.8 | 441.4 | Q, from operating point | 475.8 | Q, from operating point | 34.4 | 6 | 9 | 0.983 ps/ps | 3.7 |
| 2.5074 | 1.263 | 419.0 | Q, from operating point | 446.5 | Q, from operating point | 27.6 | 5 | 10 | 1.09 ps/ps | 3.9 |
| 2.5074 | 1.85 | 397.7 | Q, from operating point | 419.0 | Q, from operating point | 21.2 | 5 | 9 | 1.2 ps/ps | 4.0 |
| 2.5074 | 2.5074 | 379.3 | Q, from operating point | 394.9 | Q, from operating point | 15.6 | 5 | 9 | 1.47 ps/ps | 3.6 |

0 of 40 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -96.8 | Q, from capture | -96.8 | Q, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.11 | -74.5 | Q, from capture | -74.5 | Q, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | -44.9 | Q, from capture | -44.9 | Q, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -38.6 | Q, from capture | -38.6 | Q, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -3.4 | Q, from capture | -3.4 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 34.5 | Q, from capture | 34.5 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.0186 | -170.0 | Q, from capture | -170.0 | Q, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.11 | -146.5 | Q, from capture | -146.5 | Q, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.42 | -114.9 | Q, from capture | -114.9 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.51636 | -108.7 | Q, from capture | -108.7 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 1.263 | -72.9 | Q, from capture | -72.9 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 2.5074 | -34.5 | Q, from capture | -34.5 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -244.3 | Q, from capture | -244.3 | Q, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.11 | -219.1 | Q, from capture | -219.1 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | -184.3 | Q, from capture | -184.3 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -177.7 | Q, from capture | -177.7 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | -140.9 | Q, from capture | -140.9 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -102.5 | Q, from capture | -102.5 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -300.3 | Q, from capture | -300.3 | Q, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.11 | -273.9 | Q, from capture | -273.9 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | -237.7 | Q, from capture | -237.7 | Q, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -230.6 | Q, from capture | -230.6 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | -192.5 | Q, from capture | -192.5 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | -154.1 | Q, from capture | -154.1 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -375.9 | Q, from capture | -375.9 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.11 | -349.2 | Q, from capture | -349.2 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -311.0 | Q, from capture | -311.0 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -302.7 | Q, from capture | -302.7 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -264.2 | Q, from capture | -264.2 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -224.5 | Q, from capture | -224.5 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -454.3 | Q, from capture | -454.3 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.11 | -427.8 | Q, from capture | -427.8 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -388.5 | Q, from capture | -388.5 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -381.4 | Q, from capture | -381.4 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -341.0 | Q, from capture | -341.0 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | -300.3 | Q, from capture | -300.3 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -530.2 | Q, from capture | -530.2 | Q, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.11 | -502.6 | Q, from capture | -502.6 | Q, from capture | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -465.5 | Q, from capture | -465.5 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -457.3 | Q, from capture | -457.3 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -416.9 | Q, from capture | -416.9 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -377.2 | Q, from capture | -377.2 | Q, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |

0 of 42 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 92.1 | Q | 124.1 | Q | 32.0 | 15 | 9 | 0.673 ps/ps | 2.4 |
| 0.0186 | 0.07 | 76.1 | Q | 102.1 | Q | 25.9 | 9 | 4 | 0.84 ps/ps | 2.2 |
| 0.0186 | 0.16 | 61.8 | Q | 82.3 | Q | 20.5 | 9 | 6 | 1.19 ps/ps | 1.9 |
| 0.0186 | 0.42 | 38.1 | Q | 54.7 | Q | 16.6 | 7 | 9 | 1.73 ps/ps | 1.7, solved 1.6 |
| 0.0186 | 0.51636 | 31.7 | Q | 47.5 | Q | 15.8 | 7 | 10 | 1.76 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 0.8 | 16.0 | Q | 29.5 | Q | 13.5 | 7 | 11 | 2 ps/ps | 1.8, solved 1.8 |
| 0.0186 | 1.263 | -3.9 | Q | 6.2 | Q | 10.1 | 6 | 14 | 2.27 ps/ps | 1.9, solved 1.6 |
| 0.0186 | 1.85 | -23.9 | Q | -16.5 | Q | 7.4 | 5 | 14 | 3.4 ps/ps | 1.4, solved 1.3 |
| 0.0186 | 2.5074 | -42.1 | Q | -36.6 | Q | 5.4 | 5 | 13 | 4.84 ps/ps | 1.1, solved 0.9 |
| 0.23 | 0.0186 | 171.1 | Q | 203.0 | Q | 32.0 | 10 | 4 | 0.665 ps/ps | 2.4 |
| 0.23 | 0.07 | 154.5 | Q | 181.4 | Q | 26.9 | 8 | 5 | 0.839 ps/ps | 2.2 |
| 0.23 | 0.16 | 138.4 | Q | 160.5 | Q | 22.1 | 5 | 4 | 1.16 ps/ps | 1.9 |
| 0.23 | 0.42 | 112.1 | Q | 130.1 | Q | 18.0 | 7 | 5 | 1.63 ps/ps | 1.8 |
| 0.23 | 0.51636 | 105.3 | Q | 122.3 | Q | 17.0 | 5 | 5 | 1.57 ps/ps | 2.0 |
| 0.23 | 0.8 | 88.8 | Q | 103.3 | Q | 14.5 | 5 | 5 | 1.87 ps/ps | 1.9 |
| 0.23 | 1.263 | 68.2 | Q | 79.2 | Q | 11.0 | 5 | 5 | 2.19 ps/ps | 1.9 |
| 0.23 | 1.85 | 47.7 | Q | 55.6 | Q | 7.9 | 5 | 10 | 2.99 ps/ps | 1.6, solved 1.4 |
| 0.23 | 2.5074 | 29.0 | Q | 34.8 | Q | 5.8 | 5 | 10 | 4.48 ps/ps | 1.2, solved 1.1 |
| 0.42 | 0.0186 | 224.7 | Q | 261.6 | Q | 36.9 | 8 | 5 | 0.616 ps/ps | 2.6 |
| 0.42 | 0.07 | 207.5 | Q | 238.9 | Q | 31.4 | 3 | 5 | 0.75 ps/ps | 2.5 |
| 0.42 | 0.16 | 189.2 | Q | 215.8 | Q | 26.6 | 5 | 4 | 0.971 ps/ps | 2.3 |
| 0.42 | 0.42 | 160.3 | Q | 182.1 | Q | 21.8 | 5 | 5 | 1.29 ps/ps | 2.3 |
| 0.42 | 0.51636 | 153.1 | Q | 173.4 | Q | 20.4 | 5 | 5 | 1.43 ps/ps | 2.2 |
| 0.42 | 0.8 | 135.7 | Q | 152.8 | Q | 17.1 | 4 | 5 | 1.61 ps/ps | 2.2 |
| 0.42 | 1.263 | 114.7 | Q | 127.3 | Q | 12.6 | 4 | 5 | 1.87 ps/ps | 2.2 |
| 0.42 | 1.85 | 93.8 | Q | 102.8 | Q | 9.0 | 4 | 5 | 2.67 ps/ps | 1.8 |
| 0.42 | 2.5074 | 74.9 | Q | 81.4 | Q | 6.6 | 4 | 5 | 3.96 ps/ps | 1.4 |
| 0.51636 | 0.0186 | 247.1 | Q | 286.2 | Q | 39.1 | 7 | 5 | 0.588 ps/ps | 2.7 |
| 0.51636 | 0.07 | 229.4 | Q | 263.5 | Q | 34.1 | 3 | 4 | 0.695 ps/ps | 2.7 |
| 0.51636 | 0.16 | 210.5 | Q | 239.4 | Q | 28.9 | 3 | 5 | 0.897 ps/ps | 2.5 |
| 0.51636 | 0.42 | 180.5 | Q | 203.9 | Q | 23.4 | 4 | 5 | 1.25 ps/ps | 2.3 |
| 0.51636 | 0.51636 | 173.2 | Q | 194.8 | Q | 21.6 | 3 | 5 | 1.34 ps/ps | 2.3 |
| 0.51636 | 0.8 | 155.1 | Q | 173.2 | Q | 18.1 | 3 | 5 | 1.49 ps/ps | 2.4 |
| 0.51636 | 1.263 | 133.5 | Q | 147.0 | Q | 13.6 | 3 | 4 | 1.66 ps/ps | 2.5 |
| 0.51636 | 1.85 | 112.6 | Q | 122.2 | Q | 9.6 | 4 | 5 | 2.47 ps/ps | 1.9 |
| 0.51636 | 2.5074 | 93.7 | Q | 100.6 | Q | 6.9 | 4 | 5 | 3.66 ps/ps | 1.5 |
| 0.8 | 0.0186 | 301.2 | Q | 347.2 | Q | 46.0 | 6 | 5 | 0.515 ps/ps | 3.1 |
| 0.8 | 0.07 | 282.8 | Q | 323.3 | Q | 40.6 | 3 | 5 | 0.614 ps/ps | 3.0 |
| 0.8 | 0.16 | 262.5 | Q | 297.4 | Q | 34.9 | 5 | 5 | 0.756 ps/ps | 2.9 |
| 0.8 | 0.42 | 230.2 | Q | 258.3 | Q | 28.0 | 5 | 5 | 1.03 ps/ps | 2.8 |
| 0.8 | 0.51636 | 222.3 | Q | 248.1 | Q | 25.8 | 3 | 5 | 1.12 ps/ps | 2.8 |
| 0.8 | 0.8 | 203.4 | Q | 224.8 | Q | 21.3 | 3 | 5 | 1.27 ps/ps | 2.8 |
| 0.8 | 1.263 | 181.1 | Q | 196.5 | Q | 15.4 | 3 | 5 | 1.51 ps/ps | 2.8 |
| 0.8 | 1.85 | 158.8 | Q | 170.0 | Q | 11.2 | 5 | 5 | 2.16 ps/ps | 2.2 |
| 0.8 | 2.5074 | 139.9 | Q | 147.5 | Q | 7.6 | 3 | 5 | 3.12 ps/ps | 1.7 |
| 1.263 | 0.0186 | 368.1 | Q | 424.7 | Q | 56.6 | 6 | 5 | 0.42 ps/ps | 3.8 |
| 1.263 | 0.07 | 348.8 | Q | 399.9 | Q | 51.2 | 3 | 4 | 0.491 ps/ps | 3.8 |
| 1.263 | 0.16 | 326.9 | Q | 371.7 | Q | 44.8 | 5 | 5 | 0.608 ps/ps | 3.6 |
| 1.263 | 0.42 | 293.4 | Q | 328.0 | Q | 34.6 | 3 | 5 | 0.838 ps/ps | 3.5 |
| 1.263 | 0.51636 | 284.5 | Q | 316.4 | Q | 31.9 | 3 | 5 | 0.91 ps/ps | 3.4 |
| 1.263 | 0.8 | 264.8 | Q | 290.8 | Q | 25.9 | 3 | 5 | 1.04 ps/ps | 3.5 |
| 1.263 | 1.263 | 240.3 | Q | 259.9 | Q | 19.6 | 5 | 5 | 1.21 ps/ps | 3.5 |
| 1.263 | 1.85 | 218.1 | Q | 231.4 | Q | 13.3 | 3 | 4 | 1.68 ps/ps | 2.9 |
| 1.263 | 2.5074 | 197.7 | Q | 207.1 | Q | 9.4 | 5 | 5 | 2.55 ps/ps | 2.1 |
| 2.5074 | 0.0186 | 485.3 | Q | 571.1 | Q | 85.8 | 8 | 6 | 0.269 ps/ps | 6.0 |
| 2.5074 | 0.07 | 466.0 | Q | 543.7 | Q | 77.7 | 3 | 5 | 0.321 ps/ps | 5.8 |
| 2.5074 | 0.16 | 443.0 | Q | 511.7 | Q | 68.7 | 3 | 5 | 0.405 ps/ps | 5.5 |
| 2.5074 | 0.42 | 408.3 | Q | 460.3 | Q | 52.0 | 3 | 5 | 0.576 ps/ps | 5.1 |
| 2.5074 | 0.51636 | 399.5 | Q | 447.3 | Q | 47.8 | 3 | 5 | 0.621 ps/ps | 5.0 |
| 2.5074 | 0.8 | 379.8 | Q | 417.3 | Q | 37.5 | 2 | 5 | 0.727 ps/ps | 4.9 |
| 2.5074 | 1.263 | 353.5 | Q | 382.3 | Q | 28.8 | 5 | 5 | 0.848 ps/ps | 5.0 |
| 2.5074 | 1.85 | 331.3 | Q | 350.0 | Q | 18.7 | 2 | 4 | 1.08 ps/ps | 4.4 |
| 2.5074 | 2.5074 | 309.3 | Q | 323.6 | Q | 14.3 | 5 | 5 | 1.62 ps/ps | 3.3 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.1 | Q | 118.2 | Q | 23.1 | 15 | 10 | 1.4 ps/ps | 1.1 |
| 0.0186 | 0.11 | 56.3 | Q | 77.9 | Q | 21.6 | 12 | 6 | 1.69 ps/ps | 1.2 |
| 0.0186 | 0.23 | 23.4 | Q | 43.6 | Q | 20.2 | 10 | 12 | 1.8 ps/ps | 1.3, solved 1.3 |
| 0.0186 | 0.33 | 2.9 | Q | 22.4 | Q | 19.5 | 8 | 12 | 1.86 ps/ps | 1.4, solved 1.4 |
| 0.0186 | 0.51636 | -26.8 | Q | -8.2 | Q | 18.5 | 7 | 12 | 1.93 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 0.8 | -61.7 | Q | -43.6 | Q | 18.1 | 6 | 11 | 2 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 1.263 | -105.1 | Q | -87.4 | Q | 17.6 | 5 | 5 | 2.03 ps/ps | 2.0 |
| 0.0186 | 1.85 | -147.6 | Q | -130.2 | Q | 17.4 | 4 | 5 | 2.13 ps/ps | 2.1 |
| 0.0186 | 2.5074 | -185.1 | Q | -168.1 | Q | 17.0 | 4 | 5 | 2.19 ps/ps | 2.3 |
| 0.23 | 0.0186 | 182.1 | Q | 205.5 | Q | 23.4 | 10 | 4 | 1.38 ps/ps | 1.1 |
| 0.23 | 0.11 | 144.9 | Q | 165.9 | Q | 21.0 | 8 | 5 | 1.7 ps/ps | 1.2 |
| 0.23 | 0.23 | 111.6 | Q | 131.6 | Q | 20.0 | 5 | 4 | 1.88 ps/ps | 1.3 |
| 0.23 | 0.33 | 90.9 | Q | 110.2 | Q | 19.3 | 5 | 4 | 1.87 ps/ps | 1.4 |
| 0.23 | 0.51636 | 59.9 | Q | 78.9 | Q | 18.9 | 6 | 5 | 2.09 ps/ps | 1.4 |
| 0.23 | 0.8 | 23.7 | Q | 42.1 | Q | 18.4 | 6 | 11 | 2.06 ps/ps | 1.7, solved 1.6 |
| 0.23 | 1.263 | -20.8 | Q | -2.7 | Q | 18.1 | 6 | 10 | 2.24 ps/ps | 1.8, solved 1.8 |
| 0.23 | 1.85 | -63.9 | Q | -46.2 | Q | 17.8 | 5 | 11 | 2.1 ps/ps | 2.1, solved 2.0 |
| 0.23 | 2.5074 | -102.6 | Q | -85.0 | Q | 17.6 | 5 | 9 | 2.18 ps/ps | 2.3, solved 2.2 |
| 0.33 | 0.0186 | 218.1 | Q | 241.1 | Q | 23.0 | 8 | 5 | 1.37 ps/ps | 1.1 |
| 0.33 | 0.11 | 180.9 | Q | 201.6 | Q | 20.6 | 4 | 4 | 1.74 ps/ps | 1.1 |
| 0.33 | 0.23 | 148.1 | Q | 167.4 | Q | 19.4 | 3 | 5 | 1.96 ps/ps | 1.2 |
| 0.33 | 0.33 | 126.9 | Q | 146.4 | Q | 19.5 | 3 | 5 | 1.94 ps/ps | 1.4 |
| 0.33 | 0.51636 | 96.0 | Q | 114.8 | Q | 18.9 | 3 | 5 | 2.05 ps/ps | 1.5 |
| 0.33 | 0.8 | 59.0 | Q | 78.0 | Q | 18.9 | 4 | 5 | 2.02 ps/ps | 1.7 |
| 0.33 | 1.263 | 14.0 | Q | 32.5 | Q | 18.5 | 5 | 10 | 1.71 ps/ps | 2.3, solved 1.8 |
| 0.33 | 1.85 | -29.8 | Q | -11.3 | Q | 18.5 | 5 | 11 | 2.03 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.33 | 2.5074 | -69.1 | Q | -50.6 | Q | 18.5 | 4 | 9 | 2.11 ps/ps | 2.3, solved 2.1 |
| 0.42 | 0.0186 | 246.1 | Q | 269.1 | Q | 23.0 | 7 | 4 | 1.33 ps/ps | 1.2 |
| 0.42 | 0.11 | 209.8 | Q | 230.4 | Q | 20.6 | 3 | 4 | 1.65 ps/ps | 1.2 |
| 0.42 | 0.23 | 176.9 | Q | 196.2 | Q | 19.4 | 2 | 4 | 1.89 ps/ps | 1.3 |
| 0.42 | 0.33 | 155.3 | Q | 175.3 | Q | 20.0 | 3 | 4 | 2.02 ps/ps | 1.3 |
| 0.42 | 0.51636 | 124.3 | Q | 143.5 | Q | 19.1 | 3 | 5 | 2.03 ps/ps | 1.5 |
| 0.42 | 0.8 | 87.4 | Q | 106.6 | Q | 19.1 | 3 | 4 | 2.01 ps/ps | 1.7 |
| 0.42 | 1.263 | 41.7 | Q | 61.2 | Q | 19.5 | 5 | 10 | 1.99 ps/ps | 2.0, solved 2.0 |
| 0.42 | 1.85 | -2.4 | Q | 17.0 | Q | 19.4 | 5 | 11 | 1.95 ps/ps | 2.3, solved 2.1, ill-conditioned |
| 0.42 | 2.5074 | -42.2 | Q | -22.6 | Q | 19.6 | 5 | 11 | 2.14 ps/ps | 2.3, solved 2.3, ill-conditioned |
| 0.51636 | 0.0186 | 272.9 | Q | 296.6 | Q | 23.7 | 6 | 4 | 1.23 ps/ps | 1.3 |
| 0.51636 | 0.11 | 236.6 | Q | 257.5 | Q | 20.9 | 3 | 5 | 1.7 ps/ps | 1.2 |
| 0.51636 | 0.23 | 203.7 | Q | 224.1 | Q | 20.4 | 2 | 4 | 1.91 ps/ps | 1.2 |
| 0.51636 | 0.33 | 183.0 | Q | 203.0 | Q | 20.0 | 2 | 5 | 1.96 ps/ps | 1.3 |
| 0.51636 | 0.51636 | 151.2 | Q | 171.5 | Q | 20.3 | 5 | 5 | 1.97 ps/ps | 1.5 |
| 0.51636 | 0.8 | 114.7 | Q | 134.5 | Q | 19.8 | 3 | 5 | 1.91 ps/ps | 1.8 |
| 0.51636 | 1.263 | 68.5 | Q | 88.6 | Q | 20.1 | 4 | 5 | 1.97 ps/ps | 2.0 |
| 0.51636 | 1.85 | 24.0 | Q | 44.4 | Q | 20.4 | 5 | 11 | 1.96 ps/ps | 2.3, solved 2.2 |
| 0.51636 | 2.5074 | -16.1 | Q | 4.5 | Q | 20.6 | 5 | 10 | 2.26 ps/ps | 2.2, solved 2.3, ill-conditioned |
| 0.8 | 0.0186 | 339.7 | Q | 363.4 | Q | 23.7 | 2 | 4 | 1.07 ps/ps | 1.5 |
| 0.8 | 0.11 | 303.4 | Q | 325.4 | Q | 22.1 | 3 | 4 | 1.53 ps/ps | 1.3 |
| 0.8 | 0.23 | 271.8 | Q | 292.2 | Q | 20.4 | 2 | 5 | 1.85 ps/ps | 1.3 |
| 0.8 | 0.33 | 250.5 | Q | 271.3 | Q | 20.8 | 3 | 4 | 1.93 ps/ps | 1.4 |
| 0.8 | 0.51636 | 219.8 | Q | 240.3 | Q | 20.5 | 2 | 5 | 2 ps/ps | 1.5 |
| 0.8 | 0.8 | 182.4 | Q | 203.6 | Q | 21.1 | 5 | 5 | 1.94 ps/ps | 1.8 |
| 0.8 | 1.263 | 136.2 | Q | 157.6 | Q | 21.4 | 3 | 4 | 1.95 ps/ps | 2.0 |
| 0.8 | 1.85 | 91.3 | Q | 113.2 | Q | 21.9 | 3 | 4 | 1.89 ps/ps | 2.4 |
| 0.8 | 2.5074 | 50.3 | Q | 73.0 | Q | 22.7 | 6 | 10 | 2.02 ps/ps | 2.4, solved 2.5 |
| 1.263 | 0.0186 | 421.5 | Q | 450.0 | Q | 28.5 | 5 | 4 | 0.795 ps/ps | 2.0 |
| 1.263 | 0.11 | 387.1 | Q | 411.8 | Q | 24.7 | 2 | 5 | 1.23 ps/ps | 1.6 |
| 1.263 | 0.23 | 357.3 | Q | 378.7 | Q | 21.4 | 2 | 5 | 1.69 ps/ps | 1.4 |
| 1.263 | 0.33 | 336.0 | Q | 357.8 | Q | 21.8 | 2 | 4 | 1.86 ps/ps | 1.4 |
| 1.263 | 0.51636 | 306.9 | Q | 327.8 | Q | 20.9 | 2 | 5 | 1.95 ps/ps | 1.5 |
| 1.263 | 0.8 | 269.5 | Q | 292.1 | Q | 22.6 | 2 | 4 | 1.91 ps/ps | 1.8 |
| 1.263 | 1.263 | 224.4 | Q | 246.9 | Q | 22.4 | 2 | 5 | 1.88 ps/ps | 2.1 |
| 1.263 | 1.85 | 178.5 | Q | 202.7 | Q | 24.1 | 5 | 5 | 1.85 ps/ps | 2.4 |
| 1.263 | 2.5074 | 137.6 | Q | 162.2 | Q | 24.6 | 3 | 5 | 1.85 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 579.6 | Q | 621.6 | Q | 42.0 | 5 | 6 | 0.434 ps/ps | 3.6 |
| 2.5074 | 0.11 | 547.9 | Q | 578.4 | Q | 30.6 | 2 | 5 | 0.741 ps/ps | 2.7 |
| 2.5074 | 0.23 | 520.7 | Q | 544.8 | Q | 24.1 | 2 | 4 | 1.19 ps/ps | 2.0 |
| 2.5074 | 0.33 | 501.9 | Q | 525.0 | Q | 23.0 | 2 | 5 | 1.47 ps/ps | 1.8 |
| 2.5074 | 0.51636 | 472.7 | Q | 496.3 | Q | 23.5 | 2 | 4 | 1.75 ps/ps | 1.7 |
| 2.5074 | 0.8 | 439.7 | Q | 462.6 | Q | 22.9 | 4 | 5 | 1.82 ps/ps | 1.9 |
| 2.5074 | 1.263 | 394.6 | Q | 419.6 | Q | 25.0 | 3 | 5 | 1.8 ps/ps | 2.2 |
| 2.5074 | 1.85 | 350.5 | Q | 376.6 | Q | 26.1 | 2 | 5 | 1.79 ps/ps | 2.5 |
| 2.5074 | 2.5074 | 311.1 | Q | 337.7 | Q | 26.5 | 2 | 4 | 1.74 ps/ps | 2.8 |

4 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -72.0 | Q | -46.1 | Q | 25.9 | 15 | 17 | 0.774 ps/ps | 2.0, solved 2.0 |
| 0.0186 | 0.07 | -58.8 | Q | -35.3 | Q | 23.5 | 9 | 12 | 0.77 ps/ps | 2.3, solved 2.0, ill-conditioned |
| 0.0186 | 0.23 | -38.6 | Q | -20.2 | Q | 18.4 | 10 | 14 | 1.26 ps/ps | 1.9, solved 1.7 |
| 0.0186 | 0.51636 | -17.5 | Q | -2.9 | Q | 14.7 | 7 | 12 | 1.82 ps/ps | 1.6, solved 1.6 |
| 0.0186 | 0.8 | -2.6 | Q | 10.3 | Q | 12.8 | 7 | 12 | 2.2 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 1.263 | 16.7 | Q | 27.8 | Q | 11.2 | 6 | 12 | 2.63 ps/ps | 1.5, solved 1.5 |
| 0.0186 | 1.85 | 35.8 | Q | 46.0 | Q | 10.2 | 6 | 10 | 2.94 ps/ps | 1.5, solved 1.5 |
| 0.0186 | 2.5074 | 53.4 | Q | 62.9 | Q | 9.5 | 5 | 5 | 3.35 ps/ps | 1.5 |
| 0.11 | 0.0186 | -107.1 | Q | -80.5 | Q | 26.7 | 9 | 11 | 0.599 ps/ps | 2.6, solved 2.3 |
| 0.11 | 0.07 | -93.7 | Q | -69.4 | Q | 24.3 | 9 | 10 | 0.643 ps/ps | 2.8, solved 2.1 |
| 0.11 | 0.23 | -72.6 | Q | -53.6 | Q | 19.0 | 5 | 11 | 1.26 ps/ps | 1.9, solved 1.9 |
| 0.11 | 0.51636 | -51.1 | Q | -36.2 | Q | 15.0 | 5 | 11 | 1.85 ps/ps | 1.6, solved 1.6 |
| 0.11 | 0.8 | -35.9 | Q | -22.9 | Q | 13.1 | 5 | 11 | 2.12 ps/ps | 1.6, solved 1.5 |
| 0.11 | 1.263 | -16.6 | Q | -5.1 | Q | 11.4 | 4 | 10 | 2.57 ps/ps | 1.5, solved 1.5 |
| 0.11 | 1.85 | 2.9 | Q | 13.3 | Q | 10.3 | 4 | 10 | 2.89 ps/ps | 1.5, solved 1.4 |
| 0.11 | 2.5074 | 20.8 | Q | 30.4 | Q | 9.6 | 4 | 10 | 3.33 ps/ps | 1.5, solved 1.4 |
| 0.16 | 0.0186 | -125.7 | Q | -97.0 | Q | 28.8 | 8 | 12 | 0.513 ps/ps | 3.0, solved 2.6 |
| 0.16 | 0.07 | -112.3 | Q | -86.2 | Q | 26.1 | 3 | 11 | 0.598 ps/ps | 3.0, solved 2.6 |
| 0.16 | 0.23 | -90.4 | Q | -70.6 | Q | 19.8 | 5 | 11 | 1.04 ps/ps | 2.3, solved 2.1 |
| 0.16 | 0.51636 | -68.5 | Q | -53.1 | Q | 15.4 | 4 | 11 | 1.55 ps/ps | 1.9, solved 1.8 |
| 0.16 | 0.8 | -53.0 | Q | -39.7 | Q | 13.3 | 4 | 11 | 2.01 ps/ps | 1.7, solved 1.6 |
| 0.16 | 1.263 | -33.5 | Q | -21.9 | Q | 11.6 | 4 | 11 | 2.22 ps/ps | 1.8, solved 1.5 |
| 0.16 | 1.85 | -13.9 | Q | -3.4 | Q | 10.5 | 4 | 11 | 2.83 ps/ps | 1.6, solved 1.5 |
| 0.16 | 2.5074 | 4.1 | Q | 13.8 | Q | 9.7 | 4 | 9 | 3.23 ps/ps | 1.5, solved 1.4 |
| 0.23 | 0.0186 | -149.4 | Q | -115.2 | Q | 34.1 | 7 | 11 | 0.391 ps/ps | 4.0, solved 3.5 |
| 0.23 | 0.07 | -135.2 | Q | -105.5 | Q | 29.7 | 3 | 12 | 0.555 ps/ps | 3.3, solved 3.0 |
| 0.23 | 0.23 | -112.6 | Q | -91.1 | Q | 21.5 | 4 | 12 | 0.991 ps/ps | 2.4, solved 2.2 |
| 0.23 | 0.51636 | -90.2 | Q | -73.7 | Q | 16.4 | 4 | 11 | 1.61 ps/ps | 1.9, solved 2.0 |
| 0.23 | 0.8 | -74.3 | Q | -60.4 | Q | 14.0 | 4 | 10 | 1.91 ps/ps | 1.8, solved 1.7 |
| 0.23 | 1.263 | -54.6 | Q | -42.6 | Q | 12.0 | 4 | 11 | 2.33 ps/ps | 1.7, solved 1.7 |
| 0.23 | 1.85 | -35.0 | Q | -24.2 | Q | 10.8 | 4 | 11 | 2.88 ps/ps | 1.6, solved 1.5 |
| 0.23 | 2.5074 | -16.8 | Q | -6.9 | Q | 10.0 | 4 | 10 | 2.92 ps/ps | 1.7, solved 1.4 |
| 0.33 | 0.0186 | -177.5 | Q | -135.8 | Q | 41.7 | 6 | 12 | 0.288 ps/ps | 5.4, solved 4.5 |
| 0.33 | 0.07 | -162.6 | Q | -127.8 | Q | 34.8 | 3 | 12 | 0.42 ps/ps | 4.3, solved 3.6 |
| 0.33 | 0.23 | -138.6 | Q | -115.0 | Q | 23.7 | 3 | 6 | 0.897 ps/ps | 2.7 |
| 0.33 | 0.51636 | -115.8 | Q | -97.9 | Q | 18.0 | 4 | 5 | 1.44 ps/ps | 2.1 |
| 0.33 | 0.8 | -100.0 | Q | -84.7 | Q | 15.2 | 3 | 5 | 1.84 ps/ps | 1.9 |
| 0.33 | 1.263 | -80.0 | Q | -67.2 | Q | 12.8 | 4 | 10 | 2.2 ps/ps | 1.8, solved 1.8 |
| 0.33 | 1.85 | -60.4 | Q | -48.9 | Q | 11.5 | 3 | 10 | 2.71 ps/ps | 1.7, solved 1.6 |
| 0.33 | 2.5074 | -42.3 | Q | -31.7 | Q | 10.5 | 4 | 10 | 2.94 ps/ps | 1.7, solved 1.5 |
| 0.51636 | 0.0186 | -218.4 | Q | -164.3 | Q | 54.1 | 4 | 13 | 0.222 ps/ps | 7.0, solved 6.0 |
| 0.51636 | 0.07 | -203.4 | Q | -158.8 | Q | 44.7 | 2 | 12 | 0.284 ps/ps | 6.4, solved 5.2 |
| 0.51636 | 0.23 | -178.8 | Q | -150.1 | Q | 28.7 | 3 | 5 | 0.725 ps/ps | 3.3 |
| 0.51636 | 0.51636 | -154.1 | Q | -133.8 | Q | 20.3 | 5 | 5 | 1.23 ps/ps | 2.4 |
| 0.51636 | 0.8 | -137.8 | Q | -120.8 | Q | 17.0 | 3 | 5 | 1.56 ps/ps | 2.2 |
| 0.51636 | 1.263 | -117.4 | Q | -103.3 | Q | 14.2 | 3 | 5 | 1.95 ps/ps | 2.0 |
| 0.51636 | 1.85 | -97.8 | Q | -85.2 | Q | 12.7 | 3 | 5 | 2.3 ps/ps | 1.9 |
| 0.51636 | 2.5074 | -79.7 | Q | -68.2 | Q | 11.5 | 3 | 10 | 2.68 ps/ps | 1.8, solved 1.8 |
| 0.8 | 0.0186 | -266.2 | Q | -195.0 | Q | 71.2 | 4 | 13 | 0.177 ps/ps | 8.8, solved 7.8 |
| 0.8 | 0.07 | -251.3 | Q | -191.1 | Q | 60.2 | 3 | 11 | 0.199 ps/ps | 9.1, solved 8.0 |
| 0.8 | 0.23 | -225.3 | Q | -191.3 | Q | 33.9 | 3 | 8 | 0.57 ps/ps | 4.2 |
| 0.8 | 0.51636 | -199.9 | Q | -176.4 | Q | 23.5 | 3 | 5 | 1.03 ps/ps | 2.9 |
| 0.8 | 0.8 | -183.2 | Q | -163.6 | Q | 19.5 | 3 | 5 | 1.36 ps/ps | 2.5 |
| 0.8 | 1.263 | -162.4 | Q | -146.2 | Q | 16.2 | 3 | 5 | 1.69 ps/ps | 2.3 |
| 0.8 | 1.85 | -142.3 | Q | -128.1 | Q | 14.2 | 3 | 5 | 2.13 ps/ps | 2.1 |
| 0.8 | 2.5074 | -123.9 | Q | -111.1 | Q | 12.8 | 3 | 5 | 2.38 ps/ps | 2.1 |
| 1.263 | 0.0186 | -323.7 | Q | -229.9 | Q | 93.8 | 6 | 13 | 0.149 ps/ps | 10.4, solved 9.9 |
| 1.263 | 0.07 | -308.8 | Q | -227.5 | Q | 81.3 | 2 | 11 | 0.154 ps/ps | 11.7, solved 10.5 |
| 1.263 | 0.23 | -283.5 | Q | -239.0 | Q | 44.5 | 3 | 4 | 0.426 ps/ps | 5.6 |
| 1.263 | 0.51636 | -258.1 | Q | -228.9 | Q | 29.2 | 3 | 5 | 0.838 ps/ps | 3.6 |
| 1.263 | 0.8 | -240.8 | Q | -217.0 | Q | 23.8 | 3 | 5 | 1.09 ps/ps | 3.1 |
| 1.263 | 1.263 | -219.4 | Q | -199.9 | Q | 19.5 | 3 | 5 | 1.41 ps/ps | 2.8 |
| 1.263 | 1.85 | -198.4 | Q | -182.0 | Q | 16.3 | 3 | 5 | 1.63 ps/ps | 2.7 |
| 1.263 | 2.5074 | -179.9 | Q | -165.3 | Q | 14.6 | 3 | 5 | 2.08 ps/ps | 2.4 |
| 2.5074 | 0.0186 | -423.2 | Q | -284.8 | Q | 138.3 | 7 | 13 | 0.108 ps/ps | 14.4, solved 13.3 |
| 2.5074 | 0.07 | -408.2 | Q | -284.9 | Q | 123.4 | 2 | 11 | 0.122 ps/ps | 14.8, solved 14.3, ill-conditioned |
| 2.5074 | 0.23 | -384.9 | Q | -313.2 | Q | 71.6 | 4 | 11 | 0.206 ps/ps | 11.6, solved 10.1 |
| 2.5074 | 0.51636 | -361.3 | Q | -321.6 | Q | 39.7 | 4 | 8 | 0.545 ps/ps | 5.5 |
| 2.5074 | 0.8 | -345.7 | Q | -313.6 | Q | 32.1 | 4 | 5 | 0.764 ps/ps | 4.5 |
| 2.5074 | 1.263 | -325.1 | Q | -299.3 | Q | 25.8 | 3 | 5 | 1.04 ps/ps | 3.8 |
| 2.5074 | 1.85 | -304.8 | Q | -282.8 | Q | 22.0 | 3 | 5 | 1.28 ps/ps | 3.5 |
| 2.5074 | 2.5074 | -286.4 | Q | -266.8 | Q | 19.6 | 2 | 5 | 1.57 ps/ps | 3.2 |

2 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.4 | Q | -20.1 | Q | 37.3 | 16 | 12 | 0.934 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 0.11 | -23.8 | Q | 9.0 | Q | 32.8 | 10 | 12 | 1.06 ps/ps | 1.9, solved 1.8 |
| 0.0186 | 0.23 | 5.7 | Q | 35.4 | Q | 29.7 | 10 | 12 | 1.18 ps/ps | 2.1, solved 2.0 |
| 0.0186 | 0.42 | 38.6 | Q | 65.0 | Q | 26.3 | 8 | 12 | 1.28 ps/ps | 2.3, solved 2.2 |
| 0.0186 | 0.51636 | 52.0 | Q | 77.2 | Q | 25.2 | 7 | 10 | 1.37 ps/ps | 2.3, solved 2.3 |
| 0.0186 | 0.8 | 84.9 | Q | 106.7 | Q | 21.7 | 4 | 5 | 1.56 ps/ps | 2.3 |
| 0.0186 | 1.263 | 125.8 | Q | 144.1 | Q | 18.3 | 5 | 5 | 1.74 ps/ps | 2.4 |
| 0.0186 | 1.85 | 166.1 | Q | 181.8 | Q | 15.8 | 5 | 5 | 1.84 ps/ps | 2.6 |
| 0.0186 | 2.5074 | 202.9 | Q | 216.8 | Q | 14.0 | 4 | 5 | 1.9 ps/ps | 2.8 |
| 0.11 | 0.0186 | -96.3 | Q | -58.7 | Q | 37.6 | 11 | 10 | 0.806 ps/ps | 2.0, solved 1.9 |
| 0.11 | 0.11 | -62.9 | Q | -29.0 | Q | 34.0 | 9 | 12 | 0.986 ps/ps | 2.1, solved 1.9 |
| 0.11 | 0.23 | -33.2 | Q | -2.5 | Q | 30.7 | 4 | 11 | 1.09 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.11 | 0.42 | 0.0 | Q | 27.0 | Q | 27.0 | 4 | 11 | 1.28 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.51636 | 13.6 | Q | 39.1 | Q | 25.4 | 4 | 11 | 1.34 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.8 | 46.5 | Q | 68.6 | Q | 22.1 | 4 | 9 | 1.52 ps/ps | 2.4, solved 2.2 |
| 0.11 | 1.263 | 87.6 | Q | 106.3 | Q | 18.6 | 3 | 4 | 1.61 ps/ps | 2.6 |
| 0.11 | 1.85 | 128.5 | Q | 144.4 | Q | 15.9 | 2 | 5 | 1.78 ps/ps | 2.7 |
| 0.11 | 2.5074 | 165.3 | Q | 179.4 | Q | 14.1 | 2 | 4 | 1.85 ps/ps | 2.9 |
| 0.16 | 0.0186 | -117.3 | Q | -77.2 | Q | 40.1 | 8 | 12 | 0.65 ps/ps | 2.5, solved 2.2 |
| 0.16 | 0.11 | -84.0 | Q | -48.3 | Q | 35.7 | 3 | 12 | 0.855 ps/ps | 2.4, solved 2.1 |
| 0.16 | 0.23 | -53.8 | Q | -22.0 | Q | 31.8 | 4 | 12 | 1.01 ps/ps | 2.4, solved 2.2, ill-conditioned |
| 0.16 | 0.42 | -20.2 | Q | 7.6 | Q | 27.8 | 4 | 11 | 1.18 ps/ps | 2.5, solved 2.3, ill-conditioned |
| 0.16 | 0.51636 | -6.5 | Q | 19.6 | Q | 26.2 | 4 | 11 | 1.35 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.16 | 0.8 | 26.6 | Q | 49.4 | Q | 22.8 | 4 | 11 | 1.43 ps/ps | 2.5, solved 2.4 |
| 0.16 | 1.263 | 68.3 | Q | 87.3 | Q | 19.0 | 3 | 10 | 1.6 ps/ps | 2.6, solved 2.5 |
| 0.16 | 1.85 | 109.2 | Q | 125.4 | Q | 16.2 | 3 | 4 | 1.71 ps/ps | 2.8 |
| 0.16 | 2.5074 | 146.7 | Q | 161.1 | Q | 14.4 | 2 | 4 | 1.73 ps/ps | 3.1 |
| 0.23 | 0.0186 | -145.1 | Q | -98.0 | Q | 47.1 | 7 | 11 | 0.51 ps/ps | 3.2, solved 3.0 |
| 0.23 | 0.11 | -111.2 | Q | -71.1 | Q | 40.1 | 3 | 12 | 0.722 ps/ps | 2.8, solved 2.6 |
| 0.23 | 0.23 | -80.7 | Q | -45.7 | Q | 35.0 | 3 | 12 | 0.912 ps/ps | 2.7, solved 2.6, ill-conditioned |
| 0.23 | 0.42 | -46.7 | Q | -16.6 | Q | 30.0 | 4 | 12 | 1.06 ps/ps | 2.8, solved 2.5, ill-conditioned |
| 0.23 | 0.51636 | -32.9 | Q | -4.6 | Q | 28.3 | 4 | 11 | 1.14 ps/ps | 2.7, solved 2.5, ill-conditioned |
| 0.23 | 0.8 | 0.8 | Q | 24.9 | Q | 24.1 | 4 | 12 | 1.3 ps/ps | 2.8, solved 2.5, ill-conditioned |
| 0.23 | 1.263 | 42.7 | Q | 62.9 | Q | 20.2 | 4 | 10 | 1.42 ps/ps | 3.0, solved 2.6 |
| 0.23 | 1.85 | 84.1 | Q | 101.4 | Q | 17.2 | 3 | 10 | 1.64 ps/ps | 2.9, solved 2.8 |
| 0.23 | 2.5074 | 121.7 | Q | 137.4 | Q | 15.7 | 3 | 4 | 1.59 ps/ps | 3.4 |
| 0.33 | 0.0186 | -178.8 | Q | -121.5 | Q | 57.3 | 6 | 12 | 0.379 ps/ps | 4.3, solved 4.0 |
| 0.33 | 0.11 | -144.6 | Q | -97.9 | Q | 46.6 | 3 | 12 | 0.597 ps/ps | 3.4, solved 3.2 |
| 0.33 | 0.23 | -114.1 | Q | -74.0 | Q | 40.1 | 3 | 12 | 0.75 ps/ps | 3.3, solved 3.0 |
| 0.33 | 0.42 | -80.1 | Q | -45.7 | Q | 34.3 | 3 | 12 | 0.93 ps/ps | 3.1, solved 2.9, ill-conditioned |
| 0.33 | 0.51636 | -66.0 | Q | -33.9 | Q | 32.1 | 3 | 11 | 0.985 ps/ps | 3.2, solved 3.0, ill-conditioned |
| 0.33 | 0.8 | -32.2 | Q | -4.7 | Q | 27.4 | 4 | 11 | 1.14 ps/ps | 3.1, solved 3.0, ill-conditioned |
| 0.33 | 1.263 | 10.1 | Q | 32.9 | Q | 22.7 | 4 | 12 | 1.54 ps/ps | 2.7, solved 2.9, ill-conditioned |
| 0.33 | 1.85 | 51.9 | Q | 71.4 | Q | 19.5 | 4 | 10 | 1.38 ps/ps | 3.5, solved 3.2 |
| 0.33 | 2.5074 | 90.0 | Q | 107.4 | Q | 17.4 | 3 | 10 | 1.42 ps/ps | 3.8, solved 3.5 |
| 0.42 | 0.0186 | -205.0 | Q | -138.5 | Q | 66.5 | 5 | 12 | 0.299 ps/ps | 5.4, solved 4.7 |
| 0.42 | 0.11 | -170.8 | Q | -118.2 | Q | 52.6 | 2 | 12 | 0.504 ps/ps | 4.0, solved 3.7 |
| 0.42 | 0.23 | -140.3 | Q | -95.7 | Q | 44.6 | 2 | 12 | 0.708 ps/ps | 3.4, solved 3.4 |
| 0.42 | 0.42 | -106.0 | Q | -68.1 | Q | 37.8 | 3 | 11 | 0.825 ps/ps | 3.5, solved 3.4 |
| 0.42 | 0.51636 | -91.9 | Q | -56.7 | Q | 35.2 | 3 | 11 | 0.892 ps/ps | 3.5, solved 3.3, ill-conditioned |
| 0.42 | 0.8 | -58.1 | Q | -28.0 | Q | 30.1 | 3 | 11 | 1.06 ps/ps | 3.4, solved 3.2, ill-conditioned |
| 0.42 | 1.263 | -15.5 | Q | 9.4 | Q | 24.9 | 4 | 11 | 1.11 ps/ps | 3.8, solved 3.3, ill-conditioned |
| 0.42 | 1.85 | 26.6 | Q | 47.7 | Q | 21.2 | 4 | 11 | 1.26 ps/ps | 3.8, solved 3.5, ill-conditioned |
| 0.42 | 2.5074 | 64.9 | Q | 83.7 | Q | 18.8 | 3 | 11 | 1.29 ps/ps | 4.1, solved 3.9 |
| 0.51636 | 0.0186 | -229.1 | Q | -153.5 | Q | 75.6 | 4 | 12 | 0.258 ps/ps | 6.2, solved 5.6 |
| 0.51636 | 0.11 | -195.4 | Q | -137.0 | Q | 58.4 | 3 | 12 | 0.418 ps/ps | 4.9, solved 4.3 |
| 0.51636 | 0.23 | -164.9 | Q | -115.9 | Q | 49.0 | 2 | 11 | 0.587 ps/ps | 4.2, solved 4.1 |
| 0.51636 | 0.42 | -130.9 | Q | -89.7 | Q | 41.2 | 3 | 11 | 0.75 ps/ps | 3.9, solved 3.8 |
| 0.51636 | 0.51636 | -116.8 | Q | -78.5 | Q | 38.3 | 2 | 11 | 0.807 ps/ps | 3.9, solved 3.6 |
| 0.51636 | 0.8 | -82.7 | Q | -50.5 | Q | 32.3 | 3 | 12 | 1.08 ps/ps | 3.3, solved 3.5, ill-conditioned |
| 0.51636 | 1.263 | -40.1 | Q | -13.4 | Q | 26.8 | 4 | 11 | 1.08 ps/ps | 3.9, solved 3.6, ill-conditioned |
| 0.51636 | 1.85 | 2.1 | Q | 24.8 | Q | 22.8 | 4 | 11 | 1.15 ps/ps | 4.2, solved 3.8, ill-conditioned |
| 0.51636 | 2.5074 | 40.4 | Q | 60.7 | Q | 20.3 | 4 | 11 | 1.21 ps/ps | 4.4, solved 4.1, ill-conditioned |
| 0.8 | 0.0186 | -289.3 | Q | -187.9 | Q | 101.4 | 3 | 13 | 0.192 ps/ps | 8.4, solved 7.8 |
| 0.8 | 0.11 | -256.2 | Q | -180.9 | Q | 75.2 | 3 | 12 | 0.318 ps/ps | 6.4, solved 5.9 |
| 0.8 | 0.23 | -225.7 | Q | -165.5 | Q | 60.2 | 2 | 12 | 0.457 ps/ps | 5.3, solved 5.1 |
| 0.8 | 0.42 | -192.1 | Q | -142.6 | Q | 49.6 | 3 | 12 | 0.595 ps/ps | 4.9, solved 4.6 |
| 0.8 | 0.51636 | -178.1 | Q | -132.1 | Q | 46.0 | 2 | 11 | 0.674 ps/ps | 4.6, solved 4.7 |
| 0.8 | 0.8 | -144.7 | Q | -105.6 | Q | 39.1 | 4 | 11 | 0.771 ps/ps | 4.7, solved 4.5 |
| 0.8 | 1.263 | -101.8 | Q | -70.2 | Q | 31.6 | 3 | 12 | 0.888 ps/ps | 4.7, solved 4.3, ill-conditioned |
| 0.8 | 1.85 | -59.6 | Q | -32.9 | Q | 26.8 | 3 | 12 | 0.973 ps/ps | 4.9, solved 4.5, ill-conditioned |
| 0.8 | 2.5074 | -20.8 | Q | 2.7 | Q | 23.6 | 4 | 11 | 0.995 ps/ps | 5.4, solved 4.8, ill-conditioned |
| 1.263 | 0.0186 | -365.0 | Q | -228.7 | Q | 136.3 | 5 | 13 | 0.144 ps/ps | 11.2, solved 10.1 |
| 1.263 | 0.11 | -332.7 | Q | -232.7 | Q | 100.0 | 3 | 12 | 0.222 ps/ps | 9.2, solved 8.3 |
| 1.263 | 0.23 | -303.7 | Q | -225.9 | Q | 77.9 | 4 | 12 | 0.345 ps/ps | 7.1, solved 6.7 |
| 1.263 | 0.42 | -270.2 | Q | -208.3 | Q | 61.8 | 2 | 11 | 0.477 ps/ps | 6.1, solved 5.6 |
| 1.263 | 0.51636 | -256.8 | Q | -199.5 | Q | 57.2 | 3 | 10 | 0.519 ps/ps | 6.0, solved 5.8 |
| 1.263 | 0.8 | -223.9 | Q | -176.2 | Q | 47.7 | 3 | 10 | 0.634 ps/ps | 5.7, solved 5.6 |
| 1.263 | 1.263 | -181.0 | Q | -143.4 | Q | 37.6 | 2 | 10 | 0.726 ps/ps | 5.8, solved 5.5 |
| 1.263 | 1.85 | -139.6 | Q | -108.0 | Q | 31.5 | 4 | 11 | 0.787 ps/ps | 6.1, solved 5.6, ill-conditioned |
| 1.263 | 2.5074 | -101.0 | Q | -73.7 | Q | 27.3 | 3 | 11 | 0.814 ps/ps | 6.6, solved 5.7, ill-conditioned |
| 1.85 | 0.0186 | -438.5 | Q | -267.3 | Q | 171.2 | 5 | 13 | 0.118 ps/ps | 13.7, solved 12.6 |
| 1.85 | 0.11 | -408.2 | Q | -281.0 | Q | 127.2 | 4 | 12 | 0.162 ps/ps | 12.5, solved 11.0 |
| 1.85 | 0.23 | -379.3 | Q | -283.8 | Q | 95.5 | 2 | 12 | 0.263 ps/ps | 9.3, solved 8.6 |
| 1.85 | 0.42 | -347.5 | Q | -272.2 | Q | 75.2 | 4 | 10 | 0.382 ps/ps | 7.6, solved 7.6 |
| 1.85 | 0.51636 | -335.7 | Q | -266.0 | Q | 69.7 | 4 | 10 | 0.427 ps/ps | 7.3, solved 7.0 |
| 1.85 | 0.8 | -302.9 | Q | -246.6 | Q | 56.3 | 3 | 10 | 0.519 ps/ps | 6.9, solved 6.9 |
| 1.85 | 1.263 | -261.3 | Q | -217.7 | Q | 43.6 | 4 | 10 | 0.607 ps/ps | 6.9, solved 6.6 |
| 1.85 | 1.85 | -220.9 | Q | -184.9 | Q | 36.1 | 4 | 11 | 0.673 ps/ps | 7.1, solved 6.7 |
| 1.85 | 2.5074 | -182.9 | Q | -152.4 | Q | 30.4 | 3 | 11 | 0.712 ps/ps | 7.5, solved 6.6 |
| 2.5074 | 0.0186 | -506.1 | Q | -301.2 | Q | 204.9 | 3 | 11 | 0.103 ps/ps | 15.7, solved 14.9 |
| 2.5074 | 0.11 | -477.1 | Q | -323.1 | Q | 154.0 | 3 | 12 | 0.13 ps/ps | 15.7, solved 13.7 |
| 2.5074 | 0.23 | -450.4 | Q | -335.4 | Q | 114.9 | 4 | 12 | 0.216 ps/ps | 11.3, solved 10.4 |
| 2.5074 | 0.42 | -420.6 | Q | -330.3 | Q | 90.3 | 4 | 10 | 0.32 ps/ps | 9.1, solved 9.0 |
| 2.5074 | 0.51636 | -407.9 | Q | -326.0 | Q | 81.9 | 3 | 10 | 0.352 ps/ps | 8.8, solved 8.6 |
| 2.5074 | 0.8 | -376.0 | Q | -311.0 | Q | 65.0 | 3 | 10 | 0.444 ps/ps | 8.1, solved 8.0 |
| 2.5074 | 1.263 | -336.0 | Q | -286.2 | Q | 49.9 | 4 | 10 | 0.537 ps/ps | 7.8, solved 7.6 |
| 2.5074 | 1.85 | -295.7 | Q | -256.4 | Q | 39.3 | 2 | 10 | 0.603 ps/ps | 8.0, solved 7.3 |
| 2.5074 | 2.5074 | -258.9 | Q | -226.0 | Q | 32.9 | 4 | 11 | 0.668 ps/ps | 8.0, solved 7.2 |

27 of 99 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 81.3 | 56.7 | 81.3 | stored 0 | 23 |
| 0.05 | 92.5 | 83.3 slew-limited | 92.5 | stored 0 | 12 |
| 0.06 | 100.0 slew-limited | 100.0 slew-limited | 100.0 | stored 0, stored 1 | 2 |
| 0.075 | 125.0 slew-limited | 125.0 slew-limited | 125.0 | stored 0, stored 1 | 2 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 105.4 | 124.8 | 124.8 | stored 1 | 21 |
| 0.05 | 110.2 | 123.8 | 123.8 | stored 1 | 19 |
| 0.06 | 113.9 | 124.4 | 124.4 | stored 1 | 19 |
| 0.075 | 125.0 slew-limited | 127.3 | 127.3 | stored 1 | 11 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 77.0 | 96.5 | 96.5 | CLK high | 22 |
| 0.05 | 93.9 | 120.5 | 120.5 | CLK high | 20 |
| 0.06 | 101.4 | 128.5 | 128.5 | CLK high | 20 |
| 0.075 | 125.0 slew-limited | 141.1 | 141.1 | CLK high | 10 |
| 0.085 | 141.7 slew-limited | 149.7 | 149.7 | CLK high | 11 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | CLK low, CLK high | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | CLK low, CLK high | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | CLK low, CLK high | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Conditioning of the margin entries

An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated from the slope of the measure across the final bracket, and an entry whose estimate comes within half its bound is searched again with the limit moved, which gives the move directly.

| table | entries | searched again | ill-conditioned | largest move (ps) at |
|---|---|---|---|---|
| recovery rise RESET_B | 40 | 0 | 0 | 4.5 at (4, 0) |
| removal rise RESET_B | 42 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D | 63 | 8 | 0 | 6.0 at (6, 0) |
| setup fall D | 72 | 17 | 4 | 3.6 at (7, 0) |
| hold rise D | 72 | 46 | 2 | 14.3 at (8, 1) |
| hold fall D | 99 | 89 | 27 | 14.9 at (10, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 40 | 8.1 | 9.9 |
| removal rise RESET_B | 42 | 8.0 | 0.0 |
| setup rise D | 63 | 4.9 | 5.8 |
| setup fall D | 72 | 4.4 | 6.1 |
| hold rise D | 72 | 4.4 | 9.1 |
| hold fall D | 99 | 4.0 | 10.5 |
| pulse high CLK | 22 | 2.4 | |
| pulse low CLK | 22 | 3.8 | |
| pulse low RESET_B | 22 | 4.3 | |

| kind | runs per entry |
|---|---|
| recovery | 18.0 |
| removal | 8.0 |
| setup | 10.6 |
| hold | 14.1 |
| all | 12.6 |
| min pulse width | 7.0 |
| CPU seconds per run | 0.54 |

The run made 5182 ngspice runs in 4795 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 47.0 CPU minutes on 8 workers. The results use the records of run tt-20261222T161332Z, 5182 ngspice runs in 47.0 CPU minutes.
