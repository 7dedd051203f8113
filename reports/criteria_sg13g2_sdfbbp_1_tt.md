# Constraints of sg13g2_sdfbbp_1 at tt

Run tt-20261221T224354Z: tt, 1.2 V, 25 C, tau 281.1 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.0 | Q, Q_N, from operating point | 76.8 | Q_N, from operating point | 34.8 | 26 | 15 | 1.2 ps/ps | 2.1 |
| 0.0186 | 0.51636 | -65.3 | Q, Q_N, from operating point | -42.4 | Q_N, from operating point | 22.9 | 22 | 14 | 2.16 ps/ps | 1.8 |
| 0.0186 | 1.263 | -135.1 | Q, Q_N, from operating point | -114.6 | Q_N, from operating point | 20.5 | 14 | 10 | 2.52 ps/ps | 1.9 |
| 0.0186 | 2.5074 | -210.5 | Q, Q_N, from operating point | -190.3 | Q_N, from operating point | 20.2 | 10 | 10 | 2.85 ps/ps | 2.1 |
| 0.51636 | 0.0186 | 188.1 | Q, Q_N, from operating point | 226.6 | Q_N, from operating point | 38.5 | 20 | 9 | 1.16 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 78.0 | Q, Q_N, from operating point | 104.2 | Q_N, from operating point | 26.2 | 16 | 10 | 1.94 ps/ps | 2.1 |
| 0.51636 | 1.263 | 7.2 | Q, Q_N, from operating point | 29.6 | Q_N, from operating point | 22.4 | 11 | 9 | 2.4 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -67.8 | Q, Q_N, from operating point | -46.9 | Q_N, from operating point | 20.9 | 10 | 9 | 2.73 ps/ps | 2.2 |
| 1.263 | 0.0186 | 290.8 | Q, Q_N, from operating point | 337.1 | Q_N, from operating point | 46.3 | 10 | 9 | 1.05 ps/ps | 2.4 |
| 1.263 | 0.51636 | 178.7 | Q, Q_N, from operating point | 211.1 | Q_N, from operating point | 32.4 | 9 | 10 | 1.62 ps/ps | 2.4 |
| 1.263 | 1.263 | 106.3 | Q, Q_N, from operating point | 133.2 | Q_N, from operating point | 26.9 | 10 | 9 | 2.08 ps/ps | 2.4 |
| 1.263 | 2.5074 | 30.6 | Q, Q_N, from operating point | 54.5 | Q_N, from operating point | 23.9 | 10 | 15 | 2.47 ps/ps | 2.4 |
| 2.5074 | 0.0186 | 398.6 | Q, Q_N, from operating point | 457.9 | Q_N, from operating point | 59.4 | 9 | 12 | 0.856 ps/ps | 3.0 |
| 2.5074 | 0.51636 | 284.0 | Q, Q_N, from operating point | 326.8 | Q_N, from operating point | 42.8 | 8 | 9 | 1.31 ps/ps | 3.0 |
| 2.5074 | 1.263 | 210.7 | Q, Q_N, from operating point | 245.2 | Q_N, from operating point | 34.5 | 8 | 9 | 1.66 ps/ps | 3.0 |
| 2.5074 | 2.5074 | 133.6 | Q, Q_N, from operating point | 163.4 | Q_N, from operating point | 29.7 | 9 | 9 | 2.01 ps/ps | 2.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.8 | Q, Q_N, from capture | -36.8 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 72.4 | Q, Q_N, from capture | 72.4 | Q, Q_N, from capture | 0.0 | 22 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 144.7 | Q, Q_N, from capture | 144.7 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 222.0 | Q, Q_N, from capture | 222.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -182.8 | Q, Q_N, from capture | -182.8 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -70.4 | Q, Q_N, from capture | -70.4 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 1.6 | Q, Q_N, from capture | 1.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 78.0 | Q, Q_N, from capture | 78.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -285.6 | Q, Q_N, from capture | -285.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -171.8 | Q, Q_N, from capture | -171.8 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -97.9 | Q, Q_N, from capture | -97.9 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -21.1 | Q, Q_N, from capture | -21.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -393.2 | Q, Q_N, from capture | -393.2 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -278.1 | Q, Q_N, from capture | -278.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -203.7 | Q, Q_N, from capture | -203.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -125.3 | Q, Q_N, from capture | -125.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of SET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -27.9 | Q, Q_N, from operating point | 36.8 | Q_N, from operating point | 64.7 | 26 | 13 | 0.985 ps/ps | 2.1 |
| 0.0186 | 0.51636 | -156.9 | Q, Q_N, from operating point | -104.7 | Q_N, from operating point | 52.2 | 20 | 19 | 0.835 ps/ps | 4.3, solved 4.3 |
| 0.0186 | 1.263 | -241.3 | Q, Q_N, from operating point | -202.3 | Q_N, from operating point | 38.9 | 12 | 22 | 0.765 ps/ps | 6.1, solved 5.3 |
| 0.0186 | 2.5074 | -327.3 | Q, Q_N, from operating point | -294.8 | Q_N, from operating point | 32.5 | 8 | 9 | 0.785 ps/ps | 7.4 |
| 0.51636 | 0.0186 | 63.2 | Q, Q_N, from operating point | 179.6 | Q_N, from operating point | 116.4 | 22 | 22 | 0.489 ps/ps | 4.3 |
| 0.51636 | 0.51636 | -64.2 | Q, Q_N, from operating point | 32.4 | Q_N, from operating point | 96.5 | 16 | 22 | 0.686 ps/ps | 5.2, solved 5.0, ill-conditioned |
| 0.51636 | 1.263 | -146.8 | Q, Q_N, from operating point | -64.8 | Q_N, from operating point | 82.0 | 10 | 21 | 0.639 ps/ps | 7.3, solved 7.1, ill-conditioned |
| 0.51636 | 2.5074 | -232.0 | Q, Q_N, from operating point | -161.2 | Q_N, from operating point | 70.8 | 8 | 19 | 0.589 ps/ps | 9.8, solved 9.7, ill-conditioned |
| 1.263 | 0.0186 | 122.3 | Q, Q_N, from operating point | 487.9 | Q_N, from capture | 365.7 | 16 | 28 | 0.0897 ps/ps | 23.5, solved 22.7 |
| 1.263 | 0.51636 | -5.1 | Q, Q_N, from operating point | 253.2 | Q, from operating point | 258.4 | 10 | 30 | 0.185 ps/ps | 21.8, solved 21.2, ill-conditioned |
| 1.263 | 1.263 | -87.0 | Q, Q_N, from operating point | 114.3 | Q, from operating point | 201.2 | 10 | 27 | 0.302 ps/ps | 16.9, solved 15.3, ill-conditioned |
| 1.263 | 2.5074 | -170.5 | Q, Q_N, from operating point | 1.7 | Q, from operating point | 172.2 | 7 | 24 | 0.445 ps/ps | 14.0, solved 13.4, ill-conditioned |
| 2.5074 | 0.0186 | 196.9 | Q, Q_N, from operating point | 1107.1 | Q, from operating point | 910.2 | 11 | 26 | 0.0555 ps/ps | 46.4, solved 43.9 |
| 2.5074 | 0.51636 | 70.0 | Q, Q_N, from operating point | 770.6 | Q, from operating point | 700.6 | 9 | 22 | 0.0862 ps/ps | 46.8, solved 44.3, ill-conditioned |
| 2.5074 | 1.263 | -11.5 | Q, Q_N, from operating point | 557.0 | Q, from operating point | 568.5 | 9 | 23 | 0.112 ps/ps | 45.7, solved 43.3, ill-conditioned |
| 2.5074 | 2.5074 | -94.6 | Q, Q_N, from operating point | 357.5 | Q, from operating point | 452.1 | 9 | 25 | 0.142 ps/ps | 43.9, solved 41.3, ill-conditioned |

