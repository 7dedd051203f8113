# Constraints of sg13g2_dlhrq_1 at tt

Run tt-20261222T232150Z: tt, 1.2 V, 25 C, tau 158.4 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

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

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 35 entries.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 90.9 | Q, old level stored | 95.3 | Q, old level stored | 4.4 | 16 | 11 | 4.95 ps/ps | 0.4 |
| 0.0186 | 0.07 | 78.2 | Q, old level stored | 82.3 | Q, old level stored | 4.1 | 10 | 7 | 5.09 ps/ps | 0.4 |
| 0.0186 | 0.23 | 67.4 | Q, old level stored | 77.5 | Q, old level stored | 10.0 | 10 | 9 | 1.6 ps/ps | 1.2 |
| 0.0186 | 0.51636 | 56.6 | Q, old level stored | 88.7 | Q, old level stored | 32.1 | 10 | 17 | 0.556 ps/ps | 3.5, solved 3.4 |
| 0.0186 | 0.8 | 47.8 | Q, old level stored | 105.1 | Q, old level stored | 57.3 | 9 | 16 | 0.33 ps/ps | 5.9, solved 5.5, ill-conditioned |
| 0.0186 | 1.263 | 35.5 | Q, old level stored | 134.9 | Q, old level stored | 99.4 | 7 | 16 | 0.201 ps/ps | 9.8, solved 9.0, ill-conditioned |
| 0.0186 | 2.5074 | 11.0 | Q, old level stored | 221.1 | Q, old level stored | 210.1 | 7 | 18 | 0.102 ps/ps | 19.2, solved 17.7, ill-conditioned |
| 0.16 | 0.0186 | 140.4 | Q, old level stored | 143.7 | Q, old level stored | 3.3 | 11 | 6 | 6.6 ps/ps | 0.4 |
| 0.16 | 0.07 | 127.7 | Q, old level stored | 130.7 | Q, old level stored | 3.0 | 9 | 6 | 6.7 ps/ps | 0.4 |
| 0.16 | 0.23 | 115.8 | Q, old level stored | 123.3 | Q, old level stored | 7.5 | 6 | 6 | 2.34 ps/ps | 1.1 |
| 0.16 | 0.51636 | 105.6 | Q, old level stored | 129.2 | Q, old level stored | 23.6 | 5 | 7 | 0.829 ps/ps | 3.0 |
| 0.16 | 0.8 | 97.0 | Q, old level stored | 140.2 | Q, old level stored | 43.2 | 5 | 13 | 0.489 ps/ps | 5.1, solved 4.8 |
| 0.16 | 1.263 | 84.7 | Q, old level stored | 161.8 | Q, old level stored | 77.1 | 5 | 14 | 0.297 ps/ps | 8.4, solved 7.8 |
| 0.16 | 2.5074 | 59.9 | Q, old level stored | 226.8 | Q, old level stored | 166.9 | 4 | 14 | 0.152 ps/ps | 16.5, solved 15.3, ill-conditioned |
| 0.51636 | 0.0186 | 203.3 | Q, old level stored | 206.3 | Q, old level stored | 3.0 | 9 | 7 | 8.77 ps/ps | 0.4 |
| 0.51636 | 0.07 | 190.2 | Q, old level stored | 192.8 | Q, old level stored | 2.6 | 4 | 6 | 9.42 ps/ps | 0.3 |
| 0.51636 | 0.23 | 176.3 | Q, old level stored | 181.3 | Q, old level stored | 5.0 | 6 | 8 | 3.58 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 165.5 | Q, old level stored | 181.4 | Q, old level stored | 15.9 | 4 | 8 | 1.33 ps/ps | 2.4 |
| 0.51636 | 0.8 | 157.5 | Q, old level stored | 186.5 | Q, old level stored | 29.0 | 4 | 6 | 0.813 ps/ps | 3.9 |
| 0.51636 | 1.263 | 145.8 | Q, old level stored | 199.6 | Q, old level stored | 53.7 | 4 | 13 | 0.48 ps/ps | 6.7, solved 6.2 |
| 0.51636 | 2.5074 | 121.6 | Q, old level stored | 243.9 | Q, old level stored | 122.2 | 4 | 14 | 0.242 ps/ps | 13.2, solved 12.2, ill-conditioned |
| 1.263 | 0.0186 | 281.0 | Q, old level stored | 283.5 | Q, old level stored | 2.4 | 6 | 7 | 10.4 ps/ps | 0.4 |
| 1.263 | 0.07 | 267.9 | Q, old level stored | 269.3 | Q, old level stored | 1.4 | 3 | 6 | 11.5 ps/ps | 0.4 |
| 1.263 | 0.23 | 249.6 | Q, old level stored | 253.0 | Q, old level stored | 3.4 | 8 | 7 | 6.74 ps/ps | 0.6 |
| 1.263 | 0.51636 | 236.4 | Q, old level stored | 246.4 | Q, old level stored | 10.0 | 6 | 8 | 2.18 ps/ps | 1.9 |
| 1.263 | 0.8 | 227.8 | Q, old level stored | 245.9 | Q, old level stored | 18.1 | 4 | 8 | 1.34 ps/ps | 3.0 |
| 1.263 | 1.263 | 216.7 | Q, old level stored | 251.7 | Q, old level stored | 35.0 | 4 | 6 | 0.803 ps/ps | 5.0 |
| 1.263 | 2.5074 | 193.1 | Q, old level stored | 278.1 | Q, old level stored | 85.0 | 4 | 12 | 0.395 ps/ps | 10.2, solved 9.7 |
| 2.5074 | 0.0186 | 365.1 | Q, old level stored | 367.0 | Q, old level stored | 1.8 | 5 | 5 | 25.3 ps/ps | 0.2 |
| 2.5074 | 0.07 | 350.2 | Q, old level stored | 352.1 | Q, old level stored | 1.9 | 6 | 6 | 15.1 ps/ps | 0.3 |
| 2.5074 | 0.23 | 330.8 | Q, old level stored | 332.6 | Q, old level stored | 1.9 | 4 | 6 | 10.2 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 314.1 | Q, old level stored | 319.3 | Q, old level stored | 5.3 | 6 | 6 | 3.71 ps/ps | 1.3 |
| 2.5074 | 0.8 | 305.5 | Q, old level stored | 315.1 | Q, old level stored | 9.7 | 3 | 8 | 2.19 ps/ps | 2.3 |
| 2.5074 | 1.263 | 292.9 | Q, old level stored | 314.8 | Q, old level stored | 21.9 | 6 | 6 | 1.27 ps/ps | 3.9 |
| 2.5074 | 2.5074 | 269.3 | Q, old level stored | 326.8 | Q, old level stored | 57.5 | 4 | 7 | 0.614 ps/ps | 8.1 |

