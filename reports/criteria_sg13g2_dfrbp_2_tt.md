# Constraints of sg13g2_dfrbp_2 at tt

Run tt-20261222T230509Z: tt, 1.2 V, 25 C, tau 221.2 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 103.3 | Q, Q_N, from operating point | 134.1 | Q_N, from operating point | 30.9 | 24 | 14 | 0.629 ps/ps | 2.5 |
| 0.0186 | 0.11 | 79.5 | Q, Q_N, from operating point | 102.0 | Q_N, from operating point | 22.4 | 18 | 13 | 0.958 ps/ps | 2.1 |
| 0.0186 | 0.33 | 56.5 | Q, Q_N, from operating point | 72.9 | Q_N, from operating point | 16.4 | 13 | 13 | 1.67 ps/ps | 1.6 |
| 0.0186 | 0.51636 | 44.0 | Q, Q_N, from operating point | 58.2 | Q_N, from operating point | 14.2 | 11 | 9 | 1.99 ps/ps | 1.5 |
| 0.0186 | 0.8 | 28.8 | Q, Q_N, from operating point | 40.0 | Q_N, from operating point | 11.2 | 9 | 10 | 2.41 ps/ps | 1.5 |
| 0.0186 | 1.263 | 8.6 | Q, Q_N, from operating point | 17.2 | Q_N, from operating point | 8.6 | 8 | 11 | 3.45 ps/ps | 1.2 |
| 0.0186 | 1.85 | -11.0 | Q, Q_N, from operating point | -5.5 | Q_N, from operating point | 5.5 | 7 | 12 | 5.69 ps/ps | 0.8 |
| 0.0186 | 2.5074 | -29.3 | Q, Q_N, from operating point | -25.1 | Q_N, from operating point | 4.1 | 8 | 11 | 8.29 ps/ps | 0.6 |
| 0.33 | 0.0186 | 206.1 | Q, Q_N, from operating point | 239.4 | Q_N, from operating point | 33.3 | 18 | 10 | 0.613 ps/ps | 2.6 |
| 0.33 | 0.11 | 181.5 | Q, Q_N, from operating point | 206.3 | Q_N, from operating point | 24.9 | 11 | 8 | 0.894 ps/ps | 2.2 |
| 0.33 | 0.33 | 155.4 | Q, Q_N, from operating point | 173.9 | Q_N, from operating point | 18.6 | 8 | 10 | 1.48 ps/ps | 1.8 |
| 0.33 | 0.51636 | 141.9 | Q, Q_N, from operating point | 157.8 | Q_N, from operating point | 15.9 | 8 | 10 | 1.77 ps/ps | 1.7 |
| 0.33 | 0.8 | 126.2 | Q, Q_N, from operating point | 138.7 | Q_N, from operating point | 12.5 | 7 | 9 | 2.22 ps/ps | 1.6 |
| 0.33 | 1.263 | 106.1 | Q, Q_N, from operating point | 114.9 | Q_N, from operating point | 8.8 | 7 | 9 | 3.25 ps/ps | 1.3 |
| 0.33 | 1.85 | 86.0 | Q, Q_N, from operating point | 91.7 | Q_N, from operating point | 5.7 | 7 | 8 | 5.48 ps/ps | 0.9 |
| 0.33 | 2.5074 | 67.4 | Q, Q_N, from operating point | 71.6 | Q_N, from operating point | 4.2 | 6 | 9 | 8.3 ps/ps | 0.6 |
| 0.51636 | 0.0186 | 252.0 | Q, Q_N, from operating point | 289.0 | Q_N, from operating point | 37.0 | 10 | 10 | 0.569 ps/ps | 2.8 |
| 0.51636 | 0.11 | 225.7 | Q, Q_N, from operating point | 254.9 | Q_N, from operating point | 29.2 | 7 | 9 | 0.79 ps/ps | 2.5 |
| 0.51636 | 0.33 | 198.7 | Q, Q_N, from operating point | 220.1 | Q_N, from operating point | 21.4 | 6 | 10 | 1.24 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 184.3 | Q, Q_N, from operating point | 202.5 | Q_N, from operating point | 18.2 | 6 | 9 | 1.56 ps/ps | 2.0 |
| 0.51636 | 0.8 | 168.1 | Q, Q_N, from operating point | 182.3 | Q_N, from operating point | 14.2 | 6 | 9 | 1.98 ps/ps | 1.8 |
| 0.51636 | 1.263 | 147.9 | Q, Q_N, from operating point | 157.7 | Q_N, from operating point | 9.7 | 9 | 10 | 2.9 ps/ps | 1.4 |
| 0.51636 | 1.85 | 127.9 | Q, Q_N, from operating point | 134.3 | Q_N, from operating point | 6.4 | 7 | 10 | 4.85 ps/ps | 1.0 |
| 0.51636 | 2.5074 | 109.3 | Q, Q_N, from operating point | 113.8 | Q_N, from operating point | 4.6 | 5 | 9 | 7.33 ps/ps | 0.7 |
| 0.8 | 0.0186 | 309.5 | Q, Q_N, from operating point | 351.6 | Q_N, from operating point | 42.1 | 9 | 9 | 0.51 ps/ps | 3.1 |
| 0.8 | 0.11 | 281.9 | Q, Q_N, from operating point | 316.3 | Q_N, from operating point | 34.4 | 5 | 9 | 0.694 ps/ps | 2.9 |
| 0.8 | 0.33 | 253.0 | Q, Q_N, from operating point | 278.4 | Q_N, from operating point | 25.3 | 7 | 10 | 1.07 ps/ps | 2.5 |
| 0.8 | 0.51636 | 237.5 | Q, Q_N, from operating point | 259.2 | Q_N, from operating point | 21.7 | 5 | 10 | 1.34 ps/ps | 2.3 |
| 0.8 | 0.8 | 220.3 | Q, Q_N, from operating point | 237.5 | Q_N, from operating point | 17.2 | 5 | 10 | 1.67 ps/ps | 2.1 |
| 0.8 | 1.263 | 200.1 | Q, Q_N, from operating point | 211.4 | Q_N, from operating point | 11.2 | 8 | 9 | 2.48 ps/ps | 1.7 |
| 0.8 | 1.85 | 179.2 | Q, Q_N, from operating point | 186.8 | Q_N, from operating point | 7.6 | 6 | 9 | 4.04 ps/ps | 1.2 |
| 0.8 | 2.5074 | 160.6 | Q, Q_N, from operating point | 166.0 | Q_N, from operating point | 5.4 | 6 | 10 | 6.14 ps/ps | 0.9 |
| 1.263 | 0.0186 | 386.3 | Q, Q_N, from operating point | 436.8 | Q_N, from operating point | 50.5 | 8 | 8 | 0.434 ps/ps | 3.6 |
| 1.263 | 0.11 | 357.4 | Q, Q_N, from operating point | 400.1 | Q_N, from operating point | 42.8 | 5 | 9 | 0.583 ps/ps | 3.4 |
| 1.263 | 0.33 | 327.2 | Q, Q_N, from operating point | 358.6 | Q_N, from operating point | 31.4 | 5 | 10 | 0.885 ps/ps | 3.0 |
| 1.263 | 0.51636 | 310.3 | Q, Q_N, from operating point | 337.2 | Q_N, from operating point | 26.9 | 5 | 10 | 1.1 ps/ps | 2.8 |
| 1.263 | 0.8 | 293.2 | Q, Q_N, from operating point | 313.6 | Q_N, from operating point | 20.5 | 8 | 9 | 1.41 ps/ps | 2.5 |
| 1.263 | 1.263 | 271.1 | Q, Q_N, from operating point | 285.0 | Q_N, from operating point | 14.0 | 7 | 10 | 2.01 ps/ps | 2.1 |
| 1.263 | 1.85 | 250.1 | Q, Q_N, from operating point | 259.5 | Q_N, from operating point | 9.3 | 8 | 9 | 3.1 ps/ps | 1.6 |
| 1.263 | 2.5074 | 230.7 | Q, Q_N, from operating point | 237.4 | Q_N, from operating point | 6.8 | 5 | 10 | 4.74 ps/ps | 1.1 |
| 1.85 | 0.0186 | 465.4 | Q, Q_N, from operating point | 529.3 | Q_N, from operating point | 64.0 | 5 | 11 | 0.363 ps/ps | 4.3 |
| 1.85 | 0.11 | 437.7 | Q, Q_N, from operating point | 491.2 | Q_N, from operating point | 53.4 | 6 | 10 | 0.486 ps/ps | 4.1 |
| 1.85 | 0.33 | 406.3 | Q, Q_N, from operating point | 445.8 | Q_N, from operating point | 39.5 | 5 | 9 | 0.726 ps/ps | 3.7 |
| 1.85 | 0.51636 | 390.3 | Q, Q_N, from capture | 422.6 | Q_N, from operating point | 32.4 | 5 | 10 | 0.906 ps/ps | 3.4 |
| 1.85 | 0.8 | 371.1 | Q, Q_N, from operating point | 397.0 | Q_N, from operating point | 25.9 | 8 | 9 | 1.15 ps/ps | 3.1 |
| 1.85 | 1.263 | 349.0 | Q, Q_N, from operating point | 366.9 | Q_N, from operating point | 17.9 | 5 | 10 | 1.57 ps/ps | 2.7 |
| 1.85 | 1.85 | 327.8 | Q, Q_N, from capture | 339.5 | Q_N, from operating point | 11.7 | 5 | 10 | 2.36 ps/ps | 2.0 |
| 1.85 | 2.5074 | 308.3 | Q, Q_N, from capture | 316.5 | Q_N, from operating point | 8.2 | 5 | 10 | 3.71 ps/ps | 1.4 |
| 2.5074 | 0.0186 | 543.3 | Q, Q_N, from operating point | 619.0 | Q_N, from operating point | 75.7 | 5 | 9 | 0.304 ps/ps | 5.2 |
| 2.5074 | 0.11 | 515.7 | Q, Q_N, from operating point | 579.9 | Q_N, from operating point | 64.2 | 5 | 10 | 0.415 ps/ps | 4.8 |
| 2.5074 | 0.33 | 484.2 | Q, Q_N, from operating point | 532.0 | Q_N, from operating point | 47.8 | 6 | 9 | 0.613 ps/ps | 4.4 |
| 2.5074 | 0.51636 | 468.6 | Q, Q_N, from capture | 507.3 | Q_N, from operating point | 38.7 | 5 | 10 | 0.757 ps/ps | 4.1 |
| 2.5074 | 0.8 | 449.1 | Q, Q_N, from operating point | 480.0 | Q_N, from operating point | 30.9 | 7 | 9 | 0.983 ps/ps | 3.6 |
| 2.5074 | 1.263 | 427.0 | Q, Q_N, from capture | 448.1 | Q_N, from operating point | 21.1 | 5 | 10 | 1.29 ps/ps | 3.2 |
| 2.5074 | 1.85 | 404.1 | Q, Q_N, from capture | 419.6 | Q_N, from operating point | 15.4 | 5 | 9 | 1.88 ps/ps | 2.6 |
| 2.5074 | 2.5074 | 386.4 | Q, Q_N, from operating point | 395.5 | Q_N, from operating point | 9.1 | 7 | 9 | 2.81 ps/ps | 1.9 |

