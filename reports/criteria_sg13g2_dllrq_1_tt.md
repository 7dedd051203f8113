# Constraints of sg13g2_dllrq_1 at tt

Run tt-20261222T175015Z: tt, 1.2 V, 25 C, tau 196.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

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

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 75.0 | Q | 86.6 | Q | 11.6 | 16 | 9 | 1.54 ps/ps | 1.3 |
| 0.0186 | 0.11 | 37.1 | Q | 46.9 | Q | 9.8 | 10 | 5 | 1.75 ps/ps | 1.1 |
| 0.0186 | 0.16 | 22.7 | Q | 31.6 | Q | 8.9 | 10 | 6 | 2.08 ps/ps | 0.9 |
| 0.0186 | 0.23 | 6.4 | Q | 14.7 | Q | 8.3 | 6 | 5 | 2.29 ps/ps | 0.9 |
| 0.0186 | 0.33 | -12.0 | Q | -4.5 | Q | 7.5 | 5 | 5 | 2.66 ps/ps | 0.7 |
| 0.0186 | 0.51636 | -36.9 | Q | -30.6 | Q | 6.3 | 8 | 5 | 3.33 ps/ps | 0.6 |
| 0.0186 | 0.8 | -62.4 | Q | -57.0 | Q | 5.3 | 7 | 4 | 3.72 ps/ps | 0.5 |
| 0.0186 | 1.263 | -90.3 | Q | -84.5 | Q | 5.8 | 7 | 5 | 3.47 ps/ps | 0.6 |
| 0.0186 | 1.85 | -114.0 | Q | -106.7 | Q | 7.3 | 7 | 5 | 2.77 ps/ps | 0.7 |
| 0.0186 | 2.5074 | -132.7 | Q | -123.3 | Q | 9.5 | 6 | 6 | 2.21 ps/ps | 0.9 |
| 0.07 | 0.0186 | 96.8 | Q | 106.9 | Q | 10.1 | 9 | 5 | 1.87 ps/ps | 1.2 |
| 0.07 | 0.11 | 58.7 | Q | 67.4 | Q | 8.7 | 10 | 5 | 1.99 ps/ps | 1.1 |
| 0.07 | 0.16 | 44.1 | Q | 52.3 | Q | 8.1 | 3 | 5 | 2.45 ps/ps | 0.9 |
| 0.07 | 0.23 | 28.0 | Q | 35.4 | Q | 7.4 | 3 | 5 | 2.71 ps/ps | 0.8 |
| 0.07 | 0.33 | 9.7 | Q | 16.4 | Q | 6.7 | 3 | 4 | 3.02 ps/ps | 0.7 |
| 0.07 | 0.51636 | -15.1 | Q | -9.5 | Q | 5.6 | 3 | 4 | 4 ps/ps | 0.6 |
| 0.07 | 0.8 | -40.9 | Q | -35.9 | Q | 5.1 | 5 | 5 | 4.22 ps/ps | 0.5 |
| 0.07 | 1.263 | -68.6 | Q | -63.4 | Q | 5.3 | 3 | 5 | 3.94 ps/ps | 0.6 |
| 0.07 | 1.85 | -92.3 | Q | -85.8 | Q | 6.6 | 2 | 5 | 3.25 ps/ps | 0.7 |
| 0.07 | 2.5074 | -111.1 | Q | -102.5 | Q | 8.6 | 2 | 5 | 2.49 ps/ps | 0.9 |
| 0.16 | 0.0186 | 124.5 | Q | 133.3 | Q | 8.9 | 9 | 5 | 2.28 ps/ps | 1.1 |
| 0.16 | 0.11 | 86.4 | Q | 94.1 | Q | 7.7 | 3 | 4 | 2.6 ps/ps | 1.0 |
| 0.16 | 0.16 | 72.0 | Q | 79.0 | Q | 7.0 | 3 | 5 | 3.01 ps/ps | 0.8 |
| 0.16 | 0.23 | 55.8 | Q | 62.3 | Q | 6.5 | 3 | 4 | 3.25 ps/ps | 0.8 |
| 0.16 | 0.33 | 37.5 | Q | 43.5 | Q | 6.0 | 3 | 4 | 3.67 ps/ps | 0.7 |
| 0.16 | 0.51636 | 12.6 | Q | 17.7 | Q | 5.1 | 3 | 5 | 4.34 ps/ps | 0.6 |
| 0.16 | 0.8 | -13.5 | Q | -9.0 | Q | 4.5 | 3 | 5 | 4.9 ps/ps | 0.5 |
| 0.16 | 1.263 | -41.6 | Q | -37.1 | Q | 4.5 | 5 | 5 | 4.67 ps/ps | 0.5 |
| 0.16 | 1.85 | -65.6 | Q | -59.9 | Q | 5.7 | 5 | 5 | 3.93 ps/ps | 0.6 |
| 0.16 | 2.5074 | -84.4 | Q | -77.1 | Q | 7.3 | 2 | 5 | 3.04 ps/ps | 0.8 |
| 0.23 | 0.0186 | 140.7 | Q | 148.8 | Q | 8.1 | 6 | 5 | 2.54 ps/ps | 1.1 |
| 0.23 | 0.11 | 102.6 | Q | 109.6 | Q | 6.9 | 3 | 4 | 3.2 ps/ps | 0.8 |
| 0.23 | 0.16 | 88.2 | Q | 94.5 | Q | 6.3 | 2 | 4 | 3.32 ps/ps | 0.8 |
| 0.23 | 0.23 | 72.1 | Q | 77.8 | Q | 5.7 | 2 | 4 | 3.65 ps/ps | 0.7 |
| 0.23 | 0.33 | 53.8 | Q | 59.1 | Q | 5.4 | 2 | 4 | 3.86 ps/ps | 0.7 |
| 0.23 | 0.51636 | 28.6 | Q | 33.4 | Q | 4.7 | 4 | 4 | 4.63 ps/ps | 0.6 |
| 0.23 | 0.8 | 2.4 | Q | 6.5 | Q | 4.1 | 3 | 4 | 5.38 ps/ps | 0.5 |
| 0.23 | 1.263 | -26.1 | Q | -21.9 | Q | 4.2 | 5 | 4 | 5.05 ps/ps | 0.5 |
| 0.23 | 1.85 | -50.2 | Q | -45.0 | Q | 5.2 | 3 | 5 | 4.37 ps/ps | 0.6 |
| 0.23 | 2.5074 | -69.1 | Q | -62.5 | Q | 6.6 | 3 | 5 | 3.53 ps/ps | 0.8 |
| 0.42 | 0.0186 | 174.0 | Q | 181.0 | Q | 7.1 | 5 | 4 | 3.21 ps/ps | 0.9 |
| 0.42 | 0.11 | 135.9 | Q | 142.0 | Q | 6.1 | 3 | 4 | 3.35 ps/ps | 0.9 |
| 0.42 | 0.16 | 121.5 | Q | 127.0 | Q | 5.5 | 2 | 4 | 3.92 ps/ps | 0.8 |
| 0.42 | 0.23 | 105.0 | Q | 110.4 | Q | 5.4 | 3 | 4 | 4.38 ps/ps | 0.7 |
| 0.42 | 0.33 | 87.2 | Q | 91.7 | Q | 4.5 | 2 | 5 | 5.01 ps/ps | 0.6 |
| 0.42 | 0.51636 | 61.6 | Q | 65.8 | Q | 4.3 | 5 | 5 | 5.77 ps/ps | 0.5 |
| 0.42 | 0.8 | 34.9 | Q | 38.6 | Q | 3.6 | 5 | 4 | 6.24 ps/ps | 0.5 |
| 0.42 | 1.263 | 5.7 | Q | 9.4 | Q | 3.7 | 5 | 5 | 6.46 ps/ps | 0.5 |
| 0.42 | 1.85 | -18.7 | Q | -14.4 | Q | 4.3 | 5 | 5 | 5.2 ps/ps | 0.6 |
| 0.42 | 2.5074 | -37.9 | Q | -32.5 | Q | 5.4 | 3 | 5 | 4.33 ps/ps | 0.7 |
| 0.51636 | 0.0186 | 187.9 | Q | 194.4 | Q | 6.6 | 4 | 5 | 3.39 ps/ps | 0.9 |
| 0.51636 | 0.11 | 149.8 | Q | 155.4 | Q | 5.6 | 2 | 4 | 4.04 ps/ps | 0.8 |
| 0.51636 | 0.16 | 135.0 | Q | 140.6 | Q | 5.5 | 3 | 4 | 4.38 ps/ps | 0.7 |
| 0.51636 | 0.23 | 119.2 | Q | 123.9 | Q | 4.7 | 2 | 4 | 4.75 ps/ps | 0.7 |
| 0.51636 | 0.33 | 100.6 | Q | 105.1 | Q | 4.6 | 5 | 5 | 5.28 ps/ps | 0.6 |
| 0.51636 | 0.51636 | 75.2 | Q | 79.2 | Q | 4.0 | 3 | 5 | 5.94 ps/ps | 0.5 |
| 0.51636 | 0.8 | 48.2 | Q | 51.8 | Q | 3.6 | 5 | 4 | 6.93 ps/ps | 0.5 |
| 0.51636 | 1.263 | 18.7 | Q | 22.3 | Q | 3.6 | 3 | 5 | 6.28 ps/ps | 0.5 |
| 0.51636 | 1.85 | -6.1 | Q | -2.0 | Q | 4.1 | 5 | 5 | 5.57 ps/ps | 0.6 |
| 0.51636 | 2.5074 | -25.5 | Q | -20.3 | Q | 5.1 | 3 | 5 | 4.52 ps/ps | 0.7 |
| 0.8 | 0.0186 | 222.0 | Q | 227.7 | Q | 5.6 | 3 | 5 | 4.14 ps/ps | 0.9 |
| 0.8 | 0.11 | 183.9 | Q | 188.6 | Q | 4.7 | 3 | 4 | 4.74 ps/ps | 0.8 |
| 0.8 | 0.16 | 169.2 | Q | 173.5 | Q | 4.3 | 3 | 5 | 5.19 ps/ps | 0.7 |
| 0.8 | 0.23 | 152.6 | Q | 157.1 | Q | 4.5 | 5 | 5 | 5.47 ps/ps | 0.7 |
| 0.8 | 0.33 | 133.9 | Q | 138.1 | Q | 4.2 | 2 | 5 | 6.28 ps/ps | 0.6 |
| 0.8 | 0.51636 | 108.5 | Q | 112.0 | Q | 3.4 | 2 | 5 | 7.09 ps/ps | 0.5 |
| 0.8 | 0.8 | 80.9 | Q | 83.9 | Q | 3.0 | 5 | 4 | 8.02 ps/ps | 0.4 |
| 0.8 | 1.263 | 50.7 | Q | 53.7 | Q | 3.0 | 5 | 4 | 8.01 ps/ps | 0.4 |
| 0.8 | 1.85 | 25.3 | Q | 28.7 | Q | 3.4 | 5 | 5 | 6.01 ps/ps | 0.6 |
| 0.8 | 2.5074 | 5.4 | Q | 9.6 | Q | 4.2 | 5 | 5 | 5.38 ps/ps | 0.7 |
| 1.263 | 0.0186 | 265.9 | Q | 270.7 | Q | 4.9 | 3 | 5 | 5.02 ps/ps | 0.8 |
| 1.263 | 0.11 | 227.2 | Q | 231.7 | Q | 4.5 | 3 | 4 | 5.67 ps/ps | 0.7 |
| 1.263 | 0.16 | 212.4 | Q | 216.6 | Q | 4.1 | 3 | 4 | 6 ps/ps | 0.7 |
| 1.263 | 0.23 | 195.9 | Q | 199.8 | Q | 4.0 | 3 | 5 | 6.55 ps/ps | 0.6 |
| 1.263 | 0.33 | 177.2 | Q | 180.5 | Q | 3.3 | 3 | 5 | 7.35 ps/ps | 0.6 |
| 1.263 | 0.51636 | 150.7 | Q | 154.1 | Q | 3.4 | 5 | 5 | 8.19 ps/ps | 0.5 |
| 1.263 | 0.8 | 123.0 | Q | 125.5 | Q | 2.4 | 2 | 5 | 9.15 ps/ps | 0.4 |
| 1.263 | 1.263 | 91.4 | Q | 93.8 | Q | 2.4 | 7 | 4 | 9.7 ps/ps | 0.4 |
| 1.263 | 1.85 | 64.9 | Q | 67.6 | Q | 2.7 | 7 | 4 | 8.26 ps/ps | 0.5 |
| 1.263 | 2.5074 | 44.4 | Q | 47.6 | Q | 3.2 | 5 | 5 | 6.98 ps/ps | 0.6 |
| 1.85 | 0.0186 | 310.3 | Q | 314.6 | Q | 4.4 | 3 | 5 | 5.94 ps/ps | 0.8 |
| 1.85 | 0.11 | 271.6 | Q | 275.1 | Q | 3.5 | 3 | 5 | 7.22 ps/ps | 0.6 |
| 1.85 | 0.16 | 256.8 | Q | 260.0 | Q | 3.1 | 3 | 4 | 7.46 ps/ps | 0.6 |
| 1.85 | 0.23 | 240.2 | Q | 242.8 | Q | 2.6 | 2 | 5 | 8.05 ps/ps | 0.6 |
| 1.85 | 0.33 | 220.5 | Q | 223.7 | Q | 3.2 | 5 | 5 | 8.29 ps/ps | 0.5 |
| 1.85 | 0.51636 | 193.9 | Q | 196.6 | Q | 2.6 | 2 | 5 | 9.37 ps/ps | 0.5 |
| 1.85 | 0.8 | 164.7 | Q | 167.2 | Q | 2.5 | 5 | 5 | 10.8 ps/ps | 0.4 |
| 1.85 | 1.263 | 132.4 | Q | 134.7 | Q | 2.3 | 5 | 5 | 11.3 ps/ps | 0.4 |
| 1.85 | 1.85 | 105.1 | Q | 107.2 | Q | 2.2 | 5 | 5 | 10.5 ps/ps | 0.4 |
| 1.85 | 2.5074 | 83.5 | Q | 86.0 | Q | 2.5 | 5 | 5 | 9.38 ps/ps | 0.5 |
| 2.5074 | 0.0186 | 352.2 | Q | 355.7 | Q | 3.4 | 2 | 5 | 6.72 ps/ps | 0.7 |
| 2.5074 | 0.11 | 312.8 | Q | 316.2 | Q | 3.4 | 3 | 4 | 7.57 ps/ps | 0.7 |
| 2.5074 | 0.16 | 298.0 | Q | 300.5 | Q | 2.5 | 2 | 4 | 8.74 ps/ps | 0.6 |
| 2.5074 | 0.23 | 280.0 | Q | 283.5 | Q | 3.5 | 5 | 5 | 8.41 ps/ps | 0.6 |
| 2.5074 | 0.33 | 261.6 | Q | 263.1 | Q | 1.5 | 2 | 4 | 10.6 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 233.2 | Q | 236.1 | Q | 2.8 | 5 | 5 | 10.4 ps/ps | 0.5 |
| 2.5074 | 0.8 | 203.5 | Q | 205.8 | Q | 2.4 | 3 | 5 | 12.6 ps/ps | 0.4 |
| 2.5074 | 1.263 | 170.3 | Q | 172.2 | Q | 1.8 | 5 | 5 | 15.3 ps/ps | 0.3 |
| 2.5074 | 1.85 | 142.3 | Q | 144.0 | Q | 1.7 | 5 | 4 | 12.7 ps/ps | 0.4 |
| 2.5074 | 2.5074 | 120.1 | Q | 122.0 | Q | 1.9 | 5 | 5 | 11.4 ps/ps | 0.4 |

