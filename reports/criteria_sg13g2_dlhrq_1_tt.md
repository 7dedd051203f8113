# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261222T162007Z: tt, 1.2 V, 25 C, tau 158.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -20.8 | Q, from operating point | -10.6 | Q, from operating point | 10.2 | 24 | 12 | 2.05 ps/ps | 0.4 |
| 0.0186 | 0.16 | -71.2 | Q, from operating point | -57.3 | Q, from capture | 13.9 | 20 | 12 | 1.34 ps/ps | 0.6 |
| 0.0186 | 0.42 | -123.3 | Q, from operating point | -101.6 | Q, from operating point | 21.8 | 12 | 10 | 0.704 ps/ps | 1.2 |
| 0.0186 | 0.51636 | -137.5 | Q, from operating point | -113.0 | Q, from operating point | 24.6 | 8 | 9 | 0.615 ps/ps | 1.4 |
| 0.0186 | 0.8 | -172.4 | Q, from operating point | -140.3 | Q, from operating point | 32.1 | 7 | 11 | 0.463 ps/ps | 1.9 |
| 0.0186 | 1.263 | -216.5 | Q, from operating point | -173.2 | Q, from capture | 43.3 | 6 | 11 | 0.339 ps/ps | 2.5 |
| 0.0186 | 2.5074 | -305.0 | Q, from operating point | -233.3 | Q, from operating point | 71.7 | 6 | 13 | 0.201 ps/ps | 4.3 |
| 0.16 | 0.0186 | 15.1 | Q, from operating point | 28.2 | Q, from operating point | 13.1 | 18 | 11 | 1.77 ps/ps | 0.8 |
| 0.16 | 0.16 | -36.2 | Q, from operating point | -21.8 | Q, from operating point | 14.4 | 12 | 9 | 1.57 ps/ps | 0.9 |
| 0.16 | 0.42 | -89.7 | Q, from operating point | -71.9 | Q, from operating point | 17.9 | 7 | 9 | 1.2 ps/ps | 1.1 |
| 0.16 | 0.51636 | -104.0 | Q, from operating point | -84.7 | Q, from operating point | 19.3 | 8 | 9 | 1.06 ps/ps | 1.3 |
| 0.16 | 0.8 | -138.8 | Q, from operating point | -116.0 | Q, from operating point | 22.9 | 7 | 9 | 0.793 ps/ps | 1.7 |
| 0.16 | 1.263 | -183.4 | Q, from operating point | -154.1 | Q, from operating point | 29.3 | 5 | 10 | 0.619 ps/ps | 2.2 |
| 0.16 | 2.5074 | -271.2 | Q, from operating point | -225.4 | Q, from operating point | 45.7 | 6 | 11 | 0.408 ps/ps | 3.3 |
| 0.42 | 0.0186 | 50.4 | Q, from operating point | 63.8 | Q, from operating point | 13.4 | 14 | 9 | 1.68 ps/ps | 1.2 |
| 0.42 | 0.16 | -0.9 | Q, from operating point | 12.9 | Q, from operating point | 13.8 | 7 | 9 | 1.65 ps/ps | 1.2 |
| 0.42 | 0.42 | -55.8 | Q, from operating point | -40.4 | Q, from operating point | 15.4 | 7 | 9 | 1.55 ps/ps | 1.3 |
| 0.42 | 0.51636 | -71.0 | Q, from operating point | -54.8 | Q, from operating point | 16.2 | 7 | 10 | 1.51 ps/ps | 1.3 |
| 0.42 | 0.8 | -106.7 | Q, from operating point | -89.3 | Q, from operating point | 17.5 | 7 | 9 | 1.4 ps/ps | 1.4 |
| 0.42 | 1.263 | -152.7 | Q, from operating point | -132.6 | Q, from operating point | 20.1 | 7 | 9 | 1.21 ps/ps | 1.6 |
| 0.42 | 2.5074 | -242.3 | Q, from operating point | -215.1 | Q, from capture | 27.2 | 7 | 12 | 0.792 ps/ps | 2.5 |
| 0.51636 | 0.0186 | 60.1 | Q, from operating point | 73.2 | Q, from operating point | 13.1 | 9 | 10 | 1.77 ps/ps | 1.2 |
| 0.51636 | 0.16 | 8.7 | Q, from operating point | 22.1 | Q, from operating point | 13.4 | 6 | 10 | 1.71 ps/ps | 1.2 |
| 0.51636 | 0.42 | -46.2 | Q, from operating point | -31.5 | Q, from operating point | 14.7 | 7 | 9 | 1.65 ps/ps | 1.3 |
| 0.51636 | 0.51636 | -61.3 | Q, from operating point | -45.9 | Q, from operating point | 15.4 | 6 | 10 | 1.58 ps/ps | 1.3 |
| 0.51636 | 0.8 | -97.6 | Q, from operating point | -80.9 | Q, from operating point | 16.6 | 7 | 9 | 1.5 ps/ps | 1.4 |
| 0.51636 | 1.263 | -143.6 | Q, from operating point | -124.8 | Q, from operating point | 18.8 | 5 | 9 | 1.36 ps/ps | 1.6 |
| 0.51636 | 2.5074 | -233.8 | Q, from operating point | -209.0 | Q, from operating point | 24.8 | 5 | 9 | 0.973 ps/ps | 2.2 |
| 0.8 | 0.0186 | 83.7 | Q, from operating point | 96.1 | Q, from operating point | 12.4 | 9 | 10 | 1.9 ps/ps | 1.3 |
| 0.8 | 0.16 | 33.3 | Q, from operating point | 45.7 | Q, from operating point | 12.4 | 7 | 10 | 1.89 ps/ps | 1.3 |
| 0.8 | 0.42 | -22.0 | Q, from operating point | -8.5 | Q, from operating point | 13.5 | 7 | 9 | 1.77 ps/ps | 1.4 |
| 0.8 | 0.51636 | -37.2 | Q, from operating point | -23.1 | Q, from operating point | 14.0 | 6 | 9 | 1.79 ps/ps | 1.4 |
| 0.8 | 0.8 | -73.9 | Q, from operating point | -58.6 | Q, from operating point | 15.3 | 6 | 8 | 1.78 ps/ps | 1.4 |
| 0.8 | 1.263 | -120.4 | Q, from operating point | -103.4 | Q, from operating point | 17.0 | 6 | 10 | 1.61 ps/ps | 1.6 |
| 0.8 | 2.5074 | -211.6 | Q, from operating point | -190.5 | Q, from operating point | 21.2 | 6 | 9 | 1.32 ps/ps | 1.9 |
| 1.263 | 0.0186 | 115.4 | Q, from operating point | 126.4 | Q, from operating point | 11.0 | 8 | 9 | 2.24 ps/ps | 1.3 |
| 1.263 | 0.16 | 65.1 | Q, from operating point | 76.8 | Q, from operating point | 11.7 | 6 | 10 | 2.13 ps/ps | 1.4 |
| 1.263 | 0.42 | 10.2 | Q, from operating point | 22.9 | Q, from operating point | 12.7 | 6 | 10 | 2.04 ps/ps | 1.5 |
| 1.263 | 0.51636 | -4.5 | Q, from operating point | 8.2 | Q, from operating point | 12.7 | 5 | 9 | 2.04 ps/ps | 1.5 |
| 1.263 | 0.8 | -41.2 | Q, from operating point | -27.5 | Q, from operating point | 13.7 | 6 | 9 | 1.94 ps/ps | 1.6 |
| 1.263 | 1.263 | -88.1 | Q, from operating point | -73.0 | Q, from operating point | 15.2 | 6 | 9 | 1.7 ps/ps | 1.8 |
| 1.263 | 2.5074 | -180.3 | Q, from operating point | -161.4 | Q, from operating point | 19.0 | 8 | 9 | 1.6 ps/ps | 1.9 |
| 1.85 | 0.0186 | 148.1 | Q, from operating point | 158.3 | Q, from operating point | 10.1 | 6 | 10 | 2.49 ps/ps | 1.4 |
| 1.85 | 0.16 | 98.8 | Q, from operating point | 109.4 | Q, from operating point | 10.6 | 7 | 9 | 2.35 ps/ps | 1.5 |
| 1.85 | 0.42 | 44.3 | Q, from operating point | 55.8 | Q, from operating point | 11.4 | 6 | 9 | 2.31 ps/ps | 1.5 |
| 1.85 | 0.51636 | 29.2 | Q, from operating point | 41.1 | Q, from operating point | 11.9 | 6 | 9 | 2.23 ps/ps | 1.6 |
| 1.85 | 0.8 | -7.5 | Q, from operating point | 5.2 | Q, from operating point | 12.7 | 6 | 10 | 2.22 ps/ps | 1.6 |
| 1.85 | 1.263 | -54.0 | Q, from operating point | -40.0 | Q, from operating point | 14.0 | 6 | 9 | 2.05 ps/ps | 1.7 |
| 1.85 | 2.5074 | -146.6 | Q, from operating point | -129.0 | Q, from operating point | 17.6 | 6 | 10 | 1.84 ps/ps | 1.9 |
| 2.5074 | 0.0186 | 178.6 | Q, from operating point | 188.4 | Q, from operating point | 9.8 | 6 | 9 | 2.73 ps/ps | 1.5 |
| 2.5074 | 0.16 | 130.1 | Q, from operating point | 140.2 | Q, from operating point | 10.1 | 5 | 9 | 2.67 ps/ps | 1.5 |
| 2.5074 | 0.42 | 76.2 | Q, from operating point | 86.9 | Q, from operating point | 10.7 | 6 | 10 | 2.5 ps/ps | 1.6 |
| 2.5074 | 0.51636 | 61.0 | Q, from operating point | 72.2 | Q, from operating point | 11.2 | 6 | 9 | 2.47 ps/ps | 1.6 |
| 2.5074 | 0.8 | 24.8 | Q, from operating point | 36.6 | Q, from operating point | 11.9 | 6 | 9 | 2.31 ps/ps | 1.7 |
| 2.5074 | 1.263 | -22.2 | Q, from operating point | -8.8 | Q, from operating point | 13.3 | 6 | 9 | 2.28 ps/ps | 1.7 |
| 2.5074 | 2.5074 | -114.3 | Q, from operating point | -97.9 | Q, from operating point | 16.4 | 8 | 10 | 1.93 ps/ps | 2.1 |

