# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261221T224353Z: tt, 1.2 V, 25 C, tau 196.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE_N

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -35.0 | Q, from operating point | -0.4 | Q, from operating point | 34.6 | 24 | 31 | 0.176 ps/ps | 4.9, solved 4.6 |
| 0.0186 | 0.51636 | -147.2 | Q, from operating point | -121.3 | Q, from operating point | 25.8 | 20 | 16 | 0.441 ps/ps | 1.9 |
| 0.0186 | 1.263 | -212.2 | Q, from operating point | -186.4 | Q, from operating point | 25.8 | 11 | 9 | 0.459 ps/ps | 1.9 |
| 0.0186 | 2.5074 | -270.4 | Q, from capture | -242.0 | Q, from operating point | 28.4 | 10 | 10 | 0.439 ps/ps | 2.0 |
| 0.51636 | 0.0186 | 38.1 | Q, from operating point | 52.4 | Q, from operating point | 14.3 | 20 | 15 | 1.39 ps/ps | 1.5 |
| 0.51636 | 0.51636 | -71.8 | Q, from operating point | -57.2 | Q, from operating point | 14.6 | 13 | 14 | 1.26 ps/ps | 1.7 |
| 0.51636 | 1.263 | -135.7 | Q, from operating point | -121.1 | Q, from operating point | 14.6 | 8 | 8 | 1.3 ps/ps | 1.6 |
| 0.51636 | 2.5074 | -194.0 | Q, from operating point | -179.2 | Q, from operating point | 14.8 | 9 | 10 | 1.25 ps/ps | 1.7 |
| 1.263 | 0.0186 | 88.2 | Q, from operating point | 99.3 | Q, from operating point | 11.1 | 13 | 11 | 2 ps/ps | 1.5 |
| 1.263 | 0.51636 | -21.6 | Q, from operating point | -10.5 | Q, from operating point | 11.1 | 10 | 10 | 1.88 ps/ps | 1.6 |
| 1.263 | 1.263 | -85.3 | Q, from operating point | -74.1 | Q, from operating point | 11.1 | 8 | 9 | 1.98 ps/ps | 1.5 |
| 1.263 | 2.5074 | -142.9 | Q, from operating point | -131.8 | Q, from operating point | 11.1 | 7 | 10 | 2.1 ps/ps | 1.4 |
| 2.5074 | 0.0186 | 147.0 | Q, from operating point | 156.3 | Q, from operating point | 9.3 | 10 | 8 | 2.64 ps/ps | 1.5 |
| 2.5074 | 0.51636 | 37.7 | Q, from operating point | 47.0 | Q, from operating point | 9.3 | 9 | 8 | 2.5 ps/ps | 1.6 |
| 2.5074 | 1.263 | -25.6 | Q, from operating point | -16.0 | Q, from operating point | 9.6 | 8 | 9 | 2.65 ps/ps | 1.5 |
| 2.5074 | 2.5074 | -82.4 | Q, from operating point | -73.2 | Q, from operating point | 9.2 | 7 | 9 | 2.8 ps/ps | 1.4 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.3 | Q, from capture | 38.5 | Q, from capture | 1.1 | 24 | 10 | 126 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 148.7 | Q, from capture | 149.9 | Q, from capture | 1.1 | 20 | 4 | 154 mV/ps | 0.0 |
| 0.0186 | 1.263 | 214.3 | Q, from capture | 215.0 | Q, from operating point | 0.7 | 10 | 7 | 61.4 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 271.2 | Q, from capture | 273.3 | Q, from operating point | 2.0 | 12 | 5 | 58.7 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -35.0 | Q, from capture | -32.6 | Q, from capture | 2.4 | 20 | 7 | 50.1 mV/ps | 0.0 |
| 0.51636 | 0.51636 | 74.8 | Q, from capture | 76.7 | Q, from capture | 1.9 | 13 | 7 | 69.6 mV/ps | 0.0 |
| 0.51636 | 1.263 | 138.3 | Q, from capture | 140.9 | Q, from capture | 2.6 | 10 | 7 | 49.2 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 195.5 | Q, from capture | 198.1 | Q, from capture | 2.6 | 9 | 6 | 50.1 mV/ps | 0.0 |
| 1.263 | 0.0186 | -84.0 | Q, from capture | -80.6 | Q, from capture | 3.4 | 13 | 6 | 36.3 mV/ps | 0.0 |
| 1.263 | 0.51636 | 25.3 | Q, from capture | 28.7 | Q, from capture | 3.4 | 9 | 7 | 34.6 mV/ps | 0.0 |
| 1.263 | 1.263 | 88.5 | Q, from capture | 91.9 | Q, from capture | 3.4 | 9 | 6 | 36.5 mV/ps | 0.0 |
| 1.263 | 2.5074 | 145.0 | Q, from capture | 149.2 | Q, from capture | 4.2 | 8 | 6 | 27.8 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -141.3 | Q, from capture | -136.5 | Q, from capture | 4.9 | 10 | 10 | 24.7 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -32.6 | Q, from capture | -27.5 | Q, from capture | 5.1 | 8 | 8 | 22.7 mV/ps | 0.1 |
| 2.5074 | 1.263 | 29.7 | Q, from capture | 35.1 | Q, from capture | 5.4 | 7 | 8 | 22.9 mV/ps | 0.1 |
| 2.5074 | 2.5074 | 85.4 | Q, from capture | 91.2 | Q, from capture | 5.8 | 7 | 8 | 20.4 mV/ps | 0.1 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.0 | Q | 86.6 | Q | 11.6 | 16 | 9 | 1.54 ps/ps | 1.3 |
| 0.0186 | 0.51636 | -36.8 | Q | -30.6 | Q | 6.1 | 12 | 7 | 3.39 ps/ps | 0.6 |
| 0.0186 | 1.263 | -90.1 | Q | -84.4 | Q | 5.6 | 9 | 5 | 3.49 ps/ps | 0.6 |
| 0.0186 | 2.5074 | -132.5 | Q | -123.3 | Q | 9.2 | 9 | 6 | 2.22 ps/ps | 0.9 |
| 0.51636 | 0.0186 | 187.6 | Q | 194.3 | Q | 6.7 | 10 | 7 | 3.41 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 75.2 | Q | 79.3 | Q | 4.1 | 10 | 7 | 5.93 ps/ps | 0.5 |
| 0.51636 | 1.263 | 18.7 | Q | 22.2 | Q | 3.5 | 7 | 5 | 6.56 ps/ps | 0.5 |
| 0.51636 | 2.5074 | -25.5 | Q | -20.4 | Q | 5.1 | 7 | 7 | 4.97 ps/ps | 0.6 |
| 1.263 | 0.0186 | 265.9 | Q | 270.6 | Q | 4.7 | 8 | 4 | 5.01 ps/ps | 0.8 |
| 1.263 | 0.51636 | 150.7 | Q | 153.9 | Q | 3.3 | 5 | 5 | 8.45 ps/ps | 0.5 |
| 1.263 | 1.263 | 91.3 | Q | 93.9 | Q | 2.5 | 6 | 5 | 9.65 ps/ps | 0.4 |
| 1.263 | 2.5074 | 44.4 | Q | 47.7 | Q | 3.2 | 7 | 6 | 7.01 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 351.2 | Q | 355.3 | Q | 4.1 | 5 | 5 | 7.04 ps/ps | 0.7 |
| 2.5074 | 0.51636 | 233.4 | Q | 235.7 | Q | 2.3 | 4 | 5 | 11.3 ps/ps | 0.4 |
| 2.5074 | 1.263 | 170.5 | Q | 172.4 | Q | 2.0 | 5 | 4 | 13.2 ps/ps | 0.4 |
| 2.5074 | 2.5074 | 120.1 | Q | 122.1 | Q | 2.0 | 6 | 4 | 11.8 ps/ps | 0.4 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.2 | Q | 90.1 | Q | 4.9 | 15 | 10 | 4.97 ps/ps | 0.3 |
| 0.0186 | 0.51636 | 63.1 | Q | 98.0 | Q | 34.8 | 10 | 15 | 0.469 ps/ps | 3.7, solved 3.7 |
| 0.0186 | 1.263 | 62.4 | Q | 163.1 | Q | 100.7 | 10 | 16 | 0.174 ps/ps | 9.9, solved 8.7, ill-conditioned |
| 0.0186 | 2.5074 | 72.4 | Q | 283.0 | Q | 210.6 | 9 | 16 | 0.0911 ps/ps | 18.9, solved 17.1, ill-conditioned |
| 0.51636 | 0.0186 | 190.8 | Q | 194.8 | Q | 4.0 | 10 | 5 | 8.59 ps/ps | 0.3 |
| 0.51636 | 0.51636 | 165.7 | Q | 183.6 | Q | 17.8 | 8 | 7 | 1.2 ps/ps | 2.4 |
| 0.51636 | 1.263 | 165.0 | Q | 220.2 | Q | 55.2 | 5 | 14 | 0.446 ps/ps | 6.5, solved 5.9 |
| 0.51636 | 2.5074 | 174.2 | Q | 296.0 | Q | 121.8 | 4 | 15 | 0.222 ps/ps | 13.0, solved 11.6 |
| 1.263 | 0.0186 | 254.4 | Q | 258.0 | Q | 3.6 | 8 | 5 | 10.5 ps/ps | 0.3 |
| 1.263 | 0.51636 | 224.0 | Q | 236.4 | Q | 12.5 | 5 | 6 | 1.85 ps/ps | 1.9 |
| 1.263 | 1.263 | 222.4 | Q | 261.1 | Q | 38.7 | 5 | 6 | 0.711 ps/ps | 5.0 |
| 1.263 | 2.5074 | 231.7 | Q | 319.4 | Q | 87.7 | 3 | 10 | 0.363 ps/ps | 9.9, solved 9.6 |
| 2.5074 | 0.0186 | 315.3 | Q | 318.3 | Q | 3.0 | 6 | 5 | 11.1 ps/ps | 0.4 |
| 2.5074 | 0.51636 | 278.6 | Q | 286.9 | Q | 8.3 | 5 | 6 | 2.62 ps/ps | 1.6 |
| 2.5074 | 1.263 | 274.7 | Q | 301.9 | Q | 27.1 | 5 | 6 | 1.06 ps/ps | 4.0 |
| 2.5074 | 2.5074 | 283.2 | Q | 347.6 | Q | 64.3 | 4 | 5 | 0.534 ps/ps | 8.0 |