0 of 100 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to GATE_N

Margin criterion: every output's delay from the D edge at most 10% over its own delay at a relaxed offset.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 85.2 | Q | 90.1 | Q | 4.9 | 15 | 10 | 4.97 ps/ps | 0.3 |
| 0.0186 | 0.07 | 74.8 | Q | 79.6 | Q | 4.8 | 10 | 5 | 4.81 ps/ps | 0.4 |
| 0.0186 | 0.23 | 67.4 | Q | 80.0 | Q | 12.5 | 10 | 9 | 1.33 ps/ps | 1.3 |
| 0.0186 | 0.51636 | 63.3 | Q | 97.7 | Q | 34.4 | 8 | 15 | 0.476 ps/ps | 3.6, solved 3.4 |
| 0.0186 | 0.8 | 62.0 | Q | 121.1 | Q | 59.1 | 8 | 14 | 0.27 ps/ps | 6.4, solved 5.4 |
| 0.0186 | 1.263 | 62.5 | Q | 163.1 | Q | 100.6 | 7 | 14 | 0.168 ps/ps | 10.3, solved 8.7, ill-conditioned |
| 0.0186 | 2.5074 | 72.3 | Q | 283.0 | Q | 210.6 | 9 | 16 | 0.0912 ps/ps | 18.9, solved 17.1, ill-conditioned |
| 0.16 | 0.0186 | 133.4 | Q | 137.7 | Q | 4.3 | 9 | 5 | 6.62 ps/ps | 0.3 |
| 0.16 | 0.07 | 123.1 | Q | 127.0 | Q | 4.0 | 9 | 5 | 6.5 ps/ps | 0.3 |
| 0.16 | 0.23 | 115.1 | Q | 124.5 | Q | 9.4 | 5 | 5 | 2 ps/ps | 1.1 |
| 0.16 | 0.51636 | 110.9 | Q | 136.8 | Q | 25.9 | 3 | 5 | 0.751 ps/ps | 3.0 |
| 0.16 | 0.8 | 110.2 | Q | 154.4 | Q | 44.2 | 2 | 12 | 0.444 ps/ps | 5.1, solved 4.8 |
| 0.16 | 1.263 | 110.2 | Q | 187.5 | Q | 77.3 | 5 | 12 | 0.268 ps/ps | 8.4, solved 7.5 |
| 0.16 | 2.5074 | 120.0 | Q | 284.5 | Q | 164.5 | 3 | 12 | 0.137 ps/ps | 16.5, solved 14.5, ill-conditioned |
| 0.51636 | 0.0186 | 190.9 | Q | 194.9 | Q | 4.0 | 8 | 5 | 8.56 ps/ps | 0.3 |
| 0.51636 | 0.07 | 180.6 | Q | 183.6 | Q | 3.0 | 2 | 5 | 8.54 ps/ps | 0.3 |
| 0.51636 | 0.23 | 170.5 | Q | 177.1 | Q | 6.6 | 5 | 5 | 3.15 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 165.9 | Q | 183.9 | Q | 18.0 | 3 | 6 | 1.18 ps/ps | 2.4 |
| 0.51636 | 0.8 | 164.3 | Q | 196.0 | Q | 31.7 | 5 | 5 | 0.736 ps/ps | 3.9 |
| 0.51636 | 1.263 | 165.4 | Q | 220.7 | Q | 55.3 | 3 | 10 | 0.444 ps/ps | 6.5, solved 6.4 |
| 0.51636 | 2.5074 | 174.7 | Q | 296.1 | Q | 121.5 | 3 | 12 | 0.221 ps/ps | 13.1, solved 11.8 |
| 1.263 | 0.0186 | 254.9 | Q | 258.1 | Q | 3.2 | 7 | 5 | 10.4 ps/ps | 0.3 |
| 1.263 | 0.07 | 242.1 | Q | 245.8 | Q | 3.7 | 5 | 5 | 10.3 ps/ps | 0.3 |
| 1.263 | 0.23 | 230.3 | Q | 235.2 | Q | 4.9 | 5 | 5 | 4.58 ps/ps | 0.8 |
| 1.263 | 0.51636 | 224.0 | Q | 236.3 | Q | 12.3 | 5 | 6 | 1.87 ps/ps | 1.9 |
| 1.263 | 0.8 | 221.8 | Q | 243.3 | Q | 21.4 | 3 | 4 | 1.17 ps/ps | 3.1 |
| 1.263 | 1.263 | 222.3 | Q | 260.6 | Q | 38.3 | 3 | 5 | 0.721 ps/ps | 5.0 |
| 1.263 | 2.5074 | 231.6 | Q | 319.4 | Q | 87.8 | 3 | 10 | 0.365 ps/ps | 9.8, solved 9.7 |
| 2.5074 | 0.0186 | 315.0 | Q | 317.7 | Q | 2.7 | 7 | 5 | 13.3 ps/ps | 0.3 |
| 2.5074 | 0.07 | 302.3 | Q | 304.8 | Q | 2.6 | 2 | 5 | 11 ps/ps | 0.4 |
| 2.5074 | 0.23 | 286.8 | Q | 290.1 | Q | 3.3 | 5 | 5 | 8.28 ps/ps | 0.5 |
| 2.5074 | 0.51636 | 277.7 | Q | 286.5 | Q | 8.8 | 5 | 4 | 2.77 ps/ps | 1.5 |
| 2.5074 | 0.8 | 275.5 | Q | 289.4 | Q | 13.9 | 2 | 6 | 1.72 ps/ps | 2.5 |
| 2.5074 | 1.263 | 274.7 | Q | 301.8 | Q | 27.1 | 5 | 5 | 1.06 ps/ps | 4.0 |
| 2.5074 | 2.5074 | 283.2 | Q | 347.6 | Q | 64.3 | 3 | 5 | 0.534 ps/ps | 8.0 |