0 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 21.7 | Q, from capture | 23.4 | Q, from capture | 1.7 | 24 | 11 | 97.4 mV/ps | 0.0 |
| 0.0186 | 0.16 | 72.2 | Q, from capture | 74.3 | Q, from capture | 2.2 | 20 | 6 | 71.5 mV/ps | 0.0 |
| 0.0186 | 0.42 | 124.6 | Q, from capture | 127.4 | Q, from capture | 2.8 | 10 | 7 | 50.5 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 138.9 | Q, from capture | 142.4 | Q, from capture | 3.5 | 9 | 6 | 39.7 mV/ps | 0.0 |
| 0.0186 | 0.8 | 173.9 | Q, from capture | 177.3 | Q, from operating point | 3.4 | 7 | 7 | 35.5 mV/ps | 0.0 |
| 0.0186 | 1.263 | 218.6 | Q, from capture | 222.7 | Q, from capture | 4.2 | 6 | 6 | 30.9 mV/ps | 0.0 |
| 0.0186 | 1.85 | 264.6 | Q, from capture | 268.0 | Q, from capture | 3.5 | 5 | 8 | 30.7 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 307.3 | Q, from capture | 312.2 | Q, from operating point | 5.0 | 6 | 7 | 22.5 mV/ps | 0.1 |
| 0.16 | 0.0186 | -13.6 | Q, from capture | -11.9 | Q, from capture | 1.7 | 18 | 6 | 88.4 mV/ps | 0.0 |
| 0.16 | 0.16 | 37.8 | Q, from capture | 40.0 | Q, from capture | 2.2 | 12 | 7 | 54.9 mV/ps | 0.0 |
| 0.16 | 0.42 | 91.2 | Q, from capture | 94.0 | Q, from capture | 2.8 | 6 | 6 | 48.9 mV/ps | 0.0 |
| 0.16 | 0.51636 | 105.4 | Q, from capture | 108.4 | Q, from capture | 3.0 | 7 | 8 | 46.7 mV/ps | 0.0 |
| 0.16 | 0.8 | 140.6 | Q, from capture | 144.1 | Q, from capture | 3.5 | 7 | 7 | 41.2 mV/ps | 0.0 |
| 0.16 | 1.263 | 185.2 | Q, from capture | 189.6 | Q, from capture | 4.4 | 6 | 6 | 28.9 mV/ps | 0.0 |
| 0.16 | 1.85 | 231.4 | Q, from capture | 234.7 | Q, from capture | 3.2 | 5 | 7 | 31.2 mV/ps | 0.0 |
| 0.16 | 2.5074 | 274.1 | Q, from capture | 278.9 | Q, from capture | 4.8 | 5 | 7 | 22.8 mV/ps | 0.1 |
| 0.42 | 0.0186 | -48.0 | Q, from capture | -45.3 | Q, from capture | 2.7 | 13 | 7 | 49.8 mV/ps | 0.0 |
| 0.42 | 0.16 | 3.4 | Q, from capture | 6.6 | Q, from capture | 3.2 | 7 | 6 | 40 mV/ps | 0.0 |
| 0.42 | 0.42 | 58.6 | Q, from capture | 62.4 | Q, from capture | 3.8 | 6 | 6 | 30 mV/ps | 0.0 |
| 0.42 | 0.51636 | 73.4 | Q, from capture | 77.3 | Q, from capture | 4.0 | 6 | 6 | 30.2 mV/ps | 0.0 |
| 0.42 | 0.8 | 109.2 | Q, from capture | 113.6 | Q, from capture | 4.5 | 7 | 6 | 29.1 mV/ps | 0.0 |
| 0.42 | 1.263 | 155.5 | Q, from capture | 159.7 | Q, from capture | 4.2 | 6 | 7 | 25.9 mV/ps | 0.0 |
| 0.42 | 1.85 | 201.4 | Q, from capture | 206.6 | Q, from capture | 5.2 | 8 | 6 | 24 mV/ps | 0.0 |
| 0.42 | 2.5074 | 245.0 | Q, from capture | 250.4 | Q, from capture | 5.4 | 5 | 7 | 21 mV/ps | 0.1 |
| 0.51636 | 0.0186 | -57.2 | Q, from capture | -54.3 | Q, from capture | 2.9 | 9 | 8 | 40.8 mV/ps | 0.0 |
| 0.51636 | 0.16 | -5.9 | Q, from capture | -2.4 | Q, from capture | 3.4 | 5 | 6 | 33.3 mV/ps | 0.0 |
| 0.51636 | 0.42 | 48.8 | Q, from capture | 52.9 | Q, from capture | 4.0 | 8 | 8 | 30.4 mV/ps | 0.0 |
| 0.51636 | 0.51636 | 64.1 | Q, from capture | 68.3 | Q, from capture | 4.2 | 4 | 6 | 28.5 mV/ps | 0.0 |
| 0.51636 | 0.8 | 100.1 | Q, from capture | 105.1 | Q, from capture | 5.0 | 8 | 7 | 24.8 mV/ps | 0.0 |
| 0.51636 | 1.263 | 146.9 | Q, from capture | 151.3 | Q, from capture | 4.4 | 5 | 9 | 24 mV/ps | 0.1 |
| 0.51636 | 1.85 | 193.3 | Q, from capture | 198.7 | Q, from capture | 5.4 | 5 | 7 | 21.1 mV/ps | 0.1 |
| 0.51636 | 2.5074 | 236.9 | Q, from capture | 242.4 | Q, from capture | 5.5 | 7 | 7 | 20.6 mV/ps | 0.1 |
| 0.8 | 0.0186 | -80.2 | Q, from capture | -76.8 | Q, from capture | 3.4 | 8 | 6 | 36.6 mV/ps | 0.0 |
| 0.8 | 0.16 | -29.3 | Q, from capture | -25.4 | Q, from capture | 3.9 | 6 | 6 | 28.9 mV/ps | 0.0 |
| 0.8 | 0.42 | 25.4 | Q, from capture | 30.2 | Q, from capture | 4.8 | 8 | 7 | 26.3 mV/ps | 0.0 |
| 0.8 | 0.51636 | 40.6 | Q, from capture | 45.0 | Q, from capture | 4.4 | 4 | 8 | 25.5 mV/ps | 0.0 |
| 0.8 | 0.8 | 77.2 | Q, from capture | 82.1 | Q, from capture | 4.9 | 5 | 8 | 23.3 mV/ps | 0.1 |
| 0.8 | 1.263 | 123.7 | Q, from capture | 128.8 | Q, from capture | 5.1 | 5 | 8 | 23.4 mV/ps | 0.1 |
| 0.8 | 1.85 | 171.0 | Q, from capture | 177.0 | Q, from capture | 6.0 | 5 | 6 | 18.5 mV/ps | 0.1 |
| 0.8 | 2.5074 | 215.3 | Q, from capture | 220.9 | Q, from capture | 5.6 | 5 | 7 | 20.3 mV/ps | 0.1 |
| 1.263 | 0.0186 | -110.8 | Q, from capture | -106.6 | Q, from capture | 4.2 | 7 | 8 | 30.2 mV/ps | 0.0 |
| 1.263 | 0.16 | -61.0 | Q, from capture | -56.3 | Q, from capture | 4.7 | 6 | 7 | 27.1 mV/ps | 0.0 |
| 1.263 | 0.42 | -6.3 | Q, from capture | -1.0 | Q, from capture | 5.3 | 5 | 8 | 23.7 mV/ps | 0.1 |
| 1.263 | 0.51636 | 9.0 | Q, from capture | 14.3 | Q, from capture | 5.4 | 4 | 8 | 21.5 mV/ps | 0.1 |
| 1.263 | 0.8 | 45.5 | Q, from capture | 51.4 | Q, from capture | 5.9 | 5 | 8 | 20.3 mV/ps | 0.1 |
| 1.263 | 1.263 | 92.5 | Q, from capture | 98.2 | Q, from capture | 5.8 | 5 | 8 | 20.1 mV/ps | 0.1 |
| 1.263 | 1.85 | 139.8 | Q, from capture | 146.1 | Q, from capture | 6.2 | 5 | 7 | 18.9 mV/ps | 0.1 |
| 1.263 | 2.5074 | 184.6 | Q, from capture | 190.5 | Q, from capture | 5.9 | 5 | 7 | 19.3 mV/ps | 0.1 |
| 1.85 | 0.0186 | -142.3 | Q, from capture | -137.0 | Q, from capture | 5.3 | 6 | 7 | 21.5 mV/ps | 0.1 |
| 1.85 | 0.16 | -93.4 | Q, from capture | -87.7 | Q, from capture | 5.7 | 7 | 8 | 22.3 mV/ps | 0.1 |
| 1.85 | 0.42 | -39.2 | Q, from capture | -32.7 | Q, from capture | 6.5 | 5 | 8 | 18.3 mV/ps | 0.1 |
| 1.85 | 0.51636 | -24.2 | Q, from capture | -17.6 | Q, from capture | 6.6 | 6 | 8 | 18.3 mV/ps | 0.1 |
| 1.85 | 0.8 | 12.3 | Q, from capture | 19.2 | Q, from capture | 6.9 | 7 | 8 | 16.9 mV/ps | 0.1 |
| 1.85 | 1.263 | 59.3 | Q, from capture | 66.1 | Q, from capture | 6.7 | 5 | 8 | 18.1 mV/ps | 0.1 |
| 1.85 | 1.85 | 107.2 | Q, from capture | 113.7 | Q, from capture | 6.5 | 5 | 8 | 15.1 mV/ps | 0.1 |
| 1.85 | 2.5074 | 151.6 | Q, from capture | 158.3 | Q, from capture | 6.7 | 6 | 8 | 17.2 mV/ps | 0.1 |
| 2.5074 | 0.0186 | -172.6 | Q, from capture | -166.4 | Q, from capture | 6.2 | 6 | 8 | 19.7 mV/ps | 0.1 |
| 2.5074 | 0.16 | -124.2 | Q, from capture | -116.9 | Q, from capture | 7.3 | 8 | 8 | 16.6 mV/ps | 0.1 |
| 2.5074 | 0.42 | -70.0 | Q, from capture | -62.8 | Q, from capture | 7.2 | 5 | 8 | 16.4 mV/ps | 0.1 |
| 2.5074 | 0.51636 | -55.2 | Q, from capture | -47.7 | Q, from capture | 7.6 | 5 | 8 | 16.3 mV/ps | 0.1 |
| 2.5074 | 0.8 | -18.7 | Q, from capture | -10.7 | Q, from capture | 8.0 | 6 | 8 | 14.8 mV/ps | 0.1 |
| 2.5074 | 1.263 | 28.0 | Q, from capture | 36.1 | Q, from capture | 8.1 | 6 | 8 | 14.4 mV/ps | 0.1 |
| 2.5074 | 1.85 | 75.9 | Q, from capture | 83.6 | Q, from capture | 7.7 | 5 | 8 | 14.9 mV/ps | 0.1 |
| 2.5074 | 2.5074 | 120.7 | Q, from capture | 128.1 | Q, from capture | 7.5 | 6 | 8 | 15.5 mV/ps | 0.1 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 90.9 | Q | 95.3 | Q | 4.4 | 15 | 9 | 4.95 ps/ps | 0.4 |
| 0.0186 | 0.07 | 78.2 | Q | 82.3 | Q | 4.1 | 9 | 5 | 5.09 ps/ps | 0.4 |
| 0.0186 | 0.23 | 67.4 | Q | 77.5 | Q | 10.0 | 9 | 7 | 1.6 ps/ps | 1.2 |
| 0.0186 | 0.51636 | 56.6 | Q | 88.7 | Q | 32.1 | 9 | 15 | 0.556 ps/ps | 3.5, solved 3.4 |
| 0.0186 | 0.8 | 47.8 | Q | 105.1 | Q | 57.3 | 8 | 14 | 0.33 ps/ps | 5.9, solved 5.5, ill-conditioned |
| 0.0186 | 1.263 | 35.5 | Q | 134.9 | Q | 99.4 | 6 | 14 | 0.201 ps/ps | 9.8, solved 9.0, ill-conditioned |
| 0.0186 | 2.5074 | 11.0 | Q | 221.1 | Q | 210.1 | 6 | 16 | 0.102 ps/ps | 19.2, solved 17.7, ill-conditioned |
| 0.16 | 0.0186 | 140.4 | Q | 143.7 | Q | 3.3 | 10 | 4 | 6.6 ps/ps | 0.4 |
| 0.16 | 0.07 | 127.7 | Q | 130.7 | Q | 3.0 | 8 | 4 | 6.7 ps/ps | 0.4 |
| 0.16 | 0.23 | 115.8 | Q | 123.3 | Q | 7.5 | 5 | 4 | 2.34 ps/ps | 1.1 |
| 0.16 | 0.51636 | 105.6 | Q | 129.2 | Q | 23.6 | 4 | 5 | 0.829 ps/ps | 3.0 |
| 0.16 | 0.8 | 97.0 | Q | 140.2 | Q | 43.2 | 4 | 11 | 0.489 ps/ps | 5.1, solved 4.8 |
| 0.16 | 1.263 | 84.7 | Q | 161.8 | Q | 77.1 | 4 | 12 | 0.297 ps/ps | 8.4, solved 7.8 |
| 0.16 | 2.5074 | 59.9 | Q | 226.8 | Q | 166.9 | 3 | 12 | 0.152 ps/ps | 16.5, solved 15.3, ill-conditioned |
| 0.51636 | 0.0186 | 203.3 | Q | 206.3 | Q | 3.0 | 8 | 5 | 8.77 ps/ps | 0.4 |
| 0.51636 | 0.07 | 190.2 | Q | 192.8 | Q | 2.6 | 3 | 4 | 9.42 ps/ps | 0.3 |
| 0.51636 | 0.23 | 176.3 | Q | 181.3 | Q | 5.0 | 5 | 6 | 3.58 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 165.5 | Q | 181.4 | Q | 15.9 | 3 | 6 | 1.33 ps/ps | 2.4 |
| 0.51636 | 0.8 | 157.5 | Q | 186.5 | Q | 29.0 | 3 | 4 | 0.813 ps/ps | 3.9 |
| 0.51636 | 1.263 | 145.8 | Q | 199.6 | Q | 53.7 | 3 | 11 | 0.48 ps/ps | 6.7, solved 6.2 |
| 0.51636 | 2.5074 | 121.6 | Q | 243.9 | Q | 122.2 | 3 | 12 | 0.242 ps/ps | 13.2, solved 12.2, ill-conditioned |
| 1.263 | 0.0186 | 281.0 | Q | 283.5 | Q | 2.4 | 5 | 5 | 10.4 ps/ps | 0.4 |
| 1.263 | 0.07 | 267.9 | Q | 269.3 | Q | 1.4 | 2 | 4 | 11.5 ps/ps | 0.4 |
| 1.263 | 0.23 | 249.6 | Q | 253.0 | Q | 3.4 | 7 | 5 | 6.74 ps/ps | 0.6 |
| 1.263 | 0.51636 | 236.4 | Q | 246.4 | Q | 10.0 | 5 | 6 | 2.18 ps/ps | 1.9 |
| 1.263 | 0.8 | 227.8 | Q | 245.9 | Q | 18.1 | 3 | 6 | 1.34 ps/ps | 3.0 |
| 1.263 | 1.263 | 216.7 | Q | 251.7 | Q | 35.0 | 3 | 4 | 0.803 ps/ps | 5.0 |
| 1.263 | 2.5074 | 193.1 | Q | 278.1 | Q | 85.0 | 3 | 10 | 0.395 ps/ps | 10.2, solved 9.7 |
| 2.5074 | 0.0186 | 365.1 | Q | 367.0 | Q | 1.8 | 4 | 3 | 25.3 ps/ps | 0.2 |
| 2.5074 | 0.07 | 350.2 | Q | 352.1 | Q | 1.9 | 5 | 4 | 15.1 ps/ps | 0.3 |
| 2.5074 | 0.23 | 330.8 | Q | 332.6 | Q | 1.9 | 3 | 4 | 10.2 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 314.1 | Q | 319.3 | Q | 5.3 | 5 | 4 | 3.71 ps/ps | 1.3 |
| 2.5074 | 0.8 | 305.5 | Q | 315.1 | Q | 9.7 | 2 | 6 | 2.19 ps/ps | 2.3 |
| 2.5074 | 1.263 | 292.9 | Q | 314.8 | Q | 21.9 | 5 | 4 | 1.27 ps/ps | 3.9 |
| 2.5074 | 2.5074 | 269.3 | Q | 326.8 | Q | 57.5 | 3 | 5 | 0.614 ps/ps | 8.1 |

