# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261222T232742Z: tt, 1.2 V, 25 C, tau 196.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to GATE_N

Margin criterion: every output's delay from the RESET_B edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -35.0 | Q, from operating point | -0.4 | Q, from operating point | 34.6 | 24 | 31 | 0.176 ps/ps | 4.9, solved 4.6 |
| 0.0186 | 0.11 | -71.0 | Q, from operating point | -43.0 | Q, from operating point | 28.0 | 18 | 15 | 0.282 ps/ps | 3.0, solved 2.6 |
| 0.0186 | 0.23 | -101.3 | Q, from operating point | -75.1 | Q, from operating point | 26.2 | 12 | 11 | 0.372 ps/ps | 2.3 |
| 0.0186 | 0.51636 | -146.9 | Q, from operating point | -121.0 | Q, from operating point | 25.8 | 9 | 9 | 0.442 ps/ps | 1.9 |
| 0.0186 | 0.8 | -177.1 | Q, from operating point | -151.5 | Q, from operating point | 25.6 | 8 | 9 | 0.471 ps/ps | 1.8 |
| 0.0186 | 1.263 | -212.5 | Q, from operating point | -186.1 | Q, from operating point | 26.4 | 8 | 9 | 0.456 ps/ps | 1.9 |
| 0.0186 | 1.85 | -244.0 | Q, from operating point | -217.1 | Q, from operating point | 26.9 | 7 | 8 | 0.468 ps/ps | 1.8 |
| 0.0186 | 2.5074 | -270.1 | Q, from capture | -242.1 | Q, from operating point | 28.0 | 8 | 10 | 0.454 ps/ps | 1.9 |
| 0.04 | 0.0186 | -28.1 | Q, from operating point | 0.4 | Q, from operating point | 28.5 | 18 | 18 | 0.208 ps/ps | 4.5, solved 3.4 |
| 0.04 | 0.11 | -63.7 | Q, from operating point | -39.1 | Q, from operating point | 24.6 | 11 | 11 | 0.383 ps/ps | 2.4 |
| 0.04 | 0.23 | -94.1 | Q, from operating point | -70.0 | Q, from operating point | 24.0 | 5 | 10 | 0.452 ps/ps | 2.1 |
| 0.04 | 0.51636 | -139.6 | Q, from operating point | -115.9 | Q, from operating point | 23.7 | 5 | 9 | 0.528 ps/ps | 1.8 |
| 0.04 | 0.8 | -169.4 | Q, from operating point | -145.8 | Q, from operating point | 23.7 | 6 | 8 | 0.531 ps/ps | 1.8 |
| 0.04 | 1.263 | -204.8 | Q, from operating point | -180.6 | Q, from operating point | 24.2 | 5 | 9 | 0.525 ps/ps | 1.8 |
| 0.04 | 1.85 | -236.3 | Q, from operating point | -211.2 | Q, from operating point | 25.1 | 6 | 9 | 0.499 ps/ps | 1.9 |
| 0.04 | 2.5074 | -262.5 | Q, from operating point | -236.7 | Q, from operating point | 25.9 | 5 | 10 | 0.529 ps/ps | 1.8 |
| 0.07 | 0.0186 | -19.6 | Q, from operating point | 3.7 | Q, from operating point | 23.3 | 12 | 9 | 0.429 ps/ps | 2.4 |
| 0.07 | 0.11 | -55.2 | Q, from operating point | -33.2 | Q, from operating point | 22.1 | 5 | 10 | 0.527 ps/ps | 2.0 |
| 0.07 | 0.23 | -85.5 | Q, from operating point | -63.5 | Q, from operating point | 22.0 | 4 | 10 | 0.57 ps/ps | 1.8 |
| 0.07 | 0.51636 | -130.7 | Q, from operating point | -108.4 | Q, from operating point | 22.3 | 6 | 10 | 0.611 ps/ps | 1.7 |
| 0.07 | 0.8 | -160.6 | Q, from operating point | -138.5 | Q, from operating point | 22.1 | 5 | 9 | 0.629 ps/ps | 1.7 |
| 0.07 | 1.263 | -196.0 | Q, from operating point | -173.0 | Q, from operating point | 23.0 | 6 | 8 | 0.599 ps/ps | 1.8 |
| 0.07 | 1.85 | -227.4 | Q, from operating point | -203.9 | Q, from operating point | 23.5 | 6 | 9 | 0.582 ps/ps | 1.8 |
| 0.07 | 2.5074 | -253.7 | Q, from operating point | -229.4 | Q, from operating point | 24.3 | 6 | 8 | 0.56 ps/ps | 1.9 |
| 0.11 | 0.0186 | -10.7 | Q, from operating point | 10.2 | Q, from operating point | 21.0 | 7 | 11 | 0.63 ps/ps | 1.9 |
| 0.11 | 0.11 | -46.3 | Q, from operating point | -25.8 | Q, from operating point | 20.6 | 4 | 10 | 0.684 ps/ps | 1.7 |
| 0.11 | 0.23 | -76.2 | Q, from operating point | -55.8 | Q, from operating point | 20.4 | 6 | 10 | 0.736 ps/ps | 1.6 |
| 0.11 | 0.51636 | -121.4 | Q, from operating point | -100.2 | Q, from operating point | 21.2 | 6 | 10 | 0.725 ps/ps | 1.6 |
| 0.11 | 0.8 | -151.6 | Q, from operating point | -129.8 | Q, from operating point | 21.8 | 6 | 10 | 0.713 ps/ps | 1.7 |
| 0.11 | 1.263 | -186.5 | Q, from operating point | -164.5 | Q, from operating point | 22.0 | 6 | 9 | 0.676 ps/ps | 1.8 |
| 0.11 | 1.85 | -218.0 | Q, from operating point | -195.8 | Q, from operating point | 22.2 | 6 | 9 | 0.666 ps/ps | 1.8 |
| 0.11 | 2.5074 | -244.2 | Q, from capture | -221.6 | Q, from operating point | 22.6 | 5 | 9 | 0.656 ps/ps | 1.8 |
| 0.16 | 0.0186 | -1.7 | Q, from operating point | 18.0 | Q, from operating point | 19.8 | 6 | 9 | 0.781 ps/ps | 1.7 |
| 0.16 | 0.11 | -37.3 | Q, from operating point | -17.9 | Q, from operating point | 19.4 | 4 | 8 | 0.812 ps/ps | 1.7 |
| 0.16 | 0.23 | -67.1 | Q, from operating point | -47.6 | Q, from operating point | 19.6 | 4 | 8 | 0.82 ps/ps | 1.6 |
| 0.16 | 0.51636 | -112.4 | Q, from operating point | -92.0 | Q, from operating point | 20.4 | 5 | 9 | 0.808 ps/ps | 1.7 |
| 0.16 | 0.8 | -142.2 | Q, from operating point | -121.5 | Q, from operating point | 20.7 | 6 | 10 | 0.8 ps/ps | 1.7 |
| 0.16 | 1.263 | -177.1 | Q, from operating point | -156.4 | Q, from operating point | 20.7 | 6 | 9 | 0.795 ps/ps | 1.7 |
| 0.16 | 1.85 | -208.6 | Q, from operating point | -188.0 | Q, from operating point | 20.6 | 6 | 9 | 0.764 ps/ps | 1.8 |
| 0.16 | 2.5074 | -234.9 | Q, from operating point | -213.8 | Q, from operating point | 21.1 | 5 | 8 | 0.771 ps/ps | 1.8 |
| 0.23 | 0.0186 | 8.8 | Q, from operating point | 26.8 | Q, from operating point | 18.0 | 4 | 9 | 0.92 ps/ps | 1.7 |
| 0.23 | 0.11 | -27.1 | Q, from operating point | -9.0 | Q, from operating point | 18.1 | 5 | 8 | 0.973 ps/ps | 1.6 |
| 0.23 | 0.23 | -56.9 | Q, from operating point | -38.8 | Q, from operating point | 18.1 | 4 | 9 | 0.953 ps/ps | 1.6 |
| 0.23 | 0.51636 | -101.6 | Q, from operating point | -82.9 | Q, from operating point | 18.7 | 6 | 10 | 0.938 ps/ps | 1.6 |
| 0.23 | 0.8 | -131.4 | Q, from operating point | -112.3 | Q, from operating point | 19.1 | 5 | 8 | 0.848 ps/ps | 1.8 |
| 0.23 | 1.263 | -166.4 | Q, from operating point | -147.3 | Q, from operating point | 19.1 | 5 | 8 | 0.922 ps/ps | 1.7 |
| 0.23 | 1.85 | -197.8 | Q, from operating point | -178.9 | Q, from operating point | 19.0 | 4 | 8 | 0.849 ps/ps | 1.8 |
| 0.23 | 2.5074 | -224.7 | Q, from operating point | -205.2 | Q, from operating point | 19.4 | 6 | 9 | 0.824 ps/ps | 1.9 |
| 0.33 | 0.0186 | 20.6 | Q, from operating point | 37.1 | Q, from operating point | 16.5 | 9 | 10 | 1.09 ps/ps | 1.6 |
| 0.33 | 0.11 | -15.0 | Q, from operating point | 1.4 | Q, from operating point | 16.4 | 6 | 10 | 1.09 ps/ps | 1.6 |
| 0.33 | 0.23 | -44.9 | Q, from operating point | -28.4 | Q, from operating point | 16.4 | 4 | 8 | 1.07 ps/ps | 1.7 |
| 0.33 | 0.51636 | -89.6 | Q, from operating point | -72.5 | Q, from operating point | 17.1 | 4 | 9 | 1.05 ps/ps | 1.7 |
| 0.33 | 0.8 | -119.1 | Q, from operating point | -101.9 | Q, from operating point | 17.3 | 6 | 9 | 1.1 ps/ps | 1.6 |
| 0.33 | 1.263 | -154.1 | Q, from operating point | -136.8 | Q, from operating point | 17.3 | 6 | 8 | 1.01 ps/ps | 1.7 |
| 0.33 | 1.85 | -185.5 | Q, from operating point | -168.7 | Q, from operating point | 16.8 | 6 | 9 | 1.05 ps/ps | 1.7 |
| 0.33 | 2.5074 | -212.3 | Q, from capture | -195.0 | Q, from operating point | 17.3 | 6 | 9 | 1.03 ps/ps | 1.7 |
| 0.42 | 0.0186 | 29.7 | Q, from operating point | 45.0 | Q, from operating point | 15.3 | 5 | 9 | 1.16 ps/ps | 1.7 |
| 0.42 | 0.11 | -5.9 | Q, from operating point | 9.1 | Q, from operating point | 15.0 | 4 | 10 | 1.24 ps/ps | 1.6 |
| 0.42 | 0.23 | -35.7 | Q, from operating point | -20.7 | Q, from operating point | 15.0 | 4 | 8 | 1.21 ps/ps | 1.6 |
| 0.42 | 0.51636 | -80.4 | Q, from operating point | -64.8 | Q, from operating point | 15.7 | 4 | 8 | 1.2 ps/ps | 1.6 |
| 0.42 | 0.8 | -110.0 | Q, from operating point | -94.1 | Q, from operating point | 15.9 | 6 | 8 | 1.16 ps/ps | 1.7 |
| 0.42 | 1.263 | -144.9 | Q, from operating point | -128.6 | Q, from operating point | 16.3 | 6 | 9 | 1.15 ps/ps | 1.7 |
| 0.42 | 1.85 | -176.4 | Q, from operating point | -160.5 | Q, from operating point | 15.9 | 5 | 8 | 1.22 ps/ps | 1.6 |
| 0.42 | 2.5074 | -202.7 | Q, from operating point | -186.8 | Q, from operating point | 15.9 | 6 | 10 | 1.17 ps/ps | 1.7 |
| 0.51636 | 0.0186 | 38.4 | Q, from operating point | 52.6 | Q, from operating point | 14.1 | 4 | 9 | 1.31 ps/ps | 1.6 |
| 0.51636 | 0.11 | 2.8 | Q, from operating point | 16.7 | Q, from operating point | 13.8 | 5 | 9 | 1.24 ps/ps | 1.7 |
| 0.51636 | 0.23 | -27.5 | Q, from operating point | -12.9 | Q, from operating point | 14.6 | 7 | 10 | 1.37 ps/ps | 1.5 |
| 0.51636 | 0.51636 | -71.7 | Q, from operating point | -57.1 | Q, from operating point | 14.6 | 4 | 9 | 1.27 ps/ps | 1.7 |
| 0.51636 | 0.8 | -101.5 | Q, from operating point | -86.5 | Q, from operating point | 15.0 | 6 | 9 | 1.28 ps/ps | 1.6 |
| 0.51636 | 1.263 | -136.1 | Q, from operating point | -121.0 | Q, from operating point | 15.1 | 6 | 9 | 1.26 ps/ps | 1.7 |
| 0.51636 | 1.85 | -167.5 | Q, from operating point | -152.8 | Q, from operating point | 14.7 | 5 | 8 | 1.28 ps/ps | 1.6 |
| 0.51636 | 2.5074 | -193.8 | Q, from operating point | -179.4 | Q, from operating point | 14.4 | 6 | 9 | 1.32 ps/ps | 1.6 |
| 1.263 | 0.0186 | 88.2 | Q, from operating point | 99.2 | Q, from operating point | 11.0 | 8 | 11 | 1.98 ps/ps | 1.5 |
| 1.263 | 0.11 | 52.6 | Q, from operating point | 63.5 | Q, from operating point | 10.9 | 4 | 8 | 2.01 ps/ps | 1.5 |
| 1.263 | 0.23 | 22.8 | Q, from operating point | 33.8 | Q, from operating point | 11.0 | 6 | 9 | 2.01 ps/ps | 1.5 |
| 1.263 | 0.51636 | -21.6 | Q, from operating point | -10.6 | Q, from operating point | 11.0 | 6 | 8 | 2.13 ps/ps | 1.4 |
| 1.263 | 0.8 | -50.9 | Q, from operating point | -39.7 | Q, from operating point | 11.3 | 4 | 10 | 1.77 ps/ps | 1.7 |
| 1.263 | 1.263 | -85.0 | Q, from operating point | -74.0 | Q, from operating point | 11.0 | 5 | 10 | 1.93 ps/ps | 1.6 |
| 1.263 | 1.85 | -116.8 | Q, from operating point | -105.5 | Q, from operating point | 11.3 | 8 | 10 | 2.04 ps/ps | 1.5 |
| 1.263 | 2.5074 | -142.7 | Q, from operating point | -131.9 | Q, from operating point | 10.8 | 6 | 9 | 2.13 ps/ps | 1.4 |
| 2.5074 | 0.0186 | 146.9 | Q, from operating point | 156.3 | Q, from operating point | 9.4 | 9 | 8 | 2.63 ps/ps | 1.5 |
| 2.5074 | 0.11 | 111.9 | Q, from operating point | 120.8 | Q, from operating point | 9.0 | 4 | 9 | 2.6 ps/ps | 1.5 |
| 2.5074 | 0.23 | 82.0 | Q, from operating point | 90.9 | Q, from operating point | 8.9 | 4 | 9 | 2.73 ps/ps | 1.5 |
| 2.5074 | 0.51636 | 37.6 | Q, from operating point | 47.1 | Q, from operating point | 9.5 | 7 | 10 | 2.58 ps/ps | 1.5 |
| 2.5074 | 0.8 | 8.8 | Q, from operating point | 18.1 | Q, from operating point | 9.3 | 4 | 9 | 2.62 ps/ps | 1.5 |
| 2.5074 | 1.263 | -25.6 | Q, from operating point | -16.0 | Q, from operating point | 9.6 | 8 | 10 | 2.67 ps/ps | 1.5 |
| 2.5074 | 1.85 | -56.3 | Q, from operating point | -47.1 | Q, from operating point | 9.2 | 7 | 9 | 2.62 ps/ps | 1.5 |
| 2.5074 | 2.5074 | -82.3 | Q, from operating point | -73.2 | Q, from operating point | 9.0 | 5 | 9 | 2.8 ps/ps | 1.4 |

