# Constraints of sg13g2_dfrbpq_1 at tt

Run tt-20261221T224350Z: tt, 1.2 V, 25 C, tau 146.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.7 | Q, from operating point | 132.8 | Q, from operating point | 33.1 | 24 | 14 | 0.659 ps/ps | 2.4 |
| 0.0186 | 0.51636 | 40.5 | Q, from operating point | 56.7 | Q, from operating point | 16.2 | 20 | 12 | 1.8 ps/ps | 1.7 |
| 0.0186 | 1.263 | 5.0 | Q, from operating point | 15.4 | Q, from operating point | 10.4 | 14 | 13 | 2.41 ps/ps | 1.7 |
| 0.0186 | 2.5074 | -33.1 | Q, from operating point | -27.4 | Q, from operating point | 5.8 | 11 | 12 | 4.86 ps/ps | 1.1 |
| 0.51636 | 0.0186 | 248.4 | Q, from operating point | 286.6 | Q, from operating point | 38.3 | 18 | 9 | 0.599 ps/ps | 2.7 |
| 0.51636 | 0.51636 | 180.6 | Q, from operating point | 200.8 | Q, from operating point | 20.2 | 12 | 10 | 1.48 ps/ps | 2.1 |
| 0.51636 | 1.263 | 143.5 | Q, from operating point | 156.4 | Q, from operating point | 12.9 | 11 | 10 | 1.94 ps/ps | 2.2 |
| 0.51636 | 2.5074 | 105.1 | Q, from operating point | 111.7 | Q, from operating point | 6.6 | 11 | 9 | 4.38 ps/ps | 1.2 |
| 1.263 | 0.0186 | 379.3 | Q, from operating point | 431.0 | Q, from operating point | 51.7 | 10 | 11 | 0.488 ps/ps | 3.3 |
| 1.263 | 0.51636 | 305.1 | Q, from operating point | 333.9 | Q, from operating point | 28.8 | 9 | 10 | 1.13 ps/ps | 2.8 |
| 1.263 | 1.263 | 265.6 | Q, from operating point | 284.2 | Q, from operating point | 18.6 | 9 | 9 | 1.44 ps/ps | 2.9 |
| 1.263 | 2.5074 | 226.0 | Q, from operating point | 235.4 | Q, from operating point | 9.4 | 8 | 11 | 2.62 ps/ps | 2.0 |
| 2.5074 | 0.0186 | 534.7 | Q, from operating point | 607.4 | Q, from operating point | 72.7 | 9 | 11 | 0.357 ps/ps | 4.5 |
| 2.5074 | 0.51636 | 460.5 | Q, from operating point | 500.7 | Q, from capture | 40.2 | 7 | 10 | 0.827 ps/ps | 3.8 |
| 2.5074 | 1.263 | 419.8 | Q, from operating point | 446.5 | Q, from operating point | 26.7 | 7 | 9 | 1.09 ps/ps | 3.9 |
| 2.5074 | 2.5074 | 378.8 | Q, from operating point | 394.9 | Q, from operating point | 16.2 | 6 | 10 | 1.47 ps/ps | 3.6 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -96.8 | Q, from capture | -96.8 | Q, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -38.7 | Q, from capture | -38.7 | Q, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -3.5 | Q, from capture | -3.5 | Q, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 34.6 | Q, from capture | 34.6 | Q, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -243.2 | Q, from capture | -243.2 | Q, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -177.7 | Q, from capture | -177.7 | Q, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | -141.2 | Q, from capture | -141.2 | Q, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -102.8 | Q, from capture | -102.8 | Q, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -375.7 | Q, from capture | -375.7 | Q, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -303.7 | Q, from capture | -303.7 | Q, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -263.5 | Q, from capture | -263.5 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -224.4 | Q, from capture | -224.4 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -529.9 | Q, from capture | -529.9 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -458.0 | Q, from capture | -458.0 | Q, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -417.6 | Q, from capture | -417.6 | Q, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -377.9 | Q, from capture | -377.9 | Q, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 92.1 | Q | 124.1 | Q | 32.0 | 15 | 9 | 0.673 ps/ps | 2.4 |
| 0.0186 | 0.51636 | 31.7 | Q | 47.4 | Q | 15.7 | 12 | 12 | 1.85 ps/ps | 1.7, solved 1.6 |
| 0.0186 | 1.263 | -4.0 | Q | 6.2 | Q | 10.2 | 10 | 15 | 2.34 ps/ps | 1.8, solved 1.6 |
| 0.0186 | 2.5074 | -42.0 | Q | -36.6 | Q | 5.4 | 8 | 12 | 4.89 ps/ps | 1.1, solved 0.9 |
| 0.51636 | 0.0186 | 247.7 | Q | 285.6 | Q | 37.9 | 11 | 5 | 0.592 ps/ps | 2.7 |
| 0.51636 | 0.51636 | 172.9 | Q | 194.6 | Q | 21.6 | 8 | 4 | 1.34 ps/ps | 2.3 |
| 0.51636 | 1.263 | 133.7 | Q | 147.1 | Q | 13.4 | 8 | 4 | 1.74 ps/ps | 2.4 |
| 0.51636 | 2.5074 | 93.7 | Q | 100.4 | Q | 6.7 | 8 | 6 | 3.73 ps/ps | 1.4 |
| 1.263 | 0.0186 | 367.4 | Q | 425.1 | Q | 57.7 | 7 | 6 | 0.419 ps/ps | 3.8 |
| 1.263 | 0.51636 | 284.6 | Q | 317.0 | Q | 32.4 | 7 | 6 | 0.893 ps/ps | 3.5 |
| 1.263 | 1.263 | 240.3 | Q | 259.7 | Q | 19.4 | 6 | 5 | 1.19 ps/ps | 3.5 |
| 1.263 | 2.5074 | 197.8 | Q | 207.6 | Q | 9.8 | 6 | 6 | 2.49 ps/ps | 2.2 |
| 2.5074 | 0.0186 | 484.6 | Q | 571.3 | Q | 86.6 | 6 | 6 | 0.268 ps/ps | 6.0 |
| 2.5074 | 0.51636 | 399.0 | Q | 447.4 | Q | 48.3 | 6 | 6 | 0.618 ps/ps | 5.0 |
| 2.5074 | 1.263 | 353.5 | Q | 381.7 | Q | 28.2 | 5 | 5 | 0.849 ps/ps | 4.9 |
| 2.5074 | 2.5074 | 309.4 | Q | 323.8 | Q | 14.4 | 5 | 6 | 1.58 ps/ps | 3.4 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 95.1 | Q | 118.2 | Q | 23.1 | 15 | 10 | 1.4 ps/ps | 1.1 |
| 0.0186 | 0.51636 | -26.8 | Q | -8.2 | Q | 18.6 | 14 | 10 | 1.94 ps/ps | 1.5, solved 1.5 |
| 0.0186 | 1.263 | -105.1 | Q | -87.4 | Q | 17.7 | 9 | 5 | 2.03 ps/ps | 2.0 |
| 0.0186 | 2.5074 | -184.9 | Q | -168.1 | Q | 16.8 | 6 | 5 | 2.19 ps/ps | 2.3 |
| 0.51636 | 0.0186 | 273.6 | Q | 296.1 | Q | 22.6 | 11 | 5 | 1.27 ps/ps | 1.2 |
| 0.51636 | 0.51636 | 151.6 | Q | 171.5 | Q | 19.9 | 8 | 5 | 1.98 ps/ps | 1.5 |
| 0.51636 | 1.263 | 68.5 | Q | 88.8 | Q | 20.3 | 9 | 5 | 1.93 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -16.0 | Q | 4.5 | Q | 20.5 | 9 | 12 | 2.08 ps/ps | 2.4, solved 2.3, ill-conditioned |
| 1.263 | 0.0186 | 421.8 | Q | 450.7 | Q | 28.9 | 7 | 5 | 0.781 ps/ps | 2.0 |
| 1.263 | 0.51636 | 305.8 | Q | 328.1 | Q | 22.2 | 6 | 4 | 1.93 ps/ps | 1.6 |
| 1.263 | 1.263 | 224.0 | Q | 246.6 | Q | 22.6 | 6 | 4 | 1.9 ps/ps | 2.1 |
| 1.263 | 2.5074 | 137.6 | Q | 162.5 | Q | 24.9 | 6 | 5 | 1.84 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 580.9 | Q | 621.5 | Q | 40.5 | 7 | 6 | 0.437 ps/ps | 3.6 |
| 2.5074 | 0.51636 | 472.5 | Q | 497.5 | Q | 25.0 | 6 | 6 | 1.65 ps/ps | 1.8 |
| 2.5074 | 1.263 | 394.1 | Q | 418.9 | Q | 24.7 | 5 | 5 | 1.84 ps/ps | 2.2 |
| 2.5074 | 2.5074 | 310.9 | Q | 337.3 | Q | 26.4 | 5 | 5 | 1.77 ps/ps | 2.8 |