5 of 35 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.0 | Q | 56.7 | Q | 11.7 | 16 | 12 | 1.69 ps/ps | 1.0 |
| 0.0186 | 0.11 | 8.6 | Q | 18.2 | Q | 9.6 | 10 | 5 | 2.26 ps/ps | 0.8 |
| 0.0186 | 0.16 | -7.8 | Q | 0.8 | Q | 8.7 | 10 | 6 | 2.55 ps/ps | 0.7 |
| 0.0186 | 0.23 | -26.2 | Q | -18.5 | Q | 7.7 | 8 | 5 | 2.97 ps/ps | 0.6 |
| 0.0186 | 0.33 | -46.8 | Q | -39.9 | Q | 6.9 | 7 | 5 | 3.28 ps/ps | 0.5 |
| 0.0186 | 0.51636 | -75.5 | Q | -69.1 | Q | 6.4 | 5 | 5 | 3.4 ps/ps | 0.5 |
| 0.0186 | 0.8 | -108.1 | Q | -101.2 | Q | 6.9 | 5 | 5 | 3.07 ps/ps | 0.6 |
| 0.0186 | 1.263 | -148.3 | Q | -140.0 | Q | 8.3 | 5 | 4 | 2.53 ps/ps | 0.7 |
| 0.0186 | 1.85 | -188.0 | Q | -177.0 | Q | 11.0 | 5 | 6 | 1.78 ps/ps | 1.0 |
| 0.0186 | 2.5074 | -224.2 | Q | -210.1 | Q | 14.1 | 5 | 5 | 1.32 ps/ps | 1.3 |
| 0.07 | 0.0186 | 66.3 | Q | 76.8 | Q | 10.5 | 9 | 5 | 2.03 ps/ps | 1.0 |
| 0.07 | 0.11 | 29.6 | Q | 38.3 | Q | 8.7 | 10 | 5 | 2.58 ps/ps | 0.8 |
| 0.07 | 0.16 | 13.2 | Q | 21.1 | Q | 7.9 | 4 | 4 | 2.99 ps/ps | 0.7 |
| 0.07 | 0.23 | -5.1 | Q | 1.8 | Q | 7.0 | 3 | 4 | 3.36 ps/ps | 0.6 |
| 0.07 | 0.33 | -25.7 | Q | -19.4 | Q | 6.3 | 2 | 4 | 3.85 ps/ps | 0.5 |
| 0.07 | 0.51636 | -54.4 | Q | -48.7 | Q | 5.7 | 3 | 5 | 3.98 ps/ps | 0.5 |
| 0.07 | 0.8 | -87.1 | Q | -80.8 | Q | 6.2 | 3 | 4 | 3.51 ps/ps | 0.6 |
| 0.07 | 1.263 | -127.0 | Q | -119.5 | Q | 7.4 | 3 | 5 | 2.86 ps/ps | 0.7 |
| 0.07 | 1.85 | -166.6 | Q | -157.0 | Q | 9.6 | 3 | 5 | 2.14 ps/ps | 0.9 |
| 0.07 | 2.5074 | -202.8 | Q | -190.6 | Q | 12.2 | 2 | 5 | 1.56 ps/ps | 1.3 |
| 0.11 | 0.0186 | 80.0 | Q | 89.9 | Q | 9.9 | 9 | 5 | 2.22 ps/ps | 0.9 |
| 0.11 | 0.11 | 43.1 | Q | 51.4 | Q | 8.3 | 4 | 4 | 2.94 ps/ps | 0.7 |
| 0.11 | 0.16 | 26.7 | Q | 34.1 | Q | 7.4 | 3 | 5 | 2.69 ps/ps | 0.8 |
| 0.11 | 0.23 | 8.4 | Q | 15.0 | Q | 6.6 | 2 | 4 | 3.67 ps/ps | 0.6 |
| 0.11 | 0.33 | -12.2 | Q | -6.4 | Q | 5.9 | 2 | 5 | 4.17 ps/ps | 0.5 |
| 0.11 | 0.51636 | -41.1 | Q | -35.7 | Q | 5.5 | 4 | 4 | 4.36 ps/ps | 0.5 |
| 0.11 | 0.8 | -74.0 | Q | -68.1 | Q | 5.9 | 3 | 5 | 3.95 ps/ps | 0.5 |
| 0.11 | 1.263 | -113.9 | Q | -107.1 | Q | 6.8 | 2 | 5 | 3.28 ps/ps | 0.6 |
| 0.11 | 1.85 | -153.9 | Q | -144.9 | Q | 9.0 | 3 | 4 | 2.45 ps/ps | 0.9 |
| 0.11 | 2.5074 | -190.1 | Q | -178.8 | Q | 11.3 | 3 | 5 | 1.82 ps/ps | 1.2 |
| 0.16 | 0.0186 | 93.9 | Q | 103.1 | Q | 9.3 | 6 | 5 | 2.51 ps/ps | 0.9 |
| 0.16 | 0.11 | 56.8 | Q | 64.5 | Q | 7.7 | 3 | 4 | 3.62 ps/ps | 0.6 |
| 0.16 | 0.16 | 40.2 | Q | 47.3 | Q | 7.1 | 3 | 4 | 3.66 ps/ps | 0.6 |
| 0.16 | 0.23 | 21.7 | Q | 28.0 | Q | 6.4 | 4 | 4 | 4.13 ps/ps | 0.5 |
| 0.16 | 0.33 | 1.1 | Q | 6.6 | Q | 5.5 | 2 | 5 | 4.66 ps/ps | 0.5 |
| 0.16 | 0.51636 | -28.0 | Q | -22.9 | Q | 5.1 | 4 | 4 | 4.71 ps/ps | 0.5 |
| 0.16 | 0.8 | -60.9 | Q | -55.5 | Q | 5.3 | 2 | 5 | 4.4 ps/ps | 0.5 |
| 0.16 | 1.263 | -101.2 | Q | -95.0 | Q | 6.3 | 4 | 4 | 3.68 ps/ps | 0.6 |
| 0.16 | 1.85 | -141.3 | Q | -133.1 | Q | 8.2 | 3 | 5 | 2.86 ps/ps | 0.8 |
| 0.16 | 2.5074 | -177.5 | Q | -167.3 | Q | 10.3 | 3 | 5 | 2.1 ps/ps | 1.1 |
| 0.23 | 0.0186 | 109.1 | Q | 117.9 | Q | 8.8 | 5 | 5 | 2.76 ps/ps | 0.9 |
| 0.23 | 0.11 | 71.8 | Q | 79.1 | Q | 7.3 | 3 | 4 | 3.61 ps/ps | 0.7 |
| 0.23 | 0.16 | 55.1 | Q | 61.9 | Q | 6.8 | 3 | 4 | 3.82 ps/ps | 0.6 |
| 0.23 | 0.23 | 36.6 | Q | 42.6 | Q | 6.1 | 3 | 5 | 4.19 ps/ps | 0.6 |
| 0.23 | 0.33 | 15.8 | Q | 21.2 | Q | 5.4 | 4 | 4 | 5.03 ps/ps | 0.5 |
| 0.23 | 0.51636 | -13.5 | Q | -8.6 | Q | 4.9 | 3 | 5 | 5.16 ps/ps | 0.5 |
| 0.23 | 0.8 | -46.6 | Q | -41.6 | Q | 5.1 | 5 | 5 | 4.82 ps/ps | 0.5 |
| 0.23 | 1.263 | -87.2 | Q | -81.3 | Q | 6.0 | 3 | 4 | 4.08 ps/ps | 0.6 |
| 0.23 | 1.85 | -127.3 | Q | -119.6 | Q | 7.6 | 3 | 5 | 3.28 ps/ps | 0.7 |
| 0.23 | 2.5074 | -163.9 | Q | -154.5 | Q | 9.4 | 3 | 5 | 2.52 ps/ps | 1.0 |
| 0.42 | 0.0186 | 140.0 | Q | 147.8 | Q | 7.7 | 4 | 4 | 3.42 ps/ps | 0.8 |
| 0.42 | 0.11 | 102.0 | Q | 108.8 | Q | 6.8 | 5 | 4 | 4.11 ps/ps | 0.7 |
| 0.42 | 0.16 | 85.2 | Q | 91.4 | Q | 6.1 | 2 | 5 | 4.62 ps/ps | 0.6 |
| 0.42 | 0.23 | 66.2 | Q | 71.9 | Q | 5.7 | 5 | 4 | 5.24 ps/ps | 0.5 |
| 0.42 | 0.33 | 45.1 | Q | 50.0 | Q | 4.9 | 5 | 5 | 5.81 ps/ps | 0.5 |
| 0.42 | 0.51636 | 15.2 | Q | 19.8 | Q | 4.6 | 5 | 4 | 6.2 ps/ps | 0.4 |
| 0.42 | 0.8 | -18.4 | Q | -13.8 | Q | 4.6 | 5 | 5 | 5.76 ps/ps | 0.5 |
| 0.42 | 1.263 | -59.5 | Q | -54.2 | Q | 5.3 | 5 | 5 | 4.92 ps/ps | 0.6 |
| 0.42 | 1.85 | -99.8 | Q | -93.4 | Q | 6.4 | 3 | 5 | 4.18 ps/ps | 0.7 |
| 0.42 | 2.5074 | -136.4 | Q | -128.8 | Q | 7.6 | 2 | 5 | 3.34 ps/ps | 0.8 |
| 0.51636 | 0.0186 | 152.4 | Q | 159.8 | Q | 7.4 | 4 | 5 | 3.54 ps/ps | 0.8 |
| 0.51636 | 0.11 | 114.1 | Q | 120.5 | Q | 6.4 | 3 | 4 | 4.35 ps/ps | 0.7 |
| 0.51636 | 0.16 | 97.3 | Q | 102.9 | Q | 5.6 | 2 | 5 | 4.85 ps/ps | 0.6 |
| 0.51636 | 0.23 | 78.3 | Q | 83.4 | Q | 5.1 | 2 | 4 | 5.36 ps/ps | 0.5 |
| 0.51636 | 0.33 | 56.7 | Q | 61.6 | Q | 4.9 | 5 | 5 | 6.09 ps/ps | 0.5 |
| 0.51636 | 0.51636 | 26.7 | Q | 31.1 | Q | 4.4 | 3 | 5 | 6.5 ps/ps | 0.4 |
| 0.51636 | 0.8 | -7.2 | Q | -2.9 | Q | 4.3 | 5 | 5 | 6.16 ps/ps | 0.5 |
| 0.51636 | 1.263 | -48.5 | Q | -43.6 | Q | 4.9 | 3 | 5 | 5.13 ps/ps | 0.6 |
| 0.51636 | 1.85 | -89.0 | Q | -83.2 | Q | 5.9 | 3 | 5 | 4.64 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -125.7 | Q | -118.9 | Q | 6.8 | 2 | 5 | 3.76 ps/ps | 0.8 |
| 0.8 | 0.0186 | 181.4 | Q | 188.5 | Q | 7.1 | 6 | 5 | 4.13 ps/ps | 0.8 |
| 0.8 | 0.11 | 142.3 | Q | 148.4 | Q | 6.1 | 5 | 4 | 5.06 ps/ps | 0.6 |
| 0.8 | 0.16 | 125.6 | Q | 130.9 | Q | 5.3 | 2 | 4 | 5.54 ps/ps | 0.6 |
| 0.8 | 0.23 | 106.0 | Q | 111.2 | Q | 5.2 | 5 | 4 | 6.12 ps/ps | 0.5 |
| 0.8 | 0.33 | 84.5 | Q | 89.0 | Q | 4.5 | 2 | 5 | 6.8 ps/ps | 0.5 |
| 0.8 | 0.51636 | 53.6 | Q | 57.8 | Q | 4.1 | 5 | 4 | 7.19 ps/ps | 0.4 |
| 0.8 | 0.8 | 19.1 | Q | 23.1 | Q | 4.0 | 5 | 5 | 6.87 ps/ps | 0.5 |
| 0.8 | 1.263 | -23.0 | Q | -18.7 | Q | 4.3 | 5 | 5 | 6.21 ps/ps | 0.5 |
| 0.8 | 1.85 | -64.1 | Q | -58.9 | Q | 5.1 | 5 | 5 | 5.38 ps/ps | 0.6 |
| 0.8 | 2.5074 | -101.2 | Q | -95.4 | Q | 5.9 | 4 | 5 | 4.63 ps/ps | 0.7 |
| 1.263 | 0.0186 | 216.8 | Q | 223.6 | Q | 6.7 | 6 | 5 | 4.56 ps/ps | 0.8 |
| 1.263 | 0.11 | 176.9 | Q | 182.6 | Q | 5.7 | 5 | 4 | 5.4 ps/ps | 0.7 |
| 1.263 | 0.16 | 159.3 | Q | 164.7 | Q | 5.4 | 5 | 4 | 6.01 ps/ps | 0.6 |
| 1.263 | 0.23 | 139.8 | Q | 144.7 | Q | 4.9 | 3 | 5 | 6.77 ps/ps | 0.5 |
| 1.263 | 0.33 | 117.3 | Q | 121.8 | Q | 4.5 | 5 | 4 | 7.99 ps/ps | 0.4 |
| 1.263 | 0.51636 | 85.9 | Q | 89.9 | Q | 4.0 | 5 | 5 | 8.45 ps/ps | 0.4 |
| 1.263 | 0.8 | 50.5 | Q | 54.2 | Q | 3.6 | 5 | 5 | 8.11 ps/ps | 0.4 |
| 1.263 | 1.263 | 7.3 | Q | 11.2 | Q | 3.9 | 7 | 5 | 7.37 ps/ps | 0.5 |
| 1.263 | 1.85 | -34.6 | Q | -30.2 | Q | 4.4 | 6 | 5 | 6.49 ps/ps | 0.6 |
| 1.263 | 2.5074 | -72.8 | Q | -67.6 | Q | 5.2 | 5 | 4 | 6.02 ps/ps | 0.6 |
| 1.85 | 0.0186 | 249.9 | Q | 256.2 | Q | 6.3 | 6 | 5 | 5.27 ps/ps | 0.7 |
| 1.85 | 0.11 | 210.0 | Q | 214.9 | Q | 4.9 | 2 | 5 | 5.96 ps/ps | 0.7 |
| 1.85 | 0.16 | 191.4 | Q | 196.4 | Q | 5.0 | 5 | 4 | 6.42 ps/ps | 0.6 |
| 1.85 | 0.23 | 171.0 | Q | 175.8 | Q | 4.8 | 5 | 4 | 7.28 ps/ps | 0.5 |
| 1.85 | 0.33 | 148.6 | Q | 152.7 | Q | 4.1 | 2 | 5 | 8.26 ps/ps | 0.5 |
| 1.85 | 0.51636 | 116.2 | Q | 119.9 | Q | 3.6 | 5 | 4 | 9.06 ps/ps | 0.4 |
| 1.85 | 0.8 | 79.7 | Q | 83.2 | Q | 3.5 | 7 | 4 | 9.46 ps/ps | 0.4 |
| 1.85 | 1.263 | 35.6 | Q | 39.1 | Q | 3.5 | 6 | 5 | 8.74 ps/ps | 0.5 |
| 1.85 | 1.85 | -7.4 | Q | -3.5 | Q | 3.9 | 6 | 5 | 7.65 ps/ps | 0.5 |
| 1.85 | 2.5074 | -46.3 | Q | -41.9 | Q | 4.4 | 5 | 5 | 6.92 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 278.7 | Q | 284.5 | Q | 5.8 | 4 | 5 | 5.49 ps/ps | 0.8 |
| 2.5074 | 0.11 | 237.0 | Q | 242.8 | Q | 5.8 | 5 | 5 | 6.13 ps/ps | 0.7 |
| 2.5074 | 0.16 | 218.5 | Q | 223.9 | Q | 5.5 | 3 | 5 | 7 ps/ps | 0.6 |
| 2.5074 | 0.23 | 198.0 | Q | 202.8 | Q | 4.8 | 3 | 5 | 7.79 ps/ps | 0.5 |
| 2.5074 | 0.33 | 174.7 | Q | 178.8 | Q | 4.1 | 5 | 4 | 8.84 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 142.0 | Q | 145.4 | Q | 3.3 | 3 | 5 | 10.4 ps/ps | 0.4 |
| 2.5074 | 0.8 | 104.7 | Q | 107.9 | Q | 3.2 | 5 | 4 | 10.8 ps/ps | 0.4 |
| 2.5074 | 1.263 | 59.6 | Q | 62.7 | Q | 3.1 | 5 | 5 | 10.1 ps/ps | 0.4 |
| 2.5074 | 1.85 | 15.8 | Q | 19.2 | Q | 3.4 | 6 | 5 | 8.91 ps/ps | 0.5 |
| 2.5074 | 2.5074 | -23.8 | Q | -20.0 | Q | 3.8 | 6 | 5 | 7.94 ps/ps | 0.5 |

