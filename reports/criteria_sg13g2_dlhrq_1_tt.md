# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261221T224351Z: tt, 1.2 V, 25 C, tau 158.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -20.8 | Q, from operating point | -10.6 | Q, from operating point | 10.2 | 24 | 12 | 2.05 ps/ps | 0.4 |
| 0.0186 | 0.51636 | -137.1 | Q, from operating point | -113.0 | Q, from operating point | 24.2 | 18 | 12 | 0.607 ps/ps | 1.4 |
| 0.0186 | 1.263 | -216.3 | Q, from operating point | -173.2 | Q, from operating point | 43.0 | 11 | 12 | 0.338 ps/ps | 2.5 |
| 0.0186 | 2.5074 | -304.1 | Q, from operating point | -233.2 | Q, from capture | 71.0 | 7 | 12 | 0.21 ps/ps | 4.1 |
| 0.51636 | 0.0186 | 60.0 | Q, from operating point | 73.3 | Q, from operating point | 13.3 | 20 | 11 | 1.75 ps/ps | 1.2 |
| 0.51636 | 0.51636 | -61.3 | Q, from operating point | -46.1 | Q, from operating point | 15.2 | 14 | 12 | 1.63 ps/ps | 1.3 |
| 0.51636 | 1.263 | -143.5 | Q, from operating point | -125.0 | Q, from operating point | 18.5 | 9 | 12 | 1.37 ps/ps | 1.5 |
| 0.51636 | 2.5074 | -233.4 | Q, from operating point | -209.4 | Q, from operating point | 24.0 | 8 | 12 | 0.995 ps/ps | 2.1 |
| 1.263 | 0.0186 | 115.3 | Q, from operating point | 126.4 | Q, from operating point | 11.1 | 14 | 9 | 2.25 ps/ps | 1.3 |
| 1.263 | 0.51636 | -4.8 | Q, from operating point | 8.1 | Q, from operating point | 12.9 | 12 | 9 | 2.07 ps/ps | 1.5 |
| 1.263 | 1.263 | -88.2 | Q, from operating point | -72.8 | Q, from operating point | 15.3 | 10 | 9 | 1.79 ps/ps | 1.7 |
| 1.263 | 2.5074 | -180.1 | Q, from operating point | -161.3 | Q, from operating point | 18.8 | 8 | 10 | 1.61 ps/ps | 1.9 |
| 2.5074 | 0.0186 | 178.5 | Q, from operating point | 188.5 | Q, from operating point | 10.0 | 9 | 10 | 2.71 ps/ps | 1.5 |
| 2.5074 | 0.51636 | 61.1 | Q, from operating point | 72.4 | Q, from operating point | 11.3 | 10 | 10 | 2.59 ps/ps | 1.5 |
| 2.5074 | 1.263 | -21.9 | Q, from operating point | -8.8 | Q, from operating point | 13.2 | 10 | 10 | 2.23 ps/ps | 1.8 |
| 2.5074 | 2.5074 | -114.4 | Q, from operating point | -98.0 | Q, from operating point | 16.4 | 8 | 9 | 1.97 ps/ps | 2.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 21.7 | Q, from capture | 23.4 | Q, from capture | 1.7 | 24 | 11 | 97.4 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 139.3 | Q, from capture | 142.4 | Q, from capture | 3.1 | 18 | 6 | 39.7 mV/ps | 0.0 |
| 0.0186 | 1.263 | 218.2 | Q, from capture | 222.8 | Q, from operating point | 4.5 | 11 | 7 | 27.6 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 306.5 | Q, from capture | 312.3 | Q, from capture | 5.7 | 7 | 7 | 24.1 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -57.2 | Q, from capture | -54.3 | Q, from capture | 2.9 | 20 | 8 | 40.6 mV/ps | 0.0 |
| 0.51636 | 0.51636 | 63.8 | Q, from capture | 68.1 | Q, from capture | 4.3 | 14 | 9 | 30.3 mV/ps | 0.0 |
| 0.51636 | 1.263 | 146.5 | Q, from capture | 151.4 | Q, from capture | 4.9 | 9 | 8 | 23.3 mV/ps | 0.1 |
| 0.51636 | 2.5074 | 237.0 | Q, from capture | 243.1 | Q, from capture | 6.1 | 8 | 6 | 18.6 mV/ps | 0.1 |
| 1.263 | 0.0186 | -110.6 | Q, from capture | -106.3 | Q, from capture | 4.3 | 14 | 9 | 27.8 mV/ps | 0.0 |
| 1.263 | 0.51636 | 9.0 | Q, from capture | 14.4 | Q, from capture | 5.4 | 12 | 8 | 21 mV/ps | 0.1 |
| 1.263 | 1.263 | 92.4 | Q, from capture | 98.2 | Q, from capture | 5.8 | 9 | 8 | 19.9 mV/ps | 0.1 |
| 1.263 | 2.5074 | 185.0 | Q, from capture | 190.8 | Q, from capture | 5.8 | 7 | 6 | 19 mV/ps | 0.1 |
| 2.5074 | 0.0186 | -172.4 | Q, from capture | -165.9 | Q, from capture | 6.5 | 9 | 9 | 18.8 mV/ps | 0.1 |
| 2.5074 | 0.51636 | -55.2 | Q, from capture | -47.4 | Q, from capture | 7.8 | 11 | 8 | 14.7 mV/ps | 0.1 |
| 2.5074 | 1.263 | 27.9 | Q, from capture | 35.8 | Q, from capture | 7.9 | 9 | 8 | 15.4 mV/ps | 0.1 |
| 2.5074 | 2.5074 | 120.5 | Q, from capture | 128.3 | Q, from capture | 7.9 | 8 | 8 | 14.3 mV/ps | 0.1 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 90.9 | Q | 95.3 | Q | 4.4 | 15 | 9 | 4.95 ps/ps | 0.4 |
| 0.0186 | 0.51636 | 56.7 | Q | 88.6 | Q | 31.9 | 10 | 14 | 0.577 ps/ps | 3.4, solved 3.3 |
| 0.0186 | 1.263 | 35.4 | Q | 134.9 | Q | 99.6 | 10 | 17 | 0.201 ps/ps | 9.8, solved 9.0, ill-conditioned |
| 0.0186 | 2.5074 | 11.0 | Q | 221.1 | Q | 210.1 | 7 | 16 | 0.102 ps/ps | 19.2, solved 17.7, ill-conditioned |
| 0.51636 | 0.0186 | 203.5 | Q | 205.9 | Q | 2.4 | 10 | 4 | 9.64 ps/ps | 0.3 |
| 0.51636 | 0.51636 | 165.6 | Q | 181.0 | Q | 15.4 | 8 | 7 | 1.33 ps/ps | 2.4 |
| 0.51636 | 1.263 | 145.7 | Q | 199.5 | Q | 53.8 | 6 | 14 | 0.468 ps/ps | 6.8, solved 6.1 |
| 0.51636 | 2.5074 | 121.3 | Q | 243.7 | Q | 122.4 | 6 | 15 | 0.242 ps/ps | 13.2, solved 12.1 |
| 1.263 | 0.0186 | 280.7 | Q | 282.6 | Q | 1.9 | 7 | 4 | 14.3 ps/ps | 0.3 |
| 1.263 | 0.51636 | 236.3 | Q | 246.5 | Q | 10.2 | 5 | 6 | 2.16 ps/ps | 1.9 |
| 1.263 | 1.263 | 217.3 | Q | 251.6 | Q | 34.4 | 5 | 7 | 0.793 ps/ps | 5.1 |
| 1.263 | 2.5074 | 193.6 | Q | 278.1 | Q | 84.5 | 4 | 10 | 0.401 ps/ps | 10.1, solved 9.7 |
| 2.5074 | 0.0186 | 365.7 | Q | 366.9 | Q | 1.2 | 5 | 3 | 17.7 ps/ps | 0.3 |
| 2.5074 | 0.51636 | 314.9 | Q | 319.3 | Q | 4.3 | 5 | 7 | 3.85 ps/ps | 1.3 |
| 2.5074 | 1.263 | 293.2 | Q | 315.1 | Q | 22.0 | 5 | 6 | 1.27 ps/ps | 3.9 |
| 2.5074 | 2.5074 | 269.5 | Q | 326.6 | Q | 57.1 | 4 | 11 | 0.607 ps/ps | 8.2, solved 7.6 |