0 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -100.2 | Q, Q_N, from capture | -100.2 | Q, Q_N, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.11 | -77.3 | Q, Q_N, from capture | -77.3 | Q, Q_N, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | -48.4 | Q, Q_N, from capture | -48.4 | Q, Q_N, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -42.1 | Q, Q_N, from capture | -42.1 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -7.2 | Q, Q_N, from capture | -7.2 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 30.9 | Q, Q_N, from capture | 30.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.0186 | -173.7 | Q, Q_N, from capture | -173.7 | Q, Q_N, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.11 | -149.9 | Q, Q_N, from capture | -149.9 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.42 | -118.3 | Q, Q_N, from capture | -118.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.51636 | -112.1 | Q, Q_N, from capture | -112.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 1.263 | -76.8 | Q, Q_N, from capture | -76.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 2.5074 | -37.9 | Q, Q_N, from capture | -37.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -248.4 | Q, Q_N, from capture | -248.4 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.11 | -223.0 | Q, Q_N, from capture | -223.0 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | -188.7 | Q, Q_N, from capture | -188.7 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -181.4 | Q, Q_N, from capture | -181.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | -145.5 | Q, Q_N, from capture | -145.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -106.8 | Q, Q_N, from capture | -106.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -305.3 | Q, Q_N, from capture | -305.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.11 | -278.9 | Q, Q_N, from capture | -278.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | -242.4 | Q, Q_N, from capture | -242.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -235.1 | Q, Q_N, from capture | -235.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | -197.7 | Q, Q_N, from capture | -197.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | -158.4 | Q, Q_N, from capture | -158.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -381.2 | Q, Q_N, from capture | -381.2 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.11 | -355.2 | Q, Q_N, from capture | -355.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -315.5 | Q, Q_N, from capture | -315.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -308.1 | Q, Q_N, from capture | -308.1 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -269.4 | Q, Q_N, from capture | -269.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -229.0 | Q, Q_N, from capture | -229.0 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -462.1 | Q, Q_N, from capture | -462.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.11 | -435.4 | Q, Q_N, from capture | -435.4 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -395.7 | Q, Q_N, from capture | -395.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -388.4 | Q, Q_N, from capture | -388.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -347.3 | Q, Q_N, from capture | -347.3 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | -306.7 | Q, Q_N, from capture | -306.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -540.5 | Q, Q_N, from capture | -540.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.11 | -513.4 | Q, Q_N, from operating point | -513.4 | Q, Q_N, from operating point | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -473.7 | Q, Q_N, from operating point | -473.7 | Q, Q_N, from operating point | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -465.4 | Q, Q_N, from operating point | -465.4 | Q, Q_N, from operating point | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -424.3 | Q, Q_N, from operating point | -424.3 | Q, Q_N, from operating point | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -383.3 | Q, Q_N, from capture | -383.3 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |

0 of 42 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 63 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.2 | Q, Q_N, master opened on the stored level | 125.4 | Q_N, master opened on the stored level | 30.1 | 16 | 10 | 0.656 ps/ps | 2.4 |
| 0.0186 | 0.07 | 79.0 | Q, Q_N, master opened on the stored level | 103.6 | Q_N, master opened on the stored level | 24.5 | 11 | 6 | 0.824 ps/ps | 2.2 |
| 0.0186 | 0.16 | 64.1 | Q, Q_N, master opened on the stored level | 83.6 | Q_N, master opened on the stored level | 19.5 | 11 | 8 | 1.23 ps/ps | 1.8 |
| 0.0186 | 0.42 | 40.9 | Q, Q_N, master opened on the stored level | 56.3 | Q_N, master opened on the stored level | 15.4 | 8 | 13 | 1.8 ps/ps | 1.6, solved 1.6 |
| 0.0186 | 0.51636 | 34.7 | Q, Q_N, master opened on the stored level | 48.8 | Q_N, master opened on the stored level | 14.1 | 8 | 13 | 2 ps/ps | 1.5, solved 1.4 |
| 0.0186 | 0.8 | 19.2 | Q, Q_N, master opened on the stored level | 30.8 | Q_N, master opened on the stored level | 11.5 | 8 | 13 | 2.19 ps/ps | 1.6, solved 1.4 |
| 0.0186 | 1.263 | -0.6 | Q, Q_N, master opened on the stored level | 7.5 | Q_N, master opened on the stored level | 8.2 | 7 | 16 | 3.75 ps/ps | 1.1, solved 1.0 |
| 0.0186 | 1.85 | -20.3 | Q, Q_N, master opened on the stored level | -14.8 | Q_N, master opened on the stored level | 5.4 | 5 | 10 | 6.26 ps/ps | 0.8 |
| 0.0186 | 2.5074 | -38.6 | Q, Q_N, master opened on the stored level | -34.6 | Q_N, master opened on the stored level | 4.0 | 6 | 9 | 8.94 ps/ps | 0.6 |
| 0.23 | 0.0186 | 174.7 | Q, Q_N, master opened on the stored level | 204.5 | Q_N, master opened on the stored level | 29.8 | 11 | 7 | 0.649 ps/ps | 2.4 |
| 0.23 | 0.07 | 157.7 | Q, Q_N, master opened on the stored level | 182.9 | Q_N, master opened on the stored level | 25.2 | 10 | 7 | 0.811 ps/ps | 2.3 |
| 0.23 | 0.16 | 141.0 | Q, Q_N, master opened on the stored level | 162.2 | Q_N, master opened on the stored level | 21.2 | 7 | 7 | 1.1 ps/ps | 2.0 |
| 0.23 | 0.42 | 115.2 | Q, Q_N, master opened on the stored level | 131.8 | Q_N, master opened on the stored level | 16.6 | 8 | 7 | 1.65 ps/ps | 1.7 |
| 0.23 | 0.51636 | 108.5 | Q, Q_N, master opened on the stored level | 123.7 | Q_N, master opened on the stored level | 15.2 | 6 | 7 | 1.96 ps/ps | 1.6 |
| 0.23 | 0.8 | 92.1 | Q, Q_N, master opened on the stored level | 104.5 | Q_N, master opened on the stored level | 12.4 | 6 | 7 | 2.25 ps/ps | 1.6 |
| 0.23 | 1.263 | 71.8 | Q, Q_N, master opened on the stored level | 80.5 | Q_N, master opened on the stored level | 8.7 | 6 | 7 | 3.35 ps/ps | 1.2 |
| 0.23 | 1.85 | 51.4 | Q, Q_N, master opened on the stored level | 57.3 | Q_N, master opened on the stored level | 5.8 | 6 | 7 | 5.41 ps/ps | 0.9 |
| 0.23 | 2.5074 | 32.5 | Q, Q_N, master opened on the stored level | 36.8 | Q_N, master opened on the stored level | 4.3 | 7 | 7 | 8.03 ps/ps | 0.7 |
| 0.42 | 0.0186 | 229.3 | Q, Q_N, master opened on the stored level | 263.3 | Q_N, master opened on the stored level | 34.1 | 9 | 7 | 0.589 ps/ps | 2.7 |
| 0.42 | 0.07 | 211.4 | Q, Q_N, master opened on the stored level | 240.9 | Q_N, master opened on the stored level | 29.5 | 4 | 6 | 0.738 ps/ps | 2.5 |
| 0.42 | 0.16 | 193.0 | Q, Q_N, master opened on the stored level | 218.1 | Q_N, master opened on the stored level | 25.1 | 6 | 7 | 0.946 ps/ps | 2.3 |
| 0.42 | 0.42 | 164.1 | Q, Q_N, master opened on the stored level | 183.9 | Q_N, master opened on the stored level | 19.8 | 6 | 7 | 1.4 ps/ps | 2.1 |
| 0.42 | 0.51636 | 156.6 | Q, Q_N, master opened on the stored level | 175.0 | Q_N, master opened on the stored level | 18.3 | 6 | 6 | 1.54 ps/ps | 2.0 |
| 0.42 | 0.8 | 139.7 | Q, Q_N, master opened on the stored level | 154.1 | Q_N, master opened on the stored level | 14.4 | 5 | 7 | 1.9 ps/ps | 1.9 |
| 0.42 | 1.263 | 118.5 | Q, Q_N, master opened on the stored level | 128.5 | Q_N, master opened on the stored level | 10.0 | 5 | 7 | 2.88 ps/ps | 1.5 |
| 0.42 | 1.85 | 97.7 | Q, Q_N, master opened on the stored level | 104.4 | Q_N, master opened on the stored level | 6.7 | 5 | 7 | 4.7 ps/ps | 1.0 |
| 0.42 | 2.5074 | 78.6 | Q, Q_N, master opened on the stored level | 83.4 | Q_N, master opened on the stored level | 4.8 | 6 | 7 | 7.33 ps/ps | 0.7 |
| 0.51636 | 0.0186 | 252.1 | Q, Q_N, master opened on the stored level | 288.2 | Q_N, master opened on the stored level | 36.1 | 8 | 7 | 0.56 ps/ps | 2.8 |
| 0.51636 | 0.07 | 233.3 | Q, Q_N, master opened on the stored level | 265.7 | Q_N, master opened on the stored level | 32.4 | 4 | 6 | 0.678 ps/ps | 2.7 |
| 0.51636 | 0.16 | 214.1 | Q, Q_N, master opened on the stored level | 241.7 | Q_N, master opened on the stored level | 27.6 | 4 | 7 | 0.891 ps/ps | 2.5 |
| 0.51636 | 0.42 | 184.6 | Q, Q_N, master opened on the stored level | 205.9 | Q_N, master opened on the stored level | 21.3 | 5 | 7 | 1.28 ps/ps | 2.3 |
| 0.51636 | 0.51636 | 177.1 | Q, Q_N, master opened on the stored level | 196.6 | Q_N, master opened on the stored level | 19.5 | 4 | 7 | 1.44 ps/ps | 2.1 |
| 0.51636 | 0.8 | 159.3 | Q, Q_N, master opened on the stored level | 174.6 | Q_N, master opened on the stored level | 15.3 | 5 | 7 | 1.82 ps/ps | 2.0 |
| 0.51636 | 1.263 | 137.7 | Q, Q_N, master opened on the stored level | 148.3 | Q_N, master opened on the stored level | 10.7 | 5 | 7 | 2.62 ps/ps | 1.6 |
| 0.51636 | 1.85 | 116.9 | Q, Q_N, master opened on the stored level | 123.8 | Q_N, master opened on the stored level | 6.9 | 5 | 7 | 4.24 ps/ps | 1.1 |
| 0.51636 | 2.5074 | 97.8 | Q, Q_N, master opened on the stored level | 102.6 | Q_N, master opened on the stored level | 4.8 | 5 | 7 | 6.94 ps/ps | 0.8 |
| 0.8 | 0.0186 | 307.1 | Q, Q_N, master opened on the stored level | 349.8 | Q_N, master opened on the stored level | 42.7 | 7 | 7 | 0.49 ps/ps | 3.2 |
| 0.8 | 0.07 | 287.5 | Q, Q_N, master opened on the stored level | 326.5 | Q_N, master opened on the stored level | 39.0 | 4 | 6 | 0.572 ps/ps | 3.2 |
| 0.8 | 0.16 | 266.5 | Q, Q_N, master opened on the stored level | 300.7 | Q_N, master opened on the stored level | 34.2 | 6 | 6 | 0.71 ps/ps | 3.1 |
| 0.8 | 0.42 | 235.3 | Q, Q_N, master opened on the stored level | 260.7 | Q_N, master opened on the stored level | 25.4 | 6 | 7 | 1.07 ps/ps | 2.7 |
| 0.8 | 0.51636 | 226.9 | Q, Q_N, master opened on the stored level | 250.2 | Q_N, master opened on the stored level | 23.2 | 4 | 7 | 1.18 ps/ps | 2.6 |
| 0.8 | 0.8 | 208.3 | Q, Q_N, master opened on the stored level | 226.3 | Q_N, master opened on the stored level | 18.0 | 4 | 7 | 1.5 ps/ps | 2.4 |
| 0.8 | 1.263 | 185.8 | Q, Q_N, master opened on the stored level | 197.7 | Q_N, master opened on the stored level | 11.9 | 4 | 7 | 2.24 ps/ps | 1.9 |
| 0.8 | 1.85 | 163.3 | Q, Q_N, master opened on the stored level | 171.5 | Q_N, master opened on the stored level | 8.2 | 7 | 6 | 3.69 ps/ps | 1.3 |
| 0.8 | 2.5074 | 143.7 | Q, Q_N, master opened on the stored level | 149.5 | Q_N, master opened on the stored level | 5.8 | 5 | 7 | 5.89 ps/ps | 0.9 |
| 1.263 | 0.0186 | 374.0 | Q, Q_N, master opened on the stored level | 429.3 | Q_N, master opened on the stored level | 55.2 | 7 | 8 | 0.398 ps/ps | 4.0 |
| 1.263 | 0.07 | 354.4 | Q, Q_N, master opened on the stored level | 404.4 | Q_N, master opened on the stored level | 50.0 | 4 | 7 | 0.466 ps/ps | 3.9 |
| 1.263 | 0.16 | 332.5 | Q, Q_N, master opened on the stored level | 376.3 | Q_N, master opened on the stored level | 43.8 | 4 | 7 | 0.583 ps/ps | 3.8 |
| 1.263 | 0.42 | 298.7 | Q, Q_N, master opened on the stored level | 331.2 | Q_N, master opened on the stored level | 32.5 | 6 | 7 | 0.85 ps/ps | 3.4 |
| 1.263 | 0.51636 | 289.5 | Q, Q_N, master opened on the stored level | 319.2 | Q_N, master opened on the stored level | 29.7 | 4 | 7 | 0.943 ps/ps | 3.3 |
| 1.263 | 0.8 | 270.0 | Q, Q_N, master opened on the stored level | 292.6 | Q_N, master opened on the stored level | 22.6 | 4 | 7 | 1.15 ps/ps | 3.1 |
| 1.263 | 1.263 | 245.8 | Q, Q_N, master opened on the stored level | 261.2 | Q_N, master opened on the stored level | 15.4 | 6 | 7 | 1.8 ps/ps | 2.3 |
| 1.263 | 1.85 | 223.3 | Q, Q_N, master opened on the stored level | 232.6 | Q_N, master opened on the stored level | 9.4 | 4 | 7 | 3.06 ps/ps | 1.6 |
| 1.263 | 2.5074 | 202.8 | Q, Q_N, master opened on the stored level | 209.5 | Q_N, master opened on the stored level | 6.6 | 4 | 7 | 4.95 ps/ps | 1.1 |
| 2.5074 | 0.0186 | 494.5 | Q, Q_N, master opened on the stored level | 578.9 | Q_N, master opened on the stored level | 84.4 | 7 | 8 | 0.256 ps/ps | 6.2 |
| 2.5074 | 0.07 | 474.8 | Q, Q_N, master opened on the stored level | 551.2 | Q_N, master opened on the stored level | 76.4 | 3 | 7 | 0.308 ps/ps | 5.9 |
| 2.5074 | 0.16 | 453.0 | Q, Q_N, master opened on the stored level | 518.9 | Q_N, master opened on the stored level | 65.9 | 3 | 7 | 0.39 ps/ps | 5.6 |
| 2.5074 | 0.42 | 417.1 | Q, Q_N, master opened on the stored level | 465.6 | Q_N, master opened on the stored level | 48.5 | 6 | 7 | 0.572 ps/ps | 5.0 |
| 2.5074 | 0.51636 | 407.9 | Q, Q_N, master opened on the stored level | 451.9 | Q_N, master opened on the stored level | 44.1 | 3 | 7 | 0.64 ps/ps | 4.8 |
| 2.5074 | 0.8 | 386.4 | Q, Q_N, master opened on the stored level | 420.2 | Q_N, master opened on the stored level | 33.8 | 6 | 7 | 0.813 ps/ps | 4.4 |
| 2.5074 | 1.263 | 361.3 | Q, Q_N, master opened on the stored level | 383.5 | Q_N, master opened on the stored level | 22.2 | 4 | 6 | 1.21 ps/ps | 3.4 |
| 2.5074 | 1.85 | 337.0 | Q, Q_N, master opened on the stored level | 351.5 | Q_N, master opened on the stored level | 14.5 | 6 | 7 | 2.05 ps/ps | 2.3 |
| 2.5074 | 2.5074 | 315.7 | Q, Q_N, master opened on the stored level | 325.7 | Q_N, master opened on the stored level | 9.9 | 4 | 6 | 3.4 ps/ps | 1.6 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 72 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 100.2 | Q, Q_N, master opened on the stored level | 122.4 | Q_N, master opened on the stored level | 22.2 | 16 | 9 | 1.19 ps/ps | 1.1 |
| 0.0186 | 0.11 | 61.1 | Q, Q_N, master opened on the stored level | 81.8 | Q_N, master opened on the stored level | 20.8 | 11 | 8 | 1.54 ps/ps | 1.2 |
| 0.0186 | 0.23 | 27.5 | Q, Q_N, master opened on the stored level | 47.2 | Q_N, master opened on the stored level | 19.8 | 12 | 14 | 1.76 ps/ps | 1.2, solved 1.3 |
| 0.0186 | 0.33 | 6.8 | Q, Q_N, master opened on the stored level | 25.9 | Q_N, master opened on the stored level | 19.2 | 9 | 14 | 1.72 ps/ps | 1.4, solved 1.3 |
| 0.0186 | 0.51636 | -23.3 | Q, Q_N, master opened on the stored level | -5.0 | Q_N, master opened on the stored level | 18.3 | 8 | 14 | 1.8 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 0.8 | -58.6 | Q, Q_N, master opened on the stored level | -40.6 | Q_N, master opened on the stored level | 17.9 | 7 | 13 | 1.83 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 1.263 | -102.2 | Q, Q_N, master opened on the stored level | -84.6 | Q_N, master opened on the stored level | 17.6 | 6 | 7 | 1.92 ps/ps | 2.0 |
| 0.0186 | 1.85 | -145.1 | Q, Q_N, master opened on the stored level | -127.3 | Q_N, master opened on the stored level | 17.8 | 5 | 6 | 1.88 ps/ps | 2.3 |
| 0.0186 | 2.5074 | -183.1 | Q, Q_N, master opened on the stored level | -165.5 | Q_N, master opened on the stored level | 17.6 | 5 | 7 | 2.02 ps/ps | 2.4 |
| 0.16 | 0.0186 | 159.8 | Q, Q_N, master opened on the stored level | 182.0 | Q_N, master opened on the stored level | 22.2 | 12 | 6 | 1.19 ps/ps | 1.2 |
| 0.16 | 0.11 | 121.5 | Q, Q_N, master opened on the stored level | 142.1 | Q_N, master opened on the stored level | 20.5 | 10 | 7 | 1.53 ps/ps | 1.2 |
| 0.16 | 0.23 | 88.4 | Q, Q_N, master opened on the stored level | 107.6 | Q_N, master opened on the stored level | 19.3 | 5 | 7 | 1.75 ps/ps | 1.3 |
| 0.16 | 0.33 | 67.4 | Q, Q_N, master opened on the stored level | 86.3 | Q_N, master opened on the stored level | 18.9 | 5 | 6 | 1.81 ps/ps | 1.4 |
| 0.16 | 0.51636 | 36.2 | Q, Q_N, master opened on the stored level | 54.9 | Q_N, master opened on the stored level | 18.7 | 8 | 13 | 1.81 ps/ps | 1.6, solved 1.6 |
| 0.16 | 0.8 | 0.3 | Q, Q_N, master opened on the stored level | 18.4 | Q_N, master opened on the stored level | 18.2 | 6 | 13 | 1.88 ps/ps | 1.7, solved 1.7 |
| 0.16 | 1.263 | -44.2 | Q, Q_N, master opened on the stored level | -26.3 | Q_N, master opened on the stored level | 17.9 | 6 | 12 | 1.96 ps/ps | 1.9, solved 1.9 |
| 0.16 | 1.85 | -87.1 | Q, Q_N, master opened on the stored level | -69.3 | Q_N, master opened on the stored level | 17.7 | 5 | 12 | 1.96 ps/ps | 2.2, solved 2.2 |
| 0.16 | 2.5074 | -126.0 | Q, Q_N, master opened on the stored level | -108.0 | Q_N, master opened on the stored level | 18.1 | 5 | 7 | 2.01 ps/ps | 2.4 |
| 0.33 | 0.0186 | 223.4 | Q, Q_N, master opened on the stored level | 245.2 | Q_N, master opened on the stored level | 21.8 | 9 | 7 | 1.14 ps/ps | 1.2 |
| 0.33 | 0.11 | 186.0 | Q, Q_N, master opened on the stored level | 205.7 | Q_N, master opened on the stored level | 19.7 | 4 | 7 | 1.55 ps/ps | 1.2 |
| 0.33 | 0.23 | 152.4 | Q, Q_N, master opened on the stored level | 171.4 | Q_N, master opened on the stored level | 18.9 | 5 | 6 | 1.8 ps/ps | 1.2 |
| 0.33 | 0.33 | 131.0 | Q, Q_N, master opened on the stored level | 149.9 | Q_N, master opened on the stored level | 18.9 | 4 | 6 | 1.81 ps/ps | 1.4 |
| 0.33 | 0.51636 | 99.9 | Q, Q_N, master opened on the stored level | 118.3 | Q_N, master opened on the stored level | 18.4 | 4 | 7 | 1.89 ps/ps | 1.5 |
| 0.33 | 0.8 | 62.6 | Q, Q_N, master opened on the stored level | 81.1 | Q_N, master opened on the stored level | 18.5 | 7 | 7 | 1.89 ps/ps | 1.7 |
| 0.33 | 1.263 | 17.0 | Q, Q_N, master opened on the stored level | 35.5 | Q_N, master opened on the stored level | 18.5 | 6 | 13 | 1.82 ps/ps | 2.1, solved 1.9 |
| 0.33 | 1.85 | -27.2 | Q, Q_N, master opened on the stored level | -8.4 | Q_N, master opened on the stored level | 18.8 | 8 | 13 | 1.89 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.33 | 2.5074 | -66.7 | Q, Q_N, master opened on the stored level | -47.7 | Q_N, master opened on the stored level | 19.0 | 6 | 13 | 1.94 ps/ps | 2.5, solved 2.3 |
| 0.42 | 0.0186 | 251.0 | Q, Q_N, master opened on the stored level | 274.1 | Q_N, master opened on the stored level | 23.1 | 9 | 6 | 1.05 ps/ps | 1.3 |
| 0.42 | 0.11 | 214.5 | Q, Q_N, master opened on the stored level | 234.6 | Q_N, master opened on the stored level | 20.1 | 4 | 7 | 1.51 ps/ps | 1.2 |
| 0.42 | 0.23 | 180.9 | Q, Q_N, master opened on the stored level | 200.2 | Q_N, master opened on the stored level | 19.3 | 4 | 6 | 1.78 ps/ps | 1.2 |
| 0.42 | 0.33 | 159.9 | Q, Q_N, master opened on the stored level | 178.9 | Q_N, master opened on the stored level | 19.0 | 4 | 7 | 1.93 ps/ps | 1.3 |
| 0.42 | 0.51636 | 128.3 | Q, Q_N, master opened on the stored level | 147.2 | Q_N, master opened on the stored level | 18.9 | 4 | 6 | 1.87 ps/ps | 1.5 |
| 0.42 | 0.8 | 91.1 | Q, Q_N, master opened on the stored level | 109.9 | Q_N, master opened on the stored level | 18.8 | 4 | 7 | 1.9 ps/ps | 1.7 |
| 0.42 | 1.263 | 45.1 | Q, Q_N, master opened on the stored level | 64.3 | Q_N, master opened on the stored level | 19.2 | 5 | 12 | 1.81 ps/ps | 2.1, solved 2.0 |
| 0.42 | 1.85 | 0.3 | Q, Q_N, master opened on the stored level | 20.0 | Q_N, master opened on the stored level | 19.7 | 6 | 12 | 1.81 ps/ps | 2.4, solved 2.2, ill-conditioned |
| 0.42 | 2.5074 | -39.6 | Q, Q_N, master opened on the stored level | -19.6 | Q_N, master opened on the stored level | 20.1 | 6 | 12 | 1.9 ps/ps | 2.5, solved 2.4, ill-conditioned |
| 0.51636 | 0.0186 | 278.2 | Q, Q_N, master opened on the stored level | 301.4 | Q_N, master opened on the stored level | 23.1 | 8 | 6 | 0.937 ps/ps | 1.5 |
| 0.51636 | 0.11 | 241.7 | Q, Q_N, master opened on the stored level | 261.8 | Q_N, master opened on the stored level | 20.1 | 4 | 6 | 1.45 ps/ps | 1.2 |
| 0.51636 | 0.23 | 209.2 | Q, Q_N, master opened on the stored level | 228.0 | Q_N, master opened on the stored level | 18.8 | 3 | 7 | 1.76 ps/ps | 1.2 |
| 0.51636 | 0.33 | 187.2 | Q, Q_N, master opened on the stored level | 206.7 | Q_N, master opened on the stored level | 19.5 | 6 | 6 | 1.87 ps/ps | 1.3 |
| 0.51636 | 0.51636 | 155.7 | Q, Q_N, master opened on the stored level | 174.7 | Q_N, master opened on the stored level | 19.1 | 4 | 7 | 1.89 ps/ps | 1.5 |
| 0.51636 | 0.8 | 118.4 | Q, Q_N, master opened on the stored level | 137.9 | Q_N, master opened on the stored level | 19.5 | 4 | 6 | 1.87 ps/ps | 1.7 |
| 0.51636 | 1.263 | 72.0 | Q, Q_N, master opened on the stored level | 91.8 | Q_N, master opened on the stored level | 19.8 | 5 | 6 | 1.84 ps/ps | 2.1 |
| 0.51636 | 1.85 | 27.0 | Q, Q_N, master opened on the stored level | 47.5 | Q_N, master opened on the stored level | 20.5 | 6 | 12 | 1.82 ps/ps | 2.4, solved 2.2 |
| 0.51636 | 2.5074 | -13.4 | Q, Q_N, master opened on the stored level | 7.7 | Q_N, master opened on the stored level | 21.1 | 6 | 13 | 1.89 ps/ps | 2.5, solved 2.4, ill-conditioned |
| 0.8 | 0.0186 | 344.4 | Q, Q_N, master opened on the stored level | 370.1 | Q_N, master opened on the stored level | 25.7 | 6 | 7 | 0.746 ps/ps | 1.8 |
| 0.8 | 0.11 | 308.8 | Q, Q_N, master opened on the stored level | 330.1 | Q_N, master opened on the stored level | 21.4 | 4 | 7 | 1.25 ps/ps | 1.4 |
| 0.8 | 0.23 | 276.2 | Q, Q_N, master opened on the stored level | 295.8 | Q_N, master opened on the stored level | 19.6 | 4 | 7 | 1.73 ps/ps | 1.3 |
| 0.8 | 0.33 | 255.5 | Q, Q_N, master opened on the stored level | 275.3 | Q_N, master opened on the stored level | 19.8 | 3 | 7 | 1.82 ps/ps | 1.3 |
| 0.8 | 0.51636 | 224.0 | Q, Q_N, master opened on the stored level | 244.0 | Q_N, master opened on the stored level | 20.0 | 4 | 6 | 1.81 ps/ps | 1.6 |
| 0.8 | 0.8 | 186.7 | Q, Q_N, master opened on the stored level | 206.8 | Q_N, master opened on the stored level | 20.1 | 4 | 7 | 1.89 ps/ps | 1.7 |
| 0.8 | 1.263 | 140.3 | Q, Q_N, master opened on the stored level | 161.3 | Q_N, master opened on the stored level | 21.1 | 4 | 6 | 1.8 ps/ps | 2.1 |
| 0.8 | 1.85 | 94.5 | Q, Q_N, master opened on the stored level | 116.7 | Q_N, master opened on the stored level | 22.2 | 6 | 6 | 1.86 ps/ps | 2.3 |
| 0.8 | 2.5074 | 53.4 | Q, Q_N, master opened on the stored level | 76.4 | Q_N, master opened on the stored level | 23.0 | 5 | 11 | 1.81 ps/ps | 2.6, solved 2.6 |
| 1.263 | 0.0186 | 428.2 | Q, Q_N, master opened on the stored level | 458.3 | Q_N, master opened on the stored level | 30.1 | 6 | 7 | 0.533 ps/ps | 2.6 |
| 1.263 | 0.11 | 394.5 | Q, Q_N, master opened on the stored level | 417.4 | Q_N, master opened on the stored level | 22.9 | 3 | 7 | 0.934 ps/ps | 1.9 |
| 1.263 | 0.23 | 362.0 | Q, Q_N, master opened on the stored level | 382.4 | Q_N, master opened on the stored level | 20.5 | 3 | 7 | 1.53 ps/ps | 1.4 |
| 1.263 | 0.33 | 343.0 | Q, Q_N, master opened on the stored level | 362.6 | Q_N, master opened on the stored level | 19.6 | 3 | 7 | 1.68 ps/ps | 1.5 |
| 1.263 | 0.51636 | 311.4 | Q, Q_N, master opened on the stored level | 332.1 | Q_N, master opened on the stored level | 20.6 | 4 | 6 | 1.79 ps/ps | 1.6 |
| 1.263 | 0.8 | 275.6 | Q, Q_N, master opened on the stored level | 295.8 | Q_N, master opened on the stored level | 20.2 | 3 | 7 | 1.84 ps/ps | 1.8 |
| 1.263 | 1.263 | 229.1 | Q, Q_N, master opened on the stored level | 250.8 | Q_N, master opened on the stored level | 21.7 | 3 | 6 | 1.78 ps/ps | 2.1 |
| 1.263 | 1.85 | 182.8 | Q, Q_N, master opened on the stored level | 206.5 | Q_N, master opened on the stored level | 23.6 | 4 | 6 | 1.76 ps/ps | 2.5 |
| 1.263 | 2.5074 | 141.4 | Q, Q_N, master opened on the stored level | 166.3 | Q_N, master opened on the stored level | 24.9 | 4 | 6 | 1.73 ps/ps | 2.8 |
| 2.5074 | 0.0186 | 587.5 | Q, Q_N, master opened on the stored level | 635.0 | Q_N, master opened on the stored level | 47.5 | 6 | 8 | 0.266 ps/ps | 5.1 |
| 2.5074 | 0.11 | 553.8 | Q, Q_N, master opened on the stored level | 589.7 | Q_N, master opened on the stored level | 35.9 | 3 | 7 | 0.514 ps/ps | 3.5 |
| 2.5074 | 0.23 | 526.4 | Q, Q_N, master opened on the stored level | 552.3 | Q_N, master opened on the stored level | 25.9 | 5 | 8 | 0.848 ps/ps | 2.6 |
| 2.5074 | 0.33 | 507.5 | Q, Q_N, master opened on the stored level | 530.4 | Q_N, master opened on the stored level | 22.9 | 4 | 7 | 1.19 ps/ps | 2.1 |
| 2.5074 | 0.51636 | 480.7 | Q, Q_N, master opened on the stored level | 501.0 | Q_N, master opened on the stored level | 20.3 | 5 | 6 | 1.57 ps/ps | 1.8 |
| 2.5074 | 0.8 | 444.8 | Q, Q_N, master opened on the stored level | 467.0 | Q_N, master opened on the stored level | 22.2 | 3 | 7 | 1.73 ps/ps | 1.9 |
| 2.5074 | 1.263 | 400.4 | Q, Q_N, master opened on the stored level | 423.3 | Q_N, master opened on the stored level | 23.0 | 3 | 7 | 1.78 ps/ps | 2.1 |
| 2.5074 | 1.85 | 355.8 | Q, Q_N, master opened on the stored level | 380.7 | Q_N, master opened on the stored level | 24.9 | 3 | 6 | 1.74 ps/ps | 2.5 |
| 2.5074 | 2.5074 | 315.9 | Q, Q_N, master opened on the stored level | 342.1 | Q_N, master opened on the stored level | 26.2 | 3 | 6 | 1.7 ps/ps | 2.8 |