0 of 110 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -90.6 | Q | -88.4 | Q | 2.2 | 15 | 8 | 77.2 mV/ps | 0.0 |
| 0.0186 | 0.07 | -77.9 | Q | -76.1 | Q | 1.8 | 9 | 2 | 96.4 mV/ps | 0.0 |
| 0.0186 | 0.33 | -63.0 | Q | -60.6 | Q | 2.4 | 9 | 4 | 70.5 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -56.6 | Q | -53.5 | Q | 3.1 | 9 | 6 | 63.7 mV/ps | 0.0 |
| 0.0186 | 0.8 | -47.6 | Q | -44.2 | Q | 3.4 | 9 | 4 | 63.2 mV/ps | 0.0 |
| 0.0186 | 1.263 | -35.3 | Q | -31.7 | Q | 3.6 | 6 | 4 | 60.7 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -10.9 | Q | -7.6 | Q | 3.4 | 6 | 4 | 58.3 mV/ps | 0.0 |
| 0.07 | 0.0186 | -112.2 | Q | -110.1 | Q | 2.2 | 9 | 4 | 79.1 mV/ps | 0.0 |
| 0.07 | 0.07 | -99.5 | Q | -97.7 | Q | 1.8 | 9 | 4 | 98.3 mV/ps | 0.0 |
| 0.07 | 0.33 | -84.9 | Q | -82.3 | Q | 2.6 | 3 | 4 | 74.5 mV/ps | 0.0 |
| 0.07 | 0.51636 | -78.2 | Q | -75.3 | Q | 2.9 | 3 | 3 | 74.3 mV/ps | 0.0 |
| 0.07 | 0.8 | -69.2 | Q | -65.9 | Q | 3.4 | 3 | 4 | 59.3 mV/ps | 0.0 |
| 0.07 | 1.263 | -56.9 | Q | -53.2 | Q | 3.7 | 2 | 4 | 57.5 mV/ps | 0.0 |
| 0.07 | 2.5074 | -32.3 | Q | -28.9 | Q | 3.4 | 5 | 4 | 59.2 mV/ps | 0.0 |
| 0.16 | 0.0186 | -140.1 | Q | -137.9 | Q | 2.2 | 8 | 4 | 88 mV/ps | 0.0 |
| 0.16 | 0.07 | -127.0 | Q | -125.3 | Q | 1.8 | 3 | 4 | 94.4 mV/ps | 0.0 |
| 0.16 | 0.33 | -111.5 | Q | -108.9 | Q | 2.6 | 5 | 3 | 72.1 mV/ps | 0.0 |
| 0.16 | 0.51636 | -105.2 | Q | -102.3 | Q | 2.9 | 3 | 4 | 64.1 mV/ps | 0.0 |
| 0.16 | 0.8 | -96.7 | Q | -93.3 | Q | 3.4 | 4 | 4 | 61.2 mV/ps | 0.0 |
| 0.16 | 1.263 | -84.6 | Q | -80.8 | Q | 3.7 | 3 | 3 | 59.5 mV/ps | 0.0 |
| 0.16 | 2.5074 | -59.7 | Q | -56.4 | Q | 3.4 | 3 | 4 | 60.4 mV/ps | 0.0 |
| 0.33 | 0.0186 | -174.7 | Q | -172.5 | Q | 2.2 | 6 | 4 | 72.8 mV/ps | 0.0 |
| 0.33 | 0.07 | -162.1 | Q | -159.9 | Q | 2.2 | 3 | 4 | 88.7 mV/ps | 0.0 |
| 0.33 | 0.33 | -144.7 | Q | -142.4 | Q | 2.3 | 5 | 3 | 92 mV/ps | 0.0 |
| 0.33 | 0.51636 | -138.7 | Q | -135.8 | Q | 2.9 | 3 | 4 | 74.2 mV/ps | 0.0 |
| 0.33 | 0.8 | -130.2 | Q | -127.1 | Q | 3.1 | 3 | 4 | 67 mV/ps | 0.0 |
| 0.33 | 1.263 | -118.7 | Q | -115.0 | Q | 3.7 | 4 | 4 | 57.8 mV/ps | 0.0 |
| 0.33 | 2.5074 | -93.9 | Q | -90.5 | Q | 3.4 | 3 | 3 | 59.2 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -202.5 | Q | -200.3 | Q | 2.2 | 5 | 3 | 68.8 mV/ps | 0.0 |
| 0.51636 | 0.07 | -189.9 | Q | -187.7 | Q | 2.2 | 3 | 3 | 93 mV/ps | 0.0 |
| 0.51636 | 0.33 | -171.3 | Q | -169.0 | Q | 2.3 | 5 | 4 | 84.7 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -164.8 | Q | -161.9 | Q | 2.9 | 3 | 4 | 64.8 mV/ps | 0.0 |
| 0.51636 | 0.8 | -156.3 | Q | -153.2 | Q | 3.1 | 2 | 3 | 61 mV/ps | 0.0 |
| 0.51636 | 1.263 | -145.5 | Q | -141.8 | Q | 3.7 | 4 | 4 | 60.4 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -121.0 | Q | -117.6 | Q | 3.4 | 3 | 4 | 56.9 mV/ps | 0.0 |
| 0.8 | 0.0186 | -237.1 | Q | -234.3 | Q | 2.8 | 4 | 4 | 63.1 mV/ps | 0.0 |
| 0.8 | 0.07 | -223.3 | Q | -221.1 | Q | 2.2 | 3 | 4 | 69 mV/ps | 0.0 |
| 0.8 | 0.33 | -203.2 | Q | -200.3 | Q | 2.8 | 5 | 4 | 72.2 mV/ps | 0.0 |
| 0.8 | 0.51636 | -196.2 | Q | -192.8 | Q | 3.5 | 3 | 3 | 59.5 mV/ps | 0.0 |
| 0.8 | 0.8 | -187.7 | Q | -184.6 | Q | 3.2 | 3 | 4 | 61.7 mV/ps | 0.0 |
| 0.8 | 1.263 | -177.0 | Q | -173.1 | Q | 3.8 | 3 | 4 | 57.3 mV/ps | 0.0 |
| 0.8 | 2.5074 | -152.8 | Q | -149.3 | Q | 3.5 | 3 | 3 | 60.5 mV/ps | 0.0 |
| 1.263 | 0.0186 | -280.2 | Q | -277.4 | Q | 2.8 | 3 | 2 | 68.8 mV/ps | 0.0 |
| 1.263 | 0.07 | -266.4 | Q | -264.2 | Q | 2.2 | 3 | 2 | 98.5 mV/ps | 0.0 |
| 1.263 | 0.33 | -243.2 | Q | -240.9 | Q | 2.2 | 5 | 4 | 81.5 mV/ps | 0.0 |
| 1.263 | 0.51636 | -236.2 | Q | -232.8 | Q | 3.5 | 3 | 4 | 60.5 mV/ps | 0.0 |
| 1.263 | 0.8 | -227.7 | Q | -224.0 | Q | 3.7 | 2 | 4 | 58.6 mV/ps | 0.0 |
| 1.263 | 1.263 | -216.4 | Q | -212.6 | Q | 3.8 | 3 | 4 | 56.4 mV/ps | 0.0 |
| 1.263 | 2.5074 | -192.7 | Q | -189.3 | Q | 3.5 | 3 | 3 | 60.3 mV/ps | 0.0 |
| 1.85 | 0.0186 | -323.3 | Q | -320.5 | Q | 2.8 | 3 | 2 | 46.5 mV/ps | 0.0 |
| 1.85 | 0.07 | -309.6 | Q | -307.4 | Q | 2.2 | 2 | 2 | 95.5 mV/ps | 0.0 |
| 1.85 | 0.33 | -284.2 | Q | -281.2 | Q | 2.9 | 5 | 4 | 56.5 mV/ps | 0.0 |
| 1.85 | 0.51636 | -275.9 | Q | -273.1 | Q | 2.8 | 3 | 3 | 81.2 mV/ps | 0.0 |
| 1.85 | 0.8 | -267.4 | Q | -263.6 | Q | 3.7 | 3 | 4 | 59.7 mV/ps | 0.0 |
| 1.85 | 1.263 | -256.0 | Q | -252.2 | Q | 3.8 | 2 | 3 | 69.8 mV/ps | 0.0 |
| 1.85 | 2.5074 | -232.4 | Q | -228.9 | Q | 3.5 | 3 | 3 | 60.8 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -364.1 | Q | -361.3 | Q | 2.8 | 3 | 2 | 58.6 mV/ps | 0.0 |
| 2.5074 | 0.07 | -349.5 | Q | -347.3 | Q | 2.2 | 3 | 2 | 93.8 mV/ps | 0.0 |
| 2.5074 | 0.33 | -322.4 | Q | -319.4 | Q | 2.9 | 3 | 2 | 77.8 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -313.3 | Q | -309.7 | Q | 3.6 | 3 | 4 | 49 mV/ps | 0.0 |
| 2.5074 | 0.8 | -304.0 | Q | -299.5 | Q | 4.5 | 3 | 3 | 50.9 mV/ps | 0.0 |
| 2.5074 | 1.263 | -292.0 | Q | -288.8 | Q | 3.2 | 3 | 3 | 78.8 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -269.0 | Q | -265.5 | Q | 3.5 | 3 | 4 | 62.4 mV/ps | 0.0 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -44.8 | Q | -44.8 | Q | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.11 | -8.4 | Q | -8.4 | Q | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.16 | 8.0 | Q | 8.0 | Q | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.23 | 26.3 | Q | 26.5 | Q | 0.2 | 8 | 9 | 259 mV/ps | 0.0 |
| 0.0186 | 0.33 | 46.9 | Q | 47.1 | Q | 0.2 | 7 | 1 | 190 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 75.6 | Q | 76.2 | Q | 0.5 | 7 | 3 | 155 mV/ps | 0.0 |
| 0.0186 | 0.8 | 108.3 | Q | 108.8 | Q | 0.5 | 5 | 1 | 215 mV/ps | 0.0 |
| 0.0186 | 1.263 | 148.5 | Q | 149.0 | Q | 0.5 | 5 | 1 | 228 mV/ps | 0.0 |
| 0.0186 | 1.85 | 188.1 | Q | 188.6 | Q | 0.5 | 5 | 1 | 283 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 225.0 | Q | 225.0 | Q | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.11 | 0.0186 | -79.8 | Q | -79.4 | Q | 0.3 | 9 | 8 | 199 mV/ps | 0.0 |
| 0.11 | 0.11 | -43.1 | Q | -42.9 | Q | 0.2 | 10 | 2 | 613 mV/ps | 0.0 |
| 0.11 | 0.16 | -26.7 | Q | -26.5 | Q | 0.2 | 4 | 1 | 358 mV/ps | 0.0 |
| 0.11 | 0.23 | -8.2 | Q | -8.0 | Q | 0.2 | 3 | 1 | 187 mV/ps | 0.0 |
| 0.11 | 0.33 | 12.4 | Q | 12.6 | Q | 0.2 | 3 | 1 | 194 mV/ps | 0.0 |
| 0.11 | 0.51636 | 41.3 | Q | 41.6 | Q | 0.2 | 2 | 4 | 197 mV/ps | 0.0 |
| 0.11 | 0.8 | 74.4 | Q | 74.4 | Q | 0.0 | 2 | 0 | no edge at the failing end | 0.0 |
| 0.11 | 1.263 | 114.6 | Q | 114.9 | Q | 0.3 | 2 | 8 | 197 mV/ps | 0.0 |
| 0.11 | 1.85 | 154.2 | Q | 154.5 | Q | 0.3 | 2 | 1 | 298 mV/ps | 0.0 |
| 0.11 | 2.5074 | 191.0 | Q | 191.0 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -93.5 | Q | -93.2 | Q | 0.3 | 9 | 1 | 258 mV/ps | 0.0 |
| 0.16 | 0.11 | -56.6 | Q | -56.4 | Q | 0.2 | 4 | 1 | 379 mV/ps | 0.0 |
| 0.16 | 0.16 | -40.0 | Q | -40.0 | Q | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.23 | -21.5 | Q | -21.5 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.33 | -0.9 | Q | -0.6 | Q | 0.3 | 3 | 9 | 158 mV/ps | 0.0 |
| 0.16 | 0.51636 | 28.3 | Q | 28.5 | Q | 0.2 | 3 | 2 | 210 mV/ps | 0.0 |
| 0.16 | 0.8 | 61.2 | Q | 61.5 | Q | 0.3 | 3 | 8 | 223 mV/ps | 0.0 |
| 0.16 | 1.263 | 101.9 | Q | 102.2 | Q | 0.3 | 2 | 2 | 163 mV/ps | 0.0 |
| 0.16 | 1.85 | 141.5 | Q | 141.8 | Q | 0.3 | 3 | 1 | 299 mV/ps | 0.0 |
| 0.16 | 2.5074 | 178.4 | Q | 179.3 | Q | 0.9 | 2 | 3 | 109 mV/ps | 0.0 |
| 0.23 | 0.0186 | -108.8 | Q | -108.5 | Q | 0.3 | 5 | 1 | 202 mV/ps | 0.0 |
| 0.23 | 0.11 | -71.5 | Q | -71.5 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.16 | -54.9 | Q | -54.9 | Q | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.23 | -36.5 | Q | -36.3 | Q | 0.2 | 3 | 9 | 290 mV/ps | 0.0 |
| 0.23 | 0.33 | -15.7 | Q | -15.4 | Q | 0.3 | 2 | 3 | 219 mV/ps | 0.0 |
| 0.23 | 0.51636 | 13.7 | Q | 14.0 | Q | 0.3 | 3 | 3 | 168 mV/ps | 0.0 |
| 0.23 | 0.8 | 46.9 | Q | 47.1 | Q | 0.2 | 3 | 2 | 252 mV/ps | 0.0 |
| 0.23 | 1.263 | 87.6 | Q | 87.8 | Q | 0.2 | 2 | 1 | 235 mV/ps | 0.0 |
| 0.23 | 1.85 | 127.9 | Q | 127.9 | Q | 0.0 | 2 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 2.5074 | 164.7 | Q | 164.7 | Q | 0.0 | 2 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.0186 | -125.9 | Q | -125.9 | Q | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.11 | -88.9 | Q | -88.6 | Q | 0.3 | 3 | 7 | 265 mV/ps | 0.0 |
| 0.33 | 0.16 | -72.0 | Q | -72.0 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.23 | -53.4 | Q | -53.4 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.33 | -32.4 | Q | -32.1 | Q | 0.3 | 3 | 3 | 147 mV/ps | 0.0 |
| 0.33 | 0.51636 | -2.9 | Q | -2.5 | Q | 0.4 | 3 | 2 | 170 mV/ps | 0.0 |
| 0.33 | 0.8 | 30.6 | Q | 30.9 | Q | 0.3 | 3 | 2 | 217 mV/ps | 0.0 |
| 0.33 | 1.263 | 71.7 | Q | 71.9 | Q | 0.3 | 2 | 1 | 197 mV/ps | 0.0 |
| 0.33 | 1.85 | 111.9 | Q | 112.0 | Q | 0.0 | 2 | 1 | 243 mV/ps | 0.0 |
| 0.33 | 2.5074 | 148.8 | Q | 149.6 | Q | 0.8 | 2 | 3 | 117 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -151.8 | Q | -151.8 | Q | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.11 | -113.6 | Q | -113.6 | Q | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.16 | -96.7 | Q | -96.7 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.23 | -77.8 | Q | -77.5 | Q | 0.3 | 3 | 8 | 127 mV/ps | 0.0 |
| 0.51636 | 0.33 | -56.6 | Q | -56.2 | Q | 0.3 | 3 | 3 | 143 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -26.6 | Q | -26.2 | Q | 0.4 | 5 | 3 | 161 mV/ps | 0.0 |
| 0.51636 | 0.8 | 7.5 | Q | 7.8 | Q | 0.3 | 5 | 2 | 177 mV/ps | 0.0 |
| 0.51636 | 1.263 | 48.8 | Q | 49.3 | Q | 0.6 | 3 | 3 | 178 mV/ps | 0.0 |
| 0.51636 | 1.85 | 89.5 | Q | 89.8 | Q | 0.3 | 2 | 1 | 229 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 126.3 | Q | 126.9 | Q | 0.5 | 3 | 2 | 382 mV/ps | 0.0 |
| 0.8 | 0.0186 | -181.0 | Q | -181.0 | Q | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.11 | -142.0 | Q | -142.0 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -125.1 | Q | -124.5 | Q | 0.6 | 2 | 7 | 137 mV/ps | 0.0 |
| 0.8 | 0.23 | -105.8 | Q | -105.3 | Q | 0.5 | 3 | 2 | 105 mV/ps | 0.0 |
| 0.8 | 0.33 | -84.1 | Q | -83.9 | Q | 0.2 | 3 | 2 | 167 mV/ps | 0.0 |
| 0.8 | 0.51636 | -53.5 | Q | -53.1 | Q | 0.5 | 5 | 4 | 131 mV/ps | 0.0 |
| 0.8 | 0.8 | -18.9 | Q | -18.4 | Q | 0.5 | 6 | 3 | 155 mV/ps | 0.0 |
| 0.8 | 1.263 | 23.2 | Q | 23.7 | Q | 0.6 | 6 | 3 | 172 mV/ps | 0.0 |
| 0.8 | 1.85 | 64.3 | Q | 65.0 | Q | 0.7 | 3 | 3 | 180 mV/ps | 0.0 |
| 0.8 | 2.5074 | 102.1 | Q | 102.6 | Q | 0.4 | 4 | 2 | 158 mV/ps | 0.0 |
| 1.263 | 0.0186 | -216.2 | Q | -216.2 | Q | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.11 | -176.3 | Q | -176.3 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -159.0 | Q | -158.4 | Q | 0.6 | 3 | 1 | 102 mV/ps | 0.0 |
| 1.263 | 0.23 | -139.3 | Q | -139.3 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.33 | -117.1 | Q | -116.8 | Q | 0.3 | 3 | 8 | 108 mV/ps | 0.0 |
| 1.263 | 0.51636 | -85.7 | Q | -85.4 | Q | 0.3 | 5 | 2 | 163 mV/ps | 0.0 |
| 1.263 | 0.8 | -50.3 | Q | -49.9 | Q | 0.5 | 6 | 4 | 151 mV/ps | 0.0 |
| 1.263 | 1.263 | -7.2 | Q | -6.7 | Q | 0.5 | 6 | 3 | 177 mV/ps | 0.0 |
| 1.263 | 1.85 | 34.9 | Q | 35.5 | Q | 0.6 | 6 | 3 | 149 mV/ps | 0.0 |
| 1.263 | 2.5074 | 73.0 | Q | 73.8 | Q | 0.7 | 3 | 3 | 134 mV/ps | 0.0 |
| 1.85 | 0.0186 | -249.0 | Q | -249.0 | Q | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.11 | -208.7 | Q | -208.7 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -190.9 | Q | -190.3 | Q | 0.6 | 3 | 1 | 100 mV/ps | 0.0 |
| 1.85 | 0.23 | -170.7 | Q | -170.1 | Q | 0.6 | 3 | 7 | 84.5 mV/ps | 0.0 |
| 1.85 | 0.33 | -148.1 | Q | -147.7 | Q | 0.5 | 3 | 2 | 134 mV/ps | 0.0 |
| 1.85 | 0.51636 | -115.8 | Q | -115.4 | Q | 0.4 | 5 | 1 | 133 mV/ps | 0.0 |
| 1.85 | 0.8 | -79.5 | Q | -78.9 | Q | 0.6 | 5 | 2 | 122 mV/ps | 0.0 |
| 1.85 | 1.263 | -35.4 | Q | -34.8 | Q | 0.7 | 6 | 3 | 135 mV/ps | 0.0 |
| 1.85 | 1.85 | 7.5 | Q | 8.3 | Q | 0.8 | 6 | 3 | 133 mV/ps | 0.0 |
| 1.85 | 2.5074 | 46.5 | Q | 47.0 | Q | 0.5 | 6 | 4 | 163 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -277.7 | Q | -277.7 | Q | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.11 | -236.2 | Q | -236.2 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -217.9 | Q | -217.9 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.23 | -197.7 | Q | -197.1 | Q | 0.6 | 2 | 7 | 114 mV/ps | 0.0 |
| 2.5074 | 0.33 | -174.2 | Q | -174.2 | Q | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -141.6 | Q | -141.0 | Q | 0.6 | 3 | 7 | 113 mV/ps | 0.0 |
| 2.5074 | 0.8 | -104.4 | Q | -104.0 | Q | 0.4 | 5 | 2 | 140 mV/ps | 0.0 |
| 2.5074 | 1.263 | -59.5 | Q | -58.7 | Q | 0.8 | 6 | 4 | 111 mV/ps | 0.0 |
| 2.5074 | 1.85 | -15.8 | Q | -14.9 | Q | 0.8 | 4 | 3 | 125 mV/ps | 0.0 |
| 2.5074 | 2.5074 | 24.0 | Q | 24.8 | Q | 0.8 | 6 | 3 | 136 mV/ps | 0.0 |