9 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of SET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.4 | Q, Q_N, from capture | 33.4 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 161.3 | Q, Q_N, from capture | 161.3 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 244.4 | Q, Q_N, from capture | 244.4 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 328.9 | Q, Q_N, from operating point | 328.9 | Q, Q_N, from operating point | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -52.5 | Q, Q_N, from capture | -52.5 | Q, Q_N, from capture | 0.0 | 22 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | 73.2 | Q, Q_N, from capture | 73.2 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 153.7 | Q, Q_N, from capture | 153.7 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 236.0 | Q, Q_N, from capture | 236.0 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -112.3 | Q, Q_N, from capture | -112.3 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | 14.0 | Q, Q_N, from capture | 14.0 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | 94.1 | Q, Q_N, from capture | 94.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | 175.9 | Q, Q_N, from capture | 175.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -186.5 | Q, Q_N, from capture | -186.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -60.5 | Q, Q_N, from capture | -60.5 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | 19.1 | Q, Q_N, from capture | 19.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | 100.3 | Q, Q_N, from capture | 100.3 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of RESET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.0 | Q, Q_N, from operating point | 76.8 | Q_N, from operating point | 34.8 | 26 | 15 | 1.2 ps/ps | 2.1 |
| 0.0186 | 0.51636 | -65.3 | Q, Q_N, from operating point | -42.4 | Q_N, from operating point | 22.9 | 22 | 14 | 2.21 ps/ps | 1.8 |
| 0.0186 | 1.263 | -135.1 | Q, Q_N, from operating point | -114.6 | Q_N, from operating point | 20.5 | 14 | 10 | 2.6 ps/ps | 1.9 |
| 0.0186 | 2.5074 | -210.5 | Q, Q_N, from operating point | -190.3 | Q_N, from operating point | 20.1 | 10 | 10 | 2.83 ps/ps | 2.1 |
| 0.51636 | 0.0186 | 188.1 | Q, Q_N, from operating point | 226.6 | Q_N, from operating point | 38.6 | 20 | 9 | 1.16 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 78.0 | Q, Q_N, from operating point | 104.2 | Q_N, from operating point | 26.2 | 16 | 10 | 1.94 ps/ps | 2.0 |
| 0.51636 | 1.263 | 7.2 | Q, Q_N, from operating point | 29.6 | Q_N, from operating point | 22.4 | 11 | 9 | 2.39 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -67.8 | Q, Q_N, from operating point | -46.9 | Q_N, from operating point | 20.8 | 10 | 10 | 2.73 ps/ps | 2.2 |
| 1.263 | 0.0186 | 291.9 | Q, Q_N, from operating point | 337.3 | Q_N, from operating point | 45.4 | 11 | 10 | 1.06 ps/ps | 2.4 |
| 1.263 | 0.51636 | 178.4 | Q, Q_N, from operating point | 210.9 | Q_N, from operating point | 32.5 | 9 | 10 | 1.63 ps/ps | 2.4 |
| 1.263 | 1.263 | 106.2 | Q, Q_N, from operating point | 133.2 | Q_N, from operating point | 27.0 | 11 | 9 | 2.06 ps/ps | 2.4 |
| 1.263 | 2.5074 | 30.6 | Q, Q_N, from operating point | 54.5 | Q_N, from operating point | 23.9 | 10 | 15 | 2.46 ps/ps | 2.4 |
| 2.5074 | 0.0186 | 398.7 | Q, Q_N, from operating point | 458.0 | Q_N, from operating point | 59.3 | 8 | 12 | 0.854 ps/ps | 3.0 |
| 2.5074 | 0.51636 | 284.4 | Q, Q_N, from operating point | 326.8 | Q_N, from operating point | 42.4 | 8 | 9 | 1.3 ps/ps | 3.0 |
| 2.5074 | 1.263 | 210.2 | Q, Q_N, from operating point | 245.1 | Q_N, from operating point | 34.9 | 8 | 10 | 1.66 ps/ps | 3.0 |
| 2.5074 | 2.5074 | 133.4 | Q, Q_N, from operating point | 163.4 | Q_N, from operating point | 30.0 | 9 | 10 | 2.02 ps/ps | 2.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.8 | Q, Q_N, from capture | -36.8 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 72.4 | Q, Q_N, from capture | 72.4 | Q, Q_N, from capture | 0.0 | 22 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 144.7 | Q, Q_N, from capture | 144.7 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 222.0 | Q, Q_N, from capture | 222.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -182.8 | Q, Q_N, from capture | -182.8 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -70.4 | Q, Q_N, from capture | -70.4 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 1.6 | Q, Q_N, from capture | 1.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 78.0 | Q, Q_N, from capture | 78.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -285.6 | Q, Q_N, from capture | -285.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -171.8 | Q, Q_N, from capture | -171.8 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -97.9 | Q, Q_N, from capture | -97.9 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -21.1 | Q, Q_N, from capture | -21.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -393.2 | Q, Q_N, from capture | -393.2 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -278.1 | Q, Q_N, from capture | -278.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -203.7 | Q, Q_N, from capture | -203.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -124.8 | Q, Q_N, from capture | -124.8 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of SET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -27.9 | Q, Q_N, from operating point | 36.7 | Q_N, from operating point | 64.6 | 26 | 13 | 0.98 ps/ps | 2.2 |
| 0.0186 | 0.51636 | -156.9 | Q, Q_N, from operating point | -104.7 | Q_N, from operating point | 52.2 | 20 | 19 | 0.825 ps/ps | 4.3, solved 4.3 |
| 0.0186 | 1.263 | -241.3 | Q, Q_N, from operating point | -202.0 | Q_N, from operating point | 39.2 | 12 | 21 | 0.763 ps/ps | 6.1, solved 5.6 |
| 0.0186 | 2.5074 | -327.3 | Q, Q_N, from operating point | -294.8 | Q_N, from operating point | 32.5 | 8 | 9 | 0.79 ps/ps | 7.3 |
| 0.51636 | 0.0186 | 62.9 | Q, Q_N, from operating point | 179.6 | Q_N, from operating point | 116.7 | 22 | 22 | 0.491 ps/ps | 4.3 |
| 0.51636 | 0.51636 | -64.2 | Q, Q_N, from operating point | 32.4 | Q_N, from operating point | 96.5 | 16 | 22 | 0.69 ps/ps | 5.2, solved 5.0, ill-conditioned |
| 0.51636 | 1.263 | -147.0 | Q, Q_N, from operating point | -64.8 | Q_N, from operating point | 82.2 | 9 | 21 | 0.646 ps/ps | 7.2, solved 7.1, ill-conditioned |
| 0.51636 | 2.5074 | -231.4 | Q, Q_N, from operating point | -161.2 | Q_N, from operating point | 70.2 | 8 | 19 | 0.585 ps/ps | 9.9, solved 9.8, ill-conditioned |
| 1.263 | 0.0186 | 122.3 | Q, Q_N, from operating point | 488.0 | Q_N, from capture | 365.7 | 16 | 28 | 0.0884 ps/ps | 23.9, solved 22.7 |
| 1.263 | 0.51636 | -5.2 | Q, Q_N, from operating point | 253.2 | Q, from operating point | 258.4 | 10 | 30 | 0.178 ps/ps | 22.6, solved 21.1, ill-conditioned |
| 1.263 | 1.263 | -87.0 | Q, Q_N, from operating point | 114.2 | Q, from operating point | 201.3 | 10 | 27 | 0.307 ps/ps | 16.6, solved 15.4, ill-conditioned |
| 1.263 | 2.5074 | -170.6 | Q, Q_N, from operating point | 1.7 | Q, from operating point | 172.3 | 8 | 24 | 0.454 ps/ps | 13.8, solved 13.4, ill-conditioned |
| 2.5074 | 0.0186 | 197.4 | Q, Q_N, from operating point | 1107.1 | Q, from operating point | 909.7 | 10 | 26 | 0.0523 ps/ps | 49.2, solved 43.9 |
| 2.5074 | 0.51636 | 69.8 | Q, Q_N, from operating point | 770.6 | Q, from operating point | 700.8 | 10 | 23 | 0.088 ps/ps | 45.8, solved 44.4, ill-conditioned |
| 2.5074 | 1.263 | -11.4 | Q, Q_N, from operating point | 557.0 | Q, from operating point | 568.5 | 10 | 23 | 0.12 ps/ps | 42.7, solved 43.3, ill-conditioned |
| 2.5074 | 2.5074 | -94.6 | Q, Q_N, from operating point | 357.5 | Q, from operating point | 452.1 | 9 | 25 | 0.14 ps/ps | 44.6, solved 41.3, ill-conditioned |

