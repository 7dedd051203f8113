# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261222T231306Z: tt, 1.2 V, 25 C, tau 146.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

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

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 63 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 92.1 | Q, master opened on the stored level | 124.1 | Q, master opened on the stored level | 32.0 | 16 | 11 | 0.673 ps/ps | 2.4 |
| 0.0186 | 0.07 | 76.1 | Q, master opened on the stored level | 102.1 | Q, master opened on the stored level | 25.9 | 10 | 6 | 0.84 ps/ps | 2.2 |
| 0.0186 | 0.16 | 61.8 | Q, master opened on the stored level | 82.3 | Q, master opened on the stored level | 20.5 | 10 | 8 | 1.19 ps/ps | 1.9 |
| 0.0186 | 0.42 | 38.1 | Q, master opened on the stored level | 54.7 | Q, master opened on the stored level | 16.6 | 8 | 11 | 1.73 ps/ps | 1.7, solved 1.6 |
| 0.0186 | 0.51636 | 31.7 | Q, master opened on the stored level | 47.5 | Q, master opened on the stored level | 15.8 | 8 | 12 | 1.76 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 0.8 | 16.0 | Q, master opened on the stored level | 29.5 | Q, master opened on the stored level | 13.5 | 8 | 13 | 2 ps/ps | 1.8, solved 1.8 |
| 0.0186 | 1.263 | -3.9 | Q, master opened on the stored level | 6.2 | Q, master opened on the stored level | 10.1 | 7 | 16 | 2.27 ps/ps | 1.9, solved 1.6 |
| 0.0186 | 1.85 | -23.9 | Q, master opened on the stored level | -16.5 | Q, master opened on the stored level | 7.4 | 6 | 16 | 3.4 ps/ps | 1.4, solved 1.3 |
| 0.0186 | 2.5074 | -42.1 | Q, master opened on the stored level | -36.6 | Q, master opened on the stored level | 5.4 | 6 | 15 | 4.84 ps/ps | 1.1, solved 0.9 |
| 0.23 | 0.0186 | 171.1 | Q, master opened on the stored level | 203.0 | Q, master opened on the stored level | 32.0 | 11 | 6 | 0.665 ps/ps | 2.4 |
| 0.23 | 0.07 | 154.5 | Q, master opened on the stored level | 181.4 | Q, master opened on the stored level | 26.9 | 9 | 7 | 0.839 ps/ps | 2.2 |
| 0.23 | 0.16 | 138.4 | Q, master opened on the stored level | 160.5 | Q, master opened on the stored level | 22.1 | 6 | 6 | 1.16 ps/ps | 1.9 |
| 0.23 | 0.42 | 112.1 | Q, master opened on the stored level | 130.1 | Q, master opened on the stored level | 18.0 | 8 | 7 | 1.63 ps/ps | 1.8 |
| 0.23 | 0.51636 | 105.3 | Q, master opened on the stored level | 122.3 | Q, master opened on the stored level | 17.0 | 6 | 7 | 1.57 ps/ps | 2.0 |
| 0.23 | 0.8 | 88.8 | Q, master opened on the stored level | 103.3 | Q, master opened on the stored level | 14.5 | 6 | 7 | 1.87 ps/ps | 1.9 |
| 0.23 | 1.263 | 68.2 | Q, master opened on the stored level | 79.2 | Q, master opened on the stored level | 11.0 | 6 | 7 | 2.19 ps/ps | 1.9 |
| 0.23 | 1.85 | 47.7 | Q, master opened on the stored level | 55.6 | Q, master opened on the stored level | 7.9 | 6 | 12 | 2.99 ps/ps | 1.6, solved 1.4 |
| 0.23 | 2.5074 | 29.0 | Q, master opened on the stored level | 34.8 | Q, master opened on the stored level | 5.8 | 6 | 12 | 4.48 ps/ps | 1.2, solved 1.1 |
| 0.42 | 0.0186 | 224.7 | Q, master opened on the stored level | 261.6 | Q, master opened on the stored level | 36.9 | 9 | 7 | 0.616 ps/ps | 2.6 |
| 0.42 | 0.07 | 207.5 | Q, master opened on the stored level | 238.9 | Q, master opened on the stored level | 31.4 | 4 | 7 | 0.75 ps/ps | 2.5 |
| 0.42 | 0.16 | 189.2 | Q, master opened on the stored level | 215.8 | Q, master opened on the stored level | 26.6 | 6 | 6 | 0.971 ps/ps | 2.3 |
| 0.42 | 0.42 | 160.3 | Q, master opened on the stored level | 182.1 | Q, master opened on the stored level | 21.8 | 6 | 7 | 1.29 ps/ps | 2.3 |
| 0.42 | 0.51636 | 153.1 | Q, master opened on the stored level | 173.4 | Q, master opened on the stored level | 20.4 | 6 | 7 | 1.43 ps/ps | 2.2 |
| 0.42 | 0.8 | 135.7 | Q, master opened on the stored level | 152.8 | Q, master opened on the stored level | 17.1 | 5 | 7 | 1.61 ps/ps | 2.2 |
| 0.42 | 1.263 | 114.7 | Q, master opened on the stored level | 127.3 | Q, master opened on the stored level | 12.6 | 5 | 7 | 1.87 ps/ps | 2.2 |
| 0.42 | 1.85 | 93.8 | Q, master opened on the stored level | 102.8 | Q, master opened on the stored level | 9.0 | 5 | 7 | 2.67 ps/ps | 1.8 |
| 0.42 | 2.5074 | 74.9 | Q, master opened on the stored level | 81.4 | Q, master opened on the stored level | 6.6 | 5 | 7 | 3.96 ps/ps | 1.4 |
| 0.51636 | 0.0186 | 247.1 | Q, master opened on the stored level | 286.2 | Q, master opened on the stored level | 39.1 | 8 | 7 | 0.588 ps/ps | 2.7 |
| 0.51636 | 0.07 | 229.4 | Q, master opened on the stored level | 263.5 | Q, master opened on the stored level | 34.1 | 4 | 6 | 0.695 ps/ps | 2.7 |
| 0.51636 | 0.16 | 210.5 | Q, master opened on the stored level | 239.4 | Q, master opened on the stored level | 28.9 | 4 | 7 | 0.897 ps/ps | 2.5 |
| 0.51636 | 0.42 | 180.5 | Q, master opened on the stored level | 203.9 | Q, master opened on the stored level | 23.4 | 5 | 7 | 1.25 ps/ps | 2.3 |
| 0.51636 | 0.51636 | 173.2 | Q, master opened on the stored level | 194.8 | Q, master opened on the stored level | 21.6 | 4 | 7 | 1.34 ps/ps | 2.3 |
| 0.51636 | 0.8 | 155.1 | Q, master opened on the stored level | 173.2 | Q, master opened on the stored level | 18.1 | 4 | 7 | 1.49 ps/ps | 2.4 |
| 0.51636 | 1.263 | 133.5 | Q, master opened on the stored level | 147.0 | Q, master opened on the stored level | 13.6 | 4 | 6 | 1.66 ps/ps | 2.5 |
| 0.51636 | 1.85 | 112.6 | Q, master opened on the stored level | 122.2 | Q, master opened on the stored level | 9.6 | 5 | 7 | 2.47 ps/ps | 1.9 |
| 0.51636 | 2.5074 | 93.7 | Q, master opened on the stored level | 100.6 | Q, master opened on the stored level | 6.9 | 5 | 7 | 3.66 ps/ps | 1.5 |
| 0.8 | 0.0186 | 301.2 | Q, master opened on the stored level | 347.2 | Q, master opened on the stored level | 46.0 | 7 | 7 | 0.515 ps/ps | 3.1 |
| 0.8 | 0.07 | 282.8 | Q, master opened on the stored level | 323.3 | Q, master opened on the stored level | 40.6 | 4 | 7 | 0.614 ps/ps | 3.0 |
| 0.8 | 0.16 | 262.5 | Q, master opened on the stored level | 297.4 | Q, master opened on the stored level | 34.9 | 6 | 7 | 0.756 ps/ps | 2.9 |
| 0.8 | 0.42 | 230.2 | Q, master opened on the stored level | 258.3 | Q, master opened on the stored level | 28.0 | 6 | 7 | 1.03 ps/ps | 2.8 |
| 0.8 | 0.51636 | 222.3 | Q, master opened on the stored level | 248.1 | Q, master opened on the stored level | 25.8 | 4 | 7 | 1.12 ps/ps | 2.8 |
| 0.8 | 0.8 | 203.4 | Q, master opened on the stored level | 224.8 | Q, master opened on the stored level | 21.3 | 4 | 7 | 1.27 ps/ps | 2.8 |
| 0.8 | 1.263 | 181.1 | Q, master opened on the stored level | 196.5 | Q, master opened on the stored level | 15.4 | 4 | 7 | 1.51 ps/ps | 2.8 |
| 0.8 | 1.85 | 158.8 | Q, master opened on the stored level | 170.0 | Q, master opened on the stored level | 11.2 | 6 | 7 | 2.16 ps/ps | 2.2 |
| 0.8 | 2.5074 | 139.9 | Q, master opened on the stored level | 147.5 | Q, master opened on the stored level | 7.6 | 4 | 7 | 3.12 ps/ps | 1.7 |
| 1.263 | 0.0186 | 368.1 | Q, master opened on the stored level | 424.7 | Q, master opened on the stored level | 56.6 | 7 | 7 | 0.42 ps/ps | 3.8 |
| 1.263 | 0.07 | 348.8 | Q, master opened on the stored level | 399.9 | Q, master opened on the stored level | 51.2 | 4 | 6 | 0.491 ps/ps | 3.8 |
| 1.263 | 0.16 | 326.9 | Q, master opened on the stored level | 371.7 | Q, master opened on the stored level | 44.8 | 6 | 7 | 0.608 ps/ps | 3.6 |
| 1.263 | 0.42 | 293.4 | Q, master opened on the stored level | 328.0 | Q, master opened on the stored level | 34.6 | 4 | 7 | 0.838 ps/ps | 3.5 |
| 1.263 | 0.51636 | 284.5 | Q, master opened on the stored level | 316.4 | Q, master opened on the stored level | 31.9 | 4 | 7 | 0.91 ps/ps | 3.4 |
| 1.263 | 0.8 | 264.8 | Q, master opened on the stored level | 290.8 | Q, master opened on the stored level | 25.9 | 4 | 7 | 1.04 ps/ps | 3.5 |
| 1.263 | 1.263 | 240.3 | Q, master opened on the stored level | 259.9 | Q, master opened on the stored level | 19.6 | 6 | 7 | 1.21 ps/ps | 3.5 |
| 1.263 | 1.85 | 218.1 | Q, master opened on the stored level | 231.4 | Q, master opened on the stored level | 13.3 | 4 | 6 | 1.68 ps/ps | 2.9 |
| 1.263 | 2.5074 | 197.7 | Q, master opened on the stored level | 207.1 | Q, master opened on the stored level | 9.4 | 6 | 7 | 2.55 ps/ps | 2.1 |
| 2.5074 | 0.0186 | 485.3 | Q, master opened on the stored level | 571.1 | Q, master opened on the stored level | 85.8 | 9 | 8 | 0.269 ps/ps | 6.0 |
| 2.5074 | 0.07 | 466.0 | Q, master opened on the stored level | 543.7 | Q, master opened on the stored level | 77.7 | 4 | 7 | 0.321 ps/ps | 5.8 |
| 2.5074 | 0.16 | 443.0 | Q, master opened on the stored level | 511.7 | Q, master opened on the stored level | 68.7 | 4 | 7 | 0.405 ps/ps | 5.5 |
| 2.5074 | 0.42 | 408.3 | Q, master opened on the stored level | 460.3 | Q, master opened on the stored level | 52.0 | 4 | 7 | 0.576 ps/ps | 5.1 |
| 2.5074 | 0.51636 | 399.5 | Q, master opened on the stored level | 447.3 | Q, master opened on the stored level | 47.8 | 4 | 7 | 0.621 ps/ps | 5.0 |
| 2.5074 | 0.8 | 379.8 | Q, master opened on the stored level | 417.3 | Q, master opened on the stored level | 37.5 | 3 | 7 | 0.727 ps/ps | 4.9 |
| 2.5074 | 1.263 | 353.5 | Q, master opened on the stored level | 382.3 | Q, master opened on the stored level | 28.8 | 6 | 7 | 0.848 ps/ps | 5.0 |
| 2.5074 | 1.85 | 331.3 | Q, master opened on the stored level | 350.0 | Q, master opened on the stored level | 18.7 | 3 | 6 | 1.08 ps/ps | 4.4 |
| 2.5074 | 2.5074 | 309.3 | Q, master opened on the stored level | 323.6 | Q, master opened on the stored level | 14.3 | 6 | 7 | 1.62 ps/ps | 3.3 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 72 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.1 | Q, master opened on the stored level | 118.2 | Q, master opened on the stored level | 23.1 | 16 | 12 | 1.4 ps/ps | 1.1 |
| 0.0186 | 0.11 | 56.3 | Q, master opened on the stored level | 77.9 | Q, master opened on the stored level | 21.6 | 13 | 8 | 1.69 ps/ps | 1.2 |
| 0.0186 | 0.23 | 23.4 | Q, master opened on the stored level | 43.6 | Q, master opened on the stored level | 20.2 | 11 | 14 | 1.8 ps/ps | 1.3, solved 1.3 |
| 0.0186 | 0.33 | 2.9 | Q, master opened on the stored level | 22.4 | Q, master opened on the stored level | 19.5 | 9 | 14 | 1.86 ps/ps | 1.4, solved 1.4 |
| 0.0186 | 0.51636 | -26.8 | Q, master opened on the stored level | -8.2 | Q, master opened on the stored level | 18.5 | 8 | 14 | 1.93 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 0.8 | -61.7 | Q, master opened on the stored level | -43.6 | Q, master opened on the stored level | 18.1 | 7 | 13 | 2 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 1.263 | -105.1 | Q, master opened on the stored level | -87.4 | Q, master opened on the stored level | 17.6 | 6 | 7 | 2.03 ps/ps | 2.0 |
| 0.0186 | 1.85 | -147.6 | Q, master opened on the stored level | -130.2 | Q, master opened on the stored level | 17.4 | 5 | 7 | 2.13 ps/ps | 2.1 |
| 0.0186 | 2.5074 | -185.1 | Q, master opened on the stored level | -168.1 | Q, master opened on the stored level | 17.0 | 5 | 7 | 2.19 ps/ps | 2.3 |
| 0.23 | 0.0186 | 182.1 | Q, master opened on the stored level | 205.5 | Q, master opened on the stored level | 23.4 | 11 | 6 | 1.38 ps/ps | 1.1 |
| 0.23 | 0.11 | 144.9 | Q, master opened on the stored level | 165.9 | Q, master opened on the stored level | 21.0 | 9 | 7 | 1.7 ps/ps | 1.2 |
| 0.23 | 0.23 | 111.6 | Q, master opened on the stored level | 131.6 | Q, master opened on the stored level | 20.0 | 6 | 6 | 1.88 ps/ps | 1.3 |
| 0.23 | 0.33 | 90.9 | Q, master opened on the stored level | 110.2 | Q, master opened on the stored level | 19.3 | 6 | 6 | 1.87 ps/ps | 1.4 |
| 0.23 | 0.51636 | 59.9 | Q, master opened on the stored level | 78.9 | Q, master opened on the stored level | 18.9 | 7 | 7 | 2.09 ps/ps | 1.4 |
| 0.23 | 0.8 | 23.7 | Q, master opened on the stored level | 42.1 | Q, master opened on the stored level | 18.4 | 7 | 13 | 2.06 ps/ps | 1.7, solved 1.6 |
| 0.23 | 1.263 | -20.8 | Q, master opened on the stored level | -2.7 | Q, master opened on the stored level | 18.1 | 7 | 12 | 2.24 ps/ps | 1.8, solved 1.8 |
| 0.23 | 1.85 | -63.9 | Q, master opened on the stored level | -46.2 | Q, master opened on the stored level | 17.8 | 6 | 13 | 2.1 ps/ps | 2.1, solved 2.0 |
| 0.23 | 2.5074 | -102.6 | Q, master opened on the stored level | -85.0 | Q, master opened on the stored level | 17.6 | 6 | 11 | 2.18 ps/ps | 2.3, solved 2.2 |
| 0.33 | 0.0186 | 218.1 | Q, master opened on the stored level | 241.1 | Q, master opened on the stored level | 23.0 | 9 | 7 | 1.37 ps/ps | 1.1 |
| 0.33 | 0.11 | 180.9 | Q, master opened on the stored level | 201.6 | Q, master opened on the stored level | 20.6 | 5 | 6 | 1.74 ps/ps | 1.1 |
| 0.33 | 0.23 | 148.1 | Q, master opened on the stored level | 167.4 | Q, master opened on the stored level | 19.4 | 4 | 7 | 1.96 ps/ps | 1.2 |
| 0.33 | 0.33 | 126.9 | Q, master opened on the stored level | 146.4 | Q, master opened on the stored level | 19.5 | 4 | 7 | 1.94 ps/ps | 1.4 |
| 0.33 | 0.51636 | 96.0 | Q, master opened on the stored level | 114.8 | Q, master opened on the stored level | 18.9 | 4 | 7 | 2.05 ps/ps | 1.5 |
| 0.33 | 0.8 | 59.0 | Q, master opened on the stored level | 78.0 | Q, master opened on the stored level | 18.9 | 5 | 7 | 2.02 ps/ps | 1.7 |
| 0.33 | 1.263 | 14.0 | Q, master opened on the stored level | 32.5 | Q, master opened on the stored level | 18.5 | 6 | 12 | 1.71 ps/ps | 2.3, solved 1.8 |
| 0.33 | 1.85 | -29.8 | Q, master opened on the stored level | -11.3 | Q, master opened on the stored level | 18.5 | 6 | 13 | 2.03 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.33 | 2.5074 | -69.1 | Q, master opened on the stored level | -50.6 | Q, master opened on the stored level | 18.5 | 5 | 11 | 2.11 ps/ps | 2.3, solved 2.1 |
| 0.42 | 0.0186 | 246.1 | Q, master opened on the stored level | 269.1 | Q, master opened on the stored level | 23.0 | 8 | 6 | 1.33 ps/ps | 1.2 |
| 0.42 | 0.11 | 209.8 | Q, master opened on the stored level | 230.4 | Q, master opened on the stored level | 20.6 | 4 | 6 | 1.65 ps/ps | 1.2 |
| 0.42 | 0.23 | 176.9 | Q, master opened on the stored level | 196.2 | Q, master opened on the stored level | 19.4 | 3 | 6 | 1.89 ps/ps | 1.3 |
| 0.42 | 0.33 | 155.3 | Q, master opened on the stored level | 175.3 | Q, master opened on the stored level | 20.0 | 4 | 6 | 2.02 ps/ps | 1.3 |
| 0.42 | 0.51636 | 124.3 | Q, master opened on the stored level | 143.5 | Q, master opened on the stored level | 19.1 | 4 | 7 | 2.03 ps/ps | 1.5 |
| 0.42 | 0.8 | 87.4 | Q, master opened on the stored level | 106.6 | Q, master opened on the stored level | 19.1 | 4 | 6 | 2.01 ps/ps | 1.7 |
| 0.42 | 1.263 | 41.7 | Q, master opened on the stored level | 61.2 | Q, master opened on the stored level | 19.5 | 6 | 12 | 1.99 ps/ps | 2.0, solved 2.0 |
| 0.42 | 1.85 | -2.4 | Q, master opened on the stored level | 17.0 | Q, master opened on the stored level | 19.4 | 6 | 13 | 1.95 ps/ps | 2.3, solved 2.1, ill-conditioned |
| 0.42 | 2.5074 | -42.2 | Q, master opened on the stored level | -22.6 | Q, master opened on the stored level | 19.6 | 6 | 13 | 2.14 ps/ps | 2.3, solved 2.3, ill-conditioned |
| 0.51636 | 0.0186 | 272.9 | Q, master opened on the stored level | 296.6 | Q, master opened on the stored level | 23.7 | 7 | 6 | 1.23 ps/ps | 1.3 |
| 0.51636 | 0.11 | 236.6 | Q, master opened on the stored level | 257.5 | Q, master opened on the stored level | 20.9 | 4 | 7 | 1.7 ps/ps | 1.2 |
| 0.51636 | 0.23 | 203.7 | Q, master opened on the stored level | 224.1 | Q, master opened on the stored level | 20.4 | 3 | 6 | 1.91 ps/ps | 1.2 |
| 0.51636 | 0.33 | 183.0 | Q, master opened on the stored level | 203.0 | Q, master opened on the stored level | 20.0 | 3 | 7 | 1.96 ps/ps | 1.3 |
| 0.51636 | 0.51636 | 151.2 | Q, master opened on the stored level | 171.5 | Q, master opened on the stored level | 20.3 | 6 | 7 | 1.97 ps/ps | 1.5 |
| 0.51636 | 0.8 | 114.7 | Q, master opened on the stored level | 134.5 | Q, master opened on the stored level | 19.8 | 4 | 7 | 1.91 ps/ps | 1.8 |
| 0.51636 | 1.263 | 68.5 | Q, master opened on the stored level | 88.6 | Q, master opened on the stored level | 20.1 | 5 | 7 | 1.97 ps/ps | 2.0 |
| 0.51636 | 1.85 | 24.0 | Q, master opened on the stored level | 44.4 | Q, master opened on the stored level | 20.4 | 6 | 13 | 1.96 ps/ps | 2.3, solved 2.2 |
| 0.51636 | 2.5074 | -16.1 | Q, master opened on the stored level | 4.5 | Q, master opened on the stored level | 20.6 | 6 | 12 | 2.26 ps/ps | 2.2, solved 2.3, ill-conditioned |
| 0.8 | 0.0186 | 339.7 | Q, master opened on the stored level | 363.4 | Q, master opened on the stored level | 23.7 | 3 | 6 | 1.07 ps/ps | 1.5 |
| 0.8 | 0.11 | 303.4 | Q, master opened on the stored level | 325.4 | Q, master opened on the stored level | 22.1 | 4 | 6 | 1.53 ps/ps | 1.3 |
| 0.8 | 0.23 | 271.8 | Q, master opened on the stored level | 292.2 | Q, master opened on the stored level | 20.4 | 3 | 7 | 1.85 ps/ps | 1.3 |
| 0.8 | 0.33 | 250.5 | Q, master opened on the stored level | 271.3 | Q, master opened on the stored level | 20.8 | 4 | 6 | 1.93 ps/ps | 1.4 |
| 0.8 | 0.51636 | 219.8 | Q, master opened on the stored level | 240.3 | Q, master opened on the stored level | 20.5 | 3 | 7 | 2 ps/ps | 1.5 |
| 0.8 | 0.8 | 182.4 | Q, master opened on the stored level | 203.6 | Q, master opened on the stored level | 21.1 | 6 | 7 | 1.94 ps/ps | 1.8 |
| 0.8 | 1.263 | 136.2 | Q, master opened on the stored level | 157.6 | Q, master opened on the stored level | 21.4 | 4 | 6 | 1.95 ps/ps | 2.0 |
| 0.8 | 1.85 | 91.3 | Q, master opened on the stored level | 113.2 | Q, master opened on the stored level | 21.9 | 4 | 6 | 1.89 ps/ps | 2.4 |
| 0.8 | 2.5074 | 50.3 | Q, master opened on the stored level | 73.0 | Q, master opened on the stored level | 22.7 | 7 | 12 | 2.02 ps/ps | 2.4, solved 2.5 |
| 1.263 | 0.0186 | 421.5 | Q, master opened on the stored level | 450.0 | Q, master opened on the stored level | 28.5 | 6 | 6 | 0.795 ps/ps | 2.0 |
| 1.263 | 0.11 | 387.1 | Q, master opened on the stored level | 411.8 | Q, master opened on the stored level | 24.7 | 3 | 7 | 1.23 ps/ps | 1.6 |
| 1.263 | 0.23 | 357.3 | Q, master opened on the stored level | 378.7 | Q, master opened on the stored level | 21.4 | 3 | 7 | 1.69 ps/ps | 1.4 |
| 1.263 | 0.33 | 336.0 | Q, master opened on the stored level | 357.8 | Q, master opened on the stored level | 21.8 | 3 | 6 | 1.86 ps/ps | 1.4 |
| 1.263 | 0.51636 | 306.9 | Q, master opened on the stored level | 327.8 | Q, master opened on the stored level | 20.9 | 3 | 7 | 1.95 ps/ps | 1.5 |
| 1.263 | 0.8 | 269.5 | Q, master opened on the stored level | 292.1 | Q, master opened on the stored level | 22.6 | 3 | 6 | 1.91 ps/ps | 1.8 |
| 1.263 | 1.263 | 224.4 | Q, master opened on the stored level | 246.9 | Q, master opened on the stored level | 22.4 | 3 | 7 | 1.88 ps/ps | 2.1 |
| 1.263 | 1.85 | 178.5 | Q, master opened on the stored level | 202.7 | Q, master opened on the stored level | 24.1 | 6 | 7 | 1.85 ps/ps | 2.4 |
| 1.263 | 2.5074 | 137.6 | Q, master opened on the stored level | 162.2 | Q, master opened on the stored level | 24.6 | 4 | 7 | 1.85 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 579.6 | Q, master opened on the stored level | 621.6 | Q, master opened on the stored level | 42.0 | 6 | 8 | 0.434 ps/ps | 3.6 |
| 2.5074 | 0.11 | 547.9 | Q, master opened on the stored level | 578.4 | Q, master opened on the stored level | 30.6 | 3 | 7 | 0.741 ps/ps | 2.7 |
| 2.5074 | 0.23 | 520.7 | Q, master opened on the stored level | 544.8 | Q, master opened on the stored level | 24.1 | 3 | 6 | 1.19 ps/ps | 2.0 |
| 2.5074 | 0.33 | 501.9 | Q, master opened on the stored level | 525.0 | Q, master opened on the stored level | 23.0 | 3 | 7 | 1.47 ps/ps | 1.8 |
| 2.5074 | 0.51636 | 472.7 | Q, master opened on the stored level | 496.3 | Q, master opened on the stored level | 23.5 | 3 | 6 | 1.75 ps/ps | 1.7 |
| 2.5074 | 0.8 | 439.7 | Q, master opened on the stored level | 462.6 | Q, master opened on the stored level | 22.9 | 5 | 7 | 1.82 ps/ps | 1.9 |
| 2.5074 | 1.263 | 394.6 | Q, master opened on the stored level | 419.6 | Q, master opened on the stored level | 25.0 | 4 | 7 | 1.8 ps/ps | 2.2 |
| 2.5074 | 1.85 | 350.5 | Q, master opened on the stored level | 376.6 | Q, master opened on the stored level | 26.1 | 3 | 7 | 1.79 ps/ps | 2.5 |
| 2.5074 | 2.5074 | 311.1 | Q, master opened on the stored level | 337.7 | Q, master opened on the stored level | 26.5 | 3 | 6 | 1.74 ps/ps | 2.8 |