0 of 100 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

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
| recovery rise RESET_B | 56 | 0 | 0 | 4.3 at (0, 6) |
| removal rise RESET_B | 64 | 0 | 0 | 0.1 at (7, 5) |
| setup rise D | 35 | 10 | 5 | 17.7 at (0, 6) |
| setup fall D | 110 | 0 | 0 | 1.3 at (0, 9) |
| hold rise D | 63 | 0 | 0 | 0.0 at (7, 0) |
| hold fall D | 100 | 0 | 0 | 0.0 at (8, 3) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 56 | 7.6 | 9.6 |
| removal rise RESET_B | 64 | 6.9 | 7.3 |
| setup rise D | 35 | 5.2 | 7.1 |
| setup fall D | 110 | 4.4 | 4.7 |
| hold rise D | 63 | 4.2 | 3.6 |
| hold fall D | 100 | 4.2 | 2.3 |
| pulse high GATE | 22 | 2.4 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 17.2 |
| removal | 14.2 |
| setup | 9.9 |
| hold | 7.0 |
| all | 10.4 |
| min pulse width | 4.3 |
| CPU seconds per run | 0.45 |

The run made 4604 ngspice runs in 4344 processes (4 more came from the cache, and 0 cache entries could not be read and were rerun) in 34.9 CPU minutes on 8 workers. The results use the records of run tt-20261222T162007Z, 4604 ngspice runs in 34.9 CPU minutes.