9 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of SET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.4 | Q, Q_N, from capture | 33.4 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 161.3 | Q, Q_N, from capture | 161.3 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 244.4 | Q, Q_N, from capture | 244.4 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 328.9 | Q, Q_N, from operating point | 328.9 | Q, Q_N, from operating point | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -52.5 | Q, Q_N, from capture | -52.5 | Q, Q_N, from capture | 0.0 | 22 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | 73.4 | Q, Q_N, from capture | 73.4 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 153.7 | Q, Q_N, from capture | 153.7 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 236.0 | Q, Q_N, from capture | 236.0 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -112.3 | Q, Q_N, from capture | -112.3 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | 14.1 | Q, Q_N, from capture | 14.1 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | 94.0 | Q, Q_N, from capture | 94.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | 175.4 | Q, Q_N, from capture | 175.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -186.5 | Q, Q_N, from capture | -186.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -60.5 | Q, Q_N, from capture | -60.5 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | 19.1 | Q, Q_N, from capture | 19.1 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | 100.2 | Q, Q_N, from capture | 100.2 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 106.3 | Q, Q_N | 135.7 | Q_N | 29.4 | 16 | 8 | 1.3 ps/ps | 1.9 |
| 0.0186 | 0.51636 | 46.6 | Q, Q_N | 54.6 | Q_N | 8.0 | 11 | 11 | 6.12 ps/ps | 0.6 |
| 0.0186 | 1.263 | 13.0 | Q, Q_N | 18.7 | Q_N | 5.6 | 11 | 8 | 8.73 ps/ps | 0.6 |
| 0.0186 | 2.5074 | -23.3 | Q, Q_N | -18.9 | Q_N | 4.4 | 9 | 6 | 12.6 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 266.6 | Q, Q_N | 296.0 | Q_N | 29.4 | 10 | 4 | 1.28 ps/ps | 2.0 |
| 0.51636 | 0.51636 | 197.1 | Q, Q_N | 206.8 | Q_N | 9.7 | 9 | 5 | 5 ps/ps | 0.8 |
| 0.51636 | 1.263 | 161.6 | Q, Q_N | 167.9 | Q_N | 6.3 | 7 | 4 | 7.66 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 124.1 | Q, Q_N | 129.0 | Q_N | 4.8 | 7 | 5 | 11 ps/ps | 0.5 |
| 1.263 | 0.0186 | 396.9 | Q, Q_N | 431.3 | Q_N | 34.4 | 8 | 5 | 1.22 ps/ps | 2.1 |
| 1.263 | 0.51636 | 323.6 | Q, Q_N | 335.0 | Q_N | 11.4 | 6 | 5 | 3.73 ps/ps | 1.1 |
| 1.263 | 1.263 | 284.4 | Q, Q_N | 291.9 | Q_N | 7.5 | 5 | 5 | 6.24 ps/ps | 0.8 |
| 1.263 | 2.5074 | 245.1 | Q, Q_N | 251.1 | Q_N | 6.0 | 5 | 4 | 8.49 ps/ps | 0.7 |
| 2.5074 | 0.0186 | 535.3 | Q, Q_N | 575.4 | Q_N | 40.1 | 6 | 5 | 1.03 ps/ps | 2.5 |
| 2.5074 | 0.51636 | 460.3 | Q, Q_N | 476.0 | Q_N | 15.7 | 5 | 5 | 2.6 ps/ps | 1.5 |
| 2.5074 | 1.263 | 421.2 | Q, Q_N | 432.1 | Q_N | 10.9 | 4 | 5 | 4.26 ps/ps | 1.2 |
| 2.5074 | 2.5074 | 383.7 | Q, Q_N | 389.9 | Q_N | 6.2 | 3 | 4 | 6.33 ps/ps | 0.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 124.1 | Q, Q_N | 180.1 | Q_N | 56.0 | 15 | 9 | 0.968 ps/ps | 2.2 |
| 0.0186 | 0.51636 | -2.3 | Q, Q_N | 47.4 | Q_N | 49.7 | 13 | 12 | 0.757 ps/ps | 4.7, solved 4.7, ill-conditioned |
| 0.0186 | 1.263 | -82.6 | Q, Q_N | -32.4 | Q_N | 50.2 | 10 | 11 | 0.447 ps/ps | 10.4, solved 9.3, ill-conditioned |
| 0.0186 | 2.5074 | -163.1 | Q, Q_N | -99.6 | Q_N | 63.5 | 7 | 10 | 0.347 ps/ps | 16.6, solved 16.0, ill-conditioned |
| 0.51636 | 0.0186 | 277.8 | Q, Q_N | 334.7 | Q_N | 56.8 | 10 | 4 | 0.944 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 154.7 | Q, Q_N | 202.4 | Q_N | 47.7 | 9 | 5 | 0.768 ps/ps | 4.7 |
| 0.51636 | 1.263 | 72.4 | Q, Q_N | 120.2 | Q_N | 47.9 | 7 | 11 | 0.507 ps/ps | 9.2, solved 8.4, ill-conditioned |
| 0.51636 | 2.5074 | -11.2 | Q, Q_N | 50.7 | Q_N | 61.9 | 7 | 11 | 0.347 ps/ps | 16.7, solved 15.2, ill-conditioned |
| 1.263 | 0.0186 | 402.4 | Q, Q_N | 461.7 | Q_N | 59.3 | 8 | 5 | 0.916 ps/ps | 2.3 |
| 1.263 | 0.51636 | 283.4 | Q, Q_N | 331.2 | Q_N | 47.8 | 5 | 5 | 0.822 ps/ps | 4.3 |
| 1.263 | 1.263 | 202.7 | Q, Q_N | 248.5 | Q_N | 45.8 | 5 | 10 | 0.582 ps/ps | 8.0, solved 7.7 |
| 1.263 | 2.5074 | 118.0 | Q, Q_N | 175.4 | Q_N | 57.4 | 6 | 10 | 0.39 ps/ps | 14.8, solved 13.8, ill-conditioned |
| 2.5074 | 0.0186 | 528.3 | Q, Q_N | 592.0 | Q_N | 63.7 | 6 | 5 | 0.841 ps/ps | 2.5 |
| 2.5074 | 0.51636 | 413.0 | Q, Q_N | 463.3 | Q_N | 50.3 | 4 | 5 | 0.854 ps/ps | 4.2 |
| 2.5074 | 1.263 | 335.6 | Q, Q_N | 381.4 | Q_N | 45.8 | 4 | 5 | 0.643 ps/ps | 7.2 |
| 2.5074 | 2.5074 | 253.3 | Q, Q_N | 306.1 | Q_N | 52.8 | 5 | 10 | 0.444 ps/ps | 13.0, solved 12.2 |