0 of 88 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 37.3 | Q, from capture | 38.5 | Q, from capture | 1.1 | 24 | 10 | 126 mV/ps | 0.0 |
| 0.0186 | 0.11 | 73.3 | Q, from capture | 74.5 | Q, from capture | 1.1 | 18 | 6 | 99.5 mV/ps | 0.0 |
| 0.0186 | 0.23 | 103.6 | Q, from capture | 104.8 | Q, from capture | 1.1 | 11 | 6 | 96.7 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 148.8 | Q, from capture | 150.0 | Q, from capture | 1.1 | 9 | 4 | 136 mV/ps | 0.0 |
| 0.0186 | 0.8 | 179.1 | Q, from capture | 180.2 | Q, from capture | 1.1 | 7 | 4 | 88.1 mV/ps | 0.0 |
| 0.0186 | 1.263 | 213.9 | Q, from capture | 215.1 | Q, from capture | 1.1 | 8 | 4 | 92.2 mV/ps | 0.0 |
| 0.0186 | 1.85 | 245.2 | Q, from operating point | 247.4 | Q, from capture | 2.2 | 10 | 4 | 53.7 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 271.4 | Q, from operating point | 272.6 | Q, from operating point | 1.1 | 7 | 3 | 130 mV/ps | 0.0 |
| 0.16 | 0.0186 | 4.0 | Q, from capture | 5.2 | Q, from capture | 1.1 | 18 | 6 | 154 mV/ps | 0.0 |
| 0.16 | 0.11 | 39.6 | Q, from capture | 40.8 | Q, from capture | 1.1 | 11 | 6 | 143 mV/ps | 0.0 |
| 0.16 | 0.23 | 69.6 | Q, from capture | 70.7 | Q, from capture | 1.1 | 5 | 6 | 130 mV/ps | 0.0 |
| 0.16 | 0.51636 | 114.3 | Q, from capture | 115.5 | Q, from capture | 1.1 | 8 | 7 | 108 mV/ps | 0.0 |
| 0.16 | 0.8 | 143.9 | Q, from capture | 145.7 | Q, from capture | 1.9 | 6 | 6 | 72.8 mV/ps | 0.0 |
| 0.16 | 1.263 | 178.8 | Q, from capture | 180.2 | Q, from capture | 1.4 | 6 | 6 | 73.4 mV/ps | 0.0 |
| 0.16 | 1.85 | 210.0 | Q, from capture | 211.4 | Q, from capture | 1.4 | 6 | 4 | 95.4 mV/ps | 0.0 |
| 0.16 | 2.5074 | 235.7 | Q, from operating point | 238.2 | Q, from capture | 2.6 | 6 | 5 | 47.4 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -34.8 | Q, from capture | -32.9 | Q, from capture | 1.9 | 13 | 6 | 66.4 mV/ps | 0.0 |
| 0.51636 | 0.11 | 0.5 | Q, from capture | 2.9 | Q, from capture | 2.4 | 6 | 7 | 51.3 mV/ps | 0.0 |
| 0.51636 | 0.23 | 30.4 | Q, from capture | 32.3 | Q, from capture | 1.9 | 5 | 7 | 63.4 mV/ps | 0.0 |
| 0.51636 | 0.51636 | 74.8 | Q, from capture | 76.8 | Q, from capture | 2.0 | 5 | 6 | 65.8 mV/ps | 0.0 |
| 0.51636 | 0.8 | 104.1 | Q, from capture | 106.6 | Q, from capture | 2.5 | 6 | 6 | 46.7 mV/ps | 0.0 |
| 0.51636 | 1.263 | 138.4 | Q, from capture | 140.9 | Q, from capture | 2.5 | 8 | 7 | 50.6 mV/ps | 0.0 |
| 0.51636 | 1.85 | 169.3 | Q, from capture | 171.8 | Q, from capture | 2.5 | 8 | 6 | 64.8 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 195.5 | Q, from capture | 198.0 | Q, from capture | 2.5 | 5 | 7 | 47 mV/ps | 0.0 |
| 1.263 | 0.0186 | -83.7 | Q, from capture | -80.5 | Q, from capture | 3.1 | 8 | 9 | 34.7 mV/ps | 0.0 |
| 1.263 | 0.11 | -48.6 | Q, from capture | -45.4 | Q, from capture | 3.1 | 6 | 6 | 42.6 mV/ps | 0.0 |
| 1.263 | 0.23 | -18.9 | Q, from capture | -15.2 | Q, from capture | 3.6 | 6 | 6 | 33.5 mV/ps | 0.0 |
| 1.263 | 0.51636 | 25.3 | Q, from capture | 28.5 | Q, from capture | 3.2 | 6 | 8 | 39.7 mV/ps | 0.0 |
| 1.263 | 0.8 | 54.8 | Q, from capture | 58.0 | Q, from capture | 3.2 | 5 | 6 | 33.3 mV/ps | 0.0 |
| 1.263 | 1.263 | 88.4 | Q, from capture | 92.1 | Q, from capture | 3.7 | 8 | 6 | 32.5 mV/ps | 0.0 |
| 1.263 | 1.85 | 119.2 | Q, from capture | 122.9 | Q, from capture | 3.7 | 8 | 8 | 32.6 mV/ps | 0.0 |
| 1.263 | 2.5074 | 145.4 | Q, from capture | 148.6 | Q, from capture | 3.2 | 5 | 8 | 33.8 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -141.3 | Q, from capture | -136.3 | Q, from capture | 4.9 | 9 | 9 | 24.5 mV/ps | 0.0 |
| 2.5074 | 0.11 | -106.1 | Q, from capture | -101.1 | Q, from capture | 4.9 | 6 | 8 | 23.4 mV/ps | 0.1 |
| 2.5074 | 0.23 | -76.1 | Q, from capture | -71.2 | Q, from capture | 4.9 | 4 | 6 | 23.3 mV/ps | 0.1 |
| 2.5074 | 0.51636 | -32.7 | Q, from capture | -27.5 | Q, from capture | 5.2 | 8 | 7 | 23.5 mV/ps | 0.1 |
| 2.5074 | 0.8 | -3.7 | Q, from capture | 1.2 | Q, from capture | 5.0 | 6 | 8 | 24.5 mV/ps | 0.0 |
| 2.5074 | 1.263 | 29.9 | Q, from capture | 35.1 | Q, from capture | 5.2 | 7 | 8 | 22.7 mV/ps | 0.1 |
| 2.5074 | 1.85 | 60.2 | Q, from capture | 65.6 | Q, from capture | 5.4 | 8 | 8 | 22.3 mV/ps | 0.1 |
| 2.5074 | 2.5074 | 85.5 | Q, from capture | 91.2 | Q, from capture | 5.7 | 7 | 8 | 21.7 mV/ps | 0.1 |