3 of 35 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -74.8 | Q | -73.9 | Q | 1.0 | 16 | 9 | 123 mV/ps | 0.0 |
| 0.0186 | 0.07 | -51.7 | Q | -50.8 | Q | 0.8 | 10 | 4 | 165 mV/ps | 0.0 |
| 0.0186 | 0.11 | -37.0 | Q | -36.2 | Q | 0.8 | 10 | 4 | 159 mV/ps | 0.0 |
| 0.0186 | 0.16 | -22.5 | Q | -21.6 | Q | 0.8 | 7 | 3 | 154 mV/ps | 0.0 |
| 0.0186 | 0.23 | -6.2 | Q | -5.4 | Q | 0.8 | 6 | 3 | 165 mV/ps | 0.0 |
| 0.0186 | 0.33 | 12.1 | Q | 13.0 | Q | 0.8 | 5 | 3 | 145 mV/ps | 0.0 |
| 0.0186 | 0.51636 | 36.9 | Q | 37.8 | Q | 0.8 | 8 | 3 | 159 mV/ps | 0.0 |
| 0.0186 | 0.8 | 62.7 | Q | 63.6 | Q | 0.8 | 7 | 3 | 165 mV/ps | 0.0 |
| 0.0186 | 1.263 | 90.7 | Q | 91.5 | Q | 0.8 | 7 | 2 | 160 mV/ps | 0.0 |
| 0.0186 | 1.85 | 114.1 | Q | 114.9 | Q | 0.8 | 8 | 2 | 287 mV/ps | 0.0 |
| 0.0186 | 2.5074 | 133.2 | Q | 134.0 | Q | 0.8 | 6 | 2 | 210 mV/ps | 0.0 |
| 0.07 | 0.0186 | -96.3 | Q | -95.5 | Q | 0.7 | 9 | 4 | 152 mV/ps | 0.0 |
| 0.07 | 0.07 | -73.1 | Q | -72.3 | Q | 0.8 | 10 | 4 | 160 mV/ps | 0.0 |
| 0.07 | 0.11 | -58.5 | Q | -57.7 | Q | 0.8 | 3 | 3 | 173 mV/ps | 0.0 |
| 0.07 | 0.16 | -44.1 | Q | -43.3 | Q | 0.9 | 4 | 4 | 146 mV/ps | 0.0 |
| 0.07 | 0.23 | -27.9 | Q | -27.0 | Q | 0.9 | 2 | 3 | 153 mV/ps | 0.0 |
| 0.07 | 0.33 | -9.5 | Q | -8.8 | Q | 0.7 | 2 | 3 | 184 mV/ps | 0.0 |
| 0.07 | 0.51636 | 15.3 | Q | 16.0 | Q | 0.7 | 2 | 3 | 199 mV/ps | 0.0 |
| 0.07 | 0.8 | 41.0 | Q | 41.9 | Q | 0.9 | 3 | 3 | 157 mV/ps | 0.0 |
| 0.07 | 1.263 | 68.9 | Q | 69.6 | Q | 0.7 | 3 | 4 | 199 mV/ps | 0.0 |
| 0.07 | 1.85 | 92.8 | Q | 93.5 | Q | 0.7 | 2 | 2 | 169 mV/ps | 0.0 |
| 0.07 | 2.5074 | 111.3 | Q | 112.6 | Q | 1.3 | 5 | 3 | 145 mV/ps | 0.0 |
| 0.11 | 0.0186 | -110.2 | Q | -109.2 | Q | 1.0 | 9 | 4 | 128 mV/ps | 0.0 |
| 0.11 | 0.07 | -86.8 | Q | -85.7 | Q | 1.0 | 3 | 3 | 115 mV/ps | 0.0 |
| 0.11 | 0.11 | -72.3 | Q | -71.3 | Q | 1.0 | 3 | 3 | 138 mV/ps | 0.0 |
| 0.11 | 0.16 | -57.8 | Q | -56.9 | Q | 0.9 | 3 | 3 | 156 mV/ps | 0.0 |
| 0.11 | 0.23 | -41.5 | Q | -40.9 | Q | 0.7 | 3 | 3 | 195 mV/ps | 0.0 |
| 0.11 | 0.33 | -23.4 | Q | -22.5 | Q | 0.9 | 4 | 3 | 143 mV/ps | 0.0 |
| 0.11 | 0.51636 | 1.6 | Q | 2.3 | Q | 0.7 | 2 | 3 | 166 mV/ps | 0.0 |
| 0.11 | 0.8 | 27.4 | Q | 28.3 | Q | 0.9 | 3 | 3 | 148 mV/ps | 0.0 |
| 0.11 | 1.263 | 55.3 | Q | 56.3 | Q | 1.0 | 3 | 3 | 180 mV/ps | 0.0 |
| 0.11 | 1.85 | 79.2 | Q | 80.0 | Q | 0.8 | 3 | 4 | 203 mV/ps | 0.0 |
| 0.11 | 2.5074 | 98.2 | Q | 98.8 | Q | 0.6 | 2 | 4 | 243 mV/ps | 0.0 |
| 0.16 | 0.0186 | -124.0 | Q | -123.0 | Q | 1.0 | 6 | 2 | 114 mV/ps | 0.0 |
| 0.16 | 0.07 | -100.8 | Q | -99.8 | Q | 1.0 | 3 | 3 | 141 mV/ps | 0.0 |
| 0.16 | 0.11 | -86.2 | Q | -85.4 | Q | 0.8 | 3 | 4 | 133 mV/ps | 0.0 |
| 0.16 | 0.16 | -71.9 | Q | -71.0 | Q | 0.8 | 3 | 4 | 180 mV/ps | 0.0 |
| 0.16 | 0.23 | -55.6 | Q | -54.8 | Q | 0.8 | 3 | 4 | 164 mV/ps | 0.0 |
| 0.16 | 0.33 | -37.5 | Q | -36.7 | Q | 0.8 | 3 | 4 | 169 mV/ps | 0.0 |
| 0.16 | 0.51636 | -12.5 | Q | -11.7 | Q | 0.8 | 3 | 3 | 168 mV/ps | 0.0 |
| 0.16 | 0.8 | 13.6 | Q | 14.5 | Q | 1.0 | 3 | 3 | 141 mV/ps | 0.0 |
| 0.16 | 1.263 | 41.9 | Q | 42.6 | Q | 0.8 | 4 | 4 | 180 mV/ps | 0.0 |
| 0.16 | 1.85 | 65.8 | Q | 66.7 | Q | 0.9 | 2 | 3 | 193 mV/ps | 0.0 |
| 0.16 | 2.5074 | 84.8 | Q | 85.5 | Q | 0.7 | 2 | 2 | 244 mV/ps | 0.0 |
| 0.23 | 0.0186 | -140.1 | Q | -139.1 | Q | 1.0 | 5 | 2 | 110 mV/ps | 0.0 |
| 0.23 | 0.07 | -116.9 | Q | -115.9 | Q | 1.0 | 2 | 2 | 144 mV/ps | 0.0 |
| 0.23 | 0.11 | -102.3 | Q | -101.5 | Q | 0.8 | 2 | 2 | 164 mV/ps | 0.0 |
| 0.23 | 0.16 | -87.7 | Q | -86.9 | Q | 0.8 | 3 | 2 | 147 mV/ps | 0.0 |
| 0.23 | 0.23 | -71.7 | Q | -70.9 | Q | 0.8 | 3 | 4 | 166 mV/ps | 0.0 |
| 0.23 | 0.33 | -53.5 | Q | -52.7 | Q | 0.8 | 3 | 4 | 178 mV/ps | 0.0 |
| 0.23 | 0.51636 | -28.5 | Q | -27.7 | Q | 0.8 | 2 | 3 | 199 mV/ps | 0.0 |
| 0.23 | 0.8 | -2.2 | Q | -1.4 | Q | 0.8 | 5 | 3 | 200 mV/ps | 0.0 |
| 0.23 | 1.263 | 26.2 | Q | 27.2 | Q | 1.0 | 3 | 3 | 175 mV/ps | 0.0 |
| 0.23 | 1.85 | 50.4 | Q | 51.2 | Q | 0.8 | 2 | 4 | 194 mV/ps | 0.0 |
| 0.23 | 2.5074 | 69.4 | Q | 70.4 | Q | 1.0 | 2 | 3 | 185 mV/ps | 0.0 |
| 0.42 | 0.0186 | -173.7 | Q | -172.7 | Q | 1.0 | 3 | 2 | 191 mV/ps | 0.0 |
| 0.42 | 0.07 | -150.2 | Q | -149.2 | Q | 1.0 | 3 | 2 | 119 mV/ps | 0.0 |
| 0.42 | 0.11 | -135.6 | Q | -134.7 | Q | 0.8 | 3 | 2 | 149 mV/ps | 0.0 |
| 0.42 | 0.16 | -121.0 | Q | -120.2 | Q | 0.8 | 2 | 2 | 137 mV/ps | 0.0 |
| 0.42 | 0.23 | -104.9 | Q | -104.2 | Q | 0.8 | 2 | 2 | 215 mV/ps | 0.0 |
| 0.42 | 0.33 | -86.6 | Q | -85.8 | Q | 0.8 | 3 | 2 | 176 mV/ps | 0.0 |
| 0.42 | 0.51636 | -61.4 | Q | -60.6 | Q | 0.8 | 3 | 3 | 188 mV/ps | 0.0 |
| 0.42 | 0.8 | -34.8 | Q | -33.9 | Q | 0.9 | 5 | 4 | 164 mV/ps | 0.0 |
| 0.42 | 1.263 | -5.6 | Q | -4.6 | Q | 1.1 | 7 | 3 | 145 mV/ps | 0.0 |
| 0.42 | 1.85 | 18.9 | Q | 19.9 | Q | 0.9 | 5 | 3 | 198 mV/ps | 0.0 |
| 0.42 | 2.5074 | 38.1 | Q | 39.0 | Q | 0.9 | 3 | 4 | 218 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -187.3 | Q | -186.3 | Q | 1.0 | 3 | 2 | 140 mV/ps | 0.0 |
| 0.51636 | 0.07 | -163.8 | Q | -163.3 | Q | 0.5 | 3 | 2 | 254 mV/ps | 0.0 |
| 0.51636 | 0.11 | -149.2 | Q | -148.5 | Q | 0.7 | 3 | 4 | 149 mV/ps | 0.0 |
| 0.51636 | 0.16 | -134.6 | Q | -133.9 | Q | 0.7 | 2 | 2 | 139 mV/ps | 0.0 |
| 0.51636 | 0.23 | -118.5 | Q | -117.9 | Q | 0.6 | 3 | 2 | 235 mV/ps | 0.0 |
| 0.51636 | 0.33 | -100.2 | Q | -99.6 | Q | 0.6 | 3 | 2 | 209 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -75.0 | Q | -74.2 | Q | 0.8 | 2 | 4 | 186 mV/ps | 0.0 |
| 0.51636 | 0.8 | -48.0 | Q | -47.1 | Q | 0.9 | 5 | 4 | 134 mV/ps | 0.0 |
| 0.51636 | 1.263 | -18.7 | Q | -17.6 | Q | 1.1 | 2 | 3 | 143 mV/ps | 0.0 |
| 0.51636 | 1.85 | 6.2 | Q | 7.2 | Q | 1.0 | 5 | 3 | 174 mV/ps | 0.0 |
| 0.51636 | 2.5074 | 25.5 | Q | 26.4 | Q | 0.9 | 3 | 3 | 231 mV/ps | 0.0 |
| 0.8 | 0.0186 | -221.3 | Q | -220.3 | Q | 1.0 | 3 | 1 | 232 mV/ps | 0.0 |
| 0.8 | 0.07 | -197.8 | Q | -197.2 | Q | 0.5 | 3 | 1 | 225 mV/ps | 0.0 |
| 0.8 | 0.11 | -183.1 | Q | -182.4 | Q | 0.7 | 2 | 1 | 240 mV/ps | 0.0 |
| 0.8 | 0.16 | -168.6 | Q | -167.9 | Q | 0.7 | 3 | 1 | 312 mV/ps | 0.0 |
| 0.8 | 0.23 | -152.1 | Q | -151.5 | Q | 0.6 | 3 | 1 | 280 mV/ps | 0.0 |
| 0.8 | 0.33 | -133.7 | Q | -133.1 | Q | 0.6 | 3 | 1 | 369 mV/ps | 0.0 |
| 0.8 | 0.51636 | -108.0 | Q | -107.2 | Q | 0.8 | 3 | 2 | 160 mV/ps | 0.0 |
| 0.8 | 0.8 | -80.6 | Q | -79.7 | Q | 0.9 | 3 | 3 | 172 mV/ps | 0.0 |
| 0.8 | 1.263 | -50.5 | Q | -49.4 | Q | 1.1 | 5 | 3 | 140 mV/ps | 0.0 |
| 0.8 | 1.85 | -25.1 | Q | -23.9 | Q | 1.2 | 5 | 3 | 155 mV/ps | 0.0 |
| 0.8 | 2.5074 | -5.2 | Q | -4.3 | Q | 0.9 | 5 | 3 | 218 mV/ps | 0.0 |
| 1.263 | 0.0186 | -264.9 | Q | -263.9 | Q | 1.0 | 3 | 1 | 151 mV/ps | 0.0 |
| 1.263 | 0.07 | -241.4 | Q | -240.9 | Q | 0.5 | 3 | 1 | 171 mV/ps | 0.0 |
| 1.263 | 0.11 | -226.7 | Q | -226.1 | Q | 0.7 | 3 | 1 | 232 mV/ps | 0.0 |
| 1.263 | 0.16 | -212.2 | Q | -211.0 | Q | 1.2 | 2 | 4 | 120 mV/ps | 0.0 |
| 1.263 | 0.23 | -195.2 | Q | -194.7 | Q | 0.6 | 3 | 2 | 252 mV/ps | 0.0 |
| 1.263 | 0.33 | -176.4 | Q | -175.9 | Q | 0.6 | 3 | 1 | 240 mV/ps | 0.0 |
| 1.263 | 0.51636 | -150.3 | Q | -149.6 | Q | 0.8 | 3 | 2 | 153 mV/ps | 0.0 |
| 1.263 | 0.8 | -122.3 | Q | -121.2 | Q | 1.2 | 3 | 4 | 110 mV/ps | 0.0 |
| 1.263 | 1.263 | -91.1 | Q | -89.9 | Q | 1.1 | 5 | 4 | 126 mV/ps | 0.0 |
| 1.263 | 1.85 | -64.8 | Q | -63.6 | Q | 1.2 | 5 | 4 | 153 mV/ps | 0.0 |
| 1.263 | 2.5074 | -44.2 | Q | -43.1 | Q | 1.1 | 5 | 4 | 153 mV/ps | 0.0 |
| 1.85 | 0.0186 | -309.0 | Q | -308.0 | Q | 1.0 | 3 | 1 | 97.1 mV/ps | 0.0 |
| 1.85 | 0.07 | -285.5 | Q | -285.0 | Q | 0.5 | 2 | 1 | 129 mV/ps | 0.0 |
| 1.85 | 0.11 | -270.9 | Q | -270.2 | Q | 0.7 | 3 | 1 | 226 mV/ps | 0.0 |
| 1.85 | 0.16 | -255.7 | Q | -254.5 | Q | 1.2 | 3 | 1 | 121 mV/ps | 0.0 |
| 1.85 | 0.23 | -238.7 | Q | -238.2 | Q | 0.6 | 3 | 1 | 189 mV/ps | 0.0 |
| 1.85 | 0.33 | -219.9 | Q | -218.8 | Q | 1.1 | 2 | 4 | 122 mV/ps | 0.0 |
| 1.85 | 0.51636 | -192.9 | Q | -192.2 | Q | 0.7 | 3 | 2 | 191 mV/ps | 0.0 |
| 1.85 | 0.8 | -164.1 | Q | -163.0 | Q | 1.1 | 3 | 2 | 114 mV/ps | 0.0 |
| 1.85 | 1.263 | -132.1 | Q | -130.8 | Q | 1.4 | 3 | 4 | 113 mV/ps | 0.0 |
| 1.85 | 1.85 | -104.6 | Q | -103.1 | Q | 1.4 | 5 | 3 | 116 mV/ps | 0.0 |
| 1.85 | 2.5074 | -83.5 | Q | -82.2 | Q | 1.3 | 3 | 3 | 185 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -350.8 | Q | -349.8 | Q | 1.0 | 3 | 1 | 261 mV/ps | 0.0 |
| 2.5074 | 0.07 | -327.3 | Q | -325.9 | Q | 1.3 | 3 | 4 | 124 mV/ps | 0.0 |
| 2.5074 | 0.11 | -311.8 | Q | -310.3 | Q | 1.5 | 3 | 1 | 126 mV/ps | 0.0 |
| 2.5074 | 0.16 | -296.7 | Q | -295.6 | Q | 1.0 | 3 | 2 | 177 mV/ps | 0.0 |
| 2.5074 | 0.23 | -279.7 | Q | -278.6 | Q | 1.1 | 2 | 4 | 179 mV/ps | 0.0 |
| 2.5074 | 0.33 | -260.2 | Q | -258.6 | Q | 1.6 | 3 | 2 | 88.2 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -232.6 | Q | -231.5 | Q | 1.2 | 3 | 1 | 181 mV/ps | 0.0 |
| 2.5074 | 0.8 | -203.3 | Q | -201.7 | Q | 1.6 | 3 | 2 | 109 mV/ps | 0.0 |
| 2.5074 | 1.263 | -170.0 | Q | -168.2 | Q | 1.9 | 5 | 3 | 80.2 mV/ps | 0.0 |
| 2.5074 | 1.85 | -141.8 | Q | -140.6 | Q | 1.2 | 3 | 3 | 167 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -119.8 | Q | -118.4 | Q | 1.4 | 5 | 4 | 155 mV/ps | 0.0 |