1 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -72.0 | Q | -46.1 | Q | 25.9 | 15 | 17 | 0.774 ps/ps | 2.0, solved 2.0 |
| 0.0186 | 0.51636 | -17.6 | Q | -2.9 | Q | 14.7 | 12 | 15 | 1.82 ps/ps | 1.7, solved 1.6 |
| 0.0186 | 1.263 | 16.6 | Q | 27.8 | Q | 11.2 | 10 | 14 | 2.67 ps/ps | 1.5, solved 1.4 |
| 0.0186 | 2.5074 | 53.4 | Q | 62.9 | Q | 9.4 | 7 | 5 | 3.35 ps/ps | 1.5 |
| 0.51636 | 0.0186 | -218.9 | Q | -164.4 | Q | 54.6 | 12 | 15 | 0.226 ps/ps | 6.9, solved 5.9 |
| 0.51636 | 0.51636 | -154.3 | Q | -134.0 | Q | 20.3 | 8 | 7 | 1.24 ps/ps | 2.4 |
| 0.51636 | 1.263 | -117.5 | Q | -103.3 | Q | 14.2 | 8 | 5 | 1.95 ps/ps | 2.0 |
| 0.51636 | 2.5074 | -79.7 | Q | -68.1 | Q | 11.5 | 8 | 10 | 2.73 ps/ps | 1.8, solved 1.8 |
| 1.263 | 0.0186 | -323.5 | Q | -229.9 | Q | 93.7 | 7 | 14 | 0.15 ps/ps | 10.4, solved 9.9 |
| 1.263 | 0.51636 | -257.6 | Q | -229.1 | Q | 28.6 | 6 | 7 | 0.841 ps/ps | 3.6 |
| 1.263 | 1.263 | -218.9 | Q | -200.0 | Q | 18.9 | 5 | 4 | 1.42 ps/ps | 2.8 |
| 1.263 | 2.5074 | -180.1 | Q | -165.2 | Q | 14.9 | 5 | 5 | 2.07 ps/ps | 2.4 |
| 2.5074 | 0.0186 | -422.7 | Q | -284.8 | Q | 137.9 | 8 | 13 | 0.109 ps/ps | 14.3, solved 13.3 |
| 2.5074 | 0.51636 | -362.6 | Q | -321.3 | Q | 41.3 | 5 | 7 | 0.548 ps/ps | 5.5 |
| 2.5074 | 1.263 | -325.2 | Q | -299.9 | Q | 25.3 | 4 | 5 | 1.05 ps/ps | 3.8 |
| 2.5074 | 2.5074 | -286.4 | Q | -266.8 | Q | 19.6 | 4 | 5 | 1.57 ps/ps | 3.2 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -57.4 | Q | -20.1 | Q | 37.3 | 16 | 12 | 0.934 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 0.51636 | 52.0 | Q | 77.0 | Q | 25.0 | 12 | 14 | 1.37 ps/ps | 2.3, solved 2.1 |
| 0.0186 | 1.263 | 125.9 | Q | 144.0 | Q | 18.1 | 8 | 7 | 1.73 ps/ps | 2.4 |
| 0.0186 | 2.5074 | 202.8 | Q | 216.9 | Q | 14.1 | 7 | 6 | 1.88 ps/ps | 2.8 |
| 0.51636 | 0.0186 | -228.9 | Q | -153.7 | Q | 75.2 | 11 | 16 | 0.258 ps/ps | 6.3, solved 5.5 |
| 0.51636 | 0.51636 | -116.7 | Q | -78.5 | Q | 38.2 | 8 | 15 | 0.809 ps/ps | 3.8, solved 3.6 |
| 0.51636 | 1.263 | -40.2 | Q | -13.4 | Q | 26.8 | 7 | 12 | 1.08 ps/ps | 3.9, solved 3.5, ill-conditioned |
| 0.51636 | 2.5074 | 40.4 | Q | 60.7 | Q | 20.3 | 7 | 12 | 1.21 ps/ps | 4.4, solved 4.0, ill-conditioned |
| 1.263 | 0.0186 | -364.4 | Q | -228.7 | Q | 135.7 | 7 | 14 | 0.138 ps/ps | 11.7, solved 10.1 |
| 1.263 | 0.51636 | -257.1 | Q | -199.7 | Q | 57.5 | 5 | 14 | 0.52 ps/ps | 6.0, solved 5.6 |
| 1.263 | 1.263 | -181.3 | Q | -143.6 | Q | 37.7 | 5 | 10 | 0.727 ps/ps | 5.8, solved 5.3 |
| 1.263 | 2.5074 | -101.2 | Q | -73.9 | Q | 27.3 | 6 | 12 | 1.01 ps/ps | 5.3, solved 5.5, ill-conditioned |
| 2.5074 | 0.0186 | -506.0 | Q | -301.3 | Q | 204.7 | 6 | 13 | 0.101 ps/ps | 16.0, solved 14.9 |
| 2.5074 | 0.51636 | -406.6 | Q | -326.6 | Q | 80.1 | 6 | 14 | 0.371 ps/ps | 8.4, solved 8.1 |
| 2.5074 | 1.263 | -336.5 | Q | -286.3 | Q | 50.2 | 6 | 10 | 0.534 ps/ps | 7.9, solved 7.4 |
| 2.5074 | 2.5074 | -258.8 | Q | -226.2 | Q | 32.6 | 5 | 9 | 0.693 ps/ps | 7.7, solved 6.7 |