4 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 72 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -72.0 | Q, master opened on the stored level | -46.1 | Q, master opened on the stored level | 25.9 | 16 | 19 | 0.774 ps/ps | 2.0, solved 2.0 |
| 0.0186 | 0.07 | -58.8 | Q, master opened on the stored level | -35.3 | Q, master opened on the stored level | 23.5 | 10 | 14 | 0.77 ps/ps | 2.3, solved 2.0, ill-conditioned |
| 0.0186 | 0.23 | -38.6 | Q, master opened on the stored level | -20.2 | Q, master opened on the stored level | 18.4 | 11 | 16 | 1.26 ps/ps | 1.9, solved 1.7 |
| 0.0186 | 0.51636 | -17.5 | Q, master opened on the stored level | -2.9 | Q, master opened on the stored level | 14.7 | 8 | 14 | 1.82 ps/ps | 1.6, solved 1.6 |
| 0.0186 | 0.8 | -2.6 | Q, master opened on the stored level | 10.3 | Q, master opened on the stored level | 12.8 | 8 | 14 | 2.2 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 1.263 | 16.7 | Q, master opened on the stored level | 27.8 | Q, master opened on the stored level | 11.2 | 7 | 14 | 2.63 ps/ps | 1.5, solved 1.5 |
| 0.0186 | 1.85 | 35.8 | Q, master opened on the stored level | 46.0 | Q, master opened on the stored level | 10.2 | 7 | 12 | 2.94 ps/ps | 1.5, solved 1.5 |
| 0.0186 | 2.5074 | 53.4 | Q, master opened on the stored level | 62.9 | Q, master opened on the stored level | 9.5 | 6 | 7 | 3.35 ps/ps | 1.5 |
| 0.11 | 0.0186 | -107.1 | Q, master opened on the stored level | -80.5 | Q, master opened on the stored level | 26.7 | 10 | 13 | 0.599 ps/ps | 2.6, solved 2.3 |
| 0.11 | 0.07 | -93.7 | Q, master opened on the stored level | -69.4 | Q, master opened on the stored level | 24.3 | 10 | 12 | 0.643 ps/ps | 2.8, solved 2.1 |
| 0.11 | 0.23 | -72.6 | Q, master opened on the stored level | -53.6 | Q, master opened on the stored level | 19.0 | 6 | 13 | 1.26 ps/ps | 1.9, solved 1.9 |
| 0.11 | 0.51636 | -51.1 | Q, master opened on the stored level | -36.2 | Q, master opened on the stored level | 15.0 | 6 | 13 | 1.85 ps/ps | 1.6, solved 1.6 |
| 0.11 | 0.8 | -35.9 | Q, master opened on the stored level | -22.9 | Q, master opened on the stored level | 13.1 | 6 | 13 | 2.12 ps/ps | 1.6, solved 1.5 |
| 0.11 | 1.263 | -16.6 | Q, master opened on the stored level | -5.1 | Q, master opened on the stored level | 11.4 | 5 | 12 | 2.57 ps/ps | 1.5, solved 1.5 |
| 0.11 | 1.85 | 2.9 | Q, master opened on the stored level | 13.3 | Q, master opened on the stored level | 10.3 | 5 | 12 | 2.89 ps/ps | 1.5, solved 1.4 |
| 0.11 | 2.5074 | 20.8 | Q, master opened on the stored level | 30.4 | Q, master opened on the stored level | 9.6 | 5 | 12 | 3.33 ps/ps | 1.5, solved 1.4 |
| 0.16 | 0.0186 | -125.7 | Q, master opened on the stored level | -97.0 | Q, master opened on the stored level | 28.8 | 9 | 14 | 0.513 ps/ps | 3.0, solved 2.6 |
| 0.16 | 0.07 | -112.3 | Q, master opened on the stored level | -86.2 | Q, master opened on the stored level | 26.1 | 4 | 13 | 0.598 ps/ps | 3.0, solved 2.6 |
| 0.16 | 0.23 | -90.4 | Q, master opened on the stored level | -70.6 | Q, master opened on the stored level | 19.8 | 6 | 13 | 1.04 ps/ps | 2.3, solved 2.1 |
| 0.16 | 0.51636 | -68.5 | Q, master opened on the stored level | -53.1 | Q, master opened on the stored level | 15.4 | 5 | 13 | 1.55 ps/ps | 1.9, solved 1.8 |
| 0.16 | 0.8 | -53.0 | Q, master opened on the stored level | -39.7 | Q, master opened on the stored level | 13.3 | 5 | 13 | 2.01 ps/ps | 1.7, solved 1.6 |
| 0.16 | 1.263 | -33.5 | Q, master opened on the stored level | -21.9 | Q, master opened on the stored level | 11.6 | 5 | 13 | 2.22 ps/ps | 1.8, solved 1.5 |
| 0.16 | 1.85 | -13.9 | Q, master opened on the stored level | -3.4 | Q, master opened on the stored level | 10.5 | 5 | 13 | 2.83 ps/ps | 1.6, solved 1.5 |
| 0.16 | 2.5074 | 4.1 | Q, master opened on the stored level | 13.8 | Q, master opened on the stored level | 9.7 | 5 | 11 | 3.23 ps/ps | 1.5, solved 1.4 |
| 0.23 | 0.0186 | -149.4 | Q, master opened on the stored level | -115.2 | Q, master opened on the stored level | 34.1 | 8 | 13 | 0.391 ps/ps | 4.0, solved 3.5 |
| 0.23 | 0.07 | -135.2 | Q, master opened on the stored level | -105.5 | Q, master opened on the stored level | 29.7 | 4 | 14 | 0.555 ps/ps | 3.3, solved 3.0 |
| 0.23 | 0.23 | -112.6 | Q, master opened on the stored level | -91.1 | Q, master opened on the stored level | 21.5 | 5 | 14 | 0.991 ps/ps | 2.4, solved 2.2 |
| 0.23 | 0.51636 | -90.2 | Q, master opened on the stored level | -73.7 | Q, master opened on the stored level | 16.4 | 5 | 13 | 1.61 ps/ps | 1.9, solved 2.0 |
| 0.23 | 0.8 | -74.3 | Q, master opened on the stored level | -60.4 | Q, master opened on the stored level | 14.0 | 5 | 12 | 1.91 ps/ps | 1.8, solved 1.7 |
| 0.23 | 1.263 | -54.6 | Q, master opened on the stored level | -42.6 | Q, master opened on the stored level | 12.0 | 5 | 13 | 2.33 ps/ps | 1.7, solved 1.7 |
| 0.23 | 1.85 | -35.0 | Q, master opened on the stored level | -24.2 | Q, master opened on the stored level | 10.8 | 5 | 13 | 2.88 ps/ps | 1.6, solved 1.5 |
| 0.23 | 2.5074 | -16.8 | Q, master opened on the stored level | -6.9 | Q, master opened on the stored level | 10.0 | 5 | 12 | 2.92 ps/ps | 1.7, solved 1.4 |
| 0.33 | 0.0186 | -177.5 | Q, master opened on the stored level | -135.8 | Q, master opened on the stored level | 41.7 | 7 | 14 | 0.288 ps/ps | 5.4, solved 4.5 |
| 0.33 | 0.07 | -162.6 | Q, master opened on the stored level | -127.8 | Q, master opened on the stored level | 34.8 | 4 | 14 | 0.42 ps/ps | 4.3, solved 3.6 |
| 0.33 | 0.23 | -138.6 | Q, master opened on the stored level | -115.0 | Q, master opened on the stored level | 23.7 | 4 | 8 | 0.897 ps/ps | 2.7 |
| 0.33 | 0.51636 | -115.8 | Q, master opened on the stored level | -97.9 | Q, master opened on the stored level | 18.0 | 5 | 7 | 1.44 ps/ps | 2.1 |
| 0.33 | 0.8 | -100.0 | Q, master opened on the stored level | -84.7 | Q, master opened on the stored level | 15.2 | 4 | 7 | 1.84 ps/ps | 1.9 |
| 0.33 | 1.263 | -80.0 | Q, master opened on the stored level | -67.2 | Q, master opened on the stored level | 12.8 | 5 | 12 | 2.2 ps/ps | 1.8, solved 1.8 |
| 0.33 | 1.85 | -60.4 | Q, master opened on the stored level | -48.9 | Q, master opened on the stored level | 11.5 | 4 | 12 | 2.71 ps/ps | 1.7, solved 1.6 |
| 0.33 | 2.5074 | -42.3 | Q, master opened on the stored level | -31.7 | Q, master opened on the stored level | 10.5 | 5 | 12 | 2.94 ps/ps | 1.7, solved 1.5 |
| 0.51636 | 0.0186 | -218.4 | Q, master opened on the stored level | -164.3 | Q, master opened on the stored level | 54.1 | 5 | 15 | 0.222 ps/ps | 7.0, solved 6.0 |
| 0.51636 | 0.07 | -203.4 | Q, master opened on the stored level | -158.8 | Q, master opened on the stored level | 44.7 | 3 | 14 | 0.284 ps/ps | 6.4, solved 5.2 |
| 0.51636 | 0.23 | -178.8 | Q, master opened on the stored level | -150.1 | Q, master opened on the stored level | 28.7 | 4 | 7 | 0.725 ps/ps | 3.3 |
| 0.51636 | 0.51636 | -154.1 | Q, master opened on the stored level | -133.8 | Q, master opened on the stored level | 20.3 | 6 | 7 | 1.23 ps/ps | 2.4 |
| 0.51636 | 0.8 | -137.8 | Q, master opened on the stored level | -120.8 | Q, master opened on the stored level | 17.0 | 4 | 7 | 1.56 ps/ps | 2.2 |
| 0.51636 | 1.263 | -117.4 | Q, master opened on the stored level | -103.3 | Q, master opened on the stored level | 14.2 | 4 | 7 | 1.95 ps/ps | 2.0 |
| 0.51636 | 1.85 | -97.8 | Q, master opened on the stored level | -85.2 | Q, master opened on the stored level | 12.7 | 4 | 7 | 2.3 ps/ps | 1.9 |
| 0.51636 | 2.5074 | -79.7 | Q, master opened on the stored level | -68.2 | Q, master opened on the stored level | 11.5 | 4 | 12 | 2.68 ps/ps | 1.8, solved 1.8 |
| 0.8 | 0.0186 | -266.2 | Q, master opened on the stored level | -195.0 | Q, master opened on the stored level | 71.2 | 5 | 15 | 0.177 ps/ps | 8.8, solved 7.8 |
| 0.8 | 0.07 | -251.3 | Q, master opened on the stored level | -191.1 | Q, master opened on the stored level | 60.2 | 4 | 13 | 0.199 ps/ps | 9.1, solved 8.0 |
| 0.8 | 0.23 | -225.3 | Q, master opened on the stored level | -191.3 | Q, master opened on the stored level | 33.9 | 4 | 10 | 0.57 ps/ps | 4.2 |
| 0.8 | 0.51636 | -199.9 | Q, master opened on the stored level | -176.4 | Q, master opened on the stored level | 23.5 | 4 | 7 | 1.03 ps/ps | 2.9 |
| 0.8 | 0.8 | -183.2 | Q, master opened on the stored level | -163.6 | Q, master opened on the stored level | 19.5 | 4 | 7 | 1.36 ps/ps | 2.5 |
| 0.8 | 1.263 | -162.4 | Q, master opened on the stored level | -146.2 | Q, master opened on the stored level | 16.2 | 4 | 7 | 1.69 ps/ps | 2.3 |
| 0.8 | 1.85 | -142.3 | Q, master opened on the stored level | -128.1 | Q, master opened on the stored level | 14.2 | 4 | 7 | 2.13 ps/ps | 2.1 |
| 0.8 | 2.5074 | -123.9 | Q, master opened on the stored level | -111.1 | Q, master opened on the stored level | 12.8 | 4 | 7 | 2.38 ps/ps | 2.1 |
| 1.263 | 0.0186 | -323.7 | Q, master opened on the stored level | -229.9 | Q, master opened on the stored level | 93.8 | 7 | 15 | 0.149 ps/ps | 10.4, solved 9.9 |
| 1.263 | 0.07 | -308.8 | Q, master opened on the stored level | -227.5 | Q, master opened on the stored level | 81.3 | 3 | 13 | 0.154 ps/ps | 11.7, solved 10.5 |
| 1.263 | 0.23 | -283.5 | Q, master opened on the stored level | -239.0 | Q, master opened on the stored level | 44.5 | 4 | 6 | 0.426 ps/ps | 5.6 |
| 1.263 | 0.51636 | -258.1 | Q, master opened on the stored level | -228.9 | Q, master opened on the stored level | 29.2 | 4 | 7 | 0.838 ps/ps | 3.6 |
| 1.263 | 0.8 | -240.8 | Q, master opened on the stored level | -217.0 | Q, master opened on the stored level | 23.8 | 4 | 7 | 1.09 ps/ps | 3.1 |
| 1.263 | 1.263 | -219.4 | Q, master opened on the stored level | -199.9 | Q, master opened on the stored level | 19.5 | 4 | 7 | 1.41 ps/ps | 2.8 |
| 1.263 | 1.85 | -198.4 | Q, master opened on the stored level | -182.0 | Q, master opened on the stored level | 16.3 | 4 | 7 | 1.63 ps/ps | 2.7 |
| 1.263 | 2.5074 | -179.9 | Q, master opened on the stored level | -165.3 | Q, master opened on the stored level | 14.6 | 4 | 7 | 2.08 ps/ps | 2.4 |
| 2.5074 | 0.0186 | -423.2 | Q, master opened on the stored level | -284.8 | Q, master opened on the stored level | 138.3 | 8 | 15 | 0.108 ps/ps | 14.4, solved 13.3 |
| 2.5074 | 0.07 | -408.2 | Q, master opened on the stored level | -284.9 | Q, master opened on the stored level | 123.4 | 3 | 13 | 0.122 ps/ps | 14.8, solved 14.3, ill-conditioned |
| 2.5074 | 0.23 | -384.9 | Q, master opened on the stored level | -313.2 | Q, master opened on the stored level | 71.6 | 5 | 13 | 0.206 ps/ps | 11.6, solved 10.1 |
| 2.5074 | 0.51636 | -361.3 | Q, master opened on the stored level | -321.6 | Q, master opened on the stored level | 39.7 | 5 | 10 | 0.545 ps/ps | 5.5 |
| 2.5074 | 0.8 | -345.7 | Q, master opened on the stored level | -313.6 | Q, master opened on the stored level | 32.1 | 5 | 7 | 0.764 ps/ps | 4.5 |
| 2.5074 | 1.263 | -325.1 | Q, master opened on the stored level | -299.3 | Q, master opened on the stored level | 25.8 | 4 | 7 | 1.04 ps/ps | 3.8 |
| 2.5074 | 1.85 | -304.8 | Q, master opened on the stored level | -282.8 | Q, master opened on the stored level | 22.0 | 4 | 7 | 1.28 ps/ps | 3.5 |
| 2.5074 | 2.5074 | -286.4 | Q, master opened on the stored level | -266.8 | Q, master opened on the stored level | 19.6 | 3 | 7 | 1.57 ps/ps | 3.2 |