5 of 35 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 110 entries.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 45.0 | Q, old level stored | 56.7 | Q, old level stored | 11.7 | 17 | 14 | 1.69 ps/ps | 1.0 |
| 0.0186 | 0.11 | 8.6 | Q, old level stored | 18.2 | Q, old level stored | 9.6 | 11 | 7 | 2.26 ps/ps | 0.8 |
| 0.0186 | 0.16 | -7.8 | Q, old level stored | 0.8 | Q, old level stored | 8.7 | 11 | 8 | 2.55 ps/ps | 0.7 |
| 0.0186 | 0.23 | -26.2 | Q, old level stored | -18.5 | Q, old level stored | 7.7 | 9 | 7 | 2.97 ps/ps | 0.6 |
| 0.0186 | 0.33 | -46.8 | Q, old level stored | -39.9 | Q, old level stored | 6.9 | 8 | 7 | 3.28 ps/ps | 0.5 |
| 0.0186 | 0.51636 | -75.5 | Q, old level stored | -69.1 | Q, old level stored | 6.4 | 6 | 7 | 3.4 ps/ps | 0.5 |
| 0.0186 | 0.8 | -108.1 | Q, old level stored | -101.2 | Q, old level stored | 6.9 | 6 | 7 | 3.07 ps/ps | 0.6 |
| 0.0186 | 1.263 | -148.3 | Q, old level stored | -140.0 | Q, old level stored | 8.3 | 6 | 6 | 2.53 ps/ps | 0.7 |
| 0.0186 | 1.85 | -188.0 | Q, old level stored | -177.0 | Q, old level stored | 11.0 | 6 | 8 | 1.78 ps/ps | 1.0 |
| 0.0186 | 2.5074 | -224.2 | Q, old level stored | -210.1 | Q, old level stored | 14.1 | 6 | 7 | 1.32 ps/ps | 1.3 |
| 0.07 | 0.0186 | 66.3 | Q, old level stored | 76.8 | Q, old level stored | 10.5 | 10 | 7 | 2.03 ps/ps | 1.0 |
| 0.07 | 0.11 | 29.6 | Q, old level stored | 38.3 | Q, old level stored | 8.7 | 11 | 7 | 2.58 ps/ps | 0.8 |
| 0.07 | 0.16 | 13.2 | Q, old level stored | 21.1 | Q, old level stored | 7.9 | 5 | 6 | 2.99 ps/ps | 0.7 |
| 0.07 | 0.23 | -5.1 | Q, old level stored | 1.8 | Q, old level stored | 7.0 | 4 | 6 | 3.36 ps/ps | 0.6 |
| 0.07 | 0.33 | -25.7 | Q, old level stored | -19.4 | Q, old level stored | 6.3 | 3 | 6 | 3.85 ps/ps | 0.5 |
| 0.07 | 0.51636 | -54.4 | Q, old level stored | -48.7 | Q, old level stored | 5.7 | 4 | 7 | 3.98 ps/ps | 0.5 |
| 0.07 | 0.8 | -87.1 | Q, old level stored | -80.8 | Q, old level stored | 6.2 | 4 | 6 | 3.51 ps/ps | 0.6 |
| 0.07 | 1.263 | -127.0 | Q, old level stored | -119.5 | Q, old level stored | 7.4 | 4 | 7 | 2.86 ps/ps | 0.7 |
| 0.07 | 1.85 | -166.6 | Q, old level stored | -157.0 | Q, old level stored | 9.6 | 4 | 7 | 2.14 ps/ps | 0.9 |
| 0.07 | 2.5074 | -202.8 | Q, old level stored | -190.6 | Q, old level stored | 12.2 | 3 | 7 | 1.56 ps/ps | 1.3 |
| 0.11 | 0.0186 | 80.0 | Q, old level stored | 89.9 | Q, old level stored | 9.9 | 10 | 7 | 2.22 ps/ps | 0.9 |
| 0.11 | 0.11 | 43.1 | Q, old level stored | 51.4 | Q, old level stored | 8.3 | 5 | 6 | 2.94 ps/ps | 0.7 |
| 0.11 | 0.16 | 26.7 | Q, old level stored | 34.1 | Q, old level stored | 7.4 | 4 | 7 | 2.69 ps/ps | 0.8 |
| 0.11 | 0.23 | 8.4 | Q, old level stored | 15.0 | Q, old level stored | 6.6 | 3 | 6 | 3.67 ps/ps | 0.6 |
| 0.11 | 0.33 | -12.2 | Q, old level stored | -6.4 | Q, old level stored | 5.9 | 3 | 7 | 4.17 ps/ps | 0.5 |
| 0.11 | 0.51636 | -41.1 | Q, old level stored | -35.7 | Q, old level stored | 5.5 | 5 | 6 | 4.36 ps/ps | 0.5 |
| 0.11 | 0.8 | -74.0 | Q, old level stored | -68.1 | Q, old level stored | 5.9 | 4 | 7 | 3.95 ps/ps | 0.5 |
| 0.11 | 1.263 | -113.9 | Q, old level stored | -107.1 | Q, old level stored | 6.8 | 3 | 7 | 3.28 ps/ps | 0.6 |
| 0.11 | 1.85 | -153.9 | Q, old level stored | -144.9 | Q, old level stored | 9.0 | 4 | 6 | 2.45 ps/ps | 0.9 |
| 0.11 | 2.5074 | -190.1 | Q, old level stored | -178.8 | Q, old level stored | 11.3 | 4 | 7 | 1.82 ps/ps | 1.2 |
| 0.16 | 0.0186 | 93.9 | Q, old level stored | 103.1 | Q, old level stored | 9.3 | 7 | 7 | 2.51 ps/ps | 0.9 |
| 0.16 | 0.11 | 56.8 | Q, old level stored | 64.5 | Q, old level stored | 7.7 | 4 | 6 | 3.62 ps/ps | 0.6 |
| 0.16 | 0.16 | 40.2 | Q, old level stored | 47.3 | Q, old level stored | 7.1 | 4 | 6 | 3.66 ps/ps | 0.6 |
| 0.16 | 0.23 | 21.7 | Q, old level stored | 28.0 | Q, old level stored | 6.4 | 5 | 6 | 4.13 ps/ps | 0.5 |
| 0.16 | 0.33 | 1.1 | Q, old level stored | 6.6 | Q, old level stored | 5.5 | 3 | 7 | 4.66 ps/ps | 0.5 |
| 0.16 | 0.51636 | -28.0 | Q, old level stored | -22.9 | Q, old level stored | 5.1 | 5 | 6 | 4.71 ps/ps | 0.5 |
| 0.16 | 0.8 | -60.9 | Q, old level stored | -55.5 | Q, old level stored | 5.3 | 3 | 7 | 4.4 ps/ps | 0.5 |
| 0.16 | 1.263 | -101.2 | Q, old level stored | -95.0 | Q, old level stored | 6.3 | 5 | 6 | 3.68 ps/ps | 0.6 |
| 0.16 | 1.85 | -141.3 | Q, old level stored | -133.1 | Q, old level stored | 8.2 | 4 | 7 | 2.86 ps/ps | 0.8 |
| 0.16 | 2.5074 | -177.5 | Q, old level stored | -167.3 | Q, old level stored | 10.3 | 4 | 7 | 2.1 ps/ps | 1.1 |
| 0.23 | 0.0186 | 109.1 | Q, old level stored | 117.9 | Q, old level stored | 8.8 | 6 | 7 | 2.76 ps/ps | 0.9 |
| 0.23 | 0.11 | 71.8 | Q, old level stored | 79.1 | Q, old level stored | 7.3 | 4 | 6 | 3.61 ps/ps | 0.7 |
| 0.23 | 0.16 | 55.1 | Q, old level stored | 61.9 | Q, old level stored | 6.8 | 4 | 6 | 3.82 ps/ps | 0.6 |
| 0.23 | 0.23 | 36.6 | Q, old level stored | 42.6 | Q, old level stored | 6.1 | 4 | 7 | 4.19 ps/ps | 0.6 |
| 0.23 | 0.33 | 15.8 | Q, old level stored | 21.2 | Q, old level stored | 5.4 | 5 | 6 | 5.03 ps/ps | 0.5 |
| 0.23 | 0.51636 | -13.5 | Q, old level stored | -8.6 | Q, old level stored | 4.9 | 4 | 7 | 5.16 ps/ps | 0.5 |
| 0.23 | 0.8 | -46.6 | Q, old level stored | -41.6 | Q, old level stored | 5.1 | 6 | 7 | 4.82 ps/ps | 0.5 |
| 0.23 | 1.263 | -87.2 | Q, old level stored | -81.3 | Q, old level stored | 6.0 | 4 | 6 | 4.08 ps/ps | 0.6 |
| 0.23 | 1.85 | -127.3 | Q, old level stored | -119.6 | Q, old level stored | 7.6 | 4 | 7 | 3.28 ps/ps | 0.7 |
| 0.23 | 2.5074 | -163.9 | Q, old level stored | -154.5 | Q, old level stored | 9.4 | 4 | 7 | 2.52 ps/ps | 1.0 |
| 0.42 | 0.0186 | 140.0 | Q, old level stored | 147.8 | Q, old level stored | 7.7 | 5 | 6 | 3.42 ps/ps | 0.8 |
| 0.42 | 0.11 | 102.0 | Q, old level stored | 108.8 | Q, old level stored | 6.8 | 6 | 6 | 4.11 ps/ps | 0.7 |
| 0.42 | 0.16 | 85.2 | Q, old level stored | 91.4 | Q, old level stored | 6.1 | 3 | 7 | 4.62 ps/ps | 0.6 |
| 0.42 | 0.23 | 66.2 | Q, old level stored | 71.9 | Q, old level stored | 5.7 | 6 | 6 | 5.24 ps/ps | 0.5 |
| 0.42 | 0.33 | 45.1 | Q, old level stored | 50.0 | Q, old level stored | 4.9 | 6 | 7 | 5.81 ps/ps | 0.5 |
| 0.42 | 0.51636 | 15.2 | Q, old level stored | 19.8 | Q, old level stored | 4.6 | 6 | 6 | 6.2 ps/ps | 0.4 |
| 0.42 | 0.8 | -18.4 | Q, old level stored | -13.8 | Q, old level stored | 4.6 | 6 | 7 | 5.76 ps/ps | 0.5 |
| 0.42 | 1.263 | -59.5 | Q, old level stored | -54.2 | Q, old level stored | 5.3 | 6 | 7 | 4.92 ps/ps | 0.6 |
| 0.42 | 1.85 | -99.8 | Q, old level stored | -93.4 | Q, old level stored | 6.4 | 4 | 7 | 4.18 ps/ps | 0.7 |
| 0.42 | 2.5074 | -136.4 | Q, old level stored | -128.8 | Q, old level stored | 7.6 | 3 | 7 | 3.34 ps/ps | 0.8 |
| 0.51636 | 0.0186 | 152.4 | Q, old level stored | 159.8 | Q, old level stored | 7.4 | 5 | 7 | 3.54 ps/ps | 0.8 |
| 0.51636 | 0.11 | 114.1 | Q, old level stored | 120.5 | Q, old level stored | 6.4 | 4 | 6 | 4.35 ps/ps | 0.7 |
| 0.51636 | 0.16 | 97.3 | Q, old level stored | 102.9 | Q, old level stored | 5.6 | 3 | 7 | 4.85 ps/ps | 0.6 |
| 0.51636 | 0.23 | 78.3 | Q, old level stored | 83.4 | Q, old level stored | 5.1 | 3 | 6 | 5.36 ps/ps | 0.5 |
| 0.51636 | 0.33 | 56.7 | Q, old level stored | 61.6 | Q, old level stored | 4.9 | 6 | 7 | 6.09 ps/ps | 0.5 |
| 0.51636 | 0.51636 | 26.7 | Q, old level stored | 31.1 | Q, old level stored | 4.4 | 4 | 7 | 6.5 ps/ps | 0.4 |
| 0.51636 | 0.8 | -7.2 | Q, old level stored | -2.9 | Q, old level stored | 4.3 | 6 | 7 | 6.16 ps/ps | 0.5 |
| 0.51636 | 1.263 | -48.5 | Q, old level stored | -43.6 | Q, old level stored | 4.9 | 4 | 7 | 5.13 ps/ps | 0.6 |
| 0.51636 | 1.85 | -89.0 | Q, old level stored | -83.2 | Q, old level stored | 5.9 | 4 | 7 | 4.64 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -125.7 | Q, old level stored | -118.9 | Q, old level stored | 6.8 | 3 | 7 | 3.76 ps/ps | 0.8 |
| 0.8 | 0.0186 | 181.4 | Q, old level stored | 188.5 | Q, old level stored | 7.1 | 7 | 7 | 4.13 ps/ps | 0.8 |
| 0.8 | 0.11 | 142.3 | Q, old level stored | 148.4 | Q, old level stored | 6.1 | 6 | 6 | 5.06 ps/ps | 0.6 |
| 0.8 | 0.16 | 125.6 | Q, old level stored | 130.9 | Q, old level stored | 5.3 | 3 | 6 | 5.54 ps/ps | 0.6 |
| 0.8 | 0.23 | 106.0 | Q, old level stored | 111.2 | Q, old level stored | 5.2 | 6 | 6 | 6.12 ps/ps | 0.5 |
| 0.8 | 0.33 | 84.5 | Q, old level stored | 89.0 | Q, old level stored | 4.5 | 3 | 7 | 6.8 ps/ps | 0.5 |
| 0.8 | 0.51636 | 53.6 | Q, old level stored | 57.8 | Q, old level stored | 4.1 | 6 | 6 | 7.19 ps/ps | 0.4 |
| 0.8 | 0.8 | 19.1 | Q, old level stored | 23.1 | Q, old level stored | 4.0 | 6 | 7 | 6.87 ps/ps | 0.5 |
| 0.8 | 1.263 | -23.0 | Q, old level stored | -18.7 | Q, old level stored | 4.3 | 6 | 7 | 6.21 ps/ps | 0.5 |
| 0.8 | 1.85 | -64.1 | Q, old level stored | -58.9 | Q, old level stored | 5.1 | 6 | 7 | 5.38 ps/ps | 0.6 |
| 0.8 | 2.5074 | -101.2 | Q, old level stored | -95.4 | Q, old level stored | 5.9 | 5 | 7 | 4.63 ps/ps | 0.7 |
| 1.263 | 0.0186 | 216.8 | Q, old level stored | 223.6 | Q, old level stored | 6.7 | 7 | 7 | 4.56 ps/ps | 0.8 |
| 1.263 | 0.11 | 176.9 | Q, old level stored | 182.6 | Q, old level stored | 5.7 | 6 | 6 | 5.4 ps/ps | 0.7 |
| 1.263 | 0.16 | 159.3 | Q, old level stored | 164.7 | Q, old level stored | 5.4 | 6 | 6 | 6.01 ps/ps | 0.6 |
| 1.263 | 0.23 | 139.8 | Q, old level stored | 144.7 | Q, old level stored | 4.9 | 4 | 7 | 6.77 ps/ps | 0.5 |
| 1.263 | 0.33 | 117.3 | Q, old level stored | 121.8 | Q, old level stored | 4.5 | 6 | 6 | 7.99 ps/ps | 0.4 |
| 1.263 | 0.51636 | 85.9 | Q, old level stored | 89.9 | Q, old level stored | 4.0 | 6 | 7 | 8.45 ps/ps | 0.4 |
| 1.263 | 0.8 | 50.5 | Q, old level stored | 54.2 | Q, old level stored | 3.6 | 6 | 7 | 8.11 ps/ps | 0.4 |
| 1.263 | 1.263 | 7.3 | Q, old level stored | 11.2 | Q, old level stored | 3.9 | 8 | 7 | 7.37 ps/ps | 0.5 |
| 1.263 | 1.85 | -34.6 | Q, old level stored | -30.2 | Q, old level stored | 4.4 | 7 | 7 | 6.49 ps/ps | 0.6 |
| 1.263 | 2.5074 | -72.8 | Q, old level stored | -67.6 | Q, old level stored | 5.2 | 6 | 6 | 6.02 ps/ps | 0.6 |
| 1.85 | 0.0186 | 249.9 | Q, old level stored | 256.2 | Q, old level stored | 6.3 | 7 | 7 | 5.27 ps/ps | 0.7 |
| 1.85 | 0.11 | 210.0 | Q, old level stored | 214.9 | Q, old level stored | 4.9 | 3 | 7 | 5.96 ps/ps | 0.7 |
| 1.85 | 0.16 | 191.4 | Q, old level stored | 196.4 | Q, old level stored | 5.0 | 6 | 6 | 6.42 ps/ps | 0.6 |
| 1.85 | 0.23 | 171.0 | Q, old level stored | 175.8 | Q, old level stored | 4.8 | 6 | 6 | 7.28 ps/ps | 0.5 |
| 1.85 | 0.33 | 148.6 | Q, old level stored | 152.7 | Q, old level stored | 4.1 | 3 | 7 | 8.26 ps/ps | 0.5 |
| 1.85 | 0.51636 | 116.2 | Q, old level stored | 119.9 | Q, old level stored | 3.6 | 6 | 6 | 9.06 ps/ps | 0.4 |
| 1.85 | 0.8 | 79.7 | Q, old level stored | 83.2 | Q, old level stored | 3.5 | 8 | 6 | 9.46 ps/ps | 0.4 |
| 1.85 | 1.263 | 35.6 | Q, old level stored | 39.1 | Q, old level stored | 3.5 | 7 | 7 | 8.74 ps/ps | 0.5 |
| 1.85 | 1.85 | -7.4 | Q, old level stored | -3.5 | Q, old level stored | 3.9 | 7 | 7 | 7.65 ps/ps | 0.5 |
| 1.85 | 2.5074 | -46.3 | Q, old level stored | -41.9 | Q, old level stored | 4.4 | 6 | 7 | 6.92 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 278.7 | Q, old level stored | 284.5 | Q, old level stored | 5.8 | 5 | 7 | 5.49 ps/ps | 0.8 |
| 2.5074 | 0.11 | 237.0 | Q, old level stored | 242.8 | Q, old level stored | 5.8 | 6 | 7 | 6.13 ps/ps | 0.7 |
| 2.5074 | 0.16 | 218.5 | Q, old level stored | 223.9 | Q, old level stored | 5.5 | 4 | 7 | 7 ps/ps | 0.6 |
| 2.5074 | 0.23 | 198.0 | Q, old level stored | 202.8 | Q, old level stored | 4.8 | 4 | 7 | 7.79 ps/ps | 0.5 |
| 2.5074 | 0.33 | 174.7 | Q, old level stored | 178.8 | Q, old level stored | 4.1 | 6 | 6 | 8.84 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 142.0 | Q, old level stored | 145.4 | Q, old level stored | 3.3 | 4 | 7 | 10.4 ps/ps | 0.4 |
| 2.5074 | 0.8 | 104.7 | Q, old level stored | 107.9 | Q, old level stored | 3.2 | 6 | 6 | 10.8 ps/ps | 0.4 |
| 2.5074 | 1.263 | 59.6 | Q, old level stored | 62.7 | Q, old level stored | 3.1 | 6 | 7 | 10.1 ps/ps | 0.4 |
| 2.5074 | 1.85 | 15.8 | Q, old level stored | 19.2 | Q, old level stored | 3.4 | 7 | 7 | 8.91 ps/ps | 0.5 |
| 2.5074 | 2.5074 | -23.8 | Q, old level stored | -20.0 | Q, old level stored | 3.8 | 7 | 7 | 7.94 ps/ps | 0.5 |