4 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 72 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.4 | Q, Q_N, master opened on the stored level | -36.1 | Q_N, master opened on the stored level | 32.3 | 17 | 18 | 0.439 ps/ps | 3.1, solved 2.8, ill-conditioned |
| 0.0186 | 0.07 | -55.4 | Q, Q_N, master opened on the stored level | -25.6 | Q_N, master opened on the stored level | 29.8 | 11 | 14 | 0.508 ps/ps | 3.2, solved 2.8, ill-conditioned |
| 0.0186 | 0.23 | -35.3 | Q, Q_N, master opened on the stored level | -12.8 | Q_N, master opened on the stored level | 22.6 | 12 | 17 | 0.871 ps/ps | 2.5, solved 2.3, ill-conditioned |
| 0.0186 | 0.51636 | -14.6 | Q, Q_N, master opened on the stored level | 2.5 | Q_N, master opened on the stored level | 17.1 | 8 | 17 | 1.45 ps/ps | 2.0, solved 1.8 |
| 0.0186 | 0.8 | 0.3 | Q, Q_N, master opened on the stored level | 15.0 | Q_N, master opened on the stored level | 14.7 | 8 | 14 | 1.72 ps/ps | 1.9, solved 1.8 |
| 0.0186 | 1.263 | 19.2 | Q, Q_N, master opened on the stored level | 31.9 | Q_N, master opened on the stored level | 12.7 | 8 | 14 | 2.07 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 1.85 | 38.1 | Q, Q_N, master opened on the stored level | 49.8 | Q_N, master opened on the stored level | 11.7 | 7 | 12 | 2.37 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 2.5074 | 55.5 | Q, Q_N, master opened on the stored level | 66.6 | Q, Q_N, master opened on the stored level | 11.1 | 6 | 12 | 2.78 ps/ps | 2.0, solved 1.8 |
| 0.11 | 0.0186 | -103.4 | Q, Q_N, master opened on the stored level | -68.3 | Q_N, master opened on the stored level | 35.1 | 10 | 15 | 0.283 ps/ps | 4.8, solved 4.0, ill-conditioned |
| 0.11 | 0.07 | -90.0 | Q, Q_N, master opened on the stored level | -58.6 | Q_N, master opened on the stored level | 31.5 | 10 | 14 | 0.47 ps/ps | 3.4, solved 3.3, ill-conditioned |
| 0.11 | 0.23 | -69.2 | Q, Q_N, master opened on the stored level | -46.1 | Q_N, master opened on the stored level | 23.2 | 5 | 14 | 0.794 ps/ps | 2.8, solved 2.3, ill-conditioned |
| 0.11 | 0.51636 | -48.1 | Q, Q_N, master opened on the stored level | -30.6 | Q_N, master opened on the stored level | 17.5 | 6 | 13 | 1.36 ps/ps | 2.1, solved 1.9 |
| 0.11 | 0.8 | -33.0 | Q, Q_N, master opened on the stored level | -18.0 | Q_N, master opened on the stored level | 15.0 | 6 | 13 | 1.72 ps/ps | 1.9, solved 1.8 |
| 0.11 | 1.263 | -13.9 | Q, Q_N, master opened on the stored level | -0.9 | Q_N, master opened on the stored level | 13.1 | 6 | 12 | 1.91 ps/ps | 2.0, solved 1.8 |
| 0.11 | 1.85 | 5.4 | Q, Q_N, master opened on the stored level | 17.2 | Q_N, master opened on the stored level | 11.8 | 6 | 13 | 2.3 ps/ps | 1.9, solved 1.8 |
| 0.11 | 2.5074 | 23.0 | Q, Q_N, master opened on the stored level | 34.1 | Q, Q_N, master opened on the stored level | 11.1 | 6 | 12 | 2.61 ps/ps | 2.1, solved 1.7 |
| 0.23 | 0.0186 | -145.5 | Q, Q_N, master opened on the stored level | -95.8 | Q_N, master opened on the stored level | 49.7 | 10 | 15 | 0.24 ps/ps | 5.7, solved 5.7, ill-conditioned |
| 0.23 | 0.07 | -131.2 | Q, Q_N, master opened on the stored level | -88.5 | Q_N, master opened on the stored level | 42.7 | 4 | 14 | 0.157 ps/ps | 10.3, solved 5.7, ill-conditioned |
| 0.23 | 0.23 | -109.1 | Q, Q_N, master opened on the stored level | -82.1 | Q_N, master opened on the stored level | 27.0 | 5 | 16 | 0.894 ps/ps | 2.5, solved 2.8 |
| 0.23 | 0.51636 | -86.7 | Q, Q_N, master opened on the stored level | -67.7 | Q_N, master opened on the stored level | 19.0 | 5 | 14 | 1.23 ps/ps | 2.3, solved 2.2 |
| 0.23 | 0.8 | -71.3 | Q, Q_N, master opened on the stored level | -55.3 | Q_N, master opened on the stored level | 16.0 | 5 | 13 | 1.56 ps/ps | 2.1, solved 2.1 |
| 0.23 | 1.263 | -52.0 | Q, Q_N, master opened on the stored level | -38.2 | Q_N, master opened on the stored level | 13.8 | 5 | 13 | 1.89 ps/ps | 2.0, solved 1.9 |
| 0.23 | 1.85 | -32.5 | Q, Q_N, master opened on the stored level | -20.0 | Q_N, master opened on the stored level | 12.4 | 6 | 13 | 2.23 ps/ps | 1.9, solved 1.9 |
| 0.23 | 2.5074 | -14.6 | Q, Q_N, master opened on the stored level | -2.9 | Q, Q_N, master opened on the stored level | 11.7 | 6 | 12 | 2.67 ps/ps | 2.1, solved 1.8 |
| 0.33 | 0.0186 | -172.9 | Q, Q_N, master opened on the stored level | -112.5 | Q_N, master opened on the stored level | 60.4 | 9 | 14 | 0.208 ps/ps | 6.6, solved 6.4, ill-conditioned |
| 0.33 | 0.07 | -158.0 | Q, Q_N, master opened on the stored level | -105.5 | Q_N, master opened on the stored level | 52.5 | 4 | 13 | 0.211 ps/ps | 7.7, solved 7.2, ill-conditioned |
| 0.33 | 0.23 | -134.7 | Q, Q_N, master opened on the stored level | -104.5 | Q_N, master opened on the stored level | 30.2 | 4 | 13 | 0.534 ps/ps | 4.1, solved 3.5 |
| 0.33 | 0.51636 | -112.2 | Q, Q_N, master opened on the stored level | -91.1 | Q_N, master opened on the stored level | 21.1 | 5 | 13 | 1.04 ps/ps | 2.7, solved 2.7 |
| 0.33 | 0.8 | -96.8 | Q, Q_N, master opened on the stored level | -79.2 | Q_N, master opened on the stored level | 17.6 | 5 | 12 | 1.4 ps/ps | 2.3, solved 2.2 |
| 0.33 | 1.263 | -77.3 | Q, Q_N, master opened on the stored level | -62.5 | Q_N, master opened on the stored level | 14.8 | 5 | 12 | 1.67 ps/ps | 2.3, solved 2.1 |
| 0.33 | 1.85 | -57.8 | Q, Q_N, master opened on the stored level | -44.7 | Q_N, master opened on the stored level | 13.1 | 5 | 13 | 1.95 ps/ps | 2.2, solved 2.0 |
| 0.33 | 2.5074 | -39.9 | Q, Q_N, master opened on the stored level | -27.7 | Q, Q_N, master opened on the stored level | 12.2 | 5 | 12 | 2.36 ps/ps | 2.3, solved 1.9 |
| 0.51636 | 0.0186 | -212.6 | Q, Q_N, master opened on the stored level | -136.2 | Q_N, master opened on the stored level | 76.4 | 7 | 15 | 0.173 ps/ps | 7.9, solved 7.5, ill-conditioned |
| 0.51636 | 0.07 | -198.4 | Q, Q_N, master opened on the stored level | -130.0 | Q_N, master opened on the stored level | 68.3 | 4 | 13 | 0.207 ps/ps | 7.8, solved 8.2, ill-conditioned |
| 0.51636 | 0.23 | -173.7 | Q, Q_N, master opened on the stored level | -137.1 | Q_N, master opened on the stored level | 36.6 | 4 | 14 | 0.455 ps/ps | 4.8, solved 4.6 |
| 0.51636 | 0.51636 | -150.6 | Q, Q_N, master opened on the stored level | -126.1 | Q_N, master opened on the stored level | 24.5 | 4 | 7 | 0.916 ps/ps | 3.1 |
| 0.51636 | 0.8 | -134.6 | Q, Q_N, master opened on the stored level | -114.6 | Q_N, master opened on the stored level | 20.0 | 4 | 7 | 1.35 ps/ps | 2.4 |
| 0.51636 | 1.263 | -114.8 | Q, Q_N, master opened on the stored level | -98.2 | Q_N, master opened on the stored level | 16.6 | 5 | 7 | 1.56 ps/ps | 2.4 |
| 0.51636 | 1.85 | -94.8 | Q, Q_N, master opened on the stored level | -80.5 | Q_N, master opened on the stored level | 14.3 | 4 | 12 | 1.87 ps/ps | 2.3, solved 2.2 |
| 0.51636 | 2.5074 | -77.1 | Q, Q_N, master opened on the stored level | -63.9 | Q, Q_N, master opened on the stored level | 13.3 | 5 | 12 | 2.23 ps/ps | 2.5, solved 2.1 |
| 0.8 | 0.0186 | -259.1 | Q, Q_N, master opened on the stored level | -161.8 | Q_N, master opened on the stored level | 97.3 | 5 | 15 | 0.152 ps/ps | 9.0, solved 8.9, ill-conditioned |
| 0.8 | 0.07 | -244.2 | Q, Q_N, master opened on the stored level | -156.7 | Q_N, master opened on the stored level | 87.4 | 4 | 12 | 0.168 ps/ps | 9.6, solved 9.6, ill-conditioned |
| 0.8 | 0.23 | -220.2 | Q, Q_N, master opened on the stored level | -173.6 | Q_N, master opened on the stored level | 46.6 | 4 | 14 | 0.288 ps/ps | 7.6, solved 6.2 |
| 0.8 | 0.51636 | -195.8 | Q, Q_N, master opened on the stored level | -167.5 | Q_N, master opened on the stored level | 28.3 | 4 | 6 | 0.773 ps/ps | 3.7 |
| 0.8 | 0.8 | -179.7 | Q, Q_N, master opened on the stored level | -156.6 | Q_N, master opened on the stored level | 23.1 | 4 | 7 | 1.04 ps/ps | 3.1 |
| 0.8 | 1.263 | -159.3 | Q, Q_N, master opened on the stored level | -140.5 | Q_N, master opened on the stored level | 18.8 | 4 | 7 | 1.47 ps/ps | 2.6 |
| 0.8 | 1.85 | -139.3 | Q, Q_N, master opened on the stored level | -123.0 | Q_N, master opened on the stored level | 16.3 | 4 | 7 | 1.69 ps/ps | 2.6 |
| 0.8 | 2.5074 | -121.2 | Q, Q_N, master opened on the stored level | -106.4 | Q, Q_N, master opened on the stored level | 14.9 | 4 | 12 | 2.01 ps/ps | 2.7, solved 2.5 |
| 1.263 | 0.0186 | -314.6 | Q, Q_N, master opened on the stored level | -190.2 | Q_N, master opened on the stored level | 124.4 | 7 | 15 | 0.116 ps/ps | 11.8, solved 10.6, ill-conditioned |
| 1.263 | 0.07 | -299.7 | Q, Q_N, master opened on the stored level | -187.1 | Q_N, master opened on the stored level | 112.7 | 3 | 12 | 0.14 ps/ps | 11.6, solved 11.2, ill-conditioned |
| 1.263 | 0.23 | -276.4 | Q, Q_N, master opened on the stored level | -211.7 | Q_N, master opened on the stored level | 64.7 | 4 | 14 | 0.181 ps/ps | 12.1, solved 10.3 |
| 1.263 | 0.51636 | -252.7 | Q, Q_N, master opened on the stored level | -218.1 | Q_N, master opened on the stored level | 34.6 | 4 | 10 | 0.585 ps/ps | 4.8 |
| 1.263 | 0.8 | -236.0 | Q, Q_N, master opened on the stored level | -208.6 | Q_N, master opened on the stored level | 27.4 | 4 | 7 | 0.865 ps/ps | 3.8 |
| 1.263 | 1.263 | -215.5 | Q, Q_N, master opened on the stored level | -193.3 | Q_N, master opened on the stored level | 22.2 | 4 | 7 | 1.11 ps/ps | 3.4 |
| 1.263 | 1.85 | -195.1 | Q, Q_N, master opened on the stored level | -176.2 | Q_N, master opened on the stored level | 18.9 | 4 | 7 | 1.51 ps/ps | 2.9 |
| 1.263 | 2.5074 | -177.0 | Q, Q_N, master opened on the stored level | -159.9 | Q, Q_N, master opened on the stored level | 17.1 | 3 | 7 | 1.66 ps/ps | 3.3 |
| 1.85 | 0.0186 | -365.9 | Q, Q_N, master opened on the stored level | -213.9 | Q_N, master opened on the stored level | 152.0 | 7 | 15 | 0.0945 ps/ps | 14.5, solved 12.3, ill-conditioned |
| 1.85 | 0.07 | -351.0 | Q, Q_N, master opened on the stored level | -213.2 | Q_N, master opened on the stored level | 137.8 | 3 | 12 | 0.116 ps/ps | 13.9, solved 12.8, ill-conditioned |
| 1.85 | 0.23 | -329.3 | Q, Q_N, master opened on the stored level | -243.1 | Q_N, master opened on the stored level | 86.2 | 5 | 13 | 0.147 ps/ps | 14.9, solved 13.4, ill-conditioned |
| 1.85 | 0.51636 | -307.1 | Q, Q_N, master opened on the stored level | -265.0 | Q_N, master opened on the stored level | 42.0 | 5 | 10 | 0.447 ps/ps | 6.3 |
| 1.85 | 0.8 | -291.1 | Q, Q_N, master opened on the stored level | -258.6 | Q_N, master opened on the stored level | 32.5 | 4 | 7 | 0.713 ps/ps | 4.6 |
| 1.85 | 1.263 | -270.7 | Q, Q_N, master opened on the stored level | -244.9 | Q_N, master opened on the stored level | 25.8 | 4 | 7 | 0.931 ps/ps | 4.1 |
| 1.85 | 1.85 | -250.9 | Q, Q_N, master opened on the stored level | -228.8 | Q_N, master opened on the stored level | 22.0 | 4 | 7 | 1.24 ps/ps | 3.5 |
| 1.85 | 2.5074 | -232.8 | Q, Q_N, master opened on the stored level | -212.9 | Q, Q_N, master opened on the stored level | 19.9 | 3 | 7 | 1.41 ps/ps | 3.9 |
| 2.5074 | 0.0186 | -409.0 | Q, Q_N, master opened on the stored level | -230.6 | Q_N, master opened on the stored level | 178.5 | 5 | 13 | 0.0934 ps/ps | 14.6, solved 14.7, ill-conditioned |
| 2.5074 | 0.07 | -396.1 | Q, Q_N, master opened on the stored level | -233.1 | Q_N, master opened on the stored level | 163.0 | 5 | 13 | 0.108 ps/ps | 14.9, solved 14.8, ill-conditioned |
| 2.5074 | 0.23 | -376.3 | Q, Q_N, master opened on the stored level | -268.3 | Q_N, master opened on the stored level | 108.0 | 5 | 13 | 0.127 ps/ps | 17.2, solved 15.2, ill-conditioned |
| 2.5074 | 0.51636 | -355.9 | Q, Q_N, master opened on the stored level | -302.9 | Q_N, master opened on the stored level | 52.9 | 5 | 13 | 0.326 ps/ps | 8.7, solved 8.0 |
| 2.5074 | 0.8 | -339.9 | Q, Q_N, master opened on the stored level | -301.7 | Q_N, master opened on the stored level | 38.2 | 3 | 7 | 0.568 ps/ps | 5.8 |
| 2.5074 | 1.263 | -320.2 | Q, Q_N, master opened on the stored level | -290.5 | Q_N, master opened on the stored level | 29.7 | 4 | 7 | 0.815 ps/ps | 4.7 |
| 2.5074 | 1.85 | -300.4 | Q, Q_N, master opened on the stored level | -275.3 | Q_N, master opened on the stored level | 25.1 | 4 | 7 | 1.03 ps/ps | 4.2 |
| 2.5074 | 2.5074 | -282.3 | Q, Q_N, master opened on the stored level | -260.1 | Q, Q_N, master opened on the stored level | 22.2 | 3 | 7 | 1.28 ps/ps | 4.3 |