0 of 40 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 100 entries.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.0 | Q, old level stored | 86.6 | Q, old level stored | 11.6 | 17 | 11 | 1.54 ps/ps | 1.3 |
| 0.0186 | 0.11 | 37.1 | Q, old level stored | 46.9 | Q, old level stored | 9.8 | 11 | 7 | 1.75 ps/ps | 1.1 |
| 0.0186 | 0.16 | 22.7 | Q, old level stored | 31.6 | Q, old level stored | 8.9 | 11 | 8 | 2.08 ps/ps | 0.9 |
| 0.0186 | 0.23 | 6.4 | Q, old level stored | 14.7 | Q, old level stored | 8.3 | 7 | 7 | 2.29 ps/ps | 0.9 |
| 0.0186 | 0.33 | -12.0 | Q, old level stored | -4.5 | Q, old level stored | 7.5 | 6 | 7 | 2.66 ps/ps | 0.7 |
| 0.0186 | 0.51636 | -36.9 | Q, old level stored | -30.6 | Q, old level stored | 6.3 | 9 | 7 | 3.33 ps/ps | 0.6 |
| 0.0186 | 0.8 | -62.4 | Q, old level stored | -57.0 | Q, old level stored | 5.3 | 8 | 6 | 3.72 ps/ps | 0.5 |
| 0.0186 | 1.263 | -90.3 | Q, old level stored | -84.5 | Q, old level stored | 5.8 | 8 | 7 | 3.47 ps/ps | 0.6 |
| 0.0186 | 1.85 | -114.0 | Q, old level stored | -106.7 | Q, old level stored | 7.3 | 8 | 7 | 2.77 ps/ps | 0.7 |
| 0.0186 | 2.5074 | -132.7 | Q, old level stored | -123.3 | Q, old level stored | 9.5 | 7 | 8 | 2.21 ps/ps | 0.9 |
| 0.07 | 0.0186 | 96.8 | Q, old level stored | 106.9 | Q, old level stored | 10.1 | 10 | 7 | 1.87 ps/ps | 1.2 |
| 0.07 | 0.11 | 58.7 | Q, old level stored | 67.4 | Q, old level stored | 8.7 | 11 | 7 | 1.99 ps/ps | 1.1 |
| 0.07 | 0.16 | 44.1 | Q, old level stored | 52.3 | Q, old level stored | 8.1 | 4 | 7 | 2.45 ps/ps | 0.9 |
| 0.07 | 0.23 | 28.0 | Q, old level stored | 35.4 | Q, old level stored | 7.4 | 4 | 7 | 2.71 ps/ps | 0.8 |
| 0.07 | 0.33 | 9.7 | Q, old level stored | 16.4 | Q, old level stored | 6.7 | 4 | 6 | 3.02 ps/ps | 0.7 |
| 0.07 | 0.51636 | -15.1 | Q, old level stored | -9.5 | Q, old level stored | 5.6 | 4 | 6 | 4 ps/ps | 0.6 |
| 0.07 | 0.8 | -40.9 | Q, old level stored | -35.9 | Q, old level stored | 5.1 | 6 | 7 | 4.22 ps/ps | 0.5 |
| 0.07 | 1.263 | -68.6 | Q, old level stored | -63.4 | Q, old level stored | 5.3 | 4 | 7 | 3.94 ps/ps | 0.6 |
| 0.07 | 1.85 | -92.3 | Q, old level stored | -85.8 | Q, old level stored | 6.6 | 3 | 7 | 3.25 ps/ps | 0.7 |
| 0.07 | 2.5074 | -111.1 | Q, old level stored | -102.5 | Q, old level stored | 8.6 | 3 | 7 | 2.49 ps/ps | 0.9 |
| 0.16 | 0.0186 | 124.5 | Q, old level stored | 133.3 | Q, old level stored | 8.9 | 10 | 7 | 2.28 ps/ps | 1.1 |
| 0.16 | 0.11 | 86.4 | Q, old level stored | 94.1 | Q, old level stored | 7.7 | 4 | 6 | 2.6 ps/ps | 1.0 |
| 0.16 | 0.16 | 72.0 | Q, old level stored | 79.0 | Q, old level stored | 7.0 | 4 | 7 | 3.01 ps/ps | 0.8 |
| 0.16 | 0.23 | 55.8 | Q, old level stored | 62.3 | Q, old level stored | 6.5 | 4 | 6 | 3.25 ps/ps | 0.8 |
| 0.16 | 0.33 | 37.5 | Q, old level stored | 43.5 | Q, old level stored | 6.0 | 4 | 6 | 3.67 ps/ps | 0.7 |
| 0.16 | 0.51636 | 12.6 | Q, old level stored | 17.7 | Q, old level stored | 5.1 | 4 | 7 | 4.34 ps/ps | 0.6 |
| 0.16 | 0.8 | -13.5 | Q, old level stored | -9.0 | Q, old level stored | 4.5 | 4 | 7 | 4.9 ps/ps | 0.5 |
| 0.16 | 1.263 | -41.6 | Q, old level stored | -37.1 | Q, old level stored | 4.5 | 6 | 7 | 4.67 ps/ps | 0.5 |
| 0.16 | 1.85 | -65.6 | Q, old level stored | -59.9 | Q, old level stored | 5.7 | 6 | 7 | 3.93 ps/ps | 0.6 |
| 0.16 | 2.5074 | -84.4 | Q, old level stored | -77.1 | Q, old level stored | 7.3 | 3 | 7 | 3.04 ps/ps | 0.8 |
| 0.23 | 0.0186 | 140.7 | Q, old level stored | 148.8 | Q, old level stored | 8.1 | 7 | 7 | 2.54 ps/ps | 1.1 |
| 0.23 | 0.11 | 102.6 | Q, old level stored | 109.6 | Q, old level stored | 6.9 | 4 | 6 | 3.2 ps/ps | 0.8 |
| 0.23 | 0.16 | 88.2 | Q, old level stored | 94.5 | Q, old level stored | 6.3 | 3 | 6 | 3.32 ps/ps | 0.8 |
| 0.23 | 0.23 | 72.1 | Q, old level stored | 77.8 | Q, old level stored | 5.7 | 3 | 6 | 3.65 ps/ps | 0.7 |
| 0.23 | 0.33 | 53.8 | Q, old level stored | 59.1 | Q, old level stored | 5.4 | 3 | 6 | 3.86 ps/ps | 0.7 |
| 0.23 | 0.51636 | 28.6 | Q, old level stored | 33.4 | Q, old level stored | 4.7 | 5 | 6 | 4.63 ps/ps | 0.6 |
| 0.23 | 0.8 | 2.4 | Q, old level stored | 6.5 | Q, old level stored | 4.1 | 4 | 6 | 5.38 ps/ps | 0.5 |
| 0.23 | 1.263 | -26.1 | Q, old level stored | -21.9 | Q, old level stored | 4.2 | 6 | 6 | 5.05 ps/ps | 0.5 |
| 0.23 | 1.85 | -50.2 | Q, old level stored | -45.0 | Q, old level stored | 5.2 | 4 | 7 | 4.37 ps/ps | 0.6 |
| 0.23 | 2.5074 | -69.1 | Q, old level stored | -62.5 | Q, old level stored | 6.6 | 4 | 7 | 3.53 ps/ps | 0.8 |
| 0.42 | 0.0186 | 174.0 | Q, old level stored | 181.0 | Q, old level stored | 7.1 | 6 | 6 | 3.21 ps/ps | 0.9 |
| 0.42 | 0.11 | 135.9 | Q, old level stored | 142.0 | Q, old level stored | 6.1 | 4 | 6 | 3.35 ps/ps | 0.9 |
| 0.42 | 0.16 | 121.5 | Q, old level stored | 127.0 | Q, old level stored | 5.5 | 3 | 6 | 3.92 ps/ps | 0.8 |
| 0.42 | 0.23 | 105.0 | Q, old level stored | 110.4 | Q, old level stored | 5.4 | 4 | 6 | 4.38 ps/ps | 0.7 |
| 0.42 | 0.33 | 87.2 | Q, old level stored | 91.7 | Q, old level stored | 4.5 | 3 | 7 | 5.01 ps/ps | 0.6 |
| 0.42 | 0.51636 | 61.6 | Q, old level stored | 65.8 | Q, old level stored | 4.3 | 6 | 7 | 5.77 ps/ps | 0.5 |
| 0.42 | 0.8 | 34.9 | Q, old level stored | 38.6 | Q, old level stored | 3.6 | 6 | 6 | 6.24 ps/ps | 0.5 |
| 0.42 | 1.263 | 5.7 | Q, old level stored | 9.4 | Q, old level stored | 3.7 | 6 | 7 | 6.46 ps/ps | 0.5 |
| 0.42 | 1.85 | -18.7 | Q, old level stored | -14.4 | Q, old level stored | 4.3 | 6 | 7 | 5.2 ps/ps | 0.6 |
| 0.42 | 2.5074 | -37.9 | Q, old level stored | -32.5 | Q, old level stored | 5.4 | 4 | 7 | 4.33 ps/ps | 0.7 |
| 0.51636 | 0.0186 | 187.9 | Q, old level stored | 194.4 | Q, old level stored | 6.6 | 5 | 7 | 3.39 ps/ps | 0.9 |
| 0.51636 | 0.11 | 149.8 | Q, old level stored | 155.4 | Q, old level stored | 5.6 | 3 | 6 | 4.04 ps/ps | 0.8 |
| 0.51636 | 0.16 | 135.0 | Q, old level stored | 140.6 | Q, old level stored | 5.5 | 4 | 6 | 4.38 ps/ps | 0.7 |
| 0.51636 | 0.23 | 119.2 | Q, old level stored | 123.9 | Q, old level stored | 4.7 | 3 | 6 | 4.75 ps/ps | 0.7 |
| 0.51636 | 0.33 | 100.6 | Q, old level stored | 105.1 | Q, old level stored | 4.6 | 6 | 7 | 5.28 ps/ps | 0.6 |
| 0.51636 | 0.51636 | 75.2 | Q, old level stored | 79.2 | Q, old level stored | 4.0 | 4 | 7 | 5.94 ps/ps | 0.5 |
| 0.51636 | 0.8 | 48.2 | Q, old level stored | 51.8 | Q, old level stored | 3.6 | 6 | 6 | 6.93 ps/ps | 0.5 |
| 0.51636 | 1.263 | 18.7 | Q, old level stored | 22.3 | Q, old level stored | 3.6 | 4 | 7 | 6.28 ps/ps | 0.5 |
| 0.51636 | 1.85 | -6.1 | Q, old level stored | -2.0 | Q, old level stored | 4.1 | 6 | 7 | 5.57 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -25.5 | Q, old level stored | -20.3 | Q, old level stored | 5.1 | 4 | 7 | 4.52 ps/ps | 0.7 |
| 0.8 | 0.0186 | 222.0 | Q, old level stored | 227.7 | Q, old level stored | 5.6 | 4 | 7 | 4.14 ps/ps | 0.9 |
| 0.8 | 0.11 | 183.9 | Q, old level stored | 188.6 | Q, old level stored | 4.7 | 4 | 6 | 4.74 ps/ps | 0.8 |
| 0.8 | 0.16 | 169.2 | Q, old level stored | 173.5 | Q, old level stored | 4.3 | 4 | 7 | 5.19 ps/ps | 0.7 |
| 0.8 | 0.23 | 152.6 | Q, old level stored | 157.1 | Q, old level stored | 4.5 | 6 | 7 | 5.47 ps/ps | 0.7 |
| 0.8 | 0.33 | 133.9 | Q, old level stored | 138.1 | Q, old level stored | 4.2 | 3 | 7 | 6.28 ps/ps | 0.6 |
| 0.8 | 0.51636 | 108.5 | Q, old level stored | 112.0 | Q, old level stored | 3.4 | 3 | 7 | 7.09 ps/ps | 0.5 |
| 0.8 | 0.8 | 80.9 | Q, old level stored | 83.9 | Q, old level stored | 3.0 | 6 | 6 | 8.02 ps/ps | 0.4 |
| 0.8 | 1.263 | 50.7 | Q, old level stored | 53.7 | Q, old level stored | 3.0 | 6 | 6 | 8.01 ps/ps | 0.4 |
| 0.8 | 1.85 | 25.3 | Q, old level stored | 28.7 | Q, old level stored | 3.4 | 6 | 7 | 6.01 ps/ps | 0.6 |
| 0.8 | 2.5074 | 5.4 | Q, old level stored | 9.6 | Q, old level stored | 4.2 | 6 | 7 | 5.38 ps/ps | 0.7 |
| 1.263 | 0.0186 | 265.9 | Q, old level stored | 270.7 | Q, old level stored | 4.9 | 4 | 7 | 5.02 ps/ps | 0.8 |
| 1.263 | 0.11 | 227.2 | Q, old level stored | 231.7 | Q, old level stored | 4.5 | 4 | 6 | 5.67 ps/ps | 0.7 |
| 1.263 | 0.16 | 212.4 | Q, old level stored | 216.6 | Q, old level stored | 4.1 | 4 | 6 | 6 ps/ps | 0.7 |
| 1.263 | 0.23 | 195.9 | Q, old level stored | 199.8 | Q, old level stored | 4.0 | 4 | 7 | 6.55 ps/ps | 0.6 |
| 1.263 | 0.33 | 177.2 | Q, old level stored | 180.5 | Q, old level stored | 3.3 | 4 | 7 | 7.35 ps/ps | 0.6 |
| 1.263 | 0.51636 | 150.7 | Q, old level stored | 154.1 | Q, old level stored | 3.4 | 6 | 7 | 8.19 ps/ps | 0.5 |
| 1.263 | 0.8 | 123.0 | Q, old level stored | 125.5 | Q, old level stored | 2.4 | 3 | 7 | 9.15 ps/ps | 0.4 |
| 1.263 | 1.263 | 91.4 | Q, old level stored | 93.8 | Q, old level stored | 2.4 | 8 | 6 | 9.7 ps/ps | 0.4 |
| 1.263 | 1.85 | 64.9 | Q, old level stored | 67.6 | Q, old level stored | 2.7 | 8 | 6 | 8.26 ps/ps | 0.5 |
| 1.263 | 2.5074 | 44.4 | Q, old level stored | 47.6 | Q, old level stored | 3.2 | 6 | 7 | 6.98 ps/ps | 0.6 |
| 1.85 | 0.0186 | 310.3 | Q, old level stored | 314.6 | Q, old level stored | 4.4 | 4 | 7 | 5.94 ps/ps | 0.8 |
| 1.85 | 0.11 | 271.6 | Q, old level stored | 275.1 | Q, old level stored | 3.5 | 4 | 7 | 7.22 ps/ps | 0.6 |
| 1.85 | 0.16 | 256.8 | Q, old level stored | 260.0 | Q, old level stored | 3.1 | 4 | 6 | 7.46 ps/ps | 0.6 |
| 1.85 | 0.23 | 240.2 | Q, old level stored | 242.8 | Q, old level stored | 2.6 | 3 | 7 | 8.05 ps/ps | 0.6 |
| 1.85 | 0.33 | 220.5 | Q, old level stored | 223.7 | Q, old level stored | 3.2 | 6 | 7 | 8.29 ps/ps | 0.5 |
| 1.85 | 0.51636 | 193.9 | Q, old level stored | 196.6 | Q, old level stored | 2.6 | 3 | 7 | 9.37 ps/ps | 0.5 |
| 1.85 | 0.8 | 164.7 | Q, old level stored | 167.2 | Q, old level stored | 2.5 | 6 | 7 | 10.8 ps/ps | 0.4 |
| 1.85 | 1.263 | 132.4 | Q, old level stored | 134.7 | Q, old level stored | 2.3 | 6 | 7 | 11.3 ps/ps | 0.4 |
| 1.85 | 1.85 | 105.1 | Q, old level stored | 107.2 | Q, old level stored | 2.2 | 6 | 7 | 10.5 ps/ps | 0.4 |
| 1.85 | 2.5074 | 83.5 | Q, old level stored | 86.0 | Q, old level stored | 2.5 | 6 | 7 | 9.38 ps/ps | 0.5 |
| 2.5074 | 0.0186 | 352.2 | Q, old level stored | 355.7 | Q, old level stored | 3.4 | 3 | 7 | 6.72 ps/ps | 0.7 |
| 2.5074 | 0.11 | 312.8 | Q, old level stored | 316.2 | Q, old level stored | 3.4 | 4 | 6 | 7.57 ps/ps | 0.7 |
| 2.5074 | 0.16 | 298.0 | Q, old level stored | 300.5 | Q, old level stored | 2.5 | 3 | 6 | 8.74 ps/ps | 0.6 |
| 2.5074 | 0.23 | 280.0 | Q, old level stored | 283.5 | Q, old level stored | 3.5 | 6 | 7 | 8.41 ps/ps | 0.6 |
| 2.5074 | 0.33 | 261.6 | Q, old level stored | 263.1 | Q, old level stored | 1.5 | 3 | 6 | 10.6 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 233.2 | Q, old level stored | 236.1 | Q, old level stored | 2.8 | 6 | 7 | 10.4 ps/ps | 0.5 |
| 2.5074 | 0.8 | 203.5 | Q, old level stored | 205.8 | Q, old level stored | 2.4 | 4 | 7 | 12.6 ps/ps | 0.4 |
| 2.5074 | 1.263 | 170.3 | Q, old level stored | 172.2 | Q, old level stored | 1.8 | 6 | 7 | 15.3 ps/ps | 0.3 |
| 2.5074 | 1.85 | 142.3 | Q, old level stored | 144.0 | Q, old level stored | 1.7 | 6 | 6 | 12.7 ps/ps | 0.4 |
| 2.5074 | 2.5074 | 120.1 | Q, old level stored | 122.0 | Q, old level stored | 1.9 | 6 | 7 | 11.4 ps/ps | 0.4 |