0 of 110 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 63 of 63 entries.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -87.8 | Q, new level stored | -86.8 | Q, new level stored | 1.0 | 25 | 12 | 116 mV/ps | 0.0 |
| 0.0186 | 0.07 | -75.7 | Q, new level stored | -74.9 | Q, new level stored | 0.8 | 19 | 7 | 158 mV/ps | 0.0 |
| 0.0186 | 0.33 | -60.8 | Q, new level stored | -59.7 | Q, new level stored | 1.1 | 15 | 8 | 130 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -53.9 | Q, new level stored | -52.7 | Q, new level stored | 1.3 | 14 | 12 | 92.4 mV/ps | 0.0 |
| 0.0186 | 0.8 | -44.9 | Q, new level stored | -43.4 | Q, new level stored | 1.6 | 15 | 9 | 75.8 mV/ps | 0.0 |
| 0.0186 | 1.263 | -32.5 | Q, new level stored | -30.8 | Q, new level stored | 1.7 | 11 | 8 | 68.9 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -8.1 | Q, new level stored | -6.7 | Q, new level stored | 1.4 | 10 | 8 | 80.2 mV/ps | 0.0 |
| 0.07 | 0.0186 | -109.4 | Q, new level stored | -108.5 | Q, new level stored | 1.0 | 19 | 7 | 149 mV/ps | 0.0 |
| 0.07 | 0.07 | -97.4 | Q, new level stored | -96.5 | Q, new level stored | 0.8 | 15 | 9 | 178 mV/ps | 0.0 |
| 0.07 | 0.33 | -82.4 | Q, new level stored | -81.1 | Q, new level stored | 1.3 | 7 | 8 | 94.5 mV/ps | 0.0 |
| 0.07 | 0.51636 | -75.8 | Q, new level stored | -74.2 | Q, new level stored | 1.6 | 8 | 7 | 78.2 mV/ps | 0.0 |
| 0.07 | 0.8 | -66.6 | Q, new level stored | -64.9 | Q, new level stored | 1.7 | 7 | 8 | 67.9 mV/ps | 0.0 |
| 0.07 | 1.263 | -54.2 | Q, new level stored | -52.4 | Q, new level stored | 1.8 | 6 | 8 | 68.8 mV/ps | 0.0 |
| 0.07 | 2.5074 | -29.4 | Q, new level stored | -28.0 | Q, new level stored | 1.4 | 9 | 8 | 75.5 mV/ps | 0.0 |
| 0.16 | 0.0186 | -137.3 | Q, new level stored | -136.3 | Q, new level stored | 1.0 | 12 | 7 | 183 mV/ps | 0.0 |
| 0.16 | 0.07 | -124.9 | Q, new level stored | -124.0 | Q, new level stored | 0.9 | 8 | 9 | 152 mV/ps | 0.0 |
| 0.16 | 0.33 | -109.4 | Q, new level stored | -108.2 | Q, new level stored | 1.2 | 9 | 7 | 146 mV/ps | 0.0 |
| 0.16 | 0.51636 | -102.7 | Q, new level stored | -101.2 | Q, new level stored | 1.5 | 7 | 8 | 78.4 mV/ps | 0.0 |
| 0.16 | 0.8 | -94.0 | Q, new level stored | -92.5 | Q, new level stored | 1.5 | 8 | 8 | 83.4 mV/ps | 0.0 |
| 0.16 | 1.263 | -81.7 | Q, new level stored | -80.0 | Q, new level stored | 1.7 | 7 | 8 | 70.2 mV/ps | 0.0 |
| 0.16 | 2.5074 | -56.9 | Q, new level stored | -55.4 | Q, new level stored | 1.4 | 7 | 9 | 76.1 mV/ps | 0.0 |
| 0.33 | 0.0186 | -171.9 | Q, new level stored | -170.9 | Q, new level stored | 1.0 | 9 | 7 | 107 mV/ps | 0.0 |
| 0.33 | 0.07 | -159.3 | Q, new level stored | -158.8 | Q, new level stored | 0.5 | 6 | 7 | 232 mV/ps | 0.0 |
| 0.33 | 0.33 | -142.3 | Q, new level stored | -141.3 | Q, new level stored | 1.0 | 9 | 8 | 113 mV/ps | 0.0 |
| 0.33 | 0.51636 | -135.9 | Q, new level stored | -134.3 | Q, new level stored | 1.6 | 7 | 8 | 68 mV/ps | 0.0 |
| 0.33 | 0.8 | -127.4 | Q, new level stored | -126.0 | Q, new level stored | 1.5 | 6 | 9 | 66.6 mV/ps | 0.0 |
| 0.33 | 1.263 | -115.9 | Q, new level stored | -113.8 | Q, new level stored | 2.1 | 8 | 8 | 64 mV/ps | 0.0 |
| 0.33 | 2.5074 | -91.1 | Q, new level stored | -89.6 | Q, new level stored | 1.5 | 6 | 8 | 72.5 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -200.2 | Q, new level stored | -199.2 | Q, new level stored | 1.0 | 9 | 5 | 241 mV/ps | 0.0 |
| 0.51636 | 0.07 | -187.6 | Q, new level stored | -186.6 | Q, new level stored | 1.0 | 6 | 6 | 161 mV/ps | 0.0 |
| 0.51636 | 0.33 | -169.0 | Q, new level stored | -167.9 | Q, new level stored | 1.1 | 8 | 7 | 129 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -162.1 | Q, new level stored | -161.2 | Q, new level stored | 1.0 | 7 | 8 | 164 mV/ps | 0.0 |
| 0.51636 | 0.8 | -154.0 | Q, new level stored | -152.5 | Q, new level stored | 1.5 | 6 | 8 | 71.5 mV/ps | 0.0 |
| 0.51636 | 1.263 | -142.5 | Q, new level stored | -140.4 | Q, new level stored | 2.1 | 8 | 8 | 55.8 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -118.0 | Q, new level stored | -116.8 | Q, new level stored | 1.2 | 6 | 8 | 96.2 mV/ps | 0.0 |
| 0.8 | 0.0186 | -234.2 | Q, new level stored | -232.6 | Q, new level stored | 1.6 | 8 | 7 | 78.5 mV/ps | 0.0 |
| 0.8 | 0.07 | -220.5 | Q, new level stored | -219.4 | Q, new level stored | 1.0 | 6 | 6 | 80.7 mV/ps | 0.0 |
| 0.8 | 0.33 | -200.3 | Q, new level stored | -199.5 | Q, new level stored | 0.8 | 8 | 7 | 156 mV/ps | 0.0 |
| 0.8 | 0.51636 | -193.4 | Q, new level stored | -191.9 | Q, new level stored | 1.5 | 6 | 6 | 61.9 mV/ps | 0.0 |
| 0.8 | 0.8 | -184.9 | Q, new level stored | -183.7 | Q, new level stored | 1.2 | 6 | 7 | 79.7 mV/ps | 0.0 |
| 0.8 | 1.263 | -174.1 | Q, new level stored | -172.3 | Q, new level stored | 1.8 | 6 | 9 | 69.5 mV/ps | 0.0 |
| 0.8 | 2.5074 | -149.9 | Q, new level stored | -148.5 | Q, new level stored | 1.4 | 7 | 6 | 90.1 mV/ps | 0.0 |
| 1.263 | 0.0186 | -277.3 | Q, new level stored | -276.5 | Q, new level stored | 0.8 | 6 | 5 | 169 mV/ps | 0.0 |
| 1.263 | 0.07 | -263.6 | Q, new level stored | -262.6 | Q, new level stored | 0.9 | 7 | 7 | 96.9 mV/ps | 0.0 |
| 1.263 | 0.33 | -240.3 | Q, new level stored | -239.4 | Q, new level stored | 0.9 | 8 | 6 | 69.7 mV/ps | 0.0 |
| 1.263 | 0.51636 | -233.4 | Q, new level stored | -232.3 | Q, new level stored | 1.1 | 7 | 7 | 166 mV/ps | 0.0 |
| 1.263 | 0.8 | -224.9 | Q, new level stored | -223.5 | Q, new level stored | 1.3 | 6 | 7 | 93.9 mV/ps | 0.0 |
| 1.263 | 1.263 | -213.5 | Q, new level stored | -211.6 | Q, new level stored | 2.0 | 7 | 9 | 63.9 mV/ps | 0.0 |
| 1.263 | 2.5074 | -189.9 | Q, new level stored | -188.3 | Q, new level stored | 1.6 | 7 | 6 | 76.1 mV/ps | 0.0 |
| 1.85 | 0.0186 | -321.2 | Q, new level stored | -319.6 | Q, new level stored | 1.6 | 7 | 7 | 74 mV/ps | 0.0 |
| 1.85 | 0.07 | -306.7 | Q, new level stored | -305.7 | Q, new level stored | 1.1 | 6 | 4 | 132 mV/ps | 0.0 |
| 1.85 | 0.33 | -281.3 | Q, new level stored | -280.4 | Q, new level stored | 0.9 | 8 | 7 | 79.3 mV/ps | 0.0 |
| 1.85 | 0.51636 | -273.0 | Q, new level stored | -272.3 | Q, new level stored | 0.8 | 6 | 5 | 87.8 mV/ps | 0.0 |
| 1.85 | 0.8 | -264.5 | Q, new level stored | -262.8 | Q, new level stored | 1.7 | 6 | 7 | 71.2 mV/ps | 0.0 |
| 1.85 | 1.263 | -253.2 | Q, new level stored | -251.4 | Q, new level stored | 1.8 | 6 | 6 | 80.1 mV/ps | 0.0 |
| 1.85 | 2.5074 | -229.5 | Q, new level stored | -228.1 | Q, new level stored | 1.4 | 7 | 6 | 82 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -361.1 | Q, new level stored | -359.5 | Q, new level stored | 1.6 | 7 | 4 | 76 mV/ps | 0.0 |
| 2.5074 | 0.07 | -346.5 | Q, new level stored | -345.4 | Q, new level stored | 1.1 | 6 | 4 | 119 mV/ps | 0.0 |
| 2.5074 | 0.33 | -320.2 | Q, new level stored | -318.4 | Q, new level stored | 1.8 | 7 | 5 | 78.1 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -311.1 | Q, new level stored | -308.7 | Q, new level stored | 2.4 | 7 | 7 | 49.2 mV/ps | 0.0 |
| 2.5074 | 0.8 | -301.1 | Q, new level stored | -299.2 | Q, new level stored | 1.8 | 7 | 7 | 76.7 mV/ps | 0.0 |
| 2.5074 | 1.263 | -289.0 | Q, new level stored | -287.8 | Q, new level stored | 1.2 | 6 | 8 | 70.1 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -266.0 | Q, new level stored | -264.5 | Q, new level stored | 1.5 | 7 | 7 | 90.3 mV/ps | 0.0 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 94 of 100 entries.