2 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.0 | Q | 56.7 | Q | 11.7 | 16 | 12 | 1.69 ps/ps | 1.0 |
| 0.0186 | 0.51636 | -75.4 | Q | -69.3 | Q | 6.2 | 13 | 7 | 3.52 ps/ps | 0.5 |
| 0.0186 | 1.263 | -148.1 | Q | -139.8 | Q | 8.3 | 8 | 6 | 2.5 ps/ps | 0.7 |
| 0.0186 | 2.5074 | -224.2 | Q | -210.0 | Q | 14.2 | 7 | 6 | 1.29 ps/ps | 1.3 |
| 0.51636 | 0.0186 | 152.0 | Q | 159.7 | Q | 7.7 | 10 | 7 | 3.48 ps/ps | 0.8 |
| 0.51636 | 0.51636 | 26.7 | Q | 31.1 | Q | 4.4 | 10 | 8 | 6.62 ps/ps | 0.4 |
| 0.51636 | 1.263 | -48.6 | Q | -43.6 | Q | 5.0 | 8 | 6 | 5.19 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -126.1 | Q | -118.9 | Q | 7.2 | 6 | 7 | 3.79 ps/ps | 0.8 |
| 1.263 | 0.0186 | 216.6 | Q | 223.6 | Q | 6.9 | 8 | 5 | 4.58 ps/ps | 0.8 |
| 1.263 | 0.51636 | 86.1 | Q | 89.9 | Q | 3.8 | 7 | 4 | 8.18 ps/ps | 0.4 |
| 1.263 | 1.263 | 7.4 | Q | 11.2 | Q | 3.8 | 8 | 5 | 7.35 ps/ps | 0.5 |
| 1.263 | 2.5074 | -72.7 | Q | -67.6 | Q | 5.2 | 7 | 5 | 5.78 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 278.8 | Q | 284.9 | Q | 6.1 | 6 | 5 | 5.24 ps/ps | 0.8 |
| 2.5074 | 0.51636 | 141.8 | Q | 145.6 | Q | 3.8 | 6 | 5 | 9.93 ps/ps | 0.4 |
| 2.5074 | 1.263 | 59.6 | Q | 62.9 | Q | 3.3 | 8 | 4 | 10.4 ps/ps | 0.4 |
| 2.5074 | 2.5074 | -23.9 | Q | -20.0 | Q | 3.8 | 8 | 4 | 8.1 ps/ps | 0.5 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -90.6 | Q | -88.4 | Q | 2.2 | 15 | 8 | 77.2 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -56.5 | Q | -53.5 | Q | 3.0 | 10 | 6 | 66.8 mV/ps | 0.0 |
| 0.0186 | 1.263 | -35.3 | Q | -31.7 | Q | 3.6 | 10 | 4 | 60.8 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -10.9 | Q | -7.5 | Q | 3.4 | 7 | 4 | 58.6 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -203.2 | Q | -201.0 | Q | 2.2 | 10 | 4 | 95.2 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -164.8 | Q | -161.8 | Q | 3.0 | 8 | 4 | 63.2 mV/ps | 0.0 |
| 0.51636 | 1.263 | -145.2 | Q | -142.0 | Q | 3.2 | 6 | 4 | 66.3 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -120.9 | Q | -117.5 | Q | 3.3 | 6 | 4 | 54.1 mV/ps | 0.0 |
| 1.263 | 0.0186 | -280.4 | Q | -278.2 | Q | 2.2 | 7 | 2 | 105 mV/ps | 0.0 |
| 1.263 | 0.51636 | -235.5 | Q | -233.1 | Q | 2.4 | 5 | 4 | 72.1 mV/ps | 0.0 |
| 1.263 | 1.263 | -216.4 | Q | -212.7 | Q | 3.7 | 6 | 4 | 60.7 mV/ps | 0.0 |
| 1.263 | 2.5074 | -192.9 | Q | -189.0 | Q | 3.8 | 4 | 3 | 54.4 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -364.2 | Q | -362.0 | Q | 2.2 | 5 | 2 | 81 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -312.5 | Q | -310.1 | Q | 2.4 | 5 | 2 | 68 mV/ps | 0.0 |
| 2.5074 | 1.263 | -292.4 | Q | -288.7 | Q | 3.7 | 5 | 3 | 75.2 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -268.8 | Q | -265.7 | Q | 3.2 | 4 | 4 | 65.7 mV/ps | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -44.8 | Q | -44.8 | Q | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 75.6 | Q | 75.9 | Q | 0.3 | 13 | 8 | 360 mV/ps | 0.0 |
| 0.0186 | 1.263 | 148.8 | Q | 148.8 | Q | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 224.7 | Q | 225.3 | Q | 0.6 | 7 | 7 | 212 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -151.9 | Q | -151.2 | Q | 0.6 | 10 | 7 | 155 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -26.5 | Q | -26.1 | Q | 0.4 | 10 | 4 | 143 mV/ps | 0.0 |
| 0.51636 | 1.263 | 48.7 | Q | 49.3 | Q | 0.6 | 8 | 3 | 175 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 126.4 | Q | 126.9 | Q | 0.6 | 6 | 2 | 323 mV/ps | 0.0 |
| 1.263 | 0.0186 | -215.9 | Q | -215.9 | Q | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -85.6 | Q | -85.3 | Q | 0.3 | 7 | 7 | 129 mV/ps | 0.0 |
| 1.263 | 1.263 | -7.2 | Q | -6.5 | Q | 0.7 | 8 | 3 | 143 mV/ps | 0.0 |
| 1.263 | 2.5074 | 72.9 | Q | 73.6 | Q | 0.7 | 7 | 2 | 181 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -276.6 | Q | -276.6 | Q | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -141.4 | Q | -141.1 | Q | 0.3 | 6 | 1 | 102 mV/ps | 0.0 |
| 2.5074 | 1.263 | -59.5 | Q | -58.8 | Q | 0.7 | 8 | 3 | 139 mV/ps | 0.0 |
| 2.5074 | 2.5074 | 24.0 | Q | 24.9 | Q | 0.9 | 8 | 3 | 123 mV/ps | 0.0 |