6 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.7 | Q, Q_N | -87.9 | Q_N | 14.8 | 16 | 10 | 2.37 ps/ps | 0.9 |
| 0.0186 | 0.51636 | -41.7 | Q, Q_N | -34.6 | Q_N | 7.1 | 11 | 7 | 5.22 ps/ps | 0.7 |
| 0.0186 | 1.263 | -5.8 | Q, Q_N | -1.2 | Q_N | 4.5 | 11 | 8 | 9.2 ps/ps | 0.5 |
| 0.0186 | 2.5074 | 33.3 | Q, Q_N | 36.2 | Q_N | 2.8 | 9 | 7 | 15 ps/ps | 0.4 |
| 0.51636 | 0.0186 | -261.9 | Q, Q_N | -241.4 | Q_N | 20.5 | 10 | 6 | 1.48 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -191.6 | Q, Q_N | -182.2 | Q_N | 9.5 | 9 | 6 | 3.92 ps/ps | 0.9 |
| 0.51636 | 1.263 | -153.9 | Q, Q_N | -148.5 | Q_N | 5.4 | 7 | 5 | 7.16 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -114.1 | Q, Q_N | -110.9 | Q_N | 3.2 | 7 | 5 | 11.6 ps/ps | 0.5 |
| 1.263 | 0.0186 | -391.4 | Q, Q_N | -359.9 | Q_N | 31.5 | 8 | 6 | 0.927 ps/ps | 2.3 |
| 1.263 | 0.51636 | -316.4 | Q, Q_N | -303.7 | Q_N | 12.7 | 6 | 7 | 2.85 ps/ps | 1.3 |
| 1.263 | 1.263 | -275.2 | Q, Q_N | -269.2 | Q_N | 6.0 | 5 | 5 | 5.61 ps/ps | 0.8 |
| 1.263 | 2.5074 | -235.4 | Q, Q_N | -230.8 | Q_N | 4.7 | 5 | 4 | 9.19 ps/ps | 0.6 |
| 2.5074 | 0.0186 | -526.6 | Q, Q_N | -481.3 | Q_N | 45.3 | 6 | 6 | 0.644 ps/ps | 3.3 |
| 2.5074 | 0.51636 | -451.6 | Q, Q_N | -433.1 | Q_N | 18.5 | 5 | 6 | 1.91 ps/ps | 1.9 |
| 2.5074 | 1.263 | -412.2 | Q, Q_N | -403.0 | Q_N | 9.2 | 4 | 4 | 3.97 ps/ps | 1.2 |
| 2.5074 | 2.5074 | -372.4 | Q, Q_N | -366.1 | Q_N | 6.3 | 3 | 5 | 6.52 ps/ps | 0.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -116.2 | Q, Q_N | -97.6 | Q_N | 18.6 | 15 | 8 | 1.97 ps/ps | 1.3 |
| 0.0186 | 0.51636 | 7.2 | Q, Q_N | 19.0 | Q_N | 11.8 | 13 | 14 | 3.82 ps/ps | 1.0, solved 1.1 |
| 0.0186 | 1.263 | 85.4 | Q, Q_N | 94.6 | Q_N | 9.3 | 10 | 6 | 4.79 ps/ps | 1.0 |
| 0.0186 | 2.5074 | 164.5 | Q, Q_N | 171.9 | Q_N | 7.4 | 7 | 5 | 5.96 ps/ps | 1.0 |
| 0.51636 | 0.0186 | -269.9 | Q, Q_N | -248.2 | Q_N | 21.8 | 10 | 5 | 1.57 ps/ps | 1.6 |
| 0.51636 | 0.51636 | -148.7 | Q, Q_N | -134.4 | Q_N | 14.3 | 9 | 5 | 2.9 ps/ps | 1.4 |
| 0.51636 | 1.263 | -68.3 | Q, Q_N | -56.6 | Q_N | 11.7 | 6 | 5 | 4.6 ps/ps | 1.1 |
| 0.51636 | 2.5074 | 14.3 | Q, Q_N | 24.5 | Q_N | 10.2 | 7 | 10 | 4.67 ps/ps | 1.3, solved 1.2 |
| 1.263 | 0.0186 | -393.4 | Q, Q_N | -362.9 | Q_N | 30.5 | 8 | 6 | 1.1 ps/ps | 2.3 |
| 1.263 | 0.51636 | -275.5 | Q, Q_N | -256.2 | Q_N | 19.3 | 4 | 4 | 2.12 ps/ps | 1.9 |
| 1.263 | 1.263 | -196.2 | Q, Q_N | -180.0 | Q_N | 16.2 | 5 | 5 | 2.79 ps/ps | 1.8 |
| 1.263 | 2.5074 | -112.4 | Q, Q_N | -98.8 | Q_N | 13.7 | 5 | 5 | 3.41 ps/ps | 1.7 |
| 2.5074 | 0.0186 | -517.0 | Q, Q_N | -475.3 | Q_N | 41.7 | 6 | 6 | 0.808 ps/ps | 3.1 |
| 2.5074 | 0.51636 | -403.2 | Q, Q_N | -377.2 | Q_N | 26.0 | 4 | 4 | 1.68 ps/ps | 2.4 |
| 2.5074 | 1.263 | -327.2 | Q, Q_N | -305.5 | Q_N | 21.7 | 4 | 5 | 2.15 ps/ps | 2.3 |
| 2.5074 | 2.5074 | -245.5 | Q, Q_N | -227.3 | Q_N | 18.2 | 5 | 5 | 2.69 ps/ps | 2.2 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 133.7 | Q, Q_N | 163.5 | Q_N | 29.8 | 15 | 6 | 1.29 ps/ps | 2.0 |
| 0.0186 | 0.51636 | 73.3 | Q, Q_N | 81.4 | Q_N | 8.1 | 10 | 11 | 5.78 ps/ps | 0.7 |
| 0.0186 | 1.263 | 40.3 | Q, Q_N | 46.1 | Q_N | 5.7 | 11 | 7 | 9.5 ps/ps | 0.5 |
| 0.0186 | 2.5074 | 4.3 | Q, Q_N | 8.8 | Q_N | 4.4 | 9 | 6 | 11.9 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 298.4 | Q, Q_N | 328.2 | Q_N | 29.8 | 10 | 4 | 1.32 ps/ps | 1.9 |
| 0.51636 | 0.51636 | 233.6 | Q, Q_N | 243.1 | Q_N | 9.4 | 8 | 5 | 5.2 ps/ps | 0.8 |
| 0.51636 | 1.263 | 199.0 | Q, Q_N | 205.6 | Q_N | 6.7 | 6 | 5 | 7.77 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 163.0 | Q, Q_N | 167.8 | Q_N | 4.8 | 5 | 5 | 11.1 ps/ps | 0.5 |
| 1.263 | 0.0186 | 450.4 | Q, Q_N | 482.6 | Q_N | 32.3 | 7 | 5 | 1.25 ps/ps | 2.0 |
| 1.263 | 0.51636 | 381.2 | Q, Q_N | 392.4 | Q_N | 11.2 | 5 | 5 | 4.09 ps/ps | 1.0 |
| 1.263 | 1.263 | 345.5 | Q, Q_N | 352.6 | Q_N | 7.2 | 5 | 5 | 6.31 ps/ps | 0.8 |
| 1.263 | 2.5074 | 307.8 | Q, Q_N | 312.6 | Q, Q_N | 4.8 | 4 | 5 | 9.96 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 618.1 | Q, Q_N | 654.3 | Q_N | 36.3 | 7 | 5 | 1.11 ps/ps | 2.3 |
| 2.5074 | 0.51636 | 546.7 | Q, Q_N | 561.0 | Q_N | 14.3 | 4 | 5 | 3.18 ps/ps | 1.2 |
| 2.5074 | 1.263 | 511.0 | Q, Q_N | 520.3 | Q_N | 9.4 | 3 | 5 | 5.04 ps/ps | 1.0 |
| 2.5074 | 2.5074 | 473.4 | Q, Q_N | 479.5 | Q, Q_N | 6.2 | 3 | 5 | 8.24 ps/ps | 0.8 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 157.4 | Q, Q_N | 213.8 | Q_N | 56.4 | 15 | 8 | 0.958 ps/ps | 2.2 |
| 0.0186 | 0.51636 | 31.8 | Q, Q_N | 80.9 | Q_N | 49.1 | 13 | 12 | 0.743 ps/ps | 4.8, solved 4.6, ill-conditioned |
| 0.0186 | 1.263 | -48.3 | Q, Q_N | 1.2 | Q_N | 49.6 | 11 | 11 | 0.465 ps/ps | 10.0, solved 9.1, ill-conditioned |
| 0.0186 | 2.5074 | -128.3 | Q, Q_N | -66.2 | Q_N | 62.1 | 7 | 12 | 0.355 ps/ps | 16.3, solved 15.5, ill-conditioned |
| 0.51636 | 0.0186 | 303.4 | Q, Q_N | 359.2 | Q_N | 55.8 | 10 | 5 | 0.948 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 179.5 | Q, Q_N | 227.0 | Q_N | 47.5 | 9 | 5 | 0.768 ps/ps | 4.7 |
| 0.51636 | 1.263 | 98.5 | Q, Q_N | 146.1 | Q_N | 47.5 | 5 | 11 | 0.506 ps/ps | 9.2, solved 8.7, ill-conditioned |
| 0.51636 | 2.5074 | 17.3 | Q, Q_N | 77.9 | Q_N | 60.6 | 6 | 11 | 0.346 ps/ps | 16.7, solved 15.2, ill-conditioned |
| 1.263 | 0.0186 | 431.4 | Q, Q_N | 490.1 | Q_N | 58.7 | 8 | 5 | 0.918 ps/ps | 2.3 |
| 1.263 | 0.51636 | 310.8 | Q, Q_N | 358.1 | Q_N | 47.3 | 4 | 5 | 0.802 ps/ps | 4.5 |
| 1.263 | 1.263 | 230.6 | Q, Q_N | 275.9 | Q_N | 45.3 | 4 | 10 | 0.561 ps/ps | 8.3, solved 7.9 |
| 1.263 | 2.5074 | 148.8 | Q, Q_N | 204.4 | Q_N | 55.6 | 4 | 10 | 0.373 ps/ps | 15.5, solved 14.1, ill-conditioned |
| 2.5074 | 0.0186 | 566.7 | Q, Q_N | 628.8 | Q_N | 62.1 | 7 | 5 | 0.87 ps/ps | 2.4 |
| 2.5074 | 0.51636 | 448.6 | Q, Q_N | 498.2 | Q_N | 49.6 | 4 | 5 | 0.836 ps/ps | 4.3 |
| 2.5074 | 1.263 | 371.7 | Q, Q_N | 416.2 | Q_N | 44.5 | 3 | 5 | 0.626 ps/ps | 7.4 |
| 2.5074 | 2.5074 | 291.3 | Q, Q_N | 342.1 | Q_N | 50.7 | 3 | 10 | 0.449 ps/ps | 12.9, solved 12.5 |