2 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 99 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.4 | Q, master opened on the stored level | -20.1 | Q, master opened on the stored level | 37.3 | 17 | 14 | 0.934 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 0.11 | -23.8 | Q, master opened on the stored level | 9.0 | Q, master opened on the stored level | 32.8 | 11 | 14 | 1.06 ps/ps | 1.9, solved 1.8 |
| 0.0186 | 0.23 | 5.7 | Q, master opened on the stored level | 35.4 | Q, master opened on the stored level | 29.7 | 11 | 14 | 1.18 ps/ps | 2.1, solved 2.0 |
| 0.0186 | 0.42 | 38.6 | Q, master opened on the stored level | 65.0 | Q, master opened on the stored level | 26.3 | 9 | 14 | 1.28 ps/ps | 2.3, solved 2.2 |
| 0.0186 | 0.51636 | 52.0 | Q, master opened on the stored level | 77.2 | Q, master opened on the stored level | 25.2 | 8 | 12 | 1.37 ps/ps | 2.3, solved 2.3 |
| 0.0186 | 0.8 | 84.9 | Q, master opened on the stored level | 106.7 | Q, master opened on the stored level | 21.7 | 5 | 7 | 1.56 ps/ps | 2.3 |
| 0.0186 | 1.263 | 125.8 | Q, master opened on the stored level | 144.1 | Q, master opened on the stored level | 18.3 | 6 | 7 | 1.74 ps/ps | 2.4 |
| 0.0186 | 1.85 | 166.1 | Q, master opened on the stored level | 181.8 | Q, master opened on the stored level | 15.8 | 6 | 7 | 1.84 ps/ps | 2.6 |
| 0.0186 | 2.5074 | 202.9 | Q, master opened on the stored level | 216.8 | Q, master opened on the stored level | 14.0 | 5 | 7 | 1.9 ps/ps | 2.8 |
| 0.11 | 0.0186 | -96.3 | Q, master opened on the stored level | -58.7 | Q, master opened on the stored level | 37.6 | 12 | 12 | 0.806 ps/ps | 2.0, solved 1.9 |
| 0.11 | 0.11 | -62.9 | Q, master opened on the stored level | -29.0 | Q, master opened on the stored level | 34.0 | 10 | 14 | 0.986 ps/ps | 2.1, solved 1.9 |
| 0.11 | 0.23 | -33.2 | Q, master opened on the stored level | -2.5 | Q, master opened on the stored level | 30.7 | 5 | 13 | 1.09 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.11 | 0.42 | 0.0 | Q, master opened on the stored level | 27.0 | Q, master opened on the stored level | 27.0 | 5 | 13 | 1.28 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.51636 | 13.6 | Q, master opened on the stored level | 39.1 | Q, master opened on the stored level | 25.4 | 5 | 13 | 1.34 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.8 | 46.5 | Q, master opened on the stored level | 68.6 | Q, master opened on the stored level | 22.1 | 5 | 11 | 1.52 ps/ps | 2.4, solved 2.2 |
| 0.11 | 1.263 | 87.6 | Q, master opened on the stored level | 106.3 | Q, master opened on the stored level | 18.6 | 4 | 6 | 1.61 ps/ps | 2.6 |
| 0.11 | 1.85 | 128.5 | Q, master opened on the stored level | 144.4 | Q, master opened on the stored level | 15.9 | 3 | 7 | 1.78 ps/ps | 2.7 |
| 0.11 | 2.5074 | 165.3 | Q, master opened on the stored level | 179.4 | Q, master opened on the stored level | 14.1 | 3 | 6 | 1.85 ps/ps | 2.9 |
| 0.16 | 0.0186 | -117.3 | Q, master opened on the stored level | -77.2 | Q, master opened on the stored level | 40.1 | 9 | 14 | 0.65 ps/ps | 2.5, solved 2.2 |
| 0.16 | 0.11 | -84.0 | Q, master opened on the stored level | -48.3 | Q, master opened on the stored level | 35.7 | 4 | 14 | 0.855 ps/ps | 2.4, solved 2.1 |
| 0.16 | 0.23 | -53.8 | Q, master opened on the stored level | -22.0 | Q, master opened on the stored level | 31.8 | 5 | 14 | 1.01 ps/ps | 2.4, solved 2.2, ill-conditioned |
| 0.16 | 0.42 | -20.2 | Q, master opened on the stored level | 7.6 | Q, master opened on the stored level | 27.8 | 5 | 13 | 1.18 ps/ps | 2.5, solved 2.3, ill-conditioned |
| 0.16 | 0.51636 | -6.5 | Q, master opened on the stored level | 19.6 | Q, master opened on the stored level | 26.2 | 5 | 13 | 1.35 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.16 | 0.8 | 26.6 | Q, master opened on the stored level | 49.4 | Q, master opened on the stored level | 22.8 | 5 | 13 | 1.43 ps/ps | 2.5, solved 2.4 |
| 0.16 | 1.263 | 68.3 | Q, master opened on the stored level | 87.3 | Q, master opened on the stored level | 19.0 | 4 | 12 | 1.6 ps/ps | 2.6, solved 2.5 |
| 0.16 | 1.85 | 109.2 | Q, master opened on the stored level | 125.4 | Q, master opened on the stored level | 16.2 | 4 | 6 | 1.71 ps/ps | 2.8 |
| 0.16 | 2.5074 | 146.7 | Q, master opened on the stored level | 161.1 | Q, master opened on the stored level | 14.4 | 3 | 6 | 1.73 ps/ps | 3.1 |
| 0.23 | 0.0186 | -145.1 | Q, master opened on the stored level | -98.0 | Q, master opened on the stored level | 47.1 | 8 | 13 | 0.51 ps/ps | 3.2, solved 3.0 |
| 0.23 | 0.11 | -111.2 | Q, master opened on the stored level | -71.1 | Q, master opened on the stored level | 40.1 | 4 | 14 | 0.722 ps/ps | 2.8, solved 2.6 |
| 0.23 | 0.23 | -80.7 | Q, master opened on the stored level | -45.7 | Q, master opened on the stored level | 35.0 | 4 | 14 | 0.912 ps/ps | 2.7, solved 2.6, ill-conditioned |
| 0.23 | 0.42 | -46.7 | Q, master opened on the stored level | -16.6 | Q, master opened on the stored level | 30.0 | 5 | 14 | 1.06 ps/ps | 2.8, solved 2.5, ill-conditioned |
| 0.23 | 0.51636 | -32.9 | Q, master opened on the stored level | -4.6 | Q, master opened on the stored level | 28.3 | 5 | 13 | 1.14 ps/ps | 2.7, solved 2.5, ill-conditioned |
| 0.23 | 0.8 | 0.8 | Q, master opened on the stored level | 24.9 | Q, master opened on the stored level | 24.1 | 5 | 14 | 1.3 ps/ps | 2.8, solved 2.5, ill-conditioned |
| 0.23 | 1.263 | 42.7 | Q, master opened on the stored level | 62.9 | Q, master opened on the stored level | 20.2 | 5 | 12 | 1.42 ps/ps | 3.0, solved 2.6 |
| 0.23 | 1.85 | 84.1 | Q, master opened on the stored level | 101.4 | Q, master opened on the stored level | 17.2 | 4 | 12 | 1.64 ps/ps | 2.9, solved 2.8 |
| 0.23 | 2.5074 | 121.7 | Q, master opened on the stored level | 137.4 | Q, master opened on the stored level | 15.7 | 4 | 6 | 1.59 ps/ps | 3.4 |
| 0.33 | 0.0186 | -178.8 | Q, master opened on the stored level | -121.5 | Q, master opened on the stored level | 57.3 | 7 | 14 | 0.379 ps/ps | 4.3, solved 4.0 |
| 0.33 | 0.11 | -144.6 | Q, master opened on the stored level | -97.9 | Q, master opened on the stored level | 46.6 | 4 | 14 | 0.597 ps/ps | 3.4, solved 3.2 |
| 0.33 | 0.23 | -114.1 | Q, master opened on the stored level | -74.0 | Q, master opened on the stored level | 40.1 | 4 | 14 | 0.75 ps/ps | 3.3, solved 3.0 |
| 0.33 | 0.42 | -80.1 | Q, master opened on the stored level | -45.7 | Q, master opened on the stored level | 34.3 | 4 | 14 | 0.93 ps/ps | 3.1, solved 2.9, ill-conditioned |
| 0.33 | 0.51636 | -66.0 | Q, master opened on the stored level | -33.9 | Q, master opened on the stored level | 32.1 | 4 | 13 | 0.985 ps/ps | 3.2, solved 3.0, ill-conditioned |
| 0.33 | 0.8 | -32.2 | Q, master opened on the stored level | -4.7 | Q, master opened on the stored level | 27.4 | 5 | 13 | 1.14 ps/ps | 3.1, solved 3.0, ill-conditioned |
| 0.33 | 1.263 | 10.1 | Q, master opened on the stored level | 32.9 | Q, master opened on the stored level | 22.7 | 5 | 14 | 1.54 ps/ps | 2.7, solved 2.9, ill-conditioned |
| 0.33 | 1.85 | 51.9 | Q, master opened on the stored level | 71.4 | Q, master opened on the stored level | 19.5 | 5 | 12 | 1.38 ps/ps | 3.5, solved 3.2 |
| 0.33 | 2.5074 | 90.0 | Q, master opened on the stored level | 107.4 | Q, master opened on the stored level | 17.4 | 4 | 12 | 1.42 ps/ps | 3.8, solved 3.5 |
| 0.42 | 0.0186 | -205.0 | Q, master opened on the stored level | -138.5 | Q, master opened on the stored level | 66.5 | 6 | 14 | 0.299 ps/ps | 5.4, solved 4.7 |
| 0.42 | 0.11 | -170.8 | Q, master opened on the stored level | -118.2 | Q, master opened on the stored level | 52.6 | 3 | 14 | 0.504 ps/ps | 4.0, solved 3.7 |
| 0.42 | 0.23 | -140.3 | Q, master opened on the stored level | -95.7 | Q, master opened on the stored level | 44.6 | 3 | 14 | 0.708 ps/ps | 3.4, solved 3.4 |
| 0.42 | 0.42 | -106.0 | Q, master opened on the stored level | -68.1 | Q, master opened on the stored level | 37.8 | 4 | 13 | 0.825 ps/ps | 3.5, solved 3.4 |
| 0.42 | 0.51636 | -91.9 | Q, master opened on the stored level | -56.7 | Q, master opened on the stored level | 35.2 | 4 | 13 | 0.892 ps/ps | 3.5, solved 3.3, ill-conditioned |
| 0.42 | 0.8 | -58.1 | Q, master opened on the stored level | -28.0 | Q, master opened on the stored level | 30.1 | 4 | 13 | 1.06 ps/ps | 3.4, solved 3.2, ill-conditioned |
| 0.42 | 1.263 | -15.5 | Q, master opened on the stored level | 9.4 | Q, master opened on the stored level | 24.9 | 5 | 13 | 1.11 ps/ps | 3.8, solved 3.3, ill-conditioned |
| 0.42 | 1.85 | 26.6 | Q, master opened on the stored level | 47.7 | Q, master opened on the stored level | 21.2 | 5 | 13 | 1.26 ps/ps | 3.8, solved 3.5, ill-conditioned |
| 0.42 | 2.5074 | 64.9 | Q, master opened on the stored level | 83.7 | Q, master opened on the stored level | 18.8 | 4 | 13 | 1.29 ps/ps | 4.1, solved 3.9 |
| 0.51636 | 0.0186 | -229.1 | Q, master opened on the stored level | -153.5 | Q, master opened on the stored level | 75.6 | 5 | 14 | 0.258 ps/ps | 6.2, solved 5.6 |
| 0.51636 | 0.11 | -195.4 | Q, master opened on the stored level | -137.0 | Q, master opened on the stored level | 58.4 | 4 | 14 | 0.418 ps/ps | 4.9, solved 4.3 |
| 0.51636 | 0.23 | -164.9 | Q, master opened on the stored level | -115.9 | Q, master opened on the stored level | 49.0 | 3 | 13 | 0.587 ps/ps | 4.2, solved 4.1 |
| 0.51636 | 0.42 | -130.9 | Q, master opened on the stored level | -89.7 | Q, master opened on the stored level | 41.2 | 4 | 13 | 0.75 ps/ps | 3.9, solved 3.8 |
| 0.51636 | 0.51636 | -116.8 | Q, master opened on the stored level | -78.5 | Q, master opened on the stored level | 38.3 | 3 | 13 | 0.807 ps/ps | 3.9, solved 3.6 |
| 0.51636 | 0.8 | -82.7 | Q, master opened on the stored level | -50.5 | Q, master opened on the stored level | 32.3 | 4 | 14 | 1.08 ps/ps | 3.3, solved 3.5, ill-conditioned |
| 0.51636 | 1.263 | -40.1 | Q, master opened on the stored level | -13.4 | Q, master opened on the stored level | 26.8 | 5 | 13 | 1.08 ps/ps | 3.9, solved 3.6, ill-conditioned |
| 0.51636 | 1.85 | 2.1 | Q, master opened on the stored level | 24.8 | Q, master opened on the stored level | 22.8 | 5 | 13 | 1.15 ps/ps | 4.2, solved 3.8, ill-conditioned |
| 0.51636 | 2.5074 | 40.4 | Q, master opened on the stored level | 60.7 | Q, master opened on the stored level | 20.3 | 5 | 13 | 1.21 ps/ps | 4.4, solved 4.1, ill-conditioned |
| 0.8 | 0.0186 | -289.3 | Q, master opened on the stored level | -187.9 | Q, master opened on the stored level | 101.4 | 4 | 15 | 0.192 ps/ps | 8.4, solved 7.8 |
| 0.8 | 0.11 | -256.2 | Q, master opened on the stored level | -180.9 | Q, master opened on the stored level | 75.2 | 4 | 14 | 0.318 ps/ps | 6.4, solved 5.9 |
| 0.8 | 0.23 | -225.7 | Q, master opened on the stored level | -165.5 | Q, master opened on the stored level | 60.2 | 3 | 14 | 0.457 ps/ps | 5.3, solved 5.1 |
| 0.8 | 0.42 | -192.1 | Q, master opened on the stored level | -142.6 | Q, master opened on the stored level | 49.6 | 4 | 14 | 0.595 ps/ps | 4.9, solved 4.6 |
| 0.8 | 0.51636 | -178.1 | Q, master opened on the stored level | -132.1 | Q, master opened on the stored level | 46.0 | 3 | 13 | 0.674 ps/ps | 4.6, solved 4.7 |
| 0.8 | 0.8 | -144.7 | Q, master opened on the stored level | -105.6 | Q, master opened on the stored level | 39.1 | 5 | 13 | 0.771 ps/ps | 4.7, solved 4.5 |
| 0.8 | 1.263 | -101.8 | Q, master opened on the stored level | -70.2 | Q, master opened on the stored level | 31.6 | 4 | 14 | 0.888 ps/ps | 4.7, solved 4.3, ill-conditioned |
| 0.8 | 1.85 | -59.6 | Q, master opened on the stored level | -32.9 | Q, master opened on the stored level | 26.8 | 4 | 14 | 0.973 ps/ps | 4.9, solved 4.5, ill-conditioned |
| 0.8 | 2.5074 | -20.8 | Q, master opened on the stored level | 2.7 | Q, master opened on the stored level | 23.6 | 5 | 13 | 0.995 ps/ps | 5.4, solved 4.8, ill-conditioned |
| 1.263 | 0.0186 | -365.0 | Q, master opened on the stored level | -228.7 | Q, master opened on the stored level | 136.3 | 6 | 15 | 0.144 ps/ps | 11.2, solved 10.1 |
| 1.263 | 0.11 | -332.7 | Q, master opened on the stored level | -232.7 | Q, master opened on the stored level | 100.0 | 4 | 14 | 0.222 ps/ps | 9.2, solved 8.3 |
| 1.263 | 0.23 | -303.7 | Q, master opened on the stored level | -225.9 | Q, master opened on the stored level | 77.9 | 5 | 14 | 0.345 ps/ps | 7.1, solved 6.7 |
| 1.263 | 0.42 | -270.2 | Q, master opened on the stored level | -208.3 | Q, master opened on the stored level | 61.8 | 3 | 13 | 0.477 ps/ps | 6.1, solved 5.6 |
| 1.263 | 0.51636 | -256.8 | Q, master opened on the stored level | -199.5 | Q, master opened on the stored level | 57.2 | 4 | 12 | 0.519 ps/ps | 6.0, solved 5.8 |
| 1.263 | 0.8 | -223.9 | Q, master opened on the stored level | -176.2 | Q, master opened on the stored level | 47.7 | 4 | 12 | 0.634 ps/ps | 5.7, solved 5.6 |
| 1.263 | 1.263 | -181.0 | Q, master opened on the stored level | -143.4 | Q, master opened on the stored level | 37.6 | 3 | 12 | 0.726 ps/ps | 5.8, solved 5.5 |
| 1.263 | 1.85 | -139.6 | Q, master opened on the stored level | -108.0 | Q, master opened on the stored level | 31.5 | 5 | 13 | 0.787 ps/ps | 6.1, solved 5.6, ill-conditioned |
| 1.263 | 2.5074 | -101.0 | Q, master opened on the stored level | -73.7 | Q, master opened on the stored level | 27.3 | 4 | 13 | 0.814 ps/ps | 6.6, solved 5.7, ill-conditioned |
| 1.85 | 0.0186 | -438.5 | Q, master opened on the stored level | -267.3 | Q, master opened on the stored level | 171.2 | 6 | 15 | 0.118 ps/ps | 13.7, solved 12.6 |
| 1.85 | 0.11 | -408.2 | Q, master opened on the stored level | -281.0 | Q, master opened on the stored level | 127.2 | 5 | 14 | 0.162 ps/ps | 12.5, solved 11.0 |
| 1.85 | 0.23 | -379.3 | Q, master opened on the stored level | -283.8 | Q, master opened on the stored level | 95.5 | 3 | 14 | 0.263 ps/ps | 9.3, solved 8.6 |
| 1.85 | 0.42 | -347.5 | Q, master opened on the stored level | -272.2 | Q, master opened on the stored level | 75.2 | 5 | 12 | 0.382 ps/ps | 7.6, solved 7.6 |
| 1.85 | 0.51636 | -335.7 | Q, master opened on the stored level | -266.0 | Q, master opened on the stored level | 69.7 | 5 | 12 | 0.427 ps/ps | 7.3, solved 7.0 |
| 1.85 | 0.8 | -302.9 | Q, master opened on the stored level | -246.6 | Q, master opened on the stored level | 56.3 | 4 | 12 | 0.519 ps/ps | 6.9, solved 6.9 |
| 1.85 | 1.263 | -261.3 | Q, master opened on the stored level | -217.7 | Q, master opened on the stored level | 43.6 | 5 | 12 | 0.607 ps/ps | 6.9, solved 6.6 |
| 1.85 | 1.85 | -220.9 | Q, master opened on the stored level | -184.9 | Q, master opened on the stored level | 36.1 | 5 | 13 | 0.673 ps/ps | 7.1, solved 6.7 |
| 1.85 | 2.5074 | -182.9 | Q, master opened on the stored level | -152.4 | Q, master opened on the stored level | 30.4 | 4 | 13 | 0.712 ps/ps | 7.5, solved 6.6 |
| 2.5074 | 0.0186 | -506.1 | Q, master opened on the stored level | -301.2 | Q, master opened on the stored level | 204.9 | 4 | 13 | 0.103 ps/ps | 15.7, solved 14.9 |
| 2.5074 | 0.11 | -477.1 | Q, master opened on the stored level | -323.1 | Q, master opened on the stored level | 154.0 | 4 | 14 | 0.13 ps/ps | 15.7, solved 13.7 |
| 2.5074 | 0.23 | -450.4 | Q, master opened on the stored level | -335.4 | Q, master opened on the stored level | 114.9 | 5 | 14 | 0.216 ps/ps | 11.3, solved 10.4 |
| 2.5074 | 0.42 | -420.6 | Q, master opened on the stored level | -330.3 | Q, master opened on the stored level | 90.3 | 5 | 12 | 0.32 ps/ps | 9.1, solved 9.0 |
| 2.5074 | 0.51636 | -407.9 | Q, master opened on the stored level | -326.0 | Q, master opened on the stored level | 81.9 | 4 | 12 | 0.352 ps/ps | 8.8, solved 8.6 |
| 2.5074 | 0.8 | -376.0 | Q, master opened on the stored level | -311.0 | Q, master opened on the stored level | 65.0 | 4 | 12 | 0.444 ps/ps | 8.1, solved 8.0 |
| 2.5074 | 1.263 | -336.0 | Q, master opened on the stored level | -286.2 | Q, master opened on the stored level | 49.9 | 5 | 12 | 0.537 ps/ps | 7.8, solved 7.6 |
| 2.5074 | 1.85 | -295.7 | Q, master opened on the stored level | -256.4 | Q, master opened on the stored level | 39.3 | 3 | 12 | 0.603 ps/ps | 8.0, solved 7.3 |
| 2.5074 | 2.5074 | -258.9 | Q, master opened on the stored level | -226.0 | Q, master opened on the stored level | 32.9 | 5 | 13 | 0.668 ps/ps | 8.0, solved 7.2 |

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
| setup rise D | 63 | 5.9 | 7.8 |
| setup fall D | 72 | 5.4 | 8.1 |
| hold rise D | 72 | 5.4 | 11.1 |
| hold fall D | 99 | 5.0 | 12.5 |
| pulse high CLK | 22 | 2.4 | |
| pulse low CLK | 22 | 3.8 | |
| pulse low RESET_B | 22 | 4.3 | |

| kind | runs per entry |
|---|---|
| recovery | 18.0 |
| removal | 8.0 |
| setup | 13.6 |
| hold | 17.1 |
| all | 15.0 |
| min pulse width | 7.0 |
| CPU seconds per run | 0.55 |

The run made 6100 ngspice runs in 5101 processes (0 more came from the cache, and 0 cache entries could not be read and were rerun) in 56.1 CPU minutes on 7 workers. The results use the records of run tt-20261222T231306Z, 6100 ngspice runs in 56.1 CPU minutes.