0 of 121 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to GATE_N

Margin criterion: no output leaves the level it held by more than 10% of VDD.

| D slew (ns) | GATE_N slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -84.8 | Q | -83.6 | Q | 1.1 | 15 | 8 | 78.6 mV/ps | 0.0 |
| 0.0186 | 0.07 | -74.6 | Q | -73.7 | Q | 1.0 | 10 | 4 | 91.8 mV/ps | 0.0 |
| 0.0186 | 0.33 | -65.2 | Q | -63.6 | Q | 1.6 | 10 | 4 | 72.4 mV/ps | 0.0 |
| 0.0186 | 0.51636 | -63.0 | Q | -61.1 | Q | 1.9 | 9 | 4 | 67.5 mV/ps | 0.0 |
| 0.0186 | 0.8 | -61.6 | Q | -59.4 | Q | 2.2 | 8 | 4 | 62.9 mV/ps | 0.0 |
| 0.0186 | 1.263 | -62.2 | Q | -59.6 | Q | 2.5 | 6 | 4 | 58 mV/ps | 0.0 |
| 0.0186 | 1.85 | -65.9 | Q | -63.2 | Q | 2.7 | 6 | 4 | 57.2 mV/ps | 0.0 |
| 0.0186 | 2.5074 | -72.0 | Q | -69.4 | Q | 2.7 | 6 | 3 | 57.1 mV/ps | 0.0 |
| 0.11 | 0.0186 | -119.2 | Q | -118.1 | Q | 1.1 | 9 | 2 | 70.1 mV/ps | 0.0 |
| 0.11 | 0.07 | -109.1 | Q | -108.1 | Q | 1.0 | 9 | 2 | 91.7 mV/ps | 0.0 |
| 0.11 | 0.33 | -99.7 | Q | -98.1 | Q | 1.6 | 3 | 3 | 77.7 mV/ps | 0.0 |
| 0.11 | 0.51636 | -97.4 | Q | -95.5 | Q | 1.9 | 2 | 4 | 63.6 mV/ps | 0.0 |
| 0.11 | 0.8 | -96.3 | Q | -94.1 | Q | 2.2 | 3 | 4 | 66.8 mV/ps | 0.0 |
| 0.11 | 1.263 | -96.8 | Q | -94.1 | Q | 2.7 | 3 | 4 | 57.7 mV/ps | 0.0 |
| 0.11 | 1.85 | -100.0 | Q | -97.1 | Q | 2.9 | 3 | 3 | 51.2 mV/ps | 0.0 |
| 0.11 | 2.5074 | -106.2 | Q | -103.6 | Q | 2.6 | 2 | 4 | 56 mV/ps | 0.0 |
| 0.33 | 0.0186 | -165.1 | Q | -164.5 | Q | 0.6 | 8 | 2 | 89.9 mV/ps | 0.0 |
| 0.33 | 0.07 | -154.6 | Q | -153.8 | Q | 0.8 | 3 | 4 | 90.8 mV/ps | 0.0 |
| 0.33 | 0.33 | -144.1 | Q | -142.3 | Q | 1.8 | 5 | 4 | 69.2 mV/ps | 0.0 |
| 0.33 | 0.51636 | -141.8 | Q | -139.8 | Q | 2.1 | 3 | 3 | 70.1 mV/ps | 0.0 |
| 0.33 | 0.8 | -140.7 | Q | -138.3 | Q | 2.4 | 2 | 3 | 68.5 mV/ps | 0.0 |
| 0.33 | 1.263 | -141.3 | Q | -138.4 | Q | 2.9 | 3 | 3 | 55.5 mV/ps | 0.0 |
| 0.33 | 1.85 | -144.5 | Q | -141.4 | Q | 3.1 | 2 | 3 | 47.6 mV/ps | 0.0 |
| 0.33 | 2.5074 | -150.7 | Q | -147.8 | Q | 2.8 | 2 | 4 | 55.9 mV/ps | 0.0 |
| 0.51636 | 0.0186 | -190.1 | Q | -189.5 | Q | 0.6 | 5 | 1 | 79.1 mV/ps | 0.0 |
| 0.51636 | 0.07 | -179.5 | Q | -178.8 | Q | 0.8 | 3 | 1 | 131 mV/ps | 0.0 |
| 0.51636 | 0.33 | -167.8 | Q | -166.0 | Q | 1.8 | 5 | 3 | 84 mV/ps | 0.0 |
| 0.51636 | 0.51636 | -165.1 | Q | -163.4 | Q | 1.7 | 3 | 4 | 73.4 mV/ps | 0.0 |
| 0.51636 | 0.8 | -164.0 | Q | -161.6 | Q | 2.4 | 3 | 4 | 57.6 mV/ps | 0.0 |
| 0.51636 | 1.263 | -164.5 | Q | -161.6 | Q | 2.9 | 2 | 3 | 50.9 mV/ps | 0.0 |
| 0.51636 | 1.85 | -168.2 | Q | -165.5 | Q | 2.7 | 3 | 4 | 60.1 mV/ps | 0.0 |
| 0.51636 | 2.5074 | -173.9 | Q | -171.1 | Q | 2.8 | 3 | 4 | 50.6 mV/ps | 0.0 |
| 0.8 | 0.0186 | -219.2 | Q | -218.6 | Q | 0.6 | 5 | 1 | 105 mV/ps | 0.0 |
| 0.8 | 0.07 | -207.6 | Q | -206.8 | Q | 0.8 | 3 | 1 | 103 mV/ps | 0.0 |
| 0.8 | 0.33 | -194.4 | Q | -192.6 | Q | 1.8 | 5 | 2 | 73.8 mV/ps | 0.0 |
| 0.8 | 0.51636 | -191.7 | Q | -189.6 | Q | 2.1 | 2 | 4 | 60.4 mV/ps | 0.0 |
| 0.8 | 0.8 | -190.1 | Q | -188.2 | Q | 1.9 | 3 | 3 | 79.6 mV/ps | 0.0 |
| 0.8 | 1.263 | -191.1 | Q | -188.2 | Q | 2.9 | 3 | 4 | 55 mV/ps | 0.0 |
| 0.8 | 1.85 | -194.3 | Q | -191.6 | Q | 2.7 | 3 | 3 | 61.8 mV/ps | 0.0 |
| 0.8 | 2.5074 | -200.0 | Q | -197.2 | Q | 2.8 | 3 | 3 | 53.3 mV/ps | 0.0 |
| 1.263 | 0.0186 | -253.7 | Q | -253.1 | Q | 0.6 | 4 | 1 | 90.5 mV/ps | 0.0 |
| 1.263 | 0.07 | -241.5 | Q | -240.7 | Q | 0.8 | 3 | 1 | 89.7 mV/ps | 0.0 |
| 1.263 | 0.33 | -226.5 | Q | -224.7 | Q | 1.8 | 5 | 2 | 74.2 mV/ps | 0.0 |
| 1.263 | 0.51636 | -223.2 | Q | -221.1 | Q | 2.1 | 3 | 2 | 73.6 mV/ps | 0.0 |
| 1.263 | 0.8 | -221.6 | Q | -219.1 | Q | 2.5 | 3 | 4 | 66 mV/ps | 0.0 |
| 1.263 | 1.263 | -221.5 | Q | -219.2 | Q | 2.4 | 3 | 3 | 68 mV/ps | 0.0 |
| 1.263 | 1.85 | -225.2 | Q | -222.6 | Q | 2.7 | 3 | 4 | 59 mV/ps | 0.0 |
| 1.263 | 2.5074 | -231.0 | Q | -228.1 | Q | 2.9 | 2 | 4 | 49.8 mV/ps | 0.0 |
| 1.85 | 0.0186 | -286.6 | Q | -285.3 | Q | 1.3 | 4 | 4 | 77.3 mV/ps | 0.0 |
| 1.85 | 0.07 | -273.7 | Q | -272.2 | Q | 1.5 | 3 | 2 | 71.1 mV/ps | 0.0 |
| 1.85 | 0.33 | -256.6 | Q | -254.1 | Q | 2.5 | 5 | 2 | 65.1 mV/ps | 0.0 |
| 1.85 | 0.51636 | -252.1 | Q | -249.2 | Q | 2.9 | 3 | 3 | 43.6 mV/ps | 0.0 |
| 1.85 | 0.8 | -249.9 | Q | -246.7 | Q | 3.2 | 3 | 3 | 43.6 mV/ps | 0.0 |
| 1.85 | 1.263 | -250.4 | Q | -247.3 | Q | 3.1 | 3 | 3 | 62.4 mV/ps | 0.0 |
| 1.85 | 1.85 | -253.5 | Q | -250.7 | Q | 2.8 | 3 | 4 | 58.9 mV/ps | 0.0 |
| 1.85 | 2.5074 | -259.2 | Q | -256.3 | Q | 2.9 | 3 | 3 | 59.3 mV/ps | 0.0 |
| 2.5074 | 0.0186 | -313.6 | Q | -312.3 | Q | 1.3 | 4 | 1 | 62.2 mV/ps | 0.0 |
| 2.5074 | 0.07 | -300.7 | Q | -299.3 | Q | 1.5 | 3 | 1 | 91.3 mV/ps | 0.0 |
| 2.5074 | 0.33 | -281.5 | Q | -279.0 | Q | 2.5 | 5 | 2 | 49.4 mV/ps | 0.0 |
| 2.5074 | 0.51636 | -277.0 | Q | -274.2 | Q | 2.9 | 2 | 3 | 47.2 mV/ps | 0.0 |
| 2.5074 | 0.8 | -274.1 | Q | -270.9 | Q | 3.2 | 3 | 3 | 45.2 mV/ps | 0.0 |
| 2.5074 | 1.263 | -274.0 | Q | -270.9 | Q | 3.1 | 3 | 4 | 47 mV/ps | 0.0 |
| 2.5074 | 1.85 | -277.0 | Q | -274.2 | Q | 2.8 | 3 | 3 | 65.5 mV/ps | 0.0 |
| 2.5074 | 2.5074 | -282.8 | Q | -279.8 | Q | 2.9 | 3 | 3 | 64.4 mV/ps | 0.0 |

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
| hold rise D | 121 | 0 | 0 | 0.0 at (10, 8) |
| hold fall D | 64 | 0 | 0 | 0.0 at (6, 3) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 88 | 6.3 | 9.5 |
| removal rise RESET_B | 40 | 8.1 | 6.5 |
| setup rise D | 100 | 4.2 | 4.7 |
| setup fall D | 35 | 5.5 | 7.5 |
| hold rise D | 121 | 3.8 | 2.8 |
| hold fall D | 64 | 4.1 | 3.1 |
| pulse low GATE_N | 22 | 3.2 | |
| pulse low RESET_B | 11 | 3.7 | |

| kind | runs per entry |
|---|---|
| recovery | 15.8 |
| removal | 14.5 |
| setup | 10.0 |
| hold | 6.8 |
| all | 10.2 |
| min pulse width | 5.1 |
| CPU seconds per run | 0.39 |

The run made 1135 ngspice runs in 1039 processes (3623 more came from the cache, and 0 cache entries could not be read and were rerun) in 6.3 CPU minutes on 2 workers. The results use the records of 4757 ngspice runs in 31.2 CPU minutes: 3622 in 24.9 CPU minutes of run tt-20261222T162501Z and 1135 in 6.3 CPU minutes of run tt-20261222T175015Z.