| D slew (ns) | GATE slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -39.8 | Q, new level stored | -39.8 | Q, new level stored | 0.0 | 27 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.11 | -4.3 | Q, new level stored | -4.1 | Q, new level stored | 0.2 | 21 | 8 | 292 mV/ps | 0.0 |
| 0.0186 | 0.16 | 11.6 | Q, new level stored | 11.8 | Q, new level stored | 0.2 | 16 | 1 | 532 mV/ps | 0.0 |
| 0.0186 | 0.23 | 29.4 | Q, new level stored | 29.4 | Q, new level stored | 0.0 | 14 | 10 | no edge at the failing end | 0.0 |
| 0.0186 | 0.33 | 49.3 | Q, new level stored | 49.4 | Q, new level stored | 0.2 | 13 | 11 | 349 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 77.7 | Q, new level stored | 77.7 | Q, new level stored | 0.0 | 12 | 4 | no edge at the failing end | 0.0 |
| 0.0186 | 0.8 | 109.7 | Q, new level stored | 109.7 | Q, new level stored | 0.0 | 10 | 2 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 149.4 | Q, new level stored | 149.4 | Q, new level stored | 0.0 | 9 | 2 | no edge at the failing end | 0.0 |
| 0.0186 | 1.85 | 188.4 | Q, new level stored | 189.0 | Q, new level stored | 0.6 | 9 | 9 | 161 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 225.0 | Q, old level stored | 225.0 | Q, old level stored | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.11 | 0.0186 | -74.8 | Q, new level stored | -74.5 | Q, new level stored | 0.3 | 19 | 10 | 203 mV/ps | 0.0 |
| 0.11 | 0.11 | -38.7 | Q, new level stored | -38.7 | Q, new level stored | 0.0 | 15 | 3 | no edge at the failing end | 0.0 |
| 0.11 | 0.16 | -22.9 | Q, new level stored | -22.9 | Q, new level stored | 0.0 | 10 | 2 | no edge at the failing end | 0.0 |
| 0.11 | 0.23 | -5.1 | Q, new level stored | -5.1 | Q, new level stored | 0.0 | 9 | 2 | no edge at the failing end | 0.0 |
| 0.11 | 0.33 | 14.9 | Q, new level stored | 14.9 | Q, new level stored | 0.0 | 9 | 2 | no edge at the failing end | 0.0 |
| 0.11 | 0.51636 | 43.2 | Q, new level stored | 43.2 | Q, new level stored | 0.0 | 8 | 5 | no edge at the failing end | 0.0 |
| 0.11 | 0.8 | 75.4 | Q, new level stored | 75.7 | Q, new level stored | 0.3 | 7 | 8 | 231 mV/ps | 0.0 |
| 0.11 | 1.263 | 115.3 | Q, new level stored | 115.3 | Q, new level stored | 0.0 | 7 | 9 | no edge at the failing end | 0.0 |
| 0.11 | 1.85 | 154.9 | Q, new level stored | 154.9 | Q, new level stored | 0.0 | 6 | 2 | no edge at the failing end | 0.0 |
| 0.11 | 2.5074 | 191.0 | Q, old level stored | 191.0 | Q, old level stored | 0.0 | 4 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -88.4 | Q, new level stored | -88.4 | Q, new level stored | 0.0 | 13 | 2 | no edge at the failing end | 0.0 |
| 0.16 | 0.11 | -52.2 | Q, new level stored | -52.0 | Q, new level stored | 0.2 | 11 | 11 | 316 mV/ps | 0.0 |
| 0.16 | 0.16 | -36.2 | Q, new level stored | -36.2 | Q, new level stored | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.23 | -18.4 | Q, new level stored | -18.3 | Q, new level stored | 0.2 | 9 | 9 | 376 mV/ps | 0.0 |
| 0.16 | 0.33 | 1.7 | Q, new level stored | 1.7 | Q, new level stored | 0.0 | 9 | 10 | no edge at the failing end | 0.0 |
| 0.16 | 0.51636 | 30.2 | Q, new level stored | 30.2 | Q, new level stored | 0.0 | 9 | 3 | no edge at the failing end | 0.0 |
| 0.16 | 0.8 | 62.5 | Q, new level stored | 62.6 | Q, new level stored | 0.1 | 8 | 10 | 381 mV/ps | 0.0 |
| 0.16 | 1.263 | 102.6 | Q, new level stored | 102.6 | Q, new level stored | 0.0 | 7 | 3 | no edge at the failing end | 0.0 |
| 0.16 | 1.85 | 142.3 | Q, new level stored | 142.3 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.16 | 2.5074 | 178.4 | Q, old level stored | 179.3 | Q, old level stored | 0.9 | 3 | 4 | 109 mV/ps | 0.0 |
| 0.23 | 0.0186 | -103.6 | Q, new level stored | -103.6 | Q, new level stored | 0.0 | 9 | 2 | no edge at the failing end | 0.0 |
| 0.23 | 0.11 | -67.2 | Q, new level stored | -67.2 | Q, new level stored | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.16 | -51.2 | Q, new level stored | -51.0 | Q, new level stored | 0.2 | 10 | 9 | 306 mV/ps | 0.0 |
| 0.23 | 0.23 | -33.1 | Q, new level stored | -33.1 | Q, new level stored | 0.0 | 9 | 10 | no edge at the failing end | 0.0 |
| 0.23 | 0.33 | -12.9 | Q, new level stored | -12.9 | Q, new level stored | 0.0 | 8 | 4 | no edge at the failing end | 0.0 |
| 0.23 | 0.51636 | 15.8 | Q, new level stored | 15.8 | Q, new level stored | 0.0 | 9 | 4 | no edge at the failing end | 0.0 |
| 0.23 | 0.8 | 48.2 | Q, new level stored | 48.4 | Q, new level stored | 0.2 | 9 | 12 | 400 mV/ps | 0.0 |
| 0.23 | 1.263 | 88.3 | Q, new level stored | 88.5 | Q, new level stored | 0.2 | 7 | 3 | 286 mV/ps | 0.0 |
| 0.23 | 1.85 | 128.0 | Q, new level stored | 128.0 | Q, new level stored | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 2.5074 | 164.7 | Q, old level stored | 164.7 | Q, old level stored | 0.0 | 3 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.0186 | -121.3 | Q, new level stored | -121.0 | Q, new level stored | 0.3 | 9 | 8 | 233 mV/ps | 0.0 |
| 0.33 | 0.11 | -84.3 | Q, new level stored | -84.3 | Q, new level stored | 0.0 | 8 | 8 | no edge at the failing end | 0.0 |
| 0.33 | 0.16 | -68.0 | Q, new level stored | -68.0 | Q, new level stored | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.23 | -50.1 | Q, new level stored | -50.1 | Q, new level stored | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.33 | -29.6 | Q, new level stored | -29.6 | Q, new level stored | 0.0 | 9 | 4 | no edge at the failing end | 0.0 |
| 0.33 | 0.51636 | -0.8 | Q, new level stored | -0.7 | Q, new level stored | 0.1 | 9 | 4 | 420 mV/ps | 0.0 |
| 0.33 | 0.8 | 32.1 | Q, new level stored | 32.1 | Q, new level stored | 0.0 | 9 | 3 | no edge at the failing end | 0.0 |
| 0.33 | 1.263 | 72.6 | Q, new level stored | 72.6 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.33 | 1.85 | 112.3 | Q, new level stored | 112.3 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.33 | 2.5074 | 148.8 | Q, old level stored | 149.6 | Q, old level stored | 0.8 | 3 | 4 | 117 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -146.5 | Q, new level stored | -146.5 | Q, new level stored | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.11 | -109.1 | Q, new level stored | -108.8 | Q, new level stored | 0.3 | 10 | 8 | 232 mV/ps | 0.0 |
| 0.51636 | 0.16 | -92.8 | Q, new level stored | -92.5 | Q, new level stored | 0.3 | 8 | 1 | 246 mV/ps | 0.0 |
| 0.51636 | 0.23 | -74.3 | Q, new level stored | -74.3 | Q, new level stored | 0.0 | 8 | 9 | no edge at the failing end | 0.0 |
| 0.51636 | 0.33 | -53.6 | Q, new level stored | -53.6 | Q, new level stored | 0.0 | 9 | 4 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -24.3 | Q, new level stored | -24.3 | Q, new level stored | 0.1 | 11 | 5 | 1.17e+03 mV/ps | 0.0 |
| 0.51636 | 0.8 | 9.0 | Q, new level stored | 9.2 | Q, new level stored | 0.2 | 11 | 12 | 339 mV/ps | 0.0 |
| 0.51636 | 1.263 | 49.8 | Q, new level stored | 50.0 | Q, new level stored | 0.2 | 9 | 6 | 258 mV/ps | 0.0 |
| 0.51636 | 1.85 | 90.0 | Q, new level stored | 90.0 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 126.8 | Q, new level stored | 126.9 | Q, old level stored | 0.0 | 7 | 3 | 382 mV/ps | 0.0 |
| 0.8 | 0.0186 | -175.2 | Q, new level stored | -175.2 | Q, new level stored | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.11 | -136.9 | Q, new level stored | -136.9 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -120.6 | Q, new level stored | -120.6 | Q, new level stored | 0.0 | 6 | 8 | no edge at the failing end | 0.0 |
| 0.8 | 0.23 | -102.1 | Q, new level stored | -102.1 | Q, new level stored | 0.0 | 8 | 3 | no edge at the failing end | 0.0 |
| 0.8 | 0.33 | -81.0 | Q, new level stored | -81.0 | Q, new level stored | 0.0 | 8 | 3 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -51.1 | Q, new level stored | -50.9 | Q, new level stored | 0.2 | 11 | 6 | 599 mV/ps | 0.0 |
| 0.8 | 0.8 | -17.0 | Q, new level stored | -17.0 | Q, new level stored | 0.0 | 12 | 4 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | 24.5 | Q, new level stored | 24.5 | Q, new level stored | 0.0 | 12 | 4 | no edge at the failing end | 0.0 |
| 0.8 | 1.85 | 65.1 | Q, new level stored | 65.2 | Q, new level stored | 0.1 | 8 | 5 | 278 mV/ps | 0.0 |
| 0.8 | 2.5074 | 102.1 | Q, old level stored | 102.6 | Q, old level stored | 0.4 | 5 | 3 | 158 mV/ps | 0.0 |
| 1.263 | 0.0186 | -210.4 | Q, new level stored | -210.4 | Q, new level stored | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.11 | -171.2 | Q, new level stored | -171.2 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -154.5 | Q, new level stored | -154.5 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 1.263 | 0.23 | -135.3 | Q, new level stored | -135.3 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.33 | -113.6 | Q, new level stored | -113.6 | Q, new level stored | 0.0 | 8 | 9 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -82.9 | Q, new level stored | -82.9 | Q, new level stored | 0.0 | 10 | 3 | no edge at the failing end | 0.0 |
| 1.263 | 0.8 | -48.2 | Q, new level stored | -48.0 | Q, new level stored | 0.2 | 12 | 6 | 250 mV/ps | 0.0 |
| 1.263 | 1.263 | -5.6 | Q, new level stored | -5.5 | Q, new level stored | 0.1 | 12 | 6 | 315 mV/ps | 0.0 |
| 1.263 | 1.85 | 35.8 | Q, new level stored | 35.9 | Q, new level stored | 0.1 | 12 | 6 | 217 mV/ps | 0.0 |
| 1.263 | 2.5074 | 73.4 | Q, new level stored | 73.8 | Q, old level stored | 0.4 | 8 | 5 | 134 mV/ps | 0.0 |
| 1.85 | 0.0186 | -243.3 | Q, new level stored | -242.6 | Q, new level stored | 0.6 | 10 | 7 | 178 mV/ps | 0.0 |
| 1.85 | 0.11 | -202.9 | Q, new level stored | -202.9 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -185.7 | Q, new level stored | -185.7 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 1.85 | 0.23 | -166.2 | Q, new level stored | -166.2 | Q, new level stored | 0.0 | 7 | 8 | no edge at the failing end | 0.0 |
| 1.85 | 0.33 | -144.1 | Q, new level stored | -144.1 | Q, new level stored | 0.0 | 7 | 3 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -113.0 | Q, new level stored | -112.7 | Q, new level stored | 0.3 | 12 | 10 | 380 mV/ps | 0.0 |
| 1.85 | 0.8 | -77.0 | Q, new level stored | -77.0 | Q, new level stored | 0.0 | 10 | 3 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -33.6 | Q, new level stored | -33.6 | Q, new level stored | 0.0 | 12 | 5 | 277 mV/ps | 0.0 |
| 1.85 | 1.85 | 8.8 | Q, new level stored | 8.9 | Q, new level stored | 0.1 | 12 | 5 | 270 mV/ps | 0.0 |
| 1.85 | 2.5074 | 47.1 | Q, new level stored | 47.3 | Q, new level stored | 0.2 | 12 | 14 | 243 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -270.6 | Q, new level stored | -270.6 | Q, new level stored | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.11 | -230.3 | Q, new level stored | -230.3 | Q, new level stored | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -212.5 | Q, new level stored | -212.5 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.23 | -193.0 | Q, new level stored | -193.0 | Q, new level stored | 0.0 | 6 | 8 | no edge at the failing end | 0.0 |
| 2.5074 | 0.33 | -170.0 | Q, new level stored | -170.0 | Q, new level stored | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -138.0 | Q, new level stored | -138.0 | Q, new level stored | 0.0 | 7 | 8 | no edge at the failing end | 0.0 |
| 2.5074 | 0.8 | -101.9 | Q, new level stored | -101.6 | Q, new level stored | 0.3 | 12 | 11 | 262 mV/ps | 0.0 |
| 2.5074 | 1.263 | -57.4 | Q, new level stored | -57.1 | Q, new level stored | 0.4 | 12 | 8 | 148 mV/ps | 0.0 |
| 2.5074 | 1.85 | -14.2 | Q, new level stored | -13.9 | Q, new level stored | 0.3 | 10 | 7 | 185 mV/ps | 0.0 |
| 2.5074 | 2.5074 | 25.0 | Q, new level stored | 25.2 | Q, new level stored | 0.2 | 12 | 6 | 180 mV/ps | 0.0 |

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
| hold rise D | 63 | 0 | 0 | 0.0 at (8, 3) |
| hold fall D | 100 | 0 | 0 | 0.0 at (2, 9) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 56 | 7.6 | 9.6 |
| removal rise RESET_B | 64 | 6.9 | 7.3 |
| setup rise D | 35 | 6.2 | 9.1 |
| setup fall D | 110 | 5.4 | 6.7 |
| hold rise D | 63 | 8.4 | 7.3 |
| hold fall D | 100 | 9.3 | 4.5 |
| pulse high GATE | 22 | 2.4 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 17.2 |
| removal | 14.2 |
| setup | 12.9 |
| hold | 14.5 |
| all | 14.3 |
| min pulse width | 4.3 |
| CPU seconds per run | 0.36 |

The run made 6262 ngspice runs in 5578 processes (5 more came from the cache, and 0 cache entries could not be read and were rerun) in 37.9 CPU minutes on 7 workers. The results use the records of run tt-20261222T232150Z, 6262 ngspice runs in 37.9 CPU minutes.