2 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -74.8 | Q | -73.9 | Q | 1.0 | 16 | 9 | 123 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 37.0 | Q | 37.7 | Q | 0.8 | 12 | 3 | 179 mV/ps | 0.0 |
| 0.0186 | 1.263 | 90.7 | Q | 91.4 | Q | 0.8 | 9 | 2 | 175 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 133.1 | Q | 133.8 | Q | 0.8 | 9 | 2 | 276 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -187.4 | Q | -186.4 | Q | 1.0 | 10 | 2 | 157 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -75.0 | Q | -74.1 | Q | 0.9 | 10 | 4 | 134 mV/ps | 0.0 |
| 0.51636 | 1.263 | -18.6 | Q | -17.6 | Q | 0.9 | 7 | 3 | 156 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 25.5 | Q | 26.4 | Q | 0.9 | 7 | 3 | 231 mV/ps | 0.0 |
| 1.263 | 0.0186 | -264.9 | Q | -264.0 | Q | 1.0 | 8 | 1 | 171 mV/ps | 0.0 |
| 1.263 | 0.51636 | -150.3 | Q | -149.3 | Q | 0.9 | 5 | 2 | 107 mV/ps | 0.0 |
| 1.263 | 1.263 | -91.0 | Q | -90.1 | Q | 0.9 | 6 | 4 | 147 mV/ps | 0.0 |
| 1.263 | 2.5074 | -44.2 | Q | -43.1 | Q | 1.1 | 7 | 4 | 159 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -350.3 | Q | -349.3 | Q | 1.0 | 5 | 1 | 103 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -232.8 | Q | -231.8 | Q | 0.9 | 4 | 1 | 275 mV/ps | 0.0 |
| 2.5074 | 1.263 | -170.1 | Q | -168.7 | Q | 1.4 | 5 | 4 | 105 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -119.8 | Q | -118.4 | Q | 1.5 | 6 | 4 | 154 mV/ps | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.8 | Q | -83.6 | Q | 1.1 | 15 | 8 | 78.6 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -62.9 | Q | -61.0 | Q | 1.9 | 10 | 6 | 65.8 mV/ps | 0.0 |
| 0.0186 | 1.263 | -62.3 | Q | -59.6 | Q | 2.7 | 10 | 6 | 57.4 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -72.0 | Q | -69.4 | Q | 2.7 | 9 | 4 | 53.5 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -190.4 | Q | -189.8 | Q | 0.6 | 10 | 2 | 108 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -164.8 | Q | -163.4 | Q | 1.3 | 8 | 2 | 80 mV/ps | 0.0 |
| 0.51636 | 1.263 | -164.6 | Q | -162.1 | Q | 2.5 | 6 | 4 | 58.7 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -173.8 | Q | -171.3 | Q | 2.5 | 5 | 3 | 63.2 mV/ps | 0.0 |
| 1.263 | 0.0186 | -254.0 | Q | -252.8 | Q | 1.2 | 8 | 4 | 73.3 mV/ps | 0.0 |
| 1.263 | 0.51636 | -222.6 | Q | -220.6 | Q | 2.0 | 5 | 2 | 55.8 mV/ps | 0.0 |
| 1.263 | 1.263 | -221.5 | Q | -218.9 | Q | 2.6 | 5 | 4 | 51.3 mV/ps | 0.0 |
| 1.263 | 2.5074 | -230.7 | Q | -228.1 | Q | 2.6 | 3 | 3 | 56.3 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -313.7 | Q | -312.5 | Q | 1.2 | 6 | 1 | 67.5 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -277.5 | Q | -274.8 | Q | 2.7 | 5 | 4 | 55.8 mV/ps | 0.0 |
| 2.5074 | 1.263 | -273.5 | Q | -270.2 | Q | 3.3 | 5 | 3 | 41.6 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -282.7 | Q | -279.4 | Q | 3.3 | 4 | 3 | 54 mV/ps | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of GATE_N low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE_N slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 94.9 | 82.3 | 94.9 | stored 0 | 22 |
| 0.05 | 95.7 | 96.3 | 96.3 | stored 1 | 21 |
| 0.06 | 100.0 slew-limited | 102.7 | 102.7 | stored 1 | 12 |
| 0.075 | 125.0 slew-limited | 125.0 slew-limited | 125.0 | stored 0, stored 1 | 2 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | GATE_N high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 77.7 | 77.7 | GATE_N high | 11 |
| 0.05 | 96.7 | 96.7 | GATE_N high | 11 |
| 0.06 | 103.8 | 103.8 | GATE_N high | 11 |
| 0.075 | 125.0 slew-limited | 125.0 | GATE_N high | 1 |
| 0.085 | 141.7 slew-limited | 141.7 | GATE_N high | 1 |
| 0.105 | 175.0 slew-limited | 175.0 | GATE_N high | 1 |
| 0.125 | 208.3 slew-limited | 208.3 | GATE_N high | 1 |
| 0.175 | 291.7 slew-limited | 291.7 | GATE_N high | 1 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE_N high | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE_N high | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE_N high | 1 |