0 of 100 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 35 entries.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.2 | Q, old level stored | 90.1 | Q, old level stored | 4.9 | 16 | 12 | 4.97 ps/ps | 0.3 |
| 0.0186 | 0.07 | 74.8 | Q, old level stored | 79.6 | Q, old level stored | 4.8 | 11 | 7 | 4.81 ps/ps | 0.4 |
| 0.0186 | 0.23 | 67.4 | Q, old level stored | 80.0 | Q, old level stored | 12.5 | 11 | 11 | 1.33 ps/ps | 1.3 |
| 0.0186 | 0.51636 | 63.3 | Q, old level stored | 97.7 | Q, old level stored | 34.4 | 9 | 17 | 0.476 ps/ps | 3.6, solved 3.4 |
| 0.0186 | 0.8 | 62.0 | Q, old level stored | 121.1 | Q, old level stored | 59.1 | 9 | 16 | 0.27 ps/ps | 6.4, solved 5.4 |
| 0.0186 | 1.263 | 62.5 | Q, old level stored | 163.1 | Q, old level stored | 100.6 | 8 | 16 | 0.168 ps/ps | 10.3, solved 8.7, ill-conditioned |
| 0.0186 | 2.5074 | 72.3 | Q, old level stored | 283.0 | Q, old level stored | 210.6 | 10 | 18 | 0.0912 ps/ps | 18.9, solved 17.1, ill-conditioned |
| 0.16 | 0.0186 | 133.4 | Q, old level stored | 137.7 | Q, old level stored | 4.3 | 10 | 7 | 6.62 ps/ps | 0.3 |
| 0.16 | 0.07 | 123.1 | Q, old level stored | 127.0 | Q, old level stored | 4.0 | 10 | 7 | 6.5 ps/ps | 0.3 |
| 0.16 | 0.23 | 115.1 | Q, old level stored | 124.5 | Q, old level stored | 9.4 | 6 | 7 | 2 ps/ps | 1.1 |
| 0.16 | 0.51636 | 110.9 | Q, old level stored | 136.8 | Q, old level stored | 25.9 | 4 | 7 | 0.751 ps/ps | 3.0 |
| 0.16 | 0.8 | 110.2 | Q, old level stored | 154.4 | Q, old level stored | 44.2 | 3 | 14 | 0.444 ps/ps | 5.1, solved 4.8 |
| 0.16 | 1.263 | 110.2 | Q, old level stored | 187.5 | Q, old level stored | 77.3 | 6 | 14 | 0.268 ps/ps | 8.4, solved 7.5 |
| 0.16 | 2.5074 | 120.0 | Q, old level stored | 284.5 | Q, old level stored | 164.5 | 4 | 14 | 0.137 ps/ps | 16.5, solved 14.5, ill-conditioned |
| 0.51636 | 0.0186 | 190.9 | Q, old level stored | 194.9 | Q, old level stored | 4.0 | 9 | 7 | 8.56 ps/ps | 0.3 |
| 0.51636 | 0.07 | 180.6 | Q, old level stored | 183.6 | Q, old level stored | 3.0 | 3 | 7 | 8.54 ps/ps | 0.3 |
| 0.51636 | 0.23 | 170.5 | Q, old level stored | 177.1 | Q, old level stored | 6.6 | 6 | 7 | 3.15 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 165.9 | Q, old level stored | 183.9 | Q, old level stored | 18.0 | 4 | 8 | 1.18 ps/ps | 2.4 |
| 0.51636 | 0.8 | 164.3 | Q, old level stored | 196.0 | Q, old level stored | 31.7 | 6 | 7 | 0.736 ps/ps | 3.9 |
| 0.51636 | 1.263 | 165.4 | Q, old level stored | 220.7 | Q, old level stored | 55.3 | 4 | 12 | 0.444 ps/ps | 6.5, solved 6.4 |
| 0.51636 | 2.5074 | 174.7 | Q, old level stored | 296.1 | Q, old level stored | 121.5 | 4 | 14 | 0.221 ps/ps | 13.1, solved 11.8 |
| 1.263 | 0.0186 | 254.9 | Q, old level stored | 258.1 | Q, old level stored | 3.2 | 8 | 7 | 10.4 ps/ps | 0.3 |
| 1.263 | 0.07 | 242.1 | Q, old level stored | 245.8 | Q, old level stored | 3.7 | 6 | 7 | 10.3 ps/ps | 0.3 |
| 1.263 | 0.23 | 230.3 | Q, old level stored | 235.2 | Q, old level stored | 4.9 | 6 | 7 | 4.58 ps/ps | 0.8 |
| 1.263 | 0.51636 | 224.0 | Q, old level stored | 236.3 | Q, old level stored | 12.3 | 6 | 8 | 1.87 ps/ps | 1.9 |
| 1.263 | 0.8 | 221.8 | Q, old level stored | 243.3 | Q, old level stored | 21.4 | 4 | 6 | 1.17 ps/ps | 3.1 |
| 1.263 | 1.263 | 222.3 | Q, old level stored | 260.6 | Q, old level stored | 38.3 | 4 | 7 | 0.721 ps/ps | 5.0 |
| 1.263 | 2.5074 | 231.6 | Q, old level stored | 319.4 | Q, old level stored | 87.8 | 4 | 12 | 0.365 ps/ps | 9.8, solved 9.7 |
| 2.5074 | 0.0186 | 315.0 | Q, old level stored | 317.7 | Q, old level stored | 2.7 | 8 | 7 | 13.3 ps/ps | 0.3 |
| 2.5074 | 0.07 | 302.3 | Q, old level stored | 304.8 | Q, old level stored | 2.6 | 3 | 7 | 11 ps/ps | 0.4 |
| 2.5074 | 0.23 | 286.8 | Q, old level stored | 290.1 | Q, old level stored | 3.3 | 6 | 7 | 8.28 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 277.7 | Q, old level stored | 286.5 | Q, old level stored | 8.8 | 6 | 6 | 2.77 ps/ps | 1.5 |
| 2.5074 | 0.8 | 275.5 | Q, old level stored | 289.4 | Q, old level stored | 13.9 | 3 | 8 | 1.72 ps/ps | 2.5 |
| 2.5074 | 1.263 | 274.7 | Q, old level stored | 301.8 | Q, old level stored | 27.1 | 6 | 7 | 1.06 ps/ps | 4.0 |
| 2.5074 | 2.5074 | 283.2 | Q, old level stored | 347.6 | Q, old level stored | 64.3 | 4 | 7 | 0.534 ps/ps | 8.0 |