3 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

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
| recovery rise RESET_B | 16 | 0 | 0 | 4.5 at (3, 0) |
| removal rise RESET_B | 16 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D | 16 | 3 | 0 | 6.0 at (3, 0) |
| setup fall D | 16 | 2 | 1 | 3.6 at (3, 0) |
| hold rise D | 16 | 7 | 0 | 13.3 at (3, 0) |
| hold fall D | 16 | 14 | 3 | 14.9 at (3, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.6 | 10.6 |
| removal rise RESET_B | 16 | 11.9 | 0.0 |
| setup rise D | 16 | 8.0 | 7.1 |
| setup fall D | 16 | 8.1 | 6.1 |
| hold rise D | 16 | 7.8 | 9.2 |
| hold fall D | 16 | 7.6 | 11.9 |
| pulse high CLK | 22 | 2.4 | |
| pulse low CLK | 22 | 3.8 | |
| pulse low RESET_B | 22 | 4.3 | |

| kind | runs per entry |
|---|---|
| recovery | 22.2 |
| removal | 11.9 |
| setup | 14.6 |
| hold | 18.2 |
| all | 16.6 |
| min pulse width | 7.0 |
| CPU seconds per run | 0.54 |

The run made 0 ngspice runs in 0 processes (1892 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T221122Z, 1892 ngspice runs in 17.1 CPU minutes.