22 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 90 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -49.9 | Q, Q_N, master opened on the stored level | -17.4 | Q_N, master opened on the stored level | 32.5 | 17 | 18 | 0.963 ps/ps | 1.6, solved 1.6 |
| 0.0186 | 0.11 | -17.0 | Q, Q_N, master opened on the stored level | 12.1 | Q_N, master opened on the stored level | 29.2 | 12 | 14 | 1.1 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 0.23 | 11.8 | Q, Q_N, master opened on the stored level | 38.7 | Q_N, master opened on the stored level | 26.9 | 12 | 14 | 1.17 ps/ps | 2.1, solved 1.9 |
| 0.0186 | 0.42 | 44.2 | Q, Q_N, master opened on the stored level | 68.2 | Q_N, master opened on the stored level | 23.9 | 9 | 14 | 1.37 ps/ps | 2.1, solved 2.1 |
| 0.0186 | 0.51636 | 57.5 | Q, Q_N, master opened on the stored level | 80.2 | Q_N, master opened on the stored level | 22.7 | 7 | 12 | 1.41 ps/ps | 2.2, solved 2.2 |
| 0.0186 | 0.8 | 89.8 | Q, Q_N, master opened on the stored level | 108.5 | Q_N, master opened on the stored level | 18.7 | 5 | 7 | 1.65 ps/ps | 2.2 |
| 0.0186 | 1.263 | 130.1 | Q, Q_N, master opened on the stored level | 144.6 | Q_N, master opened on the stored level | 14.5 | 6 | 8 | 2.01 ps/ps | 2.1 |
| 0.0186 | 1.85 | 170.2 | Q, Q_N, master opened on the stored level | 180.9 | Q_N, master opened on the stored level | 10.7 | 6 | 8 | 2.56 ps/ps | 1.9 |
| 0.0186 | 2.5074 | 206.3 | Q, Q_N, master opened on the stored level | 214.4 | Q_N, master opened on the stored level | 8.1 | 5 | 8 | 3.26 ps/ps | 1.6 |
| 0.11 | 0.0186 | -88.7 | Q, Q_N, master opened on the stored level | -55.7 | Q_N, master opened on the stored level | 33.1 | 10 | 13 | 0.816 ps/ps | 1.9, solved 1.9 |
| 0.11 | 0.11 | -56.1 | Q, Q_N, master opened on the stored level | -25.7 | Q_N, master opened on the stored level | 30.5 | 11 | 14 | 0.937 ps/ps | 2.1, solved 1.8 |
| 0.11 | 0.23 | -26.8 | Q, Q_N, master opened on the stored level | 1.0 | Q_N, master opened on the stored level | 27.8 | 5 | 13 | 1.13 ps/ps | 2.1, solved 2.1, ill-conditioned |
| 0.11 | 0.42 | 5.9 | Q, Q_N, master opened on the stored level | 30.3 | Q_N, master opened on the stored level | 24.4 | 5 | 13 | 1.28 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.51636 | 19.1 | Q, Q_N, master opened on the stored level | 42.1 | Q_N, master opened on the stored level | 22.9 | 5 | 13 | 1.37 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.11 | 0.8 | 51.5 | Q, Q_N, master opened on the stored level | 70.6 | Q_N, master opened on the stored level | 19.1 | 5 | 12 | 1.6 ps/ps | 2.2, solved 2.2 |
| 0.11 | 1.263 | 92.3 | Q, Q_N, master opened on the stored level | 106.7 | Q_N, master opened on the stored level | 14.4 | 3 | 7 | 1.97 ps/ps | 2.1 |
| 0.11 | 1.85 | 132.3 | Q, Q_N, master opened on the stored level | 142.9 | Q_N, master opened on the stored level | 10.6 | 3 | 6 | 2.67 ps/ps | 1.8 |
| 0.11 | 2.5074 | 169.3 | Q, Q_N, master opened on the stored level | 177.0 | Q_N, master opened on the stored level | 7.7 | 3 | 7 | 3.31 ps/ps | 1.6 |
| 0.16 | 0.0186 | -110.1 | Q, Q_N, master opened on the stored level | -73.7 | Q_N, master opened on the stored level | 36.4 | 10 | 14 | 0.661 ps/ps | 2.4, solved 2.2 |
| 0.16 | 0.11 | -76.8 | Q, Q_N, master opened on the stored level | -44.6 | Q_N, master opened on the stored level | 32.2 | 6 | 14 | 0.857 ps/ps | 2.3, solved 2.1 |
| 0.16 | 0.23 | -47.3 | Q, Q_N, master opened on the stored level | -18.2 | Q_N, master opened on the stored level | 29.1 | 5 | 13 | 1.04 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.16 | 0.42 | -14.3 | Q, Q_N, master opened on the stored level | 11.1 | Q_N, master opened on the stored level | 25.4 | 5 | 13 | 1.23 ps/ps | 2.3, solved 2.3, ill-conditioned |
| 0.16 | 0.51636 | -0.9 | Q, Q_N, master opened on the stored level | 22.9 | Q_N, master opened on the stored level | 23.7 | 5 | 13 | 1.28 ps/ps | 2.4, solved 2.2, ill-conditioned |
| 0.16 | 0.8 | 31.8 | Q, Q_N, master opened on the stored level | 51.5 | Q_N, master opened on the stored level | 19.7 | 5 | 13 | 1.56 ps/ps | 2.3, solved 2.2 |
| 0.16 | 1.263 | 72.9 | Q, Q_N, master opened on the stored level | 87.6 | Q_N, master opened on the stored level | 14.7 | 4 | 7 | 1.95 ps/ps | 2.1 |
| 0.16 | 1.85 | 113.2 | Q, Q_N, master opened on the stored level | 124.0 | Q_N, master opened on the stored level | 10.7 | 4 | 7 | 2.58 ps/ps | 1.9 |
| 0.16 | 2.5074 | 149.9 | Q, Q_N, master opened on the stored level | 158.4 | Q_N, master opened on the stored level | 8.5 | 4 | 6 | 3.24 ps/ps | 1.7 |
| 0.23 | 0.0186 | -137.4 | Q, Q_N, master opened on the stored level | -93.9 | Q_N, master opened on the stored level | 43.5 | 8 | 13 | 0.523 ps/ps | 3.0, solved 2.7 |
| 0.23 | 0.11 | -103.7 | Q, Q_N, master opened on the stored level | -66.9 | Q_N, master opened on the stored level | 36.9 | 4 | 14 | 0.637 ps/ps | 3.1, solved 2.5 |
| 0.23 | 0.23 | -73.8 | Q, Q_N, master opened on the stored level | -41.5 | Q_N, master opened on the stored level | 32.3 | 5 | 14 | 0.923 ps/ps | 2.6, solved 2.5, ill-conditioned |
| 0.23 | 0.42 | -40.4 | Q, Q_N, master opened on the stored level | -12.8 | Q_N, master opened on the stored level | 27.6 | 5 | 14 | 1.06 ps/ps | 2.7, solved 2.5, ill-conditioned |
| 0.23 | 0.51636 | -26.8 | Q, Q_N, master opened on the stored level | -1.1 | Q_N, master opened on the stored level | 25.7 | 5 | 13 | 1.17 ps/ps | 2.6, solved 2.5, ill-conditioned |
| 0.23 | 0.8 | 6.2 | Q, Q_N, master opened on the stored level | 27.3 | Q_N, master opened on the stored level | 21.1 | 5 | 13 | 1.33 ps/ps | 2.7, solved 2.4, ill-conditioned |
| 0.23 | 1.263 | 47.4 | Q, Q_N, master opened on the stored level | 63.3 | Q_N, master opened on the stored level | 15.9 | 5 | 13 | 1.76 ps/ps | 2.4, solved 2.2 |
| 0.23 | 1.85 | 88.1 | Q, Q_N, master opened on the stored level | 99.8 | Q_N, master opened on the stored level | 11.7 | 4 | 7 | 2.33 ps/ps | 2.1 |
| 0.23 | 2.5074 | 125.4 | Q, Q_N, master opened on the stored level | 134.5 | Q_N, master opened on the stored level | 9.1 | 4 | 7 | 3.02 ps/ps | 1.8 |
| 0.33 | 0.0186 | -170.0 | Q, Q_N, master opened on the stored level | -115.9 | Q_N, master opened on the stored level | 54.1 | 7 | 15 | 0.327 ps/ps | 4.8, solved 3.9 |
| 0.33 | 0.11 | -136.3 | Q, Q_N, master opened on the stored level | -92.9 | Q_N, master opened on the stored level | 43.5 | 4 | 14 | 0.591 ps/ps | 3.4, solved 3.2 |
| 0.33 | 0.23 | -106.4 | Q, Q_N, master opened on the stored level | -69.1 | Q_N, master opened on the stored level | 37.2 | 4 | 14 | 0.747 ps/ps | 3.2, solved 2.9 |
| 0.33 | 0.42 | -73.0 | Q, Q_N, master opened on the stored level | -41.4 | Q_N, master opened on the stored level | 31.6 | 4 | 14 | 0.955 ps/ps | 3.0, solved 2.9, ill-conditioned |
| 0.33 | 0.51636 | -59.2 | Q, Q_N, master opened on the stored level | -29.9 | Q_N, master opened on the stored level | 29.2 | 4 | 13 | 1.01 ps/ps | 3.1, solved 2.9, ill-conditioned |
| 0.33 | 0.8 | -26.2 | Q, Q_N, master opened on the stored level | -2.3 | Q_N, master opened on the stored level | 23.9 | 5 | 14 | 1.23 ps/ps | 2.9, solved 2.6, ill-conditioned |
| 0.33 | 1.263 | 15.5 | Q, Q_N, master opened on the stored level | 33.2 | Q_N, master opened on the stored level | 17.7 | 5 | 14 | 1.61 ps/ps | 2.6, solved 2.4, ill-conditioned |
| 0.33 | 1.85 | 56.7 | Q, Q_N, master opened on the stored level | 69.8 | Q_N, master opened on the stored level | 13.1 | 5 | 13 | 1.97 ps/ps | 2.4, solved 2.2 |
| 0.33 | 2.5074 | 94.3 | Q, Q_N, master opened on the stored level | 104.2 | Q_N, master opened on the stored level | 9.9 | 4 | 7 | 2.82 ps/ps | 1.9 |
| 0.51636 | 0.0186 | -219.5 | Q, Q_N, master opened on the stored level | -145.2 | Q_N, master opened on the stored level | 74.3 | 6 | 15 | 0.237 ps/ps | 6.7, solved 5.8 |
| 0.51636 | 0.11 | -185.8 | Q, Q_N, master opened on the stored level | -130.2 | Q_N, master opened on the stored level | 55.6 | 4 | 14 | 0.425 ps/ps | 4.7, solved 4.3 |
| 0.51636 | 0.23 | -155.9 | Q, Q_N, master opened on the stored level | -110.2 | Q_N, master opened on the stored level | 45.7 | 3 | 14 | 0.594 ps/ps | 4.1, solved 3.8 |
| 0.51636 | 0.42 | -122.5 | Q, Q_N, master opened on the stored level | -84.6 | Q_N, master opened on the stored level | 37.8 | 4 | 14 | 0.724 ps/ps | 4.0, solved 3.5 |
| 0.51636 | 0.51636 | -108.7 | Q, Q_N, master opened on the stored level | -73.8 | Q_N, master opened on the stored level | 34.8 | 3 | 13 | 0.821 ps/ps | 3.7, solved 3.5 |
| 0.51636 | 0.8 | -75.7 | Q, Q_N, master opened on the stored level | -47.5 | Q_N, master opened on the stored level | 28.2 | 3 | 14 | 1.03 ps/ps | 3.5, solved 3.1, ill-conditioned |
| 0.51636 | 1.263 | -33.8 | Q, Q_N, master opened on the stored level | -13.0 | Q_N, master opened on the stored level | 20.8 | 5 | 14 | 1.34 ps/ps | 3.1, solved 2.8, ill-conditioned |
| 0.51636 | 1.85 | 7.6 | Q, Q_N, master opened on the stored level | 22.9 | Q_N, master opened on the stored level | 15.3 | 5 | 14 | 1.98 ps/ps | 2.4, solved 2.3, ill-conditioned |
| 0.51636 | 2.5074 | 45.4 | Q, Q_N, master opened on the stored level | 57.2 | Q_N, master opened on the stored level | 11.8 | 4 | 13 | 2.36 ps/ps | 2.3, solved 2.1 |
| 0.8 | 0.0186 | -277.5 | Q, Q_N, master opened on the stored level | -176.7 | Q_N, master opened on the stored level | 100.8 | 4 | 15 | 0.183 ps/ps | 8.6, solved 7.7 |
| 0.8 | 0.11 | -244.4 | Q, Q_N, master opened on the stored level | -171.5 | Q_N, master opened on the stored level | 72.9 | 4 | 14 | 0.3 ps/ps | 6.7, solved 6.0 |
| 0.8 | 0.23 | -214.4 | Q, Q_N, master opened on the stored level | -157.9 | Q_N, master opened on the stored level | 56.6 | 3 | 14 | 0.464 ps/ps | 5.2, solved 5.0 |
| 0.8 | 0.42 | -181.9 | Q, Q_N, master opened on the stored level | -136.1 | Q_N, master opened on the stored level | 45.8 | 5 | 14 | 0.61 ps/ps | 4.7, solved 4.5 |
| 0.8 | 0.51636 | -169.0 | Q, Q_N, master opened on the stored level | -126.5 | Q_N, master opened on the stored level | 42.5 | 5 | 13 | 0.659 ps/ps | 4.7, solved 4.4 |
| 0.8 | 0.8 | -136.0 | Q, Q_N, master opened on the stored level | -102.2 | Q_N, master opened on the stored level | 33.8 | 3 | 14 | 0.95 ps/ps | 3.7, solved 3.9 |
| 0.8 | 1.263 | -94.1 | Q, Q_N, master opened on the stored level | -69.6 | Q_N, master opened on the stored level | 24.4 | 4 | 14 | 0.929 ps/ps | 4.5, solved 3.3 |
| 0.8 | 1.85 | -52.5 | Q, Q_N, master opened on the stored level | -34.9 | Q_N, master opened on the stored level | 17.6 | 4 | 14 | 1.47 ps/ps | 3.3, solved 2.7, ill-conditioned |
| 0.8 | 2.5074 | -14.7 | Q, Q_N, master opened on the stored level | -1.0 | Q_N, master opened on the stored level | 13.6 | 5 | 13 | 2.08 ps/ps | 2.6, solved 2.3, ill-conditioned |
| 1.263 | 0.0186 | -349.4 | Q, Q_N, master opened on the stored level | -214.0 | Q_N, master opened on the stored level | 135.4 | 5 | 15 | 0.147 ps/ps | 10.8, solved 10.0 |
| 1.263 | 0.11 | -317.1 | Q, Q_N, master opened on the stored level | -219.1 | Q_N, master opened on the stored level | 98.0 | 4 | 14 | 0.194 ps/ps | 10.3, solved 8.8 |
| 1.263 | 0.23 | -288.6 | Q, Q_N, master opened on the stored level | -215.7 | Q_N, master opened on the stored level | 72.9 | 5 | 14 | 0.329 ps/ps | 7.3, solved 6.8 |
| 1.263 | 0.42 | -257.4 | Q, Q_N, master opened on the stored level | -200.2 | Q_N, master opened on the stored level | 57.2 | 5 | 14 | 0.507 ps/ps | 5.7, solved 5.9 |
| 1.263 | 0.51636 | -245.0 | Q, Q_N, master opened on the stored level | -192.4 | Q_N, master opened on the stored level | 52.6 | 4 | 13 | 0.541 ps/ps | 5.7, solved 5.9 |
| 1.263 | 0.8 | -212.6 | Q, Q_N, master opened on the stored level | -171.8 | Q_N, master opened on the stored level | 40.8 | 4 | 13 | 0.664 ps/ps | 5.4, solved 5.3 |
| 1.263 | 1.263 | -171.5 | Q, Q_N, master opened on the stored level | -142.4 | Q_N, master opened on the stored level | 29.1 | 5 | 13 | 0.963 ps/ps | 4.3, solved 4.4 |
| 1.263 | 1.85 | -130.6 | Q, Q_N, master opened on the stored level | -109.8 | Q_N, master opened on the stored level | 20.8 | 5 | 13 | 1.29 ps/ps | 3.7, solved 3.5 |
| 1.263 | 2.5074 | -93.1 | Q, Q_N, master opened on the stored level | -77.3 | Q_N, master opened on the stored level | 15.8 | 4 | 13 | 1.75 ps/ps | 3.1, solved 2.8 |
| 1.85 | 0.0186 | -419.9 | Q, Q_N, master opened on the stored level | -248.9 | Q_N, master opened on the stored level | 171.0 | 5 | 15 | 0.124 ps/ps | 12.7, solved 12.4 |
| 1.85 | 0.11 | -389.6 | Q, Q_N, master opened on the stored level | -262.7 | Q_N, master opened on the stored level | 126.9 | 5 | 14 | 0.155 ps/ps | 12.9, solved 11.8 |
| 1.85 | 0.23 | -362.9 | Q, Q_N, master opened on the stored level | -270.6 | Q_N, master opened on the stored level | 92.3 | 5 | 14 | 0.263 ps/ps | 9.2, solved 8.8 |
| 1.85 | 0.42 | -333.3 | Q, Q_N, master opened on the stored level | -262.8 | Q_N, master opened on the stored level | 70.5 | 5 | 14 | 0.367 ps/ps | 7.8, solved 7.3 |
| 1.85 | 0.51636 | -320.9 | Q, Q_N, master opened on the stored level | -257.1 | Q_N, master opened on the stored level | 63.8 | 4 | 12 | 0.436 ps/ps | 7.1, solved 6.8 |
| 1.85 | 0.8 | -289.9 | Q, Q_N, master opened on the stored level | -241.2 | Q_N, master opened on the stored level | 48.7 | 5 | 12 | 0.568 ps/ps | 6.3, solved 6.0 |
| 1.85 | 1.263 | -250.1 | Q, Q_N, master opened on the stored level | -216.1 | Q_N, master opened on the stored level | 34.0 | 5 | 7 | 0.821 ps/ps | 5.1 |
| 1.85 | 1.85 | -210.2 | Q, Q_N, master opened on the stored level | -186.1 | Q_N, master opened on the stored level | 24.1 | 5 | 7 | 1.15 ps/ps | 4.2 |
| 1.85 | 2.5074 | -173.2 | Q, Q_N, master opened on the stored level | -155.3 | Q_N, master opened on the stored level | 17.9 | 4 | 7 | 1.63 ps/ps | 3.3 |
| 2.5074 | 0.0186 | -485.3 | Q, Q_N, master opened on the stored level | -279.3 | Q_N, master opened on the stored level | 206.0 | 5 | 13 | 0.0916 ps/ps | 17.2, solved 14.5, ill-conditioned |
| 2.5074 | 0.11 | -456.1 | Q, Q_N, master opened on the stored level | -300.4 | Q_N, master opened on the stored level | 155.7 | 4 | 14 | 0.125 ps/ps | 16.0, solved 14.4 |
| 2.5074 | 0.23 | -431.5 | Q, Q_N, master opened on the stored level | -318.8 | Q_N, master opened on the stored level | 112.7 | 5 | 14 | 0.198 ps/ps | 12.2, solved 10.8 |
| 2.5074 | 0.42 | -402.0 | Q, Q_N, master opened on the stored level | -318.9 | Q_N, master opened on the stored level | 83.0 | 3 | 14 | 0.323 ps/ps | 8.9, solved 8.8 |
| 2.5074 | 0.51636 | -390.6 | Q, Q_N, master opened on the stored level | -315.7 | Q_N, master opened on the stored level | 74.9 | 4 | 12 | 0.368 ps/ps | 8.4, solved 8.0 |
| 2.5074 | 0.8 | -360.5 | Q, Q_N, master opened on the stored level | -304.4 | Q_N, master opened on the stored level | 56.0 | 4 | 7 | 0.492 ps/ps | 7.2 |
| 2.5074 | 1.263 | -322.3 | Q, Q_N, master opened on the stored level | -283.8 | Q_N, master opened on the stored level | 38.4 | 5 | 7 | 0.729 ps/ps | 5.7 |
| 2.5074 | 1.85 | -283.8 | Q, Q_N, master opened on the stored level | -256.9 | Q_N, master opened on the stored level | 26.9 | 5 | 7 | 1.1 ps/ps | 4.4 |
| 2.5074 | 2.5074 | -246.7 | Q, Q_N, master opened on the stored level | -227.7 | Q_N, master opened on the stored level | 19.0 | 3 | 7 | 1.55 ps/ps | 3.5 |