3 of 35 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 121 of 121 entries.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -68.7 | Q, new level stored | -67.7 | Q, new level stored | 1.0 | 27 | 13 | 136 mV/ps | 0.0 |
| 0.0186 | 0.07 | -46.1 | Q, new level stored | -45.3 | Q, new level stored | 0.8 | 21 | 8 | 182 mV/ps | 0.0 |
| 0.0186 | 0.11 | -31.8 | Q, new level stored | -31.2 | Q, new level stored | 0.6 | 16 | 9 | 194 mV/ps | 0.0 |
| 0.0186 | 0.16 | -17.6 | Q, new level stored | -17.0 | Q, new level stored | 0.6 | 13 | 7 | 225 mV/ps | 0.0 |
| 0.0186 | 0.23 | -1.8 | Q, new level stored | -1.2 | Q, new level stored | 0.6 | 12 | 7 | 238 mV/ps | 0.0 |
| 0.0186 | 0.33 | 15.9 | Q, new level stored | 16.5 | Q, new level stored | 0.6 | 11 | 7 | 239 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 39.8 | Q, new level stored | 40.4 | Q, new level stored | 0.5 | 16 | 8 | 263 mV/ps | 0.0 |
| 0.0186 | 0.8 | 64.6 | Q, new level stored | 65.2 | Q, new level stored | 0.5 | 14 | 6 | 370 mV/ps | 0.0 |
| 0.0186 | 1.263 | 91.7 | Q, new level stored | 92.2 | Q, new level stored | 0.5 | 12 | 5 | 352 mV/ps | 0.0 |
| 0.0186 | 1.85 | 115.1 | Q, new level stored | 115.7 | Q, new level stored | 0.5 | 13 | 4 | 300 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 133.6 | Q, new level stored | 134.2 | Q, new level stored | 0.5 | 10 | 4 | 309 mV/ps | 0.0 |
| 0.07 | 0.0186 | -90.1 | Q, new level stored | -89.4 | Q, new level stored | 0.7 | 19 | 7 | 159 mV/ps | 0.0 |
| 0.07 | 0.07 | -67.5 | Q, new level stored | -66.8 | Q, new level stored | 0.8 | 16 | 9 | 153 mV/ps | 0.0 |
| 0.07 | 0.11 | -53.4 | Q, new level stored | -52.6 | Q, new level stored | 0.8 | 8 | 7 | 183 mV/ps | 0.0 |
| 0.07 | 0.16 | -39.2 | Q, new level stored | -38.5 | Q, new level stored | 0.7 | 10 | 8 | 194 mV/ps | 0.0 |
| 0.07 | 0.23 | -23.5 | Q, new level stored | -22.8 | Q, new level stored | 0.7 | 8 | 7 | 231 mV/ps | 0.0 |
| 0.07 | 0.33 | -5.8 | Q, new level stored | -5.1 | Q, new level stored | 0.7 | 8 | 7 | 205 mV/ps | 0.0 |
| 0.07 | 0.51636 | 18.2 | Q, new level stored | 18.8 | Q, new level stored | 0.7 | 8 | 7 | 176 mV/ps | 0.0 |
| 0.07 | 0.8 | 43.0 | Q, new level stored | 43.6 | Q, new level stored | 0.6 | 9 | 8 | 221 mV/ps | 0.0 |
| 0.07 | 1.263 | 70.1 | Q, new level stored | 70.8 | Q, new level stored | 0.7 | 8 | 8 | 210 mV/ps | 0.0 |
| 0.07 | 1.85 | 93.4 | Q, new level stored | 94.2 | Q, new level stored | 0.7 | 7 | 5 | 164 mV/ps | 0.0 |
| 0.07 | 2.5074 | 111.9 | Q, new level stored | 112.6 | Q, old level stored | 0.7 | 10 | 8 | 145 mV/ps | 0.0 |
| 0.11 | 0.0186 | -104.0 | Q, new level stored | -103.0 | Q, new level stored | 1.0 | 13 | 7 | 145 mV/ps | 0.0 |
| 0.11 | 0.07 | -81.2 | Q, new level stored | -80.6 | Q, new level stored | 0.6 | 9 | 7 | 262 mV/ps | 0.0 |
| 0.11 | 0.11 | -67.0 | Q, new level stored | -66.4 | Q, new level stored | 0.6 | 8 | 6 | 232 mV/ps | 0.0 |
| 0.11 | 0.16 | -53.0 | Q, new level stored | -52.3 | Q, new level stored | 0.7 | 8 | 8 | 181 mV/ps | 0.0 |
| 0.11 | 0.23 | -37.2 | Q, new level stored | -36.4 | Q, new level stored | 0.7 | 9 | 7 | 163 mV/ps | 0.0 |
| 0.11 | 0.33 | -19.6 | Q, new level stored | -18.8 | Q, new level stored | 0.7 | 10 | 7 | 169 mV/ps | 0.0 |
| 0.11 | 0.51636 | 4.5 | Q, new level stored | 5.0 | Q, new level stored | 0.5 | 8 | 7 | 246 mV/ps | 0.0 |
| 0.11 | 0.8 | 29.5 | Q, new level stored | 30.0 | Q, new level stored | 0.5 | 9 | 7 | 266 mV/ps | 0.0 |
| 0.11 | 1.263 | 56.7 | Q, new level stored | 57.3 | Q, new level stored | 0.6 | 9 | 8 | 206 mV/ps | 0.0 |
| 0.11 | 1.85 | 80.0 | Q, new level stored | 80.9 | Q, new level stored | 0.8 | 8 | 8 | 160 mV/ps | 0.0 |
| 0.11 | 2.5074 | 98.4 | Q, new level stored | 99.1 | Q, new level stored | 0.7 | 7 | 7 | 268 mV/ps | 0.0 |
| 0.16 | 0.0186 | -118.1 | Q, new level stored | -117.2 | Q, new level stored | 1.0 | 10 | 5 | 177 mV/ps | 0.0 |
| 0.16 | 0.07 | -95.0 | Q, new level stored | -94.4 | Q, new level stored | 0.6 | 7 | 7 | 208 mV/ps | 0.0 |
| 0.16 | 0.11 | -81.0 | Q, new level stored | -80.4 | Q, new level stored | 0.6 | 9 | 9 | 212 mV/ps | 0.0 |
| 0.16 | 0.16 | -67.0 | Q, new level stored | -66.2 | Q, new level stored | 0.7 | 8 | 9 | 192 mV/ps | 0.0 |
| 0.16 | 0.23 | -51.1 | Q, new level stored | -50.5 | Q, new level stored | 0.7 | 8 | 8 | 206 mV/ps | 0.0 |
| 0.16 | 0.33 | -33.5 | Q, new level stored | -33.0 | Q, new level stored | 0.6 | 9 | 9 | 230 mV/ps | 0.0 |
| 0.16 | 0.51636 | -9.5 | Q, new level stored | -8.9 | Q, new level stored | 0.6 | 11 | 7 | 298 mV/ps | 0.0 |
| 0.16 | 0.8 | 15.7 | Q, new level stored | 16.3 | Q, new level stored | 0.6 | 9 | 7 | 296 mV/ps | 0.0 |
| 0.16 | 1.263 | 43.2 | Q, new level stored | 43.8 | Q, new level stored | 0.6 | 10 | 8 | 254 mV/ps | 0.0 |
| 0.16 | 1.85 | 66.8 | Q, new level stored | 67.2 | Q, new level stored | 0.4 | 7 | 8 | 250 mV/ps | 0.0 |
| 0.16 | 2.5074 | 85.2 | Q, new level stored | 85.8 | Q, new level stored | 0.6 | 7 | 6 | 247 mV/ps | 0.0 |
| 0.23 | 0.0186 | -134.2 | Q, new level stored | -133.2 | Q, new level stored | 1.0 | 8 | 5 | 183 mV/ps | 0.0 |
| 0.23 | 0.07 | -111.4 | Q, new level stored | -110.3 | Q, new level stored | 1.0 | 6 | 5 | 155 mV/ps | 0.0 |
| 0.23 | 0.11 | -97.0 | Q, new level stored | -96.2 | Q, new level stored | 0.8 | 6 | 5 | 149 mV/ps | 0.0 |
| 0.23 | 0.16 | -83.1 | Q, new level stored | -82.2 | Q, new level stored | 0.8 | 9 | 6 | 226 mV/ps | 0.0 |
| 0.23 | 0.23 | -67.2 | Q, new level stored | -66.4 | Q, new level stored | 0.8 | 8 | 8 | 187 mV/ps | 0.0 |
| 0.23 | 0.33 | -49.5 | Q, new level stored | -49.0 | Q, new level stored | 0.5 | 8 | 8 | 265 mV/ps | 0.0 |
| 0.23 | 0.51636 | -25.3 | Q, new level stored | -24.8 | Q, new level stored | 0.5 | 10 | 7 | 258 mV/ps | 0.0 |
| 0.23 | 0.8 | 0.0 | Q, new level stored | 0.6 | Q, new level stored | 0.5 | 11 | 8 | 244 mV/ps | 0.0 |
| 0.23 | 1.263 | 27.8 | Q, new level stored | 28.3 | Q, new level stored | 0.5 | 9 | 7 | 258 mV/ps | 0.0 |
| 0.23 | 1.85 | 51.3 | Q, new level stored | 51.9 | Q, new level stored | 0.7 | 8 | 8 | 259 mV/ps | 0.0 |
| 0.23 | 2.5074 | 70.0 | Q, new level stored | 70.4 | Q, new level stored | 0.5 | 7 | 8 | 294 mV/ps | 0.0 |
| 0.42 | 0.0186 | -167.5 | Q, new level stored | -166.5 | Q, new level stored | 1.0 | 7 | 5 | 127 mV/ps | 0.0 |
| 0.42 | 0.07 | -144.7 | Q, new level stored | -143.6 | Q, new level stored | 1.0 | 8 | 5 | 131 mV/ps | 0.0 |
| 0.42 | 0.11 | -130.0 | Q, new level stored | -129.6 | Q, new level stored | 0.4 | 6 | 5 | 191 mV/ps | 0.0 |
| 0.42 | 0.16 | -116.1 | Q, new level stored | -115.4 | Q, new level stored | 0.7 | 8 | 7 | 149 mV/ps | 0.0 |
| 0.42 | 0.23 | -100.5 | Q, new level stored | -99.8 | Q, new level stored | 0.6 | 6 | 5 | 299 mV/ps | 0.0 |
| 0.42 | 0.33 | -82.6 | Q, new level stored | -81.9 | Q, new level stored | 0.6 | 8 | 5 | 201 mV/ps | 0.0 |
| 0.42 | 0.51636 | -58.3 | Q, new level stored | -57.6 | Q, new level stored | 0.6 | 10 | 7 | 291 mV/ps | 0.0 |
| 0.42 | 0.8 | -32.3 | Q, new level stored | -31.8 | Q, new level stored | 0.6 | 11 | 9 | 214 mV/ps | 0.0 |
| 0.42 | 1.263 | -4.0 | Q, new level stored | -3.5 | Q, new level stored | 0.5 | 13 | 7 | 274 mV/ps | 0.0 |
| 0.42 | 1.85 | 20.0 | Q, new level stored | 20.6 | Q, new level stored | 0.6 | 11 | 7 | 241 mV/ps | 0.0 |
| 0.42 | 2.5074 | 38.8 | Q, new level stored | 39.6 | Q, new level stored | 0.8 | 9 | 8 | 189 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -181.1 | Q, new level stored | -180.6 | Q, new level stored | 0.5 | 7 | 5 | 252 mV/ps | 0.0 |
| 0.51636 | 0.07 | -158.4 | Q, new level stored | -157.5 | Q, new level stored | 0.8 | 8 | 7 | 150 mV/ps | 0.0 |
| 0.51636 | 0.11 | -143.7 | Q, new level stored | -143.2 | Q, new level stored | 0.5 | 6 | 7 | 161 mV/ps | 0.0 |
| 0.51636 | 0.16 | -129.8 | Q, new level stored | -129.3 | Q, new level stored | 0.5 | 8 | 4 | 342 mV/ps | 0.0 |
| 0.51636 | 0.23 | -114.2 | Q, new level stored | -113.4 | Q, new level stored | 0.7 | 7 | 7 | 240 mV/ps | 0.0 |
| 0.51636 | 0.33 | -96.2 | Q, new level stored | -95.5 | Q, new level stored | 0.7 | 7 | 5 | 209 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -71.5 | Q, new level stored | -71.0 | Q, new level stored | 0.5 | 7 | 8 | 253 mV/ps | 0.0 |
| 0.51636 | 0.8 | -45.6 | Q, new level stored | -45.0 | Q, new level stored | 0.7 | 13 | 9 | 200 mV/ps | 0.0 |
| 0.51636 | 1.263 | -16.9 | Q, new level stored | -16.3 | Q, new level stored | 0.6 | 8 | 7 | 198 mV/ps | 0.0 |
| 0.51636 | 1.85 | 7.2 | Q, new level stored | 8.0 | Q, new level stored | 0.7 | 11 | 7 | 207 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 26.3 | Q, new level stored | 26.9 | Q, new level stored | 0.7 | 9 | 7 | 209 mV/ps | 0.0 |
| 0.8 | 0.0186 | -215.0 | Q, new level stored | -214.5 | Q, new level stored | 0.5 | 6 | 3 | 192 mV/ps | 0.0 |
| 0.8 | 0.07 | -192.5 | Q, new level stored | -191.5 | Q, new level stored | 1.0 | 8 | 6 | 145 mV/ps | 0.0 |
| 0.8 | 0.11 | -177.8 | Q, new level stored | -177.3 | Q, new level stored | 0.6 | 6 | 4 | 270 mV/ps | 0.0 |
| 0.8 | 0.16 | -163.3 | Q, new level stored | -162.7 | Q, new level stored | 0.6 | 6 | 3 | 150 mV/ps | 0.0 |
| 0.8 | 0.23 | -147.7 | Q, new level stored | -146.8 | Q, new level stored | 0.9 | 9 | 6 | 133 mV/ps | 0.0 |
| 0.8 | 0.33 | -129.7 | Q, new level stored | -128.8 | Q, new level stored | 0.9 | 7 | 4 | 175 mV/ps | 0.0 |
| 0.8 | 0.51636 | -104.5 | Q, new level stored | -103.9 | Q, new level stored | 0.5 | 7 | 6 | 223 mV/ps | 0.0 |
| 0.8 | 0.8 | -77.9 | Q, new level stored | -77.3 | Q, new level stored | 0.7 | 10 | 6 | 219 mV/ps | 0.0 |
| 0.8 | 1.263 | -48.6 | Q, new level stored | -48.0 | Q, new level stored | 0.6 | 11 | 7 | 212 mV/ps | 0.0 |
| 0.8 | 1.85 | -23.8 | Q, new level stored | -23.1 | Q, new level stored | 0.7 | 11 | 7 | 209 mV/ps | 0.0 |
| 0.8 | 2.5074 | -4.4 | Q, new level stored | -3.8 | Q, new level stored | 0.6 | 11 | 7 | 279 mV/ps | 0.0 |
| 1.263 | 0.0186 | -259.3 | Q, new level stored | -258.1 | Q, new level stored | 1.1 | 7 | 6 | 149 mV/ps | 0.0 |
| 1.263 | 0.07 | -235.8 | Q, new level stored | -235.1 | Q, new level stored | 0.7 | 7 | 3 | 179 mV/ps | 0.0 |
| 1.263 | 0.11 | -221.1 | Q, new level stored | -220.3 | Q, new level stored | 0.8 | 6 | 3 | 142 mV/ps | 0.0 |
| 1.263 | 0.16 | -207.1 | Q, new level stored | -205.7 | Q, new level stored | 1.4 | 6 | 7 | 107 mV/ps | 0.0 |
| 1.263 | 0.23 | -190.6 | Q, new level stored | -189.9 | Q, new level stored | 0.7 | 7 | 4 | 308 mV/ps | 0.0 |
| 1.263 | 0.33 | -172.2 | Q, new level stored | -171.5 | Q, new level stored | 0.7 | 7 | 3 | 271 mV/ps | 0.0 |
| 1.263 | 0.51636 | -146.6 | Q, new level stored | -146.1 | Q, new level stored | 0.5 | 7 | 5 | 237 mV/ps | 0.0 |
| 1.263 | 0.8 | -119.5 | Q, new level stored | -118.6 | Q, new level stored | 0.9 | 9 | 7 | 180 mV/ps | 0.0 |
| 1.263 | 1.263 | -89.0 | Q, new level stored | -88.2 | Q, new level stored | 0.8 | 10 | 7 | 195 mV/ps | 0.0 |
| 1.263 | 1.85 | -63.3 | Q, new level stored | -62.4 | Q, new level stored | 0.9 | 10 | 8 | 177 mV/ps | 0.0 |
| 1.263 | 2.5074 | -43.2 | Q, new level stored | -42.4 | Q, new level stored | 0.8 | 11 | 8 | 201 mV/ps | 0.0 |
| 1.85 | 0.0186 | -303.4 | Q, new level stored | -302.3 | Q, new level stored | 1.1 | 7 | 3 | 202 mV/ps | 0.0 |
| 1.85 | 0.07 | -279.9 | Q, new level stored | -279.3 | Q, new level stored | 0.7 | 6 | 3 | 178 mV/ps | 0.0 |
| 1.85 | 0.11 | -265.3 | Q, new level stored | -264.5 | Q, new level stored | 0.8 | 7 | 3 | 200 mV/ps | 0.0 |
| 1.85 | 0.16 | -250.7 | Q, new level stored | -249.4 | Q, new level stored | 1.4 | 7 | 4 | 89 mV/ps | 0.0 |
| 1.85 | 0.23 | -233.8 | Q, new level stored | -233.0 | Q, new level stored | 0.7 | 6 | 3 | 164 mV/ps | 0.0 |
| 1.85 | 0.33 | -215.5 | Q, new level stored | -214.2 | Q, new level stored | 1.3 | 6 | 7 | 112 mV/ps | 0.0 |
| 1.85 | 0.51636 | -189.4 | Q, new level stored | -188.6 | Q, new level stored | 0.8 | 8 | 4 | 464 mV/ps | 0.0 |
| 1.85 | 0.8 | -161.0 | Q, new level stored | -160.4 | Q, new level stored | 0.6 | 7 | 5 | 293 mV/ps | 0.0 |
| 1.85 | 1.263 | -129.6 | Q, new level stored | -128.7 | Q, new level stored | 0.9 | 7 | 7 | 127 mV/ps | 0.0 |
| 1.85 | 1.85 | -102.9 | Q, new level stored | -101.9 | Q, new level stored | 1.0 | 10 | 6 | 156 mV/ps | 0.0 |
| 1.85 | 2.5074 | -82.0 | Q, new level stored | -81.2 | Q, new level stored | 0.8 | 8 | 7 | 179 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -344.3 | Q, new level stored | -343.2 | Q, new level stored | 1.1 | 7 | 3 | 129 mV/ps | 0.0 |
| 2.5074 | 0.07 | -320.8 | Q, new level stored | -319.3 | Q, new level stored | 1.5 | 6 | 6 | 94.2 mV/ps | 0.0 |
| 2.5074 | 0.11 | -306.1 | Q, new level stored | -305.3 | Q, new level stored | 0.8 | 7 | 4 | 236 mV/ps | 0.0 |
| 2.5074 | 0.16 | -290.9 | Q, new level stored | -289.9 | Q, new level stored | 1.1 | 6 | 7 | 86.3 mV/ps | 0.0 |
| 2.5074 | 0.23 | -274.0 | Q, new level stored | -272.9 | Q, new level stored | 1.1 | 6 | 6 | 112 mV/ps | 0.0 |
| 2.5074 | 0.33 | -255.2 | Q, new level stored | -254.3 | Q, new level stored | 0.8 | 7 | 5 | 218 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -228.7 | Q, new level stored | -227.7 | Q, new level stored | 0.9 | 8 | 6 | 173 mV/ps | 0.0 |
| 2.5074 | 0.8 | -199.3 | Q, new level stored | -198.7 | Q, new level stored | 0.7 | 6 | 5 | 135 mV/ps | 0.0 |
| 2.5074 | 1.263 | -167.2 | Q, new level stored | -166.7 | Q, new level stored | 0.5 | 11 | 6 | 206 mV/ps | 0.0 |
| 2.5074 | 1.85 | -140.0 | Q, new level stored | -138.9 | Q, new level stored | 1.1 | 9 | 12 | 137 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -118.0 | Q, new level stored | -117.3 | Q, new level stored | 0.7 | 9 | 8 | 236 mV/ps | 0.0 |