6 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -125.2 | Q, Q_N | -108.9 | Q_N | 16.3 | 15 | 10 | 2.01 ps/ps | 1.1 |
| 0.0186 | 0.51636 | -64.8 | Q, Q_N | -57.6 | Q_N | 7.2 | 10 | 7 | 5.13 ps/ps | 0.7 |
| 0.0186 | 1.263 | -30.2 | Q, Q_N | -25.6 | Q_N | 4.6 | 11 | 8 | 7.79 ps/ps | 0.6 |
| 0.0186 | 2.5074 | 8.2 | Q, Q_N | 11.1 | Q_N | 2.9 | 9 | 7 | 12.9 ps/ps | 0.4 |
| 0.51636 | 0.0186 | -285.5 | Q, Q_N | -265.3 | Q_N | 20.2 | 10 | 5 | 1.49 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -220.8 | Q, Q_N | -212.2 | Q_N | 8.6 | 8 | 6 | 4.34 ps/ps | 0.8 |
| 0.51636 | 1.263 | -185.0 | Q, Q_N | -179.8 | Q_N | 5.2 | 6 | 5 | 7.29 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -146.6 | Q, Q_N | -143.6 | Q_N | 3.0 | 5 | 5 | 11.9 ps/ps | 0.5 |
| 1.263 | 0.0186 | -430.1 | Q, Q_N | -400.6 | Q_N | 29.5 | 8 | 6 | 0.985 ps/ps | 2.1 |
| 1.263 | 0.51636 | -363.1 | Q, Q_N | -351.2 | Q_N | 11.9 | 5 | 6 | 2.93 ps/ps | 1.2 |
| 1.263 | 1.263 | -327.4 | Q, Q_N | -320.3 | Q_N | 7.0 | 4 | 5 | 5.66 ps/ps | 0.8 |
| 1.263 | 2.5074 | -288.9 | Q, Q_N | -284.6 | Q_N | 4.3 | 3 | 5 | 9.45 ps/ps | 0.6 |
| 2.5074 | 0.0186 | -589.9 | Q, Q_N | -547.3 | Q_N | 42.6 | 7 | 6 | 0.674 ps/ps | 3.1 |
| 2.5074 | 0.51636 | -524.5 | Q, Q_N | -506.5 | Q_N | 18.0 | 4 | 6 | 2.03 ps/ps | 1.8 |
| 2.5074 | 1.263 | -488.8 | Q, Q_N | -481.2 | Q_N | 7.6 | 3 | 5 | 4.76 ps/ps | 1.0 |
| 2.5074 | 2.5074 | -451.5 | Q, Q_N | -446.6 | Q_N | 4.9 | 3 | 4 | 6.74 ps/ps | 0.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -147.2 | Q, Q_N | -126.9 | Q_N | 20.4 | 15 | 8 | 1.67 ps/ps | 1.5 |
| 0.0186 | 0.51636 | -25.8 | Q, Q_N | -12.8 | Q_N | 12.9 | 13 | 15 | 3.29 ps/ps | 1.2, solved 1.2 |
| 0.0186 | 1.263 | 51.2 | Q, Q_N | 61.3 | Q_N | 10.1 | 11 | 6 | 4.37 ps/ps | 1.1 |
| 0.0186 | 2.5074 | 129.6 | Q, Q_N | 137.4 | Q_N | 7.8 | 7 | 6 | 5.74 ps/ps | 1.0 |
| 0.51636 | 0.0186 | -290.0 | Q, Q_N | -266.9 | Q_N | 23.1 | 10 | 5 | 1.49 ps/ps | 1.7 |
| 0.51636 | 0.51636 | -170.7 | Q, Q_N | -156.3 | Q_N | 14.4 | 9 | 5 | 2.91 ps/ps | 1.4 |
| 0.51636 | 1.263 | -93.2 | Q, Q_N | -81.8 | Q_N | 11.4 | 6 | 5 | 3.89 ps/ps | 1.3 |
| 0.51636 | 2.5074 | -13.8 | Q, Q_N | -4.3 | Q_N | 9.5 | 6 | 10 | 4.81 ps/ps | 1.2, solved 1.1 |
| 1.263 | 0.0186 | -415.7 | Q, Q_N | -385.8 | Q_N | 29.9 | 8 | 6 | 1.12 ps/ps | 2.3 |
| 1.263 | 0.51636 | -299.7 | Q, Q_N | -281.0 | Q_N | 18.7 | 4 | 5 | 2.31 ps/ps | 1.7 |
| 1.263 | 1.263 | -223.3 | Q, Q_N | -208.5 | Q_N | 14.8 | 4 | 5 | 3.21 ps/ps | 1.5 |
| 1.263 | 2.5074 | -143.9 | Q, Q_N | -131.5 | Q_N | 12.3 | 4 | 5 | 3.95 ps/ps | 1.5 |
| 2.5074 | 0.0186 | -548.4 | Q, Q_N | -508.7 | Q_N | 39.7 | 7 | 6 | 0.833 ps/ps | 3.0 |
| 2.5074 | 0.51636 | -435.2 | Q, Q_N | -411.1 | Q_N | 24.1 | 4 | 4 | 1.78 ps/ps | 2.2 |
| 2.5074 | 1.263 | -360.9 | Q, Q_N | -342.2 | Q_N | 18.7 | 4 | 5 | 2.44 ps/ps | 2.0 |
| 2.5074 | 2.5074 | -283.1 | Q, Q_N | -267.8 | Q_N | 15.4 | 4 | 5 | 3.16 ps/ps | 1.9 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 163.0 | Q, Q_N, selecting 0 | 219.3 | Q_N, selecting 0 | 56.3 | 24 | 16 | 0.954 ps/ps | 2.2 |
| 0.0186 | 0.51636 | 55.6 | Q, Q_N, selecting 1 | 86.4 | Q_N, selecting 0 | 30.8 | 23 | 21 | 0.741 ps/ps | 4.8, solved 4.6, ill-conditioned |
| 0.0186 | 1.263 | 22.5 | Q, Q_N, selecting 1 | 28.2 | Q_N, selecting 1 | 5.7 | 23 | 19 | 9.33 ps/ps | 0.5 |
| 0.0186 | 2.5074 | -13.4 | Q, Q_N, selecting 1 | -9.1 | Q_N, selecting 1 | 4.3 | 19 | 22 | 11.9 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 284.9 | Q, Q_N, selecting 1 | 324.7 | Q_N, selecting 0 | 39.8 | 18 | 8 | 0.956 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 217.3 | Q, Q_N, selecting 1 | 226.2 | Q_N, selecting 1 | 8.9 | 18 | 10 | 4.91 ps/ps | 0.8 |
| 0.51636 | 1.263 | 180.9 | Q, Q_N, selecting 1 | 187.9 | Q_N, selecting 1 | 7.0 | 14 | 16 | 7.16 ps/ps | 0.7 |
| 0.51636 | 2.5074 | 144.2 | Q, Q_N, selecting 1 | 149.2 | Q_N, selecting 1 | 5.0 | 14 | 20 | 10.2 ps/ps | 0.6 |
| 1.263 | 0.0186 | 431.0 | Q, Q_N, selecting 1 | 463.6 | Q_N, selecting 1 | 32.6 | 16 | 9 | 1.22 ps/ps | 2.1 |
| 1.263 | 0.51636 | 356.8 | Q, Q_N, selecting 1 | 368.7 | Q_N, selecting 1 | 11.8 | 12 | 11 | 3.72 ps/ps | 1.1 |
| 1.263 | 1.263 | 318.3 | Q, Q_N, selecting 1 | 326.9 | Q_N, selecting 1 | 8.6 | 12 | 16 | 5.35 ps/ps | 0.9 |
| 1.263 | 2.5074 | 279.1 | Q, Q_N, selecting 1 | 285.3 | Q_N, selecting 1 | 6.3 | 13 | 18 | 8.26 ps/ps | 0.7 |
| 2.5074 | 0.0186 | 584.2 | Q, Q_N, selecting 1 | 623.3 | Q_N, selecting 1 | 39.1 | 11 | 9 | 1.08 ps/ps | 2.3 |
| 2.5074 | 0.51636 | 510.6 | Q, Q_N, selecting 1 | 526.0 | Q_N, selecting 1 | 15.4 | 10 | 12 | 2.74 ps/ps | 1.5 |
| 2.5074 | 1.263 | 472.7 | Q, Q_N, selecting 1 | 482.5 | Q_N, selecting 1 | 9.8 | 11 | 16 | 4.3 ps/ps | 1.1 |
| 2.5074 | 2.5074 | 432.8 | Q, Q_N, selecting 1 | 440.6 | Q_N, selecting 1 | 7.7 | 11 | 15 | 5.88 ps/ps | 1.0 |