## Conditioning of the margin entries

An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated from the slope of the measure across the final bracket, and an entry whose estimate comes within half its bound is searched again with the limit moved, which gives the move directly.

| table | entries | searched again | ill-conditioned | largest move (ps) at |
|---|---|---|---|---|
| recovery rise RESET_B | 16 | 1 | 0 | 4.6 at (0, 0) |
| removal rise RESET_B | 16 | 0 | 0 | 0.1 at (3, 3) |
| setup rise D | 16 | 0 | 0 | 1.3 at (0, 0) |
| setup fall D | 16 | 6 | 2 | 17.1 at (0, 3) |
| hold rise D | 16 | 0 | 0 | 0.0 at (3, 0) |
| hold fall D | 16 | 0 | 0 | 0.0 at (3, 2) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 11.7 | 11.7 |
| removal rise RESET_B | 16 | 11.8 | 7.0 |
| setup rise D | 16 | 7.9 | 5.7 |
| setup fall D | 16 | 7.0 | 9.2 |
| hold rise D | 16 | 7.9 | 3.1 |
| hold fall D | 16 | 7.1 | 3.7 |
| pulse low GATE_N | 22 | 3.2 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 23.4 |
| removal | 18.8 |
| setup | 14.9 |
| hold | 10.9 |
| all | 15.6 |
| min pulse width | 5.1 |
| CPU seconds per run | 0.38 |

The run made 0 ngspice runs in 0 processes (1675 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T221722Z, 1673 ngspice runs in 10.7 CPU minutes.