20 of 90 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 126.5 | 74.4 | 126.5 | stored 0 | 23 |
| 0.05 | 130.4 | 84.2 | 130.4 | stored 0 | 22 |
| 0.06 | 132.5 | 100.0 slew-limited | 132.5 | stored 0 | 11 |
| 0.075 | 136.4 | 125.0 slew-limited | 136.4 | stored 0 | 11 |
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
| 0.0186 | 109.2 | 129.5 | 129.5 | stored 1 | 22 |
| 0.05 | 113.1 | 128.4 | 128.4 | stored 1 | 19 |
| 0.06 | 116.5 | 128.8 | 128.8 | stored 1 | 20 |
| 0.075 | 125.0 slew-limited | 130.6 | 130.6 | stored 1 | 11 |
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
| 0.0186 | 98.8 | 100.5 | 100.5 | CLK high | 22 |
| 0.05 | 108.3 | 123.9 | 123.9 | CLK high | 20 |
| 0.06 | 113.1 | 132.1 | 132.1 | CLK high | 20 |
| 0.075 | 125.0 slew-limited | 144.2 | 144.2 | CLK high | 11 |
| 0.085 | 141.7 slew-limited | 152.8 | 152.8 | CLK high | 11 |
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
| recovery rise RESET_B | 56 | 0 | 0 | 5.2 at (6, 0) |
| removal rise RESET_B | 42 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D | 63 | 4 | 0 | 6.2 at (6, 0) |
| setup fall D | 72 | 17 | 4 | 5.1 at (7, 0) |
| hold rise D | 72 | 51 | 22 | 15.2 at (8, 2) |
| hold fall D | 90 | 70 | 20 | 14.5 at (9, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 56 | 7.4 | 9.8 |
| removal rise RESET_B | 42 | 8.0 | 0.0 |
| setup rise D | 63 | 6.0 | 7.5 |
| setup fall D | 72 | 5.5 | 8.1 |
| hold rise D | 72 | 5.4 | 11.7 |
| hold fall D | 90 | 5.1 | 12.2 |
| pulse high CLK | 22 | 3.7 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 4.4 | |

| kind | runs per entry |
|---|---|
| recovery | 17.2 |
| removal | 8.1 |
| setup | 13.5 |
| hold | 17.2 |
| all | 15.0 |
| min pulse width | 8.0 |
| CPU seconds per run | 0.72 |

The run made 4664 ngspice runs in 3733 processes (1637 more came from the cache, and 0 cache entries could not be read and were rerun) in 52.4 CPU minutes on 7 workers. The results use the records of 6301 ngspice runs in 75.7 CPU minutes: 1637 in 23.3 CPU minutes of run tt-20261222T225943Z and 4664 in 52.4 CPU minutes of run tt-20261222T230509Z.