1 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 138.5 | Q, Q_N, selecting 1 | 182.6 | Q_N, selecting 0 | 44.1 | 24 | 17 | 0.973 ps/ps | 2.2 |
| 0.0186 | 0.51636 | 78.9 | Q, Q_N, selecting 1 | 87.1 | Q_N, selecting 1 | 8.2 | 23 | 21 | 6 ps/ps | 0.7 |
| 0.0186 | 1.263 | 45.1 | Q, Q_N, selecting 1 | 50.7 | Q_N, selecting 1 | 5.7 | 22 | 19 | 8.8 ps/ps | 0.6 |
| 0.0186 | 2.5074 | 8.7 | Q, Q_N, selecting 1 | 13.1 | Q_N, selecting 1 | 4.3 | 19 | 20 | 12.9 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 262.0 | Q, Q_N, selecting 0 | 319.0 | Q_N, selecting 0 | 57.0 | 18 | 9 | 0.946 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 183.5 | Q, Q_N, selecting 1 | 191.5 | Q_N, selecting 1 | 8.0 | 18 | 16 | 6.16 ps/ps | 0.6 |
| 0.51636 | 1.263 | 149.9 | Q, Q_N, selecting 1 | 156.0 | Q_N, selecting 1 | 6.1 | 17 | 16 | 8.73 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 113.2 | Q, Q_N, selecting 1 | 117.6 | Q_N, selecting 1 | 4.4 | 17 | 21 | 12.7 ps/ps | 0.5 |
| 1.263 | 0.0186 | 370.3 | Q, Q_N, selecting 0 | 430.1 | Q_N, selecting 0 | 59.8 | 16 | 10 | 0.914 ps/ps | 2.3 |
| 1.263 | 0.51636 | 250.6 | Q, Q_N, selecting 0 | 298.5 | Q_N, selecting 0 | 47.9 | 14 | 10 | 0.819 ps/ps | 4.4 |
| 1.263 | 1.263 | 212.9 | Q, Q_N, selecting 1 | 218.5 | Q_N, selecting 1 | 5.7 | 14 | 15 | 8.98 ps/ps | 0.5 |
| 1.263 | 2.5074 | 175.9 | Q, Q_N, selecting 1 | 180.7 | Q_N, selecting 1 | 4.8 | 15 | 19 | 11.8 ps/ps | 0.5 |
| 2.5074 | 0.0186 | 482.4 | Q, Q_N, selecting 0 | 546.5 | Q_N, selecting 0 | 64.1 | 14 | 10 | 0.852 ps/ps | 2.5 |
| 2.5074 | 0.51636 | 366.1 | Q, Q_N, selecting 0 | 416.3 | Q_N, selecting 0 | 50.1 | 13 | 12 | 0.844 ps/ps | 4.2 |
| 2.5074 | 1.263 | 289.5 | Q, Q_N, selecting 0 | 334.5 | Q_N, selecting 0 | 45.0 | 13 | 9 | 0.642 ps/ps | 7.2 |
| 2.5074 | 2.5074 | 237.4 | Q, Q_N, selecting 1 | 260.0 | Q_N, selecting 0 | 22.5 | 14 | 16 | 0.444 ps/ps | 13.0, solved 12.2 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -111.2 | Q, Q_N, selecting 1 | -96.0 | Q_N, selecting 1 | 15.2 | 24 | 14 | 2.23 ps/ps | 0.9 |
| 0.0186 | 0.51636 | -32.0 | Q, Q_N, selecting 0 | -19.8 | Q_N, selecting 0 | 12.2 | 24 | 20 | 3.41 ps/ps | 1.2, solved 1.2 |
| 0.0186 | 1.263 | 46.1 | Q, Q_N, selecting 0 | 55.7 | Q_N, selecting 0 | 9.6 | 23 | 11 | 4.39 ps/ps | 1.1 |
| 0.0186 | 2.5074 | 124.8 | Q, Q_N, selecting 0 | 132.8 | Q_N, selecting 0 | 8.0 | 19 | 9 | 5.78 ps/ps | 1.0 |
| 0.51636 | 0.0186 | -259.4 | Q, Q_N, selecting 0 | -240.9 | Q_N, selecting 0 | 18.5 | 18 | 11 | 1.8 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -138.0 | Q, Q_N, selecting 0 | -125.6 | Q_N, selecting 0 | 12.4 | 18 | 12 | 3.46 ps/ps | 1.1 |
| 0.51636 | 1.263 | -60.2 | Q, Q_N, selecting 0 | -50.6 | Q_N, selecting 0 | 9.5 | 14 | 10 | 4.53 ps/ps | 1.1 |
| 0.51636 | 2.5074 | 18.6 | Q, Q_N, selecting 0 | 26.5 | Q_N, selecting 0 | 7.8 | 15 | 10 | 6.07 ps/ps | 1.0 |
| 1.263 | 0.0186 | -333.9 | Q, Q_N, selecting 0 | -315.4 | Q_N, selecting 0 | 18.5 | 16 | 10 | 1.88 ps/ps | 1.3 |
| 1.263 | 0.51636 | -212.4 | Q, Q_N, selecting 0 | -200.0 | Q_N, selecting 0 | 12.4 | 12 | 11 | 3.5 ps/ps | 1.1 |
| 1.263 | 1.263 | -134.3 | Q, Q_N, selecting 0 | -124.7 | Q_N, selecting 0 | 9.5 | 12 | 8 | 4.77 ps/ps | 1.0 |
| 1.263 | 2.5074 | -55.8 | Q, Q_N, selecting 0 | -47.9 | Q_N, selecting 0 | 7.8 | 12 | 9 | 5.29 ps/ps | 1.1 |
| 2.5074 | 0.0186 | -420.5 | Q, Q_N, selecting 0 | -400.8 | Q_N, selecting 0 | 19.7 | 13 | 10 | 1.76 ps/ps | 1.4 |
| 2.5074 | 0.51636 | -299.1 | Q, Q_N, selecting 0 | -286.3 | Q_N, selecting 0 | 12.8 | 11 | 12 | 3.3 ps/ps | 1.2 |
| 2.5074 | 1.263 | -220.9 | Q, Q_N, selecting 0 | -211.1 | Q_N, selecting 0 | 9.9 | 10 | 12 | 4.71 ps/ps | 1.0 |
| 2.5074 | 2.5074 | -142.1 | Q, Q_N, selecting 0 | -133.9 | Q_N, selecting 0 | 8.2 | 11 | 9 | 5.46 ps/ps | 1.1 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, selecting 1), and the bound names the one that set it.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -117.3 | Q, Q_N, selecting 0 | -98.7 | Q_N, selecting 0 | 18.6 | 24 | 15 | 1.83 ps/ps | 1.4 |
| 0.0186 | 0.51636 | 5.8 | Q, Q_N, selecting 0 | 17.6 | Q_N, selecting 0 | 11.8 | 23 | 20 | 3.45 ps/ps | 1.2, solved 1.1 |
| 0.0186 | 1.263 | 84.1 | Q, Q_N, selecting 0 | 93.3 | Q_N, selecting 0 | 9.2 | 22 | 11 | 4.64 ps/ps | 1.1 |
| 0.0186 | 2.5074 | 162.7 | Q, Q_N, selecting 0 | 170.3 | Q_N, selecting 0 | 7.7 | 19 | 9 | 5.82 ps/ps | 1.0 |
| 0.51636 | 0.0186 | -237.6 | Q, Q_N, selecting 1 | -222.6 | Q_N, selecting 1 | 15.0 | 18 | 9 | 2.26 ps/ps | 0.9 |
| 0.51636 | 0.51636 | -130.4 | Q, Q_N, selecting 0 | -116.1 | Q_N, selecting 0 | 14.3 | 18 | 9 | 2.88 ps/ps | 1.4 |
| 0.51636 | 1.263 | -50.3 | Q, Q_N, selecting 0 | -38.9 | Q_N, selecting 0 | 11.4 | 17 | 15 | 3.91 ps/ps | 1.3, solved 1.2 |
| 0.51636 | 2.5074 | 31.0 | Q, Q_N, selecting 0 | 40.6 | Q_N, selecting 0 | 9.6 | 17 | 15 | 4.85 ps/ps | 1.2, solved 1.2 |
| 1.263 | 0.0186 | -299.9 | Q, Q_N, selecting 1 | -283.7 | Q_N, selecting 1 | 16.1 | 16 | 12 | 2.03 ps/ps | 1.0 |
| 1.263 | 0.51636 | -237.3 | Q, Q_N, selecting 1 | -223.9 | Q_N, selecting 0 | 13.4 | 13 | 9 | 2.35 ps/ps | 1.7 |
| 1.263 | 1.263 | -163.3 | Q, Q_N, selecting 0 | -148.3 | Q_N, selecting 0 | 15.1 | 14 | 10 | 3.07 ps/ps | 1.6 |
| 1.263 | 2.5074 | -80.6 | Q, Q_N, selecting 0 | -67.9 | Q_N, selecting 0 | 12.7 | 15 | 9 | 3.7 ps/ps | 1.6 |
| 2.5074 | 0.0186 | -360.5 | Q, Q_N, selecting 1 | -344.9 | Q_N, selecting 1 | 15.6 | 14 | 13 | 1.97 ps/ps | 1.1 |
| 2.5074 | 0.51636 | -297.6 | Q, Q_N, selecting 1 | -290.1 | Q_N, selecting 1 | 7.5 | 13 | 12 | 4.95 ps/ps | 0.7 |
| 2.5074 | 1.263 | -261.7 | Q, Q_N, selecting 1 | -257.2 | Q_N, selecting 1 | 4.4 | 13 | 10 | 8.7 ps/ps | 0.5 |
| 2.5074 | 2.5074 | -200.8 | Q, Q_N, selecting 0 | -184.1 | Q_N, selecting 0 | 16.7 | 14 | 10 | 2.89 ps/ps | 2.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Non seq setup of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 107.5 | Q, Q_N, from operating point | 107.5 | Q, Q_N, from operating point | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | 100.3 | Q, Q_N, from operating point | 100.3 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | 112.4 | Q, Q_N, from operating point | 112.4 | Q, Q_N, from operating point | 0.0 | 16 | 0 |
| 0.0186 | 2.5074 | 123.4 | Q, Q_N, from operating point | 123.4 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 0.0186 | 252.4 | Q, Q_N, from operating point | 252.4 | Q, Q_N, from operating point | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | 200.2 | Q, Q_N, from operating point | 200.2 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 1.263 | 191.9 | Q, Q_N, from operating point | 191.9 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.51636 | 2.5074 | 194.2 | Q, Q_N, from operating point | 194.2 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 1.263 | 0.0186 | 380.7 | Q, Q_N, from operating point | 380.7 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 1.263 | 0.51636 | 306.1 | Q, Q_N, from operating point | 306.1 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 1.263 | 1.263 | 280.8 | Q, Q_N, from operating point | 280.8 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | 265.3 | Q, Q_N, from operating point | 265.3 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 2.5074 | 0.0186 | 524.6 | Q, Q_N, from operating point | 524.6 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 2.5074 | 0.51636 | 437.3 | Q, Q_N, from operating point | 437.3 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 2.5074 | 1.263 | 401.8 | Q, Q_N, from operating point | 401.8 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | 378.2 | Q, Q_N, from capture | 378.2 | Q, Q_N, from capture | 0.0 | 10 | 0 |