0 of 121 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (old level stored, new level stored), and the bound names the one that set it.

The other history (new level stored) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 64 of 64 entries.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -82.1 | Q, new level stored | -82.1 | Q, new level stored | 0.0 | 25 | 9 | no edge at the failing end | 0.0 |
| 0.0186 | 0.07 | -72.5 | Q, new level stored | -72.5 | Q, new level stored | 0.0 | 21 | 5 | no edge at the failing end | 0.0 |
| 0.0186 | 0.33 | -63.1 | Q, new level stored | -62.8 | Q, new level stored | 0.3 | 15 | 8 | 195 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -60.6 | Q, new level stored | -60.2 | Q, new level stored | 0.3 | 13 | 8 | 91 mV/ps | 0.0 |
| 0.0186 | 0.8 | -59.2 | Q, new level stored | -58.7 | Q, new level stored | 0.5 | 12 | 9 | 77.3 mV/ps | 0.0 |
| 0.0186 | 1.263 | -59.9 | Q, new level stored | -59.0 | Q, new level stored | 0.9 | 10 | 9 | 66.7 mV/ps | 0.0 |
| 0.0186 | 1.85 | -63.4 | Q, new level stored | -62.5 | Q, new level stored | 0.9 | 10 | 9 | 68.7 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -69.6 | Q, new level stored | -68.7 | Q, new level stored | 0.9 | 9 | 8 | 63.4 mV/ps | 0.0 |
| 0.11 | 0.0186 | -116.9 | Q, new level stored | -116.9 | Q, new level stored | 0.0 | 19 | 3 | no edge at the failing end | 0.0 |
| 0.11 | 0.07 | -107.3 | Q, new level stored | -106.9 | Q, new level stored | 0.4 | 13 | 11 | 221 mV/ps | 0.0 |
| 0.11 | 0.33 | -97.4 | Q, new level stored | -97.4 | Q, new level stored | 0.1 | 7 | 6 | 121 mV/ps | 0.0 |
| 0.11 | 0.51636 | -95.2 | Q, new level stored | -94.8 | Q, new level stored | 0.4 | 6 | 6 | 91.1 mV/ps | 0.0 |
| 0.11 | 0.8 | -93.7 | Q, new level stored | -93.0 | Q, new level stored | 0.7 | 7 | 7 | 66.9 mV/ps | 0.0 |
| 0.11 | 1.263 | -94.3 | Q, new level stored | -93.3 | Q, new level stored | 1.0 | 7 | 9 | 65.7 mV/ps | 0.0 |
| 0.11 | 1.85 | -97.7 | Q, new level stored | -96.8 | Q, new level stored | 0.9 | 7 | 8 | 70.8 mV/ps | 0.0 |
| 0.11 | 2.5074 | -103.6 | Q, new level stored | -102.7 | Q, new level stored | 0.9 | 6 | 9 | 62.8 mV/ps | 0.0 |
| 0.33 | 0.0186 | -163.2 | Q, new level stored | -162.5 | Q, new level stored | 0.8 | 12 | 10 | 114 mV/ps | 0.0 |
| 0.33 | 0.07 | -152.7 | Q, new level stored | -152.7 | Q, new level stored | 0.0 | 7 | 5 | no edge at the failing end | 0.0 |
| 0.33 | 0.33 | -141.8 | Q, new level stored | -141.3 | Q, new level stored | 0.5 | 9 | 7 | 97.9 mV/ps | 0.0 |
| 0.33 | 0.51636 | -139.5 | Q, new level stored | -139.1 | Q, new level stored | 0.4 | 7 | 6 | 108 mV/ps | 0.0 |
| 0.33 | 0.8 | -138.4 | Q, new level stored | -137.7 | Q, new level stored | 0.7 | 5 | 6 | 83.7 mV/ps | 0.0 |
| 0.33 | 1.263 | -138.6 | Q, new level stored | -138.0 | Q, new level stored | 0.6 | 7 | 6 | 82.5 mV/ps | 0.0 |
| 0.33 | 1.85 | -141.8 | Q, new level stored | -141.0 | Q, new level stored | 0.8 | 5 | 6 | 60.7 mV/ps | 0.0 |
| 0.33 | 2.5074 | -148.0 | Q, new level stored | -147.1 | Q, new level stored | 0.9 | 5 | 9 | 69.5 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -188.2 | Q, new level stored | -188.2 | Q, new level stored | 0.0 | 8 | 2 | no edge at the failing end | 0.0 |
| 0.51636 | 0.07 | -177.2 | Q, new level stored | -177.2 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.51636 | 0.33 | -165.4 | Q, new level stored | -164.9 | Q, new level stored | 0.5 | 9 | 6 | 92 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -162.8 | Q, new level stored | -162.4 | Q, new level stored | 0.4 | 7 | 6 | 80.8 mV/ps | 0.0 |
| 0.51636 | 0.8 | -161.6 | Q, new level stored | -161.1 | Q, new level stored | 0.6 | 7 | 7 | 91.2 mV/ps | 0.0 |
| 0.51636 | 1.263 | -162.2 | Q, new level stored | -161.1 | Q, new level stored | 1.1 | 5 | 6 | 61.2 mV/ps | 0.0 |
| 0.51636 | 1.85 | -165.4 | Q, new level stored | -164.6 | Q, new level stored | 0.8 | 7 | 7 | 64.3 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -171.2 | Q, new level stored | -170.2 | Q, new level stored | 1.0 | 6 | 7 | 53.7 mV/ps | 0.0 |
| 0.8 | 0.0186 | -216.7 | Q, new level stored | -216.7 | Q, new level stored | 0.0 | 9 | 2 | no edge at the failing end | 0.0 |
| 0.8 | 0.07 | -205.7 | Q, new level stored | -205.7 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 0.8 | 0.33 | -192.4 | Q, new level stored | -191.9 | Q, new level stored | 0.5 | 9 | 5 | 160 mV/ps | 0.0 |
| 0.8 | 0.51636 | -189.3 | Q, new level stored | -188.4 | Q, new level stored | 0.9 | 6 | 6 | 65.6 mV/ps | 0.0 |
| 0.8 | 0.8 | -187.7 | Q, new level stored | -187.0 | Q, new level stored | 0.6 | 7 | 5 | 75.7 mV/ps | 0.0 |
| 0.8 | 1.263 | -188.3 | Q, new level stored | -187.4 | Q, new level stored | 0.8 | 7 | 7 | 72.3 mV/ps | 0.0 |
| 0.8 | 1.85 | -191.9 | Q, new level stored | -190.8 | Q, new level stored | 1.0 | 7 | 8 | 63.8 mV/ps | 0.0 |
| 0.8 | 2.5074 | -197.6 | Q, new level stored | -196.4 | Q, new level stored | 1.2 | 6 | 6 | 55.4 mV/ps | 0.0 |
| 1.263 | 0.0186 | -251.2 | Q, new level stored | -251.2 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 1.263 | 0.07 | -239.7 | Q, new level stored | -239.5 | Q, new level stored | 0.2 | 7 | 3 | 215 mV/ps | 0.0 |
| 1.263 | 0.33 | -224.1 | Q, new level stored | -224.1 | Q, new level stored | 0.0 | 9 | 3 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -220.8 | Q, new level stored | -220.5 | Q, new level stored | 0.4 | 7 | 4 | 79.7 mV/ps | 0.0 |
| 1.263 | 0.8 | -219.2 | Q, new level stored | -218.0 | Q, new level stored | 1.2 | 7 | 9 | 58.1 mV/ps | 0.0 |
| 1.263 | 1.263 | -219.2 | Q, new level stored | -218.0 | Q, new level stored | 1.2 | 7 | 6 | 54.9 mV/ps | 0.0 |
| 1.263 | 1.85 | -222.8 | Q, new level stored | -221.4 | Q, new level stored | 1.5 | 7 | 7 | 57.9 mV/ps | 0.0 |
| 1.263 | 2.5074 | -228.6 | Q, new level stored | -227.0 | Q, new level stored | 1.6 | 5 | 7 | 49.3 mV/ps | 0.0 |
| 1.85 | 0.0186 | -283.4 | Q, new level stored | -283.4 | Q, new level stored | 0.0 | 8 | 5 | no edge at the failing end | 0.0 |
| 1.85 | 0.07 | -270.5 | Q, new level stored | -270.5 | Q, new level stored | 0.0 | 6 | 3 | no edge at the failing end | 0.0 |
| 1.85 | 0.33 | -253.4 | Q, new level stored | -253.4 | Q, new level stored | 0.0 | 8 | 3 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -250.2 | Q, new level stored | -249.2 | Q, new level stored | 1.0 | 8 | 8 | 60.9 mV/ps | 0.0 |
| 1.85 | 0.8 | -248.0 | Q, new level stored | -246.6 | Q, new level stored | 1.3 | 6 | 6 | 57.9 mV/ps | 0.0 |
| 1.85 | 1.263 | -247.9 | Q, new level stored | -246.7 | Q, new level stored | 1.2 | 7 | 5 | 80.6 mV/ps | 0.0 |
| 1.85 | 1.85 | -250.9 | Q, new level stored | -249.4 | Q, new level stored | 1.5 | 7 | 9 | 53.2 mV/ps | 0.0 |
| 1.85 | 2.5074 | -256.7 | Q, new level stored | -255.0 | Q, new level stored | 1.7 | 7 | 6 | 47.6 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -310.5 | Q, new level stored | -310.5 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 2.5074 | 0.07 | -297.6 | Q, new level stored | -297.6 | Q, new level stored | 0.0 | 7 | 2 | no edge at the failing end | 0.0 |
| 2.5074 | 0.33 | -279.1 | Q, new level stored | -279.0 | Q, old level stored | 0.0 | 9 | 3 | 49.4 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -274.6 | Q, new level stored | -274.2 | Q, old level stored | 0.4 | 6 | 5 | 47.2 mV/ps | 0.0 |
| 2.5074 | 0.8 | -271.6 | Q, new level stored | -270.9 | Q, old level stored | 0.7 | 7 | 5 | 45.2 mV/ps | 0.0 |
| 2.5074 | 1.263 | -271.5 | Q, new level stored | -270.2 | Q, new level stored | 1.3 | 7 | 9 | 52.4 mV/ps | 0.0 |
| 2.5074 | 1.85 | -274.6 | Q, new level stored | -273.6 | Q, new level stored | 1.0 | 6 | 5 | 79.8 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -279.6 | Q, new level stored | -278.5 | Q, new level stored | 1.1 | 7 | 5 | 56.4 mV/ps | 0.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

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
| recovery rise RESET_B | 88 | 3 | 0 | 4.6 at (0, 0) |
| removal rise RESET_B | 40 | 0 | 0 | 0.1 at (4, 7) |
| setup rise D | 100 | 0 | 0 | 1.3 at (0, 0) |
| setup fall D | 35 | 10 | 3 | 17.1 at (0, 6) |
| hold rise D | 121 | 0 | 0 | 0.0 at (10, 3) |
| hold fall D | 64 | 0 | 0 | 0.0 at (7, 4) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 88 | 6.3 | 9.5 |
| removal rise RESET_B | 40 | 8.1 | 6.5 |
| setup rise D | 100 | 5.2 | 6.7 |
| setup fall D | 35 | 6.5 | 9.5 |
| hold rise D | 121 | 9.0 | 6.4 |
| hold fall D | 64 | 8.2 | 6.0 |
| pulse low GATE_N | 22 | 3.2 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 15.8 |
| removal | 14.5 |
| setup | 13.0 |
| hold | 15.0 |
| all | 14.5 |
| min pulse width | 5.1 |
| CPU seconds per run | 0.34 |

The run made 6679 ngspice runs in 5910 processes (2 more came from the cache, and 0 cache entries could not be read and were rerun) in 37.9 CPU minutes on 7 workers. The results use the records of run tt-20261222T232742Z, 6679 ngspice runs in 37.9 CPU minutes.