0 of 16 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of GATE high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| GATE slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 75.3 | 55.0 | 75.3 | stored 0 | 23 |
| 0.05 | 85.2 | 83.3 slew-limited | 85.2 | stored 0 | 12 |
| 0.06 | 100.0 slew-limited | 100.0 slew-limited | 100.0 | stored 0, stored 1 | 2 |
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

| RESET_B slew (ns) | GATE low (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|
| 0.0186 | 77.7 | 77.7 | GATE low | 11 |
| 0.05 | 96.6 | 96.6 | GATE low | 11 |
| 0.06 | 103.7 | 103.7 | GATE low | 11 |
| 0.075 | 125.0 slew-limited | 125.0 | GATE low | 1 |
| 0.085 | 141.7 slew-limited | 141.7 | GATE low | 1 |
| 0.105 | 175.0 slew-limited | 175.0 | GATE low | 1 |
| 0.125 | 208.3 slew-limited | 208.3 | GATE low | 1 |
| 0.175 | 291.7 slew-limited | 291.7 | GATE low | 1 |
| 0.51636 | 860.6 slew-limited | 860.6 | GATE low | 1 |
| 1.263 | 2105.0 slew-limited | 2105.0 | GATE low | 1 |
| 2.5074 | 4179.0 slew-limited | 4179.0 | GATE low | 1 |

## Conditioning of the margin entries

An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated from the slope of the measure across the final bracket, and an entry whose estimate comes within half its bound is searched again with the limit moved, which gives the move directly.

| table | entries | searched again | ill-conditioned | largest move (ps) at |
|---|---|---|---|---|
| recovery rise RESET_B | 16 | 0 | 0 | 4.1 at (0, 3) |
| removal rise RESET_B | 16 | 0 | 0 | 0.1 at (3, 3) |
| setup rise D | 16 | 7 | 2 | 17.7 at (0, 3) |
| setup fall D | 16 | 0 | 0 | 1.3 at (0, 3) |
| hold rise D | 16 | 0 | 0 | 0.0 at (1, 3) |
| hold fall D | 16 | 0 | 0 | 0.0 at (3, 1) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 16 | 12.0 | 10.7 |
| removal rise RESET_B | 16 | 11.9 | 7.9 |
| setup rise D | 16 | 7.0 | 9.4 |
| setup fall D | 16 | 8.5 | 6.0 |
| hold rise D | 16 | 7.1 | 3.9 |
| hold fall D | 16 | 8.5 | 3.1 |
| pulse high GATE | 22 | 2.4 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 22.7 |
| removal | 19.8 |
| setup | 15.4 |
| hold | 11.3 |
| all | 16.0 |
| min pulse width | 4.3 |
| CPU seconds per run | 0.39 |

The run made 0 ngspice runs in 0 processes (1692 more came from the cache, and 0 cache entries could not be read and were rerun) in 0.0 CPU minutes on 6 workers. The results use the records of run tt-20261221T221502Z, 1690 ngspice runs in 11.0 CPU minutes.