## Non seq hold of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -103.9 | Q, Q_N, from capture | -103.9 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.51636 | -92.4 | Q, Q_N, from capture | -92.4 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 1.263 | -100.6 | Q, Q_N, from capture | -100.6 | Q, Q_N, from capture | 0.0 | 16 | 0 |
| 0.0186 | 2.5074 | -108.7 | Q, Q_N, from capture | -108.7 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 0.0186 | -247.7 | Q, Q_N, from capture | -247.7 | Q, Q_N, from capture | 0.0 | 18 | 0 |
| 0.51636 | 0.51636 | -195.6 | Q, Q_N, from capture | -195.6 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 1.263 | -185.9 | Q, Q_N, from capture | -185.9 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.51636 | 2.5074 | -186.1 | Q, Q_N, from capture | -186.1 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 1.263 | 0.0186 | -376.4 | Q, Q_N, from capture | -376.4 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 0.51636 | -302.8 | Q, Q_N, from capture | -302.8 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 1.263 | -278.4 | Q, Q_N, from capture | -278.4 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 1.263 | 2.5074 | -263.3 | Q, Q_N, from capture | -263.3 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.0186 | -521.9 | Q, Q_N, from capture | -521.9 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -434.7 | Q, Q_N, from operating point | -434.7 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 2.5074 | 1.263 | -400.6 | Q, Q_N, from operating point | -400.6 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 2.5074 | 2.5074 | -376.0 | Q, Q_N, from operating point | -376.0 | Q, Q_N, from operating point | 0.0 | 9 | 0 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 78.2 | 94.7 | 94.7 | stored 1 | 24 |
| 0.05 | 85.0 | 100.7 | 100.7 | stored 1 | 23 |
| 0.06 | 100.0 slew-limited | 104.8 | 104.8 | stored 1 | 12 |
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
| 0.0186 | 101.0 | 126.5 | 126.5 | stored 1 | 23 |
| 0.05 | 105.9 | 125.9 | 125.9 | stored 1 | 20 |
| 0.06 | 110.3 | 125.9 | 125.9 | stored 1 | 18 |
| 0.075 | 125.0 slew-limited | 127.5 | 127.5 | stored 1 | 11 |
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
| 0.0186 | 147.4 | 130.9 | 147.4 | CLK low | 22 |
| 0.05 | 151.2 | 135.3 | 151.2 | CLK low | 20 |
| 0.06 | 153.4 | 138.1 | 153.4 | CLK low | 20 |
| 0.075 | 157.8 | 143.5 | 157.8 | CLK low | 20 |
| 0.085 | 161.1 | 148.5 | 161.1 | CLK low | 20 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | CLK low, CLK high | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | CLK low, CLK high | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | CLK low, CLK high | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Minimum pulse width of SET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| SET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 93.0 | 69.7 | 93.0 | CLK low | 24 |
| 0.05 | 112.8 | 90.7 | 112.8 | CLK low | 22 |
| 0.06 | 119.9 | 100.0 slew-limited | 119.9 | CLK low | 11 |
| 0.075 | 131.6 | 125.0 slew-limited | 131.6 | CLK low | 12 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | CLK low, CLK high | 2 |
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
| recovery rise RESET_B when !SCE | 16 | 0 | 0 | 3.0 at (3, 1) |
| removal rise RESET_B when !SCE | 16 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise SET_B when !SCE | 16 | 13 | 9 | 44.3 at (3, 1) |
| removal rise SET_B when !SCE | 16 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise RESET_B when SCE | 16 | 0 | 0 | 3.0 at (3, 1) |
| removal rise RESET_B when SCE | 16 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise SET_B when SCE | 16 | 13 | 9 | 44.4 at (3, 1) |
| removal rise SET_B when SCE | 16 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D when !SCE | 16 | 0 | 0 | 2.5 at (3, 0) |
| setup fall D when !SCE | 16 | 8 | 6 | 16.0 at (0, 3) |
| hold rise D when !SCE | 16 | 0 | 0 | 3.3 at (3, 0) |
| hold fall D when !SCE | 16 | 2 | 0 | 3.1 at (3, 0) |
| setup rise SCD when SCE | 16 | 0 | 0 | 2.3 at (3, 0) |
| setup fall SCD when SCE | 16 | 8 | 6 | 15.5 at (0, 3) |
| hold rise SCD when SCE | 16 | 0 | 0 | 3.1 at (3, 0) |
| hold fall SCD when SCE | 16 | 2 | 0 | 3.0 at (3, 0) |
| setup rise SCE | 16 | 1 | 1 | 4.6 at (0, 1) |
| setup fall SCE | 16 | 1 | 0 | 12.2 at (3, 3) |
| hold rise SCE | 16 | 1 | 0 | 1.4 at (3, 0) |
| hold fall SCE | 16 | 3 | 0 | 2.0 at (3, 3) |

## Clock-to-output in the scan modes

The two scan modes differ by at most 0.6 ps (Q_N rising_edge rise transition at 2, 5), 0.04 times the accuracy bound there, so the library writes one rising_edge group with the slower of the two at every entry.

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B when !SCE | 16 | 12.6 | 10.5 |
| removal rise RESET_B when !SCE | 16 | 12.6 | 0.0 |
| recovery rise SET_B when !SCE | 16 | 12.7 | 22.0 |
| removal rise SET_B when !SCE | 16 | 13.1 | 0.0 |
| recovery rise RESET_B when SCE | 16 | 12.7 | 10.8 |
| removal rise RESET_B when SCE | 16 | 12.6 | 0.0 |
| recovery rise SET_B when SCE | 16 | 12.8 | 22.0 |
| removal rise SET_B when SCE | 16 | 13.1 | 0.0 |
| setup rise D when !SCE | 16 | 7.6 | 5.6 |
| setup fall D when !SCE | 16 | 7.6 | 8.0 |
| hold rise D when !SCE | 16 | 7.6 | 6.1 |
| hold fall D when !SCE | 16 | 7.4 | 6.1 |
| setup rise SCD when SCE | 16 | 7.0 | 5.6 |
| setup fall SCD when SCE | 16 | 7.1 | 8.1 |
| hold rise SCD when SCE | 16 | 6.9 | 6.0 |
| hold fall SCD when SCE | 16 | 7.2 | 6.3 |
| setup rise SCE | 16 | 15.6 | 14.9 |
| setup fall SCE | 16 | 16.9 | 15.0 |
| hold rise SCE | 16 | 15.8 | 11.1 |
| hold fall SCE | 16 | 16.9 | 11.8 |
| non_seq_setup rise SET_B | 16 | 13.7 | 0.0 |
| non_seq_hold rise SET_B | 16 | 13.7 | 0.0 |
| pulse high CLK | 22 | 3.4 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 5.2 | |
| pulse low SET_B | 22 | 3.8 | |

| kind | runs per entry |
|---|---|
| recovery | 29.0 |
| removal | 12.8 |
| setup | 19.8 |
| hold | 18.2 |
| non seq setup | 13.7 |
| non seq hold | 13.7 |
| all | 19.2 |
| min pulse width | 8.1 |
| CPU seconds per run | 0.83 |

The run made 0 ngspice runs in 0 processes (7364 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T221941Z, 7364 ngspice runs in 101.5 CPU minutes.
